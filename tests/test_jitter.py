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
    freq, density = jitter.read_noise(CASES / "jitter_noise.txt")
    white, flicker = jitter.fit_noise(freq, density)
    assert white == pytest.approx(4e-23 + 1e-22, rel=0.05)
    assert flicker == pytest.approx(1e-16, rel=0.05)


def test_noise_split_into_broadband_slow_and_flicker():
    broadband, slow, flicker = jitter.split_noise(*jitter.read_noise(CASES / "jitter_noise.txt"), 6e9)
    assert broadband == pytest.approx(4e-23, rel=0.02)
    assert slow == pytest.approx(1e-22, rel=0.05)
    assert flicker == pytest.approx(1e-16, rel=0.05)


def test_noise_split_needs_the_carrier_band():
    freq, density = jitter.read_noise(CASES / "jitter_noise.txt")
    low = freq < 1e9
    with pytest.raises(jitter.JitterError):
        jitter.split_noise(freq[low], density[low], 6e9)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_text.txt", "no_such_file.txt"])
def test_missing_or_garbled_noise_fails(name):
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(CASES / name)


def test_empty_noise_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(tmp_path / "empty.txt")


# ring coefficients

def ring_case(scale=1.0, **levels):
    """h = H sin + D on n0, the nodes a third of a cycle apart; each noise part at its level times
    (1 + cos) over the cycle."""
    grid = np.arange(40) / 40
    isf = scale * (1e14 * np.sin(2 * np.pi * grid) + 2e13)
    phases = np.arange(16) / 16
    shape = np.tile((1 + np.cos(2 * np.pi * phases))[:, None], (1, 3))
    noise = {name: levels.get(name, 0.0) * shape for name in jitter.NOISE_PARTS}
    return grid, isf, phases, noise, [0.0, 2 / 3, 1 / 3]


EVERY = {"broadband": 1e-23, "slow": 1e-22, "flicker": 1e-16, "common_slow": 1e-22, "common_flicker": 1e-16}


def test_isf_twice_as_large_gives_6_db_more():
    freq = jitter.offsets(101)
    before = jitter.ring_coefficients(*ring_case(**EVERY))
    after = jitter.ring_coefficients(*ring_case(2.0, **EVERY))
    for name in before:
        assert 10 * np.log10(after[name] / before[name]) == pytest.approx(20 * np.log10(2), abs=1e-9)
    parts = [jitter.phase_noise(TYPICAL, 24, c, (0.0, 0.0), 0.0, 25.0, freq)["ring"] for c in (before, after)]
    assert 10 * np.log10(parts[1] / parts[0]) == pytest.approx(6.0206, abs=1e-3)


def test_broadband_coefficient_is_the_mean_of_h_squared_times_the_density():
    # mean((H sin + D)^2 W (1 + cos)) = W (H^2 / 2 + D^2) for each node
    found = jitter.ring_coefficients(*ring_case(broadband=1e-23))
    assert found["broadband"] == pytest.approx(3 * 1e-23 * (1e28 / 2 + 4e26), rel=0.01)
    assert found["slow"] == found["flicker"] == 0.0


def test_slow_noise_counts_only_the_isf_mean():
    # a flat density: (mean h sqrt S)^2 = D^2 S, the sine part gone
    grid, isf, phases, noise, delays = ring_case()
    noise["slow"] = np.full((16, 3), 1e-22)
    noise["flicker"] = np.full((16, 3), 1e-16)
    found = jitter.ring_coefficients(grid, isf, phases, noise, delays)
    assert found["slow"] == pytest.approx(3 * 4e26 * 1e-22, rel=1e-3)
    assert found["flicker"] == pytest.approx(3 * 4e26 * 1e-16, rel=1e-3)


def test_bias_noise_adds_over_the_nodes_in_amplitude():
    # the same flat density as the bias block's: three nodes in amplitude, nine times one node
    grid, isf, phases, noise, delays = ring_case()
    noise["common_slow"] = np.full((16, 3), 1e-22)
    found = jitter.ring_coefficients(grid, isf, phases, noise, delays)
    assert found["slow"] == pytest.approx(9 * 4e26 * 1e-22, rel=1e-3)
    assert found["common_slow"] == found["slow"]


def test_ring_coefficients_refuse_a_missing_node():
    grid, isf, phases, noise, delays = ring_case(**EVERY)
    noise["flicker"] = noise["flicker"][:, :2]
    with pytest.raises(jitter.JitterError):
        jitter.ring_coefficients(grid, isf, phases, noise, delays)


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
    silent = dict.fromkeys(("broadband", "slow", "flicker"), 0.0)
    parts = jitter.phase_noise(TYPICAL, 24, silent, (0.0, 0.0), 0.0, 25.0, freq)
    assert 10 * np.log10(parts["reference"][0] / 2) == pytest.approx(-150 + 20 * np.log10(24), abs=0.01)


def test_worst_point_in_both_orders():
    table = {"low": {"total": 1e-12}, "lock": {"total": 3e-12}, "high": {"total": 2e-12}}
    assert jitter.worst(table) == "lock"
    table = {"high": {"total": 3e-12}, "lock": {"total": 1e-12}, "low": {"total": 2e-12}}
    assert jitter.worst(table) == "high"
    with pytest.raises(jitter.JitterError):
        jitter.worst({})


def test_isf_ignores_an_extra_crossing_while_the_kick_settles():
    kicked, reference, times, charges, case = crossing_case()
    glitch = times[1] + 0.2 * case["period"]
    kicked[0] = np.sort(np.append(kicked[0], glitch))
    kicked[3] = np.sort(np.append(kicked[3], glitch + 1e-12))
    _, h, _ = jitter.isf_from_crossings(kicked, reference, times, charges)
    assert h == pytest.approx(case["isf"], rel=1e-6)


def test_pump_noise_scales_with_its_duty():
    freq = np.array([1e5, 1e6])
    silent = dict.fromkeys(("broadband", "slow", "flicker"), 0.0)
    white = [jitter.phase_noise(TYPICAL, 24, silent, (1e-22, 0.0), duty, 25.0, freq)["pump"] for duty in (0.01, 0.02)]
    assert white[1] / white[0] == pytest.approx(2.0)
    flicker = [jitter.phase_noise(TYPICAL, 24, silent, (0.0, 1e-17), duty, 25.0, freq)["pump"] for duty in (0.01, 0.02)]
    assert flicker[1] / flicker[0] == pytest.approx(4.0)


def test_resistor_noise_follows_the_absolute_temperature():
    freq = np.array([1e6])
    silent = dict.fromkeys(("broadband", "slow", "flicker"), 0.0)
    parts = [jitter.phase_noise(TYPICAL, 24, silent, (0.0, 0.0), 0.0, temp, freq)["resistor"] for temp in (25.0, 105.0)]
    assert parts[1] / parts[0] == pytest.approx(378.15 / 298.15)
    assert parts[0][0] == pytest.approx(4 * 1.380649e-23 * 298.15 * 22e3 * jitter.transfers(TYPICAL, 24, freq)["resistor"][0])
