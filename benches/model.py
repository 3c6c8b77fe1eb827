#!/usr/bin/env python3
"""Model bench: measure the blocks at the corner, fit the model and run it with the shipped logic."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import linear, sim  # noqa: E402
from tintrim import fit, jitter, logic, measure, spice, window  # noqa: E402

# registers
RATIO, MODE, STATUS, SEARCHES, STEPS = 0x00, 0x01, 0x02, 0x05, 0x06
CALK, CALF = 0x08, 0x10
ENABLE, TRACKING = 0x01, 0x04
VALID = 0x80
FAILED = 0x40
CALIBRATING = 0x40
CAL_HIGH_BIT = 0x20         # CALK: a restored failure was high

BUS_START = 0.05e-6
POLL = 0.25e-6
COLD_STOP = 93e-6           # five calibrations of two 2048-cycle counts (88 us at tt), search and lock
FALLBACK_CAL = 20e-6        # one calibration, then the search and lock
RELOCK_WINDOW = 5e-6        # 1.25 times the specification's relock limit
LOCK_WAIT = 3e-6
SUPPLY_DROP = 0.025
SUPPLY_EDGE = 10e-9
SUPPLY_WAIT = 2e-6
VISIT = 3e-6                # search, release and the lock flag at a ratio

# the gain calibration's sane range of the count difference (two windows of 2048 cycles)
COUNT_WINDOW = 2048
COUNT_HIGH = 140
FALLBACK_MARGIN = 1.1

# temperature ramps: 145 C in 100 us (1.45 C/us) each way, a tile heating or cooling faster than
# it will in use
RAMPS = {"heat": (fit.COLD, fit.HOT), "cool": (fit.HOT, fit.COLD)}
RAMP_TIME = 100e-6
RAMP_SETTLE = 2e-6
JOBS = 4                    # runs at once, unless TINTRIM_JOBS says otherwise


class Model:
    """The fitted loop and one compiled logic, with a run folder for each scenario."""

    def __init__(self, params, folder, build):
        self.params = params
        self.folder = Path(folder)
        self.build = build
        self.cpu = 0.0
        self.costs = {}
        self.retries = 0

    def submit(self, pool, scenario, *args):
        """scenario(model, *args) in a worker, on the model as it stands now."""
        return pool.submit(_scenario, scenario, self.params, self.folder, self.build, args)

    def collect(self, task):
        """The scenario's result, with its runs' cost and retries added here."""
        value, error, costs, retries = task.result()
        for name, cost in costs.items():
            self.cpu += cost
            self.costs[name] = cost
        self.retries += retries
        if error is not None:
            raise error
        return value

    def run(self, name, scenario):
        # A run can abort in the logic's co-simulation ("XSPICE time is behind vtime"). It is run
        # once more with the next seed, and the bench prints how many runs needed that.
        try:
            trace = sim.simulate(self.params, scenario, self.folder / name, self.build)
        except spice.SimulationError as error:
            fit.log("model %s failed, run again with seed %d: %s"
                    % (name, scenario.seed + 1, str(error).splitlines()[0][-160:]))
            self.retries += 1
            scenario.seed += 1
            trace = sim.simulate(self.params, scenario, self.folder / (name + "_again"), self.build)
        self.cpu += trace.cpu_s
        self.costs[name] = trace.cpu_s
        fit.log("model %s: %.1f us simulated in %.0f CPU s" % (name, scenario.stop_s * 1e6, trace.cpu_s))
        return trace


def _scenario(scenario, params, folder, build, args):
    model = Model(params, folder, build)
    try:
        return scenario(model, *args), None, model.costs, model.retries
    except Exception as error:
        return None, error, model.costs, model.retries


def write_edge(params, when):
    """Reference edge on which a write at `when` takes effect."""
    cycles = max(int(np.ceil((when - sim.REF_START) * params.fref - 1e-9)), 0)
    return sim.REF_START + cycles / params.fref


def preset_ops(codes, start=BUS_START, skip=(), flags=0):
    ops = []
    for ratio, (ftrim, kvco) in sorted(codes.items()):
        if ratio in skip:
            continue
        ops.append((start + len(ops) * 4e-9, "w", CALK + ratio, VALID | flags | kvco))
        ops.append((start + len(ops) * 4e-9, "w", CALF + ratio, ftrim))
    return ops


def reads_of(trace, address, start=0.0, end=np.inf):
    return [(t, value) for t, addr, value in trace.reads if addr == address and start <= t <= end]


def last_read(trace, address):
    found = reads_of(trace, address)
    if not found:
        raise spice.SimulationError("register 0x%02x was not read" % address)
    return found[-1][1]


def events(trace, name):
    changes = trace.events[name]
    return logic.Events(changes[:, 0], changes[:, 1], name)


def readback_ops(when):
    ops = []
    for ratio in fit.RATIOS:
        ops.append((when + len(ops) * 4e-9, "r", CALK + ratio))
        ops.append((when + len(ops) * 4e-9, "r", CALF + ratio))
    ops.append((when + len(ops) * 4e-9, "r", STATUS))
    return ops


# cold start

def cold_start(model, name, kvco_scale=1.0, ratio=4, extra_ops=(), stop=COLD_STOP, preset=()):
    first = BUS_START + len(preset) * 4e-9
    ops = list(preset) + [(first, "w", RATIO, ratio), (first + 4e-9, "w", MODE, ENABLE)]
    ops += [(t, "r", STATUS) for t in np.arange(first + POLL, stop - 1e-6, POLL)]
    ops += readback_ops(stop - 0.5e-6)
    ops += list(extra_ops)
    scenario = sim.Scenario(stop_s=stop, ops=ops, kvco_scale=kvco_scale)
    trace = model.run(name, scenario)

    codes, failed, calks = {}, {}, {}
    for r in fit.RATIOS:
        calk = calks[r] = last_read(trace, CALK + r)
        if not calk & VALID:
            raise spice.SimulationError("%s: ratio %d has no valid code at %.0f us" % (name, r, stop * 1e6))
        codes[r] = (last_read(trace, CALF + r) & 0x7F, calk & 0x07)
        failed[r] = bool(calk & FAILED)
    polls = reads_of(trace, STATUS, 0.0, stop - 1e-6)
    calibrating = [t for t, value in polls if value & CALIBRATING]
    if not calibrating:
        raise spice.SimulationError("%s: the logic never reported calibrating" % name)
    if polls[-1][1] & CALIBRATING:
        raise spice.SimulationError("%s: still calibrating at %.0f us" % (name, stop * 1e6))
    done = min(t for t, value in polls if t > calibrating[-1])
    enable = write_edge(model.params, first + 4e-9)
    status = last_read(trace, STATUS)
    return {"codes": codes, "failed": failed, "calk": calks, "cal_time_s": done - enable, "status": status,
            "cal_fail": int(trace.value_at("cal_fail", stop - 1e-9))}, trace


def calibrate(model, name):
    """Cold start figures without the trace, which is too large to pass between processes."""
    return cold_start(model, name)[0]


# figures of the linear loop

POINTS = ("low", "lock", "high")    # C1 at the low threshold's outer trip point, the lock voltage, the high one's


def loop_figures(params, ratio, ftrim, kvco, temp, c_var, isel=0, vctrl=None, fine=0):
    """Bandwidth and margin at the lock voltage of the position (ftrim, fine), or at vctrl; None
    when the ring cannot reach N fref there or has no gain at vctrl."""
    found = fit.linear_loop(params, ratio, ftrim, kvco, temp, fit.c_var_at(c_var, kvco), isel, vctrl, fine)
    if found is None:
        return None
    loop, v, kvco_n = found
    return {"bw_hz": linear.bandwidth(loop), "pm_deg": linear.phase_margin(loop), "vlock": v,
            "kvco_n": kvco_n, "inside": int(abs(v - params.vdd / 2) <= fit.WINDOW)}


def operating_figures(params, ratio, ftrim, kvco, temp, c_var, isel=0, fine=0):
    """Loop figures at the lock voltage and with C1's top plate at each threshold's outer trip
    point, where tracking lets the loop sit for as long as the temperature drifts."""
    low, high = window.outer_trips(params.vdd)
    at = {"low": low, "lock": None, "high": high}
    return {point: loop_figures(params, ratio, ftrim, kvco, temp, c_var, isel, at[point], fine) for point in POINTS}


def print_loop(prefix, figures):
    """Loop figures under prefix; a code at which the ring cannot reach N fref prints a flag of 0.

    Such a loop has no bandwidth or margin, so it counts as 0 in the rows' least values.
    """
    spice.figure(prefix + "_reach", 0 if figures is None else 1)
    if figures is None:
        print("%s: the ring cannot reach N fref at this code" % prefix, flush=True)
        return 0.0, 0.0
    spice.figure(prefix + "_vlock_v", figures["vlock"])
    spice.figure(prefix + "_inside", figures["inside"])
    spice.figure(prefix + "_bw_mhz", figures["bw_hz"] / 1e6)
    spice.figure(prefix + "_pm_deg", figures["pm_deg"])
    return figures["bw_hz"], figures["pm_deg"]


def print_point(prefix, figures):
    """Figures of one operating point: Kvco/N against its target, bandwidth and margin, or a reach
    flag of 0 where the loop has no gain there."""
    spice.figure(prefix + "_reach", 0 if figures is None else 1)
    if figures is None:
        print("%s: the loop cannot hold N fref here" % prefix, flush=True)
        return 0.0, 0.0
    spice.figure(prefix + "_kvco_n_ratio", figures["kvco_n"] / fit.KVCO_TARGET_PER_N)
    spice.figure(prefix + "_bw_mhz", figures["bw_hz"] / 1e6)
    spice.figure(prefix + "_pm_deg", figures["pm_deg"])
    return figures["bw_hz"], figures["pm_deg"]


def point_name(ratio, temp, point):
    return "r%d_%s_%s" % (ratio, fit._temp_name(temp), point)


def worst_place(name):
    """Words for a point_name: ratio, N, temperature and point."""
    ratio, temp, point = name.split("_")
    where = {"low": "low threshold's outer trip point", "high": "high threshold's outer trip point",
             "lock": "lock voltage"}[point]
    degrees = -int(temp[1:]) if temp[0] == "m" else int(temp[1:])
    return "ratio %s (N = %d), %d C, %s" % (ratio[1:], fit.ndiv(int(ratio[1:])), degrees, where)


def print_worst(table, prefix=""):
    """Least and greatest bandwidth and least margin over {point_name: (bw_hz, pm_deg)}, and where."""
    names = sorted(table)
    least = min(names, key=lambda n: table[n][0])
    most = max(names, key=lambda n: table[n][0])
    margin = min(names, key=lambda n: table[n][1])
    spice.figure(prefix + "bw_min_mhz", table[least][0] / 1e6)
    spice.figure(prefix + "bw_max_mhz", table[most][0] / 1e6)
    spice.figure(prefix + "pm_min_deg", table[margin][1])
    for figure, name in (("bw_min_mhz", least), ("bw_max_mhz", most), ("pm_min_deg", margin)):
        print("%s%s lies at %s (%s%s)" % (prefix, figure, worst_place(name), prefix, name), flush=True)
    return least, most, margin


SLOPE_RATIOS = (0, 4)        # N = 16 and 24, whose trip slopes are printed one by one


def print_slope_errors(params, ring_runs, operating):
    """The fitted ring's slope at each outer trip point against the ring's, at the codes where
    the rows judge each ratio, and the largest of them with where it lies."""
    errors = {}
    for temp in sorted(operating):
        for ratio in fit.RATIOS:
            ftrim, kvco, _ = operating[temp][ratio]
            found, code = fit.slope_errors_pct(params, ring_runs, temp, ftrim, kvco)
            if code is None:
                print("r%d_%s: the ring has no tuning points near FTRIM %d, KVCO %d, so no slope check"
                      % (ratio, fit._temp_name(temp), ftrim, kvco), flush=True)
            elif code != ftrim:
                print("r%d_%s: slopes checked at FTRIM %d, the nearest tuned code to FTRIM %d"
                      % (ratio, fit._temp_name(temp), code, ftrim), flush=True)
            for point, value in found.items():
                name = point_name(ratio, temp, point)
                errors[name] = value
                if ratio in SLOPE_RATIOS:
                    spice.figure(name + "_slope_err_pct", value)
    if not errors:
        print("tuning_slope_err_pct: no ratio has tuning points where the rows judge it", flush=True)
        return
    worst = max(errors, key=lambda n: abs(errors[n]))
    spice.figure("tuning_slope_err_pct", abs(errors[worst]))
    print("tuning_slope_err_pct lies at %s (%s, %+.1f %%)" % (worst_place(worst), worst, errors[worst]), flush=True)


# relock

def relock(trace, start, end):
    """Relock time after a write at start, judged on the edges before end (None: not settled)."""
    div = trace.div_edges[trace.div_edges < end]
    ref = trace.ref_edges[trace.ref_edges < end]
    return fit.relock_time(ref, div, start)


def relock_run(model, codes):
    """Lock at N = 16 from preset codes, relock 16 -> 24 and 24 -> 16, then visit N = 18, 20 and 22.

    At N = 22 the ring's supply then drops and the same ratio is written again. Returns the
    relock times and the codes each ratio runs at after its own search.
    """
    vdd = model.params.vdd
    first = BUS_START + 12 * 4e-9
    up_write = first + LOCK_WAIT
    down_write = up_write + RELOCK_WINDOW
    visits = [down_write + RELOCK_WINDOW + n * VISIT for n in range(3)]
    drop = visits[-1] + VISIT
    equal_write = drop + SUPPLY_WAIT
    stop = equal_write + RELOCK_WINDOW
    ops = preset_ops(codes) + [(first, "w", RATIO, 0), (first + 4e-9, "w", MODE, ENABLE),
                               (up_write, "w", RATIO, 4), (down_write, "w", RATIO, 0)]
    ops += [(t, "w", RATIO, r) for t, r in zip(visits, (1, 2, 3))]
    ops += [(equal_write - 0.2e-6, "r", SEARCHES), (equal_write, "w", RATIO, 3), (stop - 0.2e-6, "r", SEARCHES)]
    supply = [(0.0, vdd), (drop, vdd), (drop + SUPPLY_EDGE, vdd - SUPPLY_DROP), (stop, vdd - SUPPLY_DROP)]
    trace = model.run("relock", sim.Scenario(stop_s=stop, ops=ops, vdd_pwl=supply,
                                             preset={"vctrl": vdd / 2, "c1": vdd / 2}))
    up_edge, down_edge, equal_edge = (write_edge(model.params, t) for t in (up_write, down_write, equal_write))
    visit_edges = [write_edge(model.params, t) for t in visits]
    before, after = [value for _, value in reads_of(trace, SEARCHES)]
    ends = {4: down_edge, 0: visit_edges[0], 1: visit_edges[1], 2: visit_edges[2], 3: drop}
    return {"up": relock(trace, up_edge, down_edge), "down": relock(trace, down_edge, visit_edges[0]),
            "supply": relock(trace, equal_edge, stop), "searches": (after - before) % 256,
            "lock_before_write": int(trace.value_at("lock", equal_edge - 1e-9)),
            "running": running_codes(trace, ends)}


def running_codes(trace, ends):
    """FTRIM, KVCO, lock and fine code of each ratio just before the write that ends its stay."""
    return {r: tuple(trace.value_at(name, t - 10e-9) for name in ("ftrim", "kvco", "lock", "fine"))
            for r, t in ends.items()}


def print_relock(name, value):
    """A relock that does not settle in its window prints the window and a flag of 0."""
    spice.figure(name + "_us", (RELOCK_WINDOW if value is None else value) * 1e6)
    spice.figure(name + "_settled", 0 if value is None else 1)
    if value is None:
        print("%s: no relock within the %.0f us window" % (name, RELOCK_WINDOW * 1e6), flush=True)


# relock on the search's slow path

TAP_HOLD, TAP_FINE = 0, 3
BINARY_TRIALS = 7


def far_band(params, ratio):
    """The end of the temperature range whose calibration band for ratio lies farther from the
    one at the corner's temperature, and that band."""
    here = logic.calibration_band(params, ratio, params.temp)
    bands = {end: logic.calibration_band(params, ratio, end) for end in (fit.COLD, fit.HOT)}
    far = max(bands, key=lambda end: abs(bands[end] - here))
    return far, bands[far]


