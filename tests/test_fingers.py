import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from fingers import NetlistError, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def parameters(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


def merged_case():
    return merge(CASE.read_text().splitlines(), str(CASE))


def test_parallel_fingers_join():
    lines = merged_case()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 4
    joined = parameters(devices[0])
    assert devices[0].split()[1:6] == ["a", "g", "m", "vss", "sg13_lv_nmos"]
    assert float(joined["w"]) == pytest.approx(10e-6)
    assert joined["ng"] == "2"
    # the second finger is flipped, so its source areas count as drain areas
    assert float(joined["ad"]) == pytest.approx(6e-12)
    assert float(joined["as"]) == pytest.approx(4e-12)
    assert float(joined["pd"]) == pytest.approx(28e-6)
    assert float(joined["ps"]) == pytest.approx(18e-6)


def test_other_devices_stay_apart():
    devices = [line for line in merged_case() if line.startswith("X")]
    assert parameters(devices[1])["w"] == "5e-06"
    assert parameters(devices[2])["l"] == "2u"
    assert devices[3].split()[5] == "rhigh"


def test_other_lines_kept_in_order():
    lines = merged_case()
    assert lines[0].startswith("* pair")
    assert lines[1].startswith(".subckt pair")
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="not a number"):
        merge(["X0 a g m vss sg13_lv_nmos w=5x l=1u", "X1 a g m vss sg13_lv_nmos w=5u l=1u"])


def test_device_without_width_fails():
    with pytest.raises(NetlistError, match="no w"):
        merge(["X0 a g m vss sg13_lv_nmos l=1u"])


def test_netlist_without_mos_fails():
    with pytest.raises(NetlistError, match="no MOS"):
        merge(["Cw0 a b 1f"])


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "fingers: error" in result.stderr
