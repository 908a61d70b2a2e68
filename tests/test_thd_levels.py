import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
VALUES = """row,where,value,unit,netlist
thd100_levels,typ out_vpp=0.8,-79.82,dB,schematic
thd100_levels,typ out_vpp=0.1,-110.3,dB,schematic
thd100_levels_amplitude,typ out_vpp=0.8,0.4001,V,schematic
thd100_levels_amplitude,typ out_vpp=0.1,0.05,V,schematic
thd1k_levels,typ out_vpp=0.8,-95.8,dB,schematic
thd1k_levels_amplitude,typ out_vpp=0.8,0.3999,V,schematic
"""


def run(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    output = tmp_path / "levels.csv"
    result = subprocess.run([sys.executable, "doc/thd_levels.py", values, output, "test run"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, output


def test_levels_in_order_with_their_amplitude(tmp_path):
    result, output = run(tmp_path, VALUES)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0] == "# Written by doc/thd_levels.py from test run"
    assert lines[2:] == ["freq_hz,out_vpp,thd_db", "100,0.1000,-110.30", "100,0.8002,-79.82", "1000,0.7998,-95.80"]


def test_level_without_amplitude_fails(tmp_path):
    result, output = run(tmp_path, VALUES.replace("thd1k_levels_amplitude,typ out_vpp=0.8", "other,typ out_vpp=0.8"))
    assert result.returncode != 0
    assert "thd_levels: error: row thd1k_levels at out_vpp=0.8 has no thd1k_levels_amplitude" in result.stderr
    assert not output.exists()


def test_garbled_where_fails(tmp_path):
    result, _ = run(tmp_path, VALUES.replace("typ out_vpp=0.1,-110.3", "typ,-110.3"))
    assert result.returncode != 0
    assert ":3: 'typ' is not 'typ out_vpp=LEVEL'" in result.stderr
