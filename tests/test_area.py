"""Area estimate's netlist reading and arithmetic."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
spec = importlib.util.spec_from_file_location("area_bench", ROOT / "benches" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)


def test_values():
    assert area.value("{2*0.82f*cspread}") == pytest.approx(1.64e-15)
    assert area.value("650k") == pytest.approx(6.5e5)
    assert area.value("{5.2p*cspread}") == pytest.approx(5.2e-12)
    assert area.value("2meg") == pytest.approx(2e6)
    with pytest.raises(area.AreaError):
        area.value("{__import__('os')}")


def blocks(tmp_path, *names):
    for name in names:
        (tmp_path / name).write_text((CASES / name).read_text())
    return area.read_blocks(tmp_path)


def test_hierarchy(tmp_path):
    found = blocks(tmp_path, "two.sp")
    fins, capacitance, resistance = area.totals(found, "pll")
    # 4 fins at 20 nm and 2 at 74 nm (twice the pitch) in each of two leaves
    assert fins == pytest.approx(2 * (4 + 2 * 2))
    # wire loads are left out
    assert capacitance == pytest.approx(2 * 2e-15 + 4e-15)
    assert resistance == pytest.approx(2e4)


def test_estimate():
    devices, capacitors, resistors = area.estimate(10, 4e-15, 1e4)
    assert devices == pytest.approx(10 * area.FIN_AREA * area.DEVICE_FACTOR)
    assert capacitors == pytest.approx(4 / area.CAP_DENSITY)
    assert resistors == pytest.approx(20 * area.RES_WIDTH * area.RES_PITCH * area.RES_FACTOR)


def test_unknown_element_fails(tmp_path):
    with pytest.raises(area.AreaError):
        blocks(tmp_path, "inductor.sp")


def test_missing_subcircuit_fails(tmp_path):
    found = blocks(tmp_path, "two.sp")
    with pytest.raises(area.AreaError):
        area.totals(found, "nothere")


def test_die_area(tmp_path):
    assert area.die_area(CASES / "config.mk") == pytest.approx(610.0)
    (tmp_path / "config.mk").write_text("export CORE_UTILIZATION = 35\n")
    with pytest.raises(area.AreaError):
        area.die_area(tmp_path / "config.mk")
