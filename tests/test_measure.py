import numpy as np
import pytest

from cleandot.measure import (average, channel_sigma_pct, crossing, dac_figures, error_pct, integral, minimum, read_raw,
                              read_wrdata, regulation_pct, settle_time, signed_worst, spread_pct, target_errors)


def test_integral_of_a_pulse():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where((time >= 2e-6) & (time < 3e-6), 2.5e-3, 0.0)
    assert integral(time, current, 0, 10e-6) == pytest.approx(2.5e-9, rel=2e-3)
    assert integral(time, current, 2.5e-6, 10e-6) == pytest.approx(1.25e-9, rel=2e-3)


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_outside_the_run_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        integral(time, time, 0.5, 1.5)
    with pytest.raises(ValueError):
        integral(time, time, 0.5, 0.5)


def test_crossings_of_a_triangle():
    time = np.linspace(0, 4, 5)
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossing(time, value, 0.5, 0, 4, rising=True) == pytest.approx(0.25)
    assert crossing(time, value, 0.5, 0, 4, rising=True, last=True) == pytest.approx(2.25)
    assert crossing(time, value, 0.5, 0, 4, rising=False) == pytest.approx(1.75)
    assert crossing(time, value, 0.5, 0, 4, rising=False, last=True) == pytest.approx(3.75)
    assert crossing(time, value, 0.5, 1.5, 4, rising=True) == pytest.approx(2.25)
    assert crossing(time, value, 1.5, 0.5, 1.5, rising=False) == pytest.approx(1.25)


def test_a_missing_crossing_raises():
    time = np.linspace(0, 4, 5)
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing(time, value, 2.5, 0, 4, rising=True)
    with pytest.raises(ValueError, match="no falling crossing"):
        crossing(time, value, 0.5, 0, 1.5, rising=False)
    with pytest.raises(ValueError):
        crossing(time, value, 0.5, 3, 5, rising=True)


def test_crossing_counts_a_sample_at_the_level_once():
    time = np.linspace(0, 2, 3)
    assert crossing(time, [0.0, 1.0, 2.0], 1.0, 0, 2, rising=True) == pytest.approx(1.0)
    assert crossing(time, [2.0, 0.5, 1.0], 1.0, 0, 2, rising=True, last=True) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        crossing(time, [2.0, 1.0, 2.0], 1.0, 0, 2, rising=False)


def test_minimum_includes_the_window_ends():
    time = np.linspace(0, 4, 5)
    value = np.array([3.0, 2.0, 1.0, 2.0, 3.0])
    assert minimum(time, value, 0, 4) == 1.0
    assert minimum(time, value, 0.5, 1.5) == pytest.approx(1.5)
    assert minimum(time, -value, 0, 4) == -3.0


