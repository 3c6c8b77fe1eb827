#!/usr/bin/env python3
"""Logic bench: the shipped controller closed around the behavioural loop."""

import multiprocessing
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import Params  # noqa: E402
from model.sim import REF_START, Build, Scenario, _ops_memory, simulate  # noqa: E402
from tintrim import logic, rtl, spice, window  # noqa: E402
from tintrim.logic import Events, LogicError  # noqa: E402
from tintrim.spice import SimulationError, cpu_seconds  # noqa: E402

# registers
RATIO, MODE, STATUS, FTRIM, KVCO, SEARCHES, STEPS, FINE = range(8)
CALK, CALF = 0x08, 0x10
ENABLE, AUTO_RELOCK, TRACKING = 1, 2, 4

SETUP_S = 40e-9
LOCK_LIMIT_S = 2e-6         # lock flag after release
SEARCH_S = 1.8e-6           # a binary search and the fine decisions, before the next step
FALLBACK_SEARCH_S = 2.8e-6  # a fast start's four steps, then the binary search and the fine decisions
CAL_S = 17.9e-6             # search and gain calibration of one ratio
READ_S = 0.4e-6             # from the end of a calibration to reading its codes

# R1: the target this fraction below the trial code's band, or above it where negative. The
# model's divider restart gives its first edge up to a ring period early, so a short window errs
# towards fast and the points just above the trial code are the ones that find it.
R1_SWEEP = {64: (0.07, 0.04, 0.01, -0.01, -0.015, -0.02, -0.03), 32: (0.07, 0.01, -0.01, -0.02)}

R2_ERRORS = (0.003, -0.003, 0.01, -0.01)
R3_WINDOW_CYCLES = (0, 8, 15)   # first, middle and last cycle of the first search window
KVCO_AT_ZERO = (0.45e9, 1.0e9)  # Hz/V at KVCO 0 and 6 GHz

WORKERS = 8                     # model runs at once, unless TINTRIM_JOBS says otherwise

# U4: the restarting write sampled on each of the last four edges before the search's final
# decision; the review's case is 2. Each case must lock at the newest ratio's band within
# RELOCK_S of the last write.
U4_EDGES_BEFORE = (1, 2, 3, 4)
RELOCK_S = 4e-6


def edge_time(cycle, fref):
    return REF_START + cycle / fref


class Run:
    """One model run and what the checks need from it."""

    def __init__(self, params, scenario, trace):
        self.params = params
        self.scenario = scenario
        self.trace = trace
        self.end = float(trace.time[-1])
        self.signal = {name: Events(changes[:, 0], changes[:, 1], name)
                       for name, changes in trace.events.items()}
        for name, signal in self.signal.items():
            if np.any(signal.values < 0):
                raise LogicError("%s is unknown at %.3f us" % (
                    name, signal.times[np.argmax(signal.values < 0)] * 1e6))
        self.signal["position"] = logic.position_events(self.signal["ftrim"], self.signal["fine"])

    def __getitem__(self, name):
        return self.signal[name]

    def read(self, addr, after=0.0, before=np.inf):
        found = [value for t, a, value in self.trace.reads if a == addr and after <= t < before]
        if not found:
            raise LogicError("no read of register 0x%02x between %.3f and %.3f us" % (addr, after * 1e6, before * 1e6))
        return found[0]

    def searches(self):
        """(start, release) of every search that released the loop."""
        return [(a, b) for a, b in self["busy"].high(0.0, self.end) if b < self.end]

    def ring_hz(self, t):
        return float(np.interp(t, self.trace.time, self.trace.f_ring))

    def lock_after(self, t):
        rises = self["lock"].rises(t)
        return rises[0] if rises else None


def model_run(params, scenario, folder, build):
    """One model run in a worker process; returns the run and its CPU seconds."""
    start = cpu_seconds()
    run = Run(params, scenario, simulate(params, scenario, folder, build=build))
    return run, cpu_seconds() - start


@dataclass
class Job:
    name: str
    params: Params = None
    scenario: Scenario = None
    after: str = None       # the run this one is made from
    make: object = None     # make(that run) gives (params, scenario), or None for no run


def worker_count(env=None):
    return spice.worker_count(WORKERS, env)


class Bench:
    def __init__(self, folder, workers=WORKERS):
        self.folder = Path(folder)
        self.workers = workers
        self.jobs = {}
        self.runs = {}
        self.failures = 0
        self.checks = 0
        self.cpu = {}
        self.notes = {}
        self.wall = 0.0

    def plan(self, name, params=None, scenario=None, after=None, make=None):
        if name in self.jobs:
            raise LogicError("run %s planned twice" % name)
        if (after is None) != (make is None) or (after is None) == (scenario is None):
            raise LogicError("run %s needs either a scenario or a run to make it from" % name)
        self.jobs[name] = Job(name, params, scenario, after, make)

    def execute(self, build, work=model_run):
        """Every planned run in the worker processes, the longest first.

        A run made from another is started once that one is back. Whatever a run raises is kept
        and raised again when a judge asks for the run, so a failed run ends the bench at that
        case, after the checks of the cases before it."""
        started = time.monotonic()
        ready = [job for job in self.jobs.values() if job.after is None]
        later = [job for job in self.jobs.values() if job.after is not None]
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=self.workers, mp_context=context) as pool:
            running = {}
            while ready or running:
                ready.sort(key=lambda job: job.scenario.stop_s)
                while ready and len(running) < self.workers:
                    job = ready.pop()
                    future = pool.submit(work, job.params, job.scenario, self.folder / job.name, build)
                    running[future] = job
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    job = running.pop(future)
                    try:
                        self.runs[job.name], self.cpu[job.name] = future.result()
                    except Exception as error:
                        self.runs[job.name] = error

                for job in [job for job in later if job.after in self.runs]:
                    later.remove(job)
                    source = self.runs[job.after]
                    if isinstance(source, BaseException):
                        self.runs[job.name] = SimulationError("%s not run: %s failed" % (job.name, job.after))
                        continue
                    try:
                        made = job.make(source)
                    except Exception as error:
                        self.runs[job.name] = error
                        continue
                    if made is not None:
                        job.params, job.scenario = made
                        ready.append(job)
        for job in later:
            self.runs[job.name] = SimulationError("%s not run: %s made no run" % (job.name, job.after))
        self.wall = time.monotonic() - started

    def run(self, name):
        """A finished run, or what it raised."""
        if name not in self.runs:
            raise LogicError("run %s was not made" % name)
        run = self.runs[name]
        if isinstance(run, BaseException):
            raise run
        return run

    def check(self, case, what, function, *args, **kwargs):
        """Counts one check; a check that cannot run fails."""
        self.checks += 1
        try:
            problems = function(*args, **kwargs)
        except (LogicError, SimulationError) as error:
            problems = ["could not judge: %s" % error]
        if problems:
            self.failures += 1
            print("FAIL %s %s: %s" % (case, what, "; ".join(problems)), flush=True)
        return not problems

    def done(self, case):
        print("case %s done in %.1f cpu s" % (case, self.cpu.get(case, 0.0)), flush=True)


