import csv
import math
import re
import sys
from pathlib import Path

PROGRAM = "doc/thd_levels.py"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TONES = {"thd100_levels": 100, "thd1k_levels": 1000}
LEVEL = re.compile(r"typ out_vpp=(\S+)")


def fail(message):
    raise SystemExit(f"thd_levels: error: {message}")


def read_values(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        fail(f"{path}: no such file (run signoff sim benches/curves.toml first)")
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path}: cannot read ({error})")
    table = csv.reader(lines)
    if next(table, None) != COLUMNS:
        fail(f"{path}: header is not {','.join(COLUMNS)}")

    found = {}
    for line_number, fields in enumerate(table, start=2):
        if len(fields) != len(COLUMNS):
            fail(f"{path}:{line_number}: {len(fields)} fields where the header names 5")
        name, where, value = fields[:3]
        level = LEVEL.fullmatch(where)
        if not level:
            fail(f"{path}:{line_number}: '{where}' is not 'typ out_vpp=LEVEL'")
        try:
            number = float(value)
        except ValueError:
            fail(f"{path}:{line_number}: '{value}' is not a number")
        if not math.isfinite(number):
            fail(f"{path}:{line_number}: '{value}' is not finite")
        found[name, level.group(1)] = number
    return found


def points(found):
    rows = []
    for name, frequency in TONES.items():
        levels = sorted({level for row, level in found if row == name}, key=float)
        if not levels:
            fail(f"no values of row {name}")
        for level in levels:
            amplitude = found.get((f"{name}_amplitude", level))
            if amplitude is None:
                fail(f"row {name} at out_vpp={level} has no {name}_amplitude beside it")
            rows.append((frequency, 2 * amplitude, found[name, level]))
    return rows


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: thd_levels.py VALUES_CSV OUTPUT_CSV RUN_LABEL")
    values, output, run = arguments
    rows = points(read_values(values))
    lines = [f"# Written by {PROGRAM} from {run}",
             "# Transistors at code 0, typ, 2 pF a side, with the extracted OTA, CMFB and pseudo-resistors and the"
             " cap bank schematic. out_vpp is the differential output that came out.",
             ",".join(["freq_hz", "out_vpp", "thd_db"])]
    lines += [f"{frequency},{vpp:.4f},{thd:.2f}" for frequency, vpp, thd in rows]
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
