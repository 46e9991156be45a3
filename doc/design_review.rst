Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst corner.
A second reading of the plan and the specification followed, with two more cases (S1 and S2).
Each finding below was checked against the plan's numbers, and the plan was changed where it held.
The last column names the test or run that covers the finding, or the part that will once it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - Reference selection for P3 registered on the rising edge that ends P1, where the comparators only start
       deciding d1, so each amplify used the previous decision (+47% of full scale read 160 or 250, not 188).
       Qualifiers registered on the edge that ends their phase also changed while that phase was high.
     - Each qualifier is registered on the edge that starts its phase and settles inside the non-overlap gap.
       Decisions are captured on the falling edge after the comparators fire. The Cf switch, which stays on
       across phases, is held by an SR latch in the drivers and interlocked with the input switches.
     - dc rows of the converter bench; the sequencer's Icarus bench checks that amplify k uses d_k; the
       drivers_timing run outside CI (``make drivers-corners``, schematic) gives a smallest non-overlap gap of
       2.11 ns at tt, 3.08 ns at ss_cold and 1.48 ns at ff_cold, a smallest interlock separation of 0.60,
       0.66 and 0.42 ns, and no glitch on any enable
   * - R2
     - high
     - Phase margin was budgeted at the amplify load and quiescent tail. In hold (feedback factor 0.75, Cs on
       the output) it was about 30 degrees, and 11 to 19 degrees at three times the tail current.
     - Compensation set for the hold configuration at full boost. The boost scales the second stage, and the
       nulling resistor is a triode MOS that tracks 1/gm2 in both modes.
     - pm_quiescent, pm_boosted and pm_common_mode rows (ota_loop bench), both configurations and both modes
   * - R3
     - high
     - A boost into the tail alone cannot flow at DC against current-source loads, and in a conversion it
       leaves through the Miller capacitors as common-mode current, lifting both outputs toward 1.42 V.
     - Half of the boost goes into each first-stage load, so the boost is purely differential.
     - tail_boost row with the first-stage and output common modes printed; common-mode excursion printed by
       the mdac_settle bench
   * - R4
     - medium
     - One current subtractor gives max(0, I1 - I2), so no boost at -0.4 V.
     - Two cross-connected subtractors are summed, so the boost follows the magnitude of the imbalance.
     - tail_boost bench at +0.4 V and -0.4 V, worse ratio reported
   * - R5
     - medium
     - Settling closed only at typical. At ss_hot the bias gave 44 to 48 MHz and 77 to 84 ns against 80 ns,
       and at ss_cold a plain vcm switch added about 3 ns.
     - Unity-gain frequency of 60 MHz at ss_hot. Every vcm switch at most 1 kOhm at ss_cold and 1.62 V.
       Replica gates counted in the input parasitic.
     - mdac_settling row at every corner, worst step of each polarity and a d = 0 step
   * - R6
     - medium
     - A class-A second stage slews its rising output at 20 to 28 V/us, which the tail boost does not help.
     - The boost scales the second stage. Slew target 50 V/us both ways at ss_hot.
     - mdac_settling row, both polarities
   * - R7
     - medium
     - d8 of a conversion is decided at the start of the next, so a 12 us run never forms the fifth code.
     - The fast run lasts 12.5 us and the slow run 50 us, inputs stepped at P0 boundaries.
     - converter and converter_slow benches
   * - R8
     - medium
     - The CI estimate left out the model's block runs, the fault replays and the start-up run.
     - Estimate revised, and CI's wall time recorded at every landing.
     - CI wall time and converter CPU time in the README
   * - R9
     - low
     - Input common mode off 0.9 V moves the summing node; at 1.0 V and ss_cold the tail keeps 0.22 V.
     - Input common mode specified as 0.9 V within 50 mV.
     - OTA benches at ss_cold with the input common mode at 0.85 V and 0.95 V, run outside CI
       (``make input-cm``, schematic): gain 70.44 dB at worst, tail_boost 3.03 at worst (speed 1,
       0.85 V), pm_quiescent 85.9, pm_boosted 69.5 and pm_cm 76.9 degrees at worst, and 0.46 V to 0.59 V
       across the input pair
   * - R10
     - low
     - The noise estimate counted 600 fF per side, but Cs is resampled in P1, so only Cf keeps the sample.
     - Noise figure corrected to 300 fF per side plus the resampling of Cs.
     - the model's kT/C term (the model is not built yet)
   * - S1
     - high
     - Nothing ties the routed sequencer's clock-to-output delay to the phase generator's window. The benches
       take the qualifiers from RTL under d_cosim with no cell delay, and the flow's slack rows test only the
       output constraint they are given. A routed output 1 ns late holds q_samp into P2 and corrupts the held
       input of every conversion, while every row still passes.
     - The flow's output constraint must come from the phase generator's window at each corner, and the same
       delay must be applied to the sequencer's outputs in the driver run and the converter benches.
     - flow_setup_slow and flow_setup_fast, whose output budgets are the smallest non-overlap gap at each
       corner (3.08 ns slow, 1.48 ns fast), run by CI. Routed worst clock-to-output 2.26 ns slow and 0.66 ns
       fast (q_samp), slack 0.82 ns at both. The d_cosim wrapper takes the routed figure of the library corner
       nearest the simulated supply, and drivers_timing at every crossing corner gives no glitch and a
       qualifier margin of at least 2.05 ns
   * - S2
     - medium
     - An NMOS common-source second stage sets the first-stage output at VGS2, so the NMOS input pair has
       VDS = VGS1 + VGS2 - 0.9 V, close to zero at ff and 105 C in slow mode, and the gain is lost.
     - The second stage is PMOS common-source with NMOS current-source loads, so the first-stage output sits
       near vdd - VSG2 and the input pair keeps its VDS.
     - ota_gain, pm_boosted and pair_headroom (at least 0.15 V across the pair) rows of the crossing
       configuration at ff and 105 C, 1.62 V and 1.98 V, both modes, run by CI. The first run (``make
       crossing``, schematic) gave 0.835 V and 0.717 V across the pair (speed 0 and 1) at 1.62 V, 1.197 V and
       1.079 V at 1.98 V, a gain of 69.3 dB to 72.0 dB and pm_boosted of 65.2 to 69.1 degrees
   * - S3
     - low
     - The ripple row's 1 MHz is exactly twice the 500 kS/s conversion rate, so a ripple locked to the clock
       aliases to DC, where it only moves the offset, and the row would pass whatever the supply rejection.
     - The model bench runs the 50 mV ripple at 1.0404 MHz, 331 bins above 1 MHz in a 4096-sample record, so
       that its alias has a bin of its own.
     - sndr_ripple row (model bench, every corner), 49.24 dB at worst, with the rejection that each run
       measures on the MDAC (61.6 dB at tt)

