#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# tc.tcl - bench: box-method TC after a 27 C trim
#------------------------------------------------------------------------------
# Rows tc and tc_stretch. The trim of scripts/trim.tcl at 27 C and 1.2 V, then
# VREF at the written code, test mode off, at the corner's supply over -20 to
# 120 C, with the test pin floating, held at 0 V and held at VDD (Design
# condition 11):
#   tc_ppm = (max - min) / (VREF at 27 C x 140 C) x 1e6, the worst pin state
# Each temperature is its own operating point from the hints (Newton first,
# then stepping, then the transient fallback), checked for the working state:
# a dc temperature sweep solved its first point without the fallback and
# stopped at slow_cold. Points every 10 C from -20 to 120 C and at 27 C, one
# ngspice run, so a mismatch sample holds from the trim to the last point;
# the points are left in tc_PIN.csv.

source [file join [file dirname [info script]] .. scripts trim.tcl]

proc main {} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {error "SIGNOFF_VDD is not a supply"}
    set vdd   $env(SIGNOFF_VDD)
    set where [::trim::setup]
    set dir   [dict get $where dir]
    set pins  {float {0 0} gnd {1 0} vdd {1 1}}
    set deck [::trim::circuit $where "murex-vref tc at [dict get $where corner]"]
    append deck [::trim::control_start $where] [::trim::control_search 0]
    append deck "* the written code at the corner's supply, test mode off\nalterparam vdd=$vdd\n"
    set temps {27}
    for {set t -20} {$t <= 120} {incr t 10} {lappend temps $t}
    foreach {pin hold} $pins {
        lassign $hold tph tpv
        append deck "* pin $pin\nalterparam tph=$tph\nalterparam tpv=$tpv\n"
        foreach t $temps {append deck [::trim::probe tc_$pin {$final} 0 $t]}
    }
    set recs [::trim::records [::trim::simulate $where tc $deck]]
    set out  [::trim::outcome $recs]
    set code [dict get $out code]
    set v27 {}
    set points {}
    foreach {pin hold} $pins {
        set mine [lsearch -all -inline -index 1 $recs tc_$pin]
        if {[llength $mine] != [llength $temps]} {error "pin $pin: [llength $mine] of [llength $temps] points read"}
        foreach rec $mine t $temps {
            ::trim::check $rec $t $vdd
            if {[dict get $rec code] != $code} {error "pin $pin: the point at $t C ran at code [dict get $rec code], not $code"}
            dict set points $pin [format %.3f $t] [dict get $rec vr]
        }
        dict set v27 $pin [dict get $points $pin 27.000]
    }
    set worst 0.0
    foreach {pin hold} $pins {
        set p   [dict get $points $pin]
        set got [lsort -real [dict keys $p]]
        set csv "temp_c,vref_v\n"
        foreach t $got {append csv "$t,[dict get $p $t]\n"}
        ::trim::write_file [file join $dir tc_$pin.csv] $csv
        set values [dict values $p]
        set vmax [tcl::mathfunc::max {*}$values]
        set vmin [tcl::mathfunc::min {*}$values]
        set tc [expr {($vmax - $vmin) / ([dict get $v27 $pin] * 140.0) * 1e6}]
        if {$tc > $worst} {set worst $tc}
        puts "tc_${pin}_ppm = [format %.2f $tc]"
        puts "vref_27_${pin}_mv = [::trim::mv [dict get $v27 $pin]]"
        puts "vref_cold_${pin}_mv = [::trim::mv [dict get $p -20.000]]"
        puts "vref_hot_${pin}_mv = [::trim::mv [dict get $p 120.000]]"
    }
    foreach pin {gnd vdd} {
        set d [expr {[dict get $points $pin 120.000] - [dict get $points float 120.000]}]
        puts "pin_${pin}_shift_hot_mv = [format %.4f [expr {1e3 * $d}]]"
    }
    puts "code = $code"
    puts "tc_ppm = [format %.2f $worst]"
}

if {[catch main message]} {
    puts stderr "tc: $message"
    exit 1
}
