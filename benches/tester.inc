*------------------------------------------------------------------------------
* tester.inc - production tester constants of murex-vref
*------------------------------------------------------------------------------
* Read by the decks (.include) and by scripts/trim.tcl (the same lines).
*
* trim_target   V, zero-slope VREF of the typical schematic at 27 C: the
*               target bench's figure, fixed here once (one 27 C trim sets
*               level and slope); target bench at typ, ops by Newton
*               (output stage of I4/3, M5 320u): 591.68 mV at code 12.76;
*               591.80 mV at code 11.86 with M1, M2 as the drawn 6u units;
*               592.11 mV at code 12.13 with the reference current copied
*               from M1 (MR1, MNd, MNP), M4 14.6u and M5 six units;
*               593.62 mV at code 12.26 with M7 sixteen units on eight M10,
*               M4 17.5u, M5 four 37.6u and segment units 8.56u;
*               593.95 mV at code 12.18 with the sinks 6u/26u, MNd and
*               MNP 2u/12u, amp1's pair 24u/8u and loads 4.4u/32u
* code_nominal  trim code of blank fuses; must equal NOMINAL of the test
*               port's RTL (scripts/trim.tcl stops if they differ)
* c_tester      tester load on the test pin TP
* t_wait        wait after a change of mux source, before the read: at
*               least five times the worst recovery of the testmode bench
*               (Architecture, Test port); worst 140.5 us at the crossing
*               of ss MOS with bcs cap and hbt, -20 C, 1.08 V (testmode
*               bench by scripts/crossings.sh, commit 89e6847; 160 us on
*               commit cd7b4ba); the recovery is the output stage's, not
*               the switch's
.param trim_target  = 0.5940
.param code_nominal = 12
.param c_tester     = 10p
.param t_wait       = 800u
