v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opal_ebufn_4: three-state buffer of the datapath slice, drive 4, Z = A while TE_B = 0, high impedance
while TE_B = 1; one bit pitch by two slices. The enable inverter (MP0, MN0) makes te = !TE_B, the input
inverter (MP1, MN1, three fingers) makes a_b = !A, and five output stacks in parallel on Z,
VDD, P(a_b), P(TE_B), Z and Z, N(te), N(a_b), VSS, put the enable devices next to Z. Each stack keeps
its own inner node (p1..p5, n1..n5), as the layout's uncontacted diffusion does.
All devices L = 0.13u; NMOS W = 0.74u a finger (bulk VSS), PMOS W = 1.0u a finger (bulk VDD).} -560 -600 0 0 0.3 0.3 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=TE_B}
C {opin.sym} -400 -300 0 0 {name=p3 lab=Z}
C {iopin.sym} -500 -220 2 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -180 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MP0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -420 -60 -460 -60 {lab=TE_B}
C {lab_pin.sym} -460 -60 0 0 {name=l1 sig_type=std_logic lab=TE_B}
N -380 -60 -340 -60 {lab=VDD}
C {lab_pin.sym} -340 -60 2 0 {name=l2 sig_type=std_logic lab=VDD}
N -380 -90 -380 -110 {lab=VDD}
C {lab_pin.sym} -380 -110 2 0 {name=l3 sig_type=std_logic lab=VDD}
N -380 -30 -380 -10 {lab=te}
C {lab_pin.sym} -380 -10 2 0 {name=l4 sig_type=std_logic lab=te}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MN0
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -420 100 -460 100 {lab=TE_B}
C {lab_pin.sym} -460 100 0 0 {name=l5 sig_type=std_logic lab=TE_B}
N -380 100 -340 100 {lab=VSS}
C {lab_pin.sym} -340 100 2 0 {name=l6 sig_type=std_logic lab=VSS}
N -380 70 -380 50 {lab=te}
C {lab_pin.sym} -380 50 2 0 {name=l7 sig_type=std_logic lab=te}
N -380 130 -380 150 {lab=VSS}
C {lab_pin.sym} -380 150 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MP1
l=0.13u
w=3.0u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -220 -60 -260 -60 {lab=A}
C {lab_pin.sym} -260 -60 0 0 {name=l9 sig_type=std_logic lab=A}
N -180 -60 -140 -60 {lab=VDD}
C {lab_pin.sym} -140 -60 2 0 {name=l10 sig_type=std_logic lab=VDD}
N -180 -90 -180 -110 {lab=VDD}
C {lab_pin.sym} -180 -110 2 0 {name=l11 sig_type=std_logic lab=VDD}
N -180 -30 -180 -10 {lab=a_b}
C {lab_pin.sym} -180 -10 2 0 {name=l12 sig_type=std_logic lab=a_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN1
l=0.13u
w=2.22u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -220 100 -260 100 {lab=A}
C {lab_pin.sym} -260 100 0 0 {name=l13 sig_type=std_logic lab=A}
N -180 100 -140 100 {lab=VSS}
C {lab_pin.sym} -140 100 2 0 {name=l14 sig_type=std_logic lab=VSS}
N -180 70 -180 50 {lab=a_b}
C {lab_pin.sym} -180 50 2 0 {name=l15 sig_type=std_logic lab=a_b}
N -180 130 -180 150 {lab=VSS}
C {lab_pin.sym} -180 150 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MP2_1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 140 -300 100 -300 {lab=a_b}
C {lab_pin.sym} 100 -300 0 0 {name=l17 sig_type=std_logic lab=a_b}
N 180 -300 220 -300 {lab=VDD}
C {lab_pin.sym} 220 -300 2 0 {name=l18 sig_type=std_logic lab=VDD}
N 180 -330 180 -350 {lab=VDD}
C {lab_pin.sym} 180 -350 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 180 -270 180 -250 {lab=p1}
C {lab_pin.sym} 180 -250 2 0 {name=l20 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=MP3_1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 140 -160 100 -160 {lab=TE_B}
C {lab_pin.sym} 100 -160 0 0 {name=l21 sig_type=std_logic lab=TE_B}
N 180 -160 220 -160 {lab=VDD}
C {lab_pin.sym} 220 -160 2 0 {name=l22 sig_type=std_logic lab=VDD}
N 180 -190 180 -210 {lab=p1}
C {lab_pin.sym} 180 -210 2 0 {name=l23 sig_type=std_logic lab=p1}
N 180 -130 180 -110 {lab=Z}
C {lab_pin.sym} 180 -110 2 0 {name=l24 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MN3_1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 140 60 100 60 {lab=te}
C {lab_pin.sym} 100 60 0 0 {name=l25 sig_type=std_logic lab=te}
N 180 60 220 60 {lab=VSS}
C {lab_pin.sym} 220 60 2 0 {name=l26 sig_type=std_logic lab=VSS}
N 180 30 180 10 {lab=Z}
C {lab_pin.sym} 180 10 2 0 {name=l27 sig_type=std_logic lab=Z}
N 180 90 180 110 {lab=n1}
C {lab_pin.sym} 180 110 2 0 {name=l28 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MN2_1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 140 200 100 200 {lab=a_b}
C {lab_pin.sym} 100 200 0 0 {name=l29 sig_type=std_logic lab=a_b}
N 180 200 220 200 {lab=VSS}
C {lab_pin.sym} 220 200 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 180 170 180 150 {lab=n1}
C {lab_pin.sym} 180 150 2 0 {name=l31 sig_type=std_logic lab=n1}
N 180 230 180 250 {lab=VSS}
C {lab_pin.sym} 180 250 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=MP2_2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 -300 300 -300 {lab=a_b}
C {lab_pin.sym} 300 -300 0 0 {name=l33 sig_type=std_logic lab=a_b}
N 380 -300 420 -300 {lab=VDD}
C {lab_pin.sym} 420 -300 2 0 {name=l34 sig_type=std_logic lab=VDD}
N 380 -330 380 -350 {lab=VDD}
C {lab_pin.sym} 380 -350 2 0 {name=l35 sig_type=std_logic lab=VDD}
N 380 -270 380 -250 {lab=p2}
C {lab_pin.sym} 380 -250 2 0 {name=l36 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -160 0 0 {name=MP3_2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 -160 300 -160 {lab=TE_B}
C {lab_pin.sym} 300 -160 0 0 {name=l37 sig_type=std_logic lab=TE_B}
N 380 -160 420 -160 {lab=VDD}
C {lab_pin.sym} 420 -160 2 0 {name=l38 sig_type=std_logic lab=VDD}
N 380 -190 380 -210 {lab=p2}
C {lab_pin.sym} 380 -210 2 0 {name=l39 sig_type=std_logic lab=p2}
N 380 -130 380 -110 {lab=Z}
C {lab_pin.sym} 380 -110 2 0 {name=l40 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=MN3_2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 60 300 60 {lab=te}
C {lab_pin.sym} 300 60 0 0 {name=l41 sig_type=std_logic lab=te}
N 380 60 420 60 {lab=VSS}
C {lab_pin.sym} 420 60 2 0 {name=l42 sig_type=std_logic lab=VSS}
N 380 30 380 10 {lab=Z}
C {lab_pin.sym} 380 10 2 0 {name=l43 sig_type=std_logic lab=Z}
N 380 90 380 110 {lab=n2}
C {lab_pin.sym} 380 110 2 0 {name=l44 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MN2_2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 200 300 200 {lab=a_b}
C {lab_pin.sym} 300 200 0 0 {name=l45 sig_type=std_logic lab=a_b}
N 380 200 420 200 {lab=VSS}
C {lab_pin.sym} 420 200 2 0 {name=l46 sig_type=std_logic lab=VSS}
N 380 170 380 150 {lab=n2}
C {lab_pin.sym} 380 150 2 0 {name=l47 sig_type=std_logic lab=n2}
N 380 230 380 250 {lab=VSS}
C {lab_pin.sym} 380 250 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MP2_3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 -300 500 -300 {lab=a_b}
C {lab_pin.sym} 500 -300 0 0 {name=l49 sig_type=std_logic lab=a_b}
N 580 -300 620 -300 {lab=VDD}
C {lab_pin.sym} 620 -300 2 0 {name=l50 sig_type=std_logic lab=VDD}
N 580 -330 580 -350 {lab=VDD}
C {lab_pin.sym} 580 -350 2 0 {name=l51 sig_type=std_logic lab=VDD}
N 580 -270 580 -250 {lab=p3}
C {lab_pin.sym} 580 -250 2 0 {name=l52 sig_type=std_logic lab=p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -160 0 0 {name=MP3_3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 -160 500 -160 {lab=TE_B}
C {lab_pin.sym} 500 -160 0 0 {name=l53 sig_type=std_logic lab=TE_B}
N 580 -160 620 -160 {lab=VDD}
C {lab_pin.sym} 620 -160 2 0 {name=l54 sig_type=std_logic lab=VDD}
N 580 -190 580 -210 {lab=p3}
C {lab_pin.sym} 580 -210 2 0 {name=l55 sig_type=std_logic lab=p3}
N 580 -130 580 -110 {lab=Z}
C {lab_pin.sym} 580 -110 2 0 {name=l56 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MN3_3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 60 500 60 {lab=te}
C {lab_pin.sym} 500 60 0 0 {name=l57 sig_type=std_logic lab=te}
N 580 60 620 60 {lab=VSS}
C {lab_pin.sym} 620 60 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 580 30 580 10 {lab=Z}
C {lab_pin.sym} 580 10 2 0 {name=l59 sig_type=std_logic lab=Z}
N 580 90 580 110 {lab=n3}
C {lab_pin.sym} 580 110 2 0 {name=l60 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MN2_3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 200 500 200 {lab=a_b}
C {lab_pin.sym} 500 200 0 0 {name=l61 sig_type=std_logic lab=a_b}
N 580 200 620 200 {lab=VSS}
C {lab_pin.sym} 620 200 2 0 {name=l62 sig_type=std_logic lab=VSS}
N 580 170 580 150 {lab=n3}
C {lab_pin.sym} 580 150 2 0 {name=l63 sig_type=std_logic lab=n3}
N 580 230 580 250 {lab=VSS}
C {lab_pin.sym} 580 250 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MP2_4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -300 700 -300 {lab=a_b}
C {lab_pin.sym} 700 -300 0 0 {name=l65 sig_type=std_logic lab=a_b}
N 780 -300 820 -300 {lab=VDD}
C {lab_pin.sym} 820 -300 2 0 {name=l66 sig_type=std_logic lab=VDD}
N 780 -330 780 -350 {lab=VDD}
C {lab_pin.sym} 780 -350 2 0 {name=l67 sig_type=std_logic lab=VDD}
N 780 -270 780 -250 {lab=p4}
C {lab_pin.sym} 780 -250 2 0 {name=l68 sig_type=std_logic lab=p4}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -160 0 0 {name=MP3_4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -160 700 -160 {lab=TE_B}
C {lab_pin.sym} 700 -160 0 0 {name=l69 sig_type=std_logic lab=TE_B}
N 780 -160 820 -160 {lab=VDD}
C {lab_pin.sym} 820 -160 2 0 {name=l70 sig_type=std_logic lab=VDD}
N 780 -190 780 -210 {lab=p4}
C {lab_pin.sym} 780 -210 2 0 {name=l71 sig_type=std_logic lab=p4}
N 780 -130 780 -110 {lab=Z}
C {lab_pin.sym} 780 -110 2 0 {name=l72 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MN3_4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 60 700 60 {lab=te}
C {lab_pin.sym} 700 60 0 0 {name=l73 sig_type=std_logic lab=te}
N 780 60 820 60 {lab=VSS}
C {lab_pin.sym} 820 60 2 0 {name=l74 sig_type=std_logic lab=VSS}
N 780 30 780 10 {lab=Z}
C {lab_pin.sym} 780 10 2 0 {name=l75 sig_type=std_logic lab=Z}
N 780 90 780 110 {lab=n4}
C {lab_pin.sym} 780 110 2 0 {name=l76 sig_type=std_logic lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MN2_4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 200 700 200 {lab=a_b}
C {lab_pin.sym} 700 200 0 0 {name=l77 sig_type=std_logic lab=a_b}
N 780 200 820 200 {lab=VSS}
C {lab_pin.sym} 820 200 2 0 {name=l78 sig_type=std_logic lab=VSS}
N 780 170 780 150 {lab=n4}
C {lab_pin.sym} 780 150 2 0 {name=l79 sig_type=std_logic lab=n4}
N 780 230 780 250 {lab=VSS}
C {lab_pin.sym} 780 250 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=MP2_5
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 940 -300 900 -300 {lab=a_b}
C {lab_pin.sym} 900 -300 0 0 {name=l81 sig_type=std_logic lab=a_b}
N 980 -300 1020 -300 {lab=VDD}
C {lab_pin.sym} 1020 -300 2 0 {name=l82 sig_type=std_logic lab=VDD}
N 980 -330 980 -350 {lab=VDD}
C {lab_pin.sym} 980 -350 2 0 {name=l83 sig_type=std_logic lab=VDD}
N 980 -270 980 -250 {lab=p5}
C {lab_pin.sym} 980 -250 2 0 {name=l84 sig_type=std_logic lab=p5}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 0 0 {name=MP3_5
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 940 -160 900 -160 {lab=TE_B}
C {lab_pin.sym} 900 -160 0 0 {name=l85 sig_type=std_logic lab=TE_B}
N 980 -160 1020 -160 {lab=VDD}
C {lab_pin.sym} 1020 -160 2 0 {name=l86 sig_type=std_logic lab=VDD}
N 980 -190 980 -210 {lab=p5}
C {lab_pin.sym} 980 -210 2 0 {name=l87 sig_type=std_logic lab=p5}
N 980 -130 980 -110 {lab=Z}
C {lab_pin.sym} 980 -110 2 0 {name=l88 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MN3_5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 60 900 60 {lab=te}
C {lab_pin.sym} 900 60 0 0 {name=l89 sig_type=std_logic lab=te}
N 980 60 1020 60 {lab=VSS}
C {lab_pin.sym} 1020 60 2 0 {name=l90 sig_type=std_logic lab=VSS}
N 980 30 980 10 {lab=Z}
C {lab_pin.sym} 980 10 2 0 {name=l91 sig_type=std_logic lab=Z}
N 980 90 980 110 {lab=n5}
C {lab_pin.sym} 980 110 2 0 {name=l92 sig_type=std_logic lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MN2_5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 200 900 200 {lab=a_b}
C {lab_pin.sym} 900 200 0 0 {name=l93 sig_type=std_logic lab=a_b}
N 980 200 1020 200 {lab=VSS}
C {lab_pin.sym} 1020 200 2 0 {name=l94 sig_type=std_logic lab=VSS}
N 980 170 980 150 {lab=n5}
C {lab_pin.sym} 980 150 2 0 {name=l95 sig_type=std_logic lab=n5}
N 980 230 980 250 {lab=VSS}
C {lab_pin.sym} 980 250 2 0 {name=l96 sig_type=std_logic lab=VSS}
