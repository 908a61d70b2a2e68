import numpy as np
import pytest

from twill.chain import thermal_voltage

PAIRS = 3
UNIT = 2e-9
TEMP = 27.0
VDD = 1.2
VCM = 0.44
UT = thermal_voltage(TEMP)

# node voltages above or below the middle node, chosen so every margin is distinct
NODES = {"x": 0.30, "y": 0.0, "g": 0.15, "z": 0.36, "n": -0.11}
MIRRORS = {"vbp": 0.86, "nd": 0.28, "ka": 0.25, "la": 0.86, "kb": 0.26, "lb": 0.86, "kc": 0.27, "lc": 0.86}


def sweep():
    return np.round(np.arange(-45, 46) * 0.005, 12)


def chain_columns(voltage, current, changes=None):
    count = len(voltage)
    columns = {"v(outp)": VCM + voltage, "v(vcm)": np.full(count, VCM),
               "v(vdd)": np.full(count, VDD), "v(temp)": np.full(count, TEMP),
               "i(vout)": -current, "i(vpin)": np.full(count, 6e-6)}
    for side in "pn":
        for pair in range(1, PAIRS + 1):
            for node, offset in NODES.items():
                base = VCM + offset if node != "n" else 0.33
                columns[f"v(xdut.x{side}{pair}.{node})"] = np.full(count, base)
    for node, level in MIRRORS.items():
        columns[f"v(xdut.{node})"] = np.full(count, level)
    for name, values in (changes or {}).items():
        columns[name] = values
    return columns


def ideal_current(voltage, unit=UNIT):
    return unit * np.tanh(voltage / (2 * PAIRS * UT))


def run_chain(record, figures, legs="abc", **columns):
    voltage = sweep()
    current = columns.pop("current", ideal_current(voltage))
    path = record("v-sweep", voltage, **chain_columns(voltage, current, columns.pop("changes", None)))
    return figures("chain", path, "--pairs", PAIRS, "--legs", legs, "--name", "g0")


def test_ideal_chain(record, figures):
    found = run_chain(record, figures)
    assert found["r_g0_mohm"] == pytest.approx(2 * PAIRS * UT / UNIT / 1e6, rel=1e-3)
    assert found["tanh_err_pct"] < 0.1
    assert found["tanh_odd_err_pct"] < 0.1
    ratio = 0.225 / (2 * PAIRS * UT)
    assert found["odd_compression_pct"] == pytest.approx(100 * (1 - np.tanh(ratio) / ratio), rel=1e-3)


def test_resistance_follows_current(record, figures):
    voltage = sweep()
    found = run_chain(record, figures, current=ideal_current(voltage, 2 * UNIT))
    assert found["r_g0_mohm"] == pytest.approx(PAIRS * UT / UNIT / 1e6, rel=1e-3)


def test_compressed_chain(record, figures):
    voltage = sweep()
    current = ideal_current(voltage) * (1 - 0.05 * (voltage / 0.225) ** 2)
    found = run_chain(record, figures, current=current)
    assert found["tanh_err_pct"] == pytest.approx(5.0, rel=0.02)
    ideal = run_chain(record, figures)
    assert found["odd_compression_pct"] > ideal["odd_compression_pct"] + 3


def test_least_margin_names_its_device(record, figures):
    found = run_chain(record, figures)
    # xc: z - g = 0.36 - 0.15 = 0.21 V is the least term
    assert found["margin_xc_ut"] == pytest.approx(0.21 / UT, rel=1e-5)
    assert found["sat_margin_ut"] == pytest.approx(0.21 / UT, rel=1e-5)
    assert found["margin_xf_ut"] == pytest.approx((VCM + 0.30 - 0.33) / UT, rel=1e-5)
    assert found["x_margin_mv"] == pytest.approx((VDD - VCM - 0.30) * 1e3, rel=1e-5)


@pytest.mark.parametrize("pair", ["xdut.xp1", f"xdut.xn{PAIRS}"])
def test_worst_pair_in_either_place(record, figures, pair):
    count = len(sweep())
    low = np.full(count, VCM + 0.36)
    low[10] = VCM + 0.15 + 0.12
    found = run_chain(record, figures, changes={f"v({pair}.z)": low})
    assert found["margin_xc_ut"] == pytest.approx(0.12 / UT, rel=1e-5)
    assert found["sat_margin_ut"] == pytest.approx(0.12 / UT, rel=1e-5)


def test_off_legs_are_left_out(record, figures):
    voltage = sweep()
    changes = {"v(xdut.kb)": np.full(len(voltage), 0.001)}
    assert run_chain(record, figures, legs="abc", changes=changes)["sat_margin_ut"] < 0.1
    found = run_chain(record, figures, legs="a", changes=changes)
    assert found["sat_margin_ut"] == pytest.approx(0.21 / UT, rel=1e-5)
    assert "margin_xlb_ut" not in found


def test_swapped_current_fails(record, fails):
    voltage = sweep()
    path = record("v-sweep", voltage, **chain_columns(voltage, -ideal_current(voltage)))
    assert "not positive" in fails("chain", path, "--pairs", PAIRS, "--legs", "abc", "--name", "g0")


def test_missing_node_fails(record, fails):
    voltage = sweep()
    columns = chain_columns(voltage, ideal_current(voltage))
    del columns["v(xdut.xn2.g)"]
    path = record("v-sweep", voltage, **columns)
    assert "xn2.g" in fails("chain", path, "--pairs", PAIRS, "--legs", "abc", "--name", "g0")


def test_one_sided_sweep_fails(record, fails):
    voltage = sweep() + 0.1
    path = record("v-sweep", voltage, **chain_columns(voltage, ideal_current(voltage)))
    fails("chain", path, "--pairs", PAIRS, "--legs", "abc", "--name", "g0")


def test_truncated_record_fails(record, fails, tmp_path):
    voltage = sweep()
    path = record("v-sweep", voltage, **chain_columns(voltage, ideal_current(voltage)))
    lines = open(path).read().splitlines()
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    assert "truncated" in fails("chain", cut, "--pairs", PAIRS, "--legs", "abc", "--name", "g0")
