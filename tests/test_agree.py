from pathlib import Path

import numpy as np
import pytest

from model import linear
from tintrim import agree
from tintrim.agree import Response
from tintrim.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
STEP = 100e-12
STEP_CYCLE = 108     # 0.43 us after pump enable, as in the loop bench
CYCLES = 240
LOCK_ERROR = 3e-12   # static phase error, so that a measure forgetting the pre-step phase fails


def stepped(offset=0.0, scale=1.0, step=STEP, loop=linear.TYPICAL, at=STEP_CYCLE):
    """A loop started with its divider off by offset in frequency, stepped at cycle `at`.

    The start transient and the step response of the linear loop add. The reference
    edges after the step come `step` later and the divider error drops by the step.
    """
    k = np.arange(CYCLES)
    errors = LOCK_ERROR + linear.phase_error_response(loop, k * PERIOD, 0.0, offset)
    after = k >= at
    response = linear.phase_error_response(loop, (k[after] - at) * PERIOD, -step, 0.0)
    errors[after] += scale * response
    edges = k * PERIOD + np.where(after, step, 0.0)
    return Response(edges, errors, (at - 0.25) * PERIOD, step)


def test_the_stepped_edge_reads_minus_one_then_settles():
    share = agree.normalised(stepped())
    assert share[0] == pytest.approx(-1, abs=1e-9)
    assert share.size == agree.COMPARE_CYCLES
    assert abs(share[-1]) < 0.005


def test_a_response_against_itself():
    assert agree.agreement_pct(stepped(), stepped()) == 0


def test_a_settled_start_offset_of_a_tenth_of_a_percent_reads_near_zero():
    # the offset's own transient, 19 ps at its peak, is down to 0.34 % of the step
    # between the pre-step phase and the compared window; bound at 1 %
    value = agree.agreement_pct(stepped(), stepped(offset=1e-3))
    assert 0.1 < value < 1.0


def test_the_same_offset_stepped_early_reads_fifteen_percent():
    value = agree.agreement_pct(stepped(at=25), stepped(offset=1e-3, at=25))
    assert 12 < value < 19


def test_a_response_scaled_by_one_and_a_quarter_reads_twenty_five_percent():
    assert agree.agreement_pct(stepped(), stepped(scale=1.25)) == pytest.approx(25, abs=1)
    assert agree.agreement_pct(stepped(), stepped(scale=0.5)) == pytest.approx(50, abs=1)


def test_both_orders_give_the_same_worst():
    slow = stepped(loop=linear.TYPICAL.with_(icp=30e-6))
    fast = stepped(loop=linear.TYPICAL.with_(icp=60e-6))
    forward = agree.agreement_pct(slow, fast)
    assert forward == agree.agreement_pct(fast, slow)
    assert forward > 3
    share = agree.normalised(slow) - agree.normalised(fast)
    assert forward == pytest.approx(100 * np.max(np.abs(share)))


def test_the_worst_cycle_is_found_early_or_late():
    base = stepped()
    for early, late in ((0.05, -0.08), (-0.08, 0.05)):
        errors = base.errors.copy()
        errors[STEP_CYCLE + 10] += early * STEP
        errors[STEP_CYCLE + 60] += late * STEP
        planted = Response(base.ref_edges, errors, base.step_time, STEP)
        assert agree.agreement_pct(base, planted) == pytest.approx(8, abs=1e-6)
        assert agree.agreement_pct(planted, base) == pytest.approx(8, abs=1e-6)


def test_a_negative_step_normalises_the_same():
    down = agree.normalised(stepped(step=-STEP))
    assert np.allclose(down, agree.normalised(stepped()), atol=1e-9)


def test_a_swapped_step_sign_is_caught():
    base = stepped()
    with pytest.raises(MeasureError, match="sign"):
        agree.normalised(Response(base.ref_edges, base.errors, base.step_time, -STEP))
    with pytest.raises(MeasureError, match="sign"):
        agree.agreement_pct(base, Response(base.ref_edges, base.errors, base.step_time, -STEP))

    # edges stepped later, errors stepped the other way
    rising = stepped(step=-STEP).errors
    with pytest.raises(MeasureError, match="reads"):
        agree.normalised(Response(base.ref_edges, rising, base.step_time, STEP))


def test_a_step_time_one_cycle_late_is_caught():
    late = stepped()
    late = Response(late.ref_edges, late.errors, late.step_time + PERIOD, STEP)
    with pytest.raises(MeasureError):
        agree.normalised(late)


def test_prestep_drift_in_both_signs():
    k = np.arange(CYCLES)
    edges = k * PERIOD + np.where(k > 40, STEP, 0.0)
    ramp = Response(edges, 5e-12 - 1e-3 * k * PERIOD, 40.75 * PERIOD, STEP)
    assert agree.prestep_ppm(ramp, cycles=20) == pytest.approx(1000, rel=1e-6)
    ramp = Response(ramp.ref_edges, 5e-12 + 2e-4 * k * PERIOD, ramp.step_time, STEP)
    assert agree.prestep_ppm(ramp, cycles=20) == pytest.approx(-200, rel=1e-6)


def test_prestep_drift_of_a_settled_loop_is_small():
    assert abs(agree.prestep_ppm(stepped(offset=1e-3))) < 10


def test_a_missing_cycle_fails():
    base = stepped()
    keep = np.arange(CYCLES) != STEP_CYCLE + 10
    with pytest.raises(MeasureError, match="missing"):
        agree.normalised(Response(base.ref_edges[keep], base.errors[keep], base.step_time, STEP))


def test_too_short_a_record_fails():
    base = stepped()
    with pytest.raises(MeasureError, match="needed"):
        agree.normalised(base, cycles=CYCLES)
    short = stepped(at=10)
    with pytest.raises(MeasureError, match="needed"):
        agree.normalised(short)


def test_garbled_values_fail():
    base = stepped()
    errors = base.errors.copy()
    errors[STEP_CYCLE + 3] = np.nan
    with pytest.raises(MeasureError):
        agree.normalised(Response(base.ref_edges, errors, base.step_time, STEP))
    with pytest.raises(MeasureError):
        agree.normalised(Response(base.ref_edges, base.errors[:-1], base.step_time, STEP))
    with pytest.raises(MeasureError):
        agree.normalised(Response(base.ref_edges[::-1], base.errors, base.step_time, STEP))
    with pytest.raises(MeasureError):
        agree.normalised(Response(base.ref_edges, base.errors, base.step_time, 0.0))


def test_phase_records_from_files():
    good = agree.read_phase(CASES / "agree_phase.csv", 40.75 * PERIOD, STEP)
    share = agree.normalised(good, cycles=20)
    assert share[0] == pytest.approx(-1, abs=1e-6)
    assert share[1] == pytest.approx(-0.5, abs=1e-6)
    with pytest.raises(MeasureError, match="garbled"):
        agree.read_phase(CASES / "agree_garbled.csv", 40.75 * PERIOD, STEP)
    with pytest.raises(MeasureError, match="missing"):
        agree.read_phase(CASES / "agree_absent.csv", 40.75 * PERIOD, STEP)
