"""mobshift stage model."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
BACKEND_BITS = 9


@dataclass
class StageParameters:
    vref: float = 0.4

    # sampling network
    tracking_delay: float = 0.0
    tracking_gain: float = 1.0
    sampling_noise: float = 0.0

    # thresholds at -Vref/2, 0 and +Vref/2, input-referred offsets
    threshold_offsets: tuple = (0.0, 0.0, 0.0)

    # segment capacitors 0, 1, 2, 3a, 3b and Cf, in any common unit
    capacitors: tuple = (2.0, 2.0, 2.0, 1.0, 1.0, 4.0)

    # amplify phase, in volts of differential residue
    gain: float = 1.0
    cubic: float = 0.0
    offset: float = 0.0
    slew_rate: float = math.inf
    time_constant: float = 0.0
    dead_time: float = 0.0
    amplify_time: float = 25e-9
    amplifier_noise: float = 0.0

    @property
    def thresholds(self):
        nominal = np.array([-self.vref / 2, 0.0, self.vref / 2])
        return nominal + np.asarray(self.threshold_offsets, dtype=float)


def sample(parameters, signal, instants):
    """Differential bottom-plate voltage at each sampling instant, without noise."""
    instants = np.asarray(instants, dtype=float)
    return parameters.tracking_gain * signal(instants - parameters.tracking_delay)


def decide(parameters, vin):
    """Thermometer decisions t0, t1, t2 and their count q."""
    vin = np.asarray(vin, dtype=float)
    decisions = vin[..., None] > parameters.thresholds
    return decisions, decisions.sum(axis=-1)


def transferred(parameters, vin, decisions):
    """Residue that the capacitor array alone would give, before the amplifier.

    Segment 3 is split between the references, so it adds Vref (C3a - C3b) and nothing when they match.
    """
    c0, c1, c2, c3a, c3b, cf = parameters.capacitors
    segments = np.array([c0, c1, c2])
    sampled = (c0 + c1 + c2 + c3a + c3b) / cf * vin
    steps = (2 * decisions - 1) @ segments + (c3a - c3b)
    return sampled - parameters.vref * steps / cf


def settle(parameters, target):
    """Output after amplify_time from zero, slewing at slew_rate and then settling with time_constant."""
    target = np.asarray(target, dtype=float)
    available = parameters.amplify_time - parameters.dead_time
    if parameters.time_constant <= 0:
        return target
    if available <= 0:
        return np.zeros_like(target)
    tau = parameters.time_constant
    size = np.abs(target)

    # linear settling below the slewing limit
    error = size * np.exp(-available / tau)

    # slew first, then settle from the point where the slope falls to slew_rate
    if math.isfinite(parameters.slew_rate):
        knee = parameters.slew_rate * tau
        slewing = (size - knee) / parameters.slew_rate
        slewed = size > knee
        late = np.where(slewing < available, knee * np.exp(-(available - slewing) / tau),
                        size - parameters.slew_rate * available)
        error = np.where(slewed, late, error)
    return target - np.sign(target) * error


def amplify(parameters, residue):
    """Static transfer of the amplify phase, then its settling."""
    residue = np.asarray(residue, dtype=float)
    static = parameters.offset + parameters.gain * residue + parameters.cubic * residue ** 3
    return settle(parameters, static)


def backend(parameters, vout):
    """Ideal 9-bit quantiser over +-Vref, clipped at its ends."""
    levels = 2 ** BACKEND_BITS
    step = 2 * parameters.vref / levels
    code = np.clip(np.floor((vout + parameters.vref) / step), 0, levels - 1)
    return (code + 0.5) * step - parameters.vref


def convert(parameters, vin, rng=None):
    """Digital output D = s + vout/2 of the stage and the ideal back end, with the residue.

    vin is the sampled input from sample(); rng adds the sampling and amplifier noise when given.
    """
    vin = np.asarray(vin, dtype=float)
    decisions, count = decide(parameters, vin)

    # kT/C noise on the stored charge, after the decision
    stored = vin
    if rng is not None and parameters.sampling_noise > 0:
        stored = vin + rng.normal(0.0, parameters.sampling_noise, vin.shape)

    residue = amplify(parameters, transferred(parameters, stored, decisions))
    if rng is not None and parameters.amplifier_noise > 0:
        residue = residue + rng.normal(0.0, parameters.amplifier_noise, vin.shape)

    shift = (count - 1.5) * parameters.vref / 2
    return shift + backend(parameters, residue) / 2, residue, count


def sndr_db(samples, cycles):
    """SNDR of a coherently sampled tone with `cycles` periods in the record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise ValueError("a tone record needs at least 16 samples")
    if not 0 < cycles < len(samples) / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {len(samples)} samples")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    signal = spectrum[cycles]
    noise = np.sum(spectrum[1:]) - signal
    if noise <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    return 10 * math.log10(signal / noise)


def tone_record(parameters, rate, count=4096, cycles=2039, amplitude=None, seed=1, noise=True):
    """Digital output of a near-Nyquist full-scale tone through the stage and the back end."""
    if math.gcd(count, cycles) != 1:
        raise ValueError("cycles and count must be coprime for a coherent record")
    if amplitude is None:
        amplitude = parameters.vref * (1 - 2.0 ** -12)
    frequency = cycles * rate / count
    instants = np.arange(count) / rate

    def tone(time):
        return amplitude * np.sin(2 * math.pi * frequency * time)

    rng = np.random.default_rng(seed) if noise else None
    output, _, _ = convert(parameters, sample(parameters, tone, instants), rng)
    return output, frequency


def tone_sndr(parameters, rate, count=4096, cycles=2039, amplitude=None, seed=1, noise=True):
    """SNDR of a near-Nyquist full-scale tone through the stage and the back end."""
    output, frequency = tone_record(parameters, rate, count, cycles, amplitude, seed, noise)
    return sndr_db(output, cycles), frequency


def spectrum_dbfs(samples, rate, full_scale):
    """Frequency and power of each bin above DC against a full-scale sine of amplitude full_scale."""
    samples = np.asarray(samples, dtype=float)
    magnitude = np.abs(np.fft.rfft(samples - np.mean(samples)))[1:]
    frequency = np.arange(1, len(magnitude) + 1) * rate / len(samples)
    return frequency, 20 * np.log10(np.maximum(magnitude, 1e-30) / (full_scale * len(samples) / 2))
