"""Whole-converter bench: five DC inputs through the transistor-level macro, codes and power, and in
fast mode the behavioural model's codes for the same inputs.

Run by signoff as a command bench: python3 -m timvra.converter fast|slow|speed
"""

import dataclasses
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from timvra import blocks, measure, model, ngspice
from timvra.ngspice import flatten

ROOT = Path(__file__).resolve().parent.parent
FAST, SLOW = (250e-9, 1), (1000e-9, 0)
CENTRES = [8, 68, 128, 188, 248]
# The speed-change run: a fast conversion, a slow one and a fast one again, with the speed pin and the
# clock changed at the edge that starts each new conversion
SPEED_CHANGE = [(FAST, 188), (SLOW, 68), (FAST, 188)]
# rst_n rises here, and the first conversion starts at the third rising edge
RELEASE_PERIODS = 1.25
FIRST_EDGE = 3
EDGE = 1e-9


def plan(mode):
    """Each conversion's (period, speed) and input code, the first one straight after reset."""
    if mode == "fast":
        return [(FAST, code) for code in CENTRES]
    if mode == "slow":
        return [(SLOW, code) for code in CENTRES]
    return SPEED_CHANGE


def input_volts(codes):
    return [(code - measure.CENTRE_SHIFT) * measure.LSB for code in codes]


def stimulus(conversions):
    """Clock, speed pin and input as PWL points, the rising edges that start the conversions, and the run's end."""
    first = conversions[0][0][0]
    periods = [first] * FIRST_EDGE
    for (period, _), _ in conversions:
        periods += [period] * 8
    periods += [conversions[-1][0][0]] * 2
    clock, rise = [], 0.0
    for period in periods:
        clock += [(rise, 0.0), (rise + EDGE, 1.0), (rise + period / 2, 1.0), (rise + period / 2 + EDGE, 0.0)]
        rise += period
    starts = np.cumsum([FIRST_EDGE * first] + [8 * period for (period, _), _ in conversions[:-1]])
    volts = input_volts([code for _, code in conversions])
    speed, vin = [(0.0, conversions[0][0][1])], [(0.0, volts[0])]
    for index in range(1, len(conversions)):
        before = conversions[index - 1][0][0]
        # input steps 1.25 periods ahead of the sample, so that the 1 kOhm source settles first
        step = starts[index] - 1.25 * before
        vin += [(step - EDGE, volts[index - 1]), (step, volts[index])]
        if conversions[index][0][1] != conversions[index - 1][0][1]:
            change = starts[index] + EDGE
            speed += [(change, conversions[index - 1][0][1]), (change + EDGE, conversions[index][0][1])]
    return clock, speed, vin, starts, rise - periods[-1] / 2


def link_cosim(text, folder):
    """ngspice lowers the case of a d_cosim path, so each one is linked into the run folder under a lower-case name."""
    def link(match):
        place = folder / f"cosim{link.count}.vvp"
        link.count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    link.count = 0
    return re.sub(r'(?im)^(\.model.*sim_args\s*=\s*\[\s*")([^"]+)', link, text)


def pwl(points, offset, scale):
    return " ".join(f"{time:.9g} {offset + scale * value:.6g}" for time, value in points)


