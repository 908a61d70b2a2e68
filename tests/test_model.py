import numpy as np
import pytest

from twill import model
from twill.records import MeasurementError

UNIT = 7.5e-12


def linear_amplifier(resistance=44e6, feedback_units=12, gain=1e6):
    sweep = np.linspace(-0.3, 0.3, 61)
    chain = model.Curve.fit(sweep, sweep / resistance, "linear chain", degree=3)
    out = np.linspace(-0.6, 0.6, 61)
    ota = model.Curve.fit(out, out / gain, "linear OTA", degree=3)
    return model.Amplifier(cin=12 * UNIT, cf=feedback_units * UNIT, cout=2e-12, gm=1e-3,
                           chain_p=chain, chain_n=chain, ota=ota)


def sine_amplitude(samples, frequency, rate=model.SAMPLE_RATE_HZ):
    time = model.sample_times(len(samples), rate)
    amplitudes, _ = model.harmonics.fit_harmonics(time, samples, frequency, [1])
    return amplitudes[0]


# SOLVER

def test_linear_chain_is_a_first_order_high_pass():
    amplifier = linear_amplifier()
    corner = 1 / (2 * np.pi * 44e6 * amplifier.cf)
    at_corner = model.simulate([model.Tone(amplifier, corner, 0.1)], samples=1024, rate=4000.0,
                               settle=0.05)[0]
    in_band = model.simulate([model.Tone(amplifier, 1000.0, 0.1)], samples=1024, rate=20000.0,
                             settle=0.03)[0]

    assert sine_amplitude(in_band, 1000.0, 20000.0) / 0.1 == pytest.approx(1.0, rel=0.01)
    assert sine_amplitude(at_corner, corner, 4000.0) / 0.1 == pytest.approx(1 / np.sqrt(2), rel=0.01)


def test_linear_chain_gain_follows_the_capacitor_ratio():
    amplifier = linear_amplifier(resistance=6 * 44e6, feedback_units=2)  # R Cf, and the corner, kept
    output = model.simulate([model.Tone(amplifier, 1000.0, 0.01)], samples=1024, rate=20000.0,
                            settle=0.03)[0]
    assert sine_amplitude(output, 1000.0, 20000.0) / 0.01 == pytest.approx(6.0, rel=0.01)


def test_small_signal_gain_matches_the_closed_form():
    amplifier = linear_amplifier()
    corner = 1 / (2 * np.pi * 44e6 * amplifier.cf)
    frequencies = np.array([corner / 4, corner, 4 * corner])
    gains = model.small_signal_gain([model.Tone(amplifier, frequency, 1.0) for frequency in frequencies])
    ratio = frequencies / corner
    assert np.abs(gains) == pytest.approx(ratio / np.sqrt(1 + ratio ** 2), rel=0.01)


def test_nonlinear_tone_needs_the_noise_density():
    amplifier = linear_amplifier()
    with pytest.raises(MeasurementError, match="noise density"):
        model.simulate([model.Tone(amplifier, 100.0, 0.1, noisy=True)], samples=64, settle=0.001)


# CURVE FITS

def test_fit_returns_value_and_slope():
    sweep = np.linspace(-0.3, 0.3, 61)
    curve = model.Curve.fit(sweep, 2 * sweep + sweep ** 3, "cubic", degree=3)
    value, slope = curve.evaluate(np.array([0.1]))
    assert value[0] == pytest.approx(0.201, rel=1e-9)
    assert slope[0] == pytest.approx(2.03, rel=1e-9)


def test_fit_continues_in_a_straight_line():
    sweep = np.linspace(-0.3, 0.3, 61)
    curve = model.Curve.fit(sweep, sweep ** 3, "cubic", degree=3)
    value, slope = curve.evaluate(np.array([0.4]))
    assert slope[0] == pytest.approx(3 * 0.09)
    assert value[0] == pytest.approx(0.027 + 0.1 * 0.27)


@pytest.mark.parametrize("values, message", [
    (lambda sweep: np.where(sweep > 0.1, np.nan, sweep), "not finite"),
    (lambda sweep: np.sign(sweep), "misses the curve"),
])
def test_fit_refuses_a_garbled_curve(values, message):
    sweep = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasurementError, match=message):
        model.Curve.fit(sweep, values(sweep), "garbled")


def test_fit_refuses_a_truncated_sweep():
    with pytest.raises(MeasurementError, match="too few"):
        model.Curve.fit(np.linspace(-0.3, 0.3, 5), np.zeros(5), "short")


def test_fit_refuses_a_sweep_that_turns_back():
    sweep = np.concatenate((np.linspace(-0.3, 0.3, 31), np.linspace(0.3, -0.3, 31)))
    with pytest.raises(MeasurementError, match="rise"):
        model.Curve.fit(sweep, sweep, "twice")


# NOISE

