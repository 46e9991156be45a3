OTA loop gain in the MDAC's hold and amplify configurations, quiescent and fully boosted, and CM loop
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1

.include $ROOT/spice/sub_adc.spice

.param vicm=0.9
.param boost_drive=0.2

* supply, bias and references
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vspeed speed_src 0 {speed*vdd}
rspeed speed_src speed 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
vicm_src icm_src 0 {vicm}
* references as AC ground for the amplify phase, through their 100 Ohm
vref ref_src 0 0.9
rref ref_src ref 100
vrefp_src refp_src 0 1.3
rrefp refp_src vrefp 100
vrefn_src refn_src 0 0.5
rrefn refn_src vrefn 100

* CMFB phases held static for the small-signal runs (pho on: refresh caps across the sense caps)
vphe phe_src 0 0
vpheb pheb_src 0 {vdd}
vpho pho_src 0 {vdd}
vphob phob_src 0 0
rphe phe_src phe 50
rpheb pheb_src phe_b 50
rpho pho_src pho 50
rphob phob_src pho_b 50

* replica gates joined to the summing nodes at AC; their DC apart sets the boost
vsenp senp_src 0 {vicm}
vsenn senn_src 0 {vicm}

.subckt loop_half vdd vss vcm ref phe phe_b pho pho_b speed senp_src senn_src icm_src
+ outp outn olp oln sinp sinn hold_offset vrefp vrefn strobe_clk strobe_phoe strobe_phe_b
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd vss ibias speed iota bias_mirror
xota vdd vss sinp sinn senp senn outp outn vcm iota phe phe_b pho pho_b vss vdd ota
* replica gates: 10 pF to the summing node, DC through 1 GH
csenp senp sinp 10p
csenn senn sinn 10p
lsenp senp_src senp 1e9
lsenn senn_src senn 1e9
* the real sub-ADC on the outputs, its clock inputs held where the configuration leaves them
xsub_adc vdd vss strobe_clk strobe_phoe strobe_phe_b olp oln vrefp vrefn hi hi_b lo lo_b sub_adc
* switch parasitics, estimates
cswp sinp vss 5f
cswn sinn vss 5f
* DC feedback through 1 GH on both ends: sets the operating point, open at AC
lfop olp fbop 1e9
lfon oln fbon 1e9
rfbp fbop fbn 100k
rfbn fbon fbp 100k
rfip icm_src fbp 1k
rfin icm_src fbn 1k
lfbp fbp sinp 1e9
lfbn fbn sinn 1e9
* The SC CMFB leaves ctrl without a DC path. For the operating point the bench closes the CM loop at
* DC only, through 1 GH, with the CMFB's steady-state law (ctrl = ib + ocm - vcm); at AC the real
* sense and refresh capacitors close it.
bhold hold hold_offset v = max(v(iota), 0.4) + 0.5*v(outp) + 0.5*v(outn) - v(vcm)
lhold hold xota.ctrl 1e9
.ends

* hold: Cf flipped around the OTA, Cs from the output to vcm, the comparators in reset as in an even
* phase after their decision window
xh vdd 0 vcm ref phe phe_b pho pho_b speed senp_src senn_src icm_src outp_h outn_h olp_h oln_h sinp_h sinn_h 0
+ vrefp vrefn vdd 0 0 loop_half
xcfph olp_h sinn_h sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcfnh oln_h sinp_h sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcsph vcm olp_h sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcsnh vcm oln_h sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1

* amplify: Cs from the summing node to the reference, Cf around the OTA, the comparators in reset
* as in an odd phase
xa vdd 0 vcm ref phe phe_b pho pho_b speed senp_src senn_src icm_src outp_a outn_a olp_a oln_a sinp_a sinn_a 0
+ vrefp vrefn 0 vdd vdd loop_half
xcfpa olp_a sinn_a sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcfna oln_a sinp_a sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcspa sinn_a ref sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcsna sinp_a ref sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1

