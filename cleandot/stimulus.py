"""Logic stimulus of the whole-driver benches: clock, reset, words and strobes."""

from dataclasses import dataclass, field

from cleandot import CLOCK_S, NOMINAL_A

FIRST_EDGE_S = 50e-9
RESET_RELEASE_S = 130e-9
EDGE_S = 1e-9
SOURCE_OHM = 50


@dataclass
class Line:
    levels: list
    load_edge: int = 0
    strobe_edge: int = 0

    def codes(self):
        return [level - 1 for level in self.levels]


@dataclass
class Schedule:
    name: str
    lines: list = field(default_factory=list)
    stop_edge: int = 0

    def edge_time(self, edge):
        return FIRST_EDGE_S + edge * CLOCK_S

    def strobe_time(self, line):
        return self.edge_time(self.lines[line].strobe_edge)

    def stop_time(self):
        return self.edge_time(self.stop_edge)


def plan(name, line_levels):
    """Place each line: eight words shifted, a strobe, the next words shifted during the exposure."""
    schedule = Schedule(name)
    edge = 1
    for index, levels in enumerate(line_levels):
        if len(levels) != 8 or not all(1 <= level <= 16 for level in levels):
            raise ValueError(f"line {index}: eight levels from 1 to 16 needed, got {levels}")
        line = Line(list(levels), load_edge=edge)
        previous = schedule.lines[-1] if schedule.lines else None
        line.strobe_edge = edge + 8
        if previous is not None:
            line.load_edge = previous.strobe_edge + 1
            line.strobe_edge = max(line.load_edge + 8, previous.strobe_edge + 17)
        schedule.lines.append(line)
        edge = line.strobe_edge + 1
    schedule.stop_edge = schedule.lines[-1].strobe_edge + 17
    return schedule


LINE = plan("line", [[16] * 8, [1, 2, 5, 8, 11, 13, 15, 3]])
TYP = plan("typ", [[n + 1 for n in range(8)], [n + 9 for n in range(8)]])
SCHEDULES = {"line": LINE, "typ": TYP}

# Pulse bench: every ON of two copies of the analog top level driven together from the bench, level 1
# and then level 16, one copy at each end of the LED source
PULSES = [(200e-9, 1), (600e-9, 16)]
PULSE_STOP_S = 2500e-9
LED_SOURCES_V = (1.2, 1.7)
SIDES = ("a", "b")

# LED load of benches/fixture/leds.spice, repeated for the second copy
PAD_F = 5e-12
LED_OHM = 200
DIODE_MODEL = "led_diode"


def _pwl(points, vddl):
    text = " ".join(f"{t * 1e9:.3f}n {'{' + str(level) + '*vddl}' if level else '0'}" for t, level in points)
    return f"PWL({text})"


def _levels_to_points(changes, stop):
    points = [(0.0, 0)]
    state = 0
    for time, level in sorted(changes):
        if level != state:
            points.append((time, state))
            points.append((time + EDGE_S, level))
            state = level
    points.append((stop, state))
    return points


def pin_waves(schedule):
    """Logic level changes of every input pin, each at a falling clock edge."""
    waves = {pin: [] for pin in ["RST_N", "DEN", "STB", "DIN0", "DIN1", "DIN2", "DIN3"]}
    waves["RST_N"].append((RESET_RELEASE_S, 1))
    for line in schedule.lines:
        for word, code in enumerate(reversed(line.codes())):
            setup = schedule.edge_time(line.load_edge + word) - CLOCK_S / 2
            waves["DEN"].append((setup, 1))
            for bit in range(4):
                waves[f"DIN{bit}"].append((setup, (code >> bit) & 1))
        done = schedule.edge_time(line.load_edge + 8) - CLOCK_S / 2
        waves["DEN"].append((done, 0))
        for bit in range(4):
            waves[f"DIN{bit}"].append((done, 0))
        waves["STB"].append((schedule.edge_time(line.strobe_edge) - CLOCK_S / 2, 1))
        waves["STB"].append((schedule.edge_time(line.strobe_edge) + CLOCK_S / 2, 0))
    return waves


def spice(schedule):
    """Stimulus sources of one schedule, each through its source impedance."""
    stop = schedule.stop_time()
    lines = [
        f"* Logic stimulus of the {schedule.name} bench, written by python -m cleandot.stimulus from cleandot/stimulus.py",
        f".param tstop={stop * 1e9:.1f}n",
    ]
    period = CLOCK_S * 1e9
    high = period / 2 - EDGE_S * 1e9
    lines.append(f"Vclk clk_s 0 PULSE(0 {{vddl}} {FIRST_EDGE_S * 1e9 - EDGE_S * 1e9 / 2:.3f}n 1n 1n {high:.3f}n {period:.3f}n)")
    lines.append(f"Rclk clk_s CLK {SOURCE_OHM}")
    for pin, changes in pin_waves(schedule).items():
        points = _levels_to_points(changes, stop)
        lines.append(f"V{pin.lower()} {pin.lower()}_s 0 {_pwl(points, 'vddl')}")
        lines.append(f"R{pin.lower()} {pin.lower()}_s {pin} {SOURCE_OHM}")
    return "\n".join(lines) + "\n"


