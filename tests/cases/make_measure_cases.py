#!/usr/bin/env python3
"""Generates the measure_* inputs of tests/test_measure.py (run from anywhere)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

F_CLOCK = 250e6
FIRST_EDGE = 1.3e-9
RISE = 20e-12
CLOCK_CYCLES = 12
REF_PERIOD = 4e-9
DIV_LAG = [35e-12, -20e-12, 12e-12, -8e-12, 5e-12]


def clock():
    """250 MHz square, 20 ps linear edges, on an uneven time grid like ngspice's."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 60e-12, 20000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < CLOCK_CYCLES / F_CLOCK]

    # edge corners are time points, as a source's breakpoints are in ngspice
    corners = FIRST_EDGE + np.arange(-1, CLOCK_CYCLES)[:, None] / F_CLOCK + np.array(
        [-RISE / 2, RISE / 2, 0.5 / F_CLOCK - RISE / 2, 0.5 / F_CLOCK + RISE / 2])
    corners = corners.ravel()
    t = np.unique(np.concatenate((t, corners[(corners > 0) & (corners < t[-1])])))
    phase = (t - FIRST_EDGE) * F_CLOCK % 1.0
    ramp = RISE * F_CLOCK
    v = np.interp(phase, [0, ramp / 2, 0.5 - ramp / 2, 0.5 + ramp / 2, 1 - ramp / 2, 1],
                  [0.35, 0.7, 0.7, 0.0, 0.0, 0.35])
    return np.column_stack((t, v))


def edges():
    """Reference edges and divider edges lagging by DIV_LAG, repeated."""
    ref = 2e-9 + REF_PERIOD * np.arange(40)
    lag = np.resize(DIV_LAG, ref.size)
    return np.column_stack((ref, ref + lag))


def main():
    np.savetxt(HERE / "measure_clock.txt", clock(), fmt="%.9e")
    np.savetxt(HERE / "measure_edges.txt", edges(), fmt="%.12e")

    backwards = clock()[:200].copy()
    backwards[100, 0], backwards[101, 0] = backwards[101, 0], backwards[100, 0]
    np.savetxt(HERE / "measure_backwards.txt", backwards, fmt="%.9e")

    holed = clock()[:200].copy()
    holed[50, 1] = np.nan
    np.savetxt(HERE / "measure_nan.txt", holed, fmt="%.9e")

    (HERE / "measure_not_numbers.txt").write_text(
        "Error: no such vector v(div)\nngspice stopped\n")
    (HERE / "measure_empty.txt").write_text("")


if __name__ == "__main__":
    main()
