"""Made-up run record for the datasheet tests."""

import csv
from pathlib import Path

HERE = Path(__file__).resolve().parent


def led_rows():
    rows = []
    for corner, base in (("tt", 2.50), ("slow", 2.48), ("fast", 2.52)):
        for temp in (0, 85):
            run = f"{corner}_range_hi_1_temp_{temp}_vdd_3.0"
            for code, scale in ((8, 1.0), (15, 1.112)):
                for step in range(11):
                    volts = 1.2 + 0.05 * step
                    current = base * scale * (1 - 0.004 * (volts - 1.2))
                    rows.append(("led", run, f"current_code{code}_{int(volts)}v{round(volts * 100) % 100:02d}_ma", f"{current:.5f}"))
                rows.append(("led", run, "change_pct", "0.2000"))
    return rows


def trim_rows():
    rows = []
    for corner, offset in (("tt", 0.5), ("slow", -0.8), ("fast", 1.2)):
        for high in (0, 1):
            run = f"{corner}_range_hi_{high}"
            for temp, drift in ((0, -0.2), (27, 0.0), (85, 0.3)):
                for tenths, slope in ((0, -0.1), (3, 0.0), (6, 0.1)):
                    for channel in (0, 1):
                        rows.append(("trim", run, f"trimmed_ch{channel}_3v{tenths}_{temp}c_pct", f"{offset + drift + slope:.4f}"))
            rows.append(("trim", run, "err_pct", f"{offset + 0.4:.4f}"))
    return rows


def typ_rows():
    rows = [("typ", "tt", f"idc{channel}_ma", f"{2.44 + 0.001 * channel:.5f}") for channel in range(8)]
    for line, first in ((1, 1), (2, 9)):
        for channel in range(8):
            level = first + channel
            charge = level * 100e-9 * (2.44e-3 + 1e-6 * channel) * 0.998
            rows.append(("typ", "tt", f"charge_line{line}_ch{channel}_level{level}_pc", f"{charge * 1e12:.4f}"))
    return rows


def pixel_rows():
    rows = []
    for channel in (0, 1):
        for code in range(16):
            transistor = 80e-6 * (109 + 2 * code) / 4 * (1 + 0.001 * channel)
            rows.append((code, channel, f"{transistor:.6e}", f"{transistor * (1 + 0.002 * (code - 8) / 8):.6e}"))
    return rows


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(HERE)}")


if __name__ == "__main__":
    write(HERE / "runs" / "signoff" / "figures.csv", ["bench", "run", "figure", "value"], led_rows() + trim_rows() + typ_rows())
    write(HERE / "runs" / "model" / "pixel.csv", ["code", "channel", "transistor_a", "model_a"], pixel_rows())
