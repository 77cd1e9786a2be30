#!/usr/bin/env python3
"""CleanDot core extraction with wire resistance"""

import os
import re
import subprocess
import sys

import klayout.db as db

LAYOUT = "build/layout/cleandot_core.gds"
FOLDER = "build/rc"
OPENED = "cleandot_core_open.gds"
NETLISTS = [("cleandot_core_magic.spice", "build/rc/cleandot_core_rc.spice", "with wire resistance"),
            ("cleandot_core_magic_c.spice", "build/rc/cleandot_core_c.spice", "capacitance only")]
PORTS = "VDDA VSS IREF VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 ID0 ID1".split()
MET1, MET1_RESISTOR = (68, 20), (68, 13)

# Sign-off's settings, with a capacitance-only netlist written before extresist
SCRIPT = """crashbackups stop
drc off
gds read {gds}
load cleandot_core
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
ext2spice -o cleandot_core_magic_c.spice
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o cleandot_core_magic.spice
puts "extract_rc: magic finished"
quit -noprompt
"""

# Put back the met1 tie in the schematic's size, in the schematic's port order
WRAPPER = """* CleanDot core, Magic extraction {kind}, met1 tie from the schematic
.include {magic}
.subckt cleandot_core {ports}
Xlayout {mapped} cleandot_core_layout
RTIE IREF VGP sky130_fd_pr__res_generic_m1 w=0.5 l=1
.ends cleandot_core
"""


def open_tie(source, target):
    """Copy of the core with the met1 under the resistor marker removed, and the marker with it.

    Magic 8.3.629's extresist misreads the .ext line of the met1 resistor (res_generic_m1) and crashes on a null
    node. Without the marker, IREF and VGP become two ports on one net and extresist crashes on the second port.
    The link is therefore cut here and put back as the schematic's resistor in the wrapper.
    """
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(-1, True)
    marker_layer = layout.find_layer(*MET1_RESISTOR)
    metal_layer = layout.find_layer(*MET1)

    # Copy the marker boxes before clearing, since a region on a shape iterator is read lazily
    marker = db.Region()
    for shape in top.shapes(marker_layer).each():
        marker.insert(shape.polygon)
    print(f"extract_rc: opening the met1 tie under {marker.count()} resistor marker(s), {marker.bbox()} in dbu")
    metal = db.Region(top.shapes(metal_layer))
    metal.merge()
    opened = metal - marker
    top.shapes(marker_layer).clear()
    top.shapes(metal_layer).clear()
    top.shapes(metal_layer).insert(opened)
    layout.write(target)


def wrap(magic, netlist, kind):
    """Rename Magic's top subcircuit and write a wrapper in the schematic's port order."""
    with open(magic) as handle:
        text = handle.read()
    header = re.search(r"^\.subckt cleandot_core ((?:.*\n\+.*)*.*)$", text, re.M)
    if not header:
        sys.exit(f"extract_rc: no .subckt cleandot_core in {magic}")
    order = header.group(1).replace("\n+", " ").split()
    if sorted(order) != sorted(PORTS):
        sys.exit(f"extract_rc: Magic's ports {order} differ from the schematic's")
    text = text[:header.start()] + ".subckt cleandot_core_layout " + header.group(1) + text[header.end():]
    with open(magic, "w") as handle:
        handle.write(text)
    with open(netlist, "w") as handle:
        handle.write(WRAPPER.format(kind=kind, magic=os.path.abspath(magic), ports=" ".join(PORTS),
                                    mapped=" ".join(order)))

    resistors = len(re.findall(r"^R", text, re.M))
    devices = len(re.findall(r"^X", text, re.M))
    print(f"extract_rc: {kind}: {devices} devices, {resistors} wire resistors, Magic's port order "
          f"{' '.join(order)}; wrote {netlist}")


def main():
    os.makedirs(FOLDER, exist_ok=True)
    open_tie(LAYOUT, os.path.join(FOLDER, OPENED))

    # Extract in the run folder, one Magic process
    with open(os.path.join(FOLDER, "extract_rc.tcl"), "w") as handle:
        handle.write(SCRIPT.format(gds=OPENED))
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    print("extract_rc: running Magic's extraction and extresist, about a minute")
    with open(os.path.join(FOLDER, "extract_rc.log"), "w") as log:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract_rc.tcl"],
                                cwd=FOLDER, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.exit(f"extract_rc: magic exited with {status}; see {FOLDER}/extract_rc.log")
    for magic, netlist, kind in NETLISTS:
        wrap(os.path.join(FOLDER, magic), netlist, kind)


if __name__ == "__main__":
    main()
