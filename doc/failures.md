# murex-vref: design failures

Each failure met in the design: what was seen and in which run, its cause, and the fix. Runs are
the designers' ngspice runs of the schematic netlists (wire loads included from the corners'
issue on), at the typical corner unless named. Section 1 holds the circuit's failures in the
order met; section 2 the simulator's hazards; section 3 the rows still open, each with its
attempts; section 4 the layout's. From commit 58aba79 on, ptat is the drawn core's extraction.

## 1. Circuit

### 1.1 Start-up latched at slow_cold with injection into pg only
- Seen: the first start-up injected current only by pulling the mirror gate pg down. At ss,
  -20 C, 1.08 V the core stayed half-started once the injection switched off.
- Cause: pulling pg alone fed the mirrors, but the sinks on ng stayed off, so amp1 had no
  current path that leads it to the working point.
- Fix: the start-up injects into both ng (MJ) and pg (MK); the start-up cell has the port ng
  beside the architecture's pg.

### 1.2 Trim switches in the drain path of the M5 segments
- Seen: NMOS switches in series with each segment's drain gave line sensitivity and TC errors
  that changed with the code.
- Cause: each switch's on-resistance and leakage sat in the M5 current path.
- Fix: the segments are switched at the gate: SNk ties the gate to VREF (on), SPk to VDD (off).
  No switch carries the segment's current.

### 1.3 Line sensitivity of the PTAT reference branch
- Seen: about 29 mV/V with the reference branch's sink directly under the mirror diode.
- Cause: the sink's drain sat at pg, which follows VDD; its output conductance turned supply
  into core current.
- Fix: the NMOS cascode MNC (gate e1) between the diode and the sinks; about 3.4 mV/V.

### 1.4 Line sensitivity of the mirrors, the reference branch and amp2
- Seen (line and psrr benches at the three corners, before commit 6260f8b): 3.79 / 6.75 / 8.30
  mV/V at typ / slow_cold / fast_hot; PSRR at 100 Hz 49.4 / 28.3 / 43.3 dB.
- Causes: the PMOS mirror outputs followed VDD with their VSD while the diode did not; MNC's
  gm/gds of about 40 let node r move 20 mV/V; M3 ran out of headroom at slow_cold; amp2's load
  pair had unequal VSG and a 75 %/V gds/Id.
- Attempts: (1) amp2 pair 4u/16u: 2.96 / 6.48 / 6.65. (2) output compensation (Mq): 1.39 /
  1.08 / 6.06. (3) self-cascoded mirrors: 0.80 / 0.97 / 3.08. (4) an NMOS booster on MNC: TC
  101 ppm/C, rejected. (5) a PMOS booster: a false state at slow_cold, rejected. (6) a
  differential booster: DC sweep failed at slow_cold, rejected. (7) wider sinks or mirror:
  current doubled or worse, rejected. (8) kept: a second cascode MNCt, cascoded M3 and M6,
  amp2 and its bias in weak inversion.
- Fix: 0.19 / 0.16 / 1.29 mV/V and PSRR 74.4 / 62.5 / 58.9 dB (`signoff run` on commit
  6260f8b). The output stage of 1.6 replaced Mq and the cascodes of M3 and M6.

### 1.5 Hot droop of VREF from triode sinks
- Seen: VREF fell a few mV above about 90 C in the first cut; the review of the first cut
  measured V1 = 0.110 V at ss, 120 C, 1.08 V, with the sinks 0.10 V inside triode.
- Cause: V1 = VBE1 - VSG1 falls about 1 mV/C, so the sinks on v1 and v2 reach their saturation
  voltage when hot.
- Fix of the first cut: K = 3 and a long M1; not enough (section 3.3).

### 1.6 M5 out of weak-inversion saturation when hot (review of the first cut, F1)
- Seen: at ff, 1.32 V, code 25, VSG5 = VSD5 fell from 133 mV at 27 C to 35 mV at 115 C; the
  box TC after trim was 216 ppm/C at fast_hot.
- Cause: M5 was a diode at VREF, so its drain-source voltage was its VSG; below 4 UT its
  current falls by 1 - exp(-VSD/UT) and V3 loses its slope.
- Fix (commit 96141a3): M5's drain folded to d5, held near 0.2 V by M6 (sink I4/5) and MC
  (gate n4), so VSD5 = VSG5 + VREF - d5. The headroom bench prints VSD5 - 4 UT (hr_m5_mv).

### 1.7 No window for node s: M3 short at slow_cold (F2)
- Seen: s = 0.906 V at ss, -20 C, 1.08 V left M3 and its cascode 0.174 V; PSRR 31.9 dB in one
  of 30 samples at slow_cold.
