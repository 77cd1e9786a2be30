"""CleanDot datasheet generator."""

import argparse
import csv
import io
import importlib
import math
import re
import sys
import tomllib
from pathlib import Path

from cleandot import CLOCK_S

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ("pixel", "led", "charge", "trim")
TITLES = {"pixel": "current against pixel code", "led": "current against LED voltage",
          "charge": "charge against gray level", "trim": "trimmed error over temperature"}
MAX_PNG_BYTES = 60_000
DPI = 100
GENERATOR = "scripts/datasheet.py"
CORNER_COLORS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
PIXEL_HEADER = ["code", "channel", "transistor_a", "model_a"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES_HEADER = ["bench", "run", "figure", "value"]
LED_FIGURE = re.compile(r"current_code(\d+)_(\d+)v(\d\d)_ma")
TRIM_FIGURE = re.compile(r"trimmed_ch0_(\d+)v(\d)_(\d+)c_pct")
CHARGE_FIGURE = re.compile(r"charge_line(\d+)_ch(\d)_level(\d+)_pc")


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_csv(path, header):
    """Rows of a CSV file whose first line is exactly the header given."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first != header:
            raise DatasheetError(f"{path}: header {first}, expected {header}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path}: no data lines")
    for line, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{line}: {len(row)} fields, expected {len(header)}")
    return rows


def read_values(path):
    """Sign-off's values.csv: one dict a value, with the corner taken from the start of where."""
    values = []
    for line, (row, where, value, unit, netlist) in enumerate(read_csv(path, VALUES_HEADER), 2):
        if not row or not where:
            raise DatasheetError(f"{path}:{line}: no row or place")
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        values.append({"row": row, "where": where, "corner": corner, "value": number(value, f"{path}:{line}"),
                       "unit": unit, "netlist": netlist})
    return values


def read_figures(path):
    """figures.csv of a run record: (bench, run, figure, value)."""
    figures = []
    for line, (bench, run, figure, value) in enumerate(read_csv(path, FIGURES_HEADER), 2):
        if not (bench and run and re.fullmatch(r"[a-z_]\w*", figure)):
            raise DatasheetError(f"{path}:{line}: not a bench, run and figure name")
        figures.append((bench, run, figure, number(value, f"{path}:{line}")))
    return figures


def read_record(path):
    """Command, commit and finishing time from the table at the top of a run record."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = dict(re.findall(r"(?m)^\| (Command|Recorded at commit|Finished) \| (.+?) \|$", path.read_text()))
    if set(found) != {"Command", "Recorded at commit", "Finished"}:
        raise DatasheetError(f"{path}: no Command, Recorded at commit and Finished lines")
    return {"command": found["Command"].strip("`"), "commit": found["Recorded at commit"], "finished": found["Finished"]}


def read_rows(config):
    """Every [[spec]] row and [[corner]] name of a sign-off configuration and the files it includes."""
    rows, corners, pending = {}, [], [Path(config)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        includes = table.get("include", [])
        pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        corners += [corner["name"] for corner in table.get("corner", [])]
        for spec in table.get("spec", []):
            rows[spec["name"]] = spec
    return rows, corners


def run_conditions(run, corners):
    """Corner and conditions of a run folder's name: tt_range_hi_1_temp_0_vdd_3.0 gives tt and three conditions."""
    for corner in sorted(corners, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            rest = run[len(corner):]
            pairs = re.findall(r"_([a-z]\w*?)_(-?\d+(?:\.\d+)?)(?=_|$)", rest)
            if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
                raise DatasheetError(f"run folder {run}: cannot read its conditions")
            return corner, {key: float(value) for key, value in pairs}
    raise DatasheetError(f"run folder {run}: no known corner ({', '.join(corners)})")


def characteristics(values):
    """Least, typical and greatest value of each row, in the order the rows first appear."""
    table = {}
    for value in values:
        entry = table.setdefault(value["row"], {"values": [], "typical": [], "units": set(), "netlists": set()})
        entry["values"].append(value["value"])
        entry["units"].add(value["unit"])
        entry["netlists"].add(value["netlist"])
        if value["corner"] == "tt":
            entry["typical"].append(value["value"])
    for name, entry in table.items():
        if len(entry["units"]) != 1:
            raise DatasheetError(f"row {name} has values in more than one unit: {sorted(entry['units'])}")
        entry["min"] = min(entry["values"])
        entry["max"] = max(entry["values"])
        entry["unit"] = entry["units"].pop()
    return table


def show(value):
    return f"{value:.4g}"


def typical_text(entry):
    typical = entry["typical"]
    if not typical:
        return "not run"
    low, high = min(typical), max(typical)
    return show(low) if show(low) == show(high) else f"{show(low)} to {show(high)}"


def limit_text(spec, unit=""):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{show(low)} to {show(high)}"
    elif low is not None:
        text = f"at least {show(low)}"
    elif high is not None:
        text = f"at most {show(high)}"
    else:
        text = "none"
    return f"{text} {unit}".strip() + " (stretch)" * bool(spec.get("stretch"))


def cell(text):
    return str(text).replace("|", r"\|")


def electrical_table(values, rows):
    """Markdown table of every measured row against its limit."""
    lines = ["| Parameter | Min | Typ (tt) | Max | Limit | Unit | Netlist |", "|---|---|---|---|---|---|---|"]
    for name, entry in characteristics(values).items():
        if name not in rows:
            raise DatasheetError(f"row {name} of the run is not in the configuration")
        spec = rows[name]
        lines.append("| " + " | ".join(cell(part) for part in [
            spec.get("about", name), show(entry["min"]), typical_text(entry), show(entry["max"]),
            limit_text(spec), entry["unit"] or spec.get("unit", ""), ", ".join(sorted(entry["netlists"]))]) + " |")
    return "\n".join(lines)


def missing_table(values, rows):
    """Markdown table of the configuration's rows that the run gave no value for."""
    measured = {value["row"] for value in values}
    missing = [spec for name, spec in rows.items() if name not in measured]
    if not missing:
        return "Every row of the sign-off configuration has a value in the recorded run."
    lines = ["The rows below are part of the sign-off configuration but have no value in the recorded run.", "",
             "| Row | Parameter | Limit |", "|---|---|---|"]
    lines += [f"| {cell(spec['name'])} | {cell(spec.get('about', spec['name']))} | {cell(limit_text(spec, spec.get('unit', '')))} |"
              for spec in missing]
    return "\n".join(lines)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, title, source):
    """Write a small PNG whose metadata says what generated it, and check its size."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)

    # Store a 64-colour palette image, a quarter of the size of the full-colour one
    from PIL import Image, PngImagePlugin
    metadata = PngImagePlugin.PngInfo()
    metadata.add_text("Title", f"CleanDot datasheet: {title}")
    metadata.add_text("Software", GENERATOR)
    metadata.add_text("Description", f"Generated by {GENERATOR} (make datasheet) from {source}. Do not edit.")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=metadata)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    print(f"wrote {shown(path)} ({size // 1000} kB)")
    return path


def limit_lines(axis, limit):
    """Dashed lines at plus and minus a row's limit."""
    for value in (-limit, limit):
        axis.axhline(value, color="k", linestyle="--", linewidth=0.8)


def value_and_error_axes(plt):
    """A value panel above an error panel that shares its x axis."""
    return plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, height_ratios=[2, 1])


