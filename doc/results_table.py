"""Writes the results and corners tables of README.md from a sign-off run's values.csv."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from twill import values  # noqa: E402
from twill.records import MeasurementError  # noqa: E402

START, END = "<!-- results: written by doc/results_table.py -->", "<!-- end of results -->"
CORNERS_FILE = "signoff/corners.toml"
KILO_FROM_HZ = 1e4


def read_values(path):
    try:
        figures = values.read_values(path)
    except MeasurementError as error:
        raise SystemExit(f"results_table: error: {error}") from None
    rows = {}
    for figure in figures:
        corner = figure.where.split()[0]
        entry = rows.setdefault(figure.row, {"unit": figure.unit, "values": {}})
        entry["values"].setdefault(corner, []).append(figure.value)
    return rows


def read_corners(path):
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"results_table: error: {path} names no corner")
    return corners


def limits(path):
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for row in table.get("spec", []):
        bounds = [f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else ""]
        found[row["name"]] = (" ".join(part for part in bounds if part) or "printed") + " (stretch)" * row.get("stretch", False)
    return found


def display_unit(entry):
    every = [value for values in entry["values"].values() for value in values]
    if entry["unit"] == "Hz" and min(every) >= KILO_FROM_HZ:
        return "kHz", 1e-3
    return entry["unit"], 1.0


def cell(values, scale):
    if not values:
        return ""
    low, high = f"{min(values) * scale:.4g}", f"{max(values) * scale:.4g}"
    return low if low == high else f"{low} to {high}"


def results(rows, bounds, corners, run, netlists):
    names = [corner["name"] for corner in corners]
    lines = [f"Figures from `{run}`, simulated on {netlists}. A range gives the least and greatest of "
             "several values (mismatch samples, codes or instances).", "",
             "| Row | Limit | " + " | ".join(names) + " | Unit |",
             "|---" * (len(names) + 3) + "|"]
    for name, entry in rows.items():
        values = entry["values"]
        unknown = [corner for corner in values if corner not in names]
        if unknown:
            raise SystemExit(f"results_table: error: row {name} has an unknown corner {unknown[0]}")
        unit, scale = display_unit(entry)
        lines.append(f"| {name} | {bounds.get(name, '')} | " + " | ".join(
            cell(values.get(corner, []), scale) for corner in names) + f" | {unit} |")
    return lines


def corner_table(corners):
    lines = ["", "The corners, from `signoff/corners.toml`:", "",
             "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    return lines


def main(arguments):
    if len(arguments) != 5:
        raise SystemExit("usage: results_table.py VALUES_CSV LIMITS_TOML README RUN_LABEL NETLISTS")
    values, limits_path, readme, run, netlists = arguments
    text = Path(readme).read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        raise SystemExit(f"results_table: error: {readme} needs one pair of result markers")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    corners = read_corners(CORNERS_FILE)
    bounds = limits(limits_path) | limits("signoff/preamp.toml")
    body = "\n".join(results(read_values(values), bounds, corners, run, netlists) + corner_table(corners))
    Path(readme).write_text(f"{head}{START}\n{body}\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv[1:])
