* opal_einvn_1: TE_B enables Z, delay to each level at one grid point of the Liberty's table

* models and the flat Magic netlist of `signoff extract`: tests/test_three_state.py writes
* absolute paths here and runs the deck in its own folder beside the kit's .spiceinit
.lib cornerMOSlv.lib mos_tt
.include opal_einvn_1.spice

* the grid point (index_1 slew, index_2 load)
.param vdd=1.2 slew=0.0966n load=0.0648p
* TE_B's 20-80% time is the slew, so the whole straight ramp takes slew/0.6
.param ramp={slew/0.6} tedge=10p tend={tedge+ramp+1n+3e4*load} tstop={tend+10p}
.temp 25

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vte_b te_b 0 pwl(0 {vdd} {tedge} {vdd} {tedge+ramp} 0)

* ports A TE_B Z VDD VSS; A = 0 drives Z from 0 to 1, A = 1 from 1 to 0
xa0 lo te_b za0 vdd 0 opal_einvn_1
xa1 hi te_b za1 vdd 0 opal_einvn_1
cla0 za0 0 {load}
cla1 za1 0 {load}

* Z starts at the other rail: .ic holds it there in the operating point, and it floats from
* t = 0, 10 ps before the edge
.ic v(za0)=0 v(za1)={vdd}

.tran 0.5p {tstop} 0 0.5p
.meas tran start_a0 find v(za0) at={tedge}
.meas tran start_a1 find v(za1) at={tedge}
.meas tran end_a0 find v(za0) at={tend}
.meas tran end_a1 find v(za1) at={tend}
.meas tran enable_rise trig v(te_b) val={vdd/2} fall=1 targ v(za0) val={vdd/2} rise=1
.meas tran enable_fall trig v(te_b) val={vdd/2} fall=1 targ v(za1) val={vdd/2} fall=1

.control
set num_threads=1
.endc
.end
