import csv
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from twill import harmonics, model, sweep
from twill.records import MeasurementError, parse_float, read_record

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS = ["model_chain", "model_ota", "model_noise", "model_thd100"]

# AMPLIFIER
INPUT_UNITS = 12
FEEDBACK_UNITS = [12, 8, 6, 2]  # codes 0 to 3
OUTPUT_LOAD = 2e-12 + 0.77e-12  # ADC, and the bottom plates and wiring on each output
OTA_BENCH_LOAD = 47e-12  # the load of benches/model_ota.sp

# TONES
THD_OUTPUT_VPP = 0.8
THD_FREQUENCY = 100.0
TONES_HZ = [100.0, 1000.0]
LEVELS_DBFS = np.arange(-60.0, 0.1, 5.0)
CURVE_OUTPUT_VPP = [0.1, 0.2, 0.4, 0.6, 0.8, 0.9]
NOISE_BAND_HZ = (40.0, 20000.0)

# lines of an ngspice log that void a block run
_FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|no such command|failed!", re.I | re.M)
_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I | re.M)


# BLOCK RUNS

def compose(name, header, netlist):
    """The deck of benches/NAME.sp with the corner's models and cells, and whole include paths."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f'.include "{(BENCHES / words[1].strip(chr(34))).resolve()}"'
        body.append(line)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def run_deck(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(name, header, netlist))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = _FAILURE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"{name} failed ({reason}); see {log}")
    return done.stdout


def printed(text, name, deck):
    values = [value for key, value in _VALUE.findall(text) if key == name]
    if len(values) != 1:
        raise MeasurementError(f"{deck} printed {name} {len(values)} times, not once")
    return parse_float(values[0], deck, name)


# MODEL PARAMETERS

def chain_curves(path):
    record = read_record(path)
    voltage = record.difference("v(outp)", "v(vcm)")
    chain_p = model.Curve.fit(voltage, record.signal("i(vsump)"), f"{path} (OUTP chain)")
    # the OUTN chain sees -voltage, so its sweep is turned round
    chain_n = model.Curve.fit(-voltage[::-1], record.signal("i(vsumn)")[::-1], f"{path} (OUTN chain)")
    return chain_p, chain_n


def ota_curve(path):
    record = read_record(path)
    return model.Curve.fit(record.signal("out"), record.signal("error"), str(path))


def noise_density(path):
    record = read_record(path)
    return model.NoiseDensity(record.scale, record.signal("inoise_spectrum"))


def amplifiers(folder, chain_text, ota_text):
    unit = printed(chain_text, "unit_cap", "model_chain")
    gm = 2 * np.pi * printed(ota_text, "ota_unity_hz", "model_ota") * OTA_BENCH_LOAD
    ota = ota_curve(folder / "model_ota.dat")
    built = []
    for code, units in enumerate(FEEDBACK_UNITS):
        chain_p, chain_n = chain_curves(folder / f"model_chain_{code}.dat")
        built.append(model.Amplifier(
            cin=INPUT_UNITS * unit, cf=units * unit, cout=OUTPUT_LOAD, gm=gm,
            chain_p=chain_p, chain_n=chain_n, ota=ota,
            noise=noise_density(folder / f"model_noise_{code}.dat")))
    return unit, built


# TONES

def input_for(amplifier, frequency, output_peak):
    gain = abs(model.small_signal_gain([model.Tone(amplifier, frequency, 1.0)])[0])
    return output_peak / gain


def tone_plan(built):
    """The THD tone, THD against level at code 0, and every code's SNDR sweep."""
    full_scale_peak = model.ADC_FULL_SCALE_VPP / 2
    plan = [("thd100", {}, model.Tone(built[0], THD_FREQUENCY,
                                     input_for(built[0], THD_FREQUENCY, THD_OUTPUT_VPP / 2)))]
    for frequency in TONES_HZ:
        for vpp in CURVE_OUTPUT_VPP:
            plan.append(("curve", {"freq_hz": frequency, "out_vpp": vpp},
                         model.Tone(built[0], frequency, input_for(built[0], frequency, vpp / 2))))
    seed = 1
    for code, amplifier in enumerate(built):
        for frequency in TONES_HZ:
            peak = input_for(amplifier, frequency, full_scale_peak)
            for level in LEVELS_DBFS:
                plan.append(("sndr", {"code": code, "freq_hz": frequency, "level_dbfs": level},
                             model.Tone(amplifier, frequency, peak * 10 ** (level / 20),
                                        noisy=True, seed=seed)))
                seed += 1
    return plan


