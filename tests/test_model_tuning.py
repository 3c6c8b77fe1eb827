"""The fitted ring above its tuning window: held flat past each code's turning point."""

import shutil
import subprocess

import numpy as np
import pytest

from model import sim
from model.params import Params
from test_fit import typical_with_tuning
from tintrim.spice import measures, run

TOOLS = all(shutil.which(tool) for tool in ("ngspice", "openvaf"))

# fitted at tt and -40 C: the frequency stops rising 0.240 V above vdd/2
TT_COLD = (-6.647e-12, 2.082e-11, -1.9387e-11)


def per_code(cubics):
    """Params.typical() with its own cubic at each KVCO code, {code: cubic}, others as typical."""
    params = Params.typical()
    table = [list(row) for row in params.osc_d[0]]
    for code, cubic in cubics.items():
        table[code] = cubic
    params.osc_d = tuple(tuple(tuple(row) for row in table) for _ in params.osc_temps)
    params.check()
    return params


def test_top_known_answers():
    # no cubic term: the parabola's vertex, -d1 / 2 d2
    assert typical_with_tuning((-7e-12, 2e-11, 0.0)).tuning_top(1) == pytest.approx(0.175, rel=1e-9)
    assert typical_with_tuning(TT_COLD).tuning_top(4) == pytest.approx(0.2402, abs=1e-4)
    # a slope that never reaches zero, and a turning point beyond the rail
    assert typical_with_tuning((-7e-12, 1e-12, -1e-10)).tuning_top(1) == 0.35
    assert Params.typical().tuning_top(7) == 0.35


def test_top_of_each_code():
    # KVCO 2 turns at 0.1 V, KVCO 6 at 0.2 V; the others never do
    params = per_code({2: (-20e-12, 100e-12, 0.0), 6: (-40e-12, 100e-12, 0.0)})
    assert params.tuning_top(2) == pytest.approx(0.1, rel=1e-9)
    assert params.tuning_top(6) == pytest.approx(0.2, rel=1e-9)
    assert params.tuning_top(3) == 0.35
    mid = params.vdd / 2
    assert params.frequency(25, 2, mid + 0.15) == params.frequency(25, 2, mid + 0.1)
    assert params.frequency(25, 6, mid + 0.15) > params.frequency(25, 6, mid + 0.1)
    assert params.slope(2, mid + 0.15) == 0.0
    assert params.slope(6, mid + 0.15) == pytest.approx(-40e-12 + 2 * 100e-12 * 0.15, rel=1e-9)
    with pytest.raises(ValueError):
        params.tuning_top(8)


def test_flat_above_top_and_unchanged_below():
    params = typical_with_tuning((-7e-12, 2e-11, 0.0))
    mid = params.vdd / 2
    volts = np.linspace(0.0, params.vdd, 281)
    f = np.array([params.frequency(25, 1, v) for v in volts])
    assert np.all(np.diff(f) >= 0)

    # below the top the cubic as fitted: x = 0.1 V gives 4 (-0.7 + 0.2) ps
    assert params.period(25, 1, mid + 0.1) == pytest.approx(166.667e-12 - 2.0e-12, rel=1e-5)
    top = params.frequency(25, 1, mid + 0.175)
    assert params.frequency(25, 1, mid + 0.3) == top
    # unclamped, the parabola would have fallen back to the x = 0.05 V frequency
    assert params.frequency(25, 1, mid + 0.3) > params.frequency(25, 1, mid + 0.05) * 1.005


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not TOOLS:
        pytest.fail("ngspice and openvaf are needed")
    path = tmp_path_factory.mktemp("vco") / "vco.osdi"
    subprocess.run(["openvaf", str(sim.MODEL / "vco.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def compiled_frequency(params, kvco, vctrl, osdi, folder, temp=25):
    lines, control = sim.osc_lines(params, "fit", "vctrl", "dfit", 25, kvco, 24, seed=3, osdi=osdi, temp=temp)
    deck = "\n".join(["* ring at fixed codes", "Vc vctrl 0 %g" % vctrl] + lines
                     + [".tran 5p 2n 0 50p uic", ".control", control, "run",
                        "meas tran fmon find v(fit_fmon) at=1n", "echo tintrim-done", ".endc", ".end"])
    return measures(run(deck, folder, "ring"))["fmon"] * 1e9


@pytest.mark.parametrize("vctrl", [0.45, 0.6, 0.69])
def test_compiled_ring_matches(osdi, tmp_path, vctrl):
    params = typical_with_tuning((-7e-12, 2e-11, 0.0))
    found = compiled_frequency(params, 1, vctrl, osdi, tmp_path)
    assert found == pytest.approx(params.frequency(25, 1, vctrl), rel=1e-6)


@pytest.mark.parametrize("kvco, vctrl", [(1, 0.45), (5, 0.45), (6, 0.6), (2, 0.2)])
def test_compiled_ring_takes_each_code_its_own_cubic(osdi, tmp_path, kvco, vctrl):
    # unequal cubics at every code, and a turning point at KVCO 6 below 0.6 V
    cubics = {k: (-(4 + 3 * k) * 1e-12, (k % 3) * 4e-12, (7 - k) * 1e-12) for k in range(8)}
    cubics[6] = (-40e-12, 100e-12, 0.0)
    params = per_code(cubics)
    found = compiled_frequency(params, kvco, vctrl, osdi, tmp_path, temp=65)
    assert found == pytest.approx(params.frequency(25, kvco, vctrl, temp=65), rel=1e-6)
    # the period at the code's own cubic differs from the neighbouring code's by more than the tolerance
    assert abs(params.frequency(25, kvco, vctrl) / params.frequency(25, kvco - 1, vctrl) - 1) > 1e-3