def search_path(ftrim, vtap, divrstb, busy, write, fref):
    """The search a ratio write starts, read from its count windows up to the release.

    write is the reference edge the write is driven on. The FTRIM of each window at the hold tap
    is split into the fast start's trials, the binary search's seven and the one-band steps after
    it; binary stays empty where the fast start found the flip. decisions are the binary search's
    first six, True for fast, as its next trial shows them.
    """
    releases = busy.falls(write)
    if not releases:
        raise logic.LogicError("no release after the write at %.3f us" % (write * 1e6))
    release = releases[0]
    hold, fine = [], 0
    for t in divrstb.rises(write, release):
        tap = int(vtap.at(t))
        if tap == TAP_HOLD:
            hold.append(int(ftrim.at(t)))
        elif tap == TAP_FINE:
            fine += 1
        else:
            raise logic.LogicError("count window at %.3f us on tap %d" % (t * 1e6, tap))
    if not hold:
        raise logic.LogicError("no count window at the hold tap from the write at %.3f us to the release"
                               % (write * 1e6))

    quick = hold[:logic.QUICK_STEPS + 1]
    steps = set(np.diff(quick).tolist())
    if steps and (len(steps) > 1 or abs(steps.pop()) != 1):
        raise logic.LogicError("fast start trials %s are not one-band steps" % quick)
    rest = hold[logic.QUICK_STEPS + 1:]
    binary, after = rest[:BINARY_TRIALS], rest[BINARY_TRIALS:]
    if rest and (rest[0] != 64 or len(binary) < BINARY_TRIALS):
        raise logic.LogicError("trials %s after the fast start's are no binary search from 64" % rest)
    decisions = logic.binary_decisions(binary)
    walk = set(np.diff(binary[-1:] + after).tolist())
    if walk and (len(walk) > 1 or abs(walk.pop()) != 1):
        raise logic.LogicError("trials %s after the binary search are not one-band steps" % after)
    cycles = logic.edge_index(release, fref, sim.REF_START) - logic.edge_index(write, fref, sim.REF_START)
    return {"quick": quick, "binary": binary, "decisions": decisions, "after": after, "fine_windows": fine,
            "release_cycles": cycles}


