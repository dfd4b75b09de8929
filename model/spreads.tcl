#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# spreads.tcl - the yield's spreads from a sign-off run's transistors
#------------------------------------------------------------------------------
#   tclsh model/spreads.tcl [RUN]      RUN: a sign-off run's spec folder,
#                                      default build/signoff/murex-vref/spec
#
# Reads the tc bench of a whole run (`signoff run`, with the 30 mismatch
# samples at each corner): each part's code and its trimmed VREF over -20 to
# 120 C at the corner's supply. Taking the trim back out with the model's trim
# term (model/vref.va's defaults) leaves its untrimmed curve, fitted against a
# reference curve as
#   dV(T) = dv + ds (T - 27 C) + h (KH NI UT + G3) D(T)
# an offset at 27 C, a slope, and a share of the model's hot-end shape. The
# figures printed are benches/yield.tcl's constants: each corner's nominal
# part against typ's (the process shift), and each corner's samples against
# that corner's nominal part (sigmas and correlations of the mismatch).

source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] vref.tcl]

proc curve {path} {
    set pts {}
    foreach line [lrange [split [string trim [::trim::read_file $path]] \n] 1 end] {
        lassign [split $line ,] t v
        dict set pts [expr {double($t)}] $v
    }
    if {[dict size $pts] < 10} {error "$path: [dict size $pts] points"}
    return $pts
}

proc figure {path name} {
    if {![regexp -line "^$name = (\\S+)$" [::trim::read_file $path] -> v]} {error "$path: no $name"}
    return $v
}

# The untrimmed curve of one tc run folder.
proc untrimmed {p dir} {
    set code [figure [file join $dir command.log] code]
    set out {}
    dict for {t v} [curve [file join $dir tc_float.csv]] {
        dict set out $t [expr {$v - [::vref::trim_term $p $t $code]}]
    }
    return $out
}

# dv, ds and h of a curve against the typical one; and the largest residual.
proc split_curve {p u nom} {
    set rows {}; set ys {}
    dict for {t v} $u {
        lappend rows [list 1.0 [expr {$t - 27.0}] [::vref::hot_term $p $t]]
        lappend ys [expr {$v - [dict get $nom $t]}]
    }
    set c [::vref::lsq $rows $ys]
    return [concat $c [::vref::resid $rows $ys $c]]
}

proc main {argv} {
    set run [expr {[llength $argv] ? [lindex $argv 0] : [file join $::vref::root build signoff murex-vref spec]}]
    set p [::vref::defaults]
    set nom [untrimmed $p [file join $run tc typ]]
    puts "# from $run, with model/vref.va's defaults; dv mV, ds uV/K, h, fit residual mV"
    foreach corner {typ slow_cold fast_hot} {
        set ref [untrimmed $p [file join $run tc $corner]]
        lassign [split_curve $p $ref $nom] dv ds h r
        puts [format "shift %-9s dv %8.3f  ds %8.3f  h %7.3f  residual %.3f" $corner [expr {1e3 * $dv}] [expr {1e6 * $ds}] $h [expr {1e3 * $r}]]
        set samples [lsort -dictionary [glob -nocomplain -directory [file join $run tc] ${corner}_sample_*]]
        if {[llength $samples] < 10} {error "$run: [llength $samples] mismatch samples at $corner"}
        set x {}
        set rmax 0.0
        foreach dir $samples {
            lassign [split_curve $p [untrimmed $p $dir] $ref] dv ds h r
            lappend x [list [expr {1e3 * $dv}] [expr {1e6 * $ds}] $h]
            set rmax [expr {max($rmax, $r)}]
        }
        set n [llength $x]
        set mean {}
        foreach j {0 1 2} {lappend mean [expr {[tcl::mathop::+ {*}[lmap r $x {lindex $r $j}]] / $n}]}
        set cov {}
        foreach i {0 1 2} {
            foreach j {0 1 2} {
                set s 0.0
                foreach r $x {set s [expr {$s + ([lindex $r $i] - [lindex $mean $i]) * ([lindex $r $j] - [lindex $mean $j])}]}
                dict set cov $i $j [expr {$s / ($n - 1)}]
            }
        }
        set sig [lmap i {0 1 2} {expr {sqrt([dict get $cov $i $i])}}]
        puts [format "mismatch %-9s %d samples: mean dv %.3f ds %.3f h %.3f; sigma dv %.3f ds %.3f h %.3f; largest residual %.3f" \
                  $corner $n {*}$mean {*}$sig [expr {1e3 * $rmax}]]
        puts [format "correlation %-9s dv-ds %.3f  dv-h %.3f  ds-h %.3f" $corner \
                  [expr {[dict get $cov 0 1] / ([lindex $sig 0] * [lindex $sig 1])}] \
                  [expr {[dict get $cov 0 2] / ([lindex $sig 0] * [lindex $sig 2])}] \
                  [expr {[dict get $cov 1 2] / ([lindex $sig 1] * [lindex $sig 2])}]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "spreads: $message"
    exit 1
}
