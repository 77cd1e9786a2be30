"""Record of a sign-off run under runs/, written from its table and values."""

import argparse
import csv
import datetime
import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

# Logs that sign-off reads figures from: a command bench's output, a deck's ngspice output and its post script's output
FIGURE_LOGS = ("command.log", "run.log", "post.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
VERDICT_LINE = re.compile(r"SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b.*")
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
CI_RUN_NAMES = ("commit", "tree", "started", "cores", "jobs", "wall_s", "cpu_user_s", "cpu_system_s", "memory_interval_s")
CI_CONFIG_HEADER = ["config", "command", "log", "status"]
MEMORY_HEADER = ["time_s", "total_kb", "available_kb"]

# CPU seconds that every bench run prints once: a deck from its ngspice log, a command bench of itself and its children
CPU_FIGURE = "cpu_s"
ALLOTMENTS = Path(__file__).with_name("cpu_allotments.toml")


def git(*args, cwd=None):
    result = subprocess.run(["git", *args], capture_output=True, text=True, cwd=cwd)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(args)}: {result.stderr.strip() or 'failed'}")
    return result.stdout


def clean_commit(outputs):
    """Short hash of HEAD; tracked files that differ from it, other than the record's own outputs, stop the record."""
    top = Path(git("rev-parse", "--show-toplevel").strip())
    head = git("rev-parse", "--short", "HEAD").strip()
    own = []
    for path in outputs:
        path = Path(path).resolve()
        own.append(path.relative_to(top).as_posix() if path.is_relative_to(top) else None)
    changed = []
    for line in git("status", "--porcelain", "--untracked-files=no", cwd=top).splitlines():
        name = line[3:].split(" -> ")[-1].strip('"')
        if not any(mine and (name == mine or name.startswith(mine + "/")) for mine in own):
            changed.append(name)
    if changed:
        shown = ", ".join(changed[:5]) + (f" and {len(changed) - 5} more" if len(changed) > 5 else "")
        raise SystemExit(f"tracked files differ from commit {head} ({shown}): commit them or check out a clean tree, "
                         f"because a record must name the commit that made the run")
    return head


def read_table(path):
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no table, so the run did not finish")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not all(line.startswith("|") for line in lines):
        raise SystemExit(f"{path}: not a sign-off table")
    return lines


def read_values(path):
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no values, so the run did not finish")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise SystemExit(f"{path}: no values")
    return rows


def read_log(path):
    """(figure, value as printed) of every 'name = number' line of one log."""
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise SystemExit(f"{path}:{number}: {line.strip()[:80]!r} looks like a figure but holds no number")
        found.append((match[1].lower(), match[2]))
    return found


def read_figures(spec):
    """Rows (bench, run, figure, value) of every figure that each run folder under spec/BENCH/ printed."""
    benches = sorted(path for path in Path(spec).iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"{spec}: no bench folders")
    rows = []
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise SystemExit(f"{bench}: no run folders")
        for run in runs:
            found = [pair for log in FIGURE_LOGS if (run / log).is_file() for pair in read_log(run / log)]
            if not found:
                raise SystemExit(f"{run}: no line 'name = number' in {', '.join(FIGURE_LOGS)}")
            rows += [(bench.name, run.name, figure, value) for figure, value in found]
    return rows


# CI's own files in build/ci

def read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file, so CI did not write it")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != header:
        raise SystemExit(f"{path}: header {lines[0] if lines else None}, expected {header}")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(header):
            raise SystemExit(f"{path}:{number}: {len(line)} fields, expected {len(header)}")
    return lines[1:]


