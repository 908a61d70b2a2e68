import math
import re

import numpy as np


class MeasurementError(Exception):
    pass


OPERATORS = "+-*/^,"
RELATIVE_SCALE_MATCH = 1e-9


class Record:
    def __init__(self, path, scale_name, scale, vectors, names):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors
        self.names = names

    def signal(self, name):
        for candidate in aliases(name):
            if candidate in self.vectors:
                values = self.vectors[candidate]
                if np.iscomplexobj(values):
                    raise MeasurementError(
                        f"{self.path}: {name} is complex; write mag(), vdb() or real() of it")
                return values
        listed = ", ".join(self.names)
        raise MeasurementError(f"{self.path}: no column {name} (columns: {listed})")

    def difference(self, name, minus=None):
        values = self.signal(name)
        if minus is None:
            return values
        return values - self.signal(minus)


def normalize(name):
    return re.sub(r"\s+", "", name).lower()


def aliases(name):
    key = normalize(name)
    found = [key]
    voltage = re.fullmatch(r"v\(([^(),]+)\)", key)
    current = re.fullmatch(r"i\(([^(),]+)\)", key)
    if voltage:
        found.append(voltage.group(1))
        found += flattened(voltage.group(1))
    elif current:
        found.append(current.group(1) + "#branch")
    elif key.endswith("#branch"):
        found.append(f"i({key[:-len('#branch')]})")
    elif re.fullmatch(r"[^()\s,]+", key):
        found.append(f"v({key})")
        found += flattened(key)
    return found


def flattened(node):
    """Names of a node inside an extracted cell. The cell is flat, so xdut.xp1.g is written
    xdut.xp1_g, and a deeper cell joins more levels."""
    levels = node.split(".")
    names = []
    for kept in range(len(levels) - 2, 0, -1):
        flat = ".".join(levels[:kept]) + "." + "_".join(levels[kept:])
        names += [flat, f"v({flat})"]
    return names


def split_names(header):
    # ngspice keeps the spaces of an expression in its vector name, as in
    # "v(outp) - v(outn)", so tokens are rejoined across operators and
    # unbalanced parentheses.
    names = []
    for token in header.split():
        if names and joins(names[-1], token):
            names[-1] += " " + token
        else:
            names.append(token)
    return names


def joins(previous, token):
    open_depth = previous.count("(") - previous.count(")")
    return open_depth > 0 or previous[-1] in OPERATORS or token[0] in OPERATORS


def parse_float(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}:{line_number}: non-numeric field '{text}'") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line_number}: field '{text}' is not a finite number")
    return value


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_lines(path):
    try:
        with open(path, encoding="ascii") as stream:
            return stream.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text data file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None


def read_rows(lines, width, path):
    rows = []
    gap = None
    for line_number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            gap = gap or line_number
            continue
        if gap:
            raise MeasurementError(
                f"{path}:{gap}: blank line inside the record (more than one sweep in one file?)")
        if len(fields) != width:
            raise MeasurementError(
                f"{path}:{line_number}: {len(fields)} fields where the header names {width}"
                " (truncated or garbled record)")
        rows.append([parse_float(field, path, line_number) for field in fields])
    return rows


def read_record(path):
    path = str(path)
    lines = read_lines(path)
    while lines and not lines[0].strip():
        lines.pop(0)
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = split_names(lines[0])
    if is_number(names[0]):
        raise MeasurementError(
            f"{path}: first line is data, not vector names (set wr_vecnames before wrdata)")

    rows = read_rows(lines[1:], len(names), path)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    return assemble(path, names, table)


def assemble(path, names, table):
    scale_name = normalize(names[0])
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        line = int(np.argmax(np.diff(scale) < 0)) + 3
        raise MeasurementError(
            f"{path}:{line}: {names[0]} decreases (more than one run in one file?)")

    vectors = {}
    listed = []
    column = 1
    while column < len(names):
        key = normalize(names[column])

        # scale repeated before every vector without wr_singlescale
        if key == scale_name:
            tolerance = RELATIVE_SCALE_MATCH * max(np.max(np.abs(scale)), 1e-300)
            if np.max(np.abs(table[:, column] - scale)) > tolerance:
                raise MeasurementError(f"{path}: column {column + 1} is a second, different scale")
            column += 1
            continue

        if key in vectors:
            raise MeasurementError(f"{path}: column {names[column]} appears twice")

        # complex vectors print as two columns of the same name
        if column + 1 < len(names) and normalize(names[column + 1]) == key:
            vectors[key] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[key] = table[:, column]
            column += 1
        listed.append(names[column - 1])

    if not vectors:
        raise MeasurementError(f"{path}: no vectors beside the scale {names[0]}")
    return Record(path, scale_name, scale, vectors, listed)
