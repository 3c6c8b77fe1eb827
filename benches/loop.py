#!/usr/bin/env python3
"""Closed-loop bench at one corner and divide ratio: the two-run form, and the model against it."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sim  # noqa: E402
from model.params import Params  # noqa: E402
from tintrim import agree, fit, measure, ring, spice, window  # noqa: E402

FREF = 250e6
PHASE_STEP = 100e-12      # reference starts this much early
REF_STEP = 100e-12        # reference later by this once settled
KVCO_TARGET_PER_N = 44e6  # calibrated Kvco/N, Hz/V
SETTLE_TIME = 0.3e-6
LOCK_CYCLES = 25
TRAN_CYCLES = 10
C1_NODE = "c1t"           # top plate of C1, a port of lf
SEED = 1                  # ring start phase of the model's oscillator
MODEL_OPS_AT = 40e-9      # model: bus writes once the logic is out of reset
MODEL_STEP_AT = 4e-6      # model: search, release and lock flag (352 cycles) come well before this
MODEL_PRE_CYCLES = 50
ENABLE = 30e-9            # pump enabled once bias and pump have settled from power-up
RELEASE = 0.1e-9          # divider reset released with the ring running
STEP_AT = ENABLE + 2e-9 + SETTLE_TIME + LOCK_CYCLES / FREF
# 10 GOhm from every node to ground gives nodes held by leakage alone a defined
# conductance (35 pA at mid-supply, 0.01 ps of phase error). Where the transistor run
# stalls, it is repeated with the next settings in turn; the bench prints which ran.
# The settling run keeps its steps at 2 ps from 30 ps before each divider edge (the
# oscillator's own bound) until 150 ps after each reference or divider edge (the step
# guard), and at most 100 ps elsewhere: a longer step that lands in the detector's or the
# drivers' switching never converges again. A shorter hold moved the response at ss_hot.
SETTLE_STEP = (2e-12, 100e-12, 30e-12)   # fine, coarse, lead before a divider edge
SETTLE_HOLD = 150e-12
SETTLE_RELTOL = 1e-3
# The 1 GOhm shunt comes second because ff_cold finds its operating point only with it.
TRAN_ATTEMPTS = [".option rshunt=1e10", ".option rshunt=1e9", ".option rshunt=1e13"]


def driver(name, source, out, fins=2):
    """Two transistor inverters: a clock with real edges into a block input."""
    mid = "%s_mid" % name
    return (spice.inverter(name + "1", mid, source, fins, "vdrv") + spice.inverter(name + "2", out, mid, fins, "vdrv")
            + ["Cw_%s %s 0 {0.15f*wscale*cspread}" % (mid, mid)])


def ref_source(name, first_edge):
    """250 MHz reference with 20 ps edges whose first rising edge is at first_edge."""
    period = 1 / FREF
    delay = first_edge % period
    return "V%s %s 0 pulse(0 {vdd} %.6g 20p 20p %.6g %.6g)" % (
        name, name, delay - 10e-12, period / 2 - 20e-12, period)


def ref_stepped(name, first_edge, stop, step_at, step):
    """The reference of ref_source as a PWL, every cycle rising after step_at moved by step."""
    period = 1 / FREF
    rises = first_edge + period * np.arange(-np.floor(first_edge / period), np.ceil(stop / period))
    rises = rises[(rises >= 10e-12) & (rises < stop)]
    rises = rises + np.where(rises > step_at, step, 0.0)
    points = ["0 0"]
    for rise in rises:
        for at, high in ((-10e-12, 0), (10e-12, 1), (period / 2 - 10e-12, 1), (period / 2 + 10e-12, 0)):
            points.append("%.6g %s" % (rise + at, "{vdd}" if high else "0"))
    lines = ["V%s %s 0 pwl(" % (name, name)]
    lines += ["+ %s" % " ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    lines.append("+ )")
    return "\n".join(lines)


def power_up():
    """Supplies ramping up in 1 ns, for a run that starts from rest (uic).

    The operating point of the detector, pump and filter is not found at the cold
    corners, and one with up or dn asserted pulls the pump's dummy node to a rail,
    so the settling run powers up instead, with the pump off until ENABLE.
    """
    return "Vdd vdd 0 pwl(0 0 1n {vdd})\nVdrv vdrv 0 pwl(0 0 1n {vdd})\n"


def enable(at):
    """cpen rising at `at` with a real edge, between reference edges."""
    return ["Ven ensrc 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (at, at + 20e-12), "Rcpen ensrc cpen 1k"]


def static(net, high):
    """A static control level through a source resistance."""
    return "R%s %s %s 1k" % (net, net, "vdd" if high else "0")


def last_decision(corner, sweep, ndiv, code, kvco, latency):
    """The controller's last search decisions on the ring from code, the band nearest the target
    at the hold tap: (FTRIM, fine, flip, fine margins), each decision by its count
    (fit.searched_position)."""
    taps = window.taps(corner.vdd)
    vctrl = {"hold": taps[0], "fine": taps[3]}

    def frequency(ftrim, tap, fine):
        point = (ftrim, kvco, vctrl[tap]) + ((fine,) if fine else ())
        (value,) = sweep([point])
        return value

    return fit.searched_position(frequency, ndiv, code, latency, FREF, ring.CODES)


def fine_margin_ppm(margins):
    """The fine decision nearest its count's edge: the smaller |margin| of the two, in ppm."""
    if margins is None or len(margins) != 2 or not all(np.isfinite(m) for m in margins):
        raise ValueError("two finite fine margins expected, not %r" % (margins,))
    return 1e6 * min(abs(m) for m in margins)


