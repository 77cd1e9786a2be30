import numpy as np
import pytest

from cleandot import CLOCK_S, stimulus
from cleandot.exposure import (dc_currents, edge_figures, excursion, figures, gaps, off_charges, outside_charge,
                                pulse_errors, spread_over_sources, supply_overhead, worst_edges)
from cleandot.measure import signed_worst

STEP = 0.25e-9


def waves(schedule, currents, delay=3e-9, short=None):
    """Ideal LED currents: each pulse starts after delay and lasts its count, one pulse cut short if asked."""
    time = np.arange(0, schedule.stop_time(), STEP)
    data = {"time": time, "v(nominal)": np.full_like(time, 2.5e-3)}
    for channel in range(8):
        current = np.zeros_like(time)
        for line_index, line in enumerate(schedule.lines):
            start = schedule.strobe_time(line_index) + delay
            length = line.levels[channel] * CLOCK_S
            if short is not None and short[:2] == (line_index, channel):
                length -= short[2]
            current[(time >= start) & (time < start + length)] = currents[channel]
        data[f"i(vled{channel})"] = current
    return data


def test_ideal_pulses_have_no_error():
    currents = [2.5e-3 * (1 + 0.002 * n) for n in range(8)]
    result, dc, *_ = figures(waves(stimulus.LINE, currents), stimulus.LINE, level_one=(1, 0))
    assert dc == pytest.approx(currents, rel=1e-6)
    assert abs(result["q_err_pct"]) < 0.3
    assert abs(result["q1_err_pct"]) < 0.3
    assert result["idc_err_pct"] == pytest.approx(1.4, rel=1e-3)
    assert result["idc_spread_pct"] == pytest.approx(100 * 0.014 / 1.007, rel=1e-3)


def test_short_level_one_pulse():
    currents = [2.5e-3] * 8
    result, *_ = figures(waves(stimulus.LINE, currents, short=(1, 0, 5e-9)), stimulus.LINE, level_one=(1, 0))
    assert result["q1_err_pct"] == pytest.approx(-5.0, abs=0.3)
    assert result["q_err_pct"] == pytest.approx(-5.0, abs=0.3)


def test_worst_channel_current_in_both_orders():
    low_first = [2.0e-3] + [2.6e-3] * 7
    low_last = [2.6e-3] * 7 + [2.0e-3]
    for currents in (low_first, low_last):
        result, *_ = figures(waves(stimulus.LINE, currents), stimulus.LINE)
        assert result["idc_err_pct"] == pytest.approx(-20.0, rel=1e-3)


def test_dc_current_comes_from_the_longest_pulse():
    currents = [2.5e-3] * 8
    data = waves(stimulus.TYP, currents)
    time = data["time"]
    # a droop on the short first pulses must not move the DC current
    first = stimulus.TYP.strobe_time(0)
    data["i(vled0)"] = np.where((time > first) & (time < first + 50e-9), 2.0e-3, data["i(vled0)"])
    assert dc_currents(time, [data[f"i(vled{n})"] for n in range(8)], stimulus.TYP) == pytest.approx(currents)


def test_level_one_must_exist():
    with pytest.raises(ValueError):
        figures(waves(stimulus.TYP, [2.5e-3] * 8), stimulus.TYP, level_one=(1, 0))


def test_supply_overhead():
    data = waves(stimulus.TYP, [2.5e-3] * 8)
    leds = sum(data[f"i(vled{n})"] for n in range(8))
    data["i(vvdda)"] = -(leds + 0.15e-3)
    data["i(vvddl)"] = -np.full_like(leds, 0.02e-3)
    assert supply_overhead(data, stimulus.TYP, 1, 3, 8) == pytest.approx(0.17e-3, rel=1e-6)
    with pytest.raises(ValueError):
        supply_overhead(data, stimulus.TYP, 0, 3, 8)


def test_excursion_keeps_its_sign():
    time = np.arange(0, 1e-6, 1e-9)
    base = np.full_like(time, 2.0)
    dip = base - np.where((time > 500e-9) & (time < 520e-9), 0.05, 0.0)
    assert excursion(time, dip, 500e-9) == pytest.approx(-0.05)
    assert excursion(time, 4 - dip, 500e-9) == pytest.approx(0.05)


