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


SCALE = 1e-5 * (0.6 - 0.3j)
# the whole circuit scales the groups at phase 0 or 2 apart from those at 1 or 3
FACTORS = (750 * np.exp(0.1j), 900)


def whole_circuit(point, groups=None, factors=FACTORS):
    # a code's vector, summed here group by group
    groups = groups or ideal_groups()
    u, v = vm.code(point)
    return sum(factors[p % 2] * groups[g][p] for g, p in enumerate(vm.phases(u, v)))


def cancel_windows(landed=vm_cancel.CELL, groups=None, factors=FACTORS, image=1e-3, swap=False):
    # three windows: the nearest code, its complement and the code turned a quarter,
    # with the self-interference landing at a point of the ideal axes
    wanted = vm.nearest(vm_cancel.CELL)
    interference = -SCALE * (factors[0] * landed.real + 1j * factors[1] * landed.imag)
    found = []
    for point in (wanted, -wanted, 1j * wanted):
        vector = whole_circuit(point, groups, factors)
        out, other = interference + vector, image * vector
        found.append((image * out, out, 5e-3, 0.15) if swap else (out, other, 5e-3, 0.15))
    return found, wanted


def ideal_cancel_db(factors=FACTORS):
    centre = factors[0] * 18 + 1j * factors[1] * 8
    return 20 * np.log10(abs(centre) / abs(factors[0]))


def analysed(found, wanted, groups=None):
    figures = Figures()
    vm_cancel.analyse(found, wanted, groups or ideal_groups(), 35.0, figures)
    return figures


def test_cancel_at_the_true_centre_of_a_grid_with_unequal_axes():
    figures = analysed(*cancel_windows())
    assert figures.ok, figures.problems
    assert figures.values["cancel_db"] == pytest.approx(ideal_cancel_db(), abs=1e-9)
    assert figures.values["landed_db"] == pytest.approx(ideal_cancel_db(), abs=1e-9)
    assert figures.values["placement_units"] == pytest.approx(0, abs=1e-9)
    assert figures.values["axis_ratio_db"] == pytest.approx(20 * np.log10(900 / 750), abs=1e-9)
    assert figures.values["axis_turn_deg"] == pytest.approx(-np.degrees(0.1), abs=1e-9)
    assert figures.values["power_mw"] == 35.0
    # one factor for both axes would have read the ideal grid's 25.9 dB
    assert abs(figures.values["cancel_db"] - 20 * np.log10(abs(vm_cancel.CELL))) > 0.3


def test_axes_in_both_orders_read_their_own_cancellation():
    for factors in ((750, 900), (900, 750)):
        figures = analysed(*cancel_windows(factors=factors))
        assert figures.values["cancel_db"] == pytest.approx(ideal_cancel_db(factors), abs=1e-9)
        assert figures.values["axis_ratio_db"] == pytest.approx(20 * np.log10(factors[1] / factors[0]), abs=1e-9)
    assert ideal_cancel_db((750, 900)) != pytest.approx(ideal_cancel_db((900, 750)), abs=0.1)


def test_a_tone_off_the_centre_is_printed_where_it_landed():
    found, wanted = cancel_windows(landed=vm_cancel.CELL + 0.4 - 0.3j)
    figures = analysed(found, wanted)
    assert figures.values["placement_units"] == pytest.approx(0.5, abs=1e-9)
    assert figures.values["cancel_db"] == pytest.approx(ideal_cancel_db(), abs=1e-9)
    landed = FACTORS[0] * 18.4 + 1j * FACTORS[1] * 7.7
    assert figures.values["landed_db"] == pytest.approx(20 * np.log10(abs(landed) / abs(FACTORS[0] * 1.4 - 0.3j * FACTORS[1])))


def test_a_group_error_in_the_cell_reads_worse():
    groups = ideal_groups()
    # group 0 half as strong again, as with its resistors low; the code takes it at phase 2
    groups[0][0] *= 1.5
    groups[0][2] *= 1.5
    found, wanted = cancel_windows(groups=groups)
    figures = analysed(found, wanted, groups)
    centre = np.mean([whole_circuit(point, groups) for point in vm.neighbours(vm_cancel.CELL)])
    vector = whole_circuit(wanted, groups)
    assert vm.phases(*vm.code(wanted))[0] == 2
    assert figures.values["cancel_db"] == pytest.approx(20 * np.log10(abs(centre) / abs(centre - vector)), abs=1e-6)
    assert figures.values["cancel_db"] < ideal_cancel_db() - 0.3
    assert figures.values["floor_db"] < 40


