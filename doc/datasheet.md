# murex-vref: 600 mV sub-bandgap voltage reference, IHP SG13G2

Datasheet of the hard macro. Every figure names its source: **[E]** a transistor simulation of
the macro with the drawn PTAT core extracted (the other blocks schematics with wire loads),
**[S]** a schematic-only simulation, **[M]** the Verilog-A model. Unless a line names another
run, [E] figures come from `signoff run signoff/murex-vref.toml` through `.ci/run` on a clean
clone of commit 558cb4e (2026-12-25), at the three corners of the specification: typ (tt,
27 C, 1.2 V), slow_cold (ss, -20 C, 1.08 V, wcs) and fast_hot (ff, 120 C, 1.32 V, bcs).

## 1. Description

murex-vref gives VREF = V3 + VBE/2, about 592 mV, from a 1.2 V supply with no resistor: a PTAT
generator (npn13G2 8 : 64, a PMOS pair 1 : 3, amp1) sets the current, amp2 halves VBE across a
PMOS stack, and an output stage adds the PTAT term V3. A 5-bit trim on M5 sets level and slope
together in one trim at 27 C. A transmission-gate mux brings VREF, V3's two ends, VBE/2 and VBE
onto a test pin, and a three-wire test port serves the production tester.

- Output 592.1 mV after trim (the trim target), trim step 1.6 mV, trimmed error under 0.3 mV.
- Supply 1.08 to 1.32 V, 8.0 uA at 1.2 V and 27 C.
- No resistors; one MIM capacitor on VREF (Cout) and one in the PTAT loop.

## 2. Pins

The macro's pins are these; the analog ones are on the reference, the digital ones on the test
port, which runs from the same VDD.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground; substrate |
| VREF | analog out | the reference; gates only (section 3) |
| TP | analog in/out | test pin: one mux source at a time, floating when test mode is off |
| rst_n | in | power-on reset, asynchronous, active low: clears the test port (test mode off, override off) |
| tp_en | in | tester: 1 shifts tp_data in on tp_clk; the first tp_clk edge with tp_en low loads the word |
| tp_clk | in | tester clock, up to 10 MHz |
| tp_data | in | tester data, MSB first: sel[2:0], ovr, code[4:0] |
| trim_in[4:0] | in | the fuse word; blank fuses (00000) give the nominal code 12 |

## 3. Operating conditions

The reference meets its characteristics under these conditions.

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -20 to 120 C |
| VREF load | MOS gates only: the output resistance is about 200 kOhm (section 4.3) |
| TP with test mode off | floating, or held at 0 V or at VDD (the TC figures hold for all three) |
| tp_en | held low in use; tp_clk idle when rst_n is released (rst_n is not synchronised to tp_clk) |
| tester load on TP | 10 pF |

## 4. Electrical characteristics

### 4.1 Reference, after trim

Each row gives the typical corner's figure and the worst over the three corners, or over the
30 fixed-seed mismatch samples at typ where the row says so. The trim target is the one
constant of the procedure, 592.1 mV, within 0.1 mV of the zero-slope output of the typical
schematic.

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| trim target: zero slope of the typical schematic at 27 C | 585 to 615 mV | 592.1 | | 592.1 mV | [S] |
| VREF after trim, from the target 592.1 mV | 3 mV | 0.115 | 0.115 / 0.285 / 0.161 | 0.285 mV | [E] |
| the same, 30 mismatch samples at typ | 3 mV | | | 0.537 mV | [E] |
| trim step, largest of the 31 | 2 mV | 1.55 | 1.55 / 1.52 / 1.58 | 1.58 mV | [E] |
| TC after trim, box, -20 to 120 C | 60 ppm/C | 10.5 | 10.5 / 33.0 / 36.4 | 36.4 ppm/C | [E] |
| the same, 30 mismatch samples at typ | 60 ppm/C | | | 59.4 ppm/C | [E] |
| line sensitivity, 1.08 to 1.32 V, nominal code | 3 mV/V | 1.09 | 1.09 / 0.892 / 1.98 | 1.98 mV/V | [E] |
| the same at codes 0 and 31 | 3 mV/V | 1.12 | 1.12 / 0.896 / 2.11 | 2.11 mV/V | [E] |
| the same, mismatch samples with a figure (count), each corner | 3 mV/V | | 1.20 (30) / 1.03 (22) / 2.08 (30) | 2.08 mV/V | [E] |
| PSRR at 100 Hz, nominal code | 46 dB | 59.4 | 59.4 / 58.5 / 54.7 | 54.7 dB | [E] |
| the same at codes 0 and 31 | 46 dB | 59.2 | 59.2 / 58.4 / 53.9 | 53.9 dB | [E] |
| the same, mismatch samples with a figure (count), each corner | 46 dB | | 58.6 (30) / 56.6 (21) / 54.3 (30) | 54.3 dB | [E] |
| VREF shift in test mode, any source, 10 pF on TP | 0.5 mV | 0.0015 | 0.0015 / 0.00062 / 0.0035 | 0.0035 mV | [E] |