# model variants

def measured_bands(params, factor=0.6):
    """The typical model with band steps of 1.8 % at 6 GHz, as the ring bench measures them (3 %
    in the typical model), code 25 kept at 6 GHz. With its 3 % bands a fine step is 60 mV of
    vctrl at KVCO 1, more than the tracking window holds."""
    def fixed(a0, row):
        return a0 + (1 - factor) * sum(row[b] for b in range(7) if (25 >> b) & 1)
    return replace(params, osc_a0=tuple(fixed(a0, row) for a0, row in zip(params.osc_a0, params.osc_a)),
                   osc_a=tuple(tuple(a * factor for a in row) for row in params.osc_a),
                   osc_fine=tuple(unit * factor for unit in params.osc_fine))


def scaled_ring(params, factor):
    """The ring's bands moved together: every fixed period term times factor."""
    return replace(params, osc_a0=tuple(a * factor for a in params.osc_a0),
                   osc_a=tuple(tuple(a * factor for a in row) for row in params.osc_a),
                   osc_fine=tuple(unit * factor for unit in params.osc_fine))


def scaled_gain(params, factor):
    return replace(params, osc_d=tuple(tuple(tuple(d * factor for d in row) for row in table)
                                       for table in params.osc_d))


def linear_gain(params):
    return replace(params, osc_d=tuple(tuple((row[0], 0.0, 0.0) for row in table) for table in params.osc_d))


def placed(params, ratio, trial, offset):
    """Ring moved so that the target lies offset below the trial code's band at vdd/2."""
    target = logic.ndiv(ratio) * params.fref
    return scaled_ring(params, (1 - offset) / target / params.period(trial, 0, params.vdd / 2))


def taps(params):
    """The gain calibration's taps, (high, low)."""
    return window.CAL_HIGH * params.vdd, window.CAL_LOW * params.vdd


def calibration_codes(params, ratio, code):
    high, low = taps(params)
    return logic.expected_kvco_codes(params.frequency(code, 7, high), params.frequency(code, 7, low),
                                     ratio, params.div_latency_s, fref=params.fref, vdd=params.vdd)


def stored(params):
    """What a calibration would store: {ratio: (KVCO, FTRIM)} at the band its search stops at."""
    codes = {}
    for ratio in range(5):
        code = logic.calibration_band(params, ratio)
        codes[ratio] = (min(calibration_codes(params, ratio, code)), code)
    return codes


def preset_ops(codes, at=SETUP_S):
    ops = []
    for ratio, (kvco, ftrim) in sorted(codes.items()):
        ops += [(at, "w", CALK + ratio, 0x80 | kvco), (at, "w", CALF + ratio, ftrim)]
    return ops


def start_ops(ratio, mode, at=SETUP_S):
    return [(at + 20e-9, "w", RATIO, ratio), (at + 30e-9, "w", MODE, mode)]


# shared checks

def judge_search(bench, case, run, start, release, ratio=None):
    """Position, release, residual and lock of one search; with ratio, the position against the
    rule and the binary part against the nearest band. Returns the divider's lead at release."""
    p = run.params
    if ratio is not None:
        kvco = int(run["kvco"].at(release))
        bench.check(case, "R1 final position", logic.search_position, run["position"].at(release),
                    logic.rule_position(p, ratio, kvco))
        bench.check(case, "R1 nearest position", logic.search_position, run["position"].at(release),
                    logic.ideal_position(p, ratio, kvco))
        bench.check(case, "R1 binary part", lambda: logic.search_code(
            logic.binary_trials(run["ftrim"], start, release)[-1], logic.ideal_code(p, ratio, kvco=kvco)))

    lead = []

    def release_check():
        problems, value = logic.release_problems(
            run.trace.ref_edges, run.trace.div_edges, release, run["cpen"], run["hold"], run.ring_hz(release),
            int(run["m"].at(release)), p.div_latency_s, p.fref)
        lead.append(value)
        return problems

    bench.check(case, "S2 release", release_check)
    bench.check(case, "R3 lock in 2 us", logic.rises_within, run["lock"], release, LOCK_LIMIT_S, run.end)
    locked = run.lock_after(release)
    if locked is not None:
        volts = logic.lock_voltage(run.trace.time, run.trace.c1, locked)
        bench.notes.setdefault("residual", []).append(logic.search_residual(volts, p.vdd))
        bench.check(case, "S5 residual", logic.residual_inside, volts, p.vdd, p.vwin_hyst_v)
    return lead[0] if lead else None


def gate_lead(params, ratio):
    """clk_en must fall this long before FTRIM moves: the gate's retiming and latch."""
    return (params.gate_delay_cycles + 1) / (logic.ndiv(ratio) * params.fref)


def judge_gate(bench, case, run, ratio):
    bench.check(case, "S3 clock gate", logic.clock_gate, run["position"], run["clk_en"], run["lock"], run["busy"],
                gate_lead(run.params, ratio))


# cases
#
# Each case plans its runs and returns the judge that checks them once every run is back, so
# that the checks come out in one order however the runs were spread over the workers.

def case_r1(bench, base):
    cases = []
    seed = 100
    for ratio in (0, 4):
        for trial, offsets in R1_SWEEP.items():
            for offset in offsets:
                seed += 1
                case = "R1_n%d_code%d_%+.1fpct" % (logic.ndiv(ratio), trial, -offset * 100)
                params = placed(base, ratio, trial, offset)
                ops = preset_ops(stored(params)) + start_ops(ratio, ENABLE)
                bench.plan(case, params, Scenario(stop_s=SETUP_S + SEARCH_S + LOCK_LIMIT_S, ops=ops, seed=seed))
                cases.append((case, ratio))

    def judge():
        leads = []
        for case, ratio in cases:
            run = bench.run(case)
            searches = run.searches()
            if bench.check(case, "R1 one search", logic.equals, "searches released", len(searches), 1):
                lead = judge_search(bench, case, run, *searches[0], ratio=ratio)
                if lead is not None:
                    leads.append(lead)
            judge_gate(bench, case, run, ratio)
            bench.done(case)
        bench.check("S2", "divider leading and lagging", logic.both_signs, leads, "lead of the divider at release")

    return judge


def case_r2(bench, base):
    codes = stored(base)
    cases = []
    for error in R2_ERRORS:
        ratio = 0 if error > 0 else 4
        case = "R2_%+.1fpct" % (error * 100)
        limit = logic.loss_of_lock_limit(error, base.fref)
        scenario = Scenario(stop_s=SETUP_S + SEARCH_S + 1.5 * limit + 0.5e-6,
                            ops=preset_ops(codes) + start_ops(ratio, ENABLE),
                            pin_hz=logic.ndiv(ratio) * base.fref * (1 + error), seed=200 + int(error * 1e4))
        bench.plan(case, base, scenario)
        cases.append((case, limit))

    def judge():
        for case, limit in cases:
            run = bench.run(case)
            searches = run.searches()
            if bench.check(case, "R2 released", logic.equals, "searches released", len(searches), 1):
                release = searches[0][1]
                bench.check(case, "R2 lock stays low", logic.stays_low, run["lock"], release, run.end)
                bench.check(case, "R2 loss of lock", logic.rises_within, run["lol"], release, limit, run.end)
                rises = run["lol"].rises(release)
                print("%s: lol %s, limit %.2f us" % (case, "rose %.2f us after release" % ((rises[0] - release) * 1e6)
                                                     if rises else "never rose", limit * 1e6))
            bench.done(case)

    return judge


