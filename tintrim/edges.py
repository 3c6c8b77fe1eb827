"""Divider counts, restart latency, transition times and duty cycle."""

import numpy as np

from tintrim.measure import MeasureError, _edges, _waveform, edge_times


def counts_between(in_edges, out_edges):
    """Input edges in each interval (out[k], out[k + 1]] between output edges."""
    inputs = _edges(in_edges, "input")
    outputs = _edges(out_edges, "output")
    if outputs.size < 2:
        raise MeasureError("fewer than two output edges")
    upper = np.searchsorted(inputs, outputs, side="right")
    return np.diff(upper)


def divides_by(in_edges, out_edges, ratio, periods, start, late=0):
    """True when `periods` output periods from start each hold exactly `ratio` input edges.

    start is the input edge that restarts the divider. It stands for the output
    edge before the first, so the first output must follow it by `ratio` input
    edges, or by up to `late` more when the restart may miss that edge. Too few
    output edges is a wrong count, not an error, because a divider that stops
    or drops edges must read as failing. Missing or garbled edge lists raise.
    """
    if ratio < 1 or periods < 1 or late < 0:
        raise MeasureError("ratio and periods must be positive, late not negative")
    inputs = _edges(in_edges, "input")
    outputs = _edges(out_edges, "output")
    outputs = outputs[outputs > start]
    if np.sum(inputs > start) < ratio * periods + late:
        raise MeasureError("record holds %d input edges after start, %d needed"
                           % (np.sum(inputs > start), ratio * periods + late))
    if outputs.size < periods:
        return False
    counts = counts_between(inputs, np.concatenate([[start], outputs[:periods]]))
    return bool(ratio <= counts[0] <= ratio + late and np.all(counts[1:] == ratio))


def restart_latency(in_edges, out_edges, release):
    """First output edge after release, as time after the next input edge.

    Returns the latency and the number of later input edges that fall inside
    it (the whole input periods it holds).
    """
    inputs = _edges(in_edges, "input")
    outputs = _edges(out_edges, "output")
    after = inputs[inputs > release]
    if after.size < 3:
        raise MeasureError("fewer than three input edges after release")
    first = outputs[outputs > after[0]]
    if first.size == 0:
        raise MeasureError("no output edge after release")
    if np.any((outputs > release) & (outputs <= after[0])):
        raise MeasureError("output edge between release and the next input edge")
    latency = first[0] - after[0]
    whole = int(np.sum(after[1:] < first[0]))
    return float(latency), whole


def transition_times(t, v, low, high, rising=True):
    """Times for v to pass from low to high (rising) or high to low, edge by edge.

    Each edge is timed from its last crossing of the start level before its
    crossing of the end level.
    """
    t, v = _waveform(t, v)
    if not low < high:
        raise MeasureError("low level must lie below high level")
    start, end = (low, high) if rising else (high, low)
    starts = edge_times(t, v, start, rising)
    ends = edge_times(t, v, end, rising)
    times = []
    for stop in ends:
        before = starts[starts < stop]
        if before.size:
            times.append(stop - before[-1])
    if not times:
        raise MeasureError("no complete %s edge" % ("rising" if rising else "falling"))
    return np.array(times)


def slowest_edge(t, v, low, high):
    """Slowest low-to-high or high-to-low transition of v, rising and falling alike."""
    rise = transition_times(t, v, low, high, rising=True)
    fall = transition_times(t, v, low, high, rising=False)
    return float(max(rise.max(), fall.max()))


def duty_cycle(t, v, level):
    """Share of each full period that v spends above level, averaged."""
    rises = edge_times(t, v, level, True)
    falls = edge_times(t, v, level, False)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    highs = []
    for begin, end in zip(rises, rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise MeasureError("period at %g s has %d falling edges" % (begin, fall.size))
        highs.append((fall[0] - begin) / (end - begin))
    return float(np.mean(highs))
