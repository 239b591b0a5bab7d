import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop as loops
from measure.loop import DRIVES, analyse, summarise

FREQUENCY = np.logspace(3, np.log10(2e10), 147)


def ratio(frequency, gain, poles, zeros=()):
    s = 1j * np.asarray(frequency, dtype=float)
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / pole)
    for zero in zeros:
        value = value * (1 + s / zero)
    return value


def magnitude_db(frequency, gain, poles, zeros=()):
    return 20 * np.log10(abs(ratio(frequency, gain, poles, zeros)))


def phase_deg(frequency, poles, zeros=()):
    return np.degrees(sum(np.arctan(frequency / zero) for zero in zeros)
                      - sum(np.arctan(frequency / pole) for pole in poles))


def analytic_margin(gain, poles, zeros=(), low=1e3, high=2e10):
    crossing = brentq(lambda x: magnitude_db(10 ** x, gain, poles, zeros), np.log10(low), np.log10(high))
    return 180 - abs(phase_deg(10 ** crossing, poles, zeros))


def analytic_gain_margin(gain, poles, low=1e3, high=2e10):
    where = brentq(lambda x: phase_deg(10 ** x, poles) + 180, np.log10(low), np.log10(high))
    return -magnitude_db(10 ** where, gain, poles)


# dm loops: a dominant pole, a second pole setting the margin and a third for the gain margin
DM = {"r500": (1e3, (3e4, 40e6, 900e6)), "r120": (3e2, (3e4, 30e6, 600e6)), "open": (3e3, (3e4, 200e6, 3e9))}
CMFB = {"r500": (10 ** 2.5, (1e5, 60e6)), "r120": (10 ** 2.6, (1e5, 50e6)), "open": (10 ** 2.4, (1e5, 80e6))}
CMVG = {"r500": (-0.25, (5e6,)), "r120": (-0.3, (4e6,)), "open": (-0.2, (6e6,))}


def loop_set(**changes):
    table = {}
    for drive in DRIVES:
        for kind, cases in (("dm", DM), ("cmfb", CMFB), ("cmvg", CMVG)):
            table[(drive, kind)] = changes.get(f"{drive}_{kind}", cases[drive])
    return table


def analysed(table):
    result = {}
    for key, case in table.items():
        if isinstance(case, str):
            result[key] = case
        else:
            gain, poles, *zeros = case
            result[key] = analyse(FREQUENCY, ratio(FREQUENCY, gain, poles, *zeros))
    return result


def write_set(folder, write_table, table):
    for (drive, kind), case in table.items():
        if case is None:
            continue
        gain, poles, *zeros = case
        write_table(folder / f"loop_{drive}_{kind}.dat", ["frequency", "T"],
                    [FREQUENCY, ratio(FREQUENCY, gain, poles, *zeros)])


def test_second_order_margin_matches_analytic():
    result = analyse(FREQUENCY, ratio(FREQUENCY, 1e4, (2e3, 30e6)))
    assert len(result.crossings) == 1
    expected = analytic_margin(1e4, (2e3, 30e6))
    assert 40 < expected < 70
    assert result.margin() == pytest.approx(expected, abs=0.2)
    assert result.gain_margin() is None
    assert not result.regenerative


def test_third_pole_gain_margin_matches_analytic():
    result = analyse(FREQUENCY, ratio(FREQUENCY, *DM["r500"]))
    assert result.gain_margin() == pytest.approx(analytic_gain_margin(*DM["r500"]), abs=0.1)
    assert result.margin() == pytest.approx(analytic_margin(*DM["r500"]), abs=0.3)


def test_phase_past_180_at_crossing_reads_negative():
    gain, poles = 1e3, (1e6, 2e6, 3e6)
    expected = analytic_margin(gain, poles)
    assert expected < -20
    result = analyse(FREQUENCY, ratio(FREQUENCY, gain, poles))
    assert result.margin() == pytest.approx(expected, abs=0.5)


def test_every_crossing_counts():
    # a band-pass return ratio crosses 0 dB twice, the lower margin on its falling side
    case = (0.3, (1e6, 1e6, 20e6), (1e4,))
    result = analyse(FREQUENCY, ratio(FREQUENCY, *case))
    assert len(result.crossings) == 2
    rising, falling = analytic_margin(*case, high=1e6), analytic_margin(*case, low=1e6)
    assert rising > falling + 30
    expected = min(rising, falling)
    assert result.margin() == pytest.approx(expected, abs=0.3)


