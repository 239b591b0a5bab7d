import numpy as np
import pytest

from conftest import write_wrdata
from measure import vm, vm_block, vm_cancel
from measure.common import Figures

OFFSET = 45e6
REFERENCE = 0.9e9 + OFFSET
EMF = 0.4


def ideal_groups(scale=1e-5 * (0.6 - 0.3j)):
    return [[scale * 2 ** g * 1j ** p for p in range(4)] for g in range(vm.GROUPS)]


def block_record(path, groups, phase, image=0.0, swap=False, emf=EMF):
    time = np.linspace(0, 32.3e-9, 9000)
    rotation = np.exp(-2j * np.pi * OFFSET * time)
    columns, names = [], []
    total = 0
    for g in range(vm.GROUPS):
        current = groups[g][phase] * emf / 2 * rotation
        total = total + current
        names += [f"i{g}", f"q{g}"]
        columns += [current.real, current.imag]
    total = total + image * abs(groups[0][phase]) * 31 * emf / 2 * np.conj(rotation)
    if swap:
        total = total.imag + 1j * total.real
        columns = [column for pair in zip(columns[1::2], columns[0::2]) for column in pair]
    names += ["itotal", "qtotal", "vx", "vemf"]
    columns += [total.real, total.imag, 0.96 * emf * np.cos(2 * np.pi * REFERENCE * time),
                emf * np.cos(2 * np.pi * REFERENCE * time)]
    write_wrdata(path, ["time", *names], [time, *columns])


def write_block(folder, groups, **options):
    for p in range(4):
        block_record(folder / f"vm_block{p}.dat", groups, p, **options)


def test_grid_holds_every_point_once():
    points = {vm.ideal(u, v) for u, v in vm.codes()}
    assert len(points) == 1024
    assert all(abs(p.real) + abs(p.imag) <= 31 and (p.real + p.imag) % 2 == 1 for p in points)
    for u, v in ((0, 0), (31, 31), (31, 0), (28, 20), (3, 11)):
        assert vm.vector(ideal_groups(1), u, v) == pytest.approx(vm.ideal(u, v))
        assert vm.code(vm.ideal(u, v)) == (u, v)


def test_phase_table():
    assert vm.phases(31, 31) == [0] * 5
    assert vm.phases(31, 0) == [1] * 5
    assert vm.phases(0, 0) == [2] * 5
    assert vm.phases(0, 31) == [3] * 5


def test_nearest_code_is_one_unit_from_the_cell_centre():
    assert vm.nearest(vm_cancel.CELL) == 17 + 8j
    for centre in vm.ring_cells():
        assert abs(vm.nearest(centre) - centre) == pytest.approx(1)
        assert abs(abs(centre) - vm.RING) <= 0.25


def test_ideal_vm_cancels_the_worst_cell_by_26_db():
    worst, centre, point = vm.worst_cell(ideal_groups())
    assert worst == pytest.approx(20 * np.log10(min(abs(c) for c in vm.ring_cells())), abs=1e-9)


def test_known_vector_gives_its_group_error(tmp_path):
    groups = ideal_groups()
    groups[3][1] += 0.3 * abs(groups[0][0]) * 1j
    write_block(tmp_path, groups, image=1e-3)
    figures = vm_block.measure(tmp_path)
    assert figures.ok, figures.problems
    unit = sum(groups[g][1] for g in range(vm.GROUPS)) / 31
    expected = max(abs(groups[g][1] - 2 ** g * unit) / abs(unit) for g in range(vm.GROUPS))
    assert figures.values["group_error_units"] == pytest.approx(expected, rel=1e-3)
    assert figures.values["group_error_units"] > 0.2
    assert figures.values["image_dbc"] == pytest.approx(-60, abs=0.05)
    units = [sum(groups[g][p] for g in range(vm.GROUPS)) for p in (0, 1)]
    assert figures.values["unit_angle_deg"] == pytest.approx(np.degrees(np.angle(units[1] / units[0])), abs=1e-3)


def test_group_turning_the_wrong_way_reads_large(tmp_path):
    groups = ideal_groups()
    groups[2][1], groups[2][3] = groups[2][3], groups[2][1]
    write_block(tmp_path, groups, image=1e-3)
    figures = vm_block.measure(tmp_path)
    assert figures.values["group_error_units"] > 8


def test_swapped_i_and_q_fail(tmp_path):
    write_block(tmp_path, ideal_groups(), image=1e-3, swap=True)
    figures = vm_block.measure(tmp_path)
    assert not figures.ok
    assert "group_error_units" not in figures.values


def test_missing_reference_fails(tmp_path):
    write_block(tmp_path, ideal_groups(), image=1e-3, emf=0.0)
    assert not vm_block.measure(tmp_path).ok


def test_garbled_or_missing_record_fails(tmp_path):
    write_block(tmp_path, ideal_groups(), image=1e-3)
    path = tmp_path / "vm_block2.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert not vm_block.measure(tmp_path).ok
    (tmp_path / "vm_block2.dat").unlink()
    assert not vm_block.measure(tmp_path).ok


def cancel_pair(offset_units=0j, unit=1e-3 * (1 + 1j), gain=0.016 * np.exp(0.4j), error=0j):
    # self-interference placed at the cell centre plus an offset, in units of the vm's vector
    wanted = vm.nearest(vm_cancel.CELL)
    landed = vm_cancel.CELL + offset_units
    reference = 0.15
    rf = -landed * unit * reference / gain
    interference = gain * rf
    vector = unit * reference * (wanted + error)
    complement = unit * reference * (-wanted - error)
    image = 1e-3 * abs(vector)
    return ((interference + vector, image, rf, reference), (interference + complement, -image, rf, reference),
            wanted)


