#!/usr/bin/env python3
"""Window comparator bench: trip points, offset over seeds, input load, response and kick-back."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tintrim import pfdcp, spice, vwin, window  # noqa: E402

SEEDS = range(1, 17)

# triangle on c1t: slow within MARGIN of each threshold, where every seed trips
# At 10 mV/us an output delay of 20 to 40 ns moves each trip point out by 0.2 to 0.4 mV. That
# widens the hysteresis by twice as much and leaves the offset, the midpoint, alone.
MARGIN = 25e-3
SLOW = 10e-3 / 1e-6
FAST = 100e-3 / 1e-6

# A 5 ns step that landed in an output edge stalled the run ("timestep too small"). The step guard
# keeps the step short while an output is more than GUARD_BAND of vdd from both rails, and for
# GUARD_HOLD after. It watches a smooth window on each output, since the outputs rest up to about
# 1.5 % of vdd off their rails and kept it busy when it watched them directly.
GUARD_HOLD = 200e-12
GUARD_BAND = 0.05
GUARD_WIDTH = 5e-3
# largest and guarded step of each attempt at a triangle run, a later attempt after a stall
# At ff_cold and -40 C 14 of the 17 runs stalled at 10 ns and 0.5 ns, and 2 of them again at 5 ns
# and 0.1 ns; at 105 C none stalled.
TRIANGLE_STEPS = ((10e-9, 0.5e-9), (5e-9, 0.1e-9), (2e-9, 50e-12))

# steps on c1t for the response: 10 mV past the nominal trip point from 20 mV on the other side
OVERDRIVE = 10e-3
REST = 20e-3
HOLD = 400e-9
EDGE = 100e-12
RESPONSE_STEP = 1e-9
RESPONSE_GUARD_STEP = 50e-12

# The load is small-signal, below, between and above the thresholds. From the charge of 5 mV steps
# in the transient it came out up to 17.6 fF at tt and -40 C, where the source carried a steady
# 62 nA for 2 us at one level against 1.5 pA from the operating point at that level.
LOAD_FREQUENCY = 1e6

# The thresholds come from lf's 140 kohm divider, 34.3 kohm from each tap; a flip-flop's input and
# its wire load each output.
CELL = """\
Vrh rh 0 {high}
Vrl rl 0 {low}
Rrh rh vrefhi {{34.3k*rspread}}
Rrl rl vreflo {{34.3k*rspread}}
X1 c1t vrefhi vreflo vhi vlo vdd 0 vwin
Cl_hi vhi 0 {{1f*cspread}}
Cl_lo vlo 0 {{1f*cspread}}
"""

LOAD_DECK = """\
* vwin {label}
{includes}

Vdd vdd 0 {vdd}
Vin c1t 0 dc {level} ac 1
{cell}
.control
set num_threads=1
{control}
echo tintrim-done
.endc
.end
"""

R_FILTER = 22e3
C1_FILTER = 5.2e-12

DECK = """\
* vwin {label}
{includes}

