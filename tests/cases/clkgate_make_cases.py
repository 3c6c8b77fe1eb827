#!/usr/bin/env python3
"""Generates the clkgate_* inputs of tests/test_clkgate.py (run from anywhere).

Each record is written as ngspice's wrdata writes v(tap) v(en) v(gated) v(clk).
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

VDD = 0.7
PERIOD = 100e-12
EDGE = 10e-12           # 0 to vdd
FIRST = 50e-12          # first tap crossing of vdd/2
CYCLES = 40
EN_RISE = FIRST + 8.4 * PERIOD     # sampled high from tap edge 9 on, so cycle 11 is the first
EN_FALL = FIRST + 20.55 * PERIOD   # sampled low from tap edge 21 on, so cycle 22 is the last
GATED = (15e-12, 0.48)  # delay after the tap crossing and width, as a share of the period
TILE = (35e-12, 0.47)
OPEN = range(11, 23)
CHANGED = 16            # cycle of the runt and of the missing pulse
EXTRA = 30              # cycle of the extra pulse, en long low


def wave(t, pulses):
    """0 to vdd with linear edges of EDGE, crossing vdd/2 at each (rise, fall)."""
    corners = [(t[0], 0.0)]
    for rise, fall in pulses:
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    corners.append((t[-1], 0.0))
    x, y = zip(*corners)
    return np.interp(t, x, y)


def grid(pulse_lists):
    """Uneven steps of 1 to 5 ps, with every edge corner a time point."""
    rng = np.random.default_rng(11)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 5e-12, 4000))))
    t = t[t < (CYCLES + 1) * PERIOD]
    corners = [edge + side * EDGE / 2 for pulses in pulse_lists for pair in pulses
               for edge in pair for side in (-1, 1)]
    return np.unique(np.concatenate((t, corners)))


def record(name, gated_pulses):
    clock = FIRST + PERIOD * np.arange(CYCLES)
    tap = [(c, c + PERIOD / 2) for c in clock]
    en = [(EN_RISE, EN_FALL)]
    tile = [(clock[j] + TILE[0], clock[j] + TILE[0] + TILE[1] * PERIOD) for j in OPEN]
    t = grid([tap, en, gated_pulses, tile])
    columns = []
    for pulses in (tap, en, gated_pulses, tile):
        columns += [t, wave(t, pulses)]
    np.savetxt(HERE / name, np.column_stack(columns), fmt="%.7e")


def main():
    clock = FIRST + PERIOD * np.arange(CYCLES)

    def gated(j, share=GATED[1]):
        return (clock[j] + GATED[0], clock[j] + GATED[0] + share * PERIOD)

    record("clkgate_good.txt", [gated(j) for j in OPEN])
    record("clkgate_runt.txt", [gated(j, 0.2 if j == CHANGED else GATED[1]) for j in OPEN])
    record("clkgate_missing.txt", [gated(j) for j in OPEN if j != CHANGED])
    record("clkgate_extra.txt", [gated(j) for j in OPEN] + [gated(EXTRA)])
    lines = (HERE / "clkgate_good.txt").read_text().splitlines()
    lines[300] = lines[500].replace("e", "x", 1)
    (HERE / "clkgate_garbled.txt").write_text("\n".join(lines[:400]) + "\n")


if __name__ == "__main__":
    main()
