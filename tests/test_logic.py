import importlib.util
from pathlib import Path

import pytest

from cleandot.logic import ReportError, counts, figures, route_violations, worst_slack

RTL_LOG = "cycle 0: 0 pulses, 0 resets, 0 failures, strobe 1 in 2\nfailure: cycle 3: ON 1 model 0\nchecked = 14327\nfailures = 2\n"
RESET_LOG = "power-up: 13 of 13 output bits unknown\nunknown_before_reset = 13\nunknown_after_reset = 0\n"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, Path(__file__).parents[1] / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_counts_known_answer():
    assert counts(RTL_LOG, ["checked", "failures"]) == {"checked": 14327, "failures": 2}


@pytest.mark.parametrize("text", [
    "checked = 14327\n",
    "checked = 14327\nfailures = two\n",
    "checked = 14327\nfailures = 2 3\n",
    "checked = 14327\nfailures = \n",
    "checked = 14327\nfailures = 2\nfailures = 0\n",
    "checked = 14327\nfailures = -1\n",
])
def test_counts_refuse_missing_garbled_repeated_and_negative(text):
    with pytest.raises(ReportError):
        counts(text, ["checked", "failures"])


def test_figures_refuse_a_value_that_is_not_finite():
    with pytest.raises(ReportError):
        figures("slack = nan\n", ["slack"], float)


def test_route_violations_add_drc_and_antenna():
    report = "  violation type: Short\n    srcs: net1 net2\n  violation type: Metal Spacing\n    srcs: net3\n"
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    assert route_violations(metrics, report) == 3
    clean = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert route_violations(clean, "") == 0


@pytest.mark.parametrize("metrics, report", [
    ({"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 0}, ""),
    ({"detailedroute__route__drc_errors": 0}, ""),
    ({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}, ""),
    ({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": None}, ""),
])
def test_route_violations_refuse_a_mismatch_or_a_missing_count(metrics, report):
    with pytest.raises(ReportError):
        route_violations(metrics, report)


def test_worst_slack_reads_and_refuses_an_unconstrained_design():
    assert worst_slack("setup_slack_ns = 8.5282\n", "setup_slack_ns") == pytest.approx(8.5282)
    assert worst_slack("hold_slack_ns = -0.0150\n", "hold_slack_ns") == pytest.approx(-0.015)
    with pytest.raises(ReportError):
        worst_slack("setup_slack_ns = 1.0000000433293989e+39\n", "setup_slack_ns")
    with pytest.raises(ReportError):
        worst_slack("setup_slack_ns = INF\n", "hold_slack_ns")


def test_rtl_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    bench = load_bench("rtl")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run", lambda command, folder, log: RESET_LOG if "reset" in log else RTL_LOG)
    bench.main()
    printed = capsys.readouterr().out
    assert "failures = 2\nchecked = 14327\nunknown_before_reset = 13\nunknown_after_reset = 0\n" in printed


@pytest.mark.parametrize("rtl_log, reset_log", [
    (RTL_LOG.replace("checked = 14327\n", ""), RESET_LOG),
    (RTL_LOG, RESET_LOG.replace("unknown_after_reset = 0", "unknown_after_reset = x")),
    (RTL_LOG, RESET_LOG.replace("unknown_before_reset = 13", "unknown_before_reset = 0")),
])
def test_rtl_bench_stops_on_a_missing_garbled_or_empty_result(tmp_path, monkeypatch, rtl_log, reset_log):
    bench = load_bench("rtl")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run", lambda command, folder, log: reset_log if "reset" in log else rtl_log)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code not in (0, None)


def test_rtl_bench_stops_when_a_tool_fails(tmp_path):
    bench = load_bench("rtl")
    with pytest.raises(SystemExit):
        bench.run(["false"], tmp_path, "tool.log")
