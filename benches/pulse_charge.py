"""Figures of the pulse run: each pulse's LED charge against the operating point's current, at both LED sources."""

import os

from cleandot import stimulus
from cleandot.exposure import pulse_errors, spread_over_sources
from cleandot.measure import read_wrdata, signed_worst
from cleandot.spice import rows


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        points = operating_points(handle.read())
    data = read_wrdata(os.path.join(folder, "pulse.dat"))
    print(f"read {len(data['time'])} samples of the pulse run")

    # Charge of every pulse on every channel of both copies
    errors = {}
    for source, (side, dc) in sorted(points.items()):
        currents = [data[f"i(vled_{side}{n})"] for n in range(8)]
        errors[source] = pulse_errors(data["time"], currents, dc, stimulus.PULSES)
        for level, channel_errors in errors[source].items():
            for channel, error in enumerate(channel_errors):
                print(f"LED source {source:.1f} V level {level:2d} channel {channel}: "
                      f"operating point {dc[channel] * 1e3:.5f} mA, error {error:+.3f} %")

    # Worst over both sources, then each source and the level-1 spread
    for level in (1, 16):
        print(f"q{level}_err_pct = {signed_worst(e for by_level in errors.values() for e in by_level[level]):.4f}")
    for source, by_level in errors.items():
        label = f"{source:.1f}".replace(".", "v")
        for level, channel_errors in by_level.items():
            print(f"q{level}_err_{label}_pct = {signed_worst(channel_errors):.4f}")
    print(f"q1_spread_pct = {max(spread_over_sources(errors, 1)):.4f}")


if __name__ == "__main__":
    main()
