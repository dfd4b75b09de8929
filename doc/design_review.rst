==========================
murex-vref: review table
==========================

Each finding of the reviews, the bench, row or test of this project that covers it, and its
status. Status words: *covered* (the bench or test exists and runs in CI, and its row is met
where it has one), *open* (it runs, its row is unmet and on signoff/pending), *not built* (the
part it needs does not exist yet; on signoff/pending). Figures are from the sign-off run of
commit 1ad3088 (``signoff run`` through ``.ci/run``, ptat as the drawn core's
extraction, the other leaves schematics with wire loads) unless another run is named; sections
1 to 4 were written on the schematic run of commit 394aa85, and their figures are that run's
where they differ.

1. Review of the plan
=====================

Findings R1 to R11 of the design review of the plan (its table of findings).

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - #
     - finding, briefly
     - covered by
     - status
   * - R1
     - the target window needs a non-PTAT intercept that tracks the corners
     - M7's n-well on vbe (outstage); bench ``target``: rows trim_target, target_slow_cold,
       target_fast_hot (unlocked); row tc
     - covered: target 591.7 mV, the ss and ff processes 1.88 and 2.69 mV from it; row tc
       open (R8); since commit e4f0524 target 592.1 mV, 0.11 and 2.31 mV, tc met (section 8)
   * - R2
     - amp2's NMOS tail had no NMOS bias
     - halfvbe takes ng, amp2's tail gate on ng; rows supply_current, line, psrr
     - covered
   * - R3
     - the start-up row passed a reference that never starts
     - bench ``startup`` judges the end state against an absolute window; planted fault
       tests/faults/startup_disabled.patch must fail row startup (fault check)
     - covered
   * - R4
     - a failed operating point silently becomes a 10 us transient
     - ``spice.init`` sets the fallback to 200 us; every DC, AC and noise bench and the trim
       procedure check the working state; planted fault tests/faults/core_dead.patch must fail
       rows line and pm_amp1 (fault checks)
     - covered
   * - R5
     - test mode as a DC bench cannot fail; the tester can read too early
     - bench ``testmode``: transients with the pin precharged to 0 V and VDD, read at t_wait
       (benches/tester.inc), which the trim procedure also waits
     - covered; row test_mode met at typ
   * - R6
     - 10 pF on vbe inside the PTAT loop
     - bench ``loop``: both loops with the mux off and with 10 pF on each source, rows pm_amp1
       and pm_amp2 (unlocked), and a kick transient
     - covered
   * - R7
     - power-up state and blank fuses never simulated
     - tb/testport_tb.sv (row testport_bench); bench ``startup`` runs at the nominal code
     - covered
   * - R8
     - TC budget left out curvature and the slope of intercept error
     - row tc at every corner; row tc_mismatch (unlocked)
     - open: tc 41.7 / 80.4 / 31.8 ppm/C at typ / slow_cold / fast_hot; tc_mismatch 11 of 30
       samples above 60. Since commit e4f0524 (section 8), covered: tc 10.51 / 33.02 / 36.39
       ppm/C, tc_mismatch 59.4 ppm/C worst of 30 (CI run of commit 558cb4e)
   * - R9
     - trim span, LSB and centring did not close
     - bench ``trim``: rows trim_step, trim_span_up, trim_span_down, untrimmed_corner,
       untrimmed_mismatch (unlocked); rows trim_error, trim_error_mismatch
     - met at every corner: step 1.52 mV, spans 14.4 mV or more, untrimmed 5.93 mV worst,
       trim_error_mismatch 30 of 30 within 3 mV; untrimmed_mismatch open (-17.1 / +15.6 mV)
   * - R10
     - output-resistance formula
     - bench ``rout``, row rout (unlocked, budget 150 to 250 kOhm)
     - covered: 195 to 205 kOhm (output-stage review, OS2)
   * - R11
     - no run-time budget
     - each trim is a binary op search of at most 6 codes in one ngspice run; .ci/run prints
       its own time
     - covered

2. Second review of the plan
============================

Cases read from the plan and the specification, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - #
     - finding, briefly
     - covered by
     - status
   * - S1
     - npn mismatch overruns the trim span while every row can pass
     - rows trim_step, trim_span_up, trim_span_down, untrimmed_mismatch (unlocked); the
       mismatch budget (doc/mismatch.md); attempts in doc/failures.md, section 3.1
     - open: untrimmed_mismatch on signoff/pending
   * - S2
     - the tester would burn the code, not the fuse word
     - the trim procedure prints the fuse word code ^ NOMINAL; tb/testport_tb.sv burns it
       into trim_in and checks trim = code after reset with ovr = 0
     - covered

3. Review of the first cut
==========================

