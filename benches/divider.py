#!/usr/bin/env python3
"""Divider bench: div2 and divm against the ring's fastest, restart latency."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tintrim import ring, spice
from tintrim.edges import divides_by, restart_latency
from tintrim.measure import edge_times, frequency

RATIOS = [8, 9, 10, 11, 12]
PERIODS = 2                     # output periods checked from release
# At the top of the ladder the hold can release too late for the first input
# edge, so the first period may hold one edge more. Later periods are exact.
RESTART_SLIP = 1
STEPS_PER_CYCLE = 25
LADDER = [1.0, 1.3]             # input frequency over 1.1 x the ring's fastest
BELOW = [0.85, 0.7]
NOMINAL = 6.0e9
RING_SETTLE = 1.0e-9
RING_STOP = 1.5e-9
RING_STEP = 1.0e-12
HEADROOM = 1.1

FET = "asej={{{n}*7.29e-16}} adej={{{n}*7.29e-16}} psej={{{p}*27e-9}} pdej={{{p}*27e-9}}"


def inverter(name, out, inp, nfin, length="20n"):
    area = FET.format(n=nfin, p=2 * nfin + 2)
    return "\n".join([
        "N%sp %s %s vdd vdd pmos_lvt l=%s nfin=%d %s" % (name, out, inp, length, nfin, area),
        "N%sn %s %s 0 0 nmos_lvt l=%s nfin=%d %s" % (name, out, inp, length, nfin, area),
    ])


def ring_deck(corner):
    """The oscillator at FTRIM 0, KVCO 0, top of the tuning window, with its real tap loads."""
    ftrim = " ".join(["0"] * 7)
    return "\n".join([
        "* ring at its fastest band",
        spice.includes(corner, "vco"),
        "Vdd vdd 0 {vdd}",
        "Vctrl vctrl 0 {vdd/2+0.15}",
        "Vfix vfix 0 {vdd/2}",
    ] + ring.bias_lines() + [
        "Xvco vctrl vfix %s 0 0 0 0 0 vbp out div_out vdd 0 vco" % ftrim,
        "* clock tap into two inverters like the buffer's input",
        inverter("l1", "ol1", "out", 2),
        inverter("l2", "ol2", "out", 2),
        "Cw_out out 0 {1f*wscale*cspread}",
        "Cw_ol1 ol1 0 {0.15f*wscale*cspread}",
        "Cw_ol2 ol2 0 {0.15f*wscale*cspread}",
        "* divider tap into div2",
        "Xd2 div_out vdd q qb vdd 0 div2",
        "Cw_div_out div_out 0 {1f*wscale*cspread}",
        "Cw_q q 0 {1f*wscale*cspread}",
        "Cw_qb qb 0 {1f*wscale*cspread}",
        "* The bias block needs its operating point, so the run starts from one, as in the ring sweep:",
        "* one ring node set, no gmin stepping, and a 10 GOhm shunt on every node for the banks' floating plates.",
        ".ic v(xvco.n0)=0 v(xvco.n1)={vdd}",
        ".option noopiter gminsteps=0 rshunt=1e10",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "tran %.4g %.4g 0 %.4g" % (RING_STEP, RING_STOP, RING_STEP),
        "wrdata ring.txt v(div_out)",
        "echo tintrim-done",
        ".endc",
        ".end",
        "",
    ])


def chain_stop(fin, ratio, periods=PERIODS):
    """End of a chain's run: release, then `periods` output periods of 2 x `ratio` input
    periods, the restart slip and three periods for the divider's delay."""
    period = 1.0 / fin
    return (3.25 + ratio * 2 * periods + RESTART_SLIP + 3) * period


