v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opal_mux2i_1: inverting 2:1 multiplexer of the datapath slice, Y = !(S ? A1 : A0).
Two tristate inverters drive Y directly (the A0 branch conducts when S = 0, the A1 branch
when S = 1); the select inverter makes s_b inside the cell.
All devices L = 0.13u, ng = 1, m = 1; NMOS W = 0.74u (bulk VSS), PMOS W = 1.0u (bulk VDD).} -240 -480 0 0 0.3 0.3 {}
N -80 -320 20 -320 {lab=VDD}
N -80 320 20 320 {lab=VSS}
N 20 -320 300 -320 {lab=VDD}
N 20 320 300 320 {lab=VSS}
N 300 -320 580 -320 {lab=VDD}
N 300 320 580 320 {lab=VSS}
N 20 -320 20 -150 {lab=VDD}
N 20 150 20 320 {lab=VSS}
N -20 -120 -20 0 {lab=S}
N -20 0 -20 120 {lab=S}
N -80 0 -20 0 {lab=S}
N 20 -90 20 0 {lab=s_b}
N 20 0 20 90 {lab=s_b}
N 20 0 80 0 {lab=s_b}
N 300 -320 300 -270 {lab=VDD}
N 300 -210 300 -180 {lab=p1}
N 300 -180 300 -150 {lab=p1}
N 300 -180 340 -180 {lab=p1}
N 300 -90 300 0 {lab=Y}
N 300 0 300 90 {lab=Y}
N 300 150 300 180 {lab=n1}
N 300 180 300 210 {lab=n1}
N 300 180 340 180 {lab=n1}
N 300 270 300 320 {lab=VSS}
N 220 -240 260 -240 {lab=A0}
N 220 -120 260 -120 {lab=S}
N 220 120 260 120 {lab=s_b}
N 220 240 260 240 {lab=A0}
N 580 -320 580 -270 {lab=VDD}
N 580 -210 580 -180 {lab=p3}
N 580 -180 580 -150 {lab=p3}
N 580 -180 620 -180 {lab=p3}
N 580 -90 580 0 {lab=Y}
N 580 0 580 90 {lab=Y}
N 580 150 580 180 {lab=n3}
N 580 180 580 210 {lab=n3}
N 580 180 620 180 {lab=n3}
N 580 270 580 320 {lab=VSS}
N 500 -240 540 -240 {lab=A1}
N 500 -120 540 -120 {lab=s_b}
N 500 120 540 120 {lab=S}
N 500 240 540 240 {lab=A1}
N 300 0 580 0 {lab=Y}
N 580 0 700 0 {lab=Y}
N 20 -120 130 -120 {lab=VDD}
N 20 120 130 120 {lab=VSS}
N 300 -240 410 -240 {lab=VDD}
N 300 -120 410 -120 {lab=VDD}
N 300 120 410 120 {lab=VSS}
N 300 240 410 240 {lab=VSS}
N 580 -240 690 -240 {lab=VDD}
N 580 -120 690 -120 {lab=VDD}
N 580 120 690 120 {lab=VSS}
N 580 240 690 240 {lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=A1}
C {ipin.sym} -80 0 0 0 {name=p3 lab=S}
C {opin.sym} 700 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -80 -320 2 0 {name=p5 lab=VDD}
C {iopin.sym} -80 320 2 0 {name=p6 lab=VSS}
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
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=s_b}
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
C {lab_pin.sym} 220 -240 0 0 {name=l4 sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 -120 0 0 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 120 0 0 {name=l6 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 220 240 0 0 {name=l7 sig_type=std_logic lab=A0}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -240 0 0 {name=MP4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MP3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=MN3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=MN4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -180 2 0 {name=l8 sig_type=std_logic lab=p3}
C {lab_pin.sym} 620 180 2 0 {name=l9 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 -240 0 0 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 500 -120 0 0 {name=l11 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 500 120 0 0 {name=l12 sig_type=std_logic lab=S}
C {lab_pin.sym} 500 240 0 0 {name=l13 sig_type=std_logic lab=A1}
C {lab_pin.sym} 130 -120 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 120 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 -240 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 -120 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 120 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 240 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 -240 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 -120 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 120 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 240 2 0 {name=l24 sig_type=std_logic lab=VSS}
