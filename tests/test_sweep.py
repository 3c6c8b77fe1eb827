"""Figures and verdicts of the closed-loop points, and the record's table."""

from pathlib import Path

import pytest

from tintrim import sweep

CASES = Path(__file__).parent / "cases"


def result(name, exit_code=1):
    text = (CASES / name).read_text()
    figures, rows = sweep.parse_output(text)
    found = {"name": name, "settings": [("ndiv", "18")], "exit": exit_code, "figures": figures, "rows": rows,
             "error": None}
    found["error"] = sweep.failure(found, text)
    return found


def test_points_one_value_each():
    assert sweep.parse_point("ndiv=24 wscale=2") == [("ndiv", "24"), ("wscale", "2")]
    assert sweep.point_name(sweep.parse_point("ndiv=24 wscale=2")) == "ndiv_24_wscale_2"
    for text in ("", "ndiv=16,24", "ndiv", "ndiv=x"):
        with pytest.raises(sweep.SweepError):
            sweep.parse_point(text)


def test_figures_and_rows_of_a_measured_point():
    found = result("sweep_loop_met.txt")
    assert found["error"] is None
    assert found["figures"]["lock_ps"] == 3.25
    assert found["figures"]["spur_dbc"] == -61.5
    assert found["figures"]["cpu_s"] == 1712.4
    assert sweep.row_status(found["rows"]["lock_corners"]) == "met"
    assert sweep.row_status(found["rows"]["model_agreement"]) == "not met"
    assert sweep.position(found["figures"]) == ("41/2", "41/1")


def test_the_table_names_the_rows_not_met():
    lines = sweep.table([result("sweep_loop_met.txt"), result("sweep_loop_failed.txt")]).splitlines()
    assert len(lines) == 4
    assert lines[2].split()[1:4] == ["3.25", "4.50", "-61.5"]
    assert lines[2].split()[-2:] == ["model_agreement", "ok"]
    assert lines[3].split()[-1] == "failed"


def test_a_bench_that_exited_fails_the_point():
    found = result("sweep_loop_failed.txt")
    assert found["figures"] == {}
    assert "no divider latency measured at N = 20" in found["error"]


def test_a_point_fails_on_a_crash_or_an_unmeasured_row():
    found = result("sweep_loop_met.txt", exit_code=2)
    assert "exited with 2" in found["error"]
    found = result("sweep_loop_met.txt")
    found["rows"]["loop_count"] = "not measured: 1 of 1 runs gave no value"
    assert "loop_count" in sweep.failure(found, "")


def test_garbled_or_doubled_figures_fail():
    with pytest.raises(sweep.SweepError):
        sweep.parse_output((CASES / "sweep_loop_garbled.txt").read_text())
    line = (CASES / "sweep_loop_met.txt").read_text().splitlines()[0]
    with pytest.raises(sweep.SweepError):
        sweep.parse_output(line + "\n" + line)
    assert "no figures" in sweep.failure({"figures": {}, "exit": 1}, "")


def test_a_shortened_figure_line_keeps_its_first_figures():
    line = "loop tt ndiv=24.0 wscale=2.0: ftrim=32, fine=1, tran_cpu_s=334.06 and 2 more"
    figures, _ = sweep.parse_output(line)
    assert figures == {"ftrim": 32.0, "fine": 1.0, "tran_cpu_s": 334.06}


def test_figures_of_the_bench_log():
    text = "ftrim = 45\nbw_min_mhz lies at ratio 3\nagree_pct = 1.81963\njitter_ps: an estimate\ncpu_s = 842.5\n"
    assert sweep.parse_figures(text) == {"ftrim": 45.0, "agree_pct": 1.81963, "cpu_s": 842.5}
    with pytest.raises(sweep.SweepError, match="agree_pct"):
        sweep.parse_figures("ftrim = 45\nagree_pct = 1.8x\n")
