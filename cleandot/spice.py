"""Runs of ngspice for the command benches, on the models and cells that sign-off hands over."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|simulation interrupted|timestep too small|singular matrix"
                   r"|non-existent node|is not available", re.IGNORECASE | re.MULTILINE)


# Every DC method failed and ngspice settles a transient instead, which can leave latches metastable
TRANSIENT_OP = "Transient op started"


# Running states of the analog top level written by scripts/nodeset.py
SEED_GRID = Path(__file__).resolve().parent.parent / "benches" / "fixture" / "nodeset_grid.json"


class SimulationError(RuntimeError):
    pass


def environment(ranged=True):
    """Paths and corner that sign-off sets for a command bench; a bench that sets RANGE itself passes ranged=False."""
    try:
        env = {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddl": float(os.environ["SIGNOFF_VDDL"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
        if ranged:
            env["range_hi"] = range_flag(os.environ["SIGNOFF_RANGE_HI"])
        return env
    except KeyError as missing:
        raise SystemExit(f"not run by sign-off: {missing} is not set")


def range_flag(text):
    """RANGE as 0 or 1, from a parameter that --at may hand over as 0.0 or 1.0."""
    value = float(text)
    if value not in (0.0, 1.0):
        raise ValueError(f"range_hi must be 0 or 1, not {text!r}")
    return int(value)


def header(path, temp=None, vdd=None):
    """The corner's header, with its temperature and supply replaced where given."""
    lines = []
    replaced = set()
    for line in Path(path).read_text().splitlines():
        if temp is not None and line.lower().startswith(".temp"):
            line = f".temp {temp}"
            replaced.add("temp")
        if vdd is not None and re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            line = f".param vdd={vdd}"
            replaced.add("vdd")
        lines.append(line)
    wanted = {name for name, value in (("temp", temp), ("vdd", vdd)) if value is not None}
    if wanted - replaced:
        raise SimulationError(f"{path}: no line sets {', '.join(sorted(wanted - replaced))}")
    return "\n".join(lines) + "\n"


def deck(env, title, fixtures, body, control, temp=None, vdd=None):
    """One deck on the corner's header, the netlist under test and the bench fixtures."""
    includes = "".join(f".include {Path.cwd() / path}\n" for path in fixtures)
    return (f"{title}\n" + header(env["header"], temp=temp, vdd=vdd) + f".include {env['netlist']}\n" + includes + body
            + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


def seeds(env, temp=None, vdd=None, ct=8, prefix="xdut."):
    """.nodeset lines of the running state at the run's corner and range and the deck's supply, temperature and chip code.

    Off the grid (a crossing, say) there are none, and the operating point solves from scratch through gmin stepping.
    """
    temp = env["temp"] if temp is None else temp
    vdd = env["vdd"] if vdd is None else vdd
    grid = json.loads(SEED_GRID.read_text())
    for state in grid["states"]:
        if (state["corner"] == env["corner"] and state["range_hi"] == env.get("range_hi")
                and abs(state["vdd"] - vdd) < 1e-6 and abs(state["temp"] - temp) < 1e-6 and state["ct"] == ct):
            names = [name if re.fullmatch(r"out\d", name) else prefix + name[len("xdut."):] for name in grid["nodes"]]
            return "".join(f".nodeset v({name})={volts:.9g}\n" for name, volts in zip(names, state["volts"]))
    print(f"no seeds at {env['corner']}, range_hi={env.get('range_hi')}, {vdd} V, {temp} C, chip code {ct}: "
          f"the operating point solves from scratch")
    return ""


def code_lines(sources, code):
    """Control lines that set a code on the static pins, as the gains of their E sources named from the lowest bit."""
    return "".join(f"alter @{source}[gain] = {(code >> bit) & 1}\n" for bit, source in enumerate(sources))


def chip_code(measured, range_name):
    """Chip trim code that python -m cleandot.trim chip gives for a current measured at codes 8 and 8."""
    answer = subprocess.run([sys.executable, "-m", "cleandot.trim", "chip", "--measured", repr(measured), "--range", range_name],
                            capture_output=True, text=True)
    if answer.returncode != 0:
        raise SimulationError(f"cleandot.trim chip exited {answer.returncode}: {answer.stderr.strip()}")
    lines = [line.strip() for line in answer.stdout.splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"\d+", lines[0]) or not 0 <= int(lines[0]) <= 15:
        raise SimulationError(f"cleandot.trim chip printed no code from 0 to 15 on its first line: {answer.stdout!r}")
    return int(lines[0])


def run(folder, name, text, timeout=1800, transient_op=True):
    """Write and run one deck in the bench folder and return its log; any error raises, and so does ngspice's
    transient operating point where transient_op is False."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    output = log.read_text()
    if status.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {status.returncode}, see {log}")
    found = ERROR.search(output)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()!r}, see {log}")
    if not transient_op and TRANSIENT_OP in output:
        raise SimulationError(f"{deck}: every DC method failed and ngspice fell back on a transient, see {log}")
    return output


def rows(output, tag):
    """Numbers of every line that starts with tag."""
    result = []
    for line in output.splitlines():
        if line.startswith(tag + " "):
            result.append([float(word) for word in line.split()[1:]])
    if not result:
        raise SimulationError(f"no '{tag}' lines in the output")
    return result
