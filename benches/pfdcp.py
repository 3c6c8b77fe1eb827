#!/usr/bin/env python3
"""Detector and pump bench: static phase error under mismatch, pump currents, reset pulse, charge into the filter."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tintrim import measure, pfdcp, window  # noqa: E402
from tintrim.spice import (Corner, Pool, SimulationError, cpu_seconds, figure, includes, read_wrdata,  # noqa: E402
                           run, step_guard, with_mismatch, worker_count)

# 128 seeds hold the 3-sigma figure to about 6 % (16 seeds gave 16.0 ps at ss_hot and -40 C where
# seeds 1 to 192 gave 26.0 ps); the pump currents are operating points, so they take more
SEEDS = range(1, 129)
CURRENT_SEEDS = range(1, 193)
JOBS = 4  # seed runs at once, unless TINTRIM_JOBS says otherwise
PERIOD = 4e-9
FIRST_EDGE = 0.3e-9
EDGE = 20e-12
NEAR = 20e-12  # offsets either side of lock for the zero crossing
FAR = 200e-12  # offset for the pump currents
HOLD_BAND = 1e-3  # hold settles C1 and vctrl to within 1 mV
# With the default integration the measured cycle's charge depends on the step inside it: a bound
# of 50 ps there instead of 10 ps moved it by up to 0.07 fC (1.5 ps of phase). The cycle before,
# which only sets the circuit's state, runs at up to 50 ps between edges.
CASE_STEP = 10e-12
WARM_STEP = 50e-12
# The seeds run with gear at up to 50 ps between edges, for about a fifth less CPU. At tt and
# -40 C seed 1's charges came out within 9.4 aC (0.2 ps) of gear with trtol=1 at 10 ps, and the
# static phase errors of seeds 1 to 6 within 0.6 ps of the trapezoidal runs at 10 ps.
SEED_OPTIONS = "option method=gear"
WINDOW_LEAD = 0.2e-9  # the window guard holds CASE_STEP from this long before the measured cycle
R_FILTER = 22e3
C1_FILTER = 5.2e-12
C2_FILTER = 130e-15

# charge into the real filter: the supply rises at 0, and 30 ns later, on a reference falling edge,
# hold falls and cpen rises, as in the loop bench's settling run. The edges start 6 ns before that,
# since the detector is held in reset while cpen is low.
CHARGE_ERRORS = {"m100": -100e-12, "m030": -30e-12, "p030": 30e-12, "p100": 100e-12}
CHARGE_RELEASE = FIRST_EDGE + PERIOD / 2 + 7 * PERIOD
CHARGE_CYCLES = 8  # over 16 cycles the largest deviation fell in the first five at every corner
CHARGE_EDGES_FROM = 6  # the edge sources start toggling at this reference cycle, ahead of the release
CHARGE_LEAD = 0.5e-9  # charge sampled this long before each reference edge
CHARGE_TOLERANCE = 2e-12  # measured edge spacing against the source offset
# trtol=1 makes gear resolve the switches' turn-off: at the default, the charge a pulse leaves on
# the filter came out 0.3 fC apart from one cycle to the next. With it the charge per cycle moves
# by less than 1 aC whether the step between edges is 10 or 50 ps.
CHARGE_OPTIONS = ".option rshunt=1e10 trtol=1"
CHARGE_STEP = 50e-12
CHARGE_QUIET_STEP = 1e-9
# A 50 ps step into the supply ramp diverged at tt and -40 C, and every shorter retry from its
# iterate with it ("timestep too small" at 0.44 ns), so the ramp runs at up to 10 ps. The charges
# per cycle of the nominal pump moved by less than 0.1 aC.
SUPPLY_STEP = 10e-12

DECK = """\
* pfdcp {label}
{includes}

vdd vdd 0 {vdd}
vvc vctrl 0 {vmid}

