v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
startup.sch: start-up of the PTAT core
--------------------------------------------------------------------------------} -320 -720 0 0 0.4 0.4 {}
T {Sense: MS, a pg copy of the core current (about two branch currents), against the
weak pull-down MD, 8 NMOS in series with gates on VDD (about 100 nA at ss, -20 C, 1.32 V).
Core dead (pg at VDD): MD holds k low, MJ injects into ng and MK pulls pg down.
Core running: MS lifts k to VDD and MJ, MK are off (VSG = 0 and VSG < 0).
Margin: MS over MD, both read with k held where the injection into pg and ng reaches 1 nA:
18 at ss, -20 C, 1.32 V, 13 in the worst of the 30 mismatch samples (design condition 10).
Injection into both ng and pg, because pg-only injection latched at ss, -20 C, 1.08 V.
NMOS bulks on VSS, PMOS bulks on VDD.} -320 -600 0 0 0.3 0.3 {}
T {MS: PMOS 4u/4u, gate on pg: a copy of about
two branch currents; short L for current per
area (little gate on pg: its tunnelling current
is start-up current)} 260 -430 0 0 0.25 0.25 {}
T {MD: 8 NMOS 0.15u/40u in series, gates on
VDD: the weak pull-down, 0.15u/320u in all.
It sets the idle current and the trip; a
weaker MD (16 in series) took 64 us to
start at ss, 120 C, 1.08 V} 260 -180 0 0 0.25 0.25 {}
T {MJ: PMOS 0.15u/10u (VDD to ng, gate k):
injects into ng while k is low; VSG = 0
once the core runs (30 pA at ff, 120 C)} 660 -430 0 0 0.25 0.25 {}
T {MK: PMOS 0.6u/1u (pg to VSS, gate k):
pulls pg down while k is low; reverse
VGS once the core runs. Strong, since the
reference branch copies M1's current and
starts only once pg is low (0.15u/4u: 45.9 us
at slow_cold; 0.6u/1u: 38.9 us)} 660 -180 0 0 0.25 0.25 {}
N 80 -360 40 -360 {lab=pg}
N 120 -390 120 -420 {lab=VDD}
N 120 -330 120 -300 {lab=k}
N 120 -360 160 -360 {lab=VDD}
N 80 -110 40 -110 {lab=VDD}
N 120 -140 120 -170 {lab=k,d[6:0]}
N 120 -80 120 -50 {lab=d[6:0],VSS}
N 120 -110 160 -110 {lab=VSS}
N 480 -360 440 -360 {lab=k}
N 520 -390 520 -420 {lab=VDD}
N 520 -330 520 -300 {lab=ng}
N 520 -360 560 -360 {lab=VDD}
N 480 -110 440 -110 {lab=k}
N 520 -140 520 -170 {lab=pg}
N 520 -80 520 -50 {lab=VSS}
N 520 -110 560 -110 {lab=VDD}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=pg}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=ng}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 0 {name=MS
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -360 0 0 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -420 3 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -300 1 0 {name=l3 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 160 -360 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -110 0 0 {name=MD[7:0]
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -110 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -170 3 0 {name=l6 sig_type=std_logic lab=k,d[6:0]}
C {devices/lab_pin.sym} 120 -50 1 0 {name=l7 sig_type=std_logic lab=d[6:0],VSS}
C {devices/lab_pin.sym} 160 -110 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=MJ
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l9 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 520 -420 3 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -300 1 0 {name=l11 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 560 -360 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -110 0 0 {name=MK
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -110 0 0 {name=l13 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 520 -170 3 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 520 -50 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -110 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {Wire loads CW*: 0.1 fF per um of route estimated from the floor plan (scripts/wireload.tcl)} 860 -500 0 0 0.3 0.3 {}
C {devices/capa.sym} 860 -420 0 0 {name=CWVDD m=1 value=5.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 860 -450 0 0 {name=lw0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -390 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 -420 0 0 {name=CWk m=1 value=2.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 980 -450 0 0 {name=lw1a sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 980 -390 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 -420 0 0 {name=CWpg m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=lw2a sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1220 -420 0 0 {name=CWd_6_ m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=lw3a sig_type=std_logic lab=d[6]}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1340 -420 0 0 {name=CWd_5_ m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1340 -450 0 0 {name=lw4a sig_type=std_logic lab=d[5]}
C {devices/lab_pin.sym} 1340 -390 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1460 -420 0 0 {name=CWd_4_ m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1460 -450 0 0 {name=lw5a sig_type=std_logic lab=d[4]}
C {devices/lab_pin.sym} 1460 -390 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1580 -420 0 0 {name=CWd_3_ m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=lw6a sig_type=std_logic lab=d[3]}
C {devices/lab_pin.sym} 1580 -390 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 -420 0 0 {name=CWd_2_ m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=lw7a sig_type=std_logic lab=d[2]}
C {devices/lab_pin.sym} 1700 -390 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 860 -260 0 0 {name=CWd_1_ m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 860 -290 0 0 {name=lw8a sig_type=std_logic lab=d[1]}
C {devices/lab_pin.sym} 860 -230 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 -260 0 0 {name=CWd_0_ m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 980 -290 0 0 {name=lw9a sig_type=std_logic lab=d[0]}
C {devices/lab_pin.sym} 980 -230 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 -260 0 0 {name=CWng m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -290 0 0 {name=lw10a sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=lw10b sig_type=std_logic lab=VSS}
