import numpy as np

from .wrdata import DataError

BAND_HZ = (1e5, 1e7)
TONES_HZ = (3e6, 5e6)


def read_record(path, samples):
    try:
        values = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise DataError(f"{path}: cannot be read ({error})") from None
    if values.ndim != 1 or len(values) != samples:
        raise DataError(f"{path}: {values.size} samples, expected {samples}")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: holds a value that is not finite")
    return values


def split(values, period):
    # coherent record: both tones and every product sit on exact bins
    count = len(values)
    resolution = 1 / (count * period)
    spectrum = np.abs(np.fft.rfft(values)) ** 2 * 2 / count ** 2
    frequency = np.arange(len(spectrum)) * resolution
    for hz in TONES_HZ:
        if abs(hz / resolution - round(hz / resolution)) > 1e-6:
            raise DataError(f"{hz / 1e6:g} MHz is not on a bin of a {count}-sample record")
    tones = [round(hz / resolution) for hz in TONES_HZ]
    spacing = int(np.gcd.reduce(tones))
    low, high = np.searchsorted(frequency, BAND_HZ[0] - resolution / 2), np.searchsorted(frequency, BAND_HZ[1] + resolution / 2)
    band = np.arange(low, high)
    products = [k for k in band if k % spacing == 0 and k not in tones]
    rest = [k for k in band if k % spacing != 0]
    return {"signal": float(np.sum(spectrum[tones])), "distortion": float(np.sum(spectrum[products])),
            "noise": float(np.sum(spectrum[rest])), "tones": [float(np.sqrt(2 * spectrum[k])) for k in tones],
            "resolution": resolution}


def ratio_db(parts):
    if parts["signal"] <= 0:
        raise DataError("the record holds no tone")
    return 10 * np.log10(parts["signal"] / (parts["noise"] + parts["distortion"]))


def thesis(cube, noise_rms):
    # (2/3)(IIP3 - N), output-referred: the intercept where (3/4)|a3| A^3 = A,
    # one tone's power against the integrated noise
    intercept = np.sqrt(4 / (3 * abs(cube)))
    return 2 / 3 * 10 * np.log10((intercept ** 2 / 2) / noise_rms ** 2)
