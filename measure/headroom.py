import math
import sys

from .common import Figures, data_dir
from .wrdata import DataError, read_text

PREFIX = "xdut.xota."


def parse(path):
    lines = read_text(path).splitlines()

    # ngspice's show prints blocks of device, model, vds and vdsat rows;
    # the model row keeps the instance path whole up to its colon
    devices = {}
    names = None
    rows = {}
    for line in lines + [""]:
        words = line.split()
        if words and words[0] in ("model", "vds", "vdsat"):
            rows[words[0]] = words[1:]
            continue
        if not rows:
            continue
        if set(rows) != {"model", "vds", "vdsat"}:
            raise DataError(f"{path}: a block lacks {', '.join(sorted({'model', 'vds', 'vdsat'} - set(rows)))}")
        names = rows["model"]
        if not all(":" in name for name in names) or not len(names) == len(rows["vds"]) == len(rows["vdsat"]):
            raise DataError(f"{path}: a block does not parse: {' '.join(names)}")
        for name, vds, vdsat in zip(names, rows["vds"], rows["vdsat"]):
            try:
                pair = (abs(float(vds)), abs(float(vdsat)))
            except ValueError:
                raise DataError(f"{path}: {name}: {vds} or {vdsat} is not a number") from None
            if not all(math.isfinite(value) for value in pair):
                raise DataError(f"{path}: {name}: {vds} or {vdsat} is not finite")
            devices[name.split(":")[0]] = pair
        rows = {}
    return devices


def measure(folder):
    figures = Figures()
    try:
        devices = {name: pair for name, pair in parse(folder / "show.txt").items() if name.startswith(PREFIX)}
        if not devices:
            raise DataError(f"show.txt: no device under {PREFIX}")
        worst = min(devices, key=lambda name: devices[name][0] - devices[name][1])
        vds, vdsat = devices[worst]
        figures.add("vds_margin_v", vds - vdsat)
        figures.note(f"vds_margin_v: {worst[len(PREFIX):]}, vds {vds:.3f} V, vdsat {vdsat:.3f} V, of {len(devices)} devices")
    except DataError as error:
        figures.fail("vds_margin_v", str(error))
    return figures


def main():
    return measure(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
