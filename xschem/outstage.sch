v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
outstage.sch: output stage, V3 plus half VBE and the trim
--------------------------------------------------------------------------------} -760 -1800 0 0 0.4 0.4 {}
T {Output stage: VREF = x + VSG4 - VSG5, with M5's drain held low.
M10 (gate pb2, a copy of M11's current) feeds M7, whose n-well is on vbe: x = VSG7. M3 (gate pt,
a weak-inversion mirror of a pg copy) feeds s; M4 (gate x) holds s = x + VSG4 and sinks its current I4 into the diodes MD. M5 and the
trim segments that are switched in (gates on VREF) take I5 from s into d5, so V3 = VREF - x =
VSG4 - VSG5. The fold: M6 sinks I4/3 from d5, MP feeds VREF, and MC (gate n4) carries MP's
current from VREF into d5. The loop VREF -> M5 -> d5 -> MC -> VREF sets VREF so that
I5 = I4/3 - I_MP; its one high-impedance node is VREF, so loads on VREF only slow it.
d5 sits near 0.2 V, so M5's VSD is VSG5 + VREF - d5, not VSG5 (F1). I_MP does not follow I4,
so a change of the tail current moves I4/I5 and V3: the tail's reference is cascoded against
the supply for that reason (output-stage review). Segment k is 2^k
PMOS 8.56u/0.5u; tk high ties its gate to VREF (SNk), tk low to VDD (SPk): off at every corner.
NMOS bulks on VSS; PMOS bulks on VDD except M7 (vbe) and the s-side devices (s).} -760 -1000 0 0 0.35 0.35 {}
C {devices/iopin.sym} -700 -620 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -540 0 0 {name=p3 lab=pg}
C {devices/ipin.sym} -700 -500 0 0 {name=p4 lab=pb2}
C {devices/ipin.sym} -700 -460 0 0 {name=p5 lab=vbe}
C {devices/ipin.sym} -700 -420 0 0 {name=p6 lab=t0}
C {devices/ipin.sym} -700 -380 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} -700 -340 0 0 {name=p8 lab=t2}
C {devices/ipin.sym} -700 -300 0 0 {name=p9 lab=t3}
C {devices/ipin.sym} -700 -260 0 0 {name=p10 lab=t4}
C {devices/opin.sym} -700 -220 0 0 {name=p11 lab=VREF}
C {devices/iopin.sym} -700 -180 0 0 {name=p12 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M10[7:0]
l=2u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 -560 -40 -560 {lab=pb2}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l1 sig_type=std_logic lab=pb2}
N 20 -590 20 -620 {lab=VDD}
C {devices/lab_pin.sym} 20 -620 1 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 -530 20 -500 {lab=x}
C {devices/lab_pin.sym} 20 -500 3 0 {name=l3 sig_type=std_logic lab=x}
N 20 -560 80 -560 {lab=VDD}
C {devices/lab_pin.sym} 80 -560 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {M10: eight PMOS 16u/2u, gate pb2: four
times M11 of the half-VBE cell (same devices),
0.8 uA; twice M7's former current density
lifts the ff zero-slope output from -2.3
to +0.2 mV of typ's (target bench)} 120 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M7[15:0]
l=0.35u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 -360 -40 -360 {lab=VSS}
C {devices/lab_pin.sym} -40 -360 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 20 -390 20 -420 {lab=x}
C {devices/lab_pin.sym} 20 -420 1 0 {name=l6 sig_type=std_logic lab=x}
N 20 -330 20 -300 {lab=VSS}
C {devices/lab_pin.sym} 20 -300 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 -360 80 -360 {lab=vbe}
C {devices/lab_pin.sym} 80 -360 2 0 {name=l8 sig_type=std_logic lab=vbe}
T {M7: sixteen PMOS 2u/0.35u, n-well on vbe:
the reverse body bias gives V3 its
non-PTAT intercept (design condition 2);
L 0.35u puts the zero-slope code at 12
(17.7 at 0.3u, 8.4 at 0.4u; 593.6 mV, core
before its resize; 12.18 after it);
its VT sets x: the output stage's largest
mismatch share, 0.56 mV (0.79 with eight)} 120 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -760 0 0 {name=M3[3:0]
l=4u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 -760 660 -760 {lab=pt}
C {devices/lab_pin.sym} 660 -760 0 0 {name=l9 sig_type=std_logic lab=pt}
N 720 -790 720 -820 {lab=VDD}
C {devices/lab_pin.sym} 720 -820 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 720 -730 720 -700 {lab=s}
C {devices/lab_pin.sym} 720 -700 3 0 {name=l11 sig_type=std_logic lab=s}
N 720 -760 780 -760 {lab=VDD}
C {devices/lab_pin.sym} 780 -760 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {M3: four PMOS 64u/4u (eight 8u fingers), gate pt:
the tail, 1.16 uA, in weak inversion, so its
saturation voltage is about 0.1 V at ss, -20 C:
room for M5 dense enough that its drain
leakage stays a few per cent of I5 at 120 C} 820 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1060 0 0 {name=MPT
l=4u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 -1060 660 -1060 {lab=pt}
C {devices/lab_pin.sym} 660 -1060 0 0 {name=l13 sig_type=std_logic lab=pt}
N 720 -1090 720 -1120 {lab=VDD}
C {devices/lab_pin.sym} 720 -1120 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 720 -1030 720 -1000 {lab=pt}
C {devices/lab_pin.sym} 720 -1000 3 0 {name=l15 sig_type=std_logic lab=pt}
N 720 -1060 780 -1060 {lab=VDD}
C {devices/lab_pin.sym} 780 -1060 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {MPT: PMOS 64u/4u diode, one M3 unit:
sets pt from MNB's 0.29 uA} 820 -1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1060 0 0 {name=MB
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -1060 60 -1060 {lab=pg}
C {devices/lab_pin.sym} 60 -1060 0 0 {name=l17 sig_type=std_logic lab=pg}
N 120 -1090 120 -1120 {lab=VDD}
C {devices/lab_pin.sym} 120 -1120 1 0 {name=l18 sig_type=std_logic lab=VDD}
N 120 -1030 120 -1000 {lab=mbc}
C {devices/lab_pin.sym} 120 -1000 3 0 {name=l19 sig_type=std_logic lab=mbc}
N 120 -1060 180 -1060 {lab=VDD}
C {devices/lab_pin.sym} 180 -1060 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {MB: PMOS 2u/16u from pg, 0.29 uA:
the tail's reference, a quarter of
an 8u/16u copy of the core} -300 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -860 0 0 {name=MNA
l=16u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -860 60 -860 {lab=nb}
C {devices/lab_pin.sym} 60 -860 0 0 {name=l21 sig_type=std_logic lab=nb}
N 120 -890 120 -920 {lab=nb}
C {devices/lab_pin.sym} 120 -920 1 0 {name=l22 sig_type=std_logic lab=nb}
N 120 -830 120 -800 {lab=VSS}
C {devices/lab_pin.sym} 120 -800 3 0 {name=l23 sig_type=std_logic lab=VSS}
N 120 -860 180 -860 {lab=VSS}
C {devices/lab_pin.sym} 180 -860 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -860 0 0 {name=MNB
l=16u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -860 360 -860 {lab=nb}
C {devices/lab_pin.sym} 360 -860 0 0 {name=l25 sig_type=std_logic lab=nb}
N 420 -890 420 -920 {lab=nbc}
C {devices/lab_pin.sym} 420 -920 1 0 {name=l26 sig_type=std_logic lab=nbc}
N 420 -830 420 -800 {lab=VSS}
C {devices/lab_pin.sym} 420 -800 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 420 -860 480 -860 {lab=VSS}
C {devices/lab_pin.sym} 480 -860 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {MNA, MNB: NMOS 4u/16u, a 1:1 mirror
that turns MB's current into MPT's} -300 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M4
l=10u
w=17.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 -500 660 -500 {lab=x}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l29 sig_type=std_logic lab=x}
N 720 -530 720 -560 {lab=s}
C {devices/lab_pin.sym} 720 -560 1 0 {name=l30 sig_type=std_logic lab=s}
N 720 -470 720 -440 {lab=n4}
C {devices/lab_pin.sym} 720 -440 3 0 {name=l31 sig_type=std_logic lab=n4}
N 720 -500 780 -500 {lab=s}
C {devices/lab_pin.sym} 780 -500 2 0 {name=l32 sig_type=std_logic lab=s}
T {M4: PMOS 17.5u/10u (two 8.75u fingers), gate x:
moderate inversion; it sets M5's width at zero
slope, so the leakage into d5 that lifts VREF
when hot: TC 6.5 / 33.5 / 17.7 ppm/C at 17u,
11.0 / 27.0 / 21.0 at 18u (typ / slow_cold /
fast_hot, M5 re-centred, hand decks)} 820 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=MD[2:0]
l=24u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 -240 660 -240 {lab=n4}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l33 sig_type=std_logic lab=n4}
N 720 -270 720 -300 {lab=n4}
C {devices/lab_pin.sym} 720 -300 1 0 {name=l34 sig_type=std_logic lab=n4}
N 720 -210 720 -180 {lab=VSS}
C {devices/lab_pin.sym} 720 -180 3 0 {name=l35 sig_type=std_logic lab=VSS}
N 720 -240 780 -240 {lab=VSS}
C {devices/lab_pin.sym} 780 -240 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {MD: three NMOS 3u/24u diodes take I4;
long for matching with M6; 4.5u/36u had
lowered n4 and M6's margin from 33 to 19 mV
at ss, -20 C (headroom bench)} 820 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -240 0 0 {name=M6
l=24u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 -240 1260 -240 {lab=n4}
C {devices/lab_pin.sym} 1260 -240 0 0 {name=l37 sig_type=std_logic lab=n4}
N 1320 -270 1320 -300 {lab=d5}
C {devices/lab_pin.sym} 1320 -300 1 0 {name=l38 sig_type=std_logic lab=d5}
N 1320 -210 1320 -180 {lab=VSS}
C {devices/lab_pin.sym} 1320 -180 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 1320 -240 1380 -240 {lab=VSS}
C {devices/lab_pin.sym} 1380 -240 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {M6: NMOS 3u/24u, one MD unit:
sinks I4/3 from d5} 1420 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -500 0 0 {name=MC
l=1u
w=96u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 -500 1260 -500 {lab=n4}
C {devices/lab_pin.sym} 1260 -500 0 0 {name=l41 sig_type=std_logic lab=n4}
N 1320 -530 1320 -560 {lab=VREF}
C {devices/lab_pin.sym} 1320 -560 1 0 {name=l42 sig_type=std_logic lab=VREF}
N 1320 -470 1320 -440 {lab=d5}
C {devices/lab_pin.sym} 1320 -440 3 0 {name=l43 sig_type=std_logic lab=d5}
N 1320 -500 1380 -500 {lab=VSS}
C {devices/lab_pin.sym} 1380 -500 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {MC: NMOS 96u/1u (twelve 8u fingers),
gate n4: the fold's common gate;
wide, so d5 = V(n4) - VGS(MC)
keeps M6 saturated (49 mV at typ,
33 mV at ss, -20 C: headroom bench)} 1420 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -760 0 0 {name=MP
l=32u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1280 -760 1260 -760 {lab=pg}
C {devices/lab_pin.sym} 1260 -760 0 0 {name=l45 sig_type=std_logic lab=pg}
N 1320 -790 1320 -820 {lab=VDD}
C {devices/lab_pin.sym} 1320 -820 1 0 {name=l46 sig_type=std_logic lab=VDD}
N 1320 -730 1320 -700 {lab=VREF}
C {devices/lab_pin.sym} 1320 -700 3 0 {name=l47 sig_type=std_logic lab=VREF}
N 1320 -760 1380 -760 {lab=VDD}
C {devices/lab_pin.sym} 1380 -760 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {MP: PMOS 2u/32u from pg, about
0.15 uA into VREF: the fold current
and VREF's pull-up; I5 = 0.33 - 0.15 uA} 1420 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=M5[3:0]
l=0.5u
w=37.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 -500 1960 -500 {lab=VREF}
C {devices/lab_pin.sym} 1960 -500 0 0 {name=l49 sig_type=std_logic lab=VREF}
N 2020 -530 2020 -560 {lab=s}
C {devices/lab_pin.sym} 2020 -560 1 0 {name=l50 sig_type=std_logic lab=s}
N 2020 -470 2020 -440 {lab=d5}
C {devices/lab_pin.sym} 2020 -440 3 0 {name=l51 sig_type=std_logic lab=d5}
N 2020 -500 2080 -500 {lab=s}
C {devices/lab_pin.sym} 2080 -500 2 0 {name=l52 sig_type=std_logic lab=s}
T {M5: four PMOS 37.6u/0.5u (four 9.4u fingers),
gate VREF, drain d5, bulk s;
W0 = 150.4u in weak inversion; its drain's
gate-edge junction leaks into d5 (0.88 nA a
unit at ff, 120 C), in proportion to W whatever
the fingers; that lifts VREF when hot, against
the slow_cold droop of the core's current} 2120 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -760 0 0 {name=MS
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 -760 1960 -760 {lab=VREF}
C {devices/lab_pin.sym} 1960 -760 0 0 {name=l53 sig_type=std_logic lab=VREF}
N 2020 -790 2020 -820 {lab=s}
C {devices/lab_pin.sym} 2020 -820 1 0 {name=l54 sig_type=std_logic lab=s}
N 2020 -730 2020 -700 {lab=VREF}
C {devices/lab_pin.sym} 2020 -700 3 0 {name=l55 sig_type=std_logic lab=VREF}
N 2020 -760 2080 -760 {lab=s}
C {devices/lab_pin.sym} 2080 -760 2 0 {name=l56 sig_type=std_logic lab=s}
T {MS: PMOS 1u/4u diode from s to VREF:
start-up pull-up while VREF is low;
under 1 % of I5 once settled} 2120 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -760 0 0 {name=Cout
w=40u
l=40u
m=1
model=cap_cmim
spiceprefix=X
}
N 2700 -790 2700 -820 {lab=VREF}
C {devices/lab_pin.sym} 2700 -820 1 0 {name=l57 sig_type=std_logic lab=VREF}
N 2700 -730 2700 -700 {lab=VSS}
C {devices/lab_pin.sym} 2700 -700 3 0 {name=l58 sig_type=std_logic lab=VSS}
T {Cout: cap_cmim 40u x 40u
(2.4 pF) on VREF} 2780 -800 0 0 0.25 0.25 {}
T {Trim segment k: 2^k PMOS 8.56u/0.5u, drain d5, source and bulk s;
Wu/W0 = 0.0569: the first step about 1.9 mV, under 2 mV (design condition 5).
tk high: SNk ties gk to VREF and the segment joins M5; tk low: SPk ties gk to VDD
and it is off. SNk 0.5u/0.13u; SPk 0.15u/1u: an off SPk's leakage runs through the on
SNk into VREF (4.9 nA each at ff, 120 C with 0.5u/0.13u, +68 %/V: line 4.5 mV/V at
fast_hot); the long SPk leaks 27 times less. The gates are switched, not the drains.} 2600 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MT0
l=0.5u
w=8.56u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2680 -300 2660 -300 {lab=g0}
C {devices/lab_pin.sym} 2660 -300 0 0 {name=l59 sig_type=std_logic lab=g0}
N 2720 -330 2720 -360 {lab=s}
C {devices/lab_pin.sym} 2720 -360 1 0 {name=l60 sig_type=std_logic lab=s}
N 2720 -270 2720 -240 {lab=d5}
C {devices/lab_pin.sym} 2720 -240 3 0 {name=l61 sig_type=std_logic lab=d5}
N 2720 -300 2780 -300 {lab=s}
C {devices/lab_pin.sym} 2780 -300 2 0 {name=l62 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -60 0 0 {name=SP0
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2680 -60 2660 -60 {lab=t0}
C {devices/lab_pin.sym} 2660 -60 0 0 {name=l63 sig_type=std_logic lab=t0}
N 2720 -90 2720 -120 {lab=VDD}
C {devices/lab_pin.sym} 2720 -120 1 0 {name=l64 sig_type=std_logic lab=VDD}
N 2720 -30 2720 0 {lab=g0}
C {devices/lab_pin.sym} 2720 0 3 0 {name=l65 sig_type=std_logic lab=g0}
N 2720 -60 2780 -60 {lab=VDD}
C {devices/lab_pin.sym} 2780 -60 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 180 0 0 {name=SN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2680 180 2660 180 {lab=t0}
C {devices/lab_pin.sym} 2660 180 0 0 {name=l67 sig_type=std_logic lab=t0}
N 2720 150 2720 120 {lab=g0}
C {devices/lab_pin.sym} 2720 120 1 0 {name=l68 sig_type=std_logic lab=g0}
N 2720 210 2720 240 {lab=VREF}
C {devices/lab_pin.sym} 2720 240 3 0 {name=l69 sig_type=std_logic lab=VREF}
N 2720 180 2780 180 {lab=VSS}
C {devices/lab_pin.sym} 2780 180 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {segment 0: 1 x PMOS 8.56u/0.5u
switches SP0 0.15u/1u, SN0 0.5u/0.13u} 2820 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MT1[1:0]
l=0.5u
w=8.56u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3280 -300 3260 -300 {lab=g1}
C {devices/lab_pin.sym} 3260 -300 0 0 {name=l71 sig_type=std_logic lab=g1}
N 3320 -330 3320 -360 {lab=s}
C {devices/lab_pin.sym} 3320 -360 1 0 {name=l72 sig_type=std_logic lab=s}
N 3320 -270 3320 -240 {lab=d5}
C {devices/lab_pin.sym} 3320 -240 3 0 {name=l73 sig_type=std_logic lab=d5}
N 3320 -300 3380 -300 {lab=s}
C {devices/lab_pin.sym} 3380 -300 2 0 {name=l74 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -60 0 0 {name=SP1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3280 -60 3260 -60 {lab=t1}
C {devices/lab_pin.sym} 3260 -60 0 0 {name=l75 sig_type=std_logic lab=t1}
N 3320 -90 3320 -120 {lab=VDD}
C {devices/lab_pin.sym} 3320 -120 1 0 {name=l76 sig_type=std_logic lab=VDD}
N 3320 -30 3320 0 {lab=g1}
C {devices/lab_pin.sym} 3320 0 3 0 {name=l77 sig_type=std_logic lab=g1}
N 3320 -60 3380 -60 {lab=VDD}
C {devices/lab_pin.sym} 3380 -60 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 180 0 0 {name=SN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3280 180 3260 180 {lab=t1}
C {devices/lab_pin.sym} 3260 180 0 0 {name=l79 sig_type=std_logic lab=t1}
N 3320 150 3320 120 {lab=g1}
C {devices/lab_pin.sym} 3320 120 1 0 {name=l80 sig_type=std_logic lab=g1}
N 3320 210 3320 240 {lab=VREF}
C {devices/lab_pin.sym} 3320 240 3 0 {name=l81 sig_type=std_logic lab=VREF}
N 3320 180 3380 180 {lab=VSS}
C {devices/lab_pin.sym} 3380 180 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {segment 1: 2 x PMOS 8.56u/0.5u
switches SP1 0.15u/1u, SN1 0.5u/0.13u} 3420 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=MT2[3:0]
l=0.5u
w=8.56u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3880 -300 3860 -300 {lab=g2}
C {devices/lab_pin.sym} 3860 -300 0 0 {name=l83 sig_type=std_logic lab=g2}
N 3920 -330 3920 -360 {lab=s}
C {devices/lab_pin.sym} 3920 -360 1 0 {name=l84 sig_type=std_logic lab=s}
N 3920 -270 3920 -240 {lab=d5}
C {devices/lab_pin.sym} 3920 -240 3 0 {name=l85 sig_type=std_logic lab=d5}
N 3920 -300 3980 -300 {lab=s}
C {devices/lab_pin.sym} 3980 -300 2 0 {name=l86 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -60 0 0 {name=SP2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3880 -60 3860 -60 {lab=t2}
C {devices/lab_pin.sym} 3860 -60 0 0 {name=l87 sig_type=std_logic lab=t2}
N 3920 -90 3920 -120 {lab=VDD}
C {devices/lab_pin.sym} 3920 -120 1 0 {name=l88 sig_type=std_logic lab=VDD}
N 3920 -30 3920 0 {lab=g2}
C {devices/lab_pin.sym} 3920 0 3 0 {name=l89 sig_type=std_logic lab=g2}
N 3920 -60 3980 -60 {lab=VDD}
C {devices/lab_pin.sym} 3980 -60 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 180 0 0 {name=SN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3880 180 3860 180 {lab=t2}
C {devices/lab_pin.sym} 3860 180 0 0 {name=l91 sig_type=std_logic lab=t2}
N 3920 150 3920 120 {lab=g2}
C {devices/lab_pin.sym} 3920 120 1 0 {name=l92 sig_type=std_logic lab=g2}
N 3920 210 3920 240 {lab=VREF}
C {devices/lab_pin.sym} 3920 240 3 0 {name=l93 sig_type=std_logic lab=VREF}
N 3920 180 3980 180 {lab=VSS}
C {devices/lab_pin.sym} 3980 180 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {segment 2: 4 x PMOS 8.56u/0.5u
switches SP2 0.15u/1u, SN2 0.5u/0.13u} 4020 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=MT3[7:0]
l=0.5u
w=8.56u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4480 -300 4460 -300 {lab=g3}
C {devices/lab_pin.sym} 4460 -300 0 0 {name=l95 sig_type=std_logic lab=g3}
N 4520 -330 4520 -360 {lab=s}
C {devices/lab_pin.sym} 4520 -360 1 0 {name=l96 sig_type=std_logic lab=s}
N 4520 -270 4520 -240 {lab=d5}
C {devices/lab_pin.sym} 4520 -240 3 0 {name=l97 sig_type=std_logic lab=d5}
N 4520 -300 4580 -300 {lab=s}
C {devices/lab_pin.sym} 4580 -300 2 0 {name=l98 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -60 0 0 {name=SP3
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4480 -60 4460 -60 {lab=t3}
C {devices/lab_pin.sym} 4460 -60 0 0 {name=l99 sig_type=std_logic lab=t3}
N 4520 -90 4520 -120 {lab=VDD}
C {devices/lab_pin.sym} 4520 -120 1 0 {name=l100 sig_type=std_logic lab=VDD}
N 4520 -30 4520 0 {lab=g3}
C {devices/lab_pin.sym} 4520 0 3 0 {name=l101 sig_type=std_logic lab=g3}
N 4520 -60 4580 -60 {lab=VDD}
C {devices/lab_pin.sym} 4580 -60 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 180 0 0 {name=SN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4480 180 4460 180 {lab=t3}
C {devices/lab_pin.sym} 4460 180 0 0 {name=l103 sig_type=std_logic lab=t3}
N 4520 150 4520 120 {lab=g3}
C {devices/lab_pin.sym} 4520 120 1 0 {name=l104 sig_type=std_logic lab=g3}
N 4520 210 4520 240 {lab=VREF}
C {devices/lab_pin.sym} 4520 240 3 0 {name=l105 sig_type=std_logic lab=VREF}
N 4520 180 4580 180 {lab=VSS}
C {devices/lab_pin.sym} 4580 180 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {segment 3: 8 x PMOS 8.56u/0.5u
switches SP3 0.15u/1u, SN3 0.5u/0.13u} 4620 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -300 0 0 {name=MT4[15:0]
l=0.5u
w=8.56u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5080 -300 5060 -300 {lab=g4}
C {devices/lab_pin.sym} 5060 -300 0 0 {name=l107 sig_type=std_logic lab=g4}
N 5120 -330 5120 -360 {lab=s}
C {devices/lab_pin.sym} 5120 -360 1 0 {name=l108 sig_type=std_logic lab=s}
N 5120 -270 5120 -240 {lab=d5}
C {devices/lab_pin.sym} 5120 -240 3 0 {name=l109 sig_type=std_logic lab=d5}
N 5120 -300 5180 -300 {lab=s}
C {devices/lab_pin.sym} 5180 -300 2 0 {name=l110 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -60 0 0 {name=SP4
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5080 -60 5060 -60 {lab=t4}
C {devices/lab_pin.sym} 5060 -60 0 0 {name=l111 sig_type=std_logic lab=t4}
N 5120 -90 5120 -120 {lab=VDD}
C {devices/lab_pin.sym} 5120 -120 1 0 {name=l112 sig_type=std_logic lab=VDD}
N 5120 -30 5120 0 {lab=g4}
C {devices/lab_pin.sym} 5120 0 3 0 {name=l113 sig_type=std_logic lab=g4}
N 5120 -60 5180 -60 {lab=VDD}
C {devices/lab_pin.sym} 5180 -60 2 0 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 180 0 0 {name=SN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5080 180 5060 180 {lab=t4}
C {devices/lab_pin.sym} 5060 180 0 0 {name=l115 sig_type=std_logic lab=t4}
N 5120 150 5120 120 {lab=g4}
C {devices/lab_pin.sym} 5120 120 1 0 {name=l116 sig_type=std_logic lab=g4}
N 5120 210 5120 240 {lab=VREF}
C {devices/lab_pin.sym} 5120 240 3 0 {name=l117 sig_type=std_logic lab=VREF}
N 5120 180 5180 180 {lab=VSS}
C {devices/lab_pin.sym} 5180 180 2 0 {name=l118 sig_type=std_logic lab=VSS}
T {segment 4: 16 x PMOS 8.56u/0.5u
switches SP4 0.15u/1u, SN4 0.5u/0.13u} 5220 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1300 0 0 {name=MBc
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -1300 60 -1300 {lab=pg}
C {devices/lab_pin.sym} 60 -1300 0 0 {name=l901 sig_type=std_logic lab=pg}
N 120 -1330 120 -1360 {lab=mbc}
C {devices/lab_pin.sym} 120 -1360 1 0 {name=l902 sig_type=std_logic lab=mbc}
N 120 -1270 120 -1240 {lab=nb2}
C {devices/lab_pin.sym} 120 -1240 3 0 {name=l903 sig_type=std_logic lab=nb2}
N 120 -1300 180 -1300 {lab=VDD}
C {devices/lab_pin.sym} 180 -1300 2 0 {name=l904 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1500 0 0 {name=MNA2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -1500 60 -1500 {lab=nb2}
C {devices/lab_pin.sym} 60 -1500 0 0 {name=l905 sig_type=std_logic lab=nb2}
N 120 -1530 120 -1560 {lab=nb2}
C {devices/lab_pin.sym} 120 -1560 1 0 {name=l906 sig_type=std_logic lab=nb2}
N 120 -1470 120 -1440 {lab=nb}
C {devices/lab_pin.sym} 120 -1440 3 0 {name=l907 sig_type=std_logic lab=nb}
N 120 -1500 180 -1500 {lab=VSS}
C {devices/lab_pin.sym} 180 -1500 2 0 {name=l908 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1500 0 0 {name=MNBc
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -1500 360 -1500 {lab=nb2}
C {devices/lab_pin.sym} 360 -1500 0 0 {name=l909 sig_type=std_logic lab=nb2}
N 420 -1530 420 -1560 {lab=pt}
C {devices/lab_pin.sym} 420 -1560 1 0 {name=l910 sig_type=std_logic lab=pt}
N 420 -1470 420 -1440 {lab=nbc}
C {devices/lab_pin.sym} 420 -1440 3 0 {name=l911 sig_type=std_logic lab=nbc}
N 420 -1500 480 -1500 {lab=VSS}
C {devices/lab_pin.sym} 480 -1500 2 0 {name=l912 sig_type=std_logic lab=VSS}
T {Supply rejection of the tail's reference (F2): MBc, PMOS 8u/1u,
gate on pg, cascodes MB (wide and short, weak inversion, as the
core's mirror cascodes); MNA2, NMOS 4u/4u diode over MNA, gives the
gate nb2 of MNBc, NMOS 4u/4u, which cascodes MNB. Without them MNB's
drain followed VDD and I3 moved 17 %/V (line 10.6 mV/V at typ).} -300 -1620 0 0 0.25 0.25 {}
T {Wire loads CW*: 0.1 fF per um of route estimated from the floor plan (scripts/wireload.tcl)} 5480 -1640 0 0 0.3 0.3 {}
C {devices/capa.sym} 5480 -1560 0 0 {name=CWVDD m=1 value=19.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5480 -1590 0 0 {name=lw0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5480 -1530 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5600 -1560 0 0 {name=CWpb2 m=1 value=4.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5600 -1590 0 0 {name=lw1a sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 5600 -1530 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5720 -1560 0 0 {name=CWx m=1 value=16.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5720 -1590 0 0 {name=lw2a sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 5720 -1530 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5840 -1560 0 0 {name=CWvbe m=1 value=8.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5840 -1590 0 0 {name=lw3a sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 5840 -1530 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5960 -1560 0 0 {name=CWpt m=1 value=7.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5960 -1590 0 0 {name=lw4a sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 5960 -1530 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6080 -1560 0 0 {name=CWs m=1 value=27.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6080 -1590 0 0 {name=lw5a sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 6080 -1530 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6200 -1560 0 0 {name=CWmbc m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6200 -1590 0 0 {name=lw6a sig_type=std_logic lab=mbc}
C {devices/lab_pin.sym} 6200 -1530 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6320 -1560 0 0 {name=CWpg m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6320 -1590 0 0 {name=lw7a sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 6320 -1530 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5480 -1400 0 0 {name=CWnb m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5480 -1430 0 0 {name=lw8a sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 5480 -1370 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5600 -1400 0 0 {name=CWnbc m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5600 -1430 0 0 {name=lw9a sig_type=std_logic lab=nbc}
C {devices/lab_pin.sym} 5600 -1370 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5720 -1400 0 0 {name=CWn4 m=1 value=7.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5720 -1430 0 0 {name=lw10a sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 5720 -1370 0 0 {name=lw10b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5840 -1400 0 0 {name=CWd5 m=1 value=23.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5840 -1430 0 0 {name=lw11a sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 5840 -1370 0 0 {name=lw11b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5960 -1400 0 0 {name=CWVREF m=1 value=13.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5960 -1430 0 0 {name=lw12a sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5960 -1370 0 0 {name=lw12b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6080 -1400 0 0 {name=CWg0 m=1 value=3.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6080 -1430 0 0 {name=lw13a sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 6080 -1370 0 0 {name=lw13b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6200 -1400 0 0 {name=CWt0 m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6200 -1430 0 0 {name=lw14a sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 6200 -1370 0 0 {name=lw14b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6320 -1400 0 0 {name=CWg1 m=1 value=3.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6320 -1430 0 0 {name=lw15a sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 6320 -1370 0 0 {name=lw15b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5480 -1240 0 0 {name=CWt1 m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5480 -1270 0 0 {name=lw16a sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 5480 -1210 0 0 {name=lw16b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5600 -1240 0 0 {name=CWg2 m=1 value=4.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5600 -1270 0 0 {name=lw17a sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 5600 -1210 0 0 {name=lw17b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5720 -1240 0 0 {name=CWt2 m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5720 -1270 0 0 {name=lw18a sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 5720 -1210 0 0 {name=lw18b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5840 -1240 0 0 {name=CWg3 m=1 value=6.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5840 -1270 0 0 {name=lw19a sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 5840 -1210 0 0 {name=lw19b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5960 -1240 0 0 {name=CWt3 m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5960 -1270 0 0 {name=lw20a sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 5960 -1210 0 0 {name=lw20b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6080 -1240 0 0 {name=CWg4 m=1 value=10.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6080 -1270 0 0 {name=lw21a sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 6080 -1210 0 0 {name=lw21b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6200 -1240 0 0 {name=CWt4 m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6200 -1270 0 0 {name=lw22a sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 6200 -1210 0 0 {name=lw22b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 6320 -1240 0 0 {name=CWnb2 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6320 -1270 0 0 {name=lw23a sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 6320 -1210 0 0 {name=lw23b sig_type=std_logic lab=VSS}
