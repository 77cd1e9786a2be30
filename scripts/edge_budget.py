"""Level-1 edge budget from the pulse bench's figures."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import record  # noqa: E402

RECORD = Path("runs/signoff/figures.csv")
BEFORE = Path("runs/edge_before/figures.csv")
OUT = Path("doc/edge_budget.md")
BENCH = "pulse"
SOURCES = {"1v2": "1.2", "1v7": "1.7"}
RANGES = {"1": "high", "0": "low"}
CORNER_ORDER = ("tt", "slow", "fast")
RUN = re.compile(r"(?P<corner>.+)_range_hi_(?P<range>[01])$")
FIGURES_HEADER = ["bench", "run", "figure", "value"]

# Each part: its column, the figures it reads (with {l} for the LED source), its budget and the test of that budget
PARTS = [
    ("Level-1 error, %", ["q1_err_{l}_pct"], "±2", lambda v: abs(v[0]) <= 2.0),
    ("ID charge at make, % (pC)", ["q_id_make_{l}_pct", "q_id_make_{l}_pc"], "±1", lambda v: abs(v[0]) <= 1.0),
    ("ID charge at break, % (pC)", ["q_id_break_{l}_pct", "q_id_break_{l}_pc"], "±1", lambda v: abs(v[0]) <= 1.0),
    ("Overlap at make, ns", ["overlap_make_min_{l}_ns", "overlap_make_{l}_ns"], "0 to 0.5", lambda v: v[0] >= 0 and v[1] <= 0.5),
    ("Overlap at break, ns", ["overlap_break_min_{l}_ns", "overlap_break_{l}_ns"], "0 to 0.5", lambda v: v[0] >= 0 and v[1] <= 0.5),
    ("ID dip, mV", ["id_dip_{l}_mv"], "at most 50", lambda v: v[0] <= 50.0),
    ("ID swing, mV", ["id_swing_{l}_mv"], "±100", lambda v: abs(v[0]) <= 100.0),
    ("Width error, ns", ["width_err_{l}_ns"], "±0.5", lambda v: abs(v[0]) <= 0.5),
    ("Pad charge, pC", ["q_pad_{l}_pc"], "", None),
    ("Current step, %", ["i_step_{l}_pct"], "±0.5", lambda v: abs(v[0]) <= 0.5),
]
SHORT = ["level 1", "ID make", "ID break", "overlap make", "overlap break", "dip", "swing", "width", "pad", "step"]


def format_part(name, values):
    """Text of one part's cell."""
    if name.startswith("Overlap"):
        return f"{values[0]:+.2f} to {values[1]:+.2f}"
    if len(values) == 2:
        return f"{values[0]:+.2f} ({values[1]:+.2f})"
    if name.endswith("mV"):
        return f"{values[0]:+.0f}" if "swing" in name else f"{values[0]:.0f}"
    if name.startswith("Pad"):
        return f"{values[0]:.2f}"
    return f"{values[0]:+.2f}"


def read_figures_file(path):
    """Figures of the pulse bench from a record's figures.csv, as {run: {figure: value}}."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != FIGURES_HEADER:
        raise SystemExit(f"{path}: header {rows[0] if rows else None}, expected {FIGURES_HEADER}")
    return collect((bench, run, figure, value) for bench, run, figure, value in rows[1:])


def collect(rows):
    found = {}
    for bench, run, figure, value in rows:
        if bench != BENCH:
            continue
        try:
            found.setdefault(run, {})[figure] = float(value)
        except ValueError:
            raise SystemExit(f"pulse {run} {figure}: {value!r} is not a number") from None
    return found


def record_source(path):
    """Figures and the words that name where they came from: a record's figures.csv, or a run folder not yet recorded."""
    path = Path(path)
    if (path / "spec").is_dir():
        figures = collect(record.read_figures(path / "spec"))
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
        state = "with changes to tracked files" if changed else "with no change to tracked files"
        return figures, (f"the run in {path.as_posix()}, not yet recorded, made from commit {head} {state}"), (
            "Record that run with benches/record.py from a clean commit, and then run `make edge-budget` again.")
    if not path.is_file():
        raise SystemExit(f"{path}: no figures file and no run folder")
    figures = read_figures_file(path)
    summary = path.parent.with_suffix(".md")
    if not summary.is_file():
        raise SystemExit(f"{summary}: no record beside {path}")
    text = summary.read_text()
    commit = re.search(r"^\| Recorded at commit \| (\S+) \|$", text, re.MULTILINE)
    command = re.search(r"^\| Command \| `(.+)` \|$", text, re.MULTILINE)
    if not commit or not command:
        raise SystemExit(f"{summary}: no commit or command in its table")
    return figures, f"the record {summary.as_posix()} ({path.as_posix()}), made by `{command[1]}` at commit {commit[1]}", ""


