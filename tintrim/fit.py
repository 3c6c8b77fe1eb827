"""Block measurements at one corner and the fit of the behavioural model's parameters."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from tintrim import edges, logic, measure, pfdcp, ring, spice, window

FREF = 250e6
RATIOS = range(5)
COLD, HOT = -40.0, 105.0
WINDOW = ring.WINDOW
KVCO_TARGET_PER_N = 44e6   # calibrated Kvco/N, Hz/V
BITS = 7
KVCO_CODES = 8

# global ring points: every bit alone and a few combinations at mid-window, then the bands near
# 6 and 4 GHz over the window at KVCO 0 and 7
GLOBAL_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127, 85, 42]
GLOBAL_OFFSETS = [-0.15, -0.075, 0.075, 0.15]
SPAN_TARGETS = [6.0e9, 4.0e9]
OPERATING_OFFSETS = [-0.15, -0.075, 0.0, 0.075, 0.15]
OPERATING_WEIGHT = 5.0
TUNING_POINTS = 7           # vctrl points of a code in use
SLOPE_STEP = 0.01           # V either side of a trip point or lock voltage, for the ring's slope there
# The far points keep the cubic from turning back inside the old window, no more: at a fifth of
# the weight they pulled the fitted slope at the high trip point up to 18 % above the ring's.
FAR_WEIGHT = 0.05           # share of a code's weight at the points beyond its trip points
TUNING_REACH = 2            # FTRIM codes over which one pair's tuning points stand for its KVCO code
MID_WEIGHT = 15.0           # a code in use at vdd/2, in the band law
# The search's fine decisions read the ring at vdd/2 (the fine tap) in the flip's two bands, and a
# count there resolves 0.07 to 0.1 %, so those two points all but set the band law.
DECISION_WEIGHT = 1000.0
# The low bits are exactly 1, 2, 4 and 8 unit cells, and their periods, a few ps against 170, are
# too small for the global points to set one by one: free, bit 0 came out five LSBs large at tt.
# So they share one unit's period and the high bits carry the period's bow over the codes.
TIED_BITS = 4
# A code's cubic reaches out to the old window's outer trip points at a low weight: fitted over
# the narrow window alone, the cubics bent back inside it, and acquisition swings vctrl well
# beyond it. The points that set it are a slope step either side of each outer trip point.
TUNING_HALF_SPAN = 3 / 14   # of vdd, beside the outer trip points' offset and hysteresis
CAL_KVCO = 7                # the gain count's code, and the fallback's
KVCO_CODES_PER_STEP = 12    # the controller's KVCO correction after a search away from calibration
FINE_FIT = (1, 2)          # fine codes measured at each code in use, beside fine 0
SUPPLY_STEP = 0.025
SUPPLY_CYCLES = 6

EDGE = 20e-12
WIRE_VCTRL = 3e-15          # wire load on vctrl, before wscale and cspread


def ndiv(ratio):
    return 16 + 2 * ratio


class FitError(ValueError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# period form

def cubic_codes(points):
    """KVCO codes with a cubic of their own: those with points away from vdd/2."""
    return tuple(sorted(set(int(k) for _, k, x in points if x != 0.0)))


def design_row(code, kvco, x, codes=tuple(range(KVCO_CODES))):
    """Row of the linear period form: a0, a[7], then x, x^2, x^3 in the columns of the point's
    KVCO code among codes (each code in codes has three columns of its own)."""
    code, kvco = int(code), int(kvco)
    if not (0 <= code < 2 ** BITS and 0 <= kvco < KVCO_CODES):
        raise FitError("code out of range: ftrim %d kvco %d" % (code, kvco))
    row = np.zeros(1 + BITS + 3 * len(codes))
    row[0] = 1.0
    row[1:1 + BITS] = [(code >> b) & 1 for b in range(BITS)]
    if x != 0.0:
        if kvco not in codes:
            raise FitError("KVCO %d has points away from vdd/2 but no cubic of its own" % kvco)
        column = 1 + BITS + 3 * codes.index(kvco)
        row[column:column + 3] = (x, x ** 2, x ** 3)
    return row


def period(coeffs, code, kvco, x):
    """Ring period in seconds from (a0, a[7], d[8][3]) at vctrl - vdd/2 = x."""
    a0, a, d = coeffs
    code, kvco = int(code), int(kvco)
    if not (0 <= code < 2 ** BITS and 0 <= kvco < KVCO_CODES):
        raise FitError("code out of range: ftrim %d kvco %d" % (code, kvco))
    d1, d2, d3 = d[kvco]
    return float(a0 + sum(a[b] for b in range(BITS) if (code >> b) & 1) + d1 * x + d2 * x ** 2 + d3 * x ** 3)


def fill_codes(cubics):
    """Eight cubics, one a KVCO code, from those measured ({code: (d1, d2, d3)}).

    A code between two measured ones takes the line between their coefficients in k. A code
    outside them takes the nearest measured cubic times (3 + k) / (3 + k_nearest), the segment
    count of the bank. The bench measures KVCO 0 and 7 on every fit, so that rule is for fits of
    fewer codes.
    """
    if not cubics:
        raise FitError("no KVCO code measured")
    measured = sorted(int(k) for k in cubics)
    if any(not 0 <= k < KVCO_CODES for k in measured):
        raise FitError("KVCO codes out of range: %s" % measured)
    rows = []
    for k in range(KVCO_CODES):
        below = [m for m in measured if m <= k]
        above = [m for m in measured if m >= k]
        if below and above:
            low, high = below[-1], above[0]
            weight = 0.0 if high == low else (k - low) / (high - low)
            rows.append(tuple((1 - weight) * a + weight * b for a, b in zip(cubics[low], cubics[high])))
        else:
            nearest = below[-1] if below else above[0]
            rows.append(tuple((3 + k) / (3 + nearest) * c for c in cubics[nearest]))
    return tuple(rows)


def _fit_inputs(points, freqs, weights):
    """Frequencies and weights as arrays, one a point; fails on a missing or garbled one."""
    freqs = np.asarray(freqs, dtype=float)
    if len(points) == 0 or freqs.shape != (len(points),):
        raise FitError("need one frequency for every point")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise FitError("frequencies must be positive and finite")
    weights = np.ones(len(points)) if weights is None else np.asarray(weights, dtype=float)
    if weights.shape != freqs.shape or not np.all(weights > 0):
        raise FitError("weights must be positive, one a point")
    return freqs, weights


def fit_period(points, freqs, weights=None):
    """Least-squares (a0, a[7], d[8][3]) from (ftrim, kvco, x) points and their frequencies.

    Every KVCO code with points away from vdd/2 gets a cubic of its own; fill_codes gives the
    others. Residuals are relative, so a point weighs by its share of error rather than by its
    period. Fails when the points cannot set every coefficient.
    """
    points = list(points)
    freqs, weights = _fit_inputs(points, freqs, weights)
    codes = cubic_codes(points)
    if not codes:
        raise FitError("no point away from vdd/2")
    rows = np.array([design_row(c, k, x, codes) for c, k, x in points])
    if not np.all(np.isfinite(rows)):
        raise FitError("points must be finite")
    rows = np.column_stack([rows[:, :1], rows[:, 1:1 + TIED_BITS] @ (2.0 ** np.arange(TIED_BITS)),
                            rows[:, 1 + TIED_BITS:]])
    solution = _solve(rows, 1.0 / freqs, weights, "period")
    unit, rest = solution[1], solution[2:]
    bits = [unit * 2 ** b for b in range(TIED_BITS)] + list(rest[:BITS - TIED_BITS])
    cubics = {k: tuple(rest[BITS - TIED_BITS + 3 * i:BITS - TIED_BITS + 3 * i + 3]) for i, k in enumerate(codes)}
    return float(solution[0]), tuple(float(b) for b in bits), fill_codes(cubics)


def _solve(rows, periods, weights, what):
    """Weighted least squares of relative period residuals; fails when a column is left unset."""
    scale = weights / periods
    matrix = rows * scale[:, None]
    # columns scaled to one so the rank test sees the x^3 columns
    norm = np.linalg.norm(matrix, axis=0)
    if np.any(norm == 0):
        raise FitError("points leave a %s coefficient unset" % what)
    solution, _, rank, _ = np.linalg.lstsq(matrix / norm, periods * scale, rcond=None)
    if rank < rows.shape[1]:
        raise FitError("points set only %d of %d %s coefficients" % (rank, rows.shape[1], what))
    return solution / norm


def fit_ring(points, freqs, weights=None):
    """(a0, a[7], d[8][3]) of the same period form as fit_period, fitted in two steps.

    The band law a0 + sum a_b bit_b comes from the points at vdd/2 alone. Each KVCO code's cubic
    comes from how the period moves away from vdd/2 at each measured FTRIM code, with a level of
    its own for every (FTRIM, KVCO) pair, so that the band law's error at a code cannot bend the
    cubic there. Fails when the points cannot set every coefficient.
    """
    points = [(int(c), int(k), float(x)) for c, k, x in points]
    freqs, weights = _fit_inputs(points, freqs, weights)
    if not all(np.isfinite(x) for _, _, x in points):
        raise FitError("points must be finite")
    codes = cubic_codes(points)
    if not codes:
        raise FitError("no point away from vdd/2")
    periods = 1.0 / freqs

    # band law from vdd/2
    mid = np.array([x == 0.0 for _, _, x in points])
    rows = np.array([design_row(c, k, 0.0)[:1 + BITS] for c, k, x in points])[mid]
    rows = np.column_stack([rows[:, :1], rows[:, 1:1 + TIED_BITS] @ (2.0 ** np.arange(TIED_BITS)),
                            rows[:, 1 + TIED_BITS:]])
    solution = _solve(rows, periods[mid], weights[mid], "band")
    a0, unit, rest = solution[0], solution[1], solution[2:]
    bits = [unit * 2 ** b for b in range(TIED_BITS)] + list(rest)

    # tuning cubics from every pair measured away from vdd/2, each pair at its own level
    pairs = sorted(set((c, k) for c, k, x in points if x != 0.0))
    chosen = np.array([(c, k) in pairs for c, k, _ in points])
    rows = np.zeros((int(chosen.sum()), len(pairs) + 3 * len(codes)))
    for row, (c, k, x) in zip(rows, [p for p, keep in zip(points, chosen) if keep]):
        row[pairs.index((c, k))] = 1.0
        column = len(pairs) + 3 * codes.index(k)
        row[column:column + 3] = (x, x ** 2, x ** 3)
    solution = _solve(rows, periods[chosen], weights[chosen], "tuning")[len(pairs):]
    cubics = {k: tuple(float(v) for v in solution[3 * i:3 * i + 3]) for i, k in enumerate(codes)}
    return float(a0), tuple(float(b) for b in bits), fill_codes(cubics)


def errors_pct(coeffs, points, freqs):
    """Error of the fitted frequency at each point, in percent of the measured one."""
    freqs = np.asarray(freqs, dtype=float)
    fitted = np.array([1.0 / period(coeffs, c, k, x) for c, k, x in points])
    return 100.0 * (fitted / freqs - 1.0)


def gain(params, code, kvco, vctrl, temp, frequency=None):
    """Kvco in Hz/V at vctrl: -P'/P^2, zero above the code's tuning top. With frequency, the ring
    runs there (a loop locked at that vctrl after a drift) instead of at the fitted band."""
    if frequency is None:
        frequency = params.frequency(code, kvco, vctrl, temp)
    return -params.slope(kvco, vctrl, temp) * frequency ** 2


def lock_voltage(params, code, kvco, target, temp, fine=0):
    """vctrl at which the fitted ring reaches target at fine code fine, the crossing nearest vdd/2.

    The search spans the rails, as the model's oscillator does; the caller says whether the
    voltage lies inside the tuning window. None when the ring cannot reach target at all.
    """
    mid = params.vdd / 2
    grid = np.linspace(0.0, params.vdd, 701)
    error = np.array([params.frequency(code, kvco, v, temp, fine=fine) for v in grid]) - target
    crossing = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    if crossing.size == 0:
        return None
    index = crossing[np.argmin(np.abs(grid[crossing] - mid))]
    return float(brentq(lambda v: params.frequency(code, kvco, v, temp, fine=fine) - target,
                        grid[index], grid[index + 1], xtol=1e-9))


def predicted_codes(params, temp, ratios=RATIOS):
    """Codes an ideal search and gain calibration would pick from the fit at temp.

    The search takes the band nearest the target at vdd/2; the gain count at KVCO 7
    across the taps vdd/2 -+ vdd/14 is scaled by (3 + k)/10 and the code nearest
    KVCO_TARGET_PER_N kept.
    """
    mid = params.vdd / 2
    step = params.vdd / 14
    codes = {}
    for ratio in ratios:
        target = ndiv(ratio) * params.fref
        table = [params.frequency(c, 3, mid, temp) for c in range(2 ** BITS)]
        ftrim = int(np.argmin(np.abs(np.array(table) - target)))
        kvco7 = (params.frequency(ftrim, 7, mid + step, temp)
                 - params.frequency(ftrim, 7, mid - step, temp)) / (2 * step)
        scaled = [abs(kvco7) * (3 + k) / 10 / ndiv(ratio) for k in range(8)]
        kvco = int(np.argmin([abs(s - KVCO_TARGET_PER_N) for s in scaled]))
        codes[ratio] = (ftrim, kvco)
    return codes


# search decisions by count
STEP_WINDOW = 32     # reference cycles of the one-band steps at the hold tap
FINE_WINDOW = 64     # and of each fine decision at the fine tap


def count_edge(ndiv, length, latency, fref=FREF):
    """Ring frequency from which a window of length reference cycles counts length divider edges.

    The divider restarts on a reference edge and its k-th edge comes k N ring periods later,
    less the ring's phase at the restart, plus the restart latency. So the ring must beat
    N fref by about latency fref / length, and the phase moves the edge by up to 1/(length N).
    The phase is taken at half a period, the middle of the counts it allows.
    """
    if int(ndiv) != ndiv or ndiv < 2 or int(length) != length or length < 1:
        raise FitError("no count window of %r cycles at N = %r" % (length, ndiv))
    if not (np.isfinite(latency) and 0 <= latency < length / fref):
        raise FitError("restart latency %r s does not fit a window of %d cycles" % (latency, length))
    return (length * ndiv - 0.5) / (length / fref - latency)


def searched_position(frequency, ndiv, code, latency, fref=FREF, codes=128):
    """(FTRIM, fine, flip, fine margins) where the search ends on a ring of known frequencies.

    frequency(code, tap, fine) gives the ring at the hold tap ("hold") or the fine tap ("fine").
    From code the one-band steps at the hold tap find the flip, band k fast and k + 1 slow by
    the count of STEP_WINDOW cycles. The first fine decision reads (k, 2) at the fine tap, then
    (k + 1, 0) if it was fast, else (k, 1), and the slowest position read fast is kept, each by
    the count of FINE_WINDOW cycles. flip is k, and the margins are each fine decision's frequency
    over the count's edge, less 1 (negative when read slow).
    """
    if int(code) != code or not 0 <= code < codes:
        raise FitError("no search from code %r" % (code,))
    step_edge = count_edge(ndiv, STEP_WINDOW, latency, fref)
    fine_edge = count_edge(ndiv, FINE_WINDOW, latency, fref)

    def read(code, tap, fine, edge):
        value = frequency(code, tap, fine)
        if not (np.isfinite(value) and value > 0):
            raise FitError("ring frequency %r at (%d, %d) on the %s tap" % (value, code, fine, tap))
        return value / edge - 1.0

    # flip at the hold tap
    k = int(code)
    if read(k, "hold", 0, step_edge) >= 0:
        while k < codes - 1 and read(k + 1, "hold", 0, step_edge) >= 0:
            k += 1
    else:
        k -= 1
        while k >= 0 and read(k, "hold", 0, step_edge) < 0:
            k -= 1
    if k < 0:
        return 0, 0, 0, ()
    if k == codes - 1:
        return codes - 1, 2, k, ()

    # two fine decisions at the fine tap
    first = read(k, "fine", 2, fine_edge)
    if first >= 0:
        second = read(k + 1, "fine", 0, fine_edge)
        position = (k + 1, 0) if second >= 0 else (k, 2)
    else:
        second = read(k, "fine", 1, fine_edge)
        position = (k, 1) if second >= 0 else (k, 0)
    return position + (k, (first, second))


def position_difference(position, other):
    """(FTRIM, fine) position less other, in fine steps (3 FTRIM + fine, fine 0 to 2)."""
    steps = []
    for ftrim, fine in (position, other):
        if int(ftrim) != ftrim or int(fine) != fine or not (0 <= ftrim < 2 ** BITS and 0 <= fine < 3):
            raise FitError("no search position (%r, %r)" % (ftrim, fine))
        steps.append(3 * int(ftrim) + int(fine))
    return steps[0] - steps[1]


def last_decision(params, ratio, kvco, temp):
    """Where a running search ends at temp with KVCO kvco: the flip at the hold tap (band k fast,
    k + 1 slow), then the slowest of positions 3k to 3k + 3 still fast at the fine tap. The
    search leaves KVCO alone. Returns (ftrim, kvco, fine)."""
    if ratio not in RATIOS or int(kvco) != kvco or not 0 <= kvco < KVCO_CODES:
        raise FitError("no search at ratio %r and KVCO %r" % (ratio, kvco))
    position = logic.rule_position(params, ratio, int(kvco), temp)
    return position // 3, int(kvco), position % 3


def searched_codes(params, temp, ratios=RATIOS):
    """Codes and fine code each ratio runs at, calibrated at temp, after its own search there."""
    return {ratio: last_decision(params, ratio, kvco, temp)
            for ratio, (_, kvco) in predicted_codes(params, temp, ratios).items()}


def codes_for_span(coeffs, targets):
    """FTRIM codes whose mid-window frequency at KVCO 0 is nearest each target."""
    table = np.array([1.0 / period(coeffs, c, 0, 0.0) for c in range(2 ** BITS)])
    return [int(np.argmin(np.abs(table - t))) for t in targets]


def fit_mid(points, freqs):
    """a0 and a[7] alone, from mid-window points (the d terms vanish there)."""
    rows = np.array([design_row(c, k, 0.0)[:1 + BITS] for c, k, x in points])
    periods = 1.0 / np.asarray(freqs, dtype=float)
    solution, _, rank, _ = np.linalg.lstsq(rows / periods[:, None], np.ones(len(points)), rcond=None)
    if rank < 1 + BITS:
        raise FitError("mid-window points set only %d of %d band coefficients" % (rank, 1 + BITS))
    return float(solution[0]), tuple(solution[1:]), ((0.0, 0.0, 0.0),) * KVCO_CODES


# values read from the netlist

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def netlist_value(text, subckt, name, params):
    """Value of element `name` inside `subckt`, evaluating {number*param*...} forms."""
    body = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b" % re.escape(subckt), text,
                     re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise FitError("no subcircuit %s in the netlist" % subckt)
    line = re.search(r"^%s\s+\S+\s+\S+\s+(\S+)" % re.escape(name), body.group(0),
                     re.MULTILINE | re.IGNORECASE)
    if not line:
        raise FitError("no element %s in %s" % (name, subckt))
    expression = line.group(1).strip("{}")
    value = 1.0
    for factor in expression.split("*"):
        match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", factor, re.IGNORECASE)
        if match:
            value *= float(match.group(1)) * _SUFFIX[match.group(2).lower()]
        elif factor.lower() in params:
            value *= params[factor.lower()]
        else:
            raise FitError("cannot evaluate %s of %s: %r" % (name, subckt, factor))
    return value


def filter_values(corner):
    """R, C1 and C2 (with the vctrl wire) of lf at the corner."""
    text = corner.netlist.read_text()
    spread = {"rspread": corner.rspread, "cspread": corner.cspread, "wscale": corner.wscale}
    return {"r": netlist_value(text, "lf", "Rz", spread),
            "c1": netlist_value(text, "lf", "C1", spread),
            "c2": netlist_value(text, "lf", "C2", spread) + WIRE_VCTRL * corner.wscale * corner.cspread}


# ring

def _temp_name(temp):
    return ("m%d" % -temp) if temp < 0 else ("t%d" % temp)


class Ring:
    """Ring frequencies at each temperature, one sweep (and run folder) a temperature."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.sweeps = {}

    def sweep(self, temp):
        if temp not in self.sweeps:
            name = _temp_name(temp)
            self.sweeps[temp] = ring.Sweep(self.corner, self.folder / ("ring_" + name), temp=temp,
                                           name="ring", bias_block=True)
        return self.sweeps[temp]

    def __call__(self, temp, points):
        """Frequencies at (ftrim, kvco, x[, fine]) points, x = vctrl - vdd/2."""
        mid = self.corner.vdd / 2
        return self.sweep(temp)([(c, k, mid + x) + tuple(fine) for c, k, x, *fine in points])

    def points(self):
        return sum(len(s.known) for s in self.sweeps.values())


