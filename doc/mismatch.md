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
| sinks | MN1, MN2, MNR1, MNR2 | 1.3 |
| amp1 | amp1's pair, loads and tail | 1.1 |
| m12 | M1, M2 | 0.8 |
| output | the output stage, trim segments included | 0.8 |
| stack | halfvbe with amp2 | 0.5 |
| mirror | MPR, MPA, MPB and their cascodes | 0.3 |
| total | | 3.3 |

## 2. Measured shares

Each group run keeps the kit's mismatch models on one group's devices only (mm_ok = 0 on every
other kit device): `tclsh scripts/mismatch.tcl --corner C --samples 30 GROUP ...`, fixed seeds
1 to 30, VREF at the nominal code with test mode off, on commit cd7b4ba (2026-12-25). The row
"all" keeps every device's mismatch. Sigma of VREF in mV, by corner:

| group | typ | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| npn | 4.64 | 3.84 | 5.07 | 2.4 |
| sinks | 2.75 | 2.78 | 1.78 | 1.3 |
| amp1 | 1.89 | 1.88 | 1.79 | 1.1 |
| m12 | 1.02 | 1.00 | 0.79 | 0.8 |
| output | 1.12 | 1.20 | 1.07 | 0.8 |
| stack | 0.67 | 0.67 | 0.67 | 0.5 |
| mirror | 0.35 | 0.37 | 0.28 | 0.3 |
| groups, as squares | 5.96 | 5.39 | 5.86 | 3.3 |
| all | 7.08 | 6.37 | 6.47 | 3.3 |

The start-up and the test mux add nothing at typ (sigma 0.00 mV, the same run). "All" exceeds
the groups' square sum at each corner; with 30 samples the sigma itself is known to about
+-13 %, so part of the gap is sampling. At slow_cold 12 of the 30 "all" samples needed the
transient fallback for their operating point; each printed a VREF in the working range.

## 3. What closing it takes

- npn: the gain from the spread of delta VBE to VREF is about 4.8 (sigma of delta VBE
  UT x 0.1 x sqrt(1/8 + 1/64) = 0.97 mV at typ, against 4.64 mV of VREF). Reaching 2.4 mV at the
  same N = 8 takes about 3.7 times the units (Q1 30, Q2 240), or a larger delta VBE per unit of
  offset (a larger N with the sinks kept in saturation when hot, section 3.2 of the failure
  notes).
- sinks: 2.75 to 1.3 mV takes about 4.5 times their area at the same current, which lowers
  their VDSsat too (the hot-headroom item).
- amp1: 1.89 to 1.1 mV takes about 3 times the pair's area.
- output, m12, stack and mirror are within about 1.5 times their share.

## 4. Attempts

Recorded in the failure notes, section 3.1: (1) sinks 1u/4u to 4u/16u; (2) N = 24, rejected
for the hot end; (3) amp1 pair 8u/8u; (4) Q1 of 4 units; (5) kept: Q1 of 8 units against 64,
I_P = 3 I_N, larger sinks, M1/M2 and amp1. The first cut's group run (npn 9.5, amp1 3.6, sinks
3.7, M1/M2 2.1, output 2.2, stack 0.5 mV at typ) fell to the shares of section 2, and the total
from about 12 mV to 7.1 mV. The rows untrimmed_mismatch, trim_error_mismatch and tc_mismatch
stay on signoff/pending.
