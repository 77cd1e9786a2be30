#!/usr/bin/env python3
"""CleanDot core_ratio at the corners on a given core netlist"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "core_rc.sp")
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

CONFIG = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff", "core.toml")


def read_corners(path=CONFIG):
    """Name, process, res and cap corner, vdd and temperature of each corner of the core's sign-off."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return [(corner["name"], corner["process"], corner.get("res", "typical"), corner.get("cap", "typical"),
             corner["vdd"], corner["temp"]) for corner in corners]


CORNERS = read_corners()
IREF_UA = [40, 80]


def header(process, res, cap):
    """The combined library's corner section, with its res and cap corner swapped in."""
    level = {"typical": "nom"}
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{level.get(res, res)}.spice",
             f"continuous/parameters_cap_{level.get(cap, cap)}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    return "\n".join(lines + [f".include {os.path.join(COMBINED, name)}" for name in files])


def run(folder, netlist, corner, iref):
    name, process, res, cap, vdd, temp = corner
    path = os.path.join(folder, f"{name}_{iref}")
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "corner.spice"), "w") as handle:
        handle.write(f"* {process}, {vdd} V, {temp} C, res {res}, cap {cap}\n{header(process, res, cap)}\n"
                     f".temp {temp}\n.param vdd={vdd}\n.param iref_ua={iref}\n")
    with open(os.path.join(path, "core.spice"), "w") as handle:
        handle.write(f".include {os.path.abspath(netlist)}\n")
    with open(DECK) as source, open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(source.read())
    with open(os.path.join(path, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(path, "run.log")) as log:
        found = dict(re.findall(r"ratio_err_pct (ch\d) = (\S+)", log.read()))
    if set(found) != {"ch0", "ch1"}:
        return name, iref, None, None
    return name, iref, float(found["ch0"]), float(found["ch1"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="subcircuit cleandot_core in the schematic's port order")
    parser.add_argument("folder", help="run folder under build/")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    jobs = [(corner, iref) for corner in CORNERS for iref in IREF_UA]
    print(f"run_rc: {len(jobs)} runs of {os.path.relpath(DECK)} on {args.netlist}, {args.jobs} at a time")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run, args.folder, args.netlist, corner, iref) for corner, iref in jobs]
        for future in concurrent.futures.as_completed(futures):
            name, iref, ch0, ch1 = future.result()
            results[name, iref] = (ch0, ch1)
            text = "no value, see run.log" if ch0 is None else f"channel 0 {ch0:+.3f} %, channel 1 {ch1:+.3f} %"
            print(f"run_rc: {name} IREF {iref} uA: {text}", flush=True)

    # Table in corner order
    with open(os.path.join(args.folder, "core_ratio.csv"), "w") as handle:
        handle.write("corner,iref_ua,ch0_err_pct,ch1_err_pct\n")
        for corner in CORNERS:
            for iref in IREF_UA:
                ch0, ch1 = results[corner[0], iref]
                handle.write(f"{corner[0]},{iref},{ch0},{ch1}\n")
    print(f"run_rc: wrote {os.path.join(args.folder, 'core_ratio.csv')}")
    if any(value is None for pair in results.values() for value in pair):
        sys.exit("run_rc: some runs gave no value")


if __name__ == "__main__":
    main()
