v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -260 120 -260 {}
L 4 -120 260 120 260 {}
L 4 -120 -260 -120 260 {}
L 4 120 -260 120 260 {}
L 4 0 -280 0 -260 {}
L 4 0 260 0 280 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 -140 160 -120 160 {}
L 4 -140 200 -120 200 {}
L 4 120 0 140 0 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=VDD dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=vref dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=v3n dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=mid dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vbe dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=en1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=en2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=en3 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=en4 dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=en5 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=TP dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -290 0 0 0.2 0.2 {}
T {VDD} 5 -255 0 0 0.2 0.2 {}
T {VSS} 5 255 2 1 0.2 0.2 {}
T {vref} -115 -170 0 0 0.2 0.2 {}
T {v3n} -115 -130 0 0 0.2 0.2 {}
T {mid} -115 -90 0 0 0.2 0.2 {}
T {vbe} -115 -50 0 0 0.2 0.2 {}
T {en1} -115 30 0 0 0.2 0.2 {}
T {en2} -115 70 0 0 0.2 0.2 {}
T {en3} -115 110 0 0 0.2 0.2 {}
T {en4} -115 150 0 0 0.2 0.2 {}
T {en5} -115 190 0 0 0.2 0.2 {}
T {TP} 115 -10 0 1 0.2 0.2 {}
