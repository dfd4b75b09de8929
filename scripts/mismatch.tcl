#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# mismatch.tcl - untrimmed VREF spread of one device group
#------------------------------------------------------------------------------
# The mismatch budget of Design condition 5, group by group: the kit's mismatch
# models on one group's devices only (mm_ok=0 on every other instance), VREF at
# the nominal code, test mode off, over fixed seeds 1..N. Outside CI; the
# figures go in doc/mismatch.md.
#
#   tclsh scripts/mismatch.tcl [--corner typ] [--samples 30] GROUP ...
#
# GROUP: npn amp1 sinks copy m12 mirror output stack startup testmux all
# Prints for each group: mean, sigma and range of VREF, and of the core current;
# stops at a sample outside the working state (VREF 0.5..0.7 V, core >= 0.3 uA,
# start-up under 10 nA).

# ---- Groups --------------------------------------------------------------------
# subckt:instance globs whose devices keep their mismatch

set groups {
    npn     {ptat:XQ*}
    amp1    {amp1:*}
    sinks   {ptat:XMN1 ptat:XMN2}
    copy    {ptat:XMR* ptat:XMNd ptat:XMNP* ptat:XMNCt}
    m12     {ptat:XM1 ptat:XM2*}
    mirror  {ptat:XMP*}
    output  {outstage:*}
    stack   {halfvbe:* amp2:*}
    startup {startup:*}
    testmux {testmux:*}
    all     {*:*}
}
set corners {
    typ       {tt typ tt 27 1.2}
    slow_cold {ss wcs ss -20 1.08}
    fast_hot  {ff bcs ff 120 1.32}
}
set kit_devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos npn13g2}

# ---- Helpers -------------------------------------------------------------------

proc read_file {path} {
    set f [open $path r]; set t [read $f]; close $f; return $t
}
proc write_file {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# The leaf netlists, with mm_ok=0 on every kit device outside the group.
proc cells_for {globs} {
    global kit_devices
    set script [read_file scripts/netlist.sh]
    regexp -line {^cells="([^"]+)"} $script -> cells
    set out {}
    set sub {}
    foreach cell $cells {
        foreach line [split [read_file cells/$cell.spice] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> sub]} {}
            if {[regexp {^[Xx]} $line]} {
                set words [lmap w [split $line] {if {$w eq {} || [string match *=* $w]} continue; set w}]
                set model [string tolower [lindex $words end]]
                set inst [lindex $words 0]
                set keep 0
                foreach g $globs {if {[string match $g $sub:$inst]} {set keep 1}}
                if {$model in $kit_devices && !$keep} {append line " mm_ok=0"}
            }
            append out $line \n
        }
    }
    return $out
}

# ---- Main ----------------------------------------------------------------------

cd [file join [file dirname [info script]] ..]
set corner typ
set samples 30
set names {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --corner  {set corner [lindex $argv [incr i]]}
        --samples {set samples [lindex $argv [incr i]]}
        default   {lappend names $a}
    }
}
if {![dict exists $corners $corner] || ![llength $names] || ![string is integer -strict $samples]} {
    puts stderr "usage: tclsh scripts/mismatch.tcl \[--corner typ|slow_cold|fast_hot\] \[--samples N\] GROUP ..."
    exit 2
}
lassign [dict get $corners $corner] mos pass dio temp vdd
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set nominal [regexp -inline -line {^\.param code_nominal\s*=\s*(\d+)} [read_file benches/tester.inc]]
set code [lindex $nominal 1]
set bits [lmap k {0 1 2 3 4} {expr {($code >> $k) & 1 ? "VDD" : "0"}}]
foreach name $names {
    if {![dict exists $groups $name]} {puts stderr "mismatch: no group $name"; exit 2}
    set dir [file join build mismatch $corner $name]
    file delete -force $dir
    file mkdir $dir
    write_file $dir/cells.spice [cells_for [dict get $groups $name]]
    write_file $dir/.spiceinit "[join [lmap m {psp103 psp103_nqs r3_cmc mosvar} {set m "osdi $osdi/$m.osdi"}] \n]\nset num_threads=1\noptran 1 1 1 100n 200u 0\n"
    for {set s 1} {$s <= $samples} {incr s} {
        write_file $dir/s$s.sp "* $name, seed $s
.lib $models/cornerMOSlv.lib mos_${mos}_mismatch
.lib $models/cornerMOShv.lib mos_${mos}_mismatch
.lib $models/cornerHBT.lib hbt_${pass}_mismatch
.lib $models/cornerCAP.lib cap_${pass}_mismatch
.lib $models/cornerRES.lib res_${pass}_mismatch
.lib $models/cornerDIO.lib dio_$dio
.option seed=$s reltol=1e-5 method=gear
.temp $temp
.param vdd=$vdd
.include cells.spice
.include [pwd]/cells/vref.spice
.include [pwd]/benches/hints.inc
VDD VDD 0 {vdd}
xd VDD 0 VREF TP $bits 0 0 0 0 0 vref
CTP TP 0 10p
.control
op
print v(VREF) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)
.endc
.end
"
    }
    exec sh -c "cd $dir && ls s*.sp | xargs -P 4 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'"
    set v {}; set ic {}
    for {set s 1} {$s <= $samples} {incr s} {
        set log [read_file $dir/s$s.sp.log]
        if {![regexp {v\(vref\) = (\S+)} $log -> x] || ![regexp {i\(v.xd.vcore\) = (\S+)} $log -> y]} {
            puts stderr "mismatch: $name seed $s printed no VREF (see $dir/s$s.sp.log)"; exit 1
        }
        if {![regexp {i\(v.xd.vsu\) = (\S+)} $log -> su] || ![regexp {i\(v.xd.vsp\) = (\S+)} $log -> sp]} {
            puts stderr "mismatch: $name seed $s printed no start-up current (see $dir/s$s.sp.log)"; exit 1
        }
        if {!($x > 0.5 && $x < 0.7 && $y >= 0.3e-6 && abs($su) < 10e-9 && abs($sp) < 10e-9)} {
            puts stderr "mismatch: $name seed $s is not in the working state: VREF $x V, core $y A, start-up $su A and $sp A"; exit 1
        }
        if {[string match "*Transient op*" $log]} {puts stderr "note: $name seed $s: op from the transient fallback"}
        lappend v [expr {1e3 * $x}]; lappend ic [expr {1e6 * $y}]
    }
    set n [llength $v]
    set mean [expr {[tcl::mathop::+ {*}$v] / $n}]
    set var 0.0
    foreach x $v {set var [expr {$var + ($x - $mean) ** 2}]}
    set sigma [expr {sqrt($var / ($n - 1))}]
    puts [format "%-8s %-9s n=%d  VREF mean %.2f mV  sigma %.2f mV  range %.1f..%.1f mV  core %.2f uA" \
              $name $corner $n $mean $sigma [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v] \
              [expr {[tcl::mathop::+ {*}$ic] / $n}]]
}
