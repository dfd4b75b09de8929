#------------------------------------------------------------------------------
# ptat.tcl - layout of the PTAT core with amp1
#------------------------------------------------------------------------------
# Magic, from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptat.tcl
# writes build/layout/ptat.gds. Sizes are those of xschem/ptat.sch and amp1.sch.
#
# Floor plan (um, lower left at 0 0), 114.5 x 107.2:
#   row D   MPR MPA MPB MT MPRc MPAc MPBc        PMOS, one VDD well
#   row C   M2a M1a M2b M1b M2c MR2              M1/M2 interdigitated, own wells
#   row A   MN1 MN2 MNd MNP                      sinks and the copy's mirror
#   npn array, 11 x 10            | R3  MP1 MP2   Cc
#                                | R2  ML2 MNCt
#   trunks on Metal5 at its side | R1  ML1 MR1
#
# Wiring: each pin gets a via stack up to Metal3 and a Metal3 stub to its net's
# Metal4 track, which runs along the pin's own row; Metal5 trunks beside the
# array join the tracks of a net across rows and carry the ports.

# ---- Set-up -----------------------------------------------------------------

set root [pwd]
drc off
cellname rename (UNNAMED) ptat
load ptat
edit

set pins   {}   ;# {net x y kind}: kind m2 (contact), ring (Metal1), m5, tm1
set rows   {}   ;# {y1 y2} of each row, for its tracks
set bbox   {}   ;# name -> {x1 y1 x2 y2}

