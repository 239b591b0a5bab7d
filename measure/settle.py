import argparse
import re
import sys

import numpy as np

from . import wrdata
from .common import Figures, data_dir
from .wrdata import DataError

RAMP_END_S = 1e-6
RECORD_S = 5e-6
BAND_V = 0.02
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)s?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time (1e-6, 1u or 1us)")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def deviations(outip, outin, outqp, outqn, vocm):
    return np.vstack(((outip + outin) / 2 - vocm, outip - outin, (outqp + outqn) / 2 - vocm, outqp - outqn))


def settle_time(time, outputs, ramp_end=RAMP_END_S):
    if time[-1] < RECORD_S * (1 - 1e-9):
        raise DataError(f"startup.dat ends at {time[-1] * 1e6:.4g} us, needs {RECORD_S * 1e6:g} us")
    if not time[0] <= ramp_end < time[-1]:
        raise DataError(f"startup.dat does not hold the ramp end at {ramp_end * 1e6:g} us")

    after = time > ramp_end
    signals = [np.concatenate(([np.interp(ramp_end, time, values)], values[after])) for values in outputs]
    time = np.concatenate(([ramp_end], time[after]))
    deviation = deviations(*signals)
    outside = np.any(np.abs(deviation) > BAND_V, axis=0)
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return time[-1] - ramp_end

    # final entry into the band
    entry = time[last]
    for before, later in zip(deviation[:, last], deviation[:, last + 1]):
        if abs(before) > BAND_V:
            edge = BAND_V if before > 0 else -BAND_V
            fraction = (before - edge) / (before - later)
            entry = max(entry, time[last] + fraction * (time[last + 1] - time[last]))
    return entry - ramp_end


def measure(folder, ramp_end=RAMP_END_S):
    figures = Figures()
    try:
        table = wrdata.read(folder / "startup.dat")
        figures.add("settle_us", 1e6 * settle_time(table.scale, table.take(5), ramp_end))
    except DataError as error:
        figures.fail("settle_us", str(error))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle")
    parser.add_argument("--ramp-end", type=seconds, default=RAMP_END_S,
                        help="end of the supply ramp in seconds, SPICE suffixes allowed (default 1u)")
    options = parser.parse_args(argv)
    return measure(data_dir(), options.ramp_end).emit()


if __name__ == "__main__":
    sys.exit(main())
