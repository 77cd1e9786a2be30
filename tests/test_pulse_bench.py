import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from cleandot import stimulus
from test_exposure import DC, ramp, steering

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pulse_charge", ROOT / "benches" / "pulse_charge.py")
pulse_charge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pulse_charge)


def deck_vectors():
    """Vector names that benches/pulse.sp writes, with its loops unrolled."""
    text = (ROOT / "benches" / "pulse.sp").read_text().replace("\n+", " ")
    single = re.search(r"foreach channel 0 1 2 3 4 5 6 7\n\s*set vectors = \( \$vectors (.*?) \)", text)[1].split()
    double = re.search(r"foreach side a b\n\s*foreach channel 0 1 2 3 4 5 6 7\n\s*set vectors = \( \$vectors (.*?) \)", text)[1].split()
    names = [name.replace("$channel", str(n)) for n in range(8) for name in single]
    names += [name.replace("{$side}", side).replace("{$channel}", str(n)) for side in "ab" for n in range(8) for name in double]
    return names


def test_the_deck_writes_every_vector_the_figures_read():
    written = set(deck_vectors())
    for side in stimulus.SIDES:
        for channel in range(8):
            assert set(pulse_charge.channel_waves({name: name for name in written}, side, channel).values()) <= written
    assert {f"i(vled_{side}{n})" for side in stimulus.SIDES for n in range(8)} <= written


def test_figure_of_each_source_puts_the_source_before_the_unit():
    assert pulse_charge.source_figure("q_id_make_pct", "1v7") == "q_id_make_1v7_pct"
    assert pulse_charge.source_figure("overlap_make_min_ns", "1v2") == "overlap_make_min_1v2_ns"


def run_folder(folder, broken=None):
    """A run folder of ideal channels at both LED sources; broken names a (side, channel) whose dump never lets go."""
    time = np.unique(np.concatenate([np.arange(0, 2500e-9, 1e-9), np.arange(195e-9, 260e-9, 0.02e-9),
                                     np.arange(295e-9, 360e-9, 0.02e-9), [2500e-9]]))
    _, channel = steering(time=time)
    long_pulse = ramp(time, 602e-9) - ramp(time, 2201.5e-9)
    columns = {"time": time}
    log = []
    for side, source in zip(stimulus.SIDES, stimulus.LED_SOURCES_V):
        for n in range(8):
            out = stimulus.side_pins(side, f"OUT{n}").lower()
            columns[f"i(vled_{side}{n})"] = channel["led"] + DC * long_pulse
            columns[f"v({out})"] = channel["out"]
            columns[f"v(xdut_{side}.id{n})"] = channel["id"]
            switch = f"@m.xdut_{side}.xswitch{n}"
            columns[f"{switch}.xswo.{pulse_charge.DEVICE}[id]"] = channel["output"]
            dump = np.full_like(time, DC) if (side, n) == broken else channel["dump"]
            columns[f"{switch}.xswd.{pulse_charge.DEVICE}[id]"] = dump
            log.append(f"point_{side} {source} {n} {DC}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    with open(folder / "pulse.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))


def figures_printed(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_post_prints_the_edge_figures_of_both_sources(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pulse_charge.main([])
    printed = figures_printed(capsys.readouterr().out)
    assert printed["overlap_make_ns"] == pytest.approx(1.3, abs=0.02)
    assert printed["overlap_break_min_1v7_ns"] == pytest.approx(1.3, abs=0.02)
    assert printed["q_id_make_1v2_pct"] == pytest.approx(-0.5, abs=0.01)
    assert printed["width_err_ns"] == pytest.approx(-0.5, abs=0.02)
    assert printed["id_dip_mv"] == pytest.approx(80.0, abs=0.5)
    assert printed["q_pad_pc"] == pytest.approx(2.25, abs=0.01)
    assert "q1_spread_pct" in printed and "out_on_err_mv" not in printed
    each = [{name.replace(f"_{label}_", "_") for name in printed if f"_{label}_" in name} for label in ("1v2", "1v7")]
    assert each[0] == each[1] == {name for name in printed if not re.search("_1v[27]_|spread", name)}


def test_post_stops_on_a_channel_without_an_edge(tmp_path, monkeypatch):
    run_folder(tmp_path, broken=("b", 5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="1.7 V channel 5: no falling crossing"):
        pulse_charge.main([])
