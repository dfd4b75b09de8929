# murex-vref

murex-vref is a 600 mV resistorless sub-bandgap voltage reference: a hard macro for 1.2 V SoCs
on IHP SG13G2 (sg13_lv MOS, npn13G2, cap_cmim). Its output is the sum of a PTAT term and half a
junction voltage, VREF = V3 + VBE2/2. A 5-bit trim on M5 sets level and slope in one 27 C trim;
a transmission-gate mux and a three-wire test port serve the production tester. No resistors.

Every block is in transistors and has a bench for every transistor row of the specification at
the three corners and over the fixed-seed mismatch run. The PTAT core with amp1 is drawn
(`layout/ptat.tcl`, doc/layout.md), checked by DRC and LVS, and its extraction stands in the
macro for every bench; the other blocks are schematics with estimated wire loads. The trim runs
the tester's procedure through the test port's RTL under ngspice's d_cosim; the test port goes
through the stock OpenROAD flow; a Verilog-A model (`model/vref.va`) is fitted from block
simulations at each corner and carries a 500-part trim yield estimate. The datasheet is
doc/datasheet.md. Every unmet row stands in `signoff/pending` with its attempts.

## 1. Design

### 1.1 Block diagram

    VDD ──┬────────────────┬──────────────────────────┬───────────────────────────┐
          │                │                          │                           │
     [startup] ─pg,ng─▶ [ptat: amp1 (5T, P pair); Q1 8 units : Q2 64 units, each  │
          │                │  under a PMOS diode, M1 : M2 = 1 : 3] ──pg, ng──▶ [outstage]
          │                │  vbe = VBE2              │                 M10 → M7: x = VSG7
          │                ▼                          ▼                 M3 tail → M4 (gate x)
          │          [halfvbe: amp2 (5T, N pair), M9 over M8, M11] ─pb2─▶ M5 + 5 trim segments
          │                     │ mid = VBE2/2                          (gate VREF), drain d5
          │                     │                                       M6, MC fold; MP; Cout
     [testmux] ◀── VREF (en1, en5), x (en2), mid (en3), vbe (en4) ◀────────────┴──▶ VREF
          │ TP                                    trim[4:0] ──▶ outstage
     [testport.sv] ◀── tp_en tp_clk tp_data (tester), trim_in[4:0] (fuses), rst_n (SoC reset)

### 1.2 Blocks

The table gives each block, the file that holds it and what it does; each schematic carries the
reason for every size beside the device.

| block | file | what it does |
|---|---|---|
| startup | xschem/startup.sch | injects into ng (MJ) and pulls pg down (MK) while no PTAT current flows; senses the core by a pg copy (MS) against a weak pull-down (MD), off once the current flows |
| ptat (with amp1) | xschem/ptat.sch, xschem/amp1.sch | Q1 : Q2 = 8 : 64 npn13G2 units (N = 8), each group under a PMOS diode, M1 : M2 = 1 : 3; MR1, a copy of M1, sets the reference current (I_R = 1.5 I_M, I_P = 4.5 I_M); amp1 (PMOS-pair 5T OTA, pair bulks on VDD) holds V1 = V2; pg and ng bias every other block; vbe = VBE2 |
| halfvbe (with amp2) | xschem/halfvbe.sch, xschem/amp2.sch | amp2 (NMOS-pair 5T OTA, tail on ng) forces VBE2 across M9 over M8, each in its own n-well: mid = VBE2/2 |
| outstage | xschem/outstage.sch | M10 feeds M7 (n-well on vbe), x = VSG7; M3 (weak-inversion mirror of a pg copy) feeds s; M4 (gate x) sinks I4 into the diodes MD; M5 and its segments (gate VREF) take I5 into d5, held low by M6 (I4/3) and MC, so V3 = VREF - x = VSG4 - VSG5; MP feeds VREF; Cout on VREF |
| testmux | xschem/testmux.sch | one low-leakage tap on VREF (en1 or en5), and x (en2), mid (en3), vbe (en4), onto TP |
| vref (top) | cells/vref.spice | hand-written top: the five leaves, the ammeters the benches read, the top's wire loads |
| testport | rtl/testport.sv | 9-bit shift register and control register on tp_clk; trim = ovr ? code : trim_in ^ NOMINAL (NOMINAL = 12) |

Two ports differ from the architecture's table: startup takes ng as well as pg (injection into pg
alone latched at slow_cold), and outstage takes vbe (M7's n-well, the non-PTAT intercept of
Design condition 2) and not ng, which none of its devices uses. The fuse word the tester burns is
code ^ NOMINAL, not the code: at power-up the override is off and trim = trim_in ^ NOMINAL.
`make trim` prints both.

