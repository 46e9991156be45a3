# Timvra

Timvra is an 8-bit cyclic ADC hard macro for SKY130 that digitises on-die voltage and thermal-diode telemetry
beside switching core logic. It converts a 1.6 Vpp differential input at 500 kS/s from a 4 MHz clock, or at
125 kS/s from 1 MHz with a quarter of the bias current when the speed pin is low, from a shared 1.8 V rail
(1.62 V to 1.98 V) over -20 C to 105 C.

One MDAC does all the work. It samples the input, then amplifies its own residue seven times, and two StrongARM
comparators at plus and minus a quarter of the reference take a 1.5-bit decision after each step. Its amplifier
is a fully differential two-stage Miller OTA with adaptive bias: a replica sense pair and two cross-connected
current subtractors raise the first-stage tail while the differential input is large, so the MDAC slews fast
while the quiescent current stays low. Switched-capacitor common-mode feedback holds the outputs at 0.9 V, and
in every sample phase the OTA is preset to its quiescent point, so each conversion starts balanced. The
comparators decide in the short window after the early odd phase has taken the sampling capacitor off the
summing node. A SystemVerilog sequencer counts the phases, registers every switch qualifier on the edge that
starts its phase, and adds the eight decisions into the code. The OTA is drawn in Magic, and the converter's
rows simulate its extracted netlist.

```
            vinp, vinn            vrefp  vcm  vrefn            ibias   speed
                |                     |                            |       |
   +------------v---------------------v-------+            +------v-------v--+
   | MDAC: Cs, Cf per side (cap_mim_m3_1)     |<-----------| bias_mirror      |
   | bootstrapped input, flip and resample    |            +------------------+
   | switches, transmission-gate references   |
   | ota: adaptive bias, SC CMFB, Miller      |--- outp, outn ---+
   +------------^-------------------^---------+                  |
                | switch enables    | phases            +--------v---------+
   +------------+-------------------+------+            | sub_adc: two     |
   | switch_drivers (kit cells)            |            | StrongARM, +-Vr/4|
   | phase_generator (non-overlapping)     |            | threshold_ladder |
   +------------^---------------^----------+            +--------+---------+
                | clk           | qualifiers                     | hi, lo
                |        +------+--------------------------------v---+
   clk ---------+------->| timvra_sequencer (SystemVerilog)          |--> code[7:0], valid
   rst_n --------------->| phase count, decisions, 1.5-bit sum       |
                         +-------------------------------------------+
```

## Results

Every row of the specification, from `signoff run signoff/timvra.toml` in the clean-clone CI run on commit 8fbc873
over the four locked corners (tt; ss at 1.62 V and -20 C or 105 C; ff at 1.98 V and -20 C), both speed modes where
the row asks for them. The figure is the worst one over the row's corners, modes and mismatch samples. Every
transistor row simulates the OTA's extracted layout, and the other blocks as schematics with estimated wire loads.
The model rows run the behavioural model with parameters from block simulations (extracted OTA) at the same corner
and sample. Where a row moved by more than a tenth of its margin against the schematic, the schematic figure from
`signoff sim --schematic` stands beside it (commit 8fbc873 for the MDAC and start-up rows, 6395f59 for the OTA's
own rows, whose circuit has not changed since; the converter was not run on the schematic).

