"""Behavioural model of the converter, one conversion step by step, vectorised over the inputs."""

import math
from dataclasses import dataclass, field

import numpy as np

from timvra.measure import CENTRE_SHIFT, LSB, MeasurementError

VREF = 0.8
THRESHOLD = VREF / 4
STEPS = 7
BOLTZMANN = 1.380649e-23
HALF_PERIOD = 125e-9


@dataclass(frozen=True)
class Parameters:
    """What the block benches measured. The defaults are an ideal stage with no noise."""

    # Cs over Cf, the mean of the two sides
    cs_over_cf: float = 1.0
    # Gain and offset of each decision, from the residue kept after a 125 ns amplify phase. That
    # residue already holds the phase's incomplete settling, so the model adds no settling of its own.
    gain: dict = field(default_factory=lambda: {-1: 1.0, 0: 1.0, 1: 1.0})
    offset: dict = field(default_factory=lambda: {-1: 0.0, 0: 0.0, 1: 0.0})
    # comparator offsets in volts, added to +Vref/4 and -Vref/4
    offset_hi: float = 0.0
    offset_lo: float = 0.0
    # noise: capacitances per side, temperature and the OTA's output noise in hold (differential)
    cs: float = 300e-15
    cf: float = 300e-15
    temp_c: float = 27.0
    ota_noise_v: float = 0.0
    thermal_noise: bool = False
    # supply rejection in hold, referred to the MDAC input
    psrr_db: float = math.inf

    def __post_init__(self):
        values = [self.cs_over_cf, self.offset_hi, self.offset_lo, self.cs, self.cf, self.temp_c,
                  self.ota_noise_v, *self.gain.values(), *self.offset.values()]
        if any(not math.isfinite(value) for value in values) or math.isnan(self.psrr_db):
            raise MeasurementError("a model parameter is not a finite number")
        if sorted(self.gain) != [-1, 0, 1] or sorted(self.offset) != [-1, 0, 1]:
            raise MeasurementError("gain and offset need one value for each decision -1, 0 and +1")
        if self.cs <= 0 or self.cf <= 0 or self.ota_noise_v < 0 or self.cs_over_cf <= 0:
            raise MeasurementError("capacitances, ratio and noise must be positive")


def kt_over_c(capacitance, temp_c):
    """Differential variance of kT/C sampled on one capacitor per side."""
    return 2 * BOLTZMANN * (temp_c + 273.15) / capacitance


# One mechanism a function

def sample(vin, parameters, rng):
    """P0: the input on Cf, with Cf's kT/C."""
    if not parameters.thermal_noise:
        return np.asarray(vin, float)
    return vin + rng.normal(0.0, math.sqrt(kt_over_c(parameters.cf, parameters.temp_c)), np.shape(vin))


def decide(residue, parameters):
    """Sub-ADC: +1 above +Vref/4, -1 below -Vref/4, each threshold moved by its comparator's offset."""
    high = residue > THRESHOLD + parameters.offset_hi
    low = residue < -THRESHOLD + parameters.offset_lo
    return np.where(high, 1, np.where(low, -1, 0))


def resample(residue, parameters, rng, ripple):
    """Even phase: Cs takes the output, with its kT/C, the OTA noise in hold and the supply ripple."""
    held = residue + ripple
    if not parameters.thermal_noise:
        return held
    variance = kt_over_c(parameters.cs, parameters.temp_c) + parameters.ota_noise_v ** 2
    return held + rng.normal(0.0, math.sqrt(variance), np.shape(residue))


def by_decision(values, decision):
    return np.choose(decision + 1, [values[-1], values[0], values[1]])


def amplify(residue, on_cs, decision, parameters):
    """Odd phase: Vo' = g_d (Vo + (Cs/Cf)(Vcs - d Vref)) + offset_d, where Vcs is Vo as Cs took it.
    With Vcs = Vo this is g_d ((1 + Cs/Cf) Vo - (Cs/Cf) d Vref) + offset_d."""
    ratio = parameters.cs_over_cf
    gain = by_decision(parameters.gain, decision)
    offset = by_decision(parameters.offset, decision)
    return gain * (residue + ratio * (on_cs - decision * VREF)) + offset


def code(decisions):
    """1.5-bit correction: 127 + sum of d_i 2^(7-i) for i = 1..7, plus one when d8 is not negative."""
    total = 127 + sum(decisions[step] * 2 ** (STEPS - 1 - step) for step in range(STEPS))
    return total + (decisions[STEPS] >= 0)


def convert(vin, parameters, rng=None, ripple=None):
    """Codes for differential inputs in volts. ripple(time) gives the input-referred supply ripple at
    each sample instant, time counted from the start of each conversion's P0."""
    vin = np.asarray(vin, float)
    rng = rng if rng is not None else np.random.default_rng(1)
    instants = [(2 * step + 3) * HALF_PERIOD for step in range(STEPS)]
    residue = sample(vin, parameters, rng)
    decisions = []

    for step in range(STEPS):
        decision = decide(residue, parameters)
        on_cs = resample(residue, parameters, rng, 0.0 if ripple is None else ripple(instants[step]))
        residue = amplify(residue, on_cs, decision, parameters)
        decisions.append(decision)

    decisions.append(decide(residue, parameters))
    return code(decisions)


# Figures

def coherent_sine(amplitude, cycles, samples):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, float)
    if codes.size < 16 or not 0 < cycles < codes.size // 2:
        raise MeasurementError(f"{codes.size} samples cannot hold {cycles} cycles")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("the record holds no signal")
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(signal / rest))


def enob(sndr):
    return (sndr - 1.76) / 6.02


def ramp(points_per_lsb):
    """A ramp across the whole range, points_per_lsb inputs to every code."""
    return (np.arange(256 * points_per_lsb) + 0.5) / points_per_lsb * LSB + (-0.5 - CENTRE_SHIFT) * LSB


def linearity(codes, points_per_lsb):
    """DNL of codes 1 to 254 from a ramp's code counts, and INL as its running sum, in LSB."""
    codes = np.asarray(codes)
    if codes.size != 256 * points_per_lsb:
        raise MeasurementError(f"a ramp of {points_per_lsb} points a code has {256 * points_per_lsb} codes, not {codes.size}")
    counts = np.bincount(codes.astype(int), minlength=256)
    dnl = counts[1:255] / points_per_lsb - 1
    inl = np.cumsum(dnl)
    return dnl, inl


def missing_codes(dnl):
    """Codes 1 to 254 that never appear."""
    return [index + 1 for index in np.flatnonzero(dnl <= -1)]


def noise_estimate(parameters):
    """Input-referred rms noise in volts: Cf's kT/C plus each resampling's noise, weighted by
    (Cs/Cf) / 2^i for step i, as the model adds it. Returns the total, its kT/C part and its OTA part."""
    weights = sum((parameters.cs_over_cf / 2 ** step) ** 2 for step in range(1, STEPS + 1))
    ktc = kt_over_c(parameters.cf, parameters.temp_c) + weights * kt_over_c(parameters.cs, parameters.temp_c)
    ota = weights * parameters.ota_noise_v ** 2
    return math.sqrt(ktc + ota), math.sqrt(ktc), math.sqrt(ota)


def centre_codes(codes):
    """The input at the centre of each code."""
    return (np.asarray(codes, float) - CENTRE_SHIFT) * LSB

