import numpy as np
import pytest

from measure import im3
from measure.common import Figures

START = 2e-6


def record(tones=(0.25, 0.25), products=(None, None), span=1e-6, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.4e-9, 1.6e-9, 4000)
    time = START + np.concatenate(([0], np.cumsum(steps)))
    time = np.append(time[time < START + span], START + span)
    vout = 0.01 + sum(amplitude * np.cos(2 * np.pi * hz * time + phase)
                      for amplitude, hz, phase in zip(tones, (3e6, 5e6), (0.3, 1.1)))
    for level_dbc, hz, phase in zip(products, (1e6, 7e6), (2.0, 0.5)):
        if level_dbc is not None:
            vout = vout + min(tones) * 10 ** (level_dbc / 20) * np.cos(2 * np.pi * hz * time + phase)

    # a fifth-order product and a harmonic that must not count
    vout = vout + 1e-3 * np.cos(2 * np.pi * 9e6 * time) + 3e-3 * np.cos(2 * np.pi * 6e6 * time)
    return time, vout


def measured(**options):
    figures = Figures()
    im3.analyse(*record(**options), figures)
    return figures


@pytest.mark.parametrize("products, expected", [((-55, -65), -55), ((-66, -58), -58)])
def test_larger_product_is_taken(products, expected):
    figures = measured(products=products)
    assert figures.ok, figures.problems
    assert figures.values["im3_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures.values["tone_mv"] == pytest.approx(250, abs=0.1)


@pytest.mark.parametrize("tones", [(0.27, 0.24), (0.24, 0.27)])
def test_smaller_tone_is_the_reference(tones):
    figures = measured(tones=tones, products=(-60, -70))
    assert figures.values["tone_mv"] == pytest.approx(240, abs=0.1)
    assert figures.values["im3_dbc"] == pytest.approx(-60, abs=0.05)


@pytest.mark.parametrize("tones", [(0.2, 0.25), (0.25, 0.29)])
def test_tone_off_level_gives_no_im3(tones):
    figures = measured(tones=tones, products=(-60, -70))
    assert "im3_dbc" not in figures.values
    assert figures.values["tone_mv"] == pytest.approx(1e3 * min(tones), abs=0.1)
    assert not figures.ok


def test_distortion_free_record_reads_low():
    figures = measured()
    assert figures.values["im3_dbc"] < -100


def test_script(tmp_path, write_table, run_measure):
    write_table(tmp_path / "im3.dat", ["time", "vout"], record(products=(-62, -57)))
    run = run_measure("im3", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures["im3_dbc"] == pytest.approx(-57, abs=0.05)
    assert run.figures["tone_mv"] == pytest.approx(250, abs=0.1)


@pytest.mark.parametrize("span", [1.2e-6, 0.9e-6, 1e-6 + 5e-9])
def test_script_wrong_window_fails(tmp_path, write_table, run_measure, span):
    write_table(tmp_path / "im3.dat", ["time", "vout"], record(span=span, products=(-60, -60)))
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert run.figures == {}
    assert "coherent window" in run.stderr


def test_script_missing_file_fails(tmp_path, run_measure):
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert run.figures == {}
    assert "missing" in run.stderr


def test_script_garbled_file_fails(tmp_path, write_table, run_measure):
    time, vout = record(products=(-60, -60))
    vout[100] = np.nan
    write_table(tmp_path / "im3.dat", ["time", "vout"], (time, vout))
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert run.figures == {}
    assert "nan" in run.stderr


def test_script_extra_column_fails(tmp_path, write_table, run_measure):
    time, vout = record(products=(-60, -60))
    write_table(tmp_path / "im3.dat", ["time", "vout", "vin"], (time, vout, vout))
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert run.figures == {}


def test_script_two_drives(tmp_path, write_table, run_measure):
    write_table(tmp_path / "im3.dat", ["time", "vout"], record(products=(-62, -57)))
    write_table(tmp_path / "im3_120.dat", ["time", "vout"], record(products=(-49, -52)))
    run = run_measure("im3", tmp_path, "im3.dat", "im3_120.dat:_120")
    assert run.code == 0, run.stderr
    assert run.figures["im3_dbc"] == pytest.approx(-57, abs=0.05)
    assert run.figures["im3_120_dbc"] == pytest.approx(-49, abs=0.05)


def test_script_second_drive_missing_fails(tmp_path, write_table, run_measure):
    write_table(tmp_path / "im3.dat", ["time", "vout"], record(products=(-62, -57)))
    run = run_measure("im3", tmp_path, "im3.dat", "im3_120.dat:_120")
    assert run.code == 1
    assert "im3_120_dbc" not in run.figures
    assert "im3_120.dat" in run.stderr
