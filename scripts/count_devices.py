#!/usr/bin/env python3
"""Count the kit devices and the 20 uA source units (master, main and trim sources) of the netlists."""

import os
import re
import sys
from collections import Counter
from pathlib import Path

CELLS = ["opamp", "vtoi", "chipdac", "mirror", "chsrc", "cleandot_core", "outsw", "cleandot_analog", "cleandot"]
UNIT_WIDTH = 30.0
UNIT_LENGTH = 2.5


def subcircuits(paths):
    """Instance lines of every subcircuit in the files, by subcircuit name."""
    result = {}
    for path in paths:
        name = None
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = re.split(r"\s[$;]", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                result[name] = []
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0] in "XxRrCc":
                result[name].append(words)
    return result


def flatten(name, cells, devices, units):
    for words in cells[name]:
        head = [word for word in words if "=" not in word]
        model = head[-1]
        if model in cells:
            flatten(model, cells, devices, units)
            continue
        devices[model] += 1
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if re.match(r"X(MAIN|TRIM|MASTER)", words[0], re.IGNORECASE):
            units[name] += round(float(params["w"]) / UNIT_WIDTH)


def logic_transistors(devices):
    """Transistors of the standard cells used, from the kit's SPICE library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = subcircuits([library])
    return sum(count * len(cells[model]) for model, count in devices.items() if model.startswith("sky130_fd_sc_hd"))


def main():
    paths = [f"cells/{cell}.spice" for cell in CELLS] + ["build/seq/seq.spice"]
    missing = [path for path in paths if not Path(path).exists()]
    if missing:
        sys.exit(f"missing: {' '.join(missing)} (run make seq first)")
    cells = subcircuits(paths)
    for top in ("cleandot_core", "cleandot"):
        devices, units = Counter(), Counter()
        flatten(top, cells, devices, units)
        logic = sum(count for model, count in devices.items() if model.startswith("sky130_fd_sc_hd"))
        print(f"{top}: {sum(devices.values()) - logic} analog devices, {logic} logic cells of {logic_transistors(devices)} transistors, "
              f"{sum(units.values())} source units of W={UNIT_WIDTH:g} L={UNIT_LENGTH:g} um")
        for model, count in sorted(devices.items()):
            if not model.startswith("sky130_fd_sc_hd"):
                print(f"  {count:5d} {model}")


if __name__ == "__main__":
    main()
