import subprocess

import pytest

from measure import spice
from measure.wrdata import DataError

CASE = spice.ROOT / "tests/cases/compose.sp"


def test_header_and_cells_follow_the_title(configured):
    header, netlist = configured
    lines = spice.compose(CASE).splitlines()
    assert lines[0] == "compose case, a title line"
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert f".include {spice.ROOT / 'spice/tia.spice'}" in lines


def test_single_parameter_is_set(configured):
    lines = spice.compose(CASE, {"rs": 500}).splitlines()
    assert ".param rs = 500" in lines
    assert ".param rs = 120" not in lines


@pytest.mark.parametrize("name", ["a3", "rz"])
def test_parameter_without_a_single_line_fails(configured, name):
    with pytest.raises(DataError, match=name):
        spice.compose(CASE, {name: 1.0})


def test_missing_configuration_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DataError, match="SIGNOFF_HEADER"):
        spice.compose(CASE)


def test_echoed_figures():
    log = "noise_120_total = 2.25896e-04\nother = 1\n"
    assert spice.echoed(log, "noise_120_total") == pytest.approx(2.25896e-4)
    with pytest.raises(DataError, match="0 times"):
        spice.echoed(log, "noise_500_total")
    with pytest.raises(DataError, match="2 times"):
        spice.echoed(log + log, "other")
    with pytest.raises(DataError, match="not a number"):
        spice.echoed("x = nan?\n", "x")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "Error on line 12 : bad node",
                                  "doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix"])
def test_trouble_in_a_log_is_seen(line):
    assert spice.TROUBLE.search(line)


@pytest.mark.parametrize("line", ["Note: Dynamic gmin stepping completed", "vn_uv = 96.5", "Using SPARSE 1.3"])
def test_ordinary_lines_pass(line):
    assert not spice.TROUBLE.search(line)


@pytest.mark.parametrize("niceness, head", [(0, ["ngspice"]), (-5, ["nice", "-n", "-5", "ngspice"])])
def test_run_starts_ngspice_at_its_niceness(configured, tmp_path, monkeypatch, niceness, head):
    seen = []

    def fake(command, **options):
        seen.append(command)
        (tmp_path / "run" / "out.dat").write_text("1\n")
        return subprocess.CompletedProcess(command, 0, "nice: cannot set niceness: Permission denied\n", "")
    monkeypatch.setattr(spice.subprocess, "run", fake)
    spice.run(spice.ROOT / "tests/cases/compose.sp", tmp_path / "run", outputs=("out.dat",), niceness=niceness)
    assert seen == [head + ["-b", "deck.sp"]]
