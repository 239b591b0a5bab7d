import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import fit, wrdata  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DRIVES = {120: "-", 500: "--"}


def need(path):
    if not path.is_file():
        sys.exit(f"error: {path} is missing; run the benches first")
    return path


def figure(name, out, axes):
    for axis in np.atleast_1d(axes):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    plt.tight_layout()
    plt.savefig(out / name, dpi=90)
    plt.close()


def transimpedance(runs, out):
    _, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, color in CORNERS.items():
        for drive, style in DRIVES.items():
            table = wrdata.read(need(runs / "model" / corner / "tia_small" / f"zt_{drive}.dat"))
            zt = table.take(1, complex_ok=True)[0]
            axis.semilogx(table.scale, 20 * np.log10(np.abs(zt)), style, color=color, label=f"{corner}, {drive} Ohm")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dB Ohm)")
    axis.set_ylim(40, 80)
    figure("transimpedance.png", out, axis)


def loop(runs, out):
    _, (gain, phase) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    drives = {f"r{drive}": (style, f"{drive} Ohm") for drive, style in DRIVES.items()}
    drives["open"] = (":", "open input")
    for corner, color in CORNERS.items():
        for drive, (style, name) in drives.items():
            table = wrdata.read(need(runs / "tia_loop" / corner / f"loop_{drive}_dm.dat"))
            loop_gain = table.take(1, complex_ok=True)[0]
            gain.semilogx(table.scale, 20 * np.log10(np.abs(loop_gain)), style, color=color, label=f"{corner}, {name}")
            phase.semilogx(table.scale, np.degrees(np.unwrap(np.angle(loop_gain))), style, color=color,
                           label=f"{corner}, {name}")
    gain.set_ylabel("DM loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure("loop.png", out, (gain, phase))


def level(runs, out):
    _, (products, ratio) = plt.subplots(2, 1, figsize=(5.5, 5.2), sharex=True)
    for corner, color in CORNERS.items():
        folder = runs / "model" / corner / "records"
        steps = np.loadtxt(need(folder / "steps.csv"), delimiter=",", ndmin=2)
        characteristic = fit.read_characteristic(need(folder / "characteristic.txt"))
        peaks = np.linspace(steps[0, 0], steps[-1, 0], 40)
        model = np.array([fit.model_powers(peak, characteristic) for peak in peaks])
        products.plot(1e3 * steps[:, 0], 10 * np.log10(steps[:, 1]), "o", color=color, ms=3,
                      label=f"{corner}, odd, stepped TIA")
        products.plot(1e3 * steps[:, 0], 10 * np.log10(steps[:, 2]), "s", color=color, ms=3, mfc="none",
                      label=f"{corner}, even")
        products.plot(1e3 * peaks, 10 * np.log10(model[:, 0]), "-", color=color, lw=0.8)
        products.plot(1e3 * peaks, 10 * np.log10(model[:, 1]), ":", color=color, lw=0.8)
        for suffix, style in (("", "-"), ("_500", "--")):
            # the model bench writes no 500 Ohm sweep where it cannot hold that optimum
            if suffix and not (folder / f"sweep{suffix}.csv").is_file():
                print(f"note: no 500 Ohm sweep at {corner}", file=sys.stderr)
                continue
            sweep = np.loadtxt(need(folder / f"sweep{suffix}.csv"), delimiter=",", ndmin=2)
            ratio.plot(1e3 * sweep[:, 1], sweep[:, 2], style, color=color,
                       label=f"{corner}, {'120' if not suffix else '500'} Ohm")
    products.set_ylabel("products (dBc)")
    ratio.set_ylabel("S/(N+D) (dB)")
    ratio.set_xlabel("output per tone (mV peak)")
    figure("level.png", out, (products, ratio))


def noise(runs, out):
    _, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, color in CORNERS.items():
        for drive, style in DRIVES.items():
            table = wrdata.read(need(runs / "model" / corner / "tia_small" / f"noise_{drive}.dat"))
            density = np.abs(table.take(1)[0])
            axis.loglog(table.scale, 1e9 * density, style, color=color, label=f"{corner}, {drive} Ohm")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    figure("noise.png", out, axis)


def main():
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    transimpedance(runs, out)
    loop(runs, out)
    level(runs, out)
    noise(runs, out)


if __name__ == "__main__":
    main()
