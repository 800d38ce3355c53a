opal_mux2_1 truth table: exported xschem netlist, all 8 input combinations, typical corner
* The test copies this deck beside the exported opal_mux2_1.spice and the kit's .spiceinit
* and runs it with PDK=ihp-sg13g2 set. Inputs count through A0 (bit 0), A1 (bit 1), S (bit 2),
* one 10 ns slot per combination; Y is sampled 8 ns into each slot, when it has settled.
* Measure names: y_s<S>_a1<A1>_a0<A0>.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include opal_mux2_1.spice

.param vsupply=1.2
VVDD VDD 0 {vsupply}
VVSS VSS 0 0
VA0 A0 0 PULSE(0 {vsupply} 10n 0.1n 0.1n 9.9n 20n)
VA1 A1 0 PULSE(0 {vsupply} 20n 0.1n 0.1n 19.9n 40n)
VS  S  0 PULSE(0 {vsupply} 40n 0.1n 0.1n 39.9n 80n)
XDUT A0 A1 S Y VDD VSS opal_mux2_1
* a fanout-like load so Y is not judged unloaded
CLOAD Y 0 5f

.tran 0.05n 80n

.meas tran y_s0_a10_a00 FIND v(Y) AT=8n
.meas tran y_s0_a10_a01 FIND v(Y) AT=18n
.meas tran y_s0_a11_a00 FIND v(Y) AT=28n
.meas tran y_s0_a11_a01 FIND v(Y) AT=38n
.meas tran y_s1_a10_a00 FIND v(Y) AT=48n
.meas tran y_s1_a10_a01 FIND v(Y) AT=58n
.meas tran y_s1_a11_a00 FIND v(Y) AT=68n
.meas tran y_s1_a11_a01 FIND v(Y) AT=78n
.meas tran vdd_level FIND v(VDD) AT=1n

* batch mode (ngspice -b) runs the .tran once after this block; a 'run' here would run it twice
.control
set num_threads=1
.endc

.end
