import re
import subprocess
import sys
from pathlib import Path

from . import hdl
from .common import Figures, command
from .wrdata import DataError

RTL = hdl.ROOT / "rtl"
SECONDS = 120
FAILURES = re.compile(r"failures = (\d+)")
SELECTS = re.compile(r"code (\d+) (\d+) (\d+) sel (\S{20}) vmen (\S)")


def simulate(rtl, testbench, folder, *plusargs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(testbench).stem
    hdl.call(["iverilog", "-g2012", "-s", name, "-o", f"{name}.vvp", str(Path(rtl) / "vm_ctrl.sv"), str(testbench)],
             folder, "iverilog")
    try:
        completed = subprocess.run(["vvp", "-n", f"{name}.vvp", *plusargs], cwd=folder, capture_output=True,
                                   text=True, timeout=SECONDS)
    except FileNotFoundError:
        raise DataError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DataError(f"{name} ran past {SECONDS} s") from None
    (folder / f"{name}.log").write_text(completed.stdout)
    if completed.returncode != 0:
        said = (completed.stderr.strip().splitlines() or ["no message"])[-1]
        raise DataError(f"vvp {name} exited with {completed.returncode}: {said}")
    return completed.stdout


def failures(text):
    # every line that names failures must be the one count
    counts = []
    for line in text.splitlines():
        if "failure" in line.lower():
            match = FAILURES.fullmatch(line.strip())
            if not match:
                raise DataError(f"unreadable line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise DataError(f"the testbench printed {len(counts)} failures lines, expected one")
    return counts[0]


def measure(folder, testbench="vm_ctrl_tb"):
    figures = Figures()
    try:
        log = Path(folder) / "vm_ctrl" / f"{testbench}.log"
        if not log.is_file():
            raise DataError(f"no {log.name} in {log.parent}")
        figures.add("failures", failures(log.read_text()))
    except DataError as error:
        figures.fail("failures", str(error))
    return figures


def run(folder, rtl=RTL, testbench=None):
    testbench = Path(testbench or Path(rtl) / "vm_ctrl_tb.sv")
    try:
        (Path(folder) / "vm_ctrl" / f"{testbench.stem}.log").unlink(missing_ok=True)
        simulate(rtl, testbench, Path(folder) / "vm_ctrl")
    except DataError as error:
        figures = Figures()
        figures.fail("failures", str(error))
        return figures
    return measure(folder, testbench.stem)


# selects(codes, folder) takes (u, v, vmen) tuples and gives, for each, ([SEL[0] .. SEL[19]], VMEN)
# as 0/1 ints, read from the RTL in Icarus after the code is shifted in and loaded
def selects(codes, folder, rtl=RTL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = [tuple(code) for code in codes]
    for code in codes:
        if len(code) != 3 or not (0 <= code[0] < 32 and 0 <= code[1] < 32 and code[2] in (0, 1)):
            raise DataError(f"code {code} is not (u, v, vmen) with u and v 0 to 31 and vmen 0 or 1")
    listing = folder / "codes.txt"
    listing.write_text("".join(f"{u} {v} {vmen}\n" for u, v, vmen in codes))
    text = simulate(rtl, RTL / "vm_ctrl_drive.sv", folder, f"+codes={listing.name}")

    found = [line for line in text.splitlines() if line.startswith("code ")]
    if len(found) != len(codes):
        raise DataError(f"the driver loaded {len(found)} of {len(codes)} codes")
    levels = []
    for code, line in zip(codes, found):
        match = SELECTS.fullmatch(line.strip())
        if not match or tuple(int(match.group(k)) for k in (1, 2, 3)) != tuple(map(int, code)):
            raise DataError(f"unreadable driver line {line!r} for code {code}")
        bits, vmen = match.group(4), match.group(5)
        if set(bits + vmen) - {"0", "1"}:
            raise DataError(f"code {code} leaves an output unknown: SEL {bits}, VMEN {vmen}")
        levels.append(([int(bit) for bit in reversed(bits)], int(vmen)))
    return levels


def main(arguments=None):
    return command(measure, run, arguments)


if __name__ == "__main__":
    sys.exit(main())
