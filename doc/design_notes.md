# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner that
showed them, and all of them come from schematic simulations unless stated otherwise.

## OTA

**Common-mode feedback started from the operating point.** The sense capacitors of the SC CMFB start with the
charge that the operating point leaves them, and the refresh capacitors move them only part of the way in each
period. In mdac_settle at ss_cold the output common mode was still 0.82 V at the first step, 2 us after the start,
and crept to 0.87 V by the third, which mdac_settle read as an excursion of 110.5 mV. A conversion after reset read
68 for an ideal 8 for the same reason. The OTA now has a preset (pre, pre_b), driven by the output short of P0. It
holds ctrl on ib and both outputs on vcm, which is the balance point of the sense capacitors, so every conversion
starts balanced. The sequencer keeps the MDAC in P0 while reset is asserted, so the preset acts then too.

**Miller capacitors carried the last residue through P0.** With only ctrl and the outputs preset, the outputs
still ended P0 at 0.910 V and 0.954 V (mdac_settle, tt). Shorting the outputs coupled the previous residue through
the Miller capacitors into v1n and v1p, which stayed 0.23 V apart because the first stage sees no input, and the
second stage then fought the short for the whole phase. The sense capacitors started 32 mV off.

**First conversion after reset locked up.** The converter's first code at tt read 68 for an ideal 8, with valid
asserted. The operating point leaves the outputs at 0 V and v1 at 1.75 V. Each P1 of reset then flips Cf onto
outputs that are still low, which takes both summing nodes below the input pair's range (sum_n at -0.1 V), so the
tail collapses, the sense pair turns the boost fully on and the boosted sinks hold the outputs at 0 V. The preset
switches to vcm, 11 kOhm at mid-rail as first drawn, could not pull the outputs up against them in P0, and a
replica of 10 uA could pull v1 down only at 10 uA against 1.6 pF of Miller capacitance. The preset now holds v1n
and v1p on v1ref, a copy of one second-stage half (Moutp, Mcasp and Msinkp) that draws its 80 uA only while pre is
high, drives the outputs to vcm through LVT switches, and clears difa and difb. The same run then held -0.748 V at
the end of the first P1 for an input of -0.748 V.

**Load boost larger than the tail boost in current.** With Mqa and Mqb at 16 units, as many as the tail boost,
ota_loop at tt read the boosted output common mode as 0.813 V, and its phase margin was void. At that operating
point the loads got 175 uA of boost against 162 uA in the tail, because Mtba works at the tail's 0.21 V while Mqa
had about 1 V across it. The CMFB had to give up 7 of the 10 uA that it puts into each side, and ctrl fell 87 mV to
do it. A cascode at the input pair's current density with its gate on vcm (Mqc) now holds Mqa and Mqb at the
tail's drain voltage. The boosted output common mode then read 0.889 V at tt and 0.897 V at ss_cold.

**Kept residue short at ff.** The residue kept after a d = +-1 step came out about 1 mV short of 2 Vo - d Vref at
ff_cold (0.215% with the extracted OTA) and at two ff crossings, while d = 0 stayed within 0.07%. Half of it
appeared in the first nanoseconds of the resampling phase. Three earlier attempts (the floorplan's wiring on v1ref,
variants of the bootstrapped switch, finer time steps) and a leak on the boost nodes did not remove it. Zero-volt
probes on every branch of the summing nodes (a copy of the mdac_settle run at ff_cold, extracted OTA) then showed
where it goes. The top-plate switch of Cs opens at the end of amplify while Cs's bottom plate still sits on the
selected reference. One half reaches vrefp mostly through the 8 um pfet of its reference switch, the other vrefn
through the 4 um nfet, and those paths differ in resistance, so at a fast gate edge the two summing nodes took
different shares of the switch's channel charge: 0.14 fC, or 0.44 mV at the output, with the sign of d. With an
ideal top-plate switch in the same run the step fell to 0.03 mV, and with ideal reference switches of equal
resistance to under 0.03 mV. The repair is both halves of the cause. The top-plate switch's enables come from inv_1
instead of inv_2 and inv_4, so the charge shares out while the switch still conducts, and the switches to vrefp
carry a 16 um pfet. Each alone took ff_cold from 0.213% to 0.156% and 0.153%, and together to 0.140%. Halving
the top-plate switch (wn=1, wp=3) then took ff_cold to 0.132% and, through the lighter summing node, mdac_settling
at ss_cold from 0.079% to 0.060%.

**Kept residue uncertain at the default tolerance.** At ff, 1.98 V and -20 C with high passives the same circuit
read 0.278% as run by signoff and 0.179% with zero-volt probes added to a copy, because the kept loss is a charge of
about 0.1 fC on a floating node and reltol 1e-3 lets each step's solution move by more. At reltol 1e-4
and 1e-5 that corner read 0.177% and 0.176%. The earlier check with 0.05 and 0.02 ns steps and gear integration
had kept reltol at its default, so it could not see this. mdac_settle now runs at reltol 1e-5, which takes about
twice as long (93 s to 177 s at that corner).

