from dataclasses import dataclass

import numpy as np
import scipy.fft
from numba import njit

from twill import harmonics
from twill.records import MeasurementError

# ADC
ADC_BITS = 10
ADC_FULL_SCALE_VPP = 0.9

# RECORDS
# 100 Hz lands in bin 163 (a prime) and 1 kHz in bin 1630 of a 2^16 record.
RECORD_SAMPLES = 2 ** 16
SAMPLE_RATE_HZ = RECORD_SAMPLES * 100 / 163
SETTLE_S = 0.1  # about 20 high-pass time constants at the slowest corner
THD_HARMONICS = 9

# SOLVER
SUBSTEPS = 2  # BDF2 steps a sample; the THD of a 1 kHz tone at 0.8 Vpp moves 0.15 dB at 8
NEWTON_ITERATIONS = 8
NEWTON_TOLERANCE_V = 1e-9
FIT_DEGREE = 9
FIT_TOLERANCE = 2e-3  # rms residual of a curve fit, as a fraction of the curve's span


# EQUATIONS OF ONE TONE
# Each side's summing node (sp, sn) and the output y = outp - outn hold the charges
#
#     qp = (Cin + Cf) sp - Cf y/2 + Cin u/2
#     qn = (Cin + Cf) sn + Cf y/2 - Cin u/2
#     qy = (Cout + Cf) y/2 - Cf (sp - sn)/2
#
# for a differential input u, and
#
#     dqp/dt = ip(y/2 - sp)
#     dqn/dt = in(-y/2 - sn)
#     dqy/dt = gm/2 (sn - sp - e(y)) - (ip - in)/2
#
# with ip and in the chains' measured I-V, e(y) the input error at which the OTA holds y
# (its DC transfer) and gm its transconductance. The output common mode is left to the CMFB.

@njit(cache=False)
def curve_point(coefficients, low, high, x):
    """Value and slope of a polynomial, continued by its tangent beyond [low, high]."""
    inside = min(max(x, low), high)
    value = 0.0
    slope = 0.0
    for order in range(len(coefficients) - 1, -1, -1):
        slope = slope * inside + value
        value = value * inside + coefficients[order]
    return value + slope * (x - inside), slope


@njit(cache=False)
def charges(cin, cf, cout, sump, sumn, out, source):
    return ((cin + cf) * sump - cf * out / 2 + cin * source / 2,
            (cin + cf) * sumn + cf * out / 2 - cin * source / 2,
            (cout + cf) * out / 2 - cf * (sump - sumn) / 2)


@njit(cache=False)
def currents(curves, bounds, gm, sump, sumn, out):
    """Currents into the three charges, then the slopes of the two chains and the OTA."""
    current_p, conductance_p = curve_point(curves[0], bounds[0, 0], bounds[0, 1], out / 2 - sump)
    current_n, conductance_n = curve_point(curves[1], bounds[1, 0], bounds[1, 1], -out / 2 - sumn)
    error, error_slope = curve_point(curves[2], bounds[2, 0], bounds[2, 1], out)
    current_y = gm / 2 * (sumn - sump - error) - (current_p - current_n) / 2
    return current_p, current_n, current_y, conductance_p, conductance_n, error_slope


@njit(cache=False)
def newton_change(rate, cin, cf, cout, gm, conductance_p, conductance_n, error_slope,
                  residual_p, residual_n, residual_y):
    """Solves (rate M - df/dx) dx = -r. The rows of sp and sn hold only their own node and y,
    so they are eliminated by hand. rate is 1.5/h for BDF2, 1/h for BDF1, j omega for the
    small-signal gain and 0 at rest."""
    summing = rate * (cin + cf)
    feedback = rate * cf / 2
    a00 = summing + conductance_p
    a02 = -feedback - conductance_p / 2
    a11 = summing + conductance_n
    a12 = feedback + conductance_n / 2
    a20 = gm / 2 - feedback - conductance_p / 2
    a21 = feedback - gm / 2 + conductance_n / 2
    a22 = rate * (cout + cf) / 2 + gm / 2 * error_slope + (conductance_p + conductance_n) / 4

    change_y = -(residual_y - a20 * residual_p / a00 - a21 * residual_n / a11) / (
        a22 - a20 * a02 / a00 - a21 * a12 / a11)
    change_p = (-residual_p - a02 * change_y) / a00
    change_n = (-residual_n - a12 * change_y) / a11
    return change_p, change_n, change_y