def test_gaps_between_windows():
    assert gaps([(2, 3), (5, 6)], 0, 10) == [(0, 2), (3, 5), (6, 10)]
    assert gaps([(5, 6), (-1, 1), (0.5, 2)], 0, 10) == [(2, 5), (6, 10)]
    assert gaps([(0, 10)], 1, 9) == []


def test_ideal_pulses_leave_no_charge_outside():
    result, *_, off = figures(waves(stimulus.TYP, [2.5e-3] * 8), stimulus.TYP)
    assert off == pytest.approx([0.0] * 8, abs=1e-9)
    assert result["off_charge_pct"] == pytest.approx(0.0, abs=1e-9)


def test_leak_while_off_shows():
    # 4 % of the current flowing while the switch should steer to the dump
    data = waves(stimulus.LINE, [2.5e-3] * 8)
    time = data["time"]
    data["i(vled3)"] = np.where(data["i(vled3)"] > 0, data["i(vled3)"], 0.04 * 2.5e-3)
    dc = [2.5e-3] * 8
    windows = [(stimulus.LINE.strobe_time(i) - 20e-9, stimulus.LINE.strobe_time(i) + level * CLOCK_S + 80e-9)
               for i, level in enumerate(line.levels[3] for line in stimulus.LINE.lines)]
    outside = time[-1] - stimulus.LINE.strobe_time(0) - sum(high - low for low, high in windows) + 20e-9
    off = off_charges(time, [data[f"i(vled{n})"] for n in range(8)], stimulus.LINE, dc)
    assert off[3] == pytest.approx(4.0 * outside / CLOCK_S, rel=0.01)
    assert max(off) == off[3] and off[2] == pytest.approx(0.0, abs=1e-9)


def test_stray_pulse_counts_in_either_channel():
    for channel, other in ((0, 7), (7, 0)):
        data = waves(stimulus.LINE, [2.5e-3] * 8)
        time = data["time"]
        stray = (time > 3500e-9) & (time < 3505e-9)
        data[f"i(vled{channel})"] = np.where(stray, 2.5e-3, data[f"i(vled{channel})"])
        result, *_, off = figures(data, stimulus.LINE)
        assert off[channel] == pytest.approx(5.0, rel=0.05)
        assert off[other] == pytest.approx(0.0, abs=1e-9)
        assert result["off_charge_pct"] == pytest.approx(5.0, rel=0.05)


def test_charge_before_the_first_strobe_is_not_counted():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 200e-9, 1e-3, 0.0)
    assert outside_charge(time, current, [], 300e-9) == 0.0
    assert outside_charge(time, current, [], 100e-9) == pytest.approx(1e-10, rel=0.01)


def test_reverse_current_does_not_cancel_a_leak():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 500e-9, 1e-4, -1e-4)
    assert outside_charge(time, current, [], 0.0) == pytest.approx(5e-11, rel=0.01)


def test_garbled_current_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        outside_charge(time, np.full_like(time, np.nan), [], 0.0)
    with pytest.raises(ValueError):
        outside_charge(time, np.zeros_like(time), [], 2e-6)


def bench_pulses(currents, pulses, delay=2e-9, short=None, stop=2.5e-6):
    time = np.arange(0, stop, STEP)
    result = []
    for channel, value in enumerate(currents):
        current = np.zeros_like(time)
        for start, level in pulses:
            length = level * CLOCK_S - (short[1] if short and short[0] == channel and level == 1 else 0)
            current[(time >= start + delay) & (time < start + delay + length)] = value
        result.append(current)
    return time, result


def test_pulse_errors_of_ideal_pulses():
    currents = [2.5e-3 * (1 + 0.001 * n) for n in range(8)]
    time, waves_ = bench_pulses(currents, stimulus.PULSES)
    errors = pulse_errors(time, waves_, currents, stimulus.PULSES)
    assert sorted(errors) == [1, 16]
    assert max(abs(e) for e in errors[1] + errors[16]) < 0.3


def test_pulse_errors_find_a_short_channel_in_either_place():
    currents = [1.25e-3] * 8
    for channel in (0, 7):
        time, waves_ = bench_pulses(currents, stimulus.PULSES, short=(channel, 4e-9))
        errors = pulse_errors(time, waves_, currents, stimulus.PULSES)
        assert errors[1][channel] == pytest.approx(-4.0, abs=0.3)
        assert signed_worst(errors[1]) == errors[1][channel]
        assert abs(signed_worst(errors[16])) < 0.1


