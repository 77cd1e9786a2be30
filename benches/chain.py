"""Reference chain random error at mid codes."""

import re

from cleandot import NOMINAL_A
from cleandot.spice import deck, environment, run
from cleandot import cpu

FIXTURES = ["benches/fixture/pins.spice"]
IREF0_NOMINAL_A = {"high": 20e-6, "low": 10e-6}
DAC_GAIN = 4
CHANNEL_GAIN = 125 / 4
LED_SIDE_V = 2.0

CIRCUIT = """* supplies and the chain at chip and pixel codes 8
Vvdda VDDA 0 {vdd}
Xvtoi VDDA 0 VBG RANGE IREF0 vtoi
Xchipdac VDDA 0 IREF0 IREF CT0 CT1 CT2 CT3 chipdac
Xmirror VDDA 0 IREF VGP VCP mirror

* one channel, its output held near the LED-side level
Xchannel VDDA 0 VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 ID chsrc
Vid ID 0 {led_side}
"""

CONTROL = """op
let iref0 = abs(@m.xvtoi.xmpoc.msky130_fd_pr__pfet_g5v0d10v5[id])
let iref = abs(@m.xmirror.xmaster.msky130_fd_pr__pfet_g5v0d10v5[id])
let channel = i(vid)
let offset = v(xvtoi.sense) - v(vbg)
let diode = abs(@m.xvtoi.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id])
let copy = abs(@m.xvtoi.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "chain $&iref0 $&iref $&channel $&offset $&diode $&copy"
"""


def figures(iref0, iref, channel, offset, diode, copy, range_name):
    """Untrimmed channel error and its shares, in % of nominal, with the op-amp offset in mV."""
    if min(iref0, iref, channel, diode, copy) <= 0:
        raise ValueError(f"chain not biased: IREF0 {iref0}, IREF {iref}, channel {channel}, turnaround {diode} {copy}")
    return {
        "total_pct": 100 * (channel / NOMINAL_A[range_name] - 1),
        "iref0_pct": 100 * (iref0 / IREF0_NOMINAL_A[range_name] - 1),
        "dac_pct": 100 * (iref / iref0 / DAC_GAIN - 1),
        "mirror_pct": 100 * (channel / iref / CHANNEL_GAIN - 1),
        "offset_mv": 1000 * offset,
        "turnaround_pct": 100 * (copy / diode - 1),
    }


def parse(output):
    """The six numbers of the one result line."""
    found = re.findall(r"^chain((?:\s+\S+){6})\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{len(found)} result lines in the chain run, expected one")
    return [float(word) for word in found[0].split()]


def main():
    env = environment()
    range_name = "high" if env["range_hi"] else "low"

    # Solve the mid-code operating point of this sample
    body = CIRCUIT.format(vdd=env["vdd"], led_side=LED_SIDE_V)
    values = parse(run(env["folder"], "chain", deck(env, "reference chain at mid codes", FIXTURES, body, CONTROL)))

    # Print the total and the share of each block
    for name, value in figures(*values, range_name).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    main()
