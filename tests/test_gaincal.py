"""Gain calibration code choice of tintrim_gaincal alone, in Icarus."""

import math
import re
import shutil
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import pytest

from tintrim import logic, rtl

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES_DIR = ROOT / "tests" / "cases"

FREF = 250e6
VDD = 0.7
WINDOW = 2048
CODES = 8

# 44 MHz/V per N over the vdd/7 tap span at 0.7 V, as the RTL rounds it
TARGET_COUNTS = Fraction("36.04")

# sane range of the count difference, both ends accepted
SANE_LOW = 18
SANE_HIGH = 140

# cycles the bench waits for done after start, two windows and their settling with margin
DONE_LIMIT = 3 * WINDOW

RESULT = re.compile(
    r"^case (\d+) edges_high (\d+) edges_low (\d+) code (\d) fail (\d) high (\d) "
    r"dones (\d+) vtap (\d) run (\d)\s*$")


GaincalError = rtl.RtlError


@dataclass(frozen=True)
class Case:
    name: str
    difference: int
    low_count: int = 2020
    phase_high: int = 0
    phase_low: int = 0

    @property
    def high_count(self):
        return self.low_count + self.difference


@dataclass(frozen=True)
class Result:
    edges_high: int
    edges_low: int
    code: int
    fail: int
    high: int
    dones: int
    vtap: int
    run: int


# rule

def expected(difference):
    """(code, fail, high) the calibration must give for a count difference at KVCO 7."""
    if difference < SANE_LOW:
        return 7, 1, 0
    if difference > SANE_HIGH:
        return 7, 1, 1
    errors = [abs(Fraction(difference * (3 + k), 10) - TARGET_COUNTS) for k in range(CODES)]
    return errors.index(min(errors)), 0, 0


def boundaries():
    """Count differences where codes k and k + 1 tie, k = 0..6."""
    return [2 * TARGET_COUNTS * 10 / (7 + 2 * k) for k in range(CODES - 1)]


def count_difference(kvco0_6ghz, ndiv, vdd=VDD):
    """Ideal count difference at KVCO 7 of a ring whose KVCO 0 gain is kvco0_6ghz at 6 GHz.

    Kvco of the ring goes as f squared, so the gain is moved to the output frequency of N first.
    """
    kvco0 = kvco0_6ghz * (ndiv * FREF / 6e9) ** 2
    kvco7 = kvco0 * 10 / 3
    return WINDOW * kvco7 * (2 * vdd / 14) / (ndiv * FREF)


# cases

def boundary_cases():
    # Above each tie the low tap gets no divider edge in its last cycle (even k) or its first
    # (odd k), while the high tap gets one in every cycle. A window that drops a cycle at either
    # end then reads one count less and crosses the tie.
    cases = []
    for k, tie in enumerate(boundaries()):
        below, above = math.floor(tie), math.ceil(tie)
        cases.append(Case("boundary %d|%d below (%d)" % (k, k + 1, below), below,
                          low_count=1990 + 7 * k, phase_high=37 * k, phase_low=2047 - 53 * k))
        low = 2040 - 3 * k
        cases.append(Case("boundary %d|%d above (%d)" % (k, k + 1, above), above,
                          low_count=low, phase_high=1024 + 11 * k,
                          phase_low=low + k if k % 2 == 0 else 2047 - low - k))
    return cases


def sane_range_cases():
    edges = [SANE_LOW - 1, SANE_LOW, SANE_HIGH, SANE_HIGH + 1]
    cases = [Case("sane range edge (%d)" % d, d, low_count=1900 + 61 * i, phase_high=300 * i,
                  phase_low=1500 - 200 * i) for i, d in enumerate(edges)]
    # taps swapped or no gain at all
    cases.append(Case("negative difference (-20)", -20, low_count=2060, phase_high=5,
                      phase_low=2000))
    cases.append(Case("no difference (0)", 0, low_count=2200, phase_high=700, phase_low=700))
    return cases


def gain_cases():
    cases = []
    for kvco0 in (0.45e9, 0.67e9, 1.0e9):
        for ndiv in (16, 24):
            ideal = count_difference(kvco0, ndiv)
            # ring near N fref at the middle tap, as after the band search
            for difference in sorted({math.floor(ideal), math.ceil(ideal)}):
                cases.append(Case("Kvco0 %.2f GHz/V N %d (%.2f, fed %d)"
                                  % (kvco0 / 1e9, ndiv, ideal, difference),
                                  difference, low_count=2048 - difference // 2,
                                  phase_high=ndiv * 40, phase_low=ndiv * 70))
    return cases


