*------------------------------------------------------------------------------
* hints.inc - operating-point hints for the macro as instance xd
*------------------------------------------------------------------------------
* Newton from all nodes at 0 V fails at slow_cold, and the AC, noise and
* sweep benches turn the transient fallback off before their checked op
* (Design condition 13), so their ops must converge by Newton or stepping:
* hints at the working point of ss, -20 C, 1.08 V, gates and drains near VDD
* relative to it. A hint only: every bench still checks the working state.
* Start-up: k near VDD (sense off) and its pull-down stack in proportion;
* without them Newton failed at the ss process at 27 C and in mismatch
* samples at typ (psrr), since k from 0 V turns the injection full on.
* amp1's inner nets twice: the schematic's names (xa1.tail) and the drawn
* core's extraction, which flattens them (xa1_tail); ngspice ignores, with a
* warning, the hint whose node the netlist lacks (a number only: an expression
* on a missing node is an error, failure notes 2.8).
* TP: between the mux sources' levels; without it Newton and the stepping
* failed at slow_cold with mid on the pin (loop bench).
* Hazard: ngspice takes a .nodeset as the t = 0 state of a `tran ... uic`, so
* these hints live here, not in the cells, and no deck that includes them
* runs a transient with uic (the startup bench starts from a DC solution at
* VDD = 0 instead).
.nodeset v(xd.ng)=0.28            v(xd.pg)={vdd-0.61}      v(xd.vbe)=0.64
+ v(VREF)=0.605                   v(xd.x)=0.361            v(xd.mid)=0.32
+ v(xd.pb2)={vdd-0.32}
+ v(xd.xpt.e1)=0.686              v(xd.xpt.v1)=0.22        v(xd.xpt.v2)=0.22
+ v(xd.xpt.nd)=0.26              v(xd.xpt.y)=0.42
+ v(xd.xpt.dr)={vdd-0.12}         v(xd.xpt.da)={vdd-0.12}  v(xd.xpt.db)={vdd-0.12}
+ v(xd.xpt.xa1.tail)=0.65         v(xd.xpt.xa1.dn)=0.307
+ v(xd.xpt.xa1_tail)=0.65         v(xd.xpt.xa1_dn)=0.307
+ v(xd.xhv.st)=0.64               v(xd.xhv.xa2.tail)=0.40  v(xd.xhv.xa2.dn)={vdd-0.33}
+ v(xd.xos.s)=0.85                v(xd.xos.d5)=0.16        v(xd.xos.n4)=0.33
+ v(xd.xos.pt)={vdd-0.365}        v(xd.xos.mbc)={vdd-0.18} v(xd.xos.nb2)=0.58
+ v(xd.xos.nb)=0.29               v(xd.xos.nbc)=0.29
+ v(xd.ngsu)=0.28                 v(xd.pgsu)={vdd-0.61}
+ v(xd.xsu.k)={vdd-0.004}         v(xd.xsu.d[6])={0.514*vdd}
+ v(xd.xsu.d[5])={0.404*vdd}      v(xd.xsu.d[4])={0.319*vdd}
+ v(xd.xsu.d[3])={0.246*vdd}      v(xd.xsu.d[2])={0.180*vdd}
+ v(xd.xsu.d[1])={0.118*vdd}      v(xd.xsu.d[0])={0.059*vdd}
+ v(TP)=0.45
