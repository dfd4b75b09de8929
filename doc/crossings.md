# murex-vref: the process crossings

The plain benches once at each process crossing, outside CI: `sh scripts/crossings.sh CROSSING
sim line psrr headroom startup testmode`, on commit cd7b4ba (2026-12-25), schematic netlists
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
| VREF, V | 0.6110 | 0.5948 | 0.6043 | 0.6064 |
| V3, mV | 253.5 | 398.6 | 253.5 | 399.6 |
| core current, uA | 4.04 | 6.42 | 4.04 | 6.50 |
| supply current, uA | 5.84 | 10.75 | 5.83 | 11.22 |
| line, mV/V | 0.026 | 1.21 | 0.059 | 1.17 |
| psrr at 100 Hz, dB | 87.8 | 55.7 | 79.5 | 60.1 |
| headroom, least, mV | 23.5 (M6) | -72.2 (sinks) | 23.3 (M6) | -51.9 (sinks) |
| amp2's tail headroom, mV | 236.4 | -32.2 | 226.1 | -9.9 |
| start-up settling, us | 24.3 | 32.8 | 26.3 | 29.1 |
| test mode shift, mV | 0.0012 | 0.125 | 0.0012 | 0.189 |
| test mode recovery, us | 131.0 | 66.0 | 160.0 | 85.9 |

## 3. What they show

- Every crossing starts and settles within the start-up row, and line, PSRR and test-mode
  shift are within their rows.
- The core's sinks and amp2's tail are out of saturation at both hot crossings (failure notes,
  section 3.2); PSRR there is 55.7 and 60.1 dB, above the row but below the nominal's 69 dB.
- Test-mode recovery reaches 160 us at ss_bcs, so the tester's wait of 400 us is 2.5 times the
  worst recovery, not five (output-stage review, OS3). The shift read at that wait is still
  1.2 uV. Listed on signoff/pending.
- The supply current reaches 11.2 uA at ff_wcs, within the 12 uA row.
