import sys

import numpy as np

from . import wrdata
from .common import Figures, data_dir, grid_size, spectrum
from .wrdata import DataError

WINDOW_S = 1e-6
TONES_HZ = (3e6, 5e6)
PRODUCTS_HZ = (1e6, 7e6)
TONE_V = 0.25
TONE_TOLERANCE_DB = 1


def analyse(time, vout, figures, suffix=""):
    span = time[-1] - time[0]
    step = float(np.max(np.diff(time)))
    if abs(span - WINDOW_S) > step:
        raise DataError(f"record spans {span * 1e6:.6g} us, not the {WINDOW_S * 1e6:g} us coherent window")

    # rectangular window over exact periods of both tones
    start, stop = time[-1] - WINDOW_S, time[-1]
    count = grid_size(time, start, stop)
    amplitude = 2 * np.abs(spectrum(time, vout, start, stop, count))
    tones = [amplitude[round(hz * WINDOW_S)] for hz in TONES_HZ]
    products = [amplitude[round(hz * WINDOW_S)] for hz in PRODUCTS_HZ]

    smaller = min(tones)
    figures.add(f"tone{suffix}_mv", 1e3 * smaller)
    offsets_db = [20 * np.log10(tone / TONE_V) if tone > 0 else -np.inf for tone in tones]
    off = [f"{hz / 1e6:g} MHz tone {1e3 * tone:.1f} mV" for hz, tone, offset in zip(TONES_HZ, tones, offsets_db)
           if abs(offset) > TONE_TOLERANCE_DB]
    if off:
        figures.fail(f"im3{suffix}_dbc", f"{', '.join(off)}, more than {TONE_TOLERANCE_DB} dB from {1e3 * TONE_V:g} mV peak")
    elif max(products) == 0:
        figures.fail(f"im3{suffix}_dbc", "both third-order products are exactly zero")
    else:
        figures.add(f"im3{suffix}_dbc", 20 * np.log10(max(products) / smaller))


def measure(folder, records=(("im3.dat", ""),)):
    figures = Figures()
    for name, suffix in records:
        try:
            table = wrdata.read(folder / name)
            analyse(table.scale, *table.take(1), figures, suffix)
        except DataError as error:
            figures.fail(f"im3{suffix}_dbc", f"{name}: {error}")
    return figures


def main(argv=None):
    # each argument is FILE or FILE:SUFFIX, as im3_120.dat:_120
    argv = sys.argv[1:] if argv is None else argv
    records = [tuple((item.split(":", 1) + [""])[:2]) for item in argv] or [("im3.dat", "")]
    return measure(data_dir(), records).emit()


if __name__ == "__main__":
    sys.exit(main())
