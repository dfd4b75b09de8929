#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# yield.tcl - bench: production trim yield on the model
#------------------------------------------------------------------------------
# Stretch rows trim_yield (typ) and trim_yield_corners (slow_cold, fast_hot),
# yield_pct. At each corner 500 fixed-seed parts, each the model at its
# defaults (model/vref.va: the fit of benches/model.tcl at typ) moved by the
# corner's process shift and a mismatch draw of the corner's spreads below,
# then trimmed by the production search of scripts/trim.tcl (27 C, 1.2 V,
# through the mux) and read over -20 to 120 C. A part passes when it meets
#   trim_error  |VREF - trim target| <= 3 mV at 27 C and 1.2 V, after trim
#   tc          box TC <= 60 ppm/C over -20..120 C, after trim
# The parts are evaluated on model/vref.tcl's equations, the .va's own in
# DC; the first five also run through ngspice on the compiled model/vref.va
# with the same search, and must give the same codes and VREF within 10 uV.
#
# A part's curve is the typical one plus dv + ds (T - 27 C) + h times the
# model's hot-end term (KH NI UT + G3) D(T): V3I, K3 and D2..D5 carry them.
# The spreads come from the transistors of a sign-off run, split by
# model/spreads.tcl (the run is named below):
#   shift      the corner's nominal part against typ's, from the tc bench at
#              the corner's supply, so the shift carries the supply too; the
#              model is then read at 1.2 V
#   mismatch   the corner's 30 samples against its nominal part (tc bench):
#              sigmas and correlations of dv, ds and h, mean zero
# Not in it: the curves' own curvature beyond h (printed by spreads.tcl as
# the largest residual).

source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. model vref.tcl]

# ---- Constants ---------------------------------------------------------------

namespace eval ::yield {
    variable samples  500
    variable seed     1
    variable spice    5                 ;# parts run through ngspice as well
    variable err_max  3.0e-3            ;# V, row trim_error
    variable tc_max   60.0              ;# ppm/C, row tc
    variable vdd      1.2
    variable temps    {27}
    for {set t -20} {$t <= 120} {incr t 10} {lappend temps $t}

    # model/spreads.tcl on the sign-off run of commit 5ee1a16, with the
    # model's defaults refitted to that run
    variable run      "5ee1a16"
    # each corner: shift dv mV, ds uV/K, h against typ; mismatch sigmas of
    # dv mV, ds uV/K, h; correlations dv-ds, dv-h, ds-h
    variable spreads {
        typ       {shift {0.0    0.0     0.0}    sigma {3.626 11.043 0.193} rho {0.819 -0.617 -0.410}}
        slow_cold {shift {3.652  13.186  -0.921} sigma {3.712 11.596 0.325} rho {0.775 -0.777 -0.492}}
        fast_hot  {shift {-2.484 -8.517  0.296}  sigma {3.567 10.909 0.102} rho {0.828 -0.640 -0.498}}
    }
}

# ---- Draws -------------------------------------------------------------------

proc ::yield::normal {} {
    set u [expr {max(rand(), 1e-300)}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# Cholesky factor of the mismatch covariance, rows of the lower triangle.
proc ::yield::factor {corner} {
    variable spreads
    lassign [dict get $spreads $corner sigma] s0 s1 s2
    set rho [dict get $spreads $corner rho]
    lassign $rho r01 r02 r12
    set c [list [list [expr {$s0 * $s0}] [expr {$r01 * $s0 * $s1}] [expr {$r02 * $s0 * $s2}]] \
                [list [expr {$r01 * $s0 * $s1}] [expr {$s1 * $s1}] [expr {$r12 * $s1 * $s2}]] \
                [list [expr {$r02 * $s0 * $s2}] [expr {$r12 * $s1 * $s2}] [expr {$s2 * $s2}]]]
    set l [lrepeat 3 [lrepeat 3 0.0]]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j <= $i} {incr j} {
            set s [lindex $c $i $j]
            for {set k 0} {$k < $j} {incr k} {set s [expr {$s - [lindex $l $i $k] * [lindex $l $j $k]}]}
            if {$i == $j} {
                if {$s <= 0} {error "the mismatch covariance is not positive definite"}
                lset l $i $j [expr {sqrt($s)}]
            } else {
                lset l $i $j [expr {$s / [lindex $l $j $j]}]
            }
        }
    }
    return $l
}

