import sys

import numpy as np

from . import wrdata
from .common import Figures, data_dir, grid_size, spectrum, window
from .wrdata import DataError

WINDOW_S = 1e-6
TONES_HZ = (3e6, 5e6)
PRODUCTS_HZ = tuple(k * 1e6 for k in (1, 2, 4, 6, 7, 8, 9, 10))


def phasors(time, vout, start, stop):
    count = grid_size(time, start, stop)
    values = 2 * spectrum(time, vout, start, stop, count)
    return {hz: values[round(hz * (stop - start))] for hz in (*TONES_HZ, *PRODUCTS_HZ)}


def analyse(time, vout, figures):
    start, stop = window(time, WINDOW_S, "chain.dat")
    found = phasors(time, vout, start, stop)
    first, second = (abs(found[hz]) for hz in TONES_HZ)
    if min(first, second) == 0:
        raise DataError("chain.dat: a tone is missing")
    signal = first ** 2 + second ** 2
    third = (abs(found[1e6]) ** 2 + abs(found[7e6]) ** 2) / signal
    even = sum(abs(found[hz]) ** 2 for hz in PRODUCTS_HZ if not round(hz / 1e6) % 2) / signal
    tone = min(first, second)
    figures.add("tone_mv", 1e3 * tone)
    figures.add("tone_3_mv", 1e3 * first)
    figures.add("tone_5_mv", 1e3 * second)
    figures.add("im3_dbc", 20 * np.log10(max(abs(found[1e6]), abs(found[7e6])) / tone))
    figures.add("im3_1_dbc", 20 * np.log10(abs(found[1e6]) / tone))
    figures.add("im3_7_dbc", 20 * np.log10(abs(found[7e6]) / tone))
    figures.add("third_dbc", 10 * np.log10(third))
    figures.add("even_dbc", 10 * np.log10(even))

    # output-referred cubic coefficient that gives both third-order products
    # their measured power at the measured tones
    figures.add("cube_per_v2", np.sqrt(third) / (0.75 * first * second))
    return found


def measure(folder):
    figures = Figures()
    try:
        table = wrdata.read(folder / "chain.dat")
        analyse(table.scale, table.take(1)[0], figures)
    except DataError as error:
        figures.fail("third_dbc", str(error))
    return figures


def main():
    return measure(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