def relock_ops(first, writes):
    """Ratio writes at the given times, with SEARCHES read before the first and at the end."""
    return [(first - 0.2e-6, "r", SEARCHES)] + [(t, "w", RATIO, r) for t, r in writes]


def first_window(run, write):
    """Rises of divrstb after a ratio write, and the reference cycles from the write to the first."""
    fref = run.params.fref
    rises = run["divrstb"].rises(write)
    if not rises:
        return rises, None
    write_cycle = int(np.ceil((write - REF_START) * fref - 1e-9))
    return rises, int(round((rises[0] - edge_time(write_cycle, fref)) * fref))


def in_window(base, codes, locked_at, delay):
    """Writes of 0 inside the first window of the search for 24, delay cycles after the write of 4."""
    writes, placed_at, t = [], [], locked_at
    for cycle in R3_WINDOW_CYCLES:
        first = int(np.ceil((t - REF_START) * base.fref - 1e-9))
        writes.append((edge_time(first, base.fref), 4))
        writes.append((edge_time(first + delay + cycle, base.fref), 0))
        placed_at.append((first + delay, cycle))
        t += 4e-6
    stop = t + 0.5e-6
    ops = preset_ops(codes) + start_ops(0, ENABLE | AUTO_RELOCK) + relock_ops(locked_at, writes)
    ops.append((stop - 0.1e-6, "r", SEARCHES))
    return writes, placed_at, stop, Scenario(stop_s=stop, ops=ops, seed=302)


def case_r3(bench, base):
    codes = stored(base)
    period = 1 / base.fref

    # plain relocks: write in lock
    relock = "R3_relock_S4_registers"
    locked_at = SETUP_S + SEARCH_S + LOCK_LIMIT_S
    writes = [(locked_at, 4), (locked_at + 4e-6, 0)]
    counted = locked_at + 8e-6
    ops = preset_ops(codes) + start_ops(0, ENABLE | AUTO_RELOCK) + relock_ops(locked_at, writes)
    ops.append((counted - 0.1e-6, "r", SEARCHES))
    more, equal_at, accepted_at, refused, pair, stop = register_ops(counted + 0.1e-6, base.fref)
    bench.plan(relock, base, Scenario(stop_s=stop, ops=ops + more, seed=301))

    # The in-window writes are placed from the first run's window delay, so this run waits for it.
    def make(run):
        delay = first_window(run, writes[0][0])[1]
        return None if delay is None else (base, in_window(base, codes, locked_at, delay)[3])

    case = "R3_in_window"
    bench.plan(case, after=relock, make=make)

    def judge():
        run = bench.run(relock)
        judge_relocks(bench, relock, run, writes, locked_at, counted)
        judge_registers(bench, relock, run, equal_at, accepted_at, refused)
        judge_pair(bench, relock, run, pair)
        rises, delay = first_window(run, writes[0][0])
        bench.check(relock, "R3 window found", logic.present, rises, "search window after the write")
        bench.done(relock)
        if delay is None:
            return

        window_writes, placed_at, window_stop, _ = in_window(base, codes, locked_at, delay)
        run = bench.run(case)
        for window, cycle in placed_at:
            bench.check(case, "R3 write in window cycle %d" % cycle, logic.window_holds, run["divrstb"],
                        edge_time(window, base.fref), cycle, period)
        judge_relocks(bench, case, run, window_writes, locked_at, window_stop)
        bench.done(case)

    return judge


def judge_relocks(bench, case, run, writes, locked_at, stop):
    before = run.read(SEARCHES, 0, writes[0][0])
    after = run.read(SEARCHES, stop - 0.2e-6)
    bench.check(case, "R3 one search a write", logic.search_count, before, after, len(writes))
    bench.check(case, "R3 no loss of lock", logic.stays_low, run["lol"], locked_at - 0.5e-6, run.end)
    ratio = int(run["m"].at(run.end))
    for start, release in run.searches():
        if writes[0][0] < release < stop:
            locked = run.lock_after(release)
            bench.check(case, "R3 lock in 2 us", logic.rises_within, run["lock"], release, LOCK_LIMIT_S, run.end)
            if locked is not None:
                bench.notes.setdefault("relock", []).append(locked - release)
    judge_gate(bench, case, run, ratio)


def cold_ops(extra_writes=()):
    """Cold start of every ratio, with the stored codes and STATUS read once it is over."""
    ops = start_ops(0, ENABLE | AUTO_RELOCK) + [(t, "w", RATIO, r) for t, r in extra_writes]
    read_at = SETUP_S + 5 * CAL_S + READ_S
    for ratio in range(5):
        ops += [(read_at, "r", CALK + ratio), (read_at, "r", CALF + ratio)]
    ops.append((read_at, "r", STATUS))
    return ops, read_at


def read_codes(run, after):
    return {addr: run.read(addr, after) for ratio in range(5) for addr in (CALK + ratio, CALF + ratio)}


def register_ops(t, fref):
    """An equal ratio write, ratios 5 to 7, an accepted write and two writes one cycle apart
    (U5), from time t in lock at ratio 0. Returns the ops, the times of the equal and accepted
    writes, the refused writes, the bus cycle of the first of the two and the end."""
    ops = [(t - 0.1e-6, "r", SEARCHES), (t, "w", RATIO, 0)]
    equal_at = t
    t += SEARCH_S + LOCK_LIMIT_S
    ops.append((t - 0.1e-6, "r", SEARCHES))
    refused = []
    for value in (5, 6, 7):
        ops += [(t, "w", RATIO, value), (t + 0.05e-6, "r", STATUS), (t + 0.06e-6, "r", RATIO),
                (t + 0.07e-6, "r", SEARCHES)]
        refused.append((t, value))
        t += 0.2e-6
    ops += [(t, "w", RATIO, 0), (t + 0.05e-6, "r", STATUS)]
    accepted_at = t
    # 4 and then 0 on the next cycle: the dispatch after the first already reads 0
    pair = int(np.ceil((t + SEARCH_S + LOCK_LIMIT_S - REF_START) * fref))
    ops += [(edge_time(pair, fref) - 0.1e-6, "r", SEARCHES), (edge_time(pair, fref), "w", RATIO, 4),
            (edge_time(pair + 1, fref), "w", RATIO, 0)]
    stop = edge_time(pair + 1, fref) + SEARCH_S + LOCK_LIMIT_S
    ops.append((stop - 0.1e-6, "r", SEARCHES))
    return ops, equal_at, accepted_at, refused, pair, stop


