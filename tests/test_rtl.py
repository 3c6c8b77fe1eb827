"""Controller RTL: lint, reset test, the reset test's catch of an unreset output, and the Icarus harness."""

import re
import shutil
import subprocess

import pytest

from tintrim.rtl import RTL, RtlError, bench, case_lines, lint, reset_unknown_outputs

# leaves isel without a reset value; the sequencer first sets it when a search starts
UNRESET_ISEL = """\
Deliberate test bug: isel is left out of the sequencer's reset, so it is x until a search.
It must never be applied to the design itself.

--- a/tintrim_sequencer.sv
+++ b/tintrim_sequencer.sv
@@ -126,7 +126,6 @@
       kvco           <= 3'd3;
       m              <= 3'd0;
       vtap           <= TAP_MID;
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
