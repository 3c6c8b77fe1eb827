"""Ring oscillator sweeps: frequencies, band coverage and tuning fits."""

from pathlib import Path

import numpy as np

from tintrim import measure, spice

SETTLE_CYCLES = 2
MEASURE_CYCLES = 3
START_CYCLES = 8
# The header's gate (vbp) settles for a few ns after the operating point, moving the ring by up
# to 0.2 % at ff_cold. Runs that compare neighbouring codes closely (fine steps) therefore wait
# this long before their first point.
SETTLED_START = 5e-9
STEPS_PER_CYCLE = 50
WINDOW = 0.15  # tuning window, volts either side of vdd/2
# every node to ground; the second after a stall. With 10 TOhm the operating point of the vco
# with its unit-cell bank fails at vbp every time, so the runs start at 10 GOhm.
SHUNTS = ("rshunt=1e10", "rshunt=1e9")
CODES = 128
KVCO_CODES = 8
FINE_CODES = 4  # fine0 + 2 fine1; the loop uses 0 to 2


# waveform and band arithmetic

def frequency(time, volts, level, skip=SETTLE_CYCLES, cycles=MEASURE_CYCLES):
    """Mean frequency over `cycles` periods after the first `skip` rising edges."""
    edges = measure.edge_times(time, volts, level)
    if edges.size < skip + cycles + 1:
        raise ValueError("only %d rising edges, %d needed" % (edges.size, skip + cycles + 1))
    span = edges[skip + cycles] - edges[skip]
    return cycles / span


def _bands(bands):
    """Bands as a checked (code, low, high) array, sorted by code."""
    table = np.asarray(bands, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 1:
        raise ValueError("bands must be rows of (code, f_low, f_high)")
    if not np.all(np.isfinite(table)):
        raise ValueError("bands hold non-finite values")
    table = table[np.argsort(table[:, 0])]
    if np.any(np.diff(table[:, 0]) != 1):
        raise ValueError("band codes must be consecutive")
    if np.any(table[:, 2] < table[:, 1]):
        raise ValueError("a band's high end lies below its low end")
    return table


def coverage(bands, low=4.0e9, high=6.0e9):
    """Contiguous frequency span covered by the bands' windows.

    The span is the merged run of bands that holds `low`; when `low` is not
    covered, the run that overlaps low..high most is taken. A gap inside
    low..high therefore ends the span there. Returns (cover_low, cover_high).
    """
    table = _bands(bands)
    order = np.argsort(table[:, 1])
    runs = []
    for start, stop in table[order, 1:]:
        if runs and start <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], stop)
        else:
            runs.append([start, stop])
    for start, stop in runs:
        if start <= low <= stop:
            return start, stop
    share = [min(stop, high) - max(start, low) for start, stop in runs]
    best = int(np.argmax(share))
    return runs[best][0], runs[best][1]


def overlaps(bands, low=4.0e9, high=6.0e9):
    """Overlap of each adjacent pair of bands as a share of the band step.

    Frequency falls with code, so band c+1 meets band c where the top of
    c+1 passes the bottom of c. A gap gives a negative share. Only pairs
    whose meeting interval touches low..high are returned, as
    (code, percent) rows.
    """
    table = _bands(bands)
    rows = []
    for (code, low_a, high_a), (_, low_b, high_b) in zip(table[:-1], table[1:]):
        step = (low_a + high_a) / 2 - (low_b + high_b) / 2
        if step <= 0:
            raise ValueError("band %d is not faster than band %d" % (code, code + 1))
        meet_low, meet_high = sorted((low_a, high_b))
        if meet_high >= low and meet_low <= high:
            rows.append((int(code), 100.0 * (high_b - low_a) / step))
    if not rows:
        raise ValueError("no adjacent bands meet within the range")
    return rows


def least_overlap(bands, low=4.0e9, high=6.0e9):
    """Smallest overlap share within low..high, as (code, percent)."""
    rows = overlaps(bands, low, high)
    return min(rows, key=lambda row: row[1])


