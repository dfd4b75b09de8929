#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# trim.tcl - bench: production trim through the test port
#------------------------------------------------------------------------------
# Rows trim_error and trim_error_mismatch (err_mv), the trim geometry of
# Design condition 5, and `make trim` (signoff sim ... trim --corner C).
# Two ngspice runs of the same header, so of the same mismatch sample:
#   port      one transient, rtl/testport.sv under d_cosim in the loop: the
#             tester shifts each word in, waits t_wait and reads TP; the
#             fuse word, a reset, VREF with test mode off (scripts/trim.tcl)
#   geometry  operating points at the power-up code (the five mux sources,
#             which must repeat the port run's reads) and at the codes below
#
#   err_mv              |VREF - trim target|, fuse word burnt, test mode off
#   code, fuse          trim code; fuse word burnt for it (code ^ NOMINAL)
#   node_*_mv           the five mux sources at the power-up code
#   search_probes       codes the search took (six at most)
#   vref_trimmed_mv     VREF after the fuse word and a reset, test mode off
#   vref_untrimmed_mv   VREF at NOMINAL, test mode off
#   step_max_mv         largest step between consecutive codes, all 31 of them
#   step_min_mv         smallest of those (at or below zero breaks the search)
#   trim_codes.csv      VREF at every code, left in the run's folder (datasheet)
#   span_up_mv          VREF(31) - VREF(NOMINAL)
#   span_down_mv        VREF(NOMINAL) - VREF(0)
#   untrimmed_err_mv    |VREF(NOMINAL) - target|; untrimmed_dev_mv with sign
#   span_margin_mv      span left beyond the untrimmed error, in the direction
#                       the trim moves: target - VREF(0) for a part above the
#                       target, VREF(31) - target for one below (review G2)
#   target_mv           the trim target, for the target bench
# The steps are logarithmic in M5's width, so the first is the largest of an
# ideal trim; segment errors show at the carries 0/1, 1/2, 3/4, 7/8, 15/16.

source [file join [file dirname [info script]] .. scripts trim.tcl]

# same sample: largest gap between the two runs' mux sources, V (microvolts in one
# sample, millivolts between two)
set same_sample_max 50e-6

proc main {} {
    set where   [::trim::setup]
    set nominal [::trim::nominal]
    set target  [::trim::target]
    set corner  [dict get $where corner]
    set carries {0 1 1 2 3 4 7 8 15 16}
    set codes   {}
    for {set c 0} {$c <= 31} {incr c} {lappend codes $c}

    # ---- the procedure through the test port --------------------------------------
    set vvp  [::trim::port_build $where]
    set deck [::trim::port_circuit $where "murex-vref trim through the test port at $corner" $vvp [::trim::port_plan]]
    append deck [::trim::port_control]
    set recs [::trim::port_records [::trim::simulate $where trim $deck]]
    set out  [::trim::outcome $recs]
    ::trim::port_check $recs

    # ---- the geometry: operating points, the same sample -------------------------
    set deck [::trim::circuit $where "murex-vref trim geometry at $corner"]
    append deck [::trim::control_start $where]
    foreach k {1 2 3 4 5} {append deck [::trim::probe node $nominal $k]}
    append deck "* trim geometry, test mode off\n"
    foreach code $codes {append deck [::trim::probe geometry $code 0]}
    set vref {}
    set gap  0.0
    set seen 0
    foreach rec [::trim::records [::trim::simulate $where geometry $deck]] {
        ::trim::check $rec
        switch [dict get $rec tag] {
            node {
                set source [lindex $::trim::sources [expr {[dict get $rec en] - 1}]]
                set d [expr {abs([dict get $rec tp] - [dict get $out nodes $source])}]
                if {$d > $gap} {set gap $d}
                incr seen
            }
            geometry {dict set vref [dict get $rec code] [dict get $rec vr]}
        }
    }
    foreach code $codes {
        if {![dict exists $vref $code]} {error "no read of code $code"}
    }
    if {[dict size [dict get $out nodes]] != 5 || $seen != 5} {
        error "the runs read [dict size [dict get $out nodes]] and $seen of the five mux sources"
    }
    if {$gap > $::same_sample_max} {
        error [format "the geometry run's mux sources differ from the port run's by %.4f mV: not the same sample" [expr {1e3 * $gap}]]
    }
    set steps {}
    for {set c 1} {$c <= 31} {incr c} {
        lappend steps [expr {[dict get $vref $c] - [dict get $vref [expr {$c - 1}]]}]
    }
    set carry_steps {}
    foreach {a b} $carries {lappend carry_steps [expr {[dict get $vref $b] - [dict get $vref $a]}]}
    set f [open [file join [dict get $where dir] trim_codes.csv] w]
    puts $f "code,vref_v"
    foreach code $codes {puts $f [format "%d,%.10e" $code [dict get $vref $code]]}
    close $f
    set vnom [dict get $vref $nominal]
    puts "trim at $corner, $::trim::temp C, $::trim::vdd V; target [::trim::mv $target] mV;\
          wait [::trim::tester t_wait] before each read; tester clock [format %g [expr {1e-6 / $::trim::t_clk}]] MHz"
    foreach source $::trim::sources {
        puts "node_${source}_mv = [::trim::mv [dict get $out nodes $source]]"
    }
    puts "v3_mv = [::trim::mv [expr {[dict get $out nodes v3p] - [dict get $out nodes v3n]}]]"
    foreach rec $recs {
        puts [format "port: %-7s code %2d, mux %d: at %8.3f us the port drives trim %s, en %s; TP %s mV, VREF %s mV" \
                  [dict get $rec tag] [dict get $rec code] [dict get $rec en] [expr {1e6 * [dict get $rec at]}] \
                  [::trim::port_bits $rec lt {4 3 2 1 0}] [::trim::port_bits $rec le {5 4 3 2 1}] \
                  [::trim::mv [dict get $rec tp]] [::trim::mv [dict get $rec vr]]]
    }
    foreach rec [dict get $out probes] {
        puts [format "search: code %2d reads %s mV" [dict get $rec code] [::trim::mv [dict get $rec tp]]]
    }
    puts [format "same sample: the geometry run's mux sources within %.3f uV of the port run's" [expr {1e6 * $gap}]]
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
    if {$vnom > $target} {
        set margin [expr {$target - [dict get $vref 0]}]
    } else {
        set margin [expr {[dict get $vref 31] - $target}]
    }
    puts "span_margin_mv = [::trim::mv $margin]"
    puts "target_mv = [::trim::mv $target]"
    puts "steps at the carries, mV: [join [lmap s $carry_steps {format %.4f [expr {1e3 * $s}]}] {, }]"
    puts "burn fuse word [::trim::bits [dict get $out fuse]] for code [::trim::bits [dict get $out code]]\
          (NOMINAL [::trim::bits $nominal])"
}

if {[catch main message]} {
    puts stderr "trim: $message"
    exit 1
}
