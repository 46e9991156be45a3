import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from timvra import blocks, converter, model
from timvra.measure import LSB, MeasurementError, ideal_code

CASES = Path(__file__).parent / "cases"
IDEAL = model.Parameters()


def uniform_gain(gain):
    return model.Parameters(gain={-1: gain, 0: gain, 1: gain})


def code_counts(parameters, points_per_lsb=256):
    return np.bincount(model.convert(model.ramp(points_per_lsb), parameters), minlength=256)


def transfer_shift(parameters):
    """Mean code error over a fine ramp against the ideal model's, in LSB."""
    ramp = model.ramp(1024)
    ideal = np.mean(model.convert(ramp, IDEAL) - ideal_code(ramp))
    return np.mean(model.convert(ramp, parameters) - ideal_code(ramp)) - ideal


# Ideal stage

def test_ideal_model_gives_every_centre_its_code():
    codes = np.arange(256)
    assert np.array_equal(model.convert(model.centre_codes(codes), IDEAL), codes)


def test_ideal_model_has_the_quantiser_sndr():
    # 126.4 LSB peak stays inside codes 0 to 255, so the ideal figure is 49.92 dB less 0.11 dB
    amplitude = 0.79
    codes = model.convert(model.coherent_sine(amplitude, 1201, 4096), IDEAL)
    expected = 6.02 * 8 + 1.76 + 20 * math.log10(amplitude / model.VREF)
    assert model.sndr_db(codes, 1201) == pytest.approx(expected, abs=0.2)
    assert model.enob(model.sndr_db(codes, 1201)) == pytest.approx(8 + 20 * math.log10(amplitude / 0.8) / 6.02, abs=0.04)


def test_ideal_ramp_is_linear():
    dnl, inl = model.linearity(model.convert(model.ramp(64), IDEAL), 64)
    assert np.max(np.abs(dnl)) == 0 and np.max(np.abs(inl)) == 0


def test_quantisation_noise_is_resolved_against_a_coarser_one():
    # a 7-bit quantiser of the same sine must read about 6 dB lower
    sine = model.coherent_sine(0.79, 1201, 4096)
    coarse = np.round(sine / (2 * LSB))
    assert model.sndr_db(coarse, 1201) == pytest.approx(model.sndr_db(model.convert(sine, IDEAL), 1201) - 6.02, abs=0.3)


# Stage errors

def test_step_gain_of_1_98_loses_the_end_codes():
    # Redundancy keeps every inner code, but the span shrinks by about 1%, so codes 0 and 255 go
    # missing, and the first decision's transitions (codes 96 and 160) lose about half a code
    counts = code_counts(uniform_gain(0.99))
    assert list(np.flatnonzero(counts == 0)) == [0, 255]
    dnl = counts[1:255] / 256 - 1
    narrowest = sorted(np.argsort(dnl)[:2] + 1)
    assert narrowest == [96, 160]
    assert dnl[95] == pytest.approx(-0.53, abs=0.1)
    assert np.min(np.delete(dnl, [95, 159])) > -0.3


def test_step_gain_of_2_02_misses_no_code():
    assert np.all(code_counts(uniform_gain(1.01)) > 0)


def test_step_gain_of_1_96_loses_four_end_codes():
    assert list(np.flatnonzero(code_counts(uniform_gain(0.98)) == 0)) == [0, 1, 254, 255]


def test_swapped_comparator_offsets_move_the_transfer_the_other_way():
    # only d8 decides the last code, on the lower threshold, so the codes move by -offset_lo / 2^7
    expected = 0.03 / 128 / LSB
    one_way = transfer_shift(model.Parameters(offset_hi=0.03, offset_lo=-0.03))
    other_way = transfer_shift(model.Parameters(offset_hi=-0.03, offset_lo=0.03))
    assert one_way == pytest.approx(expected, rel=0.05)
    assert other_way == pytest.approx(-expected, rel=0.05)


def test_offsets_within_the_redundancy_keep_the_centres():
    parameters = model.Parameters(offset_hi=0.07, offset_lo=-0.05)
    codes = np.arange(4, 252)
    assert np.array_equal(model.convert(model.centre_codes(codes), parameters), codes)


