Transmission gate on-resistance at the MDAC's signal levels
.option num_threads=1

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Each switch sits between two sources 10 mV apart, centred on the level that it passes.
.param probe=10m
.csparam probe={probe}

* Switches to vcm: top plates, summing nodes and the zero reference
vvcm_a vcm_a 0 {0.9 + probe/2}
vvcm_b vcm_b 0 {0.9 - probe/2}
xvcm vdd 0 vdd 0 vcm_a vcm_b tgate wn=4 wp=26

* Reference switches, vrefp through the pfet and vrefn through the nfet
vrefp_a refp_a 0 {1.3 + probe/2}
vrefp_b refp_b 0 {1.3 - probe/2}
xrefp vdd 0 vdd 0 refp_a refp_b tgate wn=4 wp=8
vrefn_a refn_a 0 {0.5 + probe/2}
vrefn_b refn_b 0 {0.5 - probe/2}
xrefn vdd 0 vdd 0 refn_a refn_b tgate wn=4 wp=8

* Amplify switch between the top plate of Cs and the summing node
vamp_a amp_a 0 {0.9 + probe/2}
vamp_b amp_b 0 {0.9 - probe/2}
xamplify vdd 0 vdd 0 amp_a amp_b tgate wn=2 wp=6

.control
op

let ivcm = -i(vvcm_a)
let irefp = -i(vrefp_a)
let irefn = -i(vrefn_a)
let iamp = -i(vamp_a)

* A switch that fails to conduct leaves its figure unprinted, which fails its row.
if ivcm > 0
  let ron_vcm_ohm = probe / ivcm
  echo "ron_vcm_ohm = $&ron_vcm_ohm"
end
if irefp > 0
  let ron_refp_ohm = probe / irefp
  echo "ron_refp_ohm = $&ron_refp_ohm"
end
if irefn > 0
  let ron_refn_ohm = probe / irefn
  echo "ron_refn_ohm = $&ron_refn_ohm"
end
if iamp > 0
  let ron_amplify_ohm = probe / iamp
  echo "ron_amplify_ohm = $&ron_amplify_ohm"
end
.endc

.end