| Row | Figure | Limit | Margin | Worst at | Source | Schematic |
|---|---|---|---|---|---|---|
| ota_gain | 70.14 dB | at least 66 dB | 4.14 dB | ss_hot, speed 1 | extracted OTA |  |
| tail_boost | 3.66 | at least 3 | 0.66 | ss_cold, speed 1 | extracted OTA |  |
| pm_quiescent | 79.1 deg | at least 55 deg | 24.1 deg | ff_cold, speed 1 | extracted OTA | 82.9 deg (ff_cold, speed 1) |
| pm_boosted | 61.7 deg | at least 55 deg | 6.7 deg | ff_cold, speed 1 | extracted OTA | 64.6 deg (ff_cold, speed 1) |
| pm_common_mode | 70.1 deg | at least 55 deg | 15.1 deg | tt, speed 1 | extracted OTA | 74.0 deg (tt, speed 1) |
| startup_cm | 16.8 mV | at most 30 mV | 13.2 mV | ss_cold | extracted OTA | |
| startup_tail | 0.62 % | at most 10 % | 9.38 % | ss_hot | extracted OTA |  |
| mdac_settling | 0.084 % | at most 0.1 % | 0.016 % | ff_cold | extracted OTA | 0.024 % (ss_hot) |
| mdac_psrr | 52.3 dB | at least 40 dB | 12.3 dB | ss_hot, mismatch sample 4 | extracted OTA | 57.2 dB (ss_hot, 2 samples a corner) |
| dc_fast | 0 LSB | at most 2 LSB | 2 LSB | every corner | extracted OTA | |
| dc_fast_typical | 0 LSB | at most 1 LSB | 1 LSB | tt | extracted OTA | |
| dc_slow_typical | 0 LSB | at most 1 LSB | 1 LSB | tt | extracted OTA | |
| dc_fast_mismatch | 0 LSB | at most 2 LSB | 2 LSB | tt, every mismatch sample | extracted OTA | |
| offset (reported) | -1 to 0 LSB | within 128 LSB | 127 LSB | tt, mismatch sample 3 | extracted OTA | |
| power_fast | 0.583 mW | at most 1.4 mW | 0.817 mW | tt | extracted OTA | |
| power_slow | 0.171 mW | at most 0.4 mW | 0.229 mW | tt | extracted OTA | |
| model_agreement | 0 LSB | at most 1 LSB | 1 LSB | every corner | model against extracted OTA | |
| sndr | 49.24 dB | at least 45 dB | 4.24 dB | ss_hot | model | |
| sndr_mismatch | 46.24 dB | at least 45 dB | 1.24 dB | tt, mismatch sample 4 | model | |
| sndr_ripple (stretch) | 49.25 dB | at least 47 dB | 2.25 dB | ss_hot | model | |
| logic_bench | 0 failures | 0 | 0 | | RTL in Icarus | |
| logic_reset | 0 unknowns | 0 | 0 | | RTL in Icarus | |
| flow_drc | 0 | 0 | 0 | | routed sequencer, stock OpenROAD flow | |
| flow_setup_slow | 0.823 ns | at least 0 ns | 0.823 ns | ss_n40C_1v60 | routed sequencer | |
| flow_hold_slow | 0.259 ns | at least 0 ns | 0.259 ns | ss_n40C_1v60 | routed sequencer | |
| flow_setup_fast | 0.823 ns | at least 0 ns | 0.823 ns | ff_n40C_1v95 | routed sequencer | |
| flow_hold_fast | 0.177 ns | at least 0 ns | 0.177 ns | ff_n40C_1v95 | routed sequencer | |

