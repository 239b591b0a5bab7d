import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
# the layout scripts run as scripts and import their device module beside them
for path in (ROOT, ROOT / "layout"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))


def write_wrdata(path, names, columns):
    header, table = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            table += [column.real, column.imag]
        else:
            header.append(name)
            table.append(column)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<23}" for name in header) + "\n")
        for row in np.column_stack(table):
            handle.write(" " + " ".join(f"{value: .15e}" for value in row) + " \n")
    return path


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray stdout line {line!r}"
        figures[name] = float(value)
    return figures


class Run:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stderr = completed.stderr
        self.figures = parse(completed.stdout)


@pytest.fixture
def run_measure():
    def run(name, folder, *arguments):
        completed = subprocess.run([sys.executable, "-m", f"measure.{name}", *arguments], cwd=ROOT,
                                   env={**os.environ, "SIGNOFF_DIR": str(folder)},
                                   capture_output=True, text=True, timeout=60)
        return Run(completed)
    return run


@pytest.fixture
def write_table():
    return write_wrdata


@pytest.fixture
def configured(tmp_path, monkeypatch):
    # configured models and cells as signoff sets them, and no bench fixture
    from measure import spice
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(spice, "FIXTURES", [])
    return header, netlist
