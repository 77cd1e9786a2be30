import importlib.util
import json
from pathlib import Path

from cleandot import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)


def test_point_sets_the_code_on_the_pin_gains():
    text = trim_bench.point_control(11)
    assert text.startswith("alter @ect0[gain] = 1\nalter @ect1[gain] = 1\nalter @ect2[gain] = 0\nalter @ect3[gain] = 1\nop\n")
    assert text.count("\nop\n") == 1 and "reset" not in text
    assert 'echo "point 11 $&supply $&temp $&first $&second"' in text


def test_seeds_match_corner_range_supply_temperature_and_code():
    env = {"corner": "slow", "range_hi": 1, "vdd": 3.0, "temp": 0}
    grid = json.loads(spice.SEED_GRID.read_text())
    state = next(s for s in grid["states"] if (s["corner"], s["range_hi"], s["vdd"], s["temp"], s["ct"]) == ("slow", 1, 3.6, 85, 13))
    lines = spice.seeds(env, temp=85, vdd=3.6, ct=13).splitlines()
    assert len(lines) == len(grid["nodes"])
    index = grid["nodes"].index("xdut.vgp")
    assert lines[index] == f".nodeset v(xdut.vgp)={state['volts'][index]:.9g}"
    assert spice.seeds(env, ct=8, prefix="xdut_a.").count("v(xdut_a.vgp)") == 1


def test_no_seeds_off_the_grid(capsys):
    assert spice.seeds({"corner": "ss_hot", "range_hi": 0, "vdd": 3.0, "temp": 85}) == ""
    assert "solves from scratch" in capsys.readouterr().out
