* Timvra switch enables from the phases and the sequencer's qualifiers

.subckt switch_drivers vdd vss phe phe_b pho pho_b phee phee_b phoe phoe_b
+ q_samp q_amp sel_pos sel_zero sel_neg
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b
+ en_xv en_xv_b en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b

* Every enable ends in an inv_2, which drives the 20 to 40 fF of a pair of switches and their
* wire. The complements of the switches to vcm take an inv_4, since each drives two tgate PMOS
* of 26 um by 0.35 um.

* Sampling qualifier for the odd phases
* q_samp is registered on the rising edge, while pho of the phase before is still high, so a
* term of pho and q_samp would glitch. We hold it in a latch that is open only while phe is
* high, which moves its change to just after phe rises, clear of every odd-phase edge.
xsamp_hold q_samp phe vss vss vdd vdd q_samp_odd sky130_fd_sc_hd__dlxtp_1
xsamp_inv q_samp vss vss vdd vdd q_samp_b sky130_fd_sc_hd__inv_1

* Feedback capacitor latch, set by pho and cleared by phee in P0
xflip_reset phee q_samp vss vss vdd vdd flip_reset_b sky130_fd_sc_hd__nand2_1
xflip_set pho_b flip_state_b vss vss vdd vdd flip_state sky130_fd_sc_hd__nand2_1
xflip_clear flip_reset_b flip_state vss vss vdd vdd flip_state_b sky130_fd_sc_hd__nand2_1
xflip_out flip_state_b vss vss vdd vdd en_flip sky130_fd_sc_hd__inv_2
xflip_out_b flip_state vss vss vdd vdd en_flip_b sky130_fd_sc_hd__inv_2

* Input sampling, held off until the flip switch is open
* phee rises with phe, so the interlock alone leaves only about two gate delays between the
* flip switch opening and the input switch closing. The delay cell adds about 0.4 ns at tt.
xin_lock en_flip_b vss vss vdd vdd flip_open sky130_fd_sc_hd__dlygate4sd3_1
xin_gate phe q_samp flip_open vss vss vdd vdd in_n sky130_fd_sc_hd__nand3_1
xin_mid in_n vss vss vdd vdd in_p sky130_fd_sc_hd__inv_1
xin_out in_n vss vss vdd vdd en_in sky130_fd_sc_hd__inv_2
xin_out_b in_p vss vss vdd vdd en_in_b sky130_fd_sc_hd__inv_2

* Sampling capacitor bottom plate to the output, from P1 through the end of P2 and in every
* later even phase
* The term of q_samp_odd and q_samp_b bridges the gap between P1 and P2, where the plate
* stays on the output, so the enable does not drop for one gap.
xcso_hold pho q_samp_b q_samp_odd vss vss vdd vdd cso_hold_n sky130_fd_sc_hd__o21ai_1
xcso_even phe q_samp_b vss vss vdd vdd cso_even_n sky130_fd_sc_hd__nand2_1
xcso_gate cso_hold_n cso_even_n vss vss vdd vdd cso_p sky130_fd_sc_hd__nand2_1
xcso_mid cso_p vss vss vdd vdd cso_n sky130_fd_sc_hd__inv_1
xcso_out cso_n vss vss vdd vdd en_cso sky130_fd_sc_hd__inv_2
xcso_out_b cso_p vss vss vdd vdd en_cso_b sky130_fd_sc_hd__inv_2

* Sampling capacitor top plate to vcm, from P0 through the end of P2 and in every later even
* phase
xtsv_gate phee q_samp_odd vss vss vdd vdd tsv_n sky130_fd_sc_hd__nor2_1
xtsv_mid tsv_n vss vss vdd vdd tsv_p sky130_fd_sc_hd__inv_1
xtsv_out tsv_n vss vss vdd vdd en_tsv sky130_fd_sc_hd__inv_2
xtsv_out_b tsv_p vss vss vdd vdd en_tsv_b sky130_fd_sc_hd__inv_4

* Sampling capacitor top plate to the summing node
* The early odd phase opens it before the reference switches, so their charge injection
* lands on the bottom plate of Cs and not on the summing node. Both enables take an inv_1 on
* purpose: over its slower edge the switch's channel charge shares out between Cs and the
* summing node while the switch still conducts, so the two halves keep equal shares even
* though their Cs sit on different references.
xtsx_gate phoe q_amp vss vss vdd vdd tsx_n sky130_fd_sc_hd__nand2_1
xtsx_mid tsx_n vss vss vdd vdd tsx_p sky130_fd_sc_hd__inv_1
xtsx_out tsx_n vss vss vdd vdd en_tsx sky130_fd_sc_hd__inv_1
xtsx_out_b tsx_p vss vss vdd vdd en_tsx_b sky130_fd_sc_hd__inv_1

* Summing node to vcm
xxv_gate phee q_samp vss vss vdd vdd xv_n sky130_fd_sc_hd__nand2_1
xxv_mid xv_n vss vss vdd vdd xv_p sky130_fd_sc_hd__inv_1
xxv_out xv_n vss vss vdd vdd en_xv sky130_fd_sc_hd__inv_2
xxv_out_b xv_p vss vss vdd vdd en_xv_b sky130_fd_sc_hd__inv_4

* OTA output short
xshort_gate phe q_samp vss vss vdd vdd short_n sky130_fd_sc_hd__nand2_1
xshort_mid short_n vss vss vdd vdd short_p sky130_fd_sc_hd__inv_1
xshort_out short_n vss vss vdd vdd en_short sky130_fd_sc_hd__inv_2
xshort_out_b short_p vss vss vdd vdd en_short_b sky130_fd_sc_hd__inv_2

* Reference selection
xpos_gate pho sel_pos vss vss vdd vdd pos_n sky130_fd_sc_hd__nand2_1
xpos_mid pos_n vss vss vdd vdd pos_p sky130_fd_sc_hd__inv_1
xpos_out pos_n vss vss vdd vdd en_pos sky130_fd_sc_hd__inv_2
xpos_out_b pos_p vss vss vdd vdd en_pos_b sky130_fd_sc_hd__inv_2

xzero_gate pho sel_zero vss vss vdd vdd zero_n sky130_fd_sc_hd__nand2_1
xzero_mid zero_n vss vss vdd vdd zero_p sky130_fd_sc_hd__inv_1
xzero_out zero_n vss vss vdd vdd en_zero sky130_fd_sc_hd__inv_2
xzero_out_b zero_p vss vss vdd vdd en_zero_b sky130_fd_sc_hd__inv_4

xneg_gate pho sel_neg vss vss vdd vdd neg_n sky130_fd_sc_hd__nand2_1
xneg_mid neg_n vss vss vdd vdd neg_p sky130_fd_sc_hd__inv_1
xneg_out neg_n vss vss vdd vdd en_neg sky130_fd_sc_hd__inv_2
xneg_out_b neg_p vss vss vdd vdd en_neg_b sky130_fd_sc_hd__inv_2

.ends switch_drivers
