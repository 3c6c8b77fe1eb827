#!/usr/bin/env python3
"""Clock gate bench: en swept across one ring period in 2 ps steps, as one vernier run."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tintrim import spice
from tintrim.clkgate import count_errors, expected_pulses, min_pulse_share, peak, pulses, read_record
from tintrim.measure import edge_times

# ring frequency by process, the slow corner's worst pass case and the fastest band
# (ff, -40 C), which ff also runs at 105 C
FREQUENCY = {"ss": 6.6e9, "tt": 6.0e9, "ff": 11.6e9}

VERNIER = 2e-12       # each en edge lands this much later in the ring period than the one before
HIGH_CYCLES = 2       # en high for this many ring periods plus half a vernier step, low as long
SETTLE = 4            # cycles left out while the flops leave their operating point
OFF = 16              # cycles with en held low before the sweep
TAIL = 6              # cycles after the last en edge of the sweep
EDGE = 10e-12         # en source edge, before its driver
FINE = 2e-12          # step on the clock and en edges
COARSE = 10e-12

class Plan:
    """Times of the run: settling, en held low, then the vernier sweep."""

    def __init__(self, frequency):
        self.period = 1.0 / frequency
        self.en_period = 2 * HIGH_CYCLES * self.period + VERNIER
        self.sweeps = math.ceil(self.period / VERNIER) + 1
        self.off_start = SETTLE * self.period
        self.first_en = (SETTLE + OFF) * self.period
        self.stop = self.first_en + self.sweeps * self.en_period + TAIL * self.period


def deck(corner, plan, guard, guard_control):
    period = plan.period
    return "\n".join([
        "* clock gate, en vernier against the ring clock",
        spice.includes(corner),
        "Vdd vdd 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
    ] + spice.clock_tap(period) + [
        "* en from a logic driver, low until the sweep",
        "Ven ensrc 0 pulse({vdd} 0 %.6g %.6g %.6g %.6g %.6g)"
        % (plan.first_en, EDGE, EDGE, plan.en_period / 2 - EDGE, plan.en_period),
        *spice.inverter("e", "en", "ensrc", 2),
        "Cw_en en 0 {1f*wscale*cspread}",
        "Xgate tap en gated vdd 0 clkgate",
        "Cw_gated gated 0 {1f*wscale*cspread}",
        "Xbuf gated clk vbuf 0 clkbuf",
        "Cclk clk 0 {50f*cspread}",
        "Cw_clk clk 0 {1f*wscale*cspread}",
    ] + guard + [
        ".control",
        "set num_threads=1",
        guard_control,
        "option method=trap",
        "tran %.4g %.6g 0 %.4g" % (FINE, plan.stop, COARSE),
        "wrdata clkgate.txt v(tap) v(en) v(gated) v(clk)",
        "echo tintrim-done",
        ".endc",
        ".end",
        "",
    ])


def main():
    corner = spice.Corner()
    if corner.process not in FREQUENCY:
        raise spice.SimulationError("no ring frequency for process %s" % corner.process)
    plan = Plan(FREQUENCY[corner.process])
    folder = corner.dir / "clkgate"
    guard, guard_control = spice.step_guard(folder, "src", "ensrc", corner.vdd, FINE, COARSE,
                                            0.25 * plan.period)
    spice.run(deck(corner, plan, guard, guard_control), folder, "clkgate")
    t, (tap, en, gated, clk) = read_record(folder / "clkgate.txt")
    mid = corner.vdd / 2
    clock = edge_times(t, tap, mid)
    expected = expected_pulses(clock, t, en, mid, plan.off_start)

    # the gate's own output and the tile clock behind clkbuf, the worse of the two
    shares, errors, peaks = [], [], []
    for v in (gated, clk):
        found = pulses(t, v, 0.2 * corner.vdd, mid)
        shares.append(min_pulse_share(found, clock, plan.off_start))
        errors.append(count_errors(found, clock, expected))
        held = (t >= plan.off_start) & (t < plan.first_en)
        peaks.append(peak(v[held]) / corner.vdd)

    spice.figure("frequency_ghz", 1e-9 / plan.period)
    spice.figure("min_pulse_pct", 100 * min(shares))
    spice.figure("count_errors", max(errors))
    spice.figure("off_peak_pct", 100 * max(peaks))
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print("clkgate bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
