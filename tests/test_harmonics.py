import numpy as np
import pytest

from conftest import uneven_time


def distorted(time, frequency, amplitude, harmonics_db, offset=0.45):
    phase = 2 * np.pi * frequency * time
    values = offset + amplitude * np.sin(phase + 0.3)
    for order, level_db in harmonics_db.items():
        values += amplitude * 10 ** (level_db / 20) * np.sin(order * phase + 0.1 * order)
    return values


def expected_thd(harmonics_db):
    return 10 * np.log10(sum(10 ** (level / 10) for level in harmonics_db.values()))


# THD

@pytest.mark.parametrize("harmonics_db", [
    {3: -60.0},
    {2: -66.0, 3: -62.0},
    {2: -75.0, 5: -80.0, 9: -85.0},
])
def test_thd_known_harmonics(record, figures, harmonics_db):
    time = uneven_time(0.05, 20000)
    outp = distorted(time, 100, 0.2, harmonics_db)
    outn = 0.9 - outp
    path = record("time", time, **{"v(outp)": outp, "v(outn)": outn})
    found = figures("thd", path, "--signal", "outp", "--minus", "outn",
                    "--freq", 100, "--periods", 2, "--name", "thd_db")
    assert found["thd_db"] == pytest.approx(expected_thd(harmonics_db), abs=0.1)


def test_thd_factor_of_two_caught(record, figures):
    time = uneven_time(0.05, 20000)
    path = record("time", time, outp=distorted(time, 100, 0.4, {3: -60.0 + 20 * np.log10(2)}))
    found = figures("thd", path, "--signal", "outp", "--freq", 100, "--periods", 2, "--name", "thd")
    assert abs(found["thd"] - (-60.0)) > 0.1
    assert found["thd"] == pytest.approx(-53.98, abs=0.1)


def test_thd_uses_last_periods(record, figures):
    time = uneven_time(0.05, 20000)
    values = distorted(time, 100, 0.4, {3: -60.0})
    early = time < 0.03
    values[early] += 0.01 * np.sin(2 * 2 * np.pi * 100 * time[early])
    path = record("time", time, outp=values)
    found = figures("thd", path, "--signal", "outp", "--freq", 100, "--periods", 2, "--name", "thd")
    assert found["thd"] == pytest.approx(-60.0, abs=0.1)


def test_thd_harmonic_beyond_count_ignored(record, figures):
    time = uneven_time(0.05, 20000)
    path = record("time", time, outp=distorted(time, 100, 0.4, {3: -60.0, 7: -40.0}))
    found = figures("thd", path, "--signal", "outp", "--freq", 100, "--periods", 2,
                    "--harmonics", 5, "--name", "thd")
    assert found["thd"] == pytest.approx(-60.0, abs=0.1)


def test_thd_window_longer_than_record(record, fails):
    time = uneven_time(0.015, 2000)
    path = record("time", time, outp=distorted(time, 100, 0.4, {3: -60.0}))
    err = fails("thd", path, "--signal", "outp", "--freq", 100, "--periods", 2, "--name", "thd")
    assert "outside the record" in err


def test_thd_coarse_steps_refused(record, fails):
    time = np.linspace(0, 0.05, 60)
    path = record("time", time, outp=distorted(time, 100, 0.4, {3: -60.0}))
    err = fails("thd", path, "--signal", "outp", "--freq", 100, "--periods", 2, "--name", "thd")
    assert "too long to resolve" in err


# TONE

def test_tone_amplitude_and_offset(record, figures):
    time = uneven_time(0.01, 5000)
    path = record("time", time, outp=0.45 + 0.3 * np.cos(2 * np.pi * 1e3 * time - 1.0),
                  outn=0.45 - 0.3 * np.cos(2 * np.pi * 1e3 * time - 1.0))
    found = figures("tone", path, "--signal", "outp", "--freq", 1e3,
                    "--from", 2.1e-3, "--to", 7.6e-3, "--name", "amp")
    assert found["amp"] == pytest.approx(0.3, rel=1e-6)
    assert found["amp_mean"] == pytest.approx(0.45, rel=1e-6)
    found = figures("tone", path, "--signal", "outp", "--minus", "outn", "--freq", 1e3,
                    "--from", 2e-3, "--to", 8e-3, "--name", "amp")
    assert found["amp"] == pytest.approx(0.6, rel=1e-6)
    assert found["amp_mean"] == pytest.approx(0.0, abs=1e-9)


def test_tone_short_window(record, fails):
    time = uneven_time(0.01, 5000)
    path = record("time", time, outp=np.sin(2 * np.pi * 1e3 * time))
    assert "shorter than one period" in fails(
        "tone", path, "--signal", "outp", "--freq", 1e3, "--from", 1e-3, "--to", 1.5e-3, "--name", "a")


# FUNCTION

def stepped_gains(gains_db):
    dwell = 5e-3
    time = uneven_time(dwell * len(gains_db), 8000 * len(gains_db))
    tone = 0.05 * np.sin(2 * np.pi * 1e3 * time)
    gain = np.array([10 ** (gains_db[min(int(t / dwell), len(gains_db) - 1)] / 20) for t in time])
    common_mode = 0.45 + 0.001 * np.floor(time / dwell)
    columns = {"v(inp)": 0.6 + tone / 2, "v(inn)": 0.6 - tone / 2,
               "v(outp)": common_mode + gain * tone / 2, "v(outn)": common_mode - gain * tone / 2}
    windows = [f"{k * dwell + 1e-3}:{(k + 1) * dwell - 1e-4}:{nominal}"
               for k, nominal in enumerate([0, 3.5, 6, 15.6][:len(gains_db)])]
    return time, columns, windows


@pytest.mark.parametrize("gains_db, worst", [
    ([0.1, 3.5, 5.75, 15.6], 0.25),
    ([0.25, 3.5, 5.9, 15.6], 0.25),
    ([0.0, 3.5, 6.0, 15.7], 0.1),
    ([0.0, 3.3, 6.0, 15.7], 0.2),
])
def test_function_worst_error(record, figures, gains_db, worst):
    time, columns, windows = stepped_gains(gains_db)
    path = record("time", time, **columns)
    arguments = ["function", path, "--in", "inp", "--in-minus", "inn", "--out", "outp",
                 "--out-minus", "outn", "--freq", 1e3, "--name", "function_typ"]
    for text in windows:
        arguments += ["--window", text]
    found = figures(*arguments)
    assert found["function_typ"] == pytest.approx(worst, abs=1e-6)
    assert found["vcm_out_v"] == pytest.approx([0.45, 0.451, 0.452, 0.453], abs=1e-6)


def test_function_bad_window(record, fails):
    time, columns, _ = stepped_gains([0.0])
    path = record("time", time, **columns)
    assert "START:STOP:NOMINAL_DB" in fails(
        "function", path, "--in", "inp", "--out", "outp", "--freq", 1e3,
        "--window", "1e-3:4e-3", "--name", "f")
