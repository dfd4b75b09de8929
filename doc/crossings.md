# murex-vref: the process crossings

The plain benches once at each process crossing, outside CI: `sh scripts/crossings.sh CROSSING
sim line psrr headroom startup testmode`, on commit 89e6847 (2026-12-25), schematic netlists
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
| VREF, V | 0.5950 | 0.5889 | 0.5880 | 0.6003 |
| V3, mV | 233.4 | 387.3 | 233.3 | 388.3 |
| core current, uA | 4.45 | 7.52 | 4.43 | 7.61 |
| supply current, uA | 6.11 | 12.06 | 6.06 | 12.59 |
| line, mV/V | 0.89 | 1.99 | 0.84 | 2.02 |
| psrr at 100 Hz, dB | 58.5 | 52.9 | 59.3 | 54.6 |
| headroom, least, mV | 32.6 (M6) | -56.6 (sinks) | 32.5 (M6) | -36.4 (sinks) |
| amp2's tail headroom, mV | 307.0 | 84.0 | 296.5 | 106.4 |
| M5 over 4 UT, mV | 615.2 | 125.2 | 608.4 | 135.9 |
| start-up settling, us | 38.9 | 24.9 | 40.1 | 21.4 |
| test mode shift, mV | 0.0004 | 0.059 | 0.0005 | 0.089 |
| test mode recovery, us | 114.7 | 30.6 | 140.5 | 34.8 |

The same run on commit 05ecfcd, before the reference current was copied from M1 (commit
e4f0524), gave supply currents of 10.78 and 11.25 uA at the hot crossings, test-mode recovery
159.5 us at ss_bcs, and the sinks' headroom -72.2 and -51.9 mV there; on commit cd7b4ba, before
amp2's wider pair and the output stage of I4/3, amp2's tail read -32.2 and -9.9 mV at the hot
crossings, and VREF 0.611 V at ss_cold.

## 3. What they show

- Every crossing starts and settles within the start-up row, and line, PSRR and test-mode
  shift are within their rows.
- The core's sinks are out of saturation at both hot crossings (failure notes, section 3.2);
  amp2's tail and M5 keep their margins there.
- Test-mode recovery reaches 140.5 us at ss_bcs; the tester waits 800 us, 5.7 times that
  (output-stage review, OS3).
- The supply current reaches 12.06 and 12.59 uA at the hot crossings, above 12 uA: the
  supply_current row is judged at typ, 27 C and 1.2 V (8.04 uA), and the copied reference
  current raised the core's current by about a fifth.
