#!/usr/bin/env tclsh
# murex-vref bench trim: the production trim procedure at 27 C and 1.2 V (rows trim_error and
# trim_error_mismatch), and the trim geometry checks of Design condition 5.
#
# Runs under the sign-off tool, which sets SIGNOFF_HEADER (models, .temp, .param vdd, the
# sample's seed), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR. One ngspice run holds the
# search of scripts/trim.tcl and the checks after it, so a mismatch sample holds throughout.
#
# Prints:
#   err_mv             |VREF - trim target| after the code is written, test mode off
#   code, fuse         the trim code and the fuse word burnt for it (code ^ NOMINAL)
#   search_probes      codes the search took (at most six)
#   vref_untrimmed_mv  VREF at NOMINAL, the code of blank fuses, test mode off
#   step_max_mv        the largest step between consecutive codes, probed at the carries
#   step_min_mv        the smallest of those steps (a step at or below zero breaks the search)
#   span_mv            VREF(31) - VREF(0), and the parts above and below NOMINAL:
#   span_up_mv         VREF(31) - VREF(NOMINAL)
#   span_down_mv       VREF(NOMINAL) - VREF(0)
#   untrimmed_err_mv   |VREF(NOMINAL) - trim target|, and untrimmed_dev_mv with its sign
#   target_mv          the trim script's constant, for comparison with the target bench
# The steps are logarithmic in the M5 width, so the first is the largest of an ideal trim;
# segment errors show at the carries, where most segments switch: 0/1, 1/2, 3/4, 7/8, 15/16.

source [file join [file dirname [info script]] .. scripts trim.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_HEADER)]} {error "run under the sign-off tool (SIGNOFF_HEADER is not set)"}
    set where [::trim::setup {}]
    set nominal [::trim::nominal]
    set carries {0 1 1 2 3 4 7 8 15 16}
    set codes [lsort -integer -unique [concat $carries $nominal 0 31]]
    set deck [::trim::circuit $where "murex-vref trim at [dict get $where corner]"]
    append deck [::trim::control_start $where] [::trim::control_search 0]
    append deck "* trim geometry, test mode off\n"
    foreach code $codes {append deck [::trim::probe geometry $code 0]}
    set recs [::trim::records [::trim::simulate $where trim $deck]]
    set out [::trim::outcome $recs]
    set vref {}
    foreach rec $recs {
        if {[dict get $rec tag] eq "geometry"} {
            ::trim::check $rec
            dict set vref [dict get $rec code] [dict get $rec vr]
        }
    }
    foreach code $codes {
        if {![dict exists $vref $code]} {error "no read of code $code"}
    }
    set steps {}
    foreach {a b} $carries {lappend steps [expr {[dict get $vref $b] - [dict get $vref $a]}]}
    set target $::trim::target
    puts "err_mv = [format %.4f [expr {1e3 * abs([dict get $out vref] - $target)}]]"
    puts "code = [dict get $out code]"
    puts "fuse = [dict get $out fuse]"
    puts "search_probes = [llength [dict get $out probes]]"
    puts "vref_trimmed_mv = [::trim::mv [dict get $out vref]]"
    puts "vref_untrimmed_mv = [::trim::mv [dict get $vref $nominal]]"
    puts "step_max_mv = [format %.4f [expr {1e3 * [tcl::mathfunc::max {*}$steps]}]]"
    puts "step_min_mv = [format %.4f [expr {1e3 * [tcl::mathfunc::min {*}$steps]}]]"
    puts "span_mv = [::trim::mv [expr {[dict get $vref 31] - [dict get $vref 0]}]]"
    puts "span_up_mv = [::trim::mv [expr {[dict get $vref 31] - [dict get $vref $nominal]}]]"
    puts "span_down_mv = [::trim::mv [expr {[dict get $vref $nominal] - [dict get $vref 0]}]]"
    puts "untrimmed_err_mv = [::trim::mv [expr {abs([dict get $vref $nominal] - $target)}]]"
    puts "untrimmed_dev_mv = [::trim::mv [expr {[dict get $vref $nominal] - $target}]]"
    puts "target_mv = [::trim::mv $target]"
    puts "steps at the carries 0/1, 1/2, 3/4, 7/8, 15/16, in mV: [join [lmap s $steps {format %.4f [expr {1e3 * $s}]}] {, }]"
    puts "burn fuse word [::trim::bits [dict get $out fuse]] for code [::trim::bits [dict get $out code]]"
}

if {[catch main message]} {
    puts stderr "trim: $message"
    exit 1
}
