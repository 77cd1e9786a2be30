"""Chip trim bench: code sweep at 27 C and 3.3 V, trim, then the trimmed code over supply and temperature."""

import sys

from cleandot import NOMINAL_A
from cleandot.measure import dac_figures, error_pct, signed_worst
from cleandot.spice import chip_code, deck, environment, rows, run

TRIM_TEMP = 27
TRIM_VDD = 3.3
HOLD_VDD = (3.0, 3.3, 3.6)
HOLD_TEMP = (0, 27, 85)
FIXTURES = ["cells/cleandot_analog.spice", "benches/fixture/pins.spice", "benches/fixture/leds.spice", "benches/fixture/dc.spice"]

# The mismatch row runs the core from its schematic cells and skips the code sweep, which no sample row reads,
# because sixty trims on the extracted core would cost CI over two CPU hours.
SCHEMATIC_CORE = ["cells/cleandot_core.spice"]


def sweep_control():
    return """let code = 0
while code < 16
  alterparam ct = $&code
  reset
  op
  let first = i(vled0)
  let second = i(vled1)
  echo "code $&code $&first $&second"
  let code = code + 1
end
"""


def hold_control(code):
    supplies = " ".join(str(v) for v in HOLD_VDD)
    return f"""alterparam ct = {code}
foreach supply {supplies}
  alterparam vdd = $supply
  reset
  op
  let first = i(vled0)
  let second = i(vled1)
  echo "hold $supply $&first $&second"
end
"""


def mid_control():
    return """op
let first = i(vled0)
let second = i(vled1)
echo "code 8 $&first $&second"
"""


def figure_name(channel, supply, temp):
    """Trimmed error of a channel at a held supply and temperature, in %: trimmed_ch0_3v3_27c_pct."""
    whole, tenths = divmod(round(supply * 10), 10)
    return f"trimmed_ch{channel}_{whole}v{tenths}_{temp}c_pct"


def main(argv):
    if argv not in ([], ["--mismatch"]):
        raise SystemExit("usage: python benches/trim.py [--mismatch]")
    mismatch = argv == ["--mismatch"]
    fixtures = SCHEMATIC_CORE + FIXTURES if mismatch else FIXTURES
    env = environment()
    range_name = "high" if env["range_hi"] else "low"
    nominal = NOMINAL_A[range_name]

    # Measure codes 8 and 8 alone for a mismatch sample
    if mismatch:
        output = run(env["folder"], "mid", deck(env, "codes 8 and 8", fixtures, "", mid_control(), temp=TRIM_TEMP, vdd=TRIM_VDD))
        measured = rows(output, "code")[0][1]

    # Sweep the chip code at the trim condition
    else:
        output = run(env["folder"], "sweep", deck(env, "chip code sweep", fixtures, "", sweep_control(), temp=TRIM_TEMP, vdd=TRIM_VDD))
        sweep = sorted(rows(output, "code"))
        if [int(code) for code, *_ in sweep] != list(range(16)):
            raise SystemExit(f"sweep gave codes {[code for code, *_ in sweep]}")
        for channel in (0, 1):
            currents = [row[1 + channel] for row in sweep]
            for key, value in dac_figures(currents).items():
                print(f"{key} = {value:.4f}")
        measured = sweep[8][1]

    # Trim on channel 0 at codes 8 and 8
    code = chip_code(measured, range_name)
    print(f"trim: {measured * 1e3:.5f} mA at code 8 gives chip code {code}")
    print(f"chip_code = {code}")

    # Hold the code over supply and temperature
    errors = []
    for temp in HOLD_TEMP:
        output = run(env["folder"], f"hold_{temp}", deck(env, f"trimmed code at {temp} C", fixtures, "", hold_control(code), temp=temp, vdd=TRIM_VDD))
        for supply, first, second in rows(output, "hold"):
            print(f"hold {supply:.1f} V {temp:3d} C: {first * 1e3:.5f} mA, {second * 1e3:.5f} mA")
            held = [error_pct(first, nominal), error_pct(second, nominal)]
            for channel, error in enumerate(held):
                print(f"{figure_name(channel, supply, temp)} = {error:.4f}")
            errors += held
    if len(errors) != 2 * len(HOLD_VDD) * len(HOLD_TEMP):
        raise SystemExit(f"{len(errors)} trimmed currents, expected {2 * len(HOLD_VDD) * len(HOLD_TEMP)}")
    print(f"err_pct = {signed_worst(errors):.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
