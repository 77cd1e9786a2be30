import subprocess
import sys

import pytest

from cleandot.trim import TrimError, chip_code, chip_current, chip_trim, main


def test_mid_code_at_nominal():
    assert chip_code(2.5e-3, "high") == 8
    assert chip_code(1.25e-3, "low") == 8


def test_ends_of_the_range():
    assert chip_code(2.5e-3 * 36 / 43, "high") == 15
    assert chip_code(2.5e-3 * 36 / 28, "high") == 0


def test_direction_of_the_correction():
    # a high current needs a lower code, a low current a higher one
    assert chip_code(2.6e-3, "high") == 7
    assert chip_code(2.38e-3, "high") == 10


def test_range_sets_the_nominal():
    assert chip_code(1.30e-3, "low") == 7
    assert chip_code(2.60e-3, "high") == 7


@pytest.mark.parametrize("measured, range_name", [
    (2.5e-3, "low"), (1.25e-3, "high"), (2.31, "high"), (2.5e-3 * 36 / 43 * 0.98, "high"), (2.5e-3 * 36 / 28 * 1.02, "high"),
])
def test_current_out_of_reach_raises(measured, range_name):
    with pytest.raises(TrimError, match="outside the chip DAC's reach"):
        chip_trim(measured, range_name)


def test_edges_of_the_reach():
    # half a step past code 15 or code 0 is still trimmed, to within that half step
    low = 2.5e-3 / (43 / 36 + 0.99 / 72)
    high = 2.5e-3 / (28 / 36 - 0.99 / 72)
    assert chip_trim(low, "high")[0] == 15
    assert chip_trim(high, "high")[0] == 0
    assert abs(chip_trim(low, "high")[1]) <= 100 * 0.5 * low / 36 / 2.5e-3
    assert abs(chip_trim(high, "high")[1]) <= 100 * 0.5 * high / 36 / 2.5e-3


def test_expected_residual():
    code, residual = chip_trim(2.31e-3, "high")
    assert code == 11
    assert residual == pytest.approx(100 * (2.31e-3 * 39 / 36 / 2.5e-3 - 1))


def test_dac_law():
    assert chip_current(1.0, 8) == pytest.approx(1.0)
    assert chip_current(1.0, 0) == pytest.approx(28 / 36)
    assert chip_current(1.0, 15) == pytest.approx(43 / 36)
    assert chip_current(1.0, 9) - chip_current(1.0, 8) == pytest.approx(1 / 36)


@pytest.mark.parametrize("bad", [-2.5e-3, 0.0, float("nan"), float("inf")])
def test_bad_current_raises(bad):
    with pytest.raises(ValueError):
        chip_code(bad, "high")


def test_unknown_range_raises():
    with pytest.raises(ValueError):
        chip_code(2.5e-3, "medium")


def run(*args):
    return subprocess.run([sys.executable, "-m", "cleandot.trim", *args], capture_output=True, text=True)


def test_command_prints_the_code():
    result = run("chip", "--measured", "2.31e-3", "--range", "high")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "11"
    assert lines[1] == "expected_residual_pct = 0.100"


@pytest.mark.parametrize("measured", ["2.31", "1.9e-3", "3.4e-3"])
def test_command_rejects_a_current_out_of_reach(measured):
    result = run("chip", "--measured", measured, "--range", "high")
    assert result.returncode != 0
    assert "outside the chip DAC's reach" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("args", [
    ["chip", "--range", "high"],
    ["chip", "--measured", "-1e-3", "--range", "high"],
    ["chip", "--measured", "abc", "--range", "high"],
    ["chip", "--measured", "2.5e-3", "--range", "medium"],
    ["chip", "--measured", "2.5e-3"],
])
def test_command_rejects_bad_input(args):
    result = run(*args)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""