def slow_relock_run(model, codes):
    """Lock at N = 16 on its own calibration, then write N = 24, whose FTRIM and KVCO codes were
    restored through CALF and CALK from a calibration at the end of the temperature range where
    its band lies farther from the corner's own.

    The fast start then begins bands away from the flip, so its four steps find none and the
    binary search runs.
    """
    params = model.params
    far, band = far_band(params, 4)
    stale = dict(codes)
    stale[4] = (band, fit.predicted_codes(params, far, (4,))[4][1])
    first = BUS_START + 12 * 4e-9
    write = first + LOCK_WAIT
    stop = write + RELOCK_WINDOW
    ops = preset_ops(stale) + [(first, "w", RATIO, 0), (first + 4e-9, "w", MODE, ENABLE),
                               (write - 0.2e-6, "r", SEARCHES), (write, "w", RATIO, 4),
                               (stop - 0.2e-6, "r", SEARCHES)]
    trace = model.run("slow_relock", sim.Scenario(stop_s=stop, ops=ops,
                                                  preset={"vctrl": params.vdd / 2, "c1": params.vdd / 2}))
    edge = write_edge(params, write)
    position = 3 * trace.value_at("ftrim", edge - 1e-9) + trace.value_at("fine", edge - 1e-9)
    path = search_path(events(trace, "ftrim"), events(trace, "vtap"), events(trace, "divrstb"),
                       events(trace, "busy"), edge, params.fref)
    before, after = [value for _, value in reads_of(trace, SEARCHES)]
    return {"far": far, "stored": stale[4][0], "calibrated": codes[4][0],
            "start": logic.fast_start_code(stale[4][0], codes[0][0], position), "path": path,
            "searches": (after - before) % 256,
            "settled_before_write": relock(trace, write_edge(params, first + 4e-9), edge) is not None,
            "relock": relock(trace, edge, stop)}


