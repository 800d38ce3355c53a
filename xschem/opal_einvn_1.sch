v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opal_einvn_1: three-state inverter of the datapath slice, Z = !A while TE_B = 0, high impedance while TE_B = 1.
The enable inverter makes te = !TE_B inside the cell. The enable devices (MP2 on TE_B, MN2 on te)
stand next to Z, so that a disabled output sees only their drains.
All devices L = 0.13u, ng = 1, m = 1; NMOS W = 0.74u (bulk VSS), PMOS W = 1.0u (bulk VDD).} -240 -480 0 0 0.3 0.3 {}
N -80 -320 20 -320 {lab=VDD}
N -80 320 20 320 {lab=VSS}
N 20 -320 300 -320 {lab=VDD}
N 20 320 300 320 {lab=VSS}
N 20 -320 20 -150 {lab=VDD}
N 20 150 20 320 {lab=VSS}
N -20 -120 -20 0 {lab=TE_B}
N -20 0 -20 120 {lab=TE_B}
N -80 0 -20 0 {lab=TE_B}
N 20 -90 20 0 {lab=te}
N 20 0 20 90 {lab=te}
N 20 0 80 0 {lab=te}
N 300 -320 300 -270 {lab=VDD}
N 300 -210 300 -180 {lab=p1}
N 300 -180 300 -150 {lab=p1}
N 300 -180 340 -180 {lab=p1}
N 300 -90 300 0 {lab=Z}
N 300 0 300 90 {lab=Z}
N 300 150 300 180 {lab=n1}
N 300 180 300 210 {lab=n1}
N 300 180 340 180 {lab=n1}
N 300 270 300 320 {lab=VSS}
N 220 -240 260 -240 {lab=A}
N 220 -120 260 -120 {lab=TE_B}
N 220 120 260 120 {lab=te}
N 220 240 260 240 {lab=A}
N 300 0 420 0 {lab=Z}
N 20 -120 130 -120 {lab=VDD}
N 20 120 130 120 {lab=VSS}
N 300 -240 410 -240 {lab=VDD}
N 300 -120 410 -120 {lab=VDD}
N 300 120 410 120 {lab=VSS}
N 300 240 410 240 {lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=A}
C {ipin.sym} -80 0 0 0 {name=p2 lab=TE_B}
C {opin.sym} 420 0 0 0 {name=p3 lab=Z}
C {iopin.sym} -80 -320 2 0 {name=p4 lab=VDD}
C {iopin.sym} -80 320 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN0
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=te}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -120 0 0 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 120 0 0 {name=MN2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -180 2 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 180 2 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -240 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -120 0 0 {name=l5 sig_type=std_logic lab=TE_B}
C {lab_pin.sym} 220 120 0 0 {name=l6 sig_type=std_logic lab=te}
C {lab_pin.sym} 220 240 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 130 -120 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 120 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 -240 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 -120 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 120 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 240 2 0 {name=l13 sig_type=std_logic lab=VSS}
