import shutil
import subprocess

import pytest

from measure import vm_ctrl
from measure.hdl import ROOT
from measure.wrdata import DataError

PHASES = {(1, 1): 0, (1, 0): 1, (0, 0): 2, (0, 1): 3}


def decoded(u, v, vmen):
    levels = [0] * 20
    if vmen:
        for group in range(5):
            levels[4 * group + PHASES[(u >> group & 1, v >> group & 1)]] = 1
    return levels, vmen


def stub(folder, lines):
    path = folder / "stub_tb.sv"
    shown = "".join(f'        $display("{line}");\n' for line in lines)
    path.write_text(f"module stub_tb;\n    initial begin\n{shown}        $finish;\n    end\nendmodule\n")
    return path


def copy_rtl(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl"


def test_bench_passes_on_the_rtl(run_measure, tmp_path):
    result = run_measure("vm_ctrl", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures == {"failures": 0}
    assert (tmp_path / "vm_ctrl" / "vm_ctrl_tb.log").is_file()


def test_selects_follow_the_decoder(tmp_path):
    codes = [(0, 0, 1), (31, 31, 1), (31, 0, 1), (0, 31, 1), (21, 10, 1), (5, 26, 1), (17, 9, 0), (31, 31, 0)]
    assert vm_ctrl.selects(codes, tmp_path) == [decoded(*code) for code in codes]


def test_selects_refuse_a_bad_code(tmp_path):
    for code in [(32, 0, 1), (0, -1, 1), (0, 0, 2), (1, 2)]:
        with pytest.raises(DataError):
            vm_ctrl.selects([code], tmp_path)


def test_selects_refuse_an_unknown_output(tmp_path):
    rtl = copy_rtl(tmp_path)
    source = rtl / "vm_ctrl.sv"
    text = source.read_text()
    assert "SEL  <= decoded;" in text
    source.write_text(text.replace("SEL  <= decoded;", "SEL  <= {decoded[19:1], 1'bz};"))
    with pytest.raises(DataError, match="unknown"):
        vm_ctrl.selects([(3, 4, 1)], tmp_path / "out", rtl=rtl)


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "check failed at 5 ns: U=0 V=1\nfailures = 12\n",
    "VCD info: nothing\nfailures = 3\nvm_ctrl_tb.sv:196: $finish called at 1 (1ps)\n",
])
def test_failures_line_is_read(text):
    assert vm_ctrl.failures(text) == int(text.split("failures = ")[1].split()[0])


@pytest.mark.parametrize("text", [
    "",
    "check failed at 5 ns\n",
    "failures = 0\nfailures = 0\n",
    "failures = 0\nfailures = 2\n",
    "failures = x\n",
    "failures = -1\n",
    "failures: 0\n",
    "Failures = 0\n",
    "failures = 0 of 2048\n",
    "total failures = 0\n",
])
def test_failures_line_must_be_one_count(text):
    with pytest.raises(DataError):
        vm_ctrl.failures(text)


def test_analyse_needs_the_log(tmp_path):
    figures = vm_ctrl.measure(tmp_path)
    assert not figures.ok and "failures" not in figures.values


@pytest.mark.parametrize("lines", [[], ["failures = 0", "failures = 0"], ["failures = O"], ["failures = 0 0"]])
def test_testbench_output_that_is_no_count_fails(tmp_path, lines):
    figures = vm_ctrl.run(tmp_path, testbench=stub(tmp_path, lines))
    assert not figures.ok and "failures" not in figures.values


def test_stub_with_one_count_is_read(tmp_path):
    figures = vm_ctrl.run(tmp_path, testbench=stub(tmp_path, ["failures = 7"]))
    assert figures.ok and figures.values == {"failures": 7}


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n    initial begin\n        $display(\"failures = 0\")\n    end\nendmodule\n")
    figures = vm_ctrl.run(tmp_path, testbench=broken)
    assert not figures.ok and "failures" not in figures.values


def test_time_out_fails(tmp_path, monkeypatch):
    endless = tmp_path / "endless_tb.sv"
    endless.write_text("module endless_tb;\n    initial forever #1;\nendmodule\n")
    monkeypatch.setattr(vm_ctrl, "SECONDS", 1)
    figures = vm_ctrl.run(tmp_path, testbench=endless)
    assert not figures.ok and "past" in figures.problems[0]


def test_missing_tool_fails_the_command(run_measure, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    result = run_measure("vm_ctrl", tmp_path)
    assert result.code != 0
    assert result.figures == {}
    assert "not on PATH" in result.stderr


def test_decoder_slip_is_counted(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch = ROOT / "tests" / "faults" / "vm_ctrl_decoder.patch"
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    assert (rtl / "vm_ctrl.sv").read_text() != (ROOT / "rtl" / "vm_ctrl.sv").read_text()
    figures = vm_ctrl.run(tmp_path / "out", rtl=rtl)
    assert figures.ok and figures.values["failures"] > 0

    # the slip shows in the selects too
    (levels, _), = vm_ctrl.selects([(31, 0, 1)], tmp_path / "selects", rtl=rtl)
    assert levels != decoded(31, 0, 1)[0]
