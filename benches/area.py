#!/usr/bin/env python3
"""Area estimate: the routed logic's outline plus the analog blocks from their netlists."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# Every cell of the kit's library takes 0.00729 um2 a fin at the 20 nm gate (INVx1: 6 fins in
# 0.162 x 0.27 um, DFFHQNx1: 40 fins in 1.08 x 0.27 um), on a 54 nm gate pitch.
FIN_AREA = 0.00729          # um2
GATE_PITCH = 0.054          # um
MIN_LENGTH = 0.020          # um

# Analog devices get dummies, taps and guard rings that the library cells share, so we take
# twice the library's density for them.
DEVICE_FACTOR = 2.0

# The kit has no capacitor or resistor device. Capacitors are taken as metal finger capacitors
# over M1 to M5 at 2 fF/um2; resistors as a 500 ohm/square layer at 50 nm width on a 100 nm
# pitch, doubled for the heads and their contacts.
CAP_DENSITY = 2.0           # fF/um2
SHEET_RESISTANCE = 500.0    # ohm/square
RES_WIDTH = 0.05            # um
RES_PITCH = 0.10            # um
RES_FACTOR = 2.0

# blocks are placed with room between them for the wiring
PLACEMENT_FACTOR = 1.25

TOP = "pll"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SPREADS = {"rspread": "1", "cspread": "1", "wscale": "1"}


class AreaError(Exception):
    pass


def value(text):
    """A netlist value such as 650k, {2*0.82f*cspread} or 40n, at the nominal spreads."""
    expression = text.strip().strip("{}")
    for name, nominal in SPREADS.items():
        expression = re.sub(r"\b%s\b" % name, nominal, expression)

    def number(match):
        scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
        return repr(float(match.group(1)) * scale)

    expression = NUMBER.sub(number, expression)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise AreaError("cannot read the value %r" % text)
    return float(eval(expression, {"__builtins__": {}}))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError("continuation with no line before it: %r" % raw)
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parameters(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            found[key.lower()] = text
    return found


class Block:
    def __init__(self, name):
        self.name = name
        self.fins = 0.0            # fin-gates in 20 nm gate units
        self.capacitance = 0.0     # F
        self.resistance = 0.0      # ohm
        self.instances = []        # (instance, subcircuit)

    def add(self, line):
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "n":
            device = parameters(tokens[5:])
            if "nfin" not in device or "l" not in device:
                raise AreaError("device without nfin or l in %s: %r" % (self.name, line))
            length = value(device["l"]) * 1e6
            self.fins += value(device["nfin"]) * (GATE_PITCH + length - MIN_LENGTH) / GATE_PITCH
        elif kind == "c":
            # wire loads are the wiring's, not a capacitor's
            if tokens[0].lower().startswith("cw_") or "wscale" in line:
                return
            self.capacitance += value(tokens[3])
        elif kind == "r":
            self.resistance += value(tokens[3])
        elif kind == "x":
            names = [token for token in tokens[1:] if "=" not in token]
            self.instances.append((tokens[0], names[-1].lower()))
        elif kind == "v":
            return
        else:
            raise AreaError("element not estimated in %s: %r" % (self.name, line))


def read_blocks(folder):
    blocks = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        for line in logical_lines(path.read_text()):
            word = line.split()[0].lower()
            if word == ".subckt":
                current = Block(line.split()[1].lower())
                blocks[current.name] = current
            elif word == ".ends":
                current = None
            elif word.startswith("."):
                continue
            elif current is None:
                raise AreaError("element outside a subcircuit in %s: %r" % (path.name, line))
            else:
                current.add(line)
    return blocks


def totals(blocks, name, stack=()):
    """Fins, capacitance and resistance of a subcircuit with everything below it."""
    if name not in blocks:
        raise AreaError("no subcircuit %s" % name)
    if name in stack:
        raise AreaError("subcircuit %s contains itself" % name)
    block = blocks[name]
    fins, capacitance, resistance = block.fins, block.capacitance, block.resistance
    for _, child in block.instances:
        more = totals(blocks, child, stack + (name,))
        fins, capacitance, resistance = fins + more[0], capacitance + more[1], resistance + more[2]
    return fins, capacitance, resistance


def estimate(fins, capacitance, resistance):
    """Areas in um2 of the devices, capacitors and resistors."""
    devices = fins * FIN_AREA * DEVICE_FACTOR
    capacitors = capacitance * 1e15 / CAP_DENSITY
    resistors = resistance / SHEET_RESISTANCE * RES_WIDTH * RES_PITCH * RES_FACTOR
    return devices, capacitors, resistors


def die_area(config):
    """Outline of the routed logic, from the flow's DIE_AREA (x0 y0 x1 y1 in um)."""
    for line in Path(config).read_text().splitlines():
        match = re.match(r"\s*export\s+DIE_AREA\s*[:?]?=\s*(.+)$", line)
        if match:
            numbers = [float(word) for word in match.group(1).split()]
            if len(numbers) != 4:
                raise AreaError("DIE_AREA is not four numbers: %r" % line)
            x0, y0, x1, y1 = numbers
            return (x1 - x0) * (y1 - y0)
    raise AreaError("no DIE_AREA in %s" % config)


def figure(name, number):
    if not math.isfinite(number):
        raise AreaError("%s is not a number" % name)
    print("%s = %.6g" % (name, number))


def main():
    blocks = read_blocks(ROOT / "analog")
    top = blocks.get(TOP)
    if top is None:
        raise AreaError("no top subcircuit %s" % TOP)

    analog = [0.0, 0.0, 0.0]
    for instance, child in top.instances:
        parts = estimate(*totals(blocks, child))
        print("block %-6s %-8s devices %8.1f um2, capacitors %8.1f um2, resistors %6.1f um2" % (
            instance, child, *parts))
        analog = [a + b for a, b in zip(analog, parts)]
    own = estimate(top.fins, top.capacitance, top.resistance)
    analog = [a + b for a, b in zip(analog, own)]

    analog_total = sum(analog) * PLACEMENT_FACTOR
    logic = die_area(ROOT / "flow" / "config.mk")
    figure("devices_um2", analog[0])
    figure("capacitors_um2", analog[1])
    figure("resistors_um2", analog[2])
    figure("analog_um2", analog_total)
    figure("logic_um2", logic)
    figure("total_um2", analog_total + logic)


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError, ValueError) as error:
        print("area bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
