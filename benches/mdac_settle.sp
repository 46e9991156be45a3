MDAC amplify settling and output common mode, with the real sub-ADC
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1
* At tt 1e-4 and 1e-5 give the same settling error within 0.001 % and excursion within 0.02 mV
.option reltol=1e-4

.include $ROOT/spice/mdac.spice
.include $ROOT/spice/switch_drivers.spice
.include $ROOT/spice/sub_adc.spice

.param speed=1
.param th={speed*125n + (1-speed)*500n} per={2*th} edge=1n qd=0.8n
* Fast mode holds the amplify phase for 625 ns, so that the residue has a final value to settle to.
.param hold={speed*625n + (1-speed)*th}
.param warm={8*per} conv={5*th+hold}
.param c1={warm} c2={warm+conv} c3={warm+2*conv}
.param ta={3*th+edge/2}

* Supply, references with the top level's decoupling, bias in fast mode
vsupply supply 0 {vdd}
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
vspeed speed_source 0 {speed*vdd}
rspeed speed_source speed 50
xbias vdd 0 ibias speed iota bias_mirror

* Input, stepped 20 ns before each conversion
vinp_source inp_source 0 pwl(0 0.9 {c1-20n} 0.9 {c1-19n} 0.985 {c2-20n} 0.985
+ {c2-19n} 0.815 {c3-20n} 0.815 {c3-19n} 1.015)
vinn_source inn_source 0 pwl(0 0.9 {c1-20n} 0.9 {c1-19n} 0.815 {c2-20n} 0.815
+ {c2-19n} 0.985 {c3-20n} 0.985 {c3-19n} 0.785)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* Clock through 50 Ohm: one regular conversion of sixteen phases with zero input, which brings
* the stage from its operating point into normal operation, then for each step P0, P1, P2, an
* amplify phase P3 (held for 625 ns in fast mode), the resampling phase P4 that keeps its residue
* on Cs, and an idle odd phase P5.
vclk_source clk_source 0 pwl(0 0 {edge} {vdd} {th} {vdd} {th+edge} 0
+ {per} 0 {per+edge} {vdd} {per+th} {vdd} {per+th+edge} 0
+ {2*per} 0 {2*per+edge} {vdd} {2*per+th} {vdd} {2*per+th+edge} 0
+ {3*per} 0 {3*per+edge} {vdd} {3*per+th} {vdd} {3*per+th+edge} 0
+ {4*per} 0 {4*per+edge} {vdd} {4*per+th} {vdd} {4*per+th+edge} 0
+ {5*per} 0 {5*per+edge} {vdd} {5*per+th} {vdd} {5*per+th+edge} 0
+ {6*per} 0 {6*per+edge} {vdd} {6*per+th} {vdd} {6*per+th+edge} 0
+ {7*per} 0 {7*per+edge} {vdd} {7*per+th} {vdd} {7*per+th+edge} 0
+ {warm} 0 {warm+edge} {vdd} {warm+th} {vdd} {warm+th+edge} 0
+ {warm+2*th} 0 {warm+2*th+edge} {vdd} {warm+3*th} {vdd} {warm+3*th+edge} 0
+ {warm+3*th+hold} 0 {warm+3*th+hold+edge} {vdd} {warm+4*th+hold} {vdd} {warm+4*th+hold+edge} 0
+ {warm+conv} 0) r={warm}
rclk clk_source clk 50
xphases vdd 0 clk phe phe_b pho pho_b phee phee_b phoe phoe_b phase_generator

* Qualifiers 0.8 ns after their clock edges, the sequencer's clock-to-output. q_samp is high in
* P0 and P1. q_amp and the reference selection change on falling edges, from the one that starts
* P3 to the one that starts P5.
vq_samp q_samp_drive 0 pwl(0 {vdd} {2*th+qd} {vdd} {2*th+qd+edge} 0
+ {c1+qd} 0 {c1+qd+edge} {vdd} {c1+2*th+qd} {vdd} {c1+2*th+qd+edge} 0
+ {c2+qd} 0 {c2+qd+edge} {vdd} {c2+2*th+qd} {vdd} {c2+2*th+qd+edge} 0
+ {c3+qd} 0 {c3+qd+edge} {vdd} {c3+2*th+qd} {vdd} {c3+2*th+qd+edge} 0)
vq_amp q_amp_drive 0 pwl(0 0 {3*th+qd} 0 {3*th+qd+edge} {vdd} {c1+th+qd} {vdd} {c1+th+qd+edge} 0
+ {c1+3*th+qd} 0 {c1+3*th+qd+edge} {vdd} {c1+4*th+hold+qd} {vdd} {c1+4*th+hold+qd+edge} 0
+ {c2+3*th+qd} 0 {c2+3*th+qd+edge} {vdd} {c2+4*th+hold+qd} {vdd} {c2+4*th+hold+qd+edge} 0
+ {c3+3*th+qd} 0 {c3+3*th+qd+edge} {vdd} {c3+4*th+hold+qd} {vdd} {c3+4*th+hold+qd+edge} 0)
vsel_pos sel_pos_drive 0 pwl(0 0 {c1+3*th+qd} 0 {c1+3*th+qd+edge} {vdd} {c1+4*th+hold+qd} {vdd} {c1+4*th+hold+qd+edge} 0)
vsel_neg sel_neg_drive 0 pwl(0 0 {c2+3*th+qd} 0 {c2+3*th+qd+edge} {vdd} {c2+4*th+hold+qd} {vdd} {c2+4*th+hold+qd+edge} 0)
vsel_zero sel_zero_drive 0 pwl(0 0 {3*th+qd} 0 {3*th+qd+edge} {vdd} {c1+th+qd} {vdd} {c1+th+qd+edge} 0
+ {c3+3*th+qd} 0 {c3+3*th+qd+edge} {vdd} {c3+4*th+hold+qd} {vdd} {c3+4*th+hold+qd+edge} 0)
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

