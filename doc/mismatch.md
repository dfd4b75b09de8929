# murex-vref: mismatch budget

The untrimmed spread of VREF, group by group, against the budget that the trim span sets
(Design condition 5). Section 1 states the budget, section 2 the measured shares, section 3
what closing the gap takes; section 4 lists the attempts so far.

## 1. Budget

With the largest step held at 2 mV the trim span is at most about 35 mV, +-15 mV about the
nominal code. Every corner's untrimmed offset plus 3 sigma of mismatch must fit there. With the
corner offsets within +-4 mV, 3 sigma may take 11 mV: a total sigma near 3.3 mV. The table below
splits it by group; the shares add as squares.

| group | devices | budget sigma, mV |
|---|---|---|
| npn | Q1, Q2 (npn13G2, 10 % Is sigma a unit) | 2.4 |
| sinks | MN1, MN2 (before commit e4f0524 also the reference sinks MNR1, MNR2) | 1.3 |
| amp1 | amp1's pair, loads and tail | 1.1 |
| m12 | M1, M2 | 0.8 |
| output | the output stage, trim segments included | 0.8 |
| stack | halfvbe with amp2 | 0.5 |
| mirror | MPR, MPA, MPB and their cascodes | 0.3 |
| total | | 3.3 |

## 2. Measured shares

Each group run keeps the kit's mismatch models on one group's devices only (mm_ok = 0 on every
other kit device): `tclsh scripts/mismatch.tcl --corner C --samples 30 GROUP ...`, fixed seeds
1 to 30, VREF at the nominal code with test mode off, schematic netlists with wire loads, on
commit c19af28 (2026-12-25). The row
"all" keeps every device's mismatch. Sigma of VREF in mV, by corner:

| group | typ | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| npn | 3.57 | 2.98 | 3.73 | 2.4 |
| sinks | 2.12 | 2.16 | 1.31 | 1.3 |
| amp1 | 1.46 | 1.46 | 1.32 | 1.1 |
| m12 | 0.79 | 0.78 | 0.58 | 0.8 |
| output | 0.99 | 0.99 | 0.97 | 0.8 |
| stack | 0.52 | 0.52 | 0.50 | 0.5 |
| mirror | 0.27 | 0.28 | 0.20 | 0.3 |
| groups, as squares | 4.62 | 4.20 | 4.35 | 3.3 |
| all | 5.44 | 4.94 | 4.79 | 3.3 |

The same runs on commit cd7b4ba, before the output stage took I4/3 into M6 (its M4 in
stronger inversion passed more of the core current's spread into V3), gave 7.08 / 6.37 /
6.47 mV for "all" and npn 4.64 / 3.84 / 5.07 mV. The start-up and the test mux added nothing
at typ there (sigma 0.00 mV). "All" exceeds the groups' square sum at each corner; with 30
samples a sigma is known to about +-13 %, so part of the gap is sampling.

From commit 58aba79 on, M1 and M2 are 6u units (2 + 6, the same area as before) and the macro
simulates the drawn core's extraction, whose device names draw the mismatch in another order.
The group runs above were not repeated on it. The sign-off run of that commit reads
untrimmed_mismatch at mean +- 3 sigma -13.54 / +13.43 mV at typ, against -17.05 / +15.56 mV on
commit 394aa85.

Commit e4f0524 copies the reference current from M1 (MR1 into MNd, MNP; MR2 on the vbe side):
the reference sinks on ng are gone, and the group ``copy`` (MR1, MR2, MNd, MNP, MNCt) is new.
The group runs on its tree, schematic netlists with wire loads, 30 samples (`tclsh
scripts/mismatch.tcl --corner C --samples 30 all npn sinks copy amp1 m12 mirror output stack`
at each corner). Sigma of VREF in mV:

| group | typ | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| npn | 3.80 | 3.16 | 4.79 | 2.4 |
| sinks (MN1, MN2) | 1.55 | 1.59 | 1.23 | 1.3 |
| copy | 1.98 | 2.00 | 1.89 | - |
| amp1 | 1.55 | 1.55 | 1.64 | 1.1 |
| m12 | 0.50 | 0.50 | 0.48 | 0.8 |
| output | 1.02 | 1.02 | 1.01 | 0.8 |
| stack | 0.52 | 0.52 | 0.49 | 0.5 |
| mirror | 0.25 | 0.25 | 0.24 | 0.3 |
| groups, as squares | 4.98 | 4.53 | 5.68 | 3.3 |
| all | 5.17 | 4.60 | 6.10 | 3.3 |

The copy takes the share the reference sinks held, and more: MR1 against MR2 sets Q1's current
against Q2's, and its units are small (failure notes, section 3.1).

## 3. What closing it takes

- npn: the gain from the spread of delta VBE to VREF is about 3.7 (sigma of delta VBE
  UT x 0.1 x sqrt(1/8 + 1/64) = 0.97 mV at typ, against 3.57 mV of VREF). Reaching 2.4 mV at
  the same N = 8 takes about 2.2 times the units (Q1 18, Q2 144), against the npn array's
  area and the sinks' headroom when hot (failure notes, section 3.2).
- sinks: 2.12 to 1.3 mV takes about 2.7 times their area at the same current, which their
  gate level ng limits (failure notes, section 3.2).
- amp1: 1.46 to 1.1 mV takes about 1.8 times the pair's area.
- output, m12, stack and mirror are within their shares or about 1.2 times them.

## 4. Attempts

Recorded in the failure notes, section 3.1: (1) sinks 1u/4u to 4u/16u; (2) N = 24, rejected
for the hot end; (3) amp1 pair 8u/8u; (4) Q1 of 4 units; (5) kept: Q1 of 8 units against 64,
I_P = 3 I_N, larger sinks, M1/M2 and amp1. The first cut's group run (npn 9.5, amp1 3.6, sinks
3.7, M1/M2 2.1, output 2.2, stack 0.5 mV at typ) fell with (5) to the shares of commit cd7b4ba
(section 2), the total from about 12 mV to 7.1 mV; the output stage that takes I4/3 into M6
brought it to 5.4 mV. With it every one of the 30 samples at typ trims to within 3 mV (row
trim_error_mismatch met in the sign-off run of commit c19af28); the rows untrimmed_mismatch
and tc_mismatch stay on signoff/pending.
