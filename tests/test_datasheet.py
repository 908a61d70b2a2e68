import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).parent.parent
CONFIGS = CASES / "datasheet"
SMALL = CONFIGS / "small" / "spec" / "values.csv"


def load_script():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load_script()


def arguments(values, folder):
    return ["--run", "test run", "--records", folder, "--model", folder, "--levels", folder / "levels.csv",
            "--configs", CONFIGS, "--out", folder, values]


def garbled(folder, old, new):
    path = folder / "small" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    text = SMALL.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# TABLE CELLS

def test_known_cells():
    run = datasheet.read_run(SMALL, CONFIGS)
    cells = datasheet.table_cells(run)
    assert cells[0] == ["Row", "Limit", "Source", "typ", "slow", "Unit"]
    rows = {row[0]: row[1:] for row in cells[1:]}
    assert rows["thd"] == ["at most -60", "extracted, schematic bank", "-79.82", "-76.79", "dB"]
    assert rows["hp"] == ["20 to 80", "extracted, schematic bank", "40.3", "36.05", "Hz"]
    assert rows["hp_mismatch"] == ["20 to 80", "extracted, schematic bank", "37.47 to 44.11 (3 samples)", "", "Hz"]
    assert rows["bw"] == ["at least 200", "extracted, schematic bank", "446.8", "434.7", "kHz"]
    assert rows["settle"] == ["at most 100", "extracted, schematic bank", "4.665", "0.1035", "ms"]
    assert rows["gain"] == ["at least 64", "extracted", "68.52", "", "dB"]
    assert rows["model_error"] == ["at most 3", "model", "0.84", "1.91", "dB"]
    assert rows["power"] == ["at most 200 (stretch)", "no figure", "", "", "uW"]
    assert rows["sequence"] == ["at most 0", "RTL", "0", "", ""]
    assert rows["slack"] == ["at least 0", "routed layout", "798.3", "", "ns"]


def test_views_of_the_cells():
    run = datasheet.read_run(SMALL, CONFIGS)
    assert datasheet.views(run) == ("The cell amp was simulated from its extracted layout"
                                    " and the cell bank from its schematic.")


def test_table_names_its_run():
    run = datasheet.read_run(SMALL, CONFIGS)
    text = datasheet.tables_text([run], "signoff run at commit 0000000", [])
    assert text.startswith(".. Written by doc/datasheet.py")
    assert f"list-table:: ``{CONFIGS / 'small.toml'}``, signoff run at commit 0000000" in text
    assert "   * - slow\n     - ss\n     - 1.14\n     - 0\n     - wcs\n     - wcs\n     - ``small``" in text
    assert "   * - hp_mismatch\n     - 20 to 80\n     - extracted, schematic bank\n     - 37.47 to 44.11 (3 samples)\n     -\n" in text


# BAD INPUT

def test_missing_values_fails(tmp_path):
    result = subprocess.run([sys.executable, "doc/datasheet.py",
                             *arguments(tmp_path / "absent" / "spec" / "values.csv", tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.startswith("datasheet: error: ")
    assert "no such file" in result.stderr
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value", "row,corner,value", "header"),
    ("-76.7912", "-76.79.12", ":3: non-numeric field '-76.79.12'"),
    ("40.3035,Hz,schematic", "40.3035,Hz", ":5: 4 fields"),
    ("0.84,dB,schematic", "0.84,dB,drawn", ":15: netlist 'drawn'"),
    ("44.1093", "nan", ":8: field 'nan' is not a finite number"),
    ("gain,typ", "gain_g0,typ", "row gain_g0 is not in"),
    ("gain,typ", "gain,fast", "corner fast is not in"),
])
def test_garbled_values_fail(tmp_path, capsys, old, new, message):
    code = datasheet.main([str(argument) for argument in arguments(garbled(tmp_path, old, new), tmp_path)])
    error = capsys.readouterr().err
    assert code != 0
    assert error.startswith("datasheet: error: ")
    assert message in error


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_table(datasheet.model_file(tmp_path, "typ", "model_sndr.csv"), datasheet.SNDR_COLUMNS, "model")


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "model_thd.csv"
    path.write_text("freq_hz,out_vpp,thd_db\n100,0.8,-79.1\n100,0.9\n")
    with pytest.raises(datasheet.DatasheetError, match=":3: 2 fields"):
        datasheet.read_table(path, datasheet.THD_COLUMNS, "model")


def test_levels_need_their_generator_line(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text("freq_hz,out_vpp,thd_db\n100,0.8,-79.8\n")
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        datasheet.read_levels(path)


def test_model_file_needs_every_code(tmp_path):
    path = tmp_path / "model_sndr.csv"
    path.write_text("code,gain_db,freq_hz,level_dbfs,sndr_db\n0,0,100,-6,55.1\n0,0,1000,-6,55.2\n")
    records, _ = datasheet.read_table(path, datasheet.SNDR_COLUMNS, "model")
    with pytest.raises(datasheet.DatasheetError, match="no rows with code 1, 2, 3"):
        datasheet.require(records, path, code=datasheet.CODES, freq_hz=datasheet.TONES)
