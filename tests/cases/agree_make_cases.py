#!/usr/bin/env python3
"""Generates the agree_* inputs of tests/test_agree.py (run from anywhere)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 4e-9
STEP = 100e-12
STEP_CYCLE = 41
CYCLES = 64
LOCK_ERROR = 2e-12


def main():
    # the stepped edge reads -1 and each later cycle halves what is left
    k = np.arange(CYCLES)
    after = k >= STEP_CYCLE
    edges = k * PERIOD + np.where(after, STEP, 0.0)
    errors = LOCK_ERROR - np.where(after, STEP * 0.5 ** (k - STEP_CYCLE), 0.0)
    header = "ref_edge_s,div_minus_ref_s"
    np.savetxt(HERE / "agree_phase.csv", np.column_stack([edges, errors]), delimiter=",",
               header=header, fmt="%.12e")

    lines = ["# " + header] + ["%.12e,%.12e" % row for row in zip(edges, errors)]
    lines[30] = "%.12e,-2.0e-12 ps" % edges[29]
    (HERE / "agree_garbled.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