def divider_latency(corner, folder, ndiv):
    """The divider's restart latency at ndiv, and the CPU seconds it took."""
    start = spice.cpu_seconds()
    # the divider deck runs this N alone, so every ratio of the loop gets its own latency
    latency = fit.measure_divider_at(corner, folder, [ndiv])[ndiv]
    return latency, spice.cpu_seconds() - start


def tuning_fit(sweep, ftrim, kvco, fine, points=5):
    """Fit of f(vctrl) over the tuning window at one code and fine code."""
    middle = sweep.corner.vdd / 2
    vctrl = np.linspace(middle - ring.WINDOW, middle + ring.WINDOW, points)
    return ring.fit_tuning(vctrl, sweep([(ftrim, kvco, v, fine) for v in vctrl]))


def choose_codes(corner, ndiv, sweep, latency):
    """Band search, gain calibration at KVCO 7, the search's fine decisions, lock voltage.

    latency() gives the divider's restart latency at ndiv, which the search's counts take.
    """
    target = ndiv * FREF

    # search with the reset KVCO code, calibrate, search again with the chosen code
    ftrim = ring.find_code(sweep, target, kvco=3)
    step = corner.vdd / 14
    high, low = sweep([(ftrim, 7, corner.vdd / 2 + step), (ftrim, 7, corner.vdd / 2 - step)])
    kvco7 = (high - low) / (2 * step)
    scaled = [abs(kvco7) * (3 + k) / 10 / ndiv for k in range(8)]
    kvco = int(np.argmin([abs(s - KVCO_TARGET_PER_N) for s in scaled]))
    hold = window.taps(corner.vdd)[0]
    nearest = ring.find_code(sweep, target, kvco=kvco, vctrl=hold)
    ftrim, fine, flip, margins = last_decision(corner, sweep, ndiv, nearest, kvco, latency())
    curve = tuning_fit(sweep, ftrim, kvco, fine)
    vlock = ring.vctrl_for(curve, target)
    return {"ftrim": ftrim, "fine": fine, "kvco": kvco, "vlock": vlock, "fit": curve, "flip": flip,
            "margins": margins, "kvco_hz_v": ring.gain(curve, vlock), "kvco7_hz_v": kvco7}


def controls(ftrim, kvco, ndiv, fine=0):
    """Static controls of the loop in normal operation; cpen comes from enable()."""
    lines = []
    for bit in range(7):
        lines.append(static("ftrim%d" % bit, (ftrim >> bit) & 1))
    for bit in range(2):
        lines.append(static("fine%d" % bit, (fine >> bit) & 1))
    for bit in range(3):
        lines.append(static("kvco%d" % bit, (kvco >> bit) & 1))
    m = ndiv // 2 - 8
    for bit in range(3):
        lines.append(static("m%d" % bit, (m >> bit) & 1))
    for net, high in (("hold", 0), ("vtap0", 0), ("vtap1", 0), ("isel0", 0), ("isel1", 0)):
        lines.append(static(net, high))
    return lines


