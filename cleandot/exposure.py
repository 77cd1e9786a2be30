"""Charge and DC-current figures of a whole-driver run."""

import numpy as np

from cleandot import CLOCK_S
from cleandot.measure import average, error_pct, integral, signed_worst, spread_pct

LEAD_S = 20e-9
TAIL_S = 80e-9


def pulse_window(schedule, line, level):
    """Window that holds one pulse and its decaying tail."""
    start = schedule.strobe_time(line)
    return start - LEAD_S, start + level * CLOCK_S + TAIL_S


def gaps(windows, start, stop):
    """Parts of start to stop that no window covers."""
    result = []
    cursor = start
    for low, high in sorted(windows):
        if low > cursor:
            result.append((cursor, min(low, stop)))
        cursor = max(cursor, high)
        if cursor >= stop:
            break
    if cursor < stop:
        result.append((cursor, stop))
    return [(low, high) for low, high in result if high > low]


def outside_charge(time, current, windows, start):
    """Forward charge from start to the end of the run that falls outside every window."""
    time = np.asarray(time, dtype=float)
    forward = np.maximum(np.asarray(current, dtype=float), 0.0)
    if not np.all(np.isfinite(forward)):
        raise ValueError("non-finite current")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the run {time[0]} to {time[-1]}")
    return sum(integral(time, forward, low, high) for low, high in gaps(windows, start, float(time[-1])))


def off_charges(time, currents, schedule, dc):
    """Each channel's charge outside its pulse windows after the first strobe, in % of a level-1 charge."""
    result = []
    for channel, current in enumerate(currents):
        windows = [pulse_window(schedule, index, line.levels[channel]) for index, line in enumerate(schedule.lines)]
        charge = outside_charge(time, current, windows, schedule.strobe_time(0))
        result.append(100.0 * charge / (dc[channel] * CLOCK_S))
    return result


def pulse_errors(time, currents, dc, pulses):
    """Error of each bench-driven pulse's charge on each channel against level times DC current times the clock period, in %."""
    if len(currents) != len(dc):
        raise ValueError(f"{len(currents)} currents for {len(dc)} operating points")
    levels = [level for _, level in pulses]
    if len(set(levels)) != len(levels):
        raise ValueError(f"levels {levels} repeat")
    result = {}
    for start, level in pulses:
        stop = start + level * CLOCK_S
        result[level] = [error_pct(integral(time, current, start - LEAD_S, stop + TAIL_S), level * reference * CLOCK_S)
                         for current, reference in zip(currents, dc)]
    return result


def spread_over_sources(errors, level):
    """Each channel's error at one level, largest minus smallest over the LED sources, in % points.

    errors holds pulse_errors' result for each LED source.
    """
    if len(errors) < 2:
        raise ValueError(f"level {level} ran at {len(errors)} LED source")
    return [max(values) - min(values) for values in zip(*(by_level[level] for by_level in errors.values()))]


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
    off = off_charges(time, currents, schedule, dc)
    result = {
        "q_err_pct": signed_worst(error for *_, error in errors),
        "idc_err_pct": signed_worst(error_pct(current, nominal) for current in dc),
        "idc_spread_pct": spread_pct(dc),
        "off_charge_pct": max(off),
    }
    if level_one is not None:
        line, channel = level_one
        matches = [error for l, c, level, error in errors if (l, c) == (line, channel)]
        if len(matches) != 1 or schedule.lines[line].levels[channel] != 1:
            raise ValueError(f"line {line} channel {channel} holds no level-1 pulse")
        result["q1_err_pct"] = matches[0]
    return result, dc, charges, errors, off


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
