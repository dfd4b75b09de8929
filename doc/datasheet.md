# murex-vref: 600 mV sub-bandgap voltage reference, IHP SG13G2

Datasheet of the hard macro. Every figure names its source: **[E]** a transistor simulation of
the macro with the drawn PTAT core extracted (the other blocks schematics with wire loads),
**[S]** a schematic-only simulation, **[M]** the Verilog-A model. Unless a line names another
run, [E] figures come from `signoff run signoff/murex-vref.toml` through `.ci/run` on a clean
clone of commit @RUN@ (2026-12-25), at the three corners of the specification: typ (tt,
27 C, 1.2 V), slow_cold (ss, -20 C, 1.08 V, wcs) and fast_hot (ff, 120 C, 1.32 V, bcs).

## 1. Description

murex-vref gives VREF = V3 + VBE/2, about 592 mV, from a 1.2 V supply with no resistor: a PTAT
generator (npn13G2 8 : 64, a PMOS pair 1 : 3, amp1) sets the current, amp2 halves VBE across a
PMOS stack, and an output stage adds the PTAT term V3. A 5-bit trim on M5 sets level and slope
together in one trim at 27 C. A transmission-gate mux brings VREF, V3's two ends, VBE/2 and VBE
onto a test pin, and a three-wire test port serves the production tester.

- Output 591.7 mV after trim (the trim target), trim step 1.5 mV, trimmed error under 0.6 mV.
- Supply 1.08 to 1.32 V, 7.6 uA at 1.2 V and 27 C.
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
30 fixed-seed mismatch samples at typ where the row says so.

@TABLE_TRIMMED@

### 4.2 Untrimmed output

The untrimmed output (blank fuses, nominal code 12) against the trim target, kept apart from
the trimmed figures.

@TABLE_UNTRIMMED@

### 4.3 Supply, output and dynamics

@TABLE_DYNAMIC@

### 4.4 Limits not met

These rows of the specification and design checks are missed; each stays on the pending list
with its attempts (failure notes, section 3).

@TABLE_MISSED@

## 5. Test and trim procedure

The production tester powers the part at 27 C and 1.2 V and trims it through the test port.

1. Reset: rst_n low, then high, with tp_clk idle: test mode off, override off, trim = fuses ^ 12.
2. Read the mux sources: shift sel (1 V3's top, 2 V3's bottom x, 3 mid = VBE/2, 4 VBE,
   5 VREF; 0, 6 and 7 off), ovr and code, 9 bits MSB first with tp_en high, then one tp_clk edge
   with tp_en low to load; wait **800 us** before each read (at least five times the worst
   recovery of the pin's 10 pF, 159.5 us at the ss MOS, bcs cap and hbt crossing, -20 C, 1.08 V).
3. Binary search on VREF through the mux (sel 5, ovr 1): MSB first, a probe at or below the trim
   target 591.7 mV keeps its bit, the last step takes the nearer of the two codes that bracket
   the target; six probes at most.
4. Burn the fuse word **code ^ 12** (at power-up the override is off and trim = trim_in ^ 12).
5. Reset with the override off and read VREF with test mode off (sel 0): the trimmed figure.

`make trim CORNER=typ` runs this procedure in simulation and prints the code and the fuse word.
@TRIM_COSIM@

## 6. Behavioural model

@MODEL@

## 7. Layout

The macro's drawn core is the PTAT generator with amp1, 114.5 x 113.2 um (doc/layout.md); the
other blocks are not drawn yet. The test port is a routed block of the kit's standard cells
(flow/), signed off at a 100 ns clock with @FLOW@.

![layout of the PTAT core](layout.png)

## 8. Curves

Each plot is made by `python3 scripts/plots.py build/signoff/murex-vref doc` from the same run.

![VREF against temperature after trim](vref_temp.png)
![VREF against the trim code](trim_codes.png)
![supply rejection](psrr.png)
![start-up](startup.png)