def print_slow_relock(slow):
    """Figures of the slow path's relock; its relock is printed only where the trace shows the
    fast start's steps, from the start code, and then the binary search."""
    path = slow["path"]
    spice.figure("slow_far_temp_c", slow["far"])
    spice.figure("slow_stored_ftrim", slow["stored"])
    spice.figure("slow_stale_bands", slow["stored"] - slow["calibrated"])
    spice.figure("slow_settled_before_write", int(slow["settled_before_write"]))
    spice.figure("slow_start_code", slow["start"])
    spice.figure("slow_first_trial", path["quick"][0])
    spice.figure("slow_searches", slow["searches"])
    spice.figure("slow_windows", len(path["quick"]) + len(path["binary"]) + len(path["after"]) + path["fine_windows"])
    spice.figure("slow_release_cycles", path["release_cycles"])
    decisions = " ".join("fast" if fast else "slow" for fast in path["decisions"])
    print("slow_relock: FTRIM trials %s from the fast start, binary %s (%s), then %s; %d at the fine tap"
          % (path["quick"], path["binary"], decisions or "none", path["after"], path["fine_windows"]), flush=True)
    taken = int(bool(path["binary"]) and path["quick"][0] == slow["start"] and slow["searches"] == 1)
    spice.figure("slow_path", taken)
    if not taken:
        print("slow_relock: the search did not take the slow path from the fast start's code %d, so no "
              "slow_relock_us" % slow["start"], flush=True)
        return
    print_relock("slow_relock", slow["relock"])


