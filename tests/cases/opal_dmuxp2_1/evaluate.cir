opal_dmuxp2_1 evaluation: each branch pulls Y high through the foot in one 2 ns phase
* tests/test_opal_dmuxp2_1.py writes this deck beside the cell's netlist, with $PDK_ROOT made an
* absolute path and a .spiceinit that loads the kit's OSDI models as the characteriser does; for
* the slow corner it replaces the .lib section, .temp and vsupply by the lock's.
* CKB is high (predischarge) for 2 ns and low (evaluation) for 2 ns. The selected branch's select
* and data are low from the start of the predischarge before its evaluation, so the predischarge
* pulls its inner nodes and the foot down through Y and the evaluation charges them again;
* the keeper fights Y until the inverter turns it off. Branch 0 evaluates in 2 to 4 ns, branch
* 1 in 6 to 8 ns. LOAD on Y is the review probe's load,
* 30 fF (max_capacitance is 28.0 fF).
* Measure names: eval<i> the time from CKB falling through VDD/2 to Y rising through 90% of
* VDD, delay<i> to Y rising through VDD/2; yend<i> Y at the end of the phase.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include opal_dmuxp2_1.spice
.temp 25

.param vsupply=1.2
.param load=30f
VVDD VDD 0 {vsupply}
VVSS VSS 0 0
VCKB CKB 0 PULSE({vsupply} 0 2n 0.1n 0.1n 1.9n 4n)
VS0 S0 0 PWL(0 0 4.4n 0 4.5n {vsupply})
VD0 D0 0 PWL(0 0 4.4n 0 4.5n {vsupply})
VS1 S1 0 PWL(0 {vsupply} 4.4n {vsupply} 4.5n 0)
VD1 D1 0 PWL(0 {vsupply} 4.4n {vsupply} 4.5n 0)
XDUT D0 D1 S0 S1 CKB Y VDD VSS opal_dmuxp2_1
CLOAD Y 0 {load}

.tran 2p 8.2n

.meas tran eval0 TRIG v(CKB) VAL={vsupply/2} FALL=1 TARG v(Y) VAL={0.9*vsupply} RISE=1
.meas tran delay0 TRIG v(CKB) VAL={vsupply/2} FALL=1 TARG v(Y) VAL={vsupply/2} RISE=1
.meas tran eval1 TRIG v(CKB) VAL={vsupply/2} FALL=2 TARG v(Y) VAL={0.9*vsupply} RISE=2
.meas tran delay1 TRIG v(CKB) VAL={vsupply/2} FALL=2 TARG v(Y) VAL={vsupply/2} RISE=2
.meas tran yend0 FIND v(Y) AT=4.0n
.meas tran yend1 FIND v(Y) AT=8.0n
.meas tran vdd_level FIND v(VDD) AT=1n

* batch mode (ngspice -b) runs the .tran once after this block; a 'run' here would run it twice
.control
set num_threads=1
.endc

.end
