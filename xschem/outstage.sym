v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=pg dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pb2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbe dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=t1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=t2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=t3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=t4 dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=VREF dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=x dir=inout}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -210 0 0 0.2 0.2 {}
T {pg} -75 -150 0 0 0.2 0.2 {}
T {pb2} -75 -110 0 0 0.2 0.2 {}
T {vbe} -75 -70 0 0 0.2 0.2 {}
T {t0} -75 -30 0 0 0.2 0.2 {}
T {t1} -75 10 0 0 0.2 0.2 {}
T {t2} -75 50 0 0 0.2 0.2 {}
T {t3} -75 90 0 0 0.2 0.2 {}
T {t4} -75 130 0 0 0.2 0.2 {}
T {VREF} 75 -150 0 1 0.2 0.2 {}
T {x} 75 -110 0 1 0.2 0.2 {}
T {VDD} 5 -175 0 0 0.2 0.2 {}
T {VSS} 5 175 2 1 0.2 0.2 {}
