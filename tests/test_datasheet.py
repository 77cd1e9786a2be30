import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CASE = ROOT / "tests" / "cases" / "datasheet" / "runs"
CORNERS = ["tt", "slow", "fast"]


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(CASE, copy)
    return copy


def png_metadata(path):
    from PIL import Image
    with Image.open(path) as image:
        return dict(image.info)


# Readers

def test_min_typ_max_of_known_values():
    table = datasheet.characteristics(datasheet.read_values(CASE / "signoff" / "values.csv"))
    assert list(table) == ["untrimmed_mid", "loop_phase_margin", "trimmed_mismatch", "supply_current"]

    untrimmed = table["untrimmed_mid"]
    assert (untrimmed["min"], untrimmed["max"], untrimmed["unit"]) == (-14.2, 13.1, "%")
    assert datasheet.typical_text(untrimmed) == "-2.5 to -2.1"

    # Least first in one row and greatest first in the other
    loop = table["loop_phase_margin"]
    assert (loop["min"], loop["max"]) == (64.9, 72.8)
    assert datasheet.typical_text(loop) == "69.4"
    mismatch = table["trimmed_mismatch"]
    assert (mismatch["min"], mismatch["max"]) == (-1.93, 0.5)
    assert datasheet.typical_text(mismatch) == "not run"
    supply = table["supply_current"]
    assert (supply["min"], supply["max"], supply["unit"]) == (0.1734, 0.1734, "mA")


def test_electrical_table_has_limits_from_the_configuration():
    rows, corners = datasheet.read_rows(ROOT / "signoff" / "cleandot.toml")
    assert corners == CORNERS
    text = datasheet.electrical_table(datasheet.read_values(CASE / "signoff" / "values.csv"), rows)
    lines = text.splitlines()
    assert len(lines) == 2 + 4
    assert lines[2] == ("| Untrimmed channel current at mid codes, error from nominal (extracted core) "
                        "| -14.2 | -2.5 to -2.1 | 13.1 | -15 to 15 | % | schematic |")
    assert "| 64.9 | 69.4 | 72.8 | at least 50 | deg |" in lines[3]
    assert "| 0.1734 | 0.1734 | 0.1734 | at most 0.4 | mA |" in lines[5]


