"""Seeds for the benches' operating points: the analog top level's running state at each corner, range and condition."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cleandot.spice import chip_code  # noqa: E402

CONFIG = "runs/nodeset/nodeset.toml"
LIMITS = "signoff/cleandot.limits.toml"
CORNERS = ("tt", "slow", "fast")
RANGES = (0, 1)
SUPPLIES = (3.0, 3.3, 3.6)
TEMPS = (0, 27, 85)
MID_CODE = 8
CODES = range(16)
TRIM_VDD = 3.3
TRIM_TEMP = 27
OUT = "build/nodeset"
RUNNING = "running.op"
GRID = "benches/fixture/nodeset_grid.json"
VALUE = re.compile(r"^(\S+)\s*=\s*([-+]?\d\S*)\s*$")
CURRENT = re.compile(r"^current_a = (\S+)$", re.MULTILINE)
SETTINGS = {"range_hi": int, "ct": int, "temp": int, "vdd": float}

# Seed files of the plain decks, which run at each corner's own supply and temperature, and the copies of the
# analog top level that each seeds: its instance path and its OUT pins
TARGETS = {
    "benches/fixture/nodeset.spice": [("xdut.", "out")],
    "benches/fixture/nodeset_macro.spice": [("xdut.xanalog.", "out")],
    "benches/fixture/nodeset_pulse.spice": [("xdut_a.", "out"), ("xdut_b.", "outb")],
}


def corners():
    """Supply, VDDL and temperature of each locked corner; VDDL is what tells the corners apart in a deck."""
    with open(LIMITS, "rb") as handle:
        found = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return {name: (found[name]["vdd"], found[name]["params"]["vddl"], found[name]["temp"]) for name in CORNERS}


def running_state(folder):
    """Node voltages of the analog top level's own nets, outside the drawn core, from ngspice's print all."""
    path = Path(folder) / RUNNING
    if not path.is_file():
        raise SystemExit(f"{path}: no running state, see the run's log")
    nodes = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line)
        if not match or "#" in match[1]:
            continue
        name = match[1].lower()
        if (name.startswith("xdut.") and not name.startswith("xdut.xcore.")) or re.fullmatch(r"out\d", name):
            nodes[name] = float(match[2])
    if len(nodes) < 100:
        raise SystemExit(f"{path}: {len(nodes)} nodes of the top level, so the run did not finish")
    return nodes


def read_runs(folder):
    """Running state and channel 0 current of every run under folder, keyed by corner, range, supply, temperature and
    chip code (8 where a run does not set it)."""
    states, currents = {}, {}
    for run in sorted((Path(folder) / "spec" / "nodeset").iterdir()):
        corner, _, rest = run.name.partition("_")
        settings = {"ct": MID_CODE}
        for name, kind in SETTINGS.items():
            match = re.search(rf"(?:^|_){name}_([-\d.]+)(?:_|$)", rest)
            if match:
                settings[name] = kind(round(float(match[1]), 2))
        if corner not in CORNERS or set(settings) != set(SETTINGS):
            raise SystemExit(f"{run}: not a run folder of the seeds")
        key = (corner, settings["range_hi"], settings["vdd"], settings["temp"], settings["ct"])
        states[key] = running_state(run)
        found = CURRENT.findall((run / "run.log").read_text())
        if len(found) != 1:
            raise SystemExit(f"{run}: no channel current in run.log")
        currents[key] = float(found[0])
    return states, currents


def node_name(name, prefix, out):
    return out + name[len("out"):] if re.fullmatch(r"out\d", name) else prefix + name[len("xdut."):]


def write_deck_seeds(path, copies, states, names, corner_values):
    """One .nodeset a node at each corner's own supply and temperature, chosen by VDDL and the range in the deck."""
    vddl = {name: values[1] for name, values in corner_values.items()}
    if not vddl["slow"] < vddl["tt"] < vddl["fast"]:
        raise SystemExit(f"{LIMITS}: VDDL of tt does not lie between slow and fast")
    low, high = (vddl["slow"] + vddl["tt"]) / 2, (vddl["tt"] + vddl["fast"]) / 2
    lines = [
        "* Running state of the analog top level outside the drawn core at each corner, the seeds of an operating point",
        "* Written by scripts/nodeset.py from runs of benches/nodeset.sp; run make nodeset after a change to a cell.",
        "* A seed that no longer fits only brings back gmin stepping, because ngspice still solves the whole circuit.",
    ]
    for prefix, out in copies:
        for name in names:
            pick = {}
            for corner, (vdd, _, temp) in corner_values.items():
                high_range, low_range = (states[corner, r, round(vdd, 2), round(temp), MID_CODE][name] for r in (1, 0))
                pick[corner] = f"(range_hi > 0.5 ? {high_range:.9g} : {low_range:.9g})"
            lines.append(f".nodeset v({node_name(name, prefix, out)})="
                         f"{{vddl < {low:g} ? {pick['slow']} : (vddl > {high:g} ? {pick['fast']} : {pick['tt']})}}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}: {len(copies)} x {len(names)} nodes")


