v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Off: bot at vss, top charged to vdd, gate at vss. On: MTOP puts the charged
capacitor between a and the gate, so VGS of MS is the stored supply less charge sharing.} -400 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -30 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=a}
C {devices/iopin.sym} -400 30 0 0 {name=p6 lab=b}

T {switch} -20 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {LVT W=8: Ron under 140 Ohm at ss_cold, 1.62 V} 60 10 0 0 0.2 0.2 {}

T {bottom plate} -20 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=bot}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=vss}
T {minimum: moves only plate parasitics} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MBOT W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=bot}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=en_bd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {W=10 on the delayed en_bd: holds bot at vss while MTOP first dumps the top plate into the gate.
Its gate load also keeps the bump on en_bd small when xd rises.} 60 410 0 0 0.2 0.2 {}

T {boost capacitor} -20 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 620 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 590 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} 0 650 0 1 {name=l14 lab=bot}
T {206 fF, ten times the gate node} 60 620 0 0 0.2 0.2 {}

T {top plate and gate} 580 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCHG W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=top}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=gate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=top}
T {L=0.5: the boosted gate leaks 26 nA through an L=0.15 device at ff and 105 C, W=2 keeps the recharge short} 660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MTOP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l19 lab=top}
C {devices/lab_pin.sym} 580 200 0 0 {name=l20 lab=ctl}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=gate}
C {devices/lab_pin.sym} 620 200 0 1 {name=l22 lab=top}
T {W=2: gate rises in well under 1 ns} 660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MUP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 620 430 0 1 {name=l25 lab=ctl}
C {devices/lab_pin.sym} 620 400 0 1 {name=l26 lab=vdd}
T {minimum: holds MTOP off} 660 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MKICK W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l27 lab=ctl}
C {devices/lab_pin.sym} 580 600 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 620 630 0 1 {name=l29 lab=bot}
C {devices/lab_pin.sym} 620 600 0 1 {name=l30 lab=vss}
T {L=0.2: pulls ctl down against MUP2 as soon as en rises, so MTOP starts lifting the gate
while MOFF lets go, which shrinks the dip from MOFF's channel charge} 660 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MTRACK W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l31 lab=ctl}
C {devices/lab_pin.sym} 580 800 0 0 {name=l32 lab=gate}
C {devices/lab_pin.sym} 620 830 0 1 {name=l33 lab=bot}
C {devices/lab_pin.sym} 620 800 0 1 {name=l34 lab=vss}
T {minimum: holds MTOP VSG at the boost} 660 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MUP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l48 lab=xd}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l49 lab=ctl}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l50 lab=vdd}
T {W=1 on xd: holds ctl at vdd until en_b has fallen, so the charge that the rising en
couples through MUP and MKICK cannot lift ctl above the supply} 660 1010 0 0 0.2 0.2 {}

T {gate discharge} 1180 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MCAS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l35 lab=gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l37 lab=mid}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l38 lab=vss}
T {thick oxide: its drain follows the boosted gate, up to the input plus the supply.
MOFF then stays within the supply. Fully on while the switch is open, where the kit
gives it negative thermal noise, so .noise reads low or nan with the switch open.} 1260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MOFF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l39 lab=mid}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l40 lab=en_b}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l42 lab=vss}
T {W=2: turn-off under 0.4 ns at ss_hot, well inside the gap} 1260 210 0 0 0.2 0.2 {}

T {wire load estimates} 1180 400 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 500 0 0 {name=CWG value=3f m=1}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l43 lab=gate}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l44 lab=vss}
T {estimate: gate routing} 1240 500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 700 0 0 {name=CWT value=2f m=1}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l45 lab=top}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l46 lab=vss}
T {estimate: top-plate routing} 1240 700 0 0 0.2 0.2 {}
T {bottom-plate hold delay} 1780 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MD1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lb100 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lb101 lab=en_b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lb102 lab=xd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lb103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MD1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=lb104 lab=xd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=lb105 lab=en_b}
C {devices/lab_pin.sym} 1820 230 0 1 {name=lb106 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=lb107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MD2P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=lb108 lab=vdd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=lb109 lab=xd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=lb110 lab=en_bd}
C {devices/lab_pin.sym} 1820 400 0 1 {name=lb111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MD2N W=0.42 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=lb112 lab=en_bd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=lb113 lab=xd}
C {devices/lab_pin.sym} 1820 630 0 1 {name=lb114 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=lb115 lab=vss}
T {two inverters from en_b. MD2N at L=0.6 delays the fall of en_bd by about 0.3 ns at tt
with the wider MBOT, while the rise stays fast} 1860 610 0 0 0.2 0.2 {}