* reference and divider edges, each through two inverters
vref refs 0 pulse(0 {vdd} {first} {edge} {edge} {width} {period})
vdiv divs 0 pulse(0 {vdd} {first} {edge} {edge} {width} {period})
Nri1 refi refs vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nri2 refi refs 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nri3 ref refi vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nri4 ref refi 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi1 divi divs vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi2 divi divs 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi3 div divi vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi4 div divi 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}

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

* the oscillator header that vbp feeds
vhdr hdr 0 0
Nhdr hdr vbp vdd vdd pmos_lvt l=40n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}

* wire loads between blocks
Cw_ref ref 0 {{1f*wscale*cspread}}
Cw_div div 0 {{1f*wscale*cspread}}
Cw_up up 0 {{1f*wscale*cspread}}
Cw_upb upb 0 {{1f*wscale*cspread}}
Cw_dn dn 0 {{1f*wscale*cspread}}
Cw_dnb dnb 0 {{1f*wscale*cspread}}
Cw_ibias ibias 0 {{1f*wscale*cspread}}
Cw_vbp vbp 0 {{1f*wscale*cspread}}
Cw_vmid vmid 0 {{1f*wscale*cspread}}
Cw_vctrl vctrl 0 {{3f*wscale*cspread}}

* time-step guard on the edge sources, and a second one that holds the step fine through the measured cycle
{guard}

* nodes held by leakage alone get a defined conductance from 10 GOhm on every node
.option rshunt=1e10
{nodeset}

.control
{guard_control}
{control}
echo tintrim-done
.endc
.end
"""

# vctrl is held by vvc; the pump's charge in one reference cycle is the integral of its current
CASE = """\
alter vvc dc = {vctrl:.6g}
alter @vdiv[pulse] = [ 0 {vdd} {delay:.6g} {edge} {edge} {width:.6g} {period} ]
tran {step} {stop:.6g} 0 {tmax}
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

LEAK = """\
alter vcpen dc = 0
{points}
alter vcpen dc = {vdd}
"""

LEAK_POINT = """\
alter vvc dc = {vctrl:.6g}
op
echo "pfdcp {key} i=$&i(vvc) hdr=$&i(vhdr)"
destroy all
"""

# pump inputs held static through two inverters each, vctrl held: up and down currents at DC
CURRENT_DECK = """\
* pfdcp pump current {label}
{includes}

vdd vdd 0 {vdd}
vvc vctrl 0 {vmid}

* up and dn each through two inverters, upb and dnb from the first
vups ups 0 0
vdns dns 0 0
Nui1 upb ups vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nui2 upb ups 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nui3 up upb vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nui4 up upb 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi1 dnb dns vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi2 dnb dns 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi3 dn dnb vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi4 dn dnb 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}

* static controls through 10 kohm
vcpen cpens 0 {vdd}
Rcpen cpens cpen 10k
Risel0 isel0 0 10k
Risel1 isel1 0 10k
Rhold hold 0 10k
Rvtap0 vtap0 0 10k
Rvtap1 vtap1 0 10k

Xcp up upb dn dnb cpen isel0 isel1 vctrl ibias vdd 0 cp
Xlf vctrl vmid hold vtap0 vtap1 vdd 0 vrefhi vreflo c1t lf
Xbias ibias vbp vdd 0 bias
vhdr hdr 0 0
Nhdr hdr vbp vdd vdd pmos_lvt l=40n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}

* wire loads between blocks
Cw_up up 0 {{1f*wscale*cspread}}
Cw_upb upb 0 {{1f*wscale*cspread}}
Cw_dn dn 0 {{1f*wscale*cspread}}
Cw_dnb dnb 0 {{1f*wscale*cspread}}
Cw_ibias ibias 0 {{1f*wscale*cspread}}
Cw_vbp vbp 0 {{1f*wscale*cspread}}
Cw_vmid vmid 0 {{1f*wscale*cspread}}
Cw_vctrl vctrl 0 {{3f*wscale*cspread}}
.option rshunt=1e10

.control
{control}
echo tintrim-done
.endc
.end
"""