def global_points(ring_runs, temp, kvcos=(0, 7)):
    """Global point set at one temperature and its frequencies, the window at KVCO kvcos."""
    mid_points = [(c, 0, 0.0) for c in GLOBAL_CODES]
    mid_freqs = ring_runs(temp, mid_points)
    span = codes_for_span(fit_mid(mid_points, mid_freqs), SPAN_TARGETS)
    window_points = [(c, k, x) for c in sorted(set(span)) for k in kvcos for x in GLOBAL_OFFSETS]
    window_points += [(c, 7, 0.0) for c in sorted(set(span))]
    points = mid_points + window_points
    return points, mid_freqs + ring_runs(temp, window_points)


def _global_task(ring_runs, temp):
    # the codes in use bring their own KVCO codes' cubics, so the window is measured at KVCO 7
    # alone, the gain count's code
    points, freqs = global_points(ring_runs, temp, (CAL_KVCO,))
    return points, freqs, ring_runs.sweep(temp)


def _ring_task(ring_runs, temp, points):
    return ring_runs(temp, points), ring_runs.sweep(temp)


def operating_points(codes):
    return sorted(set((f, k, x) for f, k in codes.values() for x in OPERATING_OFFSETS))


def tuning_offsets(vdd):
    """vctrl - vdd/2 of a code's points: a slope step either side of each outer trip point of
    the window, vdd/2, and vdd/2 -+ (3 vdd/14 + the comparators' furthest trip) beyond them."""
    low, high = window.outer_trips(vdd)
    margin = window.TRIP_BEYOND
    below, above = vdd / 2 - low, high - vdd / 2
    far = max(below + 2 * SLOPE_STEP, above + 2 * SLOPE_STEP, TUNING_HALF_SPAN * vdd + margin)
    offsets = [-far, -below - SLOPE_STEP, -below + SLOPE_STEP, 0.0,
               above - SLOPE_STEP, above + SLOPE_STEP, far]
    return [round(float(x), 6) + 0.0 for x in offsets]


