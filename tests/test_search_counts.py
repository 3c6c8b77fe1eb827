"""The search's count decisions with the divider's restart latency, and position differences."""

import math

import pytest

from tintrim import fit

FREF = 250e6


def test_count_edge_known_answer():
    # N = 24, 64 cycles, 265.3 ps: (1536 - 0.5) / (256 ns - 265.3 ps) = 6.00427 GHz, 711 ppm fast
    edge = fit.count_edge(24, 64, 265.3e-12)
    assert edge == pytest.approx(6.004269e9, rel=1e-6)
    assert 1e6 * (edge / 6e9 - 1) == pytest.approx(711.1, abs=0.5)
    # no latency: half a divider edge short of N fref, 326 ppm slow
    assert 1e6 * (fit.count_edge(24, 64, 0.0) / 6e9 - 1) == pytest.approx(-325.5, abs=0.5)
    # twice the latency is twice its share, 1037 ppm more
    shift = fit.count_edge(24, 64, 530.6e-12) / fit.count_edge(24, 64, 265.3e-12) - 1
    assert 1e6 * shift == pytest.approx(1038, abs=2)
    # the shorter step window sees the latency twice as large: N = 16, 32 cycles, 348.8 ps
    # (512 - 0.5) / (128 ns - 348.8 ps) = 4.00701 GHz
    assert 1e6 * (fit.count_edge(16, 32, 348.8e-12) / 4e9 - 1) == pytest.approx(1753.2, abs=0.5)


@pytest.mark.parametrize("ndiv, length, latency", [
    (24.5, 64, 265e-12), (1, 64, 265e-12), (24, 0, 265e-12), (24, 63.5, 265e-12),
    (24, 64, -1e-12), (24, 64, 256e-9), (24, 64, math.nan), (24, 64, math.inf),
])
def test_count_edge_garbled(ndiv, length, latency):
    with pytest.raises(fit.FitError):
        fit.count_edge(ndiv, length, latency)


class Ring:
    """Frequencies by (code, tap, fine): a fine step of 6000 ppm, hold tap 2500 ppm below the
    fine tap, 6 GHz at (34, 1) plus offset ppm at the fine tap. Every read is kept."""

    def __init__(self, offset_ppm, garbled=None):
        self.offset = offset_ppm
        self.garbled = garbled
        self.asked = []

    def __call__(self, code, tap, fine):
        self.asked.append((code, tap, fine))
        if self.garbled is not None and (code, tap, fine) == self.garbled[0]:
            return self.garbled[1]
        ppm = self.offset - 6000 * (3 * code + fine - 103) - (2500 if tap == "hold" else 0)
        return 6e9 * (1 + 1e-6 * ppm)


LATENCY = 265.3e-12   # 711 ppm at the fine tap and N = 24, 1362 ppm at the hold over 32 cycles


@pytest.mark.parametrize("offset, expected", [
    # (34, 1) at 140 ppm: above 6 GHz but under the count's edge, so (34, 0) is kept
    (140, (34, 0)),
    # at 900 ppm it counts fast
    (900, (34, 1)),
    # (34, 2) at 6711 + 100 ppm is fast, (35, 0) 6000 ppm lower is slow
    (6811, (34, 2)),
    # (34, 1) 300 ppm slow of the edge at the fine tap: (34, 0)
    (411, (34, 0)),
])
def test_fine_decisions_take_the_latency(offset, expected):
    for start in (33, 34, 35):
        ring = Ring(offset)
        ftrim, fine, flip, margins = fit.searched_position(ring, 24, start, LATENCY, FREF)
        assert (ftrim, fine) == expected
        assert len(margins) == 2
        # the fine decisions are read at the fine tap, the flip at the hold
        assert [tap for _, tap, _ in ring.asked[-2:]] == ["fine", "fine"]
        assert all(tap == "hold" for _, tap, _ in ring.asked[:-2])
        assert ring.asked[-2] == (flip, "fine", 2)


def test_margins_known_answer():
    # (34, 2) at -5860 ppm against 711: -6567 ppm; (34, 1) at +140 against 711: -571 ppm
    _, _, flip, (first, second) = fit.searched_position(Ring(140), 24, 34, LATENCY, FREF)
    assert flip == 34
    assert 1e6 * first == pytest.approx((1 - 5860e-6) / (1 + 711.1e-6) * 1e6 - 1e6, abs=2)
    assert 1e6 * second == pytest.approx((1 + 140e-6) / (1 + 711.1e-6) * 1e6 - 1e6, abs=2)


def test_flip_from_either_side():
    # hold tap: (34, 0) at 6140 - 2500 = +3640 ppm is fast at 32 cycles (edge +1362), (35, 0) slow
    for start in (30, 34, 35, 38):
        assert fit.searched_position(Ring(140), 24, start, LATENCY, FREF)[2] == 34
    # 1500 ppm lower every band moves by a fourth of a band: (34, 0) at hold +2140 is still fast
    assert fit.searched_position(Ring(-1360), 24, 36, LATENCY, FREF)[2] == 34
    # and at +1140 it is slow, so the flip is 33
    assert fit.searched_position(Ring(-2360), 24, 36, LATENCY, FREF)[2] == 33


def test_ends():
    # every band slow, and every band fast
    assert fit.searched_position(lambda code, tap, fine: 5e9, 24, 3, LATENCY, FREF)[:2] == (0, 0)
    assert fit.searched_position(lambda code, tap, fine: 7e9, 24, 120, LATENCY, FREF)[:2] == (127, 2)


def test_garbled_ring_or_code_fails():
    with pytest.raises(fit.FitError):
        fit.searched_position(Ring(140, garbled=((34, "fine", 2), math.nan)), 24, 34, LATENCY, FREF)
    with pytest.raises(fit.FitError):
        fit.searched_position(Ring(140, garbled=((34, "hold", 0), -6e9)), 24, 34, LATENCY, FREF)
    for code in (-1, 128, 34.5):
        with pytest.raises(fit.FitError):
            fit.searched_position(Ring(140), 24, code, LATENCY, FREF)


def test_position_difference_both_orders():
    assert fit.position_difference((34, 0), (34, 1)) == -1
    assert fit.position_difference((34, 1), (34, 0)) == 1
    # across a carry: (35, 0) is one step below (34, 2)
    assert fit.position_difference((35, 0), (34, 2)) == 1
    assert fit.position_difference((34, 2), (35, 0)) == -1
    assert fit.position_difference((16, 1), (16, 1)) == 0
    assert fit.position_difference((20, 0), (16, 1)) == 11


@pytest.mark.parametrize("position", [(34, 3), (128, 0), (-1, 0), (34.5, 0), (34, -1)])
def test_position_difference_garbled(position):
    with pytest.raises(fit.FitError):
        fit.position_difference(position, (34, 0))
    with pytest.raises(fit.FitError):
        fit.position_difference((34, 0), position)


def test_decision_weights():
    points = [(33, 0, 0.0), (34, 0, 0.0), (35, 0, 0.0), (36, 0, 0.0), (34, 0, -0.075), (35, 0, 0.15)]
    assert fit.decision_weights(points, {34, 35}) == [fit.MID_WEIGHT, fit.DECISION_WEIGHT, fit.DECISION_WEIGHT,
                                                      fit.MID_WEIGHT, fit.OPERATING_WEIGHT, fit.OPERATING_WEIGHT]
    assert fit.DECISION_WEIGHT > 10 * fit.MID_WEIGHT