## 2. Results

The table gives every row of the specification and the project's design checks from one whole
run: `signoff run signoff/murex-vref.toml` through `.ci/run` on a clean clone of commit 5ee1a16
(2026-12-26). ptat with amp1 is the drawn core's extraction (layout/ptat.tcl, scripts/pex.tcl);
startup, halfvbe, outstage and testmux are schematics with wire loads. So every transistor
figure is taken on the extracted core, the rows the specification marks extracted (tc with the
trim re-run, line, psrr) among them; the tool's own table says "on the schematic" of the whole
run, since four leaves are schematics. model_match compares the Verilog-A model, fitted from
block simulations, with those transistors; the testport rows come from the logic bench and the
OpenROAD flow. Columns typ, slow_cold (ss, -20 C, 1.08 V) and fast_hot (ff, 120 C, 1.32 V) give
each corner's figure, or its range over a row's supply, temperature or code points; rows run on
the 30 fixed-seed mismatch samples give the corner's worst part and the count of runs, and
untrimmed_mismatch and span_margin the mean less and plus 3 sigma. Rows from pm_amp1 down are
the project's own design checks. Every missed row is on signoff/pending with its reason; the
run ends SIGNOFF OPEN once that list names them, and `signoff run signoff/ptat.toml` (the drawn
core alone: drc, lvs, extraction, row ptat_ratio 2.113 to 2.164 UT) ends SIGNOFF PASS in the
same CI run.

| row | limit | typ | slow_cold | fast_hot | worst, where | status |
|---|---|---|---|---|---|---|
| trim_error | at most 3 mV | 0.2496 | 0.0857 | 0.3658 | 0.3658 mV, fast_hot temp=27 vdd=1.2 | met |
| trim_error_mismatch | at most 3 mV | 0.6701 (30 runs) | | | 0.6701 mV, typ temp=27 vdd=1.2 sample 9 | met |
| trim_target | at least 585, at most 615 mV | 594 | | | 593.95 mV, typ | met |
| tc | at most 60 ppm/C | 7.5 | 28.52 | 21.12 | 28.52 ppm/C, slow_cold | met |
| line | at most 3 mV/V | 0.9875 | 0.7792 | 1.846 | 1.8458 mV/V, fast_hot | met |
| psrr | at least 46 dB | 60.26 | 59.69 | 55.31 | 55.31 dB, fast_hot | met |
| supply_current | at most 12 uA | 8.675 | | | 8.6754 uA, typ temp=27 vdd=1.2 | met |
| startup | at most 50 us | 23.21 to 30.66 | 28.4 to 39.83 | 21.21 to 27.01 | 39.835 us, slow_cold temp=120 vdd=1.08 | met |
| test_mode | at most 0.5 mV | 0.001527 | 0.0005486 | 0.003578 | 0.0035779 mV, fast_hot temp=27 | met |
| model_match | at most 1 mV | 0.109 | 0.1538 | 0.093 | 0.1538 mV, slow_cold | met |
| testport_bench | at most 0 | 0 | | | 0, typ | met |
| testport_period | at most 100 ns | 100 | | | 100 ns, typ | met |
| testport_setup | at least 0 ns | 8.99 | | | 8.99 ns, typ | met |
| testport_hold | at least 0 ns | 0.1306 | | | 0.1306 ns, typ | met |
| testport_drc | at most 0 | 0 | | | 0, typ | met |
| pm_amp1 | at least 45 deg | 55.93 | 56.6 | 69.57 | 55.933 deg, typ | met |
| pm_amp2 | at least 45 deg | 64.63 | 68.75 | 63.44 | 63.44 deg, fast_hot | met |
| fold_kick | at most 23 % | 0.005002 | 3.062 | 0.00515 | 3.0621 %, slow_cold | met |
| states_recover | at most 50 us | 38.21 | 48.48 | 18.37 | 48.478 us, slow_cold | met |
| testport_gates | at most 0 | 0 | | | 0, typ | met |
| model_segments | at most 2 % | 0.015 | 0.02 | 0.038 | 0.038 %, fast_hot | met |
| tester_wait | at most 160 us | 38.53 | 37.31 | 40.18 | 40.178 us, fast_hot temp=27 | met |
| headroom | at least 0 mV | -107.6 to 48.88 | -159.1 to 32.78 | -59.33 to 62.04 | -159.14 mV, slow_cold temp=120 vdd=1.32 | missed (pending) |
| trim_step | at most 2 mV | 1.866 | 1.826 | 1.915 | 1.9148 mV, fast_hot temp=27 vdd=1.2 | met |
| trim_span_up | at least 12 mV | 16.38 | 16.11 | 16.64 | 16.115 mV, slow_cold temp=27 vdd=1.2 | met |
| trim_span_down | at least 12 mV | 17.4 | 17.07 | 17.79 | 17.068 mV, slow_cold temp=27 vdd=1.2 | met |
| untrimmed_corner | at most 6 mV | 0.25 | 3.405 | 2.895 | 3.405 mV, slow_cold temp=27 vdd=1.2 | met |
| untrimmed_mismatch | at least -6, at most 6 mV | -11.5 / 10.38 | -7.829 / 14.01 | -14.09 / 7.715 | -14.091 mV, fast_hot temp=27 vdd=1.2, 3sigma of 30 samples | missed (pending) |
| trim_error_corners | at most 3 mV | | 0.6453 (30 runs) | 0.5743 (30 runs) | 0.6453 mV, slow_cold temp=27 vdd=1.2 sample 8 | met |
| span_margin | at least 0 mV | 6.776 / 21.26 | 4.843 / 21.37 | 4.135 / 21.69 | 4.135 mV, fast_hot temp=27 vdd=1.2, 3sigma of 30 samples | met |
| target_slow_cold | at most 4 mV | 0.504 | | | 0.504 mV, typ | met |
| target_fast_hot | at most 4 mV | 0.204 | | | 0.204 mV, typ | met |
| rout | at least 150, at most 250 kOhm | 207 | 224.4 | 200.5 | 224.41 kOhm, slow_cold | met |
| line_mismatch | at most 3 mV/V | 1.083 (30 runs) | 0.8958 (30 runs) | 1.975 (30 runs) | 1.975 mV/V, fast_hot sample 9 | met |
| psrr_mismatch | at least 46 dB | 59.46 (30 runs) | 47.65 (30 runs) | 54.92 (30 runs) | 47.648 dB, slow_cold sample 27 | met |
| startup_mismatch | at most 50 us | 30.84 (120 runs) | 41.86 (120 runs) | 26.79 (120 runs) | 41.855 us, slow_cold temp=120 vdd=1.08 sample 20 | met |
| psrr_codes | at least 46 dB | 60.08 to 60.59 | 59.56 to 60.58 | 54.56 to 56.7 | 54.555 dB, fast_hot code=0 | met |
| line_codes | at most 3 mV/V | 0.9458 to 1.004 | 0.7625 to 0.7833 | 1.658 to 1.954 | 1.9542 mV/V, fast_hot code=0 | met |
| tc_mismatch | at most 60 ppm/C | 44.26 (30 runs) | 60.2 (30 runs) | 54.08 (30 runs) | 60.2 ppm/C, slow_cold sample 9 | missed (pending) |
| trim_target_constant | at least 585, at most 615 mV | 594 | | | 594 mV, typ temp=27 vdd=1.2 | met |

