#------------------------------------------------------------------------------
# rules_cases.py - test layouts of known LU.b and wide-space figures
#------------------------------------------------------------------------------
# usage   $PYTHON_EXE tests/cases/rules_cases.py DIR    (tests/rules_test.sh)
# writes  DIR/rules_known.gds (cell known: every rule met, figures below) and
#         rules_far.gds (cell far: N+ 25 um from its tie, LU.b broken)
# Expected (um):
#   LU.b    19.730  at (20.5, 4): N+ [18,22]x[2,4] between ties A [0,1]^2 and B [40,41]x[0,1]
#           (contactless P+ at [20,21]x[10,11] and the N+ tap in NWell at x 75 must not count)
#   M1.e    0.25    wide M1 0.5 vs narrow M1, run 5
#   M2.e    0.35    wide M2 0.6 vs narrow M2, run 20
#                   (decoys: run 0.8 at 0.25; narrow pair at 0.22; own U notch at 0.25;
#                    narrow tail of a pad at 0.30 -> none of these counts)
#   M2.f    0.80    12 um block vs line, run 12
#   M3.e    0.26    0.395 line vs line (a 0.39 line at 0.25 is not wide)
#   M2 decoy run exactly 1.0 at 0.30 does not count
#   TM2.bR  5.50    6 um line, run 60
import klayout.db as db

ly  = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("known")
L   = lambda l, d=0: ly.layer(l, d)
ACT, PSD, CONT, M1, M2, M3, V1, V2, NW = L(1), L(14), L(6), L(8), L(10), L(30), L(19), L(29), L(31)

def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

def tie(x, y, cont=True):                      # 1x1 P+ tie, pSD over by 0.2
    box(ACT, x, y, x + 1, y + 1)
    box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if cont:
        box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
        box(M1, x + 0.35, y + 0.35, x + 0.65, y + 0.65)

# ---- LU.b ----
tie(0, 0)
tie(40, 0)
tie(20, 10, cont=False)                        # no contact: not a tie
box(ACT, 10, 0, 12, 2)                         # N+ at 11.045 from A
box(ACT, 18, 2, 22, 4)                         # N+ at 19.730 (bisector x 20.5)
box(NW, 70, 0, 80, 10)
box(ACT, 75, 4, 76, 5)                         # N+ tap in NWell: not counted

# ---- Metal1 ----
box(M1, 0, 40, 5, 40.5)                        # wide 0.5
box(M1, 0, 40.75, 5, 40.95)                    # space 0.25

# ---- Metal2 ----
box(M2, 0, 20, 20, 20.6)                       # wide 0.6
box(M2, 0, 20.95, 20, 21.15)                   # space 0.35, run 20
box(M2, 5, 19.55, 5.8, 19.75)                  # space 0.25, run 0.8
box(M2, 0, 25, 20, 25.2)                       # narrow pair, space 0.22
box(M2, 0, 25.42, 20, 25.62)
box(M2, 0, 30, 10, 30.6)                       # U: wide arm
box(M2, 9.8, 30.6, 10, 31.1)                   #    connector
box(M2, 0, 30.85, 10, 31.1)                    #    narrow arm, notch 0.25
box(M2, 30, 20, 32, 22)                        # pad
box(M2, 32, 21, 40, 21.2)                      # narrow tail
box(M2, 32.5, 21.5, 40, 21.7)                  # 0.30 from the tail only
box(M2, 50, 20, 62, 35)                        # 12 um block
box(M2, 50, 35.8, 62, 36)                      # space 0.8, run 12

box(M2, 8, 19.5, 9, 19.7)                      # run 1.0 exactly, space 0.30

# ---- Metal3 width thresholds ----
box(M3, 0, 50, 20, 50.39)                      # width 0.39: not wide
box(M3, 0, 50.64, 20, 50.84)                   # space 0.25
box(M3, 0, 55, 20, 55.395)                     # width 0.395: wide
box(M3, 0, 55.655, 20, 55.855)                 # space 0.26

# ---- TopMetal2 ----
TM2 = L(134)
box(TM2, 0, 70, 60, 76)                        # wide 6, run 60
box(TM2, 0, 81.5, 60, 83.5)                    # space 5.5

# ---- stacked via pad ----
box(M1, 44.8, 44.8, 45.4, 45.4)
box(M2, 44.8, 44.8, 45.4, 45.4)
box(M3, 44.8, 44.8, 45.4, 45.4)
box(V1, 45.005, 45.005, 45.195, 45.195)
box(V2, 45.005, 45.005, 45.195, 45.195)

import os
import sys
out = sys.argv[1] if len(sys.argv) > 1 else "."
ly.write(os.path.join(out, "rules_known.gds"))

# ---- far: one N+ area beyond LU.b ----
far = db.Layout()
far.dbu = 0.001
cell = far.create_cell("far")
FA, FP, FC, FM = far.layer(1, 0), far.layer(14, 0), far.layer(6, 0), far.layer(8, 0)
cell.shapes(FA).insert(db.DBox(0, 0, 1, 1))
cell.shapes(FP).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
cell.shapes(FC).insert(db.DBox(0.42, 0.42, 0.58, 0.58))
cell.shapes(FM).insert(db.DBox(0.35, 0.35, 0.65, 0.65))
cell.shapes(FA).insert(db.DBox(26, 0, 28, 2))                 # N+ 25 um from the tie
far.write(os.path.join(out, "rules_far.gds"))
