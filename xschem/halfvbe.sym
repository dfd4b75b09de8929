v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ng dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbe dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=pb2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=mid dir=out}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
T {ng} -75 -30 0 0 0.2 0.2 {}
T {vbe} -75 10 0 0 0.2 0.2 {}
T {pb2} 75 -30 0 1 0.2 0.2 {}
T {mid} 75 10 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 55 2 1 0.2 0.2 {}
