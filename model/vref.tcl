#------------------------------------------------------------------------------
# vref.tcl - the model's DC equations, deck and card in Tcl
#------------------------------------------------------------------------------
# model/vref.va's equations for a started part in DC (s = 1, no load on
# VREF), its parameters read from that file's defaults or from a card, the
# macro's trim deck with the model in place of the cells, and the least
# squares that benches/model.tcl fits with. Sourced by benches/model.tcl,
# benches/yield.tcl and model/spreads.tcl; scripts/trim.tcl comes first.

namespace eval ::vref {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kq   8.617333262e-5        ;# V/K, Boltzmann over charge
    # card order: every parameter that benches/model.tcl fits, and T0, NOM, VDD0
    variable names {T0 I0 MI D2 D3 D4 D5 VBE0 VG0 ETA NI KH VH VX0 VX1 VX2 V3I K3 C32 C33 G3 NOM
        N50 N51 N52 R0 R1 R2 R3 R4 VDD0 LS0 LS1 LS2 LQ TZ ROUT COUT KDD VON TSU ISU RON}
}

# ---- Parameters --------------------------------------------------------------

# The defaults of model/vref.va: a dict of every parameter.
proc ::vref::defaults {} {
    variable root
    set text [::trim::read_file [file join $root model vref.va]]
    set p {}
    foreach {- name value} [regexp -all -inline -line {^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        if {![string is double -strict $value]} {error "model/vref.va: parameter $name = $value"}
        dict set p $name $value
    }
    foreach name $::vref::names {if {![dict exists $p $name]} {error "model/vref.va has no parameter $name"}}
    return $p
}

# A .model card for the model's subcircuit (model/vref.spice), from a dict; values that are
# not numbers are written as they are (expressions in braces).
proc ::vref::card {p {title "fitted card of model/vref.va"}} {
    set text "* vref_model.spice - $title\n.model vref_va murex_vref\n"
    foreach name $::vref::names {
        set v [dict get $p $name]
        if {$name ne "NOM" && [string is double -strict $v]} {set v [format %.10g $v]}
        append text [format "+ %-5s = %s\n" $name $v]
    }
    return $text
}

# ---- Equations ---------------------------------------------------------------

proc ::vref::depart {p th} {
    return [expr {[dict get $p D2] * $th**2 + [dict get $p D3] * $th**3 + [dict get $p D4] * $th**4 \
                      + [dict get $p D5] * $th**5}]
}

proc ::vref::width {p code} {
    set w 1.0
    foreach k {0 1 2 3 4} {if {($code >> $k) & 1} {set w [expr {$w + [dict get $p R$k]}]}}
    return $w
}

# VREF of a started part in DC at tc (C), code and supply, as model/vref.va computes it.
proc ::vref::vref {p tc code vdd} {
    variable kq
    set T  [expr {$tc + 273.15}]
    set ut [expr {$kq * $T}]
    set T0 [dict get $p T0]
    set th [expr {($T - $T0) / 100.0}]
    set d  [depart $p $th]
    set vbe [expr {[dict get $p VG0] - ([dict get $p VG0] - [dict get $p VBE0]) * $T / $T0 \
                       - [dict get $p ETA] * $ut * log($T / $T0) + [dict get $p NI] * $ut * $d}]
    set mid [expr {[dict get $p KH] * $vbe + [dict get $p VH]}]
    set x   [expr {$mid + [dict get $p VX0] + [dict get $p VX1] * $th + [dict get $p VX2] * $th * $th}]
    set v3n [expr {[dict get $p V3I] + [dict get $p K3] * $ut + [dict get $p C32] * $th**2 \
                       + [dict get $p C33] * $th**3 + [dict get $p G3] * $d}]
    set n5  [expr {[dict get $p N50] * (1.0 + [dict get $p N51] * $th + [dict get $p N52] * $th * $th)}]
    set v3  [expr {$v3n + $n5 * $ut * log([width $p $code] / [width $p [dict get $p NOM]])}]
    set ls  [expr {[dict get $p LS0] + [dict get $p LS1] * $th + [dict get $p LS2] * $th * $th}]
    set dv  [expr {$vdd - [dict get $p VDD0]}]
    return [expr {$x + $v3 + $ls * $dv + [dict get $p LQ] * $dv * $dv}]
}

# The trim's change of VREF from NOM to code at tc (C): N5 UT ln(W(code) / W(NOM)).
proc ::vref::trim_term {p tc code} {
    variable kq
    set T  [expr {$tc + 273.15}]
    set th [expr {($T - [dict get $p T0]) / 100.0}]
    set n5 [expr {[dict get $p N50] * (1.0 + [dict get $p N51] * $th + [dict get $p N52] * $th * $th)}]
    return [expr {$n5 * $kq * $T * log([width $p $code] / [width $p [dict get $p NOM]])}]
}

# The departure's share of VREF at tc (C): (KH NI UT + G3) D, the hot-end shape.
proc ::vref::hot_term {p tc} {
    variable kq
    set T  [expr {$tc + 273.15}]
    set th [expr {($T - [dict get $p T0]) / 100.0}]
    return [expr {([dict get $p KH] * [dict get $p NI] * $kq * $T + [dict get $p G3]) * [depart $p $th]}]
}

# The production trim of scripts/trim.tcl on the equations: its binary search through the mux
# at 27 C and 1.2 V, as records that ::trim::outcome checks and reads like ngspice's.
proc ::vref::trim {p} {
    set target [::trim::target]
    set recs {}
    set probe {{p code tag} {
        set v [::vref::vref $p 27.0 $code 1.2]
        return [dict create tag $tag code $code en [expr {$tag eq "written" ? 0 : 5}] temp 27.0 \
                    tp $v vr $v vd 1.2 ic [expr {[dict get $p KDD] * [dict get $p I0]}] isu 0.0 isp 0.0]
    }}
    set code 0
    set acc 0; set rej 0; set dlo 0; set dhi 0
    foreach bit {16 8 4 2 1} {
        set try [expr {$code + $bit}]
        set rec [apply $probe $p $try search]
        lappend recs $rec
        if {[dict get $rec tp] <= $target} {
            set code $try; set acc 1; set dlo [expr {$target - [dict get $rec tp]}]
        } else {
            set rej 1; set dhi [expr {[dict get $rec tp] - $target}]
        }
    }
    if {!$acc} {
        set rec [apply $probe $p 0 search]
        lappend recs $rec
        set dlo [expr {$target - [dict get $rec tp]}]
    }
    set final $code
    if {$rej && $dhi < $dlo} {incr final}
    lappend recs [apply $probe $p $final written]
    return [::trim::outcome $recs]
}

# ---- Deck --------------------------------------------------------------------

# scripts/trim.tcl's deck of the macro on the tester, with the model and the card at path
# in place of the cells (no hints: the model needs none).
proc ::vref::deck {where title card} {
    variable root
    set deck [::trim::circuit $where $title]
    set map [list ".include [dict get $where netlist]\n" "* the model stands in for the cells\n" \
                 ".include $root/cells/vref.spice\n" ".include $root/model/vref.spice\n.include $card\n" \
                 ".include $root/benches/hints.inc\n" ""]
    set deck [string map $map $deck]
    if {[string first "model/vref.spice" $deck] < 0 || [string first "hints.inc" $deck] >= 0} {
        error "the trim deck's includes changed: the model is not in place"
    }
    return $deck
}

# Compile model/vref.va into dir; the path of the .osdi.
proc ::vref::compile {dir} {
    variable root
    set osdi [file join $dir vref.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf [file join $root model vref.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf did not compile model/vref.va: $message"
    }
    return $osdi
}

# ---- Least squares -----------------------------------------------------------

# Coefficients c minimising |A c - y| (rows of A as lists), by modified Gram-Schmidt on the
# columns, each scaled to unit norm first.
proc ::vref::lsq {rows ys} {
    set n [llength $rows]
    set m [llength [lindex $rows 0]]
    if {$n < $m} {error "least squares: $n points for $m coefficients"}
    set cols {}
    set scale {}
    for {set j 0} {$j < $m} {incr j} {
        set c [lmap r $rows {lindex $r $j}]
        set s [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap v $c {expr {$v * $v}}]])}]
        if {$s == 0} {error "least squares: column $j is zero"}
        lappend cols [lmap v $c {expr {$v / $s}}]
        lappend scale $s
    }
    set q {}
    set r [lrepeat $m [lrepeat $m 0.0]]
    for {set j 0} {$j < $m} {incr j} {
        set v [lindex $cols $j]
        for {set i 0} {$i < $j} {incr i} {
            set qi [lindex $q $i]
            set d 0.0
            foreach a $qi b $v {set d [expr {$d + $a * $b}]}
            lset r $i $j $d
            set v [lmap a $qi b $v {expr {$b - $d * $a}}]
        }
        set s [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap a $v {expr {$a * $a}}]])}]
        if {$s < 1e-12} {error "least squares: column $j depends on the others"}
        lset r $j $j $s
        lappend q [lmap a $v {expr {$a / $s}}]
    }
    set qy {}
    foreach qi $q {
        set d 0.0
        foreach a $qi b $ys {set d [expr {$d + $a * $b}]}
        lappend qy $d
    }
    set c [lrepeat $m 0.0]
    for {set j [expr {$m - 1}]} {$j >= 0} {incr j -1} {
        set s [lindex $qy $j]
        for {set k [expr {$j + 1}]} {$k < $m} {incr k} {
            set s [expr {$s - [lindex $r $j $k] * [lindex $c $k]}]
        }
        lset c $j [expr {$s / [lindex $r $j $j]}]
    }
    return [lmap v $c s $scale {expr {$v / $s}}]
}

# Largest |A c - y|.
proc ::vref::resid {rows ys c} {
    set worst 0.0
    foreach r $rows y $ys {
        set f 0.0
        foreach a $r b $c {set f [expr {$f + $a * $b}]}
        set worst [expr {max($worst, abs($f - $y))}]
    }
    return $worst
}