def test_white_density_integrates_to_its_band():
    rate = 40000.0
    density = model.NoiseDensity([1.0, 1e5], [50e-9, 50e-9])
    noise = model.shaped_noise(density, rate, 2 ** 18, seed=3)
    assert np.std(noise) == pytest.approx(50e-9 * np.sqrt(rate / 2), rel=0.02)


def test_density_factor_of_two_is_seen():
    rate = 40000.0
    noise = model.shaped_noise(model.NoiseDensity([1.0, 1e5], [100e-9, 100e-9]), rate, 2 ** 18, seed=3)
    assert abs(np.std(noise) / (50e-9 * np.sqrt(rate / 2)) - 1) > 0.5


def test_shaped_density_follows_its_slope():
    rate = 40000.0
    frequency = np.array([10.0, 100.0, 1000.0, 20000.0])
    density = model.NoiseDensity(frequency, 1e-6 / np.sqrt(frequency))
    noise = model.shaped_noise(density, rate, 2 ** 18, seed=5)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2 * 2 / (rate * len(noise))
    bins = np.fft.rfftfreq(len(noise), 1 / rate)
    low = np.mean(spectrum[(bins > 90) & (bins < 110)])
    high = np.mean(spectrum[(bins > 9000) & (bins < 11000)])
    assert low == pytest.approx(1e-12 / 100, rel=0.2)
    assert high == pytest.approx(1e-12 / 10000, rel=0.2)


@pytest.mark.parametrize("frequency, density, message", [
    ([10.0], [1e-8], "two points"),
    ([10.0, 100.0], [1e-8, 0.0], "zero"),
    ([100.0, 10.0], [1e-8, 1e-8], "increasing"),
])
def test_density_refuses_garbled_points(frequency, density, message):
    with pytest.raises(MeasurementError, match=message):
        model.NoiseDensity(frequency, density)


# ADC AND FIGURES

def full_scale_sine(samples=model.RECORD_SAMPLES, bin_number=163, amplitude=0.45):
    phase = 2 * np.pi * bin_number * np.arange(samples) / samples
    return amplitude * np.sin(phase + 0.1)


def test_full_scale_sine_reaches_the_ideal_sndr():
    quantized = model.quantize(full_scale_sine())
    assert model.sndr_db(quantized, 163) == pytest.approx(6.02 * 10 + 1.76, abs=0.2)


def test_quantizer_bits_and_scale_are_seen():
    nine_bits = model.quantize(full_scale_sine(), bits=9)
    assert model.sndr_db(nine_bits, 163) == pytest.approx(6.02 * 9 + 1.76, abs=0.2)
    double_scale = model.quantize(full_scale_sine(), full_scale=1.8)
    assert model.sndr_db(double_scale, 163) == pytest.approx(6.02 * 10 + 1.76 - 6.02, abs=0.3)


def test_quantizer_clips_at_full_scale():
    assert model.quantize(np.array([1.0, -1.0])) == pytest.approx([0.45 - 0.45 / 1024, -0.45 + 0.45 / 1024])


def test_sndr_of_a_known_tone_and_noise():
    rng = np.random.default_rng(7)
    samples = full_scale_sine(amplitude=1.0) + rng.normal(0, 0.01, model.RECORD_SAMPLES)
    expected = 10 * np.log10(0.5 / 1e-4)
    assert model.sndr_db(samples, 163) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("samples, message", [
    (full_scale_sine()[:-1], "even-length"),
    (np.concatenate((full_scale_sine()[:-2], [np.nan, 0.0])), "not finite"),
    (full_scale_sine()[:8], "even-length"),
])
def test_sndr_refuses_a_truncated_or_garbled_record(samples, message):
    with pytest.raises(MeasurementError, match=message):
        model.sndr_db(samples, 3)


def test_sndr_refuses_a_bin_outside_the_band():
    with pytest.raises(MeasurementError, match="outside"):
        model.sndr_db(full_scale_sine(), model.RECORD_SAMPLES // 2)


def test_tones_are_coherent():
    assert model.signal_bin(100.0) == 163
    assert model.signal_bin(1000.0) == 1630
    with pytest.raises(MeasurementError, match="coherent"):
        model.signal_bin(440.0)


@pytest.mark.parametrize("harmonic_db", [-60.0, -80.0])
def test_record_thd_reads_a_known_harmonic(harmonic_db):
    time = model.sample_times()
    phase = 2 * np.pi * 100.0 * time
    samples = 0.4 * np.sin(phase) + 0.4 * 10 ** (harmonic_db / 20) * np.sin(3 * phase + 0.5)
    assert model.record_thd_db(samples, 100.0) == pytest.approx(harmonic_db, abs=0.1)


def test_dynamic_range_from_the_low_levels():
    levels = np.arange(-60.0, 0.1, 5.0)
    sndr = np.minimum(levels + 62.0, 55.0)
    assert model.dynamic_range_db(levels, sndr) == pytest.approx(62.0)
    with pytest.raises(MeasurementError, match="two levels"):
        model.dynamic_range_db([-10.0, 0.0], [50.0, 55.0])
