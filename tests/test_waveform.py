import numpy as np
import pytest

from conftest import CASES, uneven_time


# POWER

def test_power_time_weighted(record, figures):
    dense = np.linspace(0, 1e-3, 1000, endpoint=False)
    sparse = np.linspace(1e-3, 2e-3, 11)
    time = np.concatenate((dense, sparse))
    current = np.where(time < 1e-3, -50e-6, -150e-6)
    path = record("time", time, **{"i(vdd)": current})
    found = figures("power", path, "--signal", "i(vdd)", "--vdd", 1.2, "--from", 0, "--to", 2e-3,
                    "--scale", 1e6, "--name", "power_uw")
    assert found["power_uw"] == pytest.approx(120.0, rel=0.002)


def test_power_real_file(figures):
    found = figures("power", CASES / "rc_tran.dat", "--signal", "vdd#branch", "--vdd", 1.2,
                    "--from", 1e-3, "--to", 5e-3, "--scale", 1e6, "--name", "power")
    assert found["power"] == pytest.approx(120.0, rel=1e-6)


def test_power_swapped_sign_refused(record, fails):
    time = uneven_time(1e-3, 100)
    path = record("time", time, **{"i(vdd)": np.full_like(time, 100e-6)})
    assert "not positive" in fails("power", path, "--signal", "i(vdd)", "--vdd", 1.2,
                                   "--from", 0, "--to", 1e-3, "--name", "power")


# OVERSHOOT

def second_order(elapsed, zeta, natural=2 * np.pi * 10e3):
    damped = natural * np.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * natural * elapsed) / np.sqrt(1 - zeta ** 2)
    response = 1 - envelope * np.sin(damped * elapsed + np.arccos(zeta))
    return np.where(elapsed > 0, response, 0.0)


