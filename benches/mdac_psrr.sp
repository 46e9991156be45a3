MDAC supply rejection in hold
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1

.include $ROOT/spice/mdac.spice
.include $ROOT/spice/switch_drivers.spice
.include $ROOT/spice/sub_adc.spice

.param th=125n per={2*th} edge=1n qd=0.8n ripple=20m
.param warm={8*per}

* Supply with 1 MHz ripple, references with the top level's decoupling, bias in fast mode
vsupply supply 0 sin({vdd} {ripple} 1meg)
rsupply supply vdd 1
vrefp_source refp_source 0 1.3
vrefn_source refn_source 0 0.5
vcm_source cm_source 0 0.9
rrefp refp_source vrefp 100
rrefn refn_source vrefn 100
rcm cm_source vcm 100
xdecouple_p1 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_p2 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_p3 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_p4 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_n1 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_n2 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_n3 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_n4 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_c1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_c2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_c3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_c4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vdd iota bias_mirror

* Input, +0.4 V differential after the warm-up conversion
vinp_source inp_source 0 pwl(0 0.9 {warm-20n} 0.9 {warm-19n} 1.1)
vinn_source inn_source 0 pwl(0 0.9 {warm-20n} 0.9 {warm-19n} 0.7)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* Clock through 50 Ohm. A regular conversion of sixteen phases with zero input brings the stage
* into normal operation. It then samples the input in P0, and the clock stays low from the next
* edge on, so the stage rests in the P1 hold: Cf flipped around the OTA, Cs on the output with its
* top plate at vcm. Qualifiers follow their clock edges by 0.8 ns.
vclk_source clk_source 0 pwl(0 0 {edge} {vdd} {th} {vdd} {th+edge} 0
+ {per} 0 {per+edge} {vdd} {per+th} {vdd} {per+th+edge} 0
+ {2*per} 0 {2*per+edge} {vdd} {2*per+th} {vdd} {2*per+th+edge} 0
+ {3*per} 0 {3*per+edge} {vdd} {3*per+th} {vdd} {3*per+th+edge} 0
+ {4*per} 0 {4*per+edge} {vdd} {4*per+th} {vdd} {4*per+th+edge} 0
+ {5*per} 0 {5*per+edge} {vdd} {5*per+th} {vdd} {5*per+th+edge} 0
+ {6*per} 0 {6*per+edge} {vdd} {6*per+th} {vdd} {6*per+th+edge} 0
+ {7*per} 0 {7*per+edge} {vdd} {7*per+th} {vdd} {7*per+th+edge} 0
+ {warm} 0 {warm+edge} {vdd} {warm+th} {vdd} {warm+th+edge} 0)
rclk clk_source clk 50
xphases vdd 0 clk phe phe_b pho pho_b phee phee_b phoe phoe_b phase_generator
vq_samp q_samp_drive 0 pwl(0 {vdd} {2*th+qd} {vdd} {2*th+qd+edge} 0 {warm+qd} 0 {warm+qd+edge} {vdd})
vq_amp q_amp_drive 0 pwl(0 0 {3*th+qd} 0 {3*th+qd+edge} {vdd} {warm+th+qd} {vdd} {warm+th+qd+edge} 0)
vsel_pos sel_pos_drive 0 0
vsel_neg sel_neg_drive 0 0
vsel_zero sel_zero_drive 0 pwl(0 0 {3*th+qd} 0 {3*th+qd+edge} {vdd} {warm+th+qd} {vdd} {warm+th+qd+edge} 0)
xbuf_q_samp q_samp_drive 0 0 vdd vdd q_samp sky130_fd_sc_hd__buf_2
xbuf_q_amp q_amp_drive 0 0 vdd vdd q_amp sky130_fd_sc_hd__buf_2
xbuf_sel_pos sel_pos_drive 0 0 vdd vdd sel_pos sky130_fd_sc_hd__buf_2
xbuf_sel_neg sel_neg_drive 0 0 vdd vdd sel_neg sky130_fd_sc_hd__buf_2
xbuf_sel_zero sel_zero_drive 0 0 vdd vdd sel_zero sky130_fd_sc_hd__buf_2

xdrivers vdd 0 phe phe_b pho pho_b phee phee_b phoe phoe_b q_samp q_amp sel_pos sel_zero sel_neg
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b en_xv en_xv_b
+ en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b switch_drivers

* Device under test
xmdac vdd 0 vinp vinn vrefp vrefn vcm outp outn iota phe phe_b pho pho_b
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b en_xv en_xv_b
+ en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b mdac

* Sub-ADC, clocked as in the converter, with the sequencer's input buffers on its decisions
xsub_adc vdd 0 clk phoe phe_b outp outn vrefp vrefn hi hi_b lo lo_b sub_adc
xhi_in hi 0 0 vdd vdd hi_seq sky130_fd_sc_hd__buf_1
xlo_in lo 0 0 vdd vdd lo_seq sky130_fd_sc_hd__buf_1

.save v(outp) v(outn) v(vdd)

* Ripple at the supply pins and on the differential output over two ripple periods from 3 us.
* Each amplitude is a least-squares fit of a 1 MHz sine and cosine together with an offset and
* a linear drift. The hold gain is 1, so the output ripple is also the input-referred ripple.
* held_v is the mean differential output, which should be the sampled 0.4 V.
.control
* The print step is also the largest step. 5 ns moved psrr_db by 1.3 dB at tt sample 2, 2 ns by 0.001 dB.
tran 2n 5u 3u
linearize v(outp) v(outn) v(vdd)
let phase = 2*pi*1e6*time
let sine = sin(phase)
let cosine = cos(phase)
let drift = time - mean(time)
let drift_drift = mean(drift*drift)
let drift_sine = mean(drift*sine)
let sine_sine = mean(sine*sine)
let cosine_cosine = mean(cosine*cosine)
let determinant = sine_sine*drift_drift - drift_sine*drift_sine

let output = v(outp) - v(outn)
let held_v = mean(output)
let output = output - held_v
let output_sine = (mean(output*sine)*drift_drift - mean(output*drift)*drift_sine)/determinant
let output_cosine = mean(output*cosine)/cosine_cosine
let output_ripple = sqrt(output_sine*output_sine + output_cosine*output_cosine)

let supply = v(vdd) - mean(v(vdd))
let supply_sine = (mean(supply*sine)*drift_drift - mean(supply*drift)*drift_sine)/determinant
let supply_cosine = mean(supply*cosine)/cosine_cosine
let supply_ripple = sqrt(supply_sine*supply_sine + supply_cosine*supply_cosine)

let psrr_db = 20*log10(supply_ripple/output_ripple)
let output_ripple_uv = 1e6*output_ripple
let supply_ripple_mv = 1e3*supply_ripple
echo "held_v = $&held_v"
echo "supply_ripple_mv = $&supply_ripple_mv"
echo "output_ripple_uv = $&output_ripple_uv"
echo "psrr_db = $&psrr_db"
.endc
.end
