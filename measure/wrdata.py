import math
from dataclasses import dataclass

import numpy as np


class DataError(Exception):
    pass


@dataclass
class Table:
    path: str
    names: list
    scale: np.ndarray
    vectors: list

    def take(self, count, complex_ok=False):
        if len(self.vectors) != count:
            raise DataError(f"{self.path}: {len(self.vectors)} vectors ({', '.join(self.names)}), expected {count}")
        for name, vector in zip(self.names, self.vectors):
            if np.iscomplexobj(vector) and not complex_ok:
                raise DataError(f"{self.path}: {name} is complex, expected a real vector")
        return self.vectors


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot be read ({error})") from None


def read(path):
    text = read_text(path)

    # blank lines are skipped, a second sweep then shows as a falling scale
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")

    _, header = lines[0]
    if all(_number(name) is not None for name in header):
        raise DataError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(header) < 2:
        raise DataError(f"{path}: header names no vector")
    rows = lines[1:]
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two data lines")

    for number, tokens in rows:
        if len(tokens) != len(header):
            raise DataError(f"{path}: line {number} has {len(tokens)} columns, header has {len(header)}")
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        for number, tokens in rows:
            bad = [token for token in tokens if _number(token) is None]
            if bad:
                raise DataError(f"{path}: line {number} does not parse ({bad[0]!r})") from None
        raise
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise DataError(f"{path}: line {rows[row][0]} holds {data[row, column]} in {header[column]}")

    # a repeated time is refused too, because the default 9 digits of wrdata
    # cannot resolve the femtosecond steps that ngspice takes at an edge
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        if steps[row - 1] == 0:
            raise DataError(f"{path}: {header[0]} repeats at line {rows[row][0]} (write it with set numdgt=15)")
        raise DataError(f"{path}: {header[0]} does not increase at line {rows[row][0]}")

    # complex vectors come as two adjacent columns of one name
    names, vectors = [], []
    column = 1
    while column < len(header):
        if column + 1 < len(header) and header[column + 1] == header[column]:
            vectors.append(data[:, column] + 1j * data[:, column + 1])
            column += 2
        else:
            vectors.append(data[:, column])
            column += 1
        names.append(header[column - 1])
    return Table(str(path), names, scale, vectors)


def read_number(path):
    tokens = read_text(path).split()

    # ngspice print writes "name = value"
    if len(tokens) == 3 and tokens[1] == "=":
        tokens = tokens[2:]
    if len(tokens) != 1:
        raise DataError(f"{path}: expected one number, found {len(tokens)} tokens")
    value = _number(tokens[0])
    if value is None or not math.isfinite(value):
        raise DataError(f"{path}: {tokens[0]!r} is not a finite number")
    return value
