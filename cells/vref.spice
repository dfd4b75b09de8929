* vref: top of murex-vref (hand-written): the five leaf cells and three ammeters.
* Ports: VDD VSS VREF TP, trim bits t0..t4 (from the test port's trim[4:0]),
* mux enables en1..en5 (from the test port's en[5:1]).
* en1 v3p (the VREF net at M5), en2 v3n (node x), en3 mid, en4 vbe, en5 vref (Architecture,
* Blocks and ports: V3 = V(VREF) - V(x)).
* The 0 V sources are ammeters for the benches' working-state checks (R4):
*   vcore  supply current of the PTAT core, i(v.xd.vcore) in a deck whose instance is xd
*   vsu    start-up injection into ng
*   vsp    start-up pull-down of pg
.subckt vref VDD VSS VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5
vcore VDD vddc 0
vsu ngsu ng 0
vsp pg pgsu 0
xsu VDD VSS pgsu ngsu startup
xpt vddc VSS pg ng vbe ptat
xhv VDD VSS ng vbe pb2 mid halfvbe
xos VDD VSS pg pb2 vbe t0 t1 t2 t3 t4 VREF x outstage
xmx VDD VSS VREF x mid vbe en1 en2 en3 en4 en5 TP testmux
* ---- Operating-point hints ---------------------------------------------------
* Newton from all nodes at 0 V fails at slow_cold, and the benches turn the
* transient fallback off after their checked op (Design condition 13), so
* every op must converge by Newton: hints at the working point of ss, -20 C,
* 1.08 V (gates and drains near VDD relative to it). A hint only: every bench
* still checks the working state; the startup bench (uic) ignores them.
.nodeset v(ng)=0.28       v(pg)={vdd-0.61}   v(vbe)=0.64        v(VREF)=0.605
+ v(x)=0.361              v(mid)=0.32        v(pb2)={vdd-0.32}
+ v(xpt.e1)=0.686         v(xpt.v1)=0.22     v(xpt.v2)=0.22     v(xpt.r)=0.273
+ v(xpt.y)=0.42           v(xpt.dr)={vdd-0.12} v(xpt.da)={vdd-0.12} v(xpt.db)={vdd-0.12}
+ v(xpt.xa1.tail)={vdd-0.43} v(xpt.xa1.dn)=0.307
+ v(xhv.st)=0.64          v(xhv.xa2.tail)=0.354 v(xhv.xa2.dn)={vdd-0.33}
+ v(xos.s)={vdd-0.19}     v(xos.nd)=0.30     v(xos.q)={vdd-0.19} v(xos.d3)={vdd-0.15}
+ v(xsu.sn)=0.1
.ends
