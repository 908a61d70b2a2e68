import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from twill import values  # noqa: E402
from twill.records import MeasurementError  # noqa: E402

PROGRAM = "doc/thd_levels.py"
TONES = {"thd100_levels": 100, "thd1k_levels": 1000}
LEVEL = re.compile(r"typ out_vpp=(\S+)")


def fail(message):
    raise SystemExit(f"thd_levels: error: {message}")


def read_values(path):
    try:
        figures = values.read_values(path)
    except MeasurementError as error:
        fail(f"{error} (run make curves)")
    found = {}
    for figure in figures:
        level = LEVEL.fullmatch(figure.where)
        if not level:
            fail(f"{path}:{figure.line}: '{figure.where}' is not 'typ out_vpp=LEVEL'")
        found[figure.row, level.group(1)] = figure.value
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