With all three changes and the switch's edge repair below, `signoff sim signoff/timvra.toml mdac_settle` on commit
8fbc873 (extracted OTA, the same figures as that commit's clean-clone CI run) gives mdac_kept 0.127% to 0.153%
(worst ss_hot), mdac_kept_slow 0.096% to 0.114%, mdac_settling 0.059% to 0.084% (worst ff_cold) and cm_excursion
30.7 mV, and `signoff sim signoff/crossing.toml mdac_settle` gives mdac_kept 0.104% to 0.185%, worst at ff,
1.62 V and 105 C with low passives. There, as at every corner, d = +-1
still loses 0.05% to 0.09% more than d = 0 in the amplify phase itself. Ideal reference switches and slower
reference edges did not change that part, and its cause is not known.

**Slow settling tail under mismatch (open in this release).** With signoff's four fixed-seed mismatch samples at
tt, mdac_settle read 0.017, 0.394, 0.017 and 0.154% on the schematic and up to 0.307% on the drawn OTA, and at
nominal the drawn OTA's residue overshot its final value by 0.2 to 0.4 mV at 80 ns and drifted back over 520 ns.
The subtractors took 1.1 times the opposite half of the sense current, a dead zone of 10% of it, and a few mV of
offset in the replica pair use that up. One boost node then stands partly on, as a diode at a fraction of a uA
with about 1.2 pF of boost gates on it, and its slow return becomes a differential drift through the halves'
mismatch. This is the analysis the repair was built on; the old circuit's waveforms were not saved. With the
subtractors at four times their diode and the copies into difa and difb carrying the whole of Ia and Ib, a boost
node carries max(0, Ia - 2 Ib), so the boost is exactly off below about 25 mV of imbalance and the node is pulled
to ground with 2 uA to spare. On the schematic, together with the bias cut of R22, the same four samples at tt then
read 0.0107, 0.0135, 0.0020 and 0.0036%. That schematic is commit 10b1d60 with its notes in 8647158 and 9a5a14a,
which this release keeps in its history but not in its tree, because its OTA rows were not rerun on the final
sizes, its output common mode with mismatch left the 50 mV band (52.6 and 57.8 mV at ff_cold, samples 1 and 2),
and its layout was not drawn or extracted. The layout's own share of R18, the unequal wiring of the halves, is
repaired in this release (OTA layout, below).

## Sub-ADC

**Comparator kickback left charge on Cs.** The comparators evaluated on the rising clock edge, 1 to 2 ns before
the early odd phase opened the top plate of Cs, so their kickback on the MDAC outputs moved the summing node while
Cs was still on it. With the real sub-ADC on mdac_settle, the residue kept on Cs after P4 was 1.19% (fast) and
1.67% (slow) short of 2 Vo - d Vref at tt. The strobe is now clk AND NOT phoe AND NOT phe (and3b), so the
comparators decide in the window between the early odd phase falling and the even phase rising, and reset as the
even phase starts, where the OTA has the whole phase to recover from their reset kick. Their NOR latches hold the
decision until the sequencer takes it. The kept residue is then 0.13% to 0.14% in both modes at tt and ss_cold on
the schematic, about half of it the OTA's finite gain.

**Switching spikes read as a common-mode dip.** With the comparators moved off the amplify edge, mdac_settle still
read 84 mV of output common-mode excursion at tt. Saving the outputs at 1 ns steps showed it was a spike of about
2 ns at the phase edge, where the resample switches and the CMFB switches open, while from 5 ns on the common mode
stayed within 12 mV of 0.9 V. The bench now reports the first 10 ns after the clock edge as cm_edge_mv and holds
the rest of the first 125 ns to the cm_excursion row.

## Comparator

**Decision threshold moved with the last decision.** The first StrongARM drove a NAND SR latch straight from its
output nodes. A slow ramp (build-time check of the sub-ADC, tt) put the +Vref/4 threshold at 0.210 V rising and
0.172 V falling, a hysteresis of about 38 mV. The latch input that was low loaded its output node with a gate whose
channel state followed the held result, so the regeneration started unbalanced. Each output node now drives an
inverter of its own and the latch is a NOR pair behind them. The same ramp then gave 0.203 V and 0.187 V, which is
the 7.5 mV ramp step per clock on each side, so the remaining hysteresis is about 1 mV.

**Thresholds followed the output common mode.** The signal and reference pairs share the triode tail, so the
pair with the higher common mode took more current and more transconductance. The +Vref/4 threshold read 0.361,
0.203 and 0.129 V at 0.80, 0.90 and 1.00 V of output common mode (comparator bench, tt), an error of 0.161 V.
Separate triode tails gave 0.322 and 0.157 V. Separate current-source tails with LVT pairs (W=4, L=0.5) met the
sweep at every corner (0.093 V at worst), but a pair on a current source steers all of its current at about
0.2 V, so the reference pair was already near full steering and a large input could only tie with it. The
converter at ss_cold then read +0.70 V as below +Vref/4 and gave 192 for an ideal 248, so that design was dropped.
The pairs are now LVT at W=1 and L=1 on the shared tail, whose larger overdrive makes the two pairs' gains differ
less with the common mode: 0.057 V at tt, 0.080 V at ss_cold and 0.061 V at ff_cold, decisions in 0.83, 1.38 and
0.63 ns at 1 mV, and an offset sigma of 8.5 mV over eight samples at tt. The converter then gave every ideal code
at ss_cold and ff_cold.

## Bootstrapped switch

**Gate cascode above the supply.** The thin-oxide cascode MCAS (gate at vdd, drain on the boosted gate) held the
input plus a threshold from drain to source while the switch was on: 1.78 V settled and 1.98 V at the edges at
ss_cold, 2.07 V at ss_hot (1.62 V supply) and 1.85 V at ff_cold (bootstrap_switch bench). MCAS is now an
nfet_g5v0d10v5 (W=2, L=0.5). No thin-oxide device then exceeds the supply in the settled states at any corner, and
Ron (135 Ohm at ss_cold, 207 Ohm at ss_hot), the gate-source voltage and the 7.5 us hold are unchanged.

**Bottom plate below ground at turn-on (open).** While MTOP charges the gate, the bottom plate floats, or is held
only by a weak MBOT, so it follows the top plate down to about -0.5 V. MKICK then pulls ctl to -0.6 V, and MUP and
MKICK see 2.1 to 2.6 V for a few hundred ps at every corner. Part of it is a crowbar through MOFF, because en rises
before en_b falls. Gating MKICK from an inverter of en_b, a wider MIN, a narrower MTOP, a delayed MBOT and a series
MOFF gated by ctl each left it above 2 V. A saved waveform at tt showed why the delayed MBOT had not helped: a W=1
MBOT cannot sink the top plate's first dump into the gate, and its delay was shorter than that dump. MBOT is now
W=6 on en_bd, en_b delayed by two inverters whose second pulls down through an L=1 device (about 0.3 ns at tt),
and MKICK is at L=0.5, so ctl falls over a few hundred ps and MTOP opens gradually. The bottom plate then stays
within 0.05 V of vss and the stress figure went from -0.650 to -0.086 V at tt (-0.070 ss_cold, -0.071 ff_cold,
-0.099 ss_hot; `signoff sim signoff/timvra.toml bootstrap_switch --schematic` at each corner), and -0.068 to
-0.099 V at the crossings. What is left is edge feedthrough of 50 to 100 mV for under 100 ps: ctl or en_bd pushed
above the supply by the rising edge of their own drivers' inputs, as the kit driver's own en overshoots to
1.856 V. Three ways to cut it were tried: 8 fF of gate capacitance on ctl (-0.048 V, but the extra load on the
flip switches moved mdac_settling at ff_cold with the extracted OTA from 0.084% to 0.101%, over its limit, so it
was dropped), a wider MBOT (W=3 to 6, the worst pair moves from mbot_gd to mtop_gd), and a pull-in of bot from
the input through an nfet gated by en (-0.50 V: bot then rises before the gate and the charge pfet sees 2.3 V). The remaining edge feedthrough is described below.

**Edge feedthrough on ctl and en_bd (open at the drivers' own swing).** With the bottom plate held, the rising en
still pushed ctl to 1.887 V at tt through MUP and MKICK while the boosted gate sat at 0 V, and the rising xd pushed
en_bd to 1.846 V while bot sat at 0 V (switch_stress -0.086 V at tt). A second pull-up on ctl, MUP2 (W=1, gate on
xd), now holds ctl at the supply until en_b has fallen. Alone it gave -0.043 V at tt but -0.059 V at ss_cold,
because ctl fell later and MOFF's channel charge dipped the gate to -0.032 V with nothing lifting it yet, so
MKICK went to L=0.2 (from 0.5) to pull ctl down against MUP2 as soon as en rises. MBOT at W=10 (from 6) loads
en_bd, so the xd edge bumps it less, and MD2N at L=0.6 (from 1) keeps en_bd's fall about 0.3 ns after en_b. With en and
en_b clipped to the rails in saved waveforms (0.05 ns step), the switch's own edges then read -0.019 to -0.032 V
at the four corners. Ron, the gate-source voltage and the hold did not change, and turn-on at tt takes about 0.1 ns
longer. Two variants
cost the MDAC (mdac_settle at ff_cold, extracted OTA): MKICK at L=0.5 with the wider MBOT gave mdac_settling
0.090%, and MBOT at W=6 with MKICK at L=0.3 gave mdac_kept 0.227%.

Two gaps in the bench came up on the way. Its 0.05 ns step read the drivers' 50 ps overshoot 9 mV below a 5 ps
step at tt, and MUP2's gate-drain was not in its list of pairs. The bench now reads the four input levels at a
10 ps step (3 mV below 5 ps) and includes MUP2. With both, the row reads -0.048 V at tt, -0.080 V at ss_cold,
-0.052 V at ss_hot and -0.062 V at ff_cold, and -0.036 to -0.080 V at the crossings (`signoff sim` of
bootstrap_switch in both configurations). The worst pairs are MOFF's gate-drain while mid sits at vss (en_b
overshoots the supply just before it falls, worst at tt, ss_hot and five crossings), the gate-drain of MUP and
MKICK while ctl sits at the supply (en dips below vss just before it rises, worst at ss_cold), and MUP2's
gate-drain while ctl sits at the supply (xd dips the same way, worst at ff_cold). Each equals a pair of logic nets
that the bench leaves out, because it is the Miller step of the inverter that drives the gate (the kit's drivers
for en and en_b, the switch's first delay inverter for xd), seen at every gate that inverter drives. About 9 fF of extra load on each enable cut en_b's step from 43 to 18 mV but en's dip
only from 16 to 13 mV, and a wider MOFF (W=3) caused new excursions at turn-off (-0.066 V at ss_cold). Thick-oxide
devices (g5v0d10v5, L=0.5) for MOFF, MKICK, MUP and MUP2 take those pairs out of the thin-oxide list, but in that
variant the boosted gate dips below vss and MCHG's gate-drain becomes the worst pair (-0.140 V at tt, -0.124 V at
ss_cold, a copy of the switch and the bench with those pairs left out), so it was dropped and the row stays
open.

**Boosted gate drooped at fast and hot.** Over the 7.5 us slow-mode hold the gate-source voltage fell by 481 mV at
ff, 105 C and 1.62 V (1.49 V to 0.89 V, Ron 419 Ohm at the end), against 4 mV at tt (bootstrap_switch bench,
crossing configuration). The charge pfet MCHG, at L=0.15 with its gate and source on the boosted node, leaked
25.9 nA there in a DC run of the switch's devices, and 3.7 pA at L=0.5. MCHG is now W=2 and L=0.5.

## Threshold ladder

**Ladder below 400 kOhm at the low resistor corner.** Eight 53 um segments of 0.35 um high-resistance poly gave
430 kOhm at tt but 347 kOhm with ss devices and low passives at -20 C (threshold_ladder bench, crossing
configuration). The kit's low resistor corner takes 19% off the sheet resistance, and the 400 kOhm had been met at
typical only. The segments are now 64 um long, and `signoff run signoff/crossing.toml` (commit 31426a4) gives 418 kOhm at that corner.

## OTA layout

**Devices stayed where they were first drawn.** The first batch run selected each row with `select area` and moved
it, which moved nothing, so the straps were painted 40 um away from the devices and the first extraction shorted
vdd with outp, outn, phe_b and pho_b. Each instance is now moved after `select cell NAME`.

**Metal1 minimum area at unused gate contacts.** The kit's generator draws a lower gate contact on every finger.
On the L = 0.15 switches and the L = 0.35 preset pfets its metal1 is about 0.067 um2, under the 0.083 um2 of
met1.6. The script now pads the single lower contacts and straps those of multi-finger devices.

**Long wiring of the first floorplan.** With every trunk outside the widest row, the sense mirrors four rows
from the sense pair and the v1 replica split between the top and bottom rows, Magic extracted 1671 fF of wiring.
With that layout in the converter configuration (`signoff run signoff/timvra.toml` on commit 31426a4, extracted
OTA), mdac_psrr read 29.3 dB against at least 40 dB at every corner and sample, mdac_kept 0.295% at ff_cold and
mdac_settling 0.098% at ss_hot. The couplings of the two halves also differed (inn to v1p 5.5 fF against inp to
v1n 0.3 fF, outp to vcm 10.0 fF against outn to vcm 3.1 fF). Each trunk now sits as close to the rows beside it as
the trunks already placed allow, the replica sits in the load and sink rows beside the second stage it copies,
the sense mirror row sits above the bias row, and channel tracks are at minimum width. The wiring is 1449 fF, and
at tt mdac_kept reads 0.134% with the extracted OTA, as on the schematic, and mdac_psrr 60.8 dB. The kept residue
follows v1ref more than the total wiring. Two intermediate layouts with 1470 fF and 1432 fF but about 62 fF on
v1ref read 0.221% and 0.279%, so v1ref is the net to check first whenever the OTA is redrawn.

**Unequal wiring of the two halves.** The floorplan above placed the halves side by side but routed them
unequally. Each shared net had one trunk, on one side, so the top plate of Csn crossed the whole block on metal4
to reach ctrl beside outp. The channel tracks were stacked by drop count, and the straps of the right half were not
mirrored. The extracted netlist (commit 41d05f6) coupled outp to ctrl with 17.0 fF and outn with 5.9 fF, and rzg to
inp with 1.97 fF and to inn with 0.95 fF. Such an offset between the halves brings out the circuit's slow settling
component, and mdac_settle at tt read 0.0775% on the extracted OTA.

Commit 9dd4ef3 drew the layout as a mirror image about the block's axis. Rows sit in symmetric slots, the right half's
straps are mirrored, a net and its partner share a channel track and sit at mirrored trunk positions, and every
shared net has a trunk on each side. The input pair and tail keep their common-centroid rows, which map each device
onto itself rather than onto its partner, so inp/inn, v1n/v1p and difa/difb reach both halves, as mira/mirb do
through the subtractor. Those nets got a trunk on both sides, joined by a metal4 bridge between vss shields under
their lowest row. Bridges over the top of the block were tried first. They took inp to 72 fF and gave 29 fF
between inp and inn, because the long trunks of a pair ran side by side. Bridges under the lowest row, with a quiet
shared trunk between the two of a pair, brought inp down to 34 fF.

Its couplings are in the table at the end of this section. The halves matched, but the extracted OTA settled
more slowly. `signoff sim signoff/timvra.toml mdac_settle` (fast mode, extracted OTA) gave:

| Figure | tt (41d05f6) | tt (9dd4ef3) | ff_cold (9dd4ef3) | Limit |
|---|---|---|---|---|
| mdac_settling | 0.0775% | 0.178% | 0.198% | at most 0.1% |
| mdac_kept | 0.127% | 0.173% | 0.175% | at most 0.2% |
| cm_excursion | 21.8 mV | 7.1 mV | 5.3 mV | at most 50 mV |

The common mode moved a third as far, as expected of equal halves. The residue no longer overshot and
drifted back. It was still rising at 80 ns, by 0.8 mV in both polarities and 0.35 mV for d = 0, so the loss is
not an offset between the halves. The wiring grew from 1449 to 1899 fF, mostly on the nets that reach both halves
(difa and difb 96 to 144 fF, v1n and v1p 53 to 76 fF, inp and inn 12 to 34 fF), through their second trunk, their
bridge and its shields. The boost nodes difa and difb set the slow return of the boost, so their extra 48 fF was
the first suspect. A variant with their bridge under the tail row instead, 8 fF lighter on each, read 0.180% at
tt, so that capacitance alone did not explain the loss (its cm_excursion read 21.0 mV).

**Boost-node coupling into the summing nodes slowed the settling.** To find which of the added capacitance cost the settling, we added
the excess of commit 9dd4ef3 over commit 41d05f6 to the schematic OTA in a copy of the mdac_settle run at tt (fast
mode), one group of nets at a time. Each group got the growth of every coupling of its nets, averaged over the two
halves so that they stay equal.

| Added to the schematic OTA | Capacitance | mdac_settling | mdac_kept | cm_excursion |
|---|---|---|---|---|
| nothing | | 0.0040% | 0.117% | 11.5 mV |
| every coupling of inp and inn | 22.5 fF on each, 4.8 fF of it between them | 0.213% | 0.154% | 11.2 mV |
| every coupling of v1n and v1p | 23.6 fF on each | 0.0041% | 0.116% | 11.6 mV |
| every coupling of difa and difb | 56.4 fF on each, 6.8 fF between them, 1.07 fF to the opposite summing node | 0.197% | 0.153% | 7.1 mV |
| difa to inn and difb to inp only | 1.07 fF each | 0.212% | 0.152% | 11.3 mV |
| inp to inn and difa to difb only | 4.8 and 6.8 fF | 0.0037% | 0.118% | 10.6 mV |

The whole loss comes from the boost nodes' coupling to the opposite summing node. The 1.07 fF from difa to inn
and from difb to inp read 0.212% on their own, as much as either group that contains them, while 4.8 fF between
inp and inn and 6.8 fF between difa and difb cost nothing, and neither did 23.6 fF on v1n and v1p. The boost nodes
follow the output through the sense pair with their own slow time constant, so we read such a coupling as a slow
second feedback path into the summing node. In 9dd4ef3 these nets all had second trunks and bridges across the
block. The floorplan of 41d05f6 also coupled the boost nodes to the summing nodes, difa to inp with 0.25 fF and difb
to inn with 0.40 fF.

The script now draws no second trunk and no bridge. Where a pair reaches both halves of one row (the input pair,
the tail row, the sink boost devices and the sense subtractor), each of its nets gets its own track across that
row, next to the devices, and joins the trunk on its own half only. Both tracks span the same width, so the two
nets stay equally long. In the input row the four tracks go in mirror order (inp, v1n, v1p, inn) between the vss
rail and a vss shield, with a free track between each two of them. A net that lies in a single row (inp, inn,
senp, senn, the clocks) has no trunk at all, and its port label sits on its track.

Two other arrangements were drawn and dropped. A two-row cross-quad input pair (Minp over Minn on the left, the
mirror image on the right) maps Minp onto Minn and balances inp and inn to tail, but each input net then lies in
two rows and needs a trunk, which took inp and inn to 16.8 and 17.4 fF. A tail drawn the same way took difa to
111 fF. The first version of the crossing tracks also moved the trunks, which put pre beside ctrl (19.0 fF against
4.8 fF before). mdac_settle then read 0.0024% at ff_cold but a common-mode excursion of 91 mV (at most 50 mV), because
the end of the preset kicked ctrl. The vss trunk now runs between pre and ctrl.

The couplings below come from `signoff extract signoff/ota.toml ota` (extracted wiring only).

| Coupling | 41d05f6 | 9dd4ef3 | Now |
|---|---|---|---|
| outp, outn to ctrl | 16.99, 5.94 fF | 5.95, 5.96 fF | 5.92, 5.94 fF |
| rzg to inp, inn | 1.97, 0.95 fF | 2.81, 3.04 fF | under 0.05 fF |
| difa to inp, difb to inn | 0.25, 0.40 fF | 0.01, 0.01 fF | under 0.05 fF |
| difa to inn, difb to inp | 0.00, 0.00 fF | 1.07, 1.07 fF | under 0.05 fF |
| inp to inn | 0.89 fF | 5.73 fF | 0.25 fF |
| ctrl to pre, pre_b | 2.53, 0.94 fF | 4.77, 1.77 fF | 2.01, 1.41 fF |
| inp, inn total | 12.4, 11.5 fF | 33.9, 33.9 fF | 8.5, 9.0 fF |
| v1n, v1p total | 53.4, 53.7 fF | 75.7, 76.1 fF | 53.1, 53.5 fF |
| outp, outn total | 108.8, 109.6 fF | 106.4, 106.4 fF | 106.2, 106.2 fF |
| difa, difb total | 96.0, 94.8 fF | 143.8, 144.3 fF | 102.2, 103.6 fF |
| all wiring | 1449 fF | 1899 fF | 1725 fF |

Of the couplings above 0.05 fF, thirteen differ between the halves by more than 10% or 0.1 fF, none of them by
more than 0.61 fF. The largest are inp and inn to tail (2.08 and 2.69 fF) and inp to v1p against inn to v1n (0.37
and 0.09 fF). They come from the input row itself, whose inner units are both Minn, so the row maps each device
onto itself rather than onto its partner. The others differ by 0.35 fF at most.

`signoff sim signoff/timvra.toml mdac_settle --corner tt,ff_cold --at speed=1` on commit 2ea2c39 (fast mode,
extracted OTA) gives:

| Figure | tt | ff_cold | Limit |
|---|---|---|---|
| mdac_settling | 0.0018% | 0.0057% | at most 0.1% |
| mdac_kept | 0.132% | 0.134% | at most 0.2% |
| cm_excursion | 9.6 mV | 3.8 mV | at most 50 mV |

The extracted OTA now settles as well as its schematic (0.0040% at tt in the first run above). Whenever the OTA
is redrawn, the boost nodes must be kept away from the summing nodes, and pre away from ctrl.

**Tail current probes had no devices to read.** ota_loop, tail_boost and startup read the tail current through
`@m` probes on xmtail, xmtba and xmtbb, which the extracted netlist does not have, because Magic renumbers its
devices, and ngspice stopped. The tail_boost and startup benches now run through timvra/tail_bench.py, which finds
every nfet between tail and vss in the netlist being simulated and adds their currents. BSIM gives the channel
current whichever terminal the layout calls the drain, so the fingers that Magic extracts source first must not
be subtracted, which the first version did (a tail of 1e-15 A at tt).

## Whole converter

**Residue gain of 2.03 with the comparators on the outputs.** The first converter run at tt read the five DC
points as 7, 68, 128, 188 and 250, an outward error of up to 2 LSB at the ends. Saving the MDAC outputs showed
every amplify step landing 1.1% to 1.5% of the residue beyond 2 Vo - d Vref, for d = 0 as much as for d = +-1,
while a bench with gate loads in place of the comparators gave 1.9992. The comparators were clocked by clk, so they
reset on its falling edge, a phase-generator delay before the early even phase opened the top plate of Cs. The
input pairs lost their channel charge onto the MDAC outputs while Cs was still resampling them, and that charge is
proportional to the output. The sub-ADC now clocks its comparators with clk OR phe. They still evaluate on the
rising edge, but reset only once the even phase has ended. The same bench with the real sub-ADC then gave
1.9986 and 2.0004.

**Held residue moved after each d = +-1 amplify.** The output shifted by 2.7 mV, with the sign of -d, when the
stage went from amplify to resample. The top-plate switch of Cs and the reference switches opened on the same odd
phase, so part of the reference switches' charge went through Cs onto the summing node. The top-plate switch now
takes the early odd phase and opens first.

## Switch drivers and phase generator

**Cs bottom-plate switch overlapped the reference switches.** With en_cso = (pho & q_samp) | (phe & !q_samp),
q_samp rose 1.2 ns after the rising edge that starts P0 while P15's odd phase was still high for another 2.3 ns,
so en_cso turned on over the selected reference for 1.18 ns (drivers_timing, tt). The odd-phase terms now use
q_samp through a kit latch that is open only while phe is high, so they cannot change during an odd phase.

**Enables dropped for one gap between P0, P1 and P2.** The first equations turned the Cs top- and bottom-plate
switches off in every non-overlap gap, although the plates stay connected across those boundaries. That gave 30
pulses shorter than 5 ns in two conversions at tt. The enables are now en_tsv = phee | q_samp_odd and
en_cso = (phe & !q_samp) | q_samp_odd & (pho | !q_samp).

**Input switch interlock too tight.** phee rises together with phe, so the reset of the Cf latch and the rise of
en_in were only 0.24 ns apart at tt. A kit delay cell on the interlock path gives 0.60 ns at tt and 0.42 ns at
ff_cold.

**Early advance short at ff_cold.** A uniform L = 0.8 um delay chain in the phase generator gave only 0.52 ns of early
advance at ff_cold. The last two stages are now L = 0.95 um and the first two L = 0.7 um, which keeps the gap near
2 ns at tt and the advance at 0.74 ns at ff_cold.

**Slow complement edges.** Minimum inverters on the complements of the 26 um vcm switches gave 0.39 ns edges at
tt. Those complements use inv_4.

**Slow clock-to-output at every corner glitched en_cso.** With the routed sequencer's slow-corner clock-to-output
(2.26 ns) in the d_cosim wrapper at every corner, en_cso and en_cso_b glitched three times each at tt and at
ff_cold (drivers_timing), and not at ss_cold. The term q_samp_odd & (pho | !q_samp) bridges P1 and P2 only if
q_samp falls while pho is still high, and the phase generator drops pho about 2.2 ns after the clock edge at tt
and 1.5 ns at ff_cold. The wrapper now takes the routed clock-to-output of the library corner nearest the
simulated supply (2.26 ns at 1.62 V, 1.02 ns at 1.8 V, 0.66 ns at 1.98 V), and every crossing corner runs
without a glitch.

## Sequencer flow

**The flow repairs against one SDC.** The stock flow times its slow and fast corners in one session, so its SDC
takes the smallest gap (1.48 ns) at both, and its own slow-corner slack reads -0.78 ns. The flow rows come from
one session per corner with that corner's own gap.


## Behavioural model

**Noise deck settled with every node at 0 V.** The first noise deck closed the DC path of each summing node
through 1 GH straight from its output. At tt mismatch sample 2 the operating point came out with both outputs
and both summing nodes at 0 V, the tail off and ctrl at -0.18 V, which the bench caught through its operating
point check. A unity path also admits that state. Each summing node now sits on vcm through 1 kOhm and takes a
tenth of its output through 10 kOhm (both behind 1 GH), so its common mode stays near 0.9 V. The hold noise at
nominal tt did not move (368.36 against 368.33 uV), and the samples' output offset is 11 to 17 mV.

**Reruns outside signoff gave other operating points.** The same noise deck run by hand reached the hold state at
sample 2, because signoff's own .spiceinit sets ngbehavior=hsa and numdgt=10. A failing run must be reproduced
with SPICE_USERINIT_DIR pointed at the configuration's spice folder.

**Ripple at 1 MHz locked to the clock.** 1 MHz is exactly twice the conversion rate, so a ripple there aliases to
DC and only moves the offset, which the SNDR does not see. The model bench runs the ripple 331 bins higher
(1.0404 MHz), so that its alias has a bin of its own.

**Noise analysis without an AC source.** .noise stopped with "Noise input source vcm_source has no AC value".
The source now carries ac 1. Only the output noise is used, so its value does not matter.

**Capacitor deck without an analysis.** A deck that only echoes instance values ends with "no simulations run",
which the runner counts as a failure. The control block now runs op first. In the step deck the
capacitances are echoed from a control block without run, so that the batch analysis is not run twice.

**Planted fault patch lost its place.** The one_sided_boost patch was written against the label grid of the first
OTA schematic, so after the schematic was redrawn with wires it no longer applied, and the fault check of
`signoff run signoff/timvra.toml` (commit 6e533fa) failed with a rejected hunk. The patch now leaves out Msubb's
gate wire and labels the pin mirb, and a test checks that every planted patch applies to the tree.

**Offsets taken as gains (R19).** The model took one gain per decision from one residue level of the settling
deck, so a constant error of the kept residue came out as a gain. In the clean-clone CI timing run on commit
41d05f6 (extracted OTA) the model bench read gains of 0.9913 to 1.0064 at mismatch samples 3 and 4 against
0.9987 to 0.9993 at nominal tt, and sndr_mismatch fell to 46.24 dB. The step deck (mdac_steps) now runs one
conversion in converter timing with six forced decisions, so that each decision amplifies two residue levels
about 0.25 V apart, and the model takes a gain and an offset for each decision from them. Linear incomplete
settling at the end of a 125 ns amplify phase is an error in proportion to the step, so for a given decision it
is a gain and an offset too, and the fit holds it. The model therefore has no separate settling term. The
ideal residue of the fit uses the nominal 0.8 V reference, so the reference's drop at the pins goes into the
offset of d = +1 and d = -1.

**Block decks draw their own mismatch.** ngspice draws a kit device's mismatch when it expands the instance, in
the order of the flattened netlist, so the same seed gives a device other values in another deck. In the same
CI run at mismatch sample 1 the capacitor deck read Cs of the n side as 300.067 fF, and the settling deck,
which places the reference decoupling and the bias mirror ahead of the MDAC, read the same instance as
300.382 fF. The converter has yet another order. The model's parameters at a mismatch sample are therefore
those of another draw of the same statistics, not of the converter's devices. At sample 3 the transistors read
7, 67, 127, 187 and 247 (one code of offset) and the model 9, 68, 128, 188 and 248, 2 LSB apart at the first
point. Agreement at the samples is printed (model_agreement_samples, a stretch row) with the converter's own
Cs/Cf beside the model's, and the model is held to the transistor codes at the nominal corners only.

**Step deck tolerance and time step.** At tt (extracted OTA, `signoff sim signoff/timvra.toml mdac_steps`) the step
deck read a worst gain error of 0.0667% at reltol 1e-4 and 0.0665% at 1e-5, with offsets of +0.371, -0.362 and
-0.017 mV at both, so it runs at 1e-4. In slow mode the 0.5 ns print step bounded every time step, and 2 ns (a
250th of the phase, as in fast mode) read 0.0715% and offsets of +0.417 and -0.404 mV, against 0.0720%, +0.415 and
-0.407 mV at 0.5 ns, in 165 s of CPU instead of 412 s. mdac_settle also runs at 1e-4 now. On the extracted OTA at
tt it read a settling error of 0.0774% and a common-mode excursion of 21.76 mV, against 0.0775% and 21.77 mV at
1e-5 in the CI run on 41d05f6. On the schematic, where the error is twenty times smaller, it read 0.0071% against
0.0040%.

## Bench time steps

ngspice takes the print step of a transient as its largest step, so a small print step sets the run time of
decks whose edges would allow longer steps. Each change below was run before and after on the same netlist
(extracted OTA) with `signoff sim`, or with ngspice on signoff's own deck and .spiceinit, at tt and at the corner
where its row is tightest.

**Supply-rejection deck too coarse at 5 ns.** A 5 ns print step in mdac_psrr read 52.3198 dB at ss_hot sample 4
against 52.2829 dB at 1 ns, but 53.9188 dB at tt sample 2 against 55.1914 dB. The output ripple there is about
35 uV, and the longer steps do not follow it. At 2 ns the two samples read 55.1900 and 52.2825 dB, so the deck
takes 2 ns. At tt sample 1 it read 60.2711 dB at 2 ns against 60.2723 dB at 1 ns.

**Converter at a 1 ns largest step.** The fast converter read the same five codes at tt, ss_cold and ff_cold with a
1 ns largest step as with 0.5 ns, and its power within 8 ppm (0.582621 against 0.582619 mW at tt, 0.507452 at
ss_cold at both steps, 0.643277 against 0.643272 mW at ff_cold). The step is a 125th of the shortest phase and at
most 2 ns, so the slow run keeps the 2 ns checked for it. The speed-change run takes 1 ns in its slow conversion
too, and at tt it read 188, 68 and 188 (0 LSB) as in the CI run on 41d05f6. It has not been run at ss_cold.

**Start-up deck at a 5 ns print step.** startup read 12.489 mV and 0.01719% at tt with a 5 ns print step against
12.796 mV and 0.01758% at 1 ns, in 266 s of CPU against 547 s. At ss_cold, where startup_cm is tightest, it read
16.721 mV against 16.821 mV in the CI run on 41d05f6, and the same tail error (0.00138%). At ss_hot, where
startup_tail is tightest, it read 0.61653% against 0.61596%. The 25 us run length was kept, because the quiescent
tail is read 15 us after the ramp.

**Settling deck ended after its readings.** mdac_settle ran to the end of the last step's resampling and idle
phases, 264 ns past its last reading. It now stops 10 ns after that reading, and at tt it read 0.0774365% and
21.7563 mV against 0.0774% and 21.76 mV before, in 276 s of CPU against 302 s. The crossing configuration runs the
same deck.

## Datasheet plots

**Plot rerun aborted at ss_hot.** The boost plot reruns the mdac_settle deck of a `signoff sim` run at ss_hot with
the tail currents saved. Run by ngspice directly, it stopped before the transient with a BSIM4 parameter-check
error on a kit hvt pfet of the switch drivers (Dsub and Pclm negative at ss and 105 C), while the same deck run by
signoff passed. Signoff starts ngspice with a start-up file that sets `ng_nomodcheck`, among others. The plot
script now points SPICE_USERINIT_DIR at the start-up file that signoff wrote for that run, so the rerun sees the
same settings as the run it copies.
