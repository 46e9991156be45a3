MDAC output noise in hold, OTA with its capacitors and the sub-ADC load, fast mode
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1
* the noise analysis runs on the Sparse solver
.option sparse

.include $ROOT/spice/sub_adc.spice

* Supply, references and bias in fast mode
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 1.3
vrefn_source refn_source 0 0.5
vcm_source cm_source 0 0.9 ac 1
rrefp refp_source vrefp 100
rrefn refn_source vrefn 100
rcm cm_source vcm 100
ibias 0 ibias 10u
rbias ibias 0 10meg
vspeed speed_source 0 {vdd}
rspeed speed_source speed 50
xbias vdd 0 ibias speed iota bias_mirror

* CMFB phases held static with the refresh capacitors across the sense capacitors, preset off
vphe phe_source 0 0
vphe_b phe_b_source 0 {vdd}
vpho pho_source 0 {vdd}
vpho_b pho_b_source 0 0
rphe phe_source phe 50
rphe_b phe_b_source phe_b 50
rpho pho_source pho 50
rpho_b pho_b_source pho_b 50

* Hold: Cf flipped around the OTA, Cs from the output to vcm, replica pair on the summing nodes as
* in the MDAC
xota vdd 0 sum_n sum_p sum_n sum_p outp outn vcm iota phe phe_b pho pho_b 0 vdd ota
xcf_p sum_p outp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcf_n sum_n outn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcs_p vcm outp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcs_n vcm outn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Wire loads as in the MDAC
cw_sum_p sum_p 0 5f
cw_sum_n sum_n 0 5f
cw_out_p outp 0 10f
cw_out_n outn 0 10f

* Sub-ADC on the outputs, comparators in reset as in an even phase
xsub_adc vdd 0 vdd 0 0 outp outn vrefp vrefn hi hi_b lo lo_b sub_adc

* The summing nodes float in hold, so 1 GH paths set their operating point and are open from well below
* the band. Each summing node sits on vcm through 1 kOhm and takes 1/11 of its output through 10 kOhm,
* because a unity path from the output also has a stable state with every node at 0 V. The SC CMFB
* leaves ctrl without a DC path, and the bench closes it at DC only with the CMFB's steady-state law,
* as the loop bench does.
lfb_p outp fb_out_p 1e9
lfb_n outn fb_out_n 1e9
rfb_p fb_out_p fb_sum_p 10k
rfb_n fb_out_n fb_sum_n 10k
rset_p vcm fb_sum_p 1k
rset_n vcm fb_sum_n 1k
lsum_p fb_sum_p sum_p 1e9
lsum_n fb_sum_n sum_n 1e9
bhold hold 0 v = max(v(iota), 0.4) + 0.5*v(outp) + 0.5*v(outn) - v(vcm)
lhold hold xota.ctrl 1e9

.nodeset v(outp)=0.9 v(outn)=0.9 v(sum_p)=0.9 v(sum_n)=0.9 v(xota.v1n)=1 v(xota.v1p)=1 v(xota.tail)=0.3 v(xota.ctrl)=0.7 v(iota)=0.7

* Differential output noise from 1 kHz to 10 GHz. Cs takes this noise when it leaves the output at the
* end of each even phase.
.control
op
let ocm = 0.5*(v(outp) + v(outn))
let odiff = v(outp) - v(outn)
echo "hold_ocm_v = $&ocm"
echo "hold_odiff_v = $&odiff"
noise v(outp,outn) vcm_source dec 20 1k 10g
setplot noise1
let density_min = vecmin(onoise_spectrum)
setplot noise2
let hold_noise_uv = 1e6*onoise_total
echo "hold_density_min = $&noise1.density_min"
echo "hold_noise_uv = $&hold_noise_uv"
.endc
.end