def number(text, where, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise SystemExit(f"{where}: {text!r} is not a number") from None
    if value < 0:
        raise SystemExit(f"{where}: {text!r} is negative")
    return value


def read_ci_run(path):
    """Commit, tree, start, cores, jobs, wall time and CPU of the CI run."""
    pairs = read_csv(path, ["name", "value"])
    found = dict(pairs)
    if len(found) != len(pairs):
        raise SystemExit(f"{path}: a name is given twice")
    if missing := [name for name in CI_RUN_NAMES if not found.get(name)]:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    if found["tree"] not in ("clean", "changed"):
        raise SystemExit(f"{path}: tree is {found['tree']!r}, not clean or changed")
    run = {"commit": found["commit"], "tree": found["tree"], "started": found["started"]}
    for name in ("cores", "jobs", "wall_s"):
        run[name] = number(found[name], f"{path}: {name}", int)
    for name in ("cpu_user_s", "cpu_system_s", "memory_interval_s"):
        run[name] = number(found[name], f"{path}: {name}")
    run["cpu_s"] = run["cpu_user_s"] + run["cpu_system_s"]
    return run


def read_memory(path):
    """Used memory (total less available) at the first sample and at its peak, in kB, and the sample count."""
    samples = read_csv(path, MEMORY_HEADER)
    if len(samples) < 2:
        raise SystemExit(f"{path}: {len(samples)} samples, so the memory was not sampled through the run")
    used = []
    for number_, (time_s, total, available) in enumerate(samples, 2):
        where = f"{path}:{number_}"
        time_s, total, available = number(time_s, where, int), number(total, where, int), number(available, where, int)
        if available > total or total == 0:
            raise SystemExit(f"{where}: {available} kB available of {total} kB")
        used.append((time_s, total - available))
    peak_time, peak = max(used, key=lambda sample: sample[1])
    return {"first_kb": used[0][1], "peak_kb": peak, "peak_time_s": peak_time, "samples": len(used),
            "total_kb": number(samples[0][1], path, int)}


def read_verdict(log):
    """The last line that sign-off printed, which must be its verdict."""
    log = Path(log)
    if not log.is_file():
        raise SystemExit(f"{log}: no such file, so the configuration's output was not kept")
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not VERDICT_LINE.fullmatch(lines[-1]):
        raise SystemExit(f"{log}: the last line is {lines[-1][:80] if lines else 'missing'!r}, not a SIGNOFF verdict")
    return lines[-1]


def read_report(path):
    """Verdict, checks and faults of sign-off's report.json."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file, so the run left no report")
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        verdict = report["verdict"]
        for name, check in checks.items():
            check["status"], check["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: not a sign-off report ({error})") from None
    if "faults" not in checks:
        raise SystemExit(f"{path}: no faults check")
    return report


def config_name(config):
    """Sign-off's name of a configuration: its own name key, or else the file's name."""
    with open(config, "rb") as handle:
        return tomllib.load(handle).get("name", Path(config).stem)


def read_ci(folder, root):
    """Every configuration that CI ran, with its command, verdict line and report, and CI's time and memory."""
    folder = Path(folder)
    run = read_ci_run(folder / "run.csv")
    memory = read_memory(folder / "memory.csv")
    configurations = []
    for number_, (config, command, log, status) in enumerate(read_csv(folder / "configurations.csv", CI_CONFIG_HEADER), 2):
        name = config_name(root / config)
        verdict = read_verdict(root / log)
        report = read_report(root / "build" / "signoff" / name / "report.json")
        word = VERDICT_LINE.fullmatch(verdict)[1]
        if word not in WHOLE_VERDICTS:
            raise SystemExit(f"{log}: {verdict!r} is not the verdict of a whole run")
        if report["verdict"] != word:
            raise SystemExit(f"{log} ends {verdict!r}, but report.json of {name} says {report['verdict']}")
        configurations.append({"config": config, "name": name, "command": command, "log": log,
                               "status": number(status, f"{folder / 'configurations.csv'}:{number_}", int),
                               "verdict": verdict, "report": report, "folder": root / "build" / "signoff" / name})
    if not configurations:
        raise SystemExit(f"{folder / 'configurations.csv'}: no configuration")
    return run, memory, configurations


# CPU by bench

def cpu_runs(figures, where):
    """CPU seconds of each (bench, run) from its one cpu_s figure; a run that printed none or several stops the record."""
    found = {}
    for bench, run, figure, value in figures:
        found.setdefault((bench, run), [])
        if figure == CPU_FIGURE:
            found[(bench, run)].append(float(value))
    wrong = [f"{bench}/{run} ({len(values)})" for (bench, run), values in found.items() if len(values) != 1]
    if wrong:
        shown = ", ".join(wrong[:5]) + (f" and {len(wrong) - 5} more" if len(wrong) > 5 else "")
        raise SystemExit(f"{where}: runs that did not print {CPU_FIGURE} exactly once: {shown}")
    return {key: values[0] for key, values in found.items()}


def cpu_by_bench(figures, where):
    """Runs and CPU seconds of each bench."""
    totals = {}
    for (bench, _), seconds in cpu_runs(figures, where).items():
        runs, total = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, total + seconds)
    return totals


