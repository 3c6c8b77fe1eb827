"""Clock gate: output pulses against the cycles that the retimed en allows."""

import numpy as np

from tintrim.measure import MeasureError, _edges, _waveform, edge_times
from tintrim.spice import read_wrdata

LATENCY = 2       # ring edges from the first flop's sample to the cycle it opens
APERTURE = 0.125  # share of a period about a sample edge where an en edge may go either way


def read_record(path, signals=4):
    """Time and the signals of a wrdata file written as t v1 t v2 ..."""
    data = read_wrdata(path)
    if data.shape[1] != 2 * signals:
        raise MeasureError("%s holds %d columns, not %d" % (path, data.shape[1], 2 * signals))
    t = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], t):
            raise MeasureError("%s: time column %d differs from the first" % (path, column))
    return t, [data[:, column] for column in range(1, data.shape[1], 2)]


def pulses(t, v, low, mid):
    """Each excursion of v above low, as (start, width at mid).

    start is the crossing of low. The width runs from the first rise through mid to the next
    fall through it, so a pulse that dips below mid counts only its first part, and one that
    never reaches mid has width 0. An excursion cut by the record's ends is left out.
    """
    t, v = _waveform(t, v)
    if not low < mid:
        raise MeasureError("low level must lie below mid level")
    rises = edge_times(t, v, low, True)
    falls = edge_times(t, v, low, False)
    up = edge_times(t, v, mid, True)
    down = edge_times(t, v, mid, False)
    found = []
    for start in rises:
        end = falls[falls > start]
        if end.size == 0:
            break
        end = end[0]
        first = up[(up > start) & (up < end)]
        width = 0.0
        if first.size:
            last = down[(down > first[0]) & (down <= end)]
            if last.size:
                width = last[0] - first[0]
        found.append((start, width))
    return np.array(found, dtype=float).reshape(-1, 2)


def _cycles(found, clock):
    clock = _edges(clock, "clock")
    found = np.asarray(found, dtype=float)
    if found.ndim != 2 or found.shape[1] != 2 or not np.all(np.isfinite(found)):
        raise MeasureError("pulses are not a finite (start, width) list")
    return clock, found, np.searchsorted(clock, found[:, 0], side="right") - 1


def min_pulse_share(found, clock, start):
    """Shortest pulse width from start on, as a share of the clock period it falls in."""
    clock, found, cycle = _cycles(found, clock)
    keep = (found[:, 0] >= start) & (cycle >= 0) & (cycle < clock.size - 1)
    if not np.any(keep):
        raise MeasureError("no output pulse within the clock record after %g s" % start)
    period = clock[cycle[keep] + 1] - clock[cycle[keep]]
    return float(np.min(found[keep, 1] / period))


def expected_pulses(clock, t, en, level, start, latency=LATENCY, aperture=APERTURE):
    """What each whole clock cycle from start on may hold: 1, 0, or -1 for either.

    Cycle j (from clock[j] to clock[j + 1]) passes a pulse when en was high at clock[j - latency].
    Where an en edge lies within aperture of a period of that edge, either outcome is allowed.
    Returns the index of the first cycle judged and one entry per cycle.
    """
    clock = _edges(clock, "clock")
    t, en = _waveform(t, en)
    if latency < 1 or not 0 <= aperture < 0.5:
        raise MeasureError("latency must be positive and aperture below half a period")
    if clock[0] < t[0] or clock[-1] > t[-1]:
        raise MeasureError("clock edges lie outside the en record")
    edges = np.sort(np.concatenate([edge_times(t, en, level, True), edge_times(t, en, level, False)]))
    first = max(int(np.searchsorted(clock, start)), latency)
    if first >= clock.size - 1:
        raise MeasureError("no whole clock cycle after %g s" % start)
    want = []
    for cycle in range(first, clock.size - 1):
        sample = clock[cycle - latency]
        window = aperture * (clock[cycle - latency + 1] - sample)
        if np.any(np.abs(edges - sample) <= window):
            want.append(-1)
        else:
            want.append(int(np.interp(sample, t, en) > level))
    return first, np.array(want)


def count_errors(found, clock, expected):
    """Cycles whose pulse count differs from what expected allows.

    A cycle where either outcome is allowed may still hold at most one pulse.
    """
    clock, found, cycle = _cycles(found, clock)
    first, want = expected
    want = np.asarray(want)
    if first < 0 or first + want.size > clock.size - 1:
        raise MeasureError("expected cycles lie outside the clock record")
    held = np.bincount(cycle[(cycle >= first) & (cycle < first + want.size)] - first,
                       minlength=want.size)
    either = want < 0
    return int(np.sum(held[~either] != want[~either]) + np.sum(held[either] > 1))


def peak(v):
    """Highest value of a stretch of waveform."""
    v = np.asarray(v, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("empty or non-finite stretch")
    return float(v.max())
