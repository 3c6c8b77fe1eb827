#!/usr/bin/env python3
"""Clock buffer bench: edges, duty cycle and power into the 50 fF tile clock."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tintrim import spice
from tintrim.edges import duty_cycle, slowest_edge, transition_times
from tintrim.measure import average_power

FREQUENCY = 6.0e9
CYCLES = 12
SETTLE = 4          # cycles left out of every figure
STEP = 0.25e-12

def deck(corner):
    period = 1.0 / FREQUENCY
    return "\n".join([
        "* clock buffer at 6 GHz",
        spice.includes(corner),
        "Vdd vdd 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
    ] + spice.clock_tap(period) + [
        "Xbuf tap out vbuf 0 clkbuf",
        "Cclk out 0 {50f*cspread}",
        "Cw_out out 0 {1f*wscale*cspread}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "tran %.4g %.5g 0 %.4g" % (STEP, CYCLES * period, STEP),
        "wrdata clkbuf.txt v(out) i(vbuf)",
        "echo tintrim-done",
        ".endc",
        ".end",
        "",
    ])


def main():
    corner = spice.Corner()
    spice.run(deck(corner), corner.dir / "clkbuf", "clkbuf")
    data = spice.read_wrdata(corner.dir / "clkbuf" / "clkbuf.txt")
    t, v, current = data[:, 0], data[:, 1], -data[:, 3]
    keep = t >= SETTLE / FREQUENCY
    t, v, current = t[keep], v[keep], current[keep]

    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    rise = transition_times(t, v, low, high, rising=True)
    fall = transition_times(t, v, low, high, rising=False)

    spice.figure("edge_ps", slowest_edge(t, v, low, high) * 1e12)
    spice.figure("rise_ps", rise.mean() * 1e12)
    spice.figure("fall_ps", fall.mean() * 1e12)
    spice.figure("duty_pct", 100 * duty_cycle(t, v, corner.vdd / 2))
    spice.figure("power_uw", average_power(t, current, corner.vdd) * 1e6)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print("clkbuf bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