def fault_cpu(folder):
    """Runs and CPU seconds of every fault's reruns, and the runs that printed no CPU figure (a fault may stop a run)."""
    runs, seconds, silent = 0, 0.0, 0
    for spec in sorted(Path(folder).glob("faults/*/run/spec")):
        for run in sorted(path for bench in spec.iterdir() if bench.is_dir() for path in bench.iterdir() if path.is_dir()):
            values = [float(value) for log in FIGURE_LOGS if (run / log).is_file()
                      for figure, value in read_log(run / log) if figure == CPU_FIGURE]
            runs += 1
            if len(values) == 1:
                seconds += values[0]
            else:
                silent += 1
    return runs, seconds, silent


def read_allotments(path=ALLOTMENTS):
    """CPU seconds allotted to each bench and to the rest of one CI run."""
    with open(path, "rb") as handle:
        allotments = tomllib.load(handle).get("allotment")
    if not isinstance(allotments, dict) or not allotments:
        raise SystemExit(f"{path}: no [allotment] table")
    for name, seconds in allotments.items():
        if not isinstance(seconds, (int, float)) or seconds <= 0:
            raise SystemExit(f"{path}: allotment of {name} is {seconds!r}, not a positive number of seconds")
    return allotments


def cpu_lines(run, configurations, allotments):
    """Table of CPU seconds by bench against each allotment, with the faults and CI's other work."""
    lines = ["| Bench | Configuration | Runs | CPU s | Allotment s | |", "|---|---|---|---|---|---|"]
    measured = 0.0
    left = dict(allotments)

    def row(name, where, runs, seconds):
        allotted = left.pop(name, None)
        state = "" if allotted is None else ("within" if seconds <= allotted else "over")
        lines.append(f"| {name} | {where} | {runs} | {seconds:,.0f} | {'' if allotted is None else f'{allotted:,.0f}'} | {state} |")

    for entry in configurations:
        figures = read_figures(entry["folder"] / "spec")
        for bench, (runs, seconds) in sorted(cpu_by_bench(figures, entry["config"]).items(), key=lambda item: -item[1][1]):
            row(bench, entry["config"], runs, seconds)
            measured += seconds
    for entry in configurations:
        runs, seconds, silent = fault_cpu(entry["folder"])
        if runs:
            row(f"faults of {entry['name']}", entry["config"] + (f", {silent} runs printed no CPU" if silent else ""), runs, seconds)
            measured += seconds
    other = run["cpu_s"] - measured
    row("other", "build, tests, datasheet, layout checks, extraction and sign-off itself", "", other)
    for name, allotted in left.items():
        lines.append(f"| {name} | not run | | | {allotted:,.0f} | held for later benches |")
    total = sum(allotments.values())
    lines.append(f"| all | | | {run['cpu_s']:,.0f} | {total:,.0f} | {'within' if run['cpu_s'] <= total else 'over'} |")
    return lines


def cell(text):
    return " ".join(str(text).split()).replace("|", r"\|")


def check_lines(report):
    lines = ["| Check | Status | Items passed | Seconds | Items | Notes |", "|---|---|---|---|---|---|"]
    for name, check in report["checks"].items():
        passed = sum(1 for item in check["items"] if item.get("status") == "pass")
        notes = "; ".join(check.get("notes", []))

        # Rows and faults have tables of their own
        items = "" if name in ("spec", "faults") else "; ".join(f"{item.get('name')}: {item.get('text', '')}" for item in check["items"])
        lines.append(f"| {name} | {check['status']} | {passed} of {len(check['items'])} | {check.get('seconds', '')} "
                     f"| {cell(items)} | {cell(notes)} |")
    return lines


def fault_lines(configurations):
    lines = ["| Configuration | Fault | Caught | Sign-off's words |", "|---|---|---|---|"]
    for entry in configurations:
        items = entry["report"]["checks"]["faults"]["items"]
        if not items:
            lines.append(f"| {entry['config']} | none planted | | |")
        for item in items:
            caught = {"pass": "yes", "fail": "no"}.get(item.get("status"), item.get("status"))
            lines.append(f"| {entry['config']} | {item.get('name')} | {caught} | {cell(item.get('text', ''))} |")
    return lines


