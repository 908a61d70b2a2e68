import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from twill import values  # noqa: E402
from twill.records import MeasurementError, parse_float, read_record  # noqa: E402

PROGRAM = "doc/datasheet.py"
SNDR_COLUMNS = ["code", "gain_db", "freq_hz", "level_dbfs", "sndr_db"]
THD_COLUMNS = ["freq_hz", "out_vpp", "thd_db"]
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
DRAWN_KEYS = {"layout", "extracted", "parasitics", "netlist"}
MODEL_BENCH = "model"
LOGIC_BENCHES = {"gainseq": "RTL", "gainseq_flow": "routed layout"}
CODES = {0: "0 dB", 1: "3.5 dB", 2: "6 dB", 3: "15.6 dB"}
TONES = [100.0, 1000.0]
HP_ROWS = ["hp_g0", "hp_g3p5", "hp_g6", "hp_g15p6"]
TYPICAL_ROWS = ["thd100_g0", "thd100_baseline"]
LEVELS_HEADER = re.compile(r"# Written by \S+ from (.+)")
FIGURE_SIZE = (6, 4)
DPI = 80


class DatasheetError(Exception):
    pass


class Run:
    def __init__(self, path, config, found, rows, corners):
        self.path = path
        self.config = config
        self.specs = found["specs"]
        self.corner_entries = found["corners"]
        self.drawn = [cell for cell in dict.fromkeys(found["cells"]) if cell in found["drawn"]]
        self.schematic = [cell for cell in dict.fromkeys(found["cells"]) if cell not in found["drawn"]]
        self.rows = rows
        self.corners = corners

    def values(self, name, corner):
        if name not in self.rows:
            raise DatasheetError(f"{self.path} has no figure of row {name}")
        return self.rows[name]["values"].get(corner, [])


# INPUTS

def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file ({what})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def number(text, path, line_number):
    try:
        return parse_float(text, path, line_number)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def read_values(path):
    try:
        figures = values.read_values(path)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None

    rows, corners = {}, []
    for figure in figures:
        if figure.netlist not in SOURCES:
            raise DatasheetError(f"{path}:{figure.line}: netlist '{figure.netlist}' is none of {', '.join(SOURCES)}")
        corner = figure.where.split()[0]
        if corner not in corners:
            corners.append(corner)

        entry = rows.setdefault(figure.row, {"unit": figure.unit, "netlist": figure.netlist, "values": {}, "samples": {}})
        if (entry["unit"], entry["netlist"]) != (figure.unit, figure.netlist):
            raise DatasheetError(f"{path}:{figure.line}: row {figure.row} changes its unit or netlist")
        entry["values"].setdefault(corner, []).append(figure.value)
        if "sample" in figure.where.split():
            entry["samples"].setdefault(corner, set()).add(figure.where)
    return rows, corners


def read_config(path):
    text = read_text(path, "sign-off configuration")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = table.get("include", [])
    config = {"specs": {}, "cells": [], "drawn": set(), "corners": []}
    for other in [included] if isinstance(included, str) else included:
        found = read_config(other)
        config["specs"] |= found["specs"]
        config["cells"] += found["cells"]
        config["drawn"] |= found["drawn"]
        config["corners"] += found["corners"]

    library = table.get("library", {})
    config["cells"] += library.get("cells", [])
    if DRAWN_KEYS & set(library):
        config["drawn"] |= set(library.get("cells", []))
    config["drawn"] |= {cell["name"] for cell in table.get("cell", []) if DRAWN_KEYS & set(cell)}
    config["corners"] += table.get("corner", [])
    for spec in table.get("spec", []):
        config["specs"][spec["name"]] = spec
    return config


def config_name(values_path):
    values_path = Path(values_path)
    if values_path.parent.name != "spec":
        raise DatasheetError(f"{values_path}: expected RUN_FOLDER/spec/values.csv")
    # A folder of signoff sim is named CONFIG.sim.BENCHES.
    return values_path.parent.parent.name.split(".")[0]


def read_run(values_path, configs):
    name = config_name(values_path)
    config = Path(configs) / f"{name}.toml"
    rows, corners = read_values(values_path)
    found = read_config(config)
    unknown = [row for row in rows if row not in found["specs"]]
    if unknown:
        raise DatasheetError(f"{values_path}: row {unknown[0]} is not in {config} or its includes")
    unknown = [corner for corner in corners if corner not in [entry["name"] for entry in found["corners"]]]
    if unknown:
        raise DatasheetError(f"{values_path}: corner {unknown[0]} is not in {config} or its includes")
    return Run(Path(values_path), config, found, rows, corners)


