"""Sequencer through the stock OpenROAD flow on sky130hd, then the final layout timed at each corner."""

import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cleandot.logic import ReportError, figures, route_violations, worst_slack
from cleandot import cpu

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
DERATE_PCT = 5
NUM_CORES = 2
STAGE_TIMEOUT_S = 1800
TIMING_TIMEOUT_S = 300
CONFIG = Path("flow/config.mk").resolve()
SDC = Path("flow/seq.sdc").resolve()
TIMING = Path("flow/corner_timing.tcl").resolve()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_command(work, targets):
    flow_home = os.environ["FLOW_HOME"]
    return ["make", "-C", flow_home, f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}"] + targets


def flow_settings(work, names):
    """Variables as the flow resolves them from the configuration."""
    answer = subprocess.run(flow_command(work, [f"print-{name}" for name in names]) + ["--no-print-directory"],
                            capture_output=True, text=True, timeout=60)
    if answer.returncode != 0:
        raise SystemExit(f"the flow could not read {CONFIG}: {answer.stderr.strip()}")
    settings = {}
    for line in answer.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            settings[name] = value.strip()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise SystemExit(f"the flow gave no value for {', '.join(missing)}")
    return settings


def run_logged(command, log, timeout, env=None, cwd=None):
    """Run one step with its output in a log, and stop on failure; return wall and CPU seconds."""
    wall, cpu = time.monotonic(), cpu_seconds()
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout, env=env, cwd=cwd)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"{command[0]} ran past {timeout} s, see {log}")
    if status.returncode != 0:
        print(Path(log).read_text()[-3000:])
        raise SystemExit(f"{command[0]} exited {status.returncode}, see {log}")
    return time.monotonic() - wall, cpu_seconds() - cpu


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    settings = flow_settings(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "RCX_RULES", "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    # Run the flow stage by stage
    total_wall = total_cpu = 0.0
    for stage in STAGES:
        wall, cpu = run_logged(flow_command(work, [stage]), folder / f"flow_{stage}.log", STAGE_TIMEOUT_S)
        total_wall += wall
        total_cpu += cpu
        print(f"{stage}: {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)
    print(f"flow: {total_wall:.1f} s wall, {total_cpu:.1f} s CPU")

    # Read routing and antenna violations
    results = Path(settings["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise SystemExit(f"the flow wrote no {name}")
    try:
        metrics = json.loads((Path(settings["LOG_DIR"]) / "5_2_route.json").read_text())
        violations = route_violations(metrics, (Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt").read_text())
    except (OSError, ValueError) as problem:
        raise SystemExit(f"route report: {problem}")
    print(f"routing and antenna violations: {violations}")

    # Time the final layout at each corner in its own process
    slacks = {}
    derates = []
    for corner in CORNERS:
        liberty = settings[f"{corner.upper()}_LIB_FILES"]
        if len(liberty.split()) != 1 or not Path(liberty).is_file():
            raise SystemExit(f"{corner}: expected one Liberty file, got {liberty!r}")
        env = dict(os.environ, TIMING_ODB=str(results / "6_final.odb"), TIMING_LIBERTY=liberty, TIMING_SDC=str(SDC),
                   TIMING_RCX_RULES=settings["RCX_RULES"], TIMING_SPEF=str(folder / f"{corner}.spef"),
                   TIMING_DERATE_PCT=str(DERATE_PCT))
        log = folder / f"timing_{corner}.log"
        wall, cpu = run_logged(["openroad", "-exit", "-no_init", "-no_splash", str(TIMING)], log, TIMING_TIMEOUT_S, env=env,
                               cwd=folder)
        output = log.read_text()

        # Refuse a corner whose timing run warned, because check_setup reports unconstrained ports as warnings
        warnings = [line for line in output.splitlines() if line.startswith("Warning") or "[WARNING" in line]
        if warnings:
            raise SystemExit(f"{corner}: the timing run warned: {warnings[0]}")
        try:
            for check in ("setup", "hold"):
                slacks[f"{check}_slack_{corner}_ns"] = worst_slack(output, f"{check}_slack_ns")
            derates.append(figures(output, ["derate_pct"], float)["derate_pct"])
        except ReportError as problem:
            raise SystemExit(f"{corner}: {problem}, see {log}")
        print(f"{corner}: {Path(liberty).name}, setup {slacks[f'setup_slack_{corner}_ns']:.3f} ns, "
              f"hold {slacks[f'hold_slack_{corner}_ns']:.3f} ns ({wall:.1f} s wall, {cpu:.1f} s CPU)", flush=True)

    print(f"violations = {violations}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"derate_pct = {min(derates):.2f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    sys.exit(main())
