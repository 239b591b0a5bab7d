import sys

import numpy as np

from . import wrdata
from .common import Figures, data_dir, grid_size, spectrum, window
from .wrdata import DataError

LO_HZ = 0.9e9
TONE_HZ = 5e6
WINDOW_S = 0.2e-6
GUARD_DB = 30
GUARD_LOW_HZ = 10e6
GUARD_HIGH_HZ = 500e6
SOURCE_SHARE = 0.5


def bin_of(frequency):
    return round(frequency * WINDOW_S)


def outputs(time, vi, vq, vemf, figures):
    start, stop = window(time, WINDOW_S, "receiver.dat")
    count = grid_size(time, start, stop)
    spectra = {name: spectrum(time, values, start, stop, count)
               for name, values in (("vi", vi), ("vq", vq), ("vemf", vemf))}
    tone = bin_of(TONE_HZ)
    rf = bin_of(LO_HZ + TONE_HZ)
    if rf >= count // 2:
        raise DataError("receiver.dat: grid too coarse for the RF bin")

    # oscillation guard
    clean = {}
    for name in ("vi", "vq"):
        magnitude = np.abs(spectra[name])
        band = magnitude[bin_of(GUARD_LOW_HZ):bin_of(GUARD_HIGH_HZ) + 1]
        worst = int(np.argmax(band)) + bin_of(GUARD_LOW_HZ)
        if magnitude[tone] == 0:
            clean[name] = f"{name} has no 5 MHz tone"
        elif magnitude[worst] >= magnitude[tone] * 10 ** (-GUARD_DB / 20):
            level = 20 * np.log10(magnitude[worst] / magnitude[tone])
            clean[name] = (f"{name} holds {level:.1f} dBc at {worst / WINDOW_S / 1e6:.0f} MHz, "
                           f"within {GUARD_DB} dB of the tone")
        else:
            clean[name] = None

    # the source must hold its power at the rf frequency, or there is no gain to read
    power = np.abs(spectra["vemf"]) ** 2
    share = 2 * power[rf] / np.sum(power[1:]) if np.sum(power[1:]) > 0 else 0.0
    source = None
    if share < SOURCE_SHARE:
        source = (f"vemf holds {100 * share:.1f} % of its power at {(LO_HZ + TONE_HZ) / 1e6:.0f} MHz, "
                  f"under {100 * SOURCE_SHARE:.0f} %")

    # gain, baseband tone over the rf emf at its own frequency
    emf = abs(spectra["vemf"][rf])
    if source or clean["vi"]:
        figures.fail("gain_db", source or clean["vi"])
    else:
        figures.add("gain_db", 20 * np.log10(abs(spectra["vi"][tone]) / emf))

    # image rejection of i + jq, wanted at -5 MHz
    if source or clean["vi"] or clean["vq"]:
        figures.fail("irr_db", source or clean["vi"] or clean["vq"])
    else:
        combined = spectra["vi"] + 1j * spectra["vq"]
        wanted, image = abs(combined[-tone]), abs(combined[tone])
        if image == 0 or wanted == 0:
            figures.fail("irr_db", "image or wanted tone is exactly zero")
        else:
            figures.add("irr_db", 20 * np.log10(wanted / image))


def clip(time, values, start):
    inside = time > start
    head = np.interp(start, time, values)
    return np.concatenate(([start], time[inside])), np.concatenate(([head], values[inside]))


def conduction(time, values, level):
    excess = values - level
    high = excess > 0
    edges = np.flatnonzero(high[1:] != high[:-1])
    crossings = time[edges] + (time[edges + 1] - time[edges]) * excess[edges] / (excess[edges] - excess[edges + 1])
    rising = crossings[~high[edges]]
    falling = crossings[high[edges]]
    starts = np.concatenate(([time[0]], rising)) if high[0] else rising
    ends = np.concatenate((falling, [time[-1]])) if high[-1] else falling
    return np.column_stack((starts, ends)), rising


