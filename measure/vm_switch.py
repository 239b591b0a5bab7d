import sys

import numpy as np

from . import spice, vm, vm_cancel, vm_ctrl, wrdata
from .common import Figures, command
from .wrdata import DataError

SWITCH_MINUTES = 240
PERIOD_S = 0.2e-6
START_S = 0.2e-6
ENABLE_S = 0.4e-6
DISABLE_S = 1.2e-6
STOP_S = 2.0e-6
TOLERANCE = 1e-3
STEPS = 4096
FIGURES = ("settle_on_us", "settle_off_us")


def settle_time(time, signals, change, end, scale):
    # from the settling instant on, every sample repeats one period later within the tolerance;
    # a period of 5 MHz holds 180 lo periods, so the lo ripple repeats too
    grid = np.arange(round((end - change) / PERIOD_S * STEPS)) * PERIOD_S / STEPS + change
    if len(grid) <= STEPS:
        raise DataError(f"the segment after {change * 1e6:.2f} us is shorter than a period")
    worst = np.zeros(len(grid) - STEPS)
    for values in signals:
        sampled = np.interp(grid, time, values)
        worst = np.maximum(worst, np.abs(sampled[STEPS:] - sampled[:-STEPS]))
    outside = np.flatnonzero(worst > TOLERANCE * scale)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(worst) - STEPS // 8:
        raise DataError(f"the outputs do not repeat within {TOLERANCE * 100:g} % of the tone "
                        f"before {end * 1e6:.2f} us")
    return grid[last + 1] - change


def measure(folder):
    figures = Figures()
    try:
        table = wrdata.read(folder / "switch" / "switch.dat")
        time = table.scale
        signals = table.take(4)
        if time[0] > START_S + 1e-9 or time[-1] < STOP_S * (1 - 1e-9):
            raise DataError(f"switch.dat covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")

        # the receive mode's tone, a period before the enable, sets the scale
        last = (time >= ENABLE_S - PERIOD_S) & (time < ENABLE_S)
        scale = max(np.max(np.abs(values[last])) for values in signals[:2])
        if scale == 0:
            raise DataError("switch.dat holds no tone in the receive mode")
        figures.add("settle_on_us", 1e6 * settle_time(time, signals, ENABLE_S, DISABLE_S, scale))
        figures.add("settle_off_us", 1e6 * settle_time(time, signals, DISABLE_S, STOP_S, scale))
    except DataError as error:
        for name in FIGURES:
            figures.fail(name, str(error))
    return figures


def run(folder):
    figures = Figures()
    try:
        wanted = vm.nearest(vm_cancel.CELL)
        u, v = vm.code(wanted)
        code = vm_ctrl.selects([(u, v, 1)], folder / "vm_ctrl")[0]
        emf, angle = vm_cancel.first_placement(folder)
        params = {"emf": emf, "angle": angle, "xemf": vm_cancel.REFERENCE_EMF, **vm_cancel.levels([code])}
        spice.run(spice.ROOT / "benches/vm_switch.sp", folder / "switch", params=params,
                  outputs=("switch.dat",), minutes=SWITCH_MINUTES)
    except DataError as error:
        for name in FIGURES:
            figures.fail(name, str(error))
        return figures
    return measure(folder)


def main(arguments=None):
    return command(measure, run, arguments)


if __name__ == "__main__":
    sys.exit(main())
