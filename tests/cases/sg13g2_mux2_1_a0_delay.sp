* sg13g2_mux2_1: A0 to X delay at one grid point of the kit's table

* models and the flat Magic netlist of `signoff extract`: tests/test_kit_delay_resim.py writes
* absolute paths here and runs the deck in its own folder beside the kit's .spiceinit
.lib cornerMOSlv.lib mos_tt
.include sg13g2_mux2_1.spice

* the grid point (index_1 slew, index_2 load) where the kit's rise and fall differ most
.param vdd=1.2 slew=0.0186n load=0.001p
* A0's 20-80% time is the slew, so the whole straight ramp takes slew/0.6
.param ramp={slew/0.6} settle={1n+3e4*load}
.param tfall={0.2n+ramp+settle} tstop={tfall+ramp+settle}
.temp 25

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
va0 a0 0 pwl(0 0 0.2n 0 {0.2n+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)

* ports X A0 A1 S VDD VSS; S = 0, side input A1 at 0 and at 1, the slower copy is the arc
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
