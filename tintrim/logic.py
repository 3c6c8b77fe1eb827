"""Checks of the controller's sequences on a model trace."""

import math

import numpy as np

from tintrim import window

FREF = 250e6
VDD = 0.7
CAL_WINDOW = 2048            # reference cycles of each gain count
KVCO_TARGET_PER_N = 44e6     # Hz/V
KVCO_CODES = 8
TRACK_HOLD_S = 20e-6         # no step back within this after a tracking step
REGATE_PHASE_S = 50e-12      # clk_en may rise after a faster step once the phase error is under this
CODES_PER_KVCO_STEP = (10, 15)
POSITIONS = 3 * 128          # 3 FTRIM + fine, fine 0 to 2
QUICK_STEPS = 4              # one-band steps of a fast start before the binary search


# Every check returns its problems, each a short sentence of what was seen, and an empty list for a
# pass. Missing or garbled input raises LogicError instead, so that a check which cannot run fails.
class LogicError(ValueError):
    pass


def ndiv(ratio):
    return 16 + 2 * int(ratio)


# controller outputs

class Events:
    """One controller output as change events: each value holds from its time on."""

    def __init__(self, times, values, name="signal"):
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
        if times.ndim != 1 or values.ndim != 1 or times.size != values.size:
            raise LogicError("%s: times and values must be 1-d arrays of one length" % name)
        if times.size == 0:
            raise LogicError("%s: no events" % name)
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
            raise LogicError("%s: events hold NaN or infinity" % name)
        if np.any(np.diff(times) < 0):
            raise LogicError("%s: event times go backwards" % name)
        self.name = name
        self.times = times
        self.values = values

    @classmethod
    def from_pairs(cls, pairs, name="signal"):
        pairs = list(pairs)
        if not pairs or any(len(p) != 2 for p in pairs):
            raise LogicError("%s: events must be (time, value) pairs" % name)
        return cls([p[0] for p in pairs], [p[1] for p in pairs], name)

    def at(self, t):
        """Value in force at t, after every change at or before t."""
        index = np.searchsorted(self.times, t, side="right") - 1
        if index < 0:
            raise LogicError("%s: no value before %.4g s" % (self.name, t))
        return float(self.values[index])

    def before(self, t):
        """Value in force just before t."""
        index = np.searchsorted(self.times, t, side="left") - 1
        if index < 0:
            raise LogicError("%s: no value before %.4g s" % (self.name, t))
        return float(self.values[index])

    def changes(self, start=-math.inf, end=math.inf):
        """(time, old, new) of every real change with start <= time < end."""
        found = []
        for i in range(1, self.times.size):
            t = self.times[i]
            if start <= t < end and self.values[i] != self.values[i - 1]:
                found.append((float(t), float(self.values[i - 1]), float(self.values[i])))
        return found

    def rises(self, start=-math.inf, end=math.inf):
        return [t for t, old, new in self.changes(start, end) if old == 0 and new != 0]

    def falls(self, start=-math.inf, end=math.inf):
        return [t for t, old, new in self.changes(start, end) if old != 0 and new == 0]

    def high(self, start, end):
        """(from, to) intervals inside [start, end] where the value is not zero."""
        intervals = []
        level = self.at(start) != 0
        opened = start if level else None
        for t, old, new in self.changes(start, end):
            if old == 0 and new != 0:
                opened = t
            elif old != 0 and new == 0 and opened is not None:
                intervals.append((opened, t))
                opened = None
        if opened is not None:
            intervals.append((opened, end))
        return intervals


def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise LogicError("%s edges are not a finite 1-d array" % name)
    if np.any(np.diff(edges) <= 0):
        raise LogicError("%s edges are not increasing" % name)
    return edges


def status_bits(value):
    value = int(value)
    if not 0 <= value <= 255:
        raise LogicError("status byte %r out of range" % value)
    names = ("lock", "lol", "busy", "cal_fail", "cal_high", "error", "calibrating", "clk_en")
    return {name: (value >> bit) & 1 for bit, name in enumerate(names)}


# band search

