"""LED regulation bench: current against the LED source at the chip code that trims the corner."""

from cleandot.measure import regulation_pct
from cleandot import cpu
from cleandot.spice import chip_code, code_lines, deck, environment, rows, run, seeds

TRIM_TEMP = 27
TRIM_VDD = 3.3
PIXEL_CODES = (8, 15)
LED_STEP = 0.05
LED_VOLTS = [round(1.2 + LED_STEP * step, 3) for step in range(11)]
MIDDLE_VOLTS = 1.45
CHANNELS = (0, 1)
FIXTURES = ["cells/cleandot_analog.spice", "benches/fixture/pins.spice", "benches/fixture/dc.spice"]
TRIM_FIXTURES = FIXTURES + ["benches/fixture/leds.spice"]
SWEEP_FIXTURES = FIXTURES + ["benches/fixture/led_source.spice"]
CHIP_PINS = [f"ect{bit}" for bit in range(4)]
PIXEL_PINS = [[f"ept{channel}_{bit}" for bit in range(4)] for channel in range(8)]


def trim_control():
    return "op\n" + "".join(f"let current = i(vled{n})\necho \"trim {n} $&current\"\n" for n in CHANNELS)


def sweep_control(code):
    """Chip code on the pins, then a .dc sweep of the one LED source at each pixel code, which continues point to point."""
    lets = "".join(f"  let current{n} = i(vled{n})[index]\n" for n in CHANNELS)
    currents = " ".join(f"$&current{n}" for n in CHANNELS)
    text = code_lines(CHIP_PINS, code)
    for pixel in PIXEL_CODES:
        text += "".join(code_lines(pins, pixel) for pins in PIXEL_PINS)
        text += f"""dc vled {LED_VOLTS[0]} {LED_VOLTS[-1]} {LED_STEP}
let index = 0
while index < length(v(led))
  let source = v(led)[index]
{lets}  echo "sweep {pixel} $&source {currents}"
  let index = index + 1
end
"""
    return text


def figure_name(pixel, source):
    """Channel 0 current at a pixel code and LED source voltage, in mA: current_code8_1v45_ma."""
    whole, hundredths = divmod(round(source * 100), 100)
    return f"current_code{pixel}_{whole}v{hundredths:02d}_ma"


def main():
    env = environment()
    range_name = "high" if env["range_hi"] else "low"

    # Trim on channel 0 at codes 8 and 8, 27 C and 3.3 V
    output = run(env["folder"], "trim", deck(env, "current at codes 8 and 8", TRIM_FIXTURES, seeds(env, TRIM_TEMP, TRIM_VDD), trim_control(),
                      temp=TRIM_TEMP, vdd=TRIM_VDD),
                 transient_op=False)
    measured = {int(n): current for n, current in rows(output, "trim")}
    code = chip_code(measured[0], range_name)
    print(f"trim: {measured[0] * 1e3:.5f} mA at codes 8 and 8 gives chip code {code}")
    print(f"chip_code = {code}")

    # Sweep the LED source at the corner's supply and temperature
    output = run(env["folder"], "sweep", deck(env, "current against LED voltage", SWEEP_FIXTURES, seeds(env, ct=code), sweep_control(code)),
                 transient_op=False)
    sweep = rows(output, "sweep")
    expected = [(pixel, volts) for pixel in PIXEL_CODES for volts in LED_VOLTS]
    if [(round(row[0]), round(row[1], 3)) for row in sweep] != expected:
        raise SystemExit(f"sweep gave {[(row[0], row[1]) for row in sweep]}, expected {expected}")

    # Change over the sweep against the current at 1.45 V
    for pixel in PIXEL_CODES:
        points = [row for row in sweep if int(row[0]) == pixel]
        volts = [row[1] for row in points]
        for source, current in zip(volts, (row[2] for row in points)):
            print(f"{figure_name(pixel, source)} = {current * 1e3:.5f}")
        for index, n in enumerate(CHANNELS):
            currents = [row[2 + index] for row in points]
            change = regulation_pct(volts, currents, MIDDLE_VOLTS)
            print(f"pixel code {pixel:2d} channel {n}: {min(currents) * 1e3:.5f} to {max(currents) * 1e3:.5f} mA "
                  f"over {volts[0]:.2f} to {volts[-1]:.2f} V")
            print(f"change_pct = {change:.4f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    main()
