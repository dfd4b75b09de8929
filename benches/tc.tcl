#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# tc.tcl - bench: box-method TC after a 27 C trim
#------------------------------------------------------------------------------
# Rows tc and tc_stretch. The trim of scripts/trim.tcl at 27 C and 1.2 V, then
# VREF at the written code, test mode off, at the corner's supply over -20 to
# 120 C, with the test pin floating, held at 0 V and held at VDD (Design
# condition 11):
#   tc_ppm = (max - min) / (VREF at 27 C x 140 C) x 1e6, the worst pin state
# A solve from scratch fails cold, and one temperature's operating point does
# not seed the next, so both sweeps start at 27 C and continue to the ends in
# equal steps of at most 5 C (19 to 120 C, 10 to -20 C). One ngspice run, so a
# mismatch sample holds from the trim to the last point. Every point is
# checked for the working state; the points are left in tc_PIN.csv.

source [file join [file dirname [info script]] .. scripts trim.tcl]

# The columns of a wrdata file, one dict a row.
proc sweep {file} {
    set lines [split [string trim [::trim::read_file $file]] \n]
    set names [string tolower [lindex $lines 0]]
    foreach name {temp-sweep v(vref) v(vdd) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)} {
        if {$name ni $names} {error "[file tail $file] has no column $name"}
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $names value $line {
            if {![string is double -strict $value]} {error "[file tail $file]: $name reads '$value'"}
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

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
    # Each sweep solves its first point from scratch: without the transient fallback it
    # takes the same steps as the checked point before it (a source-stepped start
    # had landed in a false state at 27 C).
    append deck "optran 1 1 1 0 0 0\n"
    set vectors "v(VREF) v(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)"
    set sweeps {}
    foreach {pin hold} $pins {
        lassign $hold tph tpv
        append deck "* pin $pin\nalterparam tph=$tph\nalterparam tpv=$tpv\n"
        append deck [::trim::probe tc27_$pin {$final} 0]
        foreach {name end} {hot 120 cold -20} {
            set steps [expr {int(ceil(abs($end - 27) / 5.0))}]
            set step  [expr {($end - 27) / double($steps)}]
            set file  [file join $dir tc_${name}_$pin.txt]
            file delete $file
            append deck "dc temp 27 $end [format %.15g $step]\nwrdata $file $vectors\n"
            lappend sweeps $pin $file $end [expr {$steps + 1}]
        }
    }
    set recs [::trim::records [::trim::simulate $where tc $deck]]
    set out  [::trim::outcome $recs]
    set code [dict get $out code]
    set v27 {}
    set points {}
    foreach {pin hold} $pins {
        set mid [lsearch -inline -index 1 $recs tc27_$pin]
        if {$mid eq {}} {error "no operating point at 27 C after the trim, pin $pin"}
        ::trim::check $mid 27 $vdd
        if {[dict get $mid code] != $code} {error "pin $pin: the point at 27 C ran at code [dict get $mid code], not $code"}
        dict set v27 $pin [dict get $mid vr]
        dict set points $pin [dict create 27.000 [dict get $mid vr]]
    }
    foreach {pin file end count} $sweeps {
        set rows  [sweep $file]
        set temps [lmap row $rows {dict get $row temp-sweep}]
        if {[llength $rows] != $count || abs([lindex $temps 0] - 27) > 1e-9 || abs([lindex $temps end] - $end) > 1e-6} {
            error "[file tail $file]: [llength $rows] points from [lindex $temps 0] to [lindex $temps end] C, not $count from 27 to $end C"
        }
        foreach row $rows {
            set t [dict get $row temp-sweep]
            if {abs([dict get $row v(vdd)] - $vdd) > 1e-9} {error "the sweep ran at [dict get $row v(vdd)] V"}
            ::trim::state "pin $pin, sweep at [format %.1f $t] C" [dict get $row v(vref)] [dict get $row i(v.xd.vcore)] \
                [dict get $row i(v.xd.vsu)] [dict get $row i(v.xd.vsp)]
            dict set points $pin [format %.3f $t] [dict get $row v(vref)]
        }
        set first [dict get [lindex $rows 0] v(vref)]
        if {abs($first - [dict get $v27 $pin]) > 10e-6} {
            puts stderr "note: pin $pin: the sweep's solve at 27 C differs from the trim's by [format %.1f [expr {1e6 * ($first - [dict get $v27 $pin])}]] uV"
        }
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
