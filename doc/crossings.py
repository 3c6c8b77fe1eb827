#!/usr/bin/env python3
"""Each block's short bench at the crossings of the sign-off corners, judged against its rows."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tintrim.toml"
RESULTS = ROOT / "doc" / "crossings.csv"
RUNS = Path("build") / "crossings"

# longest first, so that three workers finish together
BENCHES = ["ring", "pfdcp", "divider", "clkgate", "vwin", "clkbuf"]

# Each crossing takes its process from one sign-off corner, its temperature and supply from
# another and its R and C spreads from a third.
CROSSINGS = [
    ("slow_cold", "ss_hot", "ff_cold", "ss_hot"),
    ("fast_hot", "ff_cold", "ss_hot", "ff_cold"),
    ("ss_rc_low", "ss_hot", "ss_hot", "ff_cold"),
    ("ff_rc_high", "ff_cold", "ff_cold", "ss_hot"),
]

# Rows that a run at one temperature cannot give, with the reason.
NOT_AT_ONE_TEMPERATURE = {
    "temp_hold_margin": "holds 6.0 GHz at fixed codes from -40 to 105 C, so it has no single temperature",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def load_config(path=ROOT / CONFIG):
    """The project's configuration with its included limits: (corners by name, spec rows)."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners, rows = {}, []
    if "include" in config:
        with open(ROOT / config["include"], "rb") as handle:
            included = tomllib.load(handle)
        corners.update({c["name"]: c for c in included.get("corner", [])})
        rows += included.get("spec", [])
    corners.update({c["name"]: c for c in config.get("corner", [])})
    rows += config.get("spec", [])
    return corners, rows


def crossing_points(corners):
    """{crossing: (corner, process, temp, vdd, rspread, cspread)} from the sign-off corners."""
    points = {}
    for name, process_from, supply_from, spread_from in CROSSINGS:
        base, supply, spread = corners[process_from], corners[supply_from], corners[spread_from]
        points[name] = (process_from, base["process"], float(supply["temp"]), float(supply["vdd"]),
                        float(spread["params"]["rspread"]), float(spread["params"]["cspread"]))
    return points


def command(crossing, point, bench):
    corner, _, temp, vdd, rspread, cspread = point
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
            "--at", "temp=%g" % temp, "--at", "vdd=%g" % vdd,
            "--at", "rspread=%g" % rspread, "--at", "cspread=%g" % cspread, "--at", "wscale=1",
            "--out", str(RUNS / crossing / bench)]


def rows_for(bench, rows):
    """Rows judged on this bench's figures at a crossing: one temperature, wire load x1, no
    divide ratio, and no row kept to fewer corners. Returns (judged, skipped with reasons)."""
    judged, skipped = [], []
    for row in rows:
        if row.get("figure", "").split(".")[0] != bench:
            continue
        at = row.get("at", {})
        if "corners" in row:
            skipped.append((row, "kept to the corners %s" % ", ".join(row["corners"])))
        elif float(at.get("wscale", 1.0)) != 1.0:
            skipped.append((row, "wire load x%g" % float(at["wscale"])))
        elif "ndiv" in at:
            skipped.append((row, "closed-loop ratio"))
        elif row["name"] in NOT_AT_ONE_TEMPERATURE:
            skipped.append((row, NOT_AT_ONE_TEMPERATURE[row["name"]]))
        else:
            judged.append(row)
    return judged, skipped


def read_figures(text):
    """{name: value} of every 'name = number' line; a later line overrides an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def verdict(row, value):
    """met, missed or no figure, against the row's min and max."""
    if value is None or value != value:
        return "no figure"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(">= %g" % row["min"])
    if "max" in row:
        parts.append("<= %g" % row["max"])
    return " and ".join(parts)