def read_table(path, columns, what, comments=False):
    lines = read_text(path, what).splitlines()
    notes = []
    while comments and lines and lines[0].startswith("#"):
        notes.append(lines.pop(0))
    table = csv.reader(lines)
    header = next(table, None)
    if header != columns:
        raise DatasheetError(f"{path}: header is {header}, not {','.join(columns)}")

    records = []
    for line_number, fields in enumerate(table, start=len(notes) + 2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields where the header names {len(columns)}")
        records.append({column: number(field, path, line_number) for column, field in zip(columns, fields)})
    if not records:
        raise DatasheetError(f"{path}: holds no data rows")
    return records, notes


def require(records, path, **wanted):
    for key, values in wanted.items():
        missing = sorted(set(values) - {entry[key] for entry in records})
        if missing:
            raise DatasheetError(f"{path}: no rows with {key} {', '.join(f'{value:g}' for value in missing)}")


def read_levels(path):
    records, notes = read_table(path, THD_COLUMNS, "transistor THD against level (make curves)", comments=True)
    match = LEVELS_HEADER.fullmatch(notes[0]) if notes else None
    if not match:
        raise DatasheetError(f"{path}: the first line must be '# Written by GENERATOR from RUN'")
    return records, match.group(1)


def record(folder, bench, signal_names):
    path = Path(folder) / "spec" / bench / "typ" / f"{bench}.dat"
    try:
        found = read_record(path)
        signals = [found.signal(name) for name in signal_names]
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    for name, values in zip(signal_names, signals):
        if np.any(values <= 0):
            raise DatasheetError(f"{path}: {name} is not positive everywhere, so it has no logarithm")
    return found.scale, signals


def model_file(folder, corner, name):
    return Path(folder) / "spec" / MODEL_BENCH / corner / name


# TABLES

def display_unit(unit, values):
    if unit == "Hz" and values and min(values) >= 1e4:
        return "kHz", 1e-3
    if unit == "s" and values and max(values) < 1:
        return "ms", 1e3
    return unit, 1.0


def limit_text(spec, scale):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low * scale:.5g} to {high * scale:.5g}"
    elif low is not None:
        text = f"at least {low * scale:.5g}"
    elif high is not None:
        text = f"at most {high * scale:.5g}"
    else:
        text = "printed"
    return text + " (stretch)" * spec.get("stretch", False)


def cell(values, scale, samples):
    if not values:
        return ""
    low, high = f"{min(values) * scale:.4g}", f"{max(values) * scale:.4g}"
    text = low if low == high else f"{low} to {high}"
    return text + f" ({len(samples)} samples)" * bool(samples)


def source(run, spec, entry):
    bench = spec.get("figure", "").split(".")[0]
    if bench == MODEL_BENCH:
        return "model"
    if bench in LOGIC_BENCHES and entry:
        return LOGIC_BENCHES[bench]
    if not entry:
        return "no figure"
    if SOURCES[entry["netlist"]] == "schematic" and run.drawn:
        return f"extracted, schematic {listed(run.schematic)}"
    return SOURCES[entry["netlist"]]


def table_cells(run):
    lines = [["Row", "Limit", "Source", *run.corners, "Unit"]]
    for name, spec in run.specs.items():
        entry = run.rows.get(name)
        every = [value for values in entry["values"].values() for value in values] if entry else []
        unit, scale = display_unit(spec.get("unit", entry["unit"] if entry else ""), every)
        corners = [cell(entry["values"].get(corner, []), scale, entry["samples"].get(corner, ()))
                   if entry else "" for corner in run.corners]
        lines.append([name, limit_text(spec, scale), source(run, spec, entry), *corners, unit])
    return lines


def escaped(text):
    # A cell of punctuation alone, such as %, reads as a section rule.
    return "\\" + text if not any(character.isalnum() for character in text) else text


def list_table(caption, cells):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in cells:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {escaped(text)}" if text else "     -" for text in row[1:]]
    return lines


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def views(run):
    parts = []
    if run.drawn:
        many = len(run.drawn) > 1
        parts.append(f"The {'cells' if many else 'cell'} {listed(run.drawn)} {'were' if many else 'was'} simulated from "
                     f"{'their extracted layouts' if many else 'its extracted layout'}")
    if run.schematic:
        many = len(run.schematic) > 1
        parts.append(f"{'the cells' if many else 'the cell'} {listed(run.schematic)} from "
                     f"{'their schematics' if many else 'its schematic'}")
    text = " and ".join(parts) + "."
    return text[0].upper() + text[1:] if parts else ""