ALL_CASES = boundary_cases() + sane_range_cases() + gain_cases()


# bench

def hold_settle(folder=RTL):
    """HOLD_SETTLE exactly as tintrim_ctrl gives it to the calibration."""
    text = (Path(folder) / "tintrim_ctrl.sv").read_text()
    found = re.findall(r"HOLD_SETTLE\s*=\s*4'd(\d+)\s*;", text)
    if len(found) != 1:
        raise GaincalError("no single HOLD_SETTLE value in tintrim_ctrl.sv")
    if not re.search(r"tintrim_gaincal\s*#\(\s*\.HOLD_SETTLE\(HOLD_SETTLE\)\s*\)", text):
        raise GaincalError("tintrim_ctrl.sv does not pass HOLD_SETTLE to tintrim_gaincal")
    return int(found[0])


def bench_text(cases, settle):
    calls = "\n".join(
        "    run_case(%d, %d, %d, %d, %d);" % (index, case.high_count, case.low_count,
                                               case.phase_high, case.phase_low)
        for index, case in enumerate(cases))
    return f"""\
`timescale 1ns/1ps
module gaincal_tb;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [12:0] total;
  logic [1:0]  vtap;
  logic        run, done, fail, high;
  logic [2:0]  code;

  tintrim_gaincal #(.HOLD_SETTLE(4'd{settle})) dut (
    .clk, .rst_n, .clear(1'b0), .start, .total, .vtap, .run, .done, .code, .fail, .high
  );

  always #2 clk = ~clk;

  // ring and divider stand-in
  // The sequencer registers vtap and run on their way to the pins. The divider counts only while
  // divrstb is high, at the rate of the tap on the pin, from a restart phase of its own each
  // window, and total follows the divider's edges through two more registers as in
  // tintrim_divcount. A rate of C edges per 2048 cycles gives exactly C edges over a 2048-cycle
  // window from any start phase.
  logic [1:0]  vtap_pin;
  logic        divrstb;
  logic [12:0] div_edges, edges_sync;
  int          rate_high, rate_low, phase_high, phase_low, phase, rate, step;
  int          edges_high, edges_low;

  always_comb begin
    case (vtap_pin)
      2'b10:   rate = rate_high;
      2'b01:   rate = rate_low;
      2'b00:   rate = (rate_high + rate_low) / 2;
      default: rate = 0;
    endcase
    step = (phase + rate) / {WINDOW};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vtap_pin   <= 2'b00;
      divrstb    <= 1'b0;
      phase      <= 0;
      div_edges  <= '0;
      edges_sync <= '0;
      total      <= '0;
    end else begin
      vtap_pin <= vtap;
      divrstb  <= run;
      if (divrstb) begin
        phase     <= (phase + rate) % {WINDOW};
        div_edges <= div_edges + 13'(step);
      end else
        phase <= vtap_pin == 2'b01 ? phase_low : phase_high;
      edges_sync <= div_edges;
      total      <= edges_sync;
    end

  // edges by tap, counted by the bench
  always @(posedge clk)
    if (rst_n && divrstb) begin
      if (vtap_pin == 2'b10) edges_high += step;
      else if (vtap_pin == 2'b01) edges_low += step;
    end

  `include "start_and_wait.svh"

  task automatic run_case(input int index, input int high_count, input int low_count,
                          input int start_high, input int start_low);
    bit finished;
    int dones;
    rate_high  = high_count;
    rate_low   = low_count;
    phase_high = start_high;
    phase_low  = start_low;
    edges_high = 0;
    edges_low  = 0;

    start_and_wait({DONE_LIMIT}, finished, dones);
    if (!finished) begin
      $display("timeout %0d", index);
      return;
    end
    $display("case %0d edges_high %0d edges_low %0d code %0d fail %0d high %0d dones %0d vtap %0d run %0d",
             index, edges_high, edges_low, code, fail, high, dones, vtap, run);
  endtask

  initial begin
    rate_high  = 0;
    rate_low   = 0;
    phase_high = 0;
    phase_low  = 0;
    edges_high = 0;
    edges_low  = 0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // one reset for all cases, so each calibration starts from the state the last one left
{calls}

    $display("finished %0d", {len(cases)});
    $finish;
  end

endmodule
"""


def parse(text, cases):
    """Results by case index; every case must give exactly one line."""
    return [Result(*values) for values in rtl.case_lines(text, RESULT, [case.name for case in cases])]