def test_cancel_without_the_tone_or_with_moving_sources_fails():
    found, wanted = cancel_windows()
    silent = [(0j, 0j, window[2], window[3]) for window in found]
    with pytest.raises(vm_cancel.DataError):
        analysed(silent, wanted)
    with pytest.raises(vm_cancel.DataError, match="image side"):
        analysed(*cancel_windows(swap=True))


def test_a_quarter_turn_that_does_not_turn_fails():
    found, wanted = cancel_windows()
    found[2] = (found[0][0] - (found[0][0] + found[1][0]) / 2 + (found[0][0] + found[1][0]) / 2, *found[2][1:])
    with pytest.raises(vm_cancel.DataError, match="span|quarter"):
        analysed(found, wanted)


def cancel_record(path, outputs, rf=5e-3, reference=0.15, swap=False, stop=None):
    # each window's phasors from the step before it, settling with a 5 ns time constant
    spans = vm_cancel.windows()
    stop = stop or spans[-1][1]
    time = np.linspace(spans[0][0], stop, 60000)
    phasor = np.full_like(time, outputs[0], dtype=complex)
    for k in (1, 2):
        after = np.clip(time - (spans[k][0] - vm_cancel.STEP_S), 0, None)
        phasor += (outputs[k] - outputs[k - 1]) * np.where(after > 0, 1 - np.exp(-after / 5e-9), 0)
    baseband = phasor * np.exp(-2j * np.pi * 5e6 * time)
    vi, vq = (baseband.imag, baseband.real) if swap else (baseband.real, baseband.imag)
    write_wrdata(path, ["time", "vi", "vq", "vemf", "xemf"],
                 [time, vi, vq, rf * np.sin(2 * np.pi * 905e6 * time), reference * np.sin(2 * np.pi * 905e6 * time)])


OUTPUTS = (0.01 * np.exp(0.3j), 0.3 * np.exp(-2.1j), 0.2 * np.exp(1.2j))


def test_cancel_record_reads_each_window(tmp_path):
    cancel_record(tmp_path / "cancel.dat", OUTPUTS)
    found = vm_cancel.cancel_phasors(tmp_path / "cancel.dat")
    for (out, image, rf, reference), expected in zip(found, OUTPUTS):
        assert out == pytest.approx(expected, rel=1e-3)
        assert abs(image) < 1e-3 * abs(out)
        assert abs(rf) == pytest.approx(5e-3, rel=1e-3)
        assert abs(reference) == pytest.approx(0.15, rel=1e-3)


def test_cancel_record_with_i_and_q_swapped_lands_on_the_image(tmp_path):
    cancel_record(tmp_path / "cancel.dat", OUTPUTS, swap=True)
    found = vm_cancel.cancel_phasors(tmp_path / "cancel.dat")
    assert all(abs(image) > 100 * abs(out) for out, image, _, _ in found)


def test_cancel_record_without_its_rf_tone_fails(tmp_path):
    cancel_record(tmp_path / "cancel.dat", OUTPUTS, rf=0.0)
    with pytest.raises(vm_cancel.DataError, match="no tone"):
        vm_cancel.cancel_phasors(tmp_path / "cancel.dat")


def test_cancel_record_cut_short_fails(tmp_path):
    cancel_record(tmp_path / "cancel.dat", OUTPUTS, stop=vm_cancel.windows()[2][0] + 10e-9)
    with pytest.raises(vm_cancel.DataError, match="needs"):
        vm_cancel.cancel_phasors(tmp_path / "cancel.dat")


def test_cancel_record_garbled_fails(tmp_path):
    cancel_record(tmp_path / "cancel.dat", OUTPUTS)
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


def test_select_levels_hold_one_bit_a_window():
    first, second, third = [0] * 20, [0] * 20, [0] * 20
    first[3], second[3], third[7] = 1, 1, 1
    params = vm_cancel.levels([(first, 1), (second, 1), (third, 1)])
    assert params["sel3"] == 3 and params["sel7"] == 4 and params["sel0"] == 0
    assert vm_cancel.levels([(first, 1)])["sel3"] == 1
    with pytest.raises(vm_cancel.DataError, match="off"):
        vm_cancel.levels([(first, 1), (second, 0)])
