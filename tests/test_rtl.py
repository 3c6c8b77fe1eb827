"""Controller RTL: lint, reset test, the reset test's catch of an unreset output, the Icarus harness, and
the whole controller against ratio writes raced with its decisions."""

import re
import shutil
import subprocess
from dataclasses import dataclass

import pytest

from tintrim.rtl import RTL, RtlError, bench, case_lines, lint, reset_unknown_outputs

# leaves isel without a reset value; the sequencer first sets it when a search starts
UNRESET_ISEL = """\
Deliberate test bug: isel is left out of the sequencer's reset, so it is x until a search.
It must never be applied to the design itself.

--- a/tintrim_sequencer.sv
+++ b/tintrim_sequencer.sv
@@ -155,7 +155,6 @@
       kvco           <= 3'd3;
       m              <= 3'd0;
       vtap           <= TAP_HOLD;
-      isel           <= 2'b00;
       divrstb        <= 1'b0;
       clk_en         <= 1'b0;
       busy           <= 1'b0;
"""


def copy(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    return folder


def test_lint_clean():
    lint()


def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_unknown_outputs(work=tmp_path) == 0


def test_unreset_output_is_counted(tmp_path):
    folder = copy(tmp_path)
    (tmp_path / "unreset_isel.patch").write_text(UNRESET_ISEL)
    subprocess.run(["patch", "-p1", "-s", "-F0", "-i", str(tmp_path / "unreset_isel.patch")],
                   cwd=folder, check=True)
    # two bits, in reset and after it, with inputs held and toggling
    assert reset_unknown_outputs(folder, work=tmp_path / "run") == 8


def test_missing_line_fails(tmp_path):
    folder = copy(tmp_path)
    bench = folder / "reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_outputs', '$display("outputs'))
    with pytest.raises(RtlError):
        reset_unknown_outputs(folder, work=tmp_path / "run")


def test_compile_error_fails(tmp_path):
    folder = copy(tmp_path)
    top = folder / "tintrim_ctrl.sv"
    top.write_text(top.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(RtlError):
        reset_unknown_outputs(folder, work=tmp_path / "run")
    with pytest.raises(RtlError):
        lint(folder)


def test_lint_warning_fails(tmp_path):
    folder = copy(tmp_path)
    top = folder / "tintrim_ctrl.sv"
    top.write_text(top.read_text().replace("  // vwin levels", "  logic spare;\n\n  // vwin levels"))
    with pytest.raises(RtlError):
        lint(folder)


# harness of the block testbenches

ECHO = """\
module echo_tb;
  initial begin
    $display("case 1 value 7");
    $display("case 0 value 3");
    $display("finished 2");
    $finish;
  end
endmodule
"""
RESULT = re.compile(r"^case (\d+) value (\d+)\s*$")


def test_bench_runs_and_lines_come_in_case_order(tmp_path):
    text = bench("echo_tb", ECHO, "tintrim_search", tmp_path)
    assert case_lines(text, RESULT, ["a", "b"]) == [(3,), (7,)]


def test_bench_without_its_module_fails(tmp_path):
    with pytest.raises(RtlError, match="no tintrim_nomodule.sv"):
        bench("echo_tb", ECHO, "tintrim_nomodule", tmp_path)


def test_bench_compile_error_fails(tmp_path):
    with pytest.raises(RtlError, match="iverilog failed"):
        bench("echo_tb", ECHO.replace("endmodule", "endmodul"), "tintrim_search", tmp_path)


def test_bench_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    with pytest.raises(RtlError, match="not installed"):
        bench("echo_tb", ECHO, "tintrim_search", tmp_path / "run", env={"PATH": str(empty)})


def test_garbled_or_short_output_fails():
    names = ["a", "b"]
    good = "case 0 value 3\ncase 1 value 7\nfinished 2"
    assert case_lines(good, RESULT, names) == [(3,), (7,)]
    with pytest.raises(RtlError, match="no result"):
        case_lines("case 0 value 3\nfinished 2", RESULT, names)
    with pytest.raises(RtlError, match="garbled"):
        case_lines(good.replace("value 7", "value x"), RESULT, names)
    with pytest.raises(RtlError, match="unexpected"):
        case_lines("case 0 value 3\ncase 0 value 3\ncase 1 value 7\nfinished 2", RESULT, names)
    with pytest.raises(RtlError, match="unexpected"):
        case_lines("case 0 value 3\ncase 1 value 7\ncase 2 value 1\nfinished 2", RESULT, names)
    with pytest.raises(RtlError, match="did not finish"):
        case_lines("case 0 value 3\ncase 1 value 7", RESULT, names)
    with pytest.raises(RtlError, match="garbled"):
        case_lines(good.replace("finished 2", "finished two"), RESULT, names)


# the whole controller around a stand-in ring: ratio writes against the search's last decision
# (U4), writes one cycle apart and writes against a tracking decision (U5)

CTRL_TB = """\
`timescale 1ns/1ps
// tintrim_ctrl around a stand-in ring: every case starts from reset with every ratio stored
module ctrl_tb;

  logic       clk = 1'b0, rst_n = 1'b0, div = 1'b0, vhi = 1'b0, vlo = 1'b0, wr = 1'b0;
  logic [4:0] addr = 5'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic [6:0] ftrim;
  logic [1:0] fine;
  logic [2:0] kvco, m;
  logic [1:0] vtap, isel;
  logic       hold, cpen, divrstb, clk_en, lock, lol, busy, cal_fail;

  tintrim_ctrl dut (.*);

  always #2 clk = ~clk;

  // reference edges since reset; after posedge k, edge == k
  int edge_count = 0;
  always @(posedge clk) edge_count <= edge_count + 1;

  // ring and divider stand-in
  // Band of ratio r: the ring is fast at the hold tap up to position 3 band(r) - 2, band(r) =
  // 21 + 15 r, and at the fine tap up to 3 band(r), so the search ends at (band(r), 0). With the
  // loop closed it runs at N fref within two codes of that band, with its divider edges half a
  // cycle from the reference, and 25 % fast or slow beyond.
  function automatic int band(input int r);
    return 21 + 15 * r;
  endfunction

  real phase = 0.0, rate;
  int  fastest;

  always @* begin
    fastest = vtap == 2'b11 ? 3 * band(int'(m)) : 3 * band(int'(m)) - 2;
    if (cpen && int'(ftrim) >= band(int'(m)) - 2 && int'(ftrim) <= band(int'(m)) + 2)
      rate = 1.0 / 16;
    else if (3 * int'(ftrim) + int'(fine) <= fastest)
      rate = 5.0 / 64;
    else
      rate = 3.0 / 64;
  end

  initial begin
    #0.1;
    forever begin
      #0.25;
      if (!divrstb) begin
        phase = 0.5;
        div   = 1'b0;
      end else begin
        phase = phase + rate;
        if (phase >= 1.0) begin
          phase = phase - 1.0;
          div   = 1'b1;
        end else if (phase >= 0.5)
          div = 1'b0;
      end
    end
  end

  // trace, sampled between edges
  int steps_seen, releases, last_release, released_ftrim, released_fine, released_m, lol_rises;
  int done_edge, decision_edge;
  logic [8:0] position_was;
  logic       lol_was;

  always @(negedge clk) begin
    if (rst_n) begin
      if (3 * ftrim + fine != position_was && !busy)
        steps_seen++;
      if (lol && !lol_was)
        lol_rises++;
      if (dut.search.done)
        done_edge = edge_count;
      if (dut.track.pending)
        decision_edge = edge_count;
    end
    position_was = 3 * ftrim + fine;
    lol_was      = lol;
  end

  // releases: busy falls with divrstb rising
  logic busy_was = 1'b0;
  always @(negedge clk) begin
    if (busy_was && !busy) begin
      releases++;
      last_release   = edge_count;
      released_ftrim = ftrim;
      released_fine  = fine;
      released_m     = m;
    end
    busy_was = busy;
  end

  // bus: a write driven after one edge and sampled on the next
  int late_writes;

  task write_at(input int sampled, input logic [4:0] a, input logic [7:0] d);
    if (edge_count > sampled - 1)
      late_writes++;
    while (edge_count < sampled - 1)
      @(negedge clk);
    wr    = 1'b1;
    addr  = a;
    wdata = d;
    @(negedge clk);
    wr    = 1'b0;
    addr  = 5'd0;
  endtask

  task read_now(input logic [4:0] a, output int value);
    addr = a;
    #0.1;
    value = rdata;
    addr = 5'd0;
  endtask

  task wait_until(input int e);
    while (edge_count < e)
      @(negedge clk);
  endtask

  // reset, every ratio stored with its band, ratio r and mode
  task start(input int r, input int mode);
    int a;
    rst_n = 1'b0;
    vhi   = 1'b0;
    vlo   = 1'b0;
    #5;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    edge_count = 0;
    steps_seen = 0;
    releases   = 0;
    lol_rises  = 0;
    late_writes = 0;
    done_edge  = -1;
    decision_edge = -1;
    for (a = 0; a < 5; a++) begin
      write_at(edge_count + 1, 5'h08 + 5'(a), 8'h83);
      write_at(edge_count + 1, 5'h10 + 5'(a), 8'(band(a)));
    end
    write_at(edge_count + 1, 5'h00, 8'(r));
    write_at(edge_count + 1, 5'h01, 8'(mode));
  endtask

  // the first search and lock; returns the edge lock rose at, or -1
  task wait_lock(input int limit, output int when);
    int deadline;
    deadline = edge_count + limit;
    when = -1;
    while (edge_count < deadline && !lock)
      @(negedge clk);
    if (lock)
      when = edge_count;
  endtask

  // after writes sampled up to edge last: the first release after it, and lock after that
  int searches_before, steps_before, steps_seen_before, lol_before;

  task mark();
    read_now(5'h05, searches_before);
    read_now(5'h06, steps_before);
    steps_seen_before = steps_seen;
    lol_before = lol_rises;
  endtask

  task report(input int index, input int last, input int limit);
    int deadline, first_release, release_ftrim, release_fine, release_m, locked_at, searches_now, steps_now;
    wait_until(last + 4);
    deadline = last + limit;
    while (edge_count < deadline && !(releases > 0 && last_release > last))
      @(negedge clk);
    first_release = releases > 0 && last_release > last ? last_release - last : -1;
    release_ftrim = released_ftrim;
    release_fine  = released_fine;
    release_m     = released_m;
    while (edge_count < deadline && !lock)
      @(negedge clk);
    locked_at = lock ? edge_count - last : -1;
    wait_until(deadline);
    read_now(5'h05, searches_now);
    read_now(5'h06, steps_now);
    $display("case %0d ftrim %0d fine %0d m %0d release %0d lock %0d lol %0d searches %0d steps %0d seen %0d late %0d",
             index, release_ftrim, release_fine, release_m, first_release, locked_at, lol_rises - lol_before,
             (searches_now - searches_before + 256) % 256, (steps_now - steps_before + 256) % 256,
             steps_seen - steps_seen_before, late_writes);
  endtask

  int decision_after_write, decision_after_lock;

  // reference: a write of 4 in lock at 0; the search's final decision, from the write's edge
  task reference_search(input int index);
    int locked, s;
    start(0, 8'h01);
    wait_lock(2000, locked);
    s = locked + 40;
    mark();
    write_at(s, 5'h00, 8'd4);
    done_edge = -1;
    report(index, s, 1200);
    decision_after_write = done_edge - s;
  endtask

  // U4: then ratio r sampled offset edges before that decision
  task restart(input int index, input int mode, input int r, input int offset);
    int locked, s;
    start(0, mode);
    wait_lock(2000, locked);
    s = locked + 40;
    mark();
    write_at(s, 5'h00, 8'd4);
    write_at(s + decision_after_write - offset, 5'h00, 8'(r));
    report(index, s + decision_after_write - offset, 1200);
  endtask

  // U5: ratio writes sampled at the given gaps after lock at 0
  task writes(input int index, input int first, input int gap1, input int r1, input int gap2,
              input int r2);
    int locked, s;
    start(0, 8'h01);
    wait_lock(2000, locked);
    s = locked + 40;
    mark();
    write_at(s, 5'h00, 8'(first));
    if (gap1 > 0) write_at(s + gap1, 5'h00, 8'(r1));
    if (gap2 > 0) write_at(s + gap1 + gap2, 5'h00, 8'(r2));
    report(index, s + gap1 + gap2, 1200);
  endtask

  // reference: lock at 4 with tracking, vhi held from 20 edges after lock; the decision edge
  task reference_tracking(input int index);
    int locked;
    start(4, 8'h05);
    wait_lock(2000, locked);
    mark();
    wait_until(locked + 20);
    vhi = 1'b1;
    wait_until(locked + 200);
    vhi = 1'b0;
    decision_after_lock = decision_edge - locked;
    report(index, locked + 200, 100);
  endtask

  // U5: an equal write sampled offset edges after that decision
  task track_write(input int index, input int offset);
    int locked;
    start(4, 8'h05);
    wait_lock(2000, locked);
    mark();
    wait_until(locked + 20);
    vhi = 1'b1;
    write_at(locked + decision_after_lock + offset, 5'h00, 8'd4);
    wait_until(locked + decision_after_lock + 4);
    vhi = 1'b0;
    report(index, locked + decision_after_lock + offset, 1200);
  endtask
  initial begin
CALLS
    $display("finished COUNT");
    $finish;
  end

endmodule
"""

CTRL_RESULT = re.compile(r"^case (\d+) ftrim (-?\d+) fine (-?\d+) m (-?\d+) release (-?\d+) lock (-?\d+) lol (\d+) "
                         r"searches (\d+) steps (\d+) seen (\d+) late (\d+)\s*$")

ENABLE, AUTO_RELOCK = 1, 2


def band(ratio):
    """The stand-in ring's band for a ratio, as the testbench's band()."""
    return 21 + 15 * ratio


@dataclass(frozen=True)
class CtrlResult:
    ftrim: int       # FTRIM, fine and m at the first release after the last write
    fine: int
    m: int
    release: int     # edges from the last write's sampling edge to that release, -1 for none
    lock: int        # edges from the last write to lock, -1 for none
    lol: int         # lol rises after the first write
    searches: int    # SEARCHES advanced over the case
    steps: int       # STEPS advanced over the case
    seen: int        # position changes while busy is low over the case
    late: int        # writes the testbench could not place on their edge


# (name, call, writes, ratio served last); {i} is the case index
CTRL_REFERENCES = [
    ("reference: write of 4 in lock at 0", "reference_search({i});", 1, 4),
    ("reference: tracking decision at 4", "reference_tracking({i});", 0, 4),
    ("reference: write of 3 in lock at 0", "writes({i}, 3, 0, 0, 0, 0);", 1, 3),
    ("reference: write of 2 in lock at 0", "writes({i}, 2, 0, 0, 0, 0);", 1, 2),
]
# U4: the restarting write sampled this many edges before the search's final decision; the
# review's case is 2, and the writes are checked from 6 edges before it to the decision's edge
U4_OFFSETS = range(0, 7)
U4_CASES = ([("U4 write of 3 sampled %d before the decision, auto-relock %s" % (k, "on" if mode & AUTO_RELOCK else "off"),
              "restart({i}, %d, 3, %d);" % (mode, k), 2, 3)
             for mode in (ENABLE, ENABLE | AUTO_RELOCK) for k in U4_OFFSETS]
            + [("U4 equal write sampled %d before the decision" % k, "restart({i}, %d, 4, %d);" % (ENABLE, k), 2, 4)
               for k in U4_OFFSETS])
U5_WRITE_CASES = [
    ("U5 two writes one cycle apart in lock", "writes({i}, 4, 1, 3, 0, 0);", 2, 3),
    ("U5 three writes on successive cycles", "writes({i}, 4, 1, 3, 1, 2);", 3, 2),
    ("U5 two writes two cycles apart", "writes({i}, 4, 2, 3, 0, 0);", 2, 3),
    ("U5 two writes one cycle apart during a search", "writes({i}, 4, 100, 3, 1, 2);", 3, 2),
]
# U5: an equal write sampled this many edges after a tracking decision
U5_TRACK_OFFSETS = range(-4, 4)
U5_TRACK_CASES = [("U5 equal write sampled %+d from a tracking decision" % k, "track_write({i}, %d);" % k, 1, 4)
                  for k in U5_TRACK_OFFSETS]
CTRL_CASES = CTRL_REFERENCES + U4_CASES + U5_WRITE_CASES + U5_TRACK_CASES


def ctrl_text(cases):
    calls = "\n".join("    " + call.format(i=index) for index, (_, call, _, _) in enumerate(cases))
    return CTRL_TB.replace("CALLS", calls).replace("COUNT", str(len(cases)))


def ctrl_simulate(work, folder=RTL):
    text = bench("ctrl_tb", ctrl_text(CTRL_CASES), "tintrim_ctrl", work, folder)
    values = case_lines(text, CTRL_RESULT, [case[0] for case in CTRL_CASES])
    return dict(zip((case[0] for case in CTRL_CASES), (CtrlResult(*v) for v in values)))


def ctrl_misses(results):
    """One line for every case whose registers or release differ from what happened."""
    lone = {4: results[CTRL_REFERENCES[0][0]].release, 3: results[CTRL_REFERENCES[2][0]].release,
            2: results[CTRL_REFERENCES[3][0]].release}
    lines = []
    for name, _, writes, ratio in CTRL_CASES:
        r = results[name]
        if r.late:
            lines.append("%s: %d writes late" % (name, r.late))
        if name.startswith("reference: tracking"):
            if r.steps != 1 or r.seen != 1:
                lines.append("%s: %d steps counted, %d seen, 1 expected" % (name, r.steps, r.seen))
            continue
        if (r.ftrim, r.fine, r.m) != (band(ratio), 0, ratio):
            lines.append("%s: released at FTRIM %d, fine %d, m %d; band %d, fine 0, m %d expected"
                         % (name, r.ftrim, r.fine, r.m, band(ratio), ratio))
        if r.release != lone[ratio]:
            lines.append("%s: released %d edges after the last write, a lone write %d" % (name, r.release, lone[ratio]))
        if r.lock < 0 or r.lol:
            lines.append("%s: lock %d edges after the last write, %d lol rises" % (name, r.lock, r.lol))
        if r.searches != writes:
            lines.append("%s: SEARCHES advanced %d for %d writes" % (name, r.searches, writes))
        if r.steps != r.seen:
            lines.append("%s: STEPS advanced %d, FTRIM stepped %d times in lock" % (name, r.steps, r.seen))
    return lines


@pytest.fixture(scope="module")
def ctrl_results(tmp_path_factory):
    return ctrl_simulate(tmp_path_factory.mktemp("ctrl"))


@pytest.mark.parametrize("name", [case[0] for case in CTRL_CASES])
def test_ctrl_races(ctrl_results, name):
    assert [line for line in ctrl_misses(ctrl_results) if line.startswith(name + ":")] == []


def ctrl_with(tmp_path, old, new, source="tintrim_sequencer.sv"):
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    path = folder / source
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return ctrl_simulate(tmp_path / "run", folder)


def test_restart_race_is_caught(tmp_path):
    # the search cleared in idle only, as before U4's fix
    results = ctrl_with(tmp_path, "assign clear     = state == IDLE || state == DISPATCH;",
                        "assign clear     = state == IDLE;")
    failing = {line.split(":")[0] for line in ctrl_misses(results)}
    assert failing == {"U4 write of 3 sampled 2 before the decision, auto-relock off",
                       "U4 write of 3 sampled 2 before the decision, auto-relock on",
                       "U4 equal write sampled 2 before the decision"}


def test_register_truth_is_caught(tmp_path):
    # no second dispatch, and every step the tracking gives counted, as before U5's fix
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    path = folder / "tintrim_sequencer.sv"
    text = path.read_text()
    for old, new in (("            state          <= SEARCH;\n            if (ratio_written && !calibrating)\n"
                      "              state <= DISPATCH;\n", "            state          <= SEARCH;\n"),
                     ("  assign step_applied = enable && state == RUN && !reopen && (step_faster || step_slower);",
                      "  assign step_applied = step_faster || step_slower;")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path.write_text(text)
    failing = {line.split(":")[0] for line in ctrl_misses(ctrl_simulate(tmp_path / "run", folder))}
    assert failing == {"U5 two writes one cycle apart in lock", "U5 three writes on successive cycles",
                       "U5 two writes one cycle apart during a search",
                       "U5 equal write sampled -1 from a tracking decision",
                       "U5 equal write sampled +0 from a tracking decision",
                       "U5 equal write sampled +1 from a tracking decision"}


# tracking alone with vhi held: the edges of its first two steps and of the gate around each
TRACK_TB = """\
module track_tb;
  logic clk = 1'b0, rst_n = 1'b0, vhi = 1'b0;
  logic step_faster, step_slower, gate, ready;
  int edge_count = 0, steps = 0, rises = 0, falls = 0;
  int step_edge[2], rise_edge[2], fall_edge[2];
  logic gate_was = 1'b0;

  tintrim_tracking dut (.clk, .rst_n, .enable(1'b1), .lock(1'b1), .tracking(1'b1), .vhi, .vlo(1'b0),
                        .ftrim(7'd64), .fine(2'd1), .step_faster, .step_slower, .gate, .ready);

  always #2 clk = !clk;

  always @(negedge clk) begin
    if (gate && !gate_was && rises < 2) rise_edge[rises++] = edge_count;
    if (!gate && gate_was && falls < 2) fall_edge[falls++] = edge_count;
    if (step_faster && steps < 2) step_edge[steps++] = edge_count;
    gate_was = gate;
  end

  always @(posedge clk) edge_count++;

  initial begin
    #9 rst_n = 1'b1;
    #8 vhi = 1'b1;
    wait (falls == 2);
    $display("case 0 first %0d %0d %0d", rise_edge[0], step_edge[0], fall_edge[0]);
    $display("case 1 second %0d %0d %0d", rise_edge[1], step_edge[1], fall_edge[1]);
    $display("finished 2");
    $finish;
  end
endmodule
"""
TRACK_RESULT = re.compile(r"^case (\d+) \w+ (\d+) (\d+) (\d+)\s*$")


def test_tracking_spacing_and_gate(tmp_path):
    text = bench("track_tb", TRACK_TB, "tintrim_tracking", tmp_path)
    (rise0, step0, fall0), (rise1, step1, fall1) = case_lines(text, TRACK_RESULT, ["first", "second"])
    for rise, step, fall in ((rise0, step0, fall0), (rise1, step1, fall1)):
        # closed the cycle before the step, open 126 cycles (504 ns) after it
        assert step - rise == 1
        assert fall - step == 126
    # one step in 250 cycles (1 us) while vhi stays high
    assert step1 - step0 == 251
