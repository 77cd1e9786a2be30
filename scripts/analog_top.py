#!/usr/bin/env python3
"""Type out cells/cleandot_analog.spice, the analog top level of CleanDot."""

CHANNELS = 8
CORE_CHANNELS = 2
SHEET_M5 = 0.0275
PITCH_UM = 50.0
STRAP_OHM = 0.0825


def strap(channel):
    """Length and width of a channel's own met5 strap from the VDDA entry beside the master."""
    length = PITCH_UM * (channel // 2) + PITCH_UM / 2
    width = SHEET_M5 * length / STRAP_OHM
    return length, width


def main():
    pins = " ".join(f"PT{n}_{b}" for n in range(CHANNELS) for b in range(4))
    ons = " ".join(f"ON{n}" for n in range(CHANNELS))
    outs = " ".join(f"OUT{n}" for n in range(CHANNELS))
    text = [
        "* CleanDot analog top level",
        "* Written by scripts/analog_top.py; edit the script, not this file.",
        f".subckt cleandot_analog VDDA VSS VDDL VBG RANGE CT0 CT1 CT2 CT3 {pins} {ons} {outs}",
        "",
        "* reference chain",
        "Xvtoi VDDA VSS VBG RANGE IREF0 vtoi",
        "Xchipdac VDDA VSS IREF0 IREF CT0 CT1 CT2 CT3 chipdac",
        "",
        "* master and channels 0 and 1 (their straps are inside the core)",
        "Xcore VDDA VSS IREF VGP VCP " + " ".join(f"PT{n}_{b}" for n in range(CORE_CHANNELS) for b in range(4)) + " ID0 ID1 cleandot_core",
        "",
        "* channels 2 to 7, each fed by its own estimated met5 strap of equal resistance",
    ]
    for n in range(CORE_CHANNELS, CHANNELS):
        length, width = strap(n)
        text.append(f"Rstrap{n} VDDA VDDA_{n} sky130_fd_pr__res_generic_m5 w={width:.2f} l={length:.1f}")
        text.append(f"Xsource{n} VDDA_{n} VSS VGP VCP " + " ".join(f"PT{n}_{b}" for b in range(4)) + f" ID{n} chsrc")
    text += ["", "* output steering"]
    for n in range(CHANNELS):
        text.append(f"Xswitch{n} VDDA VDDL VSS ON{n} ID{n} OUT{n} outsw")
    text += [".ends cleandot_analog", ""]
    with open("cells/cleandot_analog.spice", "w") as handle:
        handle.write("\n".join(text))
    print("wrote cells/cleandot_analog.spice")


if __name__ == "__main__":
    main()