def fit_tuning(vctrl, freq, degree=2):
    """Polynomial fit of f(vctrl) over at least five points."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.size < 5:
        raise ValueError("a tuning fit needs at least five (vctrl, f) points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("tuning points hold non-finite values")
    if np.unique(vctrl).size != vctrl.size:
        raise ValueError("tuning points repeat a voltage")
    return np.polynomial.Polynomial.fit(vctrl, freq, degree)


def gain(fit, vctrl):
    """Kvco in Hz/V: the slope of the fit at vctrl."""
    return float(fit.deriv()(vctrl))


def vctrl_for(fit, target):
    """Voltage at which the fit reaches target.

    Within the fitted range the root is taken. Outside it the chord across
    the range is extended, because the quadratic bends back beyond its ends
    and the edge slope of a saturating varactor would overstate a drift.
    """
    v_low, v_high = fit.domain
    grid = np.linspace(v_low, v_high, 1201)
    error = fit(grid) - target
    crossing = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
    if crossing.size:
        middle = (v_low + v_high) / 2
        index = crossing[np.argmin(abs(grid[crossing] - middle))]
        vctrl = grid[index] - error[index] * (grid[index + 1] - grid[index]) / (error[index + 1] - error[index])
        for _ in range(3):
            vctrl -= (fit(vctrl) - target) / fit.deriv()(vctrl)
        return float(vctrl)
    if error[0] == 0:
        return float(v_low)
    f_low, f_high = fit(v_low), fit(v_high)
    if f_high == f_low:
        raise ValueError("tuning curve is flat")
    edge, value = (v_low, f_low) if abs(f_low - target) < abs(f_high - target) else (v_high, f_high)
    return float(edge + (target - value) * (v_high - v_low) / (f_high - f_low))


def point(values):
    """(ftrim, kvco, vctrl, fine) from a point of three or four values; fine defaults to 0."""
    if len(values) not in (3, 4):
        raise ValueError("a point is (ftrim, kvco, vctrl) or (ftrim, kvco, vctrl, fine)")
    fine = int(values[3]) if len(values) == 4 else 0
    return int(values[0]), int(values[1]), float(values[2]), fine


FINE_USED = 3  # fine codes 0 to 2; code 2 then FTRIM k + 1, fine 0 is the carry


def codes_in_use(bands, targets):
    """FTRIM codes whose band holds each target, with one code either side.

    A target that no band holds takes the band whose nearer end is closest.
    Returns the sorted codes, limited to 0 .. CODES - 1.
    """
    table = _bands(bands)
    codes = set()
    for target in targets:
        held = table[(table[:, 1] <= target) & (table[:, 2] >= target), 0]
        if not held.size:
            distance = np.minimum(abs(table[:, 1] - target), abs(table[:, 2] - target))
            held = table[[np.argmin(distance)], 0]
        for code in range(int(held.min()) - 1, int(held.max()) + 2):
            if 0 <= code < CODES:
                codes.add(code)
    return sorted(codes)


def fine_points(codes):
    """(ftrim, fine) pairs that fine_steps needs for every code in `codes`."""
    pairs = set()
    for code in codes:
        if code + 1 >= CODES:
            raise ValueError("FTRIM %d has no next code for its carry" % code)
        pairs.update((code, fine) for fine in range(FINE_USED))
        pairs.add((code + 1, 0))
    return sorted(pairs)


def fine_steps(freqs, codes):
    """Every fine step and carry at `codes` as a share of the nominal fine step.

    `freqs` maps (ftrim, fine) to the frequency at one KVCO code and vctrl. The
    nominal fine step at FTRIM k is a third of f(k, 0) - f(k + 1, 0). Returns rows
    (ftrim, fine, next ftrim, next fine, share) for (k, 0) to (k, 1), (k, 1) to
    (k, 2) and the carry (k, 2) to (k + 1, 0); a higher code is slower, so a
    step the wrong way has a negative share.
    """
    rows = []
    for code in sorted(set(int(c) for c in codes)):
        path = [(code, fine) for fine in range(FINE_USED)] + [(code + 1, 0)]
        missing = [p for p in path if p not in freqs]
        if missing:
            raise ValueError("no frequency at %s" % missing)
        values = np.array([freqs[p] for p in path], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError("frequencies at FTRIM %d are not positive numbers" % code)
        nominal = (values[0] - values[-1]) / (FINE_USED)
        if nominal <= 0:
            raise ValueError("FTRIM %d is not slower than FTRIM %d" % (code + 1, code))
        for (start, stop), before, after in zip(zip(path[:-1], path[1:]), values[:-1], values[1:]):
            rows.append(start + stop + ((before - after) / nominal,))
    return rows


def read_fine_freqs(path):
    """{(ftrim, fine): Hz} from a CSV of ftrim,fine,f_hz rows under a header line."""
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or not table.size:
        raise ValueError("%s: rows must be ftrim,fine,f_hz" % path)
    freqs = {}
    for ftrim, fine, value in table:
        if ftrim != int(ftrim) or fine != int(fine) or not 0 <= fine < FINE_CODES:
            raise ValueError("%s: bad codes %g, %g" % (path, ftrim, fine))
        freqs[(int(ftrim), int(fine))] = float(value)
    return freqs


# tuning curve shape

def _vertex(vctrl, freq, index):
    """vctrl at the turning point of the parabola through samples index - 1 .. index + 1."""
    v, f = vctrl[index - 1:index + 2], freq[index - 1:index + 2]
    a, b, _ = np.polyfit(v - v[1], f, 2)
    if a == 0:
        return float(v[1])
    return float(np.clip(v[1] - b / (2 * a), v[0], v[2]))


def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 3:
        raise ValueError("a tuning curve needs at least three (vctrl, f) points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("tuning points hold non-finite values")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("tuning points repeat a voltage")
    return vctrl, freq


def tuning_span(vctrl, freq, middle):
    """(bottom, top) of the rising run of a sampled tuning curve that holds `middle`.

    The frequency must rise across the samples either side of `middle`. Where
    the run ends at a sampled maximum (or minimum) the turning point of the
    parabola through it and its neighbours is taken; where it runs to the end of
    the samples, that end is returned and the caller may sample further.
    """
    vctrl, freq = _curve(vctrl, freq)
    if not vctrl[0] < middle < vctrl[-1]:
        raise ValueError("the samples do not reach either side of %.4g V" % middle)
    rising = np.diff(freq) > 0
    inside = int(np.searchsorted(vctrl, middle)) - 1   # segment that holds middle
    if not rising[inside]:
        raise ValueError("the frequency falls at %.4g V" % middle)
    low = inside
    while low > 0 and rising[low - 1]:
        low -= 1
    high = inside
    while high < rising.size - 1 and rising[high + 1]:
        high += 1
    bottom = float(vctrl[0]) if low == 0 else _vertex(vctrl, freq, low)
    top = float(vctrl[-1]) if high == rising.size - 1 else _vertex(vctrl, freq, high + 1)
    return bottom, top


def segment_slopes(vctrl, freq):
    """(mid-voltage, slope in Hz/V) of every segment of a sampled tuning curve."""
    vctrl, freq = _curve(vctrl, freq)
    return list(zip((vctrl[:-1] + vctrl[1:]) / 2, np.diff(freq) / np.diff(vctrl)))


def settle_cycles(before, after, base=SETTLE_CYCLES):
    """Cycles to skip after stepping from point `before` to point `after`.

    The wait grows with the highest bit turned off. Every off cell's net has
    a pull-down, but without these cycles the fine steps at tt and -40 C
    still moved by up to 2 %. The first point of a run waits START_CYCLES
    for the ring to start up.
    """
    if before is None:
        return START_CYCLES
    before, after = point(before), point(after)
    dropped = before[0] & ~after[0]
    if dropped:
        return base + dropped.bit_length()
    if before[:2] != after[:2] or before[3] != after[3]:
        return base + 1
    return 1  # a vctrl step settles within a cycle


# decks

def _bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


EDGE = 20e-12  # code and vctrl steps between points


def bias_lines():
    """The bias block, its ibias sunk from a diode like the pump's, and vbp for the header."""
    return ["* bias block",
            "Xbias ibias vbp vdd 0 bias",
            spice.device("Nibias", "ibias", "ibias", "vdd", "vdd", "pmos_lvt", 24, "60n"),
            "Cw_ibias ibias 0 {1f*wscale*cspread}",
            "Cw_vbp vbp 0 {1f*wscale*cspread}", ""]


