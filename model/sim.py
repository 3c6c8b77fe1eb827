"""Behavioural loop runs: the fitted oscillator, the detector, pump and filter, and the shipped logic."""

import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.params import Params
from tintrim import window
from tintrim.spice import SimulationError, cpu_seconds, run

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
# ngspice's own script that builds a d_cosim library with Verilator, beside its install
VLNGGEN = Path(shutil.which("ngspice") or "/usr/local/bin/ngspice").resolve().parent.parent / "share/ngspice/scripts/vlnggen"

# reference rising edges at REF_START + k / fref
REF_START = 1e-9
REF_RISE_S = 100e-12
REF_FALL_S = 10e-12
REF_HIGH_V = 1e-3       # above vdd/2 at the end of the rise

# divider edges of the oscillator module
EDGE_S = 20e-12
FALL_S = 500e-12
COPY_C = 1e-12
RISE_COPY_G = 1.0       # S, the loop's copy follows a rising edge within 1 fs
RISE_COPY_R = 500.0     # ohm, and decays over 0.5 ns after it
RESET_COPY_G = 0.01     # S, emptied in 0.1 ns while the divider is held
DIGITAL_S = 1e-12  # every bridge and gate delay that stands for "none", the XSPICE minimum

# step control, see README
MAX_STEP = 200e-12
RELTOL = 1e-4
EDGE_STEP_LIMIT = 5e-12
COSIM_BEHIND = "XSPICE time is behind vtime"
COSIM_BEHIND_LIMIT = 20000

# dout of ctrl_cosim, most significant first
CONTROLS = [("ftrim", 7), ("fine", 2), ("kvco", 3), ("m", 3), ("hold", 1), ("vtap", 2), ("cpen", 1), ("isel", 2),
            ("divrstb", 1), ("clk_en", 1), ("lock", 1), ("lol", 1), ("busy", 1), ("cal_fail", 1)]
ANALOG_CONTROLS = ("ftrim", "fine", "kvco", "m", "hold", "vtap", "cpen", "isel", "divrstb", "clk_en")
DOUT_BITS = sum(width for _, width in CONTROLS)


@dataclass
class Scenario:
    stop_s: float
    ops: list = field(default_factory=list)
    temp_pwl: list = None
    vdd_pwl: list = None
    ref_step: tuple = None
    pin_hz: float = None
    kvco_scale: float = 1.0
    seed: int = 1
    preset: dict = None


@dataclass
class Trace:
    time: np.ndarray
    vctrl: np.ndarray
    c1: np.ndarray
    f_ring: np.ndarray
    gate: np.ndarray
    ref_edges: np.ndarray
    div_edges: np.ndarray
    edge_step: float
    events: dict
    reads: list
    cpu_s: float

    def value_at(self, name, time):
        """A controller output just after time (its last change at or before it)."""
        changes = self.events[name]
        index = np.searchsorted(changes[:, 0], time, side="right") - 1
        if index < 0:
            raise SimulationError("%s has no value at %g s" % (name, time))
        return int(changes[index, 1])


def _shell(command, folder, log):
    with open(folder / log, "w") as handle:
        proc = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise SimulationError("%s failed, see %s" % (command[0], folder / log))


