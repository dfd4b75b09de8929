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

## Line sensitivity of the mirrors, the reference branch and amp2 (second round)
- Seen (line and psrr benches at the three corners, 2026-12-25): line sensitivity 3.79 mV/V at typ, 6.75 at slow_cold, 8.30 at fast_hot (line bench);
  PSRR at 100 Hz 49.4 / 28.3 / 43.3 dB. Per volt at typ: VREF 3.8 mV, x 1.34 mV, vbe 1.15 mV,
  amp2's error st - vbe 2.2 mV, I3 4.0 %, I6 3.0 %.
- Causes: (1) the PMOS mirror outputs MPA, MPB, M3, M6c follow VDD with their VSD while the
  diode MPR does not; (2) the reference branch: MNC (NMOS, gm/gds about 40) let r move
  20 mV/V, and the sinks, in triode at 120 C (v1 about 0.14 V), turned that into 1.5 to 3 %/V
  of I_P; both moved I_P against 2 I_N, and Q1, Q2 carry I_P - I_N, so vbe doubled it;
  (3) at slow_cold, 1.08 V, M3 keeps 0.17 V (s = 0.90 V, above the 0.85 V of design condition
  4), so I3 moved 10 to 14 %/V, and V3 = VSG4(I3 - I6) - VSG5(I6) follows I3 with M4 in
  moderate inversion (I/gm 83 mV against 35 mV for M5); (4) amp2: M11 (1u/4u) and its loads
  had different VSG (56 mV at typ, 175 mV at fast_hot), the 2u/2u pair's drains differed by
  that, and its gds/Id of 75 %/V turned it into 2 to 7 mV of offset that moved 2 to 6 mV/V.
- Attempts (line at typ / slow_cold / fast_hot, mV/V; box TC at typ, code 12):
  1. amp2 pair 4u/16u, loads 1u/8u: 2.96 / 6.48 / 6.65; TC 52 ppm/C (the old offset had
     bent the curve the right way). Not enough alone.
  2. + output compensation (Mq gate on x, I_sub subtracted at nd): 1.39 / 1.08 / 6.06.
  3. + self-cascodes MPRc, MPAc, MPBc, MNC 4u/16u: 0.80 / 0.97 / 3.08, TC about 30.
  4. MNC regulated by an NMOS booster (gate r): 0.32 / 0.16 / 2.4, but r no longer followed
     v1 over temperature: VREF rose 8.5 mV above 80 C, TC 101 ppm/C. Rejected.
  5. a PMOS booster referenced to e1: TC 14, but a false state (VREF 0.37 V, core 0.14 uA,
     start-up on) and no operating point at slow_cold. Rejected.
  6. a differential booster (r against v1): TC 42, operating point only from the transient
     fallback at slow_cold, DC sweep failed there. Rejected.
  7. wider sinks (16u/16u): core current doubled. Rejected. A 4x wider mirror: worse at typ
     and fast_hot (0.64, 1.77). Rejected.
  8. kept: MNC under a second cascode MNCt (both gates on e1), M3c, M6cc, amp2 loads and M11,
     M10 in weak inversion: 0.12 / 0.52 / 1.28. Then PSRR at slow_cold was 46.2 dB (the
     compensation too strong where M3 runs out of headroom): I_sub 2.4u -> 2.1u, re-centred
     M4 4.0u -> 3.7u, Mq 2.1u; and pm_amp2 46 deg: pair 2u/16u, Cc 28u x 28u.
- Fix (kept): 0.19 / 0.16 / 1.29 mV/V; PSRR 74.4 / 62.5 / 58.9 dB; box TC 16.4 ppm/C at typ,
  code 12; target 608.3 mV (was 605.7); supply 6.34 uA (was 5.97); pm_amp1 65, pm_amp2 63.5 deg.
- Open: I3 at slow_cold, 1.08 V, still moves 9 %/V; the compensation depends on q = s within
  about 1.5 mV there (a 3 mV offset of Mq against M4 takes the slow_cold PSRR from 62 to 44 dB,
  the line stays under 0.92 mV/V). fast_hot line (1.29) is M4 in strong inversion at 120 C,
  which needs 3.3 times I3's change in I6 against 2.25 at typ.

## Operating point not found by Newton at the slow corners
- Seen (lead's .op runs of 2026-12-25 and the trim and target benches): at the ss process,
  27 C, gmin and source stepping often failed and ngspice's transient fallback took over; at
  slow_cold (-20 C, 1.08 V) every .op came from the fallback, and one trim probe failed outright.
- Cause: a poorly conditioned start for Newton: all nodes at 0 V is far from the working point
  of the PTAT loop and its two cascoded mirrors.
- Fix: .nodeset hints at the working point in the top (cells/vref.spice), the gates pg and pb2
  relative to VDD; a hint only, every bench still checks the working state. A supply ramp in
  the fallback was tried and dropped: ngspice 45 then left VDD at 0 V after a fallback.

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
- After the line-sensitivity round, the sign-off run of commit 6260f8b (30 samples, all the kit's
  mismatch) gave an untrimmed spread of mean +- 3 sigma = -40.7 / +41.4 mV from the target, and
  5 of 30 samples more than 3 mV off after trim.
- Status: open. The npn array (10 % Is sigma a unit) dominates; the next step is more units in
  Q1 at the same current density (Q1 = 2 or 3 units, N = 8) with the core scaled, which the
  drawn core's array must then hold. Listed in signoff/pending.

## TC at fast_hot (open)
- Seen: after a 27 C trim the box TC at fast_hot (ff, bcs, 1.32 V) is 216 ppm/C (tc bench,
  2026-12-25; 253 ppm/C before the line-sensitivity round): VREF falls from about 606 mV at
  27 C to about 584 mV at 120 C, from about 60 C upwards, while typ and slow_cold stay within
  their limit.
- Cause: not analysed yet. Candidates, none confirmed by a run: the core sinks leaving
  saturation as V1 falls at the ff process, leakage at 120 C into the nA-level nodes, amp1's
  input pair at its lowest common mode.
- Status: open, listed in signoff/pending; the corners are closed in the next issue.
