import argparse

import numpy as np
import pytest

from measure import settle
from measure.settle import settle_time

VCM = 0.5
RAMP = 1e-6


def timeline(stop=5.5e-6, seed=11):
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0], np.cumsum(generator.uniform(2e-9, 8e-9, 3000))))
    return np.append(time[time < stop], stop)


def outputs(time, common_i=None, diff_i=None, common_q=None, diff_q=None):
    zero = np.zeros_like(time)
    common_i, diff_i, common_q, diff_q = (zero if part is None else part(time)
                                          for part in (common_i, diff_i, common_q, diff_q))
    ramp = np.clip(time / RAMP, 0, 1)
    vcm = VCM * ramp
    return [vcm + common_i + diff_i / 2, vcm + common_i - diff_i / 2,
            vcm + common_q + diff_q / 2, vcm + common_q - diff_q / 2, vcm]


def decay(amplitude, tau, start=RAMP):
    return lambda time: np.where(time < start, amplitude, amplitude * np.exp(-(time - start) / tau))


def settled_after(amplitude, tau, start=RAMP):
    return start - RAMP + tau * np.log(abs(amplitude) / 0.02)


@pytest.mark.parametrize("slow", ["common_i", "diff_q"])
def test_slowest_output_sets_the_time(slow):
    time = timeline()
    parts = {"common_i": decay(0.3, 150e-9), "diff_i": decay(-0.1, 100e-9),
             "common_q": decay(-0.2, 120e-9), "diff_q": decay(0.25, 90e-9)}
    parts[slow] = decay(0.4, 400e-9)
    result = settle_time(time, outputs(time, **parts))
    assert result == pytest.approx(settled_after(0.4, 400e-9), abs=2e-9)


def test_output_already_settled_at_ramp_end_reads_zero():
    time = timeline()
    assert settle_time(time, outputs(time, common_i=lambda t: 0.01 * np.sin(t * 1e6))) == 0


def test_slew_through_vcm_to_rail_never_settles():
    time = timeline()
    slew = lambda t: np.clip(-0.4 + (t - RAMP) * 1.5e6, -0.4, 1.2)
    result = settle_time(time, outputs(time, common_q=slew))
    assert result == pytest.approx(time[-1] - RAMP)


def test_slew_through_vcm_then_back_settles_late():
    time = timeline()

    # passes vcm near 1.27 us, sits at the rail, then falls back from 3 us
    def excursion(t):
        rising = np.clip(-0.4 + (t - RAMP) * 1.5e6, -0.4, 1.2)
        return np.where(t < 3e-6, rising, 1.2 * np.exp(-(t - 3e-6) / 200e-9))
    result = settle_time(time, outputs(time, diff_i=excursion))
    assert result == pytest.approx(settled_after(1.2, 200e-9, start=3e-6), abs=2e-9)
    assert result > 1.5e-6


def test_ringing_is_taken_at_its_last_exit():
    time = timeline()
    ringing = lambda t: np.where(t < RAMP, 0, 0.2 * np.exp(-(t - RAMP) / 300e-9) * np.cos(2 * np.pi * 5e6 * (t - RAMP)))
    result = settle_time(time, outputs(time, diff_q=ringing))
    envelope = settled_after(0.2, 300e-9)
    assert envelope - 200e-9 < result <= envelope


def test_short_record_fails():
    time = timeline(stop=4.5e-6)
    with pytest.raises(settle.DataError, match="needs 5 us"):
        settle_time(time, outputs(time))


def test_ramp_end_parsing():
    assert settle.seconds("2u") == pytest.approx(2e-6)
    assert settle.seconds("1.5us") == pytest.approx(1.5e-6)
    assert settle.seconds("3e-6") == pytest.approx(3e-6)
    with pytest.raises(argparse.ArgumentTypeError):
        settle.seconds("soon")


def write(folder, write_table, time, columns):
    write_table(folder / "startup.dat", ["time", "outip", "outin", "outqp", "outqn", "vcm"], [time] + columns)


def test_script(tmp_path, write_table, run_measure):
    time = timeline()
    write(tmp_path, write_table, time, outputs(time, common_i=decay(0.3, 200e-9)))
    run = run_measure("settle", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures["settle_us"] == pytest.approx(1e6 * settled_after(0.3, 200e-9), abs=0.002)


def test_script_ramp_end_option(tmp_path, write_table, run_measure):
    time = timeline()
    write(tmp_path, write_table, time, outputs(time, common_i=decay(0.3, 200e-9)))
    run = run_measure("settle", tmp_path, "--ramp-end", "1.2u")
    assert run.code == 0, run.stderr
    assert run.figures["settle_us"] == pytest.approx(1e6 * settled_after(0.3, 200e-9) - 0.2, abs=0.002)


def test_script_never_settling_prints_the_remaining_run(tmp_path, write_table, run_measure):
    time = timeline()
    write(tmp_path, write_table, time, outputs(time, diff_q=lambda t: np.full_like(t, 0.5)))
    run = run_measure("settle", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures["settle_us"] == pytest.approx(4.5)


def test_script_short_record_fails(tmp_path, write_table, run_measure):
    time = timeline(stop=3e-6)
    write(tmp_path, write_table, time, outputs(time))
    run = run_measure("settle", tmp_path)
    assert run.code == 1
    assert run.figures == {}


def test_script_missing_column_fails(tmp_path, write_table, run_measure):
    time = timeline()
    write_table(tmp_path / "startup.dat", ["time", "outip", "outin", "outqp", "outqn"], [time] + outputs(time)[:4])
    run = run_measure("settle", tmp_path)
    assert run.code == 1
    assert run.figures == {}
    assert "expected 5" in run.stderr


def test_script_missing_file_fails(tmp_path, run_measure):
    run = run_measure("settle", tmp_path)
    assert run.code == 1
    assert run.figures == {}
