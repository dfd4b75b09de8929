# murex-vref: the drawn PTAT core

The PTAT generator with amp1 (cell `ptat`) is the one drawn block of the macro. It is drawn by
`layout/ptat.tcl` in Magic on the kit's device generators and its npn13G2 cell, checked by the
kit's KLayout DRC deck and by Magic and netgen LVS through `signoff run signoff/ptat.toml`, and
its extraction stands in the macro for every bench of `signoff/murex-vref.toml`. Figures below
come from `make layout rules` and `signoff run signoff/ptat.toml` on commit 5ee1a16 (the sizes of
the issue "Every part at every corner": sinks 6u/26u, MNd and MNP 2u/12u, amp1's pair 24u/8u
and loads 4.4u/32u), unless a section names another run.

## 1. Cell

The cell is 114.5 x 108.2 um (12 393 um2), inside the 120 x 120 um of the architecture's
budget; it was 114.5 x 107.2 um before the resize. The floor plan holds three MOS rows above the npn array and three beside it:

    row D   MPR MPA MPB MT MPRc MPAc MPBc          PMOS mirrors and cascodes, one VDD well
    row C   M2a M1a M2b M1b M2c MR2                 M1/M2, interdigitated, and the copy MR2
    row A   MN1 MN2 MNd MNP                         the sinks and the copy's NMOS mirror
    npn array, 11 x 10                 | R3  MP1 MP2 (amp1 pair, wells on VDD)   Cc
                                       | R2  ML2 MNCt
    Metal5 trunks beside the array     | R1  ML1 MR1

![layout of ptat](layout.png)

The picture is made by `scripts/plots.py` (with the datasheet's curves) from the
build/layout/ptat.gds of the datasheet's run.

## 2. Devices and matching

Every device is one generator cell with its own guard ring, drawn at the schematic's width per
finger: the extraction of a 24u/1u cascode drawn as two 12u fingers moved VREF by 2.8 mV
(section 4.2 of the failure notes). The table gives each matched group and how it is drawn.

| group | schematic | drawn | matching |
|---|---|---|---|
| Q1 : Q2 | 8 + 64 npn13G2, Nx = 1 | 11 x 10 array at 5.80 x 6.21 um pitch, the outer ring of 38 dummies with C, B and E on VSS | common centroid: Q1 at inner (2,1) (6,6) (6,1) (2,6) (4,3) (4,4) (1,3) (7,4), four pairs symmetric about the centre; a substrate tie on every ring line of every row (120) |
| M1 : M2 | 2 + 6 PMOS 6u/8u, bulk on source | one row B B A B B A B B: five devices (three of two fingers, two of one), each in its own well, 2.0 um apart (NW.b1 asks 1.8 um) | interdigitated and common centroid; equal 6u units on both sides |
| MP1, MP2 (amp1) | 24u/8u each, bulk on VDD | side by side, each in its own well on VDD, one orientation | by area only, no common centroid: their share in the mismatch notes, part of the pending untrimmed_mismatch |
| MN1, MN2 | 6u/26u | one row, one orientation, MN1 beside MN2 | by area only, no common centroid: the sinks spread TC after trim most of every group (mismatch notes), part of the pending rows |
| MR1 : MR2 | one M1 unit : three M2 units, 6u/8u | MR2 in row C beside M2c, its three fingers in one well on vbe; MR1 in row R1, its well on e1 | apart: MR1 against MR2 sets Q1's current against Q2's; their share is not measured yet (group ``copy``) |
| MNd : MNP | 2u/12u : three 2u/12u | one row beside the sinks, MNd beside MNP | by geometry, no common centroid; they set I_R / I_M |
| MPR, MPA, MPB | 6u/16u, 18u/16u, 18u/16u | one row in one VDD well | by area |

## 3. Wiring

Each pin gets a via stack up to Metal3 and a Metal3 stub to its net's Metal4 track, which runs
along the pin's own row; twelve Metal5 trunks beside the array join a net's tracks across rows,
meet the array's three Metal4 bars (e1, vbe, VSS), and carry the ports VDD, VSS, pg, ng and vbe.
The MIM capacitor Cc (20 x 20 um) takes ng on its top plate through a TopMetal1 tab and TopVia1
to a Metal5 island, and VSS on its bottom plate's rim. Magic's extraction gives 946 fF of wiring
capacitance on the cell's nets (885 fF before the resize).

## 4. Checks

The drawn core's checks, each from `signoff run signoff/ptat.toml` on commit 5ee1a16 (SIGNOFF
PASS):

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run, as the tool notes) |
| lvs | 103 devices and 5 ports match cells/ptat.spice (38 shorted dummies dropped) |
| pex | 946.3 fF of wiring, no resistance (capacitance only) |
| ptat_ratio | (V(e1) - V(vbe)) / UT from 2.113 to 2.164 over the corners, window 2.015 to 2.197 (the same to three digits as before the resize) |
| planted fault npn_dummy | one Q1 unit wired as a dummy: lvs fails, as it must |