MODEL_CACHE = ROOT / "build" / "model-cache"
BUILT = "key.txt"
VLNGGEN_ARGS = ["-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "ctrl_cosim", "ctrl_cosim.v"]
# openvaf's version line reads "unknown", so its executable is hashed as well
TOOLS = [("openvaf", ["--version"], True), ("ngspice", ["--version"], False),
         ("verilator", ["--version"], False), ("c++", ["--version"], False)]


@functools.lru_cache(maxsize=None)
def tool_lines():
    """The first version line of every tool the build runs, and openvaf's hash."""
    lines = []
    for tool, args, hashed in TOOLS:
        path = shutil.which(tool)
        if path is None:
            raise SimulationError("%s is not on PATH" % tool)
        proc = subprocess.run([path] + args, capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL)
        words = [line.strip(" *") for line in (proc.stdout + proc.stderr).splitlines()]
        words = [line for line in words if line]
        if proc.returncode != 0 or not words:
            raise SimulationError("%s %s gave no version" % (tool, " ".join(args)))
        lines.append("%s: %s" % (tool, words[0]))
        if hashed:
            lines.append("%s sha256: %s" % (tool, hashlib.sha256(Path(path).resolve().read_bytes()).hexdigest()))
    return tuple(lines)


def build_key(files, tools):
    """sha256 of the files' names and bytes, in order, and of the tool lines."""
    digest = hashlib.sha256()
    for path in files:
        path = Path(path)
        if not path.is_file():
            raise SimulationError("missing build source %s" % path)
        data = path.read_bytes()
        digest.update(("%s %d\n" % (path.name, len(data))).encode())
        digest.update(data)
    for line in tools:
        digest.update(("%s\n" % line).encode())
    return digest.hexdigest()[:32]


def _built(folder, key):
    marker = folder / BUILT
    return marker.is_file() and marker.read_text().strip() == key


def cached_build(cache, key, make):
    """cache/key, made by make(folder) in a temporary folder beside it when not there yet.

    The finished folder is renamed into place, so that no run sees a half-made one, and a lock
    keeps concurrent runs from making it twice. When the rename loses a race, the winner's is used.
    """
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    final = cache / key
    with open(cache / (".%s.lock" % key), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if _built(final, key):
            return final
        if final.exists():
            # left by something other than this function: set aside, never used
            os.rename(final, tempfile.mkdtemp(dir=cache, prefix=".stale-%s-" % key))
        temporary = Path(tempfile.mkdtemp(dir=cache, prefix=".tmp-%s-" % key))
        try:
            make(temporary)
            (temporary / BUILT).write_text(key + "\n")
            temporary.chmod(0o755)
            try:
                os.rename(temporary, final)
            except OSError:
                if not _built(final, key):
                    raise
        finally:
            if temporary.exists():
                shutil.rmtree(temporary, ignore_errors=True)
    if not _built(final, key):
        raise SimulationError("no finished build in %s" % final)
    return final


class Build:
    """The oscillator's OSDI and the logic's d_cosim library.

    Both are built once for each set of source bytes and tool versions, in the shared cache
    (build/model-cache/KEY), and every run with the same key uses that one. folder gets a note
    of the cache folder in use.
    """

    def __init__(self, folder, sources=None, cache=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if sources is None:
            sources = sorted(RTL.glob("tintrim_*.sv"))
        sources = [Path(s).resolve() for s in sources]
        if not sources:
            raise SimulationError("no logic sources in %s" % RTL)

        vlnggen = [VLNGGEN] + sorted((VLNGGEN.parent / "src").glob("verilator_*.cpp"))
        files = [MODEL / "vco.va", MODEL / "ctrl_cosim.v"] + sources + vlnggen
        self.key = build_key(files, tool_lines() + tuple(VLNGGEN_ARGS))
        self.path = cached_build(MODEL_CACHE if cache is None else cache, self.key,
                                 lambda folder: self._make(folder, sources))
        (self.folder / "model_cache.txt").write_text("%s\n" % self.path)

        self.osdi = self.path / "vco.osdi"
        self.library = self.path / "cosim" / "ctrl_cosim.so"
        for path in (self.osdi, self.library):
            if not path.is_file():
                raise SimulationError("the build in %s has no %s" % (self.path, path.name))
        self.outputs = self._outputs(self.path / "cosim" / "ctrl_cosim_obj_dir" / "outputs.h")

    @staticmethod
    def _make(folder, sources):
        osdi = folder / "vco.osdi"
        _shell(["openvaf", str(MODEL / "vco.va"), "-o", str(osdi)], folder, "openvaf.log")
        if not osdi.is_file():
            raise SimulationError("openvaf wrote no %s" % osdi)

        # vlnggen names the library after the .v file
        cosim = folder / "cosim"
        cosim.mkdir()
        shutil.copy(MODEL / "ctrl_cosim.v", cosim / "ctrl_cosim.v")
        command = ["ngspice", "-b", str(VLNGGEN), "--"] + VLNGGEN_ARGS + [str(s) for s in sources]
        _shell(command, cosim, "vlnggen.log")
        if not (cosim / "ctrl_cosim.so").is_file():
            raise SimulationError("vlnggen built no library, see %s" % (cosim / "vlnggen.log"))
        Build._outputs(cosim / "ctrl_cosim_obj_dir" / "outputs.h")

    @staticmethod
    def _outputs(header):
        """Output bit names in the order d_cosim drives its output list."""
        names = []
        for match in re.finditer(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", header.read_text()):
            vector, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
            names += ["%s%d" % (vector, bit) for bit in range(msb, lsb - 1, -1)]
        if sorted(names) != sorted(["dout%d" % b for b in range(DOUT_BITS)] + ["rdata%d" % b for b in range(8)]):
            raise SimulationError("unexpected cosim outputs in %s: %s" % (header, names))
        return names


def _dout_names():
    """dout bit number of each control bit name, e.g. ftrim6 -> 26."""
    names, bit = {}, DOUT_BITS
    for name, width in CONTROLS:
        for index in range(width - 1, -1, -1):
            bit -= 1
            names["%s%d" % (name, index) if width > 1 else name] = bit
    return names


def _seed_phase(seed):
    return float(np.random.default_rng(seed).random())


def _pwl(points, name):
    if not points:
        raise SimulationError("empty %s" % name)
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])) or times[0] < 0:
        raise SimulationError("%s times must rise from 0" % name)
    return "PWL(" + " ".join("%.12g %.12g" % (t, v) for t, v in points) + ")"


def _vco_params(params, pin_hz, kvco_scale, phase):
    temps = list(params.osc_temps) + [params.osc_temps[-1]] * (3 - len(params.osc_temps))
    rows = list(range(len(params.osc_temps))) + [len(params.osc_temps) - 1] * (3 - len(params.osc_temps))
    values = {"vdd": params.vdd, "fref": params.fref, "vdd_sens": params.osc_vdd_sens,
              "kvco_scale": kvco_scale, "pin_hz": pin_hz or 0.0, "latency": params.div_latency_s,
              "phi0": phase, "trise": EDGE_S, "tfall": FALL_S}
    for index, row in enumerate(rows):
        values["t%d" % index] = temps[index]
        values["a0_%d" % index] = params.osc_a0[row]
        for bit in range(7):
            values["a%d_b%d" % (index, bit)] = params.osc_a[row][bit]
        values["fine_%d" % index] = params.osc_fine[row]
        for kvco, cubic in enumerate(params.osc_d[row]):
            for order in range(3):
                values["d%d_k%d_%d" % (index, kvco, order + 1)] = cubic[order]
    return " ".join("%s=%.12g" % item for item in values.items())


def osc_lines(params, instance, vctrl_node, div_node, ftrim, kvco, ndiv, seed, osdi,
              divrstb_node=None, temp=None, vsup_node=None, pin_hz=None, kvco_scale=1.0, gnd="0",
              step=None, fine=0):
    """Deck lines for the fitted ring and divider with fixed codes, and the line that loads it.

    Returns (lines, control) where control is the `pre_osdi` line for the deck's .control
    block (or, as `osdi PATH`, for .spiceinit). Without divrstb_node the divider runs from
    time 0. The frequency monitor is node {instance}_fmon, in GHz. step = (fine, coarse, lead)
    bounds the time step around the divider's edges for transistor stages that it drives.
    """
    if not 0 <= ftrim <= 127 or not 0 <= kvco <= 7 or not 0 <= fine <= 3:
        raise SimulationError("codes out of range: ftrim %s kvco %s fine %s" % (ftrim, kvco, fine))
    if ndiv not in (16, 18, 20, 22, 24):
        raise SimulationError("ndiv %s is not 16 to 24 in steps of 2" % ndiv)
    m = ndiv // 2 - 8
    high, low = "%s_hi" % instance, gnd
    bits = [high if (ftrim >> b) & 1 else low for b in range(7)]
    bits += [high if (fine >> b) & 1 else low for b in range(2)]
    bits += [high if (kvco >> b) & 1 else low for b in range(3)]
    bits += [high if (m >> b) & 1 else low for b in range(3)]
    lines = ["V%s_hi %s %s %.6g" % (instance, high, gnd, params.vdd),
             "V%s_temp %s_temp %s %.6g" % (instance, instance, gnd, params.temp if temp is None else temp)]
    if divrstb_node is None:
        divrstb_node = high
    if vsup_node is None:
        vsup_node = high
    model = "%s_vco" % instance
    lines.append("N%s %s %s %s %s_temp %s %s %s_fmon %s %s" % (
        instance, vctrl_node, " ".join(bits), divrstb_node, instance, vsup_node, div_node, instance, gnd, model))
    values = _vco_params(params, pin_hz, kvco_scale, _seed_phase(seed))
    if step is not None:
        values += " step_fine=%.4g step_coarse=%.4g step_lead=%.4g" % step
    lines.append(".model %s tintrim_vco %s" % (model, values))
    lines += _edge_helper(div_node, params.vdd, "%s_" % instance, gnd)
    return lines, "pre_osdi %s" % Path(osdi).resolve()


def _edge_helper(node, vdd, prefix, gnd="0"):
    # ngspice picks its step from the charge error of capacitors, and a B-source edge with
    # nothing but fF on it is stepped over. A copy on 1 pF puts points about 1 ps apart
    # through every rising edge, which the adc bridges and the edge times need.
    return ["B%sedge %sedge %s V = v(%s, %s)" % (prefix, prefix, gnd, node, gnd),
            "C%sedge %sedge %s %g" % (prefix, prefix, gnd, COPY_C)]


def _rise_copy(node, hold, vdd, prefix, gnd="0"):
    # The loop's copy of the divider charges through RISE_COPY_G and only decays through
    # RISE_COPY_R, so it resolves the rising edges as the plain copy does but leaves out the
    # slow falling ones, which cost the plain copy some 40 points a cycle. A restart can bring
    # an edge before the copy has decayed, and the copy then misses the start of that edge, so
    # it is emptied while divrstb holds the divider.
    copy = "v(%sedge, %s)" % (prefix, gnd)
    charge = "%g * max(v(%s, %s) - %s, 0)" % (RISE_COPY_G, node, gnd, copy)
    reset = "%g * %s * (1 - v(%s, %s) / %.6g)" % (RESET_COPY_G, copy, hold, gnd, vdd)
    return ["B%sedge %s %sedge I = %s - %s" % (prefix, gnd, prefix, charge, reset),
            "R%sedge %sedge %s %g" % (prefix, prefix, gnd, RISE_COPY_R),
            "C%sedge %sedge %s %g" % (prefix, prefix, gnd, COPY_C)]


def _ops_memory(ops, fref):
    """ops.mem lines: each op on the first reference edge after its time, one op a cycle."""
    words, cycles, last = [], [], -1
    for op in sorted(ops, key=lambda o: o[0]):
        if len(op) not in (3, 4) or op[1] not in ("w", "r"):
            raise SimulationError("bad bus op %r" % (op,))
        time, kind, addr = op[0], op[1], int(op[2])
        data = int(op[3]) if kind == "w" else 0
        if len(op) != (4 if kind == "w" else 3) or not 0 <= addr < 32 or not 0 <= data < 256:
            raise SimulationError("bad bus op %r" % (op,))
        cycle = max(int(np.ceil((time - REF_START) * fref - 1e-9)), 0, last + 1)
        last = cycle
        cycles.append((cycle, kind, addr))
        words.append("%08x%02x%02x%02x00" % (cycle, 1 if kind == "w" else 2, addr, data))
    if len(words) >= 4096:
        raise SimulationError("%d bus ops, at most 4095" % len(words))
    return "\n".join(words) + "\n", cycles


def _ref_source(params, stop, ref_step):
    """The reference as PULSE sources in series, one a train, and its rising edges.

    Each rise ends at the edge time, 1 mV above vdd/2, and ngspice puts a breakpoint on that
    corner, so the bridges see the edge exactly there. A PWL would do the same, but ngspice
    searches a PWL from its start at every load, which made long runs several times slower.

    A PULSE source asks for its next corner only from a time point that it accepts, and after
    a breakpoint the step is cut to a tenth of the last one. A 10 ps rise was jumped whole on
    28 of 958 edges of a loop run, so the rise takes REF_RISE_S, more than a tenth of MAX_STEP.
    The fall starts at the half period.

    Two sources with corners at the same instant made ngspice take zero steps there from 2^-13 s
    (122.07 us) on, until d_cosim stalled, so the train after a phase step starts only once the
    first has ended.
    """
    period = 1 / params.fref
    count = int(np.ceil((stop - REF_START) * params.fref)) + 2
    rising = REF_START + np.arange(count) * period
    trains = [(REF_START, None)]
    if ref_step:
        when, shift = ref_step
        # the step lands in the middle of a low half-cycle, so that it cannot cut an edge
        before = int(np.ceil((when - REF_START) * params.fref - 0.75)) + 1
        rising[before:] += shift
        trains = [(REF_START, before), (rising[before], None)]
    lines, node = [], "ref"
    for index, (first, pulses) in enumerate(trains):
        below = "0" if index == len(trains) - 1 else "ref%d" % index
        lines.append("Vref%d %s %s PULSE(0 %.6g %.15g %g %g %.15g %.15g%s)" % (
            index, node, below, params.vdd / 2 + REF_HIGH_V, first - REF_RISE_S, REF_RISE_S, REF_FALL_S,
            period / 2, period, "" if pulses is None else " %d" % pulses))
        node = below
    return "\n".join(lines), rising


def deck(params, scenario, build):
    """The loop deck and the reference's rising edges."""
    p, s = params, scenario
    vdd = p.vdd
    dout = _dout_names()
    digital = {name: "dq_%s" % name for name in build.outputs}
    lines = ["* tintrim behavioural loop with the shipped logic", ""]

    # supply and temperature seen by the ring
    lines.append("Vsup vsup 0 %s" % (_pwl(s.vdd_pwl, "vdd_pwl") if s.vdd_pwl else "%.6g" % vdd))
    lines.append("Vtemp tnode 0 %s" % (_pwl(s.temp_pwl, "temp_pwl") if s.temp_pwl else "%.6g" % p.temp))
    ref_line, rising = _ref_source(p, s.stop_s, s.ref_step)
    lines += ["", "* reference", ref_line]

    # controls to analog levels
    lines += ["", "* controls"]
    for name in ANALOG_CONTROLS:
        width = dict(CONTROLS)[name]
        for index in range(width):
            bit = "%s%d" % (name, index) if width > 1 else name
            lines.append("adac_%s [%s] [%s] dac" % (bit, digital["dout%d" % dout[bit]], bit))

    # ring and divider
    lines += ["", "* ring and divider"]
    ports = ["ftrim%d" % b for b in range(7)] + ["fine%d" % b for b in range(2)]
    ports += ["kvco%d" % b for b in range(3)] + ["m%d" % b for b in range(3)]
    lines.append("Nvco vctrl %s divrstb tnode vsup div fmon 0 vco" % " ".join(ports))
    lines.append(".model vco tintrim_vco %s" % _vco_params(p, s.pin_hz, s.kvco_scale, _seed_phase(s.seed)))
    lines += _rise_copy("div", "divrstb", vdd, "div")

    # detector: reset through an AND with the reset pulse, held reset while cpen is low
    lines += ["", "* detector",
              "aadc [ref div] [dref ddiv] adc",
              "apu dhi pullup", "apd dlo pulldown",
              "aup dhi dref dlo drst up upn dff_ref",
              "adn dhi ddiv dlo drst dn dnn dff_div",
              "aand [up dn] dboth reset_and",
              "acpn %s dcpenb inverter" % digital["dout%d" % dout["cpen"]],
              "aor [dboth dcpenb] drst or",
              "aupdn [up dn] [upa dna] dac"]

    # pump, hold, vwin and clock gate
    lines += ["", "* pump, hold, vwin, clock gate and filter",
              "Nloop upa dna cpen isel0 isel1 hold vtap0 vtap1 clk_en fmon vctrl c1top vhia vloa gate 0 loop",
              ".model loop tintrim_loop vdd=%.6g i_up=%.6g i_dn=%.6g hold_r=%.6g"
              " tap_hold=%.9g tap_low=%.9g tap_high=%.9g tap_fine=%.9g vwin_low=%.9g vwin_high=%.9g"
              " vwin_offset=%.6g vwin_hyst=%.6g gate_cycles=%.6g"
              % ((vdd, p.i_up, p.i_dn, p.hold_r) + tuple(window.taps(vdd)[code] for code in range(4))
                 + window.thresholds(vdd) + (p.vwin_offset_v, p.vwin_hyst_v, p.gate_delay_cycles)),
              "Rfilt vctrl c1top %.6g" % p.r,
              "C1 c1top 0 %.6g" % p.c1,
              "C2 vctrl 0 %.6g" % (p.c2 + p.c_var),
              "awin [vhia vloa] [dvhi0 dvlo0] adc",
              "avhi dvhi0 dvhi vwin_delay", "avlo dvlo0 dvlo vwin_delay"]

    # logic
    order = " ".join(digital[name] for name in build.outputs)
    lines += ["", "* logic",
              "actrl [dref ddiv dvhi dvlo] [%s] ctrl" % order,
              '.model ctrl d_cosim simulation="%s" delay=%g' % (build.library, DIGITAL_S)]

    d = DIGITAL_S
    lines += ["",
              ".model adc adc_bridge(in_low=%.6g in_high=%.6g rise_delay=%g fall_delay=%g)" % (vdd / 2, vdd / 2, d, d),
              ".model dac dac_bridge(out_low=0 out_high=%.6g out_undef=%.6g input_load=0 t_rise=10p t_fall=10p)"
              % (vdd, vdd / 2),
              ".model pullup d_pullup(load=0)", ".model pulldown d_pulldown(load=0)",
              ".model dff_ref d_dff(clk_delay=%g set_delay=%g reset_delay=%g ic=0 rise_delay=%g fall_delay=%g"
              " data_load=0 clk_load=0 set_load=0 reset_load=0)" % (max(p.delay_ref_s - d, d), d, d, d, d),
              ".model dff_div d_dff(clk_delay=%g set_delay=%g reset_delay=%g ic=0 rise_delay=%g fall_delay=%g"
              " data_load=0 clk_load=0 set_load=0 reset_load=0)" % (max(p.delay_div_s - d, d), d, d, d, d),
              ".model reset_and d_and(rise_delay=%g fall_delay=%g input_load=0)" % (p.reset_s, d),
              ".model or d_or(rise_delay=%g fall_delay=%g input_load=0)" % (d, d),
              ".model inverter d_inverter(rise_delay=%g fall_delay=%g input_load=0)" % (d, d),
              ".model vwin_delay d_buffer(rise_delay=%g fall_delay=%g input_load=0)"
              % (p.vwin_delay_s, p.vwin_delay_s)]

    preset = s.preset or {}
    unknown = set(preset) - {"vctrl", "c1"}
    if unknown:
        raise SimulationError("unknown preset %s" % ", ".join(sorted(unknown)))
    hold = window.taps(vdd)[0]
    lines += ["", ".ic v(vctrl)=%.9g v(c1top)=%.9g" % (preset.get("vctrl", hold), preset.get("c1", hold)),
              ".option reltol=%g method=trap" % RELTOL,
              ".tran %g %.12g 0 %g uic" % (MAX_STEP / 4, s.stop_s, MAX_STEP),
              ".save v(div) v(vctrl) v(c1top) v(fmon) v(gate)",
              "", ".control", "pre_osdi %s" % build.osdi, "set num_threads=1", "run",
              "set filetype=binary", "write loop.raw v(div) v(vctrl) v(c1top) v(fmon) v(gate)",
              "eprvcd %s > logic.vcd" % " ".join(digital[name] for name in build.outputs),
              "echo tintrim-done", ".endc", ".end", ""]
    return "\n".join(lines), rising


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("missing %s" % path)
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError("%s is not a binary raw file" % path)
    header = blob[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points or "complex" in header:
        raise SimulationError("%s: unreadable header" % path)
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1], re.MULTILINE)[:count]
    data = np.frombuffer(blob, dtype="<f8", offset=marker + 8)
    if len(names) != count or data.size != count * points:
        raise SimulationError("%s: %d values for %d vectors of %d points" % (path, data.size, count, points))
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SimulationError("%s holds values that are not finite" % path)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_vcd(path):
    """Bit changes of a VCD file: {name: [(time_s, 0 or 1), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("missing %s" % path)
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise SimulationError("%s: no timescale" % path)
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    ids = dict((code, name) for code, name in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)\s+\$end", text))
    if not ids:
        raise SimulationError("%s: no variables" % path)
    changes = {name: [] for name in ids.values()}
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise SimulationError("%s: no definitions end" % path)
    now = 0.0
    for token in body[1].split():
        if token.startswith("#"):
            now = int(token[1:]) * unit
        elif token[0] in "01xXzZ" and token[1:] in ids:
            value = {"0": 0, "1": 1}.get(token[0])
            if value is None:
                value = -1
            changes[ids[token[1:]]].append((now, value))
        elif token.startswith("$"):
            continue
        else:
            raise SimulationError("%s: unparsed token %r" % (path, token))
    return changes


def _words(bits, names):
    """Change events of a multi-bit word from its bits' changes; -1 while any bit is unknown."""
    times = sorted({t for name in names for t, _ in bits[name]})
    out, state = [], {name: 0 for name in names}
    position = {name: 0 for name in names}
    for now in times:
        for name in names:
            changes = bits[name]
            while position[name] < len(changes) and changes[position[name]][0] <= now:
                state[name] = changes[position[name]][1]
                position[name] += 1
        if any(state[name] < 0 for name in names):
            value = -1
        else:
            value = sum(state[name] << (len(names) - 1 - index) for index, name in enumerate(names))
        if not out or out[-1][1] != value:
            out.append((now, value))
    return np.array(out, dtype=float).reshape(-1, 2)


