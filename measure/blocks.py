import numpy as np

from . import spice, wrdata
from .common import Figures, grid_size, resample, spectrum, window
from .gates import LO_HZ, gate_figures, windows
from .wrdata import DataError

ROOT = spice.ROOT
TONE_HZ = 5e6
MIXER_WINDOW_S = 0.2e-6
STEP_WINDOW_S = 2e-6
STEP_PERIOD_S = 1e-6
DRIVES = (120, 500)
STEP_PEAKS = ("0.075", "0.106", "0.15", "0.212", "0.25", "0.3", "0.35", "0.4", "0.45", "0.5", "0.56", "0.63",
              "0.71")
HARMONICS = 64
TREND_DEGREE = 3


def nearest(frequency, values, at):
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(np.log(frequency[index] / at)) > 0.05:
        raise DataError(f"no point within 5 % of {at:.4g} Hz")
    return frequency[index], values[index]


def input_network(frequency, impedance):
    # the mixer sees the tia as its admittance at the lo frequency, and as
    # a resistor and an inductor at the baseband tone
    lo, at_lo = nearest(frequency, impedance, LO_HZ)
    tone, baseband = nearest(frequency, impedance, TONE_HZ)
    admittance = 1 / at_lo
    if admittance.real <= 0 or admittance.imag <= 0:
        raise DataError(f"tia input at the lo is not a lossy capacitance ({1 / admittance:.4g} Ohm)")
    if baseband.real <= 0 or baseband.imag <= 0:
        raise DataError(f"tia input at 5 MHz is not a lossy inductance ({baseband:.4g} Ohm)")
    return {"cin": admittance.imag / (2 * np.pi * lo), "rin": 1 / admittance.real,
            "rvg": baseband.real, "lvg": baseband.imag / (2 * np.pi * tone)}


def small_signal(folder, log):
    tia = {}
    for drive in DRIVES:
        table = wrdata.read(folder / f"zt_{drive}.dat")
        tia[f"zt_{drive}"] = (table.scale, table.take(1, complex_ok=True)[0])
        table = wrdata.read(folder / f"noise_{drive}.dat")
        tia[f"noise_{drive}"] = (table.scale, np.abs(table.take(1)[0]))
        tia[f"noise_{drive}_total"] = spice.echoed(log, f"noise_{drive}_total")
    table = wrdata.read(folder / "open.dat")
    zin, zt = table.take(2, complex_ok=True)
    tia["zin"] = (table.scale, zin)
    tia["zt_open"] = (table.scale, zt)
    return tia


def conversion(folder):
    table = wrdata.read(folder / "mixer.dat")
    time = table.scale
    current, emf = table.take(2)
    start, stop = window(time, MIXER_WINDOW_S, "mixer.dat")
    count = grid_size(time, start, stop)
    tone = round(TONE_HZ * MIXER_WINDOW_S)
    rf = round((LO_HZ + TONE_HZ) * MIXER_WINDOW_S)
    if rf >= count // 2:
        raise DataError("mixer.dat: grid too coarse for the rf bin")
    source = abs(spectrum(time, emf, start, stop, count)[rf])
    if source == 0:
        raise DataError("mixer.dat: no rf emf")
    return abs(spectrum(time, current, start, stop, count)[tone]) / source


def duty(folder):
    table = wrdata.read(folder / "lo.dat")
    turn_on = wrdata.read_number(folder / "turnon.txt")
    figures = Figures()
    intervals, rising = windows(table.scale, table.take(4), turn_on, MIXER_WINDOW_S, "lo.dat")
    gate_figures(intervals, rising, MIXER_WINDOW_S * LO_HZ, figures)
    if not figures.ok:
        raise DataError("; ".join(figures.problems))
    return figures.values["duty_min_pct"]


def run_small(folder):
    folder = folder / "tia_small"
    outputs = [f"{kind}_{drive}.dat" for kind in ("zt", "noise") for drive in DRIVES] + ["open.dat"]
    log = spice.run(ROOT / "benches/model/tia_small.sp", folder, outputs=outputs)
    return small_signal(folder, log)


def run_mixer(folder, network):
    folder = folder / "mixer"
    spice.run(ROOT / "benches/model/mixer.sp", folder, params=network,
              outputs=("mixer.dat", "lo.dat", "turnon.txt"))
    return conversion(folder), duty(folder)


def phasors(time, vout, frequencies):
    # two periods of the tones, whose harmonics are fitted together with a
    # cubic in time that takes the slow settling tail, which an fft would
    # leak into the lowest products
    start, stop = window(time, STEP_WINDOW_S, "record")
    count = grid_size(time, start, stop)
    if 2 * HARMONICS + TREND_DEGREE + 1 > count // 2:
        raise DataError("record: grid too coarse for the harmonics")
    grid = np.arange(count) / count
    phase = grid * STEP_WINDOW_S / STEP_PERIOD_S
    columns = [(2 * grid - 1) ** degree for degree in range(TREND_DEGREE + 1)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(2 * np.pi * harmonic * phase), np.sin(2 * np.pi * harmonic * phase)]
    values = resample(time, vout, start, stop, count)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)

    # the dc is the cubic's value at the end, where the tail is least
    found = {0.0: complex(np.sum(solution[:TREND_DEGREE + 1]))}
    for harmonic in range(1, HARMONICS + 1):
        index = TREND_DEGREE + 2 * harmonic - 1
        found[harmonic / STEP_PERIOD_S] = complex(solution[index], -solution[index + 1])
    missing = [hz for hz in frequencies if round(hz * STEP_PERIOD_S) > HARMONICS]
    if missing:
        raise DataError(f"no harmonic of the tones' period at {missing[0] / 1e6:g} MHz")
    return {hz: found[round(hz * STEP_PERIOD_S) / STEP_PERIOD_S] for hz in frequencies}


def run_steps(folder, frequencies, params=None):
    folder = folder / "tia_steps"
    names = [f"steps_{drive}_{peak}.dat" for drive in DRIVES for peak in STEP_PEAKS]
    spice.run(ROOT / "benches/model/tia_steps.sp", folder, params=params, outputs=names)
    steps = {}
    for drive in DRIVES:
        steps[drive] = []
        for peak in STEP_PEAKS:
            table = wrdata.read(folder / f"steps_{drive}_{peak}.dat")
            steps[drive].append((float(peak), phasors(table.scale, table.take(1)[0], frequencies)))
    return steps