def position_events(ftrim, fine):
    """The position 3 FTRIM + fine as change events, at every change of either."""
    times = np.union1d(ftrim.times, fine.times)
    values = [3 * ftrim.at(t) + fine.at(t) for t in times]
    return Events(times, values, "position")


def hold_voltage(vdd):
    return window.taps(vdd)[0]


def ideal_code(params, ratio, temp=None, kvco=0):
    """FTRIM code whose band at the hold tap lies nearest the target."""
    target = ndiv(ratio) * params.fref
    hold = hold_voltage(params.vdd)
    errors = [abs(params.frequency(code, kvco, hold, temp) - target) for code in range(128)]
    return int(np.argmin(errors))


def ideal_position(params, ratio, kvco, temp=None):
    """Position whose frequency at the hold tap lies nearest the target."""
    target = ndiv(ratio) * params.fref
    hold = hold_voltage(params.vdd)
    errors = [abs(1 / params.position_period(p, kvco, hold, temp) - target) for p in range(POSITIONS)]
    return int(np.argmin(errors))


def rule_position(params, ratio, kvco, temp=None):
    """Position the search's rule gives from the ring's exact frequencies: the flip at the hold
    tap (band k fast, k + 1 slow), then the slowest of 3k to 3k + 3 still fast at the fine tap."""
    target = ndiv(ratio) * params.fref
    taps = window.taps(params.vdd)
    fast = [params.frequency(code, kvco, taps[0], temp) >= target for code in range(128)]
    if not fast[0]:
        return 0
    k = max(code for code in range(128) if fast[code])
    if k == 127:
        return 3 * 127 + 2
    candidates = [p for p in range(3 * k, 3 * k + 4) if 1 / params.position_period(p, kvco, taps[3], temp) >= target]
    return max(candidates) if candidates else 3 * k


def calibration_band(params, ratio, temp=None):
    """Band a calibration's search stops at: the slowest fast at the hold tap with every
    segment on (0 when none is)."""
    target = ndiv(ratio) * params.fref
    hold = hold_voltage(params.vdd)
    fast = [code for code in range(128) if params.frequency(code, 7, hold, temp) >= target]
    return max(fast) if fast else 0