# scenarios

def fallback_scale(params, ftrim, ratio):
    """kvco_scale that puts the count difference at KVCO 7 above its sane range."""
    mid, step = params.vdd / 2, params.vdd / 14
    delta = params.frequency(ftrim, 7, mid + step) - params.frequency(ftrim, 7, mid - step)
    count = COUNT_WINDOW * delta / fit.ndiv(ratio) / params.fref
    return FALLBACK_MARGIN * COUNT_HIGH / count, count


def fallback(model, codes):
    """Calibration of N = 16 forced to fail, then relock 16 -> 24 -> 16 in the fallback.

    Ratios 1 to 4 are restored as failed calibrations, as firmware could, because each
    calibration costs some 18 us of model time; 1 to 3 are visited at the end so that the
    logic's own isel table is read at every ratio.
    """
    scale, count = fallback_scale(model.params, codes[0][0], 0)
    fit.log("fallback: count difference %.1f at N = 16, %.1f scaled by %.3g" % (count, count * scale, scale))
    restored = {r: (codes[r][0], 7) for r in (1, 2, 3, 4)}
    preset = preset_ops(restored, flags=FAILED | CAL_HIGH_BIT)
    up_write = FALLBACK_CAL + LOCK_WAIT
    down_write = up_write + RELOCK_WINDOW
    visits = [down_write + RELOCK_WINDOW + n * VISIT for n in range(3)]
    stop = visits[-1] + VISIT
    ops = [(up_write, "w", RATIO, 4), (down_write, "w", RATIO, 0)]
    ops += [(t, "w", RATIO, r) for t, r in zip(visits, (1, 2, 3))]
    result, trace = cold_start(model, "fallback", kvco_scale=scale, ratio=0, extra_ops=ops, stop=stop,
                               preset=preset)
    up_edge, down_edge = write_edge(model.params, up_write), write_edge(model.params, down_write)
    visit_edges = [write_edge(model.params, t) for t in visits]
    ends = {4: down_edge, 0: visit_edges[0], 1: visit_edges[1], 2: visit_edges[2], 3: stop}
    running = running_codes(trace, ends)
    isel = {r: trace.value_at("isel", t - 10e-9) for r, t in ends.items()}
    # the side of the forced failure, from ratio 0's own flag: the restored ones are high too
    return {"scale": scale, "cal_fail": result["cal_fail"], "high": int(bool(result["calk"][0] & CAL_HIGH_BIT)),
            "failed": result["failed"][0], "isel": isel, "running": running,
            "up": relock(trace, up_edge, down_edge), "down": relock(trace, down_edge, visits[0])}


