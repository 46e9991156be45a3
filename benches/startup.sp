Timvra start-up: MDAC, bias and phases after a 10 us supply ramp from 0 V
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/switch_drivers.spice
.include $ROOT/spice/sub_adc.spice


* supply ramp through 1 Ohm, bias current from the same rail
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ibias vdd ibias 10u
rbias vdd ibias 10meg

* references, input at mid-scale
vrefp_source refp_source 0 1.3
rrefp refp_source vrefp 100
vrefn_source refn_source 0 0.5
rrefn refn_source vrefn 100
vcm_source cm_source 0 0.9
rcm cm_source vcm 100
vinp_source inp_source 0 0.9
rinp inp_source vinp 1k
vinn_source inn_source 0 0.9
rinn inn_source vinn 1k

* clock running from the start, 4 MHz
vclock clock_source 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
rclock clock_source clk 50

* sequencer left out: qualifiers idle low, so the MDAC holds and resamples
vidle idle 0 0
xbias vdd 0 ibias vdd iota bias_mirror
xphases vdd 0 clk phe phe_b pho pho_b phee phee_b phoe phoe_b phase_generator
xdrivers vdd 0 phe phe_b pho pho_b phee phee_b phoe phoe_b idle idle idle idle idle
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b en_xv en_xv_b
+ en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b switch_drivers
xdut vdd 0 vinp vinn vrefp vrefn vcm outp outn iota phe phe_b pho pho_b
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b en_xv en_xv_b
+ en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b mdac

* sub-ADC input as the load
xload vdd 0 clk phoe phe_b outp outn vrefp vrefn hi hi_b lo lo_b sub_adc

* timvra/tail_bench.py writes in the tail devices of the netlist being simulated, so {tail_saves}
* and {tail_current} stand for the schematic's Mtail, Mtba and Mtbb or the layout's fingers alike
.control
save v(outp) v(outn) {tail_saves}

* ramp of 10 us, read 5 us after it over one clock period; the quiescent tail is read 15 us after it
* The print step is also the largest step, and the clock edges set their own steps
tran 5n 25u
let ocm = (v(outp) + v(outn)) / 2
let tail = {tail_current}
meas tran ocm_ramp avg ocm from=15u to=15.25u
meas tran tail_ramp avg tail from=15u to=15.25u
meas tran tail_quiescent avg tail from=24.75u to=25u
meas tran ocm_quiescent avg ocm from=24.75u to=25u

let ocm_error_mv = 1000 * abs(ocm_ramp - 0.9)
let tail_error_pct = 100 * abs(tail_ramp / tail_quiescent - 1)
let tail_quiescent_ua = 1e6 * tail_quiescent
echo "ocm_error_mv = $&ocm_error_mv"
echo "tail_error_pct = $&tail_error_pct"
echo "tail_quiescent_ua = $&tail_quiescent_ua"
.endc
.end
