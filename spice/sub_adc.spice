* Timvra sub-ADC: two StrongARM comparators at +Vref/4 and -Vref/4

.subckt sub_adc vdd vss clk phe phoe_b outp outn vrefp vrefn hi hi_b lo lo_b
xladder vrefp vrefn vss tap_hi tap_lo threshold_ladder

* Strobe
* The comparators evaluate once the early odd phase has opened the top plate of Cs after the
* rising clock edge, so their kickback lands on a summing node that holds Cf alone and no charge
* is lost. They reset only when the even phase ends, after the early phase has opened Cs again,
* because the reset moves the input pairs' channel charge onto the MDAC outputs.
xstrobe clk phoe_b phe vss vss vdd vdd strobe sky130_fd_sc_hd__a21o_2

* hi: outp - outn above +0.2 V
xcomp_hi vdd vss strobe outp outn tap_hi tap_lo hi hi_b comparator

* lo: outp - outn above -0.2 V
xcomp_lo vdd vss strobe outp outn tap_lo tap_hi lo lo_b comparator
.ends sub_adc
