v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
amp2.sch: NMOS-input OTA of the half-VBE loop
--------------------------------------------------------------------------------} -640 -640 0 0 0.4 0.4 {}
T {amp2: NMOS-input five-transistor OTA of the half-VBE loop (inp = st, inn = vbe,
out drives pb2). The tail is an NMOS biased from the core's ng. The diode load
is on the inp side, so out follows inp - inn. NMOS bulks on VSS, PMOS bulks on VDD.} -640 -480 0 0 0.4 0.4 {}
T {ML1, ML2: PMOS mirror loads 16u/2u: half
M11's W/L at half its current at typical, so
dn sits at pb2 and the pair's drains match
(systematic offset 0.04 mV at typical, under
0.8 mV at the corners; 2.2 mV with 1u/4u)} 320 -260 0 0 0.25 0.25 {}
T {MN1, MN2: NMOS pair 8u/16u: long, since the
NMOS's gds/Id is 25 %/V at L = 16u against
75 %/V at 2u, and a drain mismatch turns into
offset through it (under 0.5 mV/V of supply);
W/L 0.5, near weak inversion: MT keeps +50 mV
at ss, 120 C, 1.08 V (-54 mV with 2u/16u); no
wider: 16u/16u left 42 deg at fast_hot (Cc 28u)} 320 -70 0 0 0.25 0.25 {}
T {MT: NMOS tail 1u/4u, gate nb = ng: the
tail needs an NMOS bias (R2), so it is biased
from ng like the core's sinks} 120 80 0 0 0.25 0.25 {}
N -180 -230 -180 -260 {lab=VDD}
N -180 -200 -240 -200 {lab=VDD}
N 180 -230 180 -260 {lab=VDD}
N 180 -200 240 -200 {lab=VDD}
N -140 -200 -120 -200 {lab=dn}
N -120 -200 140 -200 {lab=dn}
N -120 -200 -120 -130 {lab=dn}
N -120 -130 -180 -130 {lab=dn}
N -220 -40 -240 -40 {lab=inp}
N -180 -40 -120 -40 {lab=VSS}
N 220 -40 240 -40 {lab=inn}
N 180 -40 120 -40 {lab=VSS}
N -180 -170 -180 -130 {lab=dn}
N -180 -130 -180 -70 {lab=dn}
N 180 -170 180 -130 {lab=out}
N 180 -130 180 -70 {lab=out}
N 180 -130 280 -130 {lab=out}
N -40 120 -60 120 {lab=nb}
N 0 150 0 180 {lab=VSS}
N 0 120 60 120 {lab=VSS}
N -180 -10 -180 40 {lab=tail}
N -180 40 -90 40 {lab=tail}
N -90 40 0 40 {lab=tail}
N 180 -10 180 40 {lab=tail}
N 180 40 0 40 {lab=tail}
N 0 40 0 90 {lab=tail}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -560 -180 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -560 -100 0 0 {name=p6 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 1 {name=ML1
l=2u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -260 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=ML2
l=2u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -260 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -200 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -130 3 0 {name=l11 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -40 0 0 {name=MN1
l=16u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -40 0 0 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -120 -40 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 1 {name=MN2
l=16u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -40 2 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -130 2 0 {name=l16 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MT
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 120 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 0 180 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 120 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -90 40 3 0 {name=l20 sig_type=std_logic lab=tail}
T {Wire loads CW*: 0.1 fF per um of route estimated from the floor plan (scripts/wireload.tcl)} 580 -380 0 0 0.3 0.3 {}
C {devices/capa.sym} 580 -300 0 0 {name=CWVDD m=1 value=2.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 580 -330 0 0 {name=lw0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -270 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 -300 0 0 {name=CWdn m=1 value=3.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 700 -330 0 0 {name=lw1a sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 700 -270 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 820 -300 0 0 {name=CWout m=1 value=2.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 820 -330 0 0 {name=lw2a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -270 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 940 -300 0 0 {name=CWinp m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 940 -330 0 0 {name=lw3a sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 940 -270 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1060 -300 0 0 {name=CWtail m=1 value=3.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1060 -330 0 0 {name=lw4a sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1180 -300 0 0 {name=CWinn m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1180 -330 0 0 {name=lw5a sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1180 -270 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 -300 0 0 {name=CWnb m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=lw6a sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=lw6b sig_type=std_logic lab=VSS}
