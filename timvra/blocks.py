"""Block simulations that give the behavioural model its parameters, at the caller's corner and mismatch sample."""

import math
import os
import re
from pathlib import Path

from timvra import measure, ngspice
from timvra.model import VREF, Parameters
from timvra.ngspice import ROOT, flatten

CAPACITOR_DECK = """\
* Cs and Cf of both sides as the MDAC draws them
{capacitors}
vcs_p cs_p 0 0.9
vcf_p cf_p 0 0.9
vcs_n cs_n 0 0.9
vcf_n cf_n 0 0.9
.control
op
{echoes}
.endc
"""

SIDES = ("cs_p", "cf_p", "cs_n", "cf_n")
STEPS = range(1, 7)
# two residue levels a decision, at least this far apart
LEVEL_SPREAD = 0.1


def mdac_capacitors():
    """The MDAC's four capacitor instances, each with one plate on its own source and the other on ground."""
    lines = {}
    for line in (ROOT / "spice" / "mdac.spice").read_text().splitlines():
        match = re.match(r"(?i)^x(c[sf]_[pn])\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\b.*)$", line)
        if match:
            lines[match[1].lower()] = f"x{match[1].lower()} {match[1].lower()} 0 {match[2]}"
    if sorted(lines) != sorted(SIDES):
        raise measure.MeasurementError(f"the MDAC netlist has capacitors {sorted(lines)}, not {sorted(SIDES)}")
    return "\n".join(lines[name] for name in SIDES)


def capacitance_echoes(prefix):
    lines = []
    for name in SIDES:
        lines.append(f"let {name} = 1e15*@c.{prefix}x{name}.c1[capacitance]")
        lines.append(f'echo "{name}_ff = $&{name}"')
    return "\n".join(lines)


def compose(title, body, header, netlist):
    """A deck of its own: title, one thread, the run's models and cells, then the body."""
    return "\n".join([title, ".option num_threads=1", f'.include "{header}"', f'.include "{netlist}"', body, ".end"]) + "\n"


def bench_body(name):
    """A bench deck's lines between its title and its .end, with $ROOT and relative includes filled in."""
    lines = flatten(ROOT / "benches" / name).splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise measure.MeasurementError(f"benches/{name} does not end in .end")
    return "\n".join(lines[:-1])