def search_position(final, expected):
    """The search ends within one third of a band of the rule's position."""
    if abs(int(final) - int(expected)) > 1:
        return ["search ended at position %d (%d, %d), expected %d (%d, %d)"
                % (final, final // 3, final % 3, expected, expected // 3, expected % 3)]
    return []


def rounded_code(position):
    """FTRIM of a position rounded to whole bands: fine 2 rounds up."""
    return int(position) // 3 + (1 if int(position) % 3 == 2 else 0)


def fast_start_code(stored_target, stored_running, position):
    """Start code of a fast start: the target ratio's stored FTRIM moved as far as the running
    loop had moved from its own calibration."""
    return min(max(int(stored_target) + rounded_code(position) - int(stored_running), 0), 127)


def binary_trials(ftrim, start, end):
    """The seven binary trial codes of the search between start and end, MSB first."""
    codes = [new for _, _, new in ftrim.changes(start, end)]
    if (not codes or codes[0] != 64) and ftrim.at(start) == 64:
        codes.insert(0, 64)
    if len(codes) < 7 or codes[0] != 64:
        raise LogicError("search from %.3f us has no binary start at 64: %s" % (start * 1e6, codes[:8]))
    trials = [int(c) for c in codes[:7]]
    binary_decisions(trials)
    return trials


def binary_decisions(trials):
    """The decisions of a binary search from its trial codes, MSB first, True for fast (the bit
    kept); fails where a trial does not follow from the one before."""
    decisions = []
    for index in range(1, len(trials)):
        bit = 1 << (6 - index)
        previous = trials[index - 1]
        if trials[index] not in (previous | bit, (previous & ~(bit << 1)) | bit):
            raise LogicError("codes %s are not a binary search" % trials)
        decisions.append(bool(trials[index] & (bit << 1)))
    return decisions


def search_code(final, ideal):
    if abs(int(final) - int(ideal)) > 1:
        return ["search ended at code %d, ideal %d" % (final, ideal)]
    return []


def lock_voltage(c1_time, c1, when):
    """C1's top plate at time when, in volts."""
    c1_time = np.asarray(c1_time, dtype=float)
    c1 = np.asarray(c1, dtype=float)
    if c1_time.size < 2 or c1_time.size != c1.size or not np.all(np.isfinite(c1)):
        raise LogicError("C1 record missing or garbled")
    if not c1_time[0] <= when <= c1_time[-1]:
        raise LogicError("lock voltage asked at %.4g s, outside the record" % when)
    return float(np.interp(when, c1_time, c1))


def search_residual(volts, vdd):
    """Distance of a lock voltage from the hold tap, the window's frequency centre."""
    return abs(float(volts) - hold_voltage(vdd))


def residual_inside(volts, vdd, hysteresis=0.0):
    """The lock voltage after a search must sit inside vwin's window, so no step is needed."""
    low, high = window.thresholds(vdd)
    if not low + hysteresis < volts < high - hysteresis:
        return ["lock voltage %.1f mV, window %.1f to %.1f mV"
                % (volts * 1e3, (low + hysteresis) * 1e3, (high - hysteresis) * 1e3)]
    return []


# lock detector

def stays_low(signal, start, end):
    if signal.at(start) != 0:
        return ["%s high at %.3f us" % (signal.name, start * 1e6)]
    rises = signal.rises(start, end)
    if rises:
        return ["%s rose at %.3f us" % (signal.name, rises[0] * 1e6)]
    return []


def rises_within(signal, start, limit, end):
    """signal must be high by start + limit; end is the end of the record."""
    if end < start + limit:
        raise LogicError("record ends %.3f us after %.3f us, %.3f us needed"
                         % ((end - start) * 1e6, start * 1e6, limit * 1e6))
    if signal.at(start) != 0:
        return []
    rises = signal.rises(start, end)
    if not rises:
        return ["%s never rose after %.3f us" % (signal.name, start * 1e6)]
    if rises[0] > start + limit:
        return ["%s rose %.3f us after %.3f us, limit %.3f us"
                % (signal.name, (rises[0] - start) * 1e6, start * 1e6, limit * 1e6)]
    return []


def loss_of_lock_limit(error, fref=FREF):
    """Time for a ring off by the fraction error to leave the detector's +-2 counts."""
    if error == 0:
        raise LogicError("no frequency error")
    return 2 / (abs(error) * fref)


def search_count(before, after, writes):
    """SEARCHES counts modulo 256."""
    started = (int(after) - int(before)) % 256
    if started != writes:
        return ["%d searches for %d writes" % (started, writes)]
    return []


# gain calibration

def kvco_code_for_count(delta, window=CAL_WINDOW, fref=FREF, vdd=VDD, target=KVCO_TARGET_PER_N):
    """KVCO code whose Kvco/N lies nearest the target, from the count difference at KVCO 7.

    The two counts are taken at vdd/2 -+ vdd/14, so the step is vdd/7 and
    Kvco/N at code k is delta fref / (window vdd/7) (3 + k) / 10; N cancels.
    """
    if not np.isfinite(delta) or delta <= 0:
        raise LogicError("count difference %r is not positive" % delta)
    per_count = fref / (window * vdd / 7)
    errors = [abs(delta * per_count * (3 + k) / 10 - target) for k in range(KVCO_CODES)]
    return int(np.argmin(errors))


def count_boundaries(window=CAL_WINDOW, fref=FREF, vdd=VDD, target=KVCO_TARGET_PER_N):
    """Count differences at which the nearest code changes from k to k + 1, k = 0..6."""
    per_count = fref / (window * vdd / 7)
    product = target * 10 / per_count
    return [2 * product / (7 + 2 * k) for k in range(KVCO_CODES - 1)]


def window_count(frequency, ratio, window=CAL_WINDOW, fref=FREF):
    """Exact divider edges of a ring at frequency over window reference cycles."""
    return frequency * window / (ndiv(ratio) * fref)


def window_counts(frequency, ratio, latency, window=CAL_WINDOW, fref=FREF):
    """Divider edges the controller can count in one window of a divider restarted on a reference
    edge: the first edge comes N ring periods after the restart, less the ring's phase there (0 to 1
    period), plus the latency, so the count is one of two values."""
    n = ndiv(ratio)
    exact = window_count(frequency, ratio, window, fref) - frequency * latency / n
    return {int(np.floor(exact)), int(np.floor(exact + 1.0 / n))}


def expected_kvco_codes(high_hz, low_hz, ratio, latency, window=CAL_WINDOW, fref=FREF, vdd=VDD):
    """Codes the gain calibration may choose from the ring at the high and low taps."""
    codes = set()
    for high in window_counts(high_hz, ratio, latency, window, fref):
        for low in window_counts(low_hz, ratio, latency, window, fref):
            if high - low > 0:
                codes.add(kvco_code_for_count(high - low, window, fref, vdd))
    if not codes:
        raise LogicError("no positive count difference at %.4g and %.4g Hz" % (high_hz, low_hz))
    return codes


def code_choice(seen, expected):
    """expected is a code or a set of codes the count allows."""
    allowed = {int(expected)} if np.isscalar(expected) else {int(c) for c in expected}
    if int(seen) not in allowed:
        return ["KVCO code %d, expected %s" % (seen, " or ".join(str(c) for c in sorted(allowed)))]
    return []


def fallback(kvco, isel, status, high, isel_table):
    """Every segment on, isel from the table, STATUS with cal_fail and its side."""
    bits = status_bits(status)
    problems = []
    if int(kvco) != 7:
        problems.append("KVCO %d in fallback, 7 expected" % kvco)
    if int(isel) != int(isel_table):
        problems.append("isel %d in fallback, table gives %d" % (isel, isel_table))
    if not bits["cal_fail"]:
        problems.append("STATUS 0x%02x without cal_fail" % status)
    elif bits["cal_high"] != int(bool(high)):
        problems.append("STATUS 0x%02x says %s, failure was %s" % (
            status, "high" if bits["cal_high"] else "low", "high" if high else "low"))
    return problems


def fallback_isel(ratio):
    """Pump setting in fallback, from the KVCO code typical of the ratio (4 at N = 16 down to 2 at
    N = 24): (3 + k)/10 rounded to the nearest of the pump scales 1, 3/4, 1/2, 1/3."""
    typical = 4 - ratio / 2
    scales = (1.0, 0.75, 0.5, 1 / 3)
    return int(np.argmin([abs((3 + typical) / 10 - scale) for scale in scales]))


def stored_codes(seen, expected):
    """CALK and CALF of every ratio, as read back, against an undisturbed run."""
    if sorted(seen) != sorted(expected):
        raise LogicError("stored codes of registers %s read, %s expected" % (sorted(seen), sorted(expected)))
    return ["register 0x%02x reads 0x%02x, undisturbed run 0x%02x" % (addr, seen[addr], expected[addr])
            for addr in sorted(expected) if seen[addr] != expected[addr]]


def kvco_correction(stored, stored_code, final_code, kvco, per_step=CODES_PER_KVCO_STEP):
    """KVCO after a search that ended away from the code its calibration was found at.

    At a fixed output frequency Kvco goes as 1/C, so a lower code (less capacitance) needs fewer
    segments: one step per 10 to 15 codes of offset, clamped to 0..7.
    """
    offset = int(stored_code) - int(final_code)
    fewest, most = abs(offset) // per_step[1], -(-abs(offset) // per_step[0])
    sign = -1 if offset > 0 else 1
    allowed = {min(max(int(stored) + sign * n, 0), 7) for n in range(fewest, most + 1)}
    if int(kvco) not in allowed:
        return ["KVCO %d after a search at code %d (calibrated %d at code %d), expected one of %s"
                % (kvco, final_code, stored, stored_code, sorted(allowed))]
    return []


# release sequence

def release_problems(ref_edges, div_edges, release, cpen, hold, ring_hz, ratio, latency,
                     fref=FREF, tolerance=100e-12):
    """One release at time release (divrstb rising): it must fall on a reference rising edge,
    cpen must rise and hold fall on the next falling edge, and the first divider edge must come
    about N ring periods after the restart, once the pump is on.

    ring_hz is the ring frequency at the release. Returns (problems, lead), lead being the time
    by which the first divider edge comes before the reference edge one period after the
    restart (positive when the divider leads).
    """
    ref = edge_array(ref_edges, "reference")
    div = edge_array(div_edges, "divider")
    problems = []
    nearest = ref[np.argmin(np.abs(ref - release))]
    if abs(release - nearest) > tolerance:
        problems.append("divrstb rose %.0f ps from a reference rising edge" % ((release - nearest) * 1e12))
    falling = nearest + 0.5 / fref

    enables = cpen.rises(release - tolerance)
    if not enables:
        problems.append("cpen never rose after the release")
    elif abs(enables[0] - falling) > tolerance:
        problems.append("cpen rose %.0f ps after the release, falling edge at %.0f ps"
                        % ((enables[0] - release) * 1e12, (falling - release) * 1e12))
    frees = hold.falls(release - tolerance)
    if not frees:
        problems.append("hold never fell after the release")
    elif abs(frees[0] - falling) > tolerance:
        problems.append("hold fell %.0f ps after the release, falling edge at %.0f ps"
                        % ((frees[0] - release) * 1e12, (falling - release) * 1e12))

    after = div[div > release]
    if after.size == 0:
        raise LogicError("no divider edge after the release at %.3f us" % (release * 1e6))
    first = after[0]
    count = ndiv(ratio)
    early = release + (count - 1) / ring_hz + latency - tolerance
    late = release + (count + 1) / ring_hz + latency + tolerance
    if not early <= first <= late:
        problems.append("first divider edge %.0f ps after the release, %d ring periods are %.0f ps"
                        % ((first - release) * 1e12, count, count / ring_hz * 1e12))
    if enables and first < enables[0]:
        problems.append("first divider edge before cpen rose")
    return problems, float(nearest + 1 / fref - first)


# clock gate and tracking

def clock_gate(ftrim, clk_en, lock, busy, lead, start=0.0, end=math.inf):
    """clk_en must be low lead seconds before the position (or FTRIM) moves in a search or one
    step faster, and may rise only while lock is high."""
    problems = []
    for t, old, new in ftrim.changes(start, end):
        guarded = busy.at(t) != 0 or new < old
        if not guarded:
            continue
        if clk_en.at(t - lead) != 0 or clk_en.rises(t - lead, t) or clk_en.at(t) != 0:
            problems.append("%s %d -> %d at %.3f us with clk_en high within %.0f ps"
                            % (ftrim.name, old, new, t * 1e6, lead * 1e12))
    for t in clk_en.rises(start, end):
        if lock.at(t) == 0:
            problems.append("clk_en rose at %.3f us without lock" % (t * 1e6))
    return problems


def tracking_steps(position, busy, start=0.0, end=math.inf):
    """(time, direction) of position steps taken while not busy; +1 is a slower step."""
    return [(t, 1 if new > old else -1) for t, old, new in position.changes(start, end) if busy.at(t) == 0]


def one_code_steps(position, busy, start=0.0, end=math.inf):
    """Tracking steps move the position by exactly one third on one edge, never through others."""
    return ["%s %d -> %d at %.3f us while tracking" % (position.name, old, new, t * 1e6)
            for t, old, new in position.changes(start, end) if busy.at(t) == 0 and abs(new - old) != 1]


def carries(position, busy, start=0.0, end=math.inf):
    """(faster, slower) counts of tracking steps that carried into FTRIM."""
    faster = slower = 0
    for t, old, new in position.changes(start, end):
        if busy.at(t) != 0 or int(old) // 3 == int(new) // 3:
            continue
        if new < old:
            faster += 1
        else:
            slower += 1
    return faster, slower


def carried_both_ways(position, busy, start=0.0, end=math.inf):
    faster, slower = carries(position, busy, start, end)
    problems = []
    if not faster:
        problems.append("no faster step carried into FTRIM")
    if not slower:
        problems.append("no slower step carried into FTRIM")
    return problems


def no_step_back(steps, hold=TRACK_HOLD_S):
    """No tracking step in the opposite direction within hold of a step."""
    if not steps:
        raise LogicError("no tracking step to judge")
    problems = []
    for (t0, d0), (t1, d1) in zip(steps, steps[1:]):
        if d1 != d0 and t1 - t0 < hold:
            problems.append("step back %.2f us after a step at %.2f us" % ((t1 - t0) * 1e6, t0 * 1e6))
    return problems


def ring_edges(time, f_ring):
    """Ring rising edges from the integrated frequency, the first at the start of the record."""
    time = np.asarray(time, dtype=float)
    f_ring = np.asarray(f_ring, dtype=float)
    if time.size < 2 or time.size != f_ring.size:
        raise LogicError("ring frequency record missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(f_ring))) or np.any(np.diff(time) < 0):
        raise LogicError("ring frequency record garbled")
    if np.any(f_ring <= 0):
        raise LogicError("ring frequency not positive")
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f_ring[1:] + f_ring[:-1]) * np.diff(time))])
    cycles = np.arange(1, int(np.floor(phase[-1])) + 1)
    return np.concatenate([[time[0]], np.interp(cycles, phase, time)])


