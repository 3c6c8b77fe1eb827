"""Jitter budget: integration, the ISF from crossings, the noise reader and fit, and the transfers."""

import json
from pathlib import Path

import numpy as np
import pytest

from model.linear import TYPICAL
from tintrim import jitter

CASES = Path(__file__).resolve().parent / "cases"


# integration

def test_white_floor_integrates_to_its_rms():
    freq, levels = jitter.read_csv(CASES / "jitter_floor.csv")
    density = 2 * 10 ** (levels["total"] / 10)
    expected = np.sqrt(2e-11 * (125e6 - 10e3))
    assert jitter.rms_phase(freq, density) == pytest.approx(expected, rel=1e-9)
    assert jitter.jitter_s(freq, density) == pytest.approx(expected / (2 * np.pi * 6e9), rel=1e-9)


def test_one_over_f_squared_integrates_to_its_rms():
    freq = jitter.offsets(20001)
    density = 1e-2 / freq ** 2
    expected = np.sqrt(1e-2 * (1 / 10e3 - 1 / 125e6))
    assert jitter.rms_phase(freq, density) == pytest.approx(expected, rel=1e-6)


def test_integration_refuses_bad_densities():
    freq = jitter.offsets(11)
    with pytest.raises(jitter.JitterError):
        jitter.rms_phase(freq, -np.ones_like(freq))
    with pytest.raises(jitter.JitterError):
        jitter.rms_phase(freq[::-1], np.ones_like(freq))
    with pytest.raises(jitter.JitterError):
        jitter.rms_phase(freq, np.full_like(freq, np.nan))


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "pn.csv"
    path.write_text("f_hz,ring,total\n1e4,-100\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_csv(path)
    with pytest.raises(jitter.JitterError):
        jitter.read_csv(tmp_path / "none.csv")


# impulse sensitivity from crossings

def crossing_case():
    case = json.loads((CASES / "jitter_crossings.json").read_text())
    return ([np.array(c) for c in case["kicked"]], [np.array(c) for c in case["reference"]],
            np.array(case["times"]), np.array(case["charges"]), case)


def test_isf_from_crossings_gives_the_known_shifts():
    kicked, reference, times, charges, case = crossing_case()
    phase, h, period = jitter.isf_from_crossings(kicked, reference, times, charges)
    assert period == pytest.approx(case["period"], rel=1e-9)
    assert h == pytest.approx(case["isf"], rel=1e-6)
    assert phase == pytest.approx(case["phases"], abs=1e-6)


def test_isf_sign_follows_the_crossings():
    # the kicked ring's crossings taken as the reference: every shift, and so h, turns over
    kicked, reference, times, charges, case = crossing_case()
    _, h, _ = jitter.isf_from_crossings(reference, kicked, times, charges)
    assert h == pytest.approx(-np.array(case["isf"]), rel=1e-3)


def test_isf_refuses_a_crossing_list_that_does_not_match():
    kicked, reference, times, charges, _ = crossing_case()
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_crossings(kicked[:3], reference, times, charges)
    late = [k + 0.3 / 6e9 for k in kicked]
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_crossings(late, reference, times, charges)
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_crossings(kicked, reference, times[::-1], charges)


def test_kick_plan_repeats_one_phase_at_half_charge():
    period = 1 / 6e9
    times, charges = jitter.kick_plan(period, 10)
    assert times.size == 11 and np.all(np.diff(times) > 3 * period)
    assert charges[-1] == pytest.approx(charges[0] / 2)
    phases = ((times - jitter.KICK_START) / period) % 1.0
    assert phases[-1] == pytest.approx(phases[5], abs=1e-9)


def test_periodic_interpolation_wraps():
    assert jitter.periodic([0.1, 0.9], [1.0, 3.0], 0.0) == pytest.approx(2.0)
    assert jitter.periodic([0.1, 0.9], [1.0, 3.0], 1.5) == pytest.approx(2.0)


# noise output

def test_noise_fit_returns_white_and_flicker():
    white, flicker = jitter.fit_noise(*jitter.read_noise(CASES / "jitter_noise.txt"))
    assert white == pytest.approx(2e-23, rel=1e-4)
    assert flicker == pytest.approx(1e-16, rel=1e-4)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_text.txt", "no_such_file.txt"])
def test_missing_or_garbled_noise_fails(name):
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(CASES / name)


def test_empty_noise_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(tmp_path / "empty.txt")


# ring coefficients

def ring_case(scale=1.0):
    grid = np.arange(40) / 40
    isf = scale * (1e14 * np.sin(2 * np.pi * grid) + 2e13)
    phases = np.arange(16) / 16
    white = np.tile((1e-23 * (1 + np.cos(2 * np.pi * phases)))[:, None], (1, 3))
    return grid, isf, phases, white, 1e6 * white, [0.0, 2 / 3, 1 / 3]


def test_isf_twice_as_large_gives_6_db_more():
    freq = jitter.offsets(101)
    before = jitter.ring_coefficients(*ring_case())
    after = jitter.ring_coefficients(*ring_case(2.0))
    for one, two in zip(before, after):
        assert 10 * np.log10(two / one) == pytest.approx(20 * np.log10(2), abs=1e-9)
    parts = [jitter.phase_noise(TYPICAL, 24, ab, (0.0, 0.0), 0.0, 25.0, freq)["ring"] for ab in (before, after)]
    assert 10 * np.log10(parts[1] / parts[0]) == pytest.approx(6.0206, abs=1e-3)


def test_white_ring_coefficient_against_the_mean_of_h_squared():
    # h = H sin + D, white = W (1 + cos): mean(h^2 W) = W (H^2 / 2 + D^2) for each node
    grid, isf, phases, white, flicker, delays = ring_case()
    a, b = jitter.ring_coefficients(grid, isf, phases, white, 0 * flicker, delays)
    assert a == pytest.approx(3 * 1e-23 * (1e28 / 2 + 4e26), rel=0.01)
    assert b == 0.0


def test_flicker_ring_coefficient_counts_only_the_isf_mean():
    # flat flicker: (mean h sqrt F)^2 = D^2 F, the sine part gone
    grid, isf, phases, white, _, delays = ring_case()
    flat = np.full_like(white, 1e-17)
    _, b = jitter.ring_coefficients(grid, isf, phases, 0 * white, flat, delays)
    assert b == pytest.approx(3 * 4e26 * 1e-17, rel=1e-3)


# transfers and the budget

def test_transfers_at_their_ends():
    loop = TYPICAL
    low, high = 1e3, 2e9
    gains = jitter.transfers(loop, 24, np.array([low, high]))
    assert gains["ring"][0] < 1e-6 and gains["ring"][1] == pytest.approx(1.0, rel=0.05)
    assert gains["reference"][0] == pytest.approx(24 ** 2, rel=1e-3)
    assert gains["reference"][1] < 1e-3
    # in band the pump's noise stands against Icp / 2 pi per radian of divider phase
    assert gains["pump"][0] == pytest.approx((2 * np.pi * 24 / loop.icp) ** 2, rel=1e-3)


def test_reference_floor_in_band_is_n_squared_higher():
    freq = np.array([1e4])
    parts = jitter.phase_noise(TYPICAL, 24, (0.0, 0.0), (0.0, 0.0), 0.0, 25.0, freq)
    assert 10 * np.log10(parts["reference"][0] / 2) == pytest.approx(-150 + 20 * np.log10(24), abs=0.01)


def test_worst_point_in_both_orders():
    table = {"low": {"total": 1e-12}, "lock": {"total": 3e-12}, "high": {"total": 2e-12}}
    assert jitter.worst(table) == "lock"
    table = {"high": {"total": 3e-12}, "lock": {"total": 1e-12}, "low": {"total": 2e-12}}
    assert jitter.worst(table) == "high"
    with pytest.raises(jitter.JitterError):
        jitter.worst({})
