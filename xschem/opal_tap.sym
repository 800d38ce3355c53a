v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -60 20 -60 {}
L 4 20 -60 20 60 {}
L 4 20 60 -20 60 {}
L 4 -20 60 -20 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VDD} -12.5 -57.5 0 0 0.2 0.2 {}
T {VSS} -12.5 42.5 0 0 0.2 0.2 {}
T {@symname} 10 -80 0 0 0.2 0.2 {}
T {@name} 25 65 0 0 0.2 0.2 {}
