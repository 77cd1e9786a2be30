import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("chain", Path(__file__).parent.parent / "benches" / "chain.py")
chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain)


def test_nominal_chain_has_no_error():
    result = chain.figures(20e-6, 80e-6, 2.5e-3, 0.0, 20e-6, 20e-6, "high")
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in result.values())


def test_shares_of_a_known_chain():
    # IREF0 1 % low, chip DAC 2 % high, copy 0.5 % high, low range
    iref0 = 10e-6 * 0.99
    iref = iref0 * 4 * 1.02
    channel = iref * 125 / 4
    result = chain.figures(iref0, iref, channel, 1.5e-3, 9.9e-6, 9.9e-6 * 1.005, "low")
    assert result["iref0_pct"] == pytest.approx(-1.0)
    assert result["dac_pct"] == pytest.approx(2.0)
    assert result["mirror_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["total_pct"] == pytest.approx(100 * (0.99 * 1.02 - 1))
    assert result["offset_mv"] == pytest.approx(1.5)
    assert result["turnaround_pct"] == pytest.approx(0.5)


def test_copy_against_diode_in_both_orders():
    low = chain.figures(20e-6, 80e-6, 2.5e-3, 0.0, 20e-6, 19.9e-6, "high")["turnaround_pct"]
    high = chain.figures(20e-6, 80e-6, 2.5e-3, 0.0, 19.9e-6, 20e-6, "high")["turnaround_pct"]
    assert low == pytest.approx(-0.5)
    assert high == pytest.approx(100 * (20 / 19.9 - 1))


def test_unbiased_chain_fails():
    with pytest.raises(ValueError):
        chain.figures(0.0, 80e-6, 2.5e-3, 0.0, 20e-6, 20e-6, "high")


def test_parse_reads_one_result_line():
    output = "noise\nchain 2e-05 8e-05 0.0025 0.001 2e-05 2.01e-05\nmore\n"
    assert chain.parse(output) == [2e-05, 8e-05, 0.0025, 0.001, 2e-05, 2.01e-05]


@pytest.mark.parametrize("output", [
    "",
    "chain 2e-05 8e-05 0.0025 0.001 2e-05\n",
    "chain 2e-05 8e-05 0.0025 0.001 2e-05 abc\n",
    "chain 1 2 3 4 5 6\nchain 1 2 3 4 5 6\n",
])
def test_parse_rejects_garbled_output(output):
    with pytest.raises((SystemExit, ValueError)):
        chain.parse(output)