def write_grid(path, states, names):
    """Every state, for the command benches, which seed each deck at its own supply, temperature and chip code."""
    grid = {
        "about": "Running state of the analog top level outside the drawn core, written by scripts/nodeset.py "
                 "from runs of benches/nodeset.sp; run make nodeset after a change to a cell.",
        "nodes": names,
        "states": [{"corner": c, "range_hi": r, "vdd": v, "temp": t, "ct": code,
                    "volts": [round(states[c, r, v, t, code][n], 9) for n in names]}
                   for (c, r, v, t, code) in sorted(states)],
    }
    # One state a line, so a change to a cell shows as the states it moved
    text = json.dumps({key: value for key, value in grid.items() if key != "states"}, separators=(",", ":"))[:-1]
    lines = ",\n".join(json.dumps(state, separators=(",", ":")) for state in grid["states"])
    Path(path).write_text(f'{text},"states":[\n{lines}\n]}}\n')
    print(f"wrote {path}: {len(states)} states of {len(names)} nodes")


def simulate(out, corners, jobs, **settings):
    """Solve the running state from scratch at every combination of the settings, each a list of values."""
    command = ["signoff", "sim", CONFIG, "nodeset", "--corner", ",".join(corners), "--out", str(out), "-j", str(jobs)]
    for name, values in settings.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    print(" ".join(command), flush=True)
    status = subprocess.run(command, env=dict(os.environ))
    if status.returncode != 0:
        raise SystemExit(f"signoff sim exited {status.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the operating-point seeds of the benches")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help=f"write the seeds from the runs already in {OUT}")
    args = parser.parse_args(argv)

    # Mid codes at every corner, range, supply and temperature: the DC decks and the trim's code-8 point
    out = Path(OUT)
    if not args.no_run:
        simulate(out / "mid", CORNERS, args.jobs, range_hi=RANGES, vdd=SUPPLIES, temp=TEMPS)
    states, currents = read_runs(out / "mid")

    # The chip code that trims each corner and range, held over supply and temperature as the trim and LED benches do
    trimmed = {}
    for corner in CORNERS:
        for range_hi in RANGES:
            measured = currents[corner, range_hi, TRIM_VDD, TRIM_TEMP, MID_CODE]
            trimmed[corner, range_hi] = chip_code(measured, "high" if range_hi else "low")
            print(f"{corner} range_hi={range_hi}: {measured * 1e3:.5f} mA at mid codes, chip code {trimmed[corner, range_hi]}")
    # Hold the codes either side of it too, which the trim bench's mismatch samples reach
    for corner in CORNERS:
        codes = {trimmed[corner, range_hi] for range_hi in RANGES}
        if len(codes) != 1:
            raise SystemExit(f"{corner}: the ranges trim to codes {sorted(codes)}, which one grid cannot hold")
        code = codes.pop()
        held = [c for c in (code - 1, code, code + 1) if c in CODES and c != MID_CODE]
        folder = out / f"trimmed_{corner}"
        if held and not args.no_run:
            simulate(folder, [corner], args.jobs, range_hi=RANGES, vdd=SUPPLIES, temp=TEMPS, ct=held)
        if held:
            states.update(read_runs(folder)[0])

    # Every chip code at the trim condition: the trim bench's code sweep
    if not args.no_run:
        simulate(out / "codes", CORNERS, args.jobs, range_hi=RANGES, vdd=[TRIM_VDD], temp=[TRIM_TEMP], ct=list(CODES))
    states.update(read_runs(out / "codes")[0])

    names = sorted(next(iter(states.values())))
    if any(sorted(state) != names for state in states.values()):
        raise SystemExit("the running states hold different nodes")
    write_grid(GRID, states, names)
    corner_values = corners()
    for path, copies in TARGETS.items():
        write_deck_seeds(path, copies, states, names, corner_values)


if __name__ == "__main__":
    main()
