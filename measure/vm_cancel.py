import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import spice, vm, vm_block, vm_ctrl, wrdata
from .common import Figures, command, down, grid_size, tones
from .gates import LO_HZ
from .wrdata import DataError

# the three-code transient takes about 12 minutes on one core of a loaded machine, and
# with its blocks it is the sign-off's longest chain of runs, so they run ahead of the
# others where the user may
CANCEL_MINUTES = 90
CANCEL_NICENESS = -5
BLOCK_MINUTES = 20

TONE_HZ = 5e6
CELL = complex(18, 8)
REFERENCE_EMF = 0.3
FIGURES = ("cancel_db", "landed_db", "placement_units", "axis_ratio_db", "axis_turn_deg", "power_mw", "floor_db")

# settling from time zero and after each code step, and each code's window
# (doc/sweeps/settling.txt). a fit at the tone alone reads 30 ns within 0.2 % of
# the largest output. that is too coarse for the vm's image, which vm_block reads,
# and the lo ripple's sidebands would leave the basis near singular
SETTLE_S = 30e-9
WINDOW_S = 30e-9
STEP_S = 80e-9
SOURCE_TOLERANCE = 1e-3

# the whole circuit's ratio of the vm's unit vector to the rf path's gain over the
# held-node blocks' ratio, from this bench's complement pair at tt (commit 8a54492).
# it only places the self-interference near the cell's centre: the figure itself is
# worked out at the true centre from the measured axes
KAPPA = complex(0.8709, 0.0739)


def windows():
    first = (SETTLE_S, SETTLE_S + WINDOW_S)
    second = (first[1] + STEP_S, first[1] + STEP_S + WINDOW_S)
    third = (second[1] + STEP_S, second[1] + STEP_S + WINDOW_S)
    return first, second, third


