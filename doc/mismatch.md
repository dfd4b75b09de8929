# murex-vref: mismatch budget

The spread of VREF over the fixed-seed mismatch samples, group by group, against two budgets:
the untrimmed spread that the trim span must cover (Design condition 5), and the TC after trim
that every part must hold (the architecture's budget table, TC over mismatch). Section 1 states
both budgets, section 2 the measured shares, section 3 what closing the gaps takes; section 4
lists the attempts.

## 1. Budgets

### 1.1 Untrimmed spread

With the largest step held at 2 mV the trim span is at most about 35 mV, +-15 mV about the
nominal code. Every corner's untrimmed offset plus 3 sigma of mismatch must fit there. With the
corner offsets within +-4 mV, 3 sigma may take 11 mV: a total sigma near 3.3 mV. The table below
splits it by group; the shares add as squares.

| group | devices | budget sigma, mV |
|---|---|---|
| npn | Q1, Q2 (npn13G2, 10 % Is sigma a unit) | 2.4 |
| sinks | MN1, MN2 | 1.3 |
| amp1 | amp1's pair, loads and tail | 1.1 |
| m12 | M1, M2 | 0.8 |
| output | the output stage, trim segments included | 0.8 |
| stack | halfvbe with amp2 | 0.5 |
| mirror | MPR, MPA, MPB and their cascodes | 0.3 |
| total | | 3.3 |

The group ``copy`` (MR1, MR2, MNd, MNP, MNCt), added with the copied reference current of commit
e4f0524, has no share of its own in this budget; it took the reference sinks' place.

### 1.2 TC after trim

The trim adds only PTAT, so an offset that is not PTAT turns into slope after the 27 C trim: 1 mV
is about 5.5 ppm/C. Every part holds 60 ppm/C when the corner's nominal TC plus 3 sigma of the
samples' TC does, so the sigma of that offset may be at most (60 - nominal TC) / 16.5 mV, or, in
TC, at most (60 - nominal TC) / 3 ppm/C. The table below gives that budget at each corner for
the nominal TC of the design before this issue's resizes (tc bench, CI run of commit 558cb4e)
and of the design as built (section 2.2).

| corner | nominal TC before, ppm/C | budget, offset mV / TC ppm/C | nominal TC as built, ppm/C | budget, offset mV / TC ppm/C |
|---|---|---|---|---|
| typ | 10.5 | 3.0 / 16.5 | 7.5 | 3.2 / 17.5 |
| slow_cold | 33.0 | 1.6 / 9.0 | 28.5 | 1.9 / 10.5 |
| fast_hot | 36.4 | 1.4 / 7.9 | 21.1 | 2.4 / 13.0 |

The nominal TC as built is the tc bench's in the CI run of commit 5ee1a16 (extracted core); the
schematic core reads 7.5 / 28.5 / 15.3 ppm/C (`signoff sim` tc, `--schematic`).

## 2. Measured shares

Each group run keeps the kit's mismatch models on one group's devices only (mm_ok = 0 on every
other kit device): `tclsh scripts/mismatch.tcl --corner C --samples 30 --tc GROUP ...`, fixed
seeds 1 to 30, schematic netlists with wire loads. The untrimmed figure is VREF at the nominal
code, test mode off; the TC figure trims each sample to the code nearest the trim target at
27 C and 1.2 V and reads its box TC over -20 to 120 C at the corner's supply. The row "all"
keeps every device's mismatch, "none" no device's (the nominal part). With 30 samples a sigma
is known to about +-13 %.

### 2.1 Before the resizes

The group runs on the cells of commit 321f5bc (the design before this issue), three corners.
Each cell gives the untrimmed sigma in mV, then TC mean / sigma / worst in ppm/C, the samples
over 60 ppm/C and the range of trimmed codes.

| group | typ | slow_cold | fast_hot |
|---|---|---|---|
| none | 0 / 10.5 / 0 / 10.5, 0, 12 | 0 / 33.0 / 0 / 33.0, 0, 8 | 0 / 36.3 / 0 / 36.3, 0, 16 |
| all | 5.17 / 22.9 / 11.4 / 46.4, 0, 2..24 | 4.60 / 38.3 / 25.2 / 96.0, 6, 0..19 | 6.10 / 38.1 / 17.0 / 68.4, 4, 5..29 |
| npn | 3.80 / 11.4 / 4.9 / 26.8, 0, 5..27 | 3.16 / 34.1 / 11.2 / 61.5, 1, 2..22 | 4.79 / 37.6 / 2.7 / 42.9, 0, 8..31 |
| sinks | 1.55 / 20.3 / 10.8 / 47.5, 0, 10..16 | 1.59 / 30.3 / 14.9 / 63.5, 2, 6..12 | 1.23 / 41.4 / 12.9 / 65.7, 3, 14..20 |
| copy | 1.98 / 16.8 / 7.0 / 34.7, 0, 8..16 | 2.00 / 33.5 / 8.3 / 52.5, 0, 5..12 | 1.89 / 37.4 / 12.0 / 59.0, 0, 12..20 |
| amp1 | 1.55 / 13.2 / 3.0 / 21.3, 0, 10..14 | 1.55 / 32.7 / 3.3 / 40.9, 0, 6..10 | 1.64 / 37.0 / 8.7 / 54.9, 0, 13..19 |
| m12 | 0.83 / 13.4 / 5.7 / 30.6, 0, 11..15 | 0.83 / 31.3 / 6.5 / 42.9, 0, 7..10 | 0.77 / 38.7 / 5.6 / 54.1, 0, 15..19 |
| output | 1.02 / 13.3 / 4.6 / 22.8, 0, 10..14 | 1.02 / 31.9 / 4.9 / 44.0, 0, 6..10 | 1.01 / 38.3 / 6.6 / 52.4, 0, 14..19 |
| stack | 0.52 / 12.8 / 3.1 / 17.4, 0, 11..13 | 0.52 / 31.4 / 3.0 / 38.3, 0, 7..9 | 0.49 / 38.4 / 3.2 / 42.7, 0, 15..17 |
| mirror | 0.25 / 11.3 / 1.9 / 16.8, 0, 12..13 | 0.25 / 32.0 / 2.1 / 35.1, 0, 8..9 | 0.24 / 37.6 / 2.4 / 42.3, 0, 16..17 |

Read against the budgets:

- TC after trim is spread most by the sinks and the copy at every corner, not by the groups the
  architecture's budget table names (amp1's pair, M1/M2, M4/M5, the stack). A current ratio set
  by a device in weak or moderate inversion errs by exp(dVT / n UT), which is a constant offset
  of dVT / n in the loop: not PTAT.