# one sweep over the three vctrl points for each side, which start from one another's solution
CURRENT_SWEEP = """\
alter {source} dc = {vdd}
dc vvc {low:.6g} {high:.6g} {step:.6g}
let current = i(vvc)
let first = current[0]
let middle = current[1]
let last = current[2]
let count = length(current)
echo "pfdcp {side}0 i=$&first"
echo "pfdcp {side}1 i=$&middle"
echo "pfdcp {side}2 i=$&last"
echo "pfdcp {side}n n=$&count"
destroy all
alter {source} dc = 0
"""

# Gmin stepping takes some 560 Newton iterations for each operating point of a transient run, a
# fifth of the run. Started from the nominal circuit's nodes at the low trip point, the points
# from trip point to trip point took about a dozen at tt, and the charges per cycle stayed within
# 0.2 aC of gmin stepping's. Where Newton fails from there, ngspice goes on to gmin stepping.
NODES = """\
alter vvc dc = {vctrl:.6g}
op
print all > {data}
destroy all
"""

# filter alone, vctrl floating: hold rises at 1 ns and pulls C1 and vctrl from one outer trip point
# of the tracking window to the tap step on the far side
HOLD_DECK = """\
* pfdcp hold {label}
{includes}

vdd vdd 0 {vdd}
vholds holds 0 pulse({vdd} 0 1n {edge} {edge} 1 2)
Nhi1 hold holds vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nhi2 hold holds 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
vtap0 vtap0 0 {tap0}
vtap1 vtap1 0 {tap1}
Xlf vctrl vmid hold vtap0 vtap1 vdd 0 vrefhi vreflo c1t lf
Cw_hold hold 0 {{1f*wscale*cspread}}
Cw_vmid vmid 0 {{1f*wscale*cspread}}
Cw_vctrl vctrl 0 {{3f*wscale*cspread}}
.ic v(vctrl)={start:.6g} v(c1t)={start:.6g}

.control
tran 5p 100n 0 50p
wrdata {data} v(hold) v(vctrl) v(c1t)
echo tintrim-done
.endc
.end
"""

# bias and header alone, vdd ramped up from zero: the beta multiplier must start by itself
START_DECK = """\
* pfdcp bias start-up
{includes}

vdd vdd 0 pwl(0 0 20n {vdd})
Xbias ibias vbp vdd 0 bias
Nload ibias ibias vdd vdd pmos_lvt l=60n nfin=24 asej={{24*7.29e-16}} adej={{24*7.29e-16}} psej={{50*27e-9}} pdej={{50*27e-9}}
vhdr hdr 0 0
Nhdr hdr vbp vdd vdd pmos_lvt l=40n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Cw_ibias ibias 0 {{1f*wscale*cspread}}
Cw_vbp vbp 0 {{1f*wscale*cspread}}

.control
tran 10p 400n 0 200p
meas tran hdr avg i(vhdr) from=380n to=400n
echo "pfdcp start hdr=$&hdr"
echo tintrim-done
.endc
.end
"""