def overlap(first, second):
    total = 0.0
    i = j = 0
    while i < len(first) and j < len(second):
        low = max(first[i, 0], second[j, 0])
        high = min(first[i, 1], second[j, 1])
        if high > low:
            total += high - low
        if first[i, 1] < second[j, 1]:
            i += 1
        else:
            j += 1
    return total


def windows(time, levels, turn_on, length, name):
    start, _ = window(time, length, name)
    intervals, rising = [], []
    for values in levels:
        clipped_time, clipped = clip(time, values, start)
        spans, rises = conduction(clipped_time, clipped, turn_on)
        intervals.append(spans)
        rising.append(rises)
    return intervals, rising


def gate_figures(intervals, rising, periods, figures):
    period = 1 / LO_HZ
    widths = [np.sum(spans[:, 1] - spans[:, 0]) / periods for spans in intervals]
    figures.add("duty_min_pct", 100 * min(widths) / period)
    figures.add("overlap_ps", 1e12 * max(overlap(intervals[k], intervals[(k + 1) % 4]) for k in range(4)) / periods)
    figures.add("width_diff_ps", 1e12 * max(abs(widths[i] - widths[q]) for i in (0, 2) for q in (1, 3)))

    # skew, mean spacing from each phase's turn-on to the next phase's
    deviations = []
    for phase in range(4):
        following = rising[(phase + 1) % 4]
        after = np.searchsorted(following, rising[phase], side="right")
        valid = after < len(following)
        if not np.any(valid):
            figures.fail("skew_ps", f"no turn-on of g{(phase + 1) % 4} follows one of g{phase} in the window")
            return
        spacing = following[after[valid]] - rising[phase][valid]
        deviations.append(abs(np.mean(spacing) - period / 4))
    figures.add("skew_ps", 1e12 * max(deviations))


def gates(time, levels, turn_on, figures):
    intervals, rising = windows(time, levels, turn_on, WINDOW_S, "lo.dat")
    gate_figures(intervals, rising, WINDOW_S * LO_HZ, figures)


def measure(folder):
    figures = Figures()
    try:
        table = wrdata.read(folder / "receiver.dat")
        outputs(table.scale, *table.take(3), figures)
    except DataError as error:
        for name in ("gain_db", "irr_db"):
            figures.fail(name, str(error))
    try:
        table = wrdata.read(folder / "lo.dat")
        levels = table.take(4)
        turn_on = wrdata.read_number(folder / "turnon.txt")
        gates(table.scale, levels, turn_on, figures)
    except DataError as error:
        for name in ("duty_min_pct", "overlap_ps", "width_diff_ps", "skew_ps"):
            figures.fail(name, str(error))
    return figures


def model_gain(folder, figures):
    # the model's gain from its own block simulations at this corner
    from . import hdl, model

    try:
        _, arguments = model.linear_parameters(folder, Figures())
        gain = model.gain_db(hdl.Icarus(folder / "icarus"), arguments, folder / "icarus")
    except DataError as error:
        figures.fail("model_gain_error_db", str(error))
        return
    figures.add("model_gain_db", gain)
    if "gain_db" in figures.values:
        figures.add("model_gain_error_db", abs(gain - figures.values["gain_db"]))
    else:
        figures.fail("model_gain_error_db", "the transistors give no gain to compare with")


def run(folder):
    from . import spice

    try:
        log = spice.run(spice.ROOT / "benches/receiver.sp", folder / "receiver",
                        outputs=("receiver.dat", "lo.dat", "turnon.txt"))
        values = {name: spice.echoed(log, name) for name in ("vocm_v", "vcmi_v", "power_mw")}
    except DataError as error:
        figures = Figures()
        for name in ("gain_db", "irr_db", "power_mw", "model_gain_error_db"):
            figures.fail(name, str(error))
        return figures
    figures = measure(folder / "receiver")
    for name, value in values.items():
        figures.add(name, value)
    model_gain(folder, figures)
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments

    # "analyse" reads the records of an earlier run in SIGNOFF_DIR
    if arguments == ["analyse"]:
        return measure(data_dir()).emit()
    if arguments:
        print(f"error: unknown arguments {arguments}", file=sys.stderr)
        return 2
    return run(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
