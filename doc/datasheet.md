# murex-vref: 600 mV sub-bandgap voltage reference, IHP SG13G2

Datasheet of the hard macro. Every figure names its source: **[E]** a transistor simulation of
the macro with the drawn PTAT core extracted (the other blocks schematics with wire loads),
**[S]** a schematic-only simulation, **[M]** the Verilog-A model. Unless a line names another
run, [E] figures come from `signoff run signoff/murex-vref.toml` through `.ci/run` on a clean
clone of commit 5ee1a16 (2026-12-26), at the three corners of the specification: typ (tt,
27 C, 1.2 V), slow_cold (ss, -20 C, 1.08 V, wcs) and fast_hot (ff, 120 C, 1.32 V, bcs).

## 1. Description

murex-vref gives VREF = V3 + VBE/2, about 594 mV, from a 1.2 V supply with no resistor: a PTAT
generator (npn13G2 8 : 64, a PMOS pair 1 : 3, amp1) sets the current, amp2 halves VBE across a
PMOS stack, and an output stage adds the PTAT term V3. A 5-bit trim on M5 sets level and slope
together in one trim at 27 C. A transmission-gate mux brings VREF, V3's two ends, VBE/2 and VBE
onto a test pin, and a three-wire test port serves the production tester.

- Output 594.0 mV after trim (the trim target), trim step 1.9 mV, trimmed error under 0.4 mV
  at the three corners, and 0.67 mV at worst over the mismatch samples (section 4.1).
- Supply 1.08 to 1.32 V, 8.7 uA at 1.2 V and 27 C.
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
| tester load on TP | 10 pF, and no DC load: a high-impedance voltmeter, because VREF's output resistance of about 200 kOhm turns any meter current into a trim error (a 10 MOhm meter fails the trim) |

## 4. Electrical characteristics

### 4.1 Reference, after trim

