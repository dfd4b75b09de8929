# murex-vref: the process crossings

The plain benches once at each process crossing, outside CI: `sh scripts/crossings.sh CROSSING
sim line psrr headroom startup testmode`, on commit 05ecfcd (2026-12-25), schematic netlists
with wire loads, nominal code, the tool's spice options and start-up lines. Section 1 names
the crossings, section 2 gives the figures, section 3 what they show.

## 1. Crossings

Each crossing sets the MOS section, the capacitor and HBT sections, the temperature and the
supply as the table shows.

| crossing | MOS | cap, hbt | temp, C | VDD, V |
|---|---|---|---|---|
| ss_cold | ss | wcs | -20 | 1.08 |
| ff_hot_lo | ff | bcs | 120 | 1.08 |
| ss_bcs | ss | bcs | -20 | 1.08 |
| ff_wcs | ff | wcs | 120 | 1.32 |

## 2. Figures

The table gives each bench's figures as printed; limits are the specification's where a row
reads the figure (startup 50 us, line 3 mV/V, psrr 46 dB, test_mode 0.5 mV) and the design
check's for headroom (0 mV).

| figure | ss_cold | ff_hot_lo | ss_bcs | ff_wcs |
|---|---|---|---|---|
| VREF, V | 0.5956 | 0.5853 | 0.5890 | 0.5967 |
| V3, mV | 238.3 | 391.8 | 238.3 | 392.7 |
| core current, uA | 4.04 | 6.42 | 4.04 | 6.50 |
| supply current, uA | 5.85 | 10.78 | 5.84 | 11.25 |
| line, mV/V | 0.47 | 1.53 | 0.42 | 1.50 |
| psrr at 100 Hz, dB | 62.5 | 55.2 | 63.7 | 56.9 |
| headroom, least, mV | 32.7 (M6) | -72.2 (sinks) | 32.5 (M6) | -51.9 (sinks) |
| amp2's tail headroom, mV | 301.3 | 70.3 | 290.9 | 93.4 |
| M5 over 4 UT, mV | 602.3 | 98.7 | 595.8 | 109.3 |
| start-up settling, us | 31.9 | 30.6 | 31.6 | 26.1 |
| test mode shift, mV | 0.0006 | 0.059 | 0.0006 | 0.089 |
| test mode recovery, us | 130.3 | 28.3 | 159.5 | 35.2 |

The same run on commit cd7b4ba, before amp2's wider pair and the output stage of I4/3, gave
amp2's tail -32.2 and -9.9 mV at the hot crossings, and VREF 0.611 V at ss_cold.

## 3. What they show

- Every crossing starts and settles within the start-up row, and line, PSRR and test-mode
  shift are within their rows.
- The core's sinks are out of saturation at both hot crossings (failure notes, section 3.2);
  amp2's tail and M5 keep their margins there.
- Test-mode recovery reaches 159.5 us at ss_bcs; the tester waits 800 us, 5.0 times that
  (output-stage review, OS3).
- The supply current reaches 11.25 uA at ff_wcs, within the 12 uA row.
