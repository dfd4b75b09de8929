v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage. M10 (gate pb2, a copy of M11's current) feeds M7, whose gate and drain sit at VSS
and whose n-well is on vbe: that sets x. M3 (gate pg) feeds s; M4, a follower with its gate on x,
holds s = x + VSG(M4), and the diode M5 with the trim segments that are switched in drops s to VREF:
VREF = x + VSG(M4) - VSG(M5), and V3 = VREF - x. M6 draws a small fixed current from VREF through M5.
The code t4..t0 puts 2^k trim PMOS of segment k in parallel with M5. Cout holds VREF.
NMOS bulks on VSS; PMOS bulks on VDD except M7 (on vbe) and the s-side devices (on s).} -760 -940 0 0 0.4 0.4 {}
T {M10: PMOS 1u/4u, gate pb2: mirrors
M11 of the half-VBE cell} 140 -510 0 0 0.25 0.25 {}
T {M7: eight PMOS 2u/0.2u, n-well on vbe: the
reverse body bias gives V3 its non-PTAT
intercept (design condition 2); short L for
the reverse short-channel effect} 140 -320 0 0 0.25 0.25 {}
T {M3: PMOS 8u/16u from pg, the tail
of the output stage (as the core's
mirror: long L, output resistance)} 740 -670 0 0 0.25 0.25 {}
T {M4: PMOS 4.0u/4u, gate x,
bulk on s: its size sets
zero slope at the nominal
code} 440 -300 0 0 0.25 0.25 {}
T {M5: eight PMOS 16u/1u, diode at
VREF, bulk on s; W0 = 128u} 800 -270 0 0 0.25 0.25 {}
T {Trim segment k: 2^k PMOS 6u/1u, drain VREF, source and bulk s; Wu/W0 = 0.047,
so the first step is under 2 mV (design condition 5). tk high: SNk ties gk to VREF
and the segment is a diode beside M5; tk low: SPk ties gk to s and it is off.
SNk, SPk 0.5u/0.13u. The gates are switched, not the drains: switches in the drain
path caused line and TC errors.} 1150 -700 0 0 0.25 0.25 {}
T {segment 0: 1 x PMOS 6u/1u
(MT0); switches SN0, SP0
0.5u/0.13u} 1200 70 0 0 0.25 0.25 {}
T {segment 1: 2 x PMOS 6u/1u
(MT1[1:0]); switches SN1, SP1
0.5u/0.13u} 1640 70 0 0 0.25 0.25 {}
T {segment 2: 4 x PMOS 6u/1u
(MT2[3:0]); switches SN2, SP2
0.5u/0.13u} 2080 70 0 0 0.25 0.25 {}
T {segment 3: 8 x PMOS 6u/1u
(MT3[7:0]); switches SN3, SP3
0.5u/0.13u} 2520 70 0 0 0.25 0.25 {}
T {segment 4: 16 x PMOS 6u/1u
(MT4[15:0]); switches SN4, SP4
0.5u/0.13u} 2960 70 0 0 0.25 0.25 {}
T {M6c: PMOS 4u/16u from pg,
feeds the M6 path} 3500 -680 0 0 0.25 0.25 {}
T {Mq: PMOS 2u/4u diode: puts M6c at
M3's VSD, so the supply errors of
the two mirrors cancel} 3500 -500 0 0 0.25 0.25 {}
T {MD: five NMOS 1u/4u diodes; M6: NMOS
1u/4u, a fifth of the M6c current:
sinks about 0.12 uA at VREF} 3300 -150 0 0 0.25 0.25 {}
T {Cout: cap_cmim 50u x 50u
(3.75 pF) on VREF} 4230 -280 0 0 0.25 0.25 {}
N -20 -460 -40 -460 {lab=pb2}
N 20 -490 20 -520 {lab=VDD}
N 20 -460 80 -460 {lab=VDD}
N 20 -280 20 -250 {lab=VSS}
N -20 -310 -40 -310 {lab=VSS}
N 20 -310 80 -310 {lab=vbe}
N 20 -430 20 -380 {lab=x}
N 20 -380 20 -340 {lab=x}
N 20 -380 -100 -380 {lab=x}
N 580 -620 560 -620 {lab=pg}
N 620 -650 620 -680 {lab=VDD}
N 620 -620 680 -620 {lab=VDD}
N 620 -370 620 -340 {lab=VSS}
N 580 -400 560 -400 {lab=x}
N 620 -590 620 -540 {lab=s}
N 620 -540 620 -450 {lab=s}
N 620 -450 620 -430 {lab=s}
N 620 -400 660 -400 {lab=s}
N 660 -400 660 -450 {lab=s}
N 660 -450 620 -450 {lab=s}
N 620 -540 770 -540 {lab=s}
N 770 -540 920 -540 {lab=s}
N 920 -540 920 -450 {lab=s}
N 920 -450 920 -430 {lab=s}
N 920 -400 960 -400 {lab=s}
N 960 -400 960 -450 {lab=s}
N 960 -450 920 -450 {lab=s}
N 880 -400 860 -400 {lab=VREF}
N 860 -400 860 -340 {lab=VREF}
N 860 -340 920 -340 {lab=VREF}
N 920 -370 920 -340 {lab=VREF}
N 920 -340 920 -300 {lab=VREF}
N 1280 -400 1260 -400 {lab=g0}
N 920 -540 1320 -540 {lab=s}
N 1320 -540 1320 -450 {lab=s}
N 1320 -450 1320 -430 {lab=s}
N 1320 -400 1360 -400 {lab=s}
N 1360 -400 1360 -450 {lab=s}
N 1360 -450 1320 -450 {lab=s}
N 920 -300 1320 -300 {lab=VREF}
N 1320 -300 1320 -370 {lab=VREF}
N 1320 -210 1320 -240 {lab=s}
N 1320 -180 1380 -180 {lab=s}
N 1320 -30 1320 0 {lab=VREF}
N 1320 -60 1380 -60 {lab=VSS}
N 1320 -150 1320 -120 {lab=g0}
N 1320 -120 1320 -90 {lab=g0}
N 1320 -120 1400 -120 {lab=g0}
N 1280 -180 1240 -180 {lab=t0}
N 1240 -180 1240 -120 {lab=t0}
N 1240 -120 1240 -60 {lab=t0}
N 1240 -60 1280 -60 {lab=t0}
N 1240 -120 1200 -120 {lab=t0}
N 1720 -400 1700 -400 {lab=g1}
N 1320 -540 1760 -540 {lab=s}
N 1760 -540 1760 -450 {lab=s}
N 1760 -450 1760 -430 {lab=s}
N 1760 -400 1800 -400 {lab=s}
N 1800 -400 1800 -450 {lab=s}
N 1800 -450 1760 -450 {lab=s}
N 1320 -300 1760 -300 {lab=VREF}
N 1760 -300 1760 -370 {lab=VREF}
N 1760 -210 1760 -240 {lab=s}
N 1760 -180 1820 -180 {lab=s}
N 1760 -30 1760 0 {lab=VREF}
N 1760 -60 1820 -60 {lab=VSS}
N 1760 -150 1760 -120 {lab=g1}
N 1760 -120 1760 -90 {lab=g1}
N 1760 -120 1840 -120 {lab=g1}
N 1720 -180 1680 -180 {lab=t1}
N 1680 -180 1680 -120 {lab=t1}
N 1680 -120 1680 -60 {lab=t1}
N 1680 -60 1720 -60 {lab=t1}
N 1680 -120 1640 -120 {lab=t1}
N 2160 -400 2140 -400 {lab=g2}
N 1760 -540 2200 -540 {lab=s}
N 2200 -540 2200 -450 {lab=s}
N 2200 -450 2200 -430 {lab=s}
N 2200 -400 2240 -400 {lab=s}
N 2240 -400 2240 -450 {lab=s}
N 2240 -450 2200 -450 {lab=s}
N 1760 -300 2200 -300 {lab=VREF}
N 2200 -300 2200 -370 {lab=VREF}
N 2200 -210 2200 -240 {lab=s}
N 2200 -180 2260 -180 {lab=s}
N 2200 -30 2200 0 {lab=VREF}
N 2200 -60 2260 -60 {lab=VSS}
N 2200 -150 2200 -120 {lab=g2}
N 2200 -120 2200 -90 {lab=g2}
N 2200 -120 2280 -120 {lab=g2}
N 2160 -180 2120 -180 {lab=t2}
N 2120 -180 2120 -120 {lab=t2}
N 2120 -120 2120 -60 {lab=t2}
N 2120 -60 2160 -60 {lab=t2}
N 2120 -120 2080 -120 {lab=t2}
N 2600 -400 2580 -400 {lab=g3}
N 2200 -540 2640 -540 {lab=s}
N 2640 -540 2640 -450 {lab=s}
N 2640 -450 2640 -430 {lab=s}
N 2640 -400 2680 -400 {lab=s}
N 2680 -400 2680 -450 {lab=s}
N 2680 -450 2640 -450 {lab=s}
N 2200 -300 2640 -300 {lab=VREF}
N 2640 -300 2640 -370 {lab=VREF}
N 2640 -210 2640 -240 {lab=s}
N 2640 -180 2700 -180 {lab=s}
N 2640 -30 2640 0 {lab=VREF}
N 2640 -60 2700 -60 {lab=VSS}
N 2640 -150 2640 -120 {lab=g3}
N 2640 -120 2640 -90 {lab=g3}
N 2640 -120 2720 -120 {lab=g3}
N 2600 -180 2560 -180 {lab=t3}
N 2560 -180 2560 -120 {lab=t3}
N 2560 -120 2560 -60 {lab=t3}
N 2560 -60 2600 -60 {lab=t3}
N 2560 -120 2520 -120 {lab=t3}
N 3040 -400 3020 -400 {lab=g4}
N 2640 -540 3080 -540 {lab=s}
N 3080 -540 3080 -450 {lab=s}
N 3080 -450 3080 -430 {lab=s}
N 3080 -400 3120 -400 {lab=s}
N 3120 -400 3120 -450 {lab=s}
N 3120 -450 3080 -450 {lab=s}
N 2640 -300 3080 -300 {lab=VREF}
N 3080 -300 3080 -370 {lab=VREF}
N 3080 -210 3080 -240 {lab=s}
N 3080 -180 3140 -180 {lab=s}
N 3080 -30 3080 0 {lab=VREF}
N 3080 -60 3140 -60 {lab=VSS}
N 3080 -150 3080 -120 {lab=g4}
N 3080 -120 3080 -90 {lab=g4}
N 3080 -120 3160 -120 {lab=g4}
N 3040 -180 3000 -180 {lab=t4}
N 3000 -180 3000 -120 {lab=t4}
N 3000 -120 3000 -60 {lab=t4}
N 3000 -60 3040 -60 {lab=t4}
N 3000 -120 2960 -120 {lab=t4}
N 3080 -300 3100 -300 {lab=VREF}
N 3420 -620 3440 -620 {lab=pg}
N 3380 -650 3380 -680 {lab=VDD}
N 3380 -620 3320 -620 {lab=VDD}
N 3380 -460 3320 -460 {lab=q}
N 3380 -590 3380 -540 {lab=q}
N 3380 -540 3380 -490 {lab=q}
N 3380 -540 3300 -540 {lab=q}
N 3420 -460 3440 -460 {lab=nd}
N 3440 -460 3440 -400 {lab=nd}
N 3440 -400 3380 -400 {lab=nd}
N 3380 -230 3380 -200 {lab=VSS}
N 3380 -260 3320 -260 {lab=VSS}
N 3380 -430 3380 -400 {lab=nd}
N 3380 -400 3380 -340 {lab=nd}
N 3380 -340 3380 -290 {lab=nd}
N 3580 -290 3580 -320 {lab=VREF}
N 3580 -230 3580 -200 {lab=VSS}
N 3580 -260 3640 -260 {lab=VSS}
N 3420 -260 3480 -260 {lab=nd}
N 3480 -260 3540 -260 {lab=nd}
N 3480 -260 3480 -340 {lab=nd}
N 3480 -340 3380 -340 {lab=nd}
N 4150 -290 4150 -320 {lab=VREF}
N 4150 -230 4150 -200 {lab=VSS}
C {devices/iopin.sym} -720 -660 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -720 -620 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -580 0 0 {name=p3 lab=pg}
C {devices/ipin.sym} -680 -540 0 0 {name=p4 lab=pb2}
C {devices/ipin.sym} -680 -500 0 0 {name=p5 lab=vbe}
C {devices/ipin.sym} -680 -460 0 0 {name=p6 lab=t0}
C {devices/ipin.sym} -680 -420 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} -680 -380 0 0 {name=p8 lab=t2}
C {devices/ipin.sym} -680 -340 0 0 {name=p9 lab=t3}
C {devices/ipin.sym} -680 -300 0 0 {name=p10 lab=t4}
C {devices/opin.sym} -720 -260 0 0 {name=p11 lab=VREF}
C {devices/iopin.sym} -720 -220 0 0 {name=p12 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=M10
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -460 0 0 {name=l13 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 20 -520 1 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -460 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -310 0 0 {name=M7[7:0]
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -310 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -310 2 0 {name=l18 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} -100 -380 0 0 {name=l19 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -620 0 0 {name=M3
l=16u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -620 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 -680 1 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -620 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M4
l=4u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -340 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l24 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M5[7:0]
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -540 1 0 {name=l25 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MT0
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l26 sig_type=std_logic lab=g0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -180 0 0 {name=SP0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -240 1 0 {name=l27 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1380 -180 2 0 {name=l28 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=SN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 0 3 0 {name=l29 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1380 -60 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -120 2 0 {name=l31 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l32 sig_type=std_logic lab=t0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -400 0 0 {name=MT1[1:0]
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l33 sig_type=std_logic lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -180 0 0 {name=SP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -240 1 0 {name=l34 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1820 -180 2 0 {name=l35 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -60 0 0 {name=SN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 0 3 0 {name=l36 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 -60 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -120 2 0 {name=l38 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l39 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -400 0 0 {name=MT2[3:0]
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l40 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -180 0 0 {name=SP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -240 1 0 {name=l41 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2260 -180 2 0 {name=l42 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -60 0 0 {name=SN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 0 3 0 {name=l43 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2260 -60 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 -120 2 0 {name=l45 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2080 -120 0 0 {name=l46 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -400 0 0 {name=MT3[7:0]
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l47 sig_type=std_logic lab=g3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -180 0 0 {name=SP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 -240 1 0 {name=l48 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2700 -180 2 0 {name=l49 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -60 0 0 {name=SN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 0 3 0 {name=l50 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2700 -60 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -120 2 0 {name=l52 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l53 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -400 0 0 {name=MT4[15:0]
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -400 0 0 {name=l54 sig_type=std_logic lab=g4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -180 0 0 {name=SP4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -240 1 0 {name=l55 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 3140 -180 2 0 {name=l56 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -60 0 0 {name=SN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 0 3 0 {name=l57 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3140 -60 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 -120 2 0 {name=l59 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 2960 -120 0 0 {name=l60 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 3100 -300 2 0 {name=l61 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -620 0 1 {name=M6c
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 -620 2 0 {name=l62 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3380 -680 1 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3320 -620 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -460 0 1 {name=Mq
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -460 0 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3300 -540 0 0 {name=l66 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -260 0 1 {name=MD[4:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -200 3 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 -260 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -260 0 0 {name=M6
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -320 1 0 {name=l69 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3580 -200 3 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3640 -260 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 -340 1 0 {name=l72 sig_type=std_logic lab=nd}
C {sg13g2_pr/cap_cmim.sym} 4150 -260 0 0 {name=Cout
w=50u
l=50u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 4150 -320 1 0 {name=l73 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4150 -200 3 0 {name=l74 sig_type=std_logic lab=VSS}
