#!/usr/bin/env python3
"""Writes the logic_* inputs of tests/test_logic.py (run from anywhere)."""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NS = 1e-9
PS = 1e-12
LATENCY = 60 * PS


def release(ring_hz):
    """Divider held at 80 ns and released on the reference edge at 100 ns, N = 24."""
    ref = np.arange(0, 200 * NS, 4 * NS)
    before = np.arange(4 * NS, 80 * NS, 4 * NS) + 5 * PS
    first = 100 * NS + 24 / ring_hz + LATENCY
    after = first + np.arange(20) * 24 / ring_hz
    return {
        "ratio": 4,
        "ring_hz": ring_hz,
        "latency": LATENCY,
        "ref_edges": ref.tolist(),
        "div_edges": np.concatenate([before, after]).tolist(),
        "divrstb": [[0, 1], [80 * NS, 0], [100 * NS, 1]],
        "cpen": [[0, 1], [80 * NS, 0], [102 * NS, 1]],
        "hold": [[0, 0], [80 * NS, 1], [102 * NS, 0]],
    }


def gate():
    """A search from code 25 with the tile clock stopped 4 ns ahead and restarted at lock."""
    codes = [64, 32, 48, 40, 44, 42, 41]
    return {
        "busy": [[0, 0], [190 * NS, 1], [2500 * NS, 0]],
        "lock": [[0, 1], [190 * NS, 0], [3000 * NS, 1]],
        "clk_en": [[0, 1], [196 * NS, 0], [3000 * NS, 1]],
        "ftrim": [[0, 25]] + [[(200 + 100 * i) * NS, c] for i, c in enumerate(codes)],
    }


def write(name, record):
    (HERE / name).write_text(json.dumps(record, indent=1) + "\n")


def main():
    write("logic_release_fast.json", release(6.12e9))
    write("logic_release_slow.json", release(5.94e9))
    garbled = release(6.12e9)
    garbled["div_edges"] = garbled["div_edges"][::-1]
    write("logic_release_garbled.json", garbled)
    write("logic_gate.json", gate())


if __name__ == "__main__":
    main()
