* Open-loop gain bench around the OTA: phases, input, the MDAC's hold-phase loads and the measurement.
* Included by the decks that bias the OTA, which define iota, vcm, vdd and speed.

* CMFB phases, non-overlapping by 2 ns
vphe phe_src 0 pulse(0 {vdd} 1n 1n 1n {phase_width} {period})
vpheb pheb_src 0 pulse({vdd} 0 1n 1n 1n {phase_width} {period})
vpho pho_src 0 pulse(0 {vdd} {1n + period/2} 1n 1n {phase_width} {period})
vphob phob_src 0 pulse({vdd} 0 {1n + period/2} 1n 1n {phase_width} {period})
rphe phe_src phe 50
rpheb pheb_src phe_b 50
rpho pho_src pho 50
rphob phob_src pho_b 50

* input through 1 kOhm per side
vinp inp_src 0 dc {vicm} ac 0.5
vinn inn_src 0 dc {vicm} ac -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdd 0 inp inn inp inn outp outn vcm iota phe phe_b pho pho_b 0 vdd ota

* MDAC hold-phase loads: Cs to vcm, Cf across, comparator gates
xcsp outp vcm sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcsn outn vcm sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
ccmpp outp 0 20f
ccmpn outn 0 20f

* DC feedback: the inductors are shorted through the transient and raised to 1 GH for the
* small-signal run, where they set the operating point but leave the OTA open at 1 Hz
rfbp outp fbp 10k
lfbp fbp inn 1u
rfbn outn fbn 10k
lfbn fbn inp 1u

* The switched-capacitor CMFB leaves ctrl with no DC path, so .op alone is undefined there, and
* holding ctrl at a fixed voltage leaves the CM loop open at DC, where a 0.1 mV error rails the
* outputs. The bench closes that loop at DC only, through a 1 GH inductor, with the CMFB's own
* steady-state law (ctrl = ib + ocm - vcm + offset). The inductor carries a frozen, near-zero
* current through the transient, where the real CMFB settles ctrl; its offset then goes into
* vhold, so the small-signal operating point reproduces the settled state.
bhold hold hold_offset v = max(v(iota), 0.4) + 0.5*v(outp) + 0.5*v(outn) - v(vcm)
vhold hold_offset 0 0
lhold hold xdut.ctrl 1e9

* a start near the quiescent state, or the first operating point can settle on a false one
.option rshunt=1e12
.nodeset v(iota)=0.7 v(xdut.ctrl)=0.7 v(outp)=0.9 v(outn)=0.9 v(xdut.v1n)=1 v(xdut.v1p)=1 v(xdut.tail)=0.3

.control
save v(outp) v(outn) v(xdut.ctrl) v(inp) v(inn) v(iota) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.tail)
let tstep = 1n
let t_from = settle - 2*period
tran $&tstep $&settle
let ocm_wave = (v(outp) + v(outn))/2
meas tran ctrl_avg avg v(xdut.ctrl) from=$&t_from to=$&settle
meas tran ib_avg avg v(iota) from=$&t_from to=$&settle
meas tran vcm_avg avg v(vcm) from=$&t_from to=$&settle
meas tran ocm_settled avg ocm_wave from=$&t_from to=$&settle
echo "ocm_settled = $&ocm_settled"
let hold_offset = ctrl_avg - ib_avg - ocm_settled + vcm_avg
alter vhold dc = $&hold_offset
alter lfbp = 1e9
alter lfbn = 1e9

op
let ocm = (v(outp) + v(outn))/2
let vds_p = v(xdut.v1p) - v(xdut.tail)
let vds_n = v(xdut.v1n) - v(xdut.tail)
let vds_pair = vds_p
if vds_n < vds_p
  let vds_pair = vds_n
end
echo "ocm = $&ocm"
echo "vds_pair = $&vds_pair"

ac lin 1 1 1
let gain_db = db(abs(v(outp) - v(outn))/abs(v(inp) - v(inn)))
echo "gain_db = $&gain_db"
.endc
