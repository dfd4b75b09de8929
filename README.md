# murex-vref

murex-vref is a 600 mV resistorless sub-bandgap voltage reference: a hard macro for 1.2 V SoCs
on IHP SG13G2 (sg13_lv MOS, npn13G2, cap_cmim). Its output is the sum of a PTAT term and half a
junction voltage, VREF = V3 + VBE2/2. A 5-bit trim on M5 sets level and slope in one 27 C trim;
a transmission-gate mux and a three-wire test port serve the production tester. No resistors.

This is the first cut: every block in transistors, working at the typical corner, with a bench
for every transistor row of the specification. The drawn core, the Verilog-A model, the yield
estimate, the test port's flow and the datasheet are not built yet (signoff/pending).

## Block diagram

    VDD ──┬───────────┬──────────────────────┬─────────────────────────┬──────────┐
          │           │                      │                         │          │
     [startup] ─pg,ng─▶ [ptat: amp1 (5T, P pair), Q1 (1) : Q2 (8), M1 : M2 (1 : 3)] ──pg, ng──▶ [outstage]
          │           │                      │ vbe = VBE2                  M3 tail, M4/M5 (+5 trim
          │           │                      ▼                             segments), M6 sink, M10→M7,
          │           └─pg, ng─▶ [halfvbe: amp2 (5T, N pair), M9 over M8, M11] ─pb2─▶ x = VSG7, Cout ──▶ VREF
          │                                    │ mid                                   │
     [testmux: five TGs] ◀── v3p v3n mid vbe vref ─────────────────────────────────────┘ ──▶ TP
          ▲ en[5:1]               trim[4:0] ──▶ outstage
     [testport.sv] ◀── tp_en tp_clk tp_data (tester), trim_in[4:0] (fuses), rst_n (SoC reset)

| block | file | what it does |
|---|---|---|
| startup | xschem/startup.sch | injects into ng and pulls pg down while no PTAT current flows; off once it flows |
| ptat (with amp1) | xschem/ptat.sch, xschem/amp1.sch | Q1 : Q2 = 1 : 8 npn13G2 units, each beside a PMOS diode M1 : M2 = 1 : 3; amp1 (PMOS-pair 5T OTA) holds V1 = V2; pg and ng bias every other block; vbe = VBE2 |
| halfvbe (with amp2) | xschem/halfvbe.sch, xschem/amp2.sch | amp2 (NMOS-pair 5T OTA) forces VBE2 across M9 over M8 (each in its own n-well); mid = VBE2/2 |
| outstage | xschem/outstage.sch | M10 feeds M7 (n-well on vbe), x = VSG7; M3 feeds M4 (gate x) and M5 (diode at VREF, with five binary segments switched at the gate by t0..t4); M6 sinks I6; Cout 3.75 pF |
| testmux | xschem/testmux.sch | five transmission gates onto TP: en1 v3p (VREF at M5), en2 v3n (x), en3 mid, en4 vbe, en5 vref |
| vref (top) | cells/vref.spice | hand-written top: the five leaves and the ammeters the benches read |
| testport | rtl/testport.sv | 9-bit shift register and control register on tp_clk; trim = ovr ? code : trim_in ^ NOMINAL (NOMINAL = 12) |

Two ports differ from the architecture's table, each for a reason written in
docs/failures.md or beside the device: startup takes ng as well as pg (injection into pg alone
latched at slow_cold), and outstage takes vbe (M7's n-well, the non-PTAT intercept of design
condition 2) and not ng, which none of its devices uses.

The fuse word the tester burns is code ^ NOMINAL, not the code: at power-up the override is off
and trim = trim_in ^ NOMINAL. `make trim` prints both.

## Results

From one whole run, `signoff run signoff/murex-vref.toml` on commit 6260f8b (2026-12-25), its
spec/table.md and spec/values.csv: schematic netlists, no extraction yet. "typ" is the typical
corner (for startup the worst of its nine supply and temperature runs there); "worst" is over the
three corners (typ; slow_cold: ss, -20 C, 1.08 V; fast_hot: ff, 120 C, 1.32 V) and, for the rows
with samples, the 30 fixed-seed mismatch samples. Rows from pm_amp1 down are the project's own
design checks (unlocked). Every missed or unmeasured row is on signoff/pending with its reason.