def model_params(corner, ndiv, codes, folder, ring_runs, latency):
    """Params at this corner from the blocks' own decks and the divider's latency at ndiv.

    The loop runs at one temperature, so the ring is fitted there alone (fit.fit_ring), over the
    global points and five vctrl points at the loop's codes, which are weighted, most of all the
    flip's two bands at vdd/2, where the search's fine decisions read the ring; the loop's KVCO
    code gets a tuning cubic of its own. ring_runs holds the ring's runs of the code choice, and
    the operating points are among them.
    """
    ftrim, kvco, fine = codes["ftrim"], codes["kvco"], codes["fine"]
    blocks = fit.filter_values(corner)
    blocks.update(fit.measure_pump(corner, folder))
    blocks["hold_r"], _ = fit.hold_resistance(corner, folder, blocks["c1"], blocks["c2"])
    c_var = fit.varactor_load(corner, folder, ftrim, [kvco], corner.temp)[kvco]

    points, freqs = fit.global_points(ring_runs, corner.temp)
    # The codes either side of the loop's own are weighted too: the search's last one-band steps
    # and its fine decisions run there, and the global points alone left the LSB's period 5 times
    # too large at tt, so the model's search ended a band and a third from the ring's.
    neighbours = {n: (code, kvco) for n, code in enumerate(range(ftrim - 2, ftrim + 3))
                  if 0 <= code < ring.CODES}
    operating = fit.operating_points(neighbours)
    operating_freqs = ring_runs(corner.temp, operating)
    weights = [1.0] * len(points) + fit.decision_weights(operating, {codes["flip"], codes["flip"] + 1})
    a0, a, d = fit.fit_ring(points + operating, list(freqs) + list(operating_freqs), weights)
    error = float(np.max(np.abs(fit.errors_pct((a0, a, d), operating, operating_freqs))))
    fine_points = fit.fine_points({(ftrim, kvco)})
    unit = fit.fine_unit(fine_points, ring_runs(corner.temp, fine_points))

    # Both runs here hold the ring's supply at vdd, where the supply term is zero whatever
    # its slope, so the slope is not measured.
    params = Params(vdd=corner.vdd, fref=FREF, temp=corner.temp, osc_temps=(corner.temp,),
                    osc_a0=(a0,), osc_a=(a,), osc_d=(d,), osc_kvco_fitted=(fit.cubic_codes(points + operating),),
                    osc_vdd_sens=0.0,
                    osc_fit_err_pct=error, c_var=c_var, div_latency_s=latency, osc_fine=(unit,), **blocks)
    vlock = fit.lock_voltage(params, ftrim, kvco, ndiv * FREF, corner.temp, fine)
    if abs(vlock - corner.vdd / 2) > ring.WINDOW:
        raise fit.FitError("the fitted ring locks at %.4g V, outside the tuning window" % vlock)
    return params, vlock


def oscillator(params, codes, ndiv, out):
    """The model's ring and divider at the loop's codes, from time 0.

    Returns the time of a divider rising edge at the preset voltage, the deck lines and
    the .control lines that load the oscillator.
    """
    lines, control = sim.osc_lines(params, "xosc", "vctrl", out, codes["ftrim"], codes["kvco"], ndiv,
                                   SEED, codes["osdi"], step=SETTLE_STEP, fine=codes["fine"])
    phase = re.search(r"\bphi0=(\S+)", "\n".join(lines))
    if not phase:
        raise spice.SimulationError("no start phase in the oscillator's model line")
    # theta = fref t + (phi0 - f latency) / N, and the divider rises where theta crosses 1
    f = params.frequency(codes["ftrim"], codes["kvco"], codes["vstart"], fine=codes["fine"])
    first = (1 - (float(phase.group(1)) - f * params.div_latency_s) / ndiv) / FREF
    return first, lines, [control]


