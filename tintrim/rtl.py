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


def _run(command, cwd, env=None):
    try:
        return subprocess.run([str(c) for c in command], cwd=cwd, capture_output=True, text=True, env=env)
    except FileNotFoundError as error:
        raise RtlError("%s is not installed" % command[0]) from error


def icarus(top, files, work, env=None, includes=()):
    """Compiles files with iverilog -g2012 and runs top in vvp; returns what it printed."""
    image = Path(work) / ("%s.vvp" % top)
    flags = ["-I%s" % Path(folder).resolve() for folder in includes]
    result = _run(["iverilog", "-g2012", *flags, "-s", top, "-o", image, *files], work, env)
    if result.returncode != 0:
        raise RtlError("iverilog failed:\n" + result.stdout + result.stderr)
    result = _run(["vvp", "-n", image], work, env)
    if result.returncode != 0:
        raise RtlError("vvp exited with %d:\n%s" % (result.returncode, result.stdout + result.stderr))
    return result.stdout


def bench(top, text, module, work, folder=RTL, env=None, includes=()):
    """A generated testbench top around the controller's modules, module among them."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    files = sorted(Path(folder).resolve().glob("tintrim_*.sv"))
    if not any(f.name == "%s.sv" % module for f in files):
        raise RtlError("no %s.sv in %s" % (module, folder))
    (work / ("%s.sv" % top)).write_text(text)
    return icarus(top, [work / ("%s.sv" % top), *files], work, env, includes)


CASE = re.compile(r"^case (\d+) ")
FINISHED = re.compile(r"^finished (\d+)\s*$")


def case_lines(text, result, names):
    """The groups of one 'case N ...' line for each of names, matched by result, in order.

    The testbench must end with 'finished N' for all of them.
    """
    results, finished = {}, []
    for line in text.splitlines():
        if line.startswith("case "):
            match = result.match(line)
            if not match:
                raise RtlError("garbled result line: %r" % line)
            index = int(CASE.match(line).group(1))
            if index in results or index >= len(names):
                raise RtlError("unexpected result line: %r" % line)
            results[index] = tuple(int(value) for value in match.groups()[1:])
        elif line.startswith("finished"):
            match = FINISHED.match(line)
            if not match:
                raise RtlError("garbled line: %r" % line)
            finished.append(int(match.group(1)))
    missing = [names[i] for i in range(len(names)) if i not in results]
    if missing:
        raise RtlError("no result for %s:\n%s" % (", ".join(missing), text))
    if finished != [len(names)]:
        raise RtlError("the bench did not finish all %d cases:\n%s" % (len(names), text))
    return [results[i] for i in range(len(names))]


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
        text = icarus("reset_tb", files, work)
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise RtlError("no single 'unknown_outputs = N' line in the reset test:\n" + text)
    return int(found[0])
