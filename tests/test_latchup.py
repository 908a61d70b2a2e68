import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "latchup"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Boxes in um, one a line, as LAYER LEFT BOTTOM RIGHT TOP, written into a one-cell GDS
WRITER = """
import sys
import pya
layers = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[2])
for line in open(sys.argv[1]):
    name, *box = line.split()
    top.shapes(layout.layer(*layers[name])).insert(pya.DBox(*map(float, box)))
layout.write(sys.argv[3])
"""


def layout(case, folder):
    target = folder / f"{case}.gds"
    subprocess.run([PYTHON_EXE, "-c", WRITER, str(CASES / f"{case}.txt"), case, str(target)], check=True)
    return target


def check(*paths):
    result = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "latchup.py"), *map(str, paths)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def farthest(line):
    return float(re.search(r"farthest ([0-9.]+) um", line).group(1))


@pytest.mark.parametrize("case, code, distance", [
    ("one_tie", 1, 30.0),
    ("two_ties", 0, 19.5),
    ("diagonal_near", 0, 14 * 2 ** 0.5),
    ("diagonal_far", 1, 15 * 2 ** 0.5),  # within 20 um on each axis, so square sizing would pass it
    ("near_part_first", 1, 36.0),
    ("far_part_first", 1, 36.0),
    ("n_in_well", 0, 11.0),
])
def test_farthest_part(tmp_path, case, code, distance):
    result, out, _ = check(layout(case, tmp_path))
    assert result == code
    assert ("LU.b: pass" in out) == (code == 0)
    assert farthest(out) == pytest.approx(distance, abs=0.02)


def test_parts_beyond_the_limit_are_placed(tmp_path):
    _, out, _ = check(layout("one_tie", tmp_path))
    assert "1 parts" in out
    assert "(21.00, 0.00, 31.00, 1.00)" in out
    _, out, _ = check(layout("far_part_first", tmp_path))
    assert "2 parts" in out


def test_well_tie_is_no_substrate_tie(tmp_path):
    code, out, _ = check(layout("well_tie_only", tmp_path))
    assert code == 1
    assert "no substrate tie" in out


def test_cell_without_nmos_passes(tmp_path):
    code, out, _ = check(layout("pmos_only", tmp_path))
    assert code == 0
    assert "pass, no N+ Activ outside NWell" in out


def test_one_failing_cell_fails_the_run(tmp_path):
    code, out, _ = check(layout("two_ties", tmp_path), layout("one_tie", tmp_path))
    assert code == 1
    assert len(out.splitlines()) == 2


def test_bad_input_fails(tmp_path):
    code, _, err = check(tmp_path / "missing.gds")
    assert code == 2 and "no such file" in err
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    code, _, err = check(garbled)
    assert code == 2 and "not a layout" in err
    code, _, err = check(layout("no_activ", tmp_path))
    assert code == 2 and "holds no Activ" in err
    code, _, err = check()
    assert code == 2 and "usage" in err


def test_planted_sink_ties_removed(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "sink_taps_removed.patch")], cwd=copy, check=True)
    target = tmp_path / "ota.gds"
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    subprocess.run([PYTHON_EXE, "ota.py", str(target)], cwd=copy / "layout", env=environment, check=True)
    code, out, _ = check(target)
    assert code == 1
    assert "ota: LU.b: FAIL, 5 parts" in out