- npn13G2's Is mismatch is PTAT at the loop's input and trims out at typ and fast_hot (TC sigma
  4.9 and 2.7 ppm/C), but not at slow_cold (11.2 ppm/C): the loop's gain changes at the hot end
  there, where the sinks enter triode (failure notes, section 3.2).
- The hot end follows the trimmed code: the correlation of TC with code is -0.92 (npn), -0.91
  (sinks) and -0.79 (all) at slow_cold, +0.79, +0.98 and +0.64 at fast_hot. A part trimmed down
  at slow_cold adds its slope to the hot droop; one trimmed up at fast_hot adds it to the rise.
- The m12 column is M1 and M2; the same runs before commit 64d9b91, whose glob missed M1's
  units, gave 0.50 / 0.50 / 0.48 mV, M2 alone.

These runs trim on VREF with the pin floating; the sign-off's tc bench trims through the test
pin and takes the worst of three pin states, and it simulates the drawn core's extraction, whose
device names draw the mismatch in another order: its samples are other parts (typ "all" there:
21.3 / 14.3 / 59.4 ppm/C, CI run of commit 558cb4e).

### 2.2 As built

The group runs on the cells of commit 5ee1a16 (output stage of commit f3445e4; sinks 6u/26u, MNd
and MNP 2u/12u, amp1's pair 24u/8u and loads 4.4u/32u), at typ and at slow_cold, the corner
whose TC over the samples is the worst, for the groups that carried the most before (`tclsh
scripts/mismatch.tcl --corner C --samples 30 --tc --jobs 4 none all npn sinks copy amp1`; the
run was cut to these groups for time, so output, m12, stack and mirror were not re-run on these
cells). Each cell reads as in section 2.1.

| group | typ | slow_cold |
|---|---|---|
| none | 0 / 7.5 / 0 / 7.5, 0, 12 | 0 / 28.5 / 0 / 28.5, 0, 9 |
| all | 4.67 / 18.0 / 9.2 / 44.2, 0, 4..22 | 4.08 / 32.1 / 18.4 / 79.3, 3, 2..18 |
| npn | 3.51 / 8.5 / 3.3 / 19.3, 0, 6..24 | 2.92 / 30.3 / 9.8 / 57.2, 0, 3..20 |
| sinks | 1.11 / 14.6 / 7.4 / 36.0, 0, 11..15 | 1.14 / 26.6 / 10.2 / 46.8, 0, 8..11 |
| copy | 1.19 / 10.9 / 4.0 / 20.4, 0, 10..14 | 1.20 / 29.2 / 4.8 / 40.1, 0, 7..11 |
| amp1 | 1.22 / 10.3 / 3.3 / 18.0, 0, 10..14 | 1.22 / 28.8 / 2.5 / 35.8, 0, 7..11 |

Against the budgets of section 1:

- Untrimmed: the sinks 1.55 to 1.11 mV, the copy 1.98 to 1.19 mV and amp1 1.55 to 1.22 mV at
  typ; npn13G2 3.80 to 3.51 mV (its units unchanged; the core current's level moved). "All"
  4.67 / 4.08 mV against 3.3 mV. On the extracted core of the CI run of commit 5ee1a16, whose
  samples are other parts, the sigma is 3.65 / 3.64 / 3.63 mV at typ / slow_cold / fast_hot.
- TC: at typ the TC sigma of "all" is 9.2 ppm/C against the 17.5 ppm/C budget, so every sample
  holds; at slow_cold it is 18.4 ppm/C against 10.5, and three of the schematic's 30 parts
  exceed 60 ppm/C (one of the extracted core's 30 in the CI run, at 60.2). The sinks' TC sigma
  fell 10.8 to 7.4 at typ and 14.9 to 10.2 ppm/C at slow_cold, the copy's 7.0 to 4.0 and 8.3 to
  4.8; npn13G2 still spreads TC at slow_cold (9.8 ppm/C), through the hot end.

## 3. What closing the gaps takes

- TC after trim: the sinks and the copy first. Their current ratios are set in weak or moderate
  inversion, where a threshold error is a constant voltage in the loop; more area shrinks it as
  the square root (the sinks 5u/20u to 6u/26u, the copy's NMOS 1u/8u to 2u/12u in this issue).
  At slow_cold the spread sits at the hot end and follows the trimmed code: parts trimmed far
  down add their smaller slope to the ss core's droop. Raising V1 when hot (failure notes,
  section 3.2) would take both the droop and its spread; amp1's pair at 48u/8u held every
  slow_cold sample near 60 ppm/C but slowed the recovery from held states past 50 us.
- Untrimmed: npn13G2's Is is the largest share, and it shrinks only with more units (Q1 12 :
  Q2 96 to about 3.1 mV of npn share), past the core's 120 um budget and at the cost of V1 when
  hot. The trim span already covers the spread: every part trims within 0.67 mV and the span
  left beyond each part's error holds at every corner (row span_margin), with the step at 1.91
  mV of the 2 mV allowed.
- The output group's share is mostly M7 (x = VSG7 goes straight into VREF), then M6, M10 and
  MD; M4 and M5 are small (the output stage's hand runs, failure notes, section 3.5), so more
  area on M4/M5 buys little and adds drain leakage on d5.

## 4. Attempts

Recorded in the failure notes, sections 3.1, 3.5 and 3.6: (1) sinks 1u/4u to 4u/16u; (2) N =
24, rejected for the hot end; (3) amp1 pair 8u/8u; (4) Q1 of 4 units; (5) Q1 of 8 units against
64, I_P = 3 I_N, larger sinks, M1/M2 and amp1; (6) the output stage of I4/3 into M6, which
brought the untrimmed sigma to 5.4 mV at typ; (7) this issue's resizes: M7 at twice its
current density, the sinks 6u/26u, MNd and MNP 2u/12u, amp1's pair 24u/8u (48u/8u tried,
rejected for states_recover) and loads 4.4u/32u. On the extracted core in the CI run of commit
5ee1a16 the untrimmed sigma is 3.65 / 3.64 / 3.63 mV and TC after trim over the samples reaches
44.3 / 60.2 / 54.1 ppm/C at typ / slow_cold / fast_hot; rows untrimmed_mismatch and tc_mismatch
stay on signoff/pending.
