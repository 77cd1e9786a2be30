import dataclasses
import importlib.util
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cleandot import model

BENCHES = Path(__file__).parent.parent / "benches"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def with_range(params, range_hi, **changes):
    side = dataclasses.replace(params.range(range_hi), **changes)
    return dataclasses.replace(params, **{"high" if range_hi else "low": side})


# Known answers

def test_nominal_channel_at_mid_codes():
    params = model.nominal_parameters()
    iref = 4 * 20e-6
    assert model.reference_current(params, 8, 1, 3.3) == pytest.approx(iref, rel=1e-12)
    assert model.channel_current(params, 8, 8, 1, 3.3, 1.45) == pytest.approx(iref * 125 / 4, rel=1e-6)
    assert model.saturated_current(params, 8, 8, 0, 3.3) == pytest.approx(iref / 2 * 125 / 4, rel=1e-12)
    # the low range leaves 0.26 V more headroom, worth 0.1 % through the output conductance
    assert model.channel_current(params, 8, 8, 0, 3.3, 1.45) == pytest.approx(iref / 2 * 125 / 4, rel=1.5e-3)


def test_nominal_channel_at_pixel_code_0():
    params = model.nominal_parameters()
    mid = model.channel_current(params, 8, 8, 1, 3.3, 1.45)
    assert model.saturated_current(params, 8, 0, 1, 3.3) / model.saturated_current(params, 8, 8, 1, 3.3) == pytest.approx(109 / 125, rel=1e-12)
    # the lower current leaves 70 mV more headroom, worth 0.025 % through the output conductance
    assert model.channel_current(params, 8, 0, 1, 3.3, 1.45) / mid == pytest.approx(109 / 125, rel=5e-4)


def test_chip_dac_law():
    params = model.nominal_parameters()
    mid = model.reference_current(params, 8, 1, 3.3)
    assert model.reference_current(params, 0, 1, 3.3) / mid == pytest.approx(28 / 36)
    assert model.reference_current(params, 15, 1, 3.3) / mid == pytest.approx(43 / 36)
    assert model.reference_current(params, 1, 1, 3.3) / mid == pytest.approx(29 / 36)


def test_each_trim_bit_has_its_weight():
    params = model.nominal_parameters()
    base = model.saturated_current(params, 8, 0, 1, 3.3)
    unit = base / 109
    for bit, units in enumerate((2, 4, 8, 16)):
        assert model.saturated_current(params, 8, 1 << bit, 1, 3.3) - base == pytest.approx(units * unit, rel=1e-9)


def test_headroom_knee_and_supply():
    params = model.nominal_parameters()
    mid = model.channel_current(params, 8, 8, 1, 3.3, 1.45)
    assert model.channel_current(params, 8, 8, 1, 3.0, 2.4) < 0.9 * mid
    assert model.channel_current(params, 8, 8, 1, 3.3, 3.3) == 0.0
    assert model.channel_current(params, 8, 8, 1, 3.6, 1.45) > mid
    assert model.knee(0.0, 0.125, 1.3) == 0.0
    assert model.knee(1.3, 0.125, 1.3) == pytest.approx(1.0, abs=1e-8)


def test_solved_current_meets_its_own_headroom():
    params = model.nominal_parameters()
    current = model.channel_current(params, 8, 15, 1, 3.0, 1.7)
    headroom = 3.0 - model.id_voltage(params, 1, current, 1.7)
    assert current == pytest.approx(model.saturated_current(params, 8, 15, 1, 3.0) * model.headroom_factor(params, 1, headroom), rel=1e-10)


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, "8"])
def test_bad_codes_raise(code):
    params = model.nominal_parameters()
    with pytest.raises(ValueError):
        model.channel_current(params, 8, code, 1, 3.3, 1.45)
    with pytest.raises(ValueError):
        model.channel_current(params, code, 8, 1, 3.3, 1.45)


def test_bad_range_raises():
    with pytest.raises(ValueError):
        model.channel_current(model.nominal_parameters(), 8, 8, 2, 3.3, 1.45)


# Pixel law

def test_pixel_law_shape():
    law = model.pixel_law()
    assert law.shape == (16,)
    assert law[8] == 1.0
    assert np.all(np.diff(law) > 0)
    assert law[0] == pytest.approx(109 / 125, rel=1e-3)
    assert law[15] == pytest.approx(139 / 125, rel=1e-3)
    assert np.diff(law) == pytest.approx(np.full(15, 2 / 125), rel=1e-2)