The stretch rows read: tc_stretch 7.50 / 28.52 / 21.12 ppm/C at typ / slow_cold / fast_hot
(limit 25), noise 35.18 / 33.24 / 39.13 uV rms (limit 20; 16.4 uV/rtHz at 1 Hz at typ, amp1's
pair the largest share, datasheet section 4.3). The trim yield on the model, 500 parts at each
corner with that corner's process shift and mismatch spreads (rows trim_yield and
trim_yield_corners), reads 100 / 91.0 / 100 % at typ / slow_cold / fast_hot on the model
refitted to this run, in the CI run of commit 335cd63, whose every other figure equals this
run's (the run of 5ee1a16 itself, on the earlier fit and typ's spreads at every corner, read
98.0 / 96.8 / 78.0 %); every part trims within 3 mV, and TC decides at slow_cold. The CI
runs took 41 min 26 s and 46 min 15 s on this 8-core machine with other simulations sharing
its cores, and 35 min 35 s on commit 557cbef with almost none; the mismatch samples at three corners (trim and tc, 93 runs each) take most
of it.

In short: every row is met at every corner and over the samples but three. tc_mismatch misses
in one part of the 90 runs, slow_cold sample 9 at 60.2 ppm/C (trimmed to code 4: the ss
core's hot droop grows in parts trimmed down; failure notes, sections 3.5 and 3.6); typ's
worst part reads 44.3 and fast_hot's 54.1 ppm/C, against 59.4 and 87.5 (the latter by
`signoff sim`, review G1) before. untrimmed_mismatch misses its +-6 mV budget with a sigma of
3.6 mV at each corner (5.2 to 6.1 mV before), yet every part trims within 0.67 mV and the span
left beyond each part's error holds at every corner (span_margin, mean less 3 sigma 4.1 mV at
fast_hot). headroom stays missed by the core's sinks in triode when hot (section 3.2). psrr and
line give a figure in every sample at every corner on the checked fallback (Design condition 13;
section 3.4). The output stage's M7 at twice its current density moved the ff intercept onto
typ's, and amp1's pair at 24u/8u eased the ss droop: the corners' nominal TC went from 10.5 /
33.0 / 36.4 to 7.5 / 28.5 / 21.1 ppm/C. Drawn at the schematic's finger widths, the extracted
core gives the schematic's operating point within 0.01 mV at typ (doc/layout.md, section 5).
All six planted faults are caught: startup_disabled, core_dead (twice), fuse_xor and
trim_segment in this configuration, npn_dummy in signoff/ptat.toml.

