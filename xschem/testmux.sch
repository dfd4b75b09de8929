v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test mux: five transmission gates onto TP. enK high connects the K-th node to TP;
all enables low = test mode off. Signals 0.2 to 0.75 V, VDD 1.08 to 1.32 V.
NMOS bulks on VSS, PMOS bulks on VDD.} -320 -720 0 0 0.4 0.4 {}
T {inverter of gate 1: N 0.5u/0.13u,
P 1u/0.13u (2x N for equal edges);
drives only the two switch gates} 170 -480 0 0 0.25 0.25 {}
T {switch 1, v3p to TP: N 1u/0.3u, P 2u/0.3u (2x N for
holes); R_on tens of kOhm into the 10 pF tester load
settles well under 1 us; L above minimum cuts off-state
leakage into nA-level nodes at 120 C; small gates keep
charge injection small next to 10 pF} 0 160 0 0 0.25 0.25 {}
T {inverter of gate 2: N 0.5u/0.13u,
P 1u/0.13u (2x N for equal edges);
drives only the two switch gates} 650 -480 0 0 0.25 0.25 {}
T {switch 2, v3n to TP: N 1u/0.3u, P 2u/0.3u (2x N for
holes); R_on tens of kOhm into the 10 pF tester load
settles well under 1 us; L above minimum cuts off-state
leakage into nA-level nodes at 120 C; small gates keep
charge injection small next to 10 pF} 480 160 0 0 0.25 0.25 {}
T {inverter of gate 3: N 0.5u/0.13u,
P 1u/0.13u (2x N for equal edges);
drives only the two switch gates} 1130 -480 0 0 0.25 0.25 {}
T {switch 3, mid to TP: N 1u/0.3u, P 2u/0.3u (2x N for
holes); R_on tens of kOhm into the 10 pF tester load
settles well under 1 us; L above minimum cuts off-state
leakage into nA-level nodes at 120 C; small gates keep
charge injection small next to 10 pF} 960 160 0 0 0.25 0.25 {}
T {inverter of gate 4: N 0.5u/0.13u,
P 1u/0.13u (2x N for equal edges);
drives only the two switch gates} 1610 -480 0 0 0.25 0.25 {}
T {switch 4, vbe to TP: N 1u/0.3u, P 2u/0.3u (2x N for
holes); R_on tens of kOhm into the 10 pF tester load
settles well under 1 us; L above minimum cuts off-state
leakage into nA-level nodes at 120 C; small gates keep
charge injection small next to 10 pF} 1440 160 0 0 0.25 0.25 {}
T {inverter of gate 5: N 0.5u/0.13u,
P 1u/0.13u (2x N for equal edges);
drives only the two switch gates} 2090 -480 0 0 0.25 0.25 {}
T {switch 5, vref to TP: N 1u/0.3u, P 2u/0.3u (2x N for
holes); R_on tens of kOhm into the 10 pF tester load
settles well under 1 us; L above minimum cuts off-state
leakage into nA-level nodes at 120 C; small gates keep
charge injection small next to 10 pF} 1920 160 0 0 0.25 0.25 {}
N 40 -420 40 -360 {lab=en1}
N 40 -360 40 -300 {lab=en1}
N 0 -360 40 -360 {lab=en1}
N 80 -390 80 -360 {lab=en1_b}
N 80 -360 80 -330 {lab=en1_b}
N 80 -360 160 -360 {lab=en1_b}
N 80 -450 80 -480 {lab=VDD}
N 80 -270 80 -240 {lab=VSS}
N 80 -420 120 -420 {lab=VDD}
N 80 -300 120 -300 {lab=VSS}
N 80 -30 80 -80 {lab=v3p}
N 320 -30 320 -80 {lab=v3p}
N 80 -80 200 -80 {lab=v3p}
N 200 -80 320 -80 {lab=v3p}
N 200 -80 200 -120 {lab=v3p}
N 80 30 80 80 {lab=TP}
N 320 30 320 80 {lab=TP}
N 80 80 200 80 {lab=TP}
N 200 80 320 80 {lab=TP}
N 200 80 200 120 {lab=TP}
N 0 0 40 0 {lab=en1_b}
N 240 0 280 0 {lab=en1}
N 80 0 120 0 {lab=VDD}
N 320 0 360 0 {lab=VSS}
N 520 -420 520 -360 {lab=en2}
N 520 -360 520 -300 {lab=en2}
N 480 -360 520 -360 {lab=en2}
N 560 -390 560 -360 {lab=en2_b}
N 560 -360 560 -330 {lab=en2_b}
N 560 -360 640 -360 {lab=en2_b}
N 560 -450 560 -480 {lab=VDD}
N 560 -270 560 -240 {lab=VSS}
N 560 -420 600 -420 {lab=VDD}
N 560 -300 600 -300 {lab=VSS}
N 560 -30 560 -80 {lab=v3n}
N 800 -30 800 -80 {lab=v3n}
N 560 -80 680 -80 {lab=v3n}
N 680 -80 800 -80 {lab=v3n}
N 680 -80 680 -120 {lab=v3n}
N 560 30 560 80 {lab=TP}
N 800 30 800 80 {lab=TP}
N 560 80 680 80 {lab=TP}
N 680 80 800 80 {lab=TP}
N 680 80 680 120 {lab=TP}
N 480 0 520 0 {lab=en2_b}
N 720 0 760 0 {lab=en2}
N 560 0 600 0 {lab=VDD}
N 800 0 840 0 {lab=VSS}
N 1000 -420 1000 -360 {lab=en3}
N 1000 -360 1000 -300 {lab=en3}
N 960 -360 1000 -360 {lab=en3}
N 1040 -390 1040 -360 {lab=en3_b}
N 1040 -360 1040 -330 {lab=en3_b}
N 1040 -360 1120 -360 {lab=en3_b}
N 1040 -450 1040 -480 {lab=VDD}
N 1040 -270 1040 -240 {lab=VSS}
N 1040 -420 1080 -420 {lab=VDD}
N 1040 -300 1080 -300 {lab=VSS}
N 1040 -30 1040 -80 {lab=mid}
N 1280 -30 1280 -80 {lab=mid}
N 1040 -80 1160 -80 {lab=mid}
N 1160 -80 1280 -80 {lab=mid}
N 1160 -80 1160 -120 {lab=mid}
N 1040 30 1040 80 {lab=TP}
N 1280 30 1280 80 {lab=TP}
N 1040 80 1160 80 {lab=TP}
N 1160 80 1280 80 {lab=TP}
N 1160 80 1160 120 {lab=TP}
N 960 0 1000 0 {lab=en3_b}
N 1200 0 1240 0 {lab=en3}
N 1040 0 1080 0 {lab=VDD}
N 1280 0 1320 0 {lab=VSS}
N 1480 -420 1480 -360 {lab=en4}
N 1480 -360 1480 -300 {lab=en4}
N 1440 -360 1480 -360 {lab=en4}
N 1520 -390 1520 -360 {lab=en4_b}
N 1520 -360 1520 -330 {lab=en4_b}
N 1520 -360 1600 -360 {lab=en4_b}
N 1520 -450 1520 -480 {lab=VDD}
N 1520 -270 1520 -240 {lab=VSS}
N 1520 -420 1560 -420 {lab=VDD}
N 1520 -300 1560 -300 {lab=VSS}
N 1520 -30 1520 -80 {lab=vbe}
N 1760 -30 1760 -80 {lab=vbe}
N 1520 -80 1640 -80 {lab=vbe}
N 1640 -80 1760 -80 {lab=vbe}
N 1640 -80 1640 -120 {lab=vbe}
N 1520 30 1520 80 {lab=TP}
N 1760 30 1760 80 {lab=TP}
N 1520 80 1640 80 {lab=TP}
N 1640 80 1760 80 {lab=TP}
N 1640 80 1640 120 {lab=TP}
N 1440 0 1480 0 {lab=en4_b}
N 1680 0 1720 0 {lab=en4}
N 1520 0 1560 0 {lab=VDD}
N 1760 0 1800 0 {lab=VSS}
N 1960 -420 1960 -360 {lab=en5}
N 1960 -360 1960 -300 {lab=en5}
N 1920 -360 1960 -360 {lab=en5}
N 2000 -390 2000 -360 {lab=en5_b}
N 2000 -360 2000 -330 {lab=en5_b}
N 2000 -360 2080 -360 {lab=en5_b}
N 2000 -450 2000 -480 {lab=VDD}
N 2000 -270 2000 -240 {lab=VSS}
N 2000 -420 2040 -420 {lab=VDD}
N 2000 -300 2040 -300 {lab=VSS}
N 2000 -30 2000 -80 {lab=vref}
N 2240 -30 2240 -80 {lab=vref}
N 2000 -80 2120 -80 {lab=vref}
N 2120 -80 2240 -80 {lab=vref}
N 2120 -80 2120 -120 {lab=vref}
N 2000 30 2000 80 {lab=TP}
N 2240 30 2240 80 {lab=TP}
N 2000 80 2120 80 {lab=TP}
N 2120 80 2240 80 {lab=TP}
N 2120 80 2120 120 {lab=TP}
N 1920 0 1960 0 {lab=en5_b}
N 2160 0 2200 0 {lab=en5}
N 2000 0 2040 0 {lab=VDD}
N 2240 0 2280 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -420 0 0 {name=MPI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -300 0 0 {name=MNI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l1 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 160 -360 2 0 {name=l2 sig_type=std_logic lab=en1_b}
C {devices/lab_pin.sym} 80 -480 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -240 1 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -420 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -300 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MP1
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -120 3 0 {name=l7 sig_type=std_logic lab=v3p}
C {devices/lab_pin.sym} 200 120 1 0 {name=l8 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 0 0 0 {name=l9 sig_type=std_logic lab=en1_b}
C {devices/lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 120 0 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -420 0 0 {name=MPI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -300 0 0 {name=MNI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l13 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 640 -360 2 0 {name=l14 sig_type=std_logic lab=en2_b}
C {devices/lab_pin.sym} 560 -480 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -240 1 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -420 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -300 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 0 0 0 {name=MP2
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -120 3 0 {name=l19 sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} 680 120 1 0 {name=l20 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=en2_b}
C {devices/lab_pin.sym} 720 0 0 0 {name=l22 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 600 0 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -420 0 0 {name=MPI3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -300 0 0 {name=MNI3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -360 0 0 {name=l25 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1120 -360 2 0 {name=l26 sig_type=std_logic lab=en3_b}
C {devices/lab_pin.sym} 1040 -480 3 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -240 1 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -420 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -300 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MP3
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN3
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -120 3 0 {name=l31 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1160 120 1 0 {name=l32 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 960 0 0 0 {name=l33 sig_type=std_logic lab=en3_b}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l34 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1080 0 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -420 0 0 {name=MPI4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNI4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -360 0 0 {name=l37 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 1600 -360 2 0 {name=l38 sig_type=std_logic lab=en4_b}
C {devices/lab_pin.sym} 1520 -480 3 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -240 1 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 -420 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -300 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP4
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=MN4
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -120 3 0 {name=l43 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 1640 120 1 0 {name=l44 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l45 sig_type=std_logic lab=en4_b}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l46 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 1560 0 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 0 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -420 0 0 {name=MPI5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -300 0 0 {name=MNI5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -360 0 0 {name=l49 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 2080 -360 2 0 {name=l50 sig_type=std_logic lab=en5_b}
C {devices/lab_pin.sym} 2000 -480 3 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 -240 1 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -420 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 -300 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=MP5
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 0 {name=MN5
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -120 3 0 {name=l55 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2120 120 1 0 {name=l56 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l57 sig_type=std_logic lab=en5_b}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l58 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 0 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -440 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=v3p}
C {devices/iopin.sym} -300 -360 0 0 {name=p4 lab=v3n}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=mid}
C {devices/iopin.sym} -300 -280 0 0 {name=p6 lab=vbe}
C {devices/iopin.sym} -300 -240 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -260 -200 0 0 {name=p8 lab=en1}
C {devices/ipin.sym} -260 -160 0 0 {name=p9 lab=en2}
C {devices/ipin.sym} -260 -120 0 0 {name=p10 lab=en3}
C {devices/ipin.sym} -260 -80 0 0 {name=p11 lab=en4}
C {devices/ipin.sym} -260 -40 0 0 {name=p12 lab=en5}
C {devices/iopin.sym} -300 0 0 0 {name=p13 lab=TP}
C {devices/title.sym} -160 400 0 0 {name=l0 author="murex-vref"}