def label_value_and_error(top, bottom, value_label, x_label, error_label, limit):
    """Limit lines, labels, legend and grid of a value and error figure."""
    limit_lines(bottom, limit)
    top.set_ylabel(value_label)
    top.legend()
    bottom.set_xlabel(x_label)
    bottom.set_ylabel(error_label)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)


def plot_pixel(pixel_csv, out):
    """Channel current against pixel code, transistors and model."""
    pixel_csv = Path(pixel_csv)
    if not pixel_csv.is_file():
        raise DatasheetError(f"{pixel_csv} does not exist: run make model first, or leave this plot out with --without pixel")
    points = {}
    for line, (code, channel, transistor, model) in enumerate(read_csv(pixel_csv, PIXEL_HEADER), 2):
        where = f"{pixel_csv}:{line}"
        code, channel = int(number(code, where)), int(number(channel, where))
        transistor, model = number(transistor, where), number(model, where)
        if not 0 <= code <= 15 or transistor <= 0 or model <= 0:
            raise DatasheetError(f"{where}: code {code}, currents {transistor} and {model} A are out of range")
        points.setdefault(channel, []).append((code, transistor, model))

    # Draw current and model error per channel
    plt = pyplot()
    figure, (top, bottom) = value_and_error_axes(plt)
    for index, (channel, rows) in enumerate(sorted(points.items())):
        rows.sort()
        codes = [code for code, *_ in rows]
        top.plot(codes, [transistor * 1e3 for _, transistor, _ in rows], "o", color="0.3", markersize=3,
                 label="transistors" if index == 0 else None)
        top.plot(codes, [model * 1e3 for *_, model in rows], "-", color="tab:orange", linewidth=1,
                 label="model" if index == 0 else None)
        bottom.plot(codes, [100 * (model / transistor - 1) for _, transistor, model in rows], "-o", markersize=2,
                    linewidth=0.8, label=f"channel {channel}")
    label_value_and_error(top, bottom, "channel current (mA)", "pixel code", "model error (%)", 1)
    bottom.legend(fontsize="x-small", ncol=4)
    return save(figure, out, TITLES["pixel"], shown(pixel_csv))