The five DC points read 8, 68, 128, 188 and 248 at every corner in fast mode and at tt in slow mode, the ideal
codes, and the first conversion after reset is one of them. With mismatch, sample 3 reads 7, 67, 127, 187 and
247, one code of offset and no other error, and the other three samples read the ideal codes. The model gives the same five codes as the transistors at every corner. Its SNDR is for a -0.5 dBFS sine of 1201 cycles in 4096 samples at 500 kS/s, and the ideal 8-bit
quantiser gives 49.4 dB there. The noise in it is an estimate (the exact kT/C of Cf and of every resampling of
Cs, and the OTA's output noise in hold from `.noise`). The supply ripple of sndr_ripple runs at 1.0404 MHz and
not at exactly 1 MHz, because 1 MHz is twice the conversion rate and would alias to DC, where it only moves the
offset. The slow-corner setup slack is against the output budget of that corner's non-overlap gap (3.08 ns), and
the fast one against 1.48 ns.

The project's own rows, from the same run, cover the repairs of the first landing's review:

| Row | Figure | Limit | Margin | Worst at | Source | Schematic |
|---|---|---|---|---|---|---|
| speed_change | 0 LSB | at most 2 LSB | 2 LSB | tt and ss_cold | extracted OTA | |
| mdac_kept | 0.153 % | at most 0.2 % | 0.047 % | ss_hot | extracted OTA | 0.145 % (ss_hot) |
| mdac_kept_slow | 0.114 % | at most 0.2 % | 0.086 % | ss_hot | extracted OTA | 0.126 % (ss_hot) |
| cm_excursion | 30.7 mV | at most 50 mV | 19.3 mV | ss_hot | extracted OTA | 22.8 mV (ss_hot) |
| switch_stress | -0.080 V | at least 0 V | missed by 0.080 V, pending | ss_cold | schematic | |
| switch_stress_settled | 0 V | at least 0 V | 0 V | every corner | schematic | |
| comparator_threshold | 0.080 V | at most 0.1 V | 0.020 V | ss_cold | schematic | |
| comparator_offset | 8.54 mV sigma | at most 10 mV | 1.46 mV | tt, 8 samples | schematic | |

The mdac_kept figures above are those of the settling deck, gain and offset together at one residue level.
Both rows now judge the gain of each decision fitted from two residue levels of the step deck (mdac_steps, one
conversion in converter timing), with each decision's offset printed beside it. The new deck has been run at tt
only (`signoff sim`, extracted OTA):

| Row | Gain error | Offsets (d = +1, -1, 0) | Limit |
|---|---|---|---|
| mdac_kept | 0.067 % | +0.37, -0.36, -0.02 mV | at most 0.2 % |
| mdac_kept_slow | 0.071 % | +0.42, -0.40, -0.02 mV | at most 0.2 % |

The model takes the same fit, so a constant error of the kept residue stays an offset in the model (design
notes, Behavioural model). The model's block decks draw their own mismatch at a sample's seed, not the
converter's, so model_agreement is held at the nominal corners, and model_agreement_samples prints the same
comparison at the four samples with both sides' Cs/Cf beside it. In the clean-clone CI run on 41d05f6 sample 3
read 7, 67, 127, 187 and 247 on the transistors and 9, 68, 128, 188 and 248 in the model, before the offset
term.

Every row that is not met is listed in `signoff/pending` with its best figure. switch_stress and its crossing
row bootstrap_stress carry `out_of_reach` with the records of nine variants of the switch in `signoff/attempts/`,
so they stay printed and pending as unmet rows that may stand at a release. The planted faults are caught:
one_sided_boost by tail_boost, short_sampling_capacitor (both Cs 8% small) by sndr, negative_weight_shift by the
sequencer's testbench, and crossed_input_pair by the OTA's LVS. The datasheet is `doc/datasheet.md`.

## The drawn OTA

`layout/ota.tcl` draws the whole OTA in Magic from the kit's device generators, in rows of devices with a routing
channel under each row and metal3 trunks at the sides. The input pair is common-centroid with dummies
(dummy A B B A dummy), and so is the tail with the boost devices that join it (dummy A B A B T B A B A dummy), and
guard rings keep the clocked CMFB and preset switches apart from the pair.

The block is drawn as a mirror image about its vertical axis, with the outp half on the left. Each row sits in
slots that are symmetric about the axis, and the devices of the right half are strapped as mirror images. A net
of a pair (inp and inn, v1n and v1p, outp and outn, and so on) has the same channel track and the same trunk
position as its partner on the other side, so both see the same neighbours. A net shared by the halves (ctrl, rzg,
ib, vcm, the supplies) has a trunk on each side and spans each channel symmetrically. Where a pair reaches both
halves of one row (the input pair, the tail row, the sink boost devices and the sense subtractor), each of its nets
gets its own track across that row, next to the devices and ahead of a vss shield, and the trunk on its own half
only. A net that lies in a single row (inp, inn, senp, senn, the clocks) has no trunk, and its port label sits on
its track.

![OTA layout](doc/ota_layout.png)

`signoff run signoff/ota.toml` on commit 2ea2c39 ends in SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS, Magic and netgen | 96 devices and 16 ports match |
| ota_gain on the extracted netlist, both modes | 70.13 dB at worst (ss_hot, speed 1) against at least 66 dB, margin 4.13 dB |
| area, wiring | 29666 um2, 1725 fF of extracted wiring capacitance |
| planted fault crossed_input_pair | caught by LVS |

With this layout `signoff sim signoff/timvra.toml mdac_settle` (fast mode, extracted OTA) reads mdac_settling
0.0018% at tt and 0.0057% at ff_cold, and mdac_kept 0.132% and 0.134%. The first mirrored layout (commit 9dd4ef3)
read 0.178% and 0.198%, because its boost nodes difa and difb coupled 1.07 fF each into the opposite summing node.
The floorplan before it (commit 41d05f6) read 0.0775% at tt, with the halves wired unequally. The design notes give
the couplings of all three and the runs that found the cause.

The OTA bench of this configuration feeds the ib pin from the bench's own current source (20 uA fast, 5 uA slow)
in place of the bias mirror, which is not drawn. The first floorplan extracted 1671 fF, and with it in the
converter configuration mdac_psrr fell to 29.3 dB. The design notes keep that case.

## Crossings

`signoff run signoff/crossing.toml` (clean-clone CI on commit 8fbc873, schematic) runs each block's short bench at the crossings of
the specification's ranges: slow and cold (ss, 1.62 V, -20 C, with high and with low passives), fast and hot at
both supplies (ff, 105 C, 1.62 V and 1.98 V), and passives against transistors (ss at 1.62 V and 105 C with low
passives, ff at 1.98 V and -20 C with high passives).

| Row | Figure | Limit | Margin | Worst at |
|---|---|---|---|---|
| ota_gain | 68.82 dB | at least 66 dB | 2.82 dB | ff_hot_low, speed 0 |
| pm_quiescent | 78.8 deg | at least 55 deg | 23.8 deg | ff_hot_low, speed 1 |
| pm_boosted | 64.5 deg | at least 55 deg | 9.5 deg | ff_hot_high, speed 0 |
| pm_common_mode | 71.1 deg | at least 55 deg | 16.1 deg | ss_hot_rc_low, speed 1 |
| pair_headroom | 0.492 V | at least 0.15 V | 0.342 V | ss_cold, speed 1 |
| tgate_vcm | 837 Ohm | at most 1 kOhm | 163 Ohm | ss_cold |
| bootstrap_stress | -0.080 V | at least 0 V | missed, pending | ss_cold |
| bootstrap_stress_settled | 0 V | at least 0 V | 0 V | every corner |
| comparator_threshold | 0.080 V | at most 0.1 V | 0.020 V | ss_cold |
| comparator_decision | 1.39 ns | at most 2.2 ns | 0.81 ns | ss_cold_rc_low |
| ladder_taps | 0.048 mV | at most 5 mV | 4.95 mV | ss_cold_rc_low |
| ladder_resistance | 418 kOhm | at least 400 kOhm | 18 kOhm | ss_cold_rc_low |
| bias_fast | 0.976 | 0.85 to 1.15 | 0.126 | ss_cold_rc_low |
| bias_slow | 1.047 | 0.85 to 1.15 | 0.103 | ff_hot_high |
| bias_fast_slow | 3.859 | 3.8 to 4.2 | 0.059 | ff_hot_high |
| phase_gap | 1.48 ns | at least 1 ns | 0.48 ns | ff_cold_rc_high |
| early_advance | 0.74 ns | at least 0.5 ns | 0.24 ns | ff_cold_rc_high |
| enable_glitches | 0 | 0 | 0 | every corner |
| enable_separation | 0.42 ns | at least 0 ns | 0.42 ns | ff_cold_rc_high |
| mdac_settling | 0.013 % | at most 0.1 % | 0.087 % | ff_cold_rc_high |
| mdac_cm_excursion | 23.4 mV | at most 50 mV | 26.6 mV | ss_cold_rc_low |
| mdac_kept | 0.185 % | at most 0.2 % | 0.015 % | ff_hot_low |

The table above simulated every block as a schematic. The crossing configuration now gives the OTA its layout
key, so every crossing row simulates the extracted OTA, and mdac_kept there judges the step deck's gain. It has not
been run whole on the extracted OTA.

## Start-up and speed changes

The output short of every sample phase also presets the OTA: ctrl is held on ib, both outputs on vcm, v1n and
v1p on a copy of one second-stage half, and the boost is cleared. The sense capacitors of the CMFB therefore start
each conversion at their balance point, and a start from any state recovers within one sample phase. The
sequencer keeps the MDAC sampling while rst_n is low, so the preset acts all through reset.

| Event | First right code | Shown by |
|---|---|---|
| rst_n released, bias and supply up | the first conversion, which starts at the third rising clock edge after the release; its code comes out at most 11.5 clock periods after the release (2.9 us in fast mode, 11.5 us in slow mode) | converter and converter_slow check their first conversion |
| speed pin changed between two conversions | the first conversion after the change | speed_change row, fast to slow and back, tt and ss_cold |
| reset released from a bad state: outputs at opposite rails, summing nodes at ground, both boost nodes at the supply, the CMFB's control and switched plates charged (`.ic`) | the first conversion, in both modes | restart_code row (restart bench, tt and ss_cold, extracted OTA) |
| supply ramped from 0 V with bias and clock running | output common mode within 30 mV of 0.9 V and tail current within 10% 5 us after a 10 us ramp | startup_cm and startup_tail rows |

The wake-up time from a supply that is already up is therefore the reset synchronisation plus one conversion.
The bias mirror needs no settling allowance beyond that at the locked corners (startup_tail).

## Running it

The tools are those of the `chip` machine: ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD
and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with NumPy, pytest and matplotlib, xvfb for
the schematic's picture, and `signoff`, the project's sign-off command. `signoff` judges what the project builds
against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

The whole converter at typical, in fast mode, with its five codes:

```
make converter
```

The datasheet's plots, from short runs at tt (a few minutes), and the OTA schematic's picture:

```
make datasheet
```

The tests of the measurement code:

```
make test
```

The drawn OTA alone (DRC, LVS and its gain on the extracted netlist):

```
make all
signoff run signoff/ota.toml
```

CI (`.ci/run`) installs what it needs, builds the netlists, the layout and the sequencer, runs the tests, runs
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Run times

CI prints its wall time and its CPU time (user and system time of every process that it waited for, from bash's
`times`) on its last two lines. A whole `.ci/run` on a clean clone of commit 41d05f6 with an empty HOME, alone on
this machine, took 5553 s of wall time and 33882 s of CPU (561 min 19 s user, 3 min 22 s system). CPU time
differs by more than two times between machines, so the split below and every saving are ratios on this
machine. Each figure is the run's own time with eight runs at once on eight cores (ngspice's elapsed time, or
the CPU time that the converter and model benches print). Builds, tests and the OTA's own configuration are the
remainder.