- Cause: VSG5 moves about 0.26 V over the corners against a window of about 0.12 V.
- Fix (commits 96141a3, cce73a3, f28364a): with the fold, s = VREF + VSG5 sits lower; M3 is a
  weak-inversion mirror (4 x 64u/4u) of a pg copy without a cascode, its reference cascoded
  (MBc, MNA2, MNBc) so the copy does not follow VDD; M4 sinks into NMOS diodes, so I5 = I4/5 -
  I_MP follows I4.

### 1.8 Start-up on in slow, cold parts at high supply (F4)
- Seen: startup bench at ss, -20 C, 1.32 V, 30 samples: 195 nA still pulling pg in sample 6,
  VREF +18 mV.
- Cause: a pull-up that followed VDD against a sink resting on ng (0.30 V there).
- Fix (commit 5a7c726): the sense compares a pg copy (MS, about two branch currents) with a
  weak pull-down (MD, eight 0.15u/40u in series); margin 18 nominal, 13.1 worst of 30 samples at
  ss, -20 C, 1.32 V (that commit's own runs).

### 1.9 Test mux leakage into VREF when hot (F5)
- Seen: ff, 120 C, 1.32 V, TP held at 0 V: VREF -6.3 mV, from two 1u/0.3u NMOS on the VREF net
  leaking 20 nA each.
- Fix (commit 36e9b6b): one tap on VREF, a T-switch whose middle node is pulled to a rail while
  off; the trim bench and testmode hold TP at 0 V and at VDD as well as floating. The trim
  switches' PMOS SPk were then made 0.15u/1u (commit f28364a) against their own off-leakage
  into VREF through the segments' gates.

### 1.10 Zero-slope code below code 0 after MP was widened
- Seen (target bench at typ, commit f28364a): VREF 610.2 to 635.0 mV over codes 0 to 24, slope
  +6.7 uV/K at code 0 and +43.5 uV/K at code 8: no code reached zero slope.
- Cause: MP 1u/32u to 2u/32u (for line) cut I5 = I4/5 - I_MP to about a third of I6, so V3 =
  VSG4 - VSG5 rose by about 25 mV at every code.
- Fix (commit 6d9c7ab): M4 9.5u/10u to 12u/10u. A scan of M4's width at code 12 (hand decks on
  the target bench's typ deck, 26 and 28 C): 11.5u gives zero slope near code 10.5, 12u near
  code 13.4 (VREF about 606.0 mV), 12.5u past code 16, 14u past code 24.

### 1.11 Output resistance twice its budget, slow test-mode recovery (review OS2, OS3)
- Seen (output-stage review, hand decks; rout bench in the sign-off run of commit 3b8c61a):
  rout 439 to 517 kOhm against 150 to 250 kOhm; test-mode recovery up to 160 us at the ss-bcs
  crossing, with only I5 (68 nA) pulling VREF down.
- Cause: MP 2u/32u took 0.15 of I6's 0.21 uA, so I5 was 0.29 to 0.35 of I6.
- Attempts (hand decks at typ, code 12): MD 4 units: 297 kOhm, line 0.73 mV/V, VREF -19 mV;
  MD 3 units: 201 kOhm, line 0.90 mV/V, VREF -39 mV; MP 1u/32u: 284 kOhm, line 1.09 mV/V.
- Fix (kept): M6 sinks I4/3 (three MD units), I5 about 0.18 uA; V3 re-centred with M5 ten
  32u/0.5u (Wu/W0 kept at 0.047), M4 18u/10u and M7 L 0.35u: rout 195 / 205 / 204 kOhm at typ
  / slow_cold / fast_hot, zero-slope code 12.76 (591.7 mV), recovery 92 us at slow_cold
  (helper's runs of `signoff sim`, --samples 0). The tester's wait is 800 us.

## 2. Simulator hazards

### 2.1 Newton never ran
- Seen: every operating point, at every corner, went to gmin or source stepping, and at the ss
  process to the transient fallback; with the fallback off before an AC run, psrr, rout, loop
  and tc printed no figure at typ and slow_cold (output-stage review, OS5), and the tc sweep's
  first point landed in false states (VREF 0.72 V with the core at 21 uA; VREF 0.24 V with the
  start-up on). Even one diode-connected NMOS on a current source needed gmin stepping.
- Cause: the fallback line `optran 0 1 1 ...`: optran's first flag is the first Newton
  iteration, and 0 turns it off, so every op began with gmin stepping.
- Tried first: rshunt = 1e13 (converged more often, but failed where Newton alone converges),
  vntol = 1e-5 (6.6 uV off at slow_cold), more steps, other gmin.
- Fix: `optran 1 1 1 100n 200u 0` in the tool's start-up lines and `optran 1 1 1 0 0 0` before
  each AC, noise and sweep bench's checked op. Newton then converges from the hints at typ
  and slow_cold; the fallback's 200 us transient had left VREF 22 uV short of the DC solution
  at slow_cold.

### 2.2 A supply ramp in the fallback holds later ops at VDD = 0
- Seen twice: in the corners' first issue, and again in the target bench on commit f28364a,
  where the probes at 26 and 28 C after a fallback at code 12 read VDD = 0 V.
- Cause: with optran's supramp set, every later op of the same ngspice run held the sources at
  their t = 0 value until a reset; `optran ... 0` afterwards does not clear it.
- Fix: the fallback runs without a ramp; the trim procedure checks VDD and the temperature of
  every record. Without the ramp, the startup bench's reference .op at -20 C stopped on NaN
  with the supply as a flat PWL; its supply now has a DC value for the .op.

### 2.3 A .nodeset is the t = 0 state of a uic transient
- Seen: with the hints in the top, the startup bench (tran uic) started from the working point
  and read a settled reference at once.
- Fix (commit 3b3c09b): the hints live in benches/hints.inc, which no deck with a uic transient
  includes; the startup bench starts from the DC solution at VDD = 0.

### 2.4 The loop bench read margins from unchecked ops (F6)
- Seen: at slow_cold, mux on x, amp2's Z_dead run fell back to the transient with its inputs held
  by 1 F: T0 7.1 dB, margin 95.7 deg.
- Fix (commit a653939, moved since): the benches turn the transient fallback off before
  their checked op (`optran 1 1 1 0 0 0`), so every later analysis solves its own op by the
  same steps from the same hints and reaches the same state, or stops with no figure.

### 2.5 A supply sweep drifted off the solution
- Seen (sign-off run of commit c19af28): line_mismatch read 21.7 mV/V in sample 26 at typ. Its
  sweep from 1.08 to 1.32 V, begun at the fallback's solution, rose 4.2 mV by 1.32 V, in a
  wave; a 2 ms supply-ramp transient of the same sample moved VREF 0.11 mV from 1.08 to
  1.26 V, and the fallback's start agreed with Newton's within 9 uV.
- Cause: the dc sweep's continuation left the solution; the start was right.
- Fix (commit 05ecfcd): the line bench sweeps from the corner's supply, where the hints hold,
  up to 1.32 V and down to 1.08 V, with the fallback off; sample 26 now reads 0.56 mV/V.

### 2.6 Newton failed on the drawn core
- Seen (first sign-off run with the extraction in the macro, working tree before commit
  58aba79): the sim bench at typ ended in 'timestep too small' after 4 minutes; psrr printed
  no figure at typ. With the edits below, psrr_mismatch still printed none in sample 19 at typ
  (all three solvers failed with the fallback off).
- Cause: Magic's extraction keeps the 38 dummies, four terminals on VSS, and has no `selft=0`
  on the npn13G2 units (the schematic's value). Either stopped Newton: with both mended, the
  macro's op converged from the hints at typ. Sample 19 is another circuit under the drawn
  core, since the extraction's device names draw the mismatch in another order.
- Fix: scripts/pex.tcl drops the shorted dummies and sets `selft=0` on each unit (doc/layout.md,
  section 5). psrr, rout and noise take a first op with the fallback allowed, then turn it off
  and take the checked op by Newton from that solution: sample 19 reads 65.1 dB, and every
  later analysis still stops with no figure if it falls back (Design condition 13).

### 2.7 d_cosim lost its image, and an altered PWL skipped its edges
- Seen (the test port's helper runs of the trim bench, before commit 29549a2): the port's
  outputs stayed at 0, with 'Unable to open input file'; later, after `alter` of a tester PWL,
  edges between the old and the new corners were stepped over.
- Cause: ngspice lowercases the whole `.model` line, the path in d_cosim's sim_args among it;
  and after `alter` of a PWL it keeps the breakpoint it had already scheduled.
- Fix: the deck names the Icarus image relative to the run's folder, in lower case; the tester's
  PWLs keep every corner at fixed times and `alter` changes only their levels.

### 2.8 A hint with an expression on a missing node stops ngspice
- Seen (the model's helper, a core deck without the output stage): '.nodeset syntax error'.
- Cause: ngspice skips a .nodeset on a missing node only when its value is a number; an
  expression such as `{vdd-0.365}` on a missing node is a syntax error.
- Fix: the model bench's core deck keeps only the hints of the nodes it has; every deck that
  includes benches/hints.inc holds the whole macro.

## 3. Open

### 3.1 Untrimmed mismatch spread against the trim span (F3)
- Seen: first cut, `signoff run` on commit 6260f8b: mean +- 3 sigma of the untrimmed VREF
  -40.7 / +41.4 mV, 5 of 30 samples more than 3 mV off after trim; group runs: npn 9.5, amp1
  3.6, sinks 3.7, M1/M2 2.1, output 2.2, stack 0.5 mV sigma.
- Cause: the PTAT excess VT ln N - n VT ln K is small, so any offset in the loop moves the core
  current; npn13G2's Is (10 % sigma a unit) dominates.
- Attempts: (1) sinks 1u/4u to 4u/16u: 14.0 mV sigma. (2) N = 24: 6.2 mV sigma, but V1 about
  0.08 V at 120 C and box TC 107 to 468 ppm/C; rejected. (3) amp1 pair 8u/8u: 11.4 mV sigma.
  (4) Q1 of 4 units. (5) kept (commit 436370c): Q1 of 8 units against 64, I_P = 3 I_N, larger
  sinks, M1/M2 and amp1. (6) the output stage of section 1.11, whose M4 passes less of the
  core current's spread into V3: sigma of the untrimmed VREF 7.08 to 5.44 mV at typ, and all
  30 samples trim to within 3 mV. The budget, group by group, is in doc/mismatch.md.
- (7) This issue ("Every part at every corner"): the sinks 6u/26u, MNd and MNP 2u/12u, amp1's
  pair 24u/8u and loads 4.4u/32u, M7 at twice its current density (commits f3445e4, 5ee1a16).
  Group runs, schematic: all 4.67 / 4.08 / 5.65 mV at typ / slow_cold / fast_hot (5.17 / 4.60 /
  6.10 before; `tclsh scripts/mismatch.tcl --corner C --samples 30 all`). On the extracted core
  in the CI run of commit 5ee1a16: sigma 3.65 / 3.64 / 3.63 mV, mean +- 3 sigma at worst -14.09
  (fast_hot) and +14.01 mV (slow_cold); every part trims within 0.67 mV, and the span left
  beyond each part's error holds (row span_margin, mean less 3 sigma 6.78 / 4.84 / 4.14 mV),
  with the step at 1.87 / 1.83 / 1.91 mV.
- Analysis: npn13G2's Is is still the largest share (3.80 mV of 5.17 at typ before the
  resizes; its units were not changed). Its share shrinks only with more units: Q1 12 : Q2 96
  would take it to about 3.1 mV, a 13 x 12 array that takes the cell past its 120 um budget
  (about 126 um wide), and at the same current a lower VBE and V1, which the sinks' headroom
  when hot cannot spare (section 3.2).
- Status: untrimmed_mismatch stays on signoff/pending against its +-6 mV budget; tc_mismatch
  is section 3.6.

### 3.2 Sinks and amp2's tail short of saturation when hot
- Seen (headroom bench, commit 6d9c7ab): VDS - VDSsat of the core's sinks MN1, MN2 -72 mV at
  ff, 120 C and -146 mV at ss, 120 C, 1.08 V; amp2's tail -32 and -54 mV.
- Cause: V1 = VBE1 - VSG1 and amp2's tail node (vbe less the pair's VGS) both fall with
  temperature; V1 is 72 mV at ss, 120 C, 1.08 V and 134 mV at ff, 120 C, while PSP's VDSsat
  floors at about 4.2 UT (140 to 144 mV at 120 C) in weak inversion, so no sink size
  saturates there.
- Attempts on the sinks (hand decks on the schematic netlists, margins ff 120 C / ss 120 C
  1.08 V / ss -20 C / typ, mV): (1) sinks 32u/3.2u: a wrong state at every corner (v1 near
  4 mV, amp1's pair in triode). (2) sinks 10u/10u, 20u/5u, 15u/7u: ng falls 76 to 132 mV at
  typ, VREF +5 to +15 mV, and the hot corners settle at a high-current balance. (3) as (1)
  with amp1's pair 8u/4u: -86 / -98 / +127 / +91, ff 120 C still at a high-current balance.
  (4) one NMOS at the real current and VDS = V1, W/L 0.25 to 100: best -10 (ff) and -67 (ss).
  (5) M1, M2 with bulk on gate: V1 +22 to +61 mV but I_N doubles; at 8u/12u V1 only +6 to
  +15 mV hot. (6) shorter M1 at the same W/L: VSG moves 1 to 2 mV.
- Analysis: raising V1 by the 80 to 100 mV needed takes fewer Q1 units or more npn current per
  PMOS current, against the mismatch budget and the supply limit. MN1 and MN2 share one VDS,
  since amp1 holds v1 = v2, so their ratio holds in triode; node r follows v1 within +15 /
  -2.4 % of I_N. Box TC at fast_hot is 17.8 ppm/C (tc bench).
- Fix of amp2's tail (kept): pair 2u/16u to 8u/16u, margins +70 / +50 / +301 mV; pm_amp2 at
  fast_hot 64.3 to 55.0 deg.
- Since the sinks 6u/26u and amp1's pair 24u/8u (commit 5ee1a16): -159.14 mV at ss, 120 C,
  1.32 V and -59.28 mV at ff, 120 C (CI run of that commit); the sinks still share one VDS.
- Status: the sinks stay on signoff/pending (row headroom), with this analysis.

### 3.3 TC after trim at slow_cold (review OS1), fixed
- Seen: box TC 89.8 ppm/C at slow_cold (tc bench in the sign-off run of commit 3b8c61a; typ
  36.6, fast_hot 17.9).
- Cause: at the ss process the core current peaks near 100 C and falls as the sinks enter
  triode (section 3.2); M4 in moderate inversion passes the current level into V3 (dV3/d ln I
  about 52 mV at typ).
- Attempts (hand decks, TC slow_cold / typ / fast_hot in ppm/C at about the trimmed code):
  (1) M5 and its segments at L 0.5u, M4 24u: 72.5 / 39 / 4.8, zero-slope code 29.6.
  (2) as (1) with M4 36u and M7 L 1u: 53.2 / 30.8 / 25.1, but the zero-slope output 570.6 mV,
  below the 585 mV floor of row trim_target. (3) M4 16u, 18u, 20u with M5 320u: 95, 81, 80.
  (4) kept: M4 18u, M7 L 0.35u: 80.4 / 41.7 / 31.8 (tc bench, --samples 0).
- Analysis: M4 and M5 share one threshold, and V3 near 300 mV needs a current-density ratio
  of about e^(300/31.7), 13,000, between them; with I5 at the 0.18 uA that rout needs, even an
  inversion level of 1.5 for M4 takes about 1,700 squares of M5. Weak inversion for M4 needs
  a threshold difference or a stacked V3, or the core's hot current held (section 3.2).
- Since the drawn core (commit 58aba79, M1 and M2 as 6u units): 71.34 / 33.70 / 19.08 ppm/C at
  slow_cold / typ / fast_hot (CI run of commit f2ea244; `signoff sim` tc at slow_cold on commit
  6ecccd8 read the same 71.34).
- Causes, traced by hand decks on the schematic (ss, 1.08 V, code 6, -20 to 120 C): VREF is flat
  to 30 C, rises 5.9 mV to 100 C and falls 4.5 mV to 120 C. (a) The reference branch's sinks sit
  at r = e1 - VGS(MNC), the core sinks at v1 = e1 - VSG(M1); r - v1 falls from 52 to 15 mV, and
  once the sinks enter triode I_R / 3 I_N rises from 1.02 to 1.14, which feeds the npn pair and
  the output stage. (b) amp1's pair runs short of VSD when hot (tail 0.43 V, ng 0.31 V), and its
  offset v1 - v2 grows from -45 uV at 27 C to 1.96 mV at 120 C, so the core current falls above
  100 C. (c) Junction leakage of M5's and the segments' drains into d5 adds a rise when hot: in a
  deck with r held at v1 and amp1's pair bulk on VDD, VREF at typ rose 2.35 mV from 27 to 120 C,
  and 0.94 mV with the 19 off segment units removed. With an ideal r = v1 (a controlled
  source in the deck) VREF stays within 1.7 mV from -20 to 90 C.
- Further attempts (`signoff sim` target, then tc at three corners, schematic core, on copies
  of the tree at commit 6ecccd8): (5) the output stage alone on today's core, M4 12u to 24u
  with M5 and the segments rescaled (Wu/W0 kept): slow_cold 71.9 to 97.4 ppm/C. (6) amp3, a
  second amp1 forcing r = v1 through MNC's gate, with amp1's pair bulk on VDD: 27.19 / 25.33 /
  54.12 ppm/C at typ / slow_cold / fast_hot; its review found amp3's loop at 18 to 37 deg and a
  slow or stuck start with amp3's output low (review table, section 8); not built. (7) a replica
  level shift (MNC's gate from a diode on v1 fed by a pg copy), sinks 10u/20u, amp1's load
  8u/32u and the output stage re-centred: 27.01 / 42.14 / 43.98 ppm/C, target 587.79 mV; its
  review found a start-up latch with MNC off, states_recover 59.7 us at typ and pm_amp1 48 deg;
  not built. (8) as (7) with a start-up leg into MNC's gate: startup 15.7 to 48.0 us, but
  states_recover 56.5 to 57.9 us at slow_cold (limit 50 us); not built. (9) more npn current
  per M1 current, to lift V1 (MPA, MPB and their cascodes 1.5 and 2 times wider): the rise at
  slow_cold stayed (+5.4 mV from 30 to 110 C at 1.5 times); 66.8 and 95.3 ppm/C at codes 1 and
  0, before any re-centring; not kept.
- Analysis: both causes sit in ptat, so a fix redraws the core. Each form that holds r at v1
  added a node that starts low with v1 (g1, gc): the start-up's pull on ng sends v1 to 0 V. A
  next form needs a reference for MNC's gate that does not fall with v1 at start, or a start-up
  leg into it that is reviewed with the states bench, inside the 120 um cell.
- Fix (commit e4f0524, the third form of the review table, section 8): the reference current is
  copied from M1's own current: MR1 (one M1 unit, gate v1) feeds the diode MNd, and MNP (three
  MNd units) sinks I_R = 1.5 I_M under MNCt; MR2 draws the same from vbe. No node of it falls
  with v1 at start: v1 low turns MR1 on. MPA, MPB 18u/16u (more npn current), amp1's pair bulk on
  VDD (its tail higher when hot), MNCt 6u/4u, the output stage at M4 14.6u and M5 six units, and
  the start-up's MK 0.6u/1u. tc 10.51 / 33.02 / 36.39 ppm/C at typ / slow_cold / fast_hot
  (`signoff sim` tc on the tree of commit e4f0524, extracted core).
- Status: fixed; the sinks stay in triode when hot (section 3.2).

### 3.4 Mismatch samples at slow_cold without an operating point by Newton (F7), fixed
- Seen (`signoff sim ... psrr` and `line` with --samples 30 at slow_cold, working tree after
  commit b6a03d0, once the three mismatch rows ran at every corner as F7 asks; before, they ran
  at typ only, though their texts said every corner): psrr_mismatch gave no figure in 11 of 30
  samples, line_mismatch in 9; typ and fast_hot met in all 30, startup_mismatch at every corner.
- Cause, as far as found: in those samples ngspice's Newton, gmin stepping and source stepping
  all fail from the hints, while the transient fallback ends in the working state (sample 3:
  VREF 587.6 mV, every hinted node within 15 mV of its hint). Design condition 13 forbids taking
  the AC's or the sweep's own operating point from the fallback, so the bench prints nothing.
- Attempts on sample 3 (hand decks of the psrr bench): (1) gminsteps and srcsteps 100;
  (2) reltol 1e-4; (3) gmin 1e-10, abstol 1e-11 with vntol 1e-5, rshunt 1e12, itl1 1000;
  (4) every hint reset to the fallback's own solution (alterparam, reset), then Newton;
  (5) a 1 TOhm path from TP to ground, and the KLU solver. None converged. (6) In the line
  bench, a first op with the fallback allowed before the sweeps, as psrr takes: 11 of 30
  samples then gave no figure, against 9 without (`signoff sim`, working tree of commit
  3988856); not kept.
- Fix (commit 8ec0c0b, Design condition 13 as revised after the review of the drawn core, G3):
  psrr, noise and rout take one checked op and leave the fallback on for their analysis, whose
  own op then takes the same steps from the same hints in the same circuit, so it reaches the
  same state; line leaves the fallback on in its sweeps, whose first points are their ops. The
  loop bench keeps the fallback off: its 1 F holds act otherwise in a transient. The old second
  `op` was no Newton from the first one's solution: ngspice re-applied the hints and stepped
  the source from 0 V (sample 4: source stepping stopped at VDD = 15.3 mV).
- Check (`signoff sim ... psrr` and `line --corner slow_cold --samples 30` on commit 8ec0c0b,
  extracted core): every sample gives a figure, PSRR 52.98 to 60.55 dB and line 0.742 to 1.029
  mV/V. The fallback served in samples 4, 5, 6, 9, 10, 11, 20, 29, 30 (psrr) and 5, 6, 9, 10,
  11, 20, 29, 30 (line). Each was run again by hand from its run folder with the fallback at
  400 us instead of 200 us: PSRR moved by at most 0.0011 dB (sample 29), line and VREF at
  1.08 V not at all in the printed digits. The pin's 10 pF stays near 0 V through the
  fallback, a parked pin's state (Design condition 11).
- Check on the final cells (the CI run of commit 335cd63, extracted core; its run folders rerun
  by hand with the fallback at 400 us): the fallback served in psrr samples 4, 10, 11, 12, 13,
  17, 18, 19, 22, 23, 24, 26, 27 and line samples 4, 10, 13, 17, 18, 19, 22, 23, 24, 26 at
  slow_cold; PSRR moved by at most 0.0011 dB (sample 12), line by at most 0.0042 mV/V (sample
  13, one step of the printed VREF), within the 0.01 dB and 0.01 mV/V of the issue.
- Status: fixed; psrr_mismatch and line_mismatch are off signoff/pending.

### 3.5 The corners' TC set at the hot end (review of the drawn core, G4)
- Seen (tc bench, CI run of commit 558cb4e): 10.51 / 33.02 / 36.39 ppm/C at typ / slow_cold /
  fast_hot. fast_hot rose 2.0 mV from 100 to 120 C; slow_cold fell 2.7 mV from 60 to 120 C.
- Cause at fast_hot, traced by hand decks on the extracted core (output stage): most of it was
  slope left after the trim, not leakage. The ff process's zero-slope output sat 2.3 mV below
  typ's, so a part trimmed to typ's target kept +7 uV/K; the leakage rise sat on top of it. The
  kit's PSP cards (SWJUNCAP = 3) make the hot leakage of M5's and the segments' drains almost
  all gate-edge current, which scales with channel width whatever the finger count (one 32u M5
  unit at ff, 120 C: gate edge 0.725 nA, bottom 1.1e-13 A), so shared diffusion cannot cut it.
  The same leakage holds slow_cold up (0.90 nA a unit at ss, more VSD there): every cure that
  cuts it makes slow_cold worse.
- Attempts on the output stage (hand decks, extracted core, ppm/C at typ / slow_cold / fast_hot):
  (1) drain switches taking the off segments' drains off d5: 4.42 / 50.39 / 28.05. (2) M10 four
  units, M4 14.6u, M5 four 26.4u, segment unit 6u: 7.61 / 45.07 / 10.78; with drain switches
  15.41 / 56.30 / 4.21. (3) M10 four units, M4 20u / 18u / 17u: 19.06 / 14.87 / 26.67,
  11.02 / 26.99 / 21.00, 6.48 / 33.53 / 17.70; at 30u the zero-slope output fell to 525.5 mV.
  (4) M10 five units, M4 17.5u: 3.95 / 37.54 / 14.03. (5) M7 L 0.3u: 14.50 / 18.38 / 27.12.
  (6) single-knob scans of M7's L, M10's count, M4's W and L, M5's L: none moved slow_cold's
  tilt enough to beat its droop. (7) M7 12 units on six M10 with MD, M6 4.5u/36u: 8.96 / 29.91
  / 19.46 (tc bench), M6's margin 19 mV at ss, -20 C; rejected.
- Fix at fast_hot (commit f3445e4): M7's current density doubled (M10 eight units, M7 sixteen),
  which moves the ff zero-slope output from -2.3 to +0.24 mV of typ's; M4 17.5u/10u, M5 four
  37.6u/0.5u units, segment unit 8.56u (largest step 1.87 / 1.83 / 1.92 mV, span +16.4 /
  -17.4 mV at typ). tc 7.51 / 32.12 / 17.63 ppm/C (`signoff sim` tc, extracted core, old core
  sizes); supply 8.04 to 8.63 uA at typ.
- Cause at slow_cold: the core's droop when hot (section 3.2; amp1's pair short of VSD, the
  sinks in triode). Attempts on the core (`signoff sim` tc, schematic core, with the output
  stage above; ppm/C at typ / slow_cold / fast_hot): (8) sinks 6u/26u, MNd and MNP 2u/12u,
  amp1's pair 48u/8u, loads 4.4u/32u: 9.67 / 19.87 / 16.73, but states_recover 58.8 us at
  slow_cold (limit 50): the pair's gates load v1 and v2; sinks back at 5u/20u 59.6 us, amp1's
  tail 6u/16u 60.5 us, MNd and MNP back at 1u/8u 57.4 us, the pair at 32u/8u 54.8 us.
  (9) the pair at 16u/8u: 6.17 / 33.03 / 14.29, states 40.6 us. (10) kept, the pair at 24u/8u:
  7.49 / 28.52 / 15.32, states 45.9 us. amp1's loads set its systematic offset, which trades
  typ against slow_cold (4u: slow_cold worse, 4.8u: typ worse; hand scans).
- Status: in the CI run of commit 5ee1a16 (extracted core) tc reads 7.50 / 28.52 / 21.12 ppm/C
  at typ / slow_cold / fast_hot: typ and fast_hot meet the 25 ppm/C stretch, slow_cold does not.
  On the extracted core fast_hot reads 21.1, not the schematic's 15.3.

### 3.6 TC after trim in every part (review of the drawn core, G1)
- Seen: tc_mismatch ran at typ only (30 samples, worst 59.4 ppm/C); the same samples at
  slow_cold read up to 70.5 ppm/C (2 of 30 over 60), at fast_hot up to 87.5 (6 of 30).
- Cause (scripts/mismatch.tcl --tc, group by group, schematic netlists of commit 321f5bc):
  the sinks MN1, MN2 and the copy spread TC after trim most at every corner (TC sigma 10.8 /
  14.9 / 12.9 and 7.0 / 8.3 / 12.0 ppm/C at typ / slow_cold / fast_hot), not amp1, M1/M2 or
  the output stage; and the hot end of each corner follows the trimmed code (correlation of
  TC with code -0.92 for npn13G2 at slow_cold, +0.98 for the sinks at fast_hot), so a part
  trimmed down at slow_cold adds its slope to the hot droop and one trimmed up at fast_hot to
  the hot rise (doc/mismatch.md).
- Attempts: the output stage of section 3.5 (fast_hot, 30 samples: 9.16 to 62.76 ppm/C, one
  over 60, against six before); the core of section 3.5 (slow_cold, 30 samples, schematic
  core: pair 24u/8u 7.89 to 87.66 ppm/C, three over 60, sample 10 trimmed to code 1 with VREF
  8 mV low at 120 C; pair 48u/8u 4.43 to 60.65 ppm/C, one over 60, with states_recover failing).
- CI run of commit 5ee1a16 (extracted core, 30 samples at each corner): worst parts 44.26 /
  60.20 / 54.08 ppm/C at typ / slow_cold / fast_hot; one run of 90 over 60, slow_cold sample 9,
  trimmed to code 4 (its untrimmed VREF high). The model's 500 parts at each corner, spreads
  from that run: 100 / 91.0 / 100 % within 60 ppm/C.
- Analysis: the slow_cold parts that miss are those trimmed far down, whose smaller PTAT slope
  adds to the ss core's hot droop (section 3.2: the sinks in triode, amp1's pair short of VSD).
  Raising V1 when hot, the cure of section 3.2, would cure both; amp1's pair at 48u/8u, the
  one size found that holds every slow_cold sample near 60, needs a faster recovery of v1 and
  v2 from held states first (states_recover).
- A fourth form, worked in parallel on the core alone with the output stage as it was before
  this issue (schematic core, not built): sinks 8.5u/30u, MNd and MNP 2u/12u, amp1's pair
  24u/5.3u, loads 6.5u/32u: tc 8.61 / 22.26 / 22.37 ppm/C, but over 30 samples 32.4 / 69.5 /
  47.1 ppm/C worst, two slow_cold parts over 60 (trimmed to codes 2 and 0), and row A about
  125 um wide, past the cell. Its runs found three causes to keep: amp1's offset growing when
  hot cancels the output stage's hot rise at typ (with an ideal amp1 VREF rises 2.5 mV from 27
  to 120 C), so amp1's loads must be re-balanced whenever the output's hot end changes; MR1
  near the edge of saturation at ss, 120 C, 1.08 V with MNd at 1u/8u (I_R / I_M fell 1.1 % to
  120 C; 0.45 % at 2u/12u); and a lower ng cuts amp2's tail current (53 against 114 nA at ss,
  -20 C), which amp2's tail at about 2u/4u would restore.