def _pwl(name, plus, values, starts):
    """Source that holds each value from its start time, stepping with real edges."""
    pairs = ["0 %.6g" % values[0]]
    for value, before, start in zip(values[1:], values[:-1], starts[1:]):
        if value != before:
            pairs.append("%.6g %.6g %.6g %.6g" % (start - EDGE, before, start, value))
    return "V%s %s 0 PWL(%s)" % (name, plus, " ".join(pairs))


def _bias_block(bias_block):
    # the stand-in current is gone: every ring runs from the bias block
    if not bias_block:
        raise ValueError("the vco runs only from the bias block")


def vco_deck(corner, points, starts, stop, step, path, temp=None, bias_block=True):
    """One ngspice deck that runs the vco through every (ftrim, kvco, vctrl[, fine]) point.

    The ring runs on through the whole transient and the codes and vctrl step
    at `starts`, because a fresh operating point for each point costs more
    and the BSIM-CMG varactors make it fragile.
    """
    _bias_block(bias_block)
    vdd = corner.vdd
    points = [point(p) for p in points]
    lines = ["* vco frequency sweep", spice.includes(corner, "vco"), ""]

    lines += bias_lines()

    lines += ["Vdd vdd 0 {vdd}",
              _pwl("ctrl", "vctrl", [p[2] for p in points], starts),
              "Vfix vfix 0 %.6g" % (vdd / 2),
              "Cw_vctrl vctrl 0 {3f*wscale*cspread}",
              "Cw_vfix vfix 0 {1f*wscale*cspread}", ""]

    # The code lines are static within a point, so they come from sources with
    # 20 ps edges through 1 kOhm: driver inverters would add a fifth to the run time.
    lines.append("* code lines")
    for name, index, width in (("ftrim", 0, 7), ("fine", 3, 2), ("kvco", 1, 3)):
        for bit in range(width):
            net = "%s%d" % (name, bit)
            values = [vdd if _bits(p[index], width)[bit] else 0.0 for p in points]
            lines.append(_pwl(net, net + "_src", values, starts))
            lines.append("R%s %s_src %s 1k" % (net, net, net))
            lines.append("Cw_%s %s 0 {1f*wscale*cspread}" % (net, net))
    lines.append("")

    lines.append("Xvco vctrl vfix %s fine0 fine1 %s vbp out div_out vdd 0 vco"
                 % (" ".join("ftrim%d" % b for b in range(7)), " ".join("kvco%d" % b for b in range(3))))

    # next stages: clock buffer on out, divider on div_out
    lines.append("* tap loads")
    for tap in ("out", "div_out"):
        lines.append("Cw_%s %s 0 {1f*wscale*cspread}" % (tap, tap))
        for index in range(2):
            load = "%s_l%d" % (tap, index)
            lines += spice.inverter(load, load, tap, 2)
            lines.append("Cw_%s %s 0 {0.15f*wscale*cspread}" % (load, load))
    # Gmin stepping can meet a singular matrix at the internal drain node of a
    # varactor (drain tied to source), so the operating point goes straight to
    # source stepping, with a 10 GOhm shunt on every node.
    lines += ["", "* start the ring off its metastable point",
              ".ic v(xvco.n0)=0 v(xvco.n1)=%.6g" % vdd,
              ".option noopiter gminsteps=0 %s" % SHUNTS[0], ""]

    lines += [".control", "set num_threads=1", "option method=trap"]
    if temp is not None:
        lines.append("option temp=%g" % temp)
    lines += ["tran %.4g %.4g 0 %.4g" % (step, stop, step),
              "wrdata %s v(out)" % path,
              "echo tintrim-done", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, points, folder, name="vco", temp=None, guesses=None, attempts=3,
             bias_block=True, start_time=0.0, cycles=MEASURE_CYCLES, settle=SETTLE_CYCLES):
    """Frequencies in Hz of the vco at (ftrim, kvco, vctrl[, fine]) points, one session.

    `guesses` (Hz) set each point's time slot and the step; points that show
    too few edges are run again with longer slots, up to `attempts` times.
    `temp` overrides the corner's temperature for every point. The first point waits at
    least `start_time` seconds. Each point is the mean over `cycles` periods after a code
    step's wait of `settle` cycles and more (settle_cycles).
    """
    _bias_block(bias_block)
    points = [point(p) for p in points]
    for ftrim, kvco, _, fine in points:
        if not (0 <= ftrim < CODES and 0 <= kvco < KVCO_CODES and 0 <= fine < FINE_CODES):
            raise ValueError("code out of range: ftrim %d kvco %d fine %d" % (ftrim, kvco, fine))
    guesses = [6e9] * len(points) if guesses is None else [float(g) for g in guesses]
    folder = Path(folder)
    result = [None] * len(points)
    todo = list(range(len(points)))
    for attempt in range(attempts):
        if not todo:
            break
        run_name = "%s_%d" % (name, attempt)
        todo.sort(key=lambda i: (points[i][1], points[i][0], points[i][3], points[i][2]))
        skips = [settle_cycles(points[a] if n else None, points[b], settle)
                 for n, (a, b) in enumerate(zip([None] + todo[:-1], todo))]
        skips[0] = max(skips[0], int(np.ceil(start_time * guesses[todo[0]])))
        slots = [(skip + cycles + 0.7) / (0.92 * guesses[i]) for skip, i in zip(skips, todo)]
        starts = np.concatenate([[0.0], np.cumsum(slots)[:-1]])
        stop = float(np.sum(slots))
        step = 1 / (STEPS_PER_CYCLE * max(guesses[i] for i in todo))
        path = "%s.txt" % run_name
        deck = vco_deck(corner, [points[i] for i in todo], starts, stop, step, path, temp)
        # The BSIM-CMG leakage steps can stall a run at some edge; a 1 GOhm shunt on
        # every node instead of 10 GOhm gives each node a firmer conductance.
        _, log = spice.retry(lambda n: spice.run(deck.replace(SHUNTS[0], SHUNTS[n]), folder, run_name + "s" * n),
                       len(SHUNTS), label=run_name)
        if temp is not None and "TEMP = %f" % temp not in log:
            raise spice.SimulationError("%s: temperature %g not applied" % (run_name, temp))
        data = spice.read_wrdata(folder / path)
        left = []
        for i, skip, begin, slot in zip(todo, skips, starts, slots):
            inside = (data[:, 0] >= begin) & (data[:, 0] <= begin + slot)
            try:
                result[i] = frequency(data[inside, 0], data[inside, 1], corner.vdd / 2, skip, cycles)
            except ValueError:
                guesses[i] /= 1.5
                left.append(i)
        todo = left
    if todo:
        raise spice.SimulationError("no steady oscillation at %s" % [points[i] for i in todo])
    return result