def model_run(params, codes, ndiv, build, folder):
    """The model with the shipped logic: codes preset as calibrated, enable, search and lock,
    then the reference step."""
    ratio = ndiv // 2 - 8
    ops = []
    for other in range(5):
        ops += [(MODEL_OPS_AT, "w", 0x08 + other, 0x80 | codes["kvco"]),
                (MODEL_OPS_AT, "w", 0x10 + other, codes["ftrim"])]
    ops += [(MODEL_OPS_AT, "w", 0x00, ratio), (MODEL_OPS_AT, "w", 0x01, 0x01)]
    stop = MODEL_STEP_AT + (agree.COMPARE_CYCLES + 2) / FREF
    scenario = sim.Scenario(stop_s=stop, ops=ops, ref_step=(MODEL_STEP_AT, REF_STEP), seed=SEED,
                            preset={"vctrl": codes["vstart"], "c1": codes["vstart"]})
    trace = sim.simulate(params, scenario, folder, build)

    # the run's own step time: the last reference edge that was not moved
    ref = trace.ref_edges
    moved = np.flatnonzero(ref - (sim.REF_START + np.arange(ref.size) / FREF) > REF_STEP / 2)
    if moved.size == 0 or ref[moved[0]] < MODEL_STEP_AT:
        raise spice.SimulationError("the model's reference was not stepped after %g s" % MODEL_STEP_AT)
    step_time = ref[moved[0] - 1] + 0.5 / FREF
    lock = trace.events["lock"]
    rises = lock[lock[:, 1] == 1, 0]
    if rises.size == 0 or trace.value_at("lock", step_time) != 1:
        raise spice.SimulationError("the model is not locked at its reference step")

    window = ref[ref > step_time - MODEL_PRE_CYCLES / FREF]
    div = trace.div_edges[trace.div_edges > window[0] - 0.5 / FREF]
    pairs, errors = measure.pair_edges(window, div)
    np.savetxt(folder / "model_phase.csv", np.column_stack([pairs, errors]),
               header="ref_edge_s div_minus_ref_s", delimiter=",")
    return {"response": agree.Response(pairs, errors, step_time, REF_STEP),
            "ftrim": trace.value_at("ftrim", step_time), "fine": trace.value_at("fine", step_time),
            "kvco": trace.value_at("kvco", step_time),
            "lock_s": float(rises[0]), "cpu_s": trace.cpu_s}


def settling_deck(corner, ndiv, codes, params, stop, data, folder):
    """Transistor detector, pump, bias and filter around the model's oscillator and dividers.

    The reference leads the divider by PHASE_STEP at the start and comes REF_STEP later
    from STEP_AT on; vctrl and C1 start at the fitted ring's lock voltage.
    """
    vlock = codes["vstart"]
    first_div, osc, control = oscillator(params, codes, ndiv, "divsrc")
    lines = ["* settling run: fitted oscillator and dividers", spice.includes(corner), "", power_up()]
    lines += controls(codes["ftrim"], codes["kvco"], ndiv, codes["fine"])
    lines += enable(ENABLE)
    lines += ["", "* detector, pump, bias, filter",
              "xpfd refin divin cpen up upb dn dnb vdd 0 pfd",
              "xcp up upb dn dnb cpen isel0 isel1 vctrl ibias vdd 0 cp",
              "xbias ibias vbp vdd 0 bias",
              "xlf vctrl vmid hold vtap0 vtap1 vdd 0 vrefhi vreflo c1t lf",
              "xwin c1t vrefhi vreflo vhi vlo vdd 0 vwin", ""]
    lines += ["* fitted oscillator and dividers"] + osc
    lines += driver("ddiv", "divsrc", "divin")
    lines += [ref_stepped("refsrc", first_div - PHASE_STEP, stop, STEP_AT, REF_STEP)]
    lines += driver("dref", "refsrc", "refin")
    # varactor side of vctrl: the three varbanks with their ring nodes at mid-supply
    lines += ["Vnode ringnode 0 {vdd/2}"]
    lines += ["xvb%d ringnode vctrl vmid kvco0 kvco1 kvco2 vdd 0 varbank" % i for i in range(3)]
    lines += ["", "* wire loads between blocks"]
    for net in ("up", "upb", "dn", "dnb", "ibias", "vbp", "vmid", "divin", "refin", "vrefhi", "vreflo", "c1t", "vhi", "vlo"):
        lines.append("Cw_%s %s 0 {1f*wscale*cspread}" % (net, net))
    lines.append("Cw_vctrl vctrl 0 {3f*wscale*cspread}")
    fine, coarse, _ = SETTLE_STEP
    guard, guard_control = spice.step_guard(folder, "refsrc", "divin", corner.vdd, fine, coarse, SETTLE_HOLD)
    lines += ["", "* time-step guard on the reference source and the divider input"] + guard
    lines += ["", ".ic v(vctrl)=%.6g v(%s)=%.6g" % (vlock, C1_NODE, vlock), ".option rshunt=1e10", "",
              ".control"] + control + [guard_control, "set num_threads=1", "option method=gear",
              "option reltol=%g" % SETTLE_RELTOL, "save v(refin) v(divin) v(vctrl)",
              "tran 2p %.6g 0 %.3g uic" % (stop, coarse),
              "wrdata %s v(refin) v(divin) v(vctrl)" % data,
              "echo tintrim-done", ".endc", ".end", ""]
    return "\n".join(lines)