.save v(outp) v(outn) v(vrefp) v(vrefn)
* The run ends 10 ns after the last reading, in the long amplify hold of the last step
.tran 0.5n {c3+ta+610n}

* Residue 80 ns into each amplify phase and at its end. Each step's error is
*   100 * |vd(ta + 80 ns) - vd(ta + 600 ns)| / |vd(ta + 600 ns)|
* with vd = v(outp) - v(outn) and ta the clock edge that starts the amplify phase. That phase is
* held for 625 ns, so vd(ta + 600 ns) is its final value. The held inputs of +0.17 V (d = +1),
* -0.17 V (d = -1) and +0.23 V (d = 0) lie 30 mV, three sigma of comparator offset, beyond the
* +-0.2 V thresholds. They give output steps of -0.63, +0.63 and +0.23 V, and every final
* residue is 0.46 V in size. error_pct is the worst of the three.
.meas tran early_neg find par('v(outp)-v(outn)') at={c1+ta+80n}
.meas tran final_neg find par('v(outp)-v(outn)') at={c1+ta+600n}
.meas tran early_pos find par('v(outp)-v(outn)') at={c2+ta+80n}
.meas tran final_pos find par('v(outp)-v(outn)') at={c2+ta+600n}
.meas tran early_zero find par('v(outp)-v(outn)') at={c3+ta+80n}
.meas tran final_zero find par('v(outp)-v(outn)') at={c3+ta+600n}
.meas tran error_neg_pct param='100*abs(early_neg-final_neg)/abs(final_neg)'
.meas tran error_pos_pct param='100*abs(early_pos-final_pos)/abs(final_pos)'
.meas tran error_zero_pct param='100*abs(early_zero-final_zero)/abs(final_zero)'
.meas tran error_pct param='max(max(error_neg_pct,error_pos_pct),error_zero_pct)'

* Output common mode against vcm in each amplify phase. The switches that open and close at the
* phase edges inject charge that moves both outputs together by up to 80 mV for a few ns. That is
* gone long before the comparators look again, so cm_edge_mv reports the first 10 ns after the
* clock edge and cm_excursion_mv, the OTA's own common-mode control, the rest of the first 125 ns.
.meas tran cm_high_neg max par('(v(outp)+v(outn))/2') from={c1+ta+10n} to={c1+ta+th}
.meas tran cm_low_neg min par('(v(outp)+v(outn))/2') from={c1+ta+10n} to={c1+ta+th}
.meas tran cm_high_pos max par('(v(outp)+v(outn))/2') from={c2+ta+10n} to={c2+ta+th}
.meas tran cm_low_pos min par('(v(outp)+v(outn))/2') from={c2+ta+10n} to={c2+ta+th}
.meas tran cm_high_zero max par('(v(outp)+v(outn))/2') from={c3+ta+10n} to={c3+ta+th}
.meas tran cm_low_zero min par('(v(outp)+v(outn))/2') from={c3+ta+10n} to={c3+ta+th}
.meas tran cm_excursion_mv param='1000*max(max(max(cm_high_neg,cm_high_pos),cm_high_zero)-0.9,0.9-min(min(cm_low_neg,cm_low_pos),cm_low_zero))'
.meas tran edge_high_neg max par('(v(outp)+v(outn))/2') from={c1+ta-2n} to={c1+ta+10n}
.meas tran edge_low_neg min par('(v(outp)+v(outn))/2') from={c1+ta-2n} to={c1+ta+10n}
.meas tran edge_high_pos max par('(v(outp)+v(outn))/2') from={c2+ta-2n} to={c2+ta+10n}
.meas tran edge_low_pos min par('(v(outp)+v(outn))/2') from={c2+ta-2n} to={c2+ta+10n}
.meas tran cm_edge_mv param='1000*max(max(edge_high_neg,edge_high_pos)-0.9,0.9-min(edge_low_neg,edge_low_pos))'

.end