| Part of the landed CI (41d05f6) | Runs | CPU (s) |
|---|---|---|
| converter, fast mode, with the model's block runs for model_agreement | 4 corners + 4 samples | 8785 (block runs 3578, of which the settling deck about 420 a run) |
| model | 4 corners + 4 samples | 5207 (the settling deck about 420 a run) |
| mdac_settle, fast and slow mode | 4 corners x 2 modes | 4523 (slow mode 2825) |
| crossing configuration | 7 corners | 4004 (mdac_settle 1926) |
| planted faults (the model at 4 corners for short_sampling_capacitor, tail_boost for one_sided_boost) | | 2863 |
| mdac_psrr | 4 corners x 6 samples | 2029 |
| startup | 4 corners | 1761 |
| converter_slow | tt | 1530 |
| converter_speed | tt, ss_cold | 1350 |
| bootstrap_switch, comparator, tail_boost, ota_gain, ota_loop, flow, logic | | 1617 |
| builds, tests and the OTA's own configuration | | 214 |

The settling deck at reltol 1e-5 took about 420 s of each fast converter run's 450 s of block runs and of each
model run's 650 s, and it ran 20 times (8 converter runs, 8 model runs and 4 fault runs). The model now takes its stage from the
step deck, and the MDAC decks were retimed. Single runs at tt with `signoff sim` (extracted OTA, two ngspice runs
at once on this machine, which other work shared) gave these CPU times:

| Deck, tt | Before (s) | After (s) |
|---|---|---|
| model's stage deck, fast mode | settling deck at reltol 1e-5: 420 to 457 in the CI run | mdac_steps at reltol 1e-4: 150 and 166 (225 at reltol 1e-5) |
| mdac_kept_slow's deck | mdac_settle, slow mode: 749 in the CI run | mdac_steps, slow mode, 2 ns largest step: 165 (412 with 0.5 ns) |
| mdac_settle, fast mode | 457 in the CI run (reltol 1e-5) | 302 (reltol 1e-4) |
| model's block runs in the fast converter run (model_agreement 0 LSB) | 448 in the CI run | 211 (the converter itself 677 against 649) |
| converter_slow | 1513 in the CI run (0.5 ns largest step) | 677 (2 ns largest step, a 250th of the phase as in fast mode), with the same five codes and 0.171302 mW against 0.171301 mW |
| model bench | 629 in the CI run | 238 (of which the step deck 137), SNDR 49.32 dB against 49.26 dB |

The fast converter runs also leave out the noise deck, which model_agreement does not use. The crossing
configuration now simulates the extracted OTA. Its mdac_settle at tt took 298 s in the CI run (schematic, reltol
1e-5), 182 s on the schematic at reltol 1e-4 and 302 s on the extracted OTA at reltol 1e-4, so the extraction
costs 1.66 times on that deck and the tolerance wins it back. The crossing configuration also runs mdac_steps at
its seven corners for mdac_kept. Scaled by these ratios, the parts of CI come to:

| Part | Landed CI (s) | Estimate (s) |
|---|---|---|
| converter, fast mode, 8 runs | 8785 | 6890 |
| model, 8 runs | 5207 | 1970 |
| mdac_settle, now fast mode only | 4523 | 1120 |
| mdac_steps, fast and slow mode | | 1260 |
| crossing configuration, extracted OTA | 4004 | 5350 |
| planted faults | 2863 | 1290 |
| converter_slow | 1530 | 690 |
| mdac_psrr, startup, converter_speed, other benches, builds | 6971 | 6971 |
| total | 33882 | 25540 (75%) |

This is an estimate from single runs at tt, and the whole CI has not been run on this branch.

A second round changed time steps and run lengths only, with every row, corner and sample kept. Each deck was run
before and after on the same netlist (extracted OTA), with `signoff sim` or with ngspice on signoff's own deck and
.spiceinit, two ngspice runs at once on this machine while other work shared it. The CPU times are ngspice's own.
At ss_cold and ff_cold the converter's "before" is the CI run on 41d05f6, which ran eight at once, so only its
figures are compared there.

| Change | Deck, corner | Before | After | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| largest step of the fast and speed-change converter, 0.5 ns to 1 ns | converter, tt | codes 8, 68, 128, 188, 248, 0.582619 mW | same codes, 0.582621 mW | 677 | 560 |
| | converter, ss_cold | same codes, 0.507452 mW | same codes, 0.507452 mW | (686 in CI) | 621 |
| | converter, ff_cold | same codes, 0.643272 mW | same codes, 0.643277 mW | (617 in CI) | 553 |
| | converter_speed, tt | codes 188, 68, 188, 0 LSB | the same | (674 in CI) | 467 |
| mdac_psrr print step, 1 ns to 2 ns | tt sample 2 | 55.1914 dB | 55.1900 dB | 103 | 70 |
| | tt sample 1 | 60.2723 dB | 60.2711 dB | 92 | 66 |
| | ss_hot sample 4 | 52.2829 dB | 52.2825 dB | 70 | 73 |
| startup print step, 1 ns to 5 ns | tt | 12.796 mV, 0.01758% | 12.489 mV, 0.01719% | 547 | 266 |
| | ss_cold | 16.821 mV, 0.00138% (CI run) | 16.721 mV, 0.00138% | not run | 256 |
| | ss_hot | 11.817 mV, 0.61596% (CI run) | 11.812 mV, 0.61653% | not run | 261 |
| mdac_settle stops 10 ns after its last reading | tt | 0.0774%, 21.76 mV | 0.0774%, 21.76 mV | 302 | 276 |

