# Timvra datasheet

Timvra is an 8-bit cyclic ADC hard macro for SKY130. It converts a differential input of 1.6 Vpp full scale at 500
kS/s from a 4 MHz clock, or at 125 kS/s from a 1 MHz clock with a quarter of the bias current when the speed pin is
low. It runs from one shared 1.8 V rail (1.62 V to 1.98 V) over -20 C to 105 C, and it is meant for on-die voltage
and thermal-diode telemetry beside switching core logic.

A single MDAC does the whole conversion. It samples the input on its capacitors, then amplifies its own residue
seven times, and two StrongARM comparators at plus and minus a quarter of the reference take a 1.5-bit decision
after each step. A sequencer adds the eight decisions into the code, and the overlap between steps corrects
comparator offsets up to a quarter of the reference. The MDAC's amplifier is a two-stage Miller OTA with adaptive
bias. A replica sense pair raises the first-stage tail only while the differential input is large, so the amplifier
slews fast while its quiescent current stays low. Switched-capacitor common-mode feedback holds the outputs at vcm,
and the OTA is preset to its quiescent point in every sample phase, so each conversion starts from the same state.

## Pins

| Pin | Direction | Level | Source in the testbenches | Function |
|---|---|---|---|---|
| vdda, vssa, vddd, vssd | supply | 1.62 V to 1.98 V | 1 Ohm | analog and digital supply and ground, joined outside the macro to the shared 1.8 V rail |
| vinp, vinn | in | 0.5 V to 1.3 V, common mode 0.9 V within 50 mV | 1 kOhm per side | differential input, full scale vinp - vinn = -0.8 V to +0.8 V |
| vrefp, vrefn | in | 1.3 V and 0.5 V | 100 Ohm each | references, 4 pF of MIM decoupling inside the macro on each |
| vcm | in | 0.9 V | 100 Ohm | common-mode reference, 4 pF of MIM decoupling inside the macro |
| ibias | in | 10 uA into the pin | 10 uA with 10 MOhm in parallel | bias current for the whole macro |
| clk | in | CMOS, 4 MHz or 1 MHz, 50% duty | 50 Ohm, 1 ns edges | conversion clock, sixteen phases per conversion |
| speed | in | CMOS | 50 Ohm | high for fast mode (4 MHz), low for slow mode (1 MHz, a quarter of the bias) |
| rst_n | in | CMOS | 50 Ohm | asynchronous reset, active low, released synchronously |
| code0 to code7 | out | CMOS | | conversion result, offset binary, 128 at mid-scale |
| valid | out | CMOS | | high for one clock period when a new code is out |

One LSB is 6.25 mV of differential input. The reference, common-mode and bias sources must be able to recharge the
internal decoupling between phases, and the figures below hold for the source impedances in the table.

## Operating conditions

| Quantity | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply | 1.62 V | 1.8 V | 1.98 V |
| Junction temperature | -20 C | 27 C | 105 C |
| Clock, fast mode (speed high) | | 4 MHz | |
| Clock, slow mode (speed low) | | 1 MHz | |
| Bias current into ibias | | 10 uA | |
| Input common mode | 0.85 V | 0.9 V | 0.95 V |

The figures were simulated at four corners: typical (tt, 1.8 V, 27 C), ss at 1.62 V and -20 C or 105 C with high
passives (ss_cold, ss_hot), and ff at 1.98 V and -20 C with low passives (ff_cold). The crossing configuration adds
the other combinations that the ranges allow, for example ff at 105 C and 1.62 V.

## Conversion timing

A conversion takes eight clock periods. Each clock period holds an even phase (clk high) and an odd phase (clk
low), so a conversion has sixteen phases, P0 to P15. The input is sampled in the first period (P0 and P1). In each
of the seven following periods the output is held and resampled on Cs in the even phase, and the residue is
amplified in the odd phase (P3, P5 and so on to P15). The
comparators decide in the short window after the early odd phase has lifted the sampling capacitor off the summing
node, and the sequencer takes each decision on the next falling edge. The code of a conversion is registered on the
falling clock edge in the first period of the next conversion, and valid is high from that edge for one clock
period. Sample code on the rising edge while valid is high.

| Quantity | Fast mode | Slow mode |
|---|---|---|
| Clock | 4 MHz | 1 MHz |
| Conversion rate | 500 kS/s | 125 kS/s |
| Sample phases (P0, P1) | 250 ns | 1 us |
| One amplify phase | 125 ns | 500 ns |
| Code out after the rising edge that starts its sample | 8.5 clock periods (2.125 us) | 8.5 clock periods (8.5 us) |
| First code after rst_n is released | within 11.5 clock periods (2.9 us) | within 11.5 clock periods (11.5 us) |