proc snap {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# a contact of type t, w x h centred on x y
proc cut {t x y {w 0.4} {h 0.4}} {
    rect $t [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# ---- Devices ----------------------------------------------------------------
# One gencell of the kit's generator, guard ring on. Its bounding box gets its
# lower left at x y; the labels of the generated cell give the pins. nets is
# {drain gate source bulk}; even diffusion columns are drains, odd sources.

proc mos {name type w l nf x y nets} {
    global pins
    lassign $nets nd ng ns nb
    box [snap [expr {$x + 0.46}]] [snap [expr {$y + 0.46}]] \
        [snap [expr {$x + 0.46}]] [snap [expr {$y + 0.46}]]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 guard 1
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    if {abs($bx1 - $x) > 0.001 || abs($by1 - $y) > 0.001} {
        error "mos $name: placed at $bx1 $by1, not $x $y"
    }
    set child [instance list celldef $name]
    load $child
    select top cell
    lassign [box values] cx1 cy1
    select area
    set lab {}
    foreach t [lindex [what -list] 1] {
        findlabel [lindex $t 0]
        lassign [box values] lx ly
        dict set lab [lindex $t 0] [list $lx $ly]
    }
    load ptat
    edit
    set dx [expr {$bx1 - $cx1}]
    set dy [expr {$by1 - $cy1}]
    # diffusion columns
    if {$nf == 1} {
        set cols [list [dict get $lab D] [dict get $lab S]]
        set gates [list [dict get $lab G]]
    } else {
        lassign [dict get $lab D0] x0 yc
        lassign [dict get $lab S1] x1
        set cols {}
        set gates {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend cols [list [expr {$x0 + $k * ($x1 - $x0)}] $yc]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [dict get $lab G$k]
        }
    }
    set k 0
    foreach c $cols {
        lassign $c px py
        set net [expr {$k % 2 == 0 ? $nd : $ns}]
        lappend pins [list $net [expr {$px + $dx}] [expr {$py + $dy}] col]
        incr k
    }
    foreach g $gates {
        lassign $g px py
        lappend pins [list $ng [expr {$px + $dx}] [expr {$py + $dy}] gate]
    }
    # guard ring: lower-left corner, the pad just outside the ring's centre line
    lappend pins [list $nb [expr {$bx1 + 0.30}] [expr {$by1 + 0.46}] ring]
    dict set ::bbox $name [list $bx1 $by1 $bx2 $by2]
    return [list $bx1 $by1 $bx2 $by2]
}

# MIM capacitor: top plate (TopMetal1) first, bottom plate (Metal5)
proc mim {name w l x y top bot} {
    global pins
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l m 1
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    if {$dx != 0 || $dy != 0} {
        move e [snap $dx]
        move n [snap $dy]
        lassign [box values] bx1 by1 bx2 by2
    }
    set cy [expr {($by1 + $by2) / 2}]
    # top plate: a TopMetal1 tab to a Metal5 island left of the plate
    set ix [expr {$bx1 - 2.5}]
    rect metal6 [expr {$ix - 0.9}] [expr {$cy - 0.9}] [expr {$bx1 + 2.0}] [expr {$cy + 0.9}]
    cut via5 $ix $cy 1.0 1.0
    lappend pins [list $top $ix $cy m5]
    # bottom plate: its Metal5 rim left of the MIM, below the tab
    lappend pins [list $bot [expr {$bx1 + 0.3}] [expr {$cy - 3.0}] m5]
    return [list [expr {$ix - 0.9}] $by1 $bx2 $by2]
}

# a row of devices from x, abutting, gap after each; its span in y joins the
# tracks' rows; returns {right top}
proc row {x y gap devs} {
    global rows
    set top $y
    foreach d $devs {
        lassign $d name type w l nf nets
        lassign [mos $name $type $w $l $nf $x $y $nets] - - x2 y2
        set x   [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }
    lappend rows [list $y $top]
    return [list [expr {$x - $gap}] $top]
}

# ---- npn array ------------------------------------------------------------------
# Common centroid of 8 Q1 and 64 Q2 units, ring of 38 shorted dummies.

namespace eval npn {
    variable px     5.80   ;# column pitch, Activ rings shared
    variable py     6.21   ;# row pitch, Activ rings shared
    variable ox     3.35   ;# cell origin from its bbox corner
    variable oy     3.33
    variable cw     6.70   ;# cell bbox
    variable ch     7.11
    variable ring   2.90   ;# ring centre line from origin
    variable trk    0.60   ;# e1 track at -trk, vbe track at +trk
    variable bar    0.80   ;# Metal4 access bar width
    variable gap    0.50   ;# bar to bar, array to bar
    # Q1 (e1) units, inner (col row); 180-degree symmetric pairs
    variable q1 {{2 1} {6 6} {6 1} {2 6} {4 3} {4 4} {1 3} {7 4}}
}

# kit cell
# Magic's npn generator writes GDS that the kit's DRC deck refuses, so the
# kit's own cell is read; the read changes the loaded cell.
proc npn::kit_cell {} {
    if {[lsearch -exact [cellname list allcells] npn13G2] >= 0} { return }
    set me [cellname list self]
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    load $me
}

# array
# Returns w h, and the e1 vbe VSS Metal4 bars
proc npn_array {x0 y0} {
    namespace upvar npn px px py py ox ox oy oy cw cw ch ch ring ring \
        trk trk bar bar gap gap q1 q1
    npn::kit_cell
    set ncol 11
    set nrow 10
    set w  [expr {($ncol - 1) * $px + $cw}]
    set ha [expr {($nrow - 1) * $py + $ch}]
    set xl [expr {$x0 + $ox - $ring}]                 ;# outer ring lines
    set xr [expr {$x0 + $ox + ($ncol - 1) * $px + $ring}]
    set top [expr {$y0 + $ha}]

    # access bars: VSS, vbe, e1 upwards
    set y 0
    foreach net {VSS vbe e1} {
        set b1 [expr {$top + $gap + $y * ($bar + $gap)}]
        set bars($net) [lmap v [list $x0 $b1 [expr {$x0 + $w}] [expr {$b1 + $bar}]] {snap $v}]
        rect metal4 {*}$bars($net)
        incr y
    }

    for {set r 0} {$r < $nrow} {incr r} {
        set cy [expr {$y0 + $oy + $r * $py}]

        # emitter row bus, VSS
        rect metal2 $xl [expr {$cy - 0.30}] $xr [expr {$cy + 0.30}]

        # substrate ties on every vertical ring line
        for {set k 0} {$k <= $ncol} {incr k} {
            set x [expr {$x0 + $ox + $k * $px - $ring}]
            rect psd    [expr {$x - 0.25}] [expr {$cy - 1.00}] [expr {$x + 0.25}] [expr {$cy + 1.00}]
            rect psc    [expr {$x - 0.12}] [expr {$cy - 0.90}] [expr {$x + 0.12}] [expr {$cy + 0.90}]
            rect metal1 [expr {$x - 0.20}] [expr {$cy - 1.00}] [expr {$x + 0.20}] [expr {$cy + 1.00}]
            rect via1   [expr {$x - 0.10}] [expr {$cy - 0.10}] [expr {$x + 0.10}] [expr {$cy + 0.10}]
        }

        for {set c 0} {$c < $ncol} {incr c} {
            set cx [expr {$x0 + $ox + $c * $px}]
            getcell npn13G2 child 0 0 parent $cx $cy

            # dummy: C, B and E shorted to VSS
            if {$c == 0 || $r == 0 || $c == $ncol - 1 || $r == $nrow - 1} {
                rect metal1 [expr {$cx - 0.975}] [expr {$cy - 1.26}] [expr {$cx + 0.975}] [expr {$cy + 1.25}]
                continue
            }

            # diode: B to C, riser to the net's track
            set t [expr {([lsearch -exact $q1 [list [expr {$c - 1}] [expr {$r - 1}]]] >= 0) ? -$trk : $trk}]
            set tx [expr {$cx + $t}]
            rect metal1 [expr {$cx + 0.625}] [expr {$cy - 1.26}] [expr {$cx + 0.925}] [expr {$cy + 1.25}]
            rect metal1 [expr {$tx - 0.20}] [expr {$cy + 1.01}] [expr {$tx + 0.20}] [expr {$cy + 1.90}]
            rect metal2 [expr {$tx - 0.20}] [expr {$cy + 1.50}] [expr {$tx + 0.20}] [expr {$cy + 1.90}]
            rect via1   [expr {$tx - 0.10}] [expr {$cy + 1.60}] [expr {$tx + 0.10}] [expr {$cy + 1.80}]
            rect via2   [expr {$tx - 0.10}] [expr {$cy + 1.60}] [expr {$tx + 0.10}] [expr {$cy + 1.80}]
        }
    }

    # e1 and vbe tracks, Metal3, up to their bars
    set yb [expr {$y0 + $oy + $py + 1.50}]
    for {set c 1} {$c < $ncol - 1} {incr c} {
        set cx [expr {$x0 + $ox + $c * $px}]
        foreach net {e1 vbe} t [list -$trk $trk] {
            set tx [expr {$cx + $t}]
            lassign $bars($net) - b1 - b2
            rect metal3 [expr {$tx - 0.20}] $yb [expr {$tx + 0.20}] $b2
            rect via3   [expr {$tx - 0.10}] [expr {$b1 + 0.30}] [expr {$tx + 0.10}] [expr {$b2 - 0.30}]
        }
    }

    # VSS spines, Metal2 on the outer ring lines, up to the VSS bar
    lassign $bars(VSS) - b1 - b2
    foreach x [list $xl $xr] {
        rect metal2 [expr {$x - 0.30}] [expr {$y0 + $oy - 0.30}] [expr {$x + 0.30}] $b2
        rect metal3 [expr {$x - 0.30}] $b1 [expr {$x + 0.30}] $b2
        rect via2   [expr {$x - 0.10}] [expr {$b1 + 0.30}] [expr {$x + 0.10}] [expr {$b2 - 0.30}]
        rect via3   [expr {$x - 0.10}] [expr {$b1 + 0.30}] [expr {$x + 0.10}] [expr {$b2 - 0.30}]
    }

    set h [snap [expr {[lindex $bars(e1) 3] - $y0}]]
    return [dict create w [snap $w] h $h e1 $bars(e1) vbe $bars(vbe) VSS $bars(VSS)]
}

# ---- Placement ----------------------------------------------------------------

set arr [npn_array 0 0]
set aw  [dict get $arr w]
set ah  [dict get $arr h]
set xr  [expr {$aw + 2.0}]     ;# right region
set xt0 [expr {$xr + 0.6}]     ;# first trunk
set tp  1.0                    ;# trunk pitch

# Sizes are the schematic's (xschem/ptat.sch, amp1.sch), each device one
# finger of the schematic's width: PSP reads a device by its width per finger,
# and two 12u fingers for a 24u/1u cascode moved VREF by 2.8 mV (failure
# notes, section 4.2). Rows R1 to R3 beside the array, A, C, D above it.
#          name   type  w   l   nf  {drain gate source bulk}
set r1 {
    {ML1   nmos  4.4 32 1  {dn  dn  VSS VSS}}
    {MR1   pmos  6  8   1  {nd  v1  e1  e1}}
}
set r2 {
    {ML2   nmos  4.4 32 1  {ng  dn  VSS VSS}}
    {MNCt  nmos  6  4   1  {pg  e1  y   VSS}}
}
set r3 {
    {MP1   pmos  24 8   1  {dn  v1  tail VDD}}
    {MP2   pmos  24 8   1  {ng  v2  tail VDD}}
}
set ra {
    {MN1   nmos  6  26  1  {v1  ng  VSS VSS}}
    {MN2   nmos  6  26  1  {v2  ng  VSS VSS}}
    {MNd   nmos  2  12  1  {nd  nd  VSS VSS}}
    {MNP   nmos  2  12  3  {y   nd  VSS VSS}}
}
# M1 : M2 = 1 : 3 as 2 + 6 units of 6u/8u, B B A B B A B B; MR2, three M2
# units, beside them
set rc {
    {M2a   pmos  6  8   2  {v2  v2  vbe vbe}}
    {M1a   pmos  6  8   1  {v1  v1  e1  e1}}
    {M2b   pmos  6  8   2  {v2  v2  vbe vbe}}
    {M1b   pmos  6  8   1  {v1  v1  e1  e1}}
    {M2c   pmos  6  8   2  {v2  v2  vbe vbe}}
    {MR2   pmos  6  8   3  {VSS v2  vbe vbe}}
}
set rd {
    {MPR   pmos  6  16  1  {dr  pg  VDD VDD}}
    {MPA   pmos  18 16  1  {da  pg  VDD VDD}}
    {MPB   pmos  18 16  1  {db  pg  VDD VDD}}
    {MT    pmos  4  16  1  {tail pg VDD VDD}}
    {MPRc  pmos  12 1   1  {pg  pg  dr  VDD}}
    {MPAc  pmos  18 1   2  {e1  pg  da  VDD}}
    {MPBc  pmos  18 1   2  {vbe pg  db  VDD}}
}

lassign [row $xr 0 0 $r1] - t1
lassign [row $xr [expr {$t1 + 1.0}] 0 $r2] - t2
lassign [row $xr [expr {$t2 + 2.0}] 0 $r3] x3 t3
set cc [mim Cc 20 20 [expr {$x3 + 6.0}] [expr {$t2 + 2.0}] ng VSS]
set ya [expr {max($ah, $t3, [lindex $cc 3]) + 1.0}]
lassign [row 0 $ya 0 $ra] - ta
lassign [row 0 [expr {$ta + 2.0}] 2.0 $rc] - tc
row 0 [expr {$tc + 2.0}] 0 $rd

# ---- Wiring -------------------------------------------------------------------

# via stack from a pin up to Metal3
proc lift {kind x y} {
    switch $kind {
        col  { cut via2 $x $y 0.4 0.5 }
        gate { cut via2 $x $y }
        ring { cut via1 $x $y; cut via2 $x $y }
        m5   { cut via4 $x $y; cut via3 $x $y }
    }
}

set trunks {VSS VDD e1 vbe pg ng dn y nd v1 v2 tail}
set tx {}
set i 0
foreach n $trunks { dict set tx $n [expr {$xt0 + $i * $tp}]; incr i }
set reach {}     ;# net -> {ymin ymax} on its trunk

proc reach {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] a b
        dict set reach $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# tracks of one row: pins between y1 and y2
proc tracks {y1 y2} {
    global pins tx
    set nets {}
    foreach p $pins {
        lassign $p net x y
        if {$y >= $y1 - 0.5 && $y <= $y2 + 0.5} { dict lappend nets $net $p }
    }
    set k 0
    foreach net [lsort [dict keys $nets]] {
        set ty [snap [expr {$y1 + 0.8 + 0.8 * $k}]]
        if {$ty > $y2 - 0.6} { error "row at $y1: no room for track $net" }
        set xs {}
        foreach p [dict get $nets $net] {
            lassign $p - x y kind
            lift $kind $x $y
            rect metal3 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
            cut via3 $x $ty
            lappend xs $x
        }
        if {[dict exists $tx $net]} {
            set t [dict get $tx $net]
            lappend xs $t
            cut via4 $t $ty
            reach $net $ty
        }
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.15}]
        incr k
    }
}

foreach r $rows {tracks {*}$r}

# npn array: its Metal4 bars out to the trunks
foreach net {e1 vbe VSS} {
    lassign [dict get $arr $net] x1 y1 x2 y2
    set t [dict get $tx $net]
    rect metal4 $x2 $y1 [expr {$t + 0.3}] $y2
    cut via4 $t [expr {($y1 + $y2) / 2}]
    reach $net [expr {($y1 + $y2) / 2}]
}

# trunks, with the ports at their top: at the mirror's top edge
set ytop [lindex [dict get $bbox MPR] 3]
foreach net $trunks {
    if {![dict exists $reach $net]} { error "trunk $net joins nothing" }
    lassign [dict get $reach $net] a b
    set t [dict get $tx $net]
    if {$net in {VDD VSS pg ng vbe}} { set b $ytop }
    rect metal5 [expr {$t - 0.2}] [expr {$a - 0.2}] [expr {$t + 0.2}] [expr {$b + 0.2}]
}
foreach net {VDD VSS pg ng vbe} {
    set t [dict get $tx $net]
    box [snap [expr {$t - 0.2}]] [snap [expr {$ytop - 0.2}]] [snap [expr {$t + 0.2}]] [snap [expr {$ytop + 0.2}]]
    label $net c metal5
    port make
}

# ---- Output -------------------------------------------------------------------

select top cell
puts "ptat: [box values] um"
file mkdir $root/build/layout
gds write $root/build/layout/ptat.gds
quit -noprompt
