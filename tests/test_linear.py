import numpy as np
import pytest

import control
from model import linear
from model.linear import Loop, TYPICAL


def cubic_crossover(loop):
    """Unity gain from |G|^2 = 1 written as a cubic in w^2 (delay leaves |G| alone)."""
    k = loop.icp * loop.kvco_n
    c_total = loop.c1 + loop.c2
    a = loop.r * loop.c1
    b = a * loop.c2 / c_total
    roots = np.roots([c_total**2 * b**2, c_total**2, -k**2 * a**2, -k**2])
    x = roots[(abs(roots.imag) < 1e-9 * abs(roots)) & (roots.real > 0)].real
    assert x.size == 1
    return np.sqrt(x[0]) / (2 * np.pi)


def optimum_loop(delay):
    """The tt filter with the gain that puts crossover at 1/sqrt(a b), the phase peak.

    a = R C1 = 114.4 ns, b = a C2/(C1 + C2) = a/41, so w_c = sqrt(41)/a = 55.97 Mrad/s
    (8.908 MHz) and K = w_c^2 (C1 + C2) sqrt(b/a). The margin is then
    atan(sqrt 41) - atan(1/sqrt 41) = 81.124 - 8.876 = 72.248 degrees.
    """
    a = 22e3 * 5.2e-12
    w = np.sqrt(41) / a
    k = w**2 * 5.33e-12 / np.sqrt(41)
    return Loop(icp=45e-6, kvco_n=k / 45e-6, delay=delay), w / (2 * np.pi)


def pade_closed_loop(loop, order=6):
    """The same loop built with python-control, the delay by a Pade approximant.

    Time is in microseconds, so frequencies come back in rad/us, to keep the
    polynomial coefficients within range.
    """
    unit = 1e-6
    c_total = loop.c1 + loop.c2
    a = loop.r * loop.c1 / unit
    b = a * loop.c2 / c_total
    k = loop.icp * loop.kvco_n * unit**2 / c_total
    gain = control.tf([k * a, k], [b, 1, 0, 0])
    if loop.delay:
        gain = gain * control.tf(*control.pade(0.5 / loop.f_ref / unit, order))
    return gain, control.feedback(gain, 1)


def test_margin_at_the_phase_peak_by_hand():
    loop, f_c = optimum_loop(delay=False)
    assert f_c == pytest.approx(8.908e6, rel=1e-3)
    assert linear.crossover(loop) == pytest.approx(f_c, rel=1e-6)
    assert linear.phase_margin(loop) == pytest.approx(72.248, abs=0.01)


def test_sampling_delay_takes_w_t_over_2():
    loop, f_c = optimum_loop(delay=True)
    assert linear.crossover(loop) == pytest.approx(f_c, rel=1e-6)
    # 2 ns at 8.908 MHz is 6.414 degrees
    assert linear.phase_margin(loop) == pytest.approx(72.248 - 6.414, abs=0.01)


@pytest.mark.parametrize("icp", [45e-6, 90e-6, 22.5e-6])
def test_crossover_against_the_cubic(icp):
    loop = TYPICAL.with_(icp=icp)
    assert linear.crossover(loop) == pytest.approx(cubic_crossover(loop), rel=1e-6)


@pytest.mark.parametrize("delay", [True, False])
def test_against_python_control(delay):
    loop = TYPICAL.with_(delay=delay)
    gain, closed = pade_closed_loop(loop)
    _, margin, _, w_c = control.margin(gain)
    assert linear.crossover(loop) == pytest.approx(w_c / (2e-6 * np.pi), rel=1e-4)
    assert linear.phase_margin(loop) == pytest.approx(margin, abs=0.05)
    assert linear.bandwidth(loop) == pytest.approx(control.bandwidth(closed) / (2e-6 * np.pi), rel=2e-3)


def test_typical_loop_figures():
    figures = linear.summary(TYPICAL)
    assert figures["crossover_mhz"] == pytest.approx(7.0, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(67.0, abs=1.0)
    # the exact -3 dB point is 10.17 MHz, 6 % above the rounded 9.6 MHz of the plan
    assert figures["bw_mhz"] == pytest.approx(9.6, rel=0.07)


def test_doubled_pump_current_moves_the_loop():
    loop = TYPICAL.with_(icp=90e-6)
    # near the zero |G| falls about as 1/f, so the crossover nearly doubles
    assert linear.crossover(loop) / linear.crossover(TYPICAL) == pytest.approx(1.93, abs=0.03)
    assert linear.bandwidth(loop) > 1.4 * linear.bandwidth(TYPICAL)
    assert linear.phase_margin(loop) < linear.phase_margin(TYPICAL) - 2


def test_open_loop_phase_matches_the_complex_gain():
    f = np.logspace(5, 8.5, 50)
    wrapped = np.degrees(np.angle(linear.open_loop(TYPICAL, f)))
    assert np.allclose((linear.open_loop_phase(TYPICAL, f) - wrapped + 180) % 360 - 180, 0, atol=1e-9)


@pytest.mark.parametrize("change", [{"icp": -45e-6}, {"c1": 0.0}, {"r": np.nan}, {"kvco_n": np.inf}])
def test_bad_loops_raise(change):
    with pytest.raises(ValueError):
        linear.crossover(TYPICAL.with_(**change))
    with pytest.raises(ValueError):
        linear.bandwidth(TYPICAL.with_(**change))


def averaged_loop(loop, t, lag, offset):
    """The loop's state equations, integrated: pump charge averaged over a cycle."""
    from scipy.integrate import solve_ivp

    def slope(_, state):
        v1, v2, error = state
        into_c1 = (v2 - v1) / loop.r
        pump = loop.icp * error * loop.f_ref
        return [into_c1 / loop.c1, (pump - into_c1) / loop.c2,
                -(loop.kvco_n * v2 + offset * loop.f_ref) / loop.f_ref]

    solution = solve_ivp(slope, (0, t[-1]), [0, 0, lag], t_eval=t, rtol=1e-10, atol=1e-16,
                         method="LSODA")
    return solution.y[2]


@pytest.mark.parametrize("lag, offset", [(100e-12, 0.0), (0.0, -0.002), (-50e-12, 0.001)])
def test_phase_error_response_against_the_state_equations(lag, offset):
    loop = TYPICAL.with_(delay=False)
    t = np.linspace(0, 1e-6, 401)
    expected = averaged_loop(loop, t, lag, offset)
    assert np.allclose(linear.phase_error_response(loop, t, lag, offset), expected, atol=0.05e-12)


def test_phase_error_response_with_delay_settles_alike():
    t = np.linspace(0, 1e-6, 401)
    delayed = linear.phase_error_response(TYPICAL, t, 100e-12, -0.002)
    assert delayed[0] == pytest.approx(100e-12)
    assert abs(delayed[-1]) < 0.01e-12
    # the delay costs margin, so the error rings a little further
    plain = linear.phase_error_response(TYPICAL.with_(delay=False), t, 100e-12, -0.002)
    assert 0.5e-12 < np.max(np.abs(delayed - plain)) < 10e-12
