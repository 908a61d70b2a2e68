import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from nodeset import RawError, nodeset_lines, operating_point  # noqa: E402


def raw(variables, values, points=1):
    lines = ["Title: case", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


DIVIDER = raw([("v(vdd)", "voltage"), ("v(x10.mid)", "voltage"), ("v(x2.mid)", "voltage"),
               ("v(n.x2.m1.nsg13_lv_nmos#gp)", "voltage"), ("i(vdd)", "current")],
              ["1.200000000000000e+00", "3.000049000000000e-01", "8.999951000000000e-01",
               "4.400000000000000e-01", "-6.000000000000001e-04"])


def guesses(lines):
    found = {}
    for line in lines:
        words = line.split()
        assert words[0] == ".nodeset"
        for word in words[1:]:
            name, value = word.split("=")
            found[name] = float(value)
    return found


def test_node_voltages_become_guesses():
    found = guesses(nodeset_lines(operating_point(DIVIDER)))
    assert found == {"v(vdd)": 1.2, "v(x2.mid)": 0.9, "v(x10.mid)": 0.3}


def test_internal_nodes_and_currents_left_out():
    voltages = operating_point(DIVIDER)
    assert set(voltages) == {"vdd", "x2.mid", "x10.mid"}


def test_numbered_names_in_natural_order():
    names = [word.split("=")[0] for word in nodeset_lines(operating_point(DIVIDER))[0].split()[1:]]
    assert names == ["v(vdd)", "v(x2.mid)", "v(x10.mid)"]


def test_long_lists_wrap():
    voltages = {f"n{index}": 0.1 * index for index in range(14)}
    lines = nodeset_lines(voltages)
    assert [len(line.split()) - 1 for line in lines] == [6, 6, 2]
    assert guesses(lines)["v(n13)"] == pytest.approx(1.3)


def test_sweep_fails():
    with pytest.raises(RawError, match="not one operating point"):
        operating_point(raw([("v(a)", "voltage")], ["1.0"], points=2))


def test_missing_value_fails():
    with pytest.raises(RawError, match="1 values for 2 variables"):
        operating_point(raw([("v(a)", "voltage"), ("v(b)", "voltage")], ["1.0"]))


def test_nan_fails():
    with pytest.raises(RawError, match="v\\(b\\) is nan"):
        operating_point(raw([("v(a)", "voltage"), ("v(b)", "voltage")], ["1.0", "nan"]))


def test_other_text_fails():
    with pytest.raises(RawError, match="not an ngspice ASCII raw file"):
        operating_point("time v(a)\n0 1.0\n")


def test_command_writes_file(tmp_path):
    source = tmp_path / "op.raw"
    source.write_text(DIVIDER)
    target = tmp_path / "guess.inc"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "nodeset.py"), str(source), str(target)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    written = target.read_text().splitlines()
    assert written[0].startswith("* Written by benches/nodeset.py")
    assert guesses(written[1:])["v(x2.mid)"] == pytest.approx(0.9)


def test_command_fails_on_missing_file(tmp_path):
    target = tmp_path / "guess.inc"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "nodeset.py"),
                             str(tmp_path / "absent.raw"), str(target)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("nodeset: ")
    assert not target.exists()