def tile_periods(time, f_ring, clk_en, delay_cycles, start, end):
    """Periods of the tile clock: whole ring periods inside the windows where the gate passes.

    The gate opens and closes delay_cycles ring cycles after clk_en (its retiming flip-flops).
    """
    edges = ring_edges(time, f_ring)
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 2:
        raise LogicError("no whole ring period between %.3g and %.3g s" % (start, end))
    periods = np.diff(edges)
    keep = np.zeros(periods.size, dtype=bool)
    for opened, closed in clk_en.high(start, end):
        first = np.searchsorted(edges, opened, side="left") + int(math.ceil(delay_cycles))
        last = np.searchsorted(edges, closed, side="left") + int(math.ceil(delay_cycles))
        keep[first:min(last, periods.size)] = True
    return edges[:-1][keep], periods[keep]


def gated_time(clk_en, start, end):
    """Time clk_en spends low between start and end."""
    return (end - start) - sum(b - a for a, b in clk_en.high(start, end))


def regate(clk_en, steps, ref_edges, div_edges, limit=REGATE_PHASE_S):
    """After a faster tracking step clk_en may rise only once the phase error is under limit."""
    ref = edge_array(ref_edges, "reference")
    div = edge_array(div_edges, "divider")
    problems = []
    for t, direction in steps:
        if direction > 0:
            continue
        rises = clk_en.rises(t)
        if not rises:
            continue
        before = div[div <= rises[0]]
        if before.size == 0:
            raise LogicError("no divider edge before clk_en rose")
        error = before[-1] - ref[np.argmin(np.abs(ref - before[-1]))]
        if abs(error) >= limit:
            problems.append("clk_en rose at %.3f us with %.0f ps phase error" % (rises[0] * 1e6, error * 1e12))
    return problems