Review of the first landing
---------------------------

The converter, its leaf cells and its benches were read and simulated at single corners, CI was run on a clean
clone, and CI's own converter waveforms were examined. Seven more faults were found, R11 to R17. Each is repaired,
and each repair has a row of its own or a bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R11
     - high
     - The comparators fired on the rising clock edge while the top plate of Cs was still on the summing node,
       so their kickback cost every kept residue 0.3% to 2% (a gain of 1.97 to 1.99 per step).
     - The strobe is clk AND NOT phoe AND NOT phe, so the comparators decide in the window after the early odd
       phase has opened Cs's top plate and reset when the even phase starts. Their NOR latches hold the
       decision until the sequencer takes it. The last 0.1% at ff came from the top-plate switch's own
       charge, split unequally because the two references reached Cs through different resistances. That
       switch is now smaller and on slower enables, and the switches to vrefp have a wider pfet.
     - mdac_kept and mdac_kept_slow rows (mdac_settle with the real sub-ADC, reltol 1e-5), at most 0.2% at
       every corner and crossing. With the old strobe the same bench gave 1.19% (fast) and 1.67% (slow) at tt
       (schematic)
   * - R12
     - high
     - mdac_settle and ota_loop loaded the MDAC with gate capacitors, so no bench saw the kickback of R11.
     - mdac_settle, mdac_psrr and startup carry the real sub-ADC with its clock and phases as in the converter.
       ota_loop carries it with its clock inputs held where each configuration leaves them.
     - every MDAC and OTA loop row
   * - R13
     - medium
     - The bootstrapped switch's thin-oxide cascode held the input plus a threshold, about 2.0 V at 1.35 V
       input at ff_cold.
     - The cascode MCAS is an nfet_g5v0d10v5. At turn-on the bottom plate fell to -0.5 V, so MUP and MKICK saw
       up to 2.45 V. A wider MBOT on a delayed en_b now holds it through the top plate's first dump, and a
       second pull-up on ctl from the delayed path (MUP2) holds ctl at the supply until en_b has fallen.
     - switch_stress_settled row (bootstrap_switch bench, every corner). The switch_stress row, which counts
       the transitions too, went from -0.65 to -0.080 V (read at a 10 ps step) and is still missed. What is
       left is the Miller step of the inverters that drive the switch's gates, so it stays in the pending list
   * - R14
     - medium
     - The load boost (14 units) did not match the tail boost (16 units), and the output common mode dipped
       59 to 111 mV early in amplify.
     - Both boosts are 16 units, and a cascode on vcm holds the load-boost mirror at the tail's drain voltage,
       so they also match in current (boosted output common mode 0.889 V at tt in ota_loop, against 0.813 V
       without it). The dip itself came from the CMFB's start (R16) and is gone with its preset.
     - cm_excursion row (mdac_settle, at most 50 mV at every corner, 10 to 125 ns after the amplify edge);
       cm_edge_mv printed beside it for the switching edge
   * - R15
     - medium
     - With the extracted OTA the converter runs grow, and the slow run started last.
     - The converter runs no longer simulate a discarded warm-up conversion, and the extracted OTA's slowdown
       was measured on a short bench first. The configuration lists the longest runs first, but signoff starts
       the runs in the order of the locked rows, so the slow converter run still starts about 10 minutes in.
     - the extracted OTA's slowdown at tt (ota_gain 20 s of CPU on the schematic against 52 s extracted,
       mdac_settle 255 s against 352 s, the converter about 1.5 times); CI wall time and the converter's CPU
       times in the README
   * - R16
     - high
     - The first conversion after start read 68 for an ideal 8 with valid asserted, and a speed change left
       the CMFB's charge matched to the old bias.
     - In every P0, and so all through reset, the OTA is preset to its quiescent point: ctrl on ib, the outputs
       on vcm, v1n and v1p on a replica of the second stage, and the boost off.
     - the converter benches check their first conversion; speed_change row (converter_speed, fast to slow and
       back, at tt and ss_cold)
   * - R17
     - medium
     - The comparator thresholds followed the output common mode (0.344 V at 0.80 V, 0.135 V at 1.0 V).
     - The pairs are LVT at W=1 and L=1 on the shared triode tail, whose larger overdrive makes the two
       pairs' gains differ less with the common mode. Current-source tails of their own met the sweep but tied
       on large inputs, so they were dropped.
     - comparator_threshold row (comparator bench, both thresholds within 0.1 V of +-Vref/4 for output common
       modes of 0.80 to 1.00 V, every corner)

