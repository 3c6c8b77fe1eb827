"""Static phase error, pump currents, path skew and charge per cycle from detector and pump runs."""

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


def side_offset(charge_zero, near):
    """The offset at which to take a seed's second charge: on the side where its zero lies."""
    if not (np.isfinite(charge_zero) and near > 0):
        raise MeasureError("charge and offset must be finite, the offset positive")
    return -near if charge_zero > 0 else near


def seed_offset(charge_zero, side, charge_side, limit):
    """Offset (div after ref, s) at which one seed's net charge per cycle is zero.

    charge_zero is the seed's charge at zero offset and charge_side its charge at the offset side
    (see side_offset), so the zero lies on the line through the two and each seed takes its own
    charge slope on the side where its zero lies (the slope has a kink at zero, up on one side and
    down on the other). Where the charge does not rise with the offset the pump has nothing to
    lock with, and the seed counts at limit (half a reference period, the largest error a phase
    detector can tell); every offset is clipped to +-limit.
    """
    values = np.array([charge_zero, side, charge_side, limit], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("charges and offsets must be finite")
    if not 0 < abs(side) < limit:
        raise MeasureError("need 0 < |side| < limit")
    slope = (charge_side - charge_zero) / side
    if slope <= 0:
        return float(limit)
    return float(np.clip(-charge_zero / slope, -limit, limit))


def mean_current(up, down):
    """Pump current as the loop sees it: the mean of the up current into vctrl (positive) and the
    down current out of it (negative). A side that gives nothing counts as zero."""
    if not (np.isfinite(up) and np.isfinite(down)):
        raise MeasureError("pump currents must be finite")
    return 0.5 * (float(up) - float(down))


def current_range(currents, nominal):
    """Least and greatest pump current over seeds and vctrl points, as shares of nominal.

    currents holds one list of currents (one per vctrl point) for each seed.
    """
    c = np.asarray(currents, dtype=float)
    if c.ndim != 2 or c.size == 0 or not np.all(np.isfinite(c)):
        raise MeasureError("need a current for every seed and point")
    if not (np.isfinite(nominal) and nominal > 0):
        raise MeasureError("nominal pump current must be positive")
    return float(c.min() / nominal), float(c.max() / nominal)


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


def read_wave(path, columns):
    """Columns of an ngspice wrdata file as (time, [values...]), failing on anything odd.

    wrdata writes a time column before every vector; all of them must agree.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from None
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise MeasureError("%s: expected %d vectors, found %d columns and %d rows"
                           % (path, columns, data.shape[1], data.shape[0]))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds NaN or infinity" % path)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]) or np.any(np.diff(time) <= 0):
        raise MeasureError("%s: time columns disagree or do not rise" % path)
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def filter_charge(c1_top, vctrl, c1, c2):
    """Charge held on C1 and C2 (with its wire load) above ground."""
    return c1 * np.asarray(c1_top, dtype=float) + c2 * np.asarray(vctrl, dtype=float)


def cycle_charges(time, charge, edges, lead, cycles):
    """Charge taken in each of the first `cycles` reference cycles.

    The charge is sampled `lead` before each reference edge, after the last pulse has ended, and
    cycle k runs from the sample before edge k to the one before edge k + 1. Charge that moves
    between C2 and C1 through R is counted once, so vctrl's ripple does not matter.
    """
    t = np.asarray(time, dtype=float)
    q = np.asarray(charge, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != q.shape or t.size < 2:
        raise MeasureError("need a charge wave")
    if cycles < 1 or edges.size < cycles + 1:
        raise MeasureError("%d reference edges for %d cycles" % (edges.size, cycles))
    samples = edges[:cycles + 1] - lead
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise MeasureError("samples outside the wave")
    return np.diff(np.interp(samples, t, q))


def charge_gains(far, near, current):
    """Charge per unit phase error in each cycle, as a share of current.

    far and near are (phase errors, charges) of one sign, cycle by cycle, with |far| > |near|.
    Taking the difference of the two removes what does not depend on the error: the reset
    overlap with any up/down mismatch, injection and leakage.
    """
    error_far, charge_far = (np.asarray(x, dtype=float) for x in far)
    error_near, charge_near = (np.asarray(x, dtype=float) for x in near)
    arrays = (error_far, charge_far, error_near, charge_near)
    if any(a.ndim != 1 or a.shape != error_far.shape for a in arrays) or error_far.size == 0:
        raise MeasureError("phase errors and charges must be one per cycle")
    if not all(np.all(np.isfinite(a)) for a in arrays) or not current > 0:
        raise MeasureError("bad phase errors, charges or current")
    if np.any(np.sign(error_far) != np.sign(error_near)) or np.any(np.abs(error_far) <= np.abs(error_near)):
        raise MeasureError("far and near errors must share a sign, far the larger")
    return (charge_far - charge_near) / ((error_far - error_near) * current)


def gain_deviation_pct(*gains):
    """Largest |gain - 1| over every cycle of every sign, in percent."""
    values = [np.asarray(g, dtype=float) for g in gains]
    if not values or any(v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)) for v in values):
        raise MeasureError("nothing to pick from")
    return float(100.0 * max(np.max(np.abs(v - 1.0)) for v in values))


def cycle_errors(ref_edges, div_edges, cycles, window):
    """div edge minus ref edge for the first `cycles` reference edges (positive: div late).

    Each ref edge takes its nearest div edge, which must lie within window of it.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.ndim != 1 or div.ndim != 1 or ref.size < cycles or div.size == 0 or cycles < 1:
        raise MeasureError("%d reference edges for %d cycles" % (ref.size, cycles))
    ref = ref[:cycles]
    nearest = div[np.argmin(np.abs(div[None, :] - ref[:, None]), axis=1)]
    errors = nearest - ref
    if np.any(np.abs(errors) > window):
        raise MeasureError("a divider edge is missing near a reference edge")
    return errors


NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_nodes(text):
    """Node voltages of an operating point that 'print all' wrote, as {node: volts}.

    Branch currents and internal device nodes (names with '#') are left out. Every value must be a
    finite number and no node may repeat.
    """
    found = {}
    for line in text.splitlines():
        if not line.strip() or "#" in line.split("=")[0]:
            continue
        match = NODE.match(line)
        if not match:
            raise MeasureError("garbled node line %r" % line)
        name, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError("garbled node line %r" % line) from None
        if not np.isfinite(volts):
            raise MeasureError("node %s is not finite" % name)
        if name in found:
            raise MeasureError("node %s repeated" % name)
        found[name] = volts
    if not found:
        raise MeasureError("no node voltages")
    return found


def nodeset_lines(nodes, per_line=8):
    """.nodeset cards that start an operating point's Newton iteration from the given voltages."""
    items = ["v(%s)=%.7g" % (name, volts) for name, volts in sorted(nodes.items())]
    if not items:
        raise MeasureError("no node voltages")
    return [".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