def test_pulse_errors_against_a_low_operating_point():
    time, waves_ = bench_pulses([2.5e-3] * 8, stimulus.PULSES)
    errors = pulse_errors(time, waves_, [2.5e-3] * 7 + [2.4e-3], stimulus.PULSES)
    assert errors[16][7] == pytest.approx(100 * (2.5 / 2.4 - 1), abs=0.1)


def test_pulse_errors_reject_garbled_input():
    time, waves_ = bench_pulses([2.5e-3] * 8, stimulus.PULSES)
    with pytest.raises(ValueError):
        pulse_errors(time, waves_, [2.5e-3] * 7, stimulus.PULSES)
    with pytest.raises(ValueError):
        pulse_errors(time, waves_, [2.5e-3] * 8, [(200e-9, 1), (600e-9, 1)])
    with pytest.raises(ValueError):
        pulse_errors(time[:500], [w[:500] for w in waves_], [2.5e-3] * 8, stimulus.PULSES)


def test_spread_over_both_led_sources():
    time, waves_ = bench_pulses([2.5e-3] * 8, stimulus.PULSES)
    short_time, short_waves = bench_pulses([2.5e-3] * 8, stimulus.PULSES, short=(3, 4e-9))
    errors = {1.2: pulse_errors(time, waves_, [2.5e-3] * 8, stimulus.PULSES),
              1.7: pulse_errors(short_time, short_waves, [2.5e-3] * 8, stimulus.PULSES)}
    spread = spread_over_sources(errors, 1)
    assert spread[3] == pytest.approx(4.0, abs=0.3)
    assert max(spread[:3] + spread[4:]) < 0.01
    with pytest.raises(ValueError):
        spread_over_sources({1.2: errors[1.2]}, 1)


# Level-1 edges of one channel: ramps of 1 ns, times in ns after each ON edge
START = 200e-9
STOP = 300e-9
DC = 2.5e-3
PAD = 5e-12


def ramp(time, begin, length=1e-9):
    return np.clip((time - begin) / length, 0.0, 1.0)


def steering(make=(1.0, 1.5), brk=(1.5, 1.0), on_scale=1.0, reverse=None, time=None):
    """Switch currents, LED current, OUT and ID of an ideal channel; make and brk give when the output and dump ramps begin."""
    time = np.arange(0, 500e-9, 0.01e-9) if time is None else time
    on = on_scale * (ramp(time, START + make[0] * 1e-9) - ramp(time, STOP + brk[0] * 1e-9))
    dump = 1.0 - ramp(time, START + make[1] * 1e-9) + ramp(time, STOP + brk[1] * 1e-9)
    led = ramp(time, START + 2e-9) - ramp(time, STOP + 1.5e-9)

    # ID from 1.70 V to 1.95 V with an 80 mV dip at the make edge, OUT from 1.45 V to 1.90 V
    dip = 0.08 * (ramp(time, START + 1e-9, 0.5e-9) - ramp(time, START + 1.5e-9, 0.5e-9))
    node = 1.70 + 0.25 * (ramp(time, START + 2e-9) - ramp(time, STOP + 1.5e-9)) - dip
    out = 1.45 + 0.45 * led
    if reverse is not None:
        out = np.where((time >= START + reverse[0] * 1e-9) & (time < START + reverse[1] * 1e-9), 2.5, out)
    channel = {"led": DC * led, "out": out, "id": node, "output": DC * on, "dump": DC * dump}
    return time, channel


