import os
import shutil
import subprocess
from pathlib import Path

from .wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("bench.sv", "receiver.sv", "mixer.sv", "noise.sv", "tia.sv")]
MINUTES = 10


def call(command, folder, what):
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * MINUTES)
    except FileNotFoundError:
        raise DataError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DataError(f"{what} ran past {MINUTES} minutes") from None
    log = completed.stdout + completed.stderr
    if completed.returncode != 0 or "error" in log.lower():
        lines = log.strip().splitlines()
        said = [line for line in lines if "error" in line.lower()][:1] or lines[-1:]
        raise DataError(f"{what} failed ({completed.returncode}): {' | '.join(said)}")
    return log


class Icarus:
    name = "icarus"

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        call(["iverilog", "-g2012", "-s", "bench", "-o", "model.vvp", *map(str, SOURCES)], self.folder,
             "iverilog")
        self.command = ["vvp", "-n", str(self.folder / "model.vvp")]


class Verilator:
    name = "verilator"

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(self.folder / "build", ignore_errors=True)

        # the c++ takes the default flags, never -march=native
        environment = {key: value for key, value in os.environ.items() if key not in ("CFLAGS", "CXXFLAGS")}
        command = ["verilator", "--binary", "-j", "1", "--top-module", "bench", "-Wno-fatal",
                   "-Mdir", "build", "-o", "model", *map(str, SOURCES)]
        try:
            completed = subprocess.run(command, cwd=self.folder, capture_output=True, text=True,
                                       timeout=60 * MINUTES, env=environment)
        except FileNotFoundError:
            raise DataError("verilator is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise DataError(f"verilator ran past {MINUTES} minutes") from None
        (self.folder / "build.log").write_text(completed.stdout + completed.stderr)
        if completed.returncode != 0:
            raise DataError(f"verilator failed ({completed.returncode}), see {self.folder / 'build.log'}")
        self.command = [str(self.folder / "build" / "model")]


def simulate(simulator, arguments, record):
    record = Path(record)
    record.unlink(missing_ok=True)
    plusargs = [f"+{name}={value:.17g}" if isinstance(value, float) else f"+{name}={value}"
                for name, value in arguments.items()]
    call([*simulator.command, *plusargs, f"+record={record}"], simulator.folder, f"{simulator.name} model")
    if not record.is_file():
        raise DataError(f"{simulator.name} wrote no {record.name}")
    return record