* differential loop break at the OTA outputs: series voltage and shunt current injection
vzph olp_h outp_h dc 0 ac 1
vznh oln_h outn_h dc 0 ac -1
izph 0 outp_h dc 0 ac 0
iznh 0 outn_h dc 0 ac 0
vzpa olp_a outp_a dc 0 ac 1
vzna oln_a outn_a dc 0 ac -1
izpa 0 outp_a dc 0 ac 0
izna 0 outn_a dc 0 ac 0

* CM loop of the hold copy, broken at the output CM: the OTA's response to ctrl and to the input CM
* with each driven through 1 F, and the network's response to the outputs driven through 1 F
vforce force 0 dc 0 ac 0
cforce force xh.xota.ctrl 1e-18
vsum sum 0 dc 0 ac 0
csump sum sinp_h 1e-18
csumn sum sinn_h 1e-18
vdrive drive 0 dc 0 ac 0
cdrivep drive outp_h 1e-18
cdriven drive outn_h 1e-18

* The boosted operating point converges only from a start near the quiescent one
.option rshunt=1e12
.nodeset v(outp_h)=0.9 v(outn_h)=0.9 v(xh.xota.v1n)=1 v(xh.xota.v1p)=1 v(xh.xota.tail)=0.3 v(xh.xota.ctrl)=0.7 v(xh.iota)=0.7
.nodeset v(outp_a)=0.9 v(outn_a)=0.9 v(xa.xota.v1n)=1 v(xa.xota.v1p)=1 v(xa.xota.tail)=0.3 v(xa.xota.ctrl)=0.7 v(xa.iota)=0.7

.csparam vicm={vicm}
.csparam vdd_value={vdd}
.csparam boost_drive={boost_drive}

