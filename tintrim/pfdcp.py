"""Static phase error, pump currents and path skew from detector and pump runs."""

import re

import numpy as np

RESULT = re.compile(r"^pfdcp\s+(\S+)\s+(.*)$", re.MULTILINE)


class MeasureError(ValueError):
    pass


def parse_results(text):
    """Result lines of a run, 'pfdcp KEY name=value ...', as {KEY: {name: value}}.

    Every value must be a finite number and no key may repeat.
    """
    found = {}
    for key, rest in RESULT.findall(text):
        if key in found:
            raise MeasureError("result %s repeated" % key)
        values = {}
        for item in rest.split():
            name, sep, value = item.partition("=")
            if not sep or not name:
                raise MeasureError("garbled result %s: %r" % (key, item))
            try:
                number = float(value)
            except ValueError:
                raise MeasureError("garbled result %s: %r" % (key, item)) from None
            if not np.isfinite(number):
                raise MeasureError("result %s: %s is not finite" % (key, name))
            values[name] = number
        if not values:
            raise MeasureError("empty result %s" % key)
        found[key] = values
    return found


def require(results, keys, names):
    """The named values of every key, failing on any that is missing."""
    out = {}
    for key in keys:
        if key not in results:
            raise MeasureError("missing result %s" % key)
        for name in names:
            if name not in results[key]:
                raise MeasureError("result %s has no %s" % (key, name))
        out[key] = results[key]
    return out


def zero_offset(offsets, charges):
    """Offset (div after ref, s) at which the net charge per cycle is zero.

    Linear between the two offsets that bracket the zero, or extended from the
    nearest pair when none do. The charge must rise with the offset.
    """
    x = np.asarray(offsets, dtype=float)
    y = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("need two or more offsets with one charge each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("offsets and charges must be finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("offsets repeat")
    if np.any(np.diff(y) <= 0):
        raise MeasureError("net charge does not rise with the offset")
    above = np.nonzero(y >= 0)[0]
    if above.size == 0:
        i = x.size - 2
    elif above[0] == 0:
        i = 0
    else:
        i = above[0] - 1
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def pump_currents(charge_minus, charge_zero, charge_plus, step):
    """Up and down currents from net charges at offsets -step, 0 and +step.

    A longer up pulse adds Iup*step, a longer down pulse removes Idn*step; the
    reset overlap and injection are common to all three and cancel.
    """
    if not step > 0:
        raise MeasureError("step must be positive")
    up = (charge_plus - charge_zero) / step
    down = (charge_zero - charge_minus) / step
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise MeasureError("pump currents have the wrong sign")
    return up, down


def mean_3sigma(values):
    """|mean| + 3 sigma (sample) over seeds."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("need two or more finite values")
    return abs(v.mean()) + 3.0 * v.std(ddof=1)


def worst(values):
    """The largest of several figures that are all present."""
    v = np.asarray(list(values), dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("nothing to pick from")
    return float(v.max())


def deviation_pct(currents, reference):
    """Largest deviation of the currents from the reference, in percent."""
    c = np.asarray(currents, dtype=float)
    if c.size == 0 or not np.all(np.isfinite(c)) or not reference > 0:
        raise MeasureError("bad currents")
    return float(100.0 * np.max(np.abs(c / reference - 1.0)))


def mismatch_pct(up, down):
    """|Iup - Idn| as a share of their mean, in percent."""
    if not (up > 0 and down > 0):
        raise MeasureError("pump currents must be positive")
    return 100.0 * abs(up - down) / (0.5 * (up + down))


def settle_time(time, values, start, band):
    """Time after start at which values enter and stay within band of their final value.

    The final value is the last sample. The wave must stay settled for the last tenth of the
    time after start at least, or the final value cannot be trusted.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("need a wave of three or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("wave must be finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise")
    if not band > 0 or not t[0] <= start < t[-1]:
        raise MeasureError("start outside the wave")
    after = t >= start
    outside = np.nonzero(after & (np.abs(v - v[-1]) > band))[0]
    if outside.size == 0:
        return 0.0
    settled = t[outside[-1] + 1] if outside[-1] + 1 < t.size else t[-1]
    if t[-1] - settled < 0.1 * (t[-1] - start):
        raise MeasureError("wave has not settled")
    return float(settled - start)
