Bootstrapped switch stress, on-resistance and gate hold over the input range
.option num_threads=1

* Input levels, then a hold at the top of the range as long as the Cf switch stays on in slow mode
.param level1=0.45 level2=0.75 level3=1.05 level4=1.35
.param slot=400n lead=50n width=200n edge=1n
.param hold_start={4*slot+lead} hold=7.5u
.param stop={4*slot+2*lead+hold+100n}
.param step=0.3 rload=20k
.csparam vdd_value={vdd}
.csparam half={vdd/2}
.csparam stop={stop}
.csparam levels_stop={4*slot}
.csparam slot={slot}
.csparam lead={lead}
.csparam width={width}
.csparam hold_start={hold_start}
.csparam hold={hold}
.csparam rload={rload}

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Input through 1 kOhm, stepped while the switch is off
vin in_source 0 pwl(0 {level1} {slot-edge} {level1} {slot} {level2} {2*slot-edge} {level2}
+ {2*slot} {level3} {3*slot-edge} {level3} {3*slot} {level4})
rin in_source a 1k

* Far side: pulled to the mirror level while the switch is off, so that a and b sit up to 0.9 V
* apart, and stepped by +-step around the input while it is on to read the on-resistance.
vload load_source 0 pwl(0 {1.8-level1}
+ {lead} {1.8-level1} {lead+edge} {level1+step} {lead+width/2} {level1+step} {lead+width/2+edge} {level1-step}
+ {lead+width} {level1-step} {lead+width+edge} {1.8-level2}
+ {slot+lead} {1.8-level2} {slot+lead+edge} {level2+step} {slot+lead+width/2} {level2+step} {slot+lead+width/2+edge} {level2-step}
+ {slot+lead+width} {level2-step} {slot+lead+width+edge} {1.8-level3}
+ {2*slot+lead} {1.8-level3} {2*slot+lead+edge} {level3+step} {2*slot+lead+width/2} {level3+step} {2*slot+lead+width/2+edge} {level3-step}
+ {2*slot+lead+width} {level3-step} {2*slot+lead+width+edge} {1.8-level4}
+ {3*slot+lead} {1.8-level4} {3*slot+lead+edge} {level4+step} {3*slot+lead+width/2} {level4+step} {3*slot+lead+width/2+edge} {level4-step}
+ {3*slot+lead+width} {level4-step} {3*slot+lead+width+edge} {1.8-level4}
+ {hold_start} {1.8-level4} {hold_start+edge} {level4+step} {hold_start+hold-100n} {level4+step} {hold_start+hold-100n+edge} {level4-step}
+ {hold_start+hold} {level4-step} {hold_start+hold+edge} {1.8-level4})
rload load_source b {rload}
xcs b 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1

* Enable drivers as in the MDAC, loaded with four switches like en_in
von on_source 0 pwl(0 0
+ {lead} 0 {lead+edge} {vdd} {lead+width} {vdd} {lead+width+edge} 0
+ {slot+lead} 0 {slot+lead+edge} {vdd} {slot+lead+width} {vdd} {slot+lead+width+edge} 0
+ {2*slot+lead} 0 {2*slot+lead+edge} {vdd} {2*slot+lead+width} {vdd} {2*slot+lead+width+edge} 0
+ {3*slot+lead} 0 {3*slot+lead+edge} {vdd} {3*slot+lead+width} {vdd} {3*slot+lead+width+edge} 0
+ {hold_start} 0 {hold_start+edge} {vdd} {hold_start+hold} {vdd} {hold_start+hold+edge} 0)
ron on_source on 50
xgate on 0 0 vdd vdd on_n sky130_fd_sc_hd__inv_1
xmid on_n 0 0 vdd vdd on_p sky130_fd_sc_hd__inv_1
xout on_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xout_b on_p 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_2

