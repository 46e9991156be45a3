* Timvra top level: 8-bit cyclic ADC macro

.include mdac.spice
.include sub_adc.spice
.include switch_drivers.spice
.include sequencer.spice

.subckt timvra vdda vssa vddd vssd vinp vinn vrefp vrefn vcm ibias clk speed rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 valid

* reference and common-mode decoupling, 4 pF each as four 1 pF MIM units
xdec_rp1 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_rp2 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_rp3 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_rp4 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_rn1 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_rn2 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_rn3 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_rn4 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_cm1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_cm2 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_cm3 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_cm4 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias and clock phases
xbias vdda vssa ibias speed iota bias_mirror
xphases vddd vssd clk phe phe_b pho pho_b phee phee_b phoe phoe_b phase_generator

* sequencer and switch drivers
xsequencer vddd vssd clk rst_n hi lo q_samp q_amp sel_pos sel_zero sel_neg
+ code0 code1 code2 code3 code4 code5 code6 code7 valid sequencer
xdrivers vddd vssd phe phe_b pho pho_b phee phee_b phoe phoe_b q_samp q_amp sel_pos sel_zero sel_neg
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b en_xv en_xv_b
+ en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b switch_drivers

* MDAC and sub-ADC
xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn iota phe phe_b pho pho_b
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b en_xv en_xv_b
+ en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b mdac
xsub_adc vdda vssa clk phoe phe_b outp outn vrefp vrefn hi hi_b lo lo_b sub_adc
.ends timvra