@pytest.mark.parametrize("values, worst", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_signed_worst_in_both_orders(values, worst):
    assert signed_worst(values) == worst


def test_error_and_spread():
    assert error_pct(2.6e-3, 2.5e-3) == pytest.approx(4.0)
    assert error_pct(2.4e-3, 2.5e-3) == pytest.approx(-4.0)
    assert spread_pct([0.99, 1.01, 1.0]) == pytest.approx(2.0)
    assert spread_pct([1.01, 0.99, 1.0]) == pytest.approx(2.0)


def test_channel_sigma():
    currents = 2.5e-3 * np.array([1.01, 0.99, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    expected = 100 * np.std(currents, ddof=1) / currents.mean() / 0.9650
    assert channel_sigma_pct(currents) == pytest.approx(expected)
    assert channel_sigma_pct(currents[::-1]) == pytest.approx(expected)
    assert channel_sigma_pct([2.5e-3] * 8) == 0.0
    with pytest.raises(ValueError):
        channel_sigma_pct(currents[:7])


def test_dac_figures_of_an_ideal_chip_dac():
    currents = [0.8 + 0.025 * code for code in range(16)]
    figures = dac_figures(currents)
    assert figures["span_lo_pct"] == pytest.approx(-20.0)
    assert figures["span_hi_pct"] == pytest.approx(17.5)
    assert figures["step_min_pct"] == pytest.approx(2.5)
    assert figures["step_max_pct"] == pytest.approx(2.5)


def test_dac_figures_catch_a_missing_code_and_a_reversed_dac():
    currents = [0.8 + 0.025 * code for code in range(16)]
    currents[5] = currents[4]
    figures = dac_figures(currents)
    assert figures["step_min_pct"] == pytest.approx(0.0)
    assert figures["step_max_pct"] == pytest.approx(5.0)
    reversed_figures = dac_figures([0.8 + 0.025 * code for code in range(16)][::-1])
    assert reversed_figures["step_min_pct"] < 0
    with pytest.raises(ValueError):
        dac_figures(currents[:15])


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    start = 10e-6
    value = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / 5e-6))
    assert settle_time(time, value, 1.0, 0.01, start) == pytest.approx(5e-6 * np.log(100), rel=1e-3)
    assert settle_time(time, value, 1.0, 0.01, 0.0) == pytest.approx(start + 5e-6 * np.log(100), rel=1e-3)


def test_settle_time_of_a_run_that_never_settles():
    time = np.linspace(0, 100e-6, 1001)
    assert settle_time(time, 0.85 * np.ones_like(time), 1.0, 0.01, 10e-6) is None
    falling = 1.0 + np.where(time > 90e-6, 0.05, 0.0)
    assert settle_time(time, falling, 1.0, 0.01, 10e-6) is None


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time i(vled0)\n 0 1e-3\n 1e-9 2e-3\n 2e-9 3e-3\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "i(vled0)"]
    assert data["i(vled0)"][1] == 2e-3


@pytest.mark.parametrize("text", ["", " time i(vled0)\n 0 1e-3 5\n 1 2 3\n", " time i(vled0)\n 0 abc\n 1 2\n", " time x\n 0 nan\n 1 2\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_raw(tmp_path):
    path = tmp_path / "run.raw"
    head = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    path.write_bytes(head.encode() + np.array([0, 1, 1, 2, 2, 3], dtype="<f8").tobytes())
    data = read_raw(path)
    assert data["v(a)"].tolist() == [1, 2, 3]
    path.write_bytes(head.encode() + np.array([0, 1, 1], dtype="<f8").tobytes())
    with pytest.raises(ValueError):
        read_raw(path)
    path.write_text("Title: t\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        read_raw(path)


def test_target_errors_pass_a_running_state():
    assert target_errors([2.4e-3, 2.6e-3], 2.5e-3, 25.0) == pytest.approx([-4.0, 4.0])


@pytest.mark.parametrize("targets", [[2.5e-3, 1e-6], [1e-6, 2.5e-3], [2.5e-3, 3.2e-3], [3.2e-3, 2.5e-3]])
def test_target_errors_reject_a_stuck_state_in_either_order(targets):
    with pytest.raises(ValueError):
        target_errors(targets, 2.5e-3, 25.0)


@pytest.mark.parametrize("targets", [[], [float("nan")]])
def test_target_errors_reject_garbled_input(targets):
    with pytest.raises(ValueError):
        target_errors(targets, 2.5e-3, 25.0)


def test_regulation_of_a_sloped_source():
    volts = [1.2, 1.45, 1.7]
    assert regulation_pct(volts, [2.51e-3, 2.50e-3, 2.49e-3], 1.45) == pytest.approx(0.8)
    assert regulation_pct(volts, [2.49e-3, 2.50e-3, 2.51e-3], 1.45) == pytest.approx(0.8)


def test_regulation_sees_a_dip_inside_the_sweep():
    assert regulation_pct([1.2, 1.45, 1.7], [2.5e-3, 2.5e-3, 2.0e-3], 1.45) == pytest.approx(20.0)
    assert regulation_pct([1.2, 1.45, 1.7], [2.0e-3, 2.5e-3, 2.5e-3], 1.45) == pytest.approx(20.0)


@pytest.mark.parametrize("volts, currents", [([1.2, 1.7], [2.5e-3, 2.5e-3]), ([1.2, 1.45], [2.5e-3]),
                                             ([1.2, 1.45, 1.7], [2.5e-3, float("nan"), 2.5e-3])])
def test_regulation_rejects_garbled_sweeps(volts, currents):
    with pytest.raises(ValueError):
        regulation_pct(volts, currents, 1.45)