While rst_n is low the MDAC keeps sampling, so the OTA preset acts all through reset. The first conversion starts
at the third rising clock edge after the release, and its code is already right. The first conversion after a
change of the speed pin is also right, so a speed change needs no idle conversion.

## Results

Every row of the specification and every row that the project adds is listed below with its worst figure over the
row's corners, modes and mismatch samples, against the specification's limit. The source says what was simulated: the OTA's extracted layout with the
other blocks as schematics (extracted OTA), schematics alone, the behavioural model, the RTL, or the routed
sequencer. Each figure is the row of the same name in `build/signoff/timvra/spec/table.md` after `signoff run
signoff/timvra.toml`, which gives the worst figure and where it occurred.

### Converter

From `signoff run signoff/timvra.toml` in the clean-clone CI run on commit 7ae9bfb at the four corners, the OTA
extracted and the other blocks as schematics. The model rows run the behavioural model with parameters from block
simulations at the same corner and mismatch sample. Rows marked own are the project's.

| Row | Figure | Limit | Margin | Worst at | Source |
|---|---|---|---|---|---|
| ota_gain | 70.13 dB | at least 66 dB | 4.13 dB | ss_hot, fast mode | extracted OTA |
| tail_boost | 3.66 | at least 3 | 0.659 | ss_cold, fast mode | extracted OTA |
| pm_quiescent | 78.64 deg | at least 55 deg | 23.64 deg | ff_cold, fast mode | extracted OTA |
| pm_boosted | 61.38 deg | at least 55 deg | 6.38 deg | ff_cold, fast mode | extracted OTA |
| pm_common_mode | 70.09 deg | at least 55 deg | 15.09 deg | tt, fast mode | extracted OTA |
| startup_cm | 17.77 mV | at most 30 mV | 12.23 mV | ss_cold | extracted OTA |
| startup_tail | 0.617 % | at most 10 % | 9.38 % | ss_hot | extracted OTA |
| mdac_settling | 0.0268 % | at most 0.1 % | 0.0732 % | ss_hot | extracted OTA |
| mdac_psrr | 53.72 dB | at least 40 dB | 13.72 dB | ss_hot, mismatch sample 3 | extracted OTA |
| dc_fast | 0 LSB | at most 2 LSB | 2 LSB | tt | extracted OTA |
| dc_fast_typical | 0 LSB | at most 1 LSB | 1 LSB | tt | extracted OTA |
| dc_slow_typical | 0 LSB | at most 1 LSB | 1 LSB | tt | extracted OTA |
| dc_fast_mismatch | 0 LSB | at most 2 LSB | 2 LSB | tt, mismatch sample 4 | extracted OTA |
| offset (stretch) | 1 LSB | -128 to 128 LSB | 127.0 LSB | tt, mismatch sample 2 | extracted OTA |
| power_fast | 0.583 mW | at most 1.4 mW | 0.817 mW | tt | extracted OTA |
| power_slow | 0.171 mW | at most 0.4 mW | 0.229 mW | tt | extracted OTA |
| model_agreement | 0 LSB | at most 1 LSB | 1 LSB | tt | model against extracted OTA |
| sndr | 49.33 dB | at least 45 dB | 4.33 dB | ss_hot | model |
| sndr_mismatch | 49.26 dB | at least 45 dB | 4.26 dB | tt, mismatch sample 1 | model |
| sndr_ripple (stretch) | 49.33 dB | at least 47 dB | 2.33 dB | ss_hot | model |
| logic_bench | 0 | at most 0 | 0 | tt | RTL in Icarus |
| logic_reset | 0 | at most 0 | 0 | tt | RTL in Icarus |
| flow_drc | 0 | at most 0 | 0 | tt | routed sequencer |
| flow_setup_slow | 0.823 ns | at least 0 ns | 0.823 ns | tt | routed sequencer |
| flow_hold_slow | 0.259 ns | at least 0 ns | 0.259 ns | tt | routed sequencer |
| flow_setup_fast | 0.823 ns | at least 0 ns | 0.823 ns | tt | routed sequencer |
| flow_hold_fast | 0.176 ns | at least 0 ns | 0.176 ns | tt | routed sequencer |
| speed_change (own) | 0 LSB | at most 2 LSB | 2 LSB | tt | extracted OTA |
| restart_code (own) | 0 LSB | at most 1 LSB | 1 LSB | tt, fast mode | extracted OTA |
| model_agreement_samples (stretch) (own) | 1 LSB | at most 1 LSB | 0 LSB | tt, mismatch sample 4 | model against extracted OTA |
| mdac_kept (own) | 0.0778 % | at most 0.2 % | 0.122 % | ss_hot | extracted OTA |
| mdac_kept_slow (own) | 0.0715 % | at most 0.2 % | 0.128 % | ss_cold, slow mode | extracted OTA |
| cm_excursion (own) | 21.06 mV | at most 50 mV | 28.94 mV | ss_hot | extracted OTA |
| switch_stress (own) | -0.08 V | at least 0 V | missed by 0.08 V | ss_cold | schematic |
| switch_stress_settled (own) | 0 V | at least 0 V | 0 V | ff_cold | schematic |
| comparator_threshold (own) | 0.08 V | at most 0.1 V | 0.02 V | ss_cold | schematic |
| comparator_offset (own) | 8.54 mV | at most 10 mV | 1.46 mV | tt, sigma of 8 samples | schematic |