def corner_cells(runs):
    lines = [["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors", "Configurations"]]
    seen = {}
    for run in runs:
        for corner in run.corner_entries:
            if corner["name"] in run.corners:
                seen.setdefault(corner["name"], (corner, []))[1].append(f"``{run.config.stem}``")
    for corner, configs in seen.values():
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      corner.get("res", "typ"), corner.get("cap", "typ"), ", ".join(configs)])
    return lines


def typical(run, name):
    values = run.values(name, "typ")
    if len(values) != 1:
        raise DatasheetError(f"{run.path}: row {name} has {len(values)} values at typ, where one is expected")
    return f"{values[0]:.4g} {run.rows[name]['unit']}"


def substitutions(preamp, label, curves_label):
    lines = [f".. |results-run| replace:: {label}", f".. |curves-run| replace:: {curves_label}"]
    return lines + [f".. |{name}-typ| replace:: {typical(preamp, name)}" for name in TYPICAL_ROWS]


def tables_text(runs, label, definitions):
    lines = [f".. Written by {PROGRAM} (make datasheet). Edits are lost when it runs again.", "", *definitions, ""]
    for run in runs:
        lines += [f"Rows of ``{run.config}`` from ``{run.path}``. {views(run)}", ""]
        lines += list_table(f"``{run.config}``, {label}", table_cells(run)) + [""]
    lines += list_table("Corners of the runs", corner_cells(runs))
    return "\n".join(lines)


# PLOTS

def new_figure(stamp):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    figure.text(0.01, 0.01, f"{PROGRAM}: {stamp}", fontsize=6, color="0.4")
    return figure, axis


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": PROGRAM})
    plt.close(figure)


def plot_response(frequency, magnitudes, stamp, path):
    figure, axis = new_figure(stamp)
    for (code, gain), magnitude in zip(CODES.items(), magnitudes):
        axis.semilogx(frequency, 20 * np.log10(magnitude), label=f"code {code} ({gain})")
    axis.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", title="Gain against frequency, typ")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def plot_noise(frequency, density, stamp, path):
    figure, axis = new_figure(stamp)
    axis.loglog(frequency, density * 1e9)
    axis.axvspan(40, 20e3, color="0.9", zorder=0)
    axis.set(xlabel="Frequency (Hz)", ylabel="Input noise (nV/rtHz)",
             title="Input-referred noise density at 15.6 dB, typ")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def plot_thd_levels(levels, model, stamp, path):
    figure, axis = new_figure(stamp)
    for frequency, colour in zip(TONES, ("C0", "C1")):
        measured = sorted((entry["out_vpp"], entry["thd_db"]) for entry in levels if entry["freq_hz"] == frequency)
        predicted = sorted((entry["out_vpp"], entry["thd_db"]) for entry in model if entry["freq_hz"] == frequency)
        if measured:
            axis.plot(*zip(*measured), "o-", color=colour, label=f"transistors, {frequency:g} Hz")
        if predicted:
            axis.plot(*zip(*predicted), "--", color=colour, label=f"model, {frequency:g} Hz")
    axis.set(xlabel="Differential output (Vpp)", ylabel="THD (dB)",
             title="THD against output level, code 0, typ")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def plot_sndr(model, stamp, path):
    figure, axis = new_figure(stamp)
    for code, gain in CODES.items():
        for frequency, style in zip(TONES, ("--", "-")):
            points = sorted((entry["level_dbfs"], entry["sndr_db"]) for entry in model
                            if entry["code"] == code and entry["freq_hz"] == frequency)
            if points:
                axis.plot(*zip(*points), style, color=f"C{code}", label=f"code {code} ({gain}), {frequency:g} Hz")
    axis.set(xlabel="Output level (dBFS, 0.9 Vpp differential full scale)", ylabel="SNDR (dB)",
             title="Model SNDR through an ideal 10-bit quantizer, typ")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def spread_points(run, name, corners, first=0):
    return [(first + index, value) for index, corner in enumerate(corners) for value in run.values(name, corner)]


def spread_data(preamp, crossed):
    corners = preamp.corners
    hp = {code: spread_points(preamp, name, corners) + spread_points(preamp, f"{name}_mismatch", ["typ"], len(corners))
          for code, name in zip(CODES, HP_ROWS)}
    noise = spread_points(preamp, "noise_g15p6", corners)
    noise_labels = list(corners)
    if crossed:
        noise += spread_points(crossed, "noise_g15p6", crossed.corners, len(corners))
        noise_labels += crossed.corners
    return {"hp": (hp, corners + ["typ mismatch"]), "thd100": (spread_points(preamp, "thd100_g0", corners), corners),
            "noise": (noise, noise_labels)}


