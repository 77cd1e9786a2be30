import json
import re
from pathlib import Path

from cleandot import spice

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture"
CORNERS = {"tt": (3.3, 27), "slow": (3.0, 0), "fast": (3.6, 85)}
TRIMMED = {"tt": 9, "slow": 13, "fast": 4}


def grid():
    return json.loads(spice.SEED_GRID.read_text())


def test_grid_holds_every_point_that_the_benches_seed():
    keys = {(s["corner"], s["range_hi"], s["vdd"], s["temp"], s["ct"]) for s in grid()["states"]}
    for corner in CORNERS:
        for range_hi in (0, 1):
            for vdd in (3.0, 3.3, 3.6):
                for temp in (0, 27, 85):
                    assert (corner, range_hi, vdd, temp, 8) in keys
                    assert (corner, range_hi, vdd, temp, TRIMMED[corner]) in keys
            assert {code for c, r, v, t, code in keys if (c, r, v, t) == (corner, range_hi, 3.3, 27)} == set(range(16))


def test_deck_seeds_are_the_grid_at_each_corner():
    states = {(s["corner"], s["range_hi"], s["vdd"], s["temp"], s["ct"]): s["volts"] for s in grid()["states"]}
    index = grid()["nodes"].index("xdut.vgp")
    for name, node in (("nodeset.spice", "xdut.vgp"), ("nodeset_macro.spice", "xdut.xanalog.vgp"), ("nodeset_pulse.spice", "xdut_b.vgp")):
        line = next(line for line in (FIXTURE / name).read_text().splitlines() if line.startswith(f".nodeset v({node})="))
        values = [float(value) for value in re.findall(r"\? ([-\d.e+]+) : ([-\d.e+]+)\)", line) for value in value]
        expected = []
        for corner in ("slow", "fast", "tt"):
            vdd, temp = CORNERS[corner]
            expected += [states[corner, 1, vdd, temp, 8][index], states[corner, 0, vdd, temp, 8][index]]
        assert values == [float(f"{value:.9g}") for value in expected], name


def test_pulse_seeds_name_both_copies_and_their_pins():
    text = (FIXTURE / "nodeset_pulse.spice").read_text()
    assert text.count(".nodeset v(xdut_a.") == text.count(".nodeset v(xdut_b.") == len(grid()["nodes"]) - 8
    assert ".nodeset v(out3)=" in text and ".nodeset v(outb3)=" in text
