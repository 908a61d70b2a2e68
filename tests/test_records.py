import numpy as np
import pytest

from conftest import CASES
from twill.records import MeasurementError, read_record, split_names


def test_real_transient_file():
    record = read_record(CASES / "rc_tran.dat")
    assert record.scale_name == "time"
    assert record.names == ["v(outp)", "v(outn)", "i(vdd)"]
    assert np.all(np.diff(record.scale) > 0)
    assert record.scale[-1] == pytest.approx(5e-3)
    assert np.allclose(record.signal("i(vdd)"), -1e-4)


def test_aliases_of_voltages_and_currents():
    record = read_record(CASES / "rc_tran.dat")
    assert record.signal("outp") is record.signal("v(outp)")
    assert record.signal("V(OUTP)") is record.signal("v(outp)")
    assert record.signal("vdd#branch") is record.signal("i(vdd)")


def test_nodes_of_an_extracted_cell(record):
    path = record("v-sweep", [0.0, 0.1], **{"xdut.xp1_g": [0.5, 0.6], "v(xdut.xa.xp2_n)": [0.2, 0.3]})
    flat = read_record(path)
    assert flat.signal("v(xdut.xp1.g)") is flat.signal("xdut.xp1_g")
    assert flat.signal("xdut.xa.xp2.n") is flat.signal("v(xdut.xa.xp2_n)")


def test_difference():
    record = read_record(CASES / "rc_tran.dat")
    difference = record.difference("outp", "outn")
    assert np.allclose(difference, record.signal("outp") - record.signal("outn"))


def test_expression_names_with_spaces():
    record = read_record(CASES / "rc_ac.dat")
    assert record.names == ["g", "mag(v(outp) - v(outn))", "vdb(outp)", "v(outn)"]
    assert np.allclose(record.signal("mag(v(outp)-v(outn))"), record.signal("g"))


def test_complex_column_refused():
    record = read_record(CASES / "rc_ac.dat")
    with pytest.raises(MeasurementError, match="complex"):
        record.signal("outn")


def test_repeated_scale_dropped():
    separate = read_record(CASES / "rc_ac_scales.dat")
    single = read_record(CASES / "rc_ac.dat")
    assert separate.names == ["g", "vdb(outp)"]
    assert np.allclose(separate.signal("vdb(outp)"), single.signal("vdb(outp)"))


def test_split_names():
    header = " time            v(a) - v(b)     mag(v(x) * 2) vdd#branch"
    assert split_names(header) == ["time", "v(a) - v(b)", "mag(v(x) * 2)", "vdd#branch"]


def test_missing_column():
    with pytest.raises(MeasurementError, match="no column v\\(out\\)"):
        read_record(CASES / "rc_tran.dat").signal("v(out)")


@pytest.mark.parametrize("name, message", [
    ("truncated.dat", ":4: 2 fields where the header names 3"),
    ("nonnumeric.dat", ":4: non-numeric field '4.4#000000e-01'"),
    ("nan.dat", ":3: field 'nan' is not a finite number"),
    ("empty.dat", "empty file"),
    ("noheader.dat", "first line is data"),
    ("twosweeps.dat", ":4: blank line inside the record"),
    ("headeronly.dat", "fewer than two data rows"),
    ("absent.dat", "no such file"),
])
def test_garbled_input(name, message):
    with pytest.raises(MeasurementError) as caught:
        read_record(CASES / name)
    assert message in str(caught.value)


@pytest.mark.parametrize("name", [
    "truncated.dat", "nonnumeric.dat", "nan.dat", "empty.dat", "noheader.dat", "twosweeps.dat",
    "headeronly.dat", "absent.dat"])
def test_garbled_input_on_command_line(fails, name):
    fails("tone", CASES / name, "--signal", "outp", "--freq", 1e3, "--from", 0, "--to", 1e-5,
          "--name", "amp")


def test_repeated_column(tmp_path):
    path = tmp_path / "repeated.dat"
    path.write_text(" time v(outp) v(outn) v(outp)\n 0 1 2 3\n 1e-6 1 2 3\n")
    with pytest.raises(MeasurementError, match="appears twice"):
        read_record(path)


def test_decreasing_scale(record):
    path = record("time", [0.0, 1e-6, 2e-6, 1e-6], outp=[0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError, match="decreases"):
        read_record(path)
