import numpy as np
import pytest

from measure import receiver
from measure.common import Figures

PERIOD = 1 / 0.9e9
QUARTER = PERIOD / 4
STOP = 0.6e-6
TURN_ON = 1.0
SUPPLY = 1.8
EDGE = 30e-12
PS = 1e-12


def baseband_time(seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(4e-12, 12e-12, 40000)
    time = STOP - np.cumsum(steps)[::-1]
    return np.append(time[time > 0.37e-6], STOP)


def outputs(gain_db=25.0, image_db=None, spur=None, swap=False, emf_volts=0.1, rf_hz=905e6):
    time = baseband_time()
    tone = 2 * np.pi * 5e6 * time
    amplitude = emf_volts * 10 ** (gain_db / 20)

    # wanted tone at -5 MHz in i + jq
    combined = amplitude * np.exp(-1j * (tone + 0.4))
    if image_db is not None:
        combined += amplitude * 10 ** (-image_db / 20) * np.exp(1j * (tone + 1.3))
    vi, vq = combined.real, combined.imag
    vi = vi + 0.05 * amplitude * np.cos(2 * np.pi * 0.9e9 * time)
    vi = vi + 10 ** (-40 / 20) * amplitude * np.cos(2 * tone)
    if spur is not None:
        frequency, level_db = spur
        vi = vi + amplitude * 10 ** (level_db / 20) * np.cos(2 * np.pi * frequency * time + 0.2)
    if swap:
        vi, vq = vq, vi

    # a 5 MHz part in the emf must not be read as the rf amplitude
    vemf = emf_volts * np.cos(2 * np.pi * rf_hz * time + 0.7) + 0.5 * emf_volts * np.cos(tone)
    return time, vi, vq, vemf


def gate(starts, width):
    # linear edges placed so that the turn-on crossings fall exactly at start and start + width
    low_at = starts - EDGE * TURN_ON / SUPPLY
    fall_at = starts + width - EDGE * (SUPPLY - TURN_ON) / SUPPLY
    corners = np.column_stack((low_at, low_at + EDGE, fall_at, fall_at + EDGE)).ravel()
    values = np.tile([0.0, SUPPLY, SUPPLY, 0.0], len(starts))
    return corners, values


def lo_data(offsets_ps, widths_ps, seed=5):
    periods = np.arange(-10, 600) * PERIOD
    generator = np.random.default_rng(seed)
    grid = np.sort(generator.uniform(0.3e-6, STOP, 60000))
    pieces = []
    for phase in range(4):
        starts = periods + phase * QUARTER + offsets_ps[phase] * PS
        pieces.append(gate(starts, widths_ps[phase] * PS))

    time = np.concatenate([grid, [STOP]] + [corners[(corners > 0.3e-6) & (corners < STOP)] for corners, _ in pieces])
    time = np.unique(time)
    levels = [np.interp(time, corners, values) for corners, values in pieces]
    return time, levels


def measured_outputs(**options):
    figures = Figures()
    receiver.outputs(*outputs(**options), figures)
    return figures


def test_gain_and_image_rejection():
    figures = measured_outputs(gain_db=25.0, image_db=40.0)
    assert figures.ok, figures.problems
    assert figures.values["irr_db"] == pytest.approx(40.0, abs=0.1)

    # the image moves the i amplitude by its own phasor
    phasor = np.exp(0.4j) + 10 ** (-40 / 20) * np.exp(1.3j)
    assert figures.values["gain_db"] == pytest.approx(25.0 + 20 * np.log10(abs(phasor)), abs=0.01)


def test_gain_scales_with_emf():
    figures = measured_outputs(gain_db=22.5, emf_volts=0.02)
    assert figures.values["gain_db"] == pytest.approx(22.5, abs=0.01)


def test_reversed_iq_order_reads_large_and_negative():
    figures = measured_outputs(image_db=40.0, swap=True)
    assert figures.values["irr_db"] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("rf_hz", [910e6, 900e6, 0])
def test_source_without_the_rf_tone_gives_no_figures(rf_hz):
    figures = measured_outputs(image_db=40.0, rf_hz=rf_hz)
    assert "gain_db" not in figures.values
    assert "irr_db" not in figures.values
    assert any("of its power at 905 MHz" in text for text in figures.problems)


def test_source_with_only_a_trace_of_the_tone_gives_no_gain():
    time, vi, vq, vemf = outputs(image_db=40.0, rf_hz=920e6)
    vemf = vemf + 1e-12 * np.cos(2 * np.pi * 905e6 * time)
    figures = Figures()
    receiver.outputs(time, vi, vq, vemf, figures)
    assert "gain_db" not in figures.values


@pytest.mark.parametrize("spur", [(300e6, -20), (10e6, -25), (500e6, -29)])
def test_oscillation_voids_gain(spur):
    figures = measured_outputs(image_db=40.0, spur=spur)
    assert not figures.ok
    assert "gain_db" not in figures.values
    assert any("within 30 dB" in text for text in figures.problems)


@pytest.mark.parametrize("spur", [(300e6, -32), (520e6, -10)])
def test_spur_below_guard_or_out_of_band_passes(spur):
    figures = measured_outputs(gain_db=25.0, spur=spur)
    assert figures.ok, figures.problems
    assert figures.values["gain_db"] == pytest.approx(25.0, abs=0.02)


# turn-on offsets from the ideal quarter-period grid, and conduction widths, in ps
GATE_CASES = [
    ([0, 0, 2, 0], [290, 280, 286, 276],
     {"duty_min_pct": 100 * 276e-12 / PERIOD, "overlap_ps": 290 - QUARTER / PS,
      "width_diff_ps": 14.0, "skew_ps": 2.0}),
    ([0, 0, 0, -3], [270, 284, 272, 292],
     {"duty_min_pct": 100 * 270e-12 / PERIOD, "overlap_ps": 292 - 3 - QUARTER / PS,
      "width_diff_ps": 22.0, "skew_ps": 3.0}),
    ([0, 1, 0, 0], [268, 266, 269, 270],
     {"duty_min_pct": 100 * 266e-12 / PERIOD, "overlap_ps": 0.0, "width_diff_ps": 3.0, "skew_ps": 1.0}),
]


@pytest.mark.parametrize("offsets, widths, expected", GATE_CASES)
def test_gate_figures(offsets, widths, expected):
    figures = Figures()
    receiver.gates(*lo_data(offsets, widths), TURN_ON, figures)
    assert figures.ok, figures.problems
    for name, value in expected.items():
        assert figures.values[name] == pytest.approx(value, abs=0.01), name


def test_swapped_q_gates_show_as_skew():
    time, levels = lo_data([0, 0, 0, 0], [270, 270, 270, 270])
    figures = Figures()
    receiver.gates(time, [levels[0], levels[3], levels[2], levels[1]], TURN_ON, figures)
    assert figures.values["skew_ps"] == pytest.approx(2 * QUARTER / PS, abs=0.01)


def test_gate_that_never_turns_on_gives_no_skew():
    time, levels = lo_data([0, 0, 0, 0], [270, 270, 270, 270])
    figures = Figures()
    receiver.gates(time, [levels[0], levels[1], 0.5 * levels[2], levels[3]], TURN_ON, figures)
    assert figures.values["duty_min_pct"] == 0
    assert "skew_ps" not in figures.values
    assert not figures.ok


def write_bench(folder, write_table, **options):
    time, vi, vq, vemf = outputs(**options)
    write_table(folder / "receiver.dat", ["time", "vi", "vq", "vemf"], [time, vi, vq, vemf])
    time, levels = lo_data([0, 0, 2, 0], [290, 280, 286, 276])
    write_table(folder / "lo.dat", ["time", "g0", "g1", "g2", "g3"], [time] + levels)
    (folder / "turnon.txt").write_text(f"{TURN_ON}\n")


def test_script_prints_every_figure(tmp_path, write_table, run_measure):
    write_bench(tmp_path, write_table, gain_db=26.0, image_db=45.0)
    run = run_measure("receiver", tmp_path, "analyse")
    assert run.code == 0, run.stderr
    assert set(run.figures) == {"gain_db", "irr_db", "duty_min_pct", "overlap_ps", "width_diff_ps", "skew_ps"}
    assert run.figures["gain_db"] == pytest.approx(26.0, abs=0.1)
    assert run.figures["irr_db"] == pytest.approx(45.0, abs=0.2)
    assert run.figures["skew_ps"] == pytest.approx(2.0, abs=0.01)


def test_script_oscillation_fails_without_gain(tmp_path, write_table, run_measure):
    write_bench(tmp_path, write_table, image_db=45.0, spur=(300e6, -20))
    run = run_measure("receiver", tmp_path, "analyse")
    assert run.code == 1
    assert "gain_db" not in run.figures
    assert "300 MHz" in run.stderr


def test_script_missing_output_file_fails(tmp_path, write_table, run_measure):
    write_bench(tmp_path, write_table)
    (tmp_path / "receiver.dat").unlink()
    run = run_measure("receiver", tmp_path, "analyse")
    assert run.code == 1
    assert "gain_db" not in run.figures and "irr_db" not in run.figures
    assert "duty_min_pct" in run.figures
    assert "missing" in run.stderr


def test_script_garbled_files_fail(tmp_path, write_table, run_measure):
    write_bench(tmp_path, write_table)
    lines = (tmp_path / "receiver.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "receiver.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "turnon.txt").write_text("about one volt\n")
    run = run_measure("receiver", tmp_path, "analyse")
    assert run.code == 1
    assert run.figures == {}


def test_short_record_fails(tmp_path, write_table, run_measure):
    time, vi, vq, vemf = outputs()
    keep = time > STOP - 0.07e-6
    write_table(tmp_path / "receiver.dat", ["time", "vi", "vq", "vemf"],
                [time[keep], vi[keep], vq[keep], vemf[keep]])
    figures = receiver.measure(tmp_path)
    assert "gain_db" not in figures.values
    assert any("needs the last 0.1 us" in text for text in figures.problems)


def test_oscillation_on_q_voids_image_rejection_only():
    time, vi, vq, vemf = outputs(gain_db=25.0, image_db=40.0)
    vq = vq + 0.5 * np.cos(2 * np.pi * 150e6 * time)
    figures = Figures()
    receiver.outputs(time, vi, vq, vemf, figures)
    assert "irr_db" not in figures.values
    assert figures.values["gain_db"] == pytest.approx(25.0, abs=0.1)
    assert any("vq holds" in text for text in figures.problems)


def test_record_starting_one_step_late_is_taken():
    time, vi, vq, vemf = outputs(gain_db=25.0)
    keep = time > STOP - receiver.WINDOW_S + 3e-12
    figures = Figures()
    receiver.outputs(time[keep], vi[keep], vq[keep], vemf[keep], figures)
    assert figures.values["gain_db"] == pytest.approx(25.0, abs=0.01)


def test_chain_prints_its_gain_alone(tmp_path, write_table, run_measure):
    time, vi, vq, vemf = outputs(gain_db=24.0, image_db=50.0)
    write_table(tmp_path / "receiver.dat", ["time", "vi", "vq", "vemf"], [time, vi, vq, vemf])
    run = run_measure("receiver", tmp_path, "--chain", "analyse")
    assert run.code == 0, run.stderr
    assert set(run.figures) == {"gain_db"}
    assert run.figures["gain_db"] == pytest.approx(24.0, abs=0.05)
    assert run_measure("receiver", tmp_path, "analyse").code == 1


def test_second_harmonic_and_lo_feedthrough_leave_the_gain(tmp_path):
    time, vi, vq, vemf = outputs(gain_db=25.0)
    tone = 2 * np.pi * 5e6 * time
    figures = Figures()
    receiver.outputs(time, vi + 0.02 * np.cos(2 * tone) + 0.05 * np.cos(2 * np.pi * 1.805e9 * time), vq, vemf, figures)
    assert figures.ok, figures.problems
    assert figures.values["gain_db"] == pytest.approx(25.0, abs=0.01)