def ci_lines(run, memory):
    gigabytes = lambda kb: f"{kb * 1024 / 1e9:.1f} GB"
    return [
        "| Quantity | Value |",
        "|---|---|",
        f"| Started | {run['started']} |",
        f"| Wall time | {run['wall_s']:,} s ({run['wall_s'] / 60:.1f} min) |",
        f"| CPU sum, user plus system of every process that CI waited for | {run['cpu_s']:,.0f} s "
        f"({run['cpu_s'] / 60:.0f} CPU minutes, {run['cpu_user_s']:,.0f} s user, {run['cpu_system_s']:,.0f} s system) |",
        f"| Peak memory used on the machine, total less available | {gigabytes(memory['peak_kb'])} at {memory['peak_time_s']:,} s "
        f"({gigabytes(memory['first_kb'])} at the first sample, {memory['samples']} samples {run['memory_interval_s']:g} s apart, "
        f"{gigabytes(memory['total_kb'])} installed) |",
        f"| Cores | {run['cores']} |",
        f"| Simulations at once, whole driver | {run['jobs']} |",
    ]


def write_folder(folder, values_path, figures, command, made, memory_path=None):
    """values.csv as the run left it, figures.csv and a README that says how both were made."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(values_path, folder / "values.csv")
    with open(folder / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "run", "figure", "value"])
        writer.writerows(figures)
    memory_words = ""
    if memory_path is not None:
        shutil.copyfile(memory_path, folder / "memory.csv")
        memory_words = (" memory.csv is CI's build/ci/memory.csv, the machine's total and available memory in kB "
                        "that CI sampled from /proc/meminfo while it ran, with the seconds since CI started.")
    (folder / "README.md").write_text(
        f"# Figures of the run\n\n"
        f"The files here are generated by `python benches/record.py` from the run made by "
        f"`{command}` ({made}), and must not be edited by hand. "
        f"values.csv is the run's spec/values.csv as sign-off wrote it. "
        f"figures.csv holds every line of the form `name = number` that each bench run printed in "
        f"{', '.join(FIGURE_LOGS[:-1])} or {FIGURE_LOGS[-1]}, with the bench, the run folder (corner and conditions), "
        f"the figure and its value as printed.{memory_words}\n"
    )


def write_record(title, folder, out, command, note, recorded_at, extra=(), memory_path=None):
    """The record file and its folder of values and figures, from one sign-off output folder."""
    spec = Path(folder) / "spec"
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    figures = read_figures(spec)
    made = datetime.datetime.fromtimestamp((spec / "table.md").stat().st_mtime, datetime.timezone.utc)
    misses = sum(1 for line in table[2:] if "missed" in line or "not measured" in line)
    print(f"read {len(table) - 2} rows and {len(values)} values from {spec}, {misses} not met")
    print(f"read {len(figures)} figures from {len({(bench, run) for bench, run, *_ in figures})} run folders")
    out = Path(out)
    record_folder = out.with_suffix("")
    head, *rest = extra or [[]]

    text = [
        f"# {title}",
        "",
        f"This file is generated by `python benches/record.py` from the sign-off output of the run below. "
        f"Rerun the make target to renew it, and do not edit it by hand. {note}".rstrip(),
        "",
        f"The run's values and every figure that its benches printed are in {record_folder.as_posix()}/values.csv "
        f"and {record_folder.as_posix()}/figures.csv.",
        "",
        "| Run | |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Recorded at commit | {recorded_at} |",
        f"| Finished | {made:%Y-%m-%d %H:%M} UTC |",
        f"| Rows not met | {misses} |",
        *head,
        "",
        *(line for section in rest for line in section),
        "## Rows",
        "",
        *table,
        "",
        "## Values",
        "",
        "| Row | Where | Value | Unit | Netlist |",
        "|---|---|---|---|---|",
        *(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | {row['netlist']} |" for row in values),
        "",
    ]
    out.write_text("\n".join(text))
    print(f"wrote {out}")
    write_folder(record_folder, spec / "values.csv", figures, command,
                 f"commit {recorded_at}, finished {made:%Y-%m-%d %H:%M} UTC", memory_path)
    print(f"wrote {record_folder}/values.csv, {record_folder}/figures.csv and {record_folder}/README.md")


def record_ci(args):
    """Records of every configuration that CI ran: the main one at --out, the others beside it."""
    root = Path(git("rev-parse", "--show-toplevel").strip())
    ci_folder = Path(args.ci)
    run, memory, configurations = read_ci(ci_folder, root)
    out = Path(args.out)
    main = [entry for entry in configurations if Path(entry["config"]) == Path(args.config)]
    if len(main) != 1:
        raise SystemExit(f"{ci_folder / 'configurations.csv'}: {args.config} is listed {len(main)} times, expected once")
    targets = {entry["config"]: out if entry in main else out.parent / f"{entry['name']}.md" for entry in configurations}

    # Refuse a run of another commit or of a tree with changes
    head = clean_commit([path for target in targets.values() for path in (target, target.with_suffix(""))])
    if run["tree"] != "clean":
        raise SystemExit(f"{ci_folder / 'run.csv'}: CI ran on a tree with uncommitted changes")
    if not run["commit"].startswith(head):
        raise SystemExit(f"{ci_folder / 'run.csv'}: CI ran commit {run['commit'][:7]}, but {head} is checked out")
    print(f"CI ran commit {head} on a clean tree: {run['wall_s']} s, {run['cpu_s']:.0f} CPU s")

    # Write the record of each configuration
    verdicts = ["| Configuration | Command | Verdict line | Record |", "|---|---|---|---|"]
    verdicts += [f"| {entry['config']} | `{entry['command']}` | {cell(entry['verdict'])} | {targets[entry['config']].as_posix()} |"
                 for entry in configurations]
    for entry in configurations:
        target = targets[entry["config"]]
        is_main = entry in main
        title = args.title if is_main else f"{args.title}: {entry['config']}"
        note = (args.note if is_main else f"The run of {entry['config']} that CI made beside {args.config}, recorded with it.")
        figures = entry["report"].get("figures", {})
        extra = [
            [f"| Verdict | {cell(entry['verdict'])} |"],
            ["## Checks", "", *check_lines(entry["report"]), ""],
            ["## Faults", "", *fault_lines([entry]), ""],
            ["## Figures of the report", "", "| Figure | Value |", "|---|---|",
             *(f"| {cell(name)} | {cell(value)} |" for name, value in figures.items()), ""] if figures else [],
        ]
        if is_main:
            extra += [
                ["## Configurations in the same CI run", "", *verdicts, ""],
                ["## Continuous integration", "",
                 f"`.ci/run` at commit {head} on a clean tree, measured by CI itself and written to {ci_folder.as_posix()}/.", "",
                 *ci_lines(run, memory), ""],
                ["## CPU by bench", "",
                 f"Every bench run prints its CPU seconds as {CPU_FIGURE}: a deck for its ngspice process (benches/cpu.sh), "
                 f"a command bench for itself and the simulators it waited for. The allotments are in "
                 f"benches/{ALLOTMENTS.name}. The faults rerun their rows in copies of the project, and "
                 f"'other' is CI's CPU sum less every bench run.", "",
                 *cpu_lines(run, configurations, read_allotments()), ""],
            ]
        write_record(title, entry["folder"], target, entry["command"], note, head, extra,
                     ci_folder / "memory.csv" if is_main else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a run record from a sign-off output folder")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--note", default="", help="a sentence on what the run covers")
    parser.add_argument("--command", help="the command that made the run")
    parser.add_argument("--folder", help="the run's output folder, holding spec/table.md")
    parser.add_argument("--ci", help="CI's folder of logs, time and memory (build/ci), to record every configuration it ran")
    parser.add_argument("--config", default="signoff/cleandot.toml", help="with --ci, the configuration recorded at --out")
    args = parser.parse_args(argv)

    if args.ci:
        if args.folder or args.command:
            parser.error("--ci takes the folders and commands from CI's files, so give neither --folder nor --command")
        record_ci(args)
        return
    if not (args.folder and args.command):
        parser.error("give --folder and --command, or --ci")
    out = Path(args.out)
    head = clean_commit([out, out.with_suffix("")])
    write_record(args.title, args.folder, out, args.command, args.note, head)


if __name__ == "__main__":
    main()