# ratio register

def refused_ratio(status, ratio_read, running, m_before, m_after, searches_before, searches_after):
    """A ratio of 5 to 7: error set, the running ratio and divider kept, no search."""
    problems = []
    if not status_bits(status)["error"]:
        problems.append("STATUS 0x%02x without error" % status)
    if int(ratio_read) & 7 != int(running):
        problems.append("RATIO reads %d, running ratio %d" % (ratio_read, running))
    if int(m_after) != int(m_before):
        problems.append("m moved from %d to %d" % (m_before, m_after))
    problems += search_count(searches_before, searches_after, 0)
    return problems


# registers and counts

def equals(what, seen, wanted):
    """A count or a register that must read exactly one value."""
    if seen != wanted:
        return ["%s is %s, expected %s" % (what, seen, wanted)]
    return []


def present(items, what):
    if not len(items):
        return ["no %s" % what]
    return []


def status_flag(status, name, wanted):
    if status_bits(status)[name] != wanted:
        return ["STATUS 0x%02x has %s %d" % (status, name, 1 - wanted)]
    return []


def both_signs(values, what):
    """Values on both sides of zero, such as releases with the divider leading and lagging."""
    if not len(values):
        raise LogicError("no %s" % what)
    if not min(values) < 0 < max(values):
        return ["every %s is %s" % (what, "positive" if min(values) > 0 else "negative or zero")]
    return []


