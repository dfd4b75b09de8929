*------------------------------------------------------------------------------
* vref.spice - top of murex-vref, hand-written
*------------------------------------------------------------------------------
* ports    VDD VSS VREF TP, trim t0..t4 (test port's trim[4:0]), mux enables
*          en1..en5 (test port's en[5:1])
* mux      en1 v3p and en5 vref: one tap on VREF (V3 = VREF - x); en2 v3n (x),
*          en3 mid, en4 vbe
* ammeters 0 V sources for the benches' working-state checks (R4):
*          vcore core supply current, i(v.xd.vcore) for instance xd
*          vsu   start-up injection into ng
*          vsp   start-up pull-down of pg
.subckt vref VDD VSS VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5
* ---- Leaves and ammeters ------------------------------------------------------
vcore VDD  vddc 0
vsu   ngsu ng   0
vsp   pg   pgsu 0
xsu   VDD VSS pgsu ngsu startup
xpt   vddc VSS pg ng vbe ptat
xhv   VDD VSS ng vbe pb2 mid halfvbe
xos   VDD VSS pg pb2 vbe t0 t1 t2 t3 t4 VREF x outstage
xmx   VDD VSS VREF x mid vbe en1 en2 en3 en4 en5 TP testmux
* ---- Wire loads --------------------------------------------------------------
* The rule of the leaves (scripts/wireload.tcl): 0.1 fF per um of route, here
* from the macro's floor plan: ptat left, startup beside it, halfvbe and
* outstage right of it, testmux at the pin TP, the test port below.
*     net    route, um
CWpg  pg   VSS 18f    $ 180: ptat to outstage and startup
CWng  ng   VSS 13f    $ 130: ptat to halfvbe and startup
CWvbe vbe  VSS 25f    $ 250: ptat to halfvbe, outstage, testmux
CWpb2 pb2  VSS 6f     $  60: halfvbe to outstage
CWmid mid  VSS 12f    $ 120: halfvbe to testmux
CWx   x    VSS 8f     $  80: outstage to testmux
CWvr  VREF VSS 13f    $ 130: outstage to testmux and the macro pin
CWtp  TP   VSS 4f     $  40: testmux to the pin
CWt0  t0   VSS 15f    $ 150: test port to outstage, each trim bit
CWt1  t1   VSS 15f
CWt2  t2   VSS 15f
CWt3  t3   VSS 15f
CWt4  t4   VSS 15f
CWe1  en1  VSS 10f    $ 100: test port to testmux, each enable
CWe2  en2  VSS 10f
CWe3  en3  VSS 10f
CWe4  en4  VSS 10f
CWe5  en5  VSS 10f
.ends
