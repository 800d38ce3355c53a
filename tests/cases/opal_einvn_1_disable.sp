* opal_einvn_1: TE_B disables Z, delay at one input slew of the Liberty's table

* models and the flat Magic netlist of `signoff extract`: tests/test_three_state.py writes
* absolute paths here and runs the deck in its own folder beside the kit's .spiceinit
.lib cornerMOSlv.lib mos_tt
.include opal_einvn_1.spice

* index_1 point of the three_state_disable tables; the delay does not depend on the load
.param vdd=1.2 slew=2.5074n
* TE_B's 20-80% time is the slew, so the whole straight ramp takes slew/0.6
.param ramp={slew/0.6} tedge=0.1n tstop={tedge+ramp+0.5n}
.temp 25

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vte_b te_b 0 pwl(0 0 {tedge} 0 {tedge+ramp} {vdd})

* ports A TE_B Z VDD VSS; Z held at VDD/2 by an ideal source. A = 0 drives Z to 1 (fall
* tables, 1 to Z), A = 1 drives it to 0 (rise tables, 0 to Z)
xa0 lo te_b za0 vdd 0 opal_einvn_1
xa1 hi te_b za1 vdd 0 opal_einvn_1
vza0 za0 0 {vdd/2}
vza1 za1 0 {vdd/2}

* copies that stay enabled hold the current of before the edge
xra0 lo lo ra0 vdd 0 opal_einvn_1
xra1 hi lo ra1 vdd 0 opal_einvn_1
vra0 ra0 0 {vdd/2}
vra1 ra1 0 {vdd/2}

* currents as voltages, 1 V per A: the switched copies and a tenth of the held ones
hia0 ia0 0 vza0 1
hia1 ia1 0 vza1 1
hta0 ta0 0 vra0 0.1
hta1 ta1 0 vra1 0.1

.tran 0.5p {tstop} 0 0.5p
.meas tran before_a0 find i(vza0) at={tedge}
.meas tran before_a1 find i(vza1) at={tedge}
.meas tran held_a0 find i(vra0) at={tedge}
.meas tran held_a1 find i(vra1) at={tedge}
.meas tran te_b_mid when v(te_b)={vdd/2} rise=1
.meas tran off_a0 when v(ia0)=v(ta0) td={tedge} cross=1
.meas tran off_a1 when v(ia1)=v(ta1) td={tedge} cross=1
.meas tran fall_1z param='off_a0-te_b_mid'
.meas tran rise_0z param='off_a1-te_b_mid'

.control
set num_threads=1
.endc
.end
