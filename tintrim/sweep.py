"""Closed-loop points run one signoff sim each, recorded side by side."""

import argparse
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TAIL_LINES = 12

# table columns: heading, figure, format
COLUMNS = [("lock_ps", "lock_ps", "%.2f"), ("agree_pct", "agree_pct", "%.2f"), ("spur_dbc", "spur_dbc", "%.1f"),
           ("count_err", "count_errors", "%d"), ("wrong_sign", "wrong_sign", "%d"), ("power_mw", "power_mw", "%.2f")]
LOOP_ROWS = ("lock_typical", "lock_corners", "model_agreement", "loop_count", "loop_correction", "ref_spur", "power")


class SweepError(ValueError):
    pass


def parse_point(text):
    """'ndiv=18 wscale=2' to [('ndiv', '18'), ('wscale', '2')]; one value each, no sweeps."""
    settings = []
    for word in text.split():
        match = re.fullmatch(r"([a-z_][a-z0-9_]*)=([0-9.eE+-]+)", word)
        if not match:
            raise SweepError("point setting %r is not NAME=NUMBER" % word)
        float(match.group(2))
        settings.append((match.group(1), match.group(2)))
    if not settings:
        raise SweepError("empty point")
    return settings


def point_name(settings):
    return "_".join("%s_%s" % item for item in settings)


def parse_output(text, bench="loop"):
    """Figures and row verdicts from what signoff sim prints for one point of one bench.

    Figures come from the line 'BENCH CORNER [settings]: name=value, ...'; rows from the
    lines 'row NAME, verdict...'.
    """
    figures, rows, lines = {}, {}, 0
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line and "=" in line.split(": ", 1)[1]:
            lines += 1
            # signoff shortens a long line to its first figures and 'and N more'
            shown = re.sub(r" and \d+ more$", "", line.split(": ", 1)[1])
            for item in shown.split(", "):
                name, sep, value = item.partition("=")
                if not sep or not re.fullmatch(r"[A-Za-z0-9_]+", name):
                    raise SweepError("unreadable figure %r" % item)
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise SweepError("figure %s is not a number: %r" % (name, value)) from None
        elif line.startswith("row "):
            name, _, rest = line[4:].partition(", ")
            rows[name] = rest
    if lines > 1:
        raise SweepError("%d figure lines of bench %s, one expected" % (lines, bench))
    return figures, rows


def parse_figures(text):
    """Every figure of a bench's own log, one 'name = number' a line."""
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"([A-Za-z0-9_]+) = (\S+)", line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise SweepError("figure %s is not a number: %r" % found.groups()) from None
    return figures


def row_status(verdict):
    """met, not measured or not met, from a row's verdict text."""
    for word in ("not measured", "met"):
        if verdict.startswith(word):
            return word
    return "not met"


def run_point(config, bench, corner, settings, folder):
    """One signoff sim of the bench at the corner and point, in its own folder."""
    name = point_name(settings)
    out = folder / name
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", os.path.relpath(out, ROOT)]
    for key, value in settings:
        command += ["--at", "%s=%s" % (key, value)]
    log = folder / ("%s.log" % name)
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    result = {"name": name, "settings": settings, "command": " ".join(shlex.quote(c) for c in command),
              "exit": code, "wall_s": time.time() - start, "cpu_s": usage.ru_utime + usage.ru_stime,
              "log": log, "figures": {}, "rows": {}, "tail": [], "error": None}
    text = log.read_text(errors="replace")
    try:
        result["figures"], result["rows"] = parse_output(text, bench)
    except SweepError as error:
        result["error"] = str(error)
    command_logs = sorted(out.glob("spec/%s/*/command.log" % bench))
    if command_logs:
        own = command_logs[0].read_text(errors="replace")
        result["tail"] = own.splitlines()[-TAIL_LINES:]
        # the bench's own log holds every figure, signoff's line only the first of them
        if result["error"] is None:
            try:
                result["figures"].update(parse_figures(own))
            except SweepError as error:
                result["error"] = str(error)
    else:
        result["tail"] = text.splitlines()[-TAIL_LINES:]
    if result["error"] is None:
        result["error"] = failure(result, text)
    return result