# BENCH

def run(folder, header, netlist):
    folder = Path(folder)
    texts = {name: run_deck(name, folder, header, netlist) for name in DECKS}
    unit, built = amplifiers(folder, texts["model_chain"], texts["model_ota"])

    transistor = read_record(folder / "model_thd100.dat")
    transistor_thd = harmonics.thd_db(transistor.scale, transistor.difference("outp", "outn"),
                                      THD_FREQUENCY, 2, model.THD_HARMONICS)

    plan = tone_plan(built)
    outputs = model.simulate([tone for *_, tone in plan])
    figures = []
    curve_rows = []
    sndr_rows = []
    for (kind, labels, tone), output in zip(plan, outputs):
        if kind == "thd100":
            model_thd = model.record_thd_db(output, tone.frequency)
        elif kind == "curve":
            curve_rows.append({**labels, "thd_db": model.record_thd_db(output, tone.frequency)})
        else:
            quantized = model.quantize(output)
            sndr = model.sndr_db(quantized, model.signal_bin(tone.frequency))
            nominal = 20 * np.log10(INPUT_UNITS / FEEDBACK_UNITS[labels["code"]])
            sndr_rows.append({**labels, "gain_db": nominal, "sndr_db": sndr})

    figures.append(("thd100_error_db", thd_error_db(model_thd, transistor_thd)))
    figures.append(("model_thd100_db", model_thd))
    figures.append(("transistor_thd100_db", transistor_thd))
    for _, _, peak, dynamic_range in sndr_figures(sndr_rows):
        figures.append(("sndr_peak_db", peak))
        figures.append(("dynamic_range_db", dynamic_range))

    # PARAMETERS READ FROM THE BLOCK RUNS
    figures.append(("unit_cap_pf", unit * 1e12))
    figures.append(("ota_a0_db", printed(texts["model_ota"], "ota_a0_db", "model_ota")))
    figures.append(("ota_unity_hz", printed(texts["model_ota"], "ota_unity_hz", "model_ota")))
    for amplifier in built:
        figures.append(("chain_r_mohm", 1e-6 / amplifier.chain_p.slope(0.0)[0]))
    for amplifier in built:
        frequency = amplifier.noise.frequency
        figures.append(("noise_uvrms", 1e6 * sweep.integrated_noise(
            frequency, amplifier.noise.density, *NOISE_BAND_HZ)))

    write_csv(folder / "model_sndr.csv", ["code", "gain_db", "freq_hz", "level_dbfs", "sndr_db"],
              sndr_rows)
    write_csv(folder / "model_thd.csv", ["freq_hz", "out_vpp", "thd_db"], curve_rows)
    return figures


def thd_error_db(model_thd, transistor_thd):
    return abs(model_thd - transistor_thd)


def sndr_figures(rows):
    """Peak SNDR and dynamic range of each code and tone, in the order they first appear."""
    keys = list(dict.fromkeys((row["code"], row["freq_hz"]) for row in rows))
    figures = []
    for code, frequency in keys:
        chosen = [row for row in rows if (row["code"], row["freq_hz"]) == (code, frequency)]
        levels = [row["level_dbfs"] for row in chosen]
        values = [row["sndr_db"] for row in chosen]
        figures.append((code, frequency, max(values), model.dynamic_range_db(levels, values)))
    return figures


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" for name in columns})


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"the model bench runs under signoff, and {', '.join(missing)} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasurementError(f"{name} names {os.environ[name]}, which does not exist")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
