"""Band search of tintrim_search alone, in Icarus: the flip, the fine decisions and the fast start."""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from tintrim import rtl

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES_DIR = ROOT / "tests" / "cases"

# cycles the bench waits for done: five quick steps, seven binary windows, four steps, two fine
DONE_LIMIT = 3000
TRIALS = 8

RESULT = re.compile(r"^case (\d+) code (\d+) fine (\d+) dones (\d+) vtap (\d) run (\d) "
                    r"hold_windows (\d+) fine_windows (\d+) trials" + r" (-?\d+)" * TRIALS + r"\s*$")


@dataclass(frozen=True)
class Case:
    """A ring fast at the hold tap up to position hold and at the fine tap up to position fine,
    a position being 3 FTRIM + fine code; start is the quick start's code, or None for none."""
    name: str
    hold: int
    fine: int
    start: int = None
    calibrate: bool = False


@dataclass(frozen=True)
class Result:
    code: int
    fine: int
    dones: int
    vtap: int
    run: int
    hold_windows: int
    fine_windows: int
    trials: tuple


def flip(case):
    """Band k fast at the hold and k + 1 slow; -1 when every band is slow, 127 when every one is fast."""
    return max(-1, min(case.hold // 3, 127)) if case.hold >= 0 else -1


def expected(case):
    """(FTRIM, fine): the slowest of 3k .. 3k + 3 fast at the fine tap; band k alone in a calibration."""
    k = flip(case)
    if k < 0:
        return 0, 0
    if k == 127:
        return 127, 0 if case.calibrate else 2
    if case.calibrate:
        return k, 0
    position = min(max(case.fine, 3 * k), 3 * k + 3)
    return position // 3, position % 3


def expected_start(case):
    """Hold-tap trial codes up to the binary search's first, and whether the binary search runs."""
    k = flip(case)
    if case.start is None:
        return [64], True
    codes = [case.start]
    for _ in range(4):
        code = codes[-1]
        fast = code <= k
        if (fast and code == 127) or (not fast and code == 0):
            return codes, False
        codes.append(code + 1 if fast else code - 1)
        if (codes[-1] <= k) != fast:
            return codes, False
    return codes + [64], True


CASES = [
    Case("fine 1", 76, 76),
    Case("fine 0", 75, 75),
    Case("fine 2", 75, 77),
    Case("next band, fine 0", 77, 80),
    Case("odd flip, next band", 164, 165),
    Case("flip after steps up", 190, 191),
    Case("flip after steps down", 192, 193),
    Case("flip at 0", 1, 1),
    Case("every code slow", -1, -1),
    Case("every code fast", 383, 400),
    Case("calibration stops at the band", 76, 80, calibrate=True),
    Case("quick start below the flip", 76, 77, start=23),
    Case("quick start above the flip", 76, 76, start=29),
    Case("quick start at the flip", 78, 79, start=26),
    Case("quick start five above, binary", 76, 76, start=31),
    Case("quick start five below, binary", 76, 78, start=20),
    Case("quick start at the top, every code fast", 383, 400, start=127),
]


def bench_text(cases):
    calls = "\n".join("    run_case(%d, %d, %d, %d, %d, %d);" % (
        index, case.hold, case.fine, case.start is not None, case.start or 0, case.calibrate)
        for index, case in enumerate(cases))
    return f"""\
`timescale 1ns/1ps
module search_tb;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, quick = 1'b0, calibrate = 1'b0;
  logic [6:0]  from = 7'd0;
  logic [12:0] total;
  logic [6:0]  code;
  logic [1:0]  fine, vtap;
  logic        run, done;

  tintrim_search dut (.clk, .rst_n, .clear(1'b0), .start, .calibrate, .quick, .from, .total, .code,
                      .fine, .vtap, .run, .done);

  always #2 clk = ~clk;

  // ring and divider stand-in
  // The sequencer registers code, fine, vtap and run on their way to the pins. A fast ring gives
  // five divider edges every four cycles and a slow one three, from a fresh phase at every
  // release, so no window is in doubt. total follows the edges through two registers, as in
  // tintrim_divcount. Taps 01 and 10 read as the hold tap.
  logic [6:0]  code_pin;
  logic [1:0]  fine_pin, vtap_pin;
  logic        divrstb, fast;
  logic [12:0] div_edges, edges_sync;
  int          phase, fastest_hold, fastest_fine, hold_windows, fine_windows;
  int          trials[{TRIALS}];

  assign fast = 3 * int'(code_pin) + int'(fine_pin) <= (vtap_pin == 2'b11 ? fastest_fine : fastest_hold);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_pin   <= 7'd64;
      fine_pin   <= 2'd0;
      vtap_pin   <= 2'b00;
      divrstb    <= 1'b0;
      phase      <= 0;
      div_edges  <= '0;
      edges_sync <= '0;
      total      <= '0;
    end else begin
      code_pin <= code;
      fine_pin <= fine;
      vtap_pin <= vtap;
      divrstb  <= run;
      if (divrstb) begin
        phase     <= (phase + (fast ? 5 : 3)) % 4;
        div_edges <= div_edges + 13'((phase + (fast ? 5 : 3)) / 4);
      end else
        phase <= 0;
      edges_sync <= div_edges;
      total      <= edges_sync;
    end

  // windows by tap, and the first hold-tap trial codes, on the release of each window
  always @(posedge clk)
    if (rst_n && run && !divrstb) begin
      if (vtap == 2'b11)
        fine_windows++;
      else begin
        if (hold_windows < {TRIALS})
          trials[hold_windows] = int'(code);
        hold_windows++;
      end
    end

  `include "start_and_wait.svh"

  task automatic run_case(input int index, input int hold, input int fine_fast, input bit quick_start,
                          input int start_code, input bit calibration);
    bit finished;
    int dones;
    fastest_hold = hold;
    fastest_fine = fine_fast;
    quick        = quick_start;
    from         = 7'(start_code);
    calibrate    = calibration;
    hold_windows = 0;
    fine_windows = 0;
    for (int i = 0; i < {TRIALS}; i++)
      trials[i] = -1;

    start_and_wait({DONE_LIMIT}, finished, dones);
    if (!finished) begin
      $display("timeout %0d", index);
      return;
    end
    $write("case %0d code %0d fine %0d dones %0d vtap %0d run %0d hold_windows %0d fine_windows %0d trials",
           index, code, fine, dones, vtap, run, hold_windows, fine_windows);
    for (int i = 0; i < {TRIALS}; i++)
      $write(" %0d", trials[i]);
    $write("\\n");
  endtask

  initial begin
    fastest_hold = 0;
    fastest_fine = 0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // one reset for all cases, so a flag left set by one search would show in the next
{calls}

    $display("finished %0d", {len(cases)});
    $finish;
  end

endmodule
"""


def parse(text, cases):
    """Results by case index; every case must give exactly one line."""
    lines = rtl.case_lines(text, RESULT, [case.name for case in cases])
    return [Result(*values[:7], tuple(values[7:])) for values in lines]


def simulate(cases, work, folder=RTL, env=None):
    text = rtl.bench("search_tb", bench_text(cases), "tintrim_search", work, folder, env, includes=[CASES_DIR])
    return parse(text, cases)


def misses(cases, results):
    """One line for every case whose outcome differs from the rule."""
    lines = []
    for case, result in zip(cases, results):
        want = expected(case)
        if (result.code, result.fine) != want:
            lines.append("%s: FTRIM %d fine %d, expected FTRIM %d fine %d"
                         % ((case.name, result.code, result.fine) + want))
        k = flip(case)
        fine_windows = 0 if case.calibrate or k < 0 or k == 127 else 2
        if result.fine_windows != fine_windows:
            lines.append("%s: %d windows at the fine tap, expected %d" % (case.name, result.fine_windows, fine_windows))
        codes, binary = expected_start(case)
        seen = list(result.trials[:len(codes)])
        if seen != codes:
            lines.append("%s: trials from %s, expected %s" % (case.name, seen, codes))
        if not binary and result.hold_windows != len(codes):
            lines.append("%s: %d windows at the hold tap, expected %d" % (case.name, result.hold_windows, len(codes)))
        if result.dones != 1 or result.vtap != 0 or result.run != 0:
            lines.append("%s: %d done pulses, vtap %d and run %d after done"
                         % (case.name, result.dones, result.vtap, result.run))
    return lines


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return simulate(CASES, tmp_path_factory.mktemp("search"))


# rule, known answers

def test_rule_known_answers():
    assert expected(Case("", 76, 76)) == (25, 1)
    assert expected(Case("", 75, 77)) == (25, 2)
    assert expected(Case("", 77, 80)) == (26, 0)
    assert expected(Case("", 75, 74)) == (25, 0)
    assert expected(Case("", 76, 80, calibrate=True)) == (25, 0)
    assert expected(Case("", -1, -1)) == (0, 0)
    assert expected(Case("", 383, 400)) == (127, 2)
    assert expected_start(Case("", 76, 76, start=23)) == ([23, 24, 25, 26], False)
    assert expected_start(Case("", 76, 76, start=29)) == ([29, 28, 27, 26, 25], False)
    assert expected_start(Case("", 76, 76, start=31)) == ([31, 30, 29, 28, 27, 64], True)
    assert expected_start(Case("", 76, 76, start=20)) == ([20, 21, 22, 23, 24, 64], True)


# RTL

@pytest.mark.parametrize("index", range(len(CASES)), ids=[c.name for c in CASES])
def test_search(results, index):
    assert misses([CASES[index]], [results[index]]) == []


# harness

def rtl_copy(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    return folder


def test_swapped_fine_order_is_caught(tmp_path):
    # the second decision taken the wrong way round after the first
    folder = rtl_copy(tmp_path)
    source = folder / "tintrim_search.sv"
    text = source.read_text()
    old = "            if (window_fast) begin\n              code <= code + 7'd1;\n"
    assert text.count(old) == 1
    source.write_text(text.replace(old, "            if (!window_fast) begin\n              code <= code + 7'd1;\n"))
    cases = [CASES[0], CASES[3]]
    lines = misses(cases, simulate(cases, tmp_path / "run", folder))
    assert lines == ["fine 1: FTRIM 25 fine 2, expected FTRIM 25 fine 1",
                     "next band, fine 0: FTRIM 25 fine 1, expected FTRIM 26 fine 0"]


def test_endless_quick_walk_is_caught(tmp_path):
    # no fallback to the binary search after four steps
    folder = rtl_copy(tmp_path)
    source = folder / "tintrim_search.sv"
    text = source.read_text()
    old = "localparam logic [2:0]  QUICK_STEPS = 3'd4;"
    assert text.count(old) == 1
    source.write_text(text.replace(old, "localparam logic [2:0]  QUICK_STEPS = 3'd7;"))
    cases = [CASES[14]]
    lines = misses(cases, simulate(cases, tmp_path / "run", folder))
    assert lines == ["quick start five above, binary: trials from [31, 30, 29, 28, 27, 26], expected [31, 30, 29, 28, 27, 64]"]