The five DC points read 8, 68, 128, 188 and 248 at every corner in fast mode and at tt in slow mode, which are the
ideal codes, and the model gives the same codes. Mismatch samples 2 and 4 read one code high throughout. The SNDR
is that of a -0.5 dBFS sine of 1201 cycles in 4096 samples at 500 kS/s, where an ideal 8-bit quantiser gives
49.4 dB. Its noise is an estimate that holds the exact kT/C of Cf and of every resampling of Cs and the OTA's
output noise in hold. The ripple of sndr_ripple (50 mV) runs at 1.0404 MHz, because a ripple at exactly 1 MHz is
twice the conversion rate and aliases to DC. mdac_kept and mdac_kept_slow are the gain error of each decision's
kept residue, fitted from two residue levels, and the offsets of 0.58 to 0.70 mV printed beside them enter the
model as offsets. restart_code is the first code after reset from a bad state (outputs at opposite rails, boost
and common-mode feedback nodes charged). One row is not met and stays open on the pending list, out of reach after
nine recorded variants: at its enable edges the bootstrapped switch still sees up to 80 mV above the supply for
under 100 ps, the Miller step of the inverters that drive its gates.

### Drawn OTA

From `signoff run signoff/ota.toml` in the clean-clone CI run on commit 7ae9bfb, extracted layout, the bench
current (20 uA fast, 5 uA slow) into ib in place of the bias mirror. DRC (KLayout and Magic) has no violation, and
LVS (Magic and netgen) matches 96 devices and 16 ports. The cell is 29666 um2 with 1725 fF of extracted wiring
capacitance, drawn as a mirror image about its axis.

| Row | Figure | Limit | Margin | Worst at | Source |
|---|---|---|---|---|---|
| ota_gain | 70.13 dB | at least 66 dB | 4.13 dB | ss_hot, fast mode | extracted OTA |

### Crossings

From `signoff run signoff/crossing.toml` in the clean-clone CI run on commit 7ae9bfb, the OTA extracted and the other
blocks as schematics, at the crossings of the ranges: slow and cold with high and with low passives, fast and hot
at both supplies, and passives against transistors.

| Row | Figure | Limit | Margin | Worst at | Source |
|---|---|---|---|---|---|
| ota_gain | 68.79 dB | at least 66 dB | 2.79 dB | ff_hot_low, slow mode | extracted OTA, other blocks schematic |
| pm_quiescent | 75.22 deg | at least 55 deg | 20.22 deg | ff_hot_low, fast mode | extracted OTA, other blocks schematic |
| pm_boosted | 62.31 deg | at least 55 deg | 7.31 deg | ff_hot_high, slow mode | extracted OTA, other blocks schematic |
| pm_common_mode | 66.97 deg | at least 55 deg | 11.97 deg | ss_hot_rc_low, fast mode | extracted OTA, other blocks schematic |
| pair_headroom | 0.492 V | at least 0.15 V | 0.342 V | ss_cold, fast mode | extracted OTA, other blocks schematic |
| tgate_vcm | 836.5 Ohm | at most 1000 Ohm | 163.5 Ohm | ss_cold_rc_low | extracted OTA, other blocks schematic |
| bootstrap_stress | -0.08 V | at least 0 V | missed by 0.08 V | ss_cold | extracted OTA, other blocks schematic |
| bootstrap_stress_settled | 0 V | at least 0 V | 0 V | ff_cold_rc_high | extracted OTA, other blocks schematic |
| comparator_threshold | 0.08 V | at most 0.1 V | 0.02 V | ss_cold_rc_low | extracted OTA, other blocks schematic |
| comparator_decision | 1.39 ns | at most 2.2 ns | 0.81 ns | ss_cold_rc_low | extracted OTA, other blocks schematic |
| ladder_taps | 0.0479 mV | at most 5 mV | 4.95 mV | ss_cold_rc_low | extracted OTA, other blocks schematic |
| ladder_resistance | 417.6 kOhm | at least 400 kOhm | 17.62 kOhm | ss_cold_rc_low | extracted OTA, other blocks schematic |
| bias_fast | 0.976 | 0.85 to 1.15 | 0.126 | ss_cold_rc_low | extracted OTA, other blocks schematic |
| bias_slow | 1.05 | 0.85 to 1.15 | 0.103 | ff_hot_high | extracted OTA, other blocks schematic |
| bias_fast_slow | 3.86 | 3.8 to 4.2 | 0.0593 | ff_hot_high | extracted OTA, other blocks schematic |
| phase_gap | 1.48 ns | at least 1 ns | 0.479 ns | ff_cold_rc_high | extracted OTA, other blocks schematic |
| early_advance | 0.738 ns | at least 0.5 ns | 0.238 ns | ff_cold_rc_high | extracted OTA, other blocks schematic |
| enable_glitches | 0 | at most 0 | 0 | tt | extracted OTA, other blocks schematic |
| enable_separation | 0.42 ns | at least 0 ns | 0.42 ns | ff_cold_rc_high | extracted OTA, other blocks schematic |
| mdac_settling | 0.0199 % | at most 0.1 % | 0.0801 % | ss_cold | extracted OTA, other blocks schematic |
| mdac_cm_excursion | 21.99 mV | at most 50 mV | 28.01 mV | ss_cold_rc_low | extracted OTA, other blocks schematic |
| mdac_kept | 0.0984 % | at most 0.2 % | 0.102 % | ff_hot_low | extracted OTA, other blocks schematic |

