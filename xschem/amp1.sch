v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
amp1.sch: PMOS-input OTA of the PTAT loop
--------------------------------------------------------------------------------} -640 -680 0 0 0.4 0.4 {}
T {amp1: PMOS-input five-transistor OTA of the PTAT loop (inp = v1, inn = v2,
out drives ng, tail biased from pg). The diode load is on the inp side,
so out follows inp - inn. Loads' bulks on VSS, tail and pair bulks
on VDD.} -640 -520 0 0 0.4 0.4 {}
T {MT: PMOS tail 4u/16u, gate pb = pg: a copy
of the core's mirror current; long L for output
resistance (common-mode and supply rejection)} 120 -270 0 0 0.25 0.25 {}
T {MP1, MP2: PMOS pair 24u/8u, bulks on
VDD: the reverse body bias lifts the tail,
so the pair keeps its VSD when hot. 24u
(16u before): slow_cold box TC 33.0 to
28.5 ppm/C; 48u read 19.9 but held
states_recover at 58.8 us at slow_cold
(v1, v2 carry the pair's gates; 24u:
45.9 us against 50; 48.5 us on the
extracted core, CI run of 5ee1a16); tc and
states benches, schematic core, issue 13} 320 -110 0 0 0.25 0.25 {}
T {ML1, ML2: NMOS mirror loads 4.4u/32u; the
long loads cut amp1's systematic offset
when hot and their gm, the area (141 um2)
their random offset; 4.4u sets the
systematic offset that balances typ
against slow_cold (4u: slow_cold worse,
4.8u: typ worse; hand scans on the output
stage before issue 13's, not repeated since)} 320 60 0 0 0.25 0.25 {}
N -40 -220 -60 -220 {lab=pb}
N 0 -250 0 -280 {lab=VDD}
N 0 -220 60 -220 {lab=VDD}
N -220 -70 -240 -70 {lab=inp}
N -180 -70 -120 -70 {lab=VDD}
N 220 -70 240 -70 {lab=inn}
N 180 -70 120 -70 {lab=VDD}
N 0 -190 0 -140 {lab=tail}
N 0 -140 -90 -140 {lab=tail}
N -90 -140 -180 -140 {lab=tail}
N -180 -140 -180 -100 {lab=tail}
N 0 -140 180 -140 {lab=tail}
N 180 -140 180 -100 {lab=tail}
N -180 110 -180 140 {lab=VSS}
N -180 80 -240 80 {lab=VSS}
N 180 110 180 140 {lab=VSS}
N 180 80 240 80 {lab=VSS}
N -180 -40 -180 10 {lab=dn}
N -180 10 -180 50 {lab=dn}
N -140 80 -120 80 {lab=dn}
N -120 80 140 80 {lab=dn}
N -120 80 -120 10 {lab=dn}
N -120 10 -180 10 {lab=dn}
N 180 -40 180 10 {lab=out}
N 180 10 180 50 {lab=out}
N 180 10 280 10 {lab=out}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -560 -180 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -560 -100 0 0 {name=p6 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -220 0 0 {name=MT
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -220 0 0 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 0 -280 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -220 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -70 0 0 {name=MP1
l=8u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -70 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -120 -70 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -70 0 1 {name=MP2
l=8u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -70 2 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 -140 1 0 {name=l14 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 80 0 1 {name=ML1
l=32u
w=4.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 140 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=ML2
l=32u
w=4.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 140 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 80 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 10 1 0 {name=l19 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 10 2 0 {name=l20 sig_type=std_logic lab=out}
T {Wire loads: none, the block is drawn (layout/ptat.tcl) and its extraction carries them} 580 -380 0 0 0.3 0.3 {}
