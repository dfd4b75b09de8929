# murex-vref

murex-vref is a 600 mV resistorless sub-bandgap voltage reference: a hard macro for 1.2 V SoCs
on IHP SG13G2 (sg13_lv MOS, npn13G2, cap_cmim). Its output is the sum of a PTAT term and half a
junction voltage, VREF = V3 + VBE2/2. A 5-bit trim on M5 sets level and slope in one 27 C trim;
a transmission-gate mux and a three-wire test port serve the production tester. No resistors.

Every block is in transistors and has a bench for every transistor row of the specification at
the three corners and over the fixed-seed mismatch run. The PTAT core with amp1 is drawn
(`layout/ptat.tcl`, doc/layout.md), checked by DRC and LVS, and its extraction stands in the
macro for every bench; the other blocks are schematics with estimated wire loads. The Verilog-A
model, the yield estimate, the test port's flow and the datasheet are not built yet; they and
every unmet row stand in `signoff/pending`.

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
run: `signoff run signoff/murex-vref.toml` through `.ci/run` on a clean clone of commit 394aa85
(2026-12-25), schematic netlists with wire loads, no extraction yet. Columns typ, slow_cold
(ss, -20 C, 1.08 V) and fast_hot (ff, 120 C, 1.32 V) give each corner's figure, or its range
over a row's supply and temperature points; rows with samples run the 30 fixed-seed mismatch
samples at typ. Rows from pm_amp1 down are the project's own design checks. Every missed or
unbuilt row is on signoff/pending with its reason; the run ends SIGNOFF OPEN.

| row | limit | typ | slow_cold | fast_hot | worst, where | status |
|---|---|---|---|---|---|---|
| trim_error | at most 3 mV | 0.2072 | 0.3561 | 0.3238 | 0.3561 mV, slow_cold temp=27 vdd=1.2 | met |
| trim_error_mismatch | at most 3 mV | 30 samples |  |  | 2.183 mV, typ temp=27 vdd=1.2 sample 27 | met |
| trim_target | at least 585, at most 615 mV | 591.7 |  |  | 591.7 mV, typ | met |
| tc | at most 60 ppm/C | 41.71 | 80.43 | 31.84 | 80.43 ppm/C, slow_cold | missed (pending) |
| line | at most 3 mV/V | 0.6 | 0.4667 | 1.529 | 1.529 mV/V, fast_hot | met |
| psrr | at least 46 dB | 64.73 | 62.52 | 56.69 | 56.69 dB, fast_hot | met |
| supply_current | at most 12 uA | 7.486 |  |  | 7.486 uA, typ temp=27 vdd=1.2 | met |
| startup | at most 50 us | 12.8 to 20.54 | 14.44 to 31.94 | 11.35 to 30.56 | 31.94 us, slow_cold temp=-20 vdd=1.08 | met |
| test_mode | at most 0.5 mV | 0.001393 | 0.0005391 | 0.003255 | 0.003255 mV, fast_hot temp=27 | met |
| model_match |  |  |  |  |  | not built (pending) |
| testport_bench | at most 0 | 0 |  |  | 0, typ | met |
| testport_period |  |  |  |  |  | not built (pending) |
| testport_setup |  |  |  |  |  | not built (pending) |
| testport_hold |  |  |  |  |  | not built (pending) |
| testport_drc |  |  |  |  |  | not built (pending) |
| pm_amp1 | at least 45 deg | 53.92 | 53.85 | 91.15 | 53.85 deg, slow_cold | met |
| pm_amp2 | at least 45 deg | 64.51 | 62.48 | 61.29 | 61.29 deg, fast_hot | met |
| headroom | at least 0 mV | -114.4 to 48.84 | -148.1 to 32.82 | -72.22 to 61.95 | -148.1 mV, slow_cold temp=120 vdd=1.32 | missed (pending) |
| trim_step | at most 2 mV | 1.502 | 1.485 | 1.516 | 1.516 mV, fast_hot temp=27 vdd=1.2 | met |
| trim_span_up | at least 12 mV | 14.7 | 14.54 | 14.78 | 14.54 mV, slow_cold temp=27 vdd=1.2 | met |
| trim_span_down | at least 12 mV | 14.6 | 14.43 | 14.71 | 14.43 mV, slow_cold temp=27 vdd=1.2 | met |
| untrimmed_corner | at most 6 mV | 0.757 | 4.893 | 5.933 | 5.933 mV, fast_hot temp=27 vdd=1.2 | met |
| untrimmed_mismatch | at least -6, at most 6 mV | 3 sigma of 30 samples |  |  | -17.05 mV, typ temp=27 vdd=1.2, 3sigma of 30 samples | missed (pending) |
| target_slow_cold | at most 4 mV | 1.878 |  |  | 1.878 mV, typ | met |
| target_fast_hot | at most 4 mV | 2.689 |  |  | 2.689 mV, typ | met |
| rout | at least 150, at most 250 kOhm | 195.3 | 204.7 | 203.8 | 195.3 kOhm, typ | met |
| line_mismatch | at most 3 mV/V | 30 samples |  |  | 0.85 mV/V, typ sample 27 | met |
| psrr_mismatch | at least 46 dB | 30 samples |  |  | 61.94 dB, typ sample 27 | met |
| startup_mismatch | at most 50 us | 120 samples |  |  | 22.23 us, typ temp=120 vdd=1.08 sample 22 | met |
| tc_mismatch | at most 60 ppm/C | 30 samples |  |  | 118.4 ppm/C, typ sample 27 | missed (pending) |
| trim_target_constant | at least 585, at most 615 mV | 591.7 |  |  | 591.7 mV, typ temp=27 vdd=1.2 | met |

