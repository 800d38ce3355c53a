* sg13g2_mux2_1: A0 to X delay at one grid point of the kit's table
* Second simulation of the kit's own table (tests/test_kit_delay_resim.py). The netlist is the
* flat Magic extraction of `signoff extract`; the test writes absolute paths into the .lib and
* .include lines and runs the deck in its own folder beside the kit's .spiceinit.
* A0 is a straight ramp from 0 to VDD whose 20-80% time is the table's slew (index_1), so the
* whole ramp takes slew/0.6; the load is a capacitor of the table's index_2; delays at 50%.
* S = 0 and the side input A1 at 0 in one copy and at 1 in the other: the slower one is the arc.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_mux2_1.spice
.param vdd=1.2 slew=0.0186n load=0.001p
.param ramp={slew/0.6} settle={1n+3e4*load}
.param tfall={0.2n+ramp+settle} tstop={tfall+ramp+settle}
.temp 25

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
va0 a0 0 pwl(0 0 0.2n 0 {0.2n+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)

* ports X A0 A1 S VDD VSS
x0 x0 a0 lo lo vdd 0 sg13g2_mux2_1
x1 x1 a0 hi lo vdd 0 sg13g2_mux2_1
cl0 x0 0 {load}
cl1 x1 0 {load}

.tran 0.5p {tstop}
.meas tran rise_a1lo trig v(a0) val={vdd/2} rise=1 targ v(x0) val={vdd/2} rise=1
.meas tran rise_a1hi trig v(a0) val={vdd/2} rise=1 targ v(x1) val={vdd/2} rise=1
.meas tran fall_a1lo trig v(a0) val={vdd/2} fall=1 targ v(x0) val={vdd/2} fall=1
.meas tran fall_a1hi trig v(a0) val={vdd/2} fall=1 targ v(x1) val={vdd/2} fall=1

.control
set num_threads=1
.endc
.end