def test_positive_loop_is_regenerative():
    result = analyse(FREQUENCY, ratio(FREQUENCY, -0.3, (4e6,)))
    assert result.regenerative
    assert not result.crossings
    assert result.peak_db == pytest.approx(20 * np.log10(0.3), abs=0.01)


def test_nominal_set_prints_every_figure():
    figures = summarise(analysed(loop_set()))
    assert figures.ok, figures.problems
    values = figures.values
    margins = {drive: analytic_margin(*DM[drive]) for drive in DRIVES}
    assert values["dm_pm_500_deg"] == pytest.approx(margins["r500"], abs=0.3)
    assert values["dm_pm_120_deg"] == pytest.approx(margins["r120"], abs=0.3)
    assert values["dm_pm_open_deg"] == pytest.approx(margins["open"], abs=0.3)
    assert values["dm_pm_deg"] == pytest.approx(min(margins.values()), abs=0.3)
    assert values["dm_gm_db"] == pytest.approx(min(analytic_gain_margin(*DM[drive]) for drive in DRIVES), abs=0.1)
    assert values["dm_t7_db"] == pytest.approx(magnitude_db(7e6, *DM["r500"]), abs=0.05)
    assert values["cm_peak_db"] == pytest.approx(20 * np.log10(0.3), abs=0.01)
    assert values["cmfb_dc_db"] == pytest.approx(48.0, abs=0.01)
    cmfb = {drive: analytic_margin(*CMFB[drive]) for drive in DRIVES}
    assert values["cm_pm_deg"] == pytest.approx(min(cmfb.values()), abs=0.3)
    for drive in DRIVES:
        assert values[f"cm_pm_{drive}_cmfb_deg"] == pytest.approx(cmfb[drive], abs=0.3)
        assert f"cm_pm_{drive}_cmvg_deg" not in values


