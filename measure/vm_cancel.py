import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import spice, vm, vm_block, vm_ctrl, wrdata
from .common import Figures, command, grid_size, spectrum, window
from .gates import LO_HZ
from .wrdata import DataError

# each 0.4 us whole-circuit transient takes about 20 minutes on one core in the cancel mode
CANCEL_MINUTES = 90
BLOCK_MINUTES = 20

TONE_HZ = 5e6
WINDOW_S = 0.2e-6
CELL = complex(18, 8)
REFERENCE_EMF = 0.3
FIGURES = ("cancel_db", "power_mw", "floor_db", "vm_image_dbc", "placement_units")

# the whole circuit's ratio of the vm's unit vector to the rf path's gain over the
# held-node blocks' ratio, from this bench's complement pair at tt (commit 8a54492,
# where the first placement without it landed at 21.29 + 7.38j). it stands for the
# tia's input impedance, which the blocks' 10 ohm leave out.
KAPPA = complex(0.8709, 0.0739)


def bin_of(frequency):
    return round(frequency * WINDOW_S)


def cancel_phasors(path):
    # i + jq at -5 MHz and +5 MHz, each tone's emf at +905 MHz
    table = wrdata.read(path)
    time, vi, vq, rf, reference = table.scale, *table.take(4)
    start, stop = window(time, WINDOW_S, path.name)
    count = grid_size(time, start, stop)
    tone, carrier = bin_of(TONE_HZ), bin_of(LO_HZ + TONE_HZ)
    if carrier >= count // 2:
        raise DataError(f"{path.name}: grid too coarse for the rf bin")
    combined = spectrum(time, vi, start, stop, count) + 1j * spectrum(time, vq, start, stop, count)
    rf_phasor = spectrum(time, rf, start, stop, count)[carrier]
    reference_phasor = spectrum(time, reference, start, stop, count)[carrier]
    if abs(rf_phasor) == 0 or abs(reference_phasor) == 0:
        raise DataError(f"{path.name}: a source holds no tone at {(LO_HZ + TONE_HZ) / 1e6:.0f} MHz")
    return combined[-tone], combined[tone], np.conj(rf_phasor), np.conj(reference_phasor)


def mixer_gain(path):
    table = wrdata.read(path)
    spectra = vm_block.phasors(table.scale, table.take(3), path.name)
    emf = spectra[2][vm_block.REFERENCE_BIN]
    if abs(emf) == 0:
        raise DataError(f"{path.name}: no rf emf")
    return (spectra[0][-1] + 1j * spectra[1][-1]) / np.conj(emf)


def placement(unit, gain):
    # rf amplitude and phase that put the self-interference at the cell's centre,
    # for an rf source sin(wt + angle) against a reference sin(wt)
    wanted = -CELL * KAPPA * unit / gain
    return REFERENCE_EMF * abs(wanted), -np.degrees(np.angle(wanted))


def analyse(cancel, complement, wanted, groups, power, figures):
    out, image, rf, reference = cancel
    out_bar, image_bar, rf_bar, reference_bar = complement
    if abs(rf - rf_bar) > 1e-6 * abs(rf) or abs(reference - reference_bar) > 1e-6 * abs(reference):
        raise DataError("the two transients were not driven alike")

    # the complement code turns every group by 180 degrees, so the pair
    # splits the output into the self-interference and the vm's vector
    interference = (out + out_bar) / 2
    vector = (out - out_bar) / 2
    if abs(interference) == 0 or abs(vector) == 0:
        raise DataError("the self-interference or the vm gives no tone at -5 MHz")
    landed = -interference / vector * wanted
    figures.add("placement_units", abs(landed - CELL))
    figures.add("cancel_db", 20 * np.log10(abs(interference) / abs(out)))
    figures.add("vm_image_dbc", 20 * np.log10(abs(image - image_bar) / abs(out - out_bar)))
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
        cancel = cancel_phasors(folder / "cancel" / "cancel.dat")
        complement = cancel_phasors(folder / "complement" / "cancel.dat")
        power = wrdata.read_number(folder / "cancel" / "power.txt")
        analyse(cancel, complement, vm.nearest(CELL), groups, power, figures)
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
                            outputs=tuple(f"vm_block{p}.dat" for p in range(4)), minutes=BLOCK_MINUTES)
        mixer = pool.submit(spice.run, spice.ROOT / "benches/vm_cancel_mixer.sp", folder / "mixer",
                            outputs=("mixer.dat",), minutes=BLOCK_MINUTES)
        block.result()
        mixer.result()
    return placement(vm.unit(read_groups(folder / "block")), mixer_gain(folder / "mixer" / "mixer.dat"))


def levels(code):
    bits, enable = code
    params = {f"sel{k}": float(bit) for k, bit in enumerate(bits)}
    params["vmen"] = float(enable)
    return params


def run(folder):
    figures = Figures()
    try:
        wanted = vm.nearest(CELL)
        u, v = vm.code(wanted)
        codes = vm_ctrl.selects([(u, v, 1), (vm.UNITS - u, vm.UNITS - v, 1)], folder / "vm_ctrl")

        emf, angle = first_placement(folder)
        figures.note(f"self-interference emf {1e3 * emf:.3f} mV at {angle:.2f} deg against a "
                     f"{1e3 * REFERENCE_EMF:.0f} mV reference")

        # the cancel code and its complement, side by side
        drive = {"emf": emf, "angle": angle, "xemf": REFERENCE_EMF}
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(spice.run, spice.ROOT / "benches/vm_cancel.sp", folder / name,
                                      params={**drive, **levels(code)}, outputs=("cancel.dat",),
                                      minutes=CANCEL_MINUTES)
                    for name, code in (("cancel", codes[0]), ("complement", codes[1]))}
            logs = {name: job.result() for name, job in runs.items()}
        (folder / "cancel" / "power.txt").write_text(f"{spice.echoed(logs['cancel'], 'power_mw')}\n")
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
