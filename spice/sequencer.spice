* Timvra sequencer RTL under d_cosim, with kit cells on its pins

.include $ROOT/spice/sequencer_delay.spice

.subckt sequencer vdd vss clk rst_n hi lo q_samp q_amp sel_pos sel_zero sel_neg
+ code0 code1 code2 code3 code4 code5 code6 code7 valid

* Pin receivers
xclk_in clk vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_2
xrst_in rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_1
xhi_in hi vss vss vdd vdd hi_in sky130_fd_sc_hd__buf_1
xlo_in lo vss vss vdd vdd lo_in sky130_fd_sc_hd__buf_1

ainputs [clk_in rst_n_in hi_in lo_in] [clk_d rst_n_d hi_d lo_d] receiver
.model receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL
* The output delay is the routed sequencer's worst clock-to-output from its flow, at the library
* corner nearest the simulated supply (1.60 V, 1.80 V or 1.95 V). The slow figure at every corner
* makes en_cso glitch at tt and ff_cold, because the phase generator is faster there and the drivers'
* bridge between P1 and P2 needs q_samp to fall while pho is still high.
alogic [clk_d rst_n_d hi_d lo_d]
+ [q_samp_d q_amp_d sel_pos_d sel_zero_d sel_neg_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timvra_sequencer.vvp"] delay={vdd < 1.7 ? sequencer_clock_to_output_slow : vdd < 1.9 ? sequencer_clock_to_output_typical : sequencer_clock_to_output_fast}

aoutputs [q_samp_d q_amp_d sel_pos_d sel_zero_d sel_neg_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d valid_d]
+ [q_samp_a q_amp_a sel_pos_a sel_zero_a sel_neg_a
+ code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a valid_a] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Qualifier buffers
xq_samp q_samp_a vss vss vdd vdd q_samp sky130_fd_sc_hd__buf_2
xq_amp q_amp_a vss vss vdd vdd q_amp sky130_fd_sc_hd__buf_2
xsel_pos sel_pos_a vss vss vdd vdd sel_pos sky130_fd_sc_hd__buf_2
xsel_zero sel_zero_a vss vss vdd vdd sel_zero sky130_fd_sc_hd__buf_2
xsel_neg sel_neg_a vss vss vdd vdd sel_neg sky130_fd_sc_hd__buf_2

* Code and valid buffers
xcode0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xcode4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xcode5 code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
xcode6 code6_a vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
xcode7 code7_a vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1
xvalid valid_a vss vss vdd vdd valid sky130_fd_sc_hd__buf_1

.ends sequencer