Each row gives the typical corner's figure and the worst over the three corners, or over the
30 fixed-seed mismatch samples at each corner where the row says so (each corner's worst part).
The trim target is the one constant of the procedure, 594.0 mV, within 0.05 mV of the
zero-slope output of the typical schematic.

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| trim target: zero slope of the typical schematic at 27 C | 585 to 615 mV | 593.95 | | 593.95 mV | [S] |
| VREF after trim, from the target 594.0 mV | 3 mV | 0.250 | 0.250 / 0.0857 / 0.366 | 0.366 mV | [E] |
| the same, 30 mismatch samples at each corner | 3 mV | | 0.670 / 0.645 / 0.574 | 0.670 mV | [E] |
| trim step, largest of the 31 | 2 mV | 1.87 | 1.87 / 1.83 / 1.91 | 1.91 mV | [E] |
| TC after trim, box, -20 to 120 C | 60 ppm/C | 7.5 | 7.5 / 28.5 / 21.1 | 28.5 ppm/C | [E] |
| line sensitivity, 1.08 to 1.32 V, nominal code | 3 mV/V | 0.988 | 0.988 / 0.779 / 1.85 | 1.85 mV/V | [E] |
| the same at codes 0 and 31 | 3 mV/V | 1.00 | 1.00 / 0.783 / 1.95 | 1.95 mV/V | [E] |
| the same, 30 mismatch samples at each corner | 3 mV/V | | 1.08 / 0.896 / 1.98 | 1.98 mV/V | [E] |
| PSRR at 100 Hz, nominal code | 46 dB | 60.3 | 60.3 / 59.7 / 55.3 | 55.3 dB | [E] |
| the same at codes 0 and 31 | 46 dB | 60.1 | 60.1 / 59.6 / 54.6 | 54.6 dB | [E] |
| the same, 30 mismatch samples at each corner | 46 dB | | 59.5 / 47.6 / 54.9 | 47.6 dB | [E] |
| VREF shift in test mode, any source, 10 pF on TP | 0.5 mV | 0.0015 | 0.0015 / 0.00055 / 0.0036 | 0.0036 mV | [E] |

### 4.2 Untrimmed output

The untrimmed output (blank fuses, nominal code 12) against the trim target, kept apart from
the trimmed figures.

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| untrimmed VREF from the target, nominal code | 6 mV (design) | 0.25 | 0.25 / 3.41 / 2.90 | 3.41 mV | [E] |
| the same, 30 mismatch samples at each corner, mean -3 sigma / +3 sigma | +-6 mV (design) | | -11.5 / 10.4, -7.8 / 14.0, -14.1 / 7.7 | -14.1 / 14.0 mV | [E] |
| trim range above the nominal code | 12 mV (design) | 16.4 | 16.4 / 16.1 / 16.6 | 16.1 mV | [E] |
| trim range below the nominal code | 12 mV (design) | 17.4 | 17.4 / 17.1 / 17.8 | 17.1 mV | [E] |
| trim range left beyond each part's error, 30 samples, mean less 3 sigma | 0 mV (design) | | 6.78 / 4.84 / 4.14 | 4.14 mV | [E] |

### 4.3 Supply, output and dynamics

Supply current, start-up, the output and the loops; limits marked design are the project's own
checks, not rows of the specification.

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| supply current, 1.2 V, 27 C, test mode off | 12 uA | 8.68 | | 8.68 uA | [E] |
| the same at 120 C, ff process, 1.08 / 1.32 V (`signoff sim` idd at fast_hot with those points, commit 5ee1a16's cells) | none at 120 C | | | 14.32 / 14.45 uA | [E] |
| settling within 1 % after a 10 us ramp, counted from the end of the ramp, 27 runs | 50 us | 30.7 | 30.7 / 39.8 / 27.0 | 39.8 us | [E] |
| the same, 120 mismatch runs at each corner's supply and temperature extremes | 50 us | | 30.8 / 41.9 / 26.8 | 41.9 us | [E] |
| recovery from a held false state, six states | 50 us (design) | 38.2 | 38.2 / 48.5 / 18.4 | 48.5 us | [E] |
| recovery through the mux after a change of source (tester's wait 800 us) | 160 us (design) | 38.5 | 38.5 / 37.3 / 40.2 | 40.2 us | [E] |
| output resistance at low frequency | 150 to 250 kOhm (design) | 207 | 207 / 224 / 200 | 224 kOhm | [E] |
| phase margin, PTAT loop (amp1), worst load | 45 deg (design) | 55.9 | 55.9 / 56.6 / 69.6 | 55.9 deg | [E] |
| phase margin, half-VBE loop (amp2), worst load | 45 deg (design) | 64.6 | 64.6 / 68.8 / 63.4 | 63.4 deg | [E] |
| fold loop: swing back after a kick into VREF | 23 % (design) | 0.0050 | 0.0050 / 3.06 / 0.0052 | 3.06 % | [E] |
| output noise, 0.1 to 10 Hz (stretch) | 20 uV (stretch) | 35.2 | 35.2 / 33.2 / 39.1 | 39.1 uV rms | [E] |
| output noise density at 1 Hz | 9 uV/rtHz (budget, missed) | 16.4 | 16.4 / 15.5 / 18.2 | 18.2 uV/rtHz | [E] |

The noise at 1 Hz is flicker noise of the core. The five largest devices at typ, as the noise
bench's post script ranks them (densities add as squares to the 16.39 uV/rtHz at VREF; the
extraction numbers most core devices, so each is named by its terminals):

| rank | device | density, uV/rtHz | share of the power |
|---|---|---|---|
| 1 | amp1's pair, MP2 (x7: gate v2, drain ng), 24u/8u | 5.70 | 12.1 % |
| 2 | amp1's pair, MP1 (x14: gate v1, drain dn), 24u/8u | 5.70 | 12.1 % |
| 3 | M1, one 6u/8u unit (x15: diode on v1, source e1) | 4.40 | 7.2 % |
| 4 | M1, the other 6u/8u unit (x27) | 4.40 | 7.2 % |
| 5 | the sink MN2, 6u/26u | 3.34 | 4.1 % |

### 4.4 Limits not met

These rows of the specification and design checks are missed; each stays on the pending list
with its attempts (failure notes, section 3).

| characteristic | limit | typ | typ / slow_cold / fast_hot | worst | source |
|---|---|---|---|---|---|
| TC after trim, 30 mismatch samples at each corner | 60 ppm/C | | 44.3 / 60.2 / 54.1 | 60.2 ppm/C (1 of 90 runs) | [E] |
| untrimmed mismatch, mean +- 3 sigma | +-6 mV (design) | | -11.5 / 10.4, -7.8 / 14.0, -14.1 / 7.7 | -14.1 / 14.0 mV | [E] |
| saturation margin of the short devices, -20 and 120 C | 0 mV (design) | -108 | -108 / -159 / -59.3 | -159 mV | [E] |
| TC after trim, stretch | 25 ppm/C (stretch) | 7.5 | 7.5 / 28.5 / 21.1 | 28.5 ppm/C | [E] |

## 5. Test and trim procedure

The production tester powers the part at 27 C and 1.2 V and trims it through the test port.

1. Reset: rst_n low, then high, with tp_clk idle: test mode off, override off, trim = fuses ^ 12.
2. Read the mux sources: shift sel (1 V3's top, 2 V3's bottom x, 3 mid = VBE/2, 4 VBE,
   5 VREF; 0, 6 and 7 off), ovr and code, 9 bits MSB first with tp_en high, then one tp_clk edge
   with tp_en low to load; wait **800 us** before each read (at least five times the worst
   recovery of the pin's 10 pF: 140.5 us at the ss MOS, bcs cap and hbt crossing, -20 C,
   1.08 V, in the crossings run of commit 89e6847, before this issue's resizes; row
   tester_wait holds the worst recovery at each corner under 160 us: 40.2 us in the CI run of
   commit 5ee1a16).
3. Binary search on VREF through the mux (sel 5, ovr 1), read with a high-impedance voltmeter
   (section 3): MSB first, a probe at or below the trim target 594.0 mV keeps its bit, the last
   step takes the nearer of the two codes that bracket the target; six probes at most.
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
| largest VREF difference, -20 to 120 C after the same trim (limit 1 mV) | 0.109 mV | 0.154 mV | 0.093 mV | [M] against [E] |
| PSRR at 100 Hz, transistors / model | 60.26 / 60.43 dB | 59.69 / 59.43 dB | 55.31 / 55.94 dB | [E] / [M] |
| supply rejection pole | 3434 Hz | 3185 Hz | 6307 Hz | [M] |
| settling after the ramp, transistors / model | 27.7 / 28.2 us | 34.5 / 35.2 us | 21.4 / 21.8 us | [E] / [M] |
| start-up threshold / time constant | 0.745 V / 6.85 us | 0.911 V / 7.84 us | 0.574 V / 5.88 us | [M] |

Range: npn13G2's model is characterised for VBE 0.65 to 0.96 V at 27 C (the kit's model file
gives no temperature range); Q2 runs at VBE 0.64 to 0.65 V at -20 C down to about 0.40 V at 120 C,
below that range, so the transistor figures themselves rest on the kit's model outside its
characterised range, and the model with them. The model covers -20 to 120 C and 1.08 to 1.32 V.

Trim yield on the model (stretch rows trim_yield at typ and trim_yield_corners at slow_cold and
fast_hot, bench `yield` at each corner on the model refitted to the CI run of commit 5ee1a16,
in the CI run of commit 335cd63 and by `signoff sim` alike; 500 fixed-seed parts at each corner; the parts run on the model's equations
in Tcl, model/vref.tcl, and the first five also through ngspice on the compiled model/vref.va,
within 0.038 uV of them). A part passes when |VREF - target| <= 3 mV after trim and TC <= 60
ppm/C. The table gives each corner's parts.

| figure | typ | slow_cold | fast_hot | source |
|---|---|---|---|---|
| parts that pass (target 99.7 %) | 100 % | 91.0 % | 100 % | [M] |
| parts within 3 mV after trim | 100 % | 100 % | 100 % | [M] |
| trimmed error, worst | -0.69 mV | -0.86 mV | -0.62 mV | [M] |
| untrimmed, mean / sigma / worst | 0.02 / 3.78 / 12.6 mV | 3.68 / 3.87 / 16.5 mV | -2.47 / 3.72 / -14.5 mV | [M] |
| TC after trim, mean / sigma / worst | 15.5 / 8.8 / 55.6 ppm/C | 34.6 / 17.4 / 97.0 ppm/C | 19.3 / 8.8 / 59.2 ppm/C | [M] |
| trimmed codes, parts at a rail | 3 to 25, 0 | 0 to 21, 1 | 4 to 28, 0 | [M] |

The model's defaults are its fit at typ in the CI run of commit 5ee1a16. At each corner a part
is the typical model moved by that corner's process shift (its nominal part against typ's,
from the tc bench at the corner's supply) and a mismatch draw of that corner's spreads (its 30
samples against its nominal part), split by model/spreads.tcl from the same run
(benches/yield.tcl). The transistors themselves put 29 of 30 samples within 60 ppm/C at
slow_cold and all 30 at typ and fast_hot (section 4.4); the model's 500 parts show the tail
that 30 samples leave unseen, where the ss core's hot droop meets parts trimmed down.

## 7. Layout

The macro's drawn core is the PTAT generator with amp1, 114.5 x 108.2 um (doc/layout.md); the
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
