import numpy as np

from twill.records import MeasurementError
from twill.waveform import clip_edge

DROP_DB = 3.0


def check_frequencies(frequency):
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and strictly increasing")


def to_db(values, in_db):
    if in_db:
        return values
    if np.any(values <= 0):
        raise MeasurementError("a linear magnitude is zero or negative (is the column in dB? use --db)")
    return 20 * np.log10(values)


def level_at(frequency, level_db, at):
    check_frequencies(frequency)
    at = clip_edge(at, frequency, "frequency")
    return float(np.interp(np.log10(at), np.log10(frequency), level_db))


def corner(frequency, level_db, reference, side):
    reference_db = level_at(frequency, level_db, reference)
    target = reference_db - DROP_DB

    if side == "low":
        beyond = frequency < reference
        order = slice(None, None, -1)
    else:
        beyond = frequency > reference
        order = slice(None)
    path_frequency = np.concatenate(([reference], frequency[beyond][order]))
    path_level = np.concatenate(([reference_db], level_db[beyond][order]))

    below = np.nonzero(path_level <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"level never falls {DROP_DB:g} dB below {reference_db:g} dB on the {side} side"
            f" of {reference:g} Hz")
    index = below[0]
    log_frequency = np.log10(path_frequency[index - 1:index + 1])
    levels = path_level[index - 1:index + 1]
    fraction = (target - levels[0]) / (levels[1] - levels[0])
    return float(10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])))


def power_law_integral(low, high, density_low, density_high):
    # exact for white and 1/f segments of a log-spaced sweep
    exponent = np.log(density_high / density_low) / np.log(high / low)
    ratio = high / low
    if abs(exponent + 1) < 1e-9:
        return density_low * low * np.log(ratio)
    return density_low * low * (ratio ** (exponent + 1) - 1) / (exponent + 1)


def integrated_noise(frequency, density, start, stop):
    check_frequencies(frequency)
    if np.any(density <= 0):
        raise MeasurementError("noise density is zero or negative")
    start = clip_edge(start, frequency, "noise band start")
    stop = clip_edge(stop, frequency, "noise band end")
    if stop <= start:
        raise MeasurementError(f"empty noise band from {start:g} to {stop:g} Hz")

    # log-log end points
    power = density ** 2
    log_frequency = np.log(frequency)
    inside = (frequency > start) & (frequency < stop)
    edges = np.concatenate(([start], frequency[inside], [stop]))
    powers = np.exp(np.interp(np.log(edges), log_frequency, np.log(power)))

    total = sum(power_law_integral(edges[k], edges[k + 1], powers[k], powers[k + 1])
                for k in range(len(edges) - 1))
    return float(np.sqrt(total))