def transistor_deck(corner, ndiv, codes, vlock, first_ref, stop, data, step, attempt=0):
    """The whole transistor loop, started near lock with the reference PHASE_STEP early."""
    lines = ["* transistor loop", spice.includes(corner, "vco", "divm", "pll"), "",
             "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", ""]
    lines += controls(codes["ftrim"], codes["kvco"], ndiv, codes["fine"])
    # divider released with the ring running; pump enabled between edges, before the first compare
    lines += ["Vrst rstsrc 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (RELEASE, RELEASE + 20e-12),
              "Rrst rstsrc divrstb 1k"]
    lines += enable(first_ref - 1e-9)
    # the tile clock runs from the start, as after lock
    lines += [static("clk_en", 1)]
    lines += [ref_source("refsrc", first_ref)]
    lines += driver("dref", "refsrc", "refin")
    lines += ["", "xpll refin ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine0 fine1 kvco0 kvco1 kvco2 m0 m1 m2"
              " hold vtap0 vtap1 cpen isel0 isel1 divrstb clk_en div vhi vlo clk vdd 0 pll",
              "Cload clk 0 {50f*cspread}", "Cw_refin refin 0 {1f*wscale*cspread}",
              "Cw_vhi vhi 0 {1f*wscale*cspread}", "Cw_vlo vlo 0 {1f*wscale*cspread}", ""]
    # From an operating point, so that vctrl and C1 start where they are set; the ring starts
    # by itself from it, and forcing its nodes breaks that point. Gmin stepping meets a
    # singular matrix at a varactor's internal drain node, so it goes straight to source
    # stepping, as in the ring bench.
    lines += [".ic v(xpll.vctrl)=%.6g v(xpll.%s)=%.6g" % (vlock, C1_NODE, vlock),
              TRAN_ATTEMPTS[attempt] + " noopiter gminsteps=0", "",
              ".control", "set num_threads=1", "option method=trap",
              "save v(refin) v(div) v(xpll.ringdiv) v(xpll.vctrl) i(vdd)",
              "tran %.4g %.6g 0 %.4g" % (step, stop, step),
              "wrdata %s v(refin) v(div) v(xpll.ringdiv) v(xpll.vctrl) i(vdd)" % data,
              "echo tintrim-done", ".endc", ".end", ""]
    return "\n".join(lines)


def rising(data, column, level):
    return measure.edge_times(data[:, 0], data[:, column], level)


def settling_run(corner, ndiv, codes, params, folder):
    stop = STEP_AT + (agree.COMPARE_CYCLES + 2) / FREF
    spice.run(settling_deck(corner, ndiv, codes, params, stop, "settle.txt", folder), folder, "settle")
    data = spice.read_wrdata(folder / "settle.txt")
    time = data[:, 0]
    ref = rising(data, 1, corner.vdd / 2)
    div = rising(data, 3, corner.vdd / 2)
    pairs, errors = measure.pair_edges(ref, div)
    np.savetxt(folder / "settle_phase.csv", np.column_stack([pairs, errors]),
               header="ref_edge_s div_minus_ref_s", delimiter=",")
    vctrl = data[:, 5]

    # lock figures over the last LOCK_CYCLES before the step
    before = ref < STEP_AT
    settled = errors[pairs < STEP_AT]
    tail = (time >= STEP_AT - LOCK_CYCLES / FREF) & (time <= STEP_AT)
    return {"lock_s": measure.lock_error(ref[before], div, LOCK_CYCLES),
            "vctrl": float(np.interp(STEP_AT, time, vctrl)),
            "ripple_spur_dbc": measure.ripple_spur_dbc(time[tail], vctrl[tail], codes["kvco_hz_v"], FREF),
            "mean_error_s": float(np.mean(settled[-LOCK_CYCLES:])),
            "response": agree.Response(pairs, errors, STEP_AT, REF_STEP)}


