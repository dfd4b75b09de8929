#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# target.tcl - bench: trim target, zero-slope VREF at 27 C
#------------------------------------------------------------------------------
# Row trim_target (target_mv): the VREF at which the typical schematic has zero
# slope at 27 C and 1.2 V. At codes 0, 4, ..., 28 and 31, test mode off,
# operating points at 27, 26 and 28 C give VREF and its slope (V(28) - V(26))
# / 2 K; a quadratic through the three codes nearest the sign change gives the
# zero-slope code and VREF there. (No dc temperature sweep: where the solution
# is poorly conditioned, as at ss, continuation lands up to 0.4 mV off a solve
# from scratch.) The target is defined on the schematic, so the bench reads the
# leaf schematics' netlists (the cells scripts/netlist.sh writes), with the
# tool's models, whatever layout a cell has.
#
# Design check of Design condition 2 (rows target_slow_cold, target_fast_hot):
# the same figure at the ss process (mos_ss, hbt and cap wcs) and the ff
# process (mos_ff, hbt and cap bcs), each at 27 C and 1.2 V, and their
# distances from typ, ss_dev_mv and ff_dev_mv (4 mV at most).

source [file join [file dirname [info script]] .. scripts trim.tcl]

set codes {0 4 8 12 16 20 24 28 31}

# The tool's header at 27 C and 1.2 V, with its process sections replaced unless process is "".
proc header_for {text process pass} {
    set out {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s.*cornerMOSlv\.lib} $line]} {incr found}
        if {$process ne {} && [regexp {^\.lib\s} $line]} {
            set dio [expr {$process in {ss ff} ? $process : {tt}}]
            regsub {(cornerMOS(lv|hv)\.lib\s+)mos_(tt|ss|ff|sf|fs)} $line "\\1mos_$process" line
            regsub {(cornerHBT\.lib\s+)hbt_(typ|bcs|wcs)} $line "\\1hbt_$pass" line
            regsub {(cornerCAP\.lib\s+)cap_(typ|bcs|wcs)} $line "\\1cap_$pass" line
            regsub {(cornerRES\.lib\s+)res_(typ|bcs|wcs)} $line "\\1res_$pass" line
            regsub {(cornerDIO\.lib\s+)dio_(tt|ss|ff)} $line "\\1dio_$dio" line
        }
        if {[regexp {^\.temp\s} $line]} {set line ".temp 27"}
        if {[regexp {^\.param\s+vdd\s*=} $line]} {set line ".param vdd=1.2"}
        lappend out $line
    }
    if {!$found} {error "the header has no cornerMOSlv.lib line"}
    set what [expr {$process eq {} ? "the tool's sections" : "mos_$process, hbt, cap and res $pass"}]
    return "* the sign-off header with $what, at 27 C and 1.2 V\n[join $out \n]\n"
}

