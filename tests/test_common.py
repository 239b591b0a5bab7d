import io

import numpy as np
import pytest

from measure.common import Figures, resample


def test_emit_prints_figures_and_reasons_apart():
    figures = Figures()
    figures.add("gain_db", 24.56789)
    figures.add("overlap_ps", -1e-9)
    figures.add("irr_db", float("nan"))
    figures.fail("skew_ps", "no turn-on")
    out, err = io.StringIO(), io.StringIO()
    assert figures.emit(out, err) == 1
    assert out.getvalue() == "gain_db = 24.5679\noverlap_ps = 0.0000\n"
    assert "irr_db" in err.getvalue() and "skew_ps: no turn-on" in err.getvalue()


def test_emit_without_problems_exits_zero():
    figures = Figures()
    figures.add("settle_us", 0.8)
    figures.note("a remark")
    out, err = io.StringIO(), io.StringIO()
    assert figures.emit(out, err) == 0
    assert out.getvalue() == "settle_us = 0.8000\n"


def test_resample_survives_femtosecond_steps():
    time = np.sort(np.concatenate((np.linspace(0, 1e-6, 2001), np.linspace(0, 1e-6, 2001)[5:-5:50] + 1e-15)))
    values = np.sin(2 * np.pi * 3e6 * time)
    values[np.diff(time, prepend=-1) < 1e-12] += 1e-6
    grid = resample(time, values, 0, 1e-6, 4096)
    expected = np.sin(2 * np.pi * 3e6 * np.arange(4096) * 1e-6 / 4096)
    assert np.max(np.abs(grid - expected)) < 1e-5


def test_tones_read_phasors_on_absolute_time_in_any_window():
    from measure.common import down, tones
    time = np.linspace(0, 600e-9, 120001)
    phasor = 0.3 * np.exp(0.7j)
    values = 0.01 + np.real(phasor * np.exp(2j * np.pi * 5e6 * time)) + 0.02 * np.cos(2 * np.pi * 1.805e9 * time)
    for start, length in ((100e-9, 50e-9), (400e-9, 100e-9), (250e-9, 200e-9)):
        found, residual = tones(time, values, start, start + length, (5e6, 1.805e9), 8192)
        assert found[0] == pytest.approx(phasor, abs=1e-6)
        assert found[1] == pytest.approx(0.02, abs=1e-6)
        assert np.max(np.abs(residual)) < 1e-5
    # q leading i by 90 degrees puts the tone at the negative frequency
    wanted, image = down(phasor, 1j * phasor)
    assert wanted == pytest.approx(np.conj(phasor)) and abs(image) < 1e-12


def test_tones_refuse_frequencies_that_a_window_cannot_part():
    from measure.common import tones
    from measure.wrdata import DataError
    time = np.linspace(0, 100e-9, 20001)
    values = np.cos(2 * np.pi * 5e6 * time)
    with pytest.raises(DataError, match="cannot tell"):
        tones(time, values, 50e-9, 60e-9, (5e6, 6e6), 4096)
