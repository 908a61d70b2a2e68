import numpy as np
import pytest

from conftest import CASES

FREQUENCY = np.logspace(0, 7, 141)


def high_pass(frequency, corner):
    ratio = frequency / corner
    return ratio / np.sqrt(1 + ratio ** 2)


def low_pass(frequency, corner):
    return 1 / np.sqrt(1 + (frequency / corner) ** 2)


def high_pass_edge(corner, reference):
    target = high_pass(reference, corner) ** 2 * 10 ** -0.3
    return corner * np.sqrt(target / (1 - target))


def low_pass_edge(corner, reference):
    target = low_pass(reference, corner) ** 2 * 10 ** -0.3
    return corner * np.sqrt(1 / target - 1)


# CORNER

def test_high_pass_corner(record, figures):
    path = record("frequency", FREQUENCY, g=6 * high_pass(FREQUENCY, 40.0))
    found = figures("corner", path, "--signal", "g", "--ref", 1e3, "--side", "low", "--name", "hp")
    assert found["hp"] == pytest.approx(high_pass_edge(40.0, 1e3), rel=0.01)


def test_low_pass_corner_in_db(record, figures):
    level_db = 15.6 + 20 * np.log10(low_pass(FREQUENCY, 250e3))
    path = record("frequency", FREQUENCY, **{"vdb(outp)": level_db})
    found = figures("corner", path, "--signal", "vdb(outp)", "--db", "--ref", 1e3,
                    "--side", "high", "--name", "bw")
    assert found["bw"] == pytest.approx(low_pass_edge(250e3, 1e3), rel=0.01)


def test_band_pass_sides(record, figures):
    magnitude = high_pass(FREQUENCY, 40.0) * low_pass(FREQUENCY, 250e3)
    path = record("frequency", FREQUENCY, g=magnitude)
    low = figures("corner", path, "--signal", "g", "--ref", 1e3, "--side", "low", "--name", "f")
    high = figures("corner", path, "--signal", "g", "--ref", 1e3, "--side", "high", "--name", "f")
    assert low["f"] == pytest.approx(40.0, rel=0.01)
    assert high["f"] == pytest.approx(250e3, rel=0.01)


@pytest.mark.parametrize("shape, side", [(high_pass, "high"), (low_pass, "low")])
def test_swapped_side_refused(record, fails, shape, side):
    path = record("frequency", FREQUENCY, g=shape(FREQUENCY, 1e3 if shape is low_pass else 40.0))
    err = fails("corner", path, "--signal", "g", "--ref", 1e3, "--side", side, "--name", "f")
    assert "never falls 3 dB" in err


def test_linear_column_taken_as_db_refused(record, fails):
    path = record("frequency", FREQUENCY, g=high_pass(FREQUENCY, 40.0))
    fails("corner", path, "--signal", "g", "--db", "--ref", 1e3, "--side", "low", "--name", "f")


def test_real_low_pass_file(figures):
    found = figures("corner", CASES / "rc_ac.dat", "--signal", "mag(v(outp) - v(outn))",
                    "--ref", 1e3, "--side", "high", "--name", "bw")
    assert found["bw"] == pytest.approx(low_pass_edge(1 / (2 * np.pi * 1e3 * 15.9155e-9), 1e3),
                                        rel=0.01)


# LEVEL

def test_level_between_points(record, figures):
    path = record("frequency", FREQUENCY, g=10 ** (15.6 / 20) * high_pass(FREQUENCY, 40.0))
    found = figures("level", path, "--signal", "g", "--at", 1234.5, "--name", "gain")
    exact = 15.6 + 20 * np.log10(high_pass(1234.5, 40.0))
    assert found["gain"] == pytest.approx(exact, abs=0.001)
    found = figures("level", path, "--signal", "g", "--at", 1e3, "--minus-db", 15.6, "--name", "error")
    assert found["error"] == pytest.approx(20 * np.log10(high_pass(1e3, 40.0)), abs=0.001)


def test_level_outside_sweep(record, fails):
    path = record("frequency", FREQUENCY, g=np.ones_like(FREQUENCY))
    assert "outside the record" in fails("level", path, "--signal", "g", "--at", 2e7, "--name", "x")


# NOISE

def test_white_noise(record, figures):
    path = record("frequency", FREQUENCY, inoise_spectrum=np.full_like(FREQUENCY, 20e-9))
    found = figures("noise", path, "--signal", "inoise_spectrum", "--from", 40, "--to", 20e3,
                    "--scale", 1e6, "--name", "noise_uv")
    assert found["noise_uv"] == pytest.approx(20e-3 * np.sqrt(20e3 - 40), rel=1e-6)


def test_flicker_and_white_noise(record, figures):
    white, flicker = 5e-9, 2e-14
    density = np.sqrt(white ** 2 + flicker / FREQUENCY)
    path = record("frequency", FREQUENCY, onoise=density)
    found = figures("noise", path, "--signal", "onoise", "--from", 40, "--to", 20e3, "--name", "n")
    exact = np.sqrt(white ** 2 * (20e3 - 40) + flicker * np.log(20e3 / 40))
    assert found["n"] == pytest.approx(exact, rel=0.001)


def test_real_resistor_noise(figures):
    found = figures("noise", CASES / "rc_noise.dat", "--signal", "inoise_spectrum",
                    "--from", 40, "--to", 20e3, "--name", "n")
    thermal = 4 * 1.380649e-23 * 300.15 * 1e3
    assert found["n"] == pytest.approx(np.sqrt(thermal * (20e3 - 40)), rel=0.001)


def test_noise_band_outside_sweep(record, fails):
    path = record("frequency", FREQUENCY[50:], n=np.full(len(FREQUENCY) - 50, 1e-8))
    assert "outside the record" in fails(
        "noise", path, "--signal", "n", "--from", 40, "--to", 20e3, "--name", "n")
