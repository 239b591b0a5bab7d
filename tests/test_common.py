import io

import numpy as np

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
