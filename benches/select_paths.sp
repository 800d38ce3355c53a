* opal_mux2_1: the two select paths behind each output edge (second review, case 4)
.lib cornerMOSlv.lib mos_tt
* the extracted netlist, from build/cases/select_paths where `make select-paths` runs the deck;
* tests/test_select_paths.py puts the schematic's netlist in its place
.include ../../extracted/opal_mux2_1.spice
.param vdd=1.2
.temp 25
vdd vdd 0 {vdd}
* four copies, one per path: (S edge, A0, A1). Y rises when S rises with A0=0 A1=1 and when
* S falls with A0=1 A1=0; for Y falling the inputs swap.
x_sr_r a0r a1r sr yr1 vdd 0 opal_mux2_1
x_sf_r a0f a1f sf yr2 vdd 0 opal_mux2_1
x_sr_f a1r a0r sr yf1 vdd 0 opal_mux2_1
x_sf_f a1f a0f sf yf2 vdd 0 opal_mux2_1
va0r a0r 0 0
va1r a1r 0 {vdd}
va0f a0f 0 {vdd}
va1f a1f 0 0
vsr sr 0 pwl(0 0 1n 0 1.1n {vdd})
vsf sf 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
cl1 yr1 0 10f
cl2 yr2 0 10f
cl3 yf1 0 10f
cl4 yf2 0 10f
.control
set num_threads=1
tran 1p 3n
meas tran tpd_s_rise_sr trig v(sr) val=0.6 rise=1 targ v(yr1) val=0.6 rise=1
meas tran tpd_s_rise_sf trig v(sf) val=0.6 fall=1 targ v(yr2) val=0.6 rise=1
meas tran tpd_s_fall_sr trig v(sr) val=0.6 rise=1 targ v(yf1) val=0.6 fall=1
meas tran tpd_s_fall_sf trig v(sf) val=0.6 fall=1 targ v(yf2) val=0.6 fall=1
.endc
.end
