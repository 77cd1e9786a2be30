import numpy as np
import pytest

from cleandot import CLOCK_S, stimulus
from cleandot.exposure import dc_currents, excursion, figures, supply_overhead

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
