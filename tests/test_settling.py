import numpy as np
import pytest

from conftest import write_wrdata
from measure import settling
from measure.wrdata import DataError

LO = 0.9e9


def receive_record(path, tau=20e-9, never=False):
    time = np.linspace(0, settling.RECORD_S, 30001)
    envelope = 1 - 0.5 * np.exp(-time / tau)
    if never:
        envelope = envelope * (1 + 0.01 * np.sin(2 * np.pi * 1.5e6 * time))
    vi = 0.1 * envelope * np.cos(2 * np.pi * 5e6 * time + 0.3)
    vq = -0.1 * envelope * np.sin(2 * np.pi * 5e6 * time + 0.3)
    vemf = 6e-3 * np.cos(2 * np.pi * (LO + 5e6) * time)
    write_wrdata(path, ["time", "vi", "vq", "vemf"], [time, vi, vq, vemf])


def test_receive_settling_follows_the_time_constant(tmp_path):
    found = []
    for tau in (20e-9, 40e-9):
        receive_record(tmp_path / "receiver.dat", tau=tau)
        figures = settling.Figures()
        settling.receive(tmp_path / "receiver.dat", figures)
        found.append(figures.values["gain_settle_ns"])
        assert 0 < figures.values["image_settle_ns"] < 400
    # the mean gain error over the window falls under 0.01 dB after about tau ln(90)
    assert 60 < found[0] < 140
    assert found[1] == pytest.approx(2 * found[0], rel=0.25)


def test_receive_record_that_keeps_moving_fails(tmp_path):
    receive_record(tmp_path / "receiver.dat", never=True)
    with pytest.raises(DataError, match="never settles"):
        settling.receive(tmp_path / "receiver.dat", settling.Figures())


def cancel_record(path, taus=(5e-9, 12e-9, 18e-9)):
    time = np.linspace(0, 3 * settling.CODE_S, 30001)
    outputs = (0.01, 0.3 * np.exp(1j), 0.2 * np.exp(-2j))
    phasor = np.full(time.shape, outputs[0], dtype=complex) * (1 - np.exp(-time / taus[0]))
    for k in (1, 2):
        after = np.clip(time - k * settling.CODE_S, 0, None)
        phasor += (outputs[k] - outputs[k - 1]) * np.where(after > 0, 1 - np.exp(-after / taus[k]), 0)
    baseband = phasor * np.exp(-2j * np.pi * 5e6 * time)
    emf = 0.3 * np.sin(2 * np.pi * (LO + 5e6) * time)
    write_wrdata(path, ["time", "vi", "vq", "vemf", "xemf"], [time, baseband.real, baseband.imag, emf, emf])


def test_cancel_settling_takes_the_slowest_step_in_either_place(tmp_path):
    found = []
    for taus in ((5e-9, 12e-9, 18e-9), (5e-9, 18e-9, 12e-9), (5e-9, 9e-9, 9e-9)):
        cancel_record(tmp_path / "cancel.dat", taus)
        figures = settling.Figures()
        settling.cancel(tmp_path / "cancel.dat", figures)
        assert figures.ok, figures.problems
        found.append((figures.values["cancel_settle_ns"], figures.values["step_settle_ns"]))
    # a step of 1.7 times the largest output falls to 3e-3 of it after about tau ln(270)
    assert 80 < found[0][1] < 125
    assert found[1][1] >= found[0][1] - 10
    assert found[2][1] < found[0][1] / 1.6
    assert all(start < step for start, step in found)


def test_cancel_record_cut_short_fails(tmp_path):
    cancel_record(tmp_path / "cancel.dat")
    path = tmp_path / "cancel.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:24000]) + "\n")
    with pytest.raises(DataError, match="third code"):
        settling.cancel(path, settling.Figures())


def test_missing_records_fail_every_figure(tmp_path):
    figures = settling.measure(tmp_path)
    assert not figures.ok
    assert figures.values == {}
    assert len(figures.problems) == 4