A 5 ns print step in mdac_psrr read 53.92 dB at tt sample 2, 1.27 dB below the 1 ns figure, so that deck takes
2 ns. Its runs disagree on the saving (28% and 32% at tt, none at ss_hot), and the estimate below takes their sum.
The slow converter keeps its 2 ns step. Scaled by these ratios, the first estimate becomes:

| Part | First estimate (s) | Now (s) | Scaled by |
|---|---|---|---|
| converter, fast mode, 8 runs | 6890 | 5990 | 560/677 on the transistor run, block runs unchanged |
| converter_speed, 2 runs | 1350 | 1120 | 560/677, as in fast mode |
| mdac_psrr, 24 runs | 2029 | 1600 | 209/265 |
| startup, 4 runs | 1761 | 860 | 266/547 |
| mdac_settle, 4 runs, and the crossing's, 7 runs | 3230 | 3080 | simulated time, 5.49 us against 5.75 us |
| everything else | 10280 | 10280 | |
| total | 25540 | 22930 (68%) | |

The restart bench (about 1380 s at tt and ss_cold with the 1 ns step) and the mdac_settling row at 8 mismatch
samples (about 2300 s) will bring this to about 26600 s, 79% of the landed CI, against the aim of 18600 s. CI then
needs at least 55 minutes on eight cores. Not changed in this round: the warm-up of mdac_settle and the run
length of startup, which were not checked, and the planted faults. short_sampling_capacitor stays on the SNDR
row, which its patch names, so its four model runs stay.

## Runs outside CI

`make runs` repeats the runs that the design review asks for outside CI, each logged in `build/runs/`:

| Target | What it runs | Result (schematic) |
|---|---|---|
| `make drivers-corners` | switch-driver timing against the phase generator at tt, ss_cold and ff_cold | smallest non-overlap gap 2.11, 3.07 and 1.48 ns, no glitch on any enable, with the routed clock-to-output in the d_cosim wrapper |
| `make input-cm` | OTA benches at ss_cold with the input common mode at 0.85 V and 0.95 V | gain at least 70.44 dB, tail_boost at least 3.03, pm_boosted at least 69.5 deg (first landing, not repeated since the preset and the load-boost cascode) |
| `make crossing` | every block's short bench at every corner of the crossing configuration | as the crossing table above |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ota, bias_mirror, bootstrap_switch, tgate, comparator, threshold_ladder, phase_generator, and the script that draws the OTA schematic's picture |
| `spice/` | hand-written levels above them: mdac, sub_adc, switch_drivers, sequencer (d_cosim wrapper), timvra |
| `layout/` | the OTA's Magic script and the script that draws its picture |
| `rtl/` | the sequencer and its self-checking Icarus bench |
| `benches/` | ngspice decks, one for each row, and the switch-driver timing run |
| `timvra/` | measurement code, the whole-converter bench and the tail-current bench |
| `tests/` | pytest tests of the measurement code, their inputs in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, the plot script and its plots, and the OTA's layout and schematic pictures |