def temperature_ramp(model, codes, c_var, direction):
    """Calibrate ratio 4 at the ramp's first temperature, ramp with tracking on, then rewrite the
    ratio at the other end."""
    params = model.params
    start_temp, end_temp = RAMPS[direction]
    name = "ramp_" + direction
    first = BUS_START + 12 * 4e-9
    ramp_start = first + 20e-6 + RAMP_SETTLE
    ramp_end = ramp_start + RAMP_TIME
    write = ramp_end + RAMP_SETTLE
    stop = write + RELOCK_WINDOW
    ops = preset_ops(codes, skip=(4,)) + [(first, "w", RATIO, 4), (first + 4e-9, "w", MODE, ENABLE | TRACKING),
                                          (ramp_start - 0.5e-6, "r", CALK + 4), (ramp_start - 0.5e-6 + 4e-9, "r", CALF + 4),
                                          (write - 0.2e-6, "r", STEPS), (write, "w", RATIO, 4)]
    scenario = sim.Scenario(stop_s=stop, ops=ops,
                            temp_pwl=[(0.0, start_temp), (ramp_start, start_temp), (ramp_end, end_temp),
                                      (stop, end_temp)],
                            preset={"vctrl": params.vdd / 2, "c1": params.vdd / 2})
    trace = model.run(name, scenario)

    calk = last_read(trace, CALK + 4)
    if not calk & VALID:
        raise spice.SimulationError("%s: ratio 4 not calibrated before the ramp" % name)
    if trace.value_at("lock", ramp_start) != 1:
        print("%s: not locked when the ramp starts" % name, flush=True)
    lock = events(trace, "lock")
    lost = int(lock.at(ramp_start) != 0 and any(lock.changes(ramp_start, write)) and lock.at(write - 1e-9) == 0
               or bool(events(trace, "lol").rises(ramp_start, write)))
    clk_en = events(trace, "clk_en")
    if clk_en.high(ramp_start, write):
        _, periods = logic.tile_periods(trace.time, trace.f_ring, clk_en, params.gate_delay_cycles,
                                        ramp_start, write)
    else:
        periods = np.array([])
    edge = write_edge(params, write)
    ftrim = trace.value_at("ftrim", stop - 1e-9)
    kvco = trace.value_at("kvco", stop - 1e-9)
    fine = trace.value_at("fine", stop - 1e-9)
    figures = loop_figures(params, 4, ftrim, kvco, end_temp, c_var, fine=fine)
    return {"start_codes": (last_read(trace, CALF + 4) & 0x7F, calk & 0x07), "ftrim": ftrim, "kvco": kvco,
            "fine": fine,
            "steps": last_read(trace, STEPS), "min_period_s": float(periods.min()) if periods.size else None,
            "gated_s": logic.gated_time(clk_en, ramp_start, write), "relock": relock(trace, edge, stop),
            "lost": lost, "figures": figures}


def print_ramp(direction, ramp):
    """Figures of one temperature ramp."""
    start_temp, end_temp = RAMPS[direction]
    prefix = "ramp_%s_" % direction
    spice.figure(prefix + "c_per_us", (end_temp - start_temp) / (RAMP_TIME * 1e6))
    spice.figure(prefix + "start_ftrim", ramp["start_codes"][0])
    spice.figure(prefix + "start_kvco", ramp["start_codes"][1])
    spice.figure(prefix + "steps", ramp["steps"])
    spice.figure(prefix + "lost_lock", ramp["lost"])
    if ramp["lost"]:
        print("%s: the loop lost lock during the ramp" % prefix[:-1], flush=True)
    spice.figure(prefix + "ftrim", ramp["ftrim"])
    spice.figure(prefix + "kvco", ramp["kvco"])
    spice.figure(prefix + "fine", ramp["fine"])
    print_loop(prefix[:-1], ramp["figures"])
    if ramp["figures"] is not None:
        spice.figure(prefix + "kvco_n_ratio", ramp["figures"]["kvco_n"] / fit.KVCO_TARGET_PER_N)
    spice.figure(prefix + "clock_ran", 0 if ramp["min_period_s"] is None else 1)
    if ramp["min_period_s"] is None:
        print("%s: the tile clock never ran during the ramp" % prefix[:-1], flush=True)
    else:
        spice.figure(prefix + "min_period_ps", round(ramp["min_period_s"] * 1e12, 3))
    spice.figure(prefix + "gated_us", ramp["gated_s"] * 1e6)
    print_relock(prefix + "relock", ramp["relock"])


def print_ramps(ramps):
    """Each ramp that ran, then the worse of the two for the rows: the shortest tile period while
    clk_en is high and the longer relock. A ramp that did not run leaves those two unprinted."""
    for direction in RAMPS:
        spice.figure("ramp_%s_ran" % direction, 0 if ramps.get(direction) is None else 1)
        if ramps.get(direction) is not None:
            print_ramp(direction, ramps[direction])
    if any(ramps.get(direction) is None for direction in RAMPS):
        print("ramp: a ramp did not run, so neither ramp_min_period_ps nor ramp_relock_us is printed", flush=True)
        return
    periods = {d: r["min_period_s"] for d, r in ramps.items()}
    if all(value is not None for value in periods.values()):
        shortest = min(periods, key=periods.get)
        spice.figure("ramp_min_period_ps", round(periods[shortest] * 1e12, 3))
        print("ramp_min_period_ps lies on the %s ramp" % shortest, flush=True)
    relocks = {d: r["relock"] for d, r in ramps.items()}
    if any(value is None for value in relocks.values()):
        spice.figure("ramp_relock_us", RELOCK_WINDOW * 1e6)
        spice.figure("ramp_relock_settled", 0)
        print("ramp_relock: a ramp's relock did not settle within the %.0f us window" % (RELOCK_WINDOW * 1e6),
              flush=True)
    else:
        slowest = max(relocks, key=relocks.get)
        print_relock("ramp_relock", relocks[slowest])
        print("ramp_relock_us lies on the %s ramp" % slowest, flush=True)


