import sys
from functools import partial

import numpy as np

from . import hdl, model, spice, wrdata
from .common import Figures, command, down, grid_size, tones, window
from .gates import LO_HZ, gate_figures, windows
from .wrdata import DataError

# the 0.25 us transient takes about 10 minutes on one core of a loaded machine with
# the drawn cells and the vm in place
RECEIVER_MINUTES = 60

TONE_HZ = 5e6
# the image settles later than the gain, and the chain reads the gain alone
SETTLE_S = 150e-9
CHAIN_SETTLE_S = 100e-9
WINDOW_S = 100e-9
GUARD_DB = 30
GUARD_LOW_HZ = 10e6
GUARD_HIGH_HZ = 500e6
SOURCE_SHARE = 0.5

# the tone and its second harmonic, and the lo's first four harmonics with their sidebands.
# a third harmonic would leave the basis too close to singular over the window
BASEBAND_HZ = (TONE_HZ, 2 * TONE_HZ, *(k * LO_HZ + side * TONE_HZ for k in range(1, 5) for side in (-1, 0, 1)))


def guard(fitted, residual, count, name):
    # the tone's harmonic, and what the fit leaves between 10 and 500 MHz, stay 30 dB under the tone
    magnitude = 2 * np.abs(np.fft.fft(residual)[:count // 2]) / count
    low, high = round(GUARD_LOW_HZ * WINDOW_S), round(GUARD_HIGH_HZ * WINDOW_S)
    worst = int(np.argmax(magnitude[low:high + 1])) + low
    found = [(magnitude[worst], worst / WINDOW_S), (abs(fitted[1]), 2 * TONE_HZ)]
    level, frequency = max(found)
    if level >= abs(fitted[0]) * 10 ** (-GUARD_DB / 20):
        return (f"{name} holds {20 * np.log10(level / abs(fitted[0])):.1f} dBc at {frequency / 1e6:.0f} MHz, "
                f"within {GUARD_DB} dB of the tone")
    return None


def outputs(time, vi, vq, vemf, figures, image=True):
    start, stop = window(time, WINDOW_S, "receiver.dat")
    count = grid_size(time, start, stop)
    phasors, clean = {}, {}
    for name, values in (("vi", vi), ("vq", vq)):
        fitted, residual = tones(time, values, start, stop, BASEBAND_HZ, count)
        phasors[name] = fitted[0]
        clean[name] = f"{name} has no 5 MHz tone" if fitted[0] == 0 else guard(fitted, residual, count, name)

    # the source must hold its power at the rf frequency, or there is no gain to read
    fitted, residual = tones(time, vemf, start, stop, (LO_HZ + TONE_HZ,), count)
    emf = abs(fitted[0])
    total = emf ** 2 / 2 + np.mean(residual ** 2)
    share = emf ** 2 / 2 / total if total > 0 else 0.0
    source = None
    if share < SOURCE_SHARE:
        source = (f"vemf holds {100 * share:.1f} % of its power at {(LO_HZ + TONE_HZ) / 1e6:.0f} MHz, "
                  f"under {100 * SOURCE_SHARE:.0f} %")

    # gain, baseband tone over the rf emf at its own frequency
    if source or clean["vi"]:
        figures.fail("gain_db", source or clean["vi"])
    else:
        figures.add("gain_db", 20 * np.log10(abs(phasors["vi"]) / emf))

    # image rejection of i + jq, wanted at -5 MHz
    if not image:
        return
    if source or clean["vi"] or clean["vq"]:
        figures.fail("irr_db", source or clean["vi"] or clean["vq"])
    else:
        wanted, image = (abs(value) for value in down(phasors["vi"], phasors["vq"]))
        if image == 0 or wanted == 0:
            figures.fail("irr_db", "image or wanted tone is exactly zero")
        else:
            figures.add("irr_db", 20 * np.log10(wanted / image))


def gates(time, levels, turn_on, figures):
    intervals, rising = windows(time, levels, turn_on, WINDOW_S, "lo.dat")
    gate_figures(intervals, rising, WINDOW_S * LO_HZ, figures)


def measure(folder, chain=False):
    figures = Figures()
    try:
        table = wrdata.read(folder / "receiver.dat")
        outputs(table.scale, *table.take(3), figures, image=not chain)
    except DataError as error:
        for name in ("gain_db",) if chain else ("gain_db", "irr_db"):
            figures.fail(name, str(error))
    if chain:
        return figures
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


def run(folder, chain=False):
    # the chain is the receive path alone, for the mixer's own gain, with no model
    timing = {"settle": CHAIN_SETTLE_S if chain else SETTLE_S, "window": WINDOW_S}
    try:
        if chain:
            spice.run(spice.ROOT / "benches/receiver_chain.sp", folder / "receiver", params=timing,
                      outputs=("receiver.dat",), minutes=RECEIVER_MINUTES)
            return measure(folder / "receiver", chain=True)
        log = spice.run(spice.ROOT / "benches/receiver.sp", folder / "receiver", params=timing,
                        outputs=("receiver.dat", "lo.dat", "turnon.txt"), minutes=RECEIVER_MINUTES)
        values = {name: spice.echoed(log, name) for name in ("vocm_v", "vcmi_v", "power_mw")}
    except DataError as error:
        figures = Figures()
        for name in ("gain_db",) if chain else ("gain_db", "irr_db", "power_mw", "model_gain_error_db"):
            figures.fail(name, str(error))
        return figures
    figures = measure(folder / "receiver")
    for name, value in values.items():
        figures.add(name, value)
    model_gain(folder, figures)
    return figures


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    chain = "--chain" in arguments
    if chain:
        arguments.remove("--chain")
    return command(partial(measure, chain=chain), partial(run, chain=chain), arguments)


if __name__ == "__main__":
    sys.exit(main())
