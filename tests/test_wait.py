import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, uneven_time

BAND = 0.88e-3
CHANGE = 40e-3
TAU = 5e-3
TRACKING = ["--signal", "outp", "--minus", "outn", "--ref", "refp", "--ref-minus", "refn"]


def pair(differential, common=0.44):
    return common + differential / 2, common - differential / 2


def two_instances(record, time, error):
    tone = 0.225 * np.sin(2 * np.pi * 1e3 * time)
    outp, outn = pair(tone + error)
    refp, refn = pair(tone, common=0.43)
    return record("time", time, outp=outp, outn=outn, refp=refp, refn=refn)


def decay(time, height, start=CHANGE):
    return np.where(time >= start, height * np.exp(-(time - start) / TAU), 0.0)


def pulse(time, centre, height, half_width=0.5e-3):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


# WAIT

@pytest.mark.parametrize("height", [0.186, -0.186])
def test_wait_decaying_step(record, figures, height):
    time = uneven_time(85e-3, 20000)
    path = two_instances(record, time, decay(time, height))
    found = figures("wait", path, *TRACKING, "--band", BAND, "--from", CHANGE, "--name", "wait_s")
    assert found["wait_s"] == pytest.approx(TAU * np.log(0.186 / BAND), rel=1e-3)


@pytest.mark.parametrize("heights", [(10e-3, -1.5e-3), (-1.5e-3, 10e-3)])
def test_wait_last_excursion(record, figures, heights):
    time = np.linspace(0, 85e-3, 85001)
    error = pulse(time, 50e-3, heights[0]) + pulse(time, 60e-3, heights[1])
    path = two_instances(record, time, error)
    found = figures("wait", path, *TRACKING, "--band", BAND, "--from", CHANGE, "--name", "wait_s")
    last = abs(heights[1])
    expected = 60e-3 + 0.5e-3 * (1 - BAND / last) - CHANGE
    assert found["wait_s"] == pytest.approx(expected, abs=2e-6)


def test_wait_within_band_is_zero(record, figures):
    time = uneven_time(85e-3, 20000)
    path = two_instances(record, time, pulse(time, 30e-3, 5e-3) + pulse(time, 60e-3, 0.5e-3))
    found = figures("wait", path, *TRACKING, "--band", BAND, "--from", CHANGE, "--name", "wait_s")
    assert found["wait_s"] == 0.0


def test_wait_outside_at_end_refused(record, fails):
    time = uneven_time(50e-3, 5000)
    path = two_instances(record, time, decay(time, 0.186))
    assert "ends at" in fails("wait", path, *TRACKING, "--band", BAND, "--from", CHANGE,
                              "--name", "wait_s")


def test_wait_late_excursion_refused(record, fails):
    time = uneven_time(85e-3, 20000)
    path = two_instances(record, time, pulse(time, 83e-3, 5e-3))
    assert "too close to the end" in fails("wait", path, *TRACKING, "--band", BAND,
                                           "--from", CHANGE, "--name", "wait_s")


def test_wait_bad_band_refused(record, fails):
    time = uneven_time(85e-3, 2000)
    path = two_instances(record, time, decay(time, 0.186))
    assert "not positive" in fails("wait", path, *TRACKING, "--band", 0, "--from", CHANGE,
                                   "--name", "wait_s")


def test_wait_start_outside_record_refused(record, fails):
    time = uneven_time(85e-3, 2000)
    path = two_instances(record, time, decay(time, 0.186))
    assert "outside the record" in fails("wait", path, *TRACKING, "--band", BAND,
                                         "--from", 0.1, "--name", "wait_s")


# DEVIATION

def test_deviation_decaying_step(record, figures):
    time = uneven_time(85e-3, 20000)
    path = two_instances(record, time, decay(time, -0.186))
    found = figures("deviation", path, *TRACKING, "--from", CHANGE + 200e-6, "--scale", 1e3,
                    "--name", "error_200us_mv")
    assert found["error_200us_mv"] == pytest.approx(186 * np.exp(-200e-6 / TAU), rel=1e-4)


@pytest.mark.parametrize("heights", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_deviation_worst_of_both_signs(record, figures, heights):
    time = np.linspace(0, 85e-3, 85001)
    error = pulse(time, 50e-3, heights[0]) + pulse(time, 60e-3, heights[1]) + pulse(
        time, 20e-3, 9e-3)
    path = two_instances(record, time, error)
    found = figures("deviation", path, *TRACKING, "--from", CHANGE, "--scale", 1e3,
                    "--name", "error_mv")
    assert found["error_mv"] == pytest.approx(5.0, rel=1e-6)


# INPUTS

def test_missing_reference_refused(record, fails):
    time = uneven_time(85e-3, 2000)
    path = two_instances(record, time, decay(time, 0.186))
    err = fails("wait", path, "--signal", "outp", "--minus", "outn", "--ref", "refq",
                "--band", BAND, "--from", CHANGE, "--name", "wait_s")
    assert "no column refq" in err


def test_reference_argument_required(record, fails):
    time = uneven_time(85e-3, 2000)
    path = two_instances(record, time, decay(time, 0.186))
    err = fails("deviation", path, "--signal", "outp", "--from", CHANGE, "--name", "error_mv")
    assert "--ref" in err


@pytest.mark.parametrize("command", ["wait", "deviation"])
def test_garbled_record_exits_non_zero(command):
    arguments = ["--signal", "v(outp)", "--ref", "v(outn)", "--from", 0, "--name", "figure"]
    if command == "wait":
        arguments += ["--band", BAND]
    result = subprocess.run(
        [sys.executable, "-m", "twill", command, CASES / "nonnumeric.dat", *map(str, arguments)],
        cwd=Path(__file__).parent.parent, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-numeric field" in result.stderr
