import subprocess
import sys

import pytest

from cleandot.trim import chip_code, chip_current, main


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
    # the low range's nominal is half, so a factor of two moves the code to the end
    assert chip_code(2.5e-3, "low") == 0
    assert chip_code(1.25e-3, "high") == 15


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
    assert result.stdout.strip() == "11"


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
