#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# pex.tcl - the drawn core's extraction, as the macro simulates it
#------------------------------------------------------------------------------
# usage      tclsh scripts/pex.tcl        (after make layout)
# writes     build/layout/ptat.pex.spice, from build/extracted/ptat.spice
#
# signoff extract gives Magic's capacitance extraction of the layout (with
# -D pex=, as signoff/ptat.toml then names no extraction of its own). Three
# edits, none of which changes the circuit:
#   npn13G2 shorted   the ring of dummies, all four terminals on VSS: no
#                     current and no charge, dropped; with them in, Newton
#                     failed on the macro's operating point at typ
#   npn13G2 selft=0   the schematic's value on every unit (self-heating at
#                     microamps is millikelvin, and it stalls the solver cold)
#   MOS names         a device whose model, size, gate, bulk and pair of
#                     source and drain match one device of the schematic's
#                     ptat and no other takes that device's name, so the
#                     benches' @ probes (MN1, MN2) read the same device

# ---- Files -------------------------------------------------------------------

cd [file join [file dirname [info script]] ..]
set src build/extracted/ptat.spice
set sch cells/ptat.spice
set dst build/layout/ptat.pex.spice

proc fail {msg} { puts stderr "pex.tcl: $msg"; exit 1 }
proc slurp {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set t [read $f]; close $f; return $t
}

if {![file exists build/layout/ptat.gds]} { fail "no build/layout/ptat.gds; make layout first" }
file delete $src
if {[catch {exec signoff extract -D pex= signoff/ptat.toml ptat 2>@1} out]} { fail "signoff extract: $out" }
if {![file exists $src] || [file size $src] == 0} { fail "signoff extract wrote no $src" }

# ---- Schematic signatures --------------------------------------------------------

proc words {line} { lmap w [split $line] {if {$w eq {}} continue; set w} }
proc param {ws key} {
    foreach w $ws { if {[string match -nocase $key=* $w]} { return [string range $w [string length $key]+1 end] } }
    return {}
}
proc sig {ws} {
    lassign $ws - d g s b model
    return [list [string tolower $model] [param $ws w] [param $ws l] $g $b [lsort [list $d $s]]]
}

set count {}     ;# signature -> schematic name, or "" if more than one
set inside 0
foreach line [split [slurp $sch] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set inside [expr {$name eq "ptat"}]; continue }
    if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
    if {!$inside || ![regexp -nocase {^x\S+\s.*sg13_lv_[np]mos} $line]} continue
    set ws [words $line]
    set k [sig $ws]
    dict set count $k [expr {[dict exists $count $k] ? "" : [lindex $ws 0]}]
}
if {![dict size $count]} { fail "no MOS in .subckt ptat of $sch" }

# ---- Edit -------------------------------------------------------------------------

set lines [split [string trimright [slurp $src] \n] \n]
set seen {}
foreach line $lines {
    if {[regexp -nocase {^x\S+\s.*sg13_lv_[np]mos} $line]} { dict incr seen [sig [words $line]] }
}
set out [list "* ptat, extracted by Magic (signoff extract), edited by scripts/pex.tcl:" \
              "* shorted npn13G2 dummies dropped, selft=0 on each unit, unique MOS named"]
set units 0; set dummies 0; set named 0
foreach line $lines {
    set ws [words $line]
    if {[regexp -nocase {^x\S+\s.*\snpn13g2(\s|$)} $line]} {
        lassign $ws - c b e s
        if {$c eq $b && $b eq $e && $e eq $s} { incr dummies; continue }
        lappend out "$line selft=0"; incr units; continue
    }
    if {[regexp -nocase {^x\S+\s.*sg13_lv_[np]mos} $line]} {
        set k [sig $ws]
        if {[dict exists $count $k] && [dict get $count $k] ne "" && [dict get $seen $k] == 1} {
            set line [join [lreplace $ws 0 0 [dict get $count $k]]]
            incr named
        }
    }
    lappend out $line
}
if {$units != 72}   { fail "$units npn13G2 units in $src, not 72" }
if {$dummies != 38} { fail "$dummies shorted npn13G2 dummies in $src, not 38" }
foreach need {XMN1 XMN2} {
    if {[lsearch -glob $out "$need *"] < 0} { fail "no unique match for $need in $src" }
}
set f [open $dst.tmp w]
puts $f [join $out \n]
close $f
file rename -force $dst.tmp $dst
puts "pex.tcl: wrote $dst ($units units, $dummies dummies dropped, $named MOS named)"
