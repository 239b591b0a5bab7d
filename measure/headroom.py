import math
import sys

from .common import Figures, data_dir
from .wrdata import DataError, read_text

PREFIX = "xdut.xota."
ROWS = ("model", "vds", "vdsat", "id")
IDLE_A = 1e-9


def parse(path):
    lines = read_text(path).splitlines()

    # ngspice's show prints blocks of device, model, vds, vdsat and id rows;
    # the model row keeps the instance path whole up to its colon
    devices = {}
    rows = {}
    for line in lines + [""]:
        words = line.split()
        if words and words[0] in ROWS:
            rows[words[0]] = words[1:]
            continue
        if not rows:
            continue
        if set(rows) != set(ROWS):
            raise DataError(f"{path}: a block lacks {', '.join(sorted(set(ROWS) - set(rows)))}")
        names = rows["model"]
        if not all(":" in name for name in names) or not all(len(rows[row]) == len(names) for row in ROWS):
            raise DataError(f"{path}: a block does not parse: {' '.join(names)}")
        for name, *texts in zip(names, rows["vds"], rows["vdsat"], rows["id"]):
            try:
                values = tuple(abs(float(text)) for text in texts)
            except ValueError:
                raise DataError(f"{path}: {name}: {' or '.join(texts)} is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise DataError(f"{path}: {name}: {' or '.join(texts)} is not finite")
            devices[name.split(":")[0]] = values
        rows = {}
    return devices


def worst(path):
    inside = {name: values for name, values in parse(path).items() if name.startswith(PREFIX)}
    if not inside:
        raise DataError(f"{path.name}: no device under {PREFIX}")

    # dummies and other devices with no current are left out, because an
    # extracted layout holds dummies with every terminal tied
    devices = {name: values for name, values in inside.items() if values[2] >= IDLE_A}
    if not devices:
        raise DataError(f"{path.name}: every device under {PREFIX} is idle")
    name = min(devices, key=lambda key: devices[key][0] - devices[key][1])
    vds, vdsat, _ = devices[name]
    note = (f"{name[len(PREFIX):]}, vds {vds:.3f} V, vdsat {vdsat:.3f} V, of {len(devices)} devices "
            f"({len(inside) - len(devices)} idle left out)")
    return vds - vdsat, note


def measure(folder):
    figures = Figures()
    try:
        # at rest, and at the largest output of the optimum level
        rest, rest_note = worst(folder / "show.txt")
        peak, peak_note = worst(folder / "show_peak.txt")
        figures.add("vds_margin_rest_v", rest)
        figures.add("vds_margin_peak_v", peak)
        figures.add("vds_margin_v", min(rest, peak))
        figures.note(f"vds_margin_rest_v: {rest_note}")
        figures.note(f"vds_margin_peak_v: {peak_note}")
    except DataError as error:
        figures.fail("vds_margin_v", str(error))
    return figures


def main():
    return measure(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