def test_cancel_of_a_code_one_unit_off():
    cancel, complement, wanted = cancel_pair()
    figures = Figures()
    vm_cancel.analyse(cancel, complement, wanted, ideal_groups(), 35.0, figures)
    assert figures.ok, figures.problems
    assert figures.values["placement_units"] == pytest.approx(0, abs=1e-9)
    assert figures.values["cancel_db"] == pytest.approx(20 * np.log10(abs(vm_cancel.CELL)), abs=1e-9)
    assert figures.values["power_mw"] == 35.0


def test_cancel_reports_where_the_interference_landed():
    cancel, complement, wanted = cancel_pair(offset_units=0.4j)
    figures = Figures()
    vm_cancel.analyse(cancel, complement, wanted, ideal_groups(), 35.0, figures)
    assert figures.values["placement_units"] == pytest.approx(0.4, abs=1e-9)
    landed = vm_cancel.CELL + 0.4j
    assert figures.values["cancel_db"] == pytest.approx(20 * np.log10(abs(landed) / abs(wanted - landed)))


def test_cancel_with_an_erring_code_reads_worse():
    cancel, complement, wanted = cancel_pair(error=-0.3)
    figures = Figures()
    vm_cancel.analyse(cancel, complement, wanted, ideal_groups(), 35.0, figures)
    assert figures.values["cancel_db"] == pytest.approx(20 * np.log10(abs(vm_cancel.CELL) / 1.3))


def test_cancel_without_the_tone_or_unequal_drive_fails():
    cancel, complement, wanted = cancel_pair()
    silent = (0j, 0j, cancel[2], cancel[3])
    with pytest.raises(vm_cancel.DataError):
        vm_cancel.analyse(silent, silent, wanted, ideal_groups(), 35.0, Figures())
    other = (complement[0], complement[1], complement[2] * 1.01, complement[3])
    with pytest.raises(vm_cancel.DataError):
        vm_cancel.analyse(cancel, other, wanted, ideal_groups(), 35.0, Figures())


def cancel_record(path, output=0.05, rf=5e-3, reference=0.15, swap=False):
    time = np.linspace(0.4e-6, 0.6e-6, 40000)
    baseband = output * np.exp(-2j * np.pi * 5e6 * time)
    vi, vq = (baseband.imag, baseband.real) if swap else (baseband.real, baseband.imag)
    write_wrdata(path, ["time", "vi", "vq", "vemf", "xemf"],
                 [time, vi, vq, rf * np.sin(2 * np.pi * 905e6 * time), reference * np.sin(2 * np.pi * 905e6 * time)])


def test_cancel_record_reads_its_tones(tmp_path):
    cancel_record(tmp_path / "cancel.dat")
    wanted, image, rf, reference = vm_cancel.cancel_phasors(tmp_path / "cancel.dat")
    assert abs(wanted) == pytest.approx(0.05, rel=1e-3)
    assert abs(image) < 1e-4 * abs(wanted)
    assert abs(rf) == pytest.approx(2.5e-3, rel=1e-3)


def test_cancel_record_without_its_rf_tone_fails(tmp_path):
    cancel_record(tmp_path / "cancel.dat", rf=0.0)
    with pytest.raises(vm_cancel.DataError):
        vm_cancel.cancel_phasors(tmp_path / "cancel.dat")


def test_cancel_record_garbled_fails(tmp_path):
    cancel_record(tmp_path / "cancel.dat")
    path = tmp_path / "cancel.dat"
    path.write_text(path.read_text()[:5000] + "\n 1.0 nan\n")
    with pytest.raises(vm_cancel.DataError):
        vm_cancel.cancel_phasors(path)


def switch_signals(tau=50e-9, step=0.02, never=False):
    from measure import vm_switch
    time = np.linspace(vm_switch.START_S, vm_switch.STOP_S, 180001)
    tone = 0.2 * np.sin(2 * np.pi * 5e6 * time)
    level = np.zeros_like(time)
    for change in (vm_switch.ENABLE_S, vm_switch.DISABLE_S):
        after = time >= change
        level[after] += step * np.exp(-(time[after] - change) / tau) * (1 if change == vm_switch.ENABLE_S else -1)
    if never:
        level += 1e-3 * np.sin(2 * np.pi * 1.3e6 * time)
    return time, [tone + level, tone, level, level]


def test_switch_settling_is_found():
    from measure import vm_switch
    time, signals = switch_signals()
    found = vm_switch.settle_time(time, signals, vm_switch.ENABLE_S, vm_switch.DISABLE_S, 0.2)
    # the step's change over one period falls under 0.1 % of the tone
    expected = -50e-9 * np.log(2e-4 / (0.02 * (1 - np.exp(-vm_switch.PERIOD_S / 50e-9))))
    assert found == pytest.approx(expected, abs=2e-9)


def test_switch_that_never_settles_fails():
    from measure import vm_switch
    time, signals = switch_signals(never=True)
    with pytest.raises(vm_switch.DataError):
        vm_switch.settle_time(time, signals, vm_switch.ENABLE_S, vm_switch.DISABLE_S, 0.2)
