"""Figures of the pulse run: each pulse's LED charge against the operating point's current, and the level-1 edges, at both LED sources."""

import argparse
import os

from cleandot import CLOCK_S, stimulus
from cleandot.exposure import edge_figures, pulse_errors, spread_over_sources, worst_edges
from cleandot.measure import read_wrdata, signed_worst
from cleandot.spice import rows

DEVICE = "msky130_fd_pr__pfet_g5v0d10v5"


def operating_points(output):
    """LED source and channel currents of each copy at the operating point, keyed by the source in volts."""
    result = {}
    for side in stimulus.SIDES:
        points = rows(output, f"point_{side}")
        sources = {round(volts, 3) for volts, *_ in points}
        channels = [int(channel) for _, channel, _ in points]
        if channels != list(range(8)) or len(sources) != 1 or not sources <= set(stimulus.LED_SOURCES_V):
            raise SystemExit(f"copy {side}: operating point gave channels {channels} at LED sources {sorted(sources)} V")
        result[sources.pop()] = (side, [current for *_, current in points])
    if sorted(result) != sorted(stimulus.LED_SOURCES_V):
        raise SystemExit(f"the copies ran at LED sources {sorted(result)} V")
    return result


def on_level_errors(output):
    """OUT's on-level at the operating point against the plain LED's, each copy and channel, in mV."""
    found = {}
    for side in stimulus.SIDES:
        points = rows(output, f"on_level_{side}")
        if [int(channel) for channel, _ in points] != list(range(8)):
            raise SystemExit(f"copy {side}: no on-level of every channel at the operating point")
        found[side] = [1e3 * offset for _, offset in points]
    return found


def channel_waves(data, side, channel):
    """Waveforms of one channel that the edge figures read."""
    out = stimulus.side_pins(side, f"OUT{channel}").lower()
    switch = f"@m.xdut_{side}.xswitch{channel}"
    return {
        "led": data[f"i(vled_{side}{channel})"],
        "out": data[f"v({out})"],
        "id": data[f"v(xdut_{side}.id{channel})"],
        "output": data[f"{switch}.xswo.{DEVICE}[id]"],
        "dump": data[f"{switch}.xswd.{DEVICE}[id]"],
    }


def source_figure(name, label):
    """A figure's name for one LED source, with the source before the unit."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{label}_{unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a pulse run")
    parser.add_argument("--diode", action="store_true", help="the run has a diode in series with each LED")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    points = operating_points(log)
    data = read_wrdata(os.path.join(folder, "pulse.dat"))
    time = data["time"]
    print(f"read {len(time)} samples of the pulse run")

    # Charge of every pulse on every channel of both copies
    errors = {}
    for source, (side, dc) in sorted(points.items()):
        currents = [data[f"i(vled_{side}{n})"] for n in range(8)]
        errors[source] = pulse_errors(time, currents, dc, stimulus.PULSES)
        for level, channel_errors in errors[source].items():
            for channel, error in enumerate(channel_errors):
                print(f"LED source {source:.1f} V level {level:2d} channel {channel}: "
                      f"operating point {dc[channel] * 1e3:.5f} mA, error {error:+.3f} %")

    # Edges of every channel's level-1 pulse
    start = next(start for start, level in stimulus.PULSES if level == 1)
    stop = start + CLOCK_S
    edges = {}
    for source, (side, dc) in sorted(points.items()):
        edges[source] = []
        for channel in range(8):
            try:
                figures = edge_figures(time, channel_waves(data, side, channel), dc[channel], start, stop, stimulus.PAD_F)
            except ValueError as error:
                raise SystemExit(f"LED source {source:.1f} V channel {channel}: {error}") from None
            edges[source].append(figures)
            print(f"LED source {source:.1f} V channel {channel} edges: "
                  f"ID charge {figures['q_id_make_pc']:+.3f} pC ({figures['q_id_make_pct']:+.3f} %) at make, "
                  f"{figures['q_id_break_pc']:+.3f} pC ({figures['q_id_break_pct']:+.3f} %) at break; "
                  f"overlap {figures['overlap_make_ns']:+.3f} and {figures['overlap_break_ns']:+.3f} ns; "
                  f"ID dip {figures['id_dip_mv']:.1f} mV, swing {figures['id_swing_mv']:+.1f} mV; "
                  f"width error {figures['width_err_ns']:+.3f} ns; pad {figures['q_pad_pc']:.3f} pC; "
                  f"current step {figures['i_step_pct']:+.3f} %")

    # OUT's on-level against the plain LED
    if args.diode:
        offsets = on_level_errors(log)
        for source, (side, _) in sorted(points.items()):
            print(f"LED source {source:.1f} V: OUT on-level against the plain LED "
                  + ", ".join(f"{offset:+.3f}" for offset in offsets[side]) + " mV")

    # Worst over both sources, then each source and the level-1 spread
    for level in (1, 16):
        print(f"q{level}_err_pct = {signed_worst(e for by_level in errors.values() for e in by_level[level]):.4f}")
    for name, value in worst_edges([figures for by_source in edges.values() for figures in by_source]).items():
        print(f"{name} = {value:.4f}")
    if args.diode:
        print(f"out_on_err_mv = {signed_worst(offset for side in offsets.values() for offset in side):.4f}")
    for source, by_level in errors.items():
        label = f"{source:.1f}".replace(".", "v")
        for level, channel_errors in by_level.items():
            print(f"q{level}_err_{label}_pct = {signed_worst(channel_errors):.4f}")
        for name, value in worst_edges(edges[source]).items():
            print(f"{source_figure(name, label)} = {value:.4f}")
    print(f"q1_spread_pct = {max(spread_over_sources(errors, 1)):.4f}")


if __name__ == "__main__":
    main()