* Device under test, and the other three switches on its enables held at mid-rail
vmid mid_source 0 0.9
rmid mid_source mid_rail 100
xdut vdd 0 en en_b a b bootstrap_switch
xload1 vdd 0 en en_b mid_rail mid_rail bootstrap_switch
xload2 vdd 0 en en_b mid_rail mid_rail bootstrap_switch
xload3 vdd 0 en en_b mid_rail mid_rail bootstrap_switch

* Settled-state mask for the stress figure, not part of the circuit
vsettled settled 0 pwl(0 1 {lead-1n} 1 {lead} 0 {lead+20n} 0 {lead+20n+edge} 1
+ {lead+width-1n} 1 {lead+width} 0 {lead+width+20n} 0 {lead+width+20n+edge} 1
+ {slot+lead-1n} 1 {slot+lead} 0 {slot+lead+20n} 0 {slot+lead+20n+edge} 1
+ {slot+lead+width-1n} 1 {slot+lead+width} 0 {slot+lead+width+20n} 0 {slot+lead+width+20n+edge} 1
+ {2*slot+lead-1n} 1 {2*slot+lead} 0 {2*slot+lead+20n} 0 {2*slot+lead+20n+edge} 1
+ {2*slot+lead+width-1n} 1 {2*slot+lead+width} 0 {2*slot+lead+width+20n} 0 {2*slot+lead+width+20n+edge} 1
+ {3*slot+lead-1n} 1 {3*slot+lead} 0 {3*slot+lead+20n} 0 {3*slot+lead+20n+edge} 1
+ {3*slot+lead+width-1n} 1 {3*slot+lead+width} 0 {3*slot+lead+width+20n} 0 {3*slot+lead+width+20n+edge} 1
+ {hold_start-1n} 1 {hold_start} 0 {hold_start+20n} 0 {hold_start+20n+edge} 1
+ {hold_start+hold-1n} 1 {hold_start+hold} 0 {hold_start+hold+20n} 0 {hold_start+hold+20n+edge} 1)

.save v(settled) v(vdd) v(a) v(b) v(load_source) v(en) v(en_b)
+ v(xdut.gate) v(xdut.top) v(xdut.bot) v(xdut.ctl) v(xdut.mid) v(xdut.en_bd) v(xdut.xd)

.control
* The stress is read twice: over the four levels at a 10 ps step, for the drivers' overshoot of
* about 50 ps, and over the whole run at 0.05 ns for the hold, whose edges repeat the fourth
* level's. At tt a 0.05 ns step read the peak 9 mV below a 5 ps step, and 10 ps 3 mV below it.
set worst = 0
set worst_settled = 0
set worst_pair = none
foreach step 0.01n 0.05n
  if $step = 0.01n
    tran 0.01n $&levels_stop
  else
    tran 0.05n $&stop
  end

  * Terminal pairs of every thin-oxide device. MCAS is thick oxide and is left out. Pairs of two
  * logic nets (en, en_b, en_bd and the node between its two inverters, vdd, vss) are left out
  * too, because they carry the kit driver's own swing, as at every gate that it drives.
  * Junctions to the substrate are far below their breakdown.
  let ms_gs = v(xdut.gate) - v(a)
  let ms_gd = v(xdut.gate) - v(b)
  let ms_ds = v(b) - v(a)
  let min_gs = v(xdut.gate) - v(xdut.bot)
  let min_gd = v(xdut.gate) - v(a)
  let min_ds = v(a) - v(xdut.bot)
  let mbot_gd = v(xdut.en_bd) - v(xdut.bot)
  let mbot_ds = v(xdut.bot)
  let mchg_gs = v(xdut.gate) - v(xdut.top)
  let mchg_gd = v(xdut.gate) - v(vdd)
  let mchg_ds = v(vdd) - v(xdut.top)
  let mtop_gs = v(xdut.ctl) - v(xdut.top)
  let mtop_gd = v(xdut.ctl) - v(xdut.gate)
  let mtop_ds = v(xdut.gate) - v(xdut.top)
  let mup_gd = v(en) - v(xdut.ctl)
  let mup_ds = v(xdut.ctl) - v(vdd)
  let mup2_gd = v(xdut.xd) - v(xdut.ctl)
  let mkick_gs = v(en) - v(xdut.bot)
  let mkick_gd = v(en) - v(xdut.ctl)
  let mkick_ds = v(xdut.ctl) - v(xdut.bot)
  let mtrack_gs = v(xdut.gate) - v(xdut.bot)
  let mtrack_gd = v(xdut.gate) - v(xdut.ctl)
  let mtrack_ds = v(xdut.ctl) - v(xdut.bot)
  let moff_gd = v(en_b) - v(xdut.mid)
  let moff_ds = v(xdut.mid)

  * Largest voltage, and the largest over the settled states alone (settled is high from 20 ns
  * after each enable edge to the next)
  foreach pair ms_gs ms_gd ms_ds min_gs min_gd min_ds mbot_gd mbot_ds mchg_gs mchg_gd mchg_ds mtop_gs mtop_gd mtop_ds mup_gd mup_ds mup2_gd mkick_gs mkick_gd mkick_ds mtrack_gs mtrack_gd mtrack_ds moff_gd moff_ds
    let peak = vecmax(abs($pair))
    let peak_settled = vecmax(abs($pair)*v(settled))
    if peak > $worst
      set worst = "$&peak"
      set worst_pair = $pair
    end
    if peak_settled > $worst_settled
      set worst_settled = "$&peak_settled"
    end
  end
