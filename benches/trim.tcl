#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# trim.tcl - bench: production trim at 27 C and 1.2 V
#------------------------------------------------------------------------------
# Rows trim_error and trim_error_mismatch (err_mv), the trim geometry of
# Design condition 5, and `make trim` (signoff sim ... trim --corner C).
# One ngspice run: the procedure of scripts/trim.tcl, then the geometry probes,
# so a mismatch sample holds throughout.
#
#   err_mv              |VREF - trim target|, code written, test mode off
#   code, fuse          trim code; fuse word burnt for it (code ^ NOMINAL)
#   node_*_mv           the five mux sources at the power-up code
#   search_probes       codes the search took (six at most)
#   vref_untrimmed_mv   VREF at NOMINAL, test mode off
#   step_max_mv         largest step between consecutive codes, at the carries
#   step_min_mv         smallest of those (at or below zero breaks the search)
#   span_up_mv          VREF(31) - VREF(NOMINAL)
#   span_down_mv        VREF(NOMINAL) - VREF(0)
#   untrimmed_err_mv    |VREF(NOMINAL) - target|; untrimmed_dev_mv with sign
#   target_mv           the trim target, for the target bench
# The steps are logarithmic in M5's width, so the first is the largest of an
# ideal trim; segment errors show at the carries 0/1, 1/2, 3/4, 7/8, 15/16.

source [file join [file dirname [info script]] .. scripts trim.tcl]

proc main {} {
    set where   [::trim::setup]
    set nominal [::trim::nominal]
    set target  [::trim::target]
    set carries {0 1 1 2 3 4 7 8 15 16}
    set codes   [lsort -integer -unique [concat $carries $nominal 0 31]]
    set deck [::trim::circuit $where "murex-vref trim at [dict get $where corner]"]
    append deck [::trim::control_start $where] [::trim::control_search 1]
    append deck "* trim geometry, test mode off\n"
    foreach code $codes {append deck [::trim::probe geometry $code 0]}
    set recs [::trim::records [::trim::simulate $where trim $deck]]
    set out  [::trim::outcome $recs]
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
    set vnom [dict get $vref $nominal]
    puts "trim at [dict get $where corner], $::trim::temp C, $::trim::vdd V; target [::trim::mv $target] mV;\
          wait [::trim::tester t_wait] before each read"
    foreach source $::trim::sources {
        puts "node_${source}_mv = [::trim::mv [dict get $out nodes $source]]"
    }
    puts "v3_mv = [::trim::mv [expr {[dict get $out nodes v3p] - [dict get $out nodes v3n]}]]"
    foreach rec [dict get $out probes] {
        puts [format "search: code %2d reads %s mV" [dict get $rec code] [::trim::mv [dict get $rec tp]]]
    }
    puts "err_mv = [format %.4f [expr {1e3 * abs([dict get $out vref] - $target)}]]"
    puts "code = [dict get $out code]"
    puts "fuse = [dict get $out fuse]"
    puts "search_probes = [llength [dict get $out probes]]"
    puts "vref_trimmed_mv = [::trim::mv [dict get $out vref]]"
    puts "vref_untrimmed_mv = [::trim::mv $vnom]"
    puts "step_max_mv = [format %.4f [expr {1e3 * [tcl::mathfunc::max {*}$steps]}]]"
    puts "step_min_mv = [format %.4f [expr {1e3 * [tcl::mathfunc::min {*}$steps]}]]"
    puts "span_mv = [::trim::mv [expr {[dict get $vref 31] - [dict get $vref 0]}]]"
    puts "span_up_mv = [::trim::mv [expr {[dict get $vref 31] - $vnom}]]"
    puts "span_down_mv = [::trim::mv [expr {$vnom - [dict get $vref 0]}]]"
    puts "untrimmed_err_mv = [::trim::mv [expr {abs($vnom - $target)}]]"
    puts "untrimmed_dev_mv = [::trim::mv [expr {$vnom - $target}]]"
    puts "target_mv = [::trim::mv $target]"
    puts "steps at the carries, mV: [join [lmap s $steps {format %.4f [expr {1e3 * $s}]}] {, }]"
    puts "burn fuse word [::trim::bits [dict get $out fuse]] for code [::trim::bits [dict get $out code]]\
          (NOMINAL [::trim::bits $nominal])"
}

if {[catch main message]} {
    puts stderr "trim: $message"
    exit 1
}
