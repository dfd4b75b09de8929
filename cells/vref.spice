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
xmx VDD VSS VREF x mid vbe VREF en1 en2 en3 en4 en5 TP testmux
* Convergence aid: the working point, roughly (values of the ss process at -20 C, 1.08 V;
* the mirror gates pg and pb2 follow VDD). Newton from scratch failed at slow_cold (gmin and
* source stepping failed, the transient fallback took over) and often at ss 27 C; with these
* hints the .op converged directly at typ, slow_cold and fast_hot. A hint only: every bench
* still checks the working state, and the startup bench (uic) ignores it.
.nodeset v(ng)=0.31 v(pg)={vdd-0.59} v(vbe)=0.67 v(VREF)=0.616 v(x)=0.38 v(mid)=0.336
+ v(pb2)={vdd-0.456} v(xpt.e1)=0.717 v(xpt.v1)=0.25 v(xpt.v2)=0.25 v(xos.s)=0.89 v(xos.d5)=0.16 v(xos.n4)=0.30
.ends
