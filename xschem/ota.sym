v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 170 120 170 {}
L 4 -120 -130 -120 170 {}
L 4 120 -130 120 170 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=vdd dir=inout}
L 7 -140 -110 -120 -110 {}
T {@@vdd} -115 -115 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=vss dir=inout}
L 7 -140 -90 -120 -90 {}
T {@@vss} -115 -95 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=inp dir=in}
L 7 -140 -70 -120 -70 {}
T {@@inp} -115 -75 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=inn dir=in}
L 7 -140 -50 -120 -50 {}
T {@@inn} -115 -55 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=senp dir=in}
L 7 -140 -30 -120 -30 {}
T {@@senp} -115 -35 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=senn dir=in}
L 7 -140 -10 -120 -10 {}
T {@@senn} -115 -15 0 0 0.2 0.2 {}
B 5 137.5 -112.5 142.5 -107.5 {name=outp dir=out}
L 7 120 -110 140 -110 {}
T {@@outp} 115 -115 0 1 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=outn dir=out}
L 7 120 -90 140 -90 {}
T {@@outn} 115 -95 0 1 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vcm dir=in}
L 7 -140 10 -120 10 {}
T {@@vcm} -115 5 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=ib dir=in}
L 7 -140 30 -120 30 {}
T {@@ib} -115 25 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=phe dir=in}
L 7 -140 50 -120 50 {}
T {@@phe} -115 45 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=phe_b dir=in}
L 7 -140 70 -120 70 {}
T {@@phe_b} -115 65 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=pho dir=in}
L 7 -140 90 -120 90 {}
T {@@pho} -115 85 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=pho_b dir=in}
L 7 -140 110 -120 110 {}
T {@@pho_b} -115 105 0 0 0.2 0.2 {}
B 5 -142.5 127.5 -137.5 132.5 {name=pre dir=in}
L 7 -140 130 -120 130 {}
T {@@pre} -115 125 0 0 0.2 0.2 {}
B 5 -142.5 147.5 -137.5 152.5 {name=pre_b dir=in}
L 7 -140 150 -120 150 {}
T {@@pre_b} -115 145 0 0 0.2 0.2 {}
T {@symname} -40 -155 0 0 0.3 0.3 {}
T {@name} -40 175 0 0 0.2 0.2 {}