def tuning_points(pairs, vdd):
    """Points of each (ftrim, kvco) pair across the window."""
    offsets = tuning_offsets(vdd)
    return sorted(set((int(f), int(k), x) for f, k in pairs for x in offsets))


def tuning_weights(points, vdd):
    """Weight of each operating point: MID_WEIGHT at vdd/2, where the point sets its band's
    level, OPERATING_WEIGHT at the trip points, FAR_WEIGHT of that beyond them."""
    low, high = window.outer_trips(vdd)
    edge = max(vdd / 2 - low, high - vdd / 2) + SLOPE_STEP + 1e-6
    return [MID_WEIGHT if x == 0.0 else OPERATING_WEIGHT * (FAR_WEIGHT if abs(x) > edge else 1.0)
            for _, _, x in points]


def decision_weights(points, bands):
    """Weight of each operating point: DECISION_WEIGHT at vdd/2 for the FTRIM codes in bands (the
    flip's two), MID_WEIGHT at vdd/2 for the others, OPERATING_WEIGHT away from it."""
    if window.FINE != 0.5:
        raise FitError("the fine tap is not at vdd/2, where the operating points lie")
    weights = []
    for code, _, x in points:
        if x == 0.0:
            weights.append(DECISION_WEIGHT if int(code) in bands else MID_WEIGHT)
        else:
            weights.append(OPERATING_WEIGHT)
    return weights


