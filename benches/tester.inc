* ------------------------------------------------------------------------------------------
* tester: the production tester's constants
* ------------------------------------------------------------------------------------------
* read by    testmode bench, scripts/trim.tcl
* c_tester   tester's load on the test pin TP
* t_wait     wait after a change of mux source, before the tester reads TP
* t_wait is at least five times the worst recovery of the testmode bench (Architecture, Test
* port). Worst at 27 C: 55.5 us, ss, 1.08 V, x selected with the pin precharged to 0 V; at
* -20 C the same case takes 77 us. The recovery is the output stage's, not the switch's (the
* first-cut mux gave 55.6 and 76.9 us). 400 us covers -20 C five times and leaves margin for
* the output stage in rework; twelve reads of a trim wait under 5 ms.
.param c_tester = 10p
.param t_wait   = 400u
