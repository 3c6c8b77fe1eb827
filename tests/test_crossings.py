"""Crossing driver: the points it runs, the rows it judges and its reading of a bench log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import crossings  # noqa: E402


def test_points_come_from_the_corners():
    corners, _ = crossings.load_config()
    points = crossings.crossing_points(corners)
    assert points["slow_cold"] == ("ss_hot", "ss", -40.0, 0.735, 1.2, 1.2)
    assert points["fast_hot"] == ("ff_cold", "ff", 105.0, 0.665, 0.8, 0.8)
    assert points["ss_rc_low"] == ("ss_hot", "ss", 105.0, 0.665, 0.8, 0.8)
    assert points["ff_rc_high"] == ("ff_cold", "ff", -40.0, 0.735, 1.2, 1.2)
    args = crossings.command("slow_cold", points["slow_cold"], "vwin")
    assert args[args.index("--corner") + 1] == "ss_hot"
    assert [args[i + 1] for i, a in enumerate(args) if a == "--at"] == [
        "temp=-40", "vdd=0.735", "rspread=1.2", "cspread=1.2", "wscale=1"]


def test_rows_at_one_temperature_and_wire_x1():
    _, rows = crossings.load_config()
    judged, skipped = crossings.rows_for("ring", rows)
    names = [row["name"] for row in judged]
    assert "range_low" in names and "window_step_room" in names and "fine_step_low" in names
    assert not any(name.endswith("_2x_wire") for name in names)
    assert "temp_hold_margin" in [row["name"] for row, _ in skipped]
    assert [row["name"] for row in crossings.rows_for("clkbuf", rows)[0]] == ["clock_edge"]


def test_verdict_both_ways():
    low = {"name": "low", "min": 25}
    high = {"name": "high", "max": 15}
    assert crossings.verdict(low, 25.0) == "met"
    assert crossings.verdict(low, 24.9) == "missed"
    assert crossings.verdict(high, 14.9) == "met"
    assert crossings.verdict(high, 15.1) == "missed"
    assert crossings.verdict(high, None) == "no figure"
    assert crossings.verdict(high, float("nan")) == "no figure"


def test_figures_from_a_log():
    text = "warming up\nedge_ps = 9.80335\nduty_pct = 52.1\nedge_ps = 11.2\nrise_ps = fast\n"
    assert crossings.read_figures(text) == {"edge_ps": 11.2, "duty_pct": 52.1}