@njit(cache=False)
def rest(cin, cf, cout, gm, curves, bounds):
    """Operating point with no input: the chains carry no current and the OTA holds its offset.
    The last value is False where Newton's method did not converge."""
    sump = sumn = out = 0.0
    for _ in range(4 * NEWTON_ITERATIONS):
        current_p, current_n, current_y, conductance_p, conductance_n, error_slope = currents(
            curves, bounds, gm, sump, sumn, out)
        change_p, change_n, change_y = newton_change(
            0.0, cin, cf, cout, gm, conductance_p, conductance_n, error_slope,
            -current_p, -current_n, -current_y)
        sump += change_p
        sumn += change_n
        out += change_y
        if max(abs(change_p), abs(change_n), abs(change_y)) < NEWTON_TOLERANCE_V:
            return sump, sumn, out, True
    return sump, sumn, out, False


@njit(cache=False)
def integrate(circuit, curves, bounds, amplitude, frequency, noise, step, settle_steps,
              substeps, samples, output):
    """Fixed-step BDF2 (BDF1 on the first step) of every tone, sampled into output.
    Returns the step at which a tone's Newton iterations failed, or -1."""
    steps = settle_steps + samples * substeps
    for tone in range(circuit.shape[0]):
        cin, cf, cout, gm = circuit[tone, 0], circuit[tone, 1], circuit[tone, 2], circuit[tone, 3]
        tone_curves = curves[tone]
        tone_bounds = bounds[tone]
        sump, sumn, out, converged = rest(cin, cf, cout, gm, tone_curves, tone_bounds)
        if not converged:
            return 0

        past_p, past_n, past_y = sump, sumn, out
        charge_p, charge_n, charge_y = charges(cin, cf, cout, sump, sumn, out, noise[tone, 0])
        before_p, before_n, before_y = charge_p, charge_n, charge_y

        for index in range(1, steps + 1):
            if index == 1:
                scale = 1.0
                history_p, history_n, history_y = charge_p, charge_n, charge_y
                new_p, new_n, new_y = sump, sumn, out
            else:
                scale = 1.5
                history_p = (4 * charge_p - before_p) / 3
                history_n = (4 * charge_n - before_n) / 3
                history_y = (4 * charge_y - before_y) / 3
                new_p, new_n, new_y = 2 * sump - past_p, 2 * sumn - past_n, 2 * out - past_y

            source = amplitude[tone] * np.sin(2 * np.pi * frequency[tone] * index * step) + noise[tone, index]
            converged = False
            for _ in range(NEWTON_ITERATIONS):
                current_p, current_n, current_y, conductance_p, conductance_n, error_slope = currents(
                    tone_curves, tone_bounds, gm, new_p, new_n, new_y)
                q_p, q_n, q_y = charges(cin, cf, cout, new_p, new_n, new_y, source)
                change_p, change_n, change_y = newton_change(
                    scale / step, cin, cf, cout, gm, conductance_p, conductance_n, error_slope,
                    scale * (q_p - history_p) / step - current_p,
                    scale * (q_n - history_n) / step - current_n,
                    scale * (q_y - history_y) / step - current_y)
                new_p += change_p
                new_n += change_n
                new_y += change_y
                if max(abs(change_p), abs(change_n), abs(change_y)) < NEWTON_TOLERANCE_V:
                    converged = True
                    break
            if not converged:
                return index

            past_p, past_n, past_y = sump, sumn, out
            sump, sumn, out = new_p, new_n, new_y
            before_p, before_n, before_y = charge_p, charge_n, charge_y
            charge_p, charge_n, charge_y = charges(cin, cf, cout, sump, sumn, out, source)
            if index > settle_steps and (index - settle_steps) % substeps == 0:
                output[tone, (index - settle_steps) // substeps - 1] = out
    return -1


@njit(cache=False)
def curve_points(coefficients, low, high, points):
    values = np.empty_like(points)
    slopes = np.empty_like(points)
    for index in range(len(points)):
        values[index], slopes[index] = curve_point(coefficients, low, high, points[index])
    return values, slopes


# MEASURED CURVES

class Curve:
    """Least-squares polynomial of a measured curve, continued by straight lines beyond its sweep."""

    def __init__(self, low, high, coefficients):
        self.low = float(low)
        self.high = float(high)
        self.coefficients = np.asarray(coefficients, dtype=float)

    @classmethod
    def fit(cls, x, y, label, degree=FIT_DEGREE):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.shape != y.shape or x.ndim != 1:
            raise MeasurementError(f"{label}: sweep and values differ in shape")
        if len(x) < 2 * (degree + 1):
            raise MeasurementError(f"{label}: {len(x)} points are too few for a degree-{degree} fit")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasurementError(f"{label}: sweep holds a value that is not finite")
        if np.any(np.diff(x) <= 0):
            raise MeasurementError(f"{label}: sweep does not rise strictly")

        # fitted on [-1, 1] for conditioning, then turned back into powers of x
        coefficients = np.polynomial.Polynomial.fit(x, y, degree).convert().coef
        curve = cls(x[0], x[-1], coefficients)

        residual = np.sqrt(np.mean((curve.value(x) - y) ** 2))
        span = np.ptp(y)
        if span == 0 or residual > FIT_TOLERANCE * span:
            raise MeasurementError(
                f"{label}: a degree-{degree} polynomial misses the curve by {residual:g}"
                f" rms against a span of {span:g}")
        return curve

    def evaluate(self, x):
        return curve_points(self.coefficients, self.low, self.high, np.atleast_1d(np.asarray(x, dtype=float)))

    def value(self, x):
        return self.evaluate(x)[0]

    def slope(self, x):
        return self.evaluate(x)[1]


class NoiseDensity:
    """Input-referred noise density in V/sqrt(Hz), log-log between the points of a .noise sweep
    and held at its end values beyond them."""

    def __init__(self, frequency, density):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.shape != density.shape or len(frequency) < 2:
            raise MeasurementError("a noise density needs at least two points")
        if not (np.all(np.isfinite(density)) and np.all(density > 0)):
            raise MeasurementError("noise density is zero, negative or not finite")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise MeasurementError("noise frequencies must be positive and strictly increasing")
        self.frequency = frequency
        self.density = density

    def __call__(self, frequency):
        clipped = np.clip(frequency, self.frequency[0], self.frequency[-1])
        return np.exp(np.interp(np.log(clipped), np.log(self.frequency), np.log(self.density)))


def noise_shape(density, rate, length, band):
    """Spectral weights that give white Gaussian samples the density, up to band."""
    frequency = scipy.fft.rfftfreq(length, 1 / rate)
    weights = np.zeros_like(frequency)
    inside = (frequency > 0) & (frequency <= band)
    weights[inside] = density(frequency[inside]) * np.sqrt(rate / 2)
    return weights


def shaped_noise(density, rate, length, seed, band=None, weights=None):
    """Gaussian sequence at a sample rate whose one-sided density follows density(f) up to band
    (half the rate if not given). The sequence is drawn at a fast FFT length and cut."""
    drawn = scipy.fft.next_fast_len(length, real=True)
    if weights is None:
        weights = noise_shape(density, rate, drawn, rate / 2 if band is None else band)
    white = np.random.default_rng(seed).standard_normal(drawn)
    return scipy.fft.irfft(scipy.fft.rfft(white) * weights, n=drawn)[:length]


# AMPLIFIER AND TONES

@dataclass
class Amplifier:
    """One gain code at one corner."""
    cin: float  # input capacitor of a side
    cf: float  # feedback capacitors of the code
    cout: float  # ADC and wiring on each output
    gm: float  # differential transconductance of the OTA
    chain_p: Curve  # chain current from OUTP into sump against their difference
    chain_n: Curve
    ota: Curve  # OTA input error against the differential output
    noise: NoiseDensity = None


@dataclass
class Tone:
    amplifier: Amplifier
    frequency: float
    amplitude: float  # differential input, peak
    noisy: bool = False
    seed: int = 1


def _arrays(tones):
    circuit = np.array([[tone.amplifier.cin, tone.amplifier.cf, tone.amplifier.cout, tone.amplifier.gm]
                        for tone in tones], dtype=float)
    shapes = [(tone.amplifier.chain_p, tone.amplifier.chain_n, tone.amplifier.ota) for tone in tones]
    width = max(len(curve.coefficients) for three in shapes for curve in three)
    curves = np.zeros((len(tones), 3, width))
    bounds = np.zeros((len(tones), 3, 2))
    for index, three in enumerate(shapes):
        for position, curve in enumerate(three):
            curves[index, position, :len(curve.coefficients)] = curve.coefficients
            bounds[index, position] = curve.low, curve.high
    return circuit, curves, bounds


def small_signal_gain(tones):
    """Complex gain from the differential input to y at each tone's frequency, about rest."""
    circuit, curves, bounds = _arrays(tones)
    gains = []
    for tone, (cin, cf, cout, gm), tone_curves, tone_bounds in zip(tones, circuit, curves, bounds):
        sump, sumn, out, converged = rest(cin, cf, cout, gm, tone_curves, tone_bounds)
        if not converged:
            raise MeasurementError("the model's operating point does not converge")
        *_, conductance_p, conductance_n, error_slope = currents(tone_curves, tone_bounds, gm, sump, sumn, out)

        # the input enters the charges as rate * (Cin/2, -Cin/2, 0)
        rate = 2j * np.pi * tone.frequency
        gains.append(newton_change(rate, cin, cf, cout, gm, conductance_p, conductance_n, error_slope,
                                   rate * cin / 2, -rate * cin / 2, 0j)[2])
    return np.array(gains)


def simulate(tones, samples=RECORD_SAMPLES, rate=SAMPLE_RATE_HZ, settle=SETTLE_S,
             substeps=SUBSTEPS):
    """Differential output of every tone at the ADC's sampling instants after the settling time."""
    circuit, curves, bounds = _arrays(tones)
    step = 1 / (rate * substeps)
    settle_steps = int(round(settle * rate)) * substeps
    steps = settle_steps + samples * substeps

    # Noise above the ADC's Nyquist frequency, which a sampler with no anti-alias filter
    # would fold into the band, is left out, so the record does not depend on the step.
    noise = np.zeros((len(tones), steps + 1))
    shapes = {}
    drawn = scipy.fft.next_fast_len(steps + 1, real=True)
    for index, tone in enumerate(tones):
        if tone.noisy:
            density = tone.amplifier.noise
            if density is None:
                raise MeasurementError("a noisy tone needs the amplifier's noise density")
            if id(density) not in shapes:
                shapes[id(density)] = noise_shape(density, 1 / step, drawn, rate / 2)
            noise[index] = shaped_noise(density, 1 / step, steps + 1, tone.seed,
                                        weights=shapes[id(density)])

    output = np.empty((len(tones), samples))
    amplitude = np.array([tone.amplitude for tone in tones], dtype=float)
    frequency = np.array([tone.frequency for tone in tones], dtype=float)
    failed = integrate(circuit, curves, bounds, amplitude, frequency, noise, step, settle_steps,
                       substeps, samples, output)
    if failed == 0:
        raise MeasurementError("the model's operating point does not converge")
    if failed > 0:
        raise MeasurementError(f"Newton's method did not converge at {failed * step:g} s"
                               f" in {NEWTON_ITERATIONS} iterations")
    return output


# ADC AND FIGURES

def quantize(values, bits=ADC_BITS, full_scale=ADC_FULL_SCALE_VPP):
    """Ideal mid-rise quantizer of a differential full scale, clipped at both ends."""
    lsb = full_scale / 2 ** bits
    codes = np.clip(np.floor(np.asarray(values) / lsb), -2 ** (bits - 1), 2 ** (bits - 1) - 1)
    return (codes + 0.5) * lsb


def sndr_db(samples, signal_bin):
    """Signal to noise and distortion of a coherently sampled record, DC left out."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or len(samples) % 2:
        raise MeasurementError("an SNDR record must be one even-length row of at least 16 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("an SNDR record holds a value that is not finite")
    if not 0 < signal_bin < len(samples) // 2:
        raise MeasurementError(f"signal bin {signal_bin} lies outside the record's band")

    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    signal = power[signal_bin]
    rest_power = np.sum(power[1:]) - signal
    if signal == 0 or rest_power <= 0:
        raise MeasurementError("an SNDR record has no signal or no noise")
    return float(10 * np.log10(signal / rest_power))


def signal_bin(frequency, samples=RECORD_SAMPLES, rate=SAMPLE_RATE_HZ):
    exact = frequency * samples / rate
    nearest = int(round(exact))
    if abs(exact - nearest) > 1e-6:
        raise MeasurementError(f"{frequency:g} Hz is not coherent with the record")
    return nearest


def sample_times(samples=RECORD_SAMPLES, rate=SAMPLE_RATE_HZ):
    return np.arange(1, samples + 1) / rate


def record_thd_db(samples, frequency, rate=SAMPLE_RATE_HZ, periods=100):
    return harmonics.thd_db(sample_times(len(samples), rate), samples, frequency, periods,
                            THD_HARMONICS)


def dynamic_range_db(levels_dbfs, sndr):
    """Level below full scale at which SNDR reaches 0 dB, from the levels at -20 dBFS and below,
    where SNDR rises one for one with the level."""
    levels_dbfs = np.asarray(levels_dbfs, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    low = levels_dbfs <= -20
    if np.count_nonzero(low) < 2:
        raise MeasurementError("dynamic range needs two levels at -20 dBFS or below")
    return float(np.mean(sndr[low] - levels_dbfs[low]))