Review of the second landing and of the plan's additions
--------------------------------------------------------

The landed converter was run on a clean clone and its power was split by block in a whole fast conversion at tt.
A further reading of the plan's additions beyond the specification (power target, power-down, capacitor leaf, CI
budget) gave R24 to R29, of which R25, R26, R28 and R29 belong to the power-down pin and the drawn capacitors and are
not built yet. Rows marked open below are in ``signoff/pending`` under keys of their own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R18
     - high
     - The drawn OTA settled twenty times worse than its schematic (0.0775% against 0.0040% at tt), and with
       four fixed-seed mismatch samples at tt mdac_settle read up to 0.307% extracted and 0.394% on the schematic.
     - Open in this release. The cause was found on the schematic: the subtractors' dead zone of 10% left a
       boost node partly on under mismatch, and it returned slowly. The repair (subtractors four times their
       diode, boost exactly off below about 25 mV of imbalance) reads 0.0020 to 0.0135% over the four samples
       at tt on the schematic, together with the power cut of R22 (design notes), and is not in this release.
       The layout's share is repaired: the OTA is drawn as a mirror image, each net of a pair on its own half,
       and the 1.07 fF from each boost node into the opposite summing node that a first mirror drawing had
       (0.212% at tt when added to the schematic alone) is gone.
     - mdac_settling row at every corner on the drawn OTA (0.0018% at tt and 0.0057% at ff_cold extracted,
       against 0.0775% and 0.084% before); with four mismatch samples at tt the mirror-drawn OTA reads 0.054,
       0.198, 0.042 and 0.021% (``signoff sim --samples 4``), so mdac_settling_mismatch stays in the pending
       list until the circuit's repair is drawn
   * - R19
     - medium
     - The model took a per-step offset as a gain error for each decision (48.89 dB against 49.38 dB).
     - Gain and offset per decision are fitted from two residue levels of a short step deck in converter
       timing (mdac_steps), and the model's stage equation carries an offset per decision. mdac_kept judges the
       fitted gain and prints the offsets beside it.
     - model tests with a known gain and offset per decision; mdac_kept and mdac_kept_slow rows;
       model_agreement_samples (printed, stretch), because the block decks draw other mismatch values than the
       converter
   * - R20
     - medium
     - The crossing configuration simulated the OTA as a schematic.
     - The crossing configuration names the OTA's layout, so every crossing row runs the extracted OTA.
     - every row of ``signoff run signoff/crossing.toml``
   * - R21
     - medium
     - The start-up bench left out the sequencer, so nothing showed recovery from a bad state.
     - A converter run of one conversion starts from outputs at the rails, summing nodes at ground, the boost
       on for both polarities and the CMFB's control and plates charged (``.ic``), with the sequencer, drivers
       and sub-ADC, through reset.
     - restart_code row (restart bench, both modes, tt and ss_cold, extracted OTA)
   * - R22
     - medium
     - 86% of the macro's 328 uA was OTA quiescent current, and the boost acted for under 1% of a conversion.
     - Open in this release. A lower-power schematic (second stage 60 uA, tail 20 uA, 5 uA into ib) read
       0.230 mW at tt on the schematic, but its OTA rows were not rerun on the final sizes, its common-mode
       excursion with mismatch reached 57.8 mV at ff_cold, and it is not drawn yet (design notes).
     - power_fast_target in the pending list; the boost plot in the datasheet shows the tail current of this
       release through the worst amplify step at ss_hot
   * - R23
     - medium
     - The plan budgeted the Cs to Cf ratio at 0.054% three sigma, where the kit's MIM model gives about 0.3%
       sigma.
     - Budget corrected in the plan. Cs and Cf stay at 300 fF.
     - dc_fast_mismatch and sndr_mismatch rows
   * - R24
     - high
     - A 40 uA second stage would take pm_boosted in hold at ff_cold under 55 deg.
     - The lower-power schematic keeps 60 uA in the second stage, sized from pm_boosted at ff_cold (58.6 deg
       on the schematic in slow mode). Not in this release, with R22.
     - pm_boosted row at every corner on the drawn OTA, once the lower-power OTA is drawn
   * - R27
     - high
     - CI took 53 to 58 minutes on eight cores in earlier runs, and a clean-clone run of the landed commit took
       5553 s of wall time and 33,882 s of CPU on the machine of this release.
     - The model's block runs use the short step deck in place of the 600 ns settle bench at reltol 1e-5, and
       the other runs were shortened where their figures do not move (README, Run times). CI prints its wall and
       CPU time.
     - CI wall and CPU time in the README, measured beside the landed commit's on the same machine: 3284 s and
       22925 s on commit 7ae9bfb against 5553 s and 33882 s, 68% of the CPU, still over the aims of 55% and
       30 minutes
