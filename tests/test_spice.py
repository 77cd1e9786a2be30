import subprocess

import pytest

from cleandot import spice
from cleandot.spice import SimulationError, chip_code, code_lines, header, range_flag, rows


def test_header_sets_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* slow\n.include models.spice\n.temp 0\n.param vdd=3.0\n.param vddl=1.62\n")
    text = header(path, temp=85, vdd=3.6)
    assert ".temp 85\n" in text and ".param vdd=3.6\n" in text
    assert ".param vddl=1.62\n" in text
    assert ".temp 0" not in text and "vdd=3.0" not in text


def test_header_without_the_line_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* slow\n.param vdd=3.0\n")
    with pytest.raises(SimulationError):
        header(path, temp=27)


def test_rows_read_numbers_and_fail_when_missing():
    output = "code 0 1e-3 2e-3\nnoise\ncode 1 1.1e-3 2.1e-3\n"
    assert rows(output, "code") == [[0.0, 1e-3, 2e-3], [1.0, 1.1e-3, 2.1e-3]]
    with pytest.raises(SimulationError):
        rows(output, "hold")
    with pytest.raises(ValueError):
        rows("code 0 abc\n", "code")


def test_chip_code_comes_from_the_trim_module():
    # Code n gives the measured current times (28 + n)/36, so 2.31 mA needs 36 x 2.5/2.31 - 28 = 10.96, code 11
    assert chip_code(2.31e-3, "high") == 11
    assert chip_code(2.5e-3, "high") == 8
    with pytest.raises(SimulationError):
        chip_code(float("nan"), "high")


@pytest.mark.parametrize("stdout", ["", "twelve\n", "16\n", "residual 0.4 %\n12\n"])
def test_chip_code_rejects_a_garbled_answer(monkeypatch, stdout):
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout, ""))
    with pytest.raises(SimulationError):
        chip_code(2.5e-3, "high")


def test_range_flag_reads_integers_and_floats():
    assert [range_flag(text) for text in ("0", "1", "0.0", "1.0")] == [0, 1, 0, 1]
    for text in ("0.5", "2", "high"):
        with pytest.raises(ValueError):
            range_flag(text)


@pytest.mark.parametrize("log", ["Warning : Nodeset on non-existent node - xdut.x1.n, ignored\n",
                                 "Warning from checkvalid: vector xdut.x1.n is not available or has zero length.\n",
                                 "Error: no such vector\n"])
def test_run_fails_on_a_missing_node(tmp_path, monkeypatch, log):
    def fake(command, cwd, stdout, stderr, timeout):
        stdout.write(log)
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(spice.subprocess, "run", fake)
    with pytest.raises(SimulationError):
        spice.run(tmp_path, "probe", "probe\n.end\n")


def test_code_lines_set_each_bit_from_the_lowest():
    assert code_lines(["ect0", "ect1", "ect2", "ect3"], 13) == (
        "alter @ect0[gain] = 1\nalter @ect1[gain] = 0\nalter @ect2[gain] = 1\nalter @ect3[gain] = 1\n")


def test_run_can_refuse_a_transient_operating_point(tmp_path, monkeypatch):
    def fake(command, cwd, stdout, stderr, timeout):
        stdout.write("Warning: source stepping failed\nNote: Transient op started\ncode 0 1e-3\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(spice.subprocess, "run", fake)
    assert "code 0" in spice.run(tmp_path, "probe", "probe\n.end\n")
    with pytest.raises(SimulationError):
        spice.run(tmp_path, "probe", "probe\n.end\n", transient_op=False)
