v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up of the PTAT core. In the zero-current state (pg near VDD, ng near VSS)
the weak pull-up MU1, MU2 lifts sn: the follower MJ injects into ng and MK pulls pg
down, so both halves of the core are kicked. Once the PTAT current flows, MS (gate
on ng) pulls sn low and MJ, MK turn off: under 10 nA each at fast_hot.
Injection into both ng and pg, because pg-only injection latched at ss, -20 C, 1.08 V.
NMOS bulks on VSS, PMOS bulks on VDD.} -320 -560 0 0 0.4 0.4 {}
T {MU1, MU2: two series PMOS 0.15u/40u, gates
at VSS: a weak pull-up of sn, tens of nA, that
MS overrides once the core runs} 260 -340 0 0 0.25 0.25 {}
T {MS: NMOS 1u/4u, gate on ng: pulls sn down
once the PTAT current flows (sinks far more
than the tens-of-nA pull-up)} 260 -40 0 0 0.25 0.25 {}
T {MJ: NMOS follower 0.15u/4u (drain VDD, gate sn,
source ng): injects into ng while the core is dead;
cut off once sn falls} 880 -270 0 0 0.25 0.25 {}
T {MK: NMOS 0.15u/8u (drain pg, gate sn): pulls pg
down while the core is dead; L = 8u keeps it off
under 10 nA at fast_hot} 880 -30 0 0 0.25 0.25 {}
N 80 -300 60 -300 {lab=VSS}
N 120 -330 120 -360 {lab=VDD}
N 120 -300 180 -300 {lab=VDD}
N 80 -190 60 -190 {lab=VSS}
N 120 -190 180 -190 {lab=VDD}
N 120 -270 120 -245 {lab=a}
N 120 -245 120 -220 {lab=a}
N 120 -245 140 -245 {lab=a}
N 80 -40 60 -40 {lab=ng}
N 120 -10 120 20 {lab=VSS}
N 120 -40 180 -40 {lab=VSS}
N 120 -160 120 -110 {lab=sn}
N 120 -110 120 -70 {lab=sn}
N 120 -110 360 -110 {lab=sn}
N 360 -110 600 -110 {lab=sn}
N 740 -260 740 -290 {lab=VDD}
N 740 -200 740 -170 {lab=ng}
N 740 -230 800 -230 {lab=VSS}
N 740 -20 740 -50 {lab=pg}
N 740 40 740 70 {lab=VSS}
N 740 10 800 10 {lab=VSS}
N 600 -110 600 -230 {lab=sn}
N 600 -230 700 -230 {lab=sn}
N 600 -110 600 10 {lab=sn}
N 600 10 700 10 {lab=sn}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=pg}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=ng}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MU1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -360 1 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -300 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -190 0 0 {name=MU2
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -190 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -190 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -245 2 0 {name=l10 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MS
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -40 0 0 {name=l11 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 120 20 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -40 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -110 1 0 {name=l14 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -230 0 0 {name=MJ
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -290 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -170 3 0 {name=l16 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 800 -230 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 10 0 0 {name=MK
l=8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -50 1 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 740 70 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 10 2 0 {name=l20 sig_type=std_logic lab=VSS}
