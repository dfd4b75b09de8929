#!/usr/bin/env tclsh
# murex-vref bench tc: box-method temperature coefficient after a 27 C trim (rows tc, tc_stretch).
#
# The trim of scripts/trim.tcl at 27 C and 1.2 V, then VREF at the written code, test mode off,
# at the corner's supply from -20 to 120 C:
#   tc_ppm = (max - min) / (VREF at 27 C x 140 C) x 1e6
# A solve from scratch fails cold (at slow_cold already at 25 and 30 C), and the operating point
# of one temperature does not seed the next, so both temperature sweeps start at 27 C, where the
# trim's points converge, and run by continuation to the ends in equal steps of at most 5 C:
# 27 -> 120 C in 19 steps, 27 -> -20 C in 10. One ngspice run, so a mismatch sample holds from the
# trim to the last point. Every point, and with it 27 C and both ends, is checked for the working
# state. The points are left in tc.csv in the run folder.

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
    if {![info exists env(SIGNOFF_HEADER)]} {error "run under the sign-off tool (SIGNOFF_HEADER is not set)"}
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {error "SIGNOFF_VDD is not a supply"}
    set vdd $env(SIGNOFF_VDD)
    set where [::trim::setup {}]
    set dir [dict get $where dir]
    set deck [::trim::circuit $where "murex-vref tc at [dict get $where corner]"]
    append deck [::trim::control_start $where] [::trim::control_search 0]
    append deck "* the written code at the corner's supply, test mode off\n"
    append deck "alterparam vdd=$vdd\n"
    append deck [::trim::probe tc27 {$final} 0]
    set vectors "v(VREF) v(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)"
    set sweeps {}
    foreach {name end} {hot 120 cold -20} {
        set steps [expr {int(ceil(abs($end - 27) / 5.0))}]
        set step [expr {($end - 27) / double($steps)}]
        set file [file join $dir tc_$name.txt]
        file delete $file
        append deck "dc temp 27 $end [format %.15g $step]\nwrdata $file $vectors\n"
        lappend sweeps $file $end [expr {$steps + 1}]
    }
    set recs [::trim::records [::trim::simulate $where tc $deck]]
    set out [::trim::outcome $recs]
    set code [dict get $out code]
    set mid [lsearch -inline -index 1 $recs tc27]
    if {$mid eq {}} {error "no operating point at 27 C after the trim"}
    ::trim::check $mid 27 $vdd
    if {[dict get $mid code] != $code} {error "the point at 27 C ran at code [dict get $mid code], not the trimmed $code"}
    set v27 [dict get $mid vr]
    set points [dict create 27.0 $v27]
    foreach {file end count} $sweeps {
        set rows [sweep $file]
        set temps [lmap row $rows {dict get $row temp-sweep}]
        if {[llength $rows] != $count || abs([lindex $temps 0] - 27) > 1e-9 || abs([lindex $temps end] - $end) > 1e-6} {
            error "[file tail $file]: [llength $rows] points from [lindex $temps 0] to [lindex $temps end] C, not $count from 27 to $end C"
        }
        foreach row $rows {
            set t [dict get $row temp-sweep]
            if {abs([dict get $row v(vdd)] - $vdd) > 1e-9} {error "the sweep ran at [dict get $row v(vdd)] V"}
            ::trim::state "the sweep at [format %.1f $t] C" [dict get $row v(vref)] [dict get $row i(v.xd.vcore)] \
                [dict get $row i(v.xd.vsu)] [dict get $row i(v.xd.vsp)]
            dict set points [format %.3f $t] [dict get $row v(vref)]
        }
        set first [dict get [lindex $rows 0] v(vref)]
        if {abs($first - $v27) > 10e-6} {
            puts stderr "note: the sweep's solve at 27 C differs from the trim's by [format %.1f [expr {1e6 * ($first - $v27)}]] uV"
        }
    }
    set got [lsort -real [dict keys $points]]
    set csv "temp_c,vref_v\n"
    foreach t $got {append csv "$t,[dict get $points $t]\n"}
    ::trim::write_file [file join $dir tc.csv] $csv
    set values [dict values $points]
    set vmax [tcl::mathfunc::max {*}$values]
    set vmin [tcl::mathfunc::min {*}$values]
    set tc [expr {($vmax - $vmin) / ($v27 * 140.0) * 1e6}]
    puts "tc_ppm = [format %.2f $tc]"
    puts "code = $code"
    puts "vref_27_mv = [::trim::mv $v27]"
    puts "vref_min_mv = [::trim::mv $vmin]"
    puts "vref_max_mv = [::trim::mv $vmax]"
    puts "vref_cold_mv = [::trim::mv [dict get $points -20.000]]"
    puts "vref_hot_mv = [::trim::mv [dict get $points 120.000]]"
    puts "points: [llength $got] from -20 to 120 C at $vdd V, in [file join $dir tc.csv]"
}

if {[catch main message]} {
    puts stderr "tc: $message"
    exit 1
}
