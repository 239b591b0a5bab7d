import csv
import sys

from .wrdata import DataError

# how far a figure may move with klu before the deck keeps the default solver:
# (absolute, relative). image rejection may move as much as two windows of one run
# differ (doc/sweeps/settling.txt)
TOLERANCES = {
    "conversion_gain": (0.01, 0.0),
    "cancellation": (0.1, 0.0),
    "cancellation_tt": (0.1, 0.0),
    "power": (0.0, 1e-3),
    "power_receive": (0.0, 1e-3),
    "power_cancel": (0.0, 1e-3),
    "downconversion": (1.5, 0.0),
    "downconversion_tt": (1.5, 0.0),
}
DEFAULT = (0.0, 1e-3)


def read(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DataError(f"{path}: {error}") from None
    # a 3 sigma row prints both bounds under one place, so each value keeps its order
    values, seen = {}, {}
    for row in rows:
        try:
            place = (row["row"], row["where"])
            seen[place] = seen.get(place, 0) + 1
            values[place + (seen[place],)] = (float(row["value"]), row["unit"])
        except (KeyError, TypeError, ValueError):
            raise DataError(f"{path}: unreadable row {row}") from None
    if not values:
        raise DataError(f"{path}: no row")
    return values


def compare(with_klu, without):
    lines, moved = [], 0
    repeated = {key[:2] for key in set(with_klu) | set(without) if key[2] > 1}
    for key in sorted(set(with_klu) | set(without)):
        where = f"{key[0]} at {key[1]}" + (f", value {key[2]}" if key[:2] in repeated else "")
        if key not in with_klu or key not in without:
            lines.append(f"{where}: read by one solver only")
            moved += 1
            continue
        (first, unit), (second, _) = with_klu[key], without[key]
        absolute, relative = TOLERANCES.get(key[0], DEFAULT)
        allowed = max(absolute, relative * abs(second))
        same = abs(first - second) <= allowed
        moved += not same
        lines.append(f"{where}: klu {first:.4f}, default {second:.4f} {unit}, "
                     f"difference {first - second:+.4f} against {allowed:.4f}: {'same' if same else 'moved'}")
    return lines, moved


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) % 2 or not arguments:
        print("usage: python3 -m measure.klu WITH.csv WITHOUT.csv [WITH.csv WITHOUT.csv ...]", file=sys.stderr)
        return 2
    moved = 0
    try:
        for with_path, without_path in zip(arguments[::2], arguments[1::2]):
            lines, count = compare(read(with_path), read(without_path))
            print("\n".join(lines))
            moved += count
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{moved} figures moved past their tolerance with klu")
    return 0


if __name__ == "__main__":
    sys.exit(main())