end

* Margins are rounded to 1 mV, because nodes held at a rail sit some tens of uV beyond it in
* the transient solution.
let worst = $worst
let worst_settled = $worst_settled
let stress_margin = floor(1000*(vdd_value - worst) + 0.5)/1000
let settled_margin = floor(1000*(vdd_value - worst_settled) + 0.5)/1000
echo "worst pair: $worst_pair"
echo "stress_max_v = $&worst"
echo "stress_margin_v = $&stress_margin"
echo "settled_stress_max_v = $&worst_settled"
echo "settled_stress_margin_v = $&settled_margin"

* Turn-off at the top of the range, from the enable edge to the gate reaching the input
let gate_source = v(xdut.gate) - v(a)
let t_edge = 3*slot + lead + width
meas tran off_edge when v(en)=$&half td=$&t_edge fall=1
meas tran off_gate when gate_source=0 td=$&t_edge fall=1
let turn_off = 1e9*(off_gate - off_edge)
echo "turn_off_ns = $&turn_off"

* On-resistance from the step of the far-side current, each level and the end of the hold
let current = (v(load_source) - v(b))/rload
let drop = v(b) - v(a)
let ron_worst = 0
foreach start 0 1 2 3 hold
  if $start = hold
    let t_high = hold_start + hold - 105n
    let t_low = hold_start + hold - 5n
  else
    let t_high = $start*slot + lead + width/2 - 5n
    let t_low = $start*slot + lead + width - 5n
  end
  unlet drop_high drop_low current_high current_low
  meas tran drop_high find drop at=$&t_high
  meas tran drop_low find drop at=$&t_low
  meas tran current_high find current at=$&t_high
  meas tran current_low find current at=$&t_low
  let ron = (drop_high - drop_low)/(current_high - current_low)
  echo "ron_$start = $&ron"
  if ron > ron_worst
    let ron_worst = ron
  end
end
echo "ron_max_ohm = $&ron_worst"

* Gate hold over 7.5 us at the top of the range
let t_start = hold_start + 50n
let t_end = hold_start + hold - 5n
meas tran vgs_start find gate_source at=$&t_start
meas tran vgs_end find gate_source at=$&t_end
let droop = 1000*(vgs_start - vgs_end)
let vgs_peak = vecmax(ms_gs)
if vecmax(ms_gd) > vgs_peak
  let vgs_peak = vecmax(ms_gd)
end
echo "vgs_max_v = $&vgs_peak"
echo "vgs_hold_end_v = $&vgs_end"
echo "droop_mv = $&droop"
.endc
.end