def peak_overshoot(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def stepped(steps):
    time = uneven_time(1e-3 * (len(steps) + 1), 40000)
    values = np.full_like(time, 0.45)
    for start, height, zeta in steps:
        values += height * second_order(time - start, zeta)
    return time, values


def test_overshoot_known_zeta(record, figures):
    time, values = stepped([(1e-3, 0.1, 0.6)])
    path = record("time", time, outp=values)
    found = figures("overshoot", path, "--signal", "outp", "--steps", "1e-3", "--name", "os")
    assert peak_overshoot(0.6) == pytest.approx(9.48, abs=0.01)
    assert found["os"] == pytest.approx(9.48, abs=0.05)


def test_overshoot_falling_differential(record, figures):
    time, values = stepped([(1e-3, -0.1, 0.6)])
    path = record("time", time, outp=values, outn=0.9 - values)
    found = figures("overshoot", path, "--signal", "outp", "--minus", "outn", "--steps", "1e-3",
                    "--name", "os")
    assert found["os"] == pytest.approx(9.48, abs=0.05)


@pytest.mark.parametrize("zetas", [(0.6, 0.4), (0.4, 0.6)])
def test_overshoot_worst_step(record, figures, zetas):
    time, values = stepped([(1e-3, 0.1, zetas[0]), (2e-3, -0.1, zetas[1])])
    path = record("time", time, outp=values)
    found = figures("overshoot", path, "--signal", "outp", "--steps", "1e-3,2e-3", "--name", "os")
    assert found["os"] == pytest.approx(peak_overshoot(0.4), abs=0.05)


@pytest.mark.parametrize("zetas", [(0.6, 0.3), (0.3, 0.6)])
def test_overshoot_worst_case(record, figures, zetas):
    time, rest = stepped([(1e-3, 0.01, zetas[0])])
    _, peak = stepped([(1.2e-3, 0.01, zetas[1])])
    path = record("time", time, rest=rest, peak=peak - 0.45)
    found = figures("overshoot", path, "--signal", "rest", "--steps", "1e-3", "--case", "rest_os",
                    "--signal", "peak", "--steps", "1.2e-3", "--case", "peak_os", "--name", "os")
    assert found["rest_os"] == pytest.approx(peak_overshoot(zetas[0]), abs=0.05)
    assert found["peak_os"] == pytest.approx(peak_overshoot(zetas[1]), abs=0.05)
    assert found["os"] == pytest.approx(peak_overshoot(0.3), abs=0.05)


def test_overshoot_case_without_step_fails_whole(record, fails):
    time, rest = stepped([(1e-3, 0.01, 0.6)])
    path = record("time", time, rest=rest, flat=np.full_like(time, 0.45))
    assert "no height" in fails("overshoot", path, "--signal", "rest", "--steps", "1e-3",
                                "--case", "rest_os", "--signal", "flat", "--steps", "1e-3",
                                "--case", "flat_os", "--name", "os")


@pytest.mark.parametrize("extra", [
    ["--signal", "peak"],
    ["--steps", "1e-3", "--case", "rest_os"],
    ["--signal", "peak", "--steps", "1e-3", "--case", "rest_os"],
    ["--signal", "peak", "--steps", "1e-3", "--minus", "rest"]])
def test_overshoot_unpaired_cases_refused(record, fails, extra):
    time, rest = stepped([(1e-3, 0.01, 0.6)])
    path = record("time", time, rest=rest, peak=rest)
    fails("overshoot", path, "--signal", "rest", "--steps", "1e-3", *extra, "--name", "os")


def test_overdamped_step_is_zero(record, figures):
    time = uneven_time(2e-3, 4000)
    values = 0.45 + 0.1 * (1 - np.exp(-np.clip(time - 1e-3, 0, None) / 20e-6))
    path = record("time", time, outp=values)
    found = figures("overshoot", path, "--signal", "outp", "--steps", "1e-3", "--name", "os")
    assert found["os"] == pytest.approx(0.0, abs=1e-6)


def test_zero_height_step_refused(record, fails):
    time, values = stepped([(1e-3, 0.1, 0.6)])
    path = record("time", time, outp=values)
    assert "no height" in fails("overshoot", path, "--signal", "outp", "--steps", "1e-3,1.5e-3",
                                "--name", "os")


# SETTLE

def approach(time, target, start_error, tau, start=1e-3):
    elapsed = np.clip(time - start, 0, None)
    return target + start_error * np.exp(-elapsed / tau)


@pytest.mark.parametrize("taus", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_settle_slowest_signal(record, figures, taus):
    time = uneven_time(0.1, 20000)
    path = record("time", time, outp=approach(time, 0.45, -0.45, taus[0]),
                  bias=approach(time, 0.7, 0.3, taus[1]))
    found = figures("settle", path, "--signal", "outp", "--signal", "v(bias)", "--band", 1e-3,
                    "--from", 1e-3, "--target", "0.45,0.7", "--name", "startup")
    slowest = max(taus[0] * np.log(0.45 / 1e-3), taus[1] * np.log(0.3 / 1e-3))
    assert found["startup"] == pytest.approx(slowest, rel=0.01)


def test_settle_wrong_state_refused(record, fails):
    time = uneven_time(0.1, 20000)
    path = record("time", time, outp=approach(time, 0.45, -0.45, 2e-3),
                  bias=approach(time, 0.0, 0.3, 2e-3))
    err = fails("settle", path, "--signal", "outp", "--signal", "bias", "--band", 1e-3,
                "--from", 1e-3, "--target", "0.45,0.7", "--name", "startup")
    assert "bias ends at" in err and "target 0.7" in err


def test_settle_still_moving_refused(record, fails):
    time = uneven_time(0.1, 20000)
    path = record("time", time, outp=0.45 + 0.02 * (0.1 - time) / 0.1)
    assert "still moving" in fails("settle", path, "--signal", "outp", "--band", 1e-3,
                                   "--from", 1e-3, "--target", 0.45, "--name", "startup")


def test_settle_target_count(record, fails):
    time = uneven_time(0.1, 2000)
    path = record("time", time, outp=approach(time, 0.45, -0.45, 2e-3))
    assert "targets" in fails("settle", path, "--signal", "outp", "--band", 1e-3,
                              "--from", 1e-3, "--target", "0.45,0.7", "--name", "startup")
