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
| ptat (with amp1) | xschem/ptat.sch, xschem/amp1.sch | Q1 : Q2 = 8 : 64 npn13G2 units (N = 8), each group under a PMOS diode, M1 : M2 = 1 : 3; I_P = 3 I_N; amp1 (PMOS-pair 5T OTA) holds V1 = V2; pg and ng bias every other block; vbe = VBE2 |
| halfvbe (with amp2) | xschem/halfvbe.sch, xschem/amp2.sch | amp2 (NMOS-pair 5T OTA, tail on ng) forces VBE2 across M9 over M8, each in its own n-well: mid = VBE2/2 |
| outstage | xschem/outstage.sch | M10 feeds M7 (n-well on vbe), x = VSG7; M3 (weak-inversion mirror of a pg copy) feeds s; M4 (gate x) sinks I4 into the diodes MD; M5 and its segments (gate VREF) take I5 into d5, held low by M6 (I4/5) and MC, so V3 = VREF - x = VSG4 - VSG5; MP feeds VREF; Cout on VREF |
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
run: `signoff run signoff/murex-vref.toml` through `.ci/run` on a clean clone of commit 1ad3088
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
extraction, row ptat_ratio 2.111 to 2.163 UT) ends SIGNOFF PASS in the same CI run, which took
16 min 2 s.

