import numpy as np
from scipy.interpolate import CubicSpline

from twill.records import MeasurementError

EDGE_TOLERANCE = 1e-9
FINAL_FRACTION = 0.1
SETTLED_FRACTION = 0.9


def clip_edge(value, scale, label):
    span = scale[-1] - scale[0]
    slack = EDGE_TOLERANCE * span
    if value < scale[0] - slack or value > scale[-1] + slack:
        raise MeasurementError(
            f"{label} = {value:g} lies outside the record ({scale[0]:g} to {scale[-1]:g})")
    return min(max(value, scale[0]), scale[-1])


def window(time, values, start, stop):
    start = clip_edge(start, time, "window start")
    stop = clip_edge(stop, time, "window end")
    if stop <= start:
        raise MeasurementError(f"empty window from {start:g} to {stop:g}")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))

    # ngspice can repeat a time point at a breakpoint
    keep = np.concatenate((np.diff(window_time) > 0, [True]))
    return window_time[keep], window_values[keep]


def resample(time, values, onto):
    """Values of a smooth waveform at other time points, by a cubic spline through its own.
    Linear interpolation would leave about 0.2 mV on a full-scale 1 kHz tone at 10 us steps."""
    slack = EDGE_TOLERANCE * (time[-1] - time[0])
    if onto[0] < time[0] - slack or onto[-1] > time[-1] + slack:
        raise MeasurementError(
            f"the reference covers {time[0]:g} to {time[-1]:g} s,"
            f" not all of {onto[0]:g} to {onto[-1]:g} s")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    return CubicSpline(time[keep], values[keep])(onto)


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def time_mean(time, values):
    return float(np.sum(trapezoid_weights(time) * values) / (time[-1] - time[0]))


def supply_power(time, current, vdd, start, stop, scale):
    window_time, window_current = window(time, current, start, stop)
    power = -time_mean(window_time, window_current) * vdd * scale
    if power <= 0:
        raise MeasurementError(
            f"supply power comes out as {power:g}, not positive (is the current's sign swapped?)")
    return power


def step_overshoot(time, values, step_start, step_end):
    initial = float(np.interp(step_start, time, values))
    tail_start = step_end - FINAL_FRACTION * (step_end - step_start)
    final = time_mean(*window(time, values, tail_start, step_end))
    height = final - initial

    full_scale = max(np.max(np.abs(values)), 1e-15)
    if abs(height) <= 1e-6 * full_scale:
        raise MeasurementError(
            f"step at {step_start:g} has no height ({initial:g} before, {final:g} after)")

    _, during = window(time, values, step_start, step_end)
    beyond = (np.max(during) - final) if height > 0 else (final - np.min(during))
    return max(beyond, 0.0) / abs(height) * 100


def worst_overshoot(time, values, steps):
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasurementError("step times must increase")
    ends = list(steps[1:]) + [time[-1]]
    return max(step_overshoot(time, values, start, end) for start, end in zip(steps, ends))


def band_entry(time, deviation, band, start, what):
    outside = np.nonzero((time >= start) & (np.abs(deviation) > band))[0]
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    edge = band if deviation[last] > 0 else -band
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    inside = time[last] + fraction * (time[last + 1] - time[last])
    if inside > start + SETTLED_FRACTION * (time[-1] - start):
        raise MeasurementError(
            f"{what} as late as {inside:g} s, too close to the end of the record"
            f" ({time[-1]:g} s) to call it settled")
    return inside - start


def settling_time(time, values, band, start, target, name):
    final = float(values[-1])
    if abs(final - target) > band:
        raise MeasurementError(
            f"{name} ends at {final:g} V, not within {band:g} V of its target {target:g} V"
            " (the circuit powered up into a wrong state)")

    start = clip_edge(start, time, "settling start")
    return band_entry(time, values - final, band, start, f"{name} is still moving")


def tracking_wait(time, error, band, start):
    if band <= 0:
        raise MeasurementError(f"band {band:g} V is not positive")
    start = clip_edge(start, time, "wait start")
    if abs(error[-1]) > band:
        raise MeasurementError(
            f"the error ends at {error[-1]:g} V, outside the band of {band:g} V"
            " (the record is too short, or the two instances differ for good)")
    return band_entry(time, error, band, start, "the error leaves the band")


def worst_deviation(time, error, start):
    _, during = window(time, error, start, time[-1])
    return float(np.max(np.abs(during)))
