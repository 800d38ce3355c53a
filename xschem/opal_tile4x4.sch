v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opal_tile4x4: four bit pitches by four slices of central cells, as the layout places them.
Rows from the bottom: slice 0 opal_mux2_1, slice 1 opal_mux2i_1, slice 2 opal_ebufn_4.
Every slice has opal_tap at both ends. A row's control line is one net, as its cells join it by abutment;
port names are PIN_rR_bB (R the slice the row starts in, B the bit) and PIN_rR for a row's control.} -200 -400 0 0 0.3 0.3 {}
N 620 1360 600 1360 {lab=A0_r0_b0}
N 620 1400 600 1400 {lab=A1_r0_b0}
N 620 1440 600 1440 {lab=S_r0}
N 780 1400 800 1400 {lab=Y_r0_b0}
N 700 1320 700 1300 {lab=VDD}
N 700 1480 700 1500 {lab=VSS}
N 1020 1360 1000 1360 {lab=A0_r0_b1}
N 1020 1400 1000 1400 {lab=A1_r0_b1}
N 1020 1440 1000 1440 {lab=S_r0}
N 1180 1400 1200 1400 {lab=Y_r0_b1}
N 1100 1320 1100 1300 {lab=VDD}
N 1100 1480 1100 1500 {lab=VSS}
N 1420 1360 1400 1360 {lab=A0_r0_b2}
N 1420 1400 1400 1400 {lab=A1_r0_b2}
N 1420 1440 1400 1440 {lab=S_r0}
N 1580 1400 1600 1400 {lab=Y_r0_b2}
N 1500 1320 1500 1300 {lab=VDD}
N 1500 1480 1500 1500 {lab=VSS}
N 1820 1360 1800 1360 {lab=A0_r0_b3}
N 1820 1400 1800 1400 {lab=A1_r0_b3}
N 1820 1440 1800 1440 {lab=S_r0}
N 1980 1400 2000 1400 {lab=Y_r0_b3}
N 1900 1320 1900 1300 {lab=VDD}
N 1900 1480 1900 1500 {lab=VSS}
N 300 1320 300 1300 {lab=VDD}
N 300 1480 300 1500 {lab=VSS}
N 2300 1320 2300 1300 {lab=VDD}
N 2300 1480 2300 1500 {lab=VSS}
N 620 960 600 960 {lab=A0_r1_b0}
N 620 1000 600 1000 {lab=A1_r1_b0}
N 620 1040 600 1040 {lab=S_r1}
N 780 1000 800 1000 {lab=Y_r1_b0}
N 700 920 700 900 {lab=VDD}
N 700 1080 700 1100 {lab=VSS}
N 1020 960 1000 960 {lab=A0_r1_b1}
N 1020 1000 1000 1000 {lab=A1_r1_b1}
N 1020 1040 1000 1040 {lab=S_r1}
N 1180 1000 1200 1000 {lab=Y_r1_b1}
N 1100 920 1100 900 {lab=VDD}
N 1100 1080 1100 1100 {lab=VSS}
N 1420 960 1400 960 {lab=A0_r1_b2}
N 1420 1000 1400 1000 {lab=A1_r1_b2}
N 1420 1040 1400 1040 {lab=S_r1}
N 1580 1000 1600 1000 {lab=Y_r1_b2}
N 1500 920 1500 900 {lab=VDD}
N 1500 1080 1500 1100 {lab=VSS}
N 1820 960 1800 960 {lab=A0_r1_b3}
N 1820 1000 1800 1000 {lab=A1_r1_b3}
N 1820 1040 1800 1040 {lab=S_r1}
N 1980 1000 2000 1000 {lab=Y_r1_b3}
N 1900 920 1900 900 {lab=VDD}
N 1900 1080 1900 1100 {lab=VSS}
N 300 920 300 900 {lab=VDD}
N 300 1080 300 1100 {lab=VSS}
N 2300 920 2300 900 {lab=VDD}
N 2300 1080 2300 1100 {lab=VSS}
N 620 380 600 380 {lab=A_r2_b0}
N 620 420 600 420 {lab=TE_B_r2}
N 780 400 800 400 {lab=Z_r2_b0}
N 700 320 700 300 {lab=VDD}
N 700 480 700 500 {lab=VSS}
N 1020 380 1000 380 {lab=A_r2_b1}
N 1020 420 1000 420 {lab=TE_B_r2}
N 1180 400 1200 400 {lab=Z_r2_b1}
N 1100 320 1100 300 {lab=VDD}
N 1100 480 1100 500 {lab=VSS}
N 1420 380 1400 380 {lab=A_r2_b2}
N 1420 420 1400 420 {lab=TE_B_r2}
N 1580 400 1600 400 {lab=Z_r2_b2}
N 1500 320 1500 300 {lab=VDD}
N 1500 480 1500 500 {lab=VSS}
N 1820 380 1800 380 {lab=A_r2_b3}
N 1820 420 1800 420 {lab=TE_B_r2}
N 1980 400 2000 400 {lab=Z_r2_b3}
N 1900 320 1900 300 {lab=VDD}
N 1900 480 1900 500 {lab=VSS}
N 300 520 300 500 {lab=VDD}
N 300 680 300 700 {lab=VSS}
N 2300 520 2300 500 {lab=VDD}
N 2300 680 2300 700 {lab=VSS}
N 300 120 300 100 {lab=VDD}
N 300 280 300 300 {lab=VSS}
N 2300 120 2300 100 {lab=VDD}
N 2300 280 2300 300 {lab=VSS}
N -200 200 -160 200 {lab=A0_r0_b0}
N -200 220 -160 220 {lab=A1_r0_b0}
N 2760 200 2800 200 {lab=Y_r0_b0}
N -200 240 -160 240 {lab=A0_r0_b1}
N -200 260 -160 260 {lab=A1_r0_b1}
N 2760 220 2800 220 {lab=Y_r0_b1}
N -200 280 -160 280 {lab=A0_r0_b2}
N -200 300 -160 300 {lab=A1_r0_b2}
N 2760 240 2800 240 {lab=Y_r0_b2}
N -200 320 -160 320 {lab=A0_r0_b3}
N -200 340 -160 340 {lab=A1_r0_b3}
N 2760 260 2800 260 {lab=Y_r0_b3}
N -200 360 -160 360 {lab=S_r0}
N -200 380 -160 380 {lab=A0_r1_b0}
N -200 400 -160 400 {lab=A1_r1_b0}
N 2760 280 2800 280 {lab=Y_r1_b0}
N -200 420 -160 420 {lab=A0_r1_b1}
N -200 440 -160 440 {lab=A1_r1_b1}
N 2760 300 2800 300 {lab=Y_r1_b1}
N -200 460 -160 460 {lab=A0_r1_b2}
N -200 480 -160 480 {lab=A1_r1_b2}
N 2760 320 2800 320 {lab=Y_r1_b2}
N -200 500 -160 500 {lab=A0_r1_b3}
N -200 520 -160 520 {lab=A1_r1_b3}
N 2760 340 2800 340 {lab=Y_r1_b3}
N -200 540 -160 540 {lab=S_r1}
N -200 560 -160 560 {lab=A_r2_b0}
N 2760 360 2800 360 {lab=Z_r2_b0}
N -200 580 -160 580 {lab=A_r2_b1}
N 2760 380 2800 380 {lab=Z_r2_b1}
N -200 600 -160 600 {lab=A_r2_b2}
N 2760 400 2800 400 {lab=Z_r2_b2}
N -200 620 -160 620 {lab=A_r2_b3}
N 2760 420 2800 420 {lab=Z_r2_b3}
N -200 640 -160 640 {lab=TE_B_r2}
N -200 100 -160 100 {lab=VDD}
N -200 140 -160 140 {lab=VSS}
C {opal_mux2_1.sym} 700 1400 0 0 {name=xmux2_1_r0_b0}
C {lab_pin.sym} 600 1360 0 0 {name=l1 sig_type=std_logic lab=A0_r0_b0}
C {lab_pin.sym} 600 1400 0 0 {name=l2 sig_type=std_logic lab=A1_r0_b0}
C {lab_pin.sym} 600 1440 0 0 {name=l3 sig_type=std_logic lab=S_r0}
C {lab_pin.sym} 800 1400 0 1 {name=l4 sig_type=std_logic lab=Y_r0_b0}
C {lab_pin.sym} 700 1300 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1500 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {opal_mux2_1.sym} 1100 1400 0 0 {name=xmux2_1_r0_b1}
C {lab_pin.sym} 1000 1360 0 0 {name=l7 sig_type=std_logic lab=A0_r0_b1}
C {lab_pin.sym} 1000 1400 0 0 {name=l8 sig_type=std_logic lab=A1_r0_b1}
C {lab_pin.sym} 1000 1440 0 0 {name=l9 sig_type=std_logic lab=S_r0}
C {lab_pin.sym} 1200 1400 0 1 {name=l10 sig_type=std_logic lab=Y_r0_b1}
C {lab_pin.sym} 1100 1300 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1500 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {opal_mux2_1.sym} 1500 1400 0 0 {name=xmux2_1_r0_b2}
C {lab_pin.sym} 1400 1360 0 0 {name=l13 sig_type=std_logic lab=A0_r0_b2}
C {lab_pin.sym} 1400 1400 0 0 {name=l14 sig_type=std_logic lab=A1_r0_b2}
C {lab_pin.sym} 1400 1440 0 0 {name=l15 sig_type=std_logic lab=S_r0}
C {lab_pin.sym} 1600 1400 0 1 {name=l16 sig_type=std_logic lab=Y_r0_b2}
C {lab_pin.sym} 1500 1300 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1500 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {opal_mux2_1.sym} 1900 1400 0 0 {name=xmux2_1_r0_b3}
C {lab_pin.sym} 1800 1360 0 0 {name=l19 sig_type=std_logic lab=A0_r0_b3}
C {lab_pin.sym} 1800 1400 0 0 {name=l20 sig_type=std_logic lab=A1_r0_b3}
C {lab_pin.sym} 1800 1440 0 0 {name=l21 sig_type=std_logic lab=S_r0}
C {lab_pin.sym} 2000 1400 0 1 {name=l22 sig_type=std_logic lab=Y_r0_b3}
C {lab_pin.sym} 1900 1300 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 1500 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 300 1400 0 0 {name=xtap_s0_left}
C {lab_pin.sym} 300 1300 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1500 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 2300 1400 0 0 {name=xtap_s0_right}
C {lab_pin.sym} 2300 1300 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 1500 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {opal_mux2i_1.sym} 700 1000 0 0 {name=xmux2i_1_r1_b0}
C {lab_pin.sym} 600 960 0 0 {name=l29 sig_type=std_logic lab=A0_r1_b0}
C {lab_pin.sym} 600 1000 0 0 {name=l30 sig_type=std_logic lab=A1_r1_b0}
C {lab_pin.sym} 600 1040 0 0 {name=l31 sig_type=std_logic lab=S_r1}
C {lab_pin.sym} 800 1000 0 1 {name=l32 sig_type=std_logic lab=Y_r1_b0}
C {lab_pin.sym} 700 900 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1100 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {opal_mux2i_1.sym} 1100 1000 0 0 {name=xmux2i_1_r1_b1}
C {lab_pin.sym} 1000 960 0 0 {name=l35 sig_type=std_logic lab=A0_r1_b1}
C {lab_pin.sym} 1000 1000 0 0 {name=l36 sig_type=std_logic lab=A1_r1_b1}
C {lab_pin.sym} 1000 1040 0 0 {name=l37 sig_type=std_logic lab=S_r1}
C {lab_pin.sym} 1200 1000 0 1 {name=l38 sig_type=std_logic lab=Y_r1_b1}
C {lab_pin.sym} 1100 900 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1100 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {opal_mux2i_1.sym} 1500 1000 0 0 {name=xmux2i_1_r1_b2}
C {lab_pin.sym} 1400 960 0 0 {name=l41 sig_type=std_logic lab=A0_r1_b2}
C {lab_pin.sym} 1400 1000 0 0 {name=l42 sig_type=std_logic lab=A1_r1_b2}
C {lab_pin.sym} 1400 1040 0 0 {name=l43 sig_type=std_logic lab=S_r1}
C {lab_pin.sym} 1600 1000 0 1 {name=l44 sig_type=std_logic lab=Y_r1_b2}
C {lab_pin.sym} 1500 900 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1100 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {opal_mux2i_1.sym} 1900 1000 0 0 {name=xmux2i_1_r1_b3}
C {lab_pin.sym} 1800 960 0 0 {name=l47 sig_type=std_logic lab=A0_r1_b3}
C {lab_pin.sym} 1800 1000 0 0 {name=l48 sig_type=std_logic lab=A1_r1_b3}
C {lab_pin.sym} 1800 1040 0 0 {name=l49 sig_type=std_logic lab=S_r1}
C {lab_pin.sym} 2000 1000 0 1 {name=l50 sig_type=std_logic lab=Y_r1_b3}
C {lab_pin.sym} 1900 900 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 1100 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 300 1000 0 0 {name=xtap_s1_left}
C {lab_pin.sym} 300 900 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1100 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 2300 1000 0 0 {name=xtap_s1_right}
C {lab_pin.sym} 2300 900 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 1100 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {opal_ebufn_4.sym} 700 400 0 0 {name=xebufn_4_r2_b0}
C {lab_pin.sym} 600 380 0 0 {name=l57 sig_type=std_logic lab=A_r2_b0}
C {lab_pin.sym} 600 420 0 0 {name=l58 sig_type=std_logic lab=TE_B_r2}
C {lab_pin.sym} 800 400 0 1 {name=l59 sig_type=std_logic lab=Z_r2_b0}
C {lab_pin.sym} 700 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 500 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {opal_ebufn_4.sym} 1100 400 0 0 {name=xebufn_4_r2_b1}
C {lab_pin.sym} 1000 380 0 0 {name=l62 sig_type=std_logic lab=A_r2_b1}
C {lab_pin.sym} 1000 420 0 0 {name=l63 sig_type=std_logic lab=TE_B_r2}
C {lab_pin.sym} 1200 400 0 1 {name=l64 sig_type=std_logic lab=Z_r2_b1}
C {lab_pin.sym} 1100 300 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 500 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {opal_ebufn_4.sym} 1500 400 0 0 {name=xebufn_4_r2_b2}
C {lab_pin.sym} 1400 380 0 0 {name=l67 sig_type=std_logic lab=A_r2_b2}
C {lab_pin.sym} 1400 420 0 0 {name=l68 sig_type=std_logic lab=TE_B_r2}
C {lab_pin.sym} 1600 400 0 1 {name=l69 sig_type=std_logic lab=Z_r2_b2}
C {lab_pin.sym} 1500 300 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 500 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {opal_ebufn_4.sym} 1900 400 0 0 {name=xebufn_4_r2_b3}
C {lab_pin.sym} 1800 380 0 0 {name=l72 sig_type=std_logic lab=A_r2_b3}
C {lab_pin.sym} 1800 420 0 0 {name=l73 sig_type=std_logic lab=TE_B_r2}
C {lab_pin.sym} 2000 400 0 1 {name=l74 sig_type=std_logic lab=Z_r2_b3}
C {lab_pin.sym} 1900 300 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 300 600 0 0 {name=xtap_s2_left}
C {lab_pin.sym} 300 500 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 700 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 2300 600 0 0 {name=xtap_s2_right}
C {lab_pin.sym} 2300 500 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 300 200 0 0 {name=xtap_s3_left}
C {lab_pin.sym} 300 100 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 300 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {opal_tap.sym} 2300 200 0 0 {name=xtap_s3_right}
C {lab_pin.sym} 2300 100 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 300 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 200 0 1 {name=l85 sig_type=std_logic lab=A0_r0_b0}
C {ipin.sym} -200 200 0 0 {name=p1 lab=A0_r0_b0}
C {lab_pin.sym} -160 220 0 1 {name=l86 sig_type=std_logic lab=A1_r0_b0}
C {ipin.sym} -200 220 0 0 {name=p2 lab=A1_r0_b0}
C {lab_pin.sym} 2760 200 0 0 {name=l87 sig_type=std_logic lab=Y_r0_b0}
C {opin.sym} 2800 200 0 0 {name=p3 lab=Y_r0_b0}
C {lab_pin.sym} -160 240 0 1 {name=l88 sig_type=std_logic lab=A0_r0_b1}
C {ipin.sym} -200 240 0 0 {name=p4 lab=A0_r0_b1}
C {lab_pin.sym} -160 260 0 1 {name=l89 sig_type=std_logic lab=A1_r0_b1}
C {ipin.sym} -200 260 0 0 {name=p5 lab=A1_r0_b1}
C {lab_pin.sym} 2760 220 0 0 {name=l90 sig_type=std_logic lab=Y_r0_b1}
C {opin.sym} 2800 220 0 0 {name=p6 lab=Y_r0_b1}
C {lab_pin.sym} -160 280 0 1 {name=l91 sig_type=std_logic lab=A0_r0_b2}
C {ipin.sym} -200 280 0 0 {name=p7 lab=A0_r0_b2}
C {lab_pin.sym} -160 300 0 1 {name=l92 sig_type=std_logic lab=A1_r0_b2}
C {ipin.sym} -200 300 0 0 {name=p8 lab=A1_r0_b2}
C {lab_pin.sym} 2760 240 0 0 {name=l93 sig_type=std_logic lab=Y_r0_b2}
C {opin.sym} 2800 240 0 0 {name=p9 lab=Y_r0_b2}
C {lab_pin.sym} -160 320 0 1 {name=l94 sig_type=std_logic lab=A0_r0_b3}
C {ipin.sym} -200 320 0 0 {name=p10 lab=A0_r0_b3}
C {lab_pin.sym} -160 340 0 1 {name=l95 sig_type=std_logic lab=A1_r0_b3}
C {ipin.sym} -200 340 0 0 {name=p11 lab=A1_r0_b3}
C {lab_pin.sym} 2760 260 0 0 {name=l96 sig_type=std_logic lab=Y_r0_b3}
C {opin.sym} 2800 260 0 0 {name=p12 lab=Y_r0_b3}
C {lab_pin.sym} -160 360 0 1 {name=l97 sig_type=std_logic lab=S_r0}
C {ipin.sym} -200 360 0 0 {name=p13 lab=S_r0}
C {lab_pin.sym} -160 380 0 1 {name=l98 sig_type=std_logic lab=A0_r1_b0}
C {ipin.sym} -200 380 0 0 {name=p14 lab=A0_r1_b0}
C {lab_pin.sym} -160 400 0 1 {name=l99 sig_type=std_logic lab=A1_r1_b0}
C {ipin.sym} -200 400 0 0 {name=p15 lab=A1_r1_b0}
C {lab_pin.sym} 2760 280 0 0 {name=l100 sig_type=std_logic lab=Y_r1_b0}
C {opin.sym} 2800 280 0 0 {name=p16 lab=Y_r1_b0}
C {lab_pin.sym} -160 420 0 1 {name=l101 sig_type=std_logic lab=A0_r1_b1}
C {ipin.sym} -200 420 0 0 {name=p17 lab=A0_r1_b1}
C {lab_pin.sym} -160 440 0 1 {name=l102 sig_type=std_logic lab=A1_r1_b1}
C {ipin.sym} -200 440 0 0 {name=p18 lab=A1_r1_b1}
C {lab_pin.sym} 2760 300 0 0 {name=l103 sig_type=std_logic lab=Y_r1_b1}
C {opin.sym} 2800 300 0 0 {name=p19 lab=Y_r1_b1}
C {lab_pin.sym} -160 460 0 1 {name=l104 sig_type=std_logic lab=A0_r1_b2}
C {ipin.sym} -200 460 0 0 {name=p20 lab=A0_r1_b2}
C {lab_pin.sym} -160 480 0 1 {name=l105 sig_type=std_logic lab=A1_r1_b2}
C {ipin.sym} -200 480 0 0 {name=p21 lab=A1_r1_b2}
C {lab_pin.sym} 2760 320 0 0 {name=l106 sig_type=std_logic lab=Y_r1_b2}
C {opin.sym} 2800 320 0 0 {name=p22 lab=Y_r1_b2}
C {lab_pin.sym} -160 500 0 1 {name=l107 sig_type=std_logic lab=A0_r1_b3}
C {ipin.sym} -200 500 0 0 {name=p23 lab=A0_r1_b3}
C {lab_pin.sym} -160 520 0 1 {name=l108 sig_type=std_logic lab=A1_r1_b3}
C {ipin.sym} -200 520 0 0 {name=p24 lab=A1_r1_b3}
C {lab_pin.sym} 2760 340 0 0 {name=l109 sig_type=std_logic lab=Y_r1_b3}
C {opin.sym} 2800 340 0 0 {name=p25 lab=Y_r1_b3}
C {lab_pin.sym} -160 540 0 1 {name=l110 sig_type=std_logic lab=S_r1}
C {ipin.sym} -200 540 0 0 {name=p26 lab=S_r1}
C {lab_pin.sym} -160 560 0 1 {name=l111 sig_type=std_logic lab=A_r2_b0}
C {ipin.sym} -200 560 0 0 {name=p27 lab=A_r2_b0}
C {lab_pin.sym} 2760 360 0 0 {name=l112 sig_type=std_logic lab=Z_r2_b0}
C {opin.sym} 2800 360 0 0 {name=p28 lab=Z_r2_b0}
C {lab_pin.sym} -160 580 0 1 {name=l113 sig_type=std_logic lab=A_r2_b1}
C {ipin.sym} -200 580 0 0 {name=p29 lab=A_r2_b1}
C {lab_pin.sym} 2760 380 0 0 {name=l114 sig_type=std_logic lab=Z_r2_b1}
C {opin.sym} 2800 380 0 0 {name=p30 lab=Z_r2_b1}
C {lab_pin.sym} -160 600 0 1 {name=l115 sig_type=std_logic lab=A_r2_b2}
C {ipin.sym} -200 600 0 0 {name=p31 lab=A_r2_b2}
C {lab_pin.sym} 2760 400 0 0 {name=l116 sig_type=std_logic lab=Z_r2_b2}
C {opin.sym} 2800 400 0 0 {name=p32 lab=Z_r2_b2}
C {lab_pin.sym} -160 620 0 1 {name=l117 sig_type=std_logic lab=A_r2_b3}
C {ipin.sym} -200 620 0 0 {name=p33 lab=A_r2_b3}
C {lab_pin.sym} 2760 420 0 0 {name=l118 sig_type=std_logic lab=Z_r2_b3}
C {opin.sym} 2800 420 0 0 {name=p34 lab=Z_r2_b3}
C {lab_pin.sym} -160 640 0 1 {name=l119 sig_type=std_logic lab=TE_B_r2}
C {ipin.sym} -200 640 0 0 {name=p35 lab=TE_B_r2}
C {lab_pin.sym} -160 100 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 100 2 0 {name=p36 lab=VDD}
C {lab_pin.sym} -160 140 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 140 2 0 {name=p37 lab=VSS}