def window_holds(divrstb, opens, cycle, period):
    """A count window (divrstb high) opens at time opens and is still open in its cycle `cycle`."""
    if divrstb.before(opens) != 0 or divrstb.at(opens + period / 2) == 0:
        return ["no window opens at %.3f us" % (opens * 1e6)]
    if divrstb.changes(opens + period / 2, opens + (cycle + 0.5) * period):
        return ["window from %.3f us closed before its cycle %d" % (opens * 1e6, cycle)]
    return []


# races of writes against the controller's decisions (U4, U5)
#
# The controller's pipeline, in reference edges: a bus write driven after edge c is sampled by
# the registers on edge c + 1 and seen by the sequencer on edge c + 2, which opens the loop or
# leaves the search there; the dispatch on edge c + 3 sets m. A count window's divrstb falls
# three edges before the search decides on its count; the final decision puts the hold back at
# vdd/2 on the next edge and the release follows HOLD_SETTLE + 1 edges after it. A tracking
# decision closes the gate on the next edge and moves FTRIM on the one after.
WINDOW_TO_DECISION = 3
DECISION_TO_MID_TAP = 1
DECISION_TO_RELEASE = 11
WRITE_TO_SEQUENCER = 2
WRITE_TO_DISPATCH = 3
TRACK_DECISION_TO_STEP = 2