| row | limit | typ | worst, where | status |
|---|---|---|---|---|
| trim_error | at most 3 mV | 0.3528 | 0.3528, typ temp=27 vdd=1.2 | met on the schematic |
| trim_error_mismatch | at most 3 mV | 30 samples | 18.93, typ temp=27 vdd=1.2 sample 23 | missed on the schematic |
| trim_target | at least 585, at most 615 mV | 608.3 | 608.3, typ | met |
| tc | at most 60 ppm/C | 16.36 | 215.8, fast_hot | missed on the schematic |
| line | at most 3 mV/V | 0.1919 | 1.29, fast_hot | met on the schematic |
| psrr | at least 46 dB | 74.37 | 58.9, fast_hot | met on the schematic |
| supply_current | at most 12 uA | 6.344 | 6.344, typ temp=27 vdd=1.2 | met on the schematic |
| startup | at most 50 us | 18.17 | 22.06, slow_cold temp=120 vdd=1.08 | met on the schematic |
| test_mode | at most 0.5 mV | 0.002577 | 0.009026, fast_hot temp=27 | met on the schematic |
| model_match | at most 1 mV |  |  | not measured |
| testport_bench | at most 0 | 0 | 0, typ | met |
| testport_period | at most 100 ns |  |  | not measured |
| testport_setup | at least 0 ns |  |  | not measured |
| testport_hold | at least 0 ns |  |  | not measured |
| testport_drc | at most 0 |  |  | not measured |
| tc_stretch | at most 25 ppm/C | 16.36 | 215.8, fast_hot | missed on the schematic (stretch) |
| noise | at most 20 uV | 91.33 | 100.2, fast_hot | missed on the schematic (stretch) |
| trim_yield | no limit % |  |  | not measured (stretch) |
| pm_amp1 | at least 45 deg | 65.38 | 65.38, typ | met on the schematic |
| pm_amp2 | at least 45 deg | 65.39 | 63.53, fast_hot | met on the schematic |
| trim_step | at most 2 mV | 1.588 | 1.601, fast_hot temp=27 vdd=1.2 | met on the schematic |
| trim_span_up | at least 12 mV | 14.78 | 14.71, fast_hot temp=27 vdd=1.2 | met on the schematic |
| trim_span_down | at least 12 mV | 15.15 | 15.04, slow_cold temp=27 vdd=1.2 | met on the schematic |
| untrimmed_corner | at most 6 mV | 0.353 | 13.49, slow_cold temp=27 vdd=1.2 | missed on the schematic |
| untrimmed_mismatch | at least -6, at most 6 mV | 30 samples | 41.36, typ temp=27 vdd=1.2, 3sigma of 30 samples | missed on the schematic |
| target_slow_cold | at most 4 mV | 1.681 | 1.681, typ | met |
| target_fast_hot | at most 4 mV | 3.647 | 3.647, typ | met |
| rout | at least 150, at most 250 kOhm | 320.9 | 332.4, slow_cold | missed on the schematic |
| tc_mismatch | at most 60 ppm/C | 30 samples | 83.22, typ sample 21 | missed on the schematic |
| trim_target_constant | at least 585, at most 615 mV | 608.3 | 608.3, typ temp=27 vdd=1.2 | met on the schematic |

In short: at the typical corner every transistor row is met but the mismatch rows. The mismatch
spread (untrimmed sigma about 12 mV) overruns the +-15 mV trim span, TC at fast_hot is 216 ppm/C,
and the Verilog-A model, the test port's flow and the drawn core are not built.

## Using it

    make sim CORNER=typ TEMP=27    # the whole macro: VREF, supply current and the internal nodes
    make check                     # every sign-off configuration, then the pending list

`make sim` takes the corners of the specification (typ, slow_cold, fast_hot) and any temperature;
a wrong corner name stops with an error. Other targets:

    make netlist                   # xschem/*.sch -> cells/*.spice (generated, committed)
    make trim CORNER=typ           # the production trim in simulation: the nodes through the mux,
                                   # the code, the fuse word (code ^ NOMINAL), VREF after trim

Not built yet, so absent and listed in signoff/pending: `make layout`, `drc`, `lvs`, `pex` (the
drawn core), `make model-check` (the Verilog-A model) and `make testport` (the test port's
OpenROAD flow; its logic bench runs in `make check` as bench `testport`).

## Sign-off

The project needs `signoff`, the sign-off tool on the build machine (`signoff help`). It judges
what the project built; it builds nothing. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which
`make check` and CI print; this first cut ends OPEN. `.ci/run` installs what it uses, runs
`make check`, prints the pending list and its own run time, and fails on SIGNOFF FAIL or ERROR.

Other tools it needs, all on the machine image: ngspice (45) with the IHP SG13G2 kit under
$PDK_ROOT, xschem, Icarus Verilog, tclsh, GNU make.

## Files

    xschem/    leaf schematics and symbols          cells/     their netlists (generated) and vref.spice
    benches/   decks and Tcl command benches        scripts/   netlist.sh, trim.tcl (the trim procedure)
    rtl/ tb/   testport.sv and its bench            signoff/   configuration, locked limits, pending
    docs/      review table, design failures        tests/     faults/ (planted test bugs), cases/
