* Timvra MDAC: flip-around 1.5-bit stage with bottom-plate sampling

.subckt mdac vdd vss vinp vinn vrefp vrefn vcm outp outn ib phe phe_b pho pho_b
+ en_in en_in_b en_flip en_flip_b en_cso en_cso_b en_tsv en_tsv_b en_tsx en_tsx_b
+ en_xv en_xv_b en_short en_short_b en_pos en_pos_b en_zero en_zero_b en_neg en_neg_b

* Amplifier
* Cf of the p side feeds back from outp, so its summing node sum_p is the inverting input.
* The output short of P0 also presets the CMFB, so every conversion starts from its balance point.
xota vdd vss sum_n sum_p sum_n sum_p outp outn vcm ib phe phe_b pho pho_b en_short en_short_b ota

* Capacitors, 300 fF each, top plate (c0) on the summing side
xcs_p cs_top_p cs_bot_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcf_p sum_p cf_bot_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcs_n cs_top_n cs_bot_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcf_n sum_n cf_bot_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Input sampling
xin_cs_p vdd vss en_in en_in_b vinp cs_bot_p bootstrap_switch
xin_cf_p vdd vss en_in en_in_b vinp cf_bot_p bootstrap_switch
xin_cs_n vdd vss en_in en_in_b vinn cs_bot_n bootstrap_switch
xin_cf_n vdd vss en_in en_in_b vinn cf_bot_n bootstrap_switch

* Feedback and resampling
xflip_p vdd vss en_flip en_flip_b outp cf_bot_p bootstrap_switch
xflip_n vdd vss en_flip en_flip_b outn cf_bot_n bootstrap_switch
xcso_p vdd vss en_cso en_cso_b outp cs_bot_p bootstrap_switch
xcso_n vdd vss en_cso en_cso_b outn cs_bot_n bootstrap_switch

* Top plates and summing nodes
* The switches to vcm carry a 26 um LVT pfet, the only device that conducts at mid-rail at ss_cold.
xtsv_p vdd vss en_tsv en_tsv_b vcm cs_top_p tgate wn=4 wp=26
xtsv_n vdd vss en_tsv en_tsv_b vcm cs_top_n tgate wn=4 wp=26
xxv_p vdd vss en_xv en_xv_b vcm sum_p tgate wn=4 wp=26
xxv_n vdd vss en_xv en_xv_b vcm sum_n tgate wn=4 wp=26
* The amplify switch is kept small, because its whole channel loads the summing node and part
* of its charge stays there when it opens. Halving it from 2 and 6 um also sped up settling at
* ss, through the lighter summing node.
xtsx_p vdd vss en_tsx en_tsx_b cs_top_p sum_p tgate wn=1 wp=3
xtsx_n vdd vss en_tsx en_tsx_b cs_top_n sum_n tgate wn=1 wp=3

* Reference selection, n side crossed
* The nfet passes vrefn and the pfet vrefp. The switches to vrefp carry a 16 um pfet, so that
* both references reach Cs through about the same resistance: the top-plate switch opens
* while Cs sits on them, and unequal paths split its charge unequally between the halves.
xpos_p vdd vss en_pos en_pos_b vrefp cs_bot_p tgate wn=4 wp=16
xzero_p vdd vss en_zero en_zero_b vcm cs_bot_p tgate wn=4 wp=26
xneg_p vdd vss en_neg en_neg_b vrefn cs_bot_p tgate wn=4 wp=8
xpos_n vdd vss en_pos en_pos_b vrefn cs_bot_n tgate wn=4 wp=8
xzero_n vdd vss en_zero en_zero_b vcm cs_bot_n tgate wn=4 wp=26
xneg_n vdd vss en_neg en_neg_b vrefp cs_bot_n tgate wn=4 wp=16

* Output reset, a few ns against the output load
xshort vdd vss en_short en_short_b outp outn tgate wn=2 wp=8

* Wire load estimates, bottom-plate parasitics included
cw_sum_p sum_p vss 5f
cw_sum_n sum_n vss 5f
cw_cs_top_p cs_top_p vss 3f
cw_cs_top_n cs_top_n vss 3f
cw_cs_bot_p cs_bot_p vss 6f
cw_cs_bot_n cs_bot_n vss 6f
cw_cf_bot_p cf_bot_p vss 6f
cw_cf_bot_n cf_bot_n vss 6f
cw_out_p outp vss 10f
cw_out_n outn vss 10f
.ends mdac
