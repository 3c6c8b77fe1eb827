"""The loop bench's last search decisions against a ring of known frequencies."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

CORNER = SimpleNamespace(vdd=0.7)
MIDDLE = 0.35


class Ring:
    """f = 6.2 GHz - 20 MHz a position third (FTRIM + fine/3) at vdd/2, tuning by 0.4 GHz/V at
    KVCO 1; the hold tap is 12.5 mV below vdd/2 and the fine tap at it. Every point asked for is
    kept in asked."""

    def __init__(self):
        self.asked = []

    def __call__(self, points):
        values = []
        for code, kvco, vctrl, *fine in points:
            fine = fine[0] if fine else 0
            self.asked.append((code, fine, round(vctrl, 4)))
            values.append(6.2e9 - 20e6 * (code + fine / 3) + 0.1e9 * (3 + kvco) * (vctrl - MIDDLE))
        return values


@pytest.mark.parametrize("latency, code, expected", [
    # With no latency the counts' edges lie just under 6 GHz: band 9 is the flip at the hold
    # (5.990 GHz fast, band 10 at 5.975 slow at 32 cycles), (9, 2) at 6.0067 GHz and (10, 0) at
    # 6.0000 GHz are fast at the fine tap, so (10, 0) is kept.
    (0.0, 9, (10, 0, 9)),
    (0.0, 11, (10, 0, 9)),
    # 265.3 ps puts the fine edge at 6.00427 GHz, which (10, 0) does not reach
    (265.3e-12, 9, (9, 2, 9)),
    (265.3e-12, 12, (9, 2, 9)),
    # 1.5 ns puts it at 6.0334 GHz and the hold's (32 cycles) at 6.0672: the flip moves to band 6,
    # and (6, 2) at 6.0667 GHz and (7, 0) at 6.0600 are both fast
    (1.5e-9, 10, (7, 0, 6)),
])
def test_counts_with_the_latency(latency, code, expected):
    ring = Ring()
    ftrim, fine, flip, margins = loop_bench.last_decision(CORNER, ring, 24, code, 1, latency)
    assert (ftrim, fine, flip) == expected
    assert len(margins) == 2
    # the flip is found at the hold tap and the two fine decisions are made at the fine tap
    assert [vctrl for _, _, vctrl in ring.asked[-2:]] == [0.35, 0.35]
    assert all(vctrl == 0.3375 for _, _, vctrl in ring.asked[:-2])
    assert ring.asked[-2] == (flip, 2, 0.35)


def test_fine_zero_asked_as_three_values():
    asked = []

    def sweep(points):
        asked.extend(points)
        return Ring()(points)

    loop_bench.last_decision(CORNER, sweep, 24, 10, 1, 0.0)
    assert not any(len(p) == 4 and p[3] == 0 for p in asked)
    assert (10, 1, 0.35) in asked


def test_ends():
    # every band slow, and every band fast
    assert loop_bench.last_decision(CORNER, lambda points: [5e9] * len(points), 24, 5, 1, 0.0)[:2] == (0, 0)
    assert loop_bench.last_decision(CORNER, lambda points: [7e9] * len(points), 24, 120, 1, 0.0)[:2] == (127, 2)


def test_fine_margin_both_orders():
    assert loop_bench.fine_margin_ppm((-6432e-6, -571e-6)) == pytest.approx(571)
    assert loop_bench.fine_margin_ppm((-571e-6, -6432e-6)) == pytest.approx(571)
    assert loop_bench.fine_margin_ppm((324e-6, -6721e-6)) == pytest.approx(324)
    assert loop_bench.fine_margin_ppm((-6721e-6, 324e-6)) == pytest.approx(324)


@pytest.mark.parametrize("margins", [(), (float("nan"), 1e-3), (1e-3,), None])
def test_fine_margin_garbled(margins):
    with pytest.raises(ValueError):
        loop_bench.fine_margin_ppm(margins)