Findings F1 to F13 of the review of the first cut (commit b1fcc29). F9 belongs to the model and
flow issue; F10 to F13 were lesser points.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - #
     - finding, briefly
     - fix, and the test or run
     - status
   * - F1
     - M5 leaves weak-inversion saturation when hot at ff
     - M5's drain folded to d5 (outstage); bench ``headroom`` prints VSD5 - 4 UT (hr_m5_mv) at
       -20 and 120 C, 1.08 and 1.32 V; row tc at fast_hot
     - covered: M5 keeps at least 98.7 mV over 4 UT at fast_hot (output-stage helper's run);
       tc at fast_hot 31.8 ppm/C
   * - F2
     - node s has no window: M3 short at slow_cold
     - weak-inversion tail mirror without cascode, cascoded reference (outstage); bench
       ``headroom`` (hr_m3_mv); rows psrr_mismatch and line_mismatch over 30 samples
     - covered at typ and fast_hot: M3 saturated at every point of the headroom bench;
       psrr_mismatch and line_mismatch met in every sample there; at slow_cold 11 and 9 of 30
       samples give no figure (section 7, LR1)
   * - F3
     - the trim span cannot cover the spread
     - Q1 of 8 units, I_P = 3 I_N, larger sinks, amp1 and M1/M2; the budget in
       doc/mismatch.md; rows trim_error_mismatch, tc_mismatch, untrimmed_corner,
       untrimmed_mismatch
     - open: trim_error_mismatch met; untrimmed_mismatch on signoff/pending; tc_mismatch met
       since commit e4f0524 (59.4 ppm/C worst, CI run of commit 558cb4e)
   * - F4
     - the start-up stays on in slow, cold parts at high supply
     - the sense compares a pg copy with a weak pull-down (startup); row startup_mismatch
       (unlocked) over 30 samples at -20 and 120 C, 1.08 and 1.32 V
     - covered: startup_mismatch over 120 runs at each corner, start-up off at the end
       (section 7, LR1)
   * - F5
     - the test mux's off switches leak into VREF when hot
     - one low-leakage tap on VREF (testmux); benches ``trim``, ``tc`` and ``testmode`` hold TP
       at 0 V and at VDD as well as floating
     - covered
   * - F6
     - the loop bench's margins came from operating points that no check saw
     - loop, psrr, rout, noise and tc turn the transient fallback off before their checked op,
       so every later analysis reaches the same state or stops with no figure
     - covered
   * - F7
     - rows that matter per part are judged only on the nominal netlist
     - rows line_mismatch, psrr_mismatch, startup_mismatch (unlocked), 30 samples each at
       every corner (at typ only until the review of section 7, LR1)
     - open: psrr and line at slow_cold (failure notes, section 3.4)
   * - F8
     - the schematics carry no wire loads
     - CW* capacitors in every leaf from one rule (scripts/wireload.tcl) and on the top's nets
       (cells/vref.spice)
     - covered
   * - F9
     - the logic does not act in the analog run
     - the test port under d_cosim in the trim bench: the tester's edges through 50 ohm into
       rtl/testport.sv (Icarus), its trim and en through bridges into the core; at every read
       the bench stops unless the core's bits are the code and source asked for; the same
       codes and errors as the .op search at the three corners and in three samples
       (``signoff sim``, commit 29549a2)
     - covered
   * - F10
     - ``make trim`` wrote its own corner header
     - ``make trim`` runs the trim bench through ``signoff sim``
     - covered
   * - F11
     - the startup bench kept its own trim target and every deck its own code 12
     - one trim target and one nominal code in benches/tester.inc, which every deck includes;
       scripts/trim.tcl stops if the code differs from NOMINAL of the RTL
     - covered
   * - F12
     - the review table belongs in doc/design_review.rst
     - this file
     - covered
   * - F13
     - files open with summaries rather than the house banner
     - banners on every deck, script and source
     - covered

4. Review of the output stage
=============================

The folded output stage (F1, F2) was reviewed against the specification by a reviewer with no
part in it, by reading and by short runs of its own decks and of the project's benches in a
copy, on commit 6d9c7ab. The record of the review held before the stage was built was lost
with an interrupted session; this review was held after it was built. Cases OS1 to OS5 are its
serious findings, each with the reviewer's run; the lesser points follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - #
     - finding, with the reviewer's run
     - fix, and the test or run
     - status
   * - OS1
     - TC after trim about 91 ppm/C at ss, 1.08 V, code 7 (ops at -20, 27, 90, 120 C: 606.58,
       606.41, 613.49, 605.75 mV): the core current peaks near 100 C and falls as the sinks
       enter triode, and M4 in moderate inversion passes the current level into V3
     - the core's sinks kept in saturation when hot, or M4 toward weak inversion; row tc at
       slow_cold; attempts in the failure notes, sections 3.2 and 3.3
     - open: 80.4 ppm/C; covered since commit e4f0524, the reference current copied from M1
       (section 8): 33.02 ppm/C at slow_cold (CI run of commit 558cb4e)
   * - OS2
     - output resistance 439 to 517 kOhm at the corners against the 150 to 250 kOhm budget:
       I5 is only 0.29 to 0.35 of I6 since MP was widened
     - I5 raised (more of I4 into M6, or a smaller MP with line held another way); bench
       ``rout`` at the three corners
     - covered: M6 sinks I4/3, I5 about 0.18 uA; rout 195 to 205 kOhm
   * - OS3
     - test-mode recovery 131 us at ss, -20 C, 1.08 V (x selected, pin at 0 V: M10 gives 34 nA
       there) and 97 to 103 us with VREF selected and the pin at VDD (only I5 pulls VREF down);
       t_wait = 400 us is then 3.05 times the worst, not five
     - I5 raised (OS2); t_wait 800 us from the crossings' worst, 160 us (ss MOS with bcs,
       -20 C, 1.08 V); the x branch's current is unchanged
     - covered: worst recovery 159.5 us at the ss-bcs crossing, 5.0 times under the wait
   * - OS4
     - the benches drove the trim bits from fixed sources: at ff, 120 C the off switches SPk
       leak into VREF with VDD - tk, so PSRR read 46.6 dB at code 12 and 40.0 dB at code 31
       with the bits fixed, 59.6 and 61.9 dB with them following VDD
     - the benches drive the bits and enables from VDD (commit after 6d9c7ab); rows
       psrr_codes and line_codes run psrr and line at codes 0 and 31 beside the nominal code
       at every corner (fast_hot: 55.1 dB and 1.76 mV/V at code 0, ``signoff sim``)
     - covered
   * - OS5
     - psrr, rout, loop and tc printed no figure at typ and slow_cold, and the tc sweep's first
       point landed in false states (VREF 0.72 V with the core at 21 uA; VREF 0.24 V with the
       start-up on)
     - every op runs Newton first (optran's first flag was 0, which skipped it); the benches
       turn the fallback off before their checked op, so every later analysis reaches the
       same state; bench ``states`` holds ng and pg by clamps at six states around and
       beyond the two met (VREF 0.73 V with the core at 26 uA; VREF 0.10 to 0.21 V with the
       core off) and lets go: VREF settles within 42.2 us at worst (slow_cold) and ends in the
       working state at every corner, so neither is a latch (row states_recover, 50 us, the
       start-up's limit; ``signoff sim``)
     - covered

Lesser points of the same review, each for the issue that touches the file: M6 keeps 23 mV at
ss, -20 C; MB sits 4 to 6 mV inside triode at every corner (I3/I_MP 7.87 to 7.99 instead of
8), and the headroom bench does not read it; the schematic's claim that I4/I5 holds when the
tail current moves does not hold (d ln(I4/I5)/d ln I3 is about -1.8); the fold loop (VREF, M5,
d5, MC) is stable in the reviewer's broken-loop deck (T0 about 47 dB, margin 84 to 99 deg,
24 to 29 kHz with 10 pF through the mux); the loop bench now kicks it (row fold_kick: worst
swing back 0.40 / 12.3 / 0.11 % at typ / slow_cold / fast_hot against 23 %, ``signoff sim``);
untrimmed_corner read 8.45 mV at fast_hot; start-up at ff, 120 C, 1.08 V took 32.8 us against
a 25 us budget; the output group's mismatch share is 0.94 mV sigma at typ (20 samples).

5. The drawn core
=================

This section records how the specification's parts on the drawn core are covered and which
figures are extracted; section 7 holds the review of the drawn core, the model and the flow. From commit 58aba79 on, every bench of
``signoff/murex-vref.toml`` simulates ptat (with amp1) as its extraction, edited as the layout
notes say (doc/layout.md, section 5); startup, halfvbe, outstage and testmux stay schematics with
their wire loads, which the tool's table marks "on the schematic" for the whole run. The rows
marked extracted in the specification (tc with the trim re-run, line, psrr) are therefore judged
on the extracted core at every corner, as are all other rows.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - part of the specification
     - check, and the run
     - status
   * - npn pair a common-centroid array with dummies
     - layout/ptat.tcl; lvs of ``signoff/ptat.toml`` (99 devices, 38 shorted dummies dropped);
       planted fault npn_dummy (one Q1 unit wired as a dummy) caught by lvs
     - covered
   * - PMOS pair interdigitated
     - M1/M2 drawn B B A B B A B B in 6u units, the schematic the same; lvs
     - covered
   * - make layout, drc, lvs and pex
     - Makefile targets; drc and lvs pass in ``signoff run signoff/ptat.toml`` (SIGNOFF PASS on
       commit 58aba79)
     - covered
   * - extracted core back in the macro
     - ptat's ``layout`` and ``extracted`` keys in ``signoff/murex-vref.toml``; extracted and
       schematic VREF agree within 0.01 mV at typ (doc/layout.md, section 5)
     - covered
   * - the kit's two rules measured (LU.b, wide-metal space)
     - ``make rules`` (scripts/rules.tcl): LU.b 2.94 um against 20 um; least wide-line margin
       0.03 um on Metal3 (doc/layout.md, section 6)
     - covered
   * - a row on the block alone
     - ptat_ratio in ``signoff/ptat.toml``: 2.111 to 2.163 UT over the corners
     - covered


6. The test port's flow
=======================

Points found while the test port went through the stock OpenROAD flow (the flow's writer, by
reading rtl/testport.sv and by its runs; no separate review). Each is a property of the logic
that the datasheet's conditions cover, not a change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - #
     - point
     - answer, and the test or run
     - status
   * - TP1
     - trim is a multiplexer after the ovr and code flops, not straight from flops as en[5:1]:
       it can glitch for a gate delay when a load changes ovr and code on the same edge
     - a nanosecond on a trim gate moves VREF by far less than the trim step (Cout and the
       output stage settle in microseconds); the tester reads only after its 800 us wait
     - accepted
   * - TP2
     - rst_n is not synchronised to tp_clk, so a release while the tester clocks could leave
       a flop metastable
     - at power-up tp_clk is idle; the datasheet asks tp_clk idle at the release (section 3)
     - accepted, in the datasheet
   * - TP3
     - the flow bench runs the kit's DRC deck without its density rules: the bare block gives
       nine density markers (metal, active and poly density) and no other
     - density is judged on the chip after fill; row testport_drc counts every other marker
     - accepted

7. Review of the drawn core, the model and the flow
===================================================

A reviewer with no part in the work read commits 83c18ed to 7b0360d against the specification,
the architecture, the tool notes and the issues' texts, and checked the README's and the
datasheet's figures against the CI run of commit 6225a2a (it found them equal, and
scripts/plots.py and model/spreads.tcl reproduce the plots and the yield's spreads from that
run). It read the layout script, the configurations, the new benches, the model, the flow and
the documents in full, and the changed AC benches as diffs. Its findings, most serious first:

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - #
     - finding
     - fix, and the test or run
     - status
   * - LR1
     - line_mismatch, psrr_mismatch and startup_mismatch ran at typ only, though their texts
       and F7 said every corner
     - the rows run at the three corners; startup_mismatch meets 50 us in all 360 runs (worst
       35.6 us, slow_cold); psrr and line give no figure in 11 and 9 of 30 samples at
       slow_cold, where Newton fails (failure notes, section 3.4)
     - open: psrr and line at slow_cold
   * - LR2
     - the model's output-stage terms were fitted from the whole macro's nodes, so model_match
       at typ tested the fit against itself
     - X, V3, the trim and the line terms are fitted from outstage alone, driven by the core
       block's nodes; the check is the only DC run of the whole macro (commit b6a03d0):
       model_match 0.083 / 0.291 / 0.084 mV at typ / slow_cold / fast_hot
     - covered
   * - LR3
     - ``make testport`` ran the flow only; the specification asks the logic bench too
     - it runs benches/testport.sh, then the flow
     - covered
   * - LR4
     - the tester's 800 us wait rested on an older run, and no row held it
     - row tester_wait: the worst recovery at each corner at most 160 us (a fifth of the
       wait; 91.0 us worst, slow_cold); the datasheet names the crossings run of commit
       cd7b4ba beside 159.5 us
     - covered
   * - LR5
     - scripts/rules.tcl printed negative margins and exited 0; its test cases were not kept
     - it exits 1 on a broken rule or no tie; tests/rules_test.sh runs it on two layouts of
       known figures (tests/cases/rules_cases.py), one of them broken, in ``make check``
     - covered
   * - LR6
     - the review table implied a layout review that had not been held
     - the text says what the section records; this section is the review
     - covered
   * - LR7
     - the layout notes claimed amp1's pair and the sinks met their mismatch shares
     - doc/layout.md gives their shares against the budget and the pending row they feed
     - covered
   * - LR8
     - ptat_ratio's text said one unit more or less on either side fails; a Q2 unit moves it
       by 0.016 UT
     - the text says one Q1 unit, and that lvs catches a Q2 unit
     - covered
   * - LR9
     - the headroom figure came from the transient fallback
     - a Newton re-solve fails at ss, 120 C, 1.08 V; the bench keeps the fallback's op and
       says so; the row misses there by about 148 mV, far beyond the fallback's millivolts
     - accepted
   * - LR10
     - the trim's bridges keep XSPICE's 1 ns edges
     - the library says why 1 ns serves: each read comes 800 us after the edge
     - accepted
   * - LR11
     - the trim_segment fault's text said 0.03 %; the run read 0.038 %
     - 0.04 %
     - covered
   * - LR12
     - doc/layout.md gave one well per group 1.8 um apart (five wells, 2.0 um apart); the
       layout script's comment gave the old height
     - both corrected
     - covered
   * - LR13
     - the datasheet did not say that 495 of the 500 yield parts run on the Tcl equations;
       Q2's hot VBE read 0.39 V against the model's 0.38 V; its layout picture came from
       another script
     - said; about 0.38 V; scripts/plots.py draws the layout too, from the run's checkout
     - covered
   * - LR14
     - the review table's header named an older run; two lines of the psrr bench unindented
     - corrected
     - covered
   * - LR15
     - ``make layout`` kept an old GDS if Magic wrote none
     - it deletes the GDS first
     - covered


