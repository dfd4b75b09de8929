# Design failures met, with cause and fix

Each entry: what failed, in which run, why, and what changed. Runs are the designers' own
ngspice runs of the reference netlists at the typical corner unless named.

## Start-up latched at slow_cold with injection into pg only
- Seen: the first start-up injected current only by pulling the mirror gate pg down. At ss,
  -20 C, 1.08 V the core stayed in a half-started state once the injection switched off.
- Cause: pulling pg alone fed the mirrors, but the sinks MN1, MN2 and MNR on ng stayed off, so
  amp1 had no current path that leads it to the working point.
- Fix: the start-up injects into both ng (NMOS follower MJ) and pg (MK). The start-up cell
  therefore has the port ng in addition to the architecture's pg. It started at every corner tried.

## Trim switches in the drain path of the M5 segments
- Seen: NMOS switches in series with each segment's drain gave line sensitivity and TC errors
  that changed with the code.
- Cause: each switch's on-resistance and leakage sat in the M5 current path and moved with
  supply and temperature.
- Fix: the segments are switched at the gate: an NMOS ties the segment's gate to VREF (on, in
  parallel with the M5 diode), a PMOS ties it to the source node s (off). No switch carries
  current.

## Line sensitivity of the PTAT reference branch
- Seen: about 29 mV/V of line sensitivity with the reference branch's sink MNR directly under
  the mirror diode.
- Cause: MNR's drain sat at the mirror gate pg, which follows VDD; its output conductance turned
  supply into core current.
- Fix: the NMOS cascode MNC (gate e1) between pg and MNR; line sensitivity fell to about
  3.4 mV/V.

## Hot droop of VREF from triode sinks and amp1 offset
- Seen: VREF fell by a few mV above about 90 C.
- Cause: V1 = VBE1 - VSG1 falls about 1 mV/C, so the sinks MN1 and MN2 approach their saturation
  voltage at 120 C; amp1's systematic offset grew with temperature.
- Fix: K = 3 with M1 6u/4u keeps V1 at 0.14 to 0.24 V; amp1's NMOS loads made long.

## Untrimmed mismatch spread larger than the trim span (open)
- Seen: 20 fixed-seed mismatch samples at typ gave an untrimmed VREF sigma of 20.1 mV against a
  trim span of about +-15 mV around the nominal code (second review of the plan, case 1).
- Cause: the PTAT excess voltage VT ln N - n VT ln K is only about 0.75 VT, so any offset in the
  loop (npn Is, the sinks, amp1) moves the core current strongly, and V3 with M4 in moderate
  inversion follows the current.
- Attempts, all at typ: (1) sinks MN1, MN2, MNR 1u/4u to 4u/16u: 14.0 mV sigma (20 samples);
  group runs with only one group mismatched gave npn 9.5, amp1 7.0, sinks 3.7, M1/M2 2.1,
  output stage 2.2, stack 0.5 mV. (2) N = 24 to enlarge the excess: 6.2 mV sigma, but V1 fell to
  about 0.08 V at 120 C and the box TC rose to 107 to 468 ppm/C with K = 3 or 4; rejected.
  (3) amp1 pair 8u/8u, loads 2u/16u: 11.4 mV sigma (24 samples), amp1 group 3.6 mV.
- Status: open. The npn array (10 % Is sigma a unit) dominates; the next step is more units in
  Q1 at the same current density (Q1 = 2 or 3 units, N = 8) with the core scaled, which the
  drawn core's array must then hold. Listed in signoff/pending.
