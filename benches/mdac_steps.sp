MDAC residue kept after each amplify step of one conversion in converter timing, with the real sub-ADC
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1
* The kept residue is a charge on a floating node, which the default reltol moves by up to 0.1 %.
* At tt 1e-4 and 1e-5 give the same gains within 0.0005 % and offsets within 0.001 mV.
.option reltol=1e-4

.include $ROOT/spice/mdac.spice
.include $ROOT/spice/switch_drivers.spice
.include $ROOT/spice/sub_adc.spice

.param speed=1
.param th={speed*125n + (1-speed)*500n} per={2*th} edge=1n qd=0.8n
* The conversion starts at the third rising edge, as the converter's first one after reset
.param c0={3*per}

* Forced decisions of amplify steps 1 to 6 for a held input of +0.18 V. The residues
* run +0.18, -0.44, -0.08, -0.16, +0.48, +0.16 and +0.32 V, so that each decision
* amplifies two levels about 0.25 V apart: d = +1 at steps 1 and 5, d = -1 at steps 2
* and 4, and d = 0 at steps 3 and 6.
.param d1=1 d2=-1 d3=0 d4=-1 d5=1 d6=0
.param vin=0.18

* Supply, references with the top level's decoupling, bias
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

* DC input through 1 kOhm per side
vinp_source inp_source 0 {0.9+vin/2}
vinn_source inn_source 0 {0.9-vin/2}
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* Clock through 50 Ohm
vclk_source clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {th-edge} {per})
rclk clk_source clk 50
xphases vdd 0 clk phe phe_b pho pho_b phee phee_b phoe phoe_b phase_generator

* Qualifiers 0.8 ns after their clock edges, as the sequencer sets them. q_samp stays high
* from the start, as under reset, until the rising edge that starts P2. q_amp rises on the
* falling edge that starts P3, and each reference selection holds from the falling edge that
* starts its amplify phase to the next one.
.param a1={c0+3*th+qd} a2={c0+5*th+qd} a3={c0+7*th+qd} a4={c0+9*th+qd} a5={c0+11*th+qd}
+ a6={c0+13*th+qd} a7={c0+15*th+qd}
vq_samp q_samp_drive 0 pwl(0 {vdd} {c0+2*th+qd} {vdd} {c0+2*th+qd+edge} 0)
vq_amp q_amp_drive 0 pwl(0 0 {a1} 0 {a1+edge} {vdd})
.func on(d, k) {d == k ? vdd : 0}
vsel_pos sel_pos_drive 0 pwl(0 0 {a1} 0 {a1+edge} {on(d1,1)} {a2} {on(d1,1)} {a2+edge} {on(d2,1)}
+ {a3} {on(d2,1)} {a3+edge} {on(d3,1)} {a4} {on(d3,1)} {a4+edge} {on(d4,1)} {a5} {on(d4,1)}
+ {a5+edge} {on(d5,1)} {a6} {on(d5,1)} {a6+edge} {on(d6,1)} {a7} {on(d6,1)} {a7+edge} 0)
vsel_zero sel_zero_drive 0 pwl(0 0 {a1} 0 {a1+edge} {on(d1,0)} {a2} {on(d1,0)} {a2+edge} {on(d2,0)}
+ {a3} {on(d2,0)} {a3+edge} {on(d3,0)} {a4} {on(d3,0)} {a4+edge} {on(d4,0)} {a5} {on(d4,0)}
+ {a5+edge} {on(d5,0)} {a6} {on(d5,0)} {a6+edge} {on(d6,0)} {a7} {on(d6,0)} {a7+edge} 0)
vsel_neg sel_neg_drive 0 pwl(0 0 {a1} 0 {a1+edge} {on(d1,-1)} {a2} {on(d1,-1)} {a2+edge} {on(d2,-1)}
+ {a3} {on(d2,-1)} {a3+edge} {on(d3,-1)} {a4} {on(d3,-1)} {a4+edge} {on(d4,-1)} {a5} {on(d4,-1)}
+ {a5+edge} {on(d5,-1)} {a6} {on(d5,-1)} {a6+edge} {on(d6,-1)} {a7} {on(d6,-1)} {a7+edge} 0)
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

.save v(outp) v(outn)
* The print step, which is also the largest time step, follows the phase, as the bias does
.tran {th/250} {c0+15*th}

* Residue on Cs at the end of each even phase, 2 ns before the rising edge that ends it:
* held_k at the end of P(2k), before amplify step k, and kept_k at the end of P(2k+2), after
* it. The residue kept after a 125 ns amplify phase holds that phase's incomplete settling.
.param e1={c0+3*th-2n} e2={c0+5*th-2n} e3={c0+7*th-2n} e4={c0+9*th-2n} e5={c0+11*th-2n}
+ e6={c0+13*th-2n} e7={c0+15*th-2n}
.meas tran held_1 find par('v(outp)-v(outn)') at={e1}
.meas tran held_2 find par('v(outp)-v(outn)') at={e2}
.meas tran held_3 find par('v(outp)-v(outn)') at={e3}
.meas tran held_4 find par('v(outp)-v(outn)') at={e4}
.meas tran held_5 find par('v(outp)-v(outn)') at={e5}
.meas tran held_6 find par('v(outp)-v(outn)') at={e6}
.meas tran kept_1 find par('v(outp)-v(outn)') at={e2}
.meas tran kept_2 find par('v(outp)-v(outn)') at={e3}
.meas tran kept_3 find par('v(outp)-v(outn)') at={e4}
.meas tran kept_4 find par('v(outp)-v(outn)') at={e5}
.meas tran kept_5 find par('v(outp)-v(outn)') at={e6}
.meas tran kept_6 find par('v(outp)-v(outn)') at={e7}
.meas tran decision_1 param='d1'
.meas tran decision_2 param='d2'
.meas tran decision_3 param='d3'
.meas tran decision_4 param='d4'
.meas tran decision_5 param='d5'
.meas tran decision_6 param='d6'

* Gain and offset of each decision from its two steps, against the ideal 2 Vo - d Vref
*   gain_d = (kept_b - kept_a) / (ideal_b - ideal_a), offset_d = kept_a - gain_d ideal_a
* Vref is the nominal 0.8 V, so the reference's drop at the pins counts as offset.
.meas tran ideal_1 param='2*held_1-d1*0.8'
.meas tran ideal_2 param='2*held_2-d2*0.8'
.meas tran ideal_3 param='2*held_3-d3*0.8'
.meas tran ideal_4 param='2*held_4-d4*0.8'
.meas tran ideal_5 param='2*held_5-d5*0.8'
.meas tran ideal_6 param='2*held_6-d6*0.8'
.meas tran gain_plus param='(kept_5-kept_1)/(ideal_5-ideal_1)'
.meas tran gain_minus param='(kept_4-kept_2)/(ideal_4-ideal_2)'
.meas tran gain_zero param='(kept_6-kept_3)/(ideal_6-ideal_3)'
.meas tran offset_plus_mv param='1000*(kept_1-gain_plus*ideal_1)'
.meas tran offset_minus_mv param='1000*(kept_2-gain_minus*ideal_2)'
.meas tran offset_zero_mv param='1000*(kept_3-gain_zero*ideal_3)'
.meas tran kept_gain_error_pct param='100*max(max(abs(gain_plus-1),abs(gain_minus-1)),abs(gain_zero-1))'
.meas tran kept_offset_mv param='max(max(abs(offset_plus_mv),abs(offset_minus_mv)),abs(offset_zero_mv))'

.end
