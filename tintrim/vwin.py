"""Window comparator figures from triangle, step and filter runs."""

import numpy as np

from tintrim.measure import MeasureError, edge_times


def _samples(t, *waves):
    t = np.asarray(t, dtype=float)
    out = [np.asarray(w, dtype=float) for w in waves]
    if t.ndim != 1 or t.size < 2 or any(w.shape != t.shape for w in out):
        raise MeasureError("waveforms must be 1-d arrays of one length, two samples or more")
    if not all(np.all(np.isfinite(w)) for w in [t] + out):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    return [t] + out


def trip_points(t, vin, out, level, turn, high_above):
    """Input at the output's one switching edge on each half of a triangle, (rising, falling).

    The input rises until turn and falls after it. high_above says that the output is high
    while the input is above the threshold (vhi), else below it (vlo). Each half must hold
    exactly one edge, in the expected direction, and no edge the other way.
    """
    t, vin, out = _samples(t, vin, out)
    if not t[0] < turn < t[-1]:
        raise MeasureError("turn %.4g outside the run" % turn)
    ups = edge_times(t, out, level, rising=True)
    downs = edge_times(t, out, level, rising=False)
    on_rise, off_rise = (ups, downs) if high_above else (downs, ups)
    trips = []
    for lo, hi, wanted, unwanted in ((t[0], turn, on_rise, off_rise), (turn, t[-1], off_rise, on_rise)):
        here = wanted[(wanted >= lo) & (wanted < hi)]
        stray = unwanted[(unwanted >= lo) & (unwanted < hi)]
        if here.size != 1 or stray.size:
            raise MeasureError("%d edges and %d the wrong way on the half from %.4g to %.4g s"
                               % (here.size, stray.size, lo, hi))
        trips.append(float(np.interp(here[0], t, vin)))
    return trips[0], trips[1]


def offset_and_hysteresis(rising, falling, threshold):
    """Offset (midpoint of the trip points less the threshold) and hysteresis."""
    values = np.array([rising, falling, threshold], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("trip points must be finite")
    # trip points the wrong way round would make the comparator oscillate
    if rising < falling:
        raise MeasureError("rising trip %.6g below falling trip %.6g" % (rising, falling))
    hysteresis = rising - falling
    return 0.5 * (rising + falling) - threshold, hysteresis


def response_time(t, out, level, start, stop, rising):
    """Time from start to the output's first crossing of level in the given direction before stop."""
    t, out = _samples(t, out)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window %.4g to %.4g s outside the run" % (start, stop))
    edges = edge_times(t, out, level, rising=rising)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise MeasureError("no %s edge from %.4g to %.4g s" % ("rising" if rising else "falling", start, stop))
    return float(edges[0] - start)


def kickback(t, v, reference, start=None):
    """Largest |v - reference| from start on."""
    t, v, reference = _samples(t, v, reference)
    keep = np.ones(t.size, dtype=bool) if start is None else t >= start
    if not np.any(keep):
        raise MeasureError("no samples after %.4g s" % start)
    return float(np.max(np.abs(v[keep] - reference[keep])))


def triangle(low, high, margin, slow, fast, start=0.0):
    """Corners (t, v) of a triangle that rises from low - margin to high + margin and back.

    It moves at slow within margin of either threshold and at fast between them. Returns the
    corners, the turn time and the spans of the slow stretches.
    """
    if not (0 < margin and 0 < slow <= fast and low + margin < high - margin):
        raise MeasureError("thresholds %.4g and %.4g too close for margin %.4g" % (low, high, margin))
    levels = [low - margin, low + margin, high - margin, high + margin, high - margin, low + margin, low - margin]
    rates = [slow, fast, slow, slow, fast, slow]
    corners = [(start, levels[0])]
    for level, rate in zip(levels[1:], rates):
        t, v = corners[-1]
        corners.append((t + abs(level - v) / rate, level))
    spans = [(corners[k][0], corners[k + 1][0]) for k in (0, 2, 3, 5)]
    return corners, corners[3][0], spans