def bench_matches(figures, bench, pattern, corners):
    """(match, corner, conditions, value) of each figure of one bench whose name fits the pattern."""
    for name, run, figure, value in figures:
        match = pattern.fullmatch(figure)
        if name == bench and match:
            corner, conditions = run_conditions(run, corners)
            yield match, corner, conditions, value


def led_curves(figures, corners):
    """{(corner, temp, pixel code): [(volts, mA)]} from the led bench's figures."""
    curves = {}
    for match, corner, conditions, value in bench_matches(figures, "led", LED_FIGURE, corners):
        key = (corner, conditions.get("temp"), int(match[1]))
        curves.setdefault(key, []).append((int(match[2]) + int(match[3]) / 100, value))
    if not curves:
        raise DatasheetError("figures.csv holds no current_codeN_XvYY_ma figure of the led bench")
    return {key: sorted(points) for key, points in curves.items()}


def plot_led(figures, corners, out, source):
    """Channel 0 current against the LED source voltage at each corner."""
    curves = led_curves(figures, corners)
    codes = sorted({code for *_, code in curves})
    plt = pyplot()
    figure, axes = plt.subplots(1, len(codes), figsize=(6.4, 3.6), squeeze=False)
    for axis, code in zip(axes[0], codes):
        for (corner, temp, pixel), points in sorted(curves.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
            if pixel != code:
                continue
            style = "-" if temp is None or temp < 50 else "--"
            label = corner if temp is None else f"{corner}, {temp:g} C"
            axis.plot([volts for volts, _ in points], [current for _, current in points], style,
                      color=CORNER_COLORS.get(corner), label=label)
        axis.set_title(f"pixel code {code}", fontsize="medium")
        axis.set_xlabel("LED source (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("channel 0 current (mA)")
    axes[0][-1].legend(fontsize="x-small")
    return save(figure, out, TITLES["led"], source)


def typ_charges(figures):
    """[(level, channel, charge in C, DC current in A)] of the typ bench's charges at tt."""
    found = [(bench, run, figure, value) for bench, run, figure, value in figures if bench == "typ" and run == "tt"]
    currents = {int(figure[3]): value * 1e-3 for _, _, figure, value in found if re.fullmatch(r"idc\d_ma", figure)}
    charges = []
    for _, _, figure, value in found:
        match = CHARGE_FIGURE.fullmatch(figure)
        if match:
            channel = int(match[2])
            if channel not in currents:
                raise DatasheetError(f"typ at tt printed {figure} but no idc{channel}_ma")
            charges.append((int(match[3]), channel, value * 1e-12, currents[channel]))
    if not charges:
        raise DatasheetError("figures.csv holds no charge_lineL_chN_levelG_pc figure of typ at tt")
    return sorted(charges)


def model_charges(parameters, charges):
    """Model charge at each (level, channel) of the run, from cleandot.model, imported only when needed."""
    try:
        model = importlib.import_module("cleandot.model")
        load, pulse_charge = model.load_parameters, model.pulse_charge
    except (ImportError, AttributeError) as error:
        raise DatasheetError(f"{parameters} exists, but cleandot.model cannot give load_parameters and pulse_charge: {error}") from None
    try:
        params = load(parameters)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{parameters}: the model cannot read it: {error}") from None
    found = [pulse_charge(params, level, current) for level, _, _, current in charges]
    for (level, channel, *_), charge in zip(charges, found):
        if not (math.isfinite(charge) and charge > 0):
            raise DatasheetError(f"the model gives {charge} C for level {level} on channel {channel}")
    return found


def plot_charge(figures, parameters, out, source):
    """LED charge against gray level at tt, with the model's charge when its parameters exist."""
    charges = typ_charges(figures)
    model = model_charges(parameters, charges) if Path(parameters).is_file() else None
    levels = [level for level, *_ in charges]
    plt = pyplot()
    figure, (top, bottom) = value_and_error_axes(plt)
    top.plot(levels, [charge * 1e12 for _, _, charge, _ in charges], "o", color="0.3", markersize=4, label="transistors (typ, tt)")
    bottom.plot(levels, [100 * (charge / (level * CLOCK_S * current) - 1) for level, _, charge, current in charges], "o",
                color="0.3", markersize=4)
    if model is not None:
        top.plot(levels, [charge * 1e12 for charge in model], "-", color="tab:orange", label="model")
        bottom.plot(levels, [100 * (charge / (level * CLOCK_S * current) - 1) for (level, _, _, current), charge in zip(charges, model)],
                    "-", color="tab:orange")
        source += f" and {shown(parameters)}"
    label_value_and_error(top, bottom, "LED charge (pC)", "gray level", "charge error (%)", 5)
    return save(figure, out, TITLES["charge"], source), model is not None


def trim_curves(figures, corners):
    """{(range_hi, corner): {(volts, temp): error %}} of channel 0 after chip trim."""
    curves = {}
    for match, corner, conditions, value in bench_matches(figures, "trim", TRIM_FIGURE, corners):
        if "range_hi" not in conditions:
            raise DatasheetError(f"trim run at {corner} with {conditions} names no range")
        key = (int(conditions["range_hi"]), corner)
        curves.setdefault(key, {})[(int(match[1]) + int(match[2]) / 10, int(match[3]))] = value
    if not curves:
        raise DatasheetError("figures.csv holds no trimmed_ch0_XvY_Tc_pct figure of the trim bench")
    return curves


def plot_trim(figures, corners, out, source):
    """Trimmed error over temperature at each corner and range, the band covering the supply range."""
    curves = trim_curves(figures, corners)
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.6), sharey=True)
    for axis, range_hi in zip(axes, (1, 0)):
        for (high, corner), points in sorted(curves.items(), key=lambda item: corners.index(item[0][1])):
            if high != range_hi:
                continue
            temps = sorted({temp for _, temp in points})
            supplies = sorted({volts for volts, _ in points})
            if any((volts, temp) not in points for volts in supplies for temp in temps):
                raise DatasheetError(f"trim at {corner}, range_hi={range_hi}: not every supply at every temperature")
            color = CORNER_COLORS.get(corner)
            middle = supplies[len(supplies) // 2]
            axis.plot(temps, [points[(middle, temp)] for temp in temps], "-o", markersize=3, color=color, label=f"{corner}, {middle:g} V")
            axis.fill_between(temps, [min(points[(volts, temp)] for volts in supplies) for temp in temps],
                              [max(points[(volts, temp)] for volts in supplies) for temp in temps], color=color, alpha=0.2)
        limit_lines(axis, 3)
        axis.set_title("high range (2.5 mA)" if range_hi else "low range (1.25 mA)", fontsize="medium")
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("channel 0 error after trim (%)")
    axes[1].legend(fontsize="x-small")
    return save(figure, out, TITLES["trim"], source)


def fill(template, fields):
    """Replace every {{name}} of the template, and fail on one that has no field or a field that is not used."""
    names = re.findall(r"\{\{\s*([\w:]+)\s*\}\}", template)
    if unknown := sorted(set(names) - set(fields)):
        raise DatasheetError(f"the template asks for {', '.join(unknown)}, which the generator does not fill")
    if unused := sorted(set(fields) - set(names)):
        raise DatasheetError(f"the template never places {', '.join(unused)}")
    return re.sub(r"\{\{\s*([\w:]+)\s*\}\}", lambda match: fields[match[1]], template)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def check_links(text, folder):
    for target in re.findall(r"!\[[^\]]*\]\(([^)]+)\)", text):
        if not (folder / target).is_file():
            raise DatasheetError(f"the datasheet shows {target}, which does not exist beside it")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/datasheet.py", description="write doc/datasheet.md and its plots")
    parser.add_argument("--runs", default=ROOT / "runs", type=Path, help="folder of the run records")
    parser.add_argument("--record", default="signoff", help="name of the sign-off record under --runs")
    parser.add_argument("--config", default=ROOT / "signoff" / "cleandot.toml", type=Path)
    parser.add_argument("--template", default=ROOT / "doc" / "datasheet.template.md", type=Path)
    parser.add_argument("--out", default=ROOT / "doc", type=Path, help="folder for datasheet.md and its plots")
    parser.add_argument("--without", action="append", default=[], choices=PLOTS, help="leave a plot out, with a sentence saying so")
    args = parser.parse_args(argv)

    try:
        # Read the sign-off record
        folder = args.runs / args.record
        if not (args.runs / f"{args.record}.md").is_file():
            raise DatasheetError(f"{shown(args.runs / args.record)}.md does not exist: make signoff records the sign-off run there")
        run = read_record(args.runs / f"{args.record}.md")
        values = read_values(folder / "values.csv")
        figures = read_figures(folder / "figures.csv")
        rows, corners = read_rows(args.config)
        print(f"read {len(values)} values and {len(figures)} figures of `{run['command']}` at {run['commit']}")
        source = shown(folder / "figures.csv")
        made_by = f"`{run['command']}` at commit {run['commit']}"

        # Fill the tables
        fields = {
            "run": f"{made_by}, finished {run['finished']} and recorded in {shown(args.runs / args.record)}.md",
            "electrical": electrical_table(values, rows),
            "not_measured": missing_table(values, rows),
        }

        # Draw the plots
        model_folder = args.runs / "model"
        drawn = {}
        if "pixel" not in args.without:
            drawn["pixel"] = (plot_pixel(model_folder / "pixel.csv", args.out / "datasheet_pixel.png"),
                              f"Channel current against pixel code at tt, transistors against the model "
                              f"({shown(model_folder / 'pixel.csv')}, written by `make model`).")
        if "led" not in args.without:
            drawn["led"] = (plot_led(figures, corners, args.out / "datasheet_led.png", source),
                            f"Channel 0 current against the LED source with VDDA at 3.0 V in the high range, at the chip code that trims each corner (led bench, {made_by}).")
        if "charge" not in args.without:
            path, with_model = plot_charge(figures, model_folder / "parameters.json", args.out / "datasheet_charge.png", source)
            parameters = shown(model_folder / "parameters.json")
            model_words = f" The model line comes from {parameters}." if with_model else f" No model line is drawn, because {parameters} does not exist."
            drawn["charge"] = (path, f"LED charge against gray level at tt, each channel at two levels (typ bench, {made_by}).{model_words}")
        if "trim" not in args.without:
            drawn["trim"] = (plot_trim(figures, corners, args.out / "datasheet_trim.png", source),
                             f"Channel 0 error after chip trim over temperature. The line is 3.3 V and the band spans 3.0 to 3.6 V (trim bench, {made_by}).")
        for name in PLOTS:
            if name in drawn:
                path, caption = drawn[name]
                fields[f"plot:{name}"] = f"![{TITLES[name][0].upper()}{TITLES[name][1:]}]({path.relative_to(args.out).as_posix()})\n\n{caption}"
            else:
                fields[f"plot:{name}"] = f"This plot is left out of this edition, which was generated with `--without {name}`."

        # Write the datasheet
        template = args.template.read_text() if args.template.is_file() else None
        if template is None:
            raise DatasheetError(f"{args.template}: no such file")
        title, _, body = template.partition("\n")
        if not title.startswith("# "):
            raise DatasheetError(f"{args.template}: the first line must be the title")
        header = (f"<!-- Generated by {GENERATOR} (make datasheet) from {shown(args.template)} and the run records "
                  f"under {shown(args.runs)}/. Edit the template, not this file. -->\n{title}\n")
        text = header + fill(body, fields)
        check_links(text, args.out)
        (args.out / "datasheet.md").write_text(text)
        print(f"wrote {shown(args.out / 'datasheet.md')}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