def failure(result, text):
    """Why a point's run failed, or None: no figures, a bench that exited non-zero, a crash."""
    if "cpu_s" not in result["figures"]:
        for line in text.splitlines():
            if "exited with" in line or "error" in line.lower():
                return line.strip()
        return "no figures from the bench (signoff exit %d)" % result["exit"]
    if result["exit"] not in (0, 1):
        return "signoff exited with %d" % result["exit"]
    unmeasured = [row for row, verdict in result["rows"].items() if row_status(verdict) == "not measured"]
    if unmeasured:
        return "rows not measured: %s" % ", ".join(unmeasured)
    return None


def fmt(figures, name, form):
    return form % figures[name] if name in figures else "-"


def position(figures):
    """Bench's FTRIM/fine, then the model's search end."""
    bench = "%s/%s" % (fmt(figures, "ftrim", "%d"), fmt(figures, "fine", "%d"))
    model = "%s/%s" % (fmt(figures, "model_ftrim", "%d"), fmt(figures, "model_fine", "%d"))
    return bench, model


def table(results):
    head = ["point"] + [c[0] for c in COLUMNS] + ["position", "model_pos", "cpu_s", "rows not met", "run"]
    body = []
    for result in results:
        figures = result["figures"]
        missed = [row for row, verdict in sorted(result["rows"].items()) if row_status(verdict) != "met"]
        body.append([" ".join("%s=%s" % item for item in result["settings"])]
                    + [fmt(figures, name, form) for _, name, form in COLUMNS]
                    + list(position(figures)) + [fmt(figures, "cpu_s", "%.0f"),
                                                 ",".join(missed) or "none", "failed" if result["error"] else "ok"])
    widths = [max(len(row[i]) for row in [head] + body) for i in range(len(head))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [head] + body]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def details(results):
    lines = []
    for result in results:
        lines += ["", "== %s" % result["name"], "command: %s" % result["command"],
                  "signoff exit %d, %.0f s wall, %.0f CPU s (signoff and every process under it)"
                  % (result["exit"], result["wall_s"], result["cpu_s"])]
        if result["error"]:
            lines.append("run failed: %s" % result["error"])
        lines.append("figures: " + (", ".join("%s=%.6g" % item for item in result["figures"].items()) or "none"))
        for row, verdict in sorted(result["rows"].items()):
            lines.append("row %s, %s" % (row, verdict))
        lines.append("last lines of the bench's log:")
        lines += ["  " + line for line in result["tail"]]
    return lines


def source_state():
    """Commit of the sources, and whether tracked files differ from it."""
    def git(*args):
        done = subprocess.run(["git"] + list(args), cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise SweepError("git %s failed: %s" % (" ".join(args), done.stderr.strip()))
        return done.stdout.strip()
    commit = git("rev-parse", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes to tracked files" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/tintrim.toml")
    parser.add_argument("--bench", default="loop")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--point", action="append", required=True, help="settings of one point, e.g. 'ndiv=18'")
    parser.add_argument("--jobs", type=int, default=2, help="points at once")
    parser.add_argument("--folder", required=True, help="run folders, logs and the results file")
    parser.add_argument("--doc", help="also write the table and details here, for committing")
    parser.add_argument("--title", default="Closed-loop points")
    parser.add_argument("--target", help="make target that ran this, named in the record")
    args = parser.parse_args(argv)

    points = [parse_point(text) for text in args.point]
    folder = (ROOT / args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    state = source_state()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(lambda s: run_point(args.config, args.bench, args.corner, s, folder), points))

    how = "make %s" % args.target if args.target else "python3 -m tintrim.sweep"
    text = [args.title, "=" * len(args.title), "",
            "Written by tintrim/sweep.py (%s), started %s, from commit %s." % (how, started, state),
            "Each point is one run of: signoff sim %s %s --corner %s --at NAME=VALUE, in its own folder,"
            % (args.config, args.bench, args.corner),
            "%d at once. cpu_s is the bench's own figure; position is the bench's FTRIM/fine, model_pos"
            % max(1, args.jobs),
            "the model's search end. A run fails when it prints no figures, a row is not measured or signoff",
            "ends other than 0 or 1 (1 means a row of the bench is open).", "", table(results)]
    text += details(results)
    text = "\n".join(text) + "\n"
    (folder / "results.txt").write_text(text)
    if args.doc:
        (ROOT / args.doc).write_text(text)

    print(table(results))
    failed = [r["name"] for r in results if r["error"]]
    if failed:
        print("failed points: %s (see %s)" % (", ".join(failed), os.path.relpath(folder / "results.txt", ROOT)),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
