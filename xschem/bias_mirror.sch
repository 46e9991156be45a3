v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=speed}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=iota}
T {Input mirror} 0 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 80 0 0 {name=Rn W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 50 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 60 110 0 1 {name=l2 lab=nmg}
C {devices/lab_pin.sym} 40 80 0 1 {name=l3 lab=vss}
T {about 0.2 V at 10 uA for the cascode} 130 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=Mnc1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 50 0 1 {name=l4 lab=nmg}
C {devices/lab_pin.sym} 460 80 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 500 110 0 1 {name=l6 lab=nms1}
C {devices/lab_pin.sym} 500 80 0 1 {name=l7 lab=vss}
T {cascode, self-biased by Rn} 550 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=Mn1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 1 {name=l8 lab=nms1}
C {devices/lab_pin.sym} 880 80 0 0 {name=l9 lab=nmg}
C {devices/lab_pin.sym} 920 110 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {name=l11 lab=vss}
T {input, L=2 for matching} 970 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=Mn2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 50 0 1 {name=l12 lab=nms2}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l13 lab=nmg}
C {devices/lab_pin.sym} 1340 110 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1340 80 0 1 {name=l15 lab=vss}
T {half into the PMOS branch} 1390 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 80 0 0 {name=Mnc2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 50 0 1 {name=l16 lab=pcg}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 1760 110 0 1 {name=l18 lab=nms2}
C {devices/lab_pin.sym} 1760 80 0 1 {name=l19 lab=vss}
T {cascode} 1810 35 0 0 0.2 0.2 {}
T {PMOS branch} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 300 0 0 {name=Mp1 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 330 0 1 {name=l20 lab=pms1}
C {devices/lab_pin.sym} 40 300 0 0 {name=l21 lab=pmg}
C {devices/lab_pin.sym} 80 270 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 80 300 0 1 {name=l23 lab=vdd}
T {LVT leaves the NMOS cascode room at 1.62 V} 130 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 300 0 0 {name=Mpc1 W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 330 0 1 {name=l24 lab=pmg}
C {devices/lab_pin.sym} 460 300 0 0 {name=l25 lab=pcg}
C {devices/lab_pin.sym} 500 270 0 1 {name=l26 lab=pms1}
C {devices/lab_pin.sym} 500 300 0 1 {name=l27 lab=vdd}
T {cascode} 550 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=Rp W=0.35 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 1 {name=l28 lab=pmg}
C {devices/lab_pin.sym} 900 330 0 1 {name=l29 lab=pcg}
C {devices/lab_pin.sym} 880 300 0 1 {name=l30 lab=vss}
T {cascode bias, 0.2 V at 5 uA} 970 255 0 0 0.2 0.2 {}
T {Output units, a quarter each} 0 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 520 0 0 {name=Mpo1 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 550 0 1 {name=l31 lab=pos1}
C {devices/lab_pin.sym} 40 520 0 0 {name=l32 lab=pmg}
C {devices/lab_pin.sym} 80 490 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 80 520 0 1 {name=l34 lab=vdd}
T {1.25 uA unit} 130 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 520 0 0 {name=Mpoc1 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 550 0 1 {name=l35 lab=pod1}
C {devices/lab_pin.sym} 460 520 0 0 {name=l36 lab=pcg}
C {devices/lab_pin.sym} 500 490 0 1 {name=l37 lab=pos1}
C {devices/lab_pin.sym} 500 520 0 1 {name=l38 lab=vdd}
T {cascode} 550 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=Msw1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l39 lab=iota}
C {devices/lab_pin.sym} 880 520 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 920 490 0 1 {name=l41 lab=pod1}
C {devices/lab_pin.sym} 920 520 0 1 {name=l42 lab=vdd}
T {always on, matches the switched units} 970 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 740 0 0 {name=Mpo2 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 770 0 1 {name=l43 lab=pos2}
C {devices/lab_pin.sym} 40 740 0 0 {name=l44 lab=pmg}
C {devices/lab_pin.sym} 80 710 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 80 740 0 1 {name=l46 lab=vdd}
T {1.25 uA unit} 130 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 740 0 0 {name=Mpoc2 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l47 lab=pod2}
C {devices/lab_pin.sym} 460 740 0 0 {name=l48 lab=pcg}
C {devices/lab_pin.sym} 500 710 0 1 {name=l49 lab=pos2}
C {devices/lab_pin.sym} 500 740 0 1 {name=l50 lab=vdd}
T {cascode} 550 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 740 0 0 {name=Msw2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l51 lab=iota}
C {devices/lab_pin.sym} 880 740 0 0 {name=l52 lab=speed_b}
C {devices/lab_pin.sym} 920 710 0 1 {name=l53 lab=pod2}
C {devices/lab_pin.sym} 920 740 0 1 {name=l54 lab=vdd}
T {off in slow mode} 970 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 960 0 0 {name=Mpo3 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 990 0 1 {name=l55 lab=pos3}
C {devices/lab_pin.sym} 40 960 0 0 {name=l56 lab=pmg}
C {devices/lab_pin.sym} 80 930 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 80 960 0 1 {name=l58 lab=vdd}
T {1.25 uA unit} 130 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 960 0 0 {name=Mpoc3 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 990 0 1 {name=l59 lab=pod3}
C {devices/lab_pin.sym} 460 960 0 0 {name=l60 lab=pcg}
C {devices/lab_pin.sym} 500 930 0 1 {name=l61 lab=pos3}
C {devices/lab_pin.sym} 500 960 0 1 {name=l62 lab=vdd}
T {cascode} 550 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=Msw3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 990 0 1 {name=l63 lab=iota}
C {devices/lab_pin.sym} 880 960 0 0 {name=l64 lab=speed_b}
C {devices/lab_pin.sym} 920 930 0 1 {name=l65 lab=pod3}
C {devices/lab_pin.sym} 920 960 0 1 {name=l66 lab=vdd}
T {off in slow mode} 970 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1180 0 0 {name=Mpo4 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 1210 0 1 {name=l67 lab=pos4}
C {devices/lab_pin.sym} 40 1180 0 0 {name=l68 lab=pmg}
C {devices/lab_pin.sym} 80 1150 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l70 lab=vdd}
T {1.25 uA unit} 130 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1180 0 0 {name=Mpoc4 W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 1210 0 1 {name=l71 lab=pod4}
C {devices/lab_pin.sym} 460 1180 0 0 {name=l72 lab=pcg}
C {devices/lab_pin.sym} 500 1150 0 1 {name=l73 lab=pos4}
C {devices/lab_pin.sym} 500 1180 0 1 {name=l74 lab=vdd}
T {cascode} 550 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1180 0 0 {name=Msw4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1210 0 1 {name=l75 lab=iota}
C {devices/lab_pin.sym} 880 1180 0 0 {name=l76 lab=speed_b}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l77 lab=pod4}
C {devices/lab_pin.sym} 920 1180 0 1 {name=l78 lab=vdd}
T {off in slow mode} 970 1135 0 0 0.2 0.2 {}
T {Speed inverter} 0 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1400 0 0 {name=Minvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1430 0 1 {name=l79 lab=speed_b}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l80 lab=speed}
C {devices/lab_pin.sym} 80 1370 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 80 1400 0 1 {name=l82 lab=vdd}
T {minimum inverter} 130 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1400 0 0 {name=Minvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 1 {name=l83 lab=speed_b}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l84 lab=speed}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 500 1400 0 1 {name=l86 lab=vss}
C {devices/capa.sym} 900 1400 0 0 {name=Cwiota m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l87 lab=iota}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l88 lab=vss}
T {wire load estimate} 970 1355 0 0 0.2 0.2 {}