# Slope and VREF at 27 C for each code, in one ngspice run; the zero-slope code and VREF there.
proc zero_slope {where name} {
    global codes
    set deck [::trim::circuit $where "murex-vref trim target, $name"]
    append deck [::trim::control_start $where]
    foreach code $codes {
        append deck [::trim::probe t27 $code 0 27] [::trim::probe t26 $code 0 26 0] [::trim::probe t28 $code 0 28 0]
    }
    set recs [::trim::records [::trim::simulate $where target_$name $deck]]
    if {[llength $recs] != 3 * [llength $codes]} {error "$name: [llength $recs] of [expr {3 * [llength $codes]}] points read"}
    set c {}; set s {}; set v {}
    foreach {r27 r26 r28} $recs code $codes {
        foreach rec [list $r27 $r26 $r28] t {27 26 28} {
            if {[dict get $rec code] != $code || [dict get $rec tag] ne "t$t"} {error "$name: point [dict get $rec tag] at code [dict get $rec code] is out of order"}
            ::trim::check $rec $t 1.2
        }
        lappend c $code
        lappend s [expr {([dict get $r28 vr] - [dict get $r26 vr]) / 2.0}]
        lappend v [dict get $r27 vr]
    }
    # the pair of codes where the slope changes sign, or the end pair beyond which it lies
    set n [llength $c]
    set i -1
    for {set k 0} {$k < $n - 1} {incr k} {
        if {[lindex $s $k] <= 0 && [lindex $s [expr {$k + 1}]] >= 0} {set i $k; break}
    }
    if {$i < 0} {
        set i [expr {[lindex $s 0] > 0 ? 0 : $n - 2}]
        puts stderr "note: $name: the slope does not change sign within codes 0 to 31; the zero-slope code is extrapolated"
    }
    # three points: the pair and the outer neighbour nearer zero slope
    if {$i == 0} {
        set j 0
    } elseif {$i == $n - 2} {
        set j [expr {$n - 3}]
    } elseif {abs([lindex $s [expr {$i - 1}]]) < abs([lindex $s [expr {$i + 2}]])} {
        set j [expr {$i - 1}]
    } else {
        set j $i
    }
    set pc [lrange $c $j [expr {$j + 2}]]
    set ps [lrange $s $j [expr {$j + 2}]]
    set pv [lrange $v $j [expr {$j + 2}]]
    # zero of the quadratic slope(code) by bisection between the pair (or past it, extrapolating)
    set a [expr {double([lindex $c $i])}]
    set b [expr {double([lindex $c [expr {$i + 1}]])}]
    if {!([lindex $s $i] <= 0 && [lindex $s [expr {$i + 1}]] >= 0)} {
        # extrapolation: widen the bracket until the quadratic changes sign, within 32 codes
        while {[lagrange $pc $ps $a] > 0 && $a > -32} {set a [expr {$a - 4}]}
        while {[lagrange $pc $ps $b] < 0 && $b < 63} {set b [expr {$b + 4}]}
        if {[lagrange $pc $ps $a] > 0 || [lagrange $pc $ps $b] < 0} {error "$name: no zero slope near the trim range"}
    }
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {($a + $b) / 2}]
        if {[lagrange $pc $ps $m] < 0} {set a $m} else {set b $m}
    }
    set code [expr {($a + $b) / 2}]
    return [dict create code $code vref [lagrange $pc $pv $code] slopes $s vrefs $v]
}

# The leaf schematics' netlists, in the order scripts/netlist.sh writes them.
proc schematics {} {
    set root $::trim::root
    set script [::trim::read_file [file join $root scripts netlist.sh]]
    if {![regexp -line {^cells="([^"]+)"} $script -> cells]} {error "no cells= line in scripts/netlist.sh"}
    set text ""
    foreach cell $cells {append text [::trim::read_file [file join $root cells $cell.spice]]}
    return $text
}

proc lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {set term [expr {$term * ($x - $xj) / double($xi - $xj)}]}
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

proc main {} {
    global env codes
    set tool [::trim::setup]
    set dir [dict get $tool dir]
    # the leaf schematics, whatever the tool's netlist holds once a cell is drawn
    set netlist [file join $dir target_cells.spice]
    ::trim::write_file $netlist [schematics]
    set text [::trim::read_file $env(SIGNOFF_HEADER)]
    set results {}
    foreach {name process pass} {typ {} {} ss ss wcs ff ff bcs} {
        # typ: the tool's corner (the row binds the typical one); ss, ff: our own sections
        set header [file join $dir target_$name.spice]
        ::trim::write_file $header [header_for $text $process $pass]
        set where [dict replace $tool netlist $netlist header $header]
        dict set results $name [zero_slope $where $name]
    }
    set typ [dict get $results typ]
    puts "target_mv = [::trim::mv [dict get $typ vref]]"
    puts "target_code = [format %.2f [dict get $typ code]]"
    puts "target_ss_mv = [::trim::mv [dict get $results ss vref]]"
    puts "target_ff_mv = [::trim::mv [dict get $results ff vref]]"
    puts "ss_dev_mv = [::trim::mv [expr {abs([dict get $results ss vref] - [dict get $typ vref])}]]"
    puts "ff_dev_mv = [::trim::mv [expr {abs([dict get $results ff vref] - [dict get $typ vref])}]]"
    puts "target_ss_code = [format %.2f [dict get $results ss code]]"
    puts "target_ff_code = [format %.2f [dict get $results ff code]]"
    foreach name {typ ss ff} {
        set r [dict get $results $name]
        puts "$name at codes [join $codes {, }]: slope in uV/K [join [lmap x [dict get $r slopes] {format %.2f [expr {1e6 * $x}]}] {, }]; VREF in mV [join [lmap x [dict get $r vrefs] {::trim::mv $x}] {, }]"
    }
}

if {[catch main message]} {
    puts stderr "target: $message"
    exit 1
}
