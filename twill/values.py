import csv
from pathlib import Path
from typing import NamedTuple

from twill.records import MeasurementError, parse_float

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class Figure(NamedTuple):
    line: int
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """The figures of a sign-off run's spec/values.csv, in the file's order."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file (values.csv of a sign-off run)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    table = csv.reader(lines)
    header = next(table, None)
    if header != COLUMNS:
        raise MeasurementError(f"{path}: header is {header}, not {','.join(COLUMNS)}")
    figures = []
    for line, fields in enumerate(table, start=2):
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{line}: {len(fields)} fields where the header names 5")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not where:
            raise MeasurementError(f"{path}:{line}: the row or where field is empty")
        figures.append(Figure(line, row, where, parse_float(value, path, line), unit, netlist))
    if not figures:
        raise MeasurementError(f"{path}: holds no figures")
    return figures