# detector, pump, bias and filter from rest, vctrl free, with a fixed phase error
CHARGE_DECK = """\
* pfdcp charge {label}
{includes}

vdd vdd 0 pwl(0 0 1n {vdd})
.ic v(vctrl)={vmid} v(c1t)={vmid}

* reference and divider edges, each through two inverters
vref refs 0 pulse(0 {vdd} {first:.6g} {edge} {edge} {width} {period})
vdiv divs 0 pulse(0 {vdd} {delay:.6g} {edge} {edge} {width} {period})
Nri1 refi refs vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nri2 refi refs 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nri3 ref refi vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Nri4 ref refi 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi1 divi divs vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi2 divi divs 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi3 div divi vdd vdd pmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}
Ndi4 div divi 0 0 nmos_lvt l=20n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}

* release: cpen rises and hold falls, each through two inverters
vcpen cpens 0 pwl(0 0 {release:.6g} 0 {release_end:.6g} {vdd})
vhold holds 0 pwl(0 {vdd} {release:.6g} {vdd} {release_end:.6g} 0)
Nci1 cpeni cpens vdd vdd pmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Nci2 cpeni cpens 0 0 nmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Nci3 cpen cpeni vdd vdd pmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Nci4 cpen cpeni 0 0 nmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Nhi1 holdi holds vdd vdd pmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Nhi2 holdi holds 0 0 nmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Nhi3 hold holdi vdd vdd pmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Nhi4 hold holdi 0 0 nmos_lvt l=20n nfin=2 asej={{2*7.29e-16}} adej={{2*7.29e-16}} psej={{6*27e-9}} pdej={{6*27e-9}}
Risel0 isel0 0 10k
Risel1 isel1 0 10k
Rvtap0 vtap0 0 10k
Rvtap1 vtap1 0 10k

Xpfd ref div cpen up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cpen isel0 isel1 vctrl ibias vdd 0 cp
Xlf vctrl vmid hold vtap0 vtap1 vdd 0 vrefhi vreflo c1t lf
Xbias ibias vbp vdd 0 bias
vhdr hdr 0 0
Nhdr hdr vbp vdd vdd pmos_lvt l=40n nfin=4 asej={{4*7.29e-16}} adej={{4*7.29e-16}} psej={{10*27e-9}} pdej={{10*27e-9}}

* wire loads between blocks
Cw_ref ref 0 {{1f*wscale*cspread}}
Cw_div div 0 {{1f*wscale*cspread}}
Cw_cpen cpen 0 {{1f*wscale*cspread}}
Cw_hold hold 0 {{1f*wscale*cspread}}
Cw_up up 0 {{1f*wscale*cspread}}
Cw_upb upb 0 {{1f*wscale*cspread}}
Cw_dn dn 0 {{1f*wscale*cspread}}
Cw_dnb dnb 0 {{1f*wscale*cspread}}
Cw_ibias ibias 0 {{1f*wscale*cspread}}
Cw_vbp vbp 0 {{1f*wscale*cspread}}
Cw_vmid vmid 0 {{1f*wscale*cspread}}
Cw_vctrl vctrl 0 {{3f*wscale*cspread}}
Cw_cpeni cpeni 0 {{0.15f*wscale*cspread}}
Cw_holdi holdi 0 {{0.15f*wscale*cspread}}

* time-step guards: one on the edge sources, one that bounds the step from 4 ns before the first edge,
* and one on the supply ramp
{guard}
{options}

.control
{guard_control}
option method={method}
tran 2p {stop:.6g} 0 {tmax} uic
wrdata {data} v(ref) v(div) v(cpen) v(vctrl) v(c1t)
echo tintrim-done
.endc
.end
"""


def window_guard(vdd, start, fine, coarse):
    """A second step guard, on a node that steps to vdd/2 at start: fine from there on, coarse before."""
    if not (start > 0 and 0 < fine < coarse):
        raise ValueError("window guard needs a start after 0 and fine below coarse")
    return ["vwin win 0 pwl(0 0 %.6g 0 %.6g %.6g)" % (start, start + EDGE, vdd / 2),
            "Nwin win win 0 window_guard",
            ".model window_guard tintrim_step vdd=%.6g fine=%.4g coarse=%.4g hold=1.5e-10" % (vdd, fine, coarse)]


def deck(corner, netlist, label, control, nodes=None, fine_window=True):
    guard, guard_control = step_guard(netlist.parent, "refs", "divs", corner.vdd, coarse=WARM_STEP)
    if fine_window:
        guard += window_guard(corner.vdd, FIRST_EDGE + PERIOD - PERIOD / 4 - WINDOW_LEAD, CASE_STEP, WARM_STEP)
    return DECK.format(
        label=label, includes=includes(corner).replace(str(corner.netlist), str(netlist)),
        vdd=corner.vdd, vmid=corner.vdd / 2, first=FIRST_EDGE, edge=EDGE,
        width=PERIOD / 2 - EDGE, period=PERIOD, control=control, guard="\n".join(guard),
        guard_control=guard_control, nodeset="\n".join(pfdcp.nodeset_lines(nodes)) if nodes else "")


