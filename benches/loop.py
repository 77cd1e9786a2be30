"""V-to-I loop gain: the vtoi netlist under test, copied with its loop opened at the op-amp's inverting input."""

import re

from cleandot.spice import deck, environment, run
from cleandot import cpu

FIXTURES = ["benches/fixture/pins.spice"]

CIRCUIT = """* supplies; the converter sources IREF0 into the chip DAC and the mirror master
Vvdda VDDA 0 {vdd}
Xdut VDDA 0 VBG RANGE IREF0 SENSE SENSEB vtoi_open
Xchipdac VDDA 0 IREF0 IREF CT0 CT1 CT2 CT3 chipdac
Xmirror VDDA 0 IREF VGP VCP mirror

* loop closed for DC through 1 MH, driven for AC through 1 F
Lbreak SENSE SENSEB 1e6
Cinject SENSEB inject 1
Vinject inject 0 dc 0 ac 1
"""

CONTROL = """op
ac dec 40 10 1g
let gain = -v(sense)/v(senseb)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase when gain_db=0 fall=1
meas ac dc_gain find gain_db at=10
let margin = 180 + phase_ugf
echo "result $&ugf $&margin $&dc_gain"
"""


def open_loop(netlist):
    """Copy of the vtoi subcircuit whose op-amp senses a new port SENSEB, so the loop can be broken."""
    match = re.search(r"^\.subckt\s+vtoi\s+(.*?)$(.*?)^\.ends\b.*?$", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SystemExit("no vtoi subcircuit in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines = body.splitlines()
    amplifiers = [index for index, line in enumerate(lines) if line.split() and line.split()[-1].lower() == "opamp"]
    if len(amplifiers) != 1:
        raise SystemExit(f"{len(amplifiers)} op-amp instances in vtoi, expected one")
    words = lines[amplifiers[0]].split()
    if len(words) != 7:
        raise SystemExit(f"op-amp instance not on one line: {lines[amplifiers[0]]}")
    sense = words[4]
    words[4] = "SENSEB"
    lines[amplifiers[0]] = " ".join(words)
    return f".subckt vtoi_open {' '.join(ports)} {sense} SENSEB\n" + "\n".join(lines) + "\n.ends vtoi_open\n"


def main():
    env = environment()
    netlist = env["netlist"].read_text()
    body = open_loop(netlist) + CIRCUIT.format(vdd=env["vdd"])
    output = run(env["folder"], "loop", deck(env, "V-to-I loop gain", FIXTURES, body, CONTROL))
    found = re.findall(r"^result\s+(\S+)\s+(\S+)\s+(\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit("the loop run printed no result")
    ugf, margin, dc_gain = (float(value) for value in found[0])
    print(f"ugf_hz = {ugf:.6g}")
    print(f"dc_gain_db = {dc_gain:.3f}")
    print(f"pm_deg = {margin:.3f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    main()
