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

Every row of the specification and every row of the project's own (marked own), from `signoff run
signoff/timvra.toml` in two clean-clone CI runs on this machine: commit 41d05f6, the previous release, and commit
7ae9bfb, this one. Both cover the four locked corners (tt; ss at 1.62 V and -20 C or 105 C; ff at 1.98 V and
-20 C) and both speed modes where the row asks for them. The figure is the worst over the row's corners, modes and
mismatch samples. Transistor rows simulate the OTA's extracted layout (redrawn as a mirror image in this release)
and the other blocks as schematics with estimated wire loads. The model rows run the behavioural model with
parameters from block simulations (extracted OTA) at the same corner and sample.

| Row | Limit | 41d05f6 | Margin | 7ae9bfb | Margin | Worst at (7ae9bfb) | Source |
|---|---|---|---|---|---|---|---|
| ota_gain | at least 66 dB | 70.14 dB | 4.14 dB | 70.13 dB | 4.13 dB | ss_hot, fast mode | extracted OTA |
| tail_boost | at least 3 | 3.66 | 0.661 | 3.66 | 0.659 | ss_cold, fast mode | extracted OTA |
| pm_quiescent | at least 55 deg | 79.07 deg | 24.07 deg | 78.64 deg | 23.64 deg | ff_cold, fast mode | extracted OTA |
| pm_boosted | at least 55 deg | 61.72 deg | 6.72 deg | 61.38 deg | 6.38 deg | ff_cold, fast mode | extracted OTA |
| pm_common_mode | at least 55 deg | 70.06 deg | 15.06 deg | 70.09 deg | 15.09 deg | tt, fast mode | extracted OTA |
| startup_cm | at most 30 mV | 16.82 mV | 13.18 mV | 17.77 mV | 12.23 mV | ss_cold | extracted OTA |
| startup_tail | at most 10 % | 0.616 % | 9.38 % | 0.617 % | 9.38 % | ss_hot | extracted OTA |
| mdac_settling | at most 0.1 % | 0.0838 % | 0.0162 % | 0.0268 % | 0.0732 % | ss_hot | extracted OTA |
| mdac_psrr | at least 40 dB | 52.28 dB | 12.28 dB | 53.72 dB | 13.72 dB | ss_hot, mismatch sample 3 | extracted OTA |
| dc_fast | at most 2 LSB | 0 LSB | 2 LSB | 0 LSB | 2 LSB | tt | extracted OTA |
| dc_fast_typical | at most 1 LSB | 0 LSB | 1 LSB | 0 LSB | 1 LSB | tt | extracted OTA |
| dc_slow_typical | at most 1 LSB | 0 LSB | 1 LSB | 0 LSB | 1 LSB | tt | extracted OTA |
| dc_fast_mismatch | at most 2 LSB | 0 LSB | 2 LSB | 0 LSB | 2 LSB | tt, mismatch sample 4 | extracted OTA |
| offset (stretch) | -128 to 128 LSB | -1 LSB | 127.0 LSB | 1 LSB | 127.0 LSB | tt, mismatch sample 2 | extracted OTA |
| power_fast | at most 1.4 mW | 0.583 mW | 0.817 mW | 0.583 mW | 0.817 mW | tt | extracted OTA |
| power_slow | at most 0.4 mW | 0.171 mW | 0.229 mW | 0.171 mW | 0.229 mW | tt | extracted OTA |
| model_agreement | at most 1 LSB | 0 LSB | 1 LSB | 0 LSB | 1 LSB | tt | model against extracted OTA |
| sndr | at least 45 dB | 49.24 dB | 4.24 dB | 49.33 dB | 4.33 dB | ss_hot | model |
| sndr_mismatch | at least 45 dB | 46.24 dB | 1.24 dB | 49.26 dB | 4.26 dB | tt, mismatch sample 1 | model |
| sndr_ripple (stretch) | at least 47 dB | 49.25 dB | 2.25 dB | 49.33 dB | 2.33 dB | ss_hot | model |
| logic_bench | at most 0 | 0 | 0 | 0 | 0 | tt | RTL in Icarus |
| logic_reset | at most 0 | 0 | 0 | 0 | 0 | tt | RTL in Icarus |
| flow_drc | at most 0 | 0 | 0 | 0 | 0 | tt | routed sequencer |
| flow_setup_slow | at least 0 ns | 0.823 ns | 0.823 ns | 0.823 ns | 0.823 ns | tt | routed sequencer |
| flow_hold_slow | at least 0 ns | 0.259 ns | 0.259 ns | 0.259 ns | 0.259 ns | tt | routed sequencer |
| flow_setup_fast | at least 0 ns | 0.823 ns | 0.823 ns | 0.823 ns | 0.823 ns | tt | routed sequencer |
| flow_hold_fast | at least 0 ns | 0.176 ns | 0.176 ns | 0.176 ns | 0.176 ns | tt | routed sequencer |
| speed_change (own) | at most 2 LSB | 0 LSB | 2 LSB | 0 LSB | 2 LSB | tt | extracted OTA |
| restart_code (own) | at most 1 LSB | new row |  | 0 LSB | 1 LSB | tt, fast mode | extracted OTA |
| model_agreement_samples (stretch) (own) | at most 1 LSB | new row |  | 1 LSB | 0 LSB | tt, mismatch sample 4 | model against extracted OTA |
| mdac_kept (own) | at most 0.2 % | 0.153 % | 0.0474 % | 0.0778 % | 0.122 % | ss_hot | extracted OTA |
| mdac_kept_slow (own) | at most 0.2 % | 0.114 % | 0.0864 % | 0.0715 % | 0.128 % | ss_cold, slow mode | extracted OTA |
| cm_excursion (own) | at most 50 mV | 30.66 mV | 19.34 mV | 21.06 mV | 28.94 mV | ss_hot | extracted OTA |
| switch_stress (own) | at least 0 V | -0.08 V | missed by 0.08 V | -0.08 V | missed by 0.08 V | ss_cold | schematic |
| switch_stress_settled (own) | at least 0 V | 0 V | 0 V | 0 V | 0 V | ff_cold | schematic |
| comparator_threshold (own) | at most 0.1 V | 0.08 V | 0.02 V | 0.08 V | 0.02 V | ss_cold | schematic |
| comparator_offset (own) | at most 10 mV | 8.54 mV | 1.46 mV | 8.54 mV | 1.46 mV | tt, sigma of 8 samples | schematic |

The five DC points read 8, 68, 128, 188 and 248 at every corner in fast mode and at tt in slow mode, the ideal
codes, and the first conversion after reset is one of them. With mismatch, samples 2 and 4 read 9, 69, 129, 189
and 249, one code of offset and no other error, and samples 1 and 3 read the ideal codes. The model gives the same
five codes as the transistors at every corner. At the mismatch samples its block decks draw other mismatch values
than the converter run (ngspice draws each device's mismatch in netlist order), so model_agreement_samples is
printed and gates nothing: it reads 1 LSB at sample 4, where the model gives the ideal codes.

The model's SNDR is for a -0.5 dBFS sine of 1201 cycles in 4096 samples at 500 kS/s, and the ideal 8-bit
quantiser gives 49.4 dB there. The model now fits a gain and an offset for each decision from two residue levels
of the step deck (mdac_steps, one conversion in converter timing). It took a per-step offset as a gain error
before, which is why sndr_mismatch moved from 46.24 to 49.26 dB. The noise in it is an estimate (the exact kT/C
of Cf and of every resampling of Cs, and the OTA's output noise in hold from `.noise`). The supply ripple of
sndr_ripple runs at 1.0404 MHz and not at exactly 1 MHz, because 1 MHz is twice the conversion rate and would alias
to DC, where it only moves the offset. The slow-corner setup slack is against the output budget of that corner's
non-overlap gap (3.08 ns), and the fast one against 1.48 ns.

mdac_kept and mdac_kept_slow judged the residue kept after one step of each decision on 41d05f6. They now judge the
gain of each decision fitted from two residue levels, with each decision's offset printed beside it (kept_offset
figures of mdac_steps, 0.58 to 0.70 mV over the corners and modes), so those two rows' columns measure different things. mdac_settling fell
from 0.084% to 0.027% with the redrawn OTA (design notes, OTA layout). With four mismatch samples at tt the
redrawn OTA still reads 0.054, 0.198, 0.042 and 0.021% (`signoff sim signoff/timvra.toml mdac_settle --corner tt
--samples 4` on commit 8e5085e), because the circuit's own slow component under mismatch (R18) is not repaired in
this release.

Every row that is not met is listed in `signoff/pending` with its best figure. switch_stress and its crossing
row bootstrap_stress carry `out_of_reach` with the records of nine variants of the switch in `signoff/attempts/`,
so they stay printed and pending as unmet rows. The pending list also names two project rows that are not built
yet, the power target and settling with mismatch, whose circuit work is described in the design notes. The planted
faults are caught: one_sided_boost by tail_boost, short_sampling_capacitor (both Cs 8% small) by sndr,
negative_weight_shift by the sequencer's testbench, and crossed_input_pair by the OTA's LVS. The datasheet is
`doc/datasheet.md`.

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

`signoff run signoff/crossing.toml` runs each block's short bench at the crossings of the specification's ranges:
slow and cold (ss, 1.62 V, -20 C, with high and with low passives), fast and hot at both supplies (ff, 105 C,
1.62 V and 1.98 V), and passives against transistors (ss at 1.62 V and 105 C with low passives, ff at 1.98 V and
-20 C with high passives). The OTA is simulated from its extracted layout there too, and the other blocks as
schematics. The table compares the clean-clone CI run on commit 41d05f6, where the crossings still simulated the
OTA's schematic, with the clean-clone CI run on commit 7ae9bfb (mirror-drawn OTA, extracted).

| Row | Limit | 41d05f6, schematic OTA | Margin | 7ae9bfb, extracted OTA | Margin | Worst at (7ae9bfb) |
|---|---|---|---|---|---|---|
| ota_gain | at least 66 dB | 68.82 dB | 2.82 dB | 68.79 dB | 2.79 dB | ff_hot_low, slow mode |
| pm_quiescent | at least 55 deg | 78.84 deg | 23.84 deg | 75.22 deg | 20.22 deg | ff_hot_low, fast mode |
| pm_boosted | at least 55 deg | 64.47 deg | 9.47 deg | 62.31 deg | 7.31 deg | ff_hot_high, slow mode |
| pm_common_mode | at least 55 deg | 71.11 deg | 16.11 deg | 66.97 deg | 11.97 deg | ss_hot_rc_low, fast mode |
| pair_headroom | at least 0.15 V | 0.492 V | 0.342 V | 0.492 V | 0.342 V | ss_cold, fast mode |
| tgate_vcm | at most 1000 Ohm | 836.5 Ohm | 163.5 Ohm | 836.5 Ohm | 163.5 Ohm | ss_cold_rc_low |
| bootstrap_stress | at least 0 V | -0.08 V | missed by 0.08 V | -0.08 V | missed by 0.08 V | ss_cold |
| bootstrap_stress_settled | at least 0 V | 0 V | 0 V | 0 V | 0 V | ff_cold_rc_high |
| comparator_threshold | at most 0.1 V | 0.08 V | 0.02 V | 0.08 V | 0.02 V | ss_cold_rc_low |
| comparator_decision | at most 2.2 ns | 1.39 ns | 0.81 ns | 1.39 ns | 0.81 ns | ss_cold_rc_low |
| ladder_taps | at most 5 mV | 0.0479 mV | 4.95 mV | 0.0479 mV | 4.95 mV | ss_cold_rc_low |
| ladder_resistance | at least 400 kOhm | 417.6 kOhm | 17.62 kOhm | 417.6 kOhm | 17.62 kOhm | ss_cold_rc_low |
| bias_fast | 0.85 to 1.15 | 0.976 | 0.126 | 0.976 | 0.126 | ss_cold_rc_low |
| bias_slow | 0.85 to 1.15 | 1.05 | 0.103 | 1.05 | 0.103 | ff_hot_high |
| bias_fast_slow | 3.8 to 4.2 | 3.86 | 0.0593 | 3.86 | 0.0593 | ff_hot_high |
| phase_gap | at least 1 ns | 1.48 ns | 0.479 ns | 1.48 ns | 0.479 ns | ff_cold_rc_high |
| early_advance | at least 0.5 ns | 0.738 ns | 0.238 ns | 0.738 ns | 0.238 ns | ff_cold_rc_high |
| enable_glitches | at most 0 | 0 | 0 | 0 | 0 | tt |
| enable_separation | at least 0 ns | 0.42 ns | 0.42 ns | 0.42 ns | 0.42 ns | ff_cold_rc_high |
| mdac_settling | at most 0.1 % | 0.013 % | 0.087 % | 0.0199 % | 0.0801 % | ss_cold |
| mdac_cm_excursion | at most 50 mV | 23.38 mV | 26.62 mV | 21.99 mV | 28.01 mV | ss_cold_rc_low |
| mdac_kept | at most 0.2 % | 0.184 % | 0.0155 % | 0.0984 % | 0.102 % | ff_hot_low |

mdac_kept judged the residue kept after one step of each decision on 41d05f6. It now judges the gain of each
decision fitted from two residue levels of the step deck (mdac_steps), with the offsets printed beside it, so
the two columns of that row measure different things. bootstrap_stress is out of reach after nine recorded
variants (`signoff/attempts/`) and stays in the pending list.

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
`times`) on its last two lines. Both runs below are whole `.ci/run`s on clean clones with an empty HOME, each alone
on this eight-core machine. CPU time differs by more than two times between machines, so only the ratio of the two
is a measure of the cuts.

| Commit | Wall time | CPU time (user + system) | CPU against 41d05f6 |
|---|---|---|---|
| 41d05f6, previous release | 5553 s (92 min 33 s) | 33882 s (561 min 19 s + 3 min 22 s) | 100% |
| 7ae9bfb, this release | 3284 s (54 min 44 s) | 22925 s (379 min 14 s + 2 min 51 s) | 68% |

This release still misses both aims: at most 55% of the previous release's CPU, and at most 30 minutes on eight
cores. A two-core machine would need at least 191 minutes at the same CPU, against the 120-minute limit.

The previous release's CPU went mostly into a settling deck at reltol 1e-5, which ran 20 times inside the model's
block runs (8 fast converter runs, 8 model runs, 4 fault replays), and into mdac_settle in both modes:

| Part of the 41d05f6 run | Runs | CPU (s) |
|---|---|---|
| converter, fast mode, with the model's block runs for model_agreement | 4 corners + 4 samples | 8785 (block runs 3578) |
| model | 4 corners + 4 samples | 5207 |
| mdac_settle, fast and slow mode | 4 corners x 2 modes | 4523 (slow mode 2825) |
| crossing configuration | 7 corners | 4004 (mdac_settle 1926) |
| planted faults | | 2863 |
| mdac_psrr | 4 corners x 6 samples | 2029 |
| startup | 4 corners | 1761 |
| converter_slow | tt | 1530 |
| converter_speed | tt, ss_cold | 1350 |
| bootstrap_switch, comparator, tail_boost, ota_gain, ota_loop, flow, logic | | 1617 |
| builds, tests and the OTA's own configuration | | 214 |

The cuts, each checked before and after on the same deck with its figures unchanged to well within its row's
margin (design notes, Bench time steps and Behavioural model):

| Change | CPU of one run at tt, before and after (s) |
|---|---|
| the model's stage from the step deck (mdac_steps, reltol 1e-4) in place of the 600 ns settle bench at reltol 1e-5, in the fast converter, model and fault runs | about 420 to 150 |
| the kept-residue rows on mdac_steps, so mdac_settle runs in fast mode only, at reltol 1e-4, and stops 10 ns after its last reading | 457 to 276, and the slow-mode run (749) gone |
| converter_slow at a 2 ns largest step | 1513 to 677 |
| fast and speed-change converter runs at a 1 ns largest step | 677 to 560 |
| the fast converter's block runs leave out the noise deck, which model_agreement does not use | 448 to 211 for all block runs |
| startup at a 5 ns print step | 547 to 266 |
| mdac_psrr at a 2 ns print step | 103 to 70 |

Two additions cost time: the crossing configuration now simulates the extracted OTA (1.66 times the schematic's
CPU on the settle deck) and runs mdac_steps at its seven corners, and the restart bench adds four converter runs
of one conversion (about 220 s fast and 490 s slow at tt). What is left is mostly the converter's own transistor
runs, the crossing configuration, mdac_psrr and startup.

## Runs outside CI

`make runs` repeats the runs that the design review asks for outside CI, each logged in `build/runs/`:

| Target | What it runs | Result |
|---|---|---|
| `make drivers-corners` | switch-driver timing against the phase generator at tt, ss_cold and ff_cold | schematic: smallest non-overlap gap 2.11, 3.07 and 1.48 ns, no glitch on any enable, with the routed clock-to-output in the d_cosim wrapper |
| `make input-cm` | OTA benches at ss_cold with the input common mode at 0.85 V and 0.95 V | schematic: gain at least 70.44 dB, tail_boost at least 3.03, pm_boosted at least 69.5 deg (first landing, not repeated since the preset and the load-boost cascode) |
| `make crossing` | every block's short bench at every corner of the crossing configuration | as the crossing table above, OTA extracted |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ota, bias_mirror, bootstrap_switch, tgate, comparator, threshold_ladder, phase_generator, and the script that draws the OTA schematic's picture |
| `spice/` | hand-written levels above them: mdac, sub_adc, switch_drivers, sequencer (d_cosim wrapper), timvra |
| `layout/` | the OTA's Magic script and the script that draws its picture |
| `rtl/` | the sequencer and its self-checking Icarus bench |
| `benches/` | ngspice decks, one for each row, and the switch-driver timing run |
| `timvra/` | measurement code, the model and its block runs, the whole-converter bench, the restart bench and the tail-current bench |
| `tests/` | pytest tests of the measurement code, their inputs in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `signoff/` | the configurations, the locked limits, the pending list and the records of the attempts on the out-of-reach rows (`attempts/`) |
| `doc/` | datasheet, design review, design notes, the plot script and its plots, and the OTA's layout and schematic pictures |
