"""Band search of tintrim_search alone, in Icarus: the band and the segment it keeps at the flip."""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from tintrim import rtl

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES_DIR = ROOT / "tests" / "cases"

# cycles the bench waits for done: seven binary windows, up to four steps, two tap checks
DONE_LIMIT = 2000

RESULT = re.compile(r"^case (\d+) code (\d+) fewer (\d) dones (\d+) vtap (\d) run (\d) "
                    r"high_checks (\d+) low_checks (\d+)\s*$")


@dataclass(frozen=True)
class Case:
    """A ring fast at the middle tap up to code flip and slow above it.

    At the high tap the slower band (flip + 1) reaches the target when slower_reaches; at the
    low tap the faster band (flip) reaches it, that is reads slow, when faster_reaches.
    """
    name: str
    flip: int
    slower_reaches: bool
    faster_reaches: bool


@dataclass(frozen=True)
class Result:
    code: int
    fewer: int
    dones: int
    vtap: int
    run: int
    high_checks: int
    low_checks: int


def expected(case):
    """(code, fewer): the slower band if it reaches at the high tap, else the faster, with one
    segment fewer when it is still fast at the low tap."""
    if case.flip < 0:
        return 0, 0
    if case.flip >= 127:
        return 127, 0
    if case.slower_reaches:
        return case.flip + 1, 0
    return case.flip, int(not case.faster_reaches)


def fastest_codes(case):
    """Highest code that reads fast at the middle, high and low taps (-1: none does)."""
    high = case.flip + 1 if case.slower_reaches else case.flip
    low = case.flip - 1 if case.faster_reaches else case.flip
    return case.flip, high, low


CASES = [
    Case("slower reaches at the high tap", 25, True, False),
    Case("slower reaches, faster too", 25, True, True),
    Case("faster reaches at the low tap", 25, False, True),
    Case("neither reaches", 25, False, False),
    Case("neither reaches, odd flip", 54, False, False),
    Case("faster reaches, flip after steps up", 63, False, True),
    Case("neither reaches, flip after steps down", 64, False, False),
    Case("slower reaches, flip at 1", 1, True, False),
    Case("neither reaches, flip at 0", 0, False, False),
    Case("every code slow", -1, False, False),
    Case("every code fast", 127, False, False),
]


def bench_text(cases):
    calls = "\n".join("    run_case(%d, %d, %d, %d);" % ((index,) + fastest_codes(case))
                      for index, case in enumerate(cases))
    return f"""\
`timescale 1ns/1ps
module search_tb;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [12:0] total;
  logic [6:0]  code;
  logic [1:0]  vtap;
  logic        run, done, fewer;

  tintrim_search dut (.clk, .rst_n, .clear(1'b0), .start, .total, .code, .vtap, .run, .done, .fewer);

  always #2 clk = ~clk;

  // ring and divider stand-in
  // The sequencer registers code, vtap and run on their way to the pins. A fast ring gives five
  // divider edges every four cycles and a slow one three, from a fresh phase at every release, so
  // no window is in doubt. total follows the edges through two registers, as in tintrim_divcount.
  logic [6:0]  code_pin;
  logic [1:0]  vtap_pin;
  logic        divrstb, fast;
  logic [12:0] div_edges, edges_sync;
  int          phase, fastest_mid, fastest_high, fastest_low, fastest, high_checks, low_checks;

  always_comb begin
    case (vtap_pin)
      2'b10:   fastest = fastest_high;
      2'b01:   fastest = fastest_low;
      default: fastest = fastest_mid;
    endcase
    fast = int'(code_pin) <= fastest;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_pin   <= 7'd64;
      vtap_pin   <= 2'b00;
      divrstb    <= 1'b0;
      phase      <= 0;
      div_edges  <= '0;
      edges_sync <= '0;
      total      <= '0;
    end else begin
      code_pin <= code;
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

  // tap checks, counted on the release of each window
  always @(posedge clk)
    if (rst_n && run && !divrstb) begin
      if (vtap == 2'b10) high_checks++;
      if (vtap == 2'b01) low_checks++;
    end

  `include "start_and_wait.svh"

  task automatic run_case(input int index, input int mid, input int high, input int low);
    bit finished;
    int dones;
    fastest_mid  = mid;
    fastest_high = high;
    fastest_low  = low;
    high_checks  = 0;
    low_checks   = 0;

    start_and_wait({DONE_LIMIT}, finished, dones);
    if (!finished) begin
      $display("timeout %0d", index);
      return;
    end
    $display("case %0d code %0d fewer %0d dones %0d vtap %0d run %0d high_checks %0d low_checks %0d",
             index, code, fewer, dones, vtap, run, high_checks, low_checks);
  endtask

  initial begin
    fastest_mid  = 0;
    fastest_high = 0;
    fastest_low  = 0;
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
    return [Result(*values) for values in rtl.case_lines(text, RESULT, [case.name for case in cases])]


def simulate(cases, work, folder=RTL, env=None):
    text = rtl.bench("search_tb", bench_text(cases), "tintrim_search", work, folder, env, includes=[CASES_DIR])
    return parse(text, cases)


def misses(cases, results):
    """One line for every case whose outcome differs from the rule."""
    lines = []
    for case, result in zip(cases, results):
        want = expected(case)
        if (result.code, result.fewer) != want:
            lines.append("%s: code %d fewer %d, expected code %d fewer %d"
                         % ((case.name, result.code, result.fewer) + want))
        edge = case.flip < 0 or case.flip >= 127
        checks = (0, 0) if edge else (1, int(not case.slower_reaches))
        if (result.high_checks, result.low_checks) != checks:
            lines.append("%s: %d checks at the high tap and %d at the low, expected %d and %d"
                         % ((case.name, result.high_checks, result.low_checks) + checks))
        if result.dones != 1 or result.vtap != 0 or result.run != 0:
            lines.append("%s: %d done pulses, vtap %d and run %d after done"
                         % (case.name, result.dones, result.vtap, result.run))
    return lines


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return simulate(CASES, tmp_path_factory.mktemp("search"))


# rule, known answers

def test_rule_known_answers():
    assert expected(Case("", 25, True, False)) == (26, 0)
    assert expected(Case("", 25, False, True)) == (25, 0)
    assert expected(Case("", 25, False, False)) == (25, 1)
    assert expected(Case("", -1, False, False)) == (0, 0)
    assert fastest_codes(Case("", 25, True, False)) == (25, 26, 25)
    assert fastest_codes(Case("", 25, False, True)) == (25, 25, 24)


# RTL

@pytest.mark.parametrize("index", range(len(CASES)), ids=[c.name for c in CASES])
def test_band_and_segment(results, index):
    assert misses([CASES[index]], [results[index]]) == []


# harness

def rtl_copy(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    return folder


def test_slower_default_is_caught(tmp_path):
    # the rule before this one kept the slower band when neither reached
    folder = rtl_copy(tmp_path)
    source = folder / "tintrim_search.sv"
    text = source.read_text()
    old = "            fewer <= window_fast;\n"
    assert old in text
    source.write_text(text.replace(old, "            if (window_fast)\n              code <= code + 7'd1;\n"))
    cases = [CASES[3], CASES[0]]
    lines = misses(cases, simulate(cases, tmp_path / "run", folder))
    assert lines == ["neither reaches: code 26 fewer 0, expected code 25 fewer 1"]