bootstrap_stress is the crossing copy of switch_stress and stays open for the same reason.

## Plots

`make datasheet` draws the plots below with `doc/plots.py` and the schematic picture with `xschem/ota_png.py`.
Each plot names the run that made it in its title.

### OTA gain and phase

![OTA gain and phase at tt](ota_bode.png)

The ota_gain deck of `signoff sim signoff/ota.toml ota_gain --corner tt` on the extracted OTA, with its single AC
point replaced by a sweep. The loads are those of the MDAC in hold (Cs to vcm, Cf across, the comparator gates),
and ib is fed from the bench current in both modes. Note that this is the OTA's own transfer at its input pins, so
the phase at 0 dB is not the phase margin. The pm rows measure the loop in the MDAC's feedback configurations,
whose feedback factor of 0.43 to 0.75 puts the crossover lower.

### MDAC settling

![MDAC settling in one amplify phase](mdac_settling.png)

The mdac_settle deck of `signoff sim signoff/timvra.toml mdac_settle --corner tt --at speed=1`, fast mode,
extracted OTA (the mirror-drawn layout of this release), with the real sub-ADC. The amplify phase is held for 625 ns so that the residue has a final value,
and the error is taken against the value at 600 ns, as the mdac_settling row does at 80 ns.

### Adaptive bias in an amplify step

![First-stage tail current and residue through the worst amplify step at ss_hot](boost.png)

The mdac_settle deck of `signoff sim signoff/timvra.toml mdac_settle --corner ss_hot --at speed=1`, fast mode,
extracted OTA, rerun with the tail devices' currents saved, through the worse of its two reference steps. The
boost lifts the tail by under a tenth of its quiescent current in this step and decays over more than 150 ns, so
the quiescent bias, not the boost, does the slewing in this release.

### Power

![Power in both modes at tt](power.png)

The OTA's bars are the supply current of the ota_gain deck at its operating point at tt, which includes the current
into ib. The converter's bars are the power_fast and power_slow rows of `signoff run signoff/timvra.toml` in the
clean-clone CI run on commit 8fbc873 (0.583 mW and 0.171 mW, the same to three digits in the run on 7ae9bfb), drawn with `TIMVRA_VALUES` pointing at that run's
`spec/values.csv`.

### OTA layout

![OTA layout](ota_layout.png)

Drawn by `layout/ota_png.py` from `build/layout/ota.gds`. The block is a mirror image about its vertical axis. The
input pair is common-centroid with dummies, and so is the tail with the boost devices that join it.

### OTA schematic

![OTA schematic](ota_schematic.png)

Drawn by `xschem/ota_png.py` from `xschem/ota.sch`. The first and second stages are at the top, the bias, nulling
resistor bias, adaptive bias, SC CMFB and preset below them, and each device carries the reason for its size beside
it.

### Model DNL and INL

![Model DNL and INL at tt](model_dnl_inl.png)

The behavioural model at tt, nominal, from the model bench of `signoff run signoff/timvra.toml` in the clean-clone
CI run on commit 8fbc873, with its parameters from that run's block simulations (extracted OTA), drawn with
`TIMVRA_MODEL_RUN` pointing at that run's `spec/model/tt`. The ramp has 64 points a
code and no noise. The INL is the running sum of the DNL with no end-point fit, so its slope is the gain error of
the residue steps (0.30 LSB over the range), and the largest DNL is 0.05 LSB.

### Model spectrum

![Model output spectrum at tt](model_spectrum.png)

The same run's -0.5 dBFS sine, 1201 cycles in 4096 samples at 500 kS/s, with the noise estimate in it. The SNDR
is 49.26 dB there against 49.4 dB for an ideal 8-bit quantiser.
