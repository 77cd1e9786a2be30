"""Pixel trim of 192 modelled LEDs."""

import numpy as np

from cleandot import NOMINAL_A, model
from cleandot import trim
from cleandot.trim import chip_code, pixel_codes
from cleandot import cpu

LEDS = 192
CHANNELS = 8
SPREAD = 0.08
SEED = 20250192
RANGE_HI = 1
RANGE_NAME = "high"
VDDA_V = 3.3


def nonuniformity_pct(outputs):
    """(Ymax - Ymin) / (0.5 (Ymax + Ymin)), in %."""
    values = np.asarray(list(outputs), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise ValueError(f"nonuniformity needs two or more positive outputs, not {values!r}")
    return float(trim.nonuniformity_pct(values))


def draw_printhead(params, rng):
    """LED efficiencies and each channel's source errors, 24 chips of eight channels."""
    efficiencies = rng.uniform(1.0 - SPREAD, 1.0 + SPREAD, LEDS)
    chips = model.draw_mismatch(params, RANGE_HI, rng, chips=LEDS // CHANNELS, channels=CHANNELS)
    return efficiencies, chips


def trim_chips(params, chips):
    """Chip code of every chip, from its channel 0 at codes 8 and 8."""
    codes = []
    for chip in chips:
        measured = model.channel_current(params, model.MID_CODE, model.MID_CODE, RANGE_HI, VDDA_V, model.LED_V, chip[0])
        codes.append(chip_code(measured, RANGE_NAME))
    print(f"chip codes of {len(chips)} chips: {codes}")
    return codes


def led_outputs(params, efficiencies, chips, chip_codes, pixel_codes):
    """Relative optical output of every LED at its pixel code, with its channel's own drawn errors."""
    nominal = NOMINAL_A[RANGE_NAME]
    outputs = {}
    for led, efficiency in enumerate(efficiencies):
        chip, channel = divmod(led, CHANNELS)
        current = model.channel_current(params, chip_codes[chip], pixel_codes[led], RANGE_HI, VDDA_V, model.LED_V,
                                        chips[chip][channel])
        outputs[led] = float(efficiency * current / nominal)
    return outputs


def record(params, rng, pixel_codes):
    """Nonuniformity before and after pixel trim, with the trim tool's result."""
    efficiencies, chips = draw_printhead(params, rng)
    chip_codes = trim_chips(params, chips)

    # Measure at pixel code 8 and trim
    before = led_outputs(params, efficiencies, chips, chip_codes, [model.MID_CODE] * LEDS)
    law = model.pixel_law(params, RANGE_HI)
    result = pixel_codes(before, law)
    if sorted(result.codes) != sorted(before) or not all(0 <= code <= 15 for code in result.codes.values()):
        raise ValueError("the trim tool returned no code from 0 to 15 for some LEDs")

    # Output at the chosen codes, with each channel's drawn trim bits
    after = led_outputs(params, efficiencies, chips, chip_codes, [result.codes[led] for led in range(LEDS)])
    return nonuniformity_pct(before.values()), nonuniformity_pct(after.values()), result


def main():
    params = model.nominal_parameters()
    rng = np.random.default_rng(SEED)
    print(f"drawing {LEDS} LEDs within {100 * SPREAD:.0f} % and their channels' mismatch, seed {SEED}")
    before, after, result = record(params, rng, pixel_codes)

    counts = np.bincount(list(result.codes.values()), minlength=16)
    print("pixel codes used: " + ", ".join(f"{code}: {count}" for code, count in enumerate(counts) if count))
    print(f"trim tool: {result.before_pct:.3f} % before, {result.after_pct:.3f} % predicted after, "
          f"{len(result.warnings)} LEDs out of reach {sorted(result.warnings)}")
    print(f"before_pct = {before:.4f}")
    print(f"after_pct = {after:.4f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    main()
