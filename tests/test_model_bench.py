import numpy as np
import pytest

from conftest import write_wrdata
from twill import model_bench
from twill.records import MeasurementError

RESISTANCE = 44e6


def chain_record(path, cubic=0.5):
    voltage = np.linspace(-0.3, 0.3, 121)
    current = (voltage + cubic * voltage ** 3) / RESISTANCE
    return write_wrdata(path, "v-sweep", voltage, {
        "v(outp)": 0.44 + voltage, "v(outn)": 0.44 - voltage, "v(vcm)": np.full_like(voltage, 0.44),
        "i(vsump)": current, "i(vsumn)": -current})


# CHAIN RECORDS

def test_chain_curves_of_both_sides(tmp_path):
    chain_p, chain_n = model_bench.chain_curves(chain_record(tmp_path / "chain.dat"))
    assert 1 / chain_p.slope(0.0)[0] == pytest.approx(RESISTANCE, rel=1e-6)
    assert 1 / chain_n.slope(0.0)[0] == pytest.approx(RESISTANCE, rel=1e-6)
    assert chain_p.value(0.2)[0] == pytest.approx((0.2 + 0.5 * 0.008) / RESISTANCE, rel=1e-6)
    # the OUTN chain carries -i at -v, so it has the same odd curve
    assert chain_n.value(-0.2)[0] == pytest.approx(-(0.2 + 0.5 * 0.008) / RESISTANCE, rel=1e-6)


def test_chain_record_truncated_fails(tmp_path):
    path = chain_record(tmp_path / "chain.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60] + [lines[60][:40]]) + "\n")
    with pytest.raises(MeasurementError, match="chain.dat"):
        model_bench.chain_curves(path)


def test_chain_record_garbled_fails(tmp_path):
    path = chain_record(tmp_path / "chain.dat")
    path.write_text(path.read_text().replace("4.4", "4,4", 1))
    with pytest.raises(MeasurementError):
        model_bench.chain_curves(path)


def test_chain_record_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model_bench.chain_curves(tmp_path / "absent.dat")


# PRINTED FIGURES

def test_printed_reads_one_value():
    text = "Doing analysis\nunit_cap = 7.49844E-12\nota_a0_db = 72.0\n"
    assert model_bench.printed(text, "unit_cap", "deck") == pytest.approx(7.49844e-12)


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "0 times"),
    ("unit_cap = 1\nunit_cap = 2\n", "2 times"),
    ("unit_cap = failed\n", "non-numeric"),
    ("unit_cap = nan\n", "not a finite number"),
])
def test_printed_refuses_missing_repeated_or_garbled(text, message):
    with pytest.raises(MeasurementError, match=message):
        model_bench.printed(text, "unit_cap", "deck")


# FIGURES THAT PICK

@pytest.mark.parametrize("model_thd, transistor_thd", [(-79.9, -79.6), (-79.6, -79.9)])
def test_thd_error_is_a_magnitude(model_thd, transistor_thd):
    assert model_bench.thd_error_db(model_thd, transistor_thd) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_sndr_figures_pick_the_peak_in_either_order(order):
    levels = [-60.0, -40.0, -20.0, -3.0, 0.0]
    sndr = [2.0, 22.0, 42.0, 58.0, 55.0]
    rows = [{"code": 1, "freq_hz": 100.0, "level_dbfs": level, "sndr_db": value}
            for level, value in zip(np.array(levels)[order], np.array(sndr)[order])]
    (code, frequency, peak, dynamic_range), = model_bench.sndr_figures(rows)
    assert (code, frequency, peak) == (1, 100.0, 58.0)
    assert dynamic_range == pytest.approx(62.0)


# DECKS

def test_compose_puts_models_and_cells_first(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("deck: title\n.include ../circuits/preamp.spice\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    lines = model_bench.compose("deck", "/corner/header.spice", "/corner/cells.spice").splitlines()
    assert lines[:3] == ["deck: title", '.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert lines[3] == f'.include "{(tmp_path.parent / "circuits" / "preamp.spice").resolve()}"'


def test_failing_deck_stops_the_bench(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("broken: a deck with an error\nr1 a 0 1k\nq1 a b\n.op\n.end\n")
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    with pytest.raises(MeasurementError, match="broken failed"):
        model_bench.run_deck("broken", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_model_command_needs_signoff(fails, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert "SIGNOFF_DIR" in fails("model")
