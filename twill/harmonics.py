import numpy as np

from twill.records import MeasurementError
from twill.waveform import time_mean, trapezoid_weights, window


def fit_harmonics(time, values, frequency, orders):
    relative = time - time[0]
    columns = [np.ones_like(relative)]
    for order in orders:
        phase = 2 * np.pi * order * frequency * relative
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns)
    if len(time) < 2 * matrix.shape[1]:
        raise MeasurementError(
            f"{len(time)} samples are too few to fit {len(orders)} harmonics")

    root_weights = np.sqrt(trapezoid_weights(time))
    solution, *_ = np.linalg.lstsq(matrix * root_weights[:, None], values * root_weights, rcond=None)
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    return amplitudes, float(solution[0])


def check_sampling(time, frequency, highest):
    # a time step longer than half the top harmonic's period aliases it
    longest = np.max(np.diff(time))
    if longest > 1 / (2 * highest * frequency):
        raise MeasurementError(
            f"time step of {longest:g} s is too long to resolve harmonic {highest}"
            f" of {frequency:g} Hz (lower the deck's maximum step)")


def thd_db(time, values, frequency, periods, harmonics):
    if frequency <= 0 or periods < 1 or harmonics < 2:
        raise MeasurementError("thd needs a positive frequency, at least one period and two harmonics")
    stop = time[-1]
    window_time, window_values = window(time, values, stop - periods / frequency, stop)
    check_sampling(window_time, frequency, harmonics)

    amplitudes, _ = fit_harmonics(window_time, window_values, frequency, range(1, harmonics + 1))
    fundamental = amplitudes[0]
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if fundamental == 0 or distortion == 0:
        raise MeasurementError("fundamental or harmonics are exactly zero")
    return 20 * np.log10(distortion / fundamental)


def tone(time, values, frequency, start, stop):
    if frequency <= 0:
        raise MeasurementError("tone needs a positive frequency")
    window_time, window_values = window(time, values, start, stop)
    if window_time[-1] - window_time[0] < 1 / frequency:
        raise MeasurementError(f"window from {start:g} to {stop:g} is shorter than one period")
    check_sampling(window_time, frequency, 1)
    amplitudes, offset = fit_harmonics(window_time, window_values, frequency, [1])
    return float(amplitudes[0]), offset


def gain_errors(time, inputs, outputs, common_mode, frequency, windows):
    errors = []
    levels = []
    for start, stop, nominal in windows:
        input_amplitude, _ = tone(time, inputs, frequency, start, stop)
        output_amplitude, _ = tone(time, outputs, frequency, start, stop)
        if input_amplitude == 0 or output_amplitude == 0:
            raise MeasurementError(f"no tone at {frequency:g} Hz in the window from {start:g}")
        gain = 20 * np.log10(output_amplitude / input_amplitude)
        errors.append(gain - nominal)
        levels.append(time_mean(*window(time, common_mode, start, stop)))
    return errors, levels