def test_pixel_law_follows_the_trim_gain():
    params = with_range(model.nominal_parameters(), 1, trim_gain=0.5)
    law = model.pixel_law(params)
    assert law[0] == pytest.approx(109 / 117, rel=1e-3)


# Mismatch

def test_mismatch_sigma_scales_with_units():
    params = model.nominal_parameters()
    chips = model.draw_mismatch(params, 1, np.random.default_rng(7), chips=4000, channels=2)
    unit = params.high.source_unit_sigma_pct / 100
    dac = params.high.dac_unit_sigma_pct / 100
    channels = [channel for chip in chips for channel in chip]
    main = np.std([channel.main for channel in channels])
    assert main == pytest.approx(unit / math.sqrt(109), rel=0.05)
    for bit, units in enumerate((2, 4, 8, 16)):
        assert np.std([channel.trim[bit] for channel in channels]) == pytest.approx(unit / math.sqrt(units), rel=0.05)
    assert np.std([chip[0].master for chip in chips]) == pytest.approx(unit / 2, rel=0.05)
    assert np.std([chip[0].dac_fixed for chip in chips]) == pytest.approx(dac / math.sqrt(28), rel=0.05)
    assert np.std([chip[0].dac_bits[0] for chip in chips]) == pytest.approx(dac, rel=0.05)
    assert np.std([chip[0].vtoi for chip in chips]) == pytest.approx(params.high.vtoi_sigma_pct / 100, rel=0.05)


def test_channels_of_a_chip_share_the_chain():
    chips = model.draw_mismatch(model.nominal_parameters(), 0, np.random.default_rng(3), chips=2, channels=8)
    for chip in chips:
        assert len({(channel.vtoi, channel.master, channel.dac_fixed) for channel in chip}) == 1
        assert len({channel.main for channel in chip}) == 8
    assert chips[0][0].master != chips[1][0].master


def test_errors_move_the_current():
    params = model.nominal_parameters()
    plain = model.saturated_current(params, 8, 8, 1, 3.3)
    errors = model.ChannelErrors(master=0.01, main=0.02, trim=(0.0, 0.0, 0.0, -0.04))
    expected = plain * (109 * 1.02 + 16 * 0.96) / 125 / 1.01
    assert model.saturated_current(params, 8, 8, 1, 3.3, errors) == pytest.approx(expected, rel=1e-12)


def test_group_sigma():
    assert model.group_sigma(1.0, 4) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        model.group_sigma(1.0, 0)


# Pulse charge

def test_edge_charge_of_every_level():
    params = dataclasses.replace(model.nominal_parameters(), edge_delay_s=0.2e-9, edge_charge_c=-0.3e-12)
    current = 2.5e-3
    for level in range(1, 17):
        charge = model.pulse_charge(params, level, current)
        assert charge - level * 100e-9 * current == pytest.approx(0.2e-9 * current - 0.3e-12, rel=1e-9)
    assert model.pulse_charge(params, 1, current) == pytest.approx(250e-12 + 0.5e-12 - 0.3e-12)


@pytest.mark.parametrize("level", [0, 17, 1.0])
def test_bad_level_raises(level):
    with pytest.raises(ValueError):
        model.pulse_charge(model.nominal_parameters(), level, 2.5e-3)


# Fits

def test_fit_gains_known_answer():
    gains = model.fit_gains(20e-6, 80e-6 * 1.01, 1.01 * 20e-6 * 109 * 1.02, 1.01 * 20e-6 * (109 * 1.02 + 16 * 0.98))
    assert gains["iref0_a"] == 20e-6
    assert gains["dac_gain"] == pytest.approx(1.01)
    assert gains["main_gain"] == pytest.approx(1.02)
    assert gains["trim_gain"] == pytest.approx(0.98)


def test_fit_gains_refuses_an_unbiased_chain():
    with pytest.raises(ValueError):
        model.fit_gains(20e-6, 80e-6, 2.5e-3, 2.18e-3)
    with pytest.raises(ValueError):
        model.fit_gains(0.0, 80e-6, 2.18e-3, 2.5e-3)


