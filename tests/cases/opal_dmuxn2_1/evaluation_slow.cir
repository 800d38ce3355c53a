opal_dmuxn2_1 evaluation: the selected branch discharges 50 fF within the 2 ns phase, slow corner
* Written beside opal_dmuxn2_1.spice (the extracted netlist, or the exported schematic with
* wiring estimates) with $PDK_ROOT made an absolute path, and a .spiceinit that loads the kit's
* OSDI models as the characteriser does.
* CK: precharge 0 to 2 ns, evaluation 2 to 4 ns, precharge 4 to 6 ns; 0.1 ns edges.
* XS0: S0 and D0 high before CK rises. XS1: S1 and D1 high before CK rises.
* XLATE: S0 high, D0 rising 0.1 ns after CK starts to rise (a NORA input arriving in the phase).
* Each Y carries 50 fF, the review probe's load (max_capacitance is 45.1 fF), and the keeper
* fights throughout.
* t_* are from CK at 50% to Y at 10% of VDD; y_* are levels at fixed times.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include opal_dmuxn2_1.spice
.temp 125

.param vsupply=1.08 cload=50f
VVDD VDD 0 {vsupply}
VVSS VSS 0 0
VCK CK 0 PULSE(0 {vsupply} 2n 0.1n 0.1n 1.9n 4n)
VHIGH HIGH 0 {vsupply}
VLOW LOW 0 0
VLATE DLATE 0 PULSE(0 {vsupply} 2.1n 0.1n 0.1n 1.8n 4n)
XS0 HIGH LOW HIGH LOW CK YS0 VDD VSS opal_dmuxn2_1
XS1 LOW HIGH LOW HIGH CK YS1 VDD VSS opal_dmuxn2_1
XLATE DLATE LOW HIGH LOW CK YLATE VDD VSS opal_dmuxn2_1
CS0 YS0 0 {cload}
CS1 YS1 0 {cload}
CLATE YLATE 0 {cload}

.tran 2p 6n

.meas tran ck_rise WHEN v(CK)={vsupply/2} RISE=1
.meas tran y10_s0 WHEN v(YS0)={0.1*vsupply} FALL=1
.meas tran y10_s1 WHEN v(YS1)={0.1*vsupply} FALL=1
.meas tran y10_late WHEN v(YLATE)={0.1*vsupply} FALL=1
.meas tran t_eval_s0 PARAM='y10_s0-ck_rise'
.meas tran t_eval_s1 PARAM='y10_s1-ck_rise'
.meas tran t_eval_late PARAM='y10_late-ck_rise'
.meas tran y_precharged_s0 FIND v(YS0) AT=1.95n
.meas tran y_end_s0 FIND v(YS0) AT=3.95n
.meas tran y_end_s1 FIND v(YS1) AT=3.95n
.meas tran y_end_late FIND v(YLATE) AT=3.95n
.meas tran y_recharged_s0 FIND v(YS0) AT=5.95n
.meas tran vdd_level FIND v(VDD) AT=1n

* batch mode (ngspice -b) runs the .tran once after this block; a 'run' here would run it twice
.control
set num_threads=1
.endc

.end
