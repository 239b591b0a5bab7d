import numpy as np

from .common import window

LO_HZ = 0.9e9


def clip(time, values, start):
    inside = time > start
    head = np.interp(start, time, values)
    return np.concatenate(([start], time[inside])), np.concatenate(([head], values[inside]))


def conduction(time, values, level):
    excess = values - level
    high = excess > 0
    edges = np.flatnonzero(high[1:] != high[:-1])
    crossings = time[edges] + (time[edges + 1] - time[edges]) * excess[edges] / (excess[edges] - excess[edges + 1])
    rising = crossings[~high[edges]]
    falling = crossings[high[edges]]
    starts = np.concatenate(([time[0]], rising)) if high[0] else rising
    ends = np.concatenate((falling, [time[-1]])) if high[-1] else falling
    return np.column_stack((starts, ends)), rising


def overlap(first, second):
    total = 0.0
    i = j = 0
    while i < len(first) and j < len(second):
        low = max(first[i, 0], second[j, 0])
        high = min(first[i, 1], second[j, 1])
        if high > low:
            total += high - low
        if first[i, 1] < second[j, 1]:
            i += 1
        else:
            j += 1
    return total


def windows(time, levels, turn_on, length, name):
    start, _ = window(time, length, name)
    intervals, rising = [], []
    for values in levels:
        clipped_time, clipped = clip(time, values, start)
        spans, rises = conduction(clipped_time, clipped, turn_on)
        intervals.append(spans)
        rising.append(rises)
    return intervals, rising


def gate_figures(intervals, rising, periods, figures):
    period = 1 / LO_HZ
    widths = [np.sum(spans[:, 1] - spans[:, 0]) / periods for spans in intervals]
    figures.add("duty_min_pct", 100 * min(widths) / period)
    figures.add("overlap_ps", 1e12 * max(overlap(intervals[k], intervals[(k + 1) % 4]) for k in range(4)) / periods)
    figures.add("width_diff_ps", 1e12 * max(abs(widths[i] - widths[q]) for i in (0, 2) for q in (1, 3)))

    # skew, mean spacing from each phase's turn-on to the next phase's
    deviations = []
    for phase in range(4):
        following = rising[(phase + 1) % 4]
        after = np.searchsorted(following, rising[phase], side="right")
        valid = after < len(following)
        if not np.any(valid):
            figures.fail("skew_ps", f"no turn-on of g{(phase + 1) % 4} follows one of g{phase} in the window")
            return
        spacing = following[after[valid]] - rising[phase][valid]
        deviations.append(abs(np.mean(spacing) - period / 4))
    figures.add("skew_ps", 1e12 * max(deviations))
