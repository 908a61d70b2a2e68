import pytest

from twill import values
from twill.records import MeasurementError

TEXT = """row,where,value,unit,netlist
hp_g0,typ,40.3,Hz,schematic
hp_g0_mismatch,typ sample 2,37.47,Hz,schematic
"""


def test_figures_in_file_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(TEXT)
    first, second = values.read_values(path)
    assert first == values.Figure(2, "hp_g0", "typ", 40.3, "Hz", "schematic")
    assert (second.line, second.where, second.value) == (3, "typ sample 2", 37.47)


@pytest.mark.parametrize("old, new, message", [
    ("row,where", "row,corner", "header"),
    ("40.3,Hz,schematic", "40.3,Hz", ":2: 4 fields"),
    ("37.47", "3,7.47", ":3: 6 fields"),
    ("40.3", "4O.3", ":2: non-numeric field '4O.3'"),
    ("hp_g0,typ", ",typ", ":2: the row or where field is empty"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    path.write_text(TEXT.replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        values.read_values(path)


def test_empty_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(TEXT.splitlines()[0] + "\n")
    with pytest.raises(MeasurementError, match="holds no figures"):
        values.read_values(path)
    with pytest.raises(MeasurementError, match="no such file"):
        values.read_values(tmp_path / "absent.csv")