def git(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout.strip()


def run_key(run):
    match = RUN.fullmatch(run)
    corner = match["corner"]
    order = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
    return order, corner, -int(match["range"])


def table(figures):
    """Rows of the budget table, one a corner, range and LED source; None when no run printed the edge figures."""
    runs = sorted((run for run in figures if RUN.fullmatch(run) and "q_id_make_1v2_pct" in figures[run]), key=run_key)
    if not runs:
        return None
    header = ["Corner", "Range", "LED source, V"] + [name for name, *_ in PARTS] + ["Over budget", "Run"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
             "| Budget | | | " + " | ".join(budget for _, _, budget, _ in PARTS) + " | | |"]
    for run in runs:
        match = RUN.fullmatch(run)
        for label, volts in SOURCES.items():
            cells, over = [], []
            for (name, names, _, within), short in zip(PARTS, SHORT):
                wanted = [pattern.format(l=label) for pattern in names]
                missing = [figure for figure in wanted if figure not in figures[run]]
                if missing:
                    raise SystemExit(f"pulse {run}: no {', '.join(missing)}")
                values = [figures[run][figure] for figure in wanted]
                cells.append(format_part(name, values))
                if within is not None and not within(values):
                    over.append(short)
            lines.append(f"| {match['corner']} | {RANGES[match['range']]} | {volts} | " + " | ".join(cells)
                         + f" | {', '.join(over) or 'none'} | {run} |")
    return lines


def section(title, path):
    figures, origin, advice = record_source(path)
    rows = table(figures)
    lines = [f"## {title}", ""]
    if rows is None:
        lines.append(f"The figures would come from {origin}, which holds no edge figures of the pulse bench. "
                     f"This section fills once you renew that record with the current pulse bench.")
    else:
        lines += [f"The figures come from {origin}. {advice}".rstrip(), "", *rows]
    print(f"{title}: {0 if rows is None else len(rows) - 3} rows from {path}")
    return lines + [""], origin


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the level-1 edge budget from the pulse bench's figures")
    parser.add_argument("--record", default=str(RECORD), help="figures.csv of the sign-off record, or a run folder")
    parser.add_argument("--before", default=str(BEFORE), help="figures.csv of the record before the switch redesign, or a run folder")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    current, current_origin = section("Sign-off record", args.record)
    before, before_origin = section("Before the switch redesign", args.before)
    text = [
        "# Level-1 edge budget",
        "",
        f"This file is generated by `python scripts/edge_budget.py` from the pulse bench's figures in {current_origin}, "
        f"and in {before_origin}. Run `make edge-budget` to renew it, and do not edit it by hand.",
        "",
        "A level-1 pulse lasts 100 ns, so each steering edge in outsw moves its charge by a share that a long pulse "
        "hides. The pulse bench drives every ON of two copies of the analog top level from the bench, one copy with "
        "the LED source at 1.2 V and the other at 1.7 V, and measures both edges of every channel's level-1 pulse. "
        "Each row below is the worst of the eight channels of one copy at one corner and range.",
        "",
        "| Part | Budget | How it is measured |",
        "|---|---|---|",
        "| Level-1 error | ±2 % | LED charge from 20 ns before ON rises to 80 ns after it falls, against the operating "
        "point's current times 100 ns |",
        "| ID charge at each edge | ±1 % of the level-1 charge (2.5 pC high range, 1.25 pC low range) | integral, from "
        "5 ns before to 50 ns after the ON edge, of the channel current less the drain currents of XSWO and XSWD; "
        "the channel current is the settled sum of both drain currents before the edge, and after it from the edge on |",
        "| Overlap | 0 to 0.5 ns, never a gap | from the switch that takes over first carrying a tenth of the channel "
        "current to the other last falling below it, negative for a gap; the smallest and largest channel are shown |",
        "| ID dip | at most 50 mV | lowest ID at the make edge below the lower of its settled dump and on-levels |",
        "| ID swing | ±100 mV | ID's settled on-level less its settled dump level |",
        "| Width error | ±0.5 ns | delay of the break edge less delay of the make edge, with the LED current at half "
        "the operating point's |",
        "| Pad charge | | OUT's 5 pF pad times the step between its settled off- and on-levels |",
        "| Current step | ±0.5 % | settled channel current after the make edge against the operating point |",
        "",
        "Settled levels are averaged from 20 to 5 ns before an ON edge, and the settled current after an edge from "
        "30 to 50 ns after it. The current step comes from every channel's ID stepping at once, which kicks the cascode bias, and it "
        "lasts the whole pulse, so it moves the level-1 charge by about the same share. The plan holds eight channels "
        "turning on together to 0.5 % of the level-1 charge. The parts are not independent: the time ID takes to "
        "charge also delays the LED current, so the ID charge shows up in the width error as well, and the pad's "
        "charge comes back at the break edge.",
        "",
        *current,
        *before,
    ]
    out = Path(args.out)
    out.write_text("\n".join(text).rstrip("\n") + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
