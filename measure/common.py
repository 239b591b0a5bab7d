import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import spice
from .wrdata import DataError


class Figures:
    def __init__(self):
        self.values = {}
        self.problems = []
        self.notes = []

    def add(self, name, value):
        if value is None or not math.isfinite(value):
            self.fail(name, f"value {value} is not finite")
        else:
            self.values[name] = float(value)

    def fail(self, name, reason):
        self.problems.append(f"{name}: {reason}")

    def note(self, text):
        self.notes.append(text)

    @property
    def ok(self):
        return not self.problems

    def emit(self, out=None, err=None):
        out = out or sys.stdout
        err = err or sys.stderr
        for name, value in self.values.items():
            text = f"{value:.4f}"
            if float(text) == 0:
                text = "0.0000"
            print(f"{name} = {text}", file=out)
        for text in self.notes:
            print(f"note: {text}", file=err)
        for text in self.problems:
            print(f"error: {text}", file=err)
        return 1 if self.problems else 0


def data_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def window(scale, length, name):
    # ngspice saves from its first step past tstart, so the record may begin
    # up to one step late, and that much is extrapolated
    stop = scale[-1]
    start = stop - length
    if scale[0] > start + np.max(np.diff(scale)):
        raise DataError(f"{name}: record covers {(stop - scale[0]) * 1e6:.4g} us, needs the last {length * 1e6:.4g} us")
    return start, stop


def resample(time, values, start, stop, count):
    # ngspice can put two points a femtosecond apart at a breakpoint, and a
    # spline through them can ring, so such points are dropped first
    step = np.median(np.diff(time))
    keep = np.concatenate(([True], np.diff(time) > step * 1e-3))
    grid = start + (stop - start) * np.arange(count) / count
    return CubicSpline(time[keep], values[keep])(grid)


def grid_size(time, start, stop, least=4096):
    points = np.count_nonzero((time >= start) & (time <= stop))
    return max(least, 1 << math.ceil(math.log2(2 * points)))


def spectrum(time, values, start, stop, count):
    return np.fft.fft(resample(time, values, start, stop, count)) / count


def tones(time, values, start, stop, frequencies, count):
    # least squares at known frequencies with a dc term, on absolute time, so a window
    # shorter than a period reads the phasor p of Re(p exp(j w t)) and windows compare
    grid = start + (stop - start) * np.arange(count) / count
    samples = resample(time, values, start, stop, count)
    columns = [np.ones(count)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    basis = np.column_stack(columns)
    if np.linalg.cond(basis) > 1e6:
        raise DataError(f"a window of {(stop - start) * 1e9:.4g} ns cannot tell its tones apart")
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    phasors = solution[1::2] - 1j * solution[2::2]
    return phasors, samples - basis @ solution


def down(phasor_i, phasor_q):
    # i + jq at the negative and the positive tone, as the fft bins of a whole period give them
    return (np.conj(phasor_i) + 1j * np.conj(phasor_q)) / 2, (phasor_i + 1j * phasor_q) / 2


def command(measure, run, arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)

    # "--fixture FILE" adds the leaf cells that a configuration leaves out to every deck
    while arguments[:1] == ["--fixture"]:
        try:
            if len(arguments) < 2:
                raise DataError("--fixture names no file")
            spice.use_fixture(arguments[1])
        except DataError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        arguments = arguments[2:]

    # "analyse" reads the records of an earlier run in SIGNOFF_DIR
    if arguments == ["analyse"]:
        return measure(data_dir()).emit()
    if arguments:
        print(f"error: unknown arguments {arguments}", file=sys.stderr)
        return 2
    return run(data_dir()).emit()