def test_fit_slope_in_both_orders():
    assert model.fit_slope(0.8, 0.99, 1.6, 1.01, 1.0) == pytest.approx(0.025)
    assert model.fit_slope(1.6, 1.01, 0.8, 0.99, 1.0) == pytest.approx(0.025)
    with pytest.raises(ValueError):
        model.fit_slope(1.0, 1.0, 1.0, 2.0, 1.0)


def test_fit_knee_recovers_its_own_curve():
    reference, headroom_v, slope = 2.44e-3, 1.3, 0.004
    points = [(h, reference * (1 + slope * (h - headroom_v)) * model.knee(h, 0.12, 1.35)) for h in (0.25, 0.1)]
    fitted = model.fit_knee(points, reference, headroom_v, slope)
    assert fitted["knee_v"] == pytest.approx(0.12, rel=1e-9)
    assert fitted["knee_power"] == pytest.approx(1.35, rel=1e-9)


def test_fit_knee_needs_a_knee():
    with pytest.raises(ValueError):
        model.fit_knee([(0.1, 2.44e-3), (0.25, 2.44e-3)], 2.44e-3, 1.3, 0.0)
    with pytest.raises(ValueError):
        model.fit_knee([(0.1, 1.0e-3)], 2.44e-3, 1.3, 0.0)


