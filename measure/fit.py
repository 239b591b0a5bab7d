import numpy as np
from scipy.optimize import least_squares

from .wrdata import DataError

FIT_BAND_HZ = (1e5, 2e7)
BAND_HZ = (1e5, 1e7)
FIRST_HZ, SECOND_HZ = 3e6, 5e6
PRODUCTS_HZ = (1e6, 2e6, 4e6, 6e6, 7e6, 8e6, 9e6, 10e6)
FLOOR = 0.01


def transimpedance(parameters, frequency):
    gain, pole, q = parameters
    s = 1j * frequency
    return gain / (1 + s / (pole * q) + (s / pole) ** 2)


def fit_transimpedance(frequency, response, band=FIT_BAND_HZ):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise DataError("fewer than 8 points of the transimpedance inside the fit band")
    f, z = frequency[inside], response[inside]

    def error(parameters):
        ratio = transimpedance(parameters, f) / z - 1
        return np.concatenate((ratio.real, ratio.imag))

    # the -3 dB point starts the pole pair
    level = abs(z[0])
    below = np.abs(z) < level / np.sqrt(2)
    corner = f[np.argmax(below)] if np.any(below) else f[-1]
    result = least_squares(error, (z[0].real, corner, 0.6), x_scale=(level, corner, 0.1))
    if not result.success:
        raise DataError(f"transimpedance fit failed ({result.message})")
    gain, pole, q = result.x
    if pole <= 0 or q <= 0:
        raise DataError(f"transimpedance fit has pole {pole:.4g} Hz and q {q:.4g}, not a stable pair")
    return result.x


def fit_error(parameters, frequency, response, band=BAND_HZ):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    ratio = transimpedance(parameters, frequency[inside]) / response[inside]
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.angle(ratio, deg=True))))


def integrate(frequency, density, band=BAND_HZ):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 8:
        raise DataError("fewer than 8 noise points inside the band")
    f, d = frequency[inside], density[inside]
    return float(np.sqrt(np.trapezoid(d ** 2, f)))


def shelf(zero, pole, frequency):
    return np.abs((1j * frequency + zero) / (1j * frequency + pole))


def fit_noise(frequency, density, parameters, total, band=BAND_HZ):
    # input-referred current, a white floor with a flicker shelf, shaped by
    # the fitted transimpedance and scaled to the integrated output noise
    inside = (frequency >= band[0]) & (frequency <= band[1])
    f = frequency[inside]
    current = density[inside] / np.abs(transimpedance(parameters, f))

    def error(values):
        floor, zero, pole = np.exp(values)
        return np.log(floor * shelf(zero, pole, f) / current)

    start = np.log((current[-1], 2 * band[0], band[0]))
    result = least_squares(error, start)
    floor, zero, pole = np.exp(result.x)
    if zero < pole:
        zero = pole = band[0]
        floor = float(np.exp(np.mean(np.log(current))))
    shaped = floor * shelf(zero, pole, frequency) * np.abs(transimpedance(parameters, frequency))
    floor *= total / integrate(frequency, shaped, band)
    worst = float(np.max(np.abs(error(np.log((floor, zero, pole)))))) * 20 / np.log(10)
    return floor, zero, pole, worst


def order_powers(phasors):
    # odd- and even-order products against both tones; with tones at 3 and
    # 5 MHz an odd product falls on an odd MHz and an even one on an even MHz
    signal = abs(phasors[FIRST_HZ]) ** 2 + abs(phasors[SECOND_HZ]) ** 2
    if signal == 0:
        raise DataError("a two-tone record holds no tone")
    odd = sum(abs(phasors[hz]) ** 2 for hz in PRODUCTS_HZ if round(hz / 1e6) % 2)
    even = sum(abs(phasors[hz]) ** 2 for hz in PRODUCTS_HZ if not round(hz / 1e6) % 2)
    return odd / signal, even / signal


def low_level(phasors):
    # a2 and a3 from the products at a low level, each the rms of its two
    # products, signed by the phase of the larger: product power cannot tell
    # a2 from -a2 (with a4) or a3 from -a3 (with a5)
    first, second = phasors[FIRST_HZ], phasors[SECOND_HZ]
    if abs(first) == 0 or abs(second) == 0:
        raise DataError("a tone is missing from the two-tone record")
    square = (phasors[SECOND_HZ - FIRST_HZ] / (second * np.conj(first)),
              phasors[FIRST_HZ + SECOND_HZ] / (first * second))
    cube = (phasors[2 * FIRST_HZ - SECOND_HZ] / (0.75 * first ** 2 * np.conj(second)),
            phasors[2 * SECOND_HZ - FIRST_HZ] / (0.75 * second ** 2 * np.conj(first)))
    return tuple(float((np.sign(max(pair, key=abs).real) or 1.0) * np.sqrt((abs(pair[0]) ** 2 + abs(pair[1]) ** 2) / 2))
                 for pair in (square, cube))