.control
save all
let fstart = 1e3
let fstop = 3e9
let cm_worst = 180

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(driver)/v(load)
* under voltage injection and Ti = i(driver)/i(load) under current injection, both differential
foreach state 0 1
  if $state = 1
    let sen_hi = vicm + boost_drive
    let sen_lo = vicm - boost_drive
    alter vsenp dc = $&sen_hi
    alter vsenn dc = $&sen_lo
  end

  op
  let ocm_hold = 0.5*(v(outp_h) + v(outn_h))
  let ocm_amp = 0.5*(v(outp_a) + v(outn_a))
  let ocm_error = abs(ocm_hold - 0.9)
  if abs(ocm_amp - 0.9) > ocm_error
    let ocm_error = abs(ocm_amp - 0.9)
  end
  set ocm_error = "$&ocm_error"
  set ocm_now = "$&ocm_hold"
  * voltage injection
  alter vzph ac = 1
  alter vznh ac = -1
  alter vzpa ac = 1
  alter vzna ac = -1
  ac dec 20 $&fstart $&fstop
  set vplot = $curplot

  * current injection
  alter vzph ac = 0
  alter vznh ac = 0
  alter vzpa ac = 0
  alter vzna ac = 0
  alter izph ac = 1
  alter iznh ac = -1
  alter izpa ac = 1
  alter izna ac = -1
  ac dec 20 $&fstart $&fstop
  alter izph ac = 0
  alter iznh ac = 0
  alter izpa ac = 0
  alter izna ac = 0

  let tv = -({$vplot}.v(outp_h) - {$vplot}.v(outn_h))/({$vplot}.v(olp_h) - {$vplot}.v(oln_h))
  let iload = -(i(vzph) - i(vznh))
  let ti = (2 - iload)/iload
  let t_hold = (tv*ti - 1)/(tv + ti + 2)
  let tv = -({$vplot}.v(outp_a) - {$vplot}.v(outn_a))/({$vplot}.v(olp_a) - {$vplot}.v(oln_a))
  let iload = -(i(vzpa) - i(vzna))
  let ti = (2 - iload)/iload
  let t_amp = (tv*ti - 1)/(tv + ti + 2)
  let hold_db = db(t_hold)
  let hold_ph = 180/pi*cph(t_hold)
  let amp_db = db(t_amp)
  let amp_ph = 180/pi*cph(t_amp)
  meas ac ugf_hold when hold_db=0
  meas ac ph_hold find hold_ph at=ugf_hold
  meas ac ugf_amp when amp_db=0
  meas ac ph_amp find amp_ph at=ugf_amp
  let pm_hold = 180 + ph_hold
  let pm_amp = 180 + ph_amp
  let pm_worst = pm_hold
  if pm_amp < pm_hold
    let pm_worst = pm_amp
  end
  * a false operating point (outputs far from vcm) prints no margin, so its row fails
  if $ocm_error > 0.05
    echo "operating point off: output CM error $ocm_error V"
    let pm_worst = -1
  end
  if $state = 0
    echo "ocm_quiescent = $ocm_now"
    echo "ugf_hold_quiescent = $&ugf_hold"
    echo "ugf_amp_quiescent = $&ugf_amp"
    echo "pm_hold_quiescent_deg = $&pm_hold"
    echo "pm_amp_quiescent_deg = $&pm_amp"
    echo "pm_quiescent_deg = $&pm_worst"
  else
    echo "ocm_boosted = $ocm_now"
    echo "ugf_hold_boosted = $&ugf_hold"
    echo "ugf_amp_boosted = $&ugf_amp"
    echo "pm_hold_boosted_deg = $&pm_hold"
    echo "pm_amp_boosted_deg = $&pm_amp"
    echo "pm_boosted_deg = $&pm_worst"
  end

  * CM loop: T = -(Gc Bc + Gi Bi), with Gc and Gi from ctrl and the input CM to the output CM,
  * Bc and Bi from the output CM back to them; with the refresh capacitors across the sense ones and away
  foreach refresh 1 0
    if $refresh = 0
      alter vpho dc = 0
      alter vphob dc = $&vdd_value
      alter vphe dc = $&vdd_value
      alter vpheb dc = 0
    end
    alter cforce = 1
    alter csump = 1
    alter csumn = 1
    alter vforce ac = 1
    ac dec 20 $&fstart $&fstop
    set cplot = $curplot
    alter vforce ac = 0
    alter vsum ac = 1
    ac dec 20 $&fstart $&fstop
    set splot = $curplot
    alter vsum ac = 0
    alter cforce = 1e-18
    alter csump = 1e-18
    alter csumn = 1e-18
    alter cdrivep = 1
    alter cdriven = 1
    alter vdrive ac = 1
    ac dec 20 $&fstart $&fstop
    alter cdrivep = 1e-18
    alter cdriven = 1e-18
    alter vdrive ac = 0
    let gain_ctrl = 0.5*({$cplot}.v(outp_h) + {$cplot}.v(outn_h))
    let gain_input = 0.5*({$splot}.v(outp_h) + {$splot}.v(outn_h))
    let t_cm = -gain_ctrl*v(xh.xota.ctrl) - gain_input*0.5*(v(sinp_h) + v(sinn_h))
    let cm_db = db(t_cm)
    let cm_ph = 180/pi*cph(t_cm)
    meas ac ugf_cm when cm_db=0
    meas ac ph_cm find cm_ph at=ugf_cm
    let pm_cm = 180 + ph_cm
    let dc_cm = cm_db[0]
    echo "cm_loop_db_$state$refresh = $&dc_cm"
    echo "ugf_cm_$state$refresh = $&ugf_cm"
    echo "pm_cm_$state$refresh = $&pm_cm"
    if pm_cm < cm_worst
      let cm_worst = pm_cm
    end
    if $ocm_error > 0.05
      let cm_worst = -1
    end
  end
  alter vpho dc = $&vdd_value
  alter vphob dc = 0
  alter vphe dc = 0
  alter vpheb dc = $&vdd_value
end

echo "pm_cm_deg = $&cm_worst"
.endc
.end
