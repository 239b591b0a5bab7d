import sys

import numpy as np

from . import vm, wrdata
from .common import Figures, data_dir, grid_size, spectrum, window
from .gates import LO_HZ
from .wrdata import DataError

OFFSET_HZ = LO_HZ / 20
WINDOW_S = 1 / OFFSET_HZ
REFERENCE_BIN = 21
SUM_TOLERANCE = 0.02
DRIVE_TOLERANCE = 0.005
FIGURES = ("group_error_units", "unit_angle_deg", "image_dbc", "worst_cell_db")


def phasors(time, vectors, name):
    start, stop = window(time, WINDOW_S, name)
    count = grid_size(time, start, stop)
    if count // 2 <= REFERENCE_BIN:
        raise DataError(f"{name}: grid too coarse for the reference bin")
    return [spectrum(time, values, start, stop, count) for values in vectors]


def read_phase(path):
    table = wrdata.read(path)
    columns = table.take(2 * vm.GROUPS + 4)
    spectra = phasors(table.scale, columns, path.name)
    drive, emf = spectra[-2][REFERENCE_BIN], spectra[-1][REFERENCE_BIN]
    if abs(drive) == 0 or abs(emf) == 0:
        raise DataError(f"{path.name}: no reference at the vm's input")

    # a tone above the lo lands at -offset in i + jq, in step with the conjugate of its
    # own phasor; the bin at +offset holds the image
    groups, images = [], []
    for g in range(vm.GROUPS + 1):
        combined = spectra[2 * g] + 1j * spectra[2 * g + 1]
        groups.append(combined[-1] / np.conj(emf))
        images.append(combined[1] / np.conj(emf))
    total, image = groups.pop(), images.pop()
    return groups, total, image, drive


def analyse(phases, figures):
    groups = [[phases[p][0][g] for p in range(4)] for g in range(vm.GROUPS)]
    totals = [phases[p][1] for p in range(4)]
    images = [phases[p][2] for p in range(4)]
    drives = [phases[p][3] for p in range(4)]

    # second reading: the switch currents add up to the held nodes' current
    for p in range(4):
        summed = sum(groups[g][p] for g in range(vm.GROUPS))
        if abs(totals[p]) == 0 or abs(summed - totals[p]) > SUM_TOLERANCE * abs(totals[p]):
            raise DataError(f"phase {p}: the groups' switch currents miss the baseband current by "
                            f"{100 * abs(summed - totals[p]) / max(abs(totals[p]), 1e-30):.2f} %")
        if abs(images[p]) >= abs(totals[p]):
            raise DataError(f"phase {p}: the vm's current lands on the image side, i and q swapped")
        if abs(drives[p] - drives[0]) > DRIVE_TOLERANCE * abs(drives[0]):
            raise DataError(f"phase {p}: the reference at the vm moved with the code")

    units = [sum(groups[g][p] for g in range(vm.GROUPS)) / vm.UNITS for p in range(4)]
    error = max(abs(groups[g][p] - 2 ** g * units[p]) / abs(units[p]) for g in range(vm.GROUPS) for p in range(4))
    figures.add("group_error_units", error)
    figures.add("unit_angle_deg", np.degrees(np.angle(units[1] / units[0])))
    figures.add("image_dbc", max(20 * np.log10(abs(images[p]) / abs(totals[p])) for p in range(4)))
    worst, centre, point = vm.worst_cell(groups)
    figures.add("worst_cell_db", worst)
    figures.note(f"worst cell at {centre.real:+.0f}{centre.imag:+.0f}j with the code at "
                 f"{point.real:+.0f}{point.imag:+.0f}j")


def measure(folder):
    figures = Figures()
    try:
        analyse([read_phase(folder / f"vm_block{p}.dat") for p in range(4)], figures)
    except DataError as error:
        for name in FIGURES:
            figures.fail(name, str(error))
    return figures


def main():
    return measure(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
