"""Model bench: SNDR, ripple SNDR, linearity and noise of the behavioural model, with parameters from
block simulations at the run's corner and mismatch sample."""

import dataclasses
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from timvra import blocks, measure, model

SAMPLES = 4096
CYCLES = 1201
AMPLITUDE = model.VREF * 10 ** (-0.5 / 20)
SAMPLE_RATE = 500e3
RIPPLE_V = 50e-3
# A ripple at exactly 1 MHz is locked to the 4 MHz clock and would alias to DC, where it only moves the
# offset. The bench runs it 331 bins above 1 MHz, so that its alias has a bin of its own.
RIPPLE_HZ = 1e6 + 331 * SAMPLE_RATE / SAMPLES
POINTS_PER_LSB = 64
SEED = 1


def ripple_at(parameters):
    """Input-referred ripple at the MDAC output as a function of time within each conversion."""
    amplitude = RIPPLE_V * 10 ** (-parameters.psrr_db / 20)
    starts = np.arange(SAMPLES) / SAMPLE_RATE
    return lambda offset: amplitude * np.sin(2 * np.pi * RIPPLE_HZ * (starts + offset))


def write_curves(folder, codes, dnl, inl):
    """The spectrum of the sine record in dBFS and the ramp's DNL and INL, for the datasheet's plots."""
    power = np.abs(np.fft.rfft((codes - codes.mean()) / 128 / (SAMPLES / 2))) ** 2
    frequency = np.arange(power.size) * SAMPLE_RATE / SAMPLES
    with open(folder / "spectrum.txt", "w") as out:
        out.write("# frequency_hz power_dbfs\n")
        for hertz, value in zip(frequency[1:], power[1:]):
            out.write(f"{hertz:.6g} {10 * math.log10(max(value, 1e-30)):.3f}\n")
    with open(folder / "transfer.txt", "w") as out:
        out.write("# code dnl_lsb inl_lsb\n")
        for code, step, total in zip(range(1, 255), dnl, inl):
            out.write(f"{code} {step:.4f} {total:.4f}\n")


def figures(parameters, folder=None):
    sine = model.coherent_sine(AMPLITUDE, CYCLES, SAMPLES)
    codes = model.convert(sine, parameters, np.random.default_rng(SEED))
    sndr = model.sndr_db(codes, CYCLES)
    rippled = model.convert(sine, parameters, np.random.default_rng(SEED), ripple_at(parameters))
    sndr_ripple = model.sndr_db(rippled, CYCLES)

    # static linearity, so the ramp runs without noise
    static = dataclasses.replace(parameters, thermal_noise=False)
    dnl, inl = model.linearity(model.convert(model.ramp(POINTS_PER_LSB), static), POINTS_PER_LSB)
    if folder is not None:
        write_curves(folder, np.asarray(codes, float), dnl, inl)
    noise, ktc, ota = model.noise_estimate(parameters)
    values = {
        "sndr_db": sndr,
        "sndr_ripple_db": sndr_ripple,
        "enob": model.enob(sndr),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "missing_codes": len(model.missing_codes(dnl)),
        "noise_uv": noise * 1e6,
        "noise_ktc_uv": ktc * 1e6,
        "noise_ota_uv": ota * 1e6,
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} is not a finite number")
    return values


def main():
    try:
        parameters, measured = blocks.Runner().parameters()
        values = figures(parameters, Path(os.environ["SIGNOFF_DIR"]))
    except measure.MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("note: noise_uv is an estimate, input-referred: the exact kT/C of Cf sampled in P0 and of Cs at every "
          "resampling, at the capacitances of the capacitor deck, plus the OTA output noise in hold from .noise "
          "(1 kHz to 10 GHz) taken by Cs at every resampling; switch noise beyond kT/C, the charge split as the "
          "top plate of Cs opens, comparator and reference noise are not in it")
    print(f"note: sndr_ripple_db has {RIPPLE_V * 1e3:.0f} mV of supply ripple at {RIPPLE_HZ / 1e6:.4f} MHz "
          "through the MDAC's measured rejection in hold, added where Cs takes the output")
    print(f"cs_over_cf = {parameters.cs_over_cf:.6g}")
    for decision in (-1, 0, 1):
        label = {-1: "minus", 0: "zero", 1: "plus"}[decision]
        print(f"gain_d_{label} = {parameters.gain[decision]:.6g}")
        print(f"offset_d_{label}_mv = {parameters.offset[decision] * 1e3:.4g}")
    print(f"offset_hi_mv = {parameters.offset_hi * 1e3:.4g}")
    print(f"offset_lo_mv = {parameters.offset_lo * 1e3:.4g}")
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
