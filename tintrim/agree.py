"""Agreement of two loops' responses to a reference phase step."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tintrim.measure import MeasureError

# The linear loop at tt is within 0.5 % of the step 100 cycles (0.4 us) after it, and a
# 0.1 % start-frequency offset, settled for 108 cycles before the step, moves it by 0.34 %.
COMPARE_CYCLES = 100
PRE_CYCLES = 8
DRIFT_CYCLES = 25
FIRST_TOLERANCE = 0.5


@dataclass(frozen=True)
class Response:
    """Paired reference edges and div minus ref errors of one run, with its step.

    step is positive when the reference edges after step_time come later.
    """
    ref_edges: np.ndarray
    errors: np.ndarray
    step_time: float
    step: float


def read_phase(path, step_time, step):
    """A Response from a ref_edge_s, div_minus_ref_s CSV as the loop bench writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError("missing phase record %s" % path)
    try:
        table = np.loadtxt(path, delimiter=",", ndmin=2)
    except ValueError as error:
        raise MeasureError("garbled phase record %s: %s" % (path, error)) from None
    if table.shape[1] != 2:
        raise MeasureError("phase record %s has %d columns, 2 expected" % (path, table.shape[1]))
    return Response(table[:, 0], table[:, 1], step_time, step)


def _split(response, cycles):
    """Pre-step and post-step (edges, errors), checked, the post-step part cut to cycles."""
    edges = np.asarray(response.ref_edges, dtype=float)
    errors = np.asarray(response.errors, dtype=float)
    step, step_time = float(response.step), float(response.step_time)
    if edges.ndim != 1 or errors.shape != edges.shape:
        raise MeasureError("edges and errors must be 1-d arrays of one length")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))):
        raise MeasureError("phase record holds NaN or infinity")
    if not (np.isfinite(step) and step != 0 and np.isfinite(step_time)):
        raise MeasureError("the step and its time must be finite and the step non-zero")
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise MeasureError("reference edges are too few or not increasing")

    period = float(np.median(np.diff(edges)))
    before = edges < step_time
    need = max(PRE_CYCLES, DRIFT_CYCLES)
    if np.count_nonzero(before) < need or np.count_nonzero(~before) < cycles:
        raise MeasureError("%d cycles before and %d after the step, %d and %d needed"
                           % (np.count_nonzero(before), np.count_nonzero(~before), need, cycles))
    pre = slice(np.count_nonzero(before) - need, np.count_nonzero(before))
    post = slice(np.count_nonzero(before), np.count_nonzero(before) + cycles)

    # every cycle present, and the step between the last edge before step_time and the next
    gaps = np.diff(edges[pre.start:post.stop])
    expected = np.full(gaps.size, period)
    expected[need - 1] += step
    wrong = np.abs(gaps - expected) > min(0.25 * period, abs(step) / 4)
    if np.any(wrong):
        first = int(np.argmax(wrong))
        raise MeasureError("reference gap of %.4g s where %.4g s was expected at %.4g s: a missing"
                           " cycle, or the wrong sign or time of the step"
                           % (gaps[first], expected[first], edges[pre.start + first]))
    return (edges[pre], errors[pre]), (edges[post], errors[post])


def normalised(response, cycles=COMPARE_CYCLES):
    """Post-step errors, cycle by cycle, less the pre-step phase, as a share of the step.

    The first value is the stepped edge itself, which the loop has not yet seen, so it
    must read -1 (the divider edge stays, the reference moves by the step). A record
    that reads otherwise was stepped the other way or at another time, and raises.
    """
    (_, pre_errors), (_, post_errors) = _split(response, cycles)
    phase = float(np.mean(pre_errors[-PRE_CYCLES:]))
    share = (post_errors - phase) / response.step
    if abs(share[0] + 1) > FIRST_TOLERANCE:
        raise MeasureError("the stepped edge reads %.3g of the step, -1 expected: "
                           "wrong sign or time of the step" % share[0])
    return share


def prestep_ppm(response, cycles=COMPARE_CYCLES):
    """Divider frequency error before the step from the drift of its error, ppm.

    Positive when the divider runs fast, so that its error falls.
    """
    (pre_edges, pre_errors), _ = _split(response, cycles)
    slope = np.polyfit(pre_edges - pre_edges[-1], pre_errors, 1)[0]
    return float(-slope * 1e6)


def agreement_pct(first, second, cycles=COMPARE_CYCLES):
    """Largest difference of two normalised responses over cycles, percent of the step."""
    return float(100 * np.max(np.abs(normalised(first, cycles) - normalised(second, cycles))))
