opal_ebufn_4 states: extracted netlist, all 4 input states, typical corner
* tests/test_opal_ebufn_4.py writes this deck beside build/extracted/opal_ebufn_4.spice, with
* $PDK_ROOT made an absolute path, and a .spiceinit that loads the kit's OSDI models as the
* characteriser does.
* Inputs count through A (bit 0) and TE_B (bit 1), one 10 ns slot per state; Z is sampled 8 ns
* into each slot, when it has settled.
* Z is pulled through 100 kohm from a source at VDD/2: a driven Z stays near its rail against
* it, a floating Z follows it.
* Measure names: z_teb<TE_B>_a<A>.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include opal_ebufn_4.spice
.temp 25

.param vsupply=1.2
VVDD VDD 0 {vsupply}
VVSS VSS 0 0

VA    A    0 PULSE(0 {vsupply} 10n 0.1n 0.1n 9.9n 20n)
VTE_B TE_B 0 PULSE(0 {vsupply} 20n 0.1n 0.1n 19.9n 40n)
XDUT A TE_B Z VDD VSS opal_ebufn_4
* a fanout-like load, and the pull that shows a floating Z
CLOAD Z 0 5f
VPULL PULL 0 {vsupply/2}
RPULL Z PULL 100k

.tran 0.05n 40n

.meas tran z_teb0_a0 FIND v(Z) AT=8n
.meas tran z_teb0_a1 FIND v(Z) AT=18n
.meas tran z_teb1_a0 FIND v(Z) AT=28n
.meas tran z_teb1_a1 FIND v(Z) AT=38n
.meas tran vdd_level FIND v(VDD) AT=1n
.meas tran pull_level FIND v(PULL) AT=1n

* batch mode (ngspice -b) runs the .tran once after this block; a 'run' here would run it twice
.control
set num_threads=1
.endc

.end
