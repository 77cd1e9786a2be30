"""Chip trim bench: code sweep at 27 C and 3.3 V, trim, then the trimmed code over supply and temperature."""

import sys

from cleandot import NOMINAL_A
from cleandot.measure import dac_figures, error_pct, signed_worst
from cleandot import cpu
from cleandot.spice import chip_code, code_lines, deck, environment, rows, run, seeds

TRIM_TEMP = 27
TRIM_VDD = 3.3
HOLD_VDD = (3.0, 3.3, 3.6)
HOLD_TEMP = (0, 27, 85)
CODES = range(16)
FIXTURES = ["cells/cleandot_analog.spice", "benches/fixture/pins.spice", "benches/fixture/leds.spice", "benches/fixture/dc.spice"]
CHIP_PINS = [f"ect{bit}" for bit in range(4)]

# The mismatch row runs the core from its schematic cells and sweeps code 8 alone, which is all its trim reads,
# because sixty trims on the extracted core would cost CI far more than the row's samples need.
SCHEMATIC_CORE = ["cells/cleandot_core.spice"]
MISMATCH_CODES = range(8, 9)

# Read each point's temperature back from the simulator
TEMPERATURE = "Btemp temp_c 0 V = temper\n"


def point_control(code):
    """The chip code on the pins' gains, then one operating point with the supply and temperature it was solved at."""
    return code_lines(CHIP_PINS, code) + (f"op\nlet supply = v(vdda)\nlet temp = v(temp_c)\nlet first = i(vled0)\n"
                                          f"let second = i(vled1)\necho \"point {code} $&supply $&temp $&first $&second\"\n")


def solve(env, fixtures, name, title, code, temp, vdd):
    # Each point is a deck of its own, seeded with the running state at its chip code, supply and temperature. From
    # any other state, even one chip code away, Newton fails on the extracted core and ngspice falls back on gmin
    # stepping, which costs ten times as long. A .dc sweep of this netlist falls back in the same way, and the
    # fallback can land in a second, starved DC solution.
    body = seeds(env, temp, vdd, ct=code) + TEMPERATURE
    output = run(env["folder"], name, deck(env, title, fixtures, body, point_control(code), temp=temp, vdd=vdd), transient_op=False)
    points = rows(output, "point")
    if len(points) != 1:
        raise SystemExit(f"{name}: {len(points)} operating points, expected one")
    solved_code, supply, solved_temp, first, second = points[0]
    if round(solved_code) != code or abs(supply - vdd) > 1e-6 or abs(solved_temp - temp) > 1e-6:
        raise SystemExit(f"{name}: solved at chip code {solved_code}, {supply} V and {solved_temp} C")
    return first, second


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

    # Sweep the chip code at the trim condition
    codes = MISMATCH_CODES if mismatch else CODES
    sweep = {}
    for code in codes:
        sweep[code] = solve(env, fixtures, f"code{code}", f"chip code {code}", code, TRIM_TEMP, TRIM_VDD)
    if sorted(sweep) != list(codes):
        raise SystemExit(f"sweep gave codes {sorted(sweep)}, expected {list(codes)}")
    if not mismatch:
        for channel in (0, 1):
            for key, value in dac_figures([sweep[code][channel] for code in CODES]).items():
                print(f"{key} = {value:.4f}")

    # Trim on channel 0 at codes 8 and 8
    measured = sweep[8][0]
    code = chip_code(measured, range_name)
    print(f"trim: {measured * 1e3:.5f} mA at code 8 gives chip code {code}")
    print(f"chip_code = {code}")

    # Hold the code over supply and temperature; the sweep has already solved the trim condition
    held = {}
    for temp in HOLD_TEMP:
        for index, supply in enumerate(HOLD_VDD):
            if code in sweep and (supply, temp) == (TRIM_VDD, TRIM_TEMP):
                held[index, temp] = sweep[code]
                continue
            name = f"hold_{supply:.1f}v_{temp}c".replace(".", "v", 1)
            held[index, temp] = solve(env, fixtures, name, f"chip code {code} at {supply} V and {temp} C", code, temp, supply)

    # Trimmed error at every held supply and temperature
    errors = []
    for temp in HOLD_TEMP:
        for index, supply in enumerate(HOLD_VDD):
            if (index, temp) not in held:
                raise SystemExit(f"no held point at {supply} V and {temp} C")
            first, second = held[index, temp]
            print(f"hold {supply:.1f} V {temp:3d} C: {first * 1e3:.5f} mA, {second * 1e3:.5f} mA")
            trimmed = [error_pct(first, nominal), error_pct(second, nominal)]
            for channel, error in enumerate(trimmed):
                print(f"{figure_name(channel, supply, temp)} = {error:.4f}")
            errors += trimmed
    if len(held) != len(HOLD_VDD) * len(HOLD_TEMP):
        raise SystemExit(f"{len(held)} held points, expected {len(HOLD_VDD) * len(HOLD_TEMP)}")
    print(f"err_pct = {signed_worst(errors):.4f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    main(sys.argv[1:])