## 5. The extraction the macro simulates

`make pex` runs `scripts/pex.tcl`, which takes Magic's extraction from `signoff extract` and
edits it in three ways, none of which changes the circuit; `signoff/murex-vref.toml` names the
result as ptat's `extracted` netlist and `signoff/ptat.toml` simulates it too:

| edit | why |
|---|---|
| the 38 shorted npn13G2 dummies dropped | no current and no charge; with them in, Newton failed on the macro's operating point at typ |
| `selft=0` on each of the 72 npn13G2 units | the schematic's value (millikelvin of self-heating at microamps; the thermal node stalls the solver cold) |
| MOS with a unique size and set of nets named as in the schematic | the headroom bench's probes of MN1 and MN2 read the same devices; its figures agree with the schematic's within 1.1 mV at typ |

With the devices drawn at the schematic's finger widths, the extracted macro and the schematic
give the same operating point at typ: VREF 593.75 mV in both, V3 265.77 against 265.76 mV, core
current 5.5767 against 5.5765 uA (`signoff sim signoff/murex-vref.toml sim --corner typ`, with
and without `--schematic`, on commit 5ee1a16; on commit e4f0524 it was 591.98 mV in both).

## 6. Two kit rules measured

`make rules` runs `scripts/rules.tcl` in Magic on build/layout/ptat.gds. It prints the largest
distance from any N+ active area outside a well to a substrate tie (LU.b), and for each metal the
smallest space beside a wide line against the kit's wide-line rules (values from the kit's rule
deck, sg13g2_tech_default.json). A layout it cannot read stops it with exit 1. Figures from
commit 5ee1a16 (`make rules`); LU.b read 2.94 um before the resize, the metal spaces the same:

| rule | wide line: wider than, run more than | limit | measured | margin |
|---|---|---|---|---|
| LU.b | - | 20.00 um at most | 3.44 um | 16.56 um |
| M1.e | 0.30 um, 1.0 um | 0.22 um space | 0.28 um | 0.06 um |
| M1.f | 10.0 um, 10.0 um | 0.60 um | no wide line | - |
| M2.e | 0.39 um, 1.0 um | 0.24 um | 3.02 um | 2.78 um |
| M2.f | 10.0 um, 10.0 um | 0.60 um | no wide line | - |
| M3.e | 0.39 um, 1.0 um | 0.24 um | 0.27 um | 0.03 um |
| M3.f | 10.0 um, 10.0 um | 0.60 um | no wide line | - |
| M4.e | 0.39 um, 1.0 um | 0.24 um | 0.50 um | 0.26 um |
| M4.f | 10.0 um, 10.0 um | 0.60 um | no wide line | - |
| M5.e | 0.39 um, 1.0 um | 0.24 um | 0.60 um | 0.36 um |
| M5.f | 10.0 um, 10.0 um | 0.60 um | 14.84 um (Cc's bottom plate) | 14.24 um |
| TopMetal1 | the kit has no wide-line space rule | - | - | - |
| TM2.bR | 5.0 um, 50.0 um (recommended) | 5.00 um | no TopMetal2 | - |

LU.b counts Magic's N+ types outside NWell (MOS diffusion and channel, the npn13G2's emitter and
collector N+) and takes a tie as P+ active holding a contact. The script's own test cases were
run by its writer on a small GDS of known spaces and distances and on two kit cells; they are
not in CI. Its writer noted that the kit's KLayout LU.b check flags only an N+ shape with no part
within 20 um of a tie and counts uncontacted P+ as a tie, so the measured figure is the stricter.