def test_amplify_is_the_flip_around_equation():
    parameters = model.Parameters(cs_over_cf=0.98, gain={-1: 1.0, 0: 1.0, 1: 0.999},
                                  offset={-1: 0.002, 0: 0.0, 1: -0.001})
    residue = np.array([0.3, 0.1, -0.3])
    decision = np.array([1, 0, -1])
    expected = [0.999 * (0.3 + 0.98 * (0.3 - 0.8)) - 0.001, 0.1 + 0.98 * 0.1, -0.3 + 0.98 * (-0.3 + 0.8) + 0.002]
    assert model.amplify(residue, residue, decision, parameters) == pytest.approx(expected, abs=1e-12)


def test_a_common_offset_moves_the_transfer_by_its_weight():
    # an offset after every step adds up to offset * sum(2^-i) at the input, about one offset
    shift = transfer_shift(model.Parameters(offset={-1: 3e-3, 0: 3e-3, 1: 3e-3}))
    assert shift == pytest.approx(3e-3 * sum(2.0 ** -step for step in range(1, 8)) / LSB, rel=0.05)


@pytest.mark.parametrize("ratio, sign", [(0.99, -1), (1.01, 1)])
def test_capacitor_mismatch_moves_the_first_transitions(ratio, sign):
    # Cs short of Cf takes too little reference at the first decision, so codes 96 and 160 narrow,
    # and a larger Cs widens them
    dnl, _ = model.linearity(model.convert(model.ramp(256), model.Parameters(cs_over_cf=ratio)), 256)
    worst = sorted(np.argsort(-sign * dnl)[:2] + 1)
    assert worst == [96, 160]
    assert 0.15 < sign * dnl[159] < 0.5


# Noise and ripple

def test_ktc_of_300_ff_at_27_c():
    assert math.sqrt(model.kt_over_c(300e-15, 27.0)) == pytest.approx(166.2e-6, rel=1e-3)


def test_noise_estimate_adds_cf_and_the_weighted_resamplings():
    parameters = model.Parameters(ota_noise_v=300e-6, thermal_noise=True)
    total, ktc, ota = model.noise_estimate(parameters)
    weights = sum(4.0 ** -step for step in range(1, 8))
    assert ktc == pytest.approx(math.sqrt(model.kt_over_c(300e-15, 27.0) * (1 + weights)))
    assert ota == pytest.approx(300e-6 * math.sqrt(weights))
    assert total == pytest.approx(math.hypot(ktc, ota))


def test_noise_in_the_model_matches_its_estimate():
    # a mid-scale input with noise many LSB wide reads back the estimate as code spread
    loud = model.Parameters(cs=1e-18, cf=1e-18, thermal_noise=True)
    codes = model.convert(np.zeros(20000), loud, np.random.default_rng(3))
    assert np.std(codes) * LSB == pytest.approx(model.noise_estimate(loud)[0], rel=0.05)


@pytest.mark.parametrize("psrr, low, high", [(20.0, 1.0, 4.0), (60.0, 0.0, 0.05)])
def test_ripple_through_the_rejection_costs_sndr(psrr, low, high):
    from timvra import model_bench
    parameters = model.Parameters(psrr_db=psrr)
    sine = model.coherent_sine(model_bench.AMPLITUDE, model_bench.CYCLES, model_bench.SAMPLES)
    clean = model.sndr_db(model.convert(sine, parameters), model_bench.CYCLES)
    rippled = model.sndr_db(model.convert(sine, parameters, ripple=model_bench.ripple_at(parameters)), model_bench.CYCLES)
    assert low <= clean - rippled <= high


# Gain and offset of each decision

SEED_4 = {"gain": {-1: 0.99680, 0: 0.99734, 1: 1.00128}, "offset": {-1: -1.47e-3, 0: -1.22e-3, 1: -0.59e-3}}
HELD = {1: 0.18, 2: -0.44, 3: -0.08, 4: -0.16, 5: 0.48, 6: 0.16}
DECISION = {1: 1, 2: -1, 3: 0, 4: -1, 5: 1, 6: 0}


def synthetic_steps(gain, offset, ratio=1.0):
    """Step deck figures of a stage with a known gain and offset for each decision."""
    values = {f"{name}_ff": 300.0 for name in blocks.SIDES}
    values["cs_p_ff"] = values["cs_n_ff"] = 300.0 * ratio
    for step, held in HELD.items():
        decision = DECISION[step]
        ideal = (1 + ratio) * held - ratio * decision * model.VREF
        values.update({f"held_{step}": held, f"decision_{step}": float(decision),
                       f"kept_{step}": gain[decision] * ideal + offset[decision]})
    return values


