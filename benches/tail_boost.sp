OTA tail current at +0.4 V and -0.4 V differential input over its quiescent value
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1

.param vicm=0.9
.param vdiff=0.4
.param period={speed*250n + (1-speed)*1u}
.param phase_width={period/2 - 4n}
.param segment={speed*4u + (1-speed)*16u}
.csparam segment={segment}
.csparam period={period}

* supply, bias and references
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ibias vdd ibias 10u
rbias vdd ibias 10meg
vspeed speed_src 0 {speed*vdd}
rspeed speed_src speed 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
xbias vdd 0 ibias speed iota bias_mirror

* CMFB phases, non-overlapping by 2 ns
vphe phe_src 0 pulse(0 {vdd} 1n 1n 1n {phase_width} {period})
vpheb pheb_src 0 pulse({vdd} 0 1n 1n 1n {phase_width} {period})
vpho pho_src 0 pulse(0 {vdd} {1n + period/2} 1n 1n {phase_width} {period})
vphob phob_src 0 pulse({vdd} 0 {1n + period/2} 1n 1n {phase_width} {period})
rphe phe_src phe 50
rpheb pheb_src phe_b 50
rpho pho_src pho 50
rphob phob_src pho_b 50

* input: zero, then +vdiff, then -vdiff, each for one segment, 10 ns edges, 1 kOhm per side
vinp inp_src 0 pwl(0 {vicm} {segment} {vicm} {segment + 10n} {vicm + vdiff/2}
+ {2*segment} {vicm + vdiff/2} {2*segment + 10n} {vicm - vdiff/2})
vinn inn_src 0 pwl(0 {vicm} {segment} {vicm} {segment + 10n} {vicm - vdiff/2}
+ {2*segment} {vicm - vdiff/2} {2*segment + 10n} {vicm + vdiff/2})
rinp inp_src inp 1k
rinn inn_src inn 1k

* main and sense pairs driven together, as in the MDAC
xdut vdd 0 inp inn inp inn outp outn vcm iota phe phe_b pho pho_b 0 vdd ota

* MDAC hold-phase loads
xcsp outp vcm sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcsn outn vcm sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
ccmpp outp 0 20f
ccmpn outn 0 20f

* The SC CMFB leaves ctrl without a DC path. The first operating point closes the CM loop at DC
* through 1 GH with the CMFB's steady-state law; the inductor then carries a frozen, near-zero
* current, and the real CMFB sets ctrl through the transient.
bhold hold 0 v = max(v(iota), 0.4) + 0.5*v(outp) + 0.5*v(outn) - v(vcm)
lhold hold xdut.ctrl 1e9

* a start near the quiescent state, or the first operating point can settle on a false one
.option rshunt=1e12
.nodeset v(iota)=0.7 v(xdut.ctrl)=0.7 v(outp)=0.9 v(outn)=0.9 v(xdut.v1n)=1 v(xdut.v1p)=1 v(xdut.tail)=0.3

* timvra/tail_bench.py writes in the tail devices of the netlist being simulated, so {tail_saves}
* and {tail_current} stand for the schematic's Mtail, Mtba and Mtbb or the layout's fingers alike
.control
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) {tail_saves}
let tstep = 1n
let tstop = 3*segment
tran $&tstep $&tstop
let tail = {tail_current}
let stage1_cm = (v(xdut.v1p) + v(xdut.v1n))/2
let out_cm = (v(outp) + v(outn))/2

* averages over the last two clock periods of each segment
let t1 = segment - 2*period
let t2 = 2*segment - 2*period
let t3 = 3*segment - 2*period
let t1e = segment
let t2e = 2*segment
meas tran tail_quiescent avg tail from=$&t1 to=$&t1e
meas tran tail_pos avg tail from=$&t2 to=$&t2e
meas tran tail_neg avg tail from=$&t3 to=$&tstop
meas tran stage1_cm_quiescent avg stage1_cm from=$&t1 to=$&t1e
meas tran stage1_cm_pos avg stage1_cm from=$&t2 to=$&t2e
meas tran stage1_cm_neg avg stage1_cm from=$&t3 to=$&tstop
meas tran out_cm_quiescent avg out_cm from=$&t1 to=$&t1e
meas tran out_cm_pos avg out_cm from=$&t2 to=$&t2e
meas tran out_cm_neg avg out_cm from=$&t3 to=$&tstop
let ratio_pos = tail_pos/tail_quiescent
let ratio_neg = tail_neg/tail_quiescent
let ratio = ratio_pos
if ratio_neg < ratio_pos
  let ratio = ratio_neg
end
echo "ratio_pos = $&ratio_pos"
echo "ratio_neg = $&ratio_neg"
echo "ratio = $&ratio"
.endc
.end