def case(corner, key, vctrl, offset):
    return CASE.format(
        key=key, vctrl=vctrl, vdd=corner.vdd, delay=FIRST_EDGE + offset, edge=EDGE,
        width=PERIOD / 2 - EDGE, period=PERIOD, step="1p", tmax="%.4g" % WARM_STEP,
        start=FIRST_EDGE + PERIOD - PERIOD / 4, stop=FIRST_EDGE + 2 * PERIOD - PERIOD / 4,
        half=corner.vdd / 2)


def points(corner):
    """vctrl at the window's outer trip points and at vdd/2, where the loop can sit in lock."""
    low, high = window.outer_trips(corner.vdd)
    return [low, corner.vdd / 2, high]


def run_seed(corner, seed, text, nodes):
    """One seed at each vctrl point: its charge at zero offset, then at NEAR on the side where its
    zero lies, and its zero crossing through the two."""
    folder = corner.dir / ("seed%03d" % seed)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(with_mismatch(text, seed))
    found = {}
    keys = ["v%d" % k for k in range(len(points(corner)))]
    control = [SEED_OPTIONS] + [case(corner, key, vctrl, 0.0) for key, vctrl in zip(keys, points(corner))]
    log = run(deck(corner, netlist, "seed %d" % seed, "\n".join(control), nodes, fine_window=False), folder, "zero")
    zero = pfdcp.require(pfdcp.parse_results(log), keys, ("q", "tr", "td", "tu", "tn"))
    sides = {key: pfdcp.side_offset(zero[key]["q"], NEAR) for key in keys}
    control = [SEED_OPTIONS] + [case(corner, key + "s", vctrl, sides[key]) for key, vctrl in zip(keys, points(corner))]
    log = run(deck(corner, netlist, "seed %d, side" % seed, "\n".join(control), nodes, fine_window=False),
              folder, "side")
    side = pfdcp.require(pfdcp.parse_results(log), [key + "s" for key in keys], ("q",))
    for key in keys:
        c = zero[key]
        found[key] = {"spe": pfdcp.seed_offset(c["q"], sides[key], side[key + "s"]["q"], PERIOD / 2),
                      "skew": (c["tu"] - c["tr"]) - (c["tn"] - c["td"])}
    return found


def run_currents(corner, seed, text):
    """Up and down currents into vctrl at each vctrl point; seed 0 is the nominal circuit."""
    folder = corner.dir / ("current%03d" % seed)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(with_mismatch(text, seed) if seed else text)
    low, _, high = points(corner)
    control = "".join(CURRENT_SWEEP.format(source=source, side=side, vdd=corner.vdd, low=low, high=high,
                                           step=(high - low) / 2) for source, side in (("vups", "u"), ("vdns", "d")))
    log = run(CURRENT_DECK.format(label="seed %d" % seed, includes=includes(corner).replace(str(corner.netlist), str(netlist)),
                                  vdd=corner.vdd, vmid=corner.vdd / 2, control=control), folder, "current")
    keys = ["%s%d" % (side, k) for k in range(len(points(corner))) for side in "ud"]
    results = pfdcp.parse_results(log)
    found = pfdcp.require(results, keys, ("i",))
    if any(pfdcp.require(results, [side + "n"], ("n",))[side + "n"]["n"] != len(points(corner)) for side in "ud"):
        raise pfdcp.MeasureError("the current sweep did not give one point for each vctrl point")
    return [pfdcp.mean_current(found["u%d" % k]["i"], found["d%d" % k]["i"]) for k in range(len(points(corner)))]


