import numpy as np

GROUPS = 5
UNITS = 2 ** GROUPS - 1
INSCRIBED = UNITS / np.sqrt(2)
RING = 0.9 * INSCRIBED

# (bit of u, bit of v) for phases 0 to 3
PHASE_BITS = ((1, 1), (1, 0), (0, 0), (0, 1))


def phases(u, v):
    return [PHASE_BITS.index(((u >> g) & 1, (v >> g) & 1)) for g in range(GROUPS)]


def ideal(u, v):
    return complex(u + v - UNITS, u - v)


def code(point):
    a, b = round(point.real), round(point.imag)
    if (a + b) % 2 == 0 or abs(a) + abs(b) > UNITS:
        raise ValueError(f"{point} is not a grid point")
    return (a + b + UNITS) // 2, (a - b + UNITS) // 2


def codes():
    return [(u, v) for u in range(UNITS + 1) for v in range(UNITS + 1)]


def ring_cells(width=0.25):
    # cell centres have a + b even, one unit from their four grid points
    cells = []
    for a in range(-UNITS, UNITS + 1):
        for b in range(-UNITS, UNITS + 1):
            centre = complex(a, b)
            if (a + b) % 2 == 0 and abs(abs(centre) - RING) <= width and abs(a) + abs(b) < UNITS:
                cells.append(centre)
    return cells


def neighbours(centre):
    return [centre + step for step in (1, -1, 1j, -1j)]


def nearest(centre):
    # four points tie; the one nearest the origin, then the larger real part
    return min(neighbours(centre), key=lambda point: (round(abs(point), 9), -point.real, -point.imag))


def vector(groups, u, v):
    return sum(groups[g][p] for g, p in enumerate(phases(u, v)))


def unit(groups):
    # mean unit vector over the four phases, each turned back to phase 0
    totals = [sum(groups[g][p] for g in range(GROUPS)) / UNITS for p in range(4)]
    return np.mean([total * (-1j) ** p for p, total in enumerate(totals)])


def worst_cell(groups):
    scale = unit(groups)
    worst = None
    for centre in ring_cells():
        for point in neighbours(centre):
            if abs(point.real) + abs(point.imag) > UNITS:
                continue
            u, v = code(point)
            residual = abs(vector(groups, u, v) / scale - centre)
            value = 20 * np.log10(abs(centre) / residual)
            if worst is None or value < worst[0]:
                worst = (value, centre, point)
    return worst
