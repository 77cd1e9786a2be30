"""Charge and DC-current figures of a whole-driver run."""

from cleandot import CLOCK_S
from cleandot.measure import average, error_pct, integral, signed_worst, spread_pct

LEAD_S = 20e-9
TAIL_S = 80e-9


def pulse_window(schedule, line, level):
    """Window that holds one pulse and its decaying tail."""
    start = schedule.strobe_time(line)
    return start - LEAD_S, start + level * CLOCK_S + TAIL_S


def dc_currents(time, currents, schedule):
    """Each channel's LED current averaged over the last third of its longest pulse."""
    result = []
    for channel, current in enumerate(currents):
        levels = [line.levels[channel] for line in schedule.lines]
        line = max(range(len(levels)), key=lambda index: levels[index])
        start = schedule.strobe_time(line)
        length = levels[line] * CLOCK_S
        result.append(average(time, current, start + 2 * length / 3, start + length))
    return result


def pulse_charges(time, currents, schedule):
    """LED charge of every pulse, as (line, channel, level, charge)."""
    charges = []
    for line_index, line in enumerate(schedule.lines):
        for channel, current in enumerate(currents):
            level = line.levels[channel]
            start, stop = pulse_window(schedule, line_index, level)
            charges.append((line_index, channel, level, integral(time, current, start, stop)))
    return charges


def charge_errors(charges, dc):
    """Error of every pulse charge against its count times DC current times the clock period, in %."""
    return [(line, channel, level, error_pct(charge, level * dc[channel] * CLOCK_S)) for line, channel, level, charge in charges]


def figures(data, schedule, level_one=None):
    """Figures of a whole-driver run from its recorded waveforms."""
    time = data["time"]
    currents = [data[f"i(vled{n})"] for n in range(8)]
    nominal = float(data["v(nominal)"][0])
    dc = dc_currents(time, currents, schedule)
    charges = pulse_charges(time, currents, schedule)
    errors = charge_errors(charges, dc)
    result = {
        "q_err_pct": signed_worst(error for *_, error in errors),
        "idc_err_pct": signed_worst(error_pct(current, nominal) for current in dc),
        "idc_spread_pct": spread_pct(dc),
    }
    if level_one is not None:
        line, channel = level_one
        matches = [error for l, c, level, error in errors if (l, c) == (line, channel)]
        if len(matches) != 1 or schedule.lines[line].levels[channel] != 1:
            raise ValueError(f"line {line} channel {channel} holds no level-1 pulse")
        result["q1_err_pct"] = matches[0]
    return result, dc, charges, errors


def supply_overhead(data, schedule, line, first_count, last_count):
    """VDDA and VDDL current less the LED currents, averaged over the counts given."""
    time = data["time"]
    start = schedule.strobe_time(line) + first_count * CLOCK_S
    stop = schedule.strobe_time(line) + (last_count + 1) * CLOCK_S
    for channel in range(8):
        if schedule.lines[line].levels[channel] < last_count + 1:
            raise ValueError(f"channel {channel} is off before count {last_count} of line {line}")
    supply = -data["i(vvdda)"] - data["i(vvddl)"]
    leds = sum(data[f"i(vled{n})"] for n in range(8))
    return average(time, supply - leds, start, stop)


def excursion(time, value, at, before=10e-9, after=300e-9):
    """Largest departure of a node from its value just before an edge, with its sign."""
    reference = float(average(time, value, at - 2 * before, at - before))
    mask = (time >= at) & (time <= at + after)
    if not mask.any():
        raise ValueError(f"no samples after {at}")
    return signed_worst(value[mask] - reference)