# One part at a corner: {dv ds h} in V, V/K and 1.
proc ::yield::draw {corner l} {
    variable spreads
    set shift [dict get $spreads $corner shift]
    set z [list [normal] [normal] [normal]]
    set out {}
    foreach i {0 1 2} unit {1e-3 1e-6 1.0} {
        set m 0.0
        for {set k 0} {$k <= $i} {incr k} {set m [expr {$m + [lindex $l $i $k] * [lindex $z $k]}]}
        lappend out [expr {([lindex $shift $i] + $m) * $unit}]
    }
    return $out
}

# The model moved by a part's draw.
proc ::yield::part {p draw} {
    lassign $draw dv ds h
    set T0 [dict get $p T0]
    dict set p K3  [expr {[dict get $p K3] + $ds / $::vref::kq}]
    dict set p V3I [expr {[dict get $p V3I] + $dv - $ds * $T0}]
    foreach k {D2 D3 D4 D5} {dict set p $k [expr {[dict get $p $k] * (1.0 + $h)}]}
    return $p
}

# ---- One part, trimmed -------------------------------------------------------

proc ::yield::box {points} {
    set v [dict values $points]
    return [expr {([tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]) / ([dict get $points 27] * 140.0) * 1e6}]
}

proc ::yield::evaluate {p} {
    variable temps; variable vdd
    set target [::trim::target]
    set out [::vref::trim $p]
    set code [dict get $out code]
    set pts {}
    foreach t $temps {dict set pts $t [::vref::vref $p $t $code $vdd]}
    return [dict create code $code untrimmed [expr {[::vref::vref $p 27 [dict get $p NOM] $vdd] - $target}] \
                trimmed [expr {[dict get $out vref] - $target}] tc [box $pts] points $pts]
}

# ---- The first parts through ngspice -------------------------------------------

# The same parts on the compiled model: one ngspice run, the production search and the points
# of each part, parts marked in the log.
proc ::yield::spice {where parts} {
    variable temps; variable vdd
    set dir [dict get $where dir]
    set osdi [::vref::compile $dir]
    set p [::vref::defaults]
    foreach name {V3I K3 D2 D3 D4 D5} {dict set p $name "\{y[string tolower $name]\}"}
    set card [file join $dir yield_model.spice]
    ::trim::write_file $card [::vref::card $p "model/vref.va's defaults, moved by a part's draw"]
    set deck [::vref::deck $where "murex-vref yield: parts on the compiled model" $card]
    append deck ".param yv3i=0 yk3=0 yd2=0 yd3=0 yd4=0 yd5=0\n"
    append deck [string map [list ".control\n" ".control\npre_osdi $osdi\n"] [::trim::control_start $where]]
    set i 0
    foreach q $parts {
        append deck "echo @part $i\n"
        foreach name {V3I K3 D2 D3 D4 D5} {append deck "alterparam y[string tolower $name]=[format %.12g [dict get $q $name]]\n"}
        append deck [::trim::control_search 0] "alterparam vdd=$vdd\n"
        foreach t $temps {append deck [::trim::probe point {$final} 0 $t]}
        incr i
    }
    set log [::trim::simulate $where yield_spice $deck]
    set chunks [lrange [regexp -all -inline -line -indices {^@part \d+$} $log] 0 end]
    set out {}
    set starts [lmap c $chunks {lindex $c 0}]
    lappend starts [string length $log]
    for {set k 0} {$k < [llength $parts]} {incr k} {
        set text [string range $log [lindex $starts $k] [expr {[lindex $starts [expr {$k + 1}]] - 1}]]
        set recs [::trim::records $text]
        set res [::trim::outcome $recs]
        set pts {}
        foreach rec [lsearch -all -inline -index 1 $recs point] t $temps {
            ::trim::check $rec $t $vdd
            dict set pts $t [dict get $rec vr]
        }
        if {[dict size $pts] != [llength $temps]} {error "part $k: [dict size $pts] of [llength $temps] points read"}
        lappend out [dict create code [dict get $res code] points $pts]
    }
    if {[llength $chunks] != [llength $parts]} {error "[llength $chunks] of [llength $parts] parts in the ngspice log"}
    return $out
}

# ---- Main --------------------------------------------------------------------

