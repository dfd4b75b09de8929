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
run: `signoff run signoff/murex-vref.toml` through `.ci/run` on a clean clone of commit 558cb4e
(2026-12-25). ptat with amp1 is the drawn core's extraction (layout/ptat.tcl, scripts/pex.tcl);
startup, halfvbe, outstage and testmux are schematics with wire loads. So every transistor
figure is taken on the extracted core, the rows the specification marks extracted (tc with the
trim re-run, line, psrr) among them; the tool's own table says "on the schematic" of the whole
run, since four leaves are schematics. model_match compares the Verilog-A model, fitted from
block simulations, with those transistors; the testport rows come from the logic bench and the
OpenROAD flow. Columns typ, slow_cold (ss, -20 C, 1.08 V) and fast_hot (ff, 120 C, 1.32 V) give
each corner's figure, or its range over a row's supply, temperature or code points; rows with
samples run 30 fixed-seed mismatch samples at typ, and line_mismatch, psrr_mismatch and
startup_mismatch at each corner. Rows from pm_amp1 down are the project's own design checks.
Every missed row, and every run without a figure, is on signoff/pending with its reason; the run
ends SIGNOFF OPEN, and `signoff run signoff/ptat.toml` (the drawn core alone: drc, lvs,
extraction, row ptat_ratio 2.113 to 2.164 UT) ends SIGNOFF PASS in the same CI run, which took
13 min 50 s.

| row | limit | typ | slow_cold | fast_hot | worst, where | status |
|---|---|---|---|---|---|---|
| trim_error | at most 3 mV | 0.1146 | 0.2851 | 0.1609 | 0.2851 mV, slow_cold temp=27 vdd=1.2 | met |
| trim_error_mismatch | at most 3 mV | 30 samples |  |  | 0.537 mV, typ temp=27 vdd=1.2 sample 20 | met |
| trim_target | at least 585, at most 615 mV | 592.1 |  |  | 592.112 mV, typ | met |
| tc | at most 60 ppm/C | 10.51 | 33.02 | 36.39 | 36.39 ppm/C, fast_hot | met |
| line | at most 3 mV/V | 1.092 | 0.8917 | 1.983 | 1.98333 mV/V, fast_hot | met |
| psrr | at least 46 dB | 59.37 | 58.48 | 54.66 | 54.6635 dB, fast_hot | met |
| supply_current | at most 12 uA | 8.035 |  |  | 8.03503 uA, typ temp=27 vdd=1.2 | met |
| startup | at most 50 us | 20.53 to 30.02 | 25.47 to 40.39 | 19.98 to 25.63 | 40.3857 us, slow_cold temp=-20 vdd=1.08 | met |
| test_mode | at most 0.5 mV | 0.001517 | 0.0006192 | 0.003516 | 0.00351649 mV, fast_hot temp=27 | met |
| model_match | at most 1 mV | 0.0811 | 0.1398 | 0.1101 | 0.1398 mV, slow_cold | met |
| testport_bench | at most 0 | 0 |  |  | 0, typ | met |
| testport_period | at most 100 ns | 100 |  |  | 100 ns, typ | met |
| testport_setup | at least 0 ns | 8.99 |  |  | 8.99 ns, typ | met |
| testport_hold | at least 0 ns | 0.1306 |  |  | 0.1306 ns, typ | met |
| testport_drc | at most 0 | 0 |  |  | 0, typ | met |
| pm_amp1 | at least 45 deg | 50.05 | 51.48 | 62.58 | 50.0457 deg, typ | met |
| pm_amp2 | at least 45 deg | 64.3 | 64.49 | 61.7 | 61.6983 deg, fast_hot | met |
| fold_kick | at most 23 % | 0.2759 | 6.426 | 0.06576 | 6.42566 %, slow_cold | met |
| states_recover | at most 50 us | 37.01 | 34.16 | 20.86 | 37.0073 us, typ | met |
| testport_gates | at most 0 | 0 |  |  | 0, typ | met |
| model_segments | at most 2 % | 0.013 | 0.015 | 0.05 | 0.05 %, fast_hot | met |
| tester_wait | at most 160 us | 39.04 | 81.5 | 40.82 | 81.5049 us, slow_cold temp=27 | met |
| headroom | at least 0 mV | -104.4 to 48.85 | -155.1 to 32.75 | -56.64 to 61.98 | -155.114 mV, slow_cold temp=120 vdd=1.32 | missed (pending) |
| trim_step | at most 2 mV | 1.547 | 1.518 | 1.581 | 1.5809 mV, fast_hot temp=27 vdd=1.2 | met |
| trim_span_up | at least 12 mV | 14.93 | 14.71 | 15.14 | 14.706 mV, slow_cold temp=27 vdd=1.2 | met |
| trim_span_down | at least 12 mV | 14.96 | 14.7 | 15.24 | 14.699 mV, slow_cold temp=27 vdd=1.2 | met |
| untrimmed_corner | at most 6 mV | 0.115 | 3.907 | 3.984 | 3.984 mV, fast_hot temp=27 vdd=1.2 | met |
| untrimmed_mismatch | at least -6, at most 6 mV | 3 sigma of 30 samples |  |  | -13.844 mV, typ temp=27 vdd=1.2, 3sigma of 30 samples | missed (pending) |
| target_slow_cold | at most 4 mV | 0.113 |  |  | 0.113 mV, typ | met |
| target_fast_hot | at most 4 mV | 2.31 |  |  | 2.31 mV, typ | met |
| rout | at least 150, at most 250 kOhm | 212.1 | 230.7 | 205 | 230.72 kOhm, slow_cold | met |
| line_mismatch | at most 3 mV/V | 30 samples | 22 of 30 samples | 30 samples | 2.079 mV/V, fast_hot (typ 1.196, slow_cold 1.029 where a figure came) | 8 runs at slow_cold without a figure (pending) |
| psrr_mismatch | at least 46 dB | 30 samples | 21 of 30 samples | 30 samples | 54.32 dB, fast_hot (typ 58.59, slow_cold 56.64 where a figure came) | 9 runs at slow_cold without a figure (pending) |
| startup_mismatch | at most 50 us | 360 runs, 3 corners |  |  | 44.915 us, slow_cold temp=-20 vdd=1.08 sample 13 | met |
| psrr_codes | at least 46 dB | 59.18 to 59.7 | 58.37 to 59.17 | 53.89 to 56.09 | 53.8884 dB, fast_hot code=0 | met |
| line_codes | at most 3 mV/V | 1.05 to 1.117 | 0.875 to 0.8958 | 1.779 to 2.112 | 2.1125 mV/V, fast_hot code=0 | met |
| tc_mismatch | at most 60 ppm/C | 30 samples |  |  | 59.4 ppm/C, typ sample 13 | met |
| trim_target_constant | at least 585, at most 615 mV | 592.1 |  |  | 592.1 mV, typ temp=27 vdd=1.2 | met |