def test_rows_without_values_are_listed():
    rows, _ = datasheet.read_rows(ROOT / "signoff" / "cleandot.toml")
    text = datasheet.missing_table(datasheet.read_values(CASE / "signoff" / "values.csv"), rows)
    assert "| model_pixel |" in text and "| uniformity_192 |" in text and "(stretch)" in text
    assert "| untrimmed_mid |" not in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nuntrimmed_mid,tt,1.0,%\n", "header"),
    ("row,where,value,unit,netlist\n", "no data"),
    ("row,where,value,unit,netlist\nuntrimmed_mid,tt,-2..5,%,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nuntrimmed_mid,tt,nan,%,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nuntrimmed_mid,tt,1.0,%\n", "4 fields"),
    ("row,where,value,unit,netlist\nuntrimmed_mid,tt,1.0,%,schematic\nuntrimmed_mid,slow,1.0,mA,schematic\n", "more than one unit"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.characteristics(datasheet.read_values(path))


@pytest.mark.parametrize("text, message", [
    ("bench,run,figure\nled,tt,change_pct\n", "header"),
    ("bench,run,figure,value\nled,tt,change_pct,0.2.1\n", "not a number"),
    ("bench,run,figure,value\nled,tt,change pct,0.2\n", "not a bench"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_figures(path)


def test_record_gives_command_and_commit(runs):
    assert datasheet.read_record(runs / "signoff.md") == {
        "command": "signoff run signoff/cleandot.toml", "commit": "abc1234", "finished": "2000-01-01 00:00 UTC"}
    (runs / "signoff.md").write_text("# CleanDot sign-off\n\n| Command | `x` |\n")
    with pytest.raises(datasheet.DatasheetError, match="Recorded at commit"):
        datasheet.read_record(runs / "signoff.md")


def test_run_folder_names():
    assert datasheet.run_conditions("tt_range_hi_1_temp_0_vdd_3.0", CORNERS) == ("tt", {"range_hi": 1, "temp": 0, "vdd": 3.0})
    assert datasheet.run_conditions("fast", CORNERS) == ("fast", {})
    assert datasheet.run_conditions("ss_res_low_range_hi_0", ["ss", "ss_res_low"]) == ("ss_res_low", {"range_hi": 0})
    with pytest.raises(datasheet.DatasheetError, match="no known corner"):
        datasheet.run_conditions("typical_range_hi_1", CORNERS)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.run_conditions("tt_range_hi_x", CORNERS)


# Plots

def test_pixel_plot_is_small_and_says_what_made_it(runs, tmp_path):
    path = datasheet.plot_pixel(runs / "model" / "pixel.csv", tmp_path / "pixel.png")
    assert path.stat().st_size < datasheet.MAX_PNG_BYTES
    info = png_metadata(path)
    assert info["Software"] == "scripts/datasheet.py" and "Generated by" in info["Description"]


def test_pixel_plot_needs_the_model_record(runs, tmp_path):
    (runs / "model" / "pixel.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="make model"):
        datasheet.plot_pixel(runs / "model" / "pixel.csv", tmp_path / "pixel.png")
    assert not (tmp_path / "pixel.png").exists()


def test_garbled_pixel_record_fails(runs, tmp_path):
    path = runs / "model" / "pixel.csv"
    path.write_text(path.read_text().replace("0,0,2.180000e-03", "0,0,-2.180000e-03"))
    with pytest.raises(datasheet.DatasheetError, match="out of range"):
        datasheet.plot_pixel(path, tmp_path / "pixel.png")
    assert not (tmp_path / "pixel.png").exists()


def test_led_and_trim_curves_from_figures(runs):
    figures = datasheet.read_figures(runs / "signoff" / "figures.csv")
    led = datasheet.led_curves(figures, CORNERS)
    assert len(led) == 3 * 2 * 2
    assert led[("slow", 85, 8)][0] == pytest.approx((1.2, 2.48))
    assert len(led[("fast", 0, 15)]) == 11
    trim = datasheet.trim_curves(figures, CORNERS)
    assert sorted(trim) == [(0, "fast"), (0, "slow"), (0, "tt"), (1, "fast"), (1, "slow"), (1, "tt")]
    assert trim[(1, "slow")][(3.6, 85)] == pytest.approx(-0.8 + 0.3 + 0.1)


def test_signoff_plots_are_small(runs, tmp_path):
    figures = datasheet.read_figures(runs / "signoff" / "figures.csv")
    for path in (datasheet.plot_led(figures, CORNERS, tmp_path / "led.png", "case"),
                 datasheet.plot_trim(figures, CORNERS, tmp_path / "trim.png", "case"),
                 datasheet.plot_charge(figures, runs / "model" / "parameters.json", tmp_path / "charge.png", "case")[0]):
        assert 0 < path.stat().st_size < datasheet.MAX_PNG_BYTES


def test_plots_fail_without_their_figures(tmp_path):
    figures = [("untrimmed", "tt_range_hi_0", "err_pct", -2.2)]
    for plot, message in ((datasheet.plot_led, "led bench"), (datasheet.plot_trim, "trim bench")):
        with pytest.raises(datasheet.DatasheetError, match=message):
            plot(figures, CORNERS, tmp_path / "plot.png", "case")
    with pytest.raises(datasheet.DatasheetError, match="typ at tt"):
        datasheet.plot_charge(figures, tmp_path / "parameters.json", tmp_path / "plot.png", "case")


def test_charge_model_must_be_importable(runs, tmp_path, monkeypatch):
    (runs / "model" / "parameters.json").write_text("{}")
    monkeypatch.setitem(sys.modules, "cleandot.model", None)
    figures = datasheet.read_figures(runs / "signoff" / "figures.csv")
    with pytest.raises(datasheet.DatasheetError, match="cleandot.model"):
        datasheet.plot_charge(figures, runs / "model" / "parameters.json", tmp_path / "charge.png", "case")


def test_charge_model_line_from_a_stand_in_model(runs, tmp_path, monkeypatch):
    import types
    stand_in = types.ModuleType("cleandot.model")
    stand_in.load_parameters = lambda path: {"edge_c": float(Path(path).read_text())}
    stand_in.pulse_charge = lambda params, level, current: level * 100e-9 * current + params["edge_c"]
    monkeypatch.setitem(sys.modules, "cleandot.model", stand_in)
    (runs / "model" / "parameters.json").write_text("-0.5e-12")
    figures = datasheet.read_figures(runs / "signoff" / "figures.csv")
    charges = datasheet.typ_charges(figures)
    model = datasheet.model_charges(runs / "model" / "parameters.json", charges)
    assert model[0] == pytest.approx(100e-9 * 2.44e-3 - 0.5e-12)
    assert model[15] == pytest.approx(16 * 100e-9 * 2.447e-3 - 0.5e-12)
    path, with_model = datasheet.plot_charge(figures, runs / "model" / "parameters.json", tmp_path / "charge.png", "case")
    assert with_model and path.stat().st_size < datasheet.MAX_PNG_BYTES


def test_typ_charges_pair_with_their_channel_current(runs):
    charges = datasheet.typ_charges(datasheet.read_figures(runs / "signoff" / "figures.csv"))
    assert [level for level, *_ in charges] == list(range(1, 17))
    level, channel, charge, current = charges[9]
    assert (level, channel) == (10, 1)
    assert current == pytest.approx(2.441e-3)
    assert charge == pytest.approx(10 * 100e-9 * 2.441e-3 * 0.998)


# Template and the whole run

def test_fill_rejects_unknown_and_unused_fields():
    assert datasheet.fill("a {{run}} b", {"run": "x"}) == "a x b"
    with pytest.raises(datasheet.DatasheetError, match="does not fill"):
        datasheet.fill("{{run}} {{other}}", {"run": "x"})
    with pytest.raises(datasheet.DatasheetError, match="never places"):
        datasheet.fill("{{run}}", {"run": "x", "electrical": "y"})


def test_datasheet_from_the_case(runs, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    shutil.copy(ROOT / "doc" / "cleandot_core.png", out)
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 0
    text = (out / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by scripts/datasheet.py")
    assert text.splitlines()[1] == "# CleanDot datasheet"
    assert "{{" not in text
    assert "`signoff run signoff/cleandot.toml` at commit abc1234" in text
    assert "| -14.2 | -2.5 to -2.1 | 13.1 | -15 to 15 | % | schematic |" in text
    for name in ("pixel", "led", "charge", "trim"):
        assert f"](datasheet_{name}.png)" in text
    assert "No model line is drawn" in text


def test_datasheet_stops_without_the_model_record(runs, tmp_path, capsys):
    shutil.rmtree(runs / "model")
    out = tmp_path / "doc"
    out.mkdir()
    shutil.copy(ROOT / "doc" / "cleandot_core.png", out)
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "make model" in capsys.readouterr().err
    assert not (out / "datasheet.md").exists() and not (out / "datasheet_pixel.png").exists()

    assert datasheet.main(["--runs", str(runs), "--out", str(out), "--without", "pixel"]) == 0
    assert "generated with `--without pixel`" in (out / "datasheet.md").read_text()


def test_plots_name_their_sources_relative_to_the_project(tmp_path):
    # An absolute path in the metadata would change the plots in every clone
    out = tmp_path / "doc"
    out.mkdir()
    shutil.copy(ROOT / "doc" / "cleandot_core.png", out)
    assert datasheet.main(["--out", str(out)]) == 0
    for name in ("pixel", "led", "charge", "trim"):
        description = png_metadata(out / f"datasheet_{name}.png")["Description"]
        print(f"datasheet_{name}.png: {description}")
        assert str(ROOT) not in description and "runs/" in description