proc ::yield::stats {values} {
    set n [llength $values]
    set m [expr {[tcl::mathop::+ {*}$values] / $n}]
    set s 0.0
    foreach v $values {set s [expr {$s + ($v - $m) ** 2}]}
    set worst 0.0
    foreach v $values {if {abs($v) > abs($worst)} {set worst $v}}
    return [list $m [expr {sqrt($s / ($n - 1))}] $worst]
}

proc main {} {
    set where [::trim::setup]
    set p0 [::vref::defaults]
    if {[dict get $p0 NOM] != [::trim::nominal]} {error "NOM of model/vref.va differs from the test port's NOMINAL"}
    set corner [dict get $where corner]
    if {![dict exists $::yield::spreads $corner]} {error "no spreads for corner $corner"}
    expr {srand($::yield::seed)}
    set l [::yield::factor $corner]
    set parts {}
    set res {}
    for {set i 0} {$i < $::yield::samples} {incr i} {
        set q [::yield::part $p0 [::yield::draw $corner $l]]
        lappend parts $q
        lappend res [::yield::evaluate $q]
    }

    # the first parts through ngspice on the compiled model
    set dev 0.0
    foreach got [::yield::spice $where [lrange $parts 0 [expr {$::yield::spice - 1}]]] want [lrange $res 0 [expr {$::yield::spice - 1}]] {
        if {[dict get $got code] != [dict get $want code]} {
            error "a part trims to code [dict get $got code] on the compiled model and to [dict get $want code] on the equations"
        }
        foreach t $::yield::temps {
            set dev [expr {max($dev, abs([dict get $got points $t] - [dict get $want points $t]))}]
        }
    }
    if {$dev > 1e-5} {error [format "the equations differ from the compiled model by %.2f uV" [expr {1e6 * $dev}]]}

    set pass 0; set pass_trim 0; set pass_tc 0; set rails 0
    set untrimmed {}; set trimmed {}; set tcs {}; set codes {}
    foreach r $res {
        set ok_trim [expr {abs([dict get $r trimmed]) <= $::yield::err_max}]
        set ok_tc   [expr {[dict get $r tc] <= $::yield::tc_max}]
        incr pass_trim $ok_trim
        incr pass_tc $ok_tc
        incr pass [expr {$ok_trim && $ok_tc}]
        if {[dict get $r code] in {0 31}} {incr rails}
        lappend untrimmed [expr {1e3 * [dict get $r untrimmed]}]
        lappend trimmed [expr {1e3 * [dict get $r trimmed]}]
        lappend tcs [dict get $r tc]
        lappend codes [dict get $r code]
    }
    set n $::yield::samples
    puts "yield of the production trim on the model at $corner: $n parts (seed $::yield::seed); a part passes with\
          |VREF - target| <= 3 mV at 27 C, 1.2 V (trim_error) and box TC <= 60 ppm/C over -20..120 C (tc)"
    set s [dict get $::yield::spreads $corner]
    puts "spreads at $corner: shift {[dict get $s shift]}, mismatch sigma {[dict get $s sigma]} rho {[dict get $s rho]}\
          (dv mV, ds uV/K, h), from the sign-off run of commit $::yield::run"
    foreach {name values unit} [list untrimmed $untrimmed mv trimmed $trimmed mv tc $tcs ppm] {
        lassign [::yield::stats $values] m s w
        puts [format "%s_mean_%s = %.4f" $name $unit $m]
        puts [format "%s_sigma_%s = %.4f" $name $unit $s]
        puts [format "%s_worst_%s = %.4f" $name $unit $w]
    }
    puts "code_min = [tcl::mathfunc::min {*}$codes]"
    puts "code_max = [tcl::mathfunc::max {*}$codes]"
    puts "codes_at_rail = $rails"
    puts [format "trim_yield_pct = %.2f" [expr {100.0 * $pass_trim / $n}]]
    puts [format "tc_yield_pct = %.2f" [expr {100.0 * $pass_tc / $n}]]
    puts "spice_parts = $::yield::spice"
    puts [format "spice_dev_uv = %.3f" [expr {1e6 * $dev}]]
    puts [format "yield_pct = %.2f" [expr {100.0 * $pass / $n}]]
}

if {[catch main message]} {
    puts stderr "yield: $message"
    exit 1
}
