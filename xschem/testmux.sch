v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
testmux.sch: low-leakage test taps onto the test pin
--------------------------------------------------------------------------------} -440 -1090 0 0 0.4 0.4 {}
L 4 -440 -1000 2600 -1000 {}
 -440 -990 0 0 0.5 0.5 {}
L 4 -440 -950 2600 -950 {}
T {enK high puts its node on TP; all low is test mode off. Taps: VREF (en1 or en5, one net since
V3 = VREF - x), x (en2), mid (en3), vbe (en4). Each tap is a T-switch: an inner and an outer
switch in series, their middle tied off while the tap is off, so the inner switch, whose one
side is the tapped node, is reverse-biased whatever TP does (Architecture, design condition 11).
NMOS path: middle nK held high by an NMOS tie, inner VGS = -V(node). PMOS path: middle pK
held low by a PMOS tie, inner VSG = V(node) - VDD. Each tie is of the type that the node itself
reverse-biases when the tap is on (an NMOS at VGS = 0 leaks nA when hot, whatever its W). Nodes 0.2 to 0.7 V, VDD 1.08 to 1.32 V; bulks on VSS and VDD.} -440 -930 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -600 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=v3n}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=mid}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=vbe}
C {devices/ipin.sym} -360 -400 0 0 {name=p7 lab=en1}
C {devices/ipin.sym} -360 -360 0 0 {name=p8 lab=en2}
C {devices/ipin.sym} -360 -320 0 0 {name=p9 lab=en3}
C {devices/ipin.sym} -360 -280 0 0 {name=p10 lab=en4}
C {devices/ipin.sym} -360 -240 0 0 {name=p11 lab=en5}
C {devices/iopin.sym} -400 -200 0 0 {name=p12 lab=TP}
T {v3n is node x} -330 -530 0 0 0.2 0.2 {}
T {tap 1: VREF, selected by en1 or en5} 0 -680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -560 0 0 {name=MO1a
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -590 80 -620 {lab=VDD}
C {devices/lab_pin.sym} 80 -620 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 80 -530 80 -500 {lab=o1a}
C {devices/lab_pin.sym} 80 -500 1 0 {name=l2 sig_type=std_logic lab=o1a}
N 40 -560 0 -560 {lab=en1}
C {devices/lab_pin.sym} 0 -560 0 0 {name=l3 sig_type=std_logic lab=en1}
N 80 -560 120 -560 {lab=VDD}
C {devices/lab_pin.sym} 120 -560 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -420 0 0 {name=MO1b
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -450 80 -480 {lab=o1a}
C {devices/lab_pin.sym} 80 -480 3 0 {name=l5 sig_type=std_logic lab=o1a}
N 80 -390 80 -360 {lab=e1b}
C {devices/lab_pin.sym} 80 -360 1 0 {name=l6 sig_type=std_logic lab=e1b}
N 40 -420 0 -420 {lab=en5}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l7 sig_type=std_logic lab=en5}
N 80 -420 120 -420 {lab=VDD}
C {devices/lab_pin.sym} 120 -420 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -280 0 0 {name=MO1c
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -310 80 -340 {lab=e1b}
C {devices/lab_pin.sym} 80 -340 3 0 {name=l9 sig_type=std_logic lab=e1b}
N 80 -250 80 -220 {lab=VSS}
C {devices/lab_pin.sym} 80 -220 1 0 {name=l10 sig_type=std_logic lab=VSS}
N 40 -280 0 -280 {lab=en1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l11 sig_type=std_logic lab=en1}
N 80 -280 120 -280 {lab=VSS}
C {devices/lab_pin.sym} 120 -280 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -280 0 0 {name=MO1d
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -310 280 -340 {lab=e1b}
C {devices/lab_pin.sym} 280 -340 3 0 {name=l13 sig_type=std_logic lab=e1b}
N 280 -250 280 -220 {lab=VSS}
C {devices/lab_pin.sym} 280 -220 1 0 {name=l14 sig_type=std_logic lab=VSS}
N 240 -280 200 -280 {lab=en5}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l15 sig_type=std_logic lab=en5}
N 280 -280 320 -280 {lab=VSS}
C {devices/lab_pin.sym} 320 -280 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {NOR of en1, en5: e1b
P 1u/0.5u in series,
N 0.3u/0.13u} 200 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -560 0 0 {name=MI1p
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 -590 480 -620 {lab=VDD}
C {devices/lab_pin.sym} 480 -620 3 0 {name=l17 sig_type=std_logic lab=VDD}
N 480 -530 480 -500 {lab=e1}
C {devices/lab_pin.sym} 480 -500 1 0 {name=l18 sig_type=std_logic lab=e1}
N 440 -560 400 -560 {lab=e1b}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l19 sig_type=std_logic lab=e1b}
N 480 -560 520 -560 {lab=VDD}
C {devices/lab_pin.sym} 520 -560 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -420 0 0 {name=MI1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -450 480 -480 {lab=e1}
C {devices/lab_pin.sym} 480 -480 3 0 {name=l21 sig_type=std_logic lab=e1}
N 480 -390 480 -360 {lab=VSS}
C {devices/lab_pin.sym} 480 -360 1 0 {name=l22 sig_type=std_logic lab=VSS}
N 440 -420 400 -420 {lab=e1b}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l23 sig_type=std_logic lab=e1b}
N 480 -420 520 -420 {lab=VSS}
C {devices/lab_pin.sym} 520 -420 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {inverter: e1
P 0.6u/0.5u, N 0.3u/0.13u} 560 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MN1i
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -30 80 -60 {lab=n1}
C {devices/lab_pin.sym} 80 -60 3 0 {name=l25 sig_type=std_logic lab=n1}
N 80 30 80 60 {lab=vref}
C {devices/lab_pin.sym} 80 60 1 0 {name=l26 sig_type=std_logic lab=vref}
N 40 0 0 0 {lab=e1}
C {devices/lab_pin.sym} 0 0 0 0 {name=l27 sig_type=std_logic lab=e1}
N 80 0 120 0 {lab=VSS}
C {devices/lab_pin.sym} 120 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=MN1o
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 170 80 140 {lab=n1}
C {devices/lab_pin.sym} 80 140 3 0 {name=l29 sig_type=std_logic lab=n1}
N 80 230 80 260 {lab=TP}
C {devices/lab_pin.sym} 80 260 1 0 {name=l30 sig_type=std_logic lab=TP}
N 40 200 0 200 {lab=e1}
C {devices/lab_pin.sym} 0 200 0 0 {name=l31 sig_type=std_logic lab=e1}
N 80 200 120 200 {lab=VSS}
C {devices/lab_pin.sym} 120 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MU1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 70 280 40 {lab=VDD}
C {devices/lab_pin.sym} 280 40 3 0 {name=l33 sig_type=std_logic lab=VDD}
N 280 130 280 160 {lab=n1}
C {devices/lab_pin.sym} 280 160 1 0 {name=l34 sig_type=std_logic lab=n1}
N 240 100 200 100 {lab=e1b}
C {devices/lab_pin.sym} 200 100 0 0 {name=l35 sig_type=std_logic lab=e1b}
N 280 100 320 100 {lab=VSS}
C {devices/lab_pin.sym} 320 100 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MP1i
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 -30 480 -60 {lab=vref}
C {devices/lab_pin.sym} 480 -60 3 0 {name=l37 sig_type=std_logic lab=vref}
N 480 30 480 60 {lab=p1}
C {devices/lab_pin.sym} 480 60 1 0 {name=l38 sig_type=std_logic lab=p1}
N 440 0 400 0 {lab=e1b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l39 sig_type=std_logic lab=e1b}
N 480 0 520 0 {lab=VDD}
C {devices/lab_pin.sym} 520 0 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=MP1o
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 170 480 140 {lab=p1}
C {devices/lab_pin.sym} 480 140 3 0 {name=l41 sig_type=std_logic lab=p1}
N 480 230 480 260 {lab=TP}
C {devices/lab_pin.sym} 480 260 1 0 {name=l42 sig_type=std_logic lab=TP}
N 440 200 400 200 {lab=e1b}
C {devices/lab_pin.sym} 400 200 0 0 {name=l43 sig_type=std_logic lab=e1b}
N 480 200 520 200 {lab=VDD}
C {devices/lab_pin.sym} 520 200 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 100 0 0 {name=MD1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 70 680 40 {lab=VSS}
C {devices/lab_pin.sym} 680 40 3 0 {name=l45 sig_type=std_logic lab=VSS}
N 680 130 680 160 {lab=p1}
C {devices/lab_pin.sym} 680 160 1 0 {name=l46 sig_type=std_logic lab=p1}
N 640 100 600 100 {lab=e1}
C {devices/lab_pin.sym} 600 100 0 0 {name=l47 sig_type=std_logic lab=e1}
N 680 100 720 100 {lab=VDD}
C {devices/lab_pin.sym} 720 100 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {tap 2: x, selected by en2; NMOS only} 1000 -680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -560 0 0 {name=MI2p
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1080 -590 1080 -620 {lab=VDD}
C {devices/lab_pin.sym} 1080 -620 3 0 {name=l49 sig_type=std_logic lab=VDD}
N 1080 -530 1080 -500 {lab=e2b}
C {devices/lab_pin.sym} 1080 -500 1 0 {name=l50 sig_type=std_logic lab=e2b}
N 1040 -560 1000 -560 {lab=en2}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l51 sig_type=std_logic lab=en2}
N 1080 -560 1120 -560 {lab=VDD}
C {devices/lab_pin.sym} 1120 -560 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -420 0 0 {name=MI2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 -450 1080 -480 {lab=e2b}
C {devices/lab_pin.sym} 1080 -480 3 0 {name=l53 sig_type=std_logic lab=e2b}
N 1080 -390 1080 -360 {lab=VSS}
C {devices/lab_pin.sym} 1080 -360 1 0 {name=l54 sig_type=std_logic lab=VSS}
N 1040 -420 1000 -420 {lab=en2}
C {devices/lab_pin.sym} 1000 -420 0 0 {name=l55 sig_type=std_logic lab=en2}
N 1080 -420 1120 -420 {lab=VSS}
C {devices/lab_pin.sym} 1120 -420 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {inverter: e2b
P 0.6u/0.5u, N 0.3u/0.13u} 1160 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=MN2i
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 -30 1080 -60 {lab=n2}
C {devices/lab_pin.sym} 1080 -60 3 0 {name=l57 sig_type=std_logic lab=n2}
N 1080 30 1080 60 {lab=v3n}
C {devices/lab_pin.sym} 1080 60 1 0 {name=l58 sig_type=std_logic lab=v3n}
N 1040 0 1000 0 {lab=en2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l59 sig_type=std_logic lab=en2}
N 1080 0 1120 0 {lab=VSS}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=MN2o
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 170 1080 140 {lab=n2}
C {devices/lab_pin.sym} 1080 140 3 0 {name=l61 sig_type=std_logic lab=n2}
N 1080 230 1080 260 {lab=TP}
C {devices/lab_pin.sym} 1080 260 1 0 {name=l62 sig_type=std_logic lab=TP}
N 1040 200 1000 200 {lab=en2}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l63 sig_type=std_logic lab=en2}
N 1080 200 1120 200 {lab=VSS}
C {devices/lab_pin.sym} 1120 200 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MU2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 70 1280 40 {lab=VDD}
C {devices/lab_pin.sym} 1280 40 3 0 {name=l65 sig_type=std_logic lab=VDD}
N 1280 130 1280 160 {lab=n2}
C {devices/lab_pin.sym} 1280 160 1 0 {name=l66 sig_type=std_logic lab=n2}
N 1240 100 1200 100 {lab=e2b}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l67 sig_type=std_logic lab=e2b}
N 1280 100 1320 100 {lab=VSS}
C {devices/lab_pin.sym} 1320 100 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {tap 3: mid, selected by en3; NMOS only} 1400 -680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -560 0 0 {name=MI3p
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -590 1480 -620 {lab=VDD}
C {devices/lab_pin.sym} 1480 -620 3 0 {name=l69 sig_type=std_logic lab=VDD}
N 1480 -530 1480 -500 {lab=e3b}
C {devices/lab_pin.sym} 1480 -500 1 0 {name=l70 sig_type=std_logic lab=e3b}
N 1440 -560 1400 -560 {lab=en3}
C {devices/lab_pin.sym} 1400 -560 0 0 {name=l71 sig_type=std_logic lab=en3}
N 1480 -560 1520 -560 {lab=VDD}
C {devices/lab_pin.sym} 1520 -560 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -420 0 0 {name=MI3n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 -450 1480 -480 {lab=e3b}
C {devices/lab_pin.sym} 1480 -480 3 0 {name=l73 sig_type=std_logic lab=e3b}
N 1480 -390 1480 -360 {lab=VSS}
C {devices/lab_pin.sym} 1480 -360 1 0 {name=l74 sig_type=std_logic lab=VSS}
N 1440 -420 1400 -420 {lab=en3}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l75 sig_type=std_logic lab=en3}
N 1480 -420 1520 -420 {lab=VSS}
C {devices/lab_pin.sym} 1520 -420 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {inverter: e3b
P 0.6u/0.5u, N 0.3u/0.13u} 1560 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MN3i
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 -30 1480 -60 {lab=n3}
C {devices/lab_pin.sym} 1480 -60 3 0 {name=l77 sig_type=std_logic lab=n3}
N 1480 30 1480 60 {lab=mid}
C {devices/lab_pin.sym} 1480 60 1 0 {name=l78 sig_type=std_logic lab=mid}
N 1440 0 1400 0 {lab=en3}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l79 sig_type=std_logic lab=en3}
N 1480 0 1520 0 {lab=VSS}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=MN3o
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 170 1480 140 {lab=n3}
C {devices/lab_pin.sym} 1480 140 3 0 {name=l81 sig_type=std_logic lab=n3}
N 1480 230 1480 260 {lab=TP}
C {devices/lab_pin.sym} 1480 260 1 0 {name=l82 sig_type=std_logic lab=TP}
N 1440 200 1400 200 {lab=en3}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l83 sig_type=std_logic lab=en3}
N 1480 200 1520 200 {lab=VSS}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=MU3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 70 1680 40 {lab=VDD}
C {devices/lab_pin.sym} 1680 40 3 0 {name=l85 sig_type=std_logic lab=VDD}
N 1680 130 1680 160 {lab=n3}
C {devices/lab_pin.sym} 1680 160 1 0 {name=l86 sig_type=std_logic lab=n3}
N 1640 100 1600 100 {lab=e3b}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l87 sig_type=std_logic lab=e3b}
N 1680 100 1720 100 {lab=VSS}
C {devices/lab_pin.sym} 1720 100 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {tap 4: vbe, selected by en4} 1800 -680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -560 0 0 {name=MI4p
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 -590 2280 -620 {lab=VDD}
C {devices/lab_pin.sym} 2280 -620 3 0 {name=l89 sig_type=std_logic lab=VDD}
N 2280 -530 2280 -500 {lab=e4b}
C {devices/lab_pin.sym} 2280 -500 1 0 {name=l90 sig_type=std_logic lab=e4b}
N 2240 -560 2200 -560 {lab=en4}
C {devices/lab_pin.sym} 2200 -560 0 0 {name=l91 sig_type=std_logic lab=en4}
N 2280 -560 2320 -560 {lab=VDD}
C {devices/lab_pin.sym} 2320 -560 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -420 0 0 {name=MI4n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2280 -450 2280 -480 {lab=e4b}
C {devices/lab_pin.sym} 2280 -480 3 0 {name=l93 sig_type=std_logic lab=e4b}
N 2280 -390 2280 -360 {lab=VSS}
C {devices/lab_pin.sym} 2280 -360 1 0 {name=l94 sig_type=std_logic lab=VSS}
N 2240 -420 2200 -420 {lab=en4}
C {devices/lab_pin.sym} 2200 -420 0 0 {name=l95 sig_type=std_logic lab=en4}
N 2280 -420 2320 -420 {lab=VSS}
C {devices/lab_pin.sym} 2320 -420 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {inverter: e4b
P 0.6u/0.5u, N 0.3u/0.13u} 2360 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=MN4i
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1880 -30 1880 -60 {lab=n4}
C {devices/lab_pin.sym} 1880 -60 3 0 {name=l97 sig_type=std_logic lab=n4}
N 1880 30 1880 60 {lab=vbe}
C {devices/lab_pin.sym} 1880 60 1 0 {name=l98 sig_type=std_logic lab=vbe}
N 1840 0 1800 0 {lab=en4}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l99 sig_type=std_logic lab=en4}
N 1880 0 1920 0 {lab=VSS}
C {devices/lab_pin.sym} 1920 0 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 200 0 0 {name=MN4o
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1880 170 1880 140 {lab=n4}
C {devices/lab_pin.sym} 1880 140 3 0 {name=l101 sig_type=std_logic lab=n4}
N 1880 230 1880 260 {lab=TP}
C {devices/lab_pin.sym} 1880 260 1 0 {name=l102 sig_type=std_logic lab=TP}
N 1840 200 1800 200 {lab=en4}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l103 sig_type=std_logic lab=en4}
N 1880 200 1920 200 {lab=VSS}
C {devices/lab_pin.sym} 1920 200 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 100 0 0 {name=MU4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 70 2080 40 {lab=VDD}
C {devices/lab_pin.sym} 2080 40 3 0 {name=l105 sig_type=std_logic lab=VDD}
N 2080 130 2080 160 {lab=n4}
C {devices/lab_pin.sym} 2080 160 1 0 {name=l106 sig_type=std_logic lab=n4}
N 2040 100 2000 100 {lab=e4b}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l107 sig_type=std_logic lab=e4b}
N 2080 100 2120 100 {lab=VSS}
C {devices/lab_pin.sym} 2120 100 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 0 0 0 {name=MP4i
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 -30 2280 -60 {lab=vbe}
C {devices/lab_pin.sym} 2280 -60 3 0 {name=l109 sig_type=std_logic lab=vbe}
N 2280 30 2280 60 {lab=p4}
C {devices/lab_pin.sym} 2280 60 1 0 {name=l110 sig_type=std_logic lab=p4}
N 2240 0 2200 0 {lab=e4b}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l111 sig_type=std_logic lab=e4b}
N 2280 0 2320 0 {lab=VDD}
C {devices/lab_pin.sym} 2320 0 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 200 0 0 {name=MP4o
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 170 2280 140 {lab=p4}
C {devices/lab_pin.sym} 2280 140 3 0 {name=l113 sig_type=std_logic lab=p4}
N 2280 230 2280 260 {lab=TP}
C {devices/lab_pin.sym} 2280 260 1 0 {name=l114 sig_type=std_logic lab=TP}
N 2240 200 2200 200 {lab=e4b}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l115 sig_type=std_logic lab=e4b}
N 2280 200 2320 200 {lab=VDD}
C {devices/lab_pin.sym} 2320 200 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 100 0 0 {name=MD4
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2480 70 2480 40 {lab=VSS}
C {devices/lab_pin.sym} 2480 40 3 0 {name=l117 sig_type=std_logic lab=VSS}
N 2480 130 2480 160 {lab=p4}
C {devices/lab_pin.sym} 2480 160 1 0 {name=l118 sig_type=std_logic lab=p4}
N 2440 100 2400 100 {lab=en4}
C {devices/lab_pin.sym} 2400 100 0 0 {name=l119 sig_type=std_logic lab=en4}
N 2480 100 2520 100 {lab=VDD}
C {devices/lab_pin.sym} 2520 100 2 0 {name=l120 sig_type=std_logic lab=VDD}
T {Sizes (same in every tap)
MNKi  NMOS 0.5u/0.13u  inner, on the node
MNKo  NMOS 1u/0.13u    outer, on TP: its leakage goes to nK
MUK   NMOS 0.3u/0.13u  tie of nK to VDD - VT, gate eKb;
                       sources MNKo's leakage to a grounded TP
MPKi  PMOS 2u/0.3u     inner: wide for VREF and vbe near 0.6 V
                       at ss, 1.08 V (VSG 0.6 V, body at VDD)
MPKo  PMOS 2u/0.3u     outer, as MPKi
MDK   PMOS 0.3u/1u     tie of pK to about VT, gate eK;
                       sinks MPKo's leakage from TP at VDD
logic NMOS 0.3u/0.13u, PMOS 0.6u/0.5u (NOR: 1u/0.5u in series)
Every NMOS at minimum L: the kit's halo makes the shortest NMOS
leak least (ff, 120 C, VGS = 0, 1u wide: 6 nA at L = 0.13u,
40 nA at 0.5u), and its leakage hardly falls with W below 0.5u.
x and mid (0.2 to 0.38 V) need no PMOS path: the NMOS
passes them with VGS 0.7 V or more.} 0 400 0 0 0.3 0.3 {}
C {devices/title.sym} -160 1100 0 0 {name=l0 author="murex-vref"}
T {Wire loads CW*: 0.1 fF per um of route estimated from the floor plan (scripts/wireload.tcl)} 2820 -720 0 0 0.3 0.3 {}
C {devices/capa.sym} 2820 -640 0 0 {name=CWVDD m=1 value=11.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2820 -670 0 0 {name=lw0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -610 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2940 -640 0 0 {name=CWen1 m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2940 -670 0 0 {name=lw1a sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 2940 -610 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3060 -640 0 0 {name=CWo1a m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3060 -670 0 0 {name=lw2a sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 3060 -610 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3180 -640 0 0 {name=CWe1b m=1 value=4.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3180 -670 0 0 {name=lw3a sig_type=std_logic lab=e1b}
C {devices/lab_pin.sym} 3180 -610 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3300 -640 0 0 {name=CWen5 m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3300 -670 0 0 {name=lw4a sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 3300 -610 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3420 -640 0 0 {name=CWe1 m=1 value=2.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3420 -670 0 0 {name=lw5a sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3420 -610 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3540 -640 0 0 {name=CWn1 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3540 -670 0 0 {name=lw6a sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3540 -610 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3660 -640 0 0 {name=CWvref m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3660 -670 0 0 {name=lw7a sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3660 -610 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2820 -480 0 0 {name=CWTP m=1 value=6.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2820 -510 0 0 {name=lw8a sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 2820 -450 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2940 -480 0 0 {name=CWp1 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2940 -510 0 0 {name=lw9a sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2940 -450 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3060 -480 0 0 {name=CWe2b m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3060 -510 0 0 {name=lw10a sig_type=std_logic lab=e2b}
C {devices/lab_pin.sym} 3060 -450 0 0 {name=lw10b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3180 -480 0 0 {name=CWen2 m=1 value=2.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3180 -510 0 0 {name=lw11a sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 3180 -450 0 0 {name=lw11b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3300 -480 0 0 {name=CWn2 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3300 -510 0 0 {name=lw12a sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3300 -450 0 0 {name=lw12b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3420 -480 0 0 {name=CWv3n m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3420 -510 0 0 {name=lw13a sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} 3420 -450 0 0 {name=lw13b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3540 -480 0 0 {name=CWe3b m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3540 -510 0 0 {name=lw14a sig_type=std_logic lab=e3b}
C {devices/lab_pin.sym} 3540 -450 0 0 {name=lw14b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3660 -480 0 0 {name=CWen3 m=1 value=2.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3660 -510 0 0 {name=lw15a sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 3660 -450 0 0 {name=lw15b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2820 -320 0 0 {name=CWmid m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2820 -350 0 0 {name=lw16a sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2820 -290 0 0 {name=lw16b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2940 -320 0 0 {name=CWn3 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2940 -350 0 0 {name=lw17a sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2940 -290 0 0 {name=lw17b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3060 -320 0 0 {name=CWe4b m=1 value=2.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3060 -350 0 0 {name=lw18a sig_type=std_logic lab=e4b}
C {devices/lab_pin.sym} 3060 -290 0 0 {name=lw18b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3180 -320 0 0 {name=CWen4 m=1 value=2.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3180 -350 0 0 {name=lw19a sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 3180 -290 0 0 {name=lw19b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3300 -320 0 0 {name=CWn4 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3300 -350 0 0 {name=lw20a sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 3300 -290 0 0 {name=lw20b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3420 -320 0 0 {name=CWvbe m=1 value=1.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3420 -350 0 0 {name=lw21a sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 3420 -290 0 0 {name=lw21b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3540 -320 0 0 {name=CWp4 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3540 -350 0 0 {name=lw22a sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 3540 -290 0 0 {name=lw22b sig_type=std_logic lab=VSS}