def test_fit_edge_in_both_orders():
    delay, charge = 0.15e-9, -0.3e-12
    pulses = [(current, (100e-9 + delay) * current + charge) for current in (2.44e-3, 1.22e-3)]
    for order in (pulses, pulses[::-1]):
        fitted = model.fit_edge(order)
        assert fitted["edge_delay_s"] == pytest.approx(delay, rel=1e-6)
        assert fitted["edge_charge_c"] == pytest.approx(charge, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_edge([(2.44e-3, 244e-12), (2.44e-3, 245e-12)])


# Parameter files

def test_parameters_round_trip(tmp_path):
    params = with_range(model.nominal_parameters(), 0, switch_ohm=31.5)
    path = tmp_path / "parameters.json"
    model.save_parameters(params, path)
    assert model.load_parameters(path) == params


def garbled(data):
    cases = []
    missing = json.loads(json.dumps(data))
    del missing["high"]["knee_v"]
    cases.append(missing)
    extra = json.loads(json.dumps(data))
    extra["low"]["gain"] = 1.0
    cases.append(extra)
    text = json.loads(json.dumps(data))
    text["high"]["iref0_a"] = "20u"
    cases.append(text)
    negative = json.loads(json.dumps(data))
    negative["low"]["iref0_a"] = -1e-5
    cases.append(negative)
    wrong = json.loads(json.dumps(data))
    wrong["format"] = "cleandot-model-0"
    cases.append(wrong)
    return cases


def test_garbled_parameter_files_fail(tmp_path):
    data = model.parameters_to_dict(model.nominal_parameters())
    for index, case in enumerate(garbled(data)):
        path = tmp_path / f"case{index}.json"
        path.write_text(json.dumps(case))
        with pytest.raises(ValueError):
            model.load_parameters(path)
    for index, text in enumerate(['{"format": "cleandot-model-1", "high": {', '{"high": NaN}', "[]"]):
        path = tmp_path / f"text{index}.json"
        path.write_text(text)
        with pytest.raises(ValueError):
            model.load_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.load_parameters(tmp_path / "none.json")


# Uniformity record, with a stand-in for the trim tool

def nearest_codes(outputs, law):
    """Stand-in trim: every output brought nearest to the median output."""
    target = float(np.median(list(outputs.values())))
    codes = {key: int(np.argmin(np.abs(value * np.asarray(law) - target))) for key, value in outputs.items()}
    return SimpleNamespace(codes=codes, before_pct=0.0, after_pct=0.0, warnings=[])


def test_nonuniformity_known_answer():
    uniformity = load_bench("uniformity")
    assert uniformity.nonuniformity_pct([0.9, 1.1, 1.0]) == pytest.approx(20.0)
    assert uniformity.nonuniformity_pct([1.1, 0.9]) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        uniformity.nonuniformity_pct([1.0])
    with pytest.raises(ValueError):
        uniformity.nonuniformity_pct([1.0, float("nan")])


def test_uniformity_record_with_a_stand_in():
    uniformity = load_bench("uniformity")
    before, after, result = uniformity.record(model.nominal_parameters(), np.random.default_rng(uniformity.SEED), nearest_codes)
    assert len(result.codes) == 192
    assert before == pytest.approx(16.9369, abs=1e-3)
    assert after == pytest.approx(1.7298, abs=1e-3)


def test_uniformity_record_with_the_trim_tool():
    # The same draw as uniformity_192 of the sign-off record (1.6298 %), so a halved or doubled result fails
    uniformity = load_bench("uniformity")
    before, after, result = uniformity.record(model.nominal_parameters(), np.random.default_rng(uniformity.SEED), uniformity.pixel_codes)
    assert not result.warnings
    assert before == pytest.approx(16.9369, abs=1e-3)
    assert after == pytest.approx(1.6298, abs=1e-3)


def test_uniformity_refuses_a_code_out_of_range():
    uniformity = load_bench("uniformity")

    def broken(outputs, law):
        return SimpleNamespace(codes={key: 16 for key in outputs}, before_pct=0.0, after_pct=0.0, warnings=[])

    with pytest.raises(ValueError):
        uniformity.record(model.nominal_parameters(), np.random.default_rng(1), broken)


# Model bench helpers

def test_alternate_supply_stays_in_range():
    bench = load_bench("model")
    assert bench.alternate_supply(3.3) == 3.6
    assert bench.alternate_supply(3.0) == 3.3
    assert bench.alternate_supply(3.6) == 3.3


def test_compare_reports_the_model_against_the_transistors():
    bench = load_bench("model")
    params = model.nominal_parameters()
    currents = {code: [model.channel_current(params, 8, code, 1, 3.3, 1.45) * (1.0 + 0.001 * channel) for channel in range(8)]
                for code in range(16)}
    result = bench.compare(params, currents, 3.3)
    assert len(result) == 128
    worst = max(abs(error) for *_, error in result)
    assert worst == pytest.approx(100 * (1 / 1.007 - 1) * -1, rel=1e-6)
    currents[3][5] = 0.0
    with pytest.raises(SystemExit):
        bench.compare(params, currents, 3.3)


# Parameter table script

def load_script():
    spec = importlib.util.spec_from_file_location("model_parameters", BENCHES.parent / "scripts" / "model_parameters.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_pixel(path, lines, header="code,channel,transistor_a,model_a"):
    path.write_text(header + "\n" + "".join(f"{line}\n" for line in lines))
    return path


def full_table():
    return [f"{code},{channel},2.5e-3,2.5e-3" for code in range(16) for channel in range(8)]


def test_pixel_file_and_its_worst_error(tmp_path):
    script = load_script()
    lines = full_table()
    lines[3] = "0,3,2.5e-3,2.5125e-3"
    lines[100] = "12,4,2.5e-3,2.4825e-3"
    table = script.read_pixel(write_pixel(tmp_path / "pixel.csv", lines))
    assert len(table) == 128
    assert script.worst_error_pct(table) == pytest.approx(0.7)
    lines[3], lines[100] = "0,3,2.5e-3,2.4825e-3", "12,4,2.5e-3,2.5125e-3"
    assert script.worst_error_pct(script.read_pixel(write_pixel(tmp_path / "swapped.csv", lines))) == pytest.approx(0.7)


def test_garbled_pixel_files_fail(tmp_path):
    script = load_script()
    cases = [
        write_pixel(tmp_path / "header.csv", full_table(), header="code,channel,model_a,transistor_a"),
        write_pixel(tmp_path / "short.csv", full_table()[:-1]),
        write_pixel(tmp_path / "twice.csv", full_table()[:-1] + ["0,0,2.5e-3,2.5e-3"]),
        write_pixel(tmp_path / "text.csv", full_table()[:-1] + ["15,7,2.5mA,2.5e-3"]),
        write_pixel(tmp_path / "zero.csv", full_table()[:-1] + ["15,7,0,2.5e-3"]),
    ]
    for path in cases:
        with pytest.raises(ValueError):
            script.read_pixel(path)


def test_logged_figure_is_read_once(tmp_path):
    script = load_script()
    log = tmp_path / "command.log"
    log.write_text("running sweep.sp\npix_err_pct = 0.1597\n")
    assert script.logged_figure(log) == pytest.approx(0.1597)
    log.write_text("pix_err_pct = 0.1\npix_err_pct = 0.2\n")
    with pytest.raises(ValueError):
        script.logged_figure(log)
    log.write_text("running sweep.sp\n")
    with pytest.raises(ValueError):
        script.logged_figure(log)