def rising_edges(time, wave, level, steps=False):
    """Interpolated rising crossings; with steps, also the time step that spans each."""
    below = wave[:-1] < level
    index = np.nonzero(below & (wave[1:] >= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    if steps:
        return edges, time[index + 1] - time[index]
    return edges


def simulate(params, scenario, folder, build=None):
    """Run one scenario in folder; build is made there when not given."""
    if not isinstance(params, Params):
        raise SimulationError("params must be a Params")
    params.check()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if build is None:
        build = Build(folder / "build")
    if not scenario.stop_s > REF_START:
        raise SimulationError("stop_s %g too short" % scenario.stop_s)

    memory, op_cycles = _ops_memory(scenario.ops, params.fref)
    (folder / "ops.mem").write_text(memory)
    text, rising = deck(params, scenario, build)
    for stale in ("loop.raw", "logic.vcd"):
        if (folder / stale).exists():
            (folder / stale).unlink()

    start = cpu_seconds()
    # d_cosim can repeat "XSPICE time is behind vtime" without end once the analog step backs up
    # past the logic's time. A run that recovers has shown up to a few thousand of them.
    log = run(text, folder, "loop", give_up=(COSIM_BEHIND, COSIM_BEHIND_LIMIT))
    cpu = cpu_seconds() - start

    vectors = read_raw(folder / "loop.raw")
    needed = ("time", "v(div)", "v(vctrl)", "v(c1top)", "v(fmon)", "v(gate)")
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise SimulationError("loop.raw lacks %s" % ", ".join(missing))
    time = vectors["time"]
    if abs(time[-1] - scenario.stop_s) > 1e-12:
        raise SimulationError("run stopped at %g s of %g" % (time[-1], scenario.stop_s))

    bits = read_vcd(folder / "logic.vcd")
    bits = {name[3:] if name.startswith("dq_") else name: changes for name, changes in bits.items()}
    dout = _dout_names()
    events = {}
    for name, width in CONTROLS:
        names = ["%s%d" % (name, i) for i in range(width - 1, -1, -1)] if width > 1 else [name]
        events[name] = _words(bits, ["dout%d" % dout[n] for n in names])
    rdata = _words(bits, ["rdata%d" % b for b in range(7, -1, -1)])

    ref = rising[rising <= time[-1]]

    reads = []
    for op, (cycle, kind, addr) in zip(sorted(scenario.ops, key=lambda o: o[0]), op_cycles):
        if kind != "r":
            continue
        # the address is driven after edge `cycle`; rdata is read just before the next edge
        if cycle + 1 >= ref.size:
            raise SimulationError("read at %g s falls after the run" % op[0])
        sample = ref[cycle + 1] - 1e-12
        index = np.searchsorted(rdata[:, 0], sample, side="right") - 1
        if index < 0 or rdata[index, 1] < 0:
            raise SimulationError("rdata unknown at %g s" % sample)
        reads.append((op[0], addr, int(rdata[index, 1])))

    div_edges, spans = rising_edges(time, vectors["v(div)"], params.vdd / 2, steps=True)
    if spans.size and spans.max() > EDGE_STEP_LIMIT:
        raise SimulationError("a divider edge was crossed in one step of %.3g s" % spans.max())
    return Trace(time=time, vctrl=vectors["v(vctrl)"], c1=vectors["v(c1top)"], f_ring=vectors["v(fmon)"] * 1e9,
                 gate=vectors["v(gate)"] / params.vdd, ref_edges=ref,
                 div_edges=div_edges, edge_step=float(spans.max()) if spans.size else 0.0,
                 events=events, reads=reads, cpu_s=cpu)
