"""Measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("time and value must be 1-d arrays of one length")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if t[-1] <= t[0]:
        raise MeasureError("waveform spans no time")
    return t, v


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("%s edges are not a finite 1-d array" % what)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("%s edges are not increasing" % what)
    return edges


def edge_times(t, v, level, rising=True):
    """Linearly interpolated times at which v crosses level in one direction."""
    t, v = _waveform(t, v)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency(t, v, level, skip=0):
    """Mean frequency from the rising edges left after dropping the first skip."""
    edges = edge_times(t, v, level)[skip:]
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges after skipping %d" % skip)
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_frequency(edges):
    """Frequency of every cycle between successive edges, at each cycle's midpoint."""
    edges = _edges(edges, "clock")
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def pair_edges(ref_edges, div_edges, max_slip=0.1):
    """Pairs each div edge inside the reference record with its nearest ref edge.

    Returns the paired ref edge times and div minus ref (positive when div lags).
    Fails when the two counts differ by more than max_slip of the ref count,
    which means a wrong ratio or a clock that stopped rather than a phase error.
    """
    ref = _edges(ref_edges, "reference")
    div = _edges(div_edges, "divider")
    if ref.size < 2 or div.size < 1:
        raise MeasureError("too few edges to pair (%d ref, %d div)" % (ref.size, div.size))

    period = np.median(np.diff(ref))
    inside = div[(div >= ref[0] - period / 2) & (div <= ref[-1] + period / 2)]
    if abs(inside.size - ref.size) > max(2, max_slip * ref.size):
        raise MeasureError("cannot pair %d div edges with %d ref edges" % (inside.size, ref.size))

    right = np.clip(np.searchsorted(ref, inside), 1, ref.size - 1)
    left = right - 1
    nearest = np.where(inside - ref[left] <= ref[right] - inside, left, right)
    return ref[nearest], inside - ref[nearest]


def phase_errors(ref_edges, div_edges, max_slip=0.1):
    """div edge minus its nearest ref edge, one per div edge, in seconds."""
    return pair_edges(ref_edges, div_edges, max_slip)[1]


def lock_error(ref_edges, div_edges, cycles=25):
    """Largest |phase error| over the last cycles reference cycles, in seconds."""
    errors = phase_errors(ref_edges, div_edges)
    if errors.size < cycles:
        raise MeasureError("only %d paired cycles, %d asked" % (errors.size, cycles))
    return float(np.max(np.abs(errors[-cycles:])))


def spur_dbc(t, v, f_carrier, f_ref, oversample=64):
    """Larger reference sideband of a clock waveform against its carrier, in dBc.

    The record's last whole number of reference periods is resampled uniformly,
    Hann-windowed and transformed. Power is summed over two bins either side of
    each tone, so a tone that falls between bins still reads right.
    """
    t, v = _waveform(t, v)
    if not (f_ref > 0 and f_carrier > 2 * f_ref):
        raise MeasureError("carrier must lie above twice the reference")
    periods = int(np.floor((t[-1] - t[0]) * f_ref * (1 + 1e-9)))
    if periods < 8:
        raise MeasureError("record holds %d reference periods, 8 needed" % periods)

    # whole reference periods at the end of the record
    per_period = int(np.ceil(oversample * f_carrier / f_ref))
    count = periods * per_period
    start = t[-1] - periods / f_ref
    grid = start + np.arange(count) * (1.0 / (f_ref * per_period))
    samples = np.interp(grid, t, v)
    samples -= samples.mean()

    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count))) ** 2
    resolution = f_ref / periods

    def tone(f):
        centre = int(round(f / resolution))
        if centre - 2 < 1 or centre + 2 >= spectrum.size:
            raise MeasureError("tone at %g Hz outside the spectrum" % f)
        return spectrum[centre - 2:centre + 3].sum()

    carrier = tone(f_carrier)
    if carrier <= 0:
        raise MeasureError("no carrier at %g Hz" % f_carrier)
    side = max(tone(f_carrier - f_ref), tone(f_carrier + f_ref))
    return 10 * np.log10(max(side, 1e-300) / carrier)


def average_power(t, i, vdd):
    """Mean supply power from the current drawn (positive into the circuit).

    ngspice's branch current of a supply source is negative while it delivers,
    so pass -i(vdd). A negative result means the sign was missed and raises.
    """
    t, i = _waveform(t, i)
    power = vdd * np.trapezoid(i, t) / (t[-1] - t[0])
    if power < 0:
        raise MeasureError("negative supply power: pass the current drawn, -i(source)")
    return float(power)


def settle_time(t, x, target, tolerance):
    """First time after which x stays within tolerance of target.

    The exit from the band is interpolated between the last sample outside it
    and the next. Fails when the record ends outside the band.
    """
    t, x = _waveform(t, x)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    outside = np.abs(x - target) > tolerance
    if outside[-1]:
        raise MeasureError("not settled at the end of the record")
    if not outside.any():
        return float(t[0])

    last = np.flatnonzero(outside)[-1]
    x0, x1 = x[last], x[last + 1]
    edge = target + np.sign(x0 - target) * tolerance
    return float(t[last] + (edge - x0) / (x1 - x0) * (t[last + 1] - t[last]))


def ripple_spur_dbc(t, v, kvco, f_ref, oversample=256):
    """Reference spur of an oscillator from the ripple on its tuning node, in dBc.

    A tone of amplitude A at f_ref on vctrl frequency-modulates the oscillator with
    index beta = Kvco A / f_ref, and each first sideband sits at beta / 2 of the
    carrier for small beta. The record's last whole reference periods are used.
    """
    t, v = _waveform(t, v)
    if not (f_ref > 0 and np.isfinite(kvco) and kvco != 0):
        raise MeasureError("need a positive reference and a non-zero gain")
    periods = int(np.floor((t[-1] - t[0]) * f_ref * (1 + 1e-9)))
    if periods < 4:
        raise MeasureError("record holds %d reference periods, 4 needed" % periods)
    count = periods * oversample
    grid = t[-1] - periods / f_ref + np.arange(count) / (f_ref * oversample)
    samples = np.interp(grid, t, v)
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * f_ref * grid)))
    beta = abs(kvco) * amplitude / f_ref
    return float(20 * np.log10(max(beta / 2, 1e-15)))
