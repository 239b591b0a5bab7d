import os
import re
import subprocess
from pathlib import Path

from .wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
MINUTES = 20

# leaf files that a configuration does not supply, named by a command's --fixture
FIXTURES = []

# ngspice reports trouble in many forms, and returns 0 for most of them
TROUBLE = re.compile(r"^\s*(error|fatal)\b|\berror\b.*\b(line|parameter|node|model)\b|"
                     r"timestep too small|singular matrix|no convergence", re.IGNORECASE)


def configured():
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise DataError(f"{name} is not set, so the configured models and cells are unknown")
        if not Path(value).is_file():
            raise DataError(f"{name} names {value}, which is missing")
        paths.append(Path(value))
    return paths


def rooted(line):
    include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
    if include and not os.path.isabs(include.group(1)):
        return f".include {ROOT / include.group(1)}"
    return line


def use_fixture(path):
    if not (ROOT / path).is_file():
        raise DataError(f"fixture {path} is missing")
    FIXTURES.append(ROOT / path)


def compose(deck, params=None):
    header, netlist = configured()
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise DataError(f"{deck}: empty")
    params = dict(params or {})
    fixtures = [rooted(line) for path in FIXTURES for line in path.read_text().splitlines()]
    body = []
    for line in lines[1:]:
        line = rooted(line)
        single = re.match(r"\s*\.param\s+(\w+)\s*=\s*\S+\s*$", line, re.IGNORECASE)
        if single and single.group(1) in params:
            line = f".param {single.group(1)} = {params.pop(single.group(1)):.12g}"
        body.append(line)
    if params:
        raise DataError(f"{deck}: no single .param line for {', '.join(sorted(params))}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *fixtures, *body]) + "\n"


def run(deck, folder, params=None, outputs=(), minutes=MINUTES, niceness=0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(compose(deck, params))
    # a negative niceness needs root; elsewhere nice warns and runs ngspice as it is
    command = ["nice", "-n", str(niceness), "ngspice", "-b", "deck.sp"] if niceness else ["ngspice", "-b", "deck.sp"]
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise DataError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DataError(f"{deck}: ngspice ran past {minutes} minutes") from None
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    if completed.returncode != 0:
        raise DataError(f"{deck}: ngspice exited with {completed.returncode} ({folder / 'run.log'})")
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise DataError(f"{deck}: {trouble[0]} ({folder / 'run.log'})")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise DataError(f"{deck}: wrote no {', '.join(missing)} ({folder / 'run.log'})")
    return log


def echoed(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise DataError(f"{name} is printed {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise DataError(f"{name} = {found[0]!r} is not a number") from None