| row | limit | typ | slow_cold | fast_hot | worst, where | status |
|---|---|---|---|---|---|---|
| trim_error | at most 3 mV | 0.2325 | 0.5411 | 0.3681 | 0.5411 mV, slow_cold temp=27 vdd=1.2 | met |
| trim_error_mismatch | at most 3 mV | 30 samples |  |  | 0.4982 mV, typ temp=27 vdd=1.2 sample 14 | met |
| trim_target | at least 585, at most 615 mV | 591.8 |  |  | 591.8 mV, typ | met |
| tc | at most 60 ppm/C | 33.7 | 71.34 | 19.08 | 71.34 ppm/C, slow_cold | missed (pending) |
| line | at most 3 mV/V | 0.6083 | 0.4792 | 1.538 | 1.5375 mV/V, fast_hot | met |
| psrr | at least 46 dB | 64.59 | 62.18 | 56.66 | 56.663 dB, fast_hot | met |
| supply_current | at most 12 uA | 7.623 |  |  | 7.6231 uA, typ temp=27 vdd=1.2 | met |
| startup | at most 50 us | 13.07 to 21.74 | 14.45 to 32.88 | 11.91 to 31.04 | 32.879 us, slow_cold temp=-20 vdd=1.08 | met |
| test_mode | at most 0.5 mV | 0.001361 | 0.0004751 | 0.003247 | 0.003247 mV, fast_hot temp=27 | met |
| model_match | at most 1 mV | 0.0832 | 0.2909 | 0.084 | 0.2909 mV, slow_cold | met |
| testport_bench | at most 0 | 0 |  |  | 0, typ | met |
| testport_period | at most 100 ns | 100 |  |  | 100 ns, typ | met |
| testport_setup | at least 0 ns | 8.99 |  |  | 8.99 ns, typ | met |
| testport_hold | at least 0 ns | 0.1306 |  |  | 0.1306 ns, typ | met |
| testport_drc | at most 0 | 0 |  |  | 0, typ | met |
| pm_amp1 | at least 45 deg | 54.4 | 54.31 | 91.26 | 54.31 deg, slow_cold | met |
| pm_amp2 | at least 45 deg | 64.49 | 62.05 | 61.23 | 61.228 deg, fast_hot | met |
| fold_kick | at most 23 % | 0.4029 | 12.3 | 0.1061 | 12.305 %, slow_cold | met |
| states_recover | at most 50 us | 17.57 | 42.16 | 20.18 | 42.161 us, slow_cold | met |
| testport_gates | at most 0 | 0 |  |  | 0, typ | met |
| model_segments | at most 2 % | 0.008 | 0.015 | 0.036 | 0.036 %, fast_hot | met |
| tester_wait | at most 160 us | 35.74 | 90.99 | 38.37 | 90.988 us, slow_cold temp=27 | met |
| headroom | at least 0 mV | -114.4 to 48.87 | -148.1 to 32.85 | -71.84 to 61.97 | -148.14 mV, slow_cold temp=120 vdd=1.32 | missed (pending) |
| trim_step | at most 2 mV | 1.502 | 1.485 | 1.516 | 1.5156 mV, fast_hot temp=27 vdd=1.2 | met |
| trim_span_up | at least 12 mV | 14.7 | 14.54 | 14.78 | 14.539 mV, slow_cold temp=27 vdd=1.2 | met |
| trim_span_down | at least 12 mV | 14.6 | 14.43 | 14.71 | 14.433 mV, slow_cold temp=27 vdd=1.2 | met |
| untrimmed_corner | at most 6 mV | 0.232 | 5.869 | 4.957 | 5.869 mV, slow_cold temp=27 vdd=1.2 | met |
| untrimmed_mismatch | at least -6, at most 6 mV | 3 sigma of 30 samples |  |  | -13.539 mV, typ temp=27 vdd=1.2, 3sigma of 30 samples | missed (pending) |
| target_slow_cold | at most 4 mV | 1.844 |  |  | 1.844 mV, typ | met |
| target_fast_hot | at most 4 mV | 2.706 |  |  | 2.706 mV, typ | met |
| rout | at least 150, at most 250 kOhm | 192.1 | 201.3 | 201.8 | 192.1 kOhm, typ | met |
| line_mismatch | at most 3 mV/V | 30 samples | 21 of 30 samples | 30 samples | 1.658 mV/V, fast_hot (typ 0.675, slow_cold 0.592 where a figure came) | 9 runs at slow_cold without a figure (pending) |
| psrr_mismatch | at least 46 dB | 30 samples | 19 of 30 samples | 30 samples | 56.27 dB, fast_hot (typ 63.75, slow_cold 60.22 where a figure came) | 11 runs at slow_cold without a figure (pending) |
| startup_mismatch | at most 50 us | 360 runs, 3 corners |  |  | 35.611 us, slow_cold temp=-20 vdd=1.08 sample 22 | met |
| psrr_codes | at least 46 dB | 64.04 to 65.59 | 61.78 to 64.47 | 55.12 to 59.91 | 55.117 dB, fast_hot code=0 | met |
| line_codes | at most 3 mV/V | 0.5417 to 0.6458 | 0.4458 to 0.4917 | 1.183 to 1.758 | 1.7583 mV/V, fast_hot code=0 | met |
| tc_mismatch | at most 60 ppm/C | 30 samples |  |  | 114.65 ppm/C, typ sample 3 | missed (pending) |
| trim_target_constant | at least 585, at most 615 mV | 591.7 |  |  | 591.7 mV, typ temp=27 vdd=1.2 | met |

The stretch rows read: tc_stretch 71.34 ppm/C at slow_cold (limit 25), noise 42.50 uV at typ
(limit 20), trim_yield 69.6 % of 500 parts on the model (no bound; every part trims within
3 mV, TC decides). In short, every row is met at every corner and over the samples but tc at
slow_cold, the untrimmed mismatch spread and the TC it leaves in mismatch samples; the core's
sinks are in triode when hot (failure notes, section 3.2), so the reference branch's current
drifts from the core's and amp1's offset grows (section 3.3; two reviewed fixes, not built, are
in the review table, section 8); and in 11 and 9 of the 30 samples at slow_cold the psrr and
line benches find no operating point by Newton (section 3.4). Drawn at
the schematic's finger widths, the extracted core gives the schematic's operating point within
0.01 mV at typ (doc/layout.md, section 5). All six planted faults are caught: startup_disabled,
core_dead (twice), fuse_xor and trim_segment in this configuration, npn_dummy in
signoff/ptat.toml.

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
