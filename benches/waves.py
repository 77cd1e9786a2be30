"""Figures of the line and typ runs, read from the waveforms that the deck wrote."""

import os
import sys

from cleandot import stimulus
from cleandot.exposure import excursion, figures, supply_overhead
from cleandot.measure import read_wrdata


def main(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    schedule = stimulus.SCHEDULES[name]
    data = read_wrdata(os.path.join(folder, f"{name}.dat"))
    print(f"read {len(data['time'])} samples of the {name} run")

    # Charge and current
    level_one = (1, 0) if name == "line" else None
    result, dc, charges, errors, off = figures(data, schedule, level_one)
    for channel, current in enumerate(dc):
        print(f"idc{channel}_ma = {current * 1e3:.5f}")
    for channel, charge in enumerate(off):
        print(f"channel {channel}: charge outside the pulse windows {charge:.4f} % of level 1")
    for (line, channel, level, charge), (*_, error) in zip(charges, errors):
        print(f"line {line + 1} channel {channel} level {level:2d}: charge {charge * 1e12:8.3f} pC, error {error:+.3f} %")
        print(f"charge_line{line + 1}_ch{channel}_level{level}_pc = {charge * 1e12:.4f}")

    # Reference nodes at the edge where all eight channels turn on for the last line
    edge = schedule.strobe_time(len(schedule.lines) - 1)
    result["vgp_step_mv"] = 1e3 * excursion(data["time"], data["v(xdut.xanalog.vgp)"], edge)
    result["vcp_step_mv"] = 1e3 * excursion(data["time"], data["v(xdut.xanalog.vcp)"], edge)
    if name == "typ":
        result["iq_ma"] = 1e3 * supply_overhead(data, schedule, 1, 3, 8)
    for key, value in result.items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in stimulus.SCHEDULES:
        raise SystemExit(f"usage: python benches/waves.py {'|'.join(stimulus.SCHEDULES)}")
    main(sys.argv[1])
