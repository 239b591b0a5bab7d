from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .wrdata import DataError

FIT_BAND_HZ = (1e5, 2e7)
BAND_HZ = (1e5, 1e7)
FIRST_HZ, SECOND_HZ = 3e6, 5e6
PRODUCTS_HZ = (1e6, 2e6, 4e6, 6e6, 7e6, 8e6, 9e6, 10e6)
FLOOR = 0.01
PIECES = 16
KNOTS = 3
TARGET_DB = 0.5
RECORD_POINTS = 1024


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


class Characteristic:
    # output against the linear output about the offset point, cubic pieces
    # in the local coordinate x - start; below the first start the first piece
    # holds, so it is the linear extension to the left
    def __init__(self, starts, coefficients):
        self.starts = np.asarray(starts, dtype=float)
        self.coefficients = np.asarray(coefficients, dtype=float).reshape(len(self.starts), 4)
        if len(self.starts) == 0 or len(self.starts) > PIECES:
            raise DataError(f"a characteristic of {len(self.starts)} pieces, not 1 to {PIECES}")
        if np.any(np.diff(self.starts) < 0) or not np.all(np.isfinite(self.coefficients)):
            raise DataError("a characteristic whose pieces are out of order or not finite")

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        index = np.clip(np.searchsorted(self.starts, x, side="right") - 1, 0, None)
        u = x - self.starts[index]
        c = self.coefficients[index].T
        return c[0] + u * (c[1] + u * (c[2] + u * c[3]))

    def rows(self):
        return np.column_stack((self.starts, self.coefficients))

    def write(self, path):
        rows = "".join(" ".join(f"{value:.17g}" for value in row) + "\n" for row in self.rows())
        Path(path).write_text(f"{len(self.starts)}\n{rows}")
        return Path(path)


def read_characteristic(path):
    try:
        lines = Path(path).read_text().split("\n")
        count = int(lines[0])
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:count + 1]])
    except (OSError, ValueError, IndexError) as error:
        raise DataError(f"{path}: not a characteristic ({error})") from None
    if rows.shape != (count, 5):
        raise DataError(f"{path}: {count} pieces announced, {len(rows)} whole pieces found")
    return Characteristic(rows[:, 0], rows[:, 1:])


def polynomial(square, cube):
    return Characteristic([0.0], [[0.0, 1.0, square, cube]])


def spline_terms(x, knots):
    # x^2, x^3 and one cubic per knot that starts at the knot and grows away
    # from zero, so the curve is a pure cubic between the innermost knots
    x = np.asarray(x, dtype=float)
    terms = [x ** 2, x ** 3]
    for knot in knots:
        terms.append((np.clip(x - knot, 0, None) if knot > 0 else np.clip(x - knot, None, 0)) ** 3)
    return np.column_stack(terms)


def spline_slope(x, knots, weights):
    x = np.asarray(x, dtype=float)
    slope = 1 + 2 * weights[0] * x + 3 * weights[1] * x ** 2
    for knot, weight in zip(knots, weights[2:]):
        slope = slope + 3 * weight * (np.clip(x - knot, 0, None) if knot > 0 else np.clip(x - knot, None, 0)) ** 2
    return slope


def spline_derivatives(x, knots, weights, inside):
    # value and the three derivatives, the third taken at a point inside the piece
    value = x + float(spline_terms([x], knots)[0] @ weights)
    second = 2 * weights[0] + 6 * weights[1] * x
    third = 6 * weights[1]
    for knot, weight in zip(knots, weights[2:]):
        if knot > 0:
            second += 6 * weight * max(x - knot, 0.0)
            third += 6 * weight * (inside > knot)
        else:
            second += 6 * weight * min(x - knot, 0.0)
            third += 6 * weight * (inside < knot)
    return value, float(spline_slope([x], knots, weights)[0]), second, third


def stop_point(knots, weights, reach):
    # the first point from zero, on each side, where the curve stops rising
    ends = []
    for side in (-1, 1):
        x = side * np.linspace(0, reach, 2001)
        slope = spline_slope(x, knots, weights)
        falling = np.flatnonzero(slope <= 0)
        if not len(falling):
            ends.append(side * reach)
            continue
        low, high = x[falling[0] - 1], x[falling[0]]
        for _ in range(60):
            middle = (low + high) / 2
            if spline_slope([middle], knots, weights)[0] > 0:
                low = middle
            else:
                high = middle
        ends.append(float(low))
    return ends


def tabulate(knots, weights, reach):
    # linear beyond the stepped reach, held flat beyond a stop point
    low, high = stop_point(knots, weights, reach)
    breaks = [low] + sorted(knot for knot in knots if low < knot < high) + [high]
    starts, coefficients = [], []
    value, slope, _, _ = spline_derivatives(low, knots, weights, low)
    starts.append(low)
    coefficients.append([value, slope if low <= -reach else 0.0, 0.0, 0.0])
    for start, stop in zip(breaks[:-1], breaks[1:]):
        value, slope, second, third = spline_derivatives(start, knots, weights, (start + stop) / 2)
        starts.append(start)
        coefficients.append([value, slope, second / 2, third / 6])
    value, slope, _, _ = spline_derivatives(high, knots, weights, high)
    starts.append(high)
    coefficients.append([value, slope if high >= reach else 0.0, 0.0, 0.0])
    return Characteristic(starts, coefficients)


