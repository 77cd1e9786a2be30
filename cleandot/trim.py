"""Chip trim code search."""

import argparse
import math
import sys

from cleandot import NOMINAL_A

CHIP_FIXED_UNITS = 28
CHIP_MID = 8
CODES = range(16)


def chip_current(measured_mid, code):
    """Current at a chip code, from the current measured at the mid code."""
    return measured_mid * (CHIP_FIXED_UNITS + code) / (CHIP_FIXED_UNITS + CHIP_MID)


def chip_code(measured_mid, range_name):
    """Chip code whose current lies closest to the nominal of the range."""
    if range_name not in NOMINAL_A:
        raise ValueError(f"unknown range {range_name!r}: use high or low")
    if not (isinstance(measured_mid, (int, float)) and math.isfinite(measured_mid)) or measured_mid <= 0:
        raise ValueError(f"measured current must be a positive number of amperes, not {measured_mid!r}")
    nominal = NOMINAL_A[range_name]
    return min(CODES, key=lambda code: abs(chip_current(measured_mid, code) - nominal))


def _amps(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a current in amperes: {text!r}")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"current must be positive and finite: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cleandot.trim", description="CleanDot trim codes")
    commands = parser.add_subparsers(dest="command", required=True)
    chip = commands.add_parser("chip", help="chip code from the current measured at chip and pixel codes 8")
    chip.add_argument("--measured", type=_amps, required=True, help="channel current at codes 8 and 8, in A")
    chip.add_argument("--range", choices=sorted(NOMINAL_A), required=True, help="current range")
    args = parser.parse_args(argv)

    code = chip_code(args.measured, args.range)
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