def figures(text, names, source):
    """The named figures from a log, each one there and finite."""
    values = measure.read_values(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasurementError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise measure.MeasurementError(f"{source} printed {', '.join(bad)} as no finite number")
    return {name: values[name] for name in names}


def ratio(values):
    """Cs over Cf, the mean of the two sides."""
    for name in SIDES:
        if not 200 < values[f"{name}_ff"] < 400:
            raise measure.MeasurementError(f"{name} reads {values[name + '_ff']} fF, not near 300 fF")
    return 0.5 * (values["cs_p_ff"] / values["cf_p_ff"] + values["cs_n_ff"] / values["cf_n_ff"])


def decision_fit(steps, ratio):
    """Gain and offset of each decision from the two amplify steps that took it:
        ideal = (1 + Cs/Cf) held - (Cs/Cf) d Vref
        gain_d = (kept_b - kept_a) / (ideal_b - ideal_a)
        offset_d = kept_a - gain_d ideal_a
    Vref is the model's nominal 0.8 V, so the reference's own drop at the pins goes into offset_d."""
    taken = {-1: [], 0: [], 1: []}
    for step in STEPS:
        decision = steps[f"decision_{step}"]
        if decision not in taken:
            raise measure.MeasurementError(f"step {step} took decision {decision}, not -1, 0 or +1")
        held, kept = steps[f"held_{step}"], steps[f"kept_{step}"]
        ideal = (1 + ratio) * held - ratio * decision * VREF
        taken[int(decision)].append((held, ideal, kept))

    gain, offset = {}, {}
    for decision, levels in taken.items():
        if len(levels) != 2:
            raise measure.MeasurementError(f"decision {decision} was taken in {len(levels)} steps, not two")
        (held_a, ideal_a, kept_a), (held_b, ideal_b, kept_b) = levels
        if abs(held_b - held_a) < LEVEL_SPREAD:
            raise measure.MeasurementError(f"decision {decision} held {held_a:.3f} V and {held_b:.3f} V, "
                                           f"less than {LEVEL_SPREAD} V apart")
        gain[decision] = (kept_b - kept_a) / (ideal_b - ideal_a)
        offset[decision] = kept_a - gain[decision] * ideal_a
    return gain, offset


def stage_parameters(steps, capacitors):
    """Gain and offset of each decision from the step deck, with that deck's own capacitor ratio in
    the ideal residue, so that the capacitor deck alone sets Cs/Cf in the model."""
    gain, offset = decision_fit(steps, ratio(steps))
    for decision in gain:
        if not 0.9 < gain[decision] < 1.1 or abs(offset[decision]) > 0.02:
            raise measure.MeasurementError(f"step d = {decision}: gain {gain[decision]:.4g} and offset "
                                           f"{offset[decision] * 1e3:.3g} mV are outside any working stage")
    return ratio(capacitors), gain, offset


STEP_NAMES = [f"{kind}_{step}" for step in STEPS for kind in ("held", "kept", "decision")] + [
    "kept_gain_error_pct", "kept_offset_mv"]


class Runner:
    """Runs each block deck once in the run folder and keeps its figures."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = header or os.environ["SIGNOFF_HEADER"]
        self.netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))

    def run(self, name, title, body, names):
        deck = f"block_{name}.sp"
        (self.folder / deck).write_text(compose(title, body, self.header, self.netlist))
        text = ngspice.run(self.folder, deck, f"block_{name}.log")
        if text is None:
            raise measure.MeasurementError(f"the {name} deck failed")
        return figures(text, names, f"the {name} deck")

    def capacitors(self):
        body = CAPACITOR_DECK.format(capacitors=mdac_capacitors(), echoes=capacitance_echoes(""))
        return self.run("capacitors", "Cs and Cf of the MDAC under the run's mismatch", body,
                        [f"{name}_ff" for name in SIDES])

    def comparator(self):
        values = self.run("comparator", "Sub-ADC comparator offsets for the model", bench_body("comparator.sp"),
                          ["offset_mv", "offset_lo_mv", "threshold_error_v"])
        return values["offset_mv"] * 1e-3, values["offset_lo_mv"] * 1e-3

    def steps(self):
        # the echoes run before the batch analysis, so the deck's own capacitors cost no extra run
        body = bench_body("mdac_steps.sp") + "\n.control\n" + capacitance_echoes("xmdac.") + "\n.endc"
        return self.run("steps", "MDAC residue kept after each amplify step for the model", body,
                        STEP_NAMES + [f"{name}_ff" for name in SIDES])

    def psrr(self):
        values = self.run("psrr", "MDAC supply rejection in hold for the model", bench_body("mdac_psrr.sp"),
                          ["psrr_db", "held_v"])
        if abs(values["held_v"] - 0.4) > 0.02:
            raise measure.MeasurementError(f"the supply rejection deck held {values['held_v']} V, not 0.4 V")
        return values["psrr_db"]

    def noise(self):
        values = self.run("noise", "MDAC output noise in hold for the model", bench_body("mdac_noise.sp"),
                          ["hold_noise_uv", "hold_density_min", "hold_ocm_v", "hold_odiff_v"])
        if values["hold_noise_uv"] <= 0 or values["hold_density_min"] <= 0:
            raise measure.MeasurementError("the noise deck gave a noise that is not positive")
        if abs(values["hold_ocm_v"] - 0.9) > 0.05 or abs(values["hold_odiff_v"]) > 0.05:
            raise measure.MeasurementError("the noise deck's operating point is not the hold state")
        return values["hold_noise_uv"] * 1e-6

    def parameters(self, ripple=True, noise=True):
        """Every block figure the model takes, from this corner and sample. Returns the parameters and the
        figures as measured. Without noise the model is static, as a transient run is."""
        capacitors = self.capacitors()
        offset_hi, offset_lo = self.comparator()
        steps = self.steps()
        cs_over_cf, gain, offset = stage_parameters(steps, capacitors)
        ota_noise = self.noise() if noise else 0.0
        psrr = self.psrr() if ripple else math.inf
        mean = {side: 0.5 * (capacitors[f"{side}_p_ff"] + capacitors[f"{side}_n_ff"]) * 1e-15 for side in ("cs", "cf")}
        parameters = Parameters(cs_over_cf=cs_over_cf, gain=gain, offset=offset, offset_hi=offset_hi,
                                offset_lo=offset_lo, cs=mean["cs"], cf=mean["cf"], temp_c=self.temp_c,
                                ota_noise_v=ota_noise, thermal_noise=noise, psrr_db=psrr)
        measured = {"kept_gain_error_pct": steps["kept_gain_error_pct"], "kept_offset_mv": steps["kept_offset_mv"]}
        if noise:
            measured["hold_noise_uv"] = ota_noise * 1e6
        if ripple:
            measured["psrr_db"] = psrr
        return parameters, measured
