from pathlib import Path

import numpy as np
import pytest

from twill.cli import main

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, scale_name, scale, columns):
    names = [scale_name] + list(columns)
    table = np.column_stack([scale] + [np.asarray(values) for values in columns.values()])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def record(tmp_path):
    def make(scale_name, scale, **columns):
        path = tmp_path / f"record{len(list(tmp_path.iterdir()))}.dat"
        return str(write_wrdata(path, scale_name, scale, columns))
    return make


@pytest.fixture
def twill(capsys):
    def run(*arguments):
        code = main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return run


@pytest.fixture
def figures(twill):
    def run(*arguments):
        code, out, err = twill(*arguments)
        assert code == 0, err
        assert err == ""
        values = {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
        return {name: found[0] if len(found) == 1 else found for name, found in values.items()}
    return run


@pytest.fixture
def fails(twill):
    def run(*arguments):
        code, out, err = twill(*arguments)
        assert code != 0
        assert out == ""
        assert err.startswith("twill: error: ")
        return err
    return run


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)
