import math
import sys
from dataclasses import dataclass, field

import numpy as np

from . import wrdata
from .common import Figures, data_dir
from .wrdata import DataError

DRIVES = ("r500", "r120", "open")
LOOPS = ("dm", "cmvg", "cmfb")
CMFB_LOW_DB = 30
LOOP_GAIN_HZ = 7e6


@dataclass
class Loop:
    frequency: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    regenerative: bool
    crossings: list = field(default_factory=list)
    gain_margins: list = field(default_factory=list)

    @property
    def peak_db(self):
        return float(np.max(self.gain_db))

    @property
    def low_db(self):
        return float(self.gain_db[0])

    @property
    def crosses(self):
        return bool(self.crossings)

    def margin(self):
        if self.regenerative or not self.crossings:
            return None
        return min(margin for _, margin in self.crossings)

    def gain_margin(self):
        return min((margin for _, margin in self.gain_margins), default=None)

    def gain_at(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise DataError(f"{frequency / 1e6:g} MHz lies outside the sweep")
        return float(np.interp(math.log10(frequency), np.log10(self.frequency), self.gain_db))


def analyse(frequency, ratio):
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if np.any(frequency <= 0):
        raise DataError("frequency must be positive")
    position = np.log10(frequency)
    gain = 20 * np.log10(np.maximum(np.abs(ratio), 1e-300))

    # the phase is continued from the lowest frequency, so a loop whose phase
    # has run past -180 at its crossing reads a negative margin, not a wrapped one
    first = np.angle(ratio[0], deg=True)
    if first == -180:
        first = 180.0
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase += first - phase[0]

    peak = int(np.argmax(gain))
    loop = Loop(frequency, gain, phase, bool(ratio[peak].real < 0))

    # unity-gain crossings
    above = gain >= 0
    for i in np.flatnonzero(above[1:] != above[:-1]):
        fraction = gain[i] / (gain[i] - gain[i + 1])
        where = 10 ** (position[i] + fraction * (position[i + 1] - position[i]))
        angle = phase[i] + fraction * (phase[i + 1] - phase[i])
        loop.crossings.append((float(where), float(180 - abs(angle))))

    # phase crossings through odd multiples of 180 below unity gain
    for i in range(len(phase) - 1):
        low, high = sorted((phase[i], phase[i + 1]))
        if low == high:
            continue
        for turn in range(math.ceil((low - 180) / 360), math.floor((high - 180) / 360) + 1):
            target = 180 + 360 * turn
            if target == phase[i + 1]:
                continue
            fraction = (target - phase[i]) / (phase[i + 1] - phase[i])
            level = gain[i] + fraction * (gain[i + 1] - gain[i])
            if level < 0:
                where = 10 ** (position[i] + fraction * (position[i + 1] - position[i]))
                loop.gain_margins.append((float(where), float(-level)))
    return loop


def load(path):
    table = wrdata.read(path)
    vectors = table.vectors
    if len(vectors) == 1 and np.iscomplexobj(vectors[0]):
        ratio = vectors[0]
    elif len(vectors) == 2 and not any(np.iscomplexobj(vector) for vector in vectors):
        ratio = vectors[0] + 1j * vectors[1]
    else:
        raise DataError(f"{path}: expected one complex return ratio, found {', '.join(table.names)}")
    try:
        return analyse(table.scale, ratio)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def problem(loop):
    if loop.regenerative and loop.peak_db >= 0:
        return f"regenerative (Re T < 0 at its {loop.peak_db:.1f} dB peak) and reaches 0 dB"
    if not loop.crossings:
        return f"never reaches 0 dB (peak {loop.peak_db:.1f} dB)"
    return None


def differential(loops, figures):
    margins = {}
    for drive in DRIVES:
        loop = loops[(drive, "dm")]
        if isinstance(loop, str):
            margins[drive] = loop
        else:
            margins[drive] = problem(loop) or loop.margin()

    # every drive is judged, the open input too: the lo stopped leaves the
    # virtual grounds with no source, where the feedback factor is largest
    if all(not isinstance(margins[drive], str) for drive in DRIVES):
        figures.add("dm_pm_deg", min(margins[drive] for drive in DRIVES))
    else:
        figures.fail("dm_pm_deg", "; ".join(f"dm at {drive}: {margins[drive]}"
                                            for drive in DRIVES if isinstance(margins[drive], str)))
    for drive, name in zip(DRIVES, ("dm_pm_500_deg", "dm_pm_120_deg", "dm_pm_open_deg")):
        if not isinstance(margins[drive], str):
            figures.add(name, margins[drive])

    read = [loops[(drive, "dm")] for drive in DRIVES if not isinstance(loops[(drive, "dm")], str)]
    if len(read) < len(DRIVES):
        figures.fail("dm_gm_db", "a dm loop is missing")
    else:
        found = [loop.gain_margin() for loop in read if loop.gain_margin() is not None]
        if found:
            figures.add("dm_gm_db", min(found))
        else:
            figures.note("dm_gm_db: no dm loop passes through 180 degrees below 0 dB within its sweep")

    loop = loops[("r500", "dm")]
    if isinstance(loop, str):
        figures.fail("dm_t7_db", loop)
    else:
        try:
            figures.add("dm_t7_db", loop.gain_at(LOOP_GAIN_HZ))
        except DataError as error:
            figures.fail("dm_t7_db", f"dm at r500: {error}")


def common_mode(loops, figures):
    reasons = []
    margins = []
    cases = {}
    for drive in DRIVES:
        for kind in ("cmvg", "cmfb"):
            loop = loops[(drive, kind)]
            label = f"{kind} at {drive}"
            if isinstance(loop, str):
                reasons.append(f"{label}: {loop}")
                continue
            if loop.regenerative and loop.peak_db >= 0:
                reasons.append(f"{label}: regenerative and reaches 0 dB (Re T < 0 at its {loop.peak_db:.1f} dB peak)")
            elif loop.crosses:
                cases[f"cm_pm_{drive}_{kind}_deg"] = loop.margin()
                margins.append(loop.margin())
            if kind == "cmfb":
                if loop.low_db < CMFB_LOW_DB:
                    reasons.append(f"{label}: {loop.low_db:.1f} dB at {loop.frequency[0]:g} Hz, "
                                   f"under {CMFB_LOW_DB} dB")
                if not loop.crosses:
                    reasons.append(f"{label}: never crosses 0 dB within the sweep")

    if reasons:
        figures.fail("cm_pm_deg", "; ".join(reasons))
    elif not margins:
        figures.fail("cm_pm_deg", "no common-mode crossing")
    else:
        figures.add("cm_pm_deg", min(margins))

    virtual_ground = [loops[(drive, "cmvg")] for drive in DRIVES]
    if any(isinstance(loop, str) for loop in virtual_ground):
        figures.fail("cm_peak_db", "a cmvg return ratio is missing")
    else:
        figures.add("cm_peak_db", max(loop.peak_db for loop in virtual_ground))
    feedback = [loops[(drive, "cmfb")] for drive in DRIVES]
    if any(isinstance(loop, str) for loop in feedback):
        figures.fail("cmfb_dc_db", "a cmfb loop is missing")
    else:
        figures.add("cmfb_dc_db", min(loop.low_db for loop in feedback))
    for name, value in cases.items():
        figures.add(name, value)


def summarise(loops):
    figures = Figures()
    differential(loops, figures)
    common_mode(loops, figures)
    return figures


def measure(folder):
    loops = {}
    for drive in DRIVES:
        for kind in LOOPS:
            try:
                loops[(drive, kind)] = load(folder / f"loop_{drive}_{kind}.dat")
            except DataError as error:
                loops[(drive, kind)] = str(error)
    return summarise(loops)


def main():
    return measure(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
