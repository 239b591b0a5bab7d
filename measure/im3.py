import re
import sys
from pathlib import Path

import numpy as np

from . import wrdata
from .common import Figures, data_dir, grid_size, spectrum
from .wrdata import DataError

DECK = Path(__file__).resolve().parent.parent / "benches" / "tia_im3.inc"

WINDOW_S = 1e-6
TONES_HZ = (3e6, 5e6)
PRODUCTS_HZ = (1e6, 7e6)
EVEN_HZ = (2e6, 6e6, 8e6, 10e6)
TONE_TOLERANCE_DB = 1
STEP_DB = 6

# a third-order product falls 12 dB when both tones fall 6 dB; a settling
# step or a drift that leaks into the product bins falls 6 dB or less
SLOPE_LEAST_DB = 9

# a second-order product moves 6 dB against the tones for 6 dB of tone level
EVEN_SLOPE_LEAST_DB = 3



def optimum_peak(deck=DECK):
    # the same optimum level that the deck drives
    found = re.findall(r"^let\s+popt\s*=\s*(\S+)\s*$", deck.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise DataError(f"{deck.name}: no single 'let popt' line")
    return float(found[0])


# record, figure suffix, peak per tone at the output in volts, even order
# wanted; each record has a partner NAME_half.dat with both tones 6 dB lower
def cases():
    return (("im3", "", 0.25, False), ("im3_120", "_120", 0.25, False), ("im3_120_300", "_120_300", 0.3, False),
            ("im3_120_opt", "_120_opt", optimum_peak(), True))


def analyse(time, vout, tone_v):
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
    even = [amplitude[round(hz * WINDOW_S)] for hz in EVEN_HZ]

    off = [f"{hz / 1e6:g} MHz tone {1e3 * tone:.1f} mV" for hz, tone in zip(TONES_HZ, tones)
           if tone <= 0 or abs(20 * np.log10(tone / tone_v)) > TONE_TOLERANCE_DB]
    if off:
        raise DataError(f"{', '.join(off)}, more than {TONE_TOLERANCE_DB} dB from {1e3 * tone_v:g} mV peak")
    if max(products) == 0:
        raise DataError("both third-order products are exactly zero")
    if max(even) == 0:
        raise DataError("every even-order product is exactly zero")
    smaller = min(tones)
    return 20 * np.log10(max(products) / smaller), smaller, 20 * np.log10(max(even) / smaller)


def read(folder, name, tone_v):
    try:
        table = wrdata.read(folder / f"{name}.dat")
        return analyse(table.scale, *table.take(1), tone_v)
    except DataError as error:
        raise DataError(f"{name}.dat: {error}") from None


def case(folder, name, suffix, tone_v, figures, even_wanted=False):
    figure = f"im3{suffix}_dbc"
    try:
        level, tone, even = read(folder, name, tone_v)
        lower, _, even_lower = read(folder, f"{name}_half", tone_v / 2)
    except DataError as error:
        figures.fail(figure, str(error))
        if even_wanted:
            figures.fail(f"even{suffix}_dbc", str(error))
        return
    if even_wanted:
        even_slope = even - even_lower
        figures.add(f"even{suffix}_slope_db", even_slope)
        if even_slope < EVEN_SLOPE_LEAST_DB:
            figures.fail(f"even{suffix}_dbc", f"the even-order product moves {even_slope:.1f} dB for {STEP_DB} dB "
                                              f"of tone level, under {EVEN_SLOPE_LEAST_DB} dB, so it is not "
                                              f"second-order distortion")
        else:
            figures.add(f"even{suffix}_dbc", even)
    slope = level - lower
    figures.add(f"tone{suffix}_mv", 1e3 * tone)
    figures.add(f"im3{suffix}_slope_db", slope)
    if slope < SLOPE_LEAST_DB:
        figures.fail(figure, f"the product moves {slope:.1f} dB for {STEP_DB} dB of tone level, under "
                             f"{SLOPE_LEAST_DB} dB, so it is not third-order distortion")
    else:
        figures.add(figure, level)


def measure(folder, chosen=None):
    figures = Figures()
    try:
        chosen = cases() if chosen is None else chosen
    except DataError as error:
        figures.fail("im3_120_opt_dbc", str(error))
        return figures
    for name, suffix, tone_v, even_wanted in chosen:
        case(folder, name, suffix, tone_v, figures, even_wanted)
    return figures


# the 500 Ohm case runs at every crossing, the 120 Ohm cases at the locked corners only
DRIVES = {"500": ("im3",), "120": ("im3_120", "im3_120_300", "im3_120_opt")}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    drive = arguments[0] if arguments else "500"
    if drive not in DRIVES or len(arguments) > 1:
        print(f"error: unknown arguments {arguments}", file=sys.stderr)
        return 2
    try:
        chosen = [case for case in cases() if case[0] in DRIVES[drive]]
    except DataError as error:
        figures = Figures()
        figures.fail("im3_120_opt_dbc", str(error))
        return figures.emit()
    return measure(data_dir(), chosen).emit()


if __name__ == "__main__":
    sys.exit(main())