def first_guess(ftrim, fine=0):
    """Frequency guess with nothing known, Hz: 9 GHz / (1 + 0.03 code), a fine code a third of one."""
    return 9e9 / (1 + 0.03 * (ftrim + fine / 3))


class Sweep:
    """Frequencies at one corner and temperature, simulated on demand and kept.

    `cycles` and `settle` set each point's measurement (simulate). With `close_guess` a
    point's guess follows vctrl through the points known at its own codes, and a KVCO code
    not run yet is guessed from KVCO 0, which the band hardly leaves near vdd/2.
    """

    def __init__(self, corner, folder, temp=None, name="vco", bias_block=True, start_time=0.0,
                 cycles=MEASURE_CYCLES, settle=SETTLE_CYCLES, close_guess=False):
        _bias_block(bias_block)
        self.start_time = start_time
        self.cycles = cycles
        self.settle = settle
        self.close_guess = close_guess
        self.corner = corner
        self.folder = Path(folder)
        self.temp = temp
        self.name = name
        self.known = {}
        self.runs = 0

    def guess(self, ftrim, kvco, vctrl, fine=0):
        """Rough frequency from a line of 1/f against code through known points.

        A fine code counts as a third of an FTRIM step.
        """
        code = ftrim + fine / 3
        if self.close_guess:
            along = self._along_vctrl(ftrim, kvco, vctrl, fine)
            if along is not None:
                return along
        table = self._table(kvco)
        if self.close_guess and len(table) < 2:
            table = self._table(0)
        if len(table) < 2:
            return first_guess(ftrim, fine)
        codes = np.array(sorted(table), dtype=float)
        inverse = np.array([np.mean(table[c]) for c in sorted(table)])
        value = np.interp(code, codes, inverse, left=np.nan, right=np.nan)
        if not np.isfinite(value):
            slope, offset = np.polyfit(codes, inverse, 1)
            value = offset + slope * code
        return float(1 / value) if value > 0 else 2e9

    def _table(self, kvco):
        """{ftrim + fine / 3: [1/f, ...]} over the known points at one KVCO code."""
        table = {}
        for key, value in self.known.items():
            f, k, _, n = point(key)
            if k == kvco:
                table.setdefault(f + n / 3, []).append(1 / value)
        return table

    def _along_vctrl(self, ftrim, kvco, vctrl, fine):
        """Guess from two or more known points at these codes, or None.

        Between them the line is taken and above them the last value, because the curve
        flattens there. Below them the lowest segment's slope is doubled, because the curve
        steepens towards 0 V, so a guess errs slow and its slot long.
        """
        curve = sorted((point(key)[2], value) for key, value in self.known.items()
                       if point(key)[:2] == (ftrim, kvco) and point(key)[3] == fine)
        if len(curve) < 2:
            return None
        volts, values = np.array(curve).T
        if vctrl >= volts[0]:
            return float(np.interp(vctrl, volts, values))
        slope = (values[1] - values[0]) / (volts[1] - volts[0])
        return float(values[0] - 2 * max(slope, 0.0) * (volts[0] - vctrl))

    @staticmethod
    def key(values):
        """Point as kept: (ftrim, kvco, vctrl), with the fine code appended when it is not 0."""
        ftrim, kvco, vctrl, fine = point(values)
        return (ftrim, kvco, round(vctrl, 6)) + ((fine,) if fine else ())

    def __call__(self, points, first=False):
        """Frequencies at `points`; with `first` the new points are guessed as if nothing were known."""
        points = [self.key(p) for p in points]
        new = sorted(set(p for p in points if p not in self.known))
        guesses = {p: first_guess(p[0], point(p)[3]) if first else self.guess(*p) for p in new}
        new.sort(key=lambda p: -guesses[p])
        while new:
            # one session per group of similar speed, so the step fits each point
            group = [p for p in new if guesses[p] > guesses[new[0]] / 1.35]
            # a default sweep calls simulate exactly as before
            measure = {}
            if self.cycles != MEASURE_CYCLES:
                measure["cycles"] = self.cycles
            if self.settle != SETTLE_CYCLES:
                measure["settle"] = self.settle
            found = simulate(self.corner, group, self.folder, "%s%d" % (self.name, self.runs),
                             self.temp, [guesses[p] for p in group], start_time=self.start_time, **measure)
            self.runs += 1
            self.known.update(zip(group, found))
            new = new[len(group):]
        return [self.known[p] for p in points]