def tones(peak, phases, points=4096):
    time = np.arange(points) / points * 1e-6
    return peak * (np.cos(2 * np.pi * FIRST_HZ * time + phases[0]) + np.cos(2 * np.pi * SECOND_HZ * time + phases[1]))


def model_powers(peak, characteristic, phases=(0.0, 0.0), points=4096):
    # products of fourth and higher order that share a bin depend on the tone phases
    values = 2 * np.fft.rfft(characteristic(tones(peak, phases, points))) / points
    return order_powers({hz: values[round(hz / 1e6)] for hz in (FIRST_HZ, SECOND_HZ, *PRODUCTS_HZ)})


def product_errors(levels, characteristic):
    # an order 20 dB under the other at its level carries little weight
    residual = []
    for peak, odd, even, phases in levels:
        model_odd, model_even = model_powers(peak, characteristic, phases)
        floor = FLOOR * (odd + even)
        residual += [10 * np.log10((model_odd + floor) / (odd + floor)),
                     10 * np.log10((model_even + floor) / (even + floor))]
    return np.array(residual)


def waveform(peak, phasors, points=RECORD_POINTS):
    # the linear output and the stepped output over one period of the record
    phases = (np.angle(phasors[FIRST_HZ]), np.angle(phasors[SECOND_HZ]))
    time = np.arange(points) / points * 1e-6
    output = np.full(points, phasors[0.0].real)
    for hz, value in phasors.items():
        if hz > 0:
            output += (value * np.exp(2j * np.pi * hz * time)).real
    return tones(peak, phases, points), output


def record_fit(steps, knots):
    # least squares of output less linear output against the spline terms,
    # a free dc per level, each level scaled to its own product power
    rows, targets = [], []
    for index, (peak, phasors) in enumerate(steps):
        linear, output = waveform(peak, phasors)
        excess = output - linear
        scale = np.std(excess)
        if scale == 0:
            raise DataError(f"the record at {peak:.3g} V per tone holds no product")
        dc = np.zeros((len(linear), len(steps)))
        dc[:, index] = 1
        rows.append(np.hstack((spline_terms(linear, knots), dc)) / scale)
        targets.append(excess / scale)
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    return solution[:2 + len(knots)]


def fit_characteristic(steps, knot_limit=KNOTS, target_db=TARGET_DB):
    # a cubic about the offset point with knots added on both sides until the
    # odd- and even-order product power of every stepped level is met; each
    # fit starts from the records' own waveforms, which fix the signs
    levels = []
    for peak, phasors in steps:
        odd, even = order_powers(phasors)
        if odd <= 0 or even <= 0:
            raise DataError(f"no product of one order at {peak:.3g} V per tone")
        levels.append((peak, odd, even, (np.angle(phasors[FIRST_HZ]), np.angle(phasors[SECOND_HZ]))))
    if len(levels) < 2 + 2 * knot_limit:
        raise DataError(f"{len(levels)} stepped levels, too few for {2 + 2 * knot_limit} weights")
    reach = max(np.max(np.abs(waveform(peak, phasors)[0])) for peak, phasors in steps)

    best = None
    for count in range(knot_limit + 1):
        knots = [side * reach * k / (count + 1) for k in range(1, count + 1) for side in (1, -1)]
        start = record_fit(steps, knots)

        def error(weights):
            return product_errors(levels, tabulate(knots, weights, reach))

        scale = np.maximum(np.abs(start), 1e-6 * np.max(np.abs(start)))
        result = least_squares(error, start, x_scale=scale, xtol=1e-10, ftol=1e-10)
        characteristic = tabulate(knots, result.x, reach)
        worst = float(np.max(np.abs(product_errors(levels, characteristic))))
        if best is None or worst < best[3]:
            best = (characteristic, float(result.x[0]), float(result.x[1]), worst, count)
        if worst <= target_db:
            break
    return best


def clipping_onset(characteristic, square, cube, highest):
    # the level per tone where the products of the whole characteristic
    # first reach twice those of its cubic part
    cubic = polynomial(square, cube)

    def excess(peak):
        return sum(model_powers(peak, characteristic)) > 2 * sum(model_powers(peak, cubic))

    peaks = np.linspace(0.02, highest, 60)
    above = [index for index, peak in enumerate(peaks) if excess(peak)]
    if not above:
        return None
    low, high = peaks[max(0, above[0] - 1)], peaks[above[0]]
    for _ in range(40):
        middle = (low + high) / 2
        if excess(middle):
            high = middle
        else:
            low = middle
    return float(high)
