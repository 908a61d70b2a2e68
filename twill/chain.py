import numpy as np

from twill.records import MeasurementError

BOLTZMANN_OVER_CHARGE = 8.617333e-5
ZERO_KELVIN = 273.15
TANH_ERROR_FROM = 0.019  # volts; below this the ratio to the ideal curve is noise
ODD_ERROR_FROM = 4  # sweep points either side of zero left out of the odd error

# Least voltage across each device that must stay saturated, as (label, upper net, lower net).
# "supply" and "ground" are the rails; the other nets belong to one pair.
PAIR_TERMS = [
    ("xsx", "supply", "x"),  # follower source
    ("xf", "x", "n"),  # follower, its drain on the sense diode
    ("xf2", "x", "y"),  # matched diode of the follower
    ("xsy", "y", "ground"),  # sink of the middle-node copy
    ("xnf", "n", "ground"),  # sense diode
    ("xd", "z", "y"),  # replica
    ("xc", "z", "g"),  # replica cascode
    ("xsz", "supply", "z"),  # replica source
    ("xsg", "g", "ground"),  # gate sink
]
MIRROR_TERMS = [
    ("xp0", "supply", "vbp"),  # distribution diode
    ("xn01", "nd", "ground"),  # tuning diodes
]
LEG_TERMS = {
    "a": [("xla", "ka", "ground"), ("xka", "la", "ka")],
    "b": [("xlb", "kb", "ground"), ("xkb", "lb", "kb")],
    "c": [("xlc", "kc", "ground"), ("xkc", "lc", "kc")],
}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + ZERO_KELVIN)


def centre_index(voltage):
    centre = int(np.argmin(np.abs(voltage)))
    if centre == 0 or centre == len(voltage) - 1:
        raise MeasurementError("the sweep does not pass through zero with points on both sides")
    if not np.allclose(voltage, -voltage[::-1], atol=1e-9):
        raise MeasurementError("the sweep is not symmetric about zero")
    return centre


def chain_figures(voltage, current, pairs, ut):
    """Small-signal resistance and deviations from Iu tanh(V / 2 N UT) of a chain."""
    centre = centre_index(voltage)
    current = current - current[centre]
    resistance = (voltage[centre + 1] - voltage[centre - 1]) / (current[centre + 1] - current[centre - 1])
    if resistance <= 0:
        raise MeasurementError(f"chain resistance comes out as {resistance:g} ohm, not positive")

    unit = 2 * pairs * ut / resistance
    ideal = unit * np.tanh(voltage / (2 * pairs * ut))

    outer = np.abs(voltage) > TANH_ERROR_FROM
    tanh_error = 100 * np.max(np.abs(current[outer] / ideal[outer] - 1))

    # odd part, so an offset of the whole curve cancels
    upper = np.arange(centre + ODD_ERROR_FROM, len(voltage))
    lower = len(voltage) - 1 - upper
    odd = (current[upper] - current[lower]) / (ideal[upper] - ideal[lower])
    odd_error = 100 * np.max(np.abs(odd - 1))

    span = (current[-1] - current[0]) / (voltage[-1] - voltage[0])
    compression = 100 * (1 - span * resistance)
    return {"resistance": resistance, "tanh_err_pct": tanh_error,
            "tanh_odd_err_pct": odd_error, "odd_compression_pct": compression}


def node_voltage(record, instance, net, supply):
    if net == "supply":
        return supply
    if net == "ground":
        return np.zeros_like(supply)
    return record.signal(f"v({instance}.{net})")


def least_voltages(record, instance, pairs, legs):
    """Least voltage across each device kind over the sweep and every pair, by label."""
    supply = record.signal("v(vdd)")
    least = {}

    def keep(label, upper, lower, prefix):
        across = (node_voltage(record, prefix, upper, supply)
                  - node_voltage(record, prefix, lower, supply))
        least[label] = min(least.get(label, np.inf), float(np.min(across)))

    for side in "pn":
        for pair in range(1, pairs + 1):
            for label, upper, lower in PAIR_TERMS:
                keep(label, upper, lower, f"{instance}.x{side}{pair}")

    for label, upper, lower in MIRROR_TERMS:
        keep(label, upper, lower, instance)
    for leg in legs:
        if leg not in LEG_TERMS:
            raise MeasurementError(f"no tuning leg group '{leg}' (groups: a, b, c)")
        for label, upper, lower in LEG_TERMS[leg]:
            keep(label, upper, lower, instance)
    return least


def single_value(record, name):
    values = record.signal(name)
    if np.ptp(values) > 1e-6 * max(np.max(np.abs(values)), 1e-30):
        raise MeasurementError(f"{name} changes along the sweep; it should be constant")
    return float(values[0])