The stretch rows read: tc_stretch 10.51 / 33.02 / 36.39 ppm/C at typ / slow_cold / fast_hot
(limit 25), noise 44.28 / 41.97 / 48.76 uV (limit 20), trim_yield 97.4 % of 500 parts on the
model refitted to this run (no bound; every part trims within 3 mV, TC decides; `signoff sim
signoff/murex-vref.toml yield --corner typ` after the refit, while the run itself, on the
earlier fit, read 66.8 %). In short, every row is met at every
corner and over the samples but the untrimmed mismatch spread, the sinks' headroom when hot
(failure notes, section 3.2), and 9 and 8 of the 30 samples at slow_cold in which the psrr and
line benches find no operating point by Newton (section 3.4). Row tc, missed at slow_cold until
commit e4f0524, is met at every corner since the reference current is copied from M1's own
current (section 3.3; review table, section 8), and tc_mismatch is met with 0.6 ppm/C to spare.
Drawn at the schematic's finger widths, the extracted core gives the schematic's operating point
within 0.01 mV at typ (doc/layout.md, section 5). All six planted faults are caught:
startup_disabled, core_dead (twice), fuse_xor and trim_segment in this configuration,
npn_dummy in signoff/ptat.toml.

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
doc` (matplotlib; the layout's picture from build/layout/ptat.gds of the same checkout). Outside CI, `tclsh scripts/mismatch.tcl` gives the mismatch shares group by group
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
