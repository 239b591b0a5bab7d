import numpy as np
import pytest

from measure import fit
from measure.wrdata import DataError

FREQUENCY = np.logspace(5, 8, 121)


@pytest.mark.parametrize("truth", [(-5000.0, 70e6, 0.15), (-4400.0, 14e6, 0.8)])
def test_transimpedance_fit_recovers_the_pole_pair(truth):
    response = fit.transimpedance(truth, FREQUENCY)
    gain, pole, q = fit.fit_transimpedance(FREQUENCY, response)
    assert gain == pytest.approx(truth[0], rel=1e-4)
    assert pole == pytest.approx(truth[1], rel=1e-3)
    assert q == pytest.approx(truth[2], rel=1e-3)
    assert fit.fit_error((gain, pole, q), FREQUENCY, response)[0] < 1e-3


def test_transimpedance_fit_reports_a_misfit():
    truth = (-5000.0, 20e6, 0.7)
    response = fit.transimpedance(truth, FREQUENCY) * (1 + 0.1 * np.sin(3 * np.log(FREQUENCY)))
    parameters = fit.fit_transimpedance(FREQUENCY, response)
    assert fit.fit_error(parameters, FREQUENCY, response)[0] > 0.5


def test_transimpedance_fit_needs_points_in_band():
    with pytest.raises(DataError, match="fewer than 8"):
        fit.fit_transimpedance(np.array([1e9, 2e9]), np.array([1.0, 1.0]))


def test_integrate_white_density():
    frequency = np.linspace(0, 2e7, 2001)
    density = np.full_like(frequency, 100e-9)
    assert fit.integrate(frequency, density) == pytest.approx(100e-9 * np.sqrt(9.9e6), rel=1e-9)


def test_noise_fit_recovers_floor_and_shelf():
    parameters = (-5000.0, 70e6, 0.15)
    frequency = np.logspace(5, 7, 81)
    density = 16e-12 * fit.shelf(300e3, 150e3, frequency) * np.abs(fit.transimpedance(parameters, frequency))
    total = fit.integrate(frequency, density)
    floor, zero, pole, worst = fit.fit_noise(frequency, density, parameters, total)
    assert floor == pytest.approx(16e-12, rel=1e-3)
    assert zero == pytest.approx(300e3, rel=1e-2)
    assert pole == pytest.approx(150e3, rel=1e-2)
    assert worst < 0.01

    # the floor is scaled to the integrated total, here one twice as large
    floor, *_ = fit.fit_noise(frequency, density, parameters, 2 * total)
    assert floor == pytest.approx(32e-12, rel=1e-3)


def record_phasors(peak, coefficients, points=4096):
    # a memoryless characteristic after a phase shift on each tone
    time = np.arange(points) / points * 1e-6
    x = peak * (np.cos(2 * np.pi * 3e6 * time + 0.4) + np.cos(2 * np.pi * 5e6 * time - 0.9))
    values = 2 * np.fft.rfft(fit.bend(x, coefficients)) / points
    return {k * 1e6: values[k] for k in range(1, 11)}


@pytest.mark.parametrize("coefficients", [[7e-4, -2.4e-3, 2.5e-3, -3.5e-3], [-4e-3, 6e-3, -1e-2, -2e-2]])
def test_polynomial_fit_recovers_signed_coefficients(coefficients):
    steps = [(peak, record_phasors(peak, coefficients)) for peak in (0.075, 0.15, 0.25, 0.3, 0.36, 0.45, 0.5)]
    start = fit.low_level(steps[0][1])
    assert np.sign(start) == pytest.approx(np.sign(coefficients[:2]))
    assert start == pytest.approx(coefficients[:2], rel=0.1)
    found, worst = fit.fit_polynomial(steps, start)
    assert worst < 0.05
    assert found == pytest.approx(coefficients, rel=0.02)


def test_order_powers_sort_products_by_parity():
    phasors = {hz: 0j for hz in fit.PRODUCTS_HZ}
    phasors.update({3e6: 1.0, 5e6: 1.0, 2e6: 0.01, 7e6: 0.001})
    odd, even = fit.order_powers(phasors)
    assert odd == pytest.approx(1e-6 / 2)
    assert even == pytest.approx(1e-4 / 2)


def test_hold_range_is_where_the_characteristic_stops_rising():
    # y = x - x^3 / 3 has zero slope at x = -1 and 1
    assert fit.hold_range([0.0, -1 / 3, 0.0, 0.0], 1e3) == pytest.approx((-1.0, 1.0))

    # an expanding characteristic is never held inside the limit
    assert fit.hold_range([0.0, 1e-3, 0.0, 0.0], 5.0) == (-5.0, 5.0)

    # an even term moves both points to one side
    low, high = fit.hold_range([0.1, -1 / 3, 0.0, 0.0], 1e3)
    assert high > 1.0 and low > -1.0


def test_missing_tone_fails():
    phasors = {hz: 0j for hz in (*fit.PRODUCTS_HZ, 3e6, 5e6)}
    with pytest.raises(DataError):
        fit.order_powers(phasors)
    with pytest.raises(DataError):
        fit.low_level(phasors)


def test_clipping_onset():
    cubic = [7e-4, -2.4e-3, 0.0, 0.0]
    assert fit.clipping_onset(cubic, (-1e3, 1e3), 0.5) is None
    onset = fit.clipping_onset([7e-4, -2.4e-3, 2.5e-3, -3.5e-3], (-1e3, 1e3), 0.5)
    full = sum(fit.model_powers(onset, [7e-4, -2.4e-3, 2.5e-3, -3.5e-3]))
    assert full == pytest.approx(2 * sum(fit.model_powers(onset, cubic)), rel=1e-3)

    # a stronger fifth-order term clips earlier
    assert fit.clipping_onset([7e-4, -2.4e-3, 2.5e-3, -7e-3], (-1e3, 1e3), 0.5) < onset
