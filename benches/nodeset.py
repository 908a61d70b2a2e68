import math
import re
import sys
from pathlib import Path

PER_LINE = 6
HEADER = "* Written by benches/nodeset.py (make guess) from the operating point of benches/hp_op.sp at typ"


class RawError(Exception):
    pass


def operating_point(text, source="raw file"):
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RawError(f"{source} is not an ngspice ASCII raw file") from None
    if points != 1:
        raise RawError(f"{source} holds {points} points, not one operating point")

    variables = [line.split() for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(variables) != count or any(len(entry) != 3 for entry in variables):
        raise RawError(f"{source} lists its variables in an unknown form")
    if len(fields) != count + 1:
        raise RawError(f"{source} has {len(fields) - 1} values for {count} variables")

    voltages = {}
    for (_, name, kind), field in zip(variables, fields[1:]):
        value = float(field)
        if not math.isfinite(value):
            raise RawError(f"{source}: {name} is {field}")
        # a '#' marks a device model's own internal node, which no nodeset can reach
        if kind != "voltage" or "#" in name:
            continue
        voltages[re.sub(r"^v\((.*)\)$", r"\1", name)] = value
    if not voltages:
        raise RawError(f"{source} holds no node voltages")
    return voltages


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def nodeset_lines(voltages):
    names = sorted(voltages, key=natural)
    lines = []
    for first in range(0, len(names), PER_LINE):
        guesses = (f"v({name})={voltages[name]:.4f}" for name in names[first:first + PER_LINE])
        lines.append(".nodeset " + " ".join(guesses))
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: nodeset.py RAW_FILE OUTPUT", file=sys.stderr)
        return 2
    raw, output = (Path(argument) for argument in argv)
    try:
        voltages = operating_point(raw.read_text(), str(raw))
    except (OSError, RawError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    output.write_text("\n".join([HEADER] + nodeset_lines(voltages)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