def edge_index(t, fref=FREF, start=0.0):
    """The reference edge nearest time t; edges at start + k / fref."""
    if not np.isfinite(t):
        raise LogicError("edge asked at %r" % t)
    return int(round((t - start) * fref))


def final_decision(divrstb, vtap, release, fref=FREF, start=0.0):
    """Edge of a search's final decision, from its schedule in the trace.

    release is the time the search released the loop (divrstb rising with busy falling). The
    last count window's divrstb fall, the hold's return to the middle tap and the release must
    all place the decision on one edge."""
    end = edge_index(release, fref, start)
    falls = [t for t in divrstb.falls(-math.inf, release) if edge_index(t, fref, start) < end]
    if not falls:
        raise LogicError("no count window before the release at %.3f us" % (release * 1e6))
    mids = [t for t, old, new in vtap.changes(-math.inf, release + 0.5 / fref) if new == 0 and old != 0]
    if not mids:
        raise LogicError("the hold never left the middle tap before the release at %.3f us" % (release * 1e6))
    seen = {"last window": edge_index(falls[-1], fref, start) + WINDOW_TO_DECISION,
            "middle tap": edge_index(mids[-1], fref, start) - DECISION_TO_MID_TAP,
            "release": end - DECISION_TO_RELEASE}
    if len(set(seen.values())) != 1:
        raise LogicError("search schedule places its final decision on edges %s" % (
            ", ".join("%d (%s)" % (edge, how) for how, edge in seen.items())))
    return seen["release"]


def tracking_decision(ftrim, busy, clk_en, after, fref=FREF, start=0.0):
    """Edge of the first tracking decision after time after, from the step it made: FTRIM moves
    TRACK_DECISION_TO_STEP edges after it, with the gate closed on the edge between."""
    steps = tracking_steps(ftrim, busy, after)
    if not steps:
        raise LogicError("no tracking step after %.3f us" % (after * 1e6))
    step = edge_index(steps[0][0], fref, start)
    falls = [edge_index(t, fref, start) for t in clk_en.falls(after, steps[0][0])]
    if step - 1 not in falls:
        raise LogicError("tracking step at edge %d without clk_en falling on the edge before" % step)
    return step - TRACK_DECISION_TO_STEP


def same_events(signals, others, before):
    """Two runs' controller outputs hold the same values and change on the same times (within
    1 ps) before time before; signals and others are matching lists of Events."""
    problems = []
    for one, other in zip(signals, others):
        a = [(float(one.times[0]), float(one.values[0]))] + [(t, new) for t, _, new in one.changes(-math.inf, before)]
        b = [(float(other.times[0]), float(other.values[0]))] + [(t, new) for t, _, new in other.changes(-math.inf, before)]
        differ = [i for i, (x, y) in enumerate(zip(a, b)) if abs(x[0] - y[0]) > 1e-12 or x[1] != y[1]]
        if differ or len(a) != len(b):
            i = differ[0] if differ else min(len(a), len(b))
            problems.append("%s departs from the source run at its change %d, before %.3f us" % (
                one.name, i, before * 1e6))
    return problems


