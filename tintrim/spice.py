"""Running ngspice from the benches."""

import contextlib
import multiprocessing
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"

# ngspice prints these on a failed run and may still exit 0
# A "singular matrix" warning during gmin stepping is not among them: ngspice goes on
# to source stepping, and a failed operating point still says so below.
FATAL = re.compile(
    r"^(error|fatal|.*\btimestep too small\b|.*\bsimulation\(s\) aborted\b|"
    r".*\bop failed\b|.*\bcould not be simulated\b|"
    r".*\bno such (vector|device)\b|.*\bunknown (subckt|model|parameter)\b|"
    r".*\bcould not find\b|.*\bcan't find\b|.*\bnot found\b)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner a bench runs at, from signoff's environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.name = env.get("SIGNOFF_CORNER", "")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.process = env.get("SIGNOFF_PROCESS", "tt")
        self.rspread = float(env.get("SIGNOFF_RSPREAD", "1"))
        self.cspread = float(env.get("SIGNOFF_CSPREAD", "1"))
        self.wscale = float(env.get("SIGNOFF_WSCALE", "1"))
        self.ndiv = None
        if env.get("SIGNOFF_NDIV"):
            ndiv = float(env["SIGNOFF_NDIV"])
            if ndiv != int(ndiv):
                raise SimulationError("ndiv %s is not whole" % env["SIGNOFF_NDIV"])
            self.ndiv = int(ndiv)
        self.seed = int(env["SIGNOFF_SEED"]) if env.get("SIGNOFF_SEED") else 1
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError("missing %s" % path)


def osdi_path():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError("missing %s" % path)
    return path


def includes(corner, *parents):
    """Header, leaf cells and the parent subcircuits a deck needs."""
    lines = [".include %s" % corner.header, ".include %s" % corner.netlist]
    lines += [".include %s" % (ANALOG / ("%s.sp" % p)) for p in parents]
    return "\n".join(lines)


def run(deck, folder, name="run", give_up=None):
    """Run one deck in batch mode in its own folder; returns the log text.

    Fails on a non-zero exit, on an error line in the log, and on a missing
    'tintrim-done' echo, which every deck prints as its last control line.
    give_up = (pattern, count) stops the run once that many log lines match,
    for a message that ngspice can repeat without end.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi %s\n" % osdi_path())
    path = folder / ("%s.sp" % name)
    path.write_text(deck)
    log = folder / ("%s.log" % name)
    repeats = 0
    with open(log, "w") as handle:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                                errors="replace")
        for line in proc.stdout:
            handle.write(line)
            if give_up and give_up[0] in line:
                repeats += 1
                if repeats > give_up[1]:
                    proc.kill()
                    break
        proc.stdout.close()
        proc.wait()
    if give_up and repeats > give_up[1]:
        raise SimulationError("%s: stopped after %d lines of '%s'" % (path, repeats, give_up[0]))
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError("%s: ngspice exit %d\n%s" % (path, proc.returncode, text[-2000:]))
    bad = FATAL.search(text)
    if bad:
        raise SimulationError("%s: %s" % (path, bad.group(0)))
    if "tintrim-done" not in text:
        raise SimulationError("%s: run did not finish\n%s" % (path, text[-2000:]))
    return text


def device(name, drain, gate, source, bulk, model, fins, length="20n"):
    """One FinFET instance with the junction areas of its fins."""
    return ("%s %s %s %s %s %s l=%s nfin=%d asej={%d*7.29e-16} adej={%d*7.29e-16} "
            "psej={%d*27e-9} pdej={%d*27e-9}"
            % (name, drain, gate, source, bulk, model, length, fins, fins, fins,
               2 * fins + 2, 2 * fins + 2))


def inverter(name, out, inp, nfin, supply="vdd"):
    return [device("N%sp" % name, out, inp, supply, supply, "pmos_lvt", nfin),
            device("N%sn" % name, out, inp, "0", "0", "nmos_lvt", nfin)]


def clock_tap(period):
    """A clock at period on node tap, a ring-like node into an inverter like the oscillator's tap."""
    edge = 0.2 * period
    return ["Vsrc src 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" % (period / 2, edge, edge, period / 2 - edge, period),
            *inverter("r", "ring", "src", 8),
            "Cw_ring ring 0 {1f*wscale*cspread}",
            *inverter("t", "tap", "ring", 3),
            "Cw_tap tap 0 {1f*wscale*cspread}"]


def step_guard(folder, a, b, vdd, fine=2e-12, coarse=50e-12, hold=150e-12):
    """The time-step guard of step.va watching nodes a and b, compiled into folder.

    Returns its netlist lines and the control line that loads it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "step.osdi"
    proc = subprocess.run(["openvaf", str(Path(__file__).resolve().parent / "step.va"), "-o", str(osdi)],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0 or not osdi.is_file():
        raise SimulationError("openvaf could not build the step guard\n%s" % (proc.stdout + proc.stderr)[-2000:])
    lines = ["Nstep %s %s 0 step_guard" % (a, b),
             ".model step_guard tintrim_step vdd=%.6g fine=%.4g coarse=%.4g hold=%.4g" % (vdd, fine, coarse, hold)]
    return lines, "pre_osdi %s" % osdi


def read_wrdata(path):
    """Columns of an ngspice wrdata file as one array (x y x y ... pairs)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError("missing data %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError("bad data %s" % path)
    return data


def measures(text):
    """name = value pairs that .meas or print wrote to a log."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return found


def worker_count(default, env=None):
    """Worker processes for runs that do not wait on each other: default, or TINTRIM_JOBS."""
    text = (os.environ if env is None else env).get("TINTRIM_JOBS")
    if text is None:
        return default
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise SimulationError("TINTRIM_JOBS must be a positive integer, not %r" % text)
    return int(text)


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


class Phases:
    """CPU seconds of a bench's phases; each counts from the end of the last or from restart()."""

    def __init__(self):
        self.cpu = {}
        self.restart()

    def restart(self):
        self._start = cpu_seconds()

    def __call__(self, name):
        now = cpu_seconds()
        self.cpu[name] = now - self._start
        self._start = now


def figure(name, value):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError("figure %s has no value" % name)
    print("%s = %.6g" % (name, value), flush=True)


SIGMA_VT_1FIN = 0.029  # one fin at L = 20 nm

_DEVICE = re.compile(r"^(N\S*\s.*?)\s*$", re.IGNORECASE)
_PARAM = re.compile(r"\b(nfin|l)\s*=\s*\{?([-+0-9.eE]+)([a-zA-Z]*)\}?", re.IGNORECASE)
_SCALE = {"": 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12}


def _number(text, unit):
    return float(text) * _SCALE[unit.lower()]


def with_mismatch(netlist, seed):
    """The netlist with a seeded delvtrand on every transistor.

    Each device line (name starting with N, on one line) gets its own offset,
    sigma = 29 mV / sqrt(nfin * L / 20 nm). Lines that already carry delvtrand
    are left alone.
    """
    rng = np.random.default_rng(seed)
    out = []
    for line in netlist.splitlines():
        match = _DEVICE.match(line)
        if match and not line.lstrip().startswith("*") and "delvtrand" not in line.lower():
            params = {k.lower(): _number(v, u) for k, v, u in _PARAM.findall(line)}
            if "nfin" not in params or "l" not in params:
                raise SimulationError("device without nfin and l: %s" % line)
            sigma = SIGMA_VT_1FIN / np.sqrt(params["nfin"] * params["l"] / 20e-9)
            line = "%s delvtrand=%.5g" % (match.group(1), rng.normal(0.0, sigma))
        out.append(line)
    return "\n".join(out) + "\n"


# stalled runs

def retry(run, count, first=0, label="run"):
    """Calls run(n) for n = first, first + 1, ... below count until one finishes.

    Returns n and what run returned. Each failed attempt is logged and the last one's
    error raised.
    """
    if not 0 <= first < count:
        raise ValueError("no attempt from %d below %d" % (first, count))
    for attempt in range(first, count):
        try:
            return attempt, run(attempt)
        except SimulationError as error:
            lines = str(error).splitlines() or [""]
            print("%s attempt %d failed: %s" % (label, attempt, lines[0][-160:]), file=sys.stderr, flush=True)
            if attempt == count - 1:
                raise


# worker processes

class _Held:
    """A stream that keeps what a task writes, in order with the task's other stream."""

    def __init__(self, parts, name):
        self.parts = parts
        self.name = name

    def write(self, text):
        self.parts.append((self.name, text))
        return len(text)

    def flush(self):
        pass


def _task(function, args):
    parts = []
    with contextlib.redirect_stdout(_Held(parts, "stdout")), \
            contextlib.redirect_stderr(_Held(parts, "stderr")):
        try:
            return function(*args), None, parts
        except Exception as error:
            return None, error, parts


class Task:
    """One submitted run; result() writes out what it printed, then returns or raises."""

    def __init__(self, future=None, outcome=None):
        self._future = future
        self._outcome = outcome

    def result(self):
        if self._outcome is None:
            self._outcome = self._future.result()
        value, error, parts = self._outcome
        for name, text in parts:
            getattr(sys, name).write(text)
        parts.clear()
        sys.stdout.flush()
        sys.stderr.flush()
        if error is not None:
            raise error
        return value


class Pool:
    """Runs in worker processes, or in turn in this one for a single job.

    What a run prints is held until its result is taken, so that the output reads as it
    would with the runs in turn. A worker's CPU counts in spice.cpu_seconds() once the
    pool is closed.
    """

    def __init__(self, jobs=1):
        self._executor = None
        if jobs > 1:
            self._executor = ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork"))

    def submit(self, function, *args):
        if self._executor is None:
            return Task(outcome=_task(function, args))
        # flushed first, so that no forked worker writes this process's buffered output again
        sys.stdout.flush()
        sys.stderr.flush()
        return Task(future=self._executor.submit(_task, function, args))

    def close(self):
        if self._executor is not None:
            self._executor.shutdown(wait=True, cancel_futures=True)
            self._executor = None

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()