def judge_registers(bench, case, run, equal_at, accepted_at, refused):
    equal_before = run.read(SEARCHES, equal_at - 0.2e-6, equal_at)
    equal_after = run.read(SEARCHES, equal_at + 0.1e-6)
    bench.check(case, "S4 equal write searches", logic.search_count, equal_before, equal_after, 1)

    for t, value in refused:
        bench.check(case, "ratio %d refused" % value, logic.refused_ratio,
                    run.read(STATUS, t), run.read(RATIO, t), 0, run["m"].before(t), run["m"].at(t + 0.15e-6),
                    run.read(SEARCHES, refused[0][0] - 0.2e-6), run.read(SEARCHES, t))
        bench.check(case, "ratio %d keeps lock" % value, logic.stays_low, run["busy"], t - 0.01e-6, t + 0.15e-6)
    status = run.read(STATUS, accepted_at)
    bench.check(case, "error cleared by a good write", logic.status_flag, status, "error", 0)
    for start, release in run.searches():
        if release > equal_at:
            judge_search(bench, case, run, start, release)


def judge_pair(bench, case, run, pair):
    """Two ratio writes one cycle apart in lock at 0, of 4 and then 0: each starts a search of its
    own (SEARCHES advances by two), and the loop relocks at 0 from a search after the second."""
    fref = run.params.fref
    first, second = edge_time(pair, fref), edge_time(pair + 1, fref)
    # The loop opens on the edge the first write reaches the sequencer, and m never shows 4: the
    # dispatch on the next edge already reads the second write.
    bench.check(case, "U5 first write placed", logic.change_on_edge, run["busy"], first, 1,
                pair + logic.WRITE_TO_SEQUENCER, fref, REF_START)
    bench.check(case, "U5 second write on the next cycle", logic.stays_low, run["m"], first, run.end)
    bench.check(case, "U5 two writes one cycle apart, two searches", logic.search_count,
                run.read(SEARCHES, first - 0.2e-6, first), run.read(SEARCHES, second + 0.2e-6), 2)
    releases = [b for a, b in run.searches() if b > second]
    if bench.check(case, "U5 released after the second write", logic.present, releases, "release"):
        bench.check(case, "U5 fresh search after the second", lambda: logic.fresh_search(
            run["ftrim"], second, releases[0], run["divrstb"], expected_start(run, stored(run.params), 0, first)))
        bench.check(case, "U5 newest band", logic.search_position, run["position"].at(releases[0]),
                    logic.rule_position(run.params, 0, int(run["kvco"].at(releases[0]))))


def expected_start(run, codes, ratio, write):
    """Fast start code of the search for ratio that a write at time write starts in lock: the
    stored code moved by the running loop's offset from its own, both as the loop opened."""
    opens = run["busy"].rises(write)
    if not opens:
        raise LogicError("the loop never opened after the write at %.3f us" % (write * 1e6))
    running = int(run["m"].before(opens[0]))
    return logic.fast_start_code(codes[ratio][1], codes[running][1], run["position"].before(opens[0]))


def case_cold(bench, base):
    """The undisturbed cold start: R9's reference, and the code chosen at each ratio. Its judge
    returns the stored codes."""
    case = "cold_start"
    ops, read_at = cold_ops()
    stop = read_at + SEARCH_S + LOCK_LIMIT_S
    bench.plan(case, base, Scenario(stop_s=stop, ops=ops, seed=401))

    def judge():
        run = bench.run(case)
        codes = read_codes(run, read_at)
        bench.check(case, "cold start over", logic.status_flag, run.read(STATUS, read_at), "calibrating", 0)
        bench.check(case, "R9 cal_fail low", logic.stays_low, run["cal_fail"], 0, run.end)
        for ratio in range(5):
            calk, calf = codes[CALK + ratio], codes[CALF + ratio]
            if bench.check(case, "R6 code valid at N %d" % logic.ndiv(ratio), logic.equals, "CALK valid bit",
                           calk >> 7, 1):
                bench.check(case, "R6 code at N %d" % logic.ndiv(ratio), logic.code_choice, calk & 7,
                            calibration_codes(base, ratio, calf))
            print("%s: ratio %d stored KVCO %d at FTRIM %d" % (case, ratio, calk & 7, calf))
        for start, release in run.searches():
            if release > read_at - READ_S:
                judge_search(bench, case, run, start, release)
        judge_gate(bench, case, run, 0)
        bench.done(case)
        return codes

    return judge


def case_r9(bench, base):
    """Its judge takes the cold start's stored codes."""
    case = "R9_writes_in_cold_start"
    ops, read_at = cold_ops([(25e-6, 4), (60e-6, 0)])
    bench.plan(case, base, Scenario(stop_s=read_at + 0.2e-6, ops=ops, seed=402))

    def judge(undisturbed):
        run = bench.run(case)
        bench.check(case, "cold start over", logic.status_flag, run.read(STATUS, read_at), "calibrating", 0)
        bench.check(case, "R9 stored codes", logic.stored_codes, read_codes(run, read_at), undisturbed)
        bench.check(case, "R9 cal_fail low", logic.stays_low, run["cal_fail"], 0, run.end)
        bench.check(case, "R9 newest ratio", logic.equals, "m after the cold start", run["m"].at(run.end), 0)
        bench.done(case)

    return judge


def one_calibration(bench, case, params, ratio, seed, scale=1.0, released=False):
    """Enable with every ratio but one stored; returns the read time. With released, the run
    goes on through the search that follows and the release."""
    codes = stored(params)
    del codes[ratio]
    read_at = SETUP_S + CAL_S + READ_S
    ops = preset_ops(codes) + start_ops(ratio, ENABLE)
    ops += [(read_at, "r", CALK + ratio), (read_at, "r", CALF + ratio), (read_at, "r", STATUS)]
    stop = read_at + 0.2e-6
    if released:
        stop += SEARCH_S
        ops.append((stop - 0.1e-6, "r", STATUS))
    bench.plan(case, params, Scenario(stop_s=stop, ops=ops, seed=seed, kvco_scale=scale))
    return read_at


def boundary_ring(base, ratio, count):
    """A ring with a linear gain whose counts at KVCO 7 differ by exactly count, each count a
    little under half-way between integers so that the ring's phase cannot change it, at the band
    the calibration's search stops at. Returns (params, code), or (None, None)."""
    params = linear_gain(base)
    n = logic.ndiv(ratio)
    code = logic.ideal_code(params, ratio)
    fixed = params.period(code, 0, params.vdd / 2)
    per_hz = logic.CAL_WINDOW / (n * params.fref) - params.div_latency_s / n
    span = params.osc_d[0][7][0] * 2 * params.vdd / 14
    for low in range(logic.CAL_WINDOW - count, logic.CAL_WINDOW + 1):
        high_hz, low_hz = (low + count + 0.45) / per_hz, (low + 0.45) / per_hz
        ring = (1 / high_hz + 1 / low_hz) / 2 / fixed
        gain = (1 / high_hz - 1 / low_hz) / span
        trial = scaled_gain(scaled_ring(params, ring), gain)
        searched = predicted_search(trial, ratio)
        if searched is not None and calibration_codes(trial, ratio, searched) == {
                logic.kvco_code_for_count(count, fref=params.fref, vdd=params.vdd)}:
            return trial, searched
    return None, None