def run_one(job):
    crossing, point, bench = job
    folder = ROOT / RUNS / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    args = command(crossing, point, bench)
    with open(folder.parent / ("%s.log" % bench), "w") as log:
        log.write(" ".join(args) + "\n")
        log.flush()
        done = subprocess.run(args, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print("%s %s done (signoff sim exit %d)" % (crossing, bench, done.returncode), flush=True)


def collect(crossing, bench):
    """(figures, failure text) of one bench run at one crossing."""
    logs = sorted((ROOT / RUNS / crossing / bench / "spec" / bench).glob("*/command.log"))
    sim_log = ROOT / RUNS / crossing / ("%s.log" % bench)
    failures = []
    if sim_log.is_file():
        failures = [line.strip() for line in sim_log.read_text().splitlines()
                    if not line.startswith("row ") and ("exited with" in line or "timed out" in line)]
    else:
        failures.append("no signoff sim log")
    if len(logs) != 1:
        failures.append("%d run folders, expected 1" % len(logs))
        return {}, "; ".join(failures)
    return read_figures(logs[0].read_text()), "; ".join(failures)


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_results(points, rows, path=RESULTS):
    """The results file and the printed table; returns the number of rows not met."""
    stamp = ROOT / RUNS / "commit.txt"
    source = stamp.read_text().strip() if stamp.is_file() else "unknown commit"
    lines, table, open_rows = [], [], 0
    for crossing, point in points.items():
        corner, process, temp, vdd, rspread, cspread = point
        for bench in BENCHES:
            figures, failure = collect(crossing, bench)
            judged, skipped = rows_for(bench, rows)
            where = [crossing, process, "%g" % temp, "%g" % vdd, "%g" % rspread, "%g" % cspread, bench]
            if failure:
                lines.append(where + ["bench", "", "", "", "failed: " + failure])
            judged_figures = set()
            for row in judged:
                name = row["figure"].split(".", 1)[1]
                value = figures.get(name)
                result = verdict(row, value)
                judged_figures.add(name)
                open_rows += result != "met"
                lines.append(where + [name, "" if value is None else "%.6g" % value, row["name"],
                                      limit_text(row), result])
                table.append((crossing, row["name"], "" if value is None else "%.4g" % value,
                              limit_text(row), result))
            for row, reason in skipped:
                lines.append(where + [row["figure"].split(".", 1)[1], "", row["name"], limit_text(row),
                                      "not run: " + reason])
            for name, value in sorted(figures.items()):
                if name not in judged_figures:
                    lines.append(where + [name, "%.6g" % value, "", "", "figure"])

    with open(path, "w", newline="") as handle:
        handle.write("# Generated by doc/crossings.py (make crossings) from runs at %s of\n" % source)
        handle.write("# signoff sim %s BENCH --corner C --at temp=T --at vdd=V --at rspread=R "
                     "--at cspread=C --at wscale=1\n" % CONFIG)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["crossing", "process", "temp_c", "vdd_v", "rspread", "cspread", "bench", "figure",
                         "value", "row", "limit", "verdict"])
        writer.writerows(lines)

    width = max(len(r[1]) for r in table) if table else 10
    print("%-11s %-*s %12s  %-16s %s" % ("crossing", width, "row", "value", "limit", "verdict"))
    for crossing, row, value, limit, result in table:
        print("%-11s %-*s %12s  %-16s %s" % (crossing, width, row, value, limit, result))
    failed = [line for line in lines if line[-1].startswith("failed")]
    for line in failed:
        print("%s %s %s" % (line[0], line[6], line[-1]))
    return open_rows + len(failed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", action="store_true", help="read the last runs again, simulate nothing")
    parser.add_argument("--jobs", type=int, default=3, help="benches run at once, one core each")
    args = parser.parse_args()

    corners, rows = load_config()
    points = crossing_points(corners)
    if not args.collect:
        (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
        (ROOT / RUNS / "commit.txt").write_text(git_state() + "\n")
        jobs = [(crossing, points[crossing], bench) for bench in BENCHES for crossing in points]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(run_one, jobs))
    open_rows = write_results(points, rows)
    print("%d rows not met or not measured; results in %s" % (open_rows, RESULTS.relative_to(ROOT)))
    return 1 if open_rows else 0


if __name__ == "__main__":
    sys.exit(main())