def swap_levels(values, first, second):
    swapped = dict(values)
    for kind in ("held", "kept"):
        swapped[f"{kind}_{first}"], swapped[f"{kind}_{second}"] = values[f"{kind}_{second}"], values[f"{kind}_{first}"]
    return swapped


def test_fit_recovers_a_known_gain_and_offset_per_decision():
    ratio, gain, offset = blocks.stage_parameters(synthetic_steps(**SEED_4, ratio=1.004), capacitors())
    assert ratio == 1.0
    for decision in (-1, 0, 1):
        assert gain[decision] == pytest.approx(SEED_4["gain"][decision], abs=1e-9)
        assert offset[decision] == pytest.approx(SEED_4["offset"][decision], abs=1e-9)


def test_fit_tells_offset_from_gain():
    # the same errors as a pure offset must come out with unit gain, and with their own signs
    errors = {"gain": {-1: 1.0, 0: 1.0, 1: 1.0}, "offset": {-1: -1.47e-3, 0: 1.22e-3, 1: -0.59e-3}}
    _, gain, offset = blocks.stage_parameters(synthetic_steps(**errors), capacitors())
    assert gain == pytest.approx({-1: 1.0, 0: 1.0, 1: 1.0}, abs=1e-9)
    assert offset == pytest.approx(errors["offset"], abs=1e-9)


def test_fit_takes_its_two_levels_in_either_order():
    values = synthetic_steps(**SEED_4)
    _, gain, offset = blocks.stage_parameters(swap_levels(values, 2, 4), capacitors())
    assert gain[-1] == pytest.approx(SEED_4["gain"][-1], abs=1e-9)
    assert offset[-1] == pytest.approx(SEED_4["offset"][-1], abs=1e-9)


def test_incomplete_settling_is_held_in_the_fit():
    # a linear stage that ends its amplify phase short by a share of its step is exactly a gain and an
    # offset of each decision, so the model needs no settling term beside them
    share = 0.0012
    ideal = lambda held, decision: 2 * held - decision * model.VREF
    settled = lambda held, decision: ideal(held, decision) - share * (ideal(held, decision) - held)
    values = synthetic_steps({-1: 1.0, 0: 1.0, 1: 1.0}, {-1: 0.0, 0: 0.0, 1: 0.0})
    for step, held in HELD.items():
        values[f"kept_{step}"] = settled(held, DECISION[step])
    _, gain, offset = blocks.stage_parameters(values, capacitors())
    parameters = model.Parameters(gain=gain, offset=offset)
    for held, decision in ((0.3, 1), (-0.55, -1), (0.05, 0)):
        residue = model.amplify(np.array(held), np.array(held), np.array(decision), parameters)
        assert residue == pytest.approx(settled(held, decision), abs=1e-9)


def test_a_decision_taken_once_fails():
    values = synthetic_steps(**SEED_4)
    values["decision_6"] = 1.0
    with pytest.raises(MeasurementError, match="decision 0"):
        blocks.stage_parameters(values, capacitors())


def test_two_levels_too_close_fail():
    values = synthetic_steps(**SEED_4)
    values["held_6"] = values["held_3"] + 0.01
    with pytest.raises(MeasurementError, match="apart"):
        blocks.stage_parameters(values, capacitors())


def test_a_decision_outside_the_three_fails():
    values = synthetic_steps(**SEED_4)
    values["decision_1"] = 2.0
    with pytest.raises(MeasurementError):
        blocks.stage_parameters(values, capacitors())


# Block figures

def steps_values():
    return blocks.figures((CASES / "model_steps_tt.log").read_text(), blocks.STEP_NAMES +
                          [f"{name}_ff" for name in blocks.SIDES], "steps case")


def capacitors(cs=300.0, cf=300.0):
    return {"cs_p_ff": cs, "cf_p_ff": cf, "cs_n_ff": cs, "cf_n_ff": cf}


def test_stage_parameters_from_a_step_log():
    ratio, gain, offset = blocks.stage_parameters(steps_values(), capacitors())
    assert ratio == 1.0
    assert all(0.99 < value < 1.01 for value in gain.values())
    assert all(abs(value) < 2e-3 for value in offset.values())