8. Reviews of three proposed fixes of the core
==============================================

Row tc misses at slow_cold (failure notes, section 3.3). Hand decks on the schematic traced the
miss to two causes in ptat: the reference branch's sinks (drain r = e1 - VGS(MNC)) leave the
core sinks' VDS (v1 = e1 - VSG(M1)) when hot, so I_R / 3 I_N rises from 1.02 at -20 C to 1.14 at
120 C (ss, 1.08 V); and amp1's pair runs short of VSD when hot, so its offset v1 - v2 grows from
-45 uV to 1.96 mV. Three fixes were proposed, each reviewed before it was built by a reviewer
with no part in the work, against the specification and the design conditions, with its own
hand decks and runs on the proposed netlists. The first two were not built; the third was
built, with the amendments its review asked for (commit e4f0524).

The first form: amp3, a second instance of amp1, forcing r = v1 through MNC's gate (gc), MNC
12u/8u, and amp1's pair bulk on VDD. On the schematic (``signoff sim`` target, then tc at three
corners): tc 27.19 / 25.33 / 54.12 ppm/C at typ / slow_cold / fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - #
     - finding
     - test or run that shows it
     - status
   * - CA1
     - gc low at start: ss, -20 C, 1.08 V settles in 112.5 us; over 30 samples every run over
       50 us, one held at 0.083 uA core current (recovered at 186 us in a 2 ms run)
     - bench ``states`` with gc clamped at 0 V, 0.15 V and VDD, every corner, 30 samples
     - blocking; not built
   * - CA2
     - amp3's own loop: 21.4 deg at typ (crossover 1.86 MHz), 17.8 to 37.3 deg over the corners;
       a kick into gc rings at 2 MHz
     - a phase-margin row for amp3 (45 deg) and a kick into gc, every corner and tester load
     - blocking; not built
   * - CA3
     - pm_amp1 with 10 pF on vbe 46.5 deg at typ and 46.3 deg at slow_cold (54.4 and 54.3 deg
       now)
     - bench ``loop`` at three corners, extracted core
     - not built
   * - CA4
     - amp3's low-frequency loop gain falls from 50 dB (27 C) to 10 dB (120 C) at ss: the
       triode sinks send a change at r back into v1
     - that loop gain over 27 to 120 C at ss and ff, 30 samples; tc with the fallback off
     - not built
   * - CA5
     - the pair bulk on VDD: line 2.73 mV/V and PSRR 47.5 dB at ss, 120 C, 1.08 V (1.15 mV/V and
       54.9 dB now)
     - line and psrr at ss, 120 C, 30 samples
     - not built
   * - CA6
     - amp3's offset (0.36 mV sigma) becomes slope: about 7 ppm/C at 3 sigma at typ, 15 at
       slow_cold; untrimmed sigma 4.19 to 4.43 mV
     - rows tc_mismatch, untrimmed_mismatch; a line in the mismatch budget
     - not built
   * - CA7
     - fast_hot's 54.1 ppm/C leaves 5.9 ppm/C before extraction and mismatch; the rise above
       90 C is junction leakage into d5
     - tc on the extracted core, three corners
     - not built
   * - CA8
     - margins of amp3's pair, its load, MNC and MNCt at the crossings (MNCt -39 mV at ss, -20 C,
       1.08 V, as now)
     - amp3, MNC and MNCt in bench ``headroom``
     - not built
   * - CA9
     - hints for the drawn core's names of amp3's nodes; trim target, model fit and ptat_ratio
       follow the change
     - bench ``target``, ``model``; signoff/ptat.toml
     - not built
   * - CA10
     - amp3's five devices and a wider MNC have no room in the 120 x 120 um cell
     - a floor plan first; ``make layout drc lvs pex``
     - not built

