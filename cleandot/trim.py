"""CleanDot trim codes."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field

from cleandot import NOMINAL_A

CHIP_FIXED_UNITS = 28
CHIP_MID = 8
CODES = range(16)
PIXEL_MID = 8
PIXEL_HEADER = ["channel", "relative_output"]


class TrimError(ValueError):
    pass


# Chip trim

def chip_current(measured_mid, code):
    """Current at a chip code, from the current measured at the mid code."""
    return measured_mid * (CHIP_FIXED_UNITS + code) / (CHIP_FIXED_UNITS + CHIP_MID)


def chip_code(measured_mid, range_name):
    """Chip code whose current lies closest to the nominal of the range."""
    return chip_trim(measured_mid, range_name)[0]


def chip_trim(measured_mid, range_name):
    """Chip code and its expected residual in % of nominal; a current out of reach raises TrimError."""
    if range_name not in NOMINAL_A:
        raise ValueError(f"unknown range {range_name!r}: use high or low")
    if not (isinstance(measured_mid, (int, float)) and math.isfinite(measured_mid)) or measured_mid <= 0:
        raise ValueError(f"measured current must be a positive number of amperes, not {measured_mid!r}")
    nominal = NOMINAL_A[range_name]
    code = min(CODES, key=lambda code: abs(chip_current(measured_mid, code) - nominal))
    residual = chip_current(measured_mid, code) - nominal

    # Reject what no code brings within half a step, a current in mA typed as A among them
    half_step = 0.5 * measured_mid / (CHIP_FIXED_UNITS + CHIP_MID)
    if abs(residual) > half_step:
        low, high = chip_current(measured_mid, CODES[0]), chip_current(measured_mid, CODES[-1])
        hint = " (is it in mA? give amperes)" if measured_mid > 100 * nominal else ""
        raise TrimError(f"{measured_mid:g} A is outside the chip DAC's reach{hint}: codes 0 to 15 give "
                        f"{low:.4g} to {high:.4g} A against {nominal:g} A in the {range_name} range")
    return code, 100 * residual / nominal


# Pixel trim

@dataclass
class PixelTrim:
    codes: dict
    before_pct: float
    after_pct: float
    level: float
    warnings: list = field(default_factory=list)


def nonuniformity_pct(values):
    """(Ymax - Ymin) / (0.5 (Ymax + Ymin)) in %."""
    values = list(values)
    if not values:
        raise TrimError("no outputs")
    high, low = max(values), min(values)
    return 100 * (high - low) / (0.5 * (high + low))


def pixel_codes(outputs, law):
    """Pixel codes that bring the outputs closest together, searching over the common output level.

    outputs maps channel to relative optical output at pixel code 8; law holds the current at each
    pixel code relative to code 8. The nonuniformity grows with Ymax/Ymin, so the best choice is the
    window of least ratio, in the sorted outputs of every channel at every code, that holds one code
    of each channel.
    """
    law = [float(value) for value in law]
    if len(law) != len(CODES) or not all(math.isfinite(v) and v > 0 for v in law) or abs(law[PIXEL_MID] - 1) > 1e-9:
        raise TrimError("the pixel law must give 16 positive currents relative to code 8")
    if not outputs:
        raise TrimError("no outputs")
    channels = sorted(outputs)

    # Slide a window over every reachable output
    candidates = sorted((outputs[channel] * law[code], channel, code) for channel in channels for code in CODES)
    held = {}
    best = None
    start = 0
    for value, channel, _ in candidates:
        held[channel] = held.get(channel, 0) + 1
        while len(held) == len(channels):
            low = candidates[start]
            ratio = value / low[0]
            if best is None or ratio < best[0]:
                best = (ratio, low[0], value)
            held[low[1]] -= 1
            if held[low[1]] == 0:
                del held[low[1]]
            start += 1

    # Pick each channel's code nearest the level
    _, low, high = best
    level = 0.5 * (low + high)
    codes = {channel: min(CODES, key=lambda code: abs(outputs[channel] * law[code] - level)) for channel in channels}
    after = [outputs[channel] * law[codes[channel]] for channel in channels]

    # Warn of channels outside half a step of the level
    half_step = 0.5 * (law[-1] - law[0]) / (len(CODES) - 1)
    warnings = [channel for channel in channels
                if abs(outputs[channel] * law[codes[channel]] - level) > half_step * outputs[channel]]
    return PixelTrim(codes, nonuniformity_pct(outputs.values()), nonuniformity_pct(after), level, warnings)


def read_outputs(path):
    """Relative outputs by channel from a CSV with the header channel,relative_output."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read: {error}")
    if not lines:
        raise TrimError(f"{path}: empty file")
    if [word.strip() for word in lines[0]] != PIXEL_HEADER:
        raise TrimError(f"{path}: the first line must be the header {','.join(PIXEL_HEADER)}")

    outputs = {}
    for number, words in enumerate(lines[1:], start=2):
        if not words or all(not word.strip() for word in words):
            continue
        if len(words) != 2:
            raise TrimError(f"{path}:{number}: expected 2 columns, found {len(words)}")
        channel_text, value_text = (word.strip() for word in words)
        if not channel_text.isdigit():
            raise TrimError(f"{path}:{number}: channel {channel_text!r} is not a whole number")
        try:
            value = float(value_text)
        except ValueError:
            raise TrimError(f"{path}:{number}: relative output {value_text!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"{path}:{number}: relative output {value_text!r} must be positive and finite")
        channel = int(channel_text)
        if channel in outputs:
            raise TrimError(f"{path}:{number}: channel {channel} appears twice")
        outputs[channel] = value
    if not outputs:
        raise TrimError(f"{path}: no channels")
    missing = sorted(set(range(max(outputs) + 1)) - set(outputs))
    if missing:
        raise TrimError(f"{path}: channels missing: {' '.join(str(channel) for channel in missing)}")
    return outputs


# Command line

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
    pixels = commands.add_parser("pixels", help="pixel codes from each LED's relative optical output at pixel code 8")
    pixels.add_argument("csv", help="CSV with the header channel,relative_output")
    args = parser.parse_args(argv)

    try:
        if args.command == "chip":
            code, residual = chip_trim(args.measured, args.range)
            print(code)
            print(f"expected_residual_pct = {residual:.3f}")
        else:
            outputs = read_outputs(args.csv)

            # Import the model only here, so that the chip command loads no numpy or scipy
            from cleandot.model import pixel_law

            result = pixel_codes(outputs, pixel_law())
            for channel in result.warnings:
                print(f"warning: no code brings channel {channel} within half a step of the common level", file=sys.stderr)
            for channel, code in sorted(result.codes.items()):
                print(f"{channel} {code}")
            print(f"nonuniformity_before_pct = {result.before_pct:.3f}")
            print(f"nonuniformity_after_pct = {result.after_pct:.3f}")
    except TrimError as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
