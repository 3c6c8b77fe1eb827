"""Jitter budget at 6.0 GHz, an estimate from simulated sensitivities and device noise.

The ring's impulse sensitivity comes from small charge kicks into one node of the transistor vco,
its device noise from ngspice .noise with the ring's nodes held at points of its cycle, and the
pump's noise from .noise of cp with both sources on. Each goes to the output through the linear
loop of model/linear.py, with a -150 dBc/Hz reference floor and the filter resistor's 4kTR.
"""

import re
from pathlib import Path

import numpy as np

from tintrim import fit, measure, ring, spice, window

F_OUT = 6.0e9                 # Hz, N = 24
OFFSETS = (10e3, 125e6)       # Hz, the integration band
REF_FLOOR_DBC = -150.0        # dBc/Hz at the reference
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCES = ("ring", "pump", "resistor", "reference")
ESTIMATE = "model estimate from simulated sensitivities and device noise"

# charge kicks
STEPS_PER_CYCLE = 200
KICKS = 24
KICK_CYCLES = 3               # between kicks; the phase has settled to 0.1 % within two
SETTLE_CYCLES = 2.0           # after a kick, before its crossings count
KICK_CHARGE = 1e-15           # C, about 3 % of a node's swing charge at tt
KICK_WIDTH = 1e-12            # flat top
KICK_EDGE = 0.5e-12
KICK_START = 1.0e-9
LINEARITY = (0.8, 1.25)       # half the charge must give half the shift within this ratio
GOLDEN = (np.sqrt(5.0) - 1.0) / 2.0

# device noise at the cycle's bias points
NOISE_PHASES = 16
NOISE_SWEEP = (1e3, 12e9)     # Hz, every .noise
NOISE_POINTS = 5              # a decade
NOISE_FIT = (1e3, 3e7)        # Hz, where the low-offset density is fitted as white plus 1/f
BROADBAND = (0.25, 2.0)       # of the carrier, where the ring's broadband density is read
GRID = 400                    # phase points of the cycle averages
NOISE_PARTS = ("broadband", "slow", "flicker", "common_slow", "common_flicker")
NODES = 3


class JitterError(ValueError):
    pass


# ring decks

def _ring_body(corner, position, vctrl, temp):
    """The vco deck writer's bias block, code lines, vco and tap loads, without its supply."""
    ftrim, kvco, fine = position
    deck = ring.vco_deck(corner, [(ftrim, kvco, vctrl, fine)], [0.0], 1e-9, 1e-12, "unused.txt", temp)
    lines = deck.splitlines()
    try:
        first = lines.index("* bias block")
        last = next(n for n, line in enumerate(lines) if line.startswith("* start the ring"))
    except (ValueError, StopIteration):
        raise spice.SimulationError("the vco deck has changed its layout") from None
    body = lines[first:last]
    if body.count("Vdd vdd 0 {vdd}") != 1:
        raise spice.SimulationError("the vco deck's supply line not found once")
    body.remove("Vdd vdd 0 {vdd}")
    return body