def drift_point(corner):
    """True at a corner's own point, the one without `at` conditions, whose run folder bears the
    corner's name alone. Only the temperature drift row is measured there."""
    return bool(corner.name) and corner.dir.name == corner.name


def step_room(inner_low, inner_high, hysteresis, steps_mv, undershoot):
    """Window from trip point to trip point less the hysteresis and the largest tracking step
    in vctrl, grown by the loop's undershoot, all in mV."""
    steps = np.asarray(steps_mv, dtype=float)
    if steps.ndim != 1 or not steps.size or not np.all(np.isfinite(steps)):
        raise ValueError("tracking steps must be finite numbers")
    if inner_high <= inner_low:
        raise ValueError("the inner trip points are crossed")
    return inner_high - inner_low - hysteresis - np.max(np.abs(steps)) * (1 + undershoot)


def find_code(sweep, target, kvco=0, vctrl=None):
    """FTRIM code whose frequency at vctrl (default vdd/2) is nearest target.

    Codes are predicted from a line of 1/f against code and simulated a few
    at a time until two adjacent codes bracket target (or an end code is
    reached); the nearer of the two is returned.
    """
    vctrl = sweep.corner.vdd / 2 if vctrl is None else vctrl
    known = lambda: {key[0]: value for key, value in sweep.known.items()
                     if len(key) == 3 and key[1] == kvco and key[2] == round(vctrl, 6)}
    sweep([(0, kvco, vctrl), (CODES - 1, kvco, vctrl)])
    for _ in range(8):
        table = known()
        codes = sorted(table)
        faster = [c for c in codes if table[c] >= target]
        slower = [c for c in codes if table[c] < target]
        if not faster:
            return 0
        if not slower:
            return CODES - 1
        low, high = max(faster), min(slower)
        if high == low + 1:
            return low if table[low] - target <= target - table[high] else high
        inverse_low, inverse_high = 1 / table[low], 1 / table[high]
        guess = low + (1 / target - inverse_low) / (inverse_high - inverse_low) * (high - low)
        centre = int(np.clip(round(guess), low + 1, high - 1))
        trial = sorted(set(np.clip([centre - 1, centre, centre + 1], low + 1, high - 1)))
        sweep([(int(c), kvco, vctrl) for c in trial])
    raise spice.SimulationError("band search did not converge at %.3g Hz" % target)


def tuning_fit(sweep, ftrim, kvco=0, points=5, window=WINDOW):
    """Fit of f(vctrl) over the tuning window at one code."""
    middle = sweep.corner.vdd / 2
    vctrl = np.linspace(middle - window, middle + window, points)
    freqs = sweep([(ftrim, kvco, v) for v in vctrl])
    return fit_tuning(vctrl, freqs)