def test_capacitor_deck_sets_the_ratio():
    ratio, _, _ = blocks.stage_parameters(steps_values(), capacitors(cs=303.0))
    assert ratio == pytest.approx(1.01)


def test_a_missing_block_figure_fails():
    text = (CASES / "model_steps_tt.log").read_text().replace("kept_5", "kept_lost")
    with pytest.raises(MeasurementError, match="kept_5"):
        blocks.figures(text, blocks.STEP_NAMES, "steps case")


@pytest.mark.parametrize("line", ["hold_noise_uv = nan", "hold_noise_uv = -inf", "hold_noise_uv = 3.1.4"])
def test_a_garbled_block_figure_fails(line):
    with pytest.raises(MeasurementError):
        blocks.figures(line + "\n", ["hold_noise_uv"], "noise case")


def test_a_capacitor_far_from_300_ff_fails():
    with pytest.raises(MeasurementError):
        blocks.ratio(capacitors(cs=30.0))


def test_a_negative_noise_fails(tmp_path):
    runner = blocks.Runner(tmp_path, "header", "netlist")
    runner.run = lambda *arguments: {"hold_noise_uv": 250.0, "hold_density_min": -1e-9, "hold_ocm_v": 0.9,
                                     "hold_odiff_v": 0.0}
    with pytest.raises(MeasurementError):
        runner.noise()


def test_parameters_refuse_nan():
    with pytest.raises(MeasurementError):
        model.Parameters(ota_noise_v=math.nan)
    with pytest.raises(MeasurementError):
        model.Parameters(gain={-1: 1.0, 0: math.nan, 1: 1.0})
    with pytest.raises(MeasurementError):
        model.Parameters(offset={-1: 0.0, 0: 0.0, 1: math.inf})


# Model against transistor codes

def test_agreement_with_the_saved_transistor_codes():
    # codes of the converter bench at tt with the extracted OTA
    volts = converter.input_volts(converter.CENTRES)
    codes, error = converter.model_agreement(volts, [8, 68, 128, 188, 248], IDEAL)
    assert codes == [8, 68, 128, 188, 248] and error == 0


def test_agreement_reports_the_worst_point_in_either_order():
    volts = converter.input_volts(converter.CENTRES)
    assert converter.model_agreement(volts, [9, 68, 128, 188, 246], IDEAL)[1] == 2
    assert converter.model_agreement(volts, [6, 68, 128, 188, 249], IDEAL)[1] == 2


def test_agreement_ignores_model_noise():
    noisy = dataclasses.replace(IDEAL, cs=1e-16, cf=1e-16, thermal_noise=True)
    volts = converter.input_volts(converter.CENTRES)
    assert converter.model_agreement(volts, converter.CENTRES, noisy)[1] == 0


def test_agreement_needs_every_code():
    with pytest.raises(MeasurementError):
        converter.model_agreement(converter.input_volts(converter.CENTRES), [8, 68, 128], IDEAL)


class SavedRunner:
    """Block figures of the model bench's run at tt, extracted OTA, no mismatch."""

    def parameters(self, ripple=True, noise=True):
        ratio, gain, offset = blocks.stage_parameters(steps_values(), capacitors(300.125, 300.125))
        parameters = model.Parameters(cs_over_cf=ratio, gain=gain, offset=offset, offset_hi=0.370e-3,
                                      offset_lo=-0.370e-3, cs=300.125e-15, cf=300.125e-15, ota_noise_v=368.4e-6,
                                      thermal_noise=True, psrr_db=61.6)
        return parameters, {}


class FailingRunner:
    def parameters(self, ripple=True, noise=True):
        raise MeasurementError("the steps deck failed")


def test_converter_prints_the_agreement_at_tt(capsys):
    volts = converter.input_volts(converter.CENTRES)
    assert converter.report_model_agreement(volts, [8, 68, 128, 188, 248], SavedRunner(), 0.0) == 0
    printed = capsys.readouterr().out
    assert "model_error_lsb = 0\n" in printed
    assert "model_code4 = 248\n" in printed


def test_converter_fails_when_a_block_run_fails(capsys):
    volts = converter.input_volts(converter.CENTRES)
    assert converter.report_model_agreement(volts, [8, 68, 128, 188, 248], FailingRunner(), 0.0) == 1
    assert "model_error_lsb" not in capsys.readouterr().out