def divider_deck(corner, fin, ratios=RATIOS, periods=PERIODS):
    """div2 + divm chains, one per ratio, from one source through tap-like inverters.

    The run lasts as long as the highest ratio needs, so a deck of one ratio is shorter.
    """
    period = 1.0 / fin
    release = 3.25 * period
    stop = chain_stop(fin, max(ratios), periods)
    lines = [
        "* divider chains at %.4g GHz" % (fin * 1e-9),
        spice.includes(corner, "divm"),
        "Vdd vdd 0 {vdd}",
        "* a sine through the tap-like inverter gives ring-like edges without breakpoints",
        "Vsrc src 0 sin({vdd/2} {vdd/2} %.6g)" % fin,
        "* hold is released through an inverter, like a logic output",
        "Vrel rel 0 pwl(0 {vdd} %.5g {vdd} %.5g 0)" % (release, release + 20e-12),
    ]
    for k, ratio in enumerate(ratios):
        m = ratio - 8
        bits = " ".join("vdd" if (m >> b) & 1 else "0" for b in range(3))
        lines += [
            "* M = %d" % ratio,
            inverter("c%d" % k, "clk%d" % k, "src", 3),
            inverter("r%d" % k, "rstb%d" % k, "rel", 2),
            "Xd2_%d clk%d rstb%d q%d qb%d vdd 0 div2" % (k, k, k, k, k),
            "Xdm_%d q%d %s rstb%d out%d vdd 0 divm" % (k, k, bits, k, k),
            "* detector input as the load",
            inverter("p%d" % k, "pfd%d" % k, "out%d" % k, 2),
        ]
        for net in ("clk", "rstb", "q", "qb", "out"):
            lines.append("Cw_%s%d %s%d 0 {1f*wscale*cspread}" % (net, k, net, k))
        lines.append("Cw_pfd%d pfd%d 0 {0.15f*wscale*cspread}" % (k, k))
    vectors = " ".join("v(clk%d) v(out%d) v(rstb%d)" % (k, k, k) for k in range(len(ratios)))
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        "* no operating point: the held flops set their own state before release",
        "tran %.4g %.5g 0 %.4g uic" % (period / STEPS_PER_CYCLE, stop, period / STEPS_PER_CYCLE),
        "rusage all",
        "wrdata chains.txt %s" % vectors,
        "echo tintrim-done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_chains(corner, fin, name, ratios=RATIOS, periods=PERIODS):
    spice.run(divider_deck(corner, fin, ratios, periods), corner.dir / name, name)
    data = spice.read_wrdata(corner.dir / name / "chains.txt")
    level = corner.vdd / 2
    chains = []
    for k in range(len(ratios)):
        t = data[:, 6 * k]
        chains.append({
            "clk": edge_times(t, data[:, 6 * k + 1], level),
            "out": edge_times(t, data[:, 6 * k + 3], level),
            "release": edge_times(t, data[:, 6 * k + 5], level)[0],
        })
    return chains


def counts_right(ratio, chain):
    """The chain right over PERIODS output periods from the first input edge after release."""
    start = chain["clk"][chain["clk"] > chain["release"]][0]
    return divides_by(chain["clk"], chain["out"], 2 * ratio, PERIODS, start, late=RESTART_SLIP)


def all_count(run, fin, name):
    """Every ratio right at fin, from the lowest ratio up.

    Each ratio runs alone for as long as it needs, and the first wrong one ends the step.
    """
    for ratio in RATIOS:
        chain, = run(fin, "%s_m%d" % (name, ratio), [ratio])
        if not counts_right(ratio, chain):
            return False
    return True


def main():
    corner = spice.Corner()

    spice.run(ring_deck(corner), corner.dir / "ring", "ring")
    wave = spice.read_wrdata(corner.dir / "ring" / "ring.txt")
    settled = wave[:, 0] >= RING_SETTLE
    fastest = frequency(wave[settled, 0], wave[settled, 1], corner.vdd / 2)
    reference = HEADROOM * fastest

    run = lambda fin, name, ratios: run_chains(corner, fin, name, ratios)

    # margin ladder, up from 1.1 x the fastest ring, or down when that fails
    passed = 0.0
    for step, scale in enumerate(LADDER):
        if all_count(run, scale * reference, "up%d" % step):
            passed = scale
        else:
            break
    if passed == 0.0:
        for step, scale in enumerate(BELOW):
            if all_count(run, scale * reference, "down%d" % step):
                passed = scale
                break

    # The restart latency needs the first output period of the slowest ratio alone.
    slowest, = run_chains(corner, NOMINAL, "nominal", [max(RATIOS)], periods=1)
    latency, whole = restart_latency(slowest["clk"], slowest["out"], slowest["release"])

    spice.figure("ring_fastest_ghz", fastest * 1e-9)
    spice.figure("margin", passed)
    spice.figure("restart_latency_ps", latency * 1e12)
    spice.figure("restart_cycles", whole)
    spice.figure("restart_delay_ps", (latency - whole / NOMINAL) * 1e12)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print("divider bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