def test_edges_of_make_before_break():
    figures = edge_figures(*steering(), DC, START, STOP, PAD)

    # Both switches carry the full current for 0.5 ns at each edge, so ID gives 0.5 ns of current
    assert figures["q_id_make_pc"] == pytest.approx(-1.25, abs=0.01)
    assert figures["q_id_make_pct"] == pytest.approx(-0.5, abs=0.005)
    assert figures["q_id_break_pc"] == pytest.approx(-1.25, abs=0.01)
    assert figures["overlap_make_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["overlap_break_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["width_err_ns"] == pytest.approx(-0.5, abs=0.01)
    assert figures["id_dip_mv"] == pytest.approx(80.0, abs=0.1)
    assert figures["id_swing_mv"] == pytest.approx(250.0, abs=0.1)
    assert figures["q_pad_pc"] == pytest.approx(2.25, abs=0.001)
    assert figures["i_step_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_gap_reads_negative_and_charges_id():
    figures = edge_figures(*steering(make=(1.5, 0.0), brk=(0.0, 1.5)), DC, START, STOP, PAD)
    assert figures["overlap_make_ns"] == pytest.approx(-0.7, abs=0.01)
    assert figures["overlap_break_ns"] == pytest.approx(-0.7, abs=0.01)
    assert figures["q_id_make_pct"] == pytest.approx(1.5, abs=0.005)
    assert figures["q_id_break_pct"] == pytest.approx(1.5, abs=0.005)


def test_a_current_step_is_not_counted_as_id_charge():
    figures = edge_figures(*steering(on_scale=0.99), DC, START, STOP, PAD)
    assert figures["i_step_pct"] == pytest.approx(-1.0, abs=1e-6)

    # Only the current between the ON edge and the switch's own ramp is counted, a few ns of 1 %
    assert figures["q_id_make_pct"] == pytest.approx(-0.5, abs=0.03)
    assert figures["q_id_break_pct"] == pytest.approx(-0.5, abs=0.03)


def test_reversed_output_current_takes_its_sign_from_the_nodes():
    plain = edge_figures(*steering(), DC, START, STOP, PAD)
    reversed_ = edge_figures(*steering(reverse=(1.0, 1.5)), DC, START, STOP, PAD)

    # From 1.0 to 1.5 ns the output ramps to half the current, 0.125 ns of it, and flows from OUT into ID
    assert reversed_["q_id_make_pct"] - plain["q_id_make_pct"] == pytest.approx(0.25, abs=0.005)
    assert reversed_["overlap_make_ns"] == pytest.approx(plain["overlap_make_ns"])


def test_dip_is_taken_below_the_lower_level():
    time, channel = steering()
    channel["id"] = 3.65 - channel["id"]
    figures = edge_figures(time, channel, DC, START, STOP, PAD)
    assert figures["id_swing_mv"] == pytest.approx(-250.0, abs=0.1)
    assert figures["id_dip_mv"] == pytest.approx(0.0, abs=1e-6)

    # An undershoot below the on-level once ID has fallen to it
    channel["id"] = channel["id"] - 0.03 * (ramp(time, START + 5e-9) - ramp(time, START + 6e-9))
    assert edge_figures(time, channel, DC, START, STOP, PAD)["id_dip_mv"] == pytest.approx(30.0, abs=0.1)


def test_edges_without_a_crossing_raise():
    time, channel = steering()
    stuck = dict(channel, dump=np.full_like(time, DC))
    with pytest.raises(ValueError, match="falling crossing"):
        edge_figures(time, stuck, DC, START, STOP, PAD)
    dark = dict(channel, led=np.zeros_like(time))
    with pytest.raises(ValueError, match="rising crossing"):
        edge_figures(time, dark, DC, START, STOP, PAD)
    late = dict(channel, output=DC * (ramp(time, START + 60e-9) - ramp(time, STOP + 1.5e-9)))
    with pytest.raises(ValueError):
        edge_figures(time, late, DC, START, STOP, PAD)


def test_worst_edges_over_channels():
    channels = [edge_figures(*steering(), DC, START, STOP, PAD),
                edge_figures(*steering(make=(1.5, 0.0), brk=(0.0, 1.5)), DC, START, STOP, PAD)]
    for order in (channels, channels[::-1]):
        worst = worst_edges(order)
        assert worst["overlap_make_ns"] == pytest.approx(1.3, abs=0.01)
        assert worst["overlap_make_min_ns"] == pytest.approx(-0.7, abs=0.01)
        assert worst["overlap_break_min_ns"] == pytest.approx(-0.7, abs=0.01)
        assert worst["q_id_make_pct"] == pytest.approx(1.5, abs=0.005)
        assert worst["id_dip_mv"] == pytest.approx(80.0, abs=0.1)
    with pytest.raises(ValueError):
        worst_edges([])