The second form: a replica level shift. A diode NMOS MND1 (2u/4u) with its source on v1, fed by a
pg copy MPD1 (0.39u/16u), sets MNC's gate g1; MNC is eight MND units (16u/4u), so r sits within a
few mV of v1; a dummy MPD2/MND2 on v2. The reference branch carries I_S (one sink MNR, MPR
4.27u/16u); sinks 10u/20u and amp1's load 8u/32u for the offset; the output stage re-centred (M4
16u/10u, M5 eight 32u/0.5u units, segment unit 12.16u, M7 L 0.32u). On the schematic: tc 27.01 /
42.14 / 43.98 ppm/C, trim target 587.79 mV.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - #
     - finding
     - test or run that shows it
     - status
   * - CR1
     - a start-up latch: the start-up's pull on ng takes v1 to 0 V, g1 follows it, MNC is off and
       the reference branch cannot pull pg (ss, -20 C, 1.32 V: VREF 0.216 V, core 0.06 uA);
       startup 91.2 us at typ, -20 C, 1.08 V (old cells 15.5 us)
     - bench ``startup`` at every corner, supply and temperature; startup_mismatch at -20 C with
       30 samples
     - blocking; not built
   * - CR2
     - states_recover 59.7 us at typ; at slow_cold three held cases end in the latch of CR1
     - bench ``states`` at three corners, plus v1 and g1 clamped near 0 V
     - blocking; not built
   * - CR3
     - pm_amp1 48.3 deg at slow_cold with 10 pF on vbe (54.0 deg now): the wider load ML1, ML2;
       4u/32u gives 58.8 deg
     - bench ``loop`` at three corners, every tester load
     - not built
   * - CR4
     - MND1's offset (1.46 mV, 1 sigma) moves VREF 1.7 mV at ss, 120 C: about 64 ppm/C at -1 sigma
       at ss, against 0.26 mV for the same draw on today's MNC gate
     - tc_mismatch at slow_cold and typ; a mismatch.tcl group run of MPD1, MPD2, MND1, MNC, MNR
     - not built
   * - CR5
     - line 1.85 mV/V at fast_hot (1.46 now) and 2.27 mV/V at ss, 120 C; PSRR 60.9 dB at typ
       (64.6 now)
     - line, psrr and their code and mismatch rows at fast_hot, extracted core
     - not built
   * - CR6
     - MNCt -49 mV at ss, -20 C, 1.08 V and -6.7 mV at ff, 120 C, 1.08 V
     - MNC, MNCt and MPD1 in bench ``headroom``
     - not built
   * - CR7
     - the start-up sense sees pg 10 mV higher at ss, -20 C (condition 10)
     - startup_mismatch at ss, -20 C, 1.32 V
     - not built
   * - CR8
     - row D with MPD1, MPD2 and row R1 with an eight-finger MNC exceed the 120 um cell
     - a floor plan first; ``make layout drc lvs pex``
     - not built
   * - CR9
     - the target 2.8 mV above its 585 mV floor, reached through M7's L
     - bench ``target`` after each fix; trim at three corners; untrimmed_mismatch
     - not built
   * - CR10
     - supply 6.31 uA (7.62 now); noise 46.0 uV (42.5 now; stretch row)
     - rows supply_current, noise
     - note

