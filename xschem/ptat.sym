v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=pg dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=ng dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vbe dir=inout}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
T {pg} 75 -50 0 1 0.2 0.2 {}
T {ng} 75 -10 0 1 0.2 0.2 {}
T {vbe} 75 30 0 1 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 75 2 1 0.2 0.2 {}
