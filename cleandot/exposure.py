"""Charge and DC-current figures of a whole-driver run."""

import numpy as np

from cleandot import CLOCK_S
from cleandot.measure import average, crossing, error_pct, integral, minimum, signed_worst, spread_pct

LEAD_S = 20e-9
TAIL_S = 80e-9

# Edge windows of the pulse bench, from each ON edge
EDGE_START_S = -5e-9
EDGE_STOP_S = 50e-9
SETTLED_BEFORE_S = (-20e-9, -5e-9)
SETTLED_AFTER_S = (30e-9, 50e-9)

# A switch counts as conducting above a tenth of the channel current
CONDUCTING = 0.1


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


def settled_levels(time, value, edge):
    """Settled value of a waveform before and after an edge."""
    return (average(time, value, edge + SETTLED_BEFORE_S[0], edge + SETTLED_BEFORE_S[1]),
            average(time, value, edge + SETTLED_AFTER_S[0], edge + SETTLED_AFTER_S[1]))


def edge_charge(time, switches, edge):
    """Charge that the steering node takes at an edge, from the current that passes neither switch.

    The channel current settles to a new value at each edge, because every channel's step kicks the cascode bias,
    so the reference is its settled value before the edge up to the edge and its settled value after it from there.
    """
    before, after = settled_levels(time, switches, edge)
    start, stop = edge + EDGE_START_S, edge + EDGE_STOP_S
    charge = before * (edge - start) + after * (stop - edge)
    return charge - integral(time, switches, start, stop), before, after


def edge_figures(time, channel, dc, start, stop, pad_f):
    """Edge figures of one channel's level-1 pulse from ON rising at start to ON falling at stop.

    channel holds the LED current (led), OUT and ID voltages (out, id) and the drain currents of the output
    and dump switches (output, dump); dc is the channel's operating-point current and pad_f OUT's pad.
    """
    time = np.asarray(time, dtype=float)
    led, out, node, output, dump = (np.asarray(channel[key], dtype=float) for key in ("led", "out", "id", "output", "dump"))

    # ngspice's [id] of a kit MOSFET stays positive when the current reverses, so the output switch takes the
    # sign of ID against OUT. The dump switch drains to VSS and never reverses.
    forward = output * np.sign(node - out)
    switches = forward + dump
    level_one = dc * CLOCK_S

    # Charge taken by ID at each edge
    make_charge, _, after = edge_charge(time, switches, start)
    break_charge, *_ = edge_charge(time, switches, stop)

    # Overlap of the two switches, negative for a gap
    threshold = CONDUCTING * dc
    conducting = np.abs(output)
    window = (start + EDGE_START_S, start + EDGE_STOP_S)
    overlap_make = (crossing(time, dump, threshold, *window, rising=False, last=True)
                    - crossing(time, conducting, threshold, *window, rising=True))
    window = (stop + EDGE_START_S, stop + EDGE_STOP_S)
    overlap_break = (crossing(time, conducting, threshold, *window, rising=False, last=True)
                     - crossing(time, dump, threshold, *window, rising=True))

    # Width error of the LED current at half its operating point
    make_delay = crossing(time, led, dc / 2, start + EDGE_START_S, start + EDGE_STOP_S, rising=True) - start
    break_delay = crossing(time, led, dc / 2, stop + EDGE_START_S, stop + EDGE_STOP_S, rising=False) - stop

    # ID's settled levels and its dip below the lower one at the make edge
    dump_level = settled_levels(time, node, start)[0]
    on_level = settled_levels(time, node, stop)[0]
    dip = min(dump_level, on_level) - minimum(time, node, start + EDGE_START_S, start + EDGE_STOP_S)

    # Pad charge between OUT's settled levels
    pad = pad_f * (settled_levels(time, out, stop)[0] - settled_levels(time, out, start)[0])

    return {
        "q_id_make_pct": 100.0 * make_charge / level_one,
        "q_id_make_pc": make_charge * 1e12,
        "q_id_break_pct": 100.0 * break_charge / level_one,
        "q_id_break_pc": break_charge * 1e12,
        "overlap_make_ns": overlap_make * 1e9,
        "overlap_break_ns": overlap_break * 1e9,
        "id_dip_mv": dip * 1e3,
        "id_swing_mv": (on_level - dump_level) * 1e3,
        "width_err_ns": (break_delay - make_delay) * 1e9,
        "q_pad_pc": pad * 1e12,
        "i_step_pct": error_pct(after, dc),
    }


# Figure over channels and sources: the signed worst, or the largest or smallest of a per-channel figure
EDGE_WORST = {
    "q_id_make_pct": ("q_id_make_pct", signed_worst),
    "q_id_make_pc": ("q_id_make_pc", signed_worst),
    "q_id_break_pct": ("q_id_break_pct", signed_worst),
    "q_id_break_pc": ("q_id_break_pc", signed_worst),
    "overlap_make_ns": ("overlap_make_ns", max),
    "overlap_make_min_ns": ("overlap_make_ns", min),
    "overlap_break_ns": ("overlap_break_ns", max),
    "overlap_break_min_ns": ("overlap_break_ns", min),
    "id_dip_mv": ("id_dip_mv", max),
    "id_swing_mv": ("id_swing_mv", signed_worst),
    "width_err_ns": ("width_err_ns", signed_worst),
    "q_pad_pc": ("q_pad_pc", max),
    "i_step_pct": ("i_step_pct", signed_worst),
}


def worst_edges(channels):
    """Row figures of a list of per-channel edge figures."""
    if not channels:
        raise ValueError("no channels")
    return {name: float(pick(channel[key] for channel in channels)) for name, (key, pick) in EDGE_WORST.items()}