def predicted_search(params, ratio, kvco=7):
    """The band a calibration's search stops at, from the ring's exact counts at the hold tap;
    None when a decision is in doubt."""
    n = logic.ndiv(ratio)
    mid = window.taps(params.vdd)[0]

    def fast(code, volts, window):
        f = params.frequency(code, kvco, volts)
        exact = window * f / (n * params.fref) - f * params.div_latency_s / n
        if exact >= window + 0.05:
            return True
        if exact + 1.0 / n < window - 0.05:
            return False
        raise LogicError("decision at code %d in doubt" % code)

    try:
        base, code, decision = 0, 64, False
        for bit in range(6, -1, -1):
            code = base | (1 << bit)
            decision = fast(code, mid, 16 if bit >= 2 else 32)
            if decision:
                base = code
        if decision:
            while code < 127 and fast(code + 1, mid, 32):
                code += 1
            return code
        while code > 0 and not fast(code - 1, mid, 32):
            code -= 1
        return max(code - 1, 0)
    except LogicError:
        return None


def case_boundaries(bench, base):
    bounds = logic.count_boundaries(fref=base.fref, vdd=base.vdd)
    cases = []
    seed = 500
    for k, bound in enumerate(bounds):
        for side, count in (("below", int(np.floor(bound))), ("above", int(np.ceil(bound)))):
            seed += 1
            ratio = 4 if k % 2 == 0 else 0
            case = "R7_boundary_%d%d_%s" % (k, k + 1, side)
            params, code = boundary_ring(base, ratio, count)
            read_at = None
            if params is not None:
                read_at = one_calibration(bench, case, params, ratio, seed)
            cases.append((case, ratio, count, params, read_at, k + 1 if side == "below" else k))

    def judge():
        for case, ratio, count, params, read_at, wanted in cases:
            if params is None:
                bench.check(case, "R7 case placed", logic.present, [], "ring with a count difference of %d" % count)
                continue
            judge_calibration(bench, case, bench.run(case), params, ratio, read_at, code_wanted=wanted)
            bench.done(case)

    return judge


def case_r6(bench, base):
    cases = []
    seed = 520
    for kvco_hz in KVCO_AT_ZERO:
        seed += 1
        ratio = 4
        case = "R6_kvco_%.2f_ghz" % (kvco_hz / 1e9)
        code = logic.ideal_code(base, ratio)
        f = base.frequency(code, 0, base.vdd / 2)
        slope = -base.osc_d[0][0][0] * f * f
        params = scaled_gain(base, kvco_hz / slope)
        read_at = one_calibration(bench, case, params, ratio, seed)
        cases.append((case, ratio, params, read_at))

    def judge():
        for case, ratio, params, read_at in cases:
            judge_calibration(bench, case, bench.run(case), params, ratio, read_at)
            bench.done(case)

    return judge


def judge_calibration(bench, case, run, params, ratio, read_at, code_wanted=None):
    calk, calf, status = run.read(CALK + ratio, read_at), run.read(CALF + ratio, read_at), run.read(STATUS, read_at)

    print("%s: KVCO %d at FTRIM %d" % (case, calk & 7, calf))
    if not (bench.check(case, "calibration over", logic.status_flag, status, "calibrating", 0)
            and bench.check(case, "calibration stored", logic.equals, "CALK valid bit", calk >> 7, 1)):
        return
    allowed = calibration_codes(params, ratio, calf)
    if code_wanted is not None and not bench.check(case, "R7 case on its boundary", logic.equals,
                                                   "codes the count allows", allowed, {code_wanted}):
        return
    bench.check(case, "R7 code choice", logic.code_choice, calk & 7, allowed)


def case_fallback(bench, base):
    cases = []
    for case, ratio, scale, high in (("R8_forced_high", 4, 4.0, True), ("cal_fail_low", 0, 0.05, False)):
        read_at = one_calibration(bench, case, base, ratio, 600 + ratio, scale=scale, released=True)
        cases.append((case, ratio, high, read_at))

    def judge():
        for case, ratio, high, read_at in cases:
            run = bench.run(case)
            searches = [s for s in run.searches() if s[1] > read_at - CAL_S / 2]
            if bench.check(case, "fallback released", logic.present, searches, "release after the calibration"):
                release = searches[-1][1]
                bench.check(case, "fallback codes", logic.fallback, run["kvco"].at(release), run["isel"].at(release),
                            run.read(STATUS, run.end - 0.2e-6), high, logic.fallback_isel(ratio))
            bench.check(case, "cal_fail raised", logic.equals, "cal_fail", run["cal_fail"].at(run.end), 1)
            bench.done(case)

    return judge


def case_t5(bench, base):
    case = "T5_kvco_correction"
    codes = stored(base)
    presets = dict(codes)
    presets[0] = (codes[0][0], min(codes[0][1] + 30, 127))
    presets[4] = (codes[4][0], max(codes[4][1] - 25, 0))
    second = SETUP_S + SEARCH_S + 0.5e-6
    ops = preset_ops(presets) + start_ops(0, ENABLE) + [(second, "w", RATIO, 4)]
    bench.plan(case, base, Scenario(stop_s=second + FALLBACK_SEARCH_S + 0.3e-6, ops=ops, seed=701))

    def judge():
        run = bench.run(case)
        searches = run.searches()
        if bench.check(case, "T5 two searches", logic.equals, "searches released", len(searches), 2):
            for (start, release), ratio in zip(searches, (0, 4)):
                kvco, code = presets[ratio]
                final, seen = run["ftrim"].at(release), run["kvco"].at(release)
                bench.check(case, "T5 KVCO at N %d" % logic.ndiv(ratio), logic.kvco_correction, kvco, code,
                            final, seen)
        bench.done(case)

    return judge


TRACKING_CASE = "T2_T3_temperature_ramp"
TRACKING_SEED = 801
TRACKING_RATIO = 4


def tracking_start(base, mode=ENABLE | TRACKING):
    """The temperature ramp's start: every ratio stored, ratio 4 and mode written, the first
    search from the enable. The runs made from the ramp begin with exactly these ops."""
    return preset_ops(stored(base)) + start_ops(TRACKING_RATIO, mode)


def tracking_temps():
    locked_at = SETUP_S + SEARCH_S + LOCK_LIMIT_S
    # Heat through four faster steps, hold past the step-back time, then cool through five slower
    # ones. Three steps one way always carry into FTRIM once.
    return [(0, 25.0), (locked_at, 25.0), (locked_at + 6e-6, 55.0), (locked_at + 32e-6, 55.0),
            (locked_at + 36e-6, 20.0), (locked_at + 44e-6, 20.0)]


