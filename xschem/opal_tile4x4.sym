v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -250 120 -250 {}
L 4 120 -250 120 250 {}
L 4 120 250 -120 250 {}
L 4 -120 250 -120 -250 {}
L 4 -140 -210 -120 -210 {}
L 4 -140 -190 -120 -190 {}
L 4 120 -210 140 -210 {}
L 4 -140 -170 -120 -170 {}
L 4 -140 -150 -120 -150 {}
L 4 120 -190 140 -190 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -110 -120 -110 {}
L 4 120 -170 140 -170 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 120 -150 140 -150 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 120 -130 140 -130 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 120 -110 140 -110 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 120 -90 140 -90 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 120 -70 140 -70 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 120 -50 140 -50 {}
L 4 -140 170 -120 170 {}
L 4 120 -30 140 -30 {}
L 4 -140 190 -120 190 {}
L 4 120 -10 140 -10 {}
L 4 -140 210 -120 210 {}
L 4 120 10 140 10 {}
L 4 -140 230 -120 230 {}
L 4 0 -270 0 -250 {}
L 4 0 250 0 270 {}
B 5 -142.5 -212.5 -137.5 -207.5 {name=A0_r0_b0 dir=in}
B 5 -142.5 -192.5 -137.5 -187.5 {name=A1_r0_b0 dir=in}
B 5 137.5 -212.5 142.5 -207.5 {name=Y_r0_b0 dir=out}
B 5 -142.5 -172.5 -137.5 -167.5 {name=A0_r0_b1 dir=in}
B 5 -142.5 -152.5 -137.5 -147.5 {name=A1_r0_b1 dir=in}
B 5 137.5 -192.5 142.5 -187.5 {name=Y_r0_b1 dir=out}
B 5 -142.5 -132.5 -137.5 -127.5 {name=A0_r0_b2 dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=A1_r0_b2 dir=in}
B 5 137.5 -172.5 142.5 -167.5 {name=Y_r0_b2 dir=out}
B 5 -142.5 -92.5 -137.5 -87.5 {name=A0_r0_b3 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=A1_r0_b3 dir=in}
B 5 137.5 -152.5 142.5 -147.5 {name=Y_r0_b3 dir=out}
B 5 -142.5 -52.5 -137.5 -47.5 {name=S_r0 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=A0_r1_b0 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=A1_r1_b0 dir=in}
B 5 137.5 -132.5 142.5 -127.5 {name=Y_r1_b0 dir=out}
B 5 -142.5 7.5 -137.5 12.5 {name=A0_r1_b1 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=A1_r1_b1 dir=in}
B 5 137.5 -112.5 142.5 -107.5 {name=Y_r1_b1 dir=out}
B 5 -142.5 47.5 -137.5 52.5 {name=A0_r1_b2 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=A1_r1_b2 dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=Y_r1_b2 dir=out}
B 5 -142.5 87.5 -137.5 92.5 {name=A0_r1_b3 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=A1_r1_b3 dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=Y_r1_b3 dir=out}
B 5 -142.5 127.5 -137.5 132.5 {name=S_r1 dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=A_r2_b0 dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=Z_r2_b0 dir=out}
B 5 -142.5 167.5 -137.5 172.5 {name=A_r2_b1 dir=in}
B 5 137.5 -32.5 142.5 -27.5 {name=Z_r2_b1 dir=out}
B 5 -142.5 187.5 -137.5 192.5 {name=A_r2_b2 dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=Z_r2_b2 dir=out}
B 5 -142.5 207.5 -137.5 212.5 {name=A_r2_b3 dir=in}
B 5 137.5 7.5 142.5 12.5 {name=Z_r2_b3 dir=out}
B 5 -142.5 227.5 -137.5 232.5 {name=TE_B_r2 dir=in}
B 5 -2.5 -272.5 2.5 -267.5 {name=VDD dir=inout}
B 5 -2.5 267.5 2.5 272.5 {name=VSS dir=inout}
T {A0_r0_b0} -115 -217.5 0 0 0.2 0.2 {}
T {A1_r0_b0} -115 -197.5 0 0 0.2 0.2 {}
T {Y_r0_b0} 115 -217.5 0 1 0.2 0.2 {}
T {A0_r0_b1} -115 -177.5 0 0 0.2 0.2 {}
T {A1_r0_b1} -115 -157.5 0 0 0.2 0.2 {}
T {Y_r0_b1} 115 -197.5 0 1 0.2 0.2 {}
T {A0_r0_b2} -115 -137.5 0 0 0.2 0.2 {}
T {A1_r0_b2} -115 -117.5 0 0 0.2 0.2 {}
T {Y_r0_b2} 115 -177.5 0 1 0.2 0.2 {}
T {A0_r0_b3} -115 -97.5 0 0 0.2 0.2 {}
T {A1_r0_b3} -115 -77.5 0 0 0.2 0.2 {}
T {Y_r0_b3} 115 -157.5 0 1 0.2 0.2 {}
T {S_r0} -115 -57.5 0 0 0.2 0.2 {}
T {A0_r1_b0} -115 -37.5 0 0 0.2 0.2 {}
T {A1_r1_b0} -115 -17.5 0 0 0.2 0.2 {}
T {Y_r1_b0} 115 -137.5 0 1 0.2 0.2 {}
T {A0_r1_b1} -115 2.5 0 0 0.2 0.2 {}
T {A1_r1_b1} -115 22.5 0 0 0.2 0.2 {}
T {Y_r1_b1} 115 -117.5 0 1 0.2 0.2 {}
T {A0_r1_b2} -115 42.5 0 0 0.2 0.2 {}
T {A1_r1_b2} -115 62.5 0 0 0.2 0.2 {}
T {Y_r1_b2} 115 -97.5 0 1 0.2 0.2 {}
T {A0_r1_b3} -115 82.5 0 0 0.2 0.2 {}
T {A1_r1_b3} -115 102.5 0 0 0.2 0.2 {}
T {Y_r1_b3} 115 -77.5 0 1 0.2 0.2 {}
T {S_r1} -115 122.5 0 0 0.2 0.2 {}
T {A_r2_b0} -115 142.5 0 0 0.2 0.2 {}
T {Z_r2_b0} 115 -57.5 0 1 0.2 0.2 {}
T {A_r2_b1} -115 162.5 0 0 0.2 0.2 {}
T {Z_r2_b1} 115 -37.5 0 1 0.2 0.2 {}
T {A_r2_b2} -115 182.5 0 0 0.2 0.2 {}
T {Z_r2_b2} 115 -17.5 0 1 0.2 0.2 {}
T {A_r2_b3} -115 202.5 0 0 0.2 0.2 {}
T {Z_r2_b3} 115 2.5 0 1 0.2 0.2 {}
T {TE_B_r2} -115 222.5 0 0 0.2 0.2 {}
T {VDD} 5 -247.5 0 0 0.2 0.2 {}
T {VSS} 5 232.5 0 0 0.2 0.2 {}
T {@symname} -60 -270 0 0 0.2 0.2 {}
T {@name} 15 255 0 0 0.2 0.2 {}
