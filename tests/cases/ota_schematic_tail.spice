* part of an OTA as xschem writes it, for the tail probe tests
.subckt ota vdd vss inp inn outp outn ib
XMinp v1n inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.8 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XMtba tail difa vss vss sky130_fd_pr__nfet_01v8 L=1 W=64 nf=8 mult=1 m=1
XMloadn v1n pfix vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 mult=1 m=1
XMstail stail ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 mult=1 m=1
.ends