def kick_plan(period, count=KICKS, cycles=KICK_CYCLES, start=KICK_START, charge=KICK_CHARGE):
    """Kick centres and charges: count kicks at golden-ratio steps of phase, each at least
    `cycles` after the one before, then one of half the charge at the phase of kick count // 2."""
    phases = [(n * GOLDEN) % 1.0 for n in range(count)] + [(count // 2 * GOLDEN) % 1.0]
    times = [start + phases[0] * period]
    for before, phase in zip(phases[:-1], phases[1:]):
        times.append(times[-1] + (cycles + (phase - before) % 1.0) * period)
    charges = [charge] * count + [charge / 2]
    return np.array(times), np.array(charges)


def kick_source(node, times, charges):
    level = np.asarray(charges) / (KICK_WIDTH + KICK_EDGE)
    pairs = ["0 0"]
    for centre, current in zip(times, level):
        begin, end = centre - KICK_WIDTH / 2, centre + KICK_WIDTH / 2
        pairs += ["%.9g 0" % (begin - KICK_EDGE), "%.9g %.6g" % (begin, current),
                  "%.9g %.6g" % (end, current), "%.9g 0" % (end + KICK_EDGE)]
    return "Ikick 0 %s PWL(%s)" % (node, " ".join(pairs))


def isf_deck(corner, position, vctrl, temp, times, charges, stop, step, data):
    """Two copies of the ring on one supply, one kicked into n0, in one transient."""
    vdd = corner.vdd
    lines = ["* ring impulse sensitivity", spice.includes(corner, "vco"), "", ".subckt jring vdd"]
    lines += _ring_body(corner, position, vctrl, temp)
    lines += [".ends jring", "", "Vdd vdd 0 {vdd}", "Xkick vdd jring", "Xref vdd jring",
              kick_source("xkick.xvco.n0", times, charges), "",
              ".ic v(xkick.xvco.n0)=0 v(xkick.xvco.n1)=%.6g v(xref.xvco.n0)=0 v(xref.xvco.n1)=%.6g" % (vdd, vdd),
              ".option noopiter gminsteps=0 %s" % ring.SHUNTS[0], "",
              ".control", "set num_threads=1", "option method=trap", "option temp=%g" % temp,
              "tran %.4g %.4g 0 %.4g" % (step, stop, step),
              "wrdata %s %s i(vdd) v(xref.vbp)" % (data, " ".join("v(x%s.xvco.n%d)" % (copy, k)
                                                                  for copy in ("kick", "ref") for k in range(NODES))),
              "echo tintrim-done", ".endc", ".end", ""]
    return "\n".join(lines)


def node_crossings(time, volts, level):
    """Rising then falling crossings of each node: [n0 up, n1 up, n2 up, n0 down, n1 down, n2 down]."""
    return ([measure.edge_times(time, v, level, True) for v in volts]
            + [measure.edge_times(time, v, level, False) for v in volts])


# impulse sensitivity

def _shift(kicked, reference, begin, end, period):
    """Mean time shift of the kicked crossings against the reference ones between begin and end."""
    shifts = []
    for mine, theirs in zip(kicked, reference):
        mine = measure._edges(mine, "kicked")
        for t in theirs[(theirs >= begin) & (theirs <= end)]:
            near = mine[np.argmin(np.abs(mine - t))] - t if mine.size else np.inf
            if abs(near) > period / 4:
                raise JitterError("a kicked crossing lies %.3g s from its reference one" % near)
            shifts.append(near)
    if len(shifts) < 3:
        raise JitterError("only %d crossings between %.4g and %.4g s" % (len(shifts), begin, end))
    return float(np.mean(shifts))


def isf_from_crossings(kicked, reference, times, charges, cycles=KICK_CYCLES, settle=SETTLE_CYCLES):
    """Phase of each kick in the cycle (0 at n0's rising crossing) and h there in rad/C.

    kicked and reference are lists of crossing times of the same nodes and edges, the first the
    rising crossings of the kicked node. A kick's phase shift is the change of the mean crossing
    shift from before the kick to after it; an earlier crossing is a phase advance.
    """
    if len(kicked) != len(reference) or not kicked:
        raise JitterError("kicked and reference crossings differ in number of lists")
    times = np.asarray(times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if times.shape != charges.shape or times.size < 2 or np.any(np.diff(times) <= 0):
        raise JitterError("kick times must increase, one charge each")
    if not np.all(charges != 0):
        raise JitterError("a kick has no charge")
    rising = measure._edges(reference[0], "reference")
    own = measure._edges(kicked[0], "kicked")
    if rising.size < 4:
        raise JitterError("fewer than four reference cycles")
    period = float(np.median(np.diff(rising)))
    lead = KICK_WIDTH / 2 + KICK_EDGE
    before = _shift(kicked, reference, times[0] - 2 * period, times[0] - lead, period)
    phases, values = [], []
    for n, (centre, charge) in enumerate(zip(times, charges)):
        end = times[n + 1] - lead if n + 1 < times.size else centre + cycles * period
        after = _shift(kicked, reference, centre + settle * period, end, period)
        last = own[own < centre - lead]
        if not last.size:
            raise JitterError("no rising crossing before the kick at %.4g s" % centre)
        phases.append(((centre - last[-1]) / period) % 1.0)
        values.append(-2 * np.pi * (after - before) / period / charge)
        before = after
    return np.array(phases), np.array(values), period


def periodic(phases, values, at):
    """Linear interpolation of samples of one cycle (phase 0 to 1) at phases `at`."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    x = np.concatenate([x[-1:] - 1.0, x, x[:1] + 1.0])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


# noise

def read_noise(path):
    """(frequency, density in A^2/Hz) from a wrdata file of onoise_spectrum in A/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise JitterError("missing noise output %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise JitterError("garbled noise output %s: %s" % (path, error)) from None
    if data.shape[1] != 2 or data.shape[0] < 5:
        raise JitterError("noise output %s holds %s values, rows of two expected" % (path, data.shape))
    freq, amplitude = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(freq > 0) and np.all(np.diff(freq) > 0) and np.all(amplitude >= 0)):
        raise JitterError("noise output %s is not a spectrum" % path)
    return freq, amplitude ** 2


def fit_noise(freq, density, band=NOISE_FIT, scale=None):
    """(white, flicker) of density = white + flicker / f within band, fitted in error relative to
    scale (the density itself unless given)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    scale = density if scale is None else np.asarray(scale, dtype=float)
    if freq.shape != density.shape or scale.shape != density.shape:
        raise JitterError("a noise fit needs one density a frequency")
    inside = (freq >= band[0]) & (freq <= band[1])
    freq, density, scale = freq[inside], density[inside], scale[inside]
    if freq.size < 3 or not np.all(scale > 0) or not np.all(np.isfinite(density)):
        raise JitterError("a noise fit needs three or more positive densities")
    rows = np.column_stack([np.ones_like(freq), 1 / freq]) / scale[:, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, density / scale, rcond=None)
    if not (np.isfinite(white) and np.isfinite(flicker)):
        raise JitterError("noise fit failed")
    return max(float(white), 0.0), max(float(flicker), 0.0)


def split_noise(freq, density, carrier=F_OUT):
    """(broadband, slow, flicker) of a node's current noise, A^2/Hz.

    Broadband is the density near the carrier, which reaches the sidebands of every harmonic.
    What the density holds at low offsets beyond it is fitted as slow white plus 1/f, and only
    the ISF's DC part upconverts it.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    near = (freq >= BROADBAND[0] * carrier) & (freq <= BROADBAND[1] * carrier)
    if np.count_nonzero(near) < 2 or freq.shape != density.shape:
        raise JitterError("the noise sweep does not reach %.3g to %.3g Hz" % tuple(np.array(BROADBAND) * carrier))
    broadband = float(np.mean(density[near]))
    low, flicker = fit_noise(freq, density)
    return broadband, max(low - broadband, 0.0), flicker


def _noise_controls(sources, outputs, files, band=NOISE_SWEEP):
    """Control lines for one .noise of each output, each spectrum written to its file."""
    lines = []
    for n, (source, output, name) in enumerate(zip(sources, outputs, files)):
        lines += ["noise v(%s) %s dec %d %.4g %.4g" % (output, source, NOISE_POINTS, band[0], band[1]),
                  "setplot noise%d" % (2 * n + 1), "wrdata %s onoise_spectrum" % name]
    return lines


def ring_noise_deck(corner, position, vctrl, temp, held, vbp=None, prefix="ring"):
    """The ring with n0 to n2 held at each row of `held` in turn; .noise of each node's current.

    Each node is held by a DC source through a 0 V source, whose current a noiseless H source
    turns into the output voltage, so .noise reads the short-circuit noise current into the node.
    """
    lines = ["* ring noise at held bias points", spice.includes(corner, "vco"), ""]
    lines += _ring_body(corner, position, vctrl, temp)
    lines += ["Vdd vdd 0 {vdd}"]
    if vbp is not None:
        lines += ["Vbp vbp 0 %.6g" % vbp]
    for k in range(NODES):
        lines += ["Vh%d h%d 0 DC %.6g AC 1" % (k, k, held[0][k]), "Vs%d h%d xvco.n%d 0" % (k, k, k),
                  "Hs%d o%d 0 Vs%d 1" % (k, k, k)]
    # KLU breaks .noise, so the deck asks for the sparse solver
    lines += [".option %s" % ring.SHUNTS[0], "", ".control", "set num_threads=1", "option sparse",
              "option temp=%g" % temp]
    count = 0
    files = []
    for n, volts in enumerate(held):
        lines += ["alter @vh%d[dc] = %.6g" % (k, v) for k, v in enumerate(volts)]
        names = ["%s_%d_%d.txt" % (prefix, n, k) for k in range(NODES)]
        block = _noise_controls(["vh%d" % k for k in range(NODES)], ["o%d" % k for k in range(NODES)], names)
        lines += [re.sub(r"setplot noise(\d+)", lambda m: "setplot noise%d" % (int(m.group(1)) + 2 * count), line)
                  for line in block]
        count += NODES
        files.append(names)
    lines += ["echo tintrim-done", ".endc", ".end", ""]
    return "\n".join(lines), files


PUMP_NOISE_DECK = """\
* pump noise with both sources on at a held vctrl
{includes}

vdd vdd 0 {{vdd}}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vcpen cpen 0 {{vdd}}
visel0 isel0 0 0
visel1 isel1 0 0
Xcp up upb dn dnb cpen isel0 isel1 vctrl ibias vdd 0 cp
Xbias ibias vbp vdd 0 bias

* the oscillator header on vbp
vhdr hdr 0 0
{header}
Cw_ibias ibias 0 {{1f*wscale*cspread}}
Cw_vbp vbp 0 {{1f*wscale*cspread}}

* vctrl held; the H source reads the pump's current without noise of its own
vh h 0 DC {vctrl:.6g} AC 1
vs h vctrl 0
Hs out 0 vs 1
.option rshunt=1e10

.control
set num_threads=1
option sparse
option temp={temp:g}
{noise}
echo tintrim-done
.endc
.end
"""


def pump_noise(corner, folder, vctrl, temp):
    """(white, flicker) of the pump's output current with up and down both on at vctrl, A^2/Hz."""
    folder = Path(folder)
    deck = PUMP_NOISE_DECK.format(
        includes=spice.includes(corner), vctrl=vctrl, temp=temp,
        header=spice.device("Nhdr", "hdr", "vbp", "vdd", "vdd", "pmos_lvt", 4, "40n"),
        noise="\n".join(_noise_controls(["vh"], ["out"], ["pump.txt"])))
    spice.run(deck, folder, "pump")
    return fit_noise(*read_noise(folder / "pump.txt"))


# the ring's own runs

def ring_sources(corner, folder, position, vctrl, temp, kicks=KICKS, phases=NOISE_PHASES):
    """Impulse sensitivity of n0 and the noise at every node over one cycle, at one held vctrl.

    Returns a dict: isf (phase, h in rad/C), period, node delays in cycles, the linearity ratio,
    the kick's share of the swing charge, and the broadband, slow and flicker noise (phase, node)
    at each held point.
    """
    folder = Path(folder)
    period = 1 / F_OUT
    times, charges = kick_plan(period, kicks)
    stop = times[-1] + (KICK_CYCLES + 0.5) * period
    step = period / STEPS_PER_CYCLE
    deck = isf_deck(corner, position, vctrl, temp, times, charges, stop, step, "isf.txt")
    spice.retry(lambda n: spice.run(deck.replace(ring.SHUNTS[0], ring.SHUNTS[n]), folder, "isf" + "s" * n),
                len(ring.SHUNTS), label="isf")
    data = spice.read_wrdata(folder / "isf.txt")
    time = data[:, 0]
    kicked = node_crossings(time, [data[:, 2 * k + 1] for k in range(NODES)], corner.vdd / 2)
    reference = node_crossings(time, [data[:, 2 * k + 7] for k in range(NODES)], corner.vdd / 2)
    phase, h, period = isf_from_crossings(kicked, reference, times, charges)
    full = charges == KICK_CHARGE
    linearity = h[~full][0] / periodic(phase[full], h[full], phase[~full][0])

    # swing charge of a node from the reference copy's half of the supply current
    steady = time >= KICK_START
    supply = -np.trapezoid(data[steady, 13], time[steady]) / (time[-1] - KICK_START) / 2
    swing = supply * period / NODES

    # each node's delay behind n0, in cycles, from the reference copy's rising crossings
    rises = reference[:NODES]
    delays = [0.0]
    for k in range(1, NODES):
        after = rises[k][np.searchsorted(rises[k], rises[0][2:-2])]
        delays.append(float(np.median((after - rises[0][2:-2]) / period)) % 1.0)

    # bias points: the reference copy over its last whole cycle
    start = rises[0][-2]
    at = start + np.arange(phases) / phases * period
    held = np.column_stack([np.interp(at, time, data[:, 2 * k + 7]) for k in range(NODES)])
    found = {"isf_phase": phase[full], "isf": h[full], "period": period, "delays": np.array(delays),
             "linearity": float(linearity), "kick_share": KICK_CHARGE / swing if swing > 0 else np.nan,
             "noise_phase": (at - start) / period, "held": held}
    vbp = float(np.mean(data[steady, 15]))
    found.update(ring_noise(corner, folder, position, vctrl, temp, held, vbp, 1 / period))
    return found


def ring_noise(corner, folder, position, vctrl, temp, held, vbp, carrier):
    """Noise densities (phase, node) with the nodes held at each row of held, A^2/Hz.

    A second run holds the header's gate at vbp, which leaves out the bias block. The stages'
    own noise (broadband, slow, flicker) comes from that run, and the bias block's share (common
    slow and flicker), which enters every node together, from the difference of the two.
    """
    folder = Path(folder)
    deck, files = ring_noise_deck(corner, position, vctrl, temp, held)
    spice.run(deck, folder, "noise")
    deck, own_files = ring_noise_deck(corner, position, vctrl, temp, held, vbp, "own")
    spice.run(deck, folder, "own")
    found = {name: np.zeros((len(held), NODES)) for name in NOISE_PARTS}
    for n in range(len(held)):
        for k in range(NODES):
            freq, every = read_noise(folder / files[n][k])
            own_freq, own = read_noise(folder / own_files[n][k])
            if not np.array_equal(freq, own_freq):
                raise JitterError("the two noise runs differ in frequencies")
            parts = split_noise(freq, own, carrier) + fit_noise(freq, every - own, scale=every)
            for name, value in zip(NOISE_PARTS, parts):
                found[name][n, k] = max(value, 0.0)
    return found


# phase noise

def ring_coefficients(isf_phase, isf, noise_phase, noise, delays):
    """Coefficients of the free-running ring's S_phi(f) = (broadband + slow) / (2 pi f)^2
    + flicker / (f (2 pi f)^2), in rad^2/s^2/Hz and rad^2/s^2.

    noise holds (phase, node) arrays of NOISE_PARTS. Node k's sensitivity is n0's moved by its
    delay behind n0, because the three stages are alike. Broadband noise counts through the mean
    of h^2 times its density, slow white and flicker through the square of the mean of h times
    the square root of the density. The stages' own noise adds in power over the nodes, the bias
    block's in amplitude, because it enters every node from the one header.
    """
    arrays = {name: np.asarray(noise[name], dtype=float) for name in NOISE_PARTS}
    shape = arrays["broadband"].shape
    if any(a.shape != shape for a in arrays.values()) or len(shape) != 2 or shape[1] != len(delays):
        raise JitterError("noise must be (phase, node) arrays, one column a node")
    grid = (np.arange(GRID) + 0.5) / GRID
    means = {name: [] for name in NOISE_PARTS}
    for k, delay in enumerate(delays):
        h = periodic(isf_phase, isf, grid - delay)
        density = {name: periodic(noise_phase, arrays[name][:, k], grid) for name in NOISE_PARTS}
        means["broadband"].append(np.mean(h ** 2 * density["broadband"]))
        for name in NOISE_PARTS[1:]:
            means[name].append(np.mean(h * np.sqrt(np.maximum(density[name], 0.0))))
    own = {name: float(np.sum(np.square(means[name]))) for name in ("slow", "flicker")}
    common = {name: float(np.sum(means["common_" + name]) ** 2) for name in ("slow", "flicker")}
    return {"broadband": float(np.sum(means["broadband"])), "slow": own["slow"] + common["slow"],
            "flicker": own["flicker"] + common["flicker"], "common_slow": common["slow"],
            "common_flicker": common["flicker"]}


def free_running(ring_coeffs, freq):
    """S_phi of the free-running ring at offsets freq, rad^2/Hz."""
    freq = np.asarray(freq, dtype=float)
    w = 2 * np.pi * freq
    return (ring_coeffs["broadband"] + ring_coeffs["slow"]) / w ** 2 + ring_coeffs["flicker"] / (freq * w ** 2)


def _linear():
    import sys
    sys.path.insert(0, str(spice.ROOT))
    from model import linear
    return linear


def transfers(loop, ndiv, freq):
    """Squared gains to the output's phase: ring (1), pump (rad/A), resistor (rad/V), reference (1)."""
    linear = _linear()
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    gain = linear.open_loop(loop, freq)
    error = 1 / (1 + gain)
    vco = 2 * np.pi * loop.kvco_n * ndiv / s
    # R's own noise voltage reaches vctrl through C1 in series and C2 across
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    return {"ring": np.abs(error) ** 2,
            "pump": np.abs(linear.filter_impedance(loop, s) * vco * error) ** 2,
            "resistor": np.abs(divider * vco * error) ** 2,
            "reference": np.abs(ndiv * gain * error) ** 2}


def phase_noise(loop, ndiv, ring_coeffs, pump, duty, temp, freq):
    """One-sided S_phi at the output in rad^2/Hz of each source, at offsets freq.

    pump is (white, flicker) with both sources on; the pump conducts for `duty` of each reference
    period, so its white noise counts duty times and its flicker, which stays put over a period,
    duty squared.
    """
    freq = np.asarray(freq, dtype=float)
    gains = transfers(loop, ndiv, freq)
    free = free_running(ring_coeffs, freq)
    pump_density = duty * pump[0] + duty ** 2 * pump[1] / freq
    resistor = 4 * BOLTZMANN * (temp + KELVIN) * loop.r
    reference = 2 * 10 ** (REF_FLOOR_DBC / 10)
    return {"ring": free * gains["ring"], "pump": pump_density * gains["pump"],
            "resistor": resistor * gains["resistor"], "reference": reference * gains["reference"]}


def offsets(points=2001, band=OFFSETS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def rms_phase(freq, density):
    """sqrt of the integral of a one-sided S_phi over freq, in rad."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise JitterError("S_phi needs increasing offsets, one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("S_phi holds negative or non-finite values")
    return float(np.sqrt(np.trapezoid(density, freq)))


def jitter_s(freq, density, carrier=F_OUT):
    """rms jitter in seconds of a one-sided S_phi in rad^2/Hz at carrier."""
    return rms_phase(freq, density) / (2 * np.pi * carrier)


def budget(loop, ndiv, ring_coeffs, pump, duty, temp, freq=None):
    """Jitter in seconds of each source and in all, and the densities, at one loop."""
    freq = offsets() if freq is None else freq
    parts = phase_noise(loop, ndiv, ring_coeffs, pump, duty, temp, freq)
    result = {name: jitter_s(freq, parts[name]) for name in SOURCES}
    result["total"] = jitter_s(freq, sum(parts[name] for name in SOURCES))
    return result, freq, parts


def write_csv(path, freq, parts, note):
    """Offsets and S_phi of each source and their sum, in dBc/Hz (10 log10 S_phi/2)."""
    total = sum(parts[name] for name in SOURCES)
    rows = np.column_stack([freq] + [10 * np.log10(parts[name] / 2) for name in SOURCES]
                           + [10 * np.log10(total / 2)])
    header = "# %s\nf_hz,%s,total" % (note, ",".join(SOURCES))
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


def read_csv(path):
    """(freq, {source: dBc/Hz}) from write_csv's file."""
    path = Path(path)
    if not path.is_file():
        raise JitterError("missing %s" % path)
    lines = path.read_text().splitlines()
    names = [line for line in lines if line.startswith("f_hz,")]
    if len(names) != 1:
        raise JitterError("%s has no column line" % path)
    columns = names[0].split(",")
    try:
        data = np.loadtxt(path, delimiter=",", comments="#", skiprows=lines.index(names[0]) + 1, ndmin=2)
    except ValueError as error:
        raise JitterError("garbled %s: %s" % (path, error)) from None
    if data.shape[1] != len(columns) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise JitterError("%s does not hold %d finite columns" % (path, len(columns)))
    return data[:, 0], {name: data[:, n] for n, name in enumerate(columns) if n}


# the budget at N = 24

RATIO = 4
POINTS = ("low", "lock", "high")


def measure_sources(corner, folder, params, position):
    """The budget's transistor runs at the fitted ring's lock voltage at position (ftrim, kvco,
    fine) and N = 24: the ring's sensitivity and noise, and the pump's noise, with their CPU."""
    start = spice.cpu_seconds()
    folder = Path(folder)
    ftrim, kvco, fine = position
    vlock = fit.lock_voltage(params, ftrim, kvco, fit.ndiv(RATIO) * params.fref, params.temp, fine)
    if vlock is None:
        raise JitterError("the ring cannot reach %g Hz at FTRIM %d, fine %d, KVCO %d"
                          % (fit.ndiv(RATIO) * params.fref, ftrim, fine, kvco))
    found = ring_sources(corner, folder / "ring", position, vlock, params.temp)
    found["pump"] = pump_noise(corner, folder / "pump", vlock, params.temp)
    found["vlock"] = vlock
    found["cpu_s"] = spice.cpu_seconds() - start
    return found


def point_loops(params, position, c_var):
    """The linear loop at N = 24 at the lock voltage and with C1 at each outer trip point; None
    where the loop cannot hold N fref."""
    ftrim, kvco, fine = position
    low, high = window.outer_trips(params.vdd)
    at = {"low": low, "lock": None, "high": high}
    loops = {}
    for point in POINTS:
        found = fit.linear_loop(params, RATIO, ftrim, kvco, params.temp, fit.c_var_at(c_var, kvco), 0,
                                at[point], fine)
        loops[point] = None if found is None else found[0]
    return loops


def budgets(params, found, position, c_var):
    """Budget at each operating point, or None where the loop cannot hold N fref there."""
    ring_coeffs = ring_coefficients(found["isf_phase"], found["isf"], found["noise_phase"], found,
                                    found["delays"])
    duty = params.reset_s * params.fref
    table = {}
    for point, loop in point_loops(params, position, c_var).items():
        if loop is None:
            table[point] = None
            continue
        result, freq, parts = budget(loop, fit.ndiv(RATIO), ring_coeffs, found["pump"], duty, params.temp)
        table[point] = dict(result, freq=freq, parts=parts, bw_hz=_linear().bandwidth(loop))
    return table, ring_coeffs


def worst(table):
    """The point of the largest total jitter among those with a budget."""
    held = [point for point in sorted(table) if table[point] is not None]
    if not held:
        raise JitterError("no operating point holds N fref, so there is no jitter budget")
    return max(held, key=lambda point: table[point]["total"])


def report(params, found, position, c_var, csv, places):
    """Print the budget's figures, each with the words that it is an estimate, and write the
    worst point's phase noise by source to csv. places names each point in words."""
    table, ring_coeffs = budgets(params, found, position, c_var)
    name = worst(table)
    chosen = table[name]
    print("jitter: %s at 6.0 GHz, 10 kHz to 125 MHz; the ring's sensitivity and noise at the lock "
          "voltage %.4f V alone, its three nodes from n0's sensitivity by the ring's symmetry" % (ESTIMATE, found["vlock"]),
          flush=True)

    def estimate(figure, value, words=""):
        spice.figure(figure, value)
        print("%s: %s%s" % (figure, ESTIMATE, words), flush=True)

    for point in POINTS:
        spice.figure("jitter_%s_reach" % point, 0 if table[point] is None else 1)
        if table[point] is None:
            print("jitter_%s: the loop cannot hold N fref at the %s, no budget there" % (point, places[point]),
                  flush=True)
        else:
            estimate("jitter_%s_ps" % point, table[point]["total"] * 1e12, ", at the %s" % places[point])
    estimate("jitter_ps", chosen["total"] * 1e12, ", the worst of the operating points")
    print("jitter_ps lies at the %s (bandwidth %.2f MHz)" % (places[name], chosen["bw_hz"] / 1e6), flush=True)
    for source, figure in zip(SOURCES, ("jitter_ring_ps", "jitter_pump_ps", "jitter_resistor_ps", "jitter_ref_ps")):
        estimate(figure, chosen[source] * 1e12, ", at the same point")
    stages = dict(ring_coeffs, slow=ring_coeffs["slow"] - ring_coeffs["common_slow"],
                  flicker=ring_coeffs["flicker"] - ring_coeffs["common_flicker"])
    own = jitter_s(chosen["freq"], free_running(stages, chosen["freq"]) * (chosen["parts"]["ring"]
                                                                           / free_running(ring_coeffs, chosen["freq"])))
    estimate("jitter_ring_stages_ps", own * 1e12, ", the ring without the bias block's noise, at the same point")
    free = free_running(ring_coeffs, 1e6)
    estimate("jitter_ring_free_dbc_1mhz", 10 * np.log10(free / 2), ", the free-running ring at 1 MHz offset")
    estimate("jitter_isf_rms_rad_per_fc", float(np.sqrt(np.mean(found["isf"] ** 2))) * 1e-15)
    estimate("jitter_kick_share_pct", 100 * found["kick_share"], ", kick charge over a node's swing charge")
    estimate("jitter_kick_linearity", found["linearity"], ", half the kick over half the full kick's shift")
    if not LINEARITY[0] <= found["linearity"] <= LINEARITY[1]:
        raise JitterError("half the kick gave %.3g of half the shift: the kick is not small" % found["linearity"])
    write_csv(csv, chosen["freq"][::10], {s: chosen["parts"][s][::10] for s in SOURCES},
              "phase noise by source at the %s, N = 24, %s" % (places[name], ESTIMATE))
    return table