def deck(mode, vdd, header, netlist, top, conversions=None, initial=()):
    """The converter deck for a mode's plan, or for the conversions given, with .ic lines for a start
    from a set state."""
    conversions = conversions or plan(mode)
    clock, speed, vin, _, stop = stimulus(conversions)
    release = RELEASE_PERIODS * conversions[0][0][0]
    # The print step is also ngspice's largest time step: a 125th of the shortest phase, at most 2 ns.
    # A slow run takes twice as many steps a phase as a fast one, on a circuit biased four times lower.
    step = min(1e-9 * min(period for (period, _), _ in conversions) / FAST[0], 2e-9)
    lines = [
        f"* Timvra whole converter, {mode} mode",
        "* one simulation thread, so that parallel runs share the cores without contention",
        ".option num_threads=1",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        "",
        "* supply, references and bias through the plan's source impedances",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "vrefp_source refp_source 0 1.3",
        "rrefp refp_source vrefp 100",
        "vrefn_source refn_source 0 0.5",
        "rrefn refn_source vrefn 100",
        "vcm_source cm_source 0 0.9",
        "rcm cm_source vcm 100",
        "ibias vdd ibias 10u",
        "rbias vdd ibias 10meg",
        "",
        "* clock, speed and reset",
        f"vclock clock_source 0 pwl({pwl(clock, 0, vdd)})",
        "rclock clock_source clk 50",
        f"vspeed speed_source 0 pwl({pwl(speed, 0, vdd)})",
        "rspeed speed_source speed 50",
        f"vreset reset_source 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {vdd})",
        "rreset reset_source rst_n 50",
        "",
        "* differential input about 0.9 V, 1 kOhm per side",
        f"vinp_source inp_source 0 pwl({pwl(vin, 0.9, 0.5)})",
        "rinp inp_source vinp 1k",
        f"vinn_source inn_source 0 pwl({pwl(vin, 0.9, -0.5)})",
        "rinn inn_source vinn 1k",
        "",
        "xdut vdd 0 vdd 0 vinp vinn vrefp vrefn vcm ibias clk speed rst_n",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 valid timvra",
        "",
        *initial,
        f".tran {step:.6g} {stop:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata converter.txt i(vsupply) v(valid) v(clk) v(xdut.q_samp) v(xdut.outp) v(xdut.outn) v(xdut.hi) v(xdut.lo) v(vinp) v(vinn)"
        + "".join(f" v(code{bit})" for bit in range(8)),
        blocks.capacitance_echoes("xdut.xmdac."),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(data, mode, vdd):
    """The codes of every conversion, with dc_error_lsb, offset_lsb and power_mw, or the speed-change error."""
    conversions = plan(mode)
    _, _, _, starts, _ = stimulus(conversions)
    time = data["time"]
    bits = [data[f"v(code{bit})"] for bit in range(8)]
    # valid rises after a falling edge; the code is read a quarter of the shortest period later
    _, codes = measure.codes_from_bus(time, bits, data["v(valid)"], vdd, offset=FAST[0] / 4)
    if len(codes) != len(conversions):
        raise measure.MeasurementError(f"{len(codes)} codes for {len(conversions)} conversions")
    volts = input_volts([code for _, code in conversions])
    if mode == "speed":
        changed = [index for index in range(1, len(conversions)) if conversions[index][0] != conversions[index - 1][0]]
        errors = [abs(codes[index] - measure.ideal_code(volts[index])) for index in changed]
        return {"speed_change_error_lsb": max(errors), "codes": codes}
    error, offset = measure.dc_error_lsb(volts, codes)
    period = conversions[0][0][0]
    power = measure.average_power(time, -data["i(vsupply)"], vdd, starts[0], min(starts[-1] + 8 * period, time[-1]))
    return {"dc_error_lsb": error, "offset_lsb": offset, "power_mw": power * 1e3, "codes": codes}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("fast", "slow", "speed"):
        print("usage: python3 -m timvra.converter fast|slow|speed", file=sys.stderr)
        return 2
    mode = arguments[0]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = folder / "timvra_flat.spice"
    top.write_text(link_cosim(flatten(ROOT / "spice" / "timvra.spice"), folder))
    (folder / "converter.sp").write_text(deck(mode, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top))
    text = ngspice.run(folder, "converter.sp", "converter.log")
    if text is None:
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        capacitors = blocks.figures(text, [f"{name}_ff" for name in blocks.SIDES], "the converter deck")
    except measure.MeasurementError as failure:
        print(f"converter bench failed: {failure}", file=sys.stderr)
        return 1
    result = figures(measure.read_wrdata(folder / "converter.txt"), mode, vdd)
    conversions = plan(mode)
    volts = input_volts([code for _, code in conversions])
    codes = result.pop("codes")
    for index, (vin, code) in enumerate(zip(volts, codes)):
        print(f"code{index} = {code}")
        print(f"vin{index}_mv = {vin * 1e3:.3f}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cs_over_cf = {blocks.ratio(capacitors):.6g}")
    print(f"ngspice_cpu_s = {cpu:.0f}")
    if mode != "fast":
        return 0

    return report_model_agreement(volts, codes, blocks.Runner(), cpu)


def report_model_agreement(volts, codes, runner, cpu_before):
    """The model's own block runs at this corner, then its codes for the same inputs against the transistors'."""
    try:
        parameters, _ = runner.parameters(ripple=False, noise=False)
        model_codes, error = model_agreement(volts, codes, parameters)
    except measure.MeasurementError as failure:
        print(f"model agreement failed: {failure}", file=sys.stderr)
        return 1
    for index, code in enumerate(model_codes):
        print(f"model_code{index} = {code}")
    print(f"model_cs_over_cf = {parameters.cs_over_cf:.6g}")
    print(f"model_error_lsb = {error:.6g}")
    print(f"model_block_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before:.0f}")
    return 0


def model_agreement(volts, codes, parameters):
    """The model's codes for the DC inputs, without noise as in a transient run, and the largest
    difference from the transistor codes."""
    if len(volts) != len(codes) or not codes:
        raise measure.MeasurementError(f"{len(volts)} inputs and {len(codes)} transistor codes")
    static = dataclasses.replace(parameters, thermal_noise=False)
    model_codes = [int(code) for code in model.convert(volts, static)]
    return model_codes, float(max(abs(ours - theirs) for ours, theirs in zip(model_codes, codes)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