def run_bench(corner, folder, pool):
    """Everything the bench prints but its CPU; returns the model and the fit."""
    build = pool.submit(sim.Build, folder / "model" / "build")

    # The ring is refitted at the codes the search and calibration would pick from the global fit.
    # The logic's own search can end a band away, so where the cold start on the refitted model
    # brings new codes the ring is measured there too and refitted once more.
    result = fit.fit_corner(corner, folder / "fit", pool=pool)
    model = Model(result.params, folder / "model", build.result())
    cold = model.collect(model.submit(pool, calibrate, "cold"))
    codes = cold["codes"]
    spice.figure("codes_moved", int(codes != result.codes))
    if codes != result.codes:
        print("the cold start on the refitted model chose %s, the prediction from the global fit %s"
              % (codes, result.codes), flush=True)
    # the calibration's codes need the band's level; the rows judge where the ratios run
    if fit.refit_codes(result, codes, tune=False):
        model.params = result.params
    params = result.params
    (folder / "params.json").write_text(params.to_json())
    for temp, fitted in zip(params.osc_temps, params.osc_kvco_fitted):
        print("ring at %g C: tuning cubics measured at KVCO %s, the others filled on the line in k between them"
              % (temp, ", ".join(map(str, fitted))), flush=True)

    # blocks
    spice.figure("i_up_ua", params.i_up * 1e6)
    spice.figure("i_dn_ua", params.i_dn * 1e6)
    spice.figure("reset_ps", params.reset_s * 1e12)
    spice.figure("delay_ref_ps", params.delay_ref_s * 1e12)
    spice.figure("delay_div_ps", params.delay_div_s * 1e12)
    for n, value in sorted(result.figures["div_latency"].items()):
        spice.figure("div_latency_n%d_ps" % n, value * 1e12)
    spice.figure("hold_r_ohm", params.hold_r)
    for k, value in sorted(result.c_var.items()):
        spice.figure("c_var_k%d_ff" % k, value * 1e15)
    spice.figure("osc_vdd_sens_per_v", params.osc_vdd_sens)
    spice.figure("osc_global_err_pct", result.global_error_pct)

    # cold start on the refitted model
    spice.figure("cal_time_us", cold["cal_time_s"] * 1e6)
    spice.figure("cal_fail", cold["cal_fail"])
    for ratio in fit.RATIOS:
        spice.figure("cal_ftrim_r%d" % ratio, codes[ratio][0])
        spice.figure("cal_kvco_r%d" % ratio, codes[ratio][1])

    # relock from the stored codes, each ratio's own search, the equal write after a supply step
    slow_run = model.submit(pool, slow_relock_run, codes)
    runs = model.collect(model.submit(pool, relock_run, codes))
    up, down = runs["up"], runs["down"]
    print_relock("relock_16_24", up)
    print_relock("relock_24_16", down)
    spice.figure("relock_us", (RELOCK_WINDOW if up is None or down is None else max(up, down)) * 1e6)
    spice.figure("supply_lock_before_write", runs["lock_before_write"])
    spice.figure("supply_searches", runs["searches"])
    print_relock("supply_relock", runs["supply"])

    # relock on the search's slow path, from codes restored at the far temperature end
    # A run that aborts twice or a search that cannot be read prints no slow_relock_us, so its row fails.
    try:
        print_slow_relock(model.collect(slow_run))
    except (spice.SimulationError, logic.LogicError) as error:
        print("slow_relock: no figures: %s" % str(error).splitlines()[0][-200:], flush=True)

    # bandwidth and margin where each ratio runs: the FTRIM of its own search, the stored KVCO
    running = {r: (f, k) for r, (f, k, _, _) in runs["running"].items()}
    if fit.refit_codes(result, running):
        print("the ratios run at codes away from those of the calibration: %s" % running, flush=True)
        model.params = params = result.params

    # the fallback and the two ramps run side by side on the model as refitted here
    fallback_run = model.submit(pool, fallback, codes)
    ramp_runs = {direction: model.submit(pool, temperature_ramp, codes, result.c_var, direction)
                 for direction in RAMPS}

    # the jitter budget's ring and pump runs at N = 24's position, beside the model's long runs
    jitter_position = tuple(int(runs["running"][4][n]) for n in (0, 1, 3))    # FTRIM, KVCO, fine
    jitter_run = pool.submit(jitter.measure_sources, corner, folder / "jitter", params, jitter_position)

    spice.figure("osc_fit_err_pct", params.osc_fit_err_pct)
    low, high = window.outer_trips(params.vdd)
    spice.figure("trip_low_v", low)
    spice.figure("trip_high_v", high)

    # each ratio where it runs at the corner's temperature (the position of its own search, the
    # stored KVCO), and at each other temperature of the fit at the codes and position the
    # calibration and search would pick there
    operating = {params.temp: {r: (f, k, n) for r, (f, k, _, n) in runs["running"].items()}}
    for temp in params.osc_temps:
        if temp != params.temp:
            operating[temp] = fit.searched_codes(params, temp)
    for ratio in fit.RATIOS:
        ftrim, kvco, locked, fine = runs["running"][ratio]
        spice.figure("ftrim_r%d" % ratio, ftrim)
        spice.figure("fine_r%d" % ratio, fine)
        spice.figure("kvco_r%d" % ratio, kvco)
        spice.figure("locked_r%d" % ratio, locked)
        for side, other in (("below", kvco - 1), ("above", kvco + 1)):
            if 0 <= other <= 7:
                print_loop("r%d_%s" % (ratio, side), loop_figures(params, ratio, ftrim, other, params.temp,
                                                                   result.c_var, fine=fine))
    table = {}
    for temp in sorted(operating):
        for ratio in fit.RATIOS:
            ftrim, kvco, fine = operating[temp][ratio]
            if temp != params.temp:
                spice.figure("ftrim_r%d_%s" % (ratio, fit._temp_name(temp)), ftrim)
                spice.figure("fine_r%d_%s" % (ratio, fit._temp_name(temp)), fine)
                spice.figure("kvco_r%d_%s" % (ratio, fit._temp_name(temp)), kvco)
            found = operating_figures(params, ratio, ftrim, kvco, temp, result.c_var, fine=fine)
            if found["lock"] is not None:
                spice.figure("r%d_%s_vlock_v" % (ratio, fit._temp_name(temp)), found["lock"]["vlock"])
                spice.figure("r%d_%s_inside" % (ratio, fit._temp_name(temp)), found["lock"]["inside"])
            for point in POINTS:
                name = point_name(ratio, temp, point)
                table[name] = print_point(name, found[point])
    print_worst(table)
    print_slope_errors(params, result.state["ring"], operating)

    # fallback: every segment on, the pump at the logic's isel of each ratio
    back = model.collect(fallback_run)
    spice.figure("fallback_kvco_scale", back["scale"])
    spice.figure("fallback_cal_fail", back["cal_fail"])
    spice.figure("fallback_r0_failed", int(back["failed"]))
    spice.figure("fallback_cal_high", back["high"])
    # at the other temperatures the fallback's search runs at KVCO 7
    fallback_codes = {params.temp: {r: (f, n) for r, (f, _, _, n) in back["running"].items()}}
    for temp in operating:
        if temp != params.temp:
            decided = {r: fit.last_decision(params, r, fit.CAL_KVCO, temp) for r in fit.RATIOS}
            fallback_codes[temp] = {r: (f, n) for r, (f, _, n) in decided.items()}
    for ratio in fit.RATIOS:
        ftrim, kvco, locked, fine = back["running"][ratio]
        spice.figure("fallback_isel_r%d" % ratio, back["isel"][ratio])
        spice.figure("fallback_ftrim_r%d" % ratio, ftrim)
        spice.figure("fallback_fine_r%d" % ratio, fine)
        spice.figure("fallback_kvco_r%d" % ratio, kvco)
        spice.figure("fallback_locked_r%d" % ratio, locked)
    table = {}
    for temp in sorted(fallback_codes):
        for ratio in fit.RATIOS:
            ftrim, fine = fallback_codes[temp][ratio]
            found = operating_figures(params, ratio, ftrim, fit.CAL_KVCO, temp, result.c_var, back["isel"][ratio],
                                      fine)
            for point in POINTS:
                name = point_name(ratio, temp, point)
                table[name] = print_point("fallback_" + name, found[point])
    print_worst(table, "fallback_")
    print_relock("fallback_relock_16_24", back["up"])
    print_relock("fallback_relock_24_16", back["down"])
    spice.figure("fallback_relock_us",
                 (RELOCK_WINDOW if back["up"] is None or back["down"] is None else max(back["up"], back["down"])) * 1e6)

    # temperature ramps with tracking
    # Where a ramp's run aborts twice in the co-simulation, the bench says so and prints none of
    # its figures, so the project rows on the ramps read no value and fail, and the figures above
    # still stand.
    ramps = {}
    for direction, task in ramp_runs.items():
        try:
            ramps[direction] = model.collect(task)
        except spice.SimulationError as error:
            print("ramp_%s: the model run failed twice, no figures: %s"
                  % (direction, str(error).splitlines()[0][-200:]), flush=True)
            ramps[direction] = None
    print_ramps(ramps)

    # jitter budget at N = 24, an estimate from simulated sensitivities and device noise
    sources = jitter_run.result()
    model.cpu += sources["cpu_s"]
    model.costs["jitter"] = sources["cpu_s"]
    jitter.report(params, sources, jitter_position, result.c_var, folder / "phase_noise.csv",
                  {point: worst_place(point_name(4, params.temp, point)) for point in POINTS})
    return model, result


def main():
    corner = spice.Corner()
    wall = time.time()
    with spice.Pool(spice.worker_count(JOBS)) as pool:
        model, result = run_bench(corner, corner.dir, pool)

    spice.figure("model_retries", model.retries)
    spice.figure("ring_points", result.points)
    spice.figure("cpu_measure_s", spice.cpu_seconds() - model.cpu)
    for name, value in model.costs.items():
        spice.figure("cpu_%s_s" % name, value)
    spice.figure("cpu_s", spice.cpu_seconds())
    fit.log("wall %.0f s" % (time.time() - wall))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, fit.FitError, logic.LogicError, ValueError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
