* part of an OTA as Magic extracts it, drain and source in either order, for the tail probe tests
.subckt ota vdd vss inp inn outp outn ib
X9 vss difb tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X11 tail inn v1p vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.8
X38 tail difb vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16
+ ps=8.29 w=8 l=1
X40 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=108 ps=781 w=5 l=0.8
C0 tail vss 12.1f
.ends