def transistor_run(corner, ndiv, codes, vlock, folder, step):
    """Short pre-run to find the divider's phase, then ten reference cycles in lock."""
    level = corner.vdd / 2
    start = spice.cpu_seconds()
    attempt, _ = spice.retry(lambda n: spice.run(
        transistor_deck(corner, ndiv, codes, vlock, 1e-6, RELEASE + 7e-9, "pre.txt", step, n),
        folder, "pre%d" % n), len(TRAN_ATTEMPTS), label="pre")
    pre_cpu = spice.cpu_seconds() - start
    pre = spice.read_wrdata(folder / "pre.txt")
    div = rising(pre, 3, level)
    ringdiv = rising(pre, 5, level)
    if div.size < 1 or ringdiv.size < 8:
        raise spice.SimulationError("pre-run gave %d divider and %d ring edges" % (div.size, ringdiv.size))
    # second divider edge from the first and the ring's period after start-up
    ring_period = float(np.median(np.diff(ringdiv[-6:])))
    second = div[0] + ndiv * ring_period
    first_ref = second - PHASE_STEP
    stop = second + (TRAN_CYCLES + 0.5) / FREF
    attempt, _ = spice.retry(lambda n: spice.run(
        transistor_deck(corner, ndiv, codes, vlock, first_ref, stop, "tran.txt", step, n),
        folder, "tran%d" % n), len(TRAN_ATTEMPTS), first=attempt, label="tran")
    data = spice.read_wrdata(folder / "tran.txt")
    time = data[:, 0]
    ref = rising(data, 1, level)
    ref = ref[ref >= first_ref - 1e-12]
    div = rising(data, 3, level)
    div = div[div >= second - 0.5 / FREF]
    ringdiv = rising(data, 5, level)
    pairs, errors = measure.pair_edges(ref, div)
    np.savetxt(folder / "tran_phase.csv", np.column_stack([pairs - pairs[0], errors]),
               header="ref_edge_s div_minus_ref_s", delimiter=",")
    counts = [np.count_nonzero((ringdiv > a) & (ringdiv <= b)) for a, b in zip(div[:-1], div[1:])]
    tail = time >= time[-1] - 5 / FREF
    power = measure.average_power(time[tail], -data[tail, 9], corner.vdd)
    return {"errors": errors, "counts": counts, "power_w": power,
            "count_errors": sum(1 for c in counts if c != ndiv),
            "correction_s": float((errors[0] - errors[-1]) * np.sign(errors[0])), "attempt": attempt,
            "pre_cpu_s": pre_cpu, "cpu_s": spice.cpu_seconds() - start}


