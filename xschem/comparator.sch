v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a reference pair, NOR SR latch behind inverters} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=refn}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=q}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=q_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {signal pair: LVT W=1 L=1 for overdrive, so that the threshold moves under 0.1 V as the output common mode leaves the taps' 0.9 V} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l14 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {reference pair matches the signal pair} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M4 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l22 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 400 0 0 {name=l27 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l29 sig_type=std_logic lab=vss}
T {tail switch: wide for a short decision} 240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l30 sig_type=std_logic lab=out_left}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l31 sig_type=std_logic lab=out_right}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l32 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {cross-coupled pair} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l34 sig_type=std_logic lab=out_right}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l35 sig_type=std_logic lab=out_left}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l36 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l38 sig_type=std_logic lab=out_left}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l39 sig_type=std_logic lab=out_right}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l42 sig_type=std_logic lab=out_right}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l43 sig_type=std_logic lab=out_left}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l46 sig_type=std_logic lab=out_left}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l47 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {reset of the outputs} 840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l50 sig_type=std_logic lab=out_right}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l51 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l54 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l55 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {reset of the pair drains} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l58 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l59 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l501 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l502 sig_type=std_logic lab=out_left}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l503 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l504 sig_type=std_logic lab=vdd}
T {output inverters give the latch a load that does not depend on its state} 1440 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l505 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l506 sig_type=std_logic lab=out_left}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l507 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l508 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l509 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l510 sig_type=std_logic lab=out_right}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l511 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l512 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l513 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l514 sig_type=std_logic lab=out_right}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l515 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l516 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l517 sig_type=std_logic lab=nor_q}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l518 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l519 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l520 sig_type=std_logic lab=vdd}
T {NOR latch: set raises q, minimum-size} 2040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l521 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l522 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l523 sig_type=std_logic lab=nor_q}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l524 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l525 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l526 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l527 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l528 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l529 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l530 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l531 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l532 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l533 sig_type=std_logic lab=nor_qb}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l534 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l535 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l536 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l537 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l538 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l539 sig_type=std_logic lab=nor_qb}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l540 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l541 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l542 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l543 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l544 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l545 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l546 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l547 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l548 sig_type=std_logic lab=vss}