A start-up leg into g1 (a PMOS on the start-up's k node, 0.15u/10u, a port added to startup and
ptat; hand runs of ``signoff sim`` on a copy) brought startup to 15.7 to 48.0 us at typ and
slow_cold, but states_recover stayed at 56.5 to 57.9 us at slow_cold with the leg at 0.15u/4u and
0.3u/2u (limit 50 us). That amendment had no review of its own.

The third form: the reference current copied from M1's own current. MR1, one M1 unit (source and
well on e1, gate v1), puts I_M/2 into the diode MNd; units of MNd (MNP, gate nd, under the
cascode MNCt) sink I_R from the diode MPR, so the sinks' triode when hot no longer moves I_R;
MR2, three M2 units, draws the same I_M/2 from vbe. MPA, MPB 18u/16u for more npn current, amp1's
pair bulk on VDD, and the output stage re-centred. As reviewed: MNP six 1.5u/6u units, MPR
12u/16u, MNCt 24u/2u, M4 15u; tc 18.74 / 14.11 / 43.50 ppm/C at typ / slow_cold / fast_hot on the
schematic. The reviewer ran the project's benches on a copy of that tree and its own hand decks
and held-state bench.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - #
     - finding
     - fix, and the test or run
     - status
   * - CT1
     - PSRR at slow_cold 44.45 dB (limit 46; 62.18 before): MNCt in triode at 1.08 V lets y,
       the reference sink's drain, follow pg
     - MNCt 6u/4u, so y sits about 90 mV lower: psrr 58.48 / 59.37 / 54.66 dB at slow_cold /
       typ / fast_hot (``signoff sim`` psrr on the tree of commit e4f0524, extracted core)
     - covered (psrr; psrr_mismatch pending)
   * - CT2
     - line close to its limit: 2.40 mV/V at fast_hot (1.54 before)
     - with MNCt 6u/4u: 0.89 / 1.09 / 1.98 mV/V, 2.11 at code 0 (same runs)
     - covered (line, line_codes)
   * - CT3
     - pm_amp1 with 10 pF on vbe 39.9 deg at typ, 42.9 deg at slow_cold; crossover 90 kHz
     - the reference branch at I_R = 1.5 I_M (MNP three units, MPR 6u/16u): 50.0 / 51.5 / 62.6
       deg at typ / slow_cold / fast_hot (bench ``loop``, same tree)
     - covered (pm_amp1)
   * - CT4
     - MNCt -52.7 mV from saturation at ss, -20 C, 1.08 V
     - MNCt 6u/4u; MNCt is not among the headroom bench's devices
     - open: not in bench ``headroom``
   * - CT5
     - margins of MR1, MR2, MNP at the crossings: at least +67 mV (reviewer's hand decks)
     - none needed; not in bench ``headroom``
     - note
   * - CT6
     - MNP drains to y and MNd to nd, so I_R / I_M is 3 to 8 % off its ratio, drifting 2.2 %
       at ss over temperature (12 % before)
     - accepted: the drift is what the tc bench sees
     - covered (tc)
   * - CT7
     - mismatch of the small units MNd, MNP and of MR1 against MR2 (Q1 against Q2)
     - scripts/mismatch.tcl group ``copy`` (MR1, MR2, MNd, MNP, MNCt); ``sinks`` is MN1, MN2 only
     - group runs (doc/mismatch.md): copy 1.98 / 2.00 / 1.89 mV sigma at typ / slow_cold /
       fast_hot, all 5.17 / 4.60 / 6.10 mV; untrimmed_mismatch and tc_mismatch stay pending
   * - CT8
     - start-up and held states: no latch (nd, v1, e1 held at 0 V, nd at 0.9 V; reviewer's own
       bench); slow_cold states 45.1 us against 50
     - MK 0.6u/1u (was 0.15u/4u), MNd and MNP 1u/8u: startup at most 40.4 us, states_recover at
       most 37.0 us over the three corners (benches ``startup``, ``states``, same tree)
     - covered (startup, states_recover); nd clamps not in bench ``states``
   * - CT9
     - supply 9.98 uA at typ against the 9 uA budget of the architecture
     - with I_R = 1.5 I_M: 8.04 uA at typ (bench ``idd``, same tree)
     - covered (supply_current)
   * - CT10
     - MR1 and MR2 do not fit in row C of the 120 um cell
     - MR2 in row C beside M2c, MR1 in row R1: 114.5 x 107.2 um; drc, lvs, pex and ptat_ratio
       pass (``signoff run signoff/ptat.toml``, SIGNOFF PASS)
     - covered; MR1 sits apart from M1 (gradient not measured)
   * - CT11
     - stale names: hints of r, not nd; layout and mismatch notes; trim target
     - hint on nd; doc/layout.md, doc/mismatch.md and scripts/mismatch.tcl name the copy;
       trim target 592.11 mV at code 12.13
     - covered
   * - CT12
     - amp1's pair bulk on VDD, where design condition 2 says never a bulk on VDD (its sentence
       is about the intercept's devices, M7 or M4; the first form's review measured 2.73 mV/V
       at ss, 120 C, 1.08 V)
     - at ss, 120 C, outside the sign-off corners: line 2.50 mV/V (2.50 at codes 0 and 31), PSRR
       49.3 dB (``signoff sim`` line and psrr, --corner slow_cold --at temp=120, on commit
       89e6847); at the corners, rows line and psrr are met
     - note: within the limits at that point, with less margin than at the corners