def bend(x, coefficients):
    return x + sum(value * x ** power for power, value in enumerate(coefficients, start=2))


def model_powers(peak, coefficients, hold=(-np.inf, np.inf), phases=(0.0, 0.0), points=4096):
    # products of fourth and higher order that share a bin depend on the tone phases
    time = np.arange(points) / points * 1e-6
    x = peak * (np.cos(2 * np.pi * FIRST_HZ * time + phases[0]) + np.cos(2 * np.pi * SECOND_HZ * time + phases[1]))
    values = 2 * np.fft.rfft(bend(np.clip(x, *hold), coefficients)) / points
    return order_powers({hz: values[round(hz / 1e6)] for hz in (FIRST_HZ, SECOND_HZ, *PRODUCTS_HZ)})


def fit_polynomial(steps, start):
    # y = x + a2 x^2 + a3 x^3 + a4 x^4 + a5 x^5 about the offset point, fitted
    # to the odd- and even-order product power at every stepped level, since
    # the products on either side of the tones differ by the tia's memory
    # each step's level is its small-signal output per tone, the linear x
    levels = []
    for peak, phasors in steps:
        odd, even = order_powers(phasors)
        if odd <= 0 or even <= 0:
            raise DataError(f"no product of one order at {peak:.3g} V per tone")
        levels.append((peak, odd, even, (np.angle(phasors[FIRST_HZ]), np.angle(phasors[SECOND_HZ]))))
    if len(levels) < 4:
        raise DataError(f"{len(levels)} stepped levels, fewer than the 4 coefficients")

    # an order 20 dB under the other at its level carries little weight
    def error(coefficients):
        residual = []
        for tone, odd, even, phases in levels:
            model_odd, model_even = model_powers(tone, coefficients, phases=phases)
            floor = FLOOR * (odd + even)
            residual += [10 * np.log10((model_odd + floor) / (odd + floor)),
                         10 * np.log10((model_even + floor) / (even + floor))]
        return residual

    best = None
    scale = (abs(start[0]), abs(start[1]), abs(start[0]), abs(start[1]))
    for fourth in (1, -1):
        for fifth in (1, -1):
            guess = (start[0], start[1], fourth * abs(start[0]), fifth * abs(start[1]))
            result = least_squares(error, guess, x_scale=scale, xtol=1e-12, ftol=1e-12)
            if best is None or result.cost < best.cost:
                best = result
    square, cube, quartic, quintic = best.x
    if np.sign(square) != np.sign(start[0]):
        square, quartic = -square, -quartic
    if np.sign(cube) != np.sign(start[1]):
        cube, quintic = -cube, -quintic
    coefficients = [float(value) for value in (square, cube, quartic, quintic)]
    return coefficients, float(np.max(np.abs(error(coefficients))))


def hold_range(coefficients, limit):
    # the characteristic is held flat beyond the first point where it stops rising
    slope = [power * value for power, value in enumerate(coefficients, start=2)][::-1] + [1.0]
    roots = np.roots(slope)
    real = roots[np.abs(roots.imag) < 1e-9].real
    high = real[real > 0].min() if np.any(real > 0) else limit
    low = real[real < 0].max() if np.any(real < 0) else -limit
    return float(max(low, -limit)), float(min(high, limit))


def clipping_onset(coefficients, hold, highest):
    # the level per tone where the products of fourth and higher order
    # first match those of second and third order
    cubic = list(coefficients[:2]) + [0.0, 0.0]

    peaks = np.linspace(0.02, highest, 60)
    above = [peak for peak in peaks if sum(model_powers(peak, coefficients, hold)) > 2 * sum(model_powers(peak, cubic))]
    if not above:
        return None
    high = above[0]
    low = peaks[max(0, list(peaks).index(high) - 1)]
    for _ in range(40):
        middle = (low + high) / 2
        if sum(model_powers(middle, coefficients, hold)) > 2 * sum(model_powers(middle, cubic)):
            high = middle
        else:
            low = middle
    return float(high)