def case_tracking(bench, base):
    """Its judge returns the shortest tile clock period after lock and the time gated, or None."""
    case = TRACKING_CASE
    ratio = TRACKING_RATIO
    temps = tracking_temps()
    stop = temps[-1][0]
    ops = tracking_start(base) + [(stop - 0.1e-6, "r", STEPS), (stop - 0.09e-6, "r", FTRIM),
                                  (stop - 0.08e-6, "r", FINE)]
    bench.plan(case, base, Scenario(stop_s=stop, ops=ops, temp_pwl=temps, seed=TRACKING_SEED))

    def judge():
        run = bench.run(case)
        first = run.lock_after(0)
        steps = logic.tracking_steps(run["position"], run["busy"], first or 0)
        bench.check(case, "T2 no step back", logic.no_step_back, steps)
        bench.check(case, "T1 one-third steps", logic.one_code_steps, run["position"], run["busy"], first or 0)
        bench.check(case, "T1 carries both ways", logic.carried_both_ways, run["position"], run["busy"], first or 0)
        bench.check(case, "T3 clock back under 50 ps", logic.regate, run["clk_en"], steps, run.trace.ref_edges,
                    run.trace.div_edges)
        bench.check(case, "STEPS register", logic.equals, "STEPS", run.read(STEPS, stop - 0.2e-6), len(steps) % 256)
        position = int(run["position"].at(stop - 0.1e-6))
        bench.check(case, "FTRIM and FINE registers", logic.equals, "FTRIM and FINE",
                    (run.read(FTRIM, stop - 0.2e-6), run.read(FINE, stop - 0.2e-6)), (position // 3, position % 3))
        judge_gate(bench, case, run, ratio)

        if first is None:
            bench.check(case, "T3 lock", logic.present, [], "lock")
            bench.done(case)
            return None
        _, periods = logic.tile_periods(run.trace.time, run.trace.f_ring, run["clk_en"],
                                        run.params.gate_delay_cycles, first, run.end)
        gated = logic.gated_time(run["clk_en"], first, run.end)
        print("%s: %d tracking steps (%s), %d and %d carries" % (
            (case, len(steps), " ".join("%+d@%.1fus" % (d, t * 1e6) for t, d in steps))
            + logic.carries(run["position"], run["busy"], first or 0)))
        bench.done(case)
        return periods.min() if periods.size else None, gated

    return judge


# Fast start: a search for a ratio with a stored code starts from it, moved as far as the running
# loop had moved from its own calibration, and walks one-band steps to the flip.

FAST_SEED = 901
FAST_WARMED = 15e-6     # from lock at N = 16, through about five tracking steps of the warming
FAR_OFF = 12            # codes the stored FTRIM of ratio 4 is moved by for the fallback


def judge_fast_start(bench, case, run, codes, ratio, write, binary):
    """One fast start after a write in lock; returns the time from the write to lock, or None."""
    releases = [b for a, b in run.searches() if b > write]
    if not bench.check(case, "fast start released", logic.present, releases, "release after the write"):
        return None
    release = releases[0]
    start = expected_start(run, codes, ratio, write)
    bench.check(case, "fast start from code %d at N %d" % (start, logic.ndiv(ratio)), logic.fast_start,
                run["ftrim"], run["divrstb"], write, release, start, binary)
    temp = float(np.interp(release, *zip(*run.scenario.temp_pwl))) if run.scenario.temp_pwl else run.params.temp
    bench.check(case, "fast start position at N %d" % logic.ndiv(ratio), logic.search_position,
                run["position"].at(release), logic.rule_position(run.params, ratio, int(run["kvco"].at(release)), temp))
    bench.check(case, "R3 lock in 2 us", logic.rises_within, run["lock"], release, LOCK_LIMIT_S, run.end)
    locked = run.lock_after(release)
    print("%s: write at %.3f us, start code %d (stored %d), released %.3f us after it at (%d, %d)%s" % (
        case, write * 1e6, start, codes[ratio][1], (release - write) * 1e6, run["ftrim"].at(release),
        run["fine"].at(release), ", locked %.3f us after it" % ((locked - write) * 1e6) if locked else ", never locked"))
    return None if locked is None else locked - write


def ratio_writes(ops, fref):
    """(time, edge) of every RATIO write, edge the reference edge that ends its bus cycle, on
    which the registers take it. The bus cycles are the model driver's, one op a cycle."""
    _, cycles = _ops_memory(ops, fref)
    ordered = sorted(ops, key=lambda op: op[0])
    return [(op[0], cycle + 1) for op, (cycle, kind, addr) in zip(ordered, cycles)
            if kind == "w" and addr == RATIO]


def on_edge(t, fref, start=REF_START):
    """Index of the reference edge at time t, which must lie on one."""
    edge = logic.edge_index(t, fref, start)
    if abs(t - start - edge / fref) > 0.01 / fref:
        raise LogicError("%.6f us lies between reference edges" % (t * 1e6))
    return edge


def fast_release_cycles(ftrim, divrstb, searches, writes, fref, start=REF_START):
    """Reference cycles from the edge that takes a ratio write to the release of the search it
    starts, for every search whose first one-band step finds the flip. Such a search has four
    count windows: the start code, its neighbour, and the two fine decisions at the faster of the
    two and at that band or the next. searches are (open, release) and writes (time, edge).
    Returns (write time, cycles) pairs."""
    found = []
    edges = [edge for _, edge in writes]
    if any(not np.isfinite(t) for t, _ in writes) or np.any(np.diff(edges) <= 0):
        raise LogicError("write times are not finite or their edges not increasing")
    for opened, release in searches:
        if not (np.isfinite(opened) and np.isfinite(release) and opened < release):
            raise LogicError("search from %r to %r" % (opened, release))
        first, last = on_edge(opened, fref, start), on_edge(release, fref, start)

        # The write that this search serves is the last before the release, taken no earlier
        # than the edge before the one that opens the loop.
        served = [(t, edge) for t, edge in writes if first - 1 <= edge < last]
        if not served:
            continue
        write, edge = served[-1]
        seen = logic.trials(ftrim, divrstb, write, release)
        if len(seen) != 4 or abs(seen[1] - seen[0]) != 1 or seen[2] != min(seen[:2]) or seen[3] - seen[2] not in (0, 1):
            continue
        found.append((write, last - edge))
    return found


def release_counts(counted):
    """(cycles, [case of each fast start]) from (cycles, case, write) notes, fewest cycles first."""
    if not counted:
        raise LogicError("no fast start release counted")
    by_count = {}
    for cycles, case, _ in counted:
        by_count.setdefault(int(cycles), []).append(case)
    return sorted(by_count.items())


def note_release_cycles(bench, runs):
    """Keeps the release count of every fast start that finds the flip at its first step, over
    every run that came back."""
    def count():
        for case, run in sorted(runs.items()):
            if isinstance(run, BaseException):
                continue
            writes = ratio_writes(run.scenario.ops, run.params.fref)
            for write, cycles in fast_release_cycles(run["ftrim"], run["divrstb"], run.searches(), writes,
                                                     run.params.fref):
                bench.notes.setdefault("release_cycles", []).append((cycles, case, write))
        return []

    bench.check("fast", "fast start release count", count)


def case_fast_start(bench, base):
    codes = stored(base)
    locked_at = SETUP_S + SEARCH_S + LOCK_LIMIT_S

    # N = 16 warmed by tracking, then 24 and back to 16
    moved = "fast_start_16_24_16"
    first = locked_at + FAST_WARMED
    second = first + RELOCK_S
    stop = second + RELOCK_S
    ops = preset_ops(codes) + start_ops(0, ENABLE | TRACKING) + [(first - 0.2e-6, "r", SEARCHES),
                                                                (first, "w", RATIO, 4), (second, "w", RATIO, 0),
                                                                (stop - 0.1e-6, "r", SEARCHES)]
    temps = [(0, 25.0), (locked_at, 25.0), (locked_at + 6e-6, 50.0), (stop, 50.0)]
    bench.plan(moved, base, Scenario(stop_s=stop, ops=ops, temp_pwl=temps, seed=FAST_SEED))

    # the stored code of N = 24 far off: four steps find no flip and the binary search runs
    far = "fast_start_far_off"
    far_at = locked_at + 0.5e-6
    wrong = dict(codes)
    wrong[4] = (codes[4][0], min(codes[4][1] + FAR_OFF, 127))
    ops = preset_ops(codes) + start_ops(0, ENABLE) + [(far_at - 0.1e-6, "w", CALF + 4, wrong[4][1]),
                                                      (far_at, "w", RATIO, 4)]
    bench.plan(far, base, Scenario(stop_s=far_at + FALLBACK_SEARCH_S + LOCK_LIMIT_S, ops=ops, seed=FAST_SEED + 1))

    def judge():
        run = bench.run(moved)
        steps = logic.tracking_steps(run["position"], run["busy"], run.lock_after(0) or 0, first)
        bench.check(moved, "tracking before the first write", logic.present, steps, "tracking step")
        bench.check(moved, "start code moved by tracking", lambda: [] if expected_start(run, codes, 4, first)
                    != codes[4][1] else ["fast start at the stored code %d" % codes[4][1]])
        for write, ratio in ((first, 4), (second, 0)):
            relock = judge_fast_start(bench, moved, run, codes, ratio, write, binary=False)
            if relock is not None:
                bench.notes.setdefault("fast_relock", []).append(relock)
        bench.check(moved, "one search a write", logic.search_count, run.read(SEARCHES, 0, first),
                    run.read(SEARCHES, stop - 0.2e-6), 2)
        judge_gate(bench, moved, run, 0)
        bench.done(moved)

        run = bench.run(far)
        judge_fast_start(bench, far, run, wrong, 4, far_at, binary=True)
        judge_gate(bench, far, run, 4)
        bench.done(far)

    return judge


# U4 and U5: writes raced against the controller's decisions. Each case is a run made from the
# temperature ramp: the same ring, seed and ops up to its write, which is placed on an edge that
# the ramp's trace gives, so that its trace follows the ramp's exactly until the write lands.

CONTROLS = ("ftrim", "fine", "kvco", "m", "vtap", "divrstb", "busy", "clk_en", "lock", "lol")


def judge_placement(bench, case, run, source, before):
    """The made run follows its source run up to time before."""
    bench.check(case, "follows the source run", lambda: logic.same_events(
        [run[name] for name in CONTROLS], [source[name] for name in CONTROLS], before)
        + logic.same_edges(run.trace.div_edges, source.trace.div_edges, before))


def u4_decision(source):
    """Edge of the final decision of the ramp's first search, from the search schedule."""
    searches = source.searches()
    if not searches:
        raise LogicError("%s released no search" % TRACKING_CASE)
    return logic.final_decision(source["divrstb"], source["vtap"], searches[0][1], source.params.fref, REF_START)


def u4_write(base, source, before):
    """(bus cycle, time) of a write sampled `before` edges ahead of the ramp's first final decision."""
    cycle = u4_decision(source) - before - 1
    return cycle, edge_time(cycle, base.fref)


def u4_scenario(base, write, mode):
    """The ramp's start with mode, then ratio 3 written at time write; at 25 C to the end."""
    stop = write + RELOCK_S + 0.3e-6
    ops = tracking_start(base, mode) + [(write - 0.1e-6, "r", SEARCHES), (write, "w", RATIO, 3),
                                        (stop - 0.1e-6, "r", SEARCHES)]
    temps = tracking_temps()[:2]
    return Scenario(stop_s=stop, ops=ops, temp_pwl=temps + [(max(stop, temps[-1][0] + 1e-9), 25.0)],
                    seed=TRACKING_SEED)


def case_u4(bench, base):
    """A write of 3 during the first search of 4, sampled on each of the last four edges before
    its final decision, with auto-relock on and off."""
    cases = []
    for mode, relock in ((ENABLE, "off"), (ENABLE | AUTO_RELOCK, "on")):
        for before in U4_EDGES_BEFORE:
            case = "U4_write_%d_before_decision_relock_%s" % (before, relock)

            def make(source, before=before, mode=mode):
                return base, u4_scenario(base, u4_write(base, source, before)[1], mode)

            bench.plan(case, after=TRACKING_CASE, make=make)
            cases.append((case, before))

    def judge():
        ratio = 3
        for case, before in cases:
            run, source = bench.run(case), bench.run(TRACKING_CASE)
            cycle, write = u4_write(base, source, before)
            judge_placement(bench, case, run, source, edge_time(cycle + 1, base.fref))
            bench.check(case, "U4 write sampled %d edges before the decision" % before, logic.change_on_edge,
                        run["m"], write, ratio, cycle + logic.WRITE_TO_DISPATCH, base.fref, REF_START)
            releases = [b for a, b in run.searches() if b > write]
            if bench.check(case, "U4 released after the write", logic.present, releases, "release after the write"):
                release = releases[0]
                bench.check(case, "U4 fresh search", logic.fresh_search, run["ftrim"], write, release)
                rule = logic.rule_position(base, ratio, int(run["kvco"].at(release)))
                bench.check(case, "U4 newest ratio", logic.equals, "m at the release", run["m"].at(release), ratio)
                bench.check(case, "U4 newest band", logic.search_position, run["position"].at(release), rule)
            bench.check(case, "U4 lock within 4 us", logic.relocks_within, run["lock"], write, RELOCK_S, run.end)
            bench.check(case, "U4 no loss of lock", logic.stays_low, run["lol"], write, run.end)
            bench.check(case, "U4 one search a write", logic.search_count, run.read(SEARCHES, 0, write),
                        run.read(SEARCHES, write), 1)
            judge_gate(bench, case, run, ratio)
            locked = run.lock_after(write)
            print("%s: write sampled on edge %d, decision on edge %d; %s" % (
                case, cycle + 1, u4_decision(source),
                "released %.3f us after it at FTRIM %d, m %d%s" % (
                    (releases[0] - write) * 1e6, run["ftrim"].at(releases[0]), run["m"].at(releases[0]),
                    ", locked %.3f us after it" % ((locked - write) * 1e6) if locked else ", never locked")
                if releases else "no release"))
            bench.done(case)

    return judge


def u5_write(base, source):
    """(bus cycle, time, decision edge) of an equal write sampled on the edge of the ramp's first
    tracking decision."""
    first = source.lock_after(0)
    if first is None:
        raise LogicError("%s never locked" % TRACKING_CASE)
    decision = logic.tracking_decision(source["position"], source["busy"], source["clk_en"], first,
                                       source.params.fref, REF_START)
    cycle = decision - 1
    return cycle, edge_time(cycle, base.fref), decision


def case_u5_tracking(bench, base):
    """An equal ratio write sampled on the edge of a tracking decision: STEPS must count only the
    steps that reach FTRIM."""
    case = "U5_write_on_tracking_decision"

    def make(source):
        _, write, _ = u5_write(base, source)
        stop = write + RELOCK_S + 0.3e-6
        ops = tracking_start(base) + [(write - 0.1e-6, "r", STEPS), (write - 0.09e-6, "r", SEARCHES),
                                      (write, "w", RATIO, TRACKING_RATIO),
                                      (stop - 0.1e-6, "r", STEPS), (stop - 0.09e-6, "r", SEARCHES)]
        return base, Scenario(stop_s=stop, ops=ops, temp_pwl=tracking_temps(), seed=TRACKING_SEED)

    bench.plan(case, after=TRACKING_CASE, make=make)

    def judge():
        run, source = bench.run(case), bench.run(TRACKING_CASE)
        cycle, write, decision = u5_write(base, source)
        judge_placement(bench, case, run, source, edge_time(cycle + 1, base.fref))
        bench.check(case, "U5 write sampled on the tracking decision", logic.change_on_edge, run["busy"],
                    write, 1, cycle + logic.WRITE_TO_SEQUENCER, base.fref, REF_START)
        before, after = write - 0.1e-6, run.end - 0.1e-6
        steps = logic.tracking_steps(run["position"], run["busy"], before, after)
        bench.check(case, "U5 STEPS counts steps applied", logic.steps_counted, run.read(STEPS, before - 1e-9, write),
                    run.read(STEPS, after - 1e-9), steps)
        bench.check(case, "U5 one search for the write", logic.search_count, run.read(SEARCHES, before, write),
                    run.read(SEARCHES, after), 1)
        releases = [b for a, b in run.searches() if b > write]
        if bench.check(case, "U5 released after the write", logic.present, releases, "release after the write"):
            bench.check(case, "U5 fresh search", lambda: logic.fresh_search(
                run["ftrim"], write, releases[0], run["divrstb"], expected_start(run, stored(base), TRACKING_RATIO, write)))
        bench.check(case, "U5 relock within 4 us", logic.relocks_within, run["lock"], write, RELOCK_S, run.end)
        judge_gate(bench, case, run, TRACKING_RATIO)
        print("%s: write on edge %d sampled on the decision's edge %d; %d tracking steps after it" % (
            case, cycle, decision, len(steps)))
        bench.done(case)

    return judge


GROUPS = ["cold", "r1", "r2", "r3", "r6", "fallback", "tracking", "u4", "u5", "fast", "boundaries"]

# The sweep of every count boundary takes 14 calibrations, about 10 CPU minutes, so it runs only
# when named.
LONG = ["boundaries"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SimulationError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    base = measured_bands(Params.typical())

    groups = sys.argv[1:] or [name for name in GROUPS if name not in LONG]
    wrong = [name for name in groups if name not in GROUPS]
    if wrong:
        raise LogicError("unknown case groups %s, known: %s" % (" ".join(wrong), " ".join(GROUPS)))
    for name in GROUPS:
        if name not in groups:
            print("case group %s not run" % name)

    workers = worker_count()
    unknown = rtl.reset_unknown_outputs(work=folder / "reset")

    # plan every run, then judge in this order
    bench = Bench(folder, workers)
    judges = []
    if "cold" in groups:
        cold, r9 = case_cold(bench, base), case_r9(bench, base)
        judges.append(lambda: r9(cold()))
    for name, case in (("r1", case_r1), ("r2", case_r2), ("r3", case_r3), ("r6", case_r6),
                       ("fast", case_fast_start), ("boundaries", case_boundaries)):
        if name in groups:
            judges.append(case(bench, base))
    if "fallback" in groups:
        judges += [case_fallback(bench, base), case_t5(bench, base)]
    outcome = {}
    # the U4 and U5 runs are made from the temperature ramp
    if {"tracking", "u4", "u5"} & set(groups):
        tracking = case_tracking(bench, base)
        if "tracking" in groups:
            judges.append(lambda: outcome.update(tile=tracking()))
    if "u4" in groups:
        judges.append(case_u4(bench, base))
    if "u5" in groups:
        judges.append(case_u5_tracking(bench, base))

    # The d_cosim library is built here once, because workers building it side by side would
    # write over each other's Verilator objects.
    bench.execute(Build(folder / "build"))
    for judge in judges:
        judge()

    if "fast" in groups:
        started = cpu_seconds()
        note_release_cycles(bench, bench.runs)
        print("fast start release counts taken in %.2f cpu s" % (cpu_seconds() - started))
        bench.check("fast", "fast start release counted", logic.present, bench.notes.get("release_cycles", []),
                    "fast start that finds the flip at its first step")

    spice.figure("failures", bench.failures)
    spice.figure("checks", bench.checks)
    spice.figure("unknown_outputs", unknown)
    residual = bench.notes.get("residual")
    if residual:
        spice.figure("search_residual_mv", max(residual) * 1e3)
    relock = bench.notes.get("relock")
    if relock:
        spice.figure("relock_lock_us", max(relock) * 1e6)
    fast = bench.notes.get("fast_relock")
    if fast:
        spice.figure("fast_start_relock_us", max(fast) * 1e6)
    counted = bench.notes.get("release_cycles")
    if counted:
        counts = release_counts(counted)
        for value, cases in counts:
            print("fast start release: %d cycles from the edge that takes the write, in %d fast starts (%s)" % (
                value, len(cases), ", ".join(sorted(set(cases)))))
        spice.figure("release_cycles", counts[-1][0])
        spice.figure("release_cycles_min", counts[0][0])
        spice.figure("release_counted", len(counted))
    tile = outcome.get("tile")
    if tile and tile[0] is not None:
        spice.figure("min_tile_period_ps", tile[0] * 1e12)
        spice.figure("tile_overclock_ppm", (1 / (logic.ndiv(4) * base.fref) / tile[0] - 1) * 1e6)
        spice.figure("gated_us", tile[1] * 1e6)
    spice.figure("runs", len(bench.cpu))
    spice.figure("workers", workers)
    spice.figure("wall_s", bench.wall)
    spice.figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, LogicError, rtl.RtlError) as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