Vdd vdd 0 {vdd}
Vin c1t 0 pwl({pwl})
{cell}{extra}
{guard}
.control
set num_threads=1
* wrdata's default nine digits merge the sub-0.1 ps steps that ngspice can take at the
* triangle's turn into one time stamp
set numdgt=15
{guard_control}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {data} {vectors}
echo tintrim-done
.endc
.end
"""

# c1t through the filter's R and C1 from a vctrl that follows the triangle, beside a bare R and C1
FILTER = """\
Vvc vctrl 0 pwl({pwl})
Vrh2 rh2 0 {high}
Vrl2 rl2 0 {low}
Rrh2 rh2 vrefhi2 {{34.3k*rspread}}
Rrl2 rl2 vreflo2 {{34.3k*rspread}}
Rz vctrl c1f {{{r:.6g}*rspread}}
C1 c1f 0 {{{c:.6g}*cspread}}
X2 c1f vrefhi2 vreflo2 vhi2 vlo2 vdd 0 vwin
Cl_hi2 vhi2 0 {{1f*cspread}}
Cl_lo2 vlo2 0 {{1f*cspread}}
Rz0 vctrl c1b {{{r:.6g}*rspread}}
C10 c1b 0 {{{c:.6g}*cspread}}
"""


def pwl(corners):
    return " ".join("%.6g %.6g" % (t, v) for t, v in corners)


def deck(corner, netlist, label, corners, step, fine, data, vectors, extra="", watched=(("vhi", "vlo"),)):
    low, high = window.thresholds(corner.vdd)
    guard, control = [], ""
    for k, pair in enumerate(watched):
        nodes = []
        for output in pair:
            # at vdd/2 while the output is more than GUARD_BAND from both rails, else at 0 V
            node = "guard_%s" % output
            guard.append("B%s %s 0 V = %.6g * 0.125 * (1 + tanh((v(%s) - %.6g) / %.4g))"
                         " * (1 + tanh((%.6g - v(%s)) / %.4g))"
                         % (node, node, corner.vdd, output, GUARD_BAND * corner.vdd, GUARD_WIDTH,
                            (1 - GUARD_BAND) * corner.vdd, output, GUARD_WIDTH))
            nodes.append(node)
        lines, control = spice.step_guard(netlist.parent, nodes[0], nodes[1], corner.vdd, fine=fine,
                                          coarse=step, hold=GUARD_HOLD)
        guard.append(lines[0].replace("Nstep ", "Nstep%d " % k, 1))
        if k == 0:
            guard += lines[1:]
    return DECK.format(
        label=label, includes=spice.includes(corner).replace(str(corner.netlist), str(netlist)),
        vdd=corner.vdd, cell=CELL.format(high=high, low=low), pwl=pwl(corners), extra=extra, step=step,
        stop=corners[-1][0], data=data, vectors=vectors, guard="\n".join(guard), guard_control=control)


def netlist_for(corner, folder, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    text = corner.netlist.read_text()
    path.write_text(text if seed is None else spice.with_mismatch(text, seed))
    return path


def triangle_trips(corner, folder, seed=None, with_filter=False):
    """Trip points of both comparators, (hi rising, hi falling, lo rising, lo falling) in volts."""
    low, high = window.thresholds(corner.vdd)
    corners, turn, spans = vwin.triangle(low, high, MARGIN, SLOW, FAST)
    netlist = netlist_for(corner, folder, seed)
    vectors = "v(c1t) v(vhi) v(vlo)"
    extra = ""
    if with_filter:
        extra = FILTER.format(pwl=pwl(corners), high=high, low=low, r=R_FILTER, c=C1_FILTER)
        vectors += " v(c1f) v(c1b) v(vhi2) v(vlo2) i(vdd)"
    label = "triangle, seed %d" % seed if seed is not None else "triangle, nominal"
    watched = (("vhi", "vlo"), ("vhi2", "vlo2")) if with_filter else (("vhi", "vlo"),)
    spice.retry(lambda k: spice.run(deck(corner, netlist, label, corners, *TRIANGLE_STEPS[k], "tri.txt", vectors,
                                         extra, watched), folder, "tri"),
                len(TRIANGLE_STEPS), label="vwin %s" % label)
    data = spice.read_wrdata(folder / "tri.txt")
    t, vin, vhi, vlo = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = corner.vdd / 2
    hi = vwin.trip_points(t, vin, vhi, half, turn, high_above=True)
    lo = vwin.trip_points(t, vin, vlo, half, turn, high_above=False)
    # a trip found on a fast stretch would carry the output's delay times the fast slope
    for trip, threshold in ((hi[0], high), (hi[1], high), (lo[0], low), (lo[1], low)):
        if abs(trip - threshold) > 0.8 * MARGIN:
            raise vwin.MeasureError("trip point %.2f mV from its threshold, near the slow stretch's end"
                                    % ((trip - threshold) * 1e3))
    if not with_filter:
        return hi + lo, None
    c1f, c1b, vhi2, vlo2, idd = data[:, 7], data[:, 9], data[:, 11], data[:, 13], -data[:, 15]
    # both comparators on the filter must switch both ways, or there was no kick to see
    vwin.trip_points(t, c1f, vhi2, half, turn, high_above=True)
    vwin.trip_points(t, c1f, vlo2, half, turn, high_above=False)
    extras = {"kickback": vwin.kickback(t, c1f, c1b),
              # the two instances draw this at rest, before the first trip
              "supply": 0.5 * float(np.mean(idd[t < spans[0][0] + 0.2 * (spans[0][1] - spans[0][0])]))}
    return hi + lo, extras


def response(corner, folder, trips):
    """Slowest response to OVERDRIVE past the nominal trip points."""
    low, high = window.thresholds(corner.vdd)
    hi_up, hi_down, lo_up, lo_down = trips
    # (level, (output, rising output)) for each step, None where nothing is timed
    steps = [(lo_up + OVERDRIVE, ("lo", False)), (low + REST, None), (lo_down - OVERDRIVE, ("lo", True)),
             (high - REST, None), (hi_up + OVERDRIVE, ("hi", True)), (high + REST, None),
             (hi_down - OVERDRIVE, ("hi", False))]
    corners = [(0.0, low - REST)]
    for k, (level, _) in enumerate(steps):
        start = (k + 1) * HOLD
        corners += [(start, corners[-1][1]), (start + EDGE, level)]
    corners.append(((len(steps) + 1) * HOLD, corners[-1][1]))
    netlist = netlist_for(corner, folder)
    spice.run(deck(corner, netlist, "response", corners, RESPONSE_STEP, RESPONSE_GUARD_STEP, "step.txt",
                   "v(c1t) v(vhi) v(vlo)"), folder, "step")
    data = spice.read_wrdata(folder / "step.txt")
    t, outputs = data[:, 0], {"hi": data[:, 3], "lo": data[:, 5]}
    times = []
    for k, (level, what) in enumerate(steps):
        if what is not None:
            start = (k + 1) * HOLD
            times.append(vwin.response_time(t, outputs[what[0]], corner.vdd / 2, start, start + HOLD, what[1]))
    return max(times)


def load(corner, folder):
    """Largest small-signal capacitance on c1t below, between and above the thresholds."""
    low, high = window.thresholds(corner.vdd)
    levels = [low - REST, low + REST, corner.vdd / 2, high - REST, high + REST]
    control = []
    for k, level in enumerate(levels):
        control += ["alter vin dc=%.6g" % level, "op", "ac lin 1 %.4g %.4g" % (LOAD_FREQUENCY, LOAD_FREQUENCY),
                    "let load%d = imag(i(vin)) / %.6g" % (k, -2 * np.pi * LOAD_FREQUENCY), "print load%d" % k]
    netlist = netlist_for(corner, folder)
    text = LOAD_DECK.format(label="load", includes=spice.includes(corner).replace(str(corner.netlist), str(netlist)),
                            vdd=corner.vdd, cell=CELL.format(high=high, low=low), level=levels[0],
                            control="\n".join(control))
    found = spice.measures(spice.run(text, folder, "load"))
    missing = [k for k in range(len(levels)) if "load%d" % k not in found]
    if missing:
        raise spice.SimulationError("no load at %s" % ", ".join("%.4g V" % levels[k] for k in missing))
    return max(abs(found["load%d" % k]) for k in range(len(levels)))


def main():
    corner = spice.Corner()
    low, high = window.thresholds(corner.vdd)

    with spice.Pool(spice.worker_count(2)) as pool:
        nominal = pool.submit(triangle_trips, corner, corner.dir / "nominal", None, True)
        seeds = [pool.submit(triangle_trips, corner, corner.dir / ("seed%02d" % seed), seed) for seed in SEEDS]
        trips, extras = nominal.result()
        timed = pool.submit(response, corner, corner.dir / "response", trips)
        seed_trips = [task.result()[0] for task in seeds]
        slowest = timed.result()
    capacitance = load(corner, corner.dir / "load")

    hi_up, hi_down, lo_up, lo_down = trips
    spice.figure("hi_trip_up_mv", (hi_up - high) * 1e3)
    spice.figure("hi_trip_down_mv", (hi_down - high) * 1e3)
    spice.figure("lo_trip_up_mv", (lo_up - low) * 1e3)
    spice.figure("lo_trip_down_mv", (lo_down - low) * 1e3)

    # offset and hysteresis of each comparator, nominal first, then each seed
    offsets = {"hi": [], "lo": []}
    hysteresis = []
    outer = {"hi": [], "lo": []}
    for k, run in enumerate([trips] + seed_trips):
        for name, up, down, threshold in (("hi", run[0], run[1], high), ("lo", run[2], run[3], low)):
            offset, width = vwin.offset_and_hysteresis(up, down, threshold)
            hysteresis.append(width)
            if k > 0:
                offsets[name].append(offset)
                # furthest out each comparator may let C1 go: above the high threshold, below the low
                outer[name].append(up - threshold if name == "hi" else threshold - down)

    spice.figure("hysteresis_mv", min(hysteresis) * 1e3)
    spice.figure("hi_offset_mv", pfdcp.mean_3sigma(offsets["hi"]) * 1e3)
    spice.figure("lo_offset_mv", pfdcp.mean_3sigma(offsets["lo"]) * 1e3)
    spice.figure("offset_mv", max(pfdcp.mean_3sigma(offsets[name]) for name in offsets) * 1e3)
    spice.figure("outer_trip_mv", max(np.mean(outer[n]) + 3 * np.std(outer[n], ddof=1) for n in outer) * 1e3)
    spice.figure("load_ff", capacitance * 1e15)
    spice.figure("response_ns", slowest * 1e9)
    spice.figure("kickback_mv", extras["kickback"] * 1e3)
    spice.figure("supply_ua", extras["supply"] * 1e6)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print("vwin bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
