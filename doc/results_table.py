"""Writes the results table of README.md from a sign-off run's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

START, END = "<!-- results: written by doc/results_table.py -->", "<!-- end of results -->"
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]


def read_values(path):
    rows = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if set(record) != {"row", "where", "value", "unit", "netlist"}:
                raise SystemExit(f"results_table: error: {path} has columns {sorted(record)}")
            corner = record["where"].split()[0]
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"], "values": {}})
            entry["values"].setdefault(corner, []).append(float(record["value"]))
    if not rows:
        raise SystemExit(f"results_table: error: {path} holds no figures")
    return rows


def limits(path):
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for row in table.get("spec", []):
        bounds = [f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else ""]
        found[row["name"]] = (" ".join(part for part in bounds if part) or "printed") + " (stretch)" * row.get("stretch", False)
    return found


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(rows, bounds, run):
    lines = [f"Figures from `{run}`, simulated on the schematics (no layout is drawn yet). A range gives "
             "the least and greatest of several values (mismatch samples, codes or instances).", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | Unit | From |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for name, entry in rows.items():
        values = entry["values"]
        samples = [corner for corner in values if corner not in CORNERS]
        if samples:
            raise SystemExit(f"results_table: error: row {name} has an unknown corner {samples[0]}")
        lines.append(f"| {name} | {bounds.get(name, '')} | " + " | ".join(cell(values.get(corner, [])) for corner in CORNERS)
                     + f" | {entry['unit']} | {entry['netlist']} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: results_table.py VALUES_CSV LIMITS_TOML README RUN_LABEL")
    values, limits_path, readme, run = arguments
    text = Path(readme).read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        raise SystemExit(f"results_table: error: {readme} needs one pair of result markers")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    body = table(read_values(values), limits(limits_path) | limits("signoff/preamp.toml"), run)
    Path(readme).write_text(f"{head}{START}\n{body}\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv[1:])
