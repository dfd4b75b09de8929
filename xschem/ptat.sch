v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
ptat.sch: PTAT core with its npn pair
--------------------------------------------------------------------------------} -700 -1120 0 0 0.4 0.4 {}
T {PTAT core. The PMOS mirror MPR, MPA, MPB (gates on pg, each under a cascode MPRc, MPAc, MPBc whose
gate is on pg too) gives the npn branches I_P and the reference branch I_R. The sinks MN1, MN2 on ng take
I_M from each of v1 and v2; MR1, a copy of M1, puts I_M/2 into the diode MNd, and MNP (three MNd units,
under the cascode MNCt) takes I_R = 1.5 I_M from the diode MPR: so I_P = 4.5 I_M, and Q1 and Q2 each
carry 3 I_M (MR2 draws from vbe what MR1 draws from e1). amp1 drives ng until v1 = v2, that is
VBE(Q1) - VSG(M1) = VBE(Q2) - VSG(M2), with Q1 eight units against Q2 sixty-four (N = 8) and M1 two
6u units against M2 six (K = 3). Outputs: the bias lines pg and ng, and vbe = VBE of Q2.
NMOS bulks on VSS; the mirror's PMOS bulks on VDD; M1 and M2 each in its own well (bulk on source).
The npn instances carry selft=0 (their format line adds it): at microamps the HBT self-heating is
millikelvin, and its thermal node stalled the operating point at -20 C.} -700 -960 0 0 0.4 0.4 {}
T {MPR 6u/16u, MPA, MPB 18u/16u: the mirror
from pg, 0.74 and 2.13 uA at typ: 8u/16u
per uA, as every pg copy; long L for matching; their drains
dr, da, db sit under the cascodes MPRc,
MPAc, MPBc (below the sheet). I_P = 4.5 I_M lifts
VBE, so V1 and amp1's inputs sit higher when hot} 120 -650 0 0 0.25 0.25 {}
T {MNP[2:0]: NMOS 2u/12u, three units of MNd,
gate nd: the reference sink, I_R = 1.5 I_M from
M1's own current, so the sinks' triode when hot
does not move it; drain y under MNCt; three
times the 1u/8u area for the copy's share} 120 -390 0 0 0.25 0.25 {}
T {Q1: eight npn13G2 units (Nx = 1 each), the
1 of N = 8, each its own Is draw: the npn
share of the mismatch budget. selft=0 (in its
format): at microamps the self-heating is
millikelvin, and the thermal node stalled the
op point at -20 C} 600 -380 0 0 0.25 0.25 {}
T {M1: two PMOS 6u/8u, bulk on source
(own well); the 1 of K = 3; 96 um2
for the M1/M2 share of the budget;
6u units as drawn, B B A B B A B B} 1110 -380 0 0 0.25 0.25 {}
T {MN1: NMOS sink 6u/26u on ng, I_M;
156 um2 for the sinks' share, the largest
in TC after trim (mismatch notes); in triode
when hot (V1 under VDSsat's 4.2 UT floor), as
MN2, so their ratio holds} 1110 -180 0 0 0.25 0.25 {}
T {Q2: sixty-four npn13G2 units (Nx = 1 each),
N = 8, as separate instances: each its own
mismatch draw. selft=0 (in its format), as
for Q1: self-heating is millikelvin here} 1650 -380 0 0 0.25 0.25 {}
T {M2: six PMOS 6u/8u in parallel, each
bulk on source (own well): K = 3, and
n ln K = 1.33 <= 0.75 ln 8 = 1.56
(design condition 1)} 2160 -380 0 0 0.25 0.25 {}
T {MN2: NMOS sink 6u/26u on ng, I_M;
as MN1} 2160 -180 0 0 0.25 0.25 {}
T {amp1: drives ng until v1 = v2; its
tail runs from pg} 2600 -130 0 0 0.25 0.25 {}
T {Cc: cap_cmim 20u x 20u on ng,
compensates the PTAT loop} 3380 -320 0 0 0.25 0.25 {}
N -20 -530 -20 -560 {lab=VDD}
N -20 -500 -80 -500 {lab=VDD}
N 520 -530 520 -560 {lab=VDD}
N 520 -500 580 -500 {lab=VDD}
N 1530 -500 1510 -500 {lab=pg}
N 1570 -530 1570 -560 {lab=VDD}
N 1570 -500 1630 -500 {lab=VDD}
N 20 -500 60 -500 {lab=pg}
N 60 -500 480 -500 {lab=pg}
N 60 -500 60 -440 {lab=pg}
N 60 -440 -20 -440 {lab=pg}
N 20 -340 40 -340 {lab=nd}
N -20 -340 -80 -340 {lab=VSS}
N -20 -440 -20 -400 {lab=pg}
N -20 -400 -120 -400 {lab=pg}
N 520 -430 520 -390 {lab=e1}
N 520 -300 520 -270 {lab=VSS}
N 520 -330 540 -330 {lab=VSS}
N 520 -390 520 -360 {lab=e1}
N 480 -330 460 -330 {lab=e1}
N 460 -330 460 -390 {lab=e1}
N 460 -390 520 -390 {lab=e1}
N 520 -430 620 -430 {lab=e1}
N 620 -430 970 -430 {lab=e1}
N 970 -430 970 -390 {lab=e1}
N 970 -390 970 -360 {lab=e1}
N 970 -330 1010 -330 {lab=e1}
N 1010 -330 1010 -390 {lab=e1}
N 1010 -390 970 -390 {lab=e1}
N 930 -330 910 -330 {lab=v1}
N 910 -330 910 -270 {lab=v1}
N 910 -270 970 -270 {lab=v1}
N 970 -300 970 -270 {lab=v1}
N 970 -270 970 -230 {lab=v1}
N 970 -230 970 -200 {lab=v1}
N 970 -230 1070 -230 {lab=v1}
N 930 -170 910 -170 {lab=ng}
N 970 -140 970 -110 {lab=VSS}
N 970 -170 1030 -170 {lab=VSS}
N 970 -200 970 -200 {lab=v1}
N 1570 -430 1570 -390 {lab=vbe}
N 1570 -300 1570 -270 {lab=VSS}
N 1570 -330 1590 -330 {lab=VSS}
N 1570 -390 1570 -360 {lab=vbe}
N 1530 -330 1510 -330 {lab=vbe}
N 1510 -330 1510 -390 {lab=vbe}
N 1510 -390 1570 -390 {lab=vbe}
N 1570 -430 1670 -430 {lab=vbe}
N 1670 -430 2020 -430 {lab=vbe}
N 2020 -430 2020 -390 {lab=vbe}
N 2020 -390 2020 -360 {lab=vbe}
N 2020 -330 2060 -330 {lab=vbe}
N 2060 -330 2060 -390 {lab=vbe}
N 2060 -390 2020 -390 {lab=vbe}
N 1980 -330 1960 -330 {lab=v2}
N 1960 -330 1960 -270 {lab=v2}
N 1960 -270 2020 -270 {lab=v2}
N 2020 -300 2020 -270 {lab=v2}
N 2020 -270 2020 -230 {lab=v2}
N 2020 -230 2020 -200 {lab=v2}
N 2020 -230 2120 -230 {lab=v2}
N 1980 -170 1960 -170 {lab=ng}
N 2020 -140 2020 -110 {lab=VSS}
N 2020 -170 2080 -170 {lab=VSS}
N 2020 -200 2020 -200 {lab=v2}
N 2600 -320 2580 -320 {lab=v1}
N 2600 -280 2580 -280 {lab=v2}
N 2800 -320 2820 -320 {lab=ng}
N 2660 -380 2660 -410 {lab=VDD}
N 2740 -380 2740 -410 {lab=pg}
N 2700 -220 2700 -190 {lab=VSS}
N 3300 -330 3300 -360 {lab=ng}
N 3300 -270 3300 -240 {lab=VSS}
C {devices/iopin.sym} -660 -520 0 0 {name=p1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 260 0 0 {name=MR1
l=8u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 260 0 0 {name=l101 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2720 230 1 0 {name=l102 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2720 290 3 0 {name=l103 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2720 260 2 0 {name=l104 sig_type=std_logic lab=e1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 260 0 0 {name=MR2[2:0]
l=8u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 260 0 0 {name=l105 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 3120 230 1 0 {name=l106 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 3120 290 3 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 260 2 0 {name=l108 sig_type=std_logic lab=vbe}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 520 0 0 {name=MNd
l=12u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 520 0 0 {name=l109 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2720 490 1 0 {name=l110 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2720 550 3 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 520 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -310 3 0 {name=l113 sig_type=std_logic lab=VSS}
T {MR1: PMOS 6u/8u, one unit of M1, source and
well on e1, gate v1: copies I_M/2 (M1 is two
units) into MNd, so the reference current follows
M1's own current, not a sink's VDS (the sinks are
in triode when hot: failure notes, section 3.3)} 2820 220 0 0 0.25 0.25 {}
T {MR2[2:0]: three PMOS 6u/8u, units of M2,
source and well on vbe, gate v2, drain VSS:
draw I_M/2 from vbe as MR1 does from e1,
so Q1 and Q2 keep equal currents} 3220 220 0 0 0.25 0.25 {}
T {MNd: NMOS diode 2u/12u on nd, I_M/2;
nd's gate capacitance, charged by MR1 at start,
sets part of the start-up time (with MK
0.15u/4u: MNd and six MNP 5u/20u 64.6 us; three
MNP 1u/8u 45.9 us); 2u/12u for the copy's
mismatch share: startup at slow_cold at most
38.2 us with MK 0.6u/1u (schematic, issue 13)} 2820 480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -660 -480 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -660 -440 0 0 {name=p3 lab=pg}
C {devices/iopin.sym} -660 -400 0 0 {name=p4 lab=ng}
C {devices/iopin.sym} -660 -360 0 0 {name=p5 lab=vbe}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 1 {name=MPR
l=16u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -560 1 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MPA
l=16u
w=18u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -560 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -500 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -500 0 0 {name=MPB
l=16u
w=18u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1510 -500 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1570 -560 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -500 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 1 {name=MNP[2:0]
l=12u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -340 2 0 {name=l13 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -80 -340 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l15 sig_type=std_logic lab=pg}
C {sg13g2_pr/npn13G2.sym} 500 -330 0 0 {name=Q1[7:0]
Nx=1
model=npn13G2
spiceprefix=X
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {devices/lab_pin.sym} 520 -270 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -330 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -430 1 0 {name=l25 sig_type=std_logic lab=e1}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -330 0 0 {name=M1[1:0]
l=8u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -230 2 0 {name=l26 sig_type=std_logic lab=v1}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -170 0 0 {name=MN1
l=26u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 910 -170 0 0 {name=l27 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 970 -110 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1030 -170 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1550 -330 0 0 {name=Q2[63:0]
Nx=1
model=npn13G2
spiceprefix=X
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {devices/lab_pin.sym} 1570 -270 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1590 -330 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1670 -430 1 0 {name=l32 sig_type=std_logic lab=vbe}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -330 0 0 {name=M2[5:0]
l=8u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -230 2 0 {name=l33 sig_type=std_logic lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -170 0 0 {name=MN2
l=26u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -170 0 0 {name=l34 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2020 -110 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -170 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {amp1.sym} 2700 -300 0 0 {name=Xa1}
C {devices/lab_pin.sym} 2580 -320 0 0 {name=l37 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2580 -280 0 0 {name=l38 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 2820 -320 2 0 {name=l39 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2660 -410 1 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 -410 1 0 {name=l41 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2700 -190 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3300 -300 0 0 {name=Cc
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 -360 1 0 {name=l43 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3300 -240 3 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -470 3 0 {name=l45 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 520 -470 3 0 {name=l46 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1570 -470 3 0 {name=l47 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 -370 1 0 {name=l48 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPRc
l=1u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 230 20 190 {lab=dr}
C {devices/lab_pin.sym} 20 190 1 0 {name=l49 sig_type=std_logic lab=dr}
N -20 260 -60 260 {lab=pg}
C {devices/lab_pin.sym} -60 260 0 0 {name=l50 sig_type=std_logic lab=pg}
N 20 290 20 330 {lab=pg}
C {devices/lab_pin.sym} 20 330 3 0 {name=l51 sig_type=std_logic lab=pg}
N 20 260 60 260 {lab=VDD}
C {devices/lab_pin.sym} 60 260 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MPAc
l=1u
w=36u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 230 520 190 {lab=da}
C {devices/lab_pin.sym} 520 190 1 0 {name=l53 sig_type=std_logic lab=da}
N 480 260 440 260 {lab=pg}
C {devices/lab_pin.sym} 440 260 0 0 {name=l54 sig_type=std_logic lab=pg}
N 520 290 520 330 {lab=e1}
C {devices/lab_pin.sym} 520 330 3 0 {name=l55 sig_type=std_logic lab=e1}
N 520 260 560 260 {lab=VDD}
C {devices/lab_pin.sym} 560 260 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 260 0 0 {name=MPBc
l=1u
w=36u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1570 230 1570 190 {lab=db}
C {devices/lab_pin.sym} 1570 190 1 0 {name=l57 sig_type=std_logic lab=db}
N 1530 260 1490 260 {lab=pg}
C {devices/lab_pin.sym} 1490 260 0 0 {name=l58 sig_type=std_logic lab=pg}
N 1570 290 1570 330 {lab=vbe}
C {devices/lab_pin.sym} 1570 330 3 0 {name=l59 sig_type=std_logic lab=vbe}
N 1570 260 1610 260 {lab=VDD}
C {devices/lab_pin.sym} 1610 260 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 260 0 0 {name=MNCt
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -380 230 -380 190 {lab=pg}
C {devices/lab_pin.sym} -380 190 1 0 {name=l61 sig_type=std_logic lab=pg}
N -420 260 -460 260 {lab=e1}
C {devices/lab_pin.sym} -460 260 0 0 {name=l62 sig_type=std_logic lab=e1}
N -380 290 -380 330 {lab=y}
C {devices/lab_pin.sym} -380 330 3 0 {name=l63 sig_type=std_logic lab=y}
N -380 260 -340 260 {lab=VSS}
C {devices/lab_pin.sym} -340 260 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {Cascodes for line sensitivity (the lines above connect by label)} -700 80 0 0 0.3 0.3 {}
T {MPRc 12u/1u, MPAc, MPBc 36u/1u (two 18u fingers)
cascodes, drawn at the schematic's finger widths
(a finger width changed as drawn moved VREF 2.8 mV):
gates on pg, wide and short, so they run in
weak inversion about 0.2 V of VSG below the
mirror devices, which all sit at that same
VSD at any supply. Without them the outputs
MPA, MPB followed VDD while the diode MPR
did not: 1.2 %/V more I_P than 2 I_N, so
vbe moved 1.15 mV/V. They need about 0.3 V
above e1 (0.36 V at slow_cold, 1.08 V)} 120 200 0 0 0.25 0.25 {}
T {MNCt: NMOS 6u/4u, gate on e1, over MNP: it takes
the swing of pg; narrow, so y sits low enough that
it stays out of triode at 1.08 V (PSRR at
slow_cold with MNP 1.5u/12u: 48.4 dB at 24u/2u,
59.0 dB at 6u/4u; 58.5 dB as built)} -700 380 0 0 0.25 0.25 {}
T {Wire loads: none, the block is drawn (layout/ptat.tcl) and its extraction carries them} 3600 -640 0 0 0.3 0.3 {}
