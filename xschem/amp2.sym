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
L 4 0 -80 0 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 37.5 77.5 42.5 82.5 {name=nb dir=in}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
T {inp} -75 -30 0 0 0.2 0.2 {}
T {inn} -75 10 0 0 0.2 0.2 {}
T {out} 75 -30 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} -35 55 2 1 0.2 0.2 {}
T {nb} 45 55 2 1 0.2 0.2 {}
