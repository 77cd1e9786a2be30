import subprocess
import sys
from pathlib import Path

import pytest

from cleandot.model import pixel_law
from cleandot.trim import TrimError, nonuniformity_pct, pixel_codes, read_outputs

CASES = Path(__file__).parent / "cases" / "pixels"
LAW = [(109 + 2 * code) / 125 for code in range(16)]


def run(*args):
    return subprocess.run([sys.executable, "-m", "cleandot.trim", *args], capture_output=True, text=True)


def test_nonuniformity_known_answer():
    assert nonuniformity_pct([0.9, 1.1]) == pytest.approx(20.0)
    assert nonuniformity_pct([1.0, 1.0, 1.0]) == 0.0


def test_nonuniformity_in_both_orders():
    assert nonuniformity_pct([0.95, 1.02, 1.07]) == nonuniformity_pct([1.07, 1.02, 0.95])


@pytest.mark.parametrize("name", ["known.csv", "known_reversed.csv"])
def test_known_answer(name):
    result = pixel_codes(read_outputs(CASES / name), LAW)
    assert result.codes == {0: 8, 1: 0, 2: 15}
    assert result.after_pct == pytest.approx(0.0, abs=1e-3)
    assert result.before_pct == pytest.approx(nonuniformity_pct([1.0, 125 / 109, 125 / 139]), abs=1e-3)
    assert result.warnings == []


def test_unequal_values_in_both_orders():
    forward = pixel_codes(read_outputs(CASES / "eight.csv"), LAW)
    backward = pixel_codes(read_outputs(CASES / "eight_reversed.csv"), LAW)
    assert forward == backward
    assert forward.before_pct == pytest.approx(nonuniformity_pct([0.93, 1.07]))
    assert forward.after_pct < 2.0
    assert forward.codes[4] > forward.codes[3]


def test_search_finds_the_least_nonuniformity():
    outputs = read_outputs(CASES / "eight.csv")
    result = pixel_codes(outputs, LAW)

    # every common level on a fine grid does no better
    for step in range(400):
        level = 0.80 + step * 0.001
        codes = {n: min(range(16), key=lambda c: abs(y * LAW[c] - level)) for n, y in outputs.items()}
        assert nonuniformity_pct(outputs[n] * LAW[c] for n, c in codes.items()) >= result.after_pct - 1e-9


def test_out_of_reach_channel_gets_its_best_code_and_a_warning():
    result = pixel_codes(read_outputs(CASES / "out_of_reach.csv"), LAW)
    assert result.codes[1] == 15
    assert 1 in result.warnings


def test_bad_law_raises():
    with pytest.raises(TrimError):
        pixel_codes({0: 1.0}, LAW[:15])


@pytest.mark.parametrize("name", [
    "empty", "header_only", "no_header", "missing_column", "short_row", "not_a_number", "zero", "negative",
    "nan", "infinite", "duplicate", "missing_channel", "bad_channel",
])
def test_garbled_file_raises(name):
    with pytest.raises(TrimError):
        read_outputs(CASES / f"{name}.csv")


def test_command_prints_codes_in_channel_order():
    result = run("pixels", str(CASES / "eight_reversed.csv"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines[:8]] == [str(n) for n in range(8)]
    expected = pixel_codes(read_outputs(CASES / "eight.csv"), pixel_law()).codes
    assert [int(line.split()[1]) for line in lines[:8]] == [expected[n] for n in range(8)]
    assert lines[8].startswith("nonuniformity_before_pct = ")
    assert lines[9].startswith("nonuniformity_after_pct = ")
    assert float(lines[8].split("=")[1]) == pytest.approx(nonuniformity_pct([0.93, 1.07]), abs=1e-3)
    assert len(lines) == 10


@pytest.mark.parametrize("name", ["known.csv", "known_reversed.csv"])
def test_command_known_answer(name):
    result = run("pixels", str(CASES / name))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:3] == ["0 8", "1 0", "2 15"]


def test_command_warns_of_a_channel_out_of_reach():
    result = run("pixels", str(CASES / "out_of_reach.csv"))
    assert result.returncode == 0
    assert "channel 1" in result.stderr
    assert result.stdout.splitlines()[1] == "1 15"


@pytest.mark.parametrize("name", [
    "empty", "header_only", "no_header", "missing_column", "short_row", "not_a_number", "zero", "negative",
    "nan", "infinite", "duplicate", "missing_channel", "bad_channel", "does_not_exist",
])
def test_command_rejects_a_garbled_file(name):
    result = run("pixels", str(CASES / f"{name}.csv"))
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""