def run_nodes(corner, text):
    """Leakage and the start nodes of the transient runs, from gmin stepping."""
    folder = corner.dir / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    leak_keys = ["leak%d" % k for k in range(3)]
    data = folder / "nodes.txt"
    data.unlink(missing_ok=True)
    control = [LEAK.format(vdd=corner.vdd, points="".join(
        LEAK_POINT.format(key=key, vctrl=vctrl) for key, vctrl in zip(leak_keys, points(corner)))),
        NODES.format(vctrl=points(corner)[0], data=data.name)]
    log = run(deck(corner, netlist, "nominal operating points", "\n".join(control)), folder, "nodes")
    results = pfdcp.parse_results(log)
    pfdcp.require(results, leak_keys, ("i", "hdr"))
    if not data.is_file():
        raise pfdcp.MeasureError("no node voltages in %s" % data)
    return results, pfdcp.read_nodes(data.read_text())


def run_nominal(corner, nodes):
    """The nominal circuit at each vctrl point, near lock and far from it."""
    folder = corner.dir / "nominal"
    netlist = folder / "cells.spice"
    control, keys = [], []
    offsets = {"m": -NEAR, "p": NEAR, "z": 0.0, "fm": -FAR, "fp": FAR}
    for k, vctrl in enumerate(points(corner)):
        for name, offset in offsets.items():
            key = "v%d%s" % (k, name)
            control.append(case(corner, key, vctrl, offset))
            keys.append(key)
    log = run(deck(corner, netlist, "nominal", "\n".join(control), nodes), folder, "nominal")
    return pfdcp.require(pfdcp.parse_results(log), keys, ("q", "tr", "td", "tu", "tn", "tuf", "tnf"))


def run_hold(corner, text):
    folder = corner.dir / "hold"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    low, _, high = points(corner)
    worst_time = 0.0
    # tap 01 is the low step, 10 the high step
    for name, start, tap0, tap1 in (("down", high, corner.vdd, 0.0), ("up", low, 0.0, corner.vdd)):
        data = folder / ("hold_%s.txt" % name)
        run(HOLD_DECK.format(label=name, includes=includes(corner).replace(str(corner.netlist), str(netlist)),
                             vdd=corner.vdd, edge=EDGE, tap0=tap0, tap1=tap1, start=start, data=data.name),
            folder, "hold_%s" % name)
        wave = read_wrdata(data)
        time, hold = wave[:, 0], wave[:, 1]
        rise = np.nonzero(hold > corner.vdd / 2)[0]
        if rise.size == 0:
            raise pfdcp.MeasureError("hold never rose")
        edge = time[rise[0]]
        for column in (3, 5):
            worst_time = max(worst_time, pfdcp.settle_time(time, wave[:, column], edge, HOLD_BAND))
    return worst_time


def run_startup(corner, text):
    folder = corner.dir / "start"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    log = run(START_DECK.format(includes=includes(corner).replace(str(corner.netlist), str(netlist)),
                                vdd=corner.vdd), folder, "start")
    return pfdcp.require(pfdcp.parse_results(log), ["start"], ("hdr",))["start"]["hdr"]


def run_held(corner, text, nodes):
    """Up and down currents from the charge check's phase errors with vctrl held at vdd/2.

    Same integration settings as the charge runs: the one-cycle charges of the trap runs above
    scatter by 0.1 to 0.2 fC, which is several percent of the 70 ps between the two errors.
    """
    folder = corner.dir / "held"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    control = ["option method=gear", "option trtol=1"]
    for key, error in CHARGE_ERRORS.items():
        control.append(case(corner, key, corner.vdd / 2, error))
    log = run(deck(corner, netlist, "held", "\n".join(control), nodes), folder, "held")
    results = pfdcp.require(pfdcp.parse_results(log), list(CHARGE_ERRORS), ("q",))
    held = {key: ([error], [results[key]["q"]]) for key, error in CHARGE_ERRORS.items()}
    return (pfdcp.charge_gains(held["p100"], held["p030"], 1.0)[0],
            pfdcp.charge_gains(held["m100"], held["m030"], 1.0)[0])


