import sys

import numpy as np

from . import hdl, model, spice, wrdata
from .common import Figures, command, grid_size, spectrum, window
from .gates import LO_HZ, gate_figures, windows
from .wrdata import DataError

# the 0.4 us transient takes about 14 minutes on one core with the drawn cells and
# the vm in place, and longer on a loaded machine
RECEIVER_MINUTES = 60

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
    try:
        log = spice.run(spice.ROOT / "benches/receiver.sp", folder / "receiver",
                        outputs=("receiver.dat", "lo.dat", "turnon.txt"), minutes=RECEIVER_MINUTES)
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
    return command(measure, run, arguments)


if __name__ == "__main__":
    sys.exit(main())
