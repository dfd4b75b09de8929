* murex-vref: the production tester's constants, shared by the testmode bench and the
* trim procedure (scripts/trim.tcl reads t_wait from this file).
* c_tester  load of the tester on the test pin TP
* t_wait    wait after a change of mux source before the tester reads TP; at least five
*           times the worst recovery that the testmode bench measures (Architecture, Test port):
*           59.2 us at typ, pin precharged to VDD and dumped onto VREF (testmode bench, stand-in
*           runs of 2026-12-25), so 300 us
.param c_tester=10p
.param t_wait=300u