def measured_points(pairs, tuned, vdd):
    """Operating points: the tuning points of each pair in tuned, vdd/2 alone for the other
    pairs, whose KVCO codes take the cubic of a tuned pair."""
    tuned = set((int(f), int(k)) for f, k in tuned)
    found = set(tuning_points(tuned, vdd))
    found |= set((int(f), int(k), 0.0) for f, k in pairs)
    return sorted(found)


def fine_points(pairs):
    """Points at vdd/2 of each (ftrim, kvco) pair at fine 0 and at FINE_FIT."""
    return sorted(set((int(f), int(k), 0.0, n) for f, k in pairs for n in (0,) + FINE_FIT))


def fine_unit(points, freqs):
    """Period of one fine unit cell, the mean of (P(fine n) - P(fine 0)) / n over every code
    measured at fine 0 and at fine n."""
    freqs = np.asarray(freqs, dtype=float)
    if len(points) != freqs.size or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise FitError("fine points and frequencies garbled")
    base = {(int(f), int(k), float(x)): 1 / v for (f, k, x, n), v in zip(points, freqs) if n == 0}
    shares = [(1 / v - base[(int(f), int(k), float(x))]) / n for (f, k, x, n), v in zip(points, freqs)
              if n != 0 and (int(f), int(k), float(x)) in base]
    if not shares:
        raise FitError("no code measured at fine 0 and at another fine code")
    unit = float(np.mean(shares))
    if not unit > 0:
        raise FitError("a fine unit of %.3g s: the fine bank does not slow the ring" % unit)
    return unit


