v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
halfvbe.sch: half-VBE stack and its loop
--------------------------------------------------------------------------------} -640 -780 0 0 0.4 0.4 {}
T {Half-VBE: M11 feeds a stack of two equal diode-connected PMOS pairs, M9 over M8,
each pair in its own well (bulk on source), so mid = st / 2. amp2 drives pb2, the
gate of M11 (and of M10 in the output stage), until st = vbe: then mid = VBE / 2.
Cc on pb2 compensates the loop. PMOS bulks on VDD except M8, M9.} -640 -620 0 0 0.4 0.4 {}
T {M11: two PMOS 16u/2u in parallel, gate pb2:
feeds the stack; M10 in the output stage mirrors
it. Wide, so it stays in weak inversion at every
corner (0.06 to 1 uA): its VSG then stays within
about 30 mV of amp2's load VSG (175 mV apart at
fast_hot with 1u/4u), and so do the pair's drains} 150 -450 0 0 0.25 0.25 {}
T {M9: two PMOS 8u/1u in parallel,
diode, bulk on source (own well)} 150 -220 0 0 0.25 0.25 {}
T {M8: two PMOS 8u/1u in parallel, gate and
drain at VSS, bulk on source (own well):
equal to M9, so mid = VBE / 2} 150 -80 0 0 0.25 0.25 {}
T {amp2: drives pb2 until st = vbe;
tail biased from ng} 500 -80 0 0 0.25 0.25 {}
T {Cc: cap_cmim 44u x 44u (3.0 pF) from pb2
to VDD, compensates the half-VBE loop: with
amp2's pair at 8u/16u, 28u x 28u left 44 deg
of phase margin at slow_cold and 36u x 36u
54 deg; 44u x 44u gives 61 deg or more,
mux off and with the tester on each source} 1230 -260 0 0 0.25 0.25 {}
N -20 -340 -40 -340 {lab=pb2}
N 20 -370 20 -400 {lab=VDD}
N 20 -340 80 -340 {lab=VDD}
N 20 -310 20 -270 {lab=st}
N 20 -270 20 -250 {lab=st}
N 20 -250 20 -230 {lab=st}
N 20 -270 120 -270 {lab=st}
N 120 -270 220 -270 {lab=st}
N 20 -200 60 -200 {lab=st}
N 60 -200 60 -250 {lab=st}
N 60 -250 20 -250 {lab=st}
N 20 -30 20 0 {lab=VSS}
N -20 -60 -40 -60 {lab=VSS}
N -20 -200 -40 -200 {lab=mid}
N -40 -200 -40 -150 {lab=mid}
N -40 -150 20 -150 {lab=mid}
N 20 -170 20 -150 {lab=mid}
N 20 -150 20 -130 {lab=mid}
N 20 -130 20 -110 {lab=mid}
N 20 -110 20 -90 {lab=mid}
N 20 -60 60 -60 {lab=mid}
N 60 -60 60 -110 {lab=mid}
N 60 -110 20 -110 {lab=mid}
N 20 -130 -60 -130 {lab=mid}
N -60 -130 -140 -130 {lab=mid}
N 220 -270 500 -270 {lab=st}
N 500 -230 480 -230 {lab=vbe}
N 700 -270 720 -270 {lab=pb2}
N 600 -330 600 -360 {lab=VDD}
N 560 -170 560 -140 {lab=VSS}
N 640 -170 640 -140 {lab=ng}
N 1150 -270 1150 -300 {lab=pb2}
N 1150 -210 1150 -180 {lab=VDD}
C {devices/iopin.sym} -600 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -340 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 -300 0 0 {name=p3 lab=ng}
C {devices/ipin.sym} -560 -260 0 0 {name=p4 lab=vbe}
C {devices/opin.sym} -600 -220 0 0 {name=p5 lab=pb2}
C {devices/opin.sym} -600 -180 0 0 {name=p6 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=M11[1:0]
l=2u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -340 0 0 {name=l7 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 20 -400 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -340 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M9[1:0]
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 1 0 {name=l10 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M8[1:0]
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 0 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -130 0 0 {name=l13 sig_type=std_logic lab=mid}
C {amp2.sym} 600 -250 0 0 {name=Xa2}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l14 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 720 -270 2 0 {name=l15 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 600 -360 1 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -140 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -140 3 0 {name=l18 sig_type=std_logic lab=ng}
C {sg13g2_pr/cap_cmim.sym} 1150 -240 0 0 {name=Cc
w=44u
l=44u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 1150 -300 1 0 {name=l19 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 1150 -180 3 0 {name=l20 sig_type=std_logic lab=VDD}
T {Wire loads CW*: 0.1 fF per um of route estimated from the floor plan (scripts/wireload.tcl)} 1450 -480 0 0 0.3 0.3 {}
C {devices/capa.sym} 1450 -400 0 0 {name=CWVDD m=1 value=7.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1450 -430 0 0 {name=lw0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1450 -370 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1570 -400 0 0 {name=CWpb2 m=1 value=7.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1570 -430 0 0 {name=lw1a sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 1570 -370 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1690 -400 0 0 {name=CWst m=1 value=5.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1690 -430 0 0 {name=lw2a sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1690 -370 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1810 -400 0 0 {name=CWmid m=1 value=3.0f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1810 -430 0 0 {name=lw3a sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1810 -370 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1930 -400 0 0 {name=CWng m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1930 -430 0 0 {name=lw4a sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1930 -370 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2050 -400 0 0 {name=CWvbe m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2050 -430 0 0 {name=lw5a sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 2050 -370 0 0 {name=lw5b sig_type=std_logic lab=VSS}