## 3. Using it

The make targets below run the macro, the production trim and the whole sign-off.

    make sim CORNER=typ TEMP=27    # the whole macro: VREF, supply current and the internal nodes
    make trim CORNER=typ           # the production trim in simulation, the tester's edges into the
                                   # test port's RTL (Icarus under ngspice's d_cosim): the nodes
                                   # through the mux, the code, the fuse word (code ^ NOMINAL),
                                   # VREF after the burn and a reset
    make netlist                   # xschem/*.sch -> cells/*.spice (generated, committed)
    make layout                    # the drawn PTAT core: layout/ptat.tcl -> build/layout/ptat.gds
    make drc                       # the kit's KLayout DRC deck on it (signoff/ptat.toml)
    make lvs                       # Magic and netgen against cells/ptat.spice
    make pex                       # its extraction as the macro simulates it (scripts/pex.tcl)
    make rules                     # LU.b tie distance and wide-metal spaces (scripts/rules.tcl)
    make model-check CORNER=typ    # the Verilog-A model fitted from block simulations and
                                   # compared with the transistors over -20..120 C (bench model)
    make testport                  # the test port through the stock OpenROAD flow (build/flow)
    make check                     # every sign-off configuration, then the pending list

`make sim` and `make trim` take the corners of the specification (typ, slow_cold, fast_hot); a
wrong corner name stops with an error; they and `make model-check` simulate the drawn core's
extraction, which they make first (`make pex`). The model for an SoC's simulations is
`model/vref.spice` (a drop-in `vref` subcircuit on `model/vref.va`, compiled by OpenVAF); the
datasheet gives its range.

The datasheet's plots come from one run: `python3 scripts/plots.py build/signoff/murex-vref
doc` (matplotlib; the layout's picture from build/layout/ptat.gds of the same checkout). Outside CI, `tclsh scripts/mismatch.tcl [--tc]` gives the mismatch shares group by group, untrimmed and
with `--tc` as TC after trim
(doc/mismatch.md) and `sh scripts/crossings.sh` runs the plain benches at the process
crossings (doc/crossings.md).

## 4. Sign-off

The project needs `signoff`, the sign-off tool on the build machine (`signoff help`). It judges
what the project built; it builds nothing. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which
`make check` and CI print. `.ci/run` installs what it uses, runs `make check` (the test command),
prints the pending list and its own run time, and fails on SIGNOFF FAIL or ERROR.

Two configurations are signed off: `signoff/murex-vref.toml`, the macro's rows of the
specification and its design checks, and `signoff/ptat.toml`, the drawn core alone (drc, lvs,
extraction, one row and its planted layout fault).

Other tools it needs, all on the machine image: ngspice (45) with the IHP SG13G2 kit under
$PDK_ROOT, xschem, Magic, netgen and KLayout, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts
in $FLOW_HOME, tclsh, GNU make.

## 5. Files and documents

    xschem/    leaf schematics and symbols          cells/     their netlists (generated) and vref.spice
    layout/    ptat.tcl (Magic: the drawn core)     benches/   decks and Tcl command benches
    model/     vref.va (Verilog-A), vref.spice, vref.tcl (its equations and fit), spreads.tcl
    flow/      the test port's ORFS configuration, SDC and run.sh
    scripts/   netlist.sh, trim.tcl (the trim procedure), pex.tcl (the extraction as simulated),
               rules.tcl (two kit rules measured), mismatch.tcl, crossings.sh, wireload.tcl,
               plots.py (the datasheet's curves and the layout's picture)
    rtl/ tb/   testport.sv and its bench
    signoff/   configurations, locked limits, pending
    doc/       datasheet.md, design_review.rst (review table), failures.md (design failures),
               layout.md (the drawn core), mismatch.md (mismatch budget), crossings.md
               (process crossings), the datasheet's PNG plots
    tests/     faults/ (planted test bugs, each a patch the sign-off applies to a copy)
