"""Lint and reset test of the controller RTL."""

import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = "reset_tb.sv"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


class RtlError(RuntimeError):
    pass


def sources(folder=RTL):
    """Every SystemVerilog file of the controller, testbench included."""
    files = sorted(Path(folder).glob("*.sv"))
    if not any(f.name == "tintrim_ctrl.sv" for f in files):
        raise RtlError("no tintrim_ctrl.sv in %s" % folder)
    return files


def _run(command, cwd):
    try:
        return subprocess.run([str(c) for c in command], cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RtlError("%s is not installed" % command[0]) from error


def lint(folder=RTL):
    """verilator --lint-only -Wall on every file; any warning raises."""
    result = _run(["verilator", "--lint-only", "-Wall", *sources(folder)], folder)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^%(Warning|Error)", text, re.MULTILINE):
        raise RtlError("verilator lint failed:\n" + text)
    return text


def reset_unknown_outputs(folder=RTL, work=None):
    """Output bits that are x or z in reset and after it, counted by the Icarus reset testbench."""
    files = sources(folder)
    if not any(f.name == TESTBENCH for f in files):
        raise RtlError("no %s in %s" % (TESTBENCH, folder))
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(work or scratch)
        work.mkdir(parents=True, exist_ok=True)
        image = work / "reset_tb.vvp"
        result = _run(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, *files], work)
        if result.returncode != 0:
            raise RtlError("iverilog failed:\n" + result.stdout + result.stderr)
        result = _run(["vvp", "-n", image], work)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise RtlError("vvp exited with %d:\n%s" % (result.returncode, text))
    found = UNKNOWN.findall(result.stdout)
    if len(found) != 1:
        raise RtlError("no single 'unknown_outputs = N' line in the reset test:\n" + text)
    return int(found[0])