def main():
    corner = spice.Corner()
    if corner.ndiv not in (16, 18, 20, 22, 24):
        raise spice.SimulationError("ndiv %s is not a ratio of the loop" % corner.ndiv)
    ndiv = corner.ndiv
    folder = corner.dir

    phase = spice.Phases()
    cpu = phase.cpu

    # One set of ring runs serves the code choice and the model's fit. The divider's latency,
    # which the search's counts take, is measured beside the code choice's ring runs.
    ring_runs = fit.Ring(corner, folder / "fit")
    with spice.Pool(min(2, spice.worker_count(2))) as pool:
        divider = pool.submit(divider_latency, corner, folder / "fit", ndiv)
        # with one job the run has just gone in turn; it counts its own CPU either way
        phase.restart()
        codes = choose_codes(corner, ndiv, ring_runs.sweep(corner.temp), lambda: divider.result()[0])
        latency, divider_cpu = divider.result()
        phase("codes")

        # The transistor run starts at the ring's own lock voltage at the loop's codes, so it
        # needs nothing from the settling run, whose fitted oscillator locks some mV away, and
        # runs beside the model's fit and the settling run.
        own = {name: codes[name] for name in ("ftrim", "kvco", "fine")}
        task = pool.submit(transistor_run, corner, ndiv, own, codes["vlock"], folder, 2e-12)
        phase.restart()
        params, codes["vstart"] = model_params(corner, ndiv, codes, folder / "fit", ring_runs, latency)
        phase("fit")
        build = sim.Build(folder / "model_build")
        codes["osdi"] = build.osdi
        phase("build")

        # The model's own search goes first, and the settling run takes the position it ends at,
        # so that the two responses compare one loop. Where it ends away from the code choice,
        # position_diff says so.
        model = model_run(params, codes, ndiv, build, folder / "model")
        searched = dict(codes, ftrim=model["ftrim"], fine=model["fine"], kvco=model["kvco"])
        searched["vstart"] = fit.lock_voltage(params, searched["ftrim"], searched["kvco"], ndiv * FREF,
                                              corner.temp, searched["fine"])
        if searched["vstart"] is None or abs(searched["vstart"] - corner.vdd / 2) > ring.WINDOW:
            raise fit.FitError("the fitted ring at the model's position (%d, %d) does not lock inside the "
                               "tuning window" % (searched["ftrim"], searched["fine"]))
        phase.restart()
        settle = settling_run(corner, ndiv, searched, params, folder)
        phase("settle")
        tran = task.result()

    spice.figure("ftrim", codes["ftrim"])
    spice.figure("fine", codes["fine"])
    spice.figure("kvco_code", codes["kvco"])
    spice.figure("kvco_per_n_mhz_v", codes["kvco_hz_v"] / ndiv / 1e6)
    spice.figure("vlock_v", codes["vlock"])
    spice.figure("lock_ps", settle["lock_s"] * 1e12)
    spice.figure("settled_error_ps", settle["mean_error_s"] * 1e12)
    spice.figure("spur_dbc", settle["ripple_spur_dbc"])
    spice.figure("count_errors", tran["count_errors"])
    spice.figure("correction_ps", tran["correction_s"] * 1e12)
    spice.figure("wrong_sign", 0 if tran["correction_s"] > 0 else 1)
    spice.figure("power_mw", tran["power_w"] * 1e3)
    spice.figure("tran_attempt", tran["attempt"])
    spice.figure("prestep_ppm_tran", agree.prestep_ppm(settle["response"]))

    # model against the settling run on the reference step, at one position
    spice.figure("osc_fit_err_pct", params.osc_fit_err_pct)
    spice.figure("vstart_v", searched["vstart"])
    spice.figure("model_ftrim", model["ftrim"])
    spice.figure("model_fine", model["fine"])
    spice.figure("model_kvco_code", model["kvco"])
    spice.figure("position_diff", fit.position_difference((model["ftrim"], model["fine"]),
                                                          (codes["ftrim"], codes["fine"])))
    if codes["margins"]:
        spice.figure("fine_margin_ppm", fine_margin_ppm(codes["margins"]))
    spice.figure("div_latency_ps", latency * 1e12)
    spice.figure("model_lock_us", model["lock_s"] * 1e6)
    spice.figure("prestep_ppm_model", agree.prestep_ppm(model["response"]))
    shares = [agree.normalised(settle["response"]), agree.normalised(model["response"])]
    np.savetxt(folder / "agree.csv", np.column_stack([np.arange(shares[0].size)] + shares),
               header="cycle transistor model", delimiter=",")
    spice.figure("agree_pct", agree.agreement_pct(settle["response"], model["response"]))
    spice.figure("fit_cpu_s", cpu["codes"] + cpu["fit"] + divider_cpu)
    for name in ("build", "settle"):
        spice.figure("%s_cpu_s" % name, cpu[name])
    spice.figure("pre_cpu_s", tran["pre_cpu_s"])
    spice.figure("tran_cpu_s", tran["cpu_s"] - tran["pre_cpu_s"])
    spice.figure("model_cpu_s", model["cpu_s"])
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
