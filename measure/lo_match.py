import sys

import numpy as np

from . import wrdata
from .common import Figures, data_dir, window
from .gates import LO_HZ, clip, conduction, gate_figures, windows
from .wrdata import DataError

PERIOD = 1 / LO_HZ
PERIODS = 4
CEILING_DB = 200
GATE_FIGURES = ("duty_min_pct", "overlap_ps", "width_diff_ps", "skew_ps")
IMAGE_FIGURES = ("irr_db", "iq_gain_db", "iq_phase_deg")
SUPPLY_FIGURES = ("rise_ps", "fall_ps", "lo_power_mw")


def fundamental(spans):
    omega = 2 * np.pi * LO_HZ
    return np.sum(np.exp(-1j * omega * spans[:, 0]) - np.exp(-1j * omega * spans[:, 1])) / (1j * omega * PERIODS * PERIOD)


def image_figures(intervals, figures):
    paths = [fundamental(spans) for spans in intervals]
    inphase = paths[0] - paths[2]
    quadrature = paths[1] - paths[3]
    if inphase == 0 or quadrature == 0:
        for name in IMAGE_FIGURES:
            figures.fail(name, "i or q has no conduction at the lo frequency")
        return

    # q lags i by a quarter period, so the ratio is 1 in exact quadrature
    ratio = 1j * quadrature / inphase
    gain, phase = abs(ratio), np.angle(ratio)
    wanted = 1 + 2 * gain * np.cos(phase) + gain ** 2
    image = 1 - 2 * gain * np.cos(phase) + gain ** 2

    # exact quadrature would divide by zero
    image = max(image, wanted * 10 ** (-CEILING_DB / 10))
    figures.add("irr_db", 10 * np.log10(wanted / image))
    figures.add("iq_gain_db", 20 * np.log10(gain))
    figures.add("iq_phase_deg", np.degrees(phase))


def edge_time(early, late):
    # each late crossing is paired with the last early one before it
    before = np.searchsorted(early, late, side="right") - 1
    valid = before >= 0
    if not np.any(valid):
        return None
    return np.mean(late[valid] - early[before[valid]])


def edge_figures(time, levels, supply, figures):
    start, _ = window(time, PERIODS * PERIOD, "lo_match.dat")
    rises, falls = [], []
    for phase, values in enumerate(levels):
        clipped_time, clipped = clip(time, values, start)
        _, low_rising = conduction(clipped_time, clipped, 0.2 * supply)
        _, high_rising = conduction(clipped_time, clipped, 0.8 * supply)
        _, high_falling = conduction(clipped_time, -clipped, -0.8 * supply)
        _, low_falling = conduction(clipped_time, -clipped, -0.2 * supply)
        rise, fall = edge_time(low_rising, high_rising), edge_time(high_falling, low_falling)
        if rise is None or fall is None:
            figures.fail("rise_ps", f"g{phase} has no whole edge in the window")
            figures.fail("fall_ps", f"g{phase} has no whole edge in the window")
            return
        rises.append(rise)
        falls.append(fall)
    figures.add("rise_ps", 1e12 * max(rises))
    figures.add("fall_ps", 1e12 * max(falls))


def supply_power(time, voltage, current):
    start, stop = window(time, PERIODS * PERIOD, "lo_supply.dat")
    clipped_time, clipped = clip(time, voltage * current, start)
    return -np.trapezoid(clipped, clipped_time) / (stop - start)


def measure(folder):
    figures = Figures()
    try:
        table = wrdata.read(folder / "lo_match.dat")
        levels = table.take(4)
        turn_on = wrdata.read_number(folder / "turnon.txt")
        intervals, rising = windows(table.scale, levels, turn_on, PERIODS * PERIOD, "lo_match.dat")
    except DataError as error:
        for name in GATE_FIGURES + IMAGE_FIGURES + SUPPLY_FIGURES:
            figures.fail(name, str(error))
        return figures
    gate_figures(intervals, rising, PERIODS, figures)
    image_figures(intervals, figures)

    try:
        supply = wrdata.read(folder / "lo_supply.dat")
        voltage, current = supply.take(2)
        power = supply_power(supply.scale, voltage, current)
    except DataError as error:
        for name in SUPPLY_FIGURES:
            figures.fail(name, str(error))
        return figures
    edge_figures(table.scale, levels, np.mean(voltage), figures)
    figures.add("lo_power_mw", 1000 * power)
    return figures


def main():
    return measure(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
