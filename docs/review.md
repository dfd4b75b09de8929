# Review table

Each finding of the reviews of the plan, the bench or test in this project that covers it, and
its status. Findings R1 to R11 come from the design review of the plan (Design review of the plan,
table of findings); cases S1 to S2 from the second review of the plan. Figures are from the
run named in the README (`signoff run`, commit 6260f8b). Status words: "covered" (the
bench or test exists and runs in CI), "open" (it runs, and its row is unmet and on
signoff/pending), "not built" (the part it needs does not exist yet; on signoff/pending).

| # | finding, briefly | covered by | status |
|---|---|---|---|
| R1 | the target window needs a non-PTAT intercept that tracks the corners | M7's n-well on vbe with short L (outstage); bench `target` prints the zero-slope output at typ (row trim_target) and at the ss and ff processes (rows target_slow_cold, target_fast_hot, unlocked); row tc | intercept rows met (1.7 and 3.6 mV from typ); row tc open at fast_hot (216 ppm/C) |
| R2 | amp2's NMOS tail had no NMOS bias | halfvbe takes ng, amp2's tail gate nb = ng; rows supply_current, line, psrr | covered |
| R3 | the start-up row passed a reference that never starts | bench `startup`: 150 us past the ramp, end state judged against an absolute window, run length printed when wrong; planted fault tests/faults/startup_disabled.patch must fail row startup | covered |
| R4 | a failed operating point silently becomes a 10 us transient | `spice.init` sets the fallback to 200 us; every DC, AC and noise bench and the trim procedure check the working state and print no figure otherwise; planted fault tests/faults/core_dead.patch must leave row line without a figure | covered |
| R5 | test mode as a DC bench cannot fail; the tester can read too early | bench `testmode`: a transient with the pin precharged to 0 V and to VDD, judged at t_wait (benches/tester.inc), which scripts/trim.tcl also reads; the bench prints the worst recovery (59 us at typ, so t_wait = 300 us) | covered; row test_mode met (9 uV worst) |
| R6 | 10 pF on vbe inside the PTAT loop | bench `loop`: phase margin of both loops with the mux off and with 10 pF on each mux source, rows pm_amp1 and pm_amp2 (unlocked) at every corner | covered; worst 65.4 and 63.5 deg. The PTAT loop's unity gain (57 kHz with 10 pF on vbe at typ) is above the 30 kHz of design condition 7: shown stable with that load instead |
| R7 | power-up state and blank fuses never simulated | tb/testport_tb.sv (power-up with reset low, reset during and after a shift, blank fuses give NOMINAL; row testport_bench); bench `startup` runs with the nominal code, which blank fuses give | covered |
| R8 | TC budget left out curvature and the slope of intercept error | row tc at every corner; row tc_mismatch (unlocked) over the 30 mismatch samples | open: tc 216 ppm/C at fast_hot, tc_mismatch 83 ppm/C worst |
| R9 | trim span, LSB and centring did not close | Wu/W0 = 0.047, untrimmed design at code 12; bench `trim` prints the untrimmed VREF, the largest step and the span: rows trim_step, trim_span_up, trim_span_down, untrimmed_corner, untrimmed_mismatch (unlocked); rows trim_error, trim_error_mismatch | open: step, span and trim_error met; untrimmed_corner 13.5 mV at slow_cold, mismatch spread and trim_error_mismatch missed |
| R10 | output-resistance formula | bench `rout`, row rout (unlocked, budget 150..250 kOhm) | open: 250 to 332 kOhm |
| R11 | no run-time budget | each trim is a binary .op search of at most 6 codes in one ngspice run; .ci/run prints its own time | covered |
| S1 | npn mismatch overruns the trim span while every row can pass | rows trim_step, trim_span_up, trim_span_down and untrimmed_mismatch (unlocked); mismatch attempts in docs/failures.md | open |
| S2 | the tester would burn the code, not the fuse word | scripts/trim.tcl prints the fuse word code ^ NOMINAL; tb/testport_tb.sv burns code ^ NOMINAL into trim_in, resets with ovr = 0 and checks trim = code for every code | covered |

## Second review of the plan

Cases read from the plan and the specification, with nothing simulated; kept here in the
project's own words where they held.

- S1. With Q1 one unit and N = 8, the npn's 10 % Is sigma per unit alone gives several mV of
  untrimmed VREF sigma, and the loop's offsets (sinks, amp1) add more; a corner offset plus 3 sigma
  then overruns the trim span, and 30 samples at the typical corner can still pass. It held: the
  first cut measured 20.1 mV sigma (docs/failures.md). The project now bounds the largest step,
  the span on each side of the nominal code, and the 3 sigma untrimmed spread as rows of its own.
- S2. The trim search writes the override code, which reset clears; what lasts is the fuse word,
  and trim = trim_in ^ NOMINAL, so the word to burn is code ^ NOMINAL, not the code. It held
  for the plan. The trim procedure prints the fuse word, and the logic bench burns it and checks
  the code after reset with the override off.
