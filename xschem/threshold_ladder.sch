v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Eight equal high-resistance poly segments from vrefp to vrefn, taps at 1.0 V and 0.8 V} 0 -300 0 0 0.4 0.4 {}
T {L = 64 um of 0.35 um high-po is about 65 kOhm at typical, so the ladder stays above 400 kOhm at the low resistor corner and draws under 2 uA} 0 -260 0 0 0.3 0.3 {}
T {1 pF of MIM on each tap holds it against comparator kickback} 0 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=tap_hi}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=tap_lo}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lr1a lab=vrefp}
C {devices/lab_pin.sym} 0 30 0 0 {name=lr1b lab=t12}
C {devices/lab_pin.sym} -20 0 0 0 {name=lr1c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 0 0 0 {name=R2 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=lr2a lab=t12}
C {devices/lab_pin.sym} 120 30 0 0 {name=lr2b lab=t11}
C {devices/lab_pin.sym} 100 0 0 0 {name=lr2c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 0 0 0 {name=R3 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=lr3a lab=t11}
C {devices/lab_pin.sym} 240 30 0 0 {name=lr3b lab=tap_hi}
C {devices/lab_pin.sym} 220 0 0 0 {name=lr3c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=R4 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=lr4a lab=tap_hi}
C {devices/lab_pin.sym} 360 30 0 0 {name=lr4b lab=t09}
C {devices/lab_pin.sym} 340 0 0 0 {name=lr4c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=R5 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=lr5a lab=t09}
C {devices/lab_pin.sym} 480 30 0 0 {name=lr5b lab=tap_lo}
C {devices/lab_pin.sym} 460 0 0 0 {name=lr5c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R6 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lr6a lab=tap_lo}
C {devices/lab_pin.sym} 600 30 0 0 {name=lr6b lab=t07}
C {devices/lab_pin.sym} 580 0 0 0 {name=lr6c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=R7 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=lr7a lab=t07}
C {devices/lab_pin.sym} 720 30 0 0 {name=lr7b lab=t06}
C {devices/lab_pin.sym} 700 0 0 0 {name=lr7c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 0 0 {name=R8 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=lr8a lab=t06}
C {devices/lab_pin.sym} 840 30 0 0 {name=lr8b lab=vrefn}
C {devices/lab_pin.sym} 820 0 0 0 {name=lr8c lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C_hi model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=lchia lab=tap_hi}
C {devices/lab_pin.sym} 200 230 0 0 {name=lchib lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C_lo model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=lcloa lab=tap_lo}
C {devices/lab_pin.sym} 400 230 0 0 {name=lclob lab=vss}