def simulate(cases, work, folder=RTL, env=None):
    text = rtl.bench("gaincal_tb", bench_text(cases, hold_settle(folder)), "tintrim_gaincal", work, folder, env,
                     includes=[CASES_DIR])
    return parse(text, cases)


def misses(cases, results):
    """One line for every case whose outcome differs from the rule, or whose feed was not exact."""
    lines = []
    for case, result in zip(cases, results):
        if (result.edges_high, result.edges_low) != (case.high_count, case.low_count):
            lines.append("%s: %d and %d divider edges in the high and low windows, meant %d and %d"
                         % (case.name, result.edges_high, result.edges_low,
                            case.high_count, case.low_count))
            continue
        want = expected(case.difference)
        got = (result.code, result.fail, result.high)
        if got != want:
            lines.append("%s: code %d fail %d high %d, expected code %d fail %d high %d"
                         % ((case.name,) + got + want))
        if result.dones != 1 or result.vtap != 0 or result.run != 0:
            lines.append("%s: %d done pulses, vtap %d and run %d after done"
                         % (case.name, result.dones, result.vtap, result.run))
    return lines


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return simulate(ALL_CASES, tmp_path_factory.mktemp("gaincal"))


# rule, known answers

def test_boundaries_known_answer():
    ties = [float(tie) for tie in boundaries()]
    assert ties == pytest.approx([102.97, 80.09, 65.53, 55.45, 48.05, 42.40, 37.94], abs=0.01)
    for k, tie in enumerate(boundaries()):
        assert tie.denominator != 1
        assert expected(math.floor(tie)) == (k + 1, 0, 0)
        assert expected(math.ceil(tie)) == (k, 0, 0)
        assert SANE_LOW < tie < SANE_HIGH


def test_rule_edges_and_failures():
    assert expected(36) == (7, 0, 0)
    assert expected(120) == (0, 0, 0)
    assert expected(SANE_LOW) == (7, 0, 0) and expected(SANE_HIGH) == (0, 0, 0)
    assert expected(SANE_LOW - 1) == (7, 1, 0) and expected(-5) == (7, 1, 0)
    assert expected(SANE_HIGH + 1) == (7, 1, 1)


def test_rule_agrees_with_logic_bench():
    # the logic bench takes its target from 44 MHz/V unrounded (36.045 counts)
    for difference in range(SANE_LOW, SANE_HIGH + 1):
        assert expected(difference)[0] == logic.kvco_code_for_count(difference)


def test_count_difference_known_answer():
    # typical gain of the review, 0.67 GHz/V at 6 GHz, picks about 4 at N = 16 and 2 at N = 24
    assert count_difference(0.45e9, 24) == pytest.approx(51.2)
    assert count_difference(1.0e9, 16) == pytest.approx(75.85, abs=0.01)
    assert count_difference(0.67e9, 16) == pytest.approx(50.82, abs=0.01)
    assert expected(round(count_difference(0.67e9, 16)))[0] == 4
    assert expected(round(count_difference(0.67e9, 24)))[0] == 2


# RTL

@pytest.mark.parametrize("index", range(len(ALL_CASES)), ids=[c.name for c in ALL_CASES])
def test_code_choice(results, index):
    assert misses([ALL_CASES[index]], [results[index]]) == []


def test_every_code_and_both_failures_seen(results):
    outcomes = {(r.code, r.fail, r.high) for r in results}
    assert {(k, 0, 0) for k in range(CODES)} <= outcomes
    assert {(7, 1, 0), (7, 1, 1)} <= outcomes


# harness

def rtl_copy(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    return folder


def test_swapped_taps_are_caught(tmp_path):
    folder = rtl_copy(tmp_path)
    source = folder / "tintrim_gaincal.sv"
    text = source.read_text()
    text = text.replace("TAP_LOW  = 2'b01", "TAP_LOW  = 2'b10").replace("TAP_HIGH = 2'b10",
                                                                        "TAP_HIGH = 2'b01")
    source.write_text(text)
    cases = boundary_cases()[:2]
    lines = misses(cases, simulate(cases, tmp_path / "run", folder))
    assert len(lines) == 2 and all("fail 1 high 0" in line for line in lines)


def test_missing_done_fails(tmp_path):
    folder = rtl_copy(tmp_path)
    source = folder / "tintrim_gaincal.sv"
    source.write_text(source.read_text().replace("done  <= 1'b1;", "done  <= 1'b0;"))
    with pytest.raises(GaincalError, match="no result"):
        simulate(boundary_cases()[:1], tmp_path / "run", folder)