def run_charge(corner, text, up, down):
    """Charge per cycle against phase error into the real filter, from cpen's rising edge.

    Returns the per-cycle gains of each sign as shares of up and down, the currents that the same
    phase errors give with vctrl held at vdd/2.
    """
    folder = corner.dir / "charge"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    first_compare = CHARGE_RELEASE + PERIOD / 2
    stop = first_compare + CHARGE_CYCLES * PERIOD + PERIOD / 4
    c1 = (C1_FILTER + 0.15e-15 * corner.wscale) * corner.cspread
    c2 = (C2_FILTER + 3e-15 * corner.wscale) * corner.cspread
    level = corner.vdd / 2
    guard, guard_control = step_guard(folder, "refs", "divs", corner.vdd, coarse=CHARGE_QUIET_STEP)
    guard += window_guard(corner.vdd, FIRST_EDGE + (CHARGE_EDGES_FROM - 1) * PERIOD, CHARGE_STEP, CHARGE_QUIET_STEP)
    guard += ["Nsupply vdd vdd 0 supply_guard",
              ".model supply_guard tintrim_step vdd=%.6g fine=%.4g coarse=%.4g hold=1.5e-10"
              % (corner.vdd, SUPPLY_STEP, CHARGE_QUIET_STEP)]
    first = FIRST_EDGE + CHARGE_EDGES_FROM * PERIOD
    found = {}
    for key, error in CHARGE_ERRORS.items():
        data = folder / ("charge_%s.txt" % key)
        run(CHARGE_DECK.format(
            label=key, includes=includes(corner).replace(str(corner.netlist), str(netlist)),
            vdd=corner.vdd, vmid=corner.vdd / 2, first=first, delay=first + error, edge=EDGE,
            width=PERIOD / 2 - EDGE, period=PERIOD, release=CHARGE_RELEASE,
            release_end=CHARGE_RELEASE + EDGE, stop=stop, method="gear", tmax="%.4g" % CHARGE_QUIET_STEP,
            options=CHARGE_OPTIONS,
            guard="\n".join(guard), guard_control=guard_control, data=data.name),
            folder, "charge_%s" % key)
        time, (ref, div, cpen, vctrl, c1_top) = pfdcp.read_wave(data, 5)
        released = measure.edge_times(time, cpen, level)
        if released.size != 1:
            raise pfdcp.MeasureError("cpen rose %d times" % released.size)
        ref_edges = measure.edge_times(time, ref, level)
        ref_edges = ref_edges[ref_edges > released[0]]
        # The two input paths are copies, so the phase error at the detector is the source offset. The
        # interpolated edges scatter by about 1 ps with the time step, so they only confirm it.
        measured = pfdcp.cycle_errors(ref_edges, measure.edge_times(time, div, level), CHARGE_CYCLES, PERIOD / 4)
        if np.any(np.abs(measured - error) > CHARGE_TOLERANCE):
            raise pfdcp.MeasureError("phase error %g s where %g s was set" % (measured[0], error))
        errors = np.full(CHARGE_CYCLES, error)
        charges = pfdcp.cycle_charges(time, pfdcp.filter_charge(c1_top, vctrl, c1, c2), ref_edges,
                                      CHARGE_LEAD, CHARGE_CYCLES)
        found[key] = (errors, charges)
    gain_up = pfdcp.charge_gains(found["p100"], found["p030"], up)
    gain_down = pfdcp.charge_gains(found["m100"], found["m030"], down)
    return gain_up, gain_down