- Status: tc_mismatch on signoff/pending, three attempts recorded above (the output stage; the
  core with the 48u/8u pair; the core with the 24u/8u pair, kept), and the fourth form not
  built.

## 4. Layout

### 4.1 First cut against the kit's DRC deck
- Seen (`signoff run` of a first ptat.gds, working tree before commit 58aba79): M3.b at ten
  places, M4.b at two, TV1.d at six.
- Cause: Metal3 stubs 0.2 um wide between 0.4 um via pads left 0.2 um notches; a pin's via stack
  at Cc's bottom-plate rim sat 0.1 um from its own track's pad; a 1.7 um TopVia1 box gave four
  cuts with 0.27 um of TopMetal1 around them (TV1.d asks 0.42 um).
- Fix: stubs as wide as the pads (0.4 um); Cc's bottom-plate pin moved to the rim's side; one
  1.0 um TopVia1 box under a 1.8 um TopMetal1 tab. The deck then reports no violation.

### 4.2 Finger widths moved VREF in the extraction
- Seen (sign-off run with the first extraction, working tree before commit 58aba79):
  untrimmed_corner 7.67 mV at fast_hot (limit 6), tc 86.3 / 50.1 / 41.3 ppm/C at slow_cold /
  typ / fast_hot against 80.4 / 41.7 / 31.8 on the schematic. At typ the extracted macro's VREF
  read 589.13 mV against 590.94 mV, the mirrors' drains 1.009 V against 1.048 V.
- Cause: the layout drew the 24u/1u cascodes and MNCt as two 12u fingers, and M1/M2 as 6u units
  against the schematic's 12u. PSP reads a device by its width per finger: in hand ops of the
  schematic, the cascodes as 2 x 12u moved VREF by -2.8 mV, and M1/M2 as 6u units by +1.0 mV.
- Fix (commit 58aba79): the cascodes and MNCt are drawn as one finger, as in the schematic; the
  schematic takes M1 and M2 as the drawn 6u units (2 + 6), which the B B A B B A B B
  interdigitation needs. The trim target moved from 591.69 to 591.80 mV (target bench), within
  0.1 mV of the constant 591.7. Extracted and schematic then agree within 0.01 mV at typ.
