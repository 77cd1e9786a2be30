"""Figures of the pulse run: each pulse's LED charge against the operating point's current."""

import os

from cleandot import stimulus
from cleandot.exposure import pulse_errors
from cleandot.measure import read_wrdata, signed_worst
from cleandot.spice import analysis_seconds, rows


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        points = {int(channel): current for channel, current in rows(handle.read(), "point")}
    if sorted(points) != list(range(8)):
        raise SystemExit(f"operating point gave channels {sorted(points)}")
    data = read_wrdata(os.path.join(folder, "pulse.dat"))
    print(f"read {len(data['time'])} samples of the pulse run")

    # Charge of every pulse on every channel
    dc = [points[n] for n in range(8)]
    errors = pulse_errors(data["time"], [data[f"i(vled{n})"] for n in range(8)], dc, stimulus.PULSES)
    for level, channel_errors in errors.items():
        for channel, error in enumerate(channel_errors):
            print(f"level {level:2d} channel {channel}: operating point {dc[channel] * 1e3:.5f} mA, error {error:+.3f} %")

    print(f"q1_err_pct = {signed_worst(errors[1]):.4f}")
    print(f"q16_err_pct = {signed_worst(errors[16]):.4f}")
    print(f"cpu_s = {analysis_seconds(os.path.join(folder, 'run.log')):.2f}")


if __name__ == "__main__":
    main()
