* Timvra sub-ADC: two StrongARM comparators at +Vref/4 and -Vref/4

.subckt sub_adc vdd vss clk phoe phe_b outp outn vrefp vrefn hi hi_b lo lo_b
xladder vrefp vrefn vss tap_hi tap_lo threshold_ladder

* Strobe
* The comparators evaluate in the window between the early odd phase falling and the even phase
* rising. By then the top plate of Cs has left the summing node, so their kickback lands on a
* node that holds Cf alone and no charge is lost. They reset as the even phase starts, where the
* OTA resamples Cs and has the whole phase to recover from the reset kick, so no switching of
* theirs falls at the start of an amplify phase. The NOR latches hold the decisions until the
* sequencer takes them at the falling edge.
xstrobe phoe clk phe_b vss vss vdd vdd strobe sky130_fd_sc_hd__and3b_2

* hi: outp - outn above +0.2 V
xcomp_hi vdd vss strobe outp outn tap_hi tap_lo hi hi_b comparator

* lo: outp - outn above -0.2 V
xcomp_lo vdd vss strobe outp outn tap_lo tap_hi lo lo_b comparator
.ends sub_adc