def plot_spread(data, stamp, path):
    figure = plt.figure(figsize=FIGURE_SIZE, dpi=DPI)
    figure.text(0.01, 0.01, f"{PROGRAM}: {stamp}", fontsize=6, color="0.4")
    grid = figure.add_gridspec(2, 2)

    # high-pass corner, corners then mismatch samples
    axis = figure.add_subplot(grid[0, :])
    points, labels = data["hp"]
    for code, found in points.items():
        positions, values = zip(*found)
        axis.plot(np.array(positions) + (code - 1.5) * 0.1, values, "o", markersize=3, color=f"C{code}",
                  label=f"code {code}")
    axis.set_xticks(range(len(labels)), labels, fontsize=7)
    axis.set_ylabel("HP corner (Hz)", fontsize=8)
    axis.legend(fontsize=6, ncol=4)

    # THD at 100 Hz and noise
    for place, key, unit, colour in ((grid[1, 0], "thd100", "THD 100 Hz (dB)", "C0"),
                                     (grid[1, 1], "noise", "Noise (uVrms)", "C3")):
        axis = figure.add_subplot(place)
        points, labels = data[key]
        axis.plot(*zip(*points), "o", markersize=4, color=colour)
        axis.set_xticks(range(len(labels)), labels, fontsize=6, rotation=60)
        axis.set_ylabel(unit, fontsize=8)

    for axis in figure.axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


# COMMAND

def parse(argv):
    parser = argparse.ArgumentParser(
        prog=PROGRAM, description="Datasheet tables and plots from sign-off runs.")
    parser.add_argument("values", nargs="+", metavar="VALUES_CSV", help="RUN_FOLDER/spec/values.csv, one a configuration")
    parser.add_argument("--run", required=True, help="the run that made the values, as it is to be printed")
    parser.add_argument("--records", required=True, help="run folder of signoff/preamp.toml with hp and noise at typ")
    parser.add_argument("--model", required=True, help="run folder of signoff/preamp.toml with bench model")
    parser.add_argument("--levels", default="doc/thd_levels.csv", help="transistor THD against level")
    parser.add_argument("--configs", default="signoff", help="folder of the configurations, one NAME.toml a run")
    parser.add_argument("--out", default="doc", help="folder for datasheet_tables.rst and the plots")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        runs = [read_run(path, arguments.configs) for path in arguments.values]
        names = [run.config.stem for run in runs]
        if len(set(names)) != len(names):
            raise DatasheetError("two values.csv files are of one configuration")
        if "preamp" not in names:
            raise DatasheetError("no values.csv of signoff/preamp.toml among the arguments")
        preamp = runs[names.index("preamp")]
        crossed = runs[names.index("crossed")] if "crossed" in names else None
        spread = spread_data(preamp, crossed)
        levels, curves_label = read_levels(arguments.levels)
        require(levels, arguments.levels, freq_hz=TONES)
        tables = tables_text(runs, arguments.run, substitutions(preamp, arguments.run, curves_label))

        response = record(arguments.records, "hp", [f"m{code}" for code in CODES])
        frequency, (density,) = record(arguments.records, "noise", ["inoise_spectrum"])
        sndr_path = model_file(arguments.model, "typ", "model_sndr.csv")
        sndr, _ = read_table(sndr_path, SNDR_COLUMNS, "model bench")
        require(sndr, sndr_path, code=CODES, freq_hz=TONES)
        thd_path = model_file(arguments.model, "typ", "model_thd.csv")
        model_thd, _ = read_table(thd_path, THD_COLUMNS, "model bench")
        require(model_thd, thd_path, freq_hz=TONES[:1])
        out = Path(arguments.out)
        if not out.is_dir():
            raise DatasheetError(f"{out}: no such folder")
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    records_stamp = f"{arguments.run} ({arguments.records})"
    model_stamp = f"{arguments.run} ({arguments.model})"
    plot_response(*response, records_stamp, out / "response.png")
    plot_noise(frequency, density, records_stamp, out / "noise_density.png")
    plot_thd_levels(levels, model_thd, f"transistors {curves_label}, model {model_stamp}", out / "thd_levels.png")
    plot_sndr(sndr, model_stamp, out / "sndr.png")
    plot_spread(spread, arguments.run, out / "spread.png")
    (out / "datasheet_tables.rst").write_text(tables + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
