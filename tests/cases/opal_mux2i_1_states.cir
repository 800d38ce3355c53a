opal_mux2i_1 on its extracted netlist: all 8 input states, then one edge per input, typical corner
* tests/test_opal_mux2i_1.py writes the kit's path for $PDK_ROOT, copies the deck beside
* build/extracted/opal_mux2i_1.spice and a .spiceinit that loads the kit's OSDI models, and runs
* ngspice -b. Slots of 10 ns count through A0 (bit 0), A1 (bit 1) and S (bit 2); Y is sampled
* 8 ns into each slot: y_s<S>_a1<A1>_a0<A0>. From 80 ns all inputs are 0, then A0 rises at 90 ns,
* S at 100 ns and A1 at 110 ns, each edge alone; tpd_<input>_<Y edge> runs from the input's 50%
* to Y's 50%, and y_before_<input> and y_after_<input> sample Y 1 ns before and 9 ns after it.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include opal_mux2i_1.spice

.param vsupply=1.2
.param vmid={vsupply/2}
VVDD VDD 0 {vsupply}
VVSS VSS 0 0
VA0 A0 0 PWL(0 0 10n 0 10.1n {vsupply} 20n {vsupply} 20.1n 0 30n 0 30.1n {vsupply} 40n {vsupply}
+ 40.1n 0 50n 0 50.1n {vsupply} 60n {vsupply} 60.1n 0 70n 0 70.1n {vsupply} 80n {vsupply} 80.1n 0
+ 90n 0 90.1n {vsupply})
VA1 A1 0 PWL(0 0 20n 0 20.1n {vsupply} 40n {vsupply} 40.1n 0 60n 0 60.1n {vsupply} 80n {vsupply}
+ 80.1n 0 110n 0 110.1n {vsupply})
VS S 0 PWL(0 0 40n 0 40.1n {vsupply} 80n {vsupply} 80.1n 0 100n 0 100.1n {vsupply})
XDUT A0 A1 S Y VDD VSS opal_mux2i_1
* a fanout-like load so Y is not judged unloaded
CLOAD Y 0 5f

.tran 0.01n 120n

* states
.meas tran y_s0_a10_a00 FIND v(Y) AT=8n
.meas tran y_s0_a10_a01 FIND v(Y) AT=18n
.meas tran y_s0_a11_a00 FIND v(Y) AT=28n
.meas tran y_s0_a11_a01 FIND v(Y) AT=38n
.meas tran y_s1_a10_a00 FIND v(Y) AT=48n
.meas tran y_s1_a10_a01 FIND v(Y) AT=58n
.meas tran y_s1_a11_a00 FIND v(Y) AT=68n
.meas tran y_s1_a11_a01 FIND v(Y) AT=78n
.meas tran vdd_level FIND v(VDD) AT=1n

* edges: A0 with S = 0 and A1 = 0, S with A0 = 1 and A1 = 0, A1 with S = 1 and A0 = 1
.meas tran y_before_a0 FIND v(Y) AT=89n
.meas tran y_after_a0 FIND v(Y) AT=99n
.meas tran tpd_a0_fall TRIG v(A0) VAL=vmid RISE=1 TD=89n TARG v(Y) VAL=vmid FALL=1 TD=89n
.meas tran y_before_s FIND v(Y) AT=99n
.meas tran y_after_s FIND v(Y) AT=109n
.meas tran tpd_s_rise TRIG v(S) VAL=vmid RISE=1 TD=99n TARG v(Y) VAL=vmid RISE=1 TD=99n
.meas tran y_before_a1 FIND v(Y) AT=109n
.meas tran y_after_a1 FIND v(Y) AT=119n
.meas tran tpd_a1_fall TRIG v(A1) VAL=vmid RISE=1 TD=109n TARG v(Y) VAL=vmid FALL=1 TD=109n

* batch mode (ngspice -b) runs the .tran once after this block; a 'run' here would run it twice
.control
set num_threads=1
.endc

.end
