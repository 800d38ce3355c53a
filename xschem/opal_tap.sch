v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opal_tap: slice-end tap cell. It holds only the NWell tie to VDD and the substrate tie to VSS,
which LVS treats as wires, so it has no devices: its netlist is a subcircuit with ports VDD VSS
and an empty body.} -160 -200 0 0 0.3 0.3 {}
C {iopin.sym} -80 -40 2 0 {name=p1 lab=VDD}
C {iopin.sym} -80 40 2 0 {name=p2 lab=VSS}
