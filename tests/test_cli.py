import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).parent.parent


def twill_process(*arguments):
    return subprocess.run([sys.executable, "-m", "twill", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_module_prints_figures_only():
    result = twill_process("tone", CASES / "rc_tran.dat", "--signal", "v(outp)", "--minus", "outn",
                           "--freq", 1e3, "--from", 3e-3, "--to", 5e-3, "--name", "amp")
    assert result.returncode == 0
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["amp", "amp_mean"]
    assert all(re.fullmatch(r"\w+ = -?[0-9.]+(e[-+][0-9]+)?", line) for line in lines)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.5 / 1.01 ** 0.5, rel=1e-4)


@pytest.mark.parametrize("arguments", [
    ["thd", CASES / "absent.dat", "--signal", "outp", "--freq", 1e3, "--periods", 2, "--name", "t"],
    ["thd", CASES / "truncated.dat", "--signal", "outp", "--freq", 1e3, "--periods", 2, "--name", "t"],
    ["thd", CASES / "rc_tran.dat", "--signal", "out", "--freq", 1e3, "--periods", 2, "--name", "t"],
    ["thd", CASES / "rc_tran.dat", "--signal", "outp", "--freq", "1k", "--periods", 2, "--name", "t"],
    ["thd", CASES / "rc_tran.dat", "--signal", "outp", "--freq", 1e3, "--name", "t"],
    ["power", CASES / "rc_tran.dat", "--signal", "i(vdd)", "--vdd", 1.2, "--from", 1e-3,
     "--to", 6e-3, "--name", "p"],
    ["spectrum", CASES / "rc_tran.dat"],
    [],
])
def test_module_errors(arguments):
    result = twill_process(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("twill: error: ")