def change_on_edge(signal, after, value, edge, fref=FREF, start=0.0):
    """signal's first change after time after is to value, on reference edge edge."""
    changes = signal.changes(after)
    if not changes:
        return ["%s never changed after %.3f us" % (signal.name, after * 1e6)]
    t, _, new = changes[0]
    seen = edge_index(t, fref, start)
    if new != value or seen != edge:
        return ["%s went to %g on edge %d, expected %g on edge %d" % (signal.name, new, seen, value, edge)]
    return []


def trials(ftrim, divrstb, start, end):
    """FTRIM at the opening of every count window (divrstb rising) in start <= t < end."""
    return [int(ftrim.at(t)) for t in divrstb.rises(start, end)]


def fresh_search(ftrim, write, release, divrstb=None, start_code=None):
    """A new search between a write and the release that serves it: a binary search from
    mid-scale, or a fast start whose first trial is start_code."""
    if start_code is not None:
        if divrstb is None:
            raise LogicError("a fast start is judged from divrstb")
        first = trials(ftrim, divrstb, write, release)
        if first and first[0] == int(start_code):
            return []
    try:
        binary_trials(ftrim, write, release)
    except LogicError as error:
        return ["no fresh search after the write at %.3f us: %s" % (write * 1e6, error)]
    return []


def fast_start(ftrim, divrstb, write, release, start_code, binary):
    """A search after a write that starts at start_code, and goes on into the binary search from
    mid-scale after QUICK_STEPS one-band steps (binary True) or finds the flip before."""
    seen = trials(ftrim, divrstb, write, release)
    if not seen:
        return ["no count window between the write at %.3f us and the release" % (write * 1e6)]
    problems = []
    if seen[0] != int(start_code):
        problems.append("first trial at code %d, fast start code %d" % (seen[0], start_code))
    went_binary = len(seen) > QUICK_STEPS + 1 and seen[QUICK_STEPS + 1] == 64
    if binary and not went_binary:
        problems.append("no binary search after %d steps from code %d: trials %s" % (QUICK_STEPS, start_code, seen[:8]))
    if not binary and (went_binary or len(seen) > QUICK_STEPS + 3):
        problems.append("the fast start from code %d fell back: trials %s" % (start_code, seen[:8]))
    return problems


def steps_counted(before, after, steps):
    """STEPS, modulo 256, advanced by the tracking steps that reached FTRIM."""
    counted = (int(after) - int(before)) % 256
    if counted != len(steps):
        return ["STEPS advanced %d, FTRIM took %d tracking steps" % (counted, len(steps))]
    return []


def same_edges(edges, others, before, tolerance=1e-12):
    """Two runs' divider edges agree before time before."""
    a = edge_array(edges, "divider")
    b = edge_array(others, "divider")
    a, b = a[a < before], b[b < before]
    if a.size != b.size:
        return ["%d divider edges before %.3f us, the source run %d" % (a.size, before * 1e6, b.size)]
    if a.size and np.max(np.abs(a - b)) > tolerance:
        first = int(np.argmax(np.abs(a - b) > tolerance))
        return ["divider edge %d departs from the source run by %.1f ps" % (first, (a[first] - b[first]) * 1e12)]
    return []


def relocks_within(lock, write, limit, end):
    """After a write that reopens the loop, lock rises again within limit of it; lock may still
    be high at the write, from the loop it replaces."""
    if end < write + limit:
        raise LogicError("record ends %.3f us after the write, %.3f us needed" % ((end - write) * 1e6, limit * 1e6))
    rises = lock.rises(write, end)
    if not rises:
        return ["lock never rose after the write at %.3f us" % (write * 1e6)]
    if rises[0] > write + limit:
        return ["lock rose %.3f us after the write at %.3f us, limit %.3f us"
                % ((rises[0] - write) * 1e6, write * 1e6, limit * 1e6)]
    return []
