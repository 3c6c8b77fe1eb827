import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import sim
from model.params import Params
from tintrim import window
from tintrim.spice import SimulationError, measures, read_wrdata, run

CASES = Path(__file__).parent / "cases"
TOOLS = all(shutil.which(tool) for tool in ("ngspice", "openvaf", "verilator"))


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not TOOLS:
        pytest.fail("ngspice, openvaf and verilator are needed")
    folder = tmp_path_factory.mktemp("vco")
    path = folder / "vco.osdi"
    subprocess.run(["openvaf", str(sim.MODEL / "vco.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def test_period_by_hand():
    params = Params.typical()

    # a0 + 25 codes of 5 ps at vdd/2
    assert params.period(25, 1, 0.35) == pytest.approx(166.667e-12, rel=1e-5)

    # x = 0.1 V at KVCO 1: 4 (-0.694 + 0.01 + 0.01) ps
    assert params.period(25, 1, 0.45) == pytest.approx(166.667e-12 - 2.696e-12, rel=1e-5)
    assert params.period(25, 5, 0.45) == pytest.approx(166.667e-12 - 2 * 2.696e-12, rel=1e-5)

    # halfway from 25 to 105 C the bank is 1 + 0.00117 * 40 slower, and flat beyond 105 C
    assert params.period(25, 1, 0.35, temp=65) == pytest.approx(166.667e-12 * 1.0468, rel=1e-5)
    assert params.period(25, 1, 0.35, temp=150) == pytest.approx(166.667e-12 * 1.0936, rel=1e-5)
    assert params.period(25, 1, 0.35, temp=-60) == pytest.approx(166.667e-12 * 0.92395, rel=1e-5)

    # a higher supply makes the ring faster
    assert params.frequency(25, 1, 0.35, vdd=0.75) == pytest.approx(6e9 * 1.025, rel=1e-5)


def test_params_round_trip():
    params = Params.typical(vdd=0.665, temp=-40)
    assert Params.from_json(params.to_json()) == params


@pytest.mark.parametrize("case, reason", [
    ("model_params_garbled.json", "missing"), ("model_params_truncated.json", "not JSON"),
    ("model_params_one_cubic.json", "nested"), ("model_params_seven_codes.json", "8 rows"),
    ("model_params_bad_code.json", "KVCO codes")])
def test_garbled_params_fail(case, reason):
    with pytest.raises(ValueError, match=reason):
        Params.from_json((CASES / case).read_text())


def test_params_not_finite_fail():
    text = Params.typical().to_json().replace('"c1": 5.2e-12', '"c1": NaN')
    with pytest.raises(ValueError):
        Params.from_json(text)


def test_garbled_vcd_fails():
    # the case holds one good change before the garbled one
    with pytest.raises(SimulationError, match="unparsed"):
        sim.read_vcd(CASES / "model_logic_garbled_vcd.txt")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        sim.read_raw(tmp_path / "loop.raw")


def test_vco_matches_python_and_restarts(osdi, tmp_path):
    """The compiled ring at fixed codes, and the divider's first edge after release."""
    params = Params.typical()
    lines, control = sim.osc_lines(params, "fit", "vctrl", "dfit", 25, 1, 24, seed=7, osdi=osdi, temp=65)
    pinned, control = sim.osc_lines(params, "pin", "vctrl", "dpin", 25, 1, 24, seed=7, osdi=osdi,
                                    divrstb_node="rstb", pin_hz=6e9)
    deck = "\n".join(["* vco check", "Vc vctrl 0 0.45", "Vr rstb 0 PWL(0 0 10n 0 10.001n 0.7)"]
                     + lines + pinned
                     + [".option trtol=1", ".tran 5p 60n 0 20p uic", ".control", control, "run",
                        "meas tran fmon find v(fit_fmon) at=5n", "wrdata pin.dat v(dpin)",
                        "echo tintrim-done", ".endc", ".end"])
    found = measures(run(deck, tmp_path, "vco"))
    expected = params.frequency(25, 1, 0.45, temp=65)
    assert found["fmon"] * 1e9 == pytest.approx(expected, rel=1e-6)

    data = read_wrdata(tmp_path / "pin.dat")
    edges = sim.rising_edges(data[:, 0], data[:, 1], 0.35)
    release = 10.0005e-9
    phase = 24 * 250e6 * release + sim._seed_phase(7)
    first = release + (24 - (phase - math.floor(phase))) / 6e9 + params.div_latency_s
    assert edges[0] == pytest.approx(first, abs=1e-12)
    assert np.mean(np.diff(edges)) == pytest.approx(4e-9, abs=0.01e-12)
    assert np.diff(edges) == pytest.approx(4e-9, abs=0.3e-12)


def test_pinned_loop_period(tmp_path):
    """Through the logic: with the ring pinned at N fref, every divider period is 4 ns."""
    if not TOOLS:
        pytest.fail("ngspice, openvaf and verilator are needed")
    params = Params.typical()
    ops = [(20e-9 + 4e-9 * r, "w", 0x08 + r, 0x81) for r in range(5)]
    ops += [(44e-9, "w", 0x00, 4), (48e-9, "w", 0x01, 1), (1.9e-6, "r", 0x00)]
    trace = sim.simulate(params, sim.Scenario(stop_s=2e-6, ops=ops, pin_hz=24 * 250e6), tmp_path)

    released = trace.events["divrstb"]
    last = released[released[:, 1] == 1][-1, 0]
    edges = trace.div_edges[trace.div_edges > last + 10e-9]
    assert edges.size > 50
    assert np.diff(edges) == pytest.approx(4e-9, abs=0.1e-12)
    assert trace.reads == [(1.9e-6, 0, 4)]
    assert np.all(np.abs(trace.f_ring - 6e9) < 1)


def test_drifting_edges_resolved(tmp_path):
    """A ring pinned 0.3 % fast: the divider edges walk away from the reference edges, and the
    copy of the divider alone must keep each crossing to a short step and the periods exact."""
    if not TOOLS:
        pytest.fail("ngspice, openvaf and verilator are needed")
    params = Params.typical()
    ops = [(20e-9 + 4e-9 * r, "w", 0x08 + r, 0x81) for r in range(5)]
    ops += [(44e-9, "w", 0x00, 4), (48e-9, "w", 0x01, 1)]
    fast = 24 * 250e6 * 1.003
    trace = sim.simulate(params, sim.Scenario(stop_s=2e-6, ops=ops, pin_hz=fast), tmp_path)

    released = trace.events["divrstb"]
    last = released[released[:, 1] == 1][-1, 0]
    edges = trace.div_edges[trace.div_edges > last + 10e-9]
    assert edges.size > 50
    assert np.diff(edges) == pytest.approx(24 / fast, abs=0.1e-12)
    ref = trace.ref_edges
    offsets = edges - ref[np.clip(np.searchsorted(ref, edges), 1, ref.size - 1) - 1]
    assert np.ptp(offsets) > 100e-12
    assert 0 < trace.edge_step <= 3e-12


def test_divider_copy_follows_rising_edges_only():
    text, _ = sim.deck(Params.typical(), sim.Scenario(stop_s=1e-6), FakeBuild())
    copy = [row for row in text.splitlines() if "divedge" in row]
    assert copy[0] == ("Bdivedge 0 divedge I = 1 * max(v(div, 0) - v(divedge, 0), 0)"
                       " - 0.01 * v(divedge, 0) * (1 - v(divrstb, 0) / 0.7)")
    assert copy[1:] == ["Rdivedge divedge 0 500", "Cdivedge divedge 0 1e-12"]


class FakeBuild:
    osdi = Path("vco.osdi")
    library = Path("ctrl_cosim.so")
    outputs = ["dout%d" % b for b in range(sim.DOUT_BITS - 1, -1, -1)] + ["rdata%d" % b for b in range(7, -1, -1)]


@pytest.mark.parametrize("vdd", [0.665, 0.735])
def test_deck_takes_the_window_thresholds(vdd):
    text, _ = sim.deck(Params.typical(vdd=vdd), sim.Scenario(stop_s=1e-6), FakeBuild())
    line = [row for row in text.splitlines() if row.startswith(".model loop tintrim_loop")]
    assert len(line) == 1
    assert "vwin_low=%.9g vwin_high=%.9g" % window.thresholds(vdd) in line[0]
    assert "vwin_offset=0 vwin_hyst=0.005" in line[0]


def test_deck_takes_the_taps_and_wires_fine():
    text, _ = sim.deck(Params.typical(), sim.Scenario(stop_s=1e-6), FakeBuild())
    line = [row for row in text.splitlines() if row.startswith(".model loop tintrim_loop")][0]
    # 00 the hold, 01 and 10 the gain calibration's, 11 the fine decisions'
    assert "tap_hold=0.3375 tap_low=0.3 tap_high=0.4 tap_fine=0.35" in line
    ring = [row for row in text.splitlines() if row.startswith("Nvco ")][0].split()
    assert ring[9:11] == ["fine0", "fine1"]
    # dout: ftrim in bits 26 to 20, fine in 19 and 18
    assert "adac_fine0 [dq_dout18] [fine0] dac" in text
    assert "adac_fine1 [dq_dout19] [fine1] dac" in text
    # a third of the LSB's 5 ps at -40 C, where the typical bank is 7.6 % faster than at 25 C
    assert "fine_0=1.53991666667e-12" in text


@pytest.mark.parametrize("low, high", [window.thresholds(0.7), (0.23, 0.48)])
def test_compiled_comparators_trip_at_the_thresholds(osdi, tmp_path, low, high):
    """C1 ramped across both thresholds: each comparator trips at its threshold less the offset
    and lets go one hysteresis further back. The latch's own feedback snaps it over about
    1.5 mV early."""
    offset, hysteresis = 3e-3, 5e-3
    deck = "\n".join([
        "* window comparators", "Vc1 c1top 0 PWL(0 0.1 100n 0.6 200n 0.1)", "Vvc vctrl 0 0.35",
        "Vz z 0 0",
        "Nloop z z z z z z z z z z vctrl c1top vhi vlo gate 0 loop",
        ".model loop tintrim_loop vdd=0.7 vwin_low=%.9g vwin_high=%.9g vwin_offset=%g vwin_hyst=%g"
        % (low, high, offset, hysteresis),
        ".tran 0.1n 200n 0 0.1n", ".control", "pre_osdi %s" % osdi, "run",
        "meas tran hi_on find v(c1top) when v(vhi)=0.35 rise=1",
        "meas tran hi_off find v(c1top) when v(vhi)=0.35 fall=1",
        "meas tran lo_off find v(c1top) when v(vlo)=0.35 fall=1",
        "meas tran lo_on find v(c1top) when v(vlo)=0.35 rise=1",
        "echo tintrim-done", ".endc", ".end"])
    found = measures(run(deck, tmp_path, "vwin"))
    assert found["hi_on"] == pytest.approx(high - offset - 1.5e-3, abs=0.5e-3)
    assert found["hi_off"] == pytest.approx(high - offset - hysteresis + 1.5e-3, abs=0.5e-3)
    # the offset moves both comparators the same way: vlo lets go at low - offset + hysteresis
    assert found["lo_off"] == pytest.approx(low - offset + hysteresis - 1.5e-3, abs=0.5e-3)
    assert found["lo_on"] == pytest.approx(low - offset + 1.5e-3, abs=0.5e-3)


def test_fine_code_adds_its_units():
    params = Params.typical()
    unit = 5e-12 / 3
    assert params.period(25, 1, 0.35, fine=2) - params.period(25, 1, 0.35) == pytest.approx(2 * unit, rel=1e-6)
    assert params.position_period(3 * 25 + 1, 1, 0.35) == pytest.approx(params.period(25, 1, 0.35) + unit, rel=1e-9)
    with pytest.raises(ValueError):
        params.period(25, 1, 0.35, fine=4)


def test_compiled_fine_bank(osdi, tmp_path):
    """The compiled ring at fine 2 against Python."""
    params = Params.typical()
    lines, control = sim.osc_lines(params, "fit", "vctrl", "dfit", 25, 1, 24, seed=7, osdi=osdi, temp=65, fine=2)
    deck = "\n".join(["* fine check", "Vc vctrl 0 0.36"] + lines
                     + [".tran 5p 6n 0 50p uic", ".control", control, "run",
                        "meas tran fmon find v(fit_fmon) at=5n", "echo tintrim-done", ".endc", ".end"])
    found = measures(run(deck, tmp_path, "vco"))
    assert found["fmon"] * 1e9 == pytest.approx(params.frequency(25, 1, 0.36, temp=65, fine=2), rel=1e-6)


def test_code_step_on_a_divider_edge_gives_one_edge(osdi, tmp_path):
    """Fine code 3 to 0 (3 % faster) 3 ps after a divider edge: the divider must not rise a second
    time. With the latency taken at the running frequency the step moved the phase back by 9 ps."""
    params = replace(Params.typical(), div_latency_s=300e-12)

    def edges(name, fine_source):
        lines, control = sim.osc_lines(params, "osc", "vctrl", "dout", 25, 1, 24, seed=3, osdi=osdi)
        ring = [i for i, line in enumerate(lines) if line.startswith("Nosc ")][0]
        nodes = lines[ring].split()
        nodes[9:11] = ["fine", "fine"]   # the instance, vctrl, ftrim0..6, then fine0 and fine1
        lines[ring] = " ".join(nodes)
        deck = "\n".join(["* code step", "Vc vctrl 0 0.35", fine_source] + lines
                         + [".tran 1p 30n 0 5p uic", ".control", control, "run", "wrdata %s.dat v(dout)" % name,
                            "echo tintrim-done", ".endc", ".end"])
        run(deck, tmp_path, name)
        data = read_wrdata(tmp_path / ("%s.dat" % name))
        return sim.rising_edges(data[:, 0], data[:, 1], 0.35)

    steady = edges("steady", "Vf fine 0 0.7")
    at = steady[steady > 10e-9][0] + 3e-12
    stepped = edges("stepped", "Vf fine 0 PWL(0 0.7 %.15g 0.7 %.15g 0)" % (at - 2e-12, at + 2e-12))
    assert np.all(np.diff(stepped) > 3e-9)
    assert stepped.size == steady.size