def window_phasors(time, vi, vq, rf, reference, start, stop):
    # i + jq at -5 MHz and +5 MHz, and each source's phasor at 905 MHz, on one time base
    if time[0] > start + np.max(np.diff(time)) or time[-1] < stop - np.max(np.diff(time)):
        raise DataError(f"cancel.dat covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                        f"needs {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    count = grid_size(time, start, stop)
    out, image = down(tones(time, vi, start, stop, (TONE_HZ,), count)[0][0],
                      tones(time, vq, start, stop, (TONE_HZ,), count)[0][0])
    rf_phasor = tones(time, rf, start, stop, (LO_HZ + TONE_HZ,), count)[0][0]
    reference_phasor = tones(time, reference, start, stop, (LO_HZ + TONE_HZ,), count)[0][0]
    return out, image, rf_phasor, reference_phasor


def cancel_phasors(path):
    table = wrdata.read(path)
    time, vi, vq, rf, reference = table.scale, *table.take(4)
    found = [window_phasors(time, vi, vq, rf, reference, *span) for span in windows()]
    for name, index in (("rf source", 2), ("reference", 3)):
        first = found[0][index]
        if abs(first) == 0:
            raise DataError(f"{path.name}: the {name} holds no tone at {(LO_HZ + TONE_HZ) / 1e6:.0f} MHz")
        if any(abs(other[index] - first) > SOURCE_TOLERANCE * abs(first) for other in found[1:]):
            raise DataError(f"{path.name}: the {name} reads differently in the three windows")
    return found


def mixer_gain(path):
    table = wrdata.read(path)
    spectra = vm_block.phasors(table.scale, table.take(3), path.name)
    emf = spectra[2][vm_block.REFERENCE_BIN]
    if abs(emf) == 0:
        raise DataError(f"{path.name}: no rf emf")
    return (spectra[0][-1] + 1j * spectra[1][-1]) / np.conj(emf)


def placement(unit, gain):
    # rf amplitude and phase that put the self-interference near the cell's centre,
    # for an rf source sin(wt + angle) against a reference sin(wt)
    wanted = -CELL * KAPPA * unit / gain
    return REFERENCE_EMF * abs(wanted), -np.degrees(np.angle(wanted))


def axes(groups, point):
    # a code's vector from the blocks, split into the groups at phase 0 or 2 and those at 1 or 3
    u, v = vm.code(point)
    parts = [0j, 0j]
    for g, p in enumerate(vm.phases(u, v)):
        parts[p % 2] += groups[g][p]
    return parts


def axis_factors(groups, points, vectors):
    # the whole circuit scales the two kinds of group by their own factors, and two
    # codes a quarter apart give both
    rows = [axes(groups, point) for point in points]
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(matrix).max() ** 2:
        raise DataError("the two codes do not span both axes of the grid")
    return np.linalg.solve(matrix, np.array(vectors))


def lattice(groups, factors, point):
    first, second = axes(groups, point)
    return factors[0] * first + factors[1] * second


def axis_units(groups, factors):
    # one unit along each axis of the whole circuit's grid
    first = sum(groups[g][0] - groups[g][2] for g in range(vm.GROUPS)) / (2 * vm.UNITS)
    second = sum(groups[g][1] - groups[g][3] for g in range(vm.GROUPS)) / (2 * vm.UNITS)
    return factors[0] * first, factors[1] * second


def landing(groups, factors, interference):
    # where the vm's grid meets the self-interference, in grid units
    first, second = axis_units(groups, factors)
    matrix = np.array([[first.real, second.real], [first.imag, second.imag]])
    x, y = np.linalg.solve(matrix, [-interference.real, -interference.imag])
    return complex(x, y)


def true_centre(groups, factors, cell):
    return np.mean([lattice(groups, factors, point) for point in vm.neighbours(cell)])


def analyse(found, wanted, groups, power, figures):
    (out, image, _, _), (out_bar, image_bar, _, _), (out_turned, _, _, _) = found

    # the complement turns every group by 180 degrees, so the pair splits the output
    # into the self-interference and the code's vector; the quarter turn adds the other axis
    interference = (out + out_bar) / 2
    vector = (out - out_bar) / 2
    turned = out_turned - interference
    if abs(interference) == 0 or abs(vector) == 0:
        raise DataError("the self-interference or the vm gives no tone at -5 MHz")
    if abs(image - image_bar) >= abs(out - out_bar):
        raise DataError("the vm's vector lands on the image side, i and q swapped")
    factors = axis_factors(groups, [wanted, 1j * wanted], [vector, turned])
    ratio = factors[1] / factors[0]
    if not 0.5 < abs(ratio) < 2 or abs(np.degrees(np.angle(ratio))) > 30:
        raise DataError(f"the quarter turn moves the vm's vector by {abs(ratio):.3f} at "
                        f"{np.degrees(np.angle(ratio)):+.1f} deg against the code's axis")

    # a tone at the true centre of the cell, cancelled by the code's measured vector
    centre = true_centre(groups, factors, CELL)
    figures.add("cancel_db", 20 * np.log10(abs(centre) / abs(centre - vector)))
    landed = landing(groups, factors, interference)
    figures.add("landed_db", 20 * np.log10(abs(interference) / abs(out)))
    figures.add("placement_units", abs(landed - CELL))
    figures.add("axis_ratio_db", 20 * np.log10(abs(ratio)))
    figures.add("axis_turn_deg", np.degrees(np.angle(ratio)))
    figures.add("power_mw", power)

    # the vm's own error at this code, from its held-node groups
    u, v = vm.code(wanted)
    actual = vm.vector(groups, u, v) / vm.unit(groups)
    figures.add("floor_db", 20 * np.log10(abs(wanted) / abs(actual - wanted)))
    figures.note(f"self-interference landed at {landed.real:.3f}{landed.imag:+.3f}j units, "
                 f"code ({u}, {v}) at {wanted.real:+.0f}{wanted.imag:+.0f}j")


def measure(folder):
    figures = Figures()
    try:
        groups = read_groups(folder / "block")
        found = cancel_phasors(folder / "cancel" / "cancel.dat")
        power = wrdata.read_number(folder / "cancel" / "power.txt")
        analyse(found, vm.nearest(CELL), groups, power, figures)
    except DataError as error:
        for name in FIGURES:
            figures.fail(name, str(error))
    return figures


def read_groups(folder):
    groups = [[None] * 4 for _ in range(vm.GROUPS)]
    for p in range(4):
        phase_groups = vm_block.read_phase(folder / f"vm_block{p}.dat")[0]
        for g in range(vm.GROUPS):
            groups[g][p] = phase_groups[g]
    return groups


def first_placement(folder):
    # the vm's unit vector against the rf path's gain, both into held baseband nodes
    with ThreadPoolExecutor(max_workers=2) as pool:
        block = pool.submit(spice.run, spice.ROOT / "benches/vm_block.sp", folder / "block",
                            outputs=tuple(f"vm_block{p}.dat" for p in range(4)), minutes=BLOCK_MINUTES,
                            niceness=CANCEL_NICENESS)
        mixer = pool.submit(spice.run, spice.ROOT / "benches/vm_cancel_mixer.sp", folder / "mixer",
                            outputs=("mixer.dat",), minutes=BLOCK_MINUTES, niceness=CANCEL_NICENESS)
        block.result()
        mixer.result()
    return placement(vm.unit(read_groups(folder / "block")), mixer_gain(folder / "mixer" / "mixer.dat"))


def levels(selects):
    # one number a select, bit k its level in window k
    params = {}
    for k in range(20):
        params[f"sel{k}"] = float(sum(bits[k] << window for window, (bits, _) in enumerate(selects)))
    if not all(enable == 1 for _, enable in selects):
        raise DataError("vm_ctrl left the vm off for a cancel code")
    return params


def run(folder):
    figures = Figures()
    try:
        wanted = vm.nearest(CELL)
        codes = [vm.code(point) for point in (wanted, -wanted, 1j * wanted)]
        selects = vm_ctrl.selects([(u, v, 1) for u, v in codes], folder / "vm_ctrl")

        emf, angle = first_placement(folder)
        figures.note(f"self-interference emf {1e3 * emf:.3f} mV at {angle:.2f} deg against a "
                     f"{1e3 * REFERENCE_EMF:.0f} mV reference")

        timing = {"settle": SETTLE_S, "window": WINDOW_S, "step": STEP_S}
        log = spice.run(spice.ROOT / "benches/vm_cancel.sp", folder / "cancel",
                        params={"emf": emf, "angle": angle, "xemf": REFERENCE_EMF, **timing, **levels(selects)},
                        outputs=("cancel.dat",), minutes=CANCEL_MINUTES, niceness=CANCEL_NICENESS)
        (folder / "cancel" / "power.txt").write_text(f"{spice.echoed(log, 'power_mw')}\n")
    except DataError as error:
        for name in FIGURES:
            figures.fail(name, str(error))
        return figures
    measured = measure(folder)
    measured.notes[:0] = figures.notes
    return measured


def main(arguments=None):
    return command(measure, run, arguments)


if __name__ == "__main__":
    sys.exit(main())