def corrected_kvco(code, ftrim, calibrated_ftrim, per_step=KVCO_CODES_PER_STEP):
    """KVCO the controller runs at after a search that ended at ftrim, for a code calibrated at
    calibrated_ftrim: one step per per_step codes of offset, rounded, clamped to 0..7."""
    offset = abs(int(ftrim) - int(calibrated_ftrim))
    steps = max([i for i in range(1, KVCO_CODES) if offset >= per_step * i - per_step // 2], default=0)
    if ftrim >= calibrated_ftrim:
        return min(int(code) + steps, KVCO_CODES - 1)
    return max(int(code) - steps, 0)


def codes_in_use(params, temps):
    """(ftrim, kvco) pairs to measure at each temperature.

    Every ratio at the codes the calibration would store there and those it runs at after its own
    search, KVCO 7 (the gain count's and the fallback's) at ratio 4's band, and the code the
    controller's correction gives each ratio there after a calibration at each other temperature,
    at that ratio's band unless the code is measured there already.
    """
    picked = {temp: predicted_codes(params, temp) for temp in temps}
    found = {}
    for temp in temps:
        pairs = set(picked[temp].values()) | set((f, k) for f, k, _ in searched_codes(params, temp).values())
        pairs.add((picked[temp][RATIOS[-1]][0], CAL_KVCO))
        for other in temps:
            for ratio, (ftrim, _) in sorted(picked[temp].items()):
                stored_ftrim, stored_kvco = picked[other][ratio]
                code = corrected_kvco(stored_kvco, ftrim, stored_ftrim)
                if all(k != code for _, k in pairs):
                    pairs.add((ftrim, code))
        found[temp] = sorted(pairs)
    return found


def within_reach(pair, tuned):
    """True when a tuned pair of the same KVCO code lies within TUNING_REACH FTRIM codes."""
    return any(k == pair[1] and abs(f - pair[0]) <= TUNING_REACH for f, k in tuned)


def tuned_pairs(params, temp, pairs, tuned=()):
    """Pairs among pairs (and tuned, those tuned already) that get tuning points at temp.

    Each ratio where its search at temp ends, where the rows judge it, KVCO 7 at ratio 4's band,
    and each pair of pairs, unless a tuned pair of its KVCO code lies within TUNING_REACH codes:
    the cubic is one a code, and the others are measured at vdd/2 alone.
    """
    picked = predicted_codes(params, temp)
    chosen = set((int(f), int(k)) for f, k in tuned)
    wanted = [(f, k) for f, k, _ in searched_codes(params, temp).values()]
    wanted += [(picked[RATIOS[-1]][0], CAL_KVCO)] + sorted(pairs)
    for f, k in wanted:
        if not within_reach((int(f), int(k)), chosen):
            chosen.add((int(f), int(k)))
    return sorted(chosen)


def trip_offsets(vdd):
    """vctrl - vdd/2 of the two points about each outer trip point, {point: (below, above)}."""
    offsets = tuning_offsets(vdd)
    return {"low": (offsets[1], offsets[2]), "high": (offsets[4], offsets[5])}


def trip_slopes(freq, vdd):
    """Slopes in Hz/V at the outer trip points, {point: slope}, from freq(x) at the points a slope
    step either side of each. A point whose freq is None gives no slope there."""
    slopes = {}
    for name, (below, above) in trip_offsets(vdd).items():
        low, high = freq(below), freq(above)
        if low is not None and high is not None:
            slopes[name] = (high - low) / (above - below)
    return slopes


def measured_frequency(ring_runs, temp, ftrim, kvco, x):
    """Frequency of a ring point measured already at temp, or None; never runs the ring."""
    sweep = ring_runs.sweeps.get(temp)
    if sweep is None:
        return None
    return sweep.known.get(ring.Sweep.key((ftrim, kvco, ring_runs.corner.vdd / 2 + x)))


def slope_errors_pct(params, ring_runs, temp, ftrim, kvco):
    """The fitted ring's slope at each outer trip point against the ring's, in percent, from the
    same two points about each, at the nearest FTRIM code within TUNING_REACH that has them.

    Returns (errors, that code); ({}, None) where no code near the pair has tuning points.
    """
    vdd = params.vdd
    for code in sorted(range(ftrim - TUNING_REACH, ftrim + TUNING_REACH + 1), key=lambda c: (abs(c - ftrim), c)):
        measured = trip_slopes(lambda x: measured_frequency(ring_runs, temp, code, kvco, x), vdd)
        if len(measured) == 2 and all(measured.values()):
            fitted = trip_slopes(lambda x: params.frequency(code, kvco, vdd / 2 + x, temp), vdd)
            return {name: 100.0 * (fitted[name] / slope - 1.0) for name, slope in measured.items()}, code
    return {}, None


def supply_sensitivity(corner, folder, ftrim, kvco, temp):
    """Relative frequency change per volt of supply at fixed vctrl, vfix following vdd/2."""
    mid = corner.vdd / 2
    freqs = []
    for sign in (-1, 1):
        vdd = corner.vdd + sign * SUPPLY_STEP
        shifted = _Shifted(corner, vdd)
        run_folder = Path(folder) / "supply"
        name = "supply_%s" % ("low" if sign < 0 else "high")
        guess = ndiv(RATIOS[-1]) * FREF
        slot = (ring.START_CYCLES + SUPPLY_CYCLES + 2) / (0.92 * guess)
        deck = ring.vco_deck(shifted, [(ftrim, kvco, mid)], [0.0], slot, 1 / (ring.STEPS_PER_CYCLE * guess),
                             "%s.txt" % name, temp, bias_block=True)
        deck = _replace_once(deck, "Vdd vdd 0 {vdd}", "Vdd vdd 0 %.6g" % vdd)
        spice.run(deck, run_folder, name)
        data = spice.read_wrdata(run_folder / ("%s.txt" % name))
        freqs.append(ring.frequency(data[:, 0], data[:, 1], vdd / 2, ring.START_CYCLES, SUPPLY_CYCLES))
    return (freqs[1] - freqs[0]) / (2 * SUPPLY_STEP) / (0.5 * (freqs[0] + freqs[1])), freqs


class _Shifted:
    """A corner seen at another supply, for the deck's code levels and vfix."""

    def __init__(self, corner, vdd):
        self.__dict__.update(corner.__dict__)
        self.vdd = vdd


def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise spice.SimulationError("deck line %r found %d times" % (old, text.count(old)))
    return text.replace(old, new)


# varactor load on vctrl

CVAR_DELTA = 0.03       # vctrl ramps mid -+ CVAR_DELTA
CVAR_SETTLE = 1.5e-9
CVAR_RAMP = 2.0e-9


def cvar_deck(corner, ftrim, kvcos, temp, data):
    """vco at each KVCO code in turn, vctrl ramped up and down by a source.

    The mean vctrl current over whole ring cycles of each ramp is C_var times the
    slope, plus any steady current, which the up and down ramps cancel.
    """
    mid = corner.vdd / 2
    segment = CVAR_SETTLE + 2 * CVAR_RAMP
    starts = [n * segment for n in range(len(kvcos))]
    points = [(ftrim, k, mid) for k in kvcos]
    stop = segment * len(kvcos)
    deck = ring.vco_deck(corner, points, starts, stop, 1 / (ring.STEPS_PER_CYCLE * 7e9), data, temp,
                         bias_block=True)
    pairs = []
    for start in starts:
        low, high = mid - CVAR_DELTA, mid + CVAR_DELTA
        turn = start + CVAR_SETTLE
        pairs += ["%.6g %.6g" % (start + EDGE, low), "%.6g %.6g" % (turn, low),
                  "%.6g %.6g" % (turn + CVAR_RAMP, high), "%.6g %.6g" % (turn + 2 * CVAR_RAMP, low)]
    source = [line for line in deck.splitlines() if line.startswith("Vctrl vctrl 0 PWL(")]
    if len(source) != 1:
        raise spice.SimulationError("vctrl source not found in the vco deck")
    deck = deck.replace(source[0], "Vctrl vctrl 0 PWL(0 %.6g %s)" % (mid - CVAR_DELTA, " ".join(pairs)))
    # the wire on vctrl belongs to C2, not to the varactors
    deck = _replace_once(deck, "Cw_vctrl vctrl 0 {3f*wscale*cspread}\n", "")
    deck = _replace_once(deck, "wrdata %s v(out)" % data, "wrdata %s v(out) i(vctrl)" % data)
    return deck, starts


def cycle_mean(time, current, clock_edges, begin, end):
    """Mean of current over the whole clock cycles that fit inside begin..end."""
    inside = clock_edges[(clock_edges >= begin) & (clock_edges <= end)]
    if inside.size < 4:
        raise FitError("only %d clock edges between %.4g and %.4g s" % (inside.size, begin, end))
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    first, last = np.interp([inside[0], inside[-1]], time, charge)
    return (last - first) / (inside[-1] - inside[0])


def varactor_load(corner, folder, ftrim, kvcos, temp):
    """C_var in farads at each KVCO code, at one FTRIM code."""
    kvcos = sorted(set(int(k) for k in kvcos))
    run_folder = Path(folder) / "cvar"
    deck, starts = cvar_deck(corner, ftrim, kvcos, temp, "cvar.txt")
    spice.run(deck, run_folder, "cvar")
    data = spice.read_wrdata(run_folder / "cvar.txt")
    time, out, current = data[:, 0], data[:, 1], -data[:, 3]   # current into the varactors
    clock = measure.edge_times(time, out, corner.vdd / 2)
    slope = 2 * CVAR_DELTA / CVAR_RAMP
    found = {}
    margin = 0.1e-9
    for k, start in zip(kvcos, starts):
        turn = start + CVAR_SETTLE
        rising = cycle_mean(time, current, clock, turn + margin, turn + CVAR_RAMP - margin)
        falling = cycle_mean(time, current, clock, turn + CVAR_RAMP + margin, turn + 2 * CVAR_RAMP - margin)
        value = (rising - falling) / (2 * slope)
        if not value > 0:
            raise FitError("varactor load at kvco %d is %.3g F" % (k, value))
        found[k] = value
    return found


def c_var_at(c_var, kvco):
    """Varactor load at a KVCO code: measured, or from a line through the measured codes.

    Each segment is (3 + k) units of one varactor with its own switch, so the load is
    close to linear in k.
    """
    if kvco in c_var:
        return c_var[kvco]
    if len(c_var) < 2:
        raise FitError("varactor load measured at %d code, two needed to reach KVCO %d" % (len(c_var), kvco))
    codes = sorted(c_var)
    slope, offset = np.polyfit(codes, [c_var[k] for k in codes], 1)
    return float(offset + slope * kvco)


# hold path

HOLD_DECK = """\
* hold path settling
{includes}

vdd vdd 0 {vdd}
vholds holds 0 pulse({vdd} 0 1n {edge} {edge} 1 2)
Nhi1 hold holds vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nhi2 hold holds 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Rvtap0 vtap0 0 1k
Rvtap1 vtap1 0 1k
Xlf vctrl vmid hold vtap0 vtap1 vdd 0 vrefhi vreflo c1t lf
Cw_hold hold 0 {{1f*wscale*cspread}}
Cw_vmid vmid 0 {{1f*wscale*cspread}}
Cw_vctrl vctrl 0 {{3f*wscale*cspread}}
.ic v(vctrl)={start:.6g} v(c1t)={start:.6g}

.control
set num_threads=1
tran 5p 120n 0 50p
wrdata {data} v(hold) v(vctrl) v(c1t)
echo tintrim-done
.endc
.end
"""

HOLD_BAND = (0.3, 0.02)   # fit the decay between these shares of the start deviation


def decay_constant(time, values, final, start, band=HOLD_BAND):
    """Time constant of an exponential settling after start, from the log-linear fit
    of |v - final| while it falls from band[0] to band[1] of its value at start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 3 or not np.all(np.isfinite(values)):
        raise FitError("need a finite wave")
    after = time >= start
    if not after.any():
        raise FitError("start lies beyond the wave")
    deviation = np.abs(values - final)
    initial = deviation[after][0]
    if not initial > 0:
        raise FitError("no deviation to settle")
    share = deviation / initial
    chosen = after & (share <= band[0]) & (share >= band[1])
    if np.count_nonzero(chosen) < 3:
        raise FitError("settling passes too few samples between %g and %g of its start" % band)
    slope = np.polyfit(time[chosen], np.log(deviation[chosen]), 1)[0]
    if not slope < 0:
        raise FitError("wave does not settle")
    return -1.0 / slope


def hold_resistance(corner, folder, c1, c2):
    """Effective source resistance of the hold path, from C1 settling to the hold tap (vtap 00)."""
    run_folder = Path(folder) / "hold"
    start = corner.vdd / 2 + WINDOW
    deck = HOLD_DECK.format(includes=spice.includes(corner), vdd=corner.vdd, edge=EDGE,
                            start=start, data="hold.txt")
    spice.run(deck, run_folder, "hold")
    data = spice.read_wrdata(run_folder / "hold.txt")
    time, hold, c1t = data[:, 0], data[:, 1], data[:, 5]
    rise = measure.edge_times(time, hold, corner.vdd / 2)
    if rise.size != 1:
        raise FitError("hold rose %d times" % rise.size)
    tau = decay_constant(time, c1t, window.HOLD * corner.vdd, rise[0])
    return tau / (c1 + c2), tau


# detector and pump

PUMP_DECK = """\
* detector and pump at a held vctrl
{includes}

vdd vdd 0 {vdd}
vvc vctrl 0 {mid}

* reference and divider edges, each through two inverters
vref refs 0 pulse(0 {vdd} {first} {edge} {edge} {width} {period})
vdiv divs 0 pulse(0 {vdd} {first} {edge} {edge} {width} {period})
{drivers}

* static controls through 10 kohm
vcpen cpens 0 {vdd}
Rcpen cpens cpen 10k
Risel0 isel0 0 10k
Risel1 isel1 0 10k
Rhold hold 0 10k
Rvtap0 vtap0 0 10k
Rvtap1 vtap1 0 10k

Xpfd ref div cpen up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cpen isel0 isel1 vctrl ibias vdd 0 cp
Xlf vctrl vmid hold vtap0 vtap1 vdd 0 vrefhi vreflo c1t lf
Xbias ibias vbp vdd 0 bias

* the oscillator header on vbp
vhdr hdr 0 0
{header}

* wire loads between blocks
{wires}
Cw_vctrl vctrl 0 {{3f*wscale*cspread}}

* time-step guard on the edge sources
{guard}

* nodes held by leakage alone get a defined conductance from 10 GOhm on every node
.option rshunt=1e10

.control
set num_threads=1
{guard_control}
{cases}
echo tintrim-done
.endc
.end
"""

PUMP_CASE = """\
alter @vdiv[pulse] = [ 0 {vdd} {delay:.6g} {edge} {edge} {width:.6g} {period} ]
tran 1p {stop:.6g} 0 {tmax}
meas tran q integ i(vvc) from={start:.6g} to={stop:.6g}
meas tran tr when v(ref)={half} rise=2
meas tran td when v(div)={half} rise=2
meas tran tu when v(up)={half} rise=2
meas tran tn when v(dn)={half} rise=2
meas tran tuf when v(up)={half} fall=2
meas tran tnf when v(dn)={half} fall=2
echo "pfdcp {key} q=$&q tr=$&tr td=$&td tu=$&tu tn=$&tn tuf=$&tuf tnf=$&tnf"
destroy all
"""

PERIOD = 1 / FREF
FIRST_EDGE = 0.3e-9
PUMP_OFFSET = 200e-12
PUMP_TMAX = "10p"


def pump_deck(corner, folder):
    drivers = []
    for name, src in (("ref", "refs"), ("div", "divs")):
        mid = name + "i"
        drivers += [spice.device("N%s1" % name, mid, src, "vdd", "vdd", "pmos_lvt", 4),
                    spice.device("N%s2" % name, mid, src, "0", "0", "nmos_lvt", 4),
                    spice.device("N%s3" % name, name, mid, "vdd", "vdd", "pmos_lvt", 4),
                    spice.device("N%s4" % name, name, mid, "0", "0", "nmos_lvt", 4),
                    "Cw_%s %s 0 {0.15f*wscale*cspread}" % (mid, mid)]
    wires = ["Cw_%s %s 0 {1f*wscale*cspread}" % (n, n)
             for n in ("ref", "div", "up", "upb", "dn", "dnb", "ibias", "vbp", "vmid")]
    cases = []
    for key, offset in (("m", -PUMP_OFFSET), ("z", 0.0), ("p", PUMP_OFFSET)):
        cases.append(PUMP_CASE.format(
            key=key, vdd=corner.vdd, delay=FIRST_EDGE + offset, edge=EDGE, width=PERIOD / 2 - EDGE,
            period=PERIOD, start=FIRST_EDGE + PERIOD - PERIOD / 4, stop=FIRST_EDGE + 2 * PERIOD - PERIOD / 4,
            half=corner.vdd / 2, tmax=PUMP_TMAX))
    guard, guard_control = spice.step_guard(folder, "refs", "divs", corner.vdd)
    return PUMP_DECK.format(
        includes=spice.includes(corner), vdd=corner.vdd, mid=corner.vdd / 2, first=FIRST_EDGE, edge=EDGE,
        width=PERIOD / 2 - EDGE, period=PERIOD, drivers="\n".join(drivers),
        header=spice.device("Nhdr", "hdr", "vbp", "vdd", "vdd", "pmos_lvt", 4, "40n"),
        wires="\n".join(wires), cases="\n".join(cases), guard="\n".join(guard), guard_control=guard_control)


def pump_figures(results):
    """Currents, reset pulse and input-to-output delays from the three cases."""
    found = pfdcp.require(results, ["m", "z", "p"], ("q", "tr", "td", "tu", "tn", "tuf", "tnf"))
    # the pump's current into vctrl flows on through vvc from its plus node, so q is the pump's charge
    charges = [found[key]["q"] for key in ("m", "z", "p")]
    up, down = pfdcp.pump_currents(charges[0], charges[1], charges[2], PUMP_OFFSET)
    zero = found["z"]
    figures = {"i_up": up, "i_dn": down,
               "reset_s": 0.5 * ((zero["tuf"] - zero["tu"]) + (zero["tnf"] - zero["tn"])),
               "delay_ref_s": zero["tu"] - zero["tr"], "delay_div_s": zero["tn"] - zero["td"]}
    for name in ("reset_s", "delay_ref_s", "delay_div_s"):
        if not 0 < figures[name] < PERIOD / 4:
            raise FitError("%s of %.3g s is not a detector figure" % (name, figures[name]))
    return figures


def measure_pump(corner, folder):
    run_folder = Path(folder) / "pump"
    return pump_figures(pfdcp.parse_results(spice.run(pump_deck(corner, run_folder), run_folder, "pump")))


# divider restart

DIVIDER_RATIOS = (0, 4)
DIVIDER_STEPS = 25
# Where the release falls in its ratio's clock cycle, as a fraction of a period after a clock
# rising edge. Released close to an edge (0.16 of a period after one at N = 18, 0.03 before one
# at N = 22) the first period held N - 1 clock periods, so outside the safe span the clock's
# sine is advanced to put the release at RELEASE_AT.
RELEASE_SAFE = (0.3, 0.8)
RELEASE_AT = 0.55


def release_phase(fin, release):
    """Phase in degrees for the clock's sine; the tap inverter's output rises half a period
    after the sine's rising zero crossing."""
    after = (release * fin - 0.5) % 1
    if RELEASE_SAFE[0] <= after <= RELEASE_SAFE[1]:
        return 0.0
    return 360 * ((RELEASE_AT - after) % 1)


def divider_deck(corner, data, ratios=DIVIDER_RATIOS):
    """div2 + divm at each ratio, each clocked at its own N x fref through a vco-like tap."""
    # Release, stop and step follow the ends of the loop's range whichever ratios run, so a
    # ratio's latency is measured on the same time axis alone or beside another.
    slowest, fastest = ndiv(RATIOS[0]), ndiv(RATIOS[-1])
    release = 3.25 / (slowest * FREF)
    stop = release + (slowest + 4) / (slowest * FREF)
    step = 1 / (DIVIDER_STEPS * fastest * FREF)
    lines = ["* divider restart", spice.includes(corner, "divm"), "", "Vdd vdd 0 {vdd}",
             "Vrel rel 0 pwl(0 {vdd} %.5g {vdd} %.5g 0)" % (release, release + EDGE)]
    vectors = []
    for index, ratio in enumerate(ratios):
        if ratio not in RATIOS:
            raise FitError("divider ratio code %s is not one of the loop's" % ratio)
        fin = ndiv(ratio) * FREF
        bits = " ".join("vdd" if (ratio >> b) & 1 else "0" for b in range(3))
        phase = release_phase(fin, release)
        sine = "%.6g" % fin + (" 0 0 %.4g" % phase if phase else "")
        lines += ["* N = %d" % ndiv(ratio),
                  # a sine through the vco's tap inverter gives ring-like edges
                  "Vsrc%d src%d 0 sin({vdd/2} {vdd/2} %s)" % (index, index, sine),
                  spice.device("Nc%dp" % index, "clk%d" % index, "src%d" % index, "vdd", "vdd", "pmos_lvt", 3),
                  spice.device("Nc%dn" % index, "clk%d" % index, "src%d" % index, "0", "0", "nmos_lvt", 3),
                  spice.device("Nr%dp" % index, "rstb%d" % index, "rel", "vdd", "vdd", "pmos_lvt", 2),
                  spice.device("Nr%dn" % index, "rstb%d" % index, "rel", "0", "0", "nmos_lvt", 2),
                  "Xd2_%d clk%d rstb%d q%d qb%d vdd 0 div2" % (index, index, index, index, index),
                  "Xdm_%d q%d %s rstb%d out%d vdd 0 divm" % (index, index, bits, index, index),
                  spice.device("Np%dp" % index, "pfd%d" % index, "out%d" % index, "vdd", "vdd", "pmos_lvt", 2),
                  spice.device("Np%dn" % index, "pfd%d" % index, "out%d" % index, "0", "0", "nmos_lvt", 2),
                  "Cw_pfd%d pfd%d 0 {0.15f*wscale*cspread}" % (index, index)]
        lines += ["Cw_%s%d %s%d 0 {1f*wscale*cspread}" % (n, index, n, index)
                  for n in ("clk", "rstb", "q", "qb", "out")]
        vectors.append("v(clk%d) v(out%d) v(rstb%d)" % (index, index, index))
    lines += [".control", "set num_threads=1", "option method=trap",
              "tran %.4g %.5g 0 %.4g uic" % (step, stop, step),
              "wrdata %s %s" % (data, " ".join(vectors)),
              "echo tintrim-done", ".endc", ".end", ""]
    return "\n".join(lines)


def divider_latency(clock, out, release, n):
    """Output edge after release, from the n-th clock rising edge after release."""
    latency, whole = edges.restart_latency(clock, out, release)
    if whole != n:
        raise FitError("first divider period after release holds %d clock periods, not %d" % (whole, n))
    after = np.asarray(clock)[np.asarray(clock) > release]
    if after.size < n:
        raise FitError("only %d clock edges after release, %d needed" % (after.size, n))
    return latency - (after[n - 1] - after[0])


def measure_divider(corner, folder, ratios=DIVIDER_RATIOS):
    """Restart latency at each ratio code, keyed by N."""
    run_folder = Path(folder) / "divider"
    spice.run(divider_deck(corner, "divider.txt", ratios), run_folder, "divider")
    data = spice.read_wrdata(run_folder / "divider.txt")
    if data.shape[1] != 6 * len(ratios):
        raise FitError("divider record has %d columns, %d expected" % (data.shape[1], 6 * len(ratios)))
    level = corner.vdd / 2
    found = {}
    for index, ratio in enumerate(ratios):
        time = data[:, 6 * index]
        clock = measure.edge_times(time, data[:, 6 * index + 1], level)
        out = measure.edge_times(time, data[:, 6 * index + 3], level)
        release = measure.edge_times(time, data[:, 6 * index + 5], level)
        if release.size != 1:
            raise FitError("divider release seen %d times" % release.size)
        found[ndiv(ratio)] = divider_latency(clock, out, release[0], ndiv(ratio))
    return found


def measure_divider_at(corner, folder, ndivs):
    """Restart latency at each divide ratio N of ndivs alone, keyed by N."""
    loop = {ndiv(ratio): ratio for ratio in RATIOS}
    missing = [n for n in ndivs if n not in loop]
    if not missing:
        found = measure_divider(corner, folder, [loop[n] for n in ndivs])
        missing = [n for n in ndivs if n not in found]
    if missing:
        raise FitError("no divider latency measured at N = %s" % ", ".join("%d" % n for n in missing))
    return found


# the model's parameters

@dataclass
class Fit:
    """Everything measured and fitted at one corner, with the Params built from it."""
    params: object = None
    codes: dict = field(default_factory=dict)
    c_var: dict = field(default_factory=dict)
    global_error_pct: float = 0.0
    operating_error_pct: float = 0.0
    points: int = 0
    figures: dict = field(default_factory=dict)
    state: dict = field(default_factory=dict)


def make_params(**values):
    sys.path.insert(0, str(spice.ROOT))
    from model.params import Params
    return Params(**values)


def _params(corner, coeffs, temps, blocks, c_var, sensitivity, error_pct, fitted, fine=None):
    return make_params(
        osc_fine=None if fine is None else tuple(fine[t] for t in temps),
        vdd=corner.vdd, fref=FREF, temp=corner.temp,
        osc_temps=tuple(temps), osc_a0=tuple(coeffs[t][0] for t in temps),
        osc_a=tuple(tuple(coeffs[t][1]) for t in temps), osc_d=tuple(tuple(coeffs[t][2]) for t in temps),
        osc_kvco_fitted=tuple(tuple(fitted[t]) for t in temps),
        osc_vdd_sens=sensitivity, osc_fit_err_pct=error_pct,
        i_up=blocks["i_up"], i_dn=blocks["i_dn"], reset_s=blocks["reset_s"],
        delay_ref_s=blocks["delay_ref_s"], delay_div_s=blocks["delay_div_s"],
        r=blocks["r"], c1=blocks["c1"], c2=blocks["c2"], c_var=c_var, hold_r=blocks["hold_r"],
        div_latency_s=blocks["div_latency_s"])


def fit_corner(corner, folder, pool=None):
    """Measure the blocks at the corner and fit the model.

    The ring is measured over the global points at each temperature, then over the window at the
    codes in use there (codes_in_use, from the global fit) and refitted. Runs that need no other's
    result go to the pool's workers side by side.
    """
    folder = Path(folder)
    pool = spice.Pool() if pool is None else pool
    blocks = dict(filter_values(corner))
    for name in ("r", "c1", "c2"):
        log("filter %s = %.4g" % (name, blocks[name]))

    # the ring's global points at each temperature first, because they take longest
    temps = sorted(set([COLD, HOT, corner.temp]))
    ring_runs = Ring(corner, folder)
    global_runs = {temp: pool.submit(_global_task, ring_runs, temp) for temp in temps}
    pump = pool.submit(measure_pump, corner, folder)
    divider = pool.submit(measure_divider, corner, folder)
    hold = pool.submit(hold_resistance, corner, folder, blocks["c1"], blocks["c2"])

    pump = pump.result()
    blocks.update(pump)
    log("pump i_up %.4g A, i_dn %.4g A, reset %.4g s, ref delay %.4g s, div delay %.4g s"
        % (pump["i_up"], pump["i_dn"], pump["reset_s"], pump["delay_ref_s"], pump["delay_div_s"]))

    latency = divider.result()
    blocks["div_latency_s"] = float(np.mean(list(latency.values())))
    log("divider latency %s" % ", ".join("N %d %.4g s" % item for item in sorted(latency.items())))

    blocks["hold_r"], tau = hold.result()
    log("hold time constant %.4g s, resistance %.4g ohm" % (tau, blocks["hold_r"]))

    # global ring fit at each temperature
    sets, coeffs, fitted, global_error = {}, {}, {}, 0.0
    for temp in temps:
        points, freqs, ring_runs.sweeps[temp] = global_runs[temp].result()
        sets[temp] = (points, freqs)
        coeffs[temp] = fit_ring(points, freqs)
        fitted[temp] = cubic_codes(points)
        worst = float(np.max(np.abs(errors_pct(coeffs[temp], points, freqs))))
        global_error = max(global_error, worst)
        log("ring %g C: global fit of %d points, largest error %.3g %%" % (temp, len(points), worst))

    # the codes in use at each temperature from the global fit, measured side by side with the
    # varactor load at the corner's own codes
    provisional = _params(corner, coeffs, temps, blocks, 0.0, 0.0, global_error, fitted)
    codes = predicted_codes(provisional, corner.temp)
    loads = pool.submit(varactor_load, corner, folder, codes[4][0], [k for _, k in codes.values()] + [CAL_KVCO],
                        corner.temp)
    pairs = codes_in_use(provisional, temps)
    tuned = {temp: tuned_pairs(provisional, temp, pairs[temp]) for temp in temps}
    operating = {temp: measured_points(pairs[temp], tuned[temp], corner.vdd) for temp in temps}
    # the fine unit from the bands of N = 16 and 24, the ends of the range
    fines = {temp: fine_points([predicted_codes(provisional, temp)[r] for r in (RATIOS[0], RATIOS[-1])])
             for temp in temps}
    runs = {temp: pool.submit(_ring_task, ring_runs, temp, operating[temp] + fines[temp]) for temp in temps}
    supply = pool.submit(supply_sensitivity, corner, folder, codes[4][0], codes[4][1], corner.temp)
    c_var = loads.result()

    # operating points and the weighted refit
    errors, fine = {}, {}
    for temp in temps:
        freqs, ring_runs.sweeps[temp] = runs[temp].result()
        count = len(operating[temp])
        coeffs[temp], errors[temp] = _refit_with(temp, sets[temp], operating[temp], freqs[:count], corner.vdd)
        fine[temp] = fine_unit(fines[temp], freqs[count:])
        log("ring %g C: fine unit %.4g s, %.3f of the LSB" % (temp, fine[temp], fine[temp] / coeffs[temp][1][0]))

    # The refitted ring can move where the searches at the other temperatures end, and the rows
    # judge each ratio there, so those pairs are tuned too and the ring refitted once more.
    fitted = {temp: cubic_codes(sets[temp][0] + operating[temp]) for temp in temps}
    refitted = _params(corner, coeffs, temps, blocks, 0.0, 0.0, global_error, fitted, fine)
    moved = {}
    for temp in temps:
        if temp != corner.temp:
            new = sorted(set(tuned_pairs(refitted, temp, [], tuned[temp])) - set(tuned[temp]))
            if new:
                tuned[temp] = sorted(set(tuned[temp]) | set(new))
                moved[temp] = sorted(set(tuning_points(new, corner.vdd)) - set(operating[temp]))
    runs = {temp: pool.submit(_ring_task, ring_runs, temp, points) for temp, points in moved.items() if points}
    for temp, task in runs.items():
        _, ring_runs.sweeps[temp] = task.result()
        operating[temp] = sorted(set(operating[temp]) | set(moved[temp]))
        log("ring %g C: the searches on the refitted ring end at new codes, %d points more" % (temp, len(moved[temp])))
        coeffs[temp], errors[temp] = _refit(ring_runs, temp, sets[temp], operating[temp], corner.vdd)

    sensitivity, supply_freqs = supply.result()
    log("supply sensitivity %.4g /V (%.5g and %.5g Hz)" % (sensitivity, *supply_freqs))
    log("varactor load %s" % ", ".join("KVCO %d %.4g F" % item for item in sorted(c_var.items())))

    result = Fit(codes=codes, c_var=c_var, global_error_pct=global_error,
                 figures={"div_latency": latency, "hold_tau_s": tau})
    result.state = {"corner": corner, "ring": ring_runs, "sets": sets, "operating": operating,
                    "errors": errors, "coeffs": coeffs, "temps": temps, "blocks": blocks,
                    "sensitivity": sensitivity, "fine": fine, "tuned": tuned}
    _finish(result)
    return result


def _refit(ring_runs, temp, global_set, points, vdd):
    return _refit_with(temp, global_set, points, ring_runs(temp, points), vdd)


def _refit_with(temp, global_set, points, freqs, vdd):
    weights = [1.0] * len(global_set[0]) + tuning_weights(points, vdd)
    coeffs = fit_ring(global_set[0] + points, list(global_set[1]) + list(freqs), weights)
    worst = float(np.max(np.abs(errors_pct(coeffs, points, freqs))))
    codes = cubic_codes(global_set[0] + points)
    log("ring %g C: %d operating points, largest error after refit %.3g %%; cubics of KVCO %s measured, "
        "of %s filled" % (temp, len(points), worst, ", ".join(map(str, codes)),
                          ", ".join(str(k) for k in range(KVCO_CODES) if k not in codes) or "none"))
    return coeffs, worst


def _finish(result):
    state = result.state
    result.operating_error_pct = max(state["errors"].values())
    result.points = state["ring"].points()
    fitted = {temp: cubic_codes(state["sets"][temp][0] + state["operating"][temp]) for temp in state["temps"]}
    result.params = _params(state["corner"], state["coeffs"], state["temps"], state["blocks"],
                            c_var_at(result.c_var, result.codes[4][1]), state["sensitivity"],
                            result.operating_error_pct, fitted, state.get("fine"))


def refit_codes(result, codes, tune=True):
    """Refit at the corner's temperature when codes brings operating points not yet measured.

    With tune the codes' pairs get tuning points, as where the rows judge them, unless a tuned
    pair of their KVCO code lies within TUNING_REACH; without, vdd/2 alone unless their KVCO code
    has no tuned pair yet. Returns True when it did; result.params is then rebuilt.
    """
    state = result.state
    corner = state["corner"]
    temp = corner.temp
    pairs = sorted(set((int(f), int(k)) for f, k in codes.values()))
    tuned = list(state.setdefault("tuned", {}).get(temp, []))
    for pair in pairs:
        if tune:
            wanted = not within_reach(pair, tuned)
        else:
            wanted = all(pair[1] != k for _, k in tuned)
        if wanted:
            tuned.append(pair)
    tuned = sorted(tuned)
    points = measured_points(pairs, [p for p in tuned if p in pairs], corner.vdd)
    state["tuned"][temp] = tuned
    if set(points) <= set(state["operating"][temp]):
        return False
    state["operating"][temp] = sorted(set(state["operating"][temp]) | set(points))
    state["coeffs"][temp], state["errors"][temp] = _refit(state["ring"], temp, state["sets"][temp],
                                                          state["operating"][temp], corner.vdd)
    result.codes = {int(r): (int(f), int(k)) for r, (f, k) in codes.items()}
    _finish(result)
    return True


# figures of the fitted loop

PHASE_LIMIT = 50e-12
PPM_LIMIT = 100e-6
HOLD_CYCLES = 25
ISEL_SCALE = {0: 1.0, 1: 0.75, 2: 0.5, 3: 1.0 / 3.0}


def linear_loop(params, ratio, ftrim, kvco, temp, c_var, isel=0, vctrl=None, fine=0):
    """Linear loop of the fitted figures at one ratio and code, locked at N fref.

    Without vctrl the loop sits at the lock voltage of the fitted band. With vctrl it sits there,
    as after a drift that tracking has not yet answered, with Kvco from the code's slope there at
    N fref. Returns the loop, the voltage and Kvco/N there, or None when the ring cannot reach
    N fref at that code or has no gain at vctrl.
    """
    sys.path.insert(0, str(spice.ROOT))
    from model import linear
    target = ndiv(ratio) * params.fref
    if vctrl is None:
        vctrl = lock_voltage(params, ftrim, kvco, target, temp, fine)
        if vctrl is None:
            return None
    kvco_n = gain(params, ftrim, kvco, vctrl, temp, frequency=target) / ndiv(ratio)
    if not kvco_n > 0:
        return None
    icp = 0.5 * (params.i_up + params.i_dn) * ISEL_SCALE[int(isel)]
    loop = linear.Loop(icp=icp, r=params.r, c1=params.c1, c2=params.c2 + c_var, kvco_n=kvco_n,
                       f_ref=params.fref, delay=True)
    return loop, vctrl, kvco_n


def relock_time(ref_edges, div_edges, start, phase_limit=PHASE_LIMIT, ppm_limit=PPM_LIMIT,
                hold_cycles=HOLD_CYCLES):
    """Time from start until the phase error and the divider's frequency error both stay
    inside their limits to the end of the record, over at least hold_cycles divider cycles.

    Returns None when the record does not end settled for that long: a loop that never
    locks is a result, not an error. Missing or garbled edges raise.
    """
    ref = measure._edges(ref_edges, "reference")
    div = measure._edges(div_edges, "divider")
    if ref.size < 2:
        raise measure.MeasureError("fewer than two reference edges")
    ref_period = float(np.median(np.diff(ref)))
    div = div[div > start]
    if div.size < hold_cycles + 2:
        return None
    nearest = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
    nearest = np.where(div - ref[nearest - 1] <= ref[nearest] - div, nearest - 1, nearest)
    phase = div - ref[nearest]
    ppm = ref_period / np.diff(div) - 1.0
    good = (np.abs(phase[1:]) <= phase_limit) & (np.abs(ppm) <= ppm_limit)
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if bad.size else 0
    if good.size - first < hold_cycles:
        return None
    return float(div[first + 1] - start)