The stretch rows read: tc_stretch 80.43 ppm/C at slow_cold (limit 25), noise 42.27 uV at typ
(limit 20), trim_yield not built. In short, every transistor row is met at every corner and over
the samples but tc at slow_cold, the untrimmed mismatch spread and the TC it leaves in mismatch
samples; the core's sinks are in triode when hot (failure notes, section 3.2).

## 3. Using it

The make targets below run the macro, the production trim and the whole sign-off.

    make sim CORNER=typ TEMP=27    # the whole macro: VREF, supply current and the internal nodes
    make trim CORNER=typ           # the production trim in simulation: the nodes through the mux,
                                   # the code, the fuse word (code ^ NOMINAL), VREF after trim
    make netlist                   # xschem/*.sch -> cells/*.spice (generated, committed)
    make layout                    # the drawn PTAT core: layout/ptat.tcl -> build/layout/ptat.gds
    make drc                       # the kit's KLayout DRC deck on it (signoff/ptat.toml)
    make lvs                       # Magic and netgen against cells/ptat.spice
    make pex                       # its extraction as the macro simulates it (scripts/pex.tcl)
    make rules                     # LU.b tie distance and wide-metal spaces (scripts/rules.tcl)
    make check                     # every sign-off configuration, then the pending list

`make sim` and `make trim` take the corners of the specification (typ, slow_cold, fast_hot); a
wrong corner name stops with an error; both simulate the drawn core's extraction, which they
make first (`make pex`). Not built yet, so absent and listed in signoff/pending:
`make model-check` (the Verilog-A model) and `make testport` (the test port's OpenROAD flow;
its logic bench runs in `make check` as bench `testport`).

Outside CI, `tclsh scripts/mismatch.tcl` gives the mismatch shares group by group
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
$PDK_ROOT, xschem, Magic, netgen and KLayout, Icarus Verilog, tclsh, GNU make.

## 5. Files and documents

    xschem/    leaf schematics and symbols          cells/     their netlists (generated) and vref.spice
    layout/    ptat.tcl (Magic: the drawn core)     benches/   decks and Tcl command benches
    scripts/   netlist.sh, trim.tcl (the trim procedure), pex.tcl (the extraction as simulated),
               rules.tcl (two kit rules measured), mismatch.tcl, crossings.sh, wireload.tcl,
               layout_png.py (the layout's picture)
    rtl/ tb/   testport.sv and its bench
    signoff/   configurations, locked limits, pending
    doc/       design_review.rst (review table), failures.md (design failures), layout.md (the
               drawn core), mismatch.md (mismatch budget), crossings.md (process crossings)
    tests/     faults/ (planted test bugs, each a patch the sign-off applies to a copy)