def main():
    corner = Corner()
    text = corner.netlist.read_text()

    extra, nodes = run_nodes(corner, text)

    # the seeds run in workers beside the nominal runs
    with Pool(worker_count(JOBS)) as pool:
        seed_runs = [pool.submit(run_seed, corner, seed, text, nodes) for seed in SEEDS]
        current_runs = [pool.submit(run_currents, corner, seed, text) for seed in (0, *CURRENT_SEEDS)]

        nominal = run_nominal(corner, nodes)
        icp, up, down = [], [], []
        for k in range(3):
            r = nominal
            iu, idn = pfdcp.pump_currents(r["v%dfm" % k]["q"], r["v%dz" % k]["q"], r["v%dfp" % k]["q"], FAR)
            up.append(iu)
            down.append(idn)
            icp.append(0.5 * (iu + idn))
        zero = nominal["v1z"]
        reset = 0.5 * ((zero["tuf"] - zero["tu"]) + (zero["tnf"] - zero["tn"]))
        leak = pfdcp.worst(abs(extra["leak%d" % k]["i"]) for k in range(3))
        header = extra["leak1"]["hdr"]
        started = run_startup(corner, text)
        hold = run_hold(corner, text)
        held_up, held_down = run_held(corner, text, nodes)
        gain_up, gain_down = run_charge(corner, text, held_up, held_down)

        # every seed's zero crossing on its own charge slope
        spe = {k: [] for k in range(3)}
        skew = {k: [] for k in range(3)}
        for task in seed_runs:
            r = task.result()
            for k in range(3):
                spe[k].append(r["v%d" % k]["spe"])
                skew[k].append(r["v%d" % k]["skew"])
        nominal_currents = current_runs[0].result()
        currents = [task.result() for task in current_runs[1:]]
    current_low, current_high = pfdcp.current_range(currents, nominal_currents[1])

    spe_ps = pfdcp.worst(pfdcp.mean_3sigma(np.array(spe[k]) * 1e12) for k in range(3))
    skew_ps = pfdcp.worst(3 * np.std(np.array(skew[k]) * 1e12, ddof=1) for k in range(3))
    current_ps = pfdcp.worst(pfdcp.mean_3sigma((np.array(spe[k]) - np.array(skew[k])) * 1e12) for k in range(3))
    no_slope = sum(abs(value) >= PERIOD / 2 for k in range(3) for value in spe[k])

    figure("spe_nominal_ps", pfdcp.worst(abs(pfdcp.zero_offset(
        [-NEAR, 0.0, NEAR], [nominal["v%d%s" % (k, n)]["q"] for n in "mzp"])) * 1e12 for k in range(3)))
    figure("spe_ps", spe_ps)
    figure("skew_3sigma_ps", skew_ps)
    figure("current_term_ps", current_ps)
    figure("seeds_without_slope", no_slope)
    figure("icp_ua", icp[1] * 1e6)
    figure("icp_dc_ua", nominal_currents[1] * 1e6)
    figure("icp_seed_low_pct", 100 * current_low)
    figure("icp_seed_high_pct", 100 * current_high)
    figure("icp_var_pct", pfdcp.deviation_pct(up + down, icp[1]))
    figure("updn_mismatch_pct", pfdcp.worst(pfdcp.mismatch_pct(u, d) for u, d in zip(up, down)))
    figure("leak_na", leak * 1e9)
    figure("reset_ps", reset * 1e12)
    figure("icpr_v", icp[1] * R_FILTER * corner.rspread)
    figure("vbp_ua", header * 1e6)
    figure("vbp_start_ua", started * 1e6)
    figure("hold_ns", hold * 1e9)
    figure("charge_gain_up_pct", 100 * float(np.mean(gain_up)))
    figure("charge_gain_dn_pct", 100 * float(np.mean(gain_down)))
    figure("charge_dev_pct", pfdcp.gain_deviation_pct(gain_up, gain_down))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, pfdcp.MeasureError, measure.MeasureError) as error:
        print("pfdcp failed: %s" % error, file=sys.stderr)
        sys.exit(1)
