import numpy as np
import pytest

from measure import lo_match
from measure.common import Figures

PERIOD = 1 / 0.9e9
QUARTER = PERIOD / 4
OMEGA = 2 * np.pi * 0.9e9
STOP = 7.78e-9
TURN_ON = 1.3
SUPPLY = 1.8
EDGE = 40e-12
FALL_EDGE = 50e-12
WIDTH = 270e-12
PS = 1e-12


def gate(starts, width, rise=EDGE):
    # linear edges placed so that the turn-on crossings fall exactly at start and start + width
    low_at = starts - rise * TURN_ON / SUPPLY
    fall_at = starts + width - FALL_EDGE * (SUPPLY - TURN_ON) / SUPPLY
    corners = np.column_stack((low_at, low_at + rise, fall_at, fall_at + FALL_EDGE)).ravel()
    values = np.tile([0.0, SUPPLY, SUPPLY, 0.0], len(starts))
    return corners, values


def gates(offsets_ps=(0, 0, 0, 0), extra_ps=(0, 0, 0, 0), rises_ps=(40, 40, 40, 40), stop=STOP, seed=11):
    periods = np.arange(-1, 10) * PERIOD
    pieces = [gate(periods + phase * QUARTER + offsets_ps[phase] * PS, WIDTH + extra_ps[phase] * PS,
                   rises_ps[phase] * PS)
              for phase in range(4)]
    start = stop - 5 * PERIOD
    grid = np.random.default_rng(seed).uniform(start, stop, 5000)
    time = np.concatenate([grid, [start, stop]] + [corners[(corners > start) & (corners < stop)]
                                                  for corners, _ in pieces])
    time = np.unique(time)
    return time, [np.interp(time, corners, values) for corners, values in pieces]


def measured(time, levels):
    figures = Figures()
    intervals, rising = lo_match.windows(time, levels, TURN_ON, lo_match.PERIODS * lo_match.PERIOD, "synthetic")
    lo_match.gate_figures(intervals, rising, lo_match.PERIODS, figures)
    lo_match.image_figures(intervals, figures)
    return figures


def pair_irr_db(ratio):
    return 20 * np.log10(abs(1 + ratio) / abs(1 - ratio))


def expected_irr_db(change):
    # one path's fundamental scaled by change moves its pair by (1 + change) / 2
    return pair_irr_db((1 + change) / 2)


def skew_change(skew_ps):
    return np.exp(-1j * OMEGA * skew_ps * PS)


def width_change(extra_ps):
    return (1 - np.exp(-1j * OMEGA * (WIDTH + extra_ps * PS))) / (1 - np.exp(-1j * OMEGA * WIDTH))


def test_exact_quadrature_reads_very_large():
    figures = measured(*gates())
    assert figures.ok, figures.problems
    assert figures.values["irr_db"] > 150
    assert figures.values["width_diff_ps"] == pytest.approx(0, abs=1e-3)
    assert figures.values["skew_ps"] == pytest.approx(0, abs=1e-3)
    assert figures.values["duty_min_pct"] == pytest.approx(100 * WIDTH / PERIOD, abs=1e-3)