### 4.2 Untrimmed output

The untrimmed output (blank fuses, nominal code 12) against the trim target, kept apart from
the trimmed figures.

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| untrimmed VREF from the target, nominal code | 6 mV (design) | 0.115 | 0.115 / 3.91 / 3.98 | 3.98 mV | [E] |
| the same, 30 mismatch samples at typ, mean +- 3 sigma | +-6 mV (design) | | | -13.8 / 12.5 mV | [E] |
| trim range above the nominal code | 12 mV (design) | 14.9 | 14.9 / 14.7 / 15.1 | 14.7 mV | [E] |
| trim range below the nominal code | 12 mV (design) | 15.0 | 15.0 / 14.7 / 15.2 | 14.7 mV | [E] |

### 4.3 Supply, output and dynamics

Supply current, start-up, the output and the loops; limits marked design are the project's own
checks, not rows of the specification.

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| supply current, 1.2 V, 27 C, test mode off | 12 uA | 8.04 | | 8.04 uA | [E] |
| the same at 120 C, ff process, 1.08 / 1.32 V (crossings run of commit 89e6847) | none at 120 C | | | 12.06 / 12.59 uA | [S] |
| settling within 1 % after a 10 us ramp, 27 runs | 50 us | 30.0 | 30.0 / 40.4 / 25.6 | 40.4 us | [E] |
| the same, 120 mismatch runs (count) at each corner's supply and temperature extremes | 50 us | | 31.5 (120) / 44.9 (120) / 28.0 (120) | 44.9 us | [E] |
| recovery from a held false state, six states | 50 us (design) | 37.0 | 37.0 / 34.2 / 20.9 | 37.0 us | [E] |
| recovery through the mux after a change of source (tester's wait 800 us) | 160 us (design) | 39.0 | 39.0 / 81.5 / 40.8 | 81.5 us | [E] |
| output resistance at low frequency | 150 to 250 kOhm (design) | 212 | 212 / 231 / 205 | 231 kOhm | [E] |
| phase margin, PTAT loop (amp1), worst load | 45 deg (design) | 50.0 | 50.0 / 51.5 / 62.6 | 50.0 deg | [E] |
| phase margin, half-VBE loop (amp2), worst load | 45 deg (design) | 64.3 | 64.3 / 64.5 / 61.7 | 61.7 deg | [E] |
| fold loop: swing back after a kick into VREF | 23 % (design) | 0.276 | 0.276 / 6.43 / 0.0658 | 6.43 % | [E] |
| output noise, 0.1 to 10 Hz (stretch) | 20 uV (stretch) | 44.3 | 44.3 / 42.0 / 48.8 | 48.8 uV rms | [E] |

### 4.4 Limits not met

These rows of the specification and design checks are missed; each stays on the pending list
with its attempts (failure notes, section 3).

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| untrimmed mismatch, mean +- 3 sigma | +-6 mV (design) | | | -13.8 / 12.5 mV | [E] |
| saturation margin of the short devices, -20 and 120 C | 0 mV (design) | -104 | -104 / -155 / -56.6 | -155 mV | [E] |
| psrr and line over the mismatch samples at slow_cold: samples with no figure (Newton fails) | every sample | | | 9 and 8 of 30 | [E] |
| TC after trim, stretch | 25 ppm/C (stretch) | 10.5 | 10.5 / 33.0 / 36.4 | 36.4 ppm/C | [E] |

## 5. Test and trim procedure

The production tester powers the part at 27 C and 1.2 V and trims it through the test port.

1. Reset: rst_n low, then high, with tp_clk idle: test mode off, override off, trim = fuses ^ 12.
2. Read the mux sources: shift sel (1 V3's top, 2 V3's bottom x, 3 mid = VBE/2, 4 VBE,
   5 VREF; 0, 6 and 7 off), ovr and code, 9 bits MSB first with tp_en high, then one tp_clk edge
   with tp_en low to load; wait **800 us** before each read (at least five times the worst
   recovery of the pin's 10 pF: 140.5 us at the ss MOS, bcs cap and hbt crossing, -20 C,
   1.08 V, in the crossings run of commit 89e6847; row tester_wait holds the worst recovery at
   each corner under 160 us).
3. Binary search on VREF through the mux (sel 5, ovr 1): MSB first, a probe at or below the trim
   target 592.1 mV keeps its bit, the last step takes the nearer of the two codes that bracket
   the target; six probes at most.
4. Burn the fuse word **code ^ 12** (at power-up the override is off and trim = trim_in ^ 12).
5. Reset with the override off and read VREF with test mode off (sel 0): the trimmed figure.

`make trim CORNER=typ` runs this procedure in simulation and prints the code and the fuse word.
The simulated trim drives the tester's edges (10 MHz, 50 ohm, 2 ns) into the test port's RTL
under ngspice's d_cosim and reads VREF after each wait; at every read the core's trim bits and
mux enables are the code and source the search asked for, and the read after the burn and reset
gives the trimmed figure above.

## 6. Behavioural model

`model/vref.va` is a continuous-time Verilog-A model for OpenVAF: VREF against temperature, supply
and trim code (VREF = X + V3 with V3 PTAT and the segments' weights), the supply rejection as a
transfer with one pole, the output resistance and capacitance, and start-up as a time constant
after the supply crosses its threshold. `model/vref.spice` wraps it as a drop-in for the macro.
The bench `model` (`make model-check CORNER=...`) fits its parameters at the same corner: VBE,
the core current and the half-VBE ratio from the core block (startup, ptat, halfvbe); X, V3,
the trim's weights and the supply terms from outstage alone, driven by the core block's nodes;
the supply rejection, the output's pole and the start-up from runs of the macro; then it
compares the model with the whole macro after the same trim. The table gives the model against
the transistors at each corner of the run.

| figure | typ | slow_cold | fast_hot | source |
|---|---|---|---|---|
| largest VREF difference, -20 to 120 C after the same trim (limit 1 mV) | 0.081 mV | 0.14 mV | 0.11 mV | [M] against [E] |
| PSRR at 100 Hz, transistors / model | 59.37 / 59.47 dB | 58.48 / 58.21 dB | 54.66 / 55.03 dB | [E] / [M] |
| supply rejection pole | 3864 Hz | 4148 Hz | 6554 Hz | [M] |
| settling after the ramp, transistors / model | 24.8 / 25.4 us | 40.4 / 40.8 us | 23.1 / 23.8 us | [E] / [M] |
| start-up threshold / time constant | 0.732 V / 6.23 us | 0.896 V / 9.14 us | 0.573 V / 6.24 us | [M] |

Range: npn13G2's model is characterised for VBE 0.65 to 0.96 V at 27 C (the kit's model file
gives no temperature range); Q2 runs at VBE 0.64 to 0.65 V at -20 C down to about 0.40 V at 120 C,
below that range, so the transistor figures themselves rest on the kit's model outside its
characterised range, and the model with them. The model covers -20 to 120 C and 1.08 to 1.32 V.

Trim yield on the model (stretch row trim_yield, bench `yield` run by `signoff sim` on the model
refitted to the CI run of commit 558cb4e, 500 fixed-seed parts at typ;
the parts run on the model's equations in Tcl, model/vref.tcl, and the first five also through
ngspice on the compiled model/vref.va, within 0.041 uV of them): 97.4 % of parts meet both
|VREF - target| <= 3 mV after trim and TC <= 60 ppm/C. Every part trims to within 3 mV
(trimmed error mean -0.0084 mV, sigma 0.29 mV, worst 0.63 mV); untrimmed, mean -0.11 mV, sigma
4.62 mV, worst 12.5 mV; TC after trim has mean 22.9 ppm/C, sigma 14.2 ppm/C and worst 101 ppm/C;
codes run from 2 to 26, none at the rail. The model's defaults are its fit at typ in the CI run
of commit 558cb4e, and the spreads are the transistors' of that run, split by model/spreads.tcl:
the ss and ff corners taken as 3 sigma of one process variable, and the 30 mismatch samples at
typ (benches/yield.tcl).

## 7. Layout

The macro's drawn core is the PTAT generator with amp1, 114.5 x 107.2 um (doc/layout.md); the
other blocks are not drawn yet. The test port is a routed block of the kit's standard cells
(flow/), signed off at a 100 ns clock with setup slack 8.99 ns and hold slack 0.131 ns
over the kit's slow and fast corners with a 5 % derate, no DRC marker of the kit's deck
(density rules left to the chip), and its bench passing on the routed netlist (0 failures).

![layout of the PTAT core](layout.png)

## 8. Curves

Each plot, the layout's above among them, is made by `python3 scripts/plots.py
build/signoff/murex-vref doc build/layout/ptat.gds` from the same run and its checkout.

![VREF against temperature after trim](vref_temp.png)
![VREF against the trim code](trim_codes.png)
![supply rejection](psrr.png)
![start-up](startup.png)