@pytest.mark.parametrize("worse", DRIVES)
def test_dm_margin_takes_the_worst_drive(worse):
    changes = {f"{drive}_dm": (1e3, (3e4, 12e6 if drive == worse else 60e6, 900e6)) for drive in DRIVES}
    figures = summarise(analysed(loop_set(**changes)))
    expected = analytic_margin(*changes[f"{worse}_dm"])
    others = [analytic_margin(*changes[f"{drive}_dm"]) for drive in DRIVES if drive != worse]
    assert expected < min(others) - 10
    assert figures.values["dm_pm_deg"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("worse", DRIVES)
def test_dm_gain_margin_takes_the_smallest(worse):
    changes = {f"{drive}_dm": (1e3, (3e4, 200e6, 2e9 if drive == worse else 8e9)) for drive in DRIVES}
    figures = summarise(analysed(loop_set(**changes)))
    assert figures.values["dm_gm_db"] == pytest.approx(analytic_gain_margin(*changes[f"{worse}_dm"]), abs=0.1)


@pytest.mark.parametrize("worst", ["r500_cmfb", "open_cmfb", "r120_cmvg"])
def test_cm_margin_takes_the_smallest_crossing(worst):
    changes = {}
    if worst.endswith("cmfb"):
        changes[worst] = (10 ** 2.5, (1e5, 15e6))
    else:
        # a negative return ratio at the virtual ground that crosses
        changes[worst] = (30.0, (1e6, 20e6))
    figures = summarise(analysed(loop_set(**changes)))
    assert figures.ok, figures.problems
    expected = analytic_margin(*changes[worst])
    assert expected < min(analytic_margin(*CMFB[drive]) for drive in DRIVES) - 5
    assert figures.values["cm_pm_deg"] == pytest.approx(expected, abs=0.3)
    drive, kind = worst.split("_")
    assert figures.values[f"cm_pm_{drive}_{kind}_deg"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("peak", DRIVES)
def test_cm_peak_takes_the_highest(peak):
    changes = {f"{drive}_cmvg": (-0.5 if drive == peak else -0.1, (5e6,)) for drive in DRIVES}
    figures = summarise(analysed(loop_set(**changes)))
    assert figures.values["cm_peak_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_dm_loop_that_never_crosses_fails():
    figures = summarise(analysed(loop_set(r120_dm=(0.5, (1e6, 10e6)))))
    assert "dm_pm_deg" not in figures.values
    assert "dm_pm_120_deg" not in figures.values
    assert "dm_pm_500_deg" in figures.values
    assert "cm_pm_deg" in figures.values
    assert any("never reaches 0 dB" in text for text in figures.problems)


def test_regenerative_dm_loop_fails():
    figures = summarise(analysed(loop_set(r500_dm=(-3.0, (1e6,)))))
    assert "dm_pm_deg" not in figures.values
    assert any("regenerative" in text for text in figures.problems)


def test_positive_cm_loop_that_crosses_fails():
    figures = summarise(analysed(loop_set(open_cmvg=(-2.0, (5e6,)))))
    assert "cm_pm_deg" not in figures.values
    assert "cm_pm_open_cmvg_deg" not in figures.values
    assert figures.values["cm_peak_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert "dm_pm_deg" in figures.values
    assert not figures.ok


def test_weak_cmfb_loop_fails():
    figures = summarise(analysed(loop_set(r120_cmfb=(10 ** 1.25, (1e5, 50e6)))))
    assert "cm_pm_deg" not in figures.values
    assert figures.values["cmfb_dc_db"] == pytest.approx(25.0, abs=0.01)
    assert any("under 30 dB" in text for text in figures.problems)


def test_open_dm_loop_must_exist():
    figures = summarise(analysed(loop_set(open_dm="missing")))
    assert "dm_pm_deg" not in figures.values
    assert "dm_pm_open_deg" not in figures.values and "dm_gm_db" not in figures.values
    assert "dm_pm_500_deg" in figures.values
    assert not figures.ok


def test_open_dm_loop_that_is_unstable_sets_the_margin():
    figures = summarise(analysed(loop_set(open_dm=(1e3, (1e6, 2e6, 3e6)))))
    assert figures.values["dm_pm_open_deg"] < 0
    assert figures.values["dm_pm_deg"] == figures.values["dm_pm_open_deg"]


def test_open_dm_loop_that_never_crosses_fails():
    figures = summarise(analysed(loop_set(open_dm=(0.5, (1e6, 10e6)))))
    assert "dm_pm_deg" not in figures.values
    assert any("dm at open: never reaches 0 dB" in text for text in figures.problems)


def test_script_prints_figures(tmp_path, write_table, run_measure):
    write_set(tmp_path, write_table, loop_set())
    run = run_measure("loop", tmp_path)
    assert run.code == 0, run.stderr
    expected = min(analytic_margin(*DM[drive]) for drive in DRIVES)
    assert run.figures["dm_pm_deg"] == pytest.approx(expected, abs=0.3)
    assert run.figures["cm_pm_deg"] == pytest.approx(min(analytic_margin(*CMFB[drive]) for drive in DRIVES), abs=0.3)


def test_script_never_crossing_dm_fails(tmp_path, write_table, run_measure):
    write_set(tmp_path, write_table, loop_set(r500_dm=(0.8, (1e6, 10e6))))
    run = run_measure("loop", tmp_path)
    assert run.code == 1
    assert "dm_pm_deg" not in run.figures
    assert "cm_pm_deg" in run.figures


def test_script_positive_cm_crossing_fails(tmp_path, write_table, run_measure):
    write_set(tmp_path, write_table, loop_set(r500_cmvg=(-1.5, (5e6,))))
    run = run_measure("loop", tmp_path)
    assert run.code == 1
    assert "cm_pm_deg" not in run.figures
    assert "dm_pm_deg" in run.figures


def test_script_missing_file_fails(tmp_path, write_table, run_measure):
    write_set(tmp_path, write_table, loop_set(r120_cmfb=None))
    run = run_measure("loop", tmp_path)
    assert run.code == 1
    assert "cm_pm_deg" not in run.figures and "cmfb_dc_db" not in run.figures
    assert "dm_pm_deg" in run.figures
    assert "loop_r120_cmfb.dat: missing" in run.stderr


def test_script_garbled_file_fails(tmp_path, write_table, run_measure):
    write_set(tmp_path, write_table, loop_set())
    path = tmp_path / "loop_r500_dm.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    run = run_measure("loop", tmp_path)
    assert run.code == 1
    assert "dm_pm_deg" not in run.figures
    assert "line 41 has 2 columns" in run.stderr


def test_split_real_and_imaginary_columns_read(tmp_path, write_table):
    value = ratio(FREQUENCY, *DM["r500"])
    path = write_table(tmp_path / "loop.dat", ["frequency", "re", "im"], [FREQUENCY, value.real, value.imag])
    assert loops.load(path).margin() == pytest.approx(analytic_margin(*DM["r500"]), abs=0.3)


@pytest.mark.parametrize("weakest", DRIVES)
def test_cmfb_low_frequency_gain_takes_the_weakest(weakest):
    changes = {f"{drive}_cmfb": (10 ** (1.6 if drive == weakest else 2.2), (1e5, 50e6)) for drive in DRIVES}
    figures = summarise(analysed(loop_set(**changes)))
    assert figures.values["cmfb_dc_db"] == pytest.approx(32.0, abs=0.01)
    assert "cm_pm_deg" in figures.values
