#!/usr/bin/env python3
"""Ring margins at wire load x1 and x2 from the ring bench logs of sign-off run folders, as rst."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import ROOT, load_config  # noqa: E402

OUTPUT = ROOT / "doc" / "wire_report.rst"
SCALES = (1.0, 2.0)

MARGINS = [
    ("cover_lo_ghz", "Coverage, low end", "GHz"),
    ("cover_hi_ghz", "Coverage, high end", "GHz"),
    ("overlap_min_pct", "Least band overlap", "%"),
    ("kvco_ghz_per_v", "Kvco of the 6 GHz band", "GHz/V"),
    ("band_step_6ghz_mhz", "Band step at 6 GHz", "MHz"),
    ("fine_step_min", "Smallest fine step", "nominal steps"),
    ("fine_step_max", "Largest fine step", "nominal steps"),
    ("window_top_room_mv", "Window top room", "mV"),
    ("window_bottom_room_mv", "Window bottom room", "mV"),
    ("window_step_room_mv", "Window step room", "mV"),
]
NAMES = [m[0] for m in MARGINS]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


def parse_where(text):
    """(corner, {condition: value}) from 'tt temp=-40.0 wscale=2.0'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise ValueError("no corner in %r" % text)
    conditions = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise ValueError("unreadable condition %r in %r" % (word, text))
        conditions[key] = float(value)
    return words[0], conditions


def point_key(corner, conditions, corners):
    """(corner, temp, wscale) of a point, or None for the corner's own point.

    A point with any condition but temp and wscale lies off the sign-off corners.
    """
    if corner not in corners:
        raise ValueError("unknown corner %s" % corner)
    if not conditions:
        return None
    extra = sorted(set(conditions) - {"temp", "wscale"})
    if extra:
        raise ValueError("%s %s is not a sign-off corner point" % (corner, ", ".join(extra)))
    temp = conditions.get("temp", float(corners[corner]["temp"]))
    wscale = conditions.get("wscale", float(corners[corner]["params"]["wscale"]))
    return corner, float(temp), float(wscale)


def read_margins(text, source):
    """{figure: value} of the margin figures among a bench log's lines."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError("%s: %s = %r is not a number" % (source, name, value)) from None
        if not math.isfinite(number):
            raise ValueError("%s: %s is %s" % (source, name, value))
        if name in figures:
            raise ValueError("%s: %s printed twice" % (source, name))
        figures[name] = number
    return figures


def read_run(folder, corners, rows):
    """{(corner, temp, wscale): {figure: value}} from one run folder's ring points."""
    folder = Path(folder)
    points = {}
    for header in sorted((folder / "spec" / "ring").glob("*/header.spice")):
        first = header.read_text().splitlines()[:1]
        if not first or not first[0].startswith("*"):
            raise ValueError("%s: no point line" % header)
        key = point_key(*parse_where(first[0][1:]), corners)
        if key is None:
            continue
        log = header.parent / "command.log"
        if not log.is_file():
            raise ValueError("%s: no bench log" % header.parent)
        points[key] = read_margins(log.read_text(), log)
    check_values(folder / "spec" / "values.csv", points, corners, rows)
    return points


def check_values(path, points, corners, rows):
    """Every margin row of the run's values.csv must agree with its bench log."""
    rows = {row["name"]: row["figure"].split(".", 1)[1] for row in rows
            if row.get("figure", "").startswith("ring.")}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError("%s: not a values table" % path)
        for line in reader:
            if len(line) != 5:
                raise ValueError("%s: garbled line %s" % (path, line))
            name, where, value = line[:3]
            if rows.get(name) not in NAMES:
                continue
            key = point_key(*parse_where(where), corners)
            if key is None or key not in points:
                continue
            logged = points[key].get(rows[name])
            if logged is None or not math.isclose(float(value), logged, rel_tol=1e-6, abs_tol=1e-9):
                raise ValueError("%s: %s at %s is %s, its bench log says %s" % (path, name, where, value, logged))


def limits(rows):
    """{figure: 'min X' or 'max X'} from the rows at wire load x1."""
    found = {}
    for row in rows:
        figure = row.get("figure", "")
        if not figure.startswith("ring.") or "wscale" in row.get("at", {}):
            continue
        name = figure.split(".", 1)[1]
        parts = []
        if "min" in row:
            parts.append("at least %g" % row["min"])
        if "max" in row:
            parts.append("at most %g" % row["max"])
        found[name] = " and ".join(parts)
    return found


def temperature_ends(rows):
    for row in rows:
        if row.get("figure") == "ring.cover_lo_ghz" and "wscale" not in row.get("at", {}):
            return [float(t) for t in row["at"]["temp"]]
    raise ValueError("no range row with its temperatures in the configuration")


def table_rows(points, corners, ends):
    """(figure, corner, temp, x1, x2) for every margin, corner and end; fails on a gap."""
    missing, result = [], []
    for name in NAMES:
        for corner in corners:
            for temp in ends:
                values = [points.get((corner, temp, scale), {}).get(name) for scale in SCALES]
                if None in values:
                    missing.append("%s at %s %g C x%g" % (name, corner, temp, SCALES[values.index(None)]))
                    continue
                result.append((name, corner, temp, values[0], values[1]))
    if missing:
        raise ValueError("missing figures: %s" % "; ".join(missing))
    return result


def number(value):
    return "%.4g" % value


def change(before, after):
    return "%+.3g" % (after - before) if after != before else "0"


def render(rows, limit_text, source, folders):
    titles = {name: "%s (%s)" % (title, unit) for name, title, unit in MARGINS}
    lines = [
        ".. Generated by doc/wire_report.py from the ring bench logs of %s (%s); do not edit."
        % (source, ", ".join(str(f) for f in folders)),
        "",
        ".. list-table:: Ring margins at wire load x1 and x2",
        "   :header-rows: 1",
        "",
        "   * - Margin",
        "     - Limit",
        "     - Corner",
        "     - Temperature",
        "     - x1",
        "     - x2",
        "     - Change",
    ]
    for name, corner, temp, single, double in rows:
        cells = [titles[name], limit_text.get(name, ""), corner, "%g C" % temp, number(single), number(double),
                 change(single, double)]
        lines.append("   * - " + cells[0])
        lines += ["     - " + cell if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def report(folders, source, config=None):
    corners, rows = load_config() if config is None else config
    points = {}
    for folder in folders:
        for key, figures in read_run(folder, corners, rows).items():
            if key in points:
                raise ValueError("%s %g C x%g is in more than one run" % key)
            points[key] = figures
    return render(table_rows(points, list(corners), temperature_ends(rows)), limits(rows), source, folders)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="run folders of signoff run or signoff sim")
    parser.add_argument("--source", required=True, help="the run, by commit and command")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()
    try:
        text = report(args.runs, args.source)
    except (OSError, ValueError, KeyError) as error:
        print("wire report failed: %s" % error, file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print("wrote %s" % args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
