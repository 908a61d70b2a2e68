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


# REFERENCE FROM A SECOND RUN

FULL_SCALE = 0.45


def own_runs(record, error, signal_steps=9000, reference_steps=8500, reference_stop=85e-3):
    time = uneven_time(85e-3, signal_steps, seed=2)
    outp, outn = pair(FULL_SCALE * np.sin(2 * np.pi * 1e3 * time) + error(time))
    signal = record("time", time, outp=outp, outn=outn)
    held = uneven_time(reference_stop, reference_steps, seed=3)
    refp, refn = pair(FULL_SCALE * np.sin(2 * np.pi * 1e3 * held), common=0.43)
    return signal, record("time", held, outp=refp, outn=refn)


SELF = ["--signal", "outp", "--minus", "outn", "--ref", "outp", "--ref-minus", "outn"]


def test_wait_against_second_run(record, figures):
    signal, reference = own_runs(record, lambda time: decay(time, 0.362))
    found = figures("wait", signal, *SELF, "--ref-file", reference, "--band", BAND,
                    "--from", CHANGE, "--name", "wait_s")
    assert found["wait_s"] == pytest.approx(TAU * np.log(0.362 / BAND), rel=1e-3)


def test_second_run_resampled_smoothly(record, figures):
    # about 10 us steps, where straight lines would leave about 0.2 mV on the tone
    signal, reference = own_runs(record, lambda time: 0 * time)
    found = figures("deviation", signal, *SELF, "--ref-file", reference, "--from", CHANGE,
                    "--scale", 1e3, "--name", "error_mv")
    assert found["error_mv"] < 0.01


def test_short_second_run_refused(record, fails):
    signal, reference = own_runs(record, lambda time: decay(time, 0.362), reference_stop=80e-3)
    assert "reference covers" in fails("wait", signal, *SELF, "--ref-file", reference,
                                       "--band", BAND, "--from", CHANGE, "--name", "wait_s")


def test_missing_second_run_refused(record, fails, tmp_path):
    signal, _ = own_runs(record, lambda time: decay(time, 0.362))
    assert "no such file" in fails("wait", signal, *SELF, "--ref-file", tmp_path / "none.dat",
                                   "--band", BAND, "--from", CHANGE, "--name", "wait_s")


def test_second_run_without_column_refused(record, fails):
    signal, reference = own_runs(record, lambda time: decay(time, 0.362))
    assert "no column refp" in fails("deviation", signal, "--signal", "outp", "--minus", "outn",
                                     "--ref", "refp", "--ref-file", reference, "--from", CHANGE,
                                     "--name", "error_mv")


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
