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


def stepped(characteristic, peaks, memory=(0.0, 0.0), offset=-0.09, points=4096):
    # records of a characteristic after a phase shift on each tone; memory
    # turns the 1 MHz and 7 MHz products by opposite angles
    time = np.arange(points) / points * 1e-6
    steps = []
    for peak in peaks:
        x = fit.tones(peak, (0.4, -0.9), points)
        values = 2 * np.fft.rfft(offset + characteristic(x)) / points
        phasors = {0.0: values[0] / 2}
        phasors.update({k * 1e6: values[k] for k in range(1, 65)})
        phasors[1e6] *= np.exp(1j * memory[0])
        phasors[7e6] *= np.exp(1j * memory[1])
        steps.append((peak, phasors))
    return steps


PEAKS = (0.075, 0.106, 0.15, 0.212, 0.25, 0.3, 0.36, 0.45, 0.5, 0.56, 0.63)


def test_characteristic_pieces():
    cubic = fit.polynomial(0.2, -0.1)
    assert cubic([0.5, -0.5, 0.0]) == pytest.approx([0.5375, -0.4375, 0.0], abs=1e-15)

    # linear to the left of the first start, the last piece that starts at or below x
    pieces = fit.Characteristic([-1.0, -1.0, 1.0], [[-0.9, 0.5, 0, 0], [-0.9, 1.0, 0.1, 0], [1.0, 0.0, 0, 0]])
    assert pieces([-2.0, -1.0, 0.0, 1.0, 3.0]) == pytest.approx([-1.4, -0.9, 0.2, 1.0, 1.0], abs=1e-15)


def test_tabulated_spline_follows_its_terms():
    knots, weights = [0.3, -0.3, 0.6, -0.6], [4e-3, -2e-2, -0.3, 0.2, -0.5, 0.4]
    characteristic = fit.tabulate(knots, weights, 0.8)
    x = np.linspace(-0.8, 0.8, 401)
    assert characteristic(x) == pytest.approx(x + fit.spline_terms(x, knots) @ weights, abs=1e-13)

    # beyond the reach the curve goes on along its tangent
    slope = fit.spline_slope([0.8], knots, weights)[0]
    assert characteristic(1.0) - characteristic(0.8) == pytest.approx(0.2 * slope, rel=1e-12)


def test_tabulated_spline_holds_where_it_stops_rising():
    # y = x - x^3 / 3 stops rising at -1 and 1
    characteristic = fit.tabulate([], [0.0, -1 / 3], 2.0)
    assert characteristic.starts[0] == pytest.approx(-1.0, abs=1e-9)
    assert characteristic.starts[-1] == pytest.approx(1.0, abs=1e-9)
    assert characteristic([1.5, 5.0]) == pytest.approx([2 / 3, 2 / 3], abs=1e-9)
    assert characteristic([-1.5]) == pytest.approx([-2 / 3], abs=1e-9)

    # an expanding curve is never held inside its reach
    assert fit.tabulate([], [0.0, 1e-3], 2.0).starts[-1] == 2.0


@pytest.mark.parametrize("weights", [[7e-4, -2.4e-3, -8e-3, 4e-3], [-4e-4, 1.5e-3, 6e-3, -9e-3]])
def test_characteristic_fit_recovers_signed_terms(weights):
    knots = [0.42, -0.42]
    truth = fit.tabulate(knots, weights, 1.2)
    found, square, cube, worst, count = fit.fit_characteristic(stepped(truth, PEAKS))
    assert worst < fit.TARGET_DB
    assert count >= 1
    assert square == pytest.approx(weights[0], rel=0.05)
    assert cube == pytest.approx(weights[1], rel=0.05)
    x = np.linspace(-1.1, 1.1, 23)
    assert found(x) - x == pytest.approx(truth(x) - x, abs=0.05 * np.max(np.abs(truth(x) - x)))


def test_characteristic_fit_meets_products_under_memory():
    truth = fit.tabulate([0.42, -0.42], [7e-4, -2.4e-3, -8e-3, 4e-3], 1.2)
    steps = stepped(truth, PEAKS, memory=(0.7, -0.7))
    *_, worst, _ = fit.fit_characteristic(steps)
    assert worst < 1.0


def test_characteristic_fit_refuses_too_few_levels():
    truth = fit.polynomial(7e-4, -2.4e-3)
    with pytest.raises(DataError, match="too few"):
        fit.fit_characteristic(stepped(truth, (0.1, 0.2, 0.3)))


def test_order_powers_sort_products_by_parity():
    phasors = {hz: 0j for hz in fit.PRODUCTS_HZ}
    phasors.update({3e6: 1.0, 5e6: 1.0, 2e6: 0.01, 7e6: 0.001})
    odd, even = fit.order_powers(phasors)
    assert odd == pytest.approx(1e-6 / 2)
    assert even == pytest.approx(1e-4 / 2)


def test_missing_tone_fails():
    phasors = {hz: 0j for hz in (*fit.PRODUCTS_HZ, 3e6, 5e6)}
    with pytest.raises(DataError):
        fit.order_powers(phasors)


def test_clipping_onset():
    assert fit.clipping_onset(fit.polynomial(7e-4, -2.4e-3), 7e-4, -2.4e-3, 0.5) is None
    characteristic = fit.tabulate([0.3, -0.3], [7e-4, -2.4e-3, -0.05, 0.02], 1.2)
    onset = fit.clipping_onset(characteristic, 7e-4, -2.4e-3, 0.5)
    full = sum(fit.model_powers(onset, characteristic))
    assert full == pytest.approx(2 * sum(fit.model_powers(onset, fit.polynomial(7e-4, -2.4e-3))), rel=1e-3)

    # a stronger bend beyond the knots clips earlier
    stronger = fit.tabulate([0.3, -0.3], [7e-4, -2.4e-3, -0.1, 0.04], 1.2)
    assert fit.clipping_onset(stronger, 7e-4, -2.4e-3, 0.5) < onset


def test_characteristic_file_round_trip(tmp_path):
    characteristic = fit.tabulate([0.3, -0.3], [7e-4, -2.4e-3, -0.05, 0.02], 1.2)
    again = fit.read_characteristic(characteristic.write(tmp_path / "characteristic.txt"))
    assert np.array_equal(again.rows(), characteristic.rows())


@pytest.mark.parametrize("text", ["", "2\n0 0 1 0 0\n", "1\n0 0 1 0\n", "x\n", "2\n1 0 1 0 0\n0 0 1 0 0\n",
                                  "1\n0 nan 1 0 0\n"])
def test_garbled_characteristic_fails(tmp_path, text):
    path = tmp_path / "characteristic.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        fit.read_characteristic(path)


def test_too_many_pieces_fail():
    with pytest.raises(DataError, match="pieces"):
        fit.Characteristic(np.arange(fit.PIECES + 1.0), np.zeros((fit.PIECES + 1, 4)))