@pytest.mark.parametrize("phase", range(4))
def test_skew_of_any_phase(phase):
    offsets = [0, 0, 0, 0]
    offsets[phase] = 2
    figures = measured(*gates(offsets_ps=offsets))
    assert figures.ok, figures.problems
    assert figures.values["skew_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures.values["width_diff_ps"] == pytest.approx(0, abs=1e-3)

    # 16 / (omega skew)^2 for small skew, 50.97 dB at 2 ps
    assert expected_irr_db(skew_change(2)) == pytest.approx(50.97, abs=0.01)
    assert figures.values["irr_db"] == pytest.approx(expected_irr_db(skew_change(2)), abs=0.02)


def test_late_q_lags_in_phase():
    figures = measured(*gates(offsets_ps=(0, 2, 0, 0)))
    half = OMEGA * 2 * PS / 2
    assert figures.values["iq_phase_deg"] == pytest.approx(-np.degrees(half), abs=1e-4)
    assert figures.values["iq_gain_db"] == pytest.approx(20 * np.log10(np.cos(half)), abs=1e-6)


def test_skew_irr_falls_6_db_per_doubling():
    small = measured(*gates(offsets_ps=(0, 0, 0, 2))).values["irr_db"]
    large = measured(*gates(offsets_ps=(0, 0, 0, 4))).values["irr_db"]
    assert small - large == pytest.approx(20 * np.log10(2), abs=0.05)


@pytest.mark.parametrize("phase", range(4))
@pytest.mark.parametrize("extra", [4, -4])
def test_width_difference_of_any_phase(phase, extra):
    change = [0, 0, 0, 0]
    change[phase] = extra
    figures = measured(*gates(extra_ps=change))
    assert figures.ok, figures.problems
    assert figures.values["width_diff_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures.values["irr_db"] == pytest.approx(expected_irr_db(width_change(extra)), abs=0.02)

    # about 47.8 dB, whichever path is wider or narrower
    assert figures.values["irr_db"] == pytest.approx(47.77, abs=0.1)


def test_wide_i_and_wide_q_show_opposite_gain():
    wide_i = measured(*gates(extra_ps=(4, 0, 4, 0))).values
    wide_q = measured(*gates(extra_ps=(0, 4, 0, 4))).values
    assert wide_i["iq_gain_db"] < 0 < wide_q["iq_gain_db"]
    assert wide_i["iq_gain_db"] == pytest.approx(-wide_q["iq_gain_db"], abs=1e-6)
    assert wide_i["width_diff_ps"] == pytest.approx(4.0, abs=1e-3)
    assert wide_q["width_diff_ps"] == pytest.approx(4.0, abs=1e-3)
    assert wide_i["irr_db"] == pytest.approx(pair_irr_db(width_change(4)), abs=0.02)
    assert wide_q["irr_db"] == pytest.approx(pair_irr_db(width_change(4)), abs=0.02)


def test_reversed_phase_order_reads_negative():
    time, levels = gates(offsets_ps=(0, 2, 0, 0))
    figures = measured(time, [levels[0], levels[3], levels[2], levels[1]])
    assert figures.values["irr_db"] < -40
    assert figures.values["skew_ps"] == pytest.approx(2 * QUARTER / PS + 2, abs=0.01)


def test_window_start_does_not_matter():
    base = measured(*gates(offsets_ps=(0, 1, 0, -2), extra_ps=(3, 0, -1, 0))).values
    moved = measured(*gates(offsets_ps=(0, 1, 0, -2), extra_ps=(3, 0, -1, 0), stop=STOP + 0.37 * PERIOD)).values
    for name in ("irr_db", "width_diff_ps", "skew_ps", "duty_min_pct"):
        assert moved[name] == pytest.approx(base[name], abs=1e-3), name


def test_dead_phase_fails_and_halves_its_pair():
    time, levels = gates()
    figures = measured(time, [levels[0], 0.5 * levels[1], levels[2], levels[3]])
    assert not figures.ok
    assert "skew_ps" not in figures.values
    assert figures.values["irr_db"] == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_dead_pair_gives_no_image_figure():
    time, levels = gates()
    figures = measured(time, [0.5 * levels[0], levels[1], 0.5 * levels[2], levels[3]])
    assert not figures.ok
    assert "irr_db" not in figures.values
    assert any("no conduction" in text for text in figures.problems)


@pytest.mark.parametrize("phase", range(4))
def test_slowest_edge_is_taken(phase):
    rises = [40, 40, 40, 40]
    rises[phase] = 55
    time, levels = gates(rises_ps=rises)
    figures = Figures()
    lo_match.edge_figures(time, levels, SUPPLY, figures)
    assert figures.ok, figures.problems
    assert figures.values["rise_ps"] == pytest.approx(0.6 * 55, abs=1e-3)
    assert figures.values["fall_ps"] == pytest.approx(0.6 * FALL_EDGE / PS, abs=1e-3)


def test_power_over_whole_periods():
    time, _ = gates(stop=STOP + 0.37 * PERIOD)
    current = -(5e-3 + 4e-3 * np.sin(2 * np.pi * 0.9e9 * time + 0.3) + 1e-3 * np.cos(4 * np.pi * 0.9e9 * time))
    power = lo_match.supply_power(time, np.full_like(time, SUPPLY), current)
    assert power == pytest.approx(SUPPLY * 5e-3, rel=1e-4)


@pytest.fixture
def case(tmp_path):
    return tmp_path


def write_bench(folder, write_table, **options):
    time, levels = gates(**options)
    write_table(folder / "lo_match.dat", ["time", "v(lo0)", "v(lo1)", "v(lo2)", "v(lo3)"], [time] + levels)
    (folder / "turnon.txt").write_text(f"{TURN_ON}\n")
    current = -(7e-3 + 3e-3 * np.cos(2 * np.pi * 0.9e9 * time))
    write_table(folder / "lo_supply.dat", ["time", "v(vddlo)", "i(vlo)"], [time, np.full_like(time, SUPPLY), current])


def test_script_prints_every_figure(case, write_table, run_measure):
    write_bench(case, write_table, offsets_ps=(0, 0, 2, 0))
    run = run_measure("lo_match", case)
    assert run.code == 0, run.stderr
    assert set(run.figures) == {"duty_min_pct", "overlap_ps", "width_diff_ps", "skew_ps",
                                "irr_db", "iq_gain_db", "iq_phase_deg", "rise_ps", "fall_ps", "lo_power_mw"}
    assert run.figures["irr_db"] == pytest.approx(expected_irr_db(skew_change(2)), abs=0.02)
    assert run.figures["rise_ps"] == pytest.approx(24.0, abs=1e-3)
    assert run.figures["fall_ps"] == pytest.approx(30.0, abs=1e-3)
    assert run.figures["lo_power_mw"] == pytest.approx(1000 * SUPPLY * 7e-3, rel=1e-3)


@pytest.mark.parametrize("name", ["lo_match.dat", "turnon.txt"])
def test_script_missing_file_fails(case, write_table, run_measure, name):
    write_bench(case, write_table)
    (case / name).unlink()
    run = run_measure("lo_match", case)
    assert run.code == 1
    assert run.figures == {}
    assert "missing" in run.stderr


def test_script_garbled_record_fails(case, write_table, run_measure):
    write_bench(case, write_table)
    lines = (case / "lo_match.dat").read_text().splitlines()
    lines[700] = lines[700].replace("e-", "x-", 1)
    (case / "lo_match.dat").write_text("\n".join(lines) + "\n")
    run = run_measure("lo_match", case)
    assert run.code == 1
    assert run.figures == {}
    assert "does not parse" in run.stderr


@pytest.mark.parametrize("garble", ["missing", "garbled"])
def test_script_bad_supply_record_fails_its_figures(case, write_table, run_measure, garble):
    write_bench(case, write_table)
    path = case / "lo_supply.dat"
    if garble == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[300] = " ".join(lines[300].split()[:2])
        path.write_text("\n".join(lines) + "\n")
    run = run_measure("lo_match", case)
    assert run.code == 1
    assert not {"rise_ps", "fall_ps", "lo_power_mw"} & set(run.figures)
    assert "irr_db" in run.figures
    assert "lo_supply.dat" in run.stderr


def test_script_garbled_turn_on_fails(case, write_table, run_measure):
    write_bench(case, write_table)
    (case / "turnon.txt").write_text("vton = about one volt\n")
    run = run_measure("lo_match", case)
    assert run.code == 1
    assert run.figures == {}


def test_script_short_record_fails(case, write_table, run_measure):
    time, levels = gates()
    keep = time > STOP - 3 * PERIOD
    write_table(case / "lo_match.dat", ["time", "v(lo0)", "v(lo1)", "v(lo2)", "v(lo3)"],
                [time[keep]] + [values[keep] for values in levels])
    (case / "turnon.txt").write_text(f"{TURN_ON}\n")
    write_table(case / "lo_supply.dat", ["time", "v(vddlo)", "i(vlo)"],
                [time[keep], np.full(np.count_nonzero(keep), SUPPLY), np.full(np.count_nonzero(keep), -7e-3)])
    run = run_measure("lo_match", case)
    assert run.code == 1
    assert run.figures == {}
    assert "needs the last" in run.stderr