9. Review of the drawn core, the model and the flow: every part at every corner
===============================================================================

The review held on commit 321f5bc (shared design review, "Review of the drawn core, the model
and the flow") found four serious faults, G1 to G4, and lesser points. This issue changed no
form of the circuit: the output stage and the core were resized, so no new form went to a
review of its own. Figures are from the CI run of commit 5ee1a16 (``signoff run`` through
``.ci/run`` on a clean clone, ptat as the drawn core's extraction) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - #
     - finding
     - fix, and the test or run
     - status
   * - G1
     - TC after trim held in the nominal parts only; tc_mismatch ran at typ only (worst 59.4
       ppm/C); at slow_cold and fast_hot the same samples read up to 70.5 and 87.5 ppm/C
     - tc_mismatch runs its 30 samples at the three corners; scripts/mismatch.tcl ``--tc``
       gives TC after trim group by group (the sinks and the copy spread it most, not the
       groups the budget table names; doc/mismatch.md); the output stage and the core resized
       (failure notes, sections 3.5, 3.6). Worst parts 44.3 / 60.2 / 54.1 ppm/C at typ /
       slow_cold / fast_hot, 89 of 90 runs within 60; the model's yield at each corner 100 /
       91.0 / 100 % (rows trim_yield, trim_yield_corners)
     - open: one slow_cold sample at 60.2 ppm/C (signoff/pending, three recorded attempts)
   * - G2
     - the untrimmed spread reached the end of the trim span at slow_cold; the largest step
       used 1.58 of the 2 mV allowed
     - segment unit 8.56u against M5: largest step 1.87 / 1.83 / 1.91 mV, span +16.4 / -17.4
       mV at typ (was +-14.9); untrimmed_mismatch at the three corners (sigma 3.65 / 3.64 /
       3.63 mV, was 5.17 at typ); row trim_error_corners (every sample at slow_cold and
       fast_hot within 3 mV after trim: worst 0.645 mV) and row span_margin (the span left
       beyond each part's error, mean less 3 sigma 6.78 / 4.84 / 4.14 mV)
     - covered (span_margin, trim_error_corners); untrimmed_mismatch open against its +-6 mV
       budget
   * - G3
     - Design condition 13 forbade the one sound op at slow_cold; the psrr deck's second op
       was no Newton from the first
     - psrr, noise and rout take one checked op and leave the fallback on for their analysis;
       line leaves it on in its sweeps; loop keeps it off (its 1 F holds). Every sample gives
       a figure at every corner; in the samples that took the fallback, twice its length gave
       the same figures within 0.0011 dB and 0.0042 mV/V on the final cells (failure notes,
       section 3.4)
     - covered (psrr_mismatch, line_mismatch)
   * - G4
     - the corners' TC set at the hot end: fast_hot rose 2.0 mV from 100 to 120 C, slow_cold
       fell 2.7 mV from 60 to 120 C
     - fast_hot: mostly the ff intercept, not leakage (hand decks); M7 at twice its current
       density moves the ff zero-slope output from -2.3 to +0.24 mV of typ's; the drains'
       leakage is gate-edge current in the kit's cards, and cutting it made slow_cold worse.
       slow_cold: amp1's pair 24u/8u and loads 4.4u/32u. tc 7.50 / 28.52 / 21.12 ppm/C (was
       10.51 / 33.02 / 36.39)
     - open: slow_cold above the 25 ppm/C stretch (a pair of 48u/8u read 19.9 on the
       schematic but held states_recover at 58.8 us)
   * - GL1
     - supply current 12.59 uA at ff, 120 C, 1.32 V (bounded at typ only)
     - re-run on this design (``signoff sim`` idd at fast_hot, 120 C, extracted core): 14.32
       / 14.45 uA at 1.08 / 1.32 V, with M7's current doubled; 8.68 uA at typ, where the row
       binds; the datasheet states both
     - note
   * - GL2
     - thin margins to re-read after a resize: pm_amp1 50.0 deg at typ, startup_mismatch 44.9
       us at slow_cold
     - re-read: pm_amp1 55.9 / 56.6 / 69.6 deg; startup_mismatch 41.9 us worst; but
       states_recover now 48.5 us at slow_cold (was 34.2), the pair's gates on v1 and v2
     - covered; states_recover's margin is the thin one now
   * - GL3
     - the ptat bench bounds the core current from below only
     - not changed in this issue
     - note
   * - GL4
     - the headroom row's sinks share one VDS, so their ratio holds in triode
     - -159.1 mV at ss, 120 C, 1.32 V (was -155.1); analysis in failure notes, section 3.2
     - open
   * - GL5
     - the architecture's TC budget names amp1's pair, M1/M2, M4/M5 and the stack as the
       offsets that are not PTAT; the group runs find the sinks and the copy first, and the
       output group's share mostly in M7, not M4/M5 (a current ratio set in weak or moderate
       inversion errs by a constant voltage)
     - doc/mismatch.md states it with the group runs; the shared architecture is not the
       project's to edit
     - note, for the architecture
   * - GL6
     - scripts/mismatch.tcl's group m12 missed M1 since M1 became 6u units
     - the glob takes every unit (commit 64d9b91): m12 0.83 mV at typ, not 0.50
     - covered
   * - GL7
     - the planted fault trim_segment no longer applied to the 8.56u unit
     - remade: MT2 at 7.56u; model_segments reads 10.85 % at typ against 2 %
     - covered (fault trim_segment)
   * - GL8
     - the noise figure gave no contributors
     - the noise bench's post script ranks the devices at 1 Hz: amp1's pair 5.70 uV/rtHz each,
       M1's units 4.40 each, MN2 3.34 of 16.39 uV/rtHz at typ (datasheet, section 4.3)
     - covered; row noise (stretch) missed at 35.2 / 33.2 / 39.1 uV rms


10. Review of the datasheet
===========================

A reading of the datasheet found three statements that would mislead a user; only the documents
changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - #
     - finding
     - fix, and the test or run
     - status
   * - DS1
     - unstated: the meter's DC load on TP, settling's start, the 0.4 mV trimmed error's
       conditions
     - datasheet, sections 1, 3, 4.3, 5: high-impedance meter (10 MOhm fails the trim),
       settling from the ramp's end, 0.67 mV over mismatch
     - note
