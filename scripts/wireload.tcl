#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# wireload.tcl - estimated wire loads drawn into the leaf schematics
#------------------------------------------------------------------------------
# Design condition 12: every net of a leaf carries an estimated wire
# capacitance, drawn inside the leaf (a drawn block loses its own).
#
# Rule: C = 0.1 fF per um of estimated route. A net's route is the
# half-perimeter of the box around its devices in the leaf's floor plan below,
# plus 5 um a device pin (stubs and contacts). 0.1 fF/um is a minimum-width
# Metal1-Metal2 line over field with its fringe and a neighbour on each side.
# VSS is the reference and gets none.
#
#   tclsh scripts/wireload.tcl CELL ...     then: make netlist
#
# Each run replaces the cell's CW* capacitors, their lw* labels and the text
# line "Wire loads" in xschem/CELL.sch (a drawn cell keeps only the line);
# the positions come from cells/CELL.spice
# (the netlists of the last `make netlist`), so run it after a change of nets,
# then netlist again.

# ---- Rule --------------------------------------------------------------------

set c_per_um 0.1e-15    ;# F/um
set stub_um  5.0        ;# um a pin

# ---- Floor plans ---------------------------------------------------------------
# Device positions in um (glob on the netlist's instance names); the first
# match counts. Drawn cells have none: their extraction carries the wiring.

set drawn {ptat amp1}   ;# layout/ptat.tcl

set plan(halfvbe) {
    XM11*   {10 30}   XM9*    {10 20}   XM8*    {10 10}   Xa2     {30 20}
    XCc     {50 20}
}
set plan(amp2) {
    XML1    {5 25}    XML2    {15 25}   XMN1    {5 15}    XMN2    {15 15}
    XMT     {10 5}
}
set plan(testmux) {
    XM?1*   {5 10}    XM?2*   {15 10}   XM?3*   {25 10}   XM?4*   {35 10}
    *       {20 20}
}
set plan(startup) {
    *       {10 10}
}
set plan(outstage) {
    XM10*   {10 60}   XM7*    {10 40}   XM3*    {40 70}   XM4*    {30 50}
    XM5*    {50 50}   XMT*    {60 50}   XS*     {60 35}   XM6*    {40 20}
    XCout   {90 40}   *       {40 30}
}

# ---- Netlist -------------------------------------------------------------------

proc read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Nets of the cell's own .subckt: dict net -> list of instance names.
proc nets_of {cell} {
    set text {}
    foreach path [glob cells/*.spice] {
        set t [read_file $path]
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $t]} {set text $t; break}
    }
    if {$text eq {}} {error "no .subckt $cell in cells/"}
    set nets {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {set inside [expr {$name eq $cell}]; continue}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0; continue}
        if {!$inside || ![regexp {^[XxCc]} $line] || [regexp {^CW} $line]} continue
        set words [lmap w [split $line] {if {$w eq {} || [string match *=* $w]} continue; set w}]
        set inst [lindex $words 0]
        # a device: its nodes, then its model or subcircuit; a capacitor: two nodes, a value
        set nodes [expr {[string match {[Cc]*} $inst] ? [lrange $words 1 2] : [lrange $words 1 end-1]}]
        foreach n [lsort -unique $nodes] {dict lappend nets $n $inst}
    }
    return $nets
}

proc place {cell inst} {
    foreach {pattern xy} $::plan($cell) {
        if {[string match $pattern $inst]} {return $xy}
    }
    error "$cell: no floor-plan place for $inst"
}

# ---- Schematic -----------------------------------------------------------------

proc rewrite {cell} {
    global c_per_um stub_um
    set path [file join xschem $cell.sch]
    set lines {}
    set xmax 0
    set ymin 0
    foreach line [split [string trimright [read_file $path] \n] \n] {
        if {[regexp {^C \{devices/(capa|lab_pin)\.sym\} .*\{name=(CW|lw)} $line]} continue
        if {[regexp {^T \{Wire loads} $line]} continue
        if {[regexp {^[CN] \S+ (-?[0-9.]+) (-?[0-9.]+)} $line -> x y]} {
            if {$x > $xmax} {set xmax $x}
            if {$y < $ymin} {set ymin $y}
        }
        lappend lines $line
    }
    set x [expr {int($xmax) + 300}]
    set y [expr {int($ymin)}]
    if {$cell in $::drawn} {
        lappend lines "T \{Wire loads: none, the block is drawn (layout/ptat.tcl) and its extraction carries them\} $x [expr {$y - 80}] 0 0 0.3 0.3 \{\}"
        set f [open $path w]
        puts $f [join $lines \n]
        close $f
        puts [format "%-10s drawn: wire loads removed" $cell]
        return
    }
    lappend lines "T \{Wire loads CW*: 0.1 fF per um of route estimated from the floor plan (scripts/wireload.tcl)\} $x [expr {$y - 80}] 0 0 0.3 0.3 \{\}"
    set k 0
    dict for {net insts} [nets_of $cell] {
        if {$net in {VSS 0}} continue
        set xs {}; set ys {}
        foreach inst $insts {lassign [place $cell $inst] px py; lappend xs $px; lappend ys $py}
        set route [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] +
                         [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys] + $stub_um * [llength $insts]}]
        set c [format %.1ff [expr {$c_per_um * $route * 1e15}]]
        set name [string map {[ _ ] _ . _} $net]
        set cx [expr {$x + 120 * ($k % 8)}]
        set cy [expr {$y + 160 * ($k / 8)}]
        lappend lines "C \{devices/capa.sym\} $cx $cy 0 0 \{name=CW$name m=1 value=$c footprint=1206 device=\"wire load\"\}"
        lappend lines "C \{devices/lab_pin.sym\} $cx [expr {$cy - 30}] 0 0 \{name=lw${k}a sig_type=std_logic lab=$net\}"
        lappend lines "C \{devices/lab_pin.sym\} $cx [expr {$cy + 30}] 0 0 \{name=lw${k}b sig_type=std_logic lab=VSS\}"
        puts [format "%-10s %-12s %6.1f um  %s" $cell $net $route $c]
        incr k
    }
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# ---- Main ----------------------------------------------------------------------

cd [file join [file dirname [info script]] ..]
if {![llength $argv]} {puts stderr "usage: tclsh scripts/wireload.tcl CELL ..."; exit 2}
foreach cell $argv {
    if {![info exists plan($cell)] && $cell ni $drawn} {puts stderr "wireload: no floor plan for $cell"; exit 2}
    if {[catch {rewrite $cell} message]} {puts stderr "wireload: $message"; exit 1}
}
