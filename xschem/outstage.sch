v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage. M10 (gate pb2, a copy of M11's current) feeds M7, whose gate and drain sit at VSS
and whose n-well is on vbe: that sets x. M3 (gate pg) feeds s; M4, a follower with its gate on x,
holds s = x + VSG(M4), and the diode M5 with the trim segments that are switched in drops s to VREF:
VREF = x + VSG(M4) - VSG(M5), and V3 = VREF - x. M6 draws a small current I6 from VREF through M5.
The code t4..t0 puts 2^k trim PMOS of segment k in parallel with M5. Cout holds VREF.
NMOS bulks on VSS; PMOS bulks on VDD except M7 (on vbe) and the s-side devices (on s).} -760 -940 0 0 0.4 0.4 {}
T {M10: two PMOS 16u/2u, gate pb2:
mirrors M11 of the half-VBE cell
(the same devices)} 140 -530 0 0 0.25 0.25 {}
T {M7: eight PMOS 2u/0.2u, n-well on vbe: the
reverse body bias gives V3 its non-PTAT
intercept (design condition 2); short L for
the reverse short-channel effect} 140 -320 0 0 0.25 0.25 {}
T {M3: PMOS 8u/16u from pg, the tail
of the output stage (as the core's
mirror); its drain d3 sits under the
cascode M3c (right of the sheet)} 740 -690 0 0 0.25 0.25 {}
T {M4: PMOS 3.7u/4u, gate x,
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
T {M6c: PMOS 4u/16u from pg, M3's density:
feeds the M6 path; its drain d6 sits under
the cascode M6cc (right of the sheet)} 3500 -700 0 0 0.25 0.25 {}
T {Mq: PMOS 2.1u/4u, gate on x: a copy of M4
at M4's density (I6c/I4 = 0.57 of its W), so
q = x + VSG(M4) = s at any supply and trim
code, and M6c sits at M3's VSD: I6c moves
with the supply as I3 does} 3500 -520 0 0 0.25 0.25 {}
T {MD: two NMOS 1u/4u diodes; M6: NMOS
1u/4u, half the MD current: sinks about
0.14 uA at VREF. MD takes I6c less the
stiff I_sub (right of the sheet)} 3300 -150 0 0 0.25 0.25 {}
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
N 3380 -540 3380 -490 {lab=q}
N 3380 -540 3300 -540 {lab=q}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=M10[1:0]
l=2u
w=16u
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
w=3.7u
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
w=2.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -460 0 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3300 -540 0 0 {name=l66 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -260 0 1 {name=MD[1:0]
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
C {devices/lab_pin.sym} 620 -590 3 0 {name=l75 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 3380 -590 3 0 {name=l76 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 3420 -460 2 0 {name=l77 sig_type=std_logic lab=x}
T {Supply compensation of V3 (connected by label)} 4600 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -620 0 0 {name=M3c
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4720 -650 4720 -690 {lab=d3}
C {devices/lab_pin.sym} 4720 -690 1 0 {name=l78 sig_type=std_logic lab=d3}
N 4680 -620 4640 -620 {lab=pg}
C {devices/lab_pin.sym} 4640 -620 0 0 {name=l79 sig_type=std_logic lab=pg}
N 4720 -590 4720 -550 {lab=s}
C {devices/lab_pin.sym} 4720 -550 3 0 {name=l80 sig_type=std_logic lab=s}
N 4720 -620 4760 -620 {lab=VDD}
C {devices/lab_pin.sym} 4760 -620 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -620 0 0 {name=M6cc
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5220 -650 5220 -690 {lab=d6}
C {devices/lab_pin.sym} 5220 -690 1 0 {name=l82 sig_type=std_logic lab=d6}
N 5180 -620 5140 -620 {lab=pg}
C {devices/lab_pin.sym} 5140 -620 0 0 {name=l83 sig_type=std_logic lab=pg}
N 5220 -590 5220 -550 {lab=q}
C {devices/lab_pin.sym} 5220 -550 3 0 {name=l84 sig_type=std_logic lab=q}
N 5220 -620 5260 -620 {lab=VDD}
C {devices/lab_pin.sym} 5260 -620 2 0 {name=l85 sig_type=std_logic lab=VDD}
T {M3c: PMOS 16u/1u, M6cc: PMOS 8u/1u, cascodes
with gates on pg (weak inversion, about 0.2 V of
VSG below M3, M6c): they hold M3 and M6c at a
fixed VSD where the headroom allows (typical,
fast_hot); at slow_cold, 1.08 V, both run out of
it together, since q = s, so I3 and I6c still
move alike} 4600 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -200 0 0 {name=M6s
l=16u
w=2.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4720 -230 4720 -270 {lab=VDD}
C {devices/lab_pin.sym} 4720 -270 1 0 {name=l86 sig_type=std_logic lab=VDD}
N 4680 -200 4640 -200 {lab=pg}
C {devices/lab_pin.sym} 4640 -200 0 0 {name=l87 sig_type=std_logic lab=pg}
N 4720 -170 4720 -130 {lab=ds}
C {devices/lab_pin.sym} 4720 -130 3 0 {name=l88 sig_type=std_logic lab=ds}
N 4720 -200 4760 -200 {lab=VDD}
C {devices/lab_pin.sym} 4760 -200 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -40 0 0 {name=M6sc
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4720 -70 4720 -110 {lab=ds}
C {devices/lab_pin.sym} 4720 -110 1 0 {name=l90 sig_type=std_logic lab=ds}
N 4680 -40 4640 -40 {lab=pg}
C {devices/lab_pin.sym} 4640 -40 0 0 {name=l91 sig_type=std_logic lab=pg}
N 4720 -10 4720 30 {lab=nsd}
C {devices/lab_pin.sym} 4720 30 3 0 {name=l92 sig_type=std_logic lab=nsd}
N 4720 -40 4760 -40 {lab=VDD}
C {devices/lab_pin.sym} 4760 -40 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -40 0 0 {name=MSD[1:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5120 -70 5120 -110 {lab=nsd}
C {devices/lab_pin.sym} 5120 -110 1 0 {name=l94 sig_type=std_logic lab=nsd}
N 5080 -40 5040 -40 {lab=nsd}
C {devices/lab_pin.sym} 5040 -40 0 0 {name=l95 sig_type=std_logic lab=nsd}
N 5120 -10 5120 30 {lab=VSS}
C {devices/lab_pin.sym} 5120 30 3 0 {name=l96 sig_type=std_logic lab=VSS}
N 5120 -40 5160 -40 {lab=VSS}
C {devices/lab_pin.sym} 5160 -40 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -40 0 0 {name=MSB[1:0]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5420 -70 5420 -110 {lab=nd}
C {devices/lab_pin.sym} 5420 -110 1 0 {name=l98 sig_type=std_logic lab=nd}
N 5380 -40 5340 -40 {lab=nsd}
C {devices/lab_pin.sym} 5340 -40 0 0 {name=l99 sig_type=std_logic lab=nsd}
N 5420 -10 5420 30 {lab=VSS}
C {devices/lab_pin.sym} 5420 30 3 0 {name=l100 sig_type=std_logic lab=VSS}
N 5420 -40 5460 -40 {lab=VSS}
C {devices/lab_pin.sym} 5460 -40 2 0 {name=l101 sig_type=std_logic lab=VSS}
T {M6s: PMOS 2.1u/16u from pg with the cascode M6sc (16u/1u, gate pg):
I_sub, about 0.29 uA, stiff against the supply; MSD, MSB (two NMOS 1u/4u each, MD's
density) sink it from nd. MD then carries I6c - I_sub (0.23 uA), so I6 moves about twice
as much as I3 in per cent. With M4 in moderate inversion (I/gm about 83 mV against 35 mV
for M5 at typical) V3 = VSG4(I3 - I6) - VSG5(I6) holds still when dI6/I6 = 2.25 dI3/I3
(2.26 at slow_cold, 3.3 at fast_hot), whatever moves I3: M3's channel-length modulation
near its headroom (0.17 V at slow_cold, 1.08 V) or the mirror. V3's line sensitivity:
0.21 mV/V at typical, 0.01 at slow_cold, 0.95 at fast_hot (2.5, 6.5, 4.3 without)} 4600 100 0 0 0.25 0.25 {}