def side_pins(side, name):
    """Name of one copy's ON or OUT pin: the first copy keeps the names of a single-copy bench."""
    return name if side == SIDES[0] else f"{name[:-1]}{side.upper()}{name[-1]}"


def pulse_spice(pulses=PULSES, stop=PULSE_STOP_S, diode=False):
    """ON drive of the pulse bench, high for the operating point, and the LED loads of both copies.

    With diode, a plain diode sits between OUT and each LED's resistor, and each copy's LED source is lowered by
    what a replica diode drops at the current of the replica's source, which the deck sets to the channel current.
    """
    changes = []
    ready = EDGE_S
    for start, level in pulses:
        if not 1 <= level <= 16:
            raise ValueError(f"level {level} outside 1 to 16")
        if start < ready:
            raise ValueError(f"pulse at {start} starts before the one ahead of it has ended")
        ready = start + level * CLOCK_S + EDGE_S
        changes += [(start - EDGE_S / 2, 1), (start + level * CLOCK_S - EDGE_S / 2, 0)]
    if ready > stop:
        raise ValueError(f"pulses {pulses} run past {stop}")
    points = _levels_to_points(changes, stop)
    loads = "LED loads, each behind a diode," if diode else "LED loads"
    lines = [
        f"* ON drive and {loads} of the pulse bench, written by python -m cleandot.stimulus from cleandot/stimulus.py",
        f".param tstop={stop * 1e9:.1f}n",
        f"Von on_s 0 dc {{vddl}} {_pwl(points, 'vddl')}",
    ]
    for side in SIDES:
        lines += [f"Ron_{side}{n} on_s {side_pins(side, f'ON{n}')} {SOURCE_OHM}" for n in range(8)]

    # The first copy's LED source is {vled} and the second's the other end, so a row that sets vled swaps them
    first, second = LED_SOURCES_V
    lines += [f".param vled={first:g}", f"Vled_{SIDES[0]} led_{SIDES[0]} 0 {{vled}}",
              f"Vled_{SIDES[1]} led_{SIDES[1]} 0 {{{first + second:g}-vled}}"]
    if diode:
        lines += [f".model {DIODE_MODEL} D", f".param irep={{range_hi > 0.5 ? {NOMINAL_A['high']:g} : {NOMINAL_A['low']:g}}}"]
        for side in SIDES:
            lines += [f"Irep_{side} 0 rep_{side} {{irep}}", f"Drep_{side} rep_{side} 0 {DIODE_MODEL}",
                      f"Ecat_{side} cat_{side} led_{side} rep_{side} 0 -1"]
    for side in SIDES:
        for n in range(8):
            out = side_pins(side, f"OUT{n}")
            lines.append(f"Cpad_{side}{n} {out} 0 {PAD_F * 1e12:g}p")
            if diode:
                lines += [f"Dled_{side}{n} {out} d{side}{n} {DIODE_MODEL}", f"Rled_{side}{n} d{side}{n} l{side}{n} {LED_OHM}",
                          f"Vled_{side}{n} l{side}{n} cat_{side} 0"]
            else:
                lines += [f"Rled_{side}{n} {out} l{side}{n} {LED_OHM}", f"Vled_{side}{n} l{side}{n} led_{side} 0"]
    return "\n".join(lines) + "\n"


def main():
    with open("benches/stimulus_pulse.spice", "w") as handle:
        handle.write(pulse_spice())
    print(f"wrote benches/stimulus_pulse.spice: ON rises at {[round(start * 1e9) for start, _ in PULSES]} ns, stop {PULSE_STOP_S * 1e9:.0f} ns")
    with open("benches/stimulus_pulse_diode.spice", "w") as handle:
        handle.write(pulse_spice(diode=True))
    print("wrote benches/stimulus_pulse_diode.spice: the same with a diode in series with each LED")
    for name, schedule in SCHEDULES.items():
        path = f"benches/stimulus_{name}.spice"
        with open(path, "w") as handle:
            handle.write(spice(schedule))
        print(f"wrote {path}: strobes at {[round(schedule.strobe_time(i) * 1e9) for i in range(len(schedule.lines))]} ns, stop {schedule.stop_time() * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
