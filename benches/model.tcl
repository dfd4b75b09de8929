#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model.tcl - bench: the Verilog-A model fitted and checked
#------------------------------------------------------------------------------
# Row model_match (err_mv) and `make model-check`. At the tool's corner, block
# simulations give every parameter of model/vref.va; the model and the
# transistors are then trimmed by the search of scripts/trim.tcl at 27 C and
# 1.2 V and run at the corner's supply over -20 to 120 C, as benches/tc.tcl
# runs the transistors:
#   err_mv = max |VREF model - VREF transistors|, -20..120 C
#
# Block decks, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each parameter
# from one of them:
#   model_core    startup, ptat, halfvbe: 1.2 V on -20..120 C in 7 C steps
#                 and at 27 C; 1.08 and 1.32 V at -20, 27, 50, 120 C
#     core current on the grid                   I0 MI D2..D5
#     VBE2 on the grid                           VBE0 VG0 ETA NI
#     mid against VBE2 on the grid               KH VH
#     pg, pb2, vbe at every point                model_output's inputs
#   model_output  outstage alone: pg, pb2, vbe ideal at model_core's values
#                 at the same supply and temperature, trim bits from VDD
#     x - mid at NOMINAL on the grid             VX0 VX1 VX2
#     V3 = VREF - x at NOMINAL on the grid       V3I K3 C32 C33 G3
#     V3 at codes 0 1 2 4 8 16 31, 27 C          N50 R0..R4 (7 12 25 check)
#     V3 at codes 0, 31 at -20, 50, 120 C        N51 N52
#     VREF at 1.08, 1.32 V at the line points    LS0 LS1 LS2 LQ
#     supply current with model_core's, 27 C     KDD
#   model_ac      the macro at the corner's supply and temperature
#     supply to VREF, the pole of its gain       TZ
#     output impedance and its pole              ROUT COUT
#   model_su      the macro at the corner's supply and temperature
#     10 us ramp: settling, start-up current     TSU ISU
#     400 us ramp: supply the core starts at     VON
#   model_mux     testmux alone, en5 on
#     1 mV across the switch                     RON
# mid in x - mid is model_core's. No DC parameter comes from the macro, so
# err_mv checks the composition: the blocks' loads on each other (M7's well
# on vbe, the mux's off switches on VREF and x), and the model between its
# fit points (the grid meets the check's 10 C steps only at -20, 50, 120 C).
# Every operating point is checked for the working state: the macro's (VREF
# 0.5..0.7 V, core current >= 0.3 uA, start-up under 10 nA), the core
# block's (its current, VBE2 and start-up), the output block's (its VREF,
# with the core's state at that point). The run folder keeps the fitted
# card (vref_model.spice), the check's points (model_match.csv) and the AC
# and start-up curves.

source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. model vref.tcl]

# ---- Constants ---------------------------------------------------------------

namespace eval ::model {
    variable T0      300.15             ;# K, fit temperature, 27 C
    variable vdd0    1.2                ;# V, fit supply
    variable vlo     1.08               ;# V, line points
    variable vhi     1.32
    variable grid    {}                 ;# C, fit grid: -20..120 in 7 C steps
    for {set k 0} {$k <= 20} {incr k} {lappend grid [expr {-20 + 7 * $k}]}
    variable checks  {27}               ;# C, check grid, as benches/tc.tcl
    for {set t -20} {$t <= 120} {incr t 10} {lappend checks $t}
    variable codes   {0 1 2 4 8 16 31}  ;# trim fit, 27 C
    variable verify  {7 12 25}          ;# trim check, 27 C
    variable spans   {-20 50 120}       ;# C, N5(T): codes 0 and 31
    variable lines   {-20 27 50 120}    ;# C, line points
    variable t_ramp  10e-6              ;# s, start-up ramp, as the startup bench
    variable t_run   150e-6             ;# s, run past it
    variable t_slow  400e-6             ;# s, slow ramp for VON
    variable vlow    0.3                ;# V, VBE2 floor of a working core
}

proc ::model::ut {tc} {return [expr {$::vref::kq * ($tc + 273.15)}]}
proc ::model::th {tc} {variable T0; return [expr {($tc + 273.15 - $T0) / 100.0}]}

# ---- Decks -------------------------------------------------------------------

# Control lines of every run here: digits, plain data files.
proc ::model::control {{osdi {}}} {
    set lines [list ".control"]
    if {$osdi ne {}} {lappend lines "pre_osdi $osdi"}
    lappend lines "set numdgt=10" "set wr_singlescale" "set wr_vecnames"
    return "[join $lines \n]\n"
}

# The macro on the tester (scripts/trim.tcl's deck), or the model with its fitted card.
proc ::model::bench {where title kind} {
    if {$kind eq "model"} {return [::vref::deck $where $title [file join [dict get $where dir] vref_model.spice]]}
    return [::trim::circuit $where $title]
}

# Records of one tag, each checked for the working state at its temperature and supply.
proc ::model::taken {recs tag temps vdd} {
    set mine [lsearch -all -inline -index 1 $recs $tag]
    if {[llength $mine] != [llength $temps]} {error "$tag: [llength $mine] of [llength $temps] points read"}
    foreach rec $mine t $temps {::trim::check $rec $t $vdd}
    return $mine
}

# Columns of a data file of ngspice's wrdata (one scale, named vectors).
proc ::model::columns {path} {
    set rows {}
    set f [open $path r]
    gets $f head
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq {}} continue
        set row [regexp -all -inline {\S+} $line]
        foreach v $row {if {![string is double -strict $v]} {error "[file tail $path]: '$v' is not a number"}}
        lappend rows $row
    }
    close $f
    set names [regexp -all -inline {\S+} $head]
    if {[llength $rows] < 10} {error "[file tail $path]: [llength $rows] rows"}
    if {[llength [lindex $rows 0]] != [llength $names]} {error "[file tail $path]: columns do not match its names"}
    set out {}
    for {set j 0} {$j < [llength $names]} {incr j} {dict set out [lindex $names $j] [lmap r $rows {lindex $r $j}]}
    return $out
}

# The first abscissa, by log-linear interpolation, at which ys crosses level upwards (up 1) or
# downwards (up 0).
proc ::model::crossing {xs ys level up what} {
    set px {}; set py {}
    foreach x $xs y $ys {
        if {$px ne {} && (($up && $py < $level && $y >= $level) || (!$up && $py > $level && $y <= $level))} {
            set f [expr {($level - $py) / ($y - $py)}]
            if {$px > 0 && $x > 0} {return [expr {exp(log($px) + $f * (log($x) - log($px)))}]}
            return [expr {$px + $f * ($x - $px)}]
        }
        set px $x; set py $y
    }
    error "$what: no crossing of [format %.4g $level]"
}

# The 1 % settling of VREF after the ramp (the startup bench's reading): seconds from the end of
# the ramp after which VREF stays within 1 % of its mean over the last 10 us.
proc ::model::settling {data t_ramp t_end} {
    set ts [dict get $data time]
    set vs [dict get $data vr]
    set sum 0.0; set n 0
    foreach t $ts v $vs {if {$t >= $t_end - 10e-6} {set sum [expr {$sum + $v}]; incr n}}
    if {!$n} {error "startup: no samples in the last 10 us"}
    set fin [expr {$sum / $n}]
    set out -1
    for {set i 0} {$i < [llength $ts]} {incr i} {
        if {abs([lindex $vs $i] - $fin) > 0.01 * $fin} {set out $i}
    }
    if {$out >= [llength $ts] - 2} {error "startup: VREF is outside 1 % of its end value at the end"}
    set t_in [lindex $ts [expr {$out + 1}]]
    return [list [expr {max(0.0, $t_in - $t_ramp)}] $fin]
}

# ---- Block simulations -------------------------------------------------------

# The operating-point hints of benches/hints.inc whose nodes match re, as one .nodeset: a
# hint on a node that a block lacks stops ngspice when its value is an expression.
proc ::model::hints {re} {
    set text [::trim::read_file [file join $::trim::root benches hints.inc]]
    set keep {}
    foreach line [split $text \n] {
        if {[string match {\**} $line]} continue
        foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $line] {
            if {[regexp $re $node]} {lappend keep "v($node)=$value"}
        }
    }
    if {[llength $keep] < 10} {error "benches/hints.inc: [llength $keep] hints for the block"}
    return ".nodeset [join $keep { }]"
}

# The core block's points: the fit grid at 1.2 V, 27 C at 1.2 V, and the line points at
# 1.08 and 1.32 V; each a {vdd temp} pair, grouped by supply.
proc ::model::core_points {} {
    variable grid; variable vdd0; variable vlo; variable vhi; variable lines
    set pts [lmap t [concat $grid 27] {list $vdd0 $t}]
    foreach v [list $vlo $vhi] {foreach t $lines {lappend pts [list $v $t]}}
    return $pts
}

# Key of a core point: supply and temperature.
proc ::model::key {vdd t} {return [format "%.4f/%g" $vdd $t]}

# Core: startup, ptat and halfvbe as in the top, at core_points. Each record, checked for the
# working state, keeps pg, pb2 and vbe (the output stage's inputs), mid and the supply current.
proc ::model::core {where} {
    variable grid; variable vdd0
    set deck "* murex-vref model: core and half-VBE blocks at [dict get $where corner]
.include [dict get $where header]
.include [dict get $where netlist]
[hints {^xd\.(pg|ng|vbe|mid|pb2|ngsu|pgsu|xpt\..*|xhv\..*|xsu\..*)$}]
* the top's core, wired and named as cells/vref.spice has it, so the hints reach it
.subckt core VDD VSS
vcore VDD  vddc 0
vsu   ngsu ng   0
vsp   pg   pgsu 0
xsu   VDD  VSS  pgsu ngsu startup
xpt   vddc VSS  pg ng vbe ptat
xhv   VDD  VSS  ng vbe pb2 mid halfvbe
.ends
VDD   VDD  0    {vdd}
xd    VDD  0    core
"
    append deck [control]
    set last {}
    set pts [core_points]
    foreach pt $pts {
        lassign $pt v t
        if {$v != $last} {
            append deck "alterparam vdd=$v\nreset\n" \
                "save v(VDD) v(xd.pg) v(xd.pb2) v(xd.vbe) v(xd.mid) i(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)\n"
            set last $v
        }
        append deck "option temp=$t\nop\nlet vd = v(VDD)\nlet pg = v(xd.pg)\nlet pb2 = v(xd.pb2)\n" \
            "let vbe = v(xd.vbe)\nlet mid = v(xd.mid)\nlet idd = -i(VDD)\nlet ic = i(v.xd.vcore)\n" \
            "let isu = i(v.xd.vsu)\nlet isp = i(v.xd.vsp)\n" \
            "echo @rec core 0 en 0\nprint vd pg pb2 vbe mid idd ic isu isp\necho @end\n"
    }
    set recs [::trim::records [::trim::simulate $where model_core $deck]]
    if {[llength $recs] != [llength $pts]} {error "core: [llength $recs] of [llength $pts] points read"}
    set at {}
    foreach rec $recs pt $pts {
        lassign $pt v t
        foreach name {vd pg pb2 vbe mid idd ic isu isp} {if {![dict exists $rec $name]} {error "core at $t C printed no $name"}}
        if {abs([dict get $rec temp] - $t) > 1e-6} {error "core point ran at [dict get $rec temp] C, not $t C"}
        if {abs([dict get $rec vd] - $v) > 1e-9} {error "core point ran at VDD [dict get $rec vd] V, not $v V"}
        set what [format "core at %g C, %g V" $t $v]
        if {[dict get $rec ic] < $::trim::icore_min || abs([dict get $rec isu]) >= $::trim::istart_max \
                || abs([dict get $rec isp]) >= $::trim::istart_max || [dict get $rec vbe] < $::model::vlow} {
            error [format "%s is not in the working state: core %.3g A, VBE2 %.4f V, start-up %.3g A and %.3g A" \
                       $what [dict get $rec ic] [dict get $rec vbe] [dict get $rec isu] [dict get $rec isp]]
        }
        dict set at [key $v $t] $rec
    }
    return [dict create grid [lmap t $grid {dict get $at [key $vdd0 $t]}] at $at]
}

# One operating point of the output-stage block: its inputs from the core block's record at
# the same supply and temperature, as a record (@rec TAG CODE en 0, values, @end). fresh 1
# sets the code and the supply (alterparam, reset); fresh 0 keeps the circuit and starts
# from the last point.
proc ::model::stage {tag code at vdd feed {fresh 1}} {
    set lines {}
    if {$fresh} {
        lappend lines "alterparam code=$code" "alterparam vdd=$vdd" "reset" "save v(VREF) v(VDD) v(xd.x) i(VDD)"
    }
    foreach src {pg pb2 vbe} {lappend lines "alter v$src dc = [dict get $feed $src]"}
    lappend lines "option temp=$at" "op" "let vr = v(VREF)" "let vd = v(VDD)" "let x = v(xd.x)" \
        "let idd = -i(VDD)" "echo @rec $tag $code en 0" "print vr vd x idd" "echo @end"
    return "[join $lines \n]\n"
}

# Output: the output stage alone, cells/outstage.spice with ideal sources on pg, pb2 and vbe at
# the core block's values, temperature by temperature and at each supply, and the trim bits
# from VDD. At NOMINAL over the grid, the trim codes at 27 C, codes 0 and 31 for N5's
# temperature, NOMINAL at the line points. Each record gets the core's mid, vbe and working
# state at its point, and idd becomes the two blocks' supply current together.
proc ::model::output {where nominal core} {
    variable grid; variable codes; variable verify; variable spans; variable lines
    variable vdd0; variable vlo; variable vhi
    set deck "* murex-vref model: output-stage block at [dict get $where corner]
.include [dict get $where header]
.include [dict get $where netlist]
[hints {^(VREF|xd\.x|xd\.xos\..*)$}]
.param code=$nominal
* the top's output stage, named as cells/vref.spice has it, so the hints reach it
.subckt stage VDD VSS pg pb2 vbe t0 t1 t2 t3 t4 VREF
xos   VDD  VSS  pg pb2 vbe t0 t1 t2 t3 t4 VREF x outstage
.ends
* inputs from the core block, altered at each point
VDD   VDD  0    {vdd}
Vpg   pg   0    {vdd-0.6}
Vpb2  pb2  0    {vdd-0.3}
Vvbe  vbe  0    0.6
* code at t0..t4
Et0   t0   0    VDD 0 {floor(code/1)-2*floor(code/2)}
Et1   t1   0    VDD 0 {floor(code/2)-2*floor(code/4)}
Et2   t2   0    VDD 0 {floor(code/4)-2*floor(code/8)}
Et3   t3   0    VDD 0 {floor(code/8)-2*floor(code/16)}
Et4   t4   0    VDD 0 {floor(code/16)-2*floor(code/32)}
xd    VDD  0    pg pb2 vbe t0 t1 t2 t3 t4 VREF stage
"
    append deck [control]
    # plan: tag, code, temperature, supply; a new code or supply starts afresh
    set plan {}
    foreach t $grid {lappend plan [list grid $nominal $t $vdd0]}
    set cs [lsort -integer -unique [concat $codes $verify]]
    foreach c $cs {lappend plan [list code $c 27 $vdd0]}
    foreach c {0 31} {foreach t $spans {lappend plan [list span$c $c $t $vdd0]}}
    foreach v [list $vlo $vhi] tag {linelo linehi} {foreach t $lines {lappend plan [list $tag $nominal $t $v]}}
    set prev {}
    foreach step $plan {
        lassign $step tag c t v
        set fresh [expr {$prev ne [list $tag $c $v]}]
        append deck [stage $tag $c $t $v [dict get $core at [key $v $t]] $fresh]
        set prev [list $tag $c $v]
    }
    set recs [::trim::records [::trim::simulate $where model_output $deck]]
    if {[llength $recs] != [llength $plan]} {error "output: [llength $recs] of [llength $plan] points read"}
    set got {}
    foreach rec $recs step $plan {
        lassign $step tag c t v
        set feed [dict get $core at [key $v $t]]
        set what "output block, $tag at code $c, [format %g $t] C, $v V"
        foreach name {vr vd x idd} {if {![dict exists $rec $name]} {error "$what printed no $name"}}
        if {[dict get $rec tag] ne $tag || [dict get $rec code] != $c} {error "$what: its record is out of order"}
        if {abs([dict get $rec temp] - $t) > 1e-6} {error "$what ran at [dict get $rec temp] C"}
        if {abs([dict get $rec vd] - $v) > 1e-9} {error "$what ran at VDD [dict get $rec vd] V"}
        ::trim::state $what [dict get $rec vr] [dict get $feed ic] [dict get $feed isu] [dict get $feed isp]
        foreach name {mid vbe ic} {dict set rec $name [dict get $feed $name]}
        dict set rec idd [expr {[dict get $rec idd] + [dict get $feed idd]}]
        dict lappend got $tag $rec
    }
    set out [dict create grid [dict get $got grid]]
    foreach rec [dict get $got code] c $cs {dict set out code $c $rec}
    foreach tag {span0 span31 linelo linehi} {dict set out $tag [dict get $got $tag]}
    return $out
}

# AC at the corner: supply to VREF, and VREF's output impedance. The fallback is turned off
# before the checked operating point, which both analyses start from (as benches/psrr.sp).
proc ::model::ac {where kind tag} {
    set dir [dict get $where dir]
    set deck [bench $where "murex-vref model: supply and output AC at [dict get $where corner], $kind" $kind]
    set deck [string map [list "VDD   VDD  0    {vdd}\n" "VDD   VDD  0    DC {vdd} AC 1\nIL    0    VREF DC 0 AC 0\n"] $deck]
    if {[string first "AC 1" $deck] < 0} {error "the trim deck's supply line changed"}
    set osdi [expr {$kind eq "model" ? [file join $dir vref.osdi] : {}}]
    append deck [control $osdi]
    append deck "alterparam vdd=$::env(SIGNOFF_VDD)\nreset\noption temp=$::env(SIGNOFF_TEMP)\n"
    append deck "save v(VREF) v(TP) v(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)\nop\noptran 1 1 1 0 0 0\nop\n"
    append deck "let tp = v(TP)\nlet vr = v(VREF)\nlet vd = v(VDD)\nlet ic = i(v.xd.vcore)\nlet isu = i(v.xd.vsu)\nlet isp = i(v.xd.vsp)\n"
    append deck "echo @rec ${tag}op 0 en 0\nprint tp vr vd ic isu isp\necho @end\n"
    append deck "ac dec 20 1 100meg\nlet g = mag(v(VREF))\nwrdata $dir/${tag}_supply.txt g\n"
    append deck "alter @VDD\[acmag\]=0\nalter @IL\[acmag\]=1\n"
    append deck "ac dec 20 1 100meg\nlet z = mag(v(VREF))\nwrdata $dir/${tag}_zout.txt z\n"
    set recs [::trim::records [::trim::simulate $where $tag $deck]]
    taken $recs ${tag}op [list $::env(SIGNOFF_TEMP)] $::env(SIGNOFF_VDD)
    set g [columns [file join $dir ${tag}_supply.txt]]
    set z [columns [file join $dir ${tag}_zout.txt]]
    set f  [dict get $g frequency]
    set gs [dict get $g g]
    set zs [dict get $z z]
    set a0 [lindex $gs 0]
    set r0 [lindex $zs 0]
    set fz [crossing $f $gs [expr {sqrt(2) * $a0}] 1 "$tag supply gain"]
    set f3 [crossing [dict get $z frequency] $zs [expr {$r0 / sqrt(2)}] 0 "$tag output impedance"]
    set g100 [value_at $f $gs 100.0]
    return [dict create a0 $a0 fz $fz rout $r0 f3 $f3 g100 $g100]
}

# ys at x, log-linear between the neighbours.
proc ::model::value_at {xs ys x} {
    set px {}; set py {}
    foreach a $xs b $ys {
        if {$px ne {} && $px <= $x && $a >= $x} {
            set f [expr {(log($x) - log($px)) / (log($a) - log($px))}]
            return [expr {$py + $f * ($b - $py)}]
        }
        set px $a; set py $b
    }
    error "no point at $x"
}

# Start-up at the corner: the 10 us ramp of the startup bench, and (transistors) a 400 us ramp
# for the supply at which the core starts. Every node starts at 0 V (DC solution at VDD = 0).
proc ::model::startup {where kind tag} {
    variable t_ramp; variable t_run; variable t_slow
    set dir [dict get $where dir]
    set deck [bench $where "murex-vref model: start-up at [dict get $where corner], $kind" $kind]
    set deck [string map [list "VDD   VDD  0    {vdd}\n" \
        ".param ramp=0 t_ramp=$t_ramp\nVDD   VDD  0    DC {vdd*(1-ramp)} PWL(0 {vdd*(1-ramp)} {t_ramp} {vdd})\n"] $deck]
    if {[string first "PWL" $deck] < 0} {error "the trim deck's supply line changed"}
    set osdi [expr {$kind eq "model" ? [file join $dir vref.osdi] : {}}]
    set t_end [expr {$t_ramp + $t_run}]
    append deck [control $osdi]
    append deck "alterparam vdd=$::env(SIGNOFF_VDD)\nreset\noption temp=$::env(SIGNOFF_TEMP)\n"
    append deck "save v(VREF) v(TP) v(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)\nop\n"
    append deck "let tp = v(TP)\nlet vr = v(VREF)\nlet vd = v(VDD)\nlet ic = i(v.xd.vcore)\nlet isu = i(v.xd.vsu)\nlet isp = i(v.xd.vsp)\n"
    append deck "echo @rec ${tag}op 0 en 0\nprint tp vr vd ic isu isp\necho @end\n"
    append deck "alterparam ramp=1\nreset\noption temp=$::env(SIGNOFF_TEMP)\n"
    append deck "tran 0.1u $t_end 0 0.5u\nlet vr = v(VREF)\nlet vd = v(VDD)\nlet ic = i(v.xd.vcore)\nlet isu = i(v.xd.vsu)\n"
    append deck "wrdata $dir/${tag}_fast.txt vr vd ic isu\n"
    if {$kind eq "macro"} {
        set t_end2 [expr {$t_slow + 20e-6}]
        append deck "alterparam t_ramp=$t_slow\nreset\noption temp=$::env(SIGNOFF_TEMP)\n"
        append deck "tran 0.5u $t_end2 0 2u\nlet vr = v(VREF)\nlet vd = v(VDD)\nlet ic = i(v.xd.vcore)\nlet isu = i(v.xd.vsu)\n"
        append deck "wrdata $dir/${tag}_slow.txt vr vd ic isu\n"
    }
    set recs [::trim::records [::trim::simulate $where $tag $deck]]
    set op [lindex [taken $recs ${tag}op [list $::env(SIGNOFF_TEMP)] $::env(SIGNOFF_VDD)] 0]
    set fast [columns [file join $dir ${tag}_fast.txt]]
    lassign [settling $fast $t_ramp $t_end] settle fin
    if {abs($fin - [dict get $op vr]) > 0.01 * [dict get $op vr]} {
        error [format "%s: VREF ends at %.4f V, its operating point is %.4f V" $tag $fin [dict get $op vr]]
    }
    set ic_end [lindex [dict get $fast ic] end]
    if {abs($ic_end - [dict get $op ic]) > 0.1 * [dict get $op ic] || abs([lindex [dict get $fast isu] end]) >= $::trim::istart_max} {
        error [format "%s: not in the working state at the end: core %.3g A (.op %.3g A), start-up %.3g A" \
                   $tag $ic_end [dict get $op ic] [lindex [dict get $fast isu] end]]
    }
    set isu 0.0
    foreach i [dict get $fast isu] {set isu [expr {max($isu, abs($i))}]}
    set out [dict create settle $settle isu $isu op $op]
    if {$kind eq "macro"} {
        set slow [columns [file join $dir ${tag}_slow.txt]]
        set t_half [crossing [dict get $slow time] [dict get $slow ic] [expr {0.5 * [dict get $op ic]}] 1 "slow ramp core current"]
        dict set out von [expr {$::env(SIGNOFF_VDD) * min(1.0, $t_half / $t_slow)}]
    }
    return $out
}

# Test mux alone, en5 on: the switch from VREF to TP, 1 mV across it.
proc ::model::mux {where} {
    set deck "* murex-vref model: test mux block at [dict get $where corner]
.include [dict get $where header]
.include [dict get $where netlist]
VDD   VDD  0    {vdd}
VR    vr   0    0.59
VX    vx   0    0.30
VM    vm   0    0.28
VB    vb   0    0.56
Ee5   en5  0    VDD 0 1
VT    TP   vr   1m
xm    VDD  0    vr vx vm vb 0 0 0 0 en5 TP testmux
"
    append deck [control] "alterparam vdd=$::env(SIGNOFF_VDD)\nreset\noption temp=$::env(SIGNOFF_TEMP)\nop\n"
    append deck "let ron = -1m/i(VT)\necho @rec mux 0 en 5\nprint ron\necho @end\n"
    set recs [::trim::records [::trim::simulate $where model_mux $deck]]
    if {[llength $recs] != 1 || ![dict exists [lindex $recs 0] ron]} {error "testmux: no on resistance read"}
    set ron [dict get [lindex $recs 0] ron]
    if {!($ron > 0 && $ron < 1e7)} {error "testmux: on resistance $ron ohm"}
    return $ron
}

# ---- Fits --------------------------------------------------------------------

# Core current, VBE2 and mid from the core block.
proc ::model::fit_core {recs} {
    variable grid; variable T0
    set rows {}; set ys {}
    foreach rec $recs t $grid {
        set T [expr {$t + 273.15}]
        set h [th $t]
        lappend rows [list 1.0 [expr {log($T / $T0)}] [expr {$h**2}] [expr {$h**3}] [expr {$h**4}] [expr {$h**5}]]
        lappend ys [expr {log([dict get $rec ic])}]
    }
    set c [::vref::lsq $rows $ys]
    set p [dict create I0 [expr {exp([lindex $c 0])}] MI [lindex $c 1] D2 [lindex $c 2] D3 [lindex $c 3] \
               D4 [lindex $c 4] D5 [lindex $c 5]]
    dict set p icore_fit_pct [expr {100 * [::vref::resid $rows $ys $c]}]
    set rows {}; set ys {}
    foreach rec $recs t $grid {
        set T [expr {$t + 273.15}]
        set u [ut $t]
        lappend rows [list [expr {1 - $T / $T0}] [expr {$T / $T0}] [expr {-$u * log($T / $T0)}] [expr {$u * [::vref::depart $p [th $t]]}]]
        lappend ys [dict get $rec vbe]
    }
    set c [::vref::lsq $rows $ys]
    foreach name {VG0 VBE0 ETA NI} v $c {dict set p $name $v}
    dict set p vbe_fit_mv [expr {1e3 * [::vref::resid $rows $ys $c]}]
    set rows {}; set ys {}
    foreach rec $recs {lappend rows [list [dict get $rec vbe] 1.0]; lappend ys [dict get $rec mid]}
    set c [::vref::lsq $rows $ys]
    dict set p KH [lindex $c 0]
    dict set p VH [lindex $c 1]
    dict set p mid_fit_mv [expr {1e3 * [::vref::resid $rows $ys $c]}]
    return $p
}

# Intercept and V3 at NOMINAL from the output block's grid.
proc ::model::fit_output {p out} {
    variable grid
    set rows {}; set ys {}
    foreach rec [dict get $out grid] t $grid {
        set h [th $t]
        lappend rows [list 1.0 $h [expr {$h * $h}]]
        lappend ys [expr {[dict get $rec x] - [dict get $rec mid]}]
    }
    set c [::vref::lsq $rows $ys]
    foreach name {VX0 VX1 VX2} v $c {dict set p $name $v}
    dict set p vx_fit_mv [expr {1e3 * [::vref::resid $rows $ys $c]}]
    set rows {}; set ys {}
    foreach rec [dict get $out grid] t $grid {
        set h [th $t]
        lappend rows [list 1.0 [ut $t] [expr {$h**2}] [expr {$h**3}] [::vref::depart $p [th $t]]]
        lappend ys [expr {[dict get $rec vr] - [dict get $rec x]}]
    }
    set c [::vref::lsq $rows $ys]
    foreach name {V3I K3 C32 C33 G3} v $c {dict set p $name $v}
    dict set p v3_fit_mv [expr {1e3 * [::vref::resid $rows $ys $c]}]
    return $p
}

# Code 31's step predicted from the single bits' steps d at slope factor n, less its own.
proc ::model::span_gap {n u d d31} {
    set sum 1.0
    foreach s $d {set sum [expr {$sum + exp($s / ($n * $u)) - 1.0}]}
    return [expr {$n * $u * log($sum) - $d31}]
}

# Trim: M5's slope factor and the segment widths from V3 at the codes, at 27 C. With
# V3(c) - V3(0) = N5 UT ln W(c), each single-bit code gives R_k at a given N5, and code
# 31 (all segments) fixes N5: its step is smaller than the sum of the bits' steps by the
# logarithm's bend.
proc ::model::fit_trim {p out} {
    variable spans
    set u [ut 27]
    set v3 {}
    foreach c [dict keys [dict get $out code]] {
        set rec [dict get $out code $c]
        dict set v3 $c [expr {[dict get $rec vr] - [dict get $rec x]}]
    }
    set d {}
    foreach k {0 1 2 3 4} {
        set s [expr {[dict get $v3 [expr {1 << $k}]] - [dict get $v3 0]}]
        if {$s <= 0} {error "trim: segment $k does not raise VREF ([format %.4f [expr {1e3 * $s}]] mV)"}
        lappend d $s
    }
    set d31 [expr {[dict get $v3 31] - [dict get $v3 0]}]
    set lo 0.5; set hi 5.0
    if {[span_gap $lo $u $d $d31] > 0 || [span_gap $hi $u $d $d31] < 0} {
        error "trim: the codes do not follow N5 UT ln W for any N5 in 0.5..5"
    }
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {[span_gap $m $u $d $d31] < 0} {set lo $m} else {set hi $m}
    }
    set n [expr {($lo + $hi) / 2}]
    dict set p N50 $n
    foreach k {0 1 2 3 4} s $d {dict set p R$k [expr {exp($s / ($n * $u)) - 1.0}]}
    # codes the fit did not use
    set worst 0.0
    foreach c $::model::verify {
        set pred [expr {$n * $u * log([::vref::width $p $c])}]
        set worst [expr {max($worst, abs($pred - ([dict get $v3 $c] - [dict get $v3 0])))}]
    }
    dict set p trim_fit_mv [expr {1e3 * $worst}]
    # N5 against temperature: the span from 0 to 31 at each temperature
    set w31 [::vref::width $p 31]
    set rows {}; set ys {}
    foreach r0 [dict get $out span0] r31 [dict get $out span31] t $spans {
        set s [expr {([dict get $r31 vr] - [dict get $r31 x]) - ([dict get $r0 vr] - [dict get $r0 x])}]
        set h [th $t]
        lappend rows [list $h [expr {$h * $h}]]
        lappend ys [expr {$s / ($n * [ut $t] * log($w31)) - 1.0}]
    }
    set c [::vref::lsq $rows $ys]
    dict set p N51 [lindex $c 0]
    dict set p N52 [lindex $c 1]
    return $p
}

# Line: slope and bend in VDD at each line temperature; supply current.
proc ::model::fit_line {p out nominal} {
    variable lines; variable grid; variable vlo; variable vhi; variable vdd0
    set rows {}; set ys {}; set bends {}
    foreach lo [dict get $out linelo] hi [dict get $out linehi] t $lines {
        if {$t == 27} {
            set mid [dict get $out code $nominal vr]
        } else {
            set i [lsearch -exact $grid $t]
            if {$i < 0} {error "line: $t C is not on the fit grid"}
            set mid [dict get [lindex [dict get $out grid] $i] vr]
        }
        set a [expr {([dict get $hi vr] - [dict get $lo vr]) / ($vhi - $vlo)}]
        set dv [expr {($vhi - $vlo) / 2}]
        lappend bends [expr {([dict get $hi vr] + [dict get $lo vr] - 2 * $mid) / (2 * $dv * $dv)}]
        set h [th $t]
        lappend rows [list 1.0 $h [expr {$h * $h}]]
        lappend ys $a
    }
    set c [::vref::lsq $rows $ys]
    foreach name {LS0 LS1 LS2} v $c {dict set p $name $v}
    dict set p LQ [expr {[tcl::mathop::+ {*}$bends] / [llength $bends]}]
    dict set p KDD [expr {[dict get $out code $nominal idd] / [dict get $p I0]}]
    return $p
}

# ---- Check: both trimmed, both over temperature ------------------------------

proc ::model::match {where kind} {
    variable checks
    set vdd $::env(SIGNOFF_VDD)
    set dir [dict get $where dir]
    set deck [bench $where "murex-vref model check at [dict get $where corner], $kind" $kind]
    set osdi [expr {$kind eq "model" ? [file join $dir vref.osdi] : {}}]
    set start [::trim::control_start $where]
    if {$osdi ne {}} {set start [string map [list ".control\n" ".control\npre_osdi $osdi\n"] $start]}
    append deck $start [::trim::control_search 0]
    append deck "* the written code at the corner's supply, test mode off\nalterparam vdd=$vdd\n"
    foreach t $checks {append deck [::trim::probe match {$final} 0 $t]}
    set recs [::trim::records [::trim::simulate $where match_$kind $deck]]
    set out [::trim::outcome $recs]
    set code [dict get $out code]
    set pts {}
    foreach rec [lsearch -all -inline -index 1 $recs match] t $checks {
        ::trim::check $rec $t $vdd
        if {[dict get $rec code] != $code} {error "$kind: the point at $t C ran at code [dict get $rec code], not $code"}
        dict set pts $t [dict get $rec vr]
    }
    if {[dict size $pts] != [llength $checks]} {error "$kind: [dict size $pts] of [llength $checks] points read"}
    return [dict create code $code vref [dict get $out vref] points $pts]
}

# ---- Main --------------------------------------------------------------------

proc ::model::say {name value {fmt %.5g}} {puts "$name = [format $fmt $value]"}

proc main {} {
    global env
    foreach name {VDD TEMP} {
        if {![info exists env(SIGNOFF_$name)] || ![string is double -strict $env(SIGNOFF_$name)]} {error "SIGNOFF_$name is not a number"}
    }
    set where   [::trim::setup]
    set dir     [dict get $where dir]
    set nominal [::trim::nominal]
    ::vref::compile $dir

    # block simulations and fits
    set core [::model::core $where]
    set p [::model::fit_core [dict get $core grid]]
    dict set p T0 $::model::T0
    dict set p NOM $nominal
    dict set p VDD0 $::model::vdd0
    set out [::model::output $where $nominal $core]
    set p [::model::fit_output $p $out]
    set p [::model::fit_trim $p $out]
    set p [::model::fit_line $p $out $nominal]
    set ac [::model::ac $where macro model_ac]
    dict set p TZ   [expr {1.0 / (2 * acos(-1) * [dict get $ac fz])}]
    dict set p ROUT [dict get $ac rout]
    dict set p COUT [expr {1.0 / (2 * acos(-1) * [dict get $ac f3] * [dict get $ac rout])}]
    set su [::model::startup $where macro model_su]
    set t_on [expr {$::model::t_ramp * min(1.0, [dict get $su von] / $env(SIGNOFF_VDD))}]
    dict set p VON [dict get $su von]
    dict set p TSU [expr {([dict get $su settle] + $::model::t_ramp - $t_on) / log(100.0)}]
    if {[dict get $p TSU] <= 0} {error "startup: VREF settles before the supply reaches VON"}
    dict set p ISU [dict get $su isu]
    dict set p RON [::model::mux $where]
    ::trim::write_file [file join $dir vref_model.spice] [::vref::card $p "fitted card of model/vref.va at [dict get $where corner], written by benches/model.tcl"]

    # the check: both trimmed at 27 C and 1.2 V, both over temperature at the corner's supply
    set tr [::model::match $where macro]
    set md [::model::match $where model]
    set mac [::model::ac $where model model_acm]
    set msu [::model::startup $where model model_sum]
    set err 0.0
    set csv "temp_c,vref_transistors_v,vref_model_v\n"
    foreach t [lsort -real [dict keys [dict get $tr points]]] {
        set a [dict get $tr points $t]
        set b [dict get $md points $t]
        set err [expr {max($err, abs($b - $a))}]
        append csv "$t,$a,$b\n"
    }
    ::trim::write_file [file join $dir model_match.csv] $csv
    # model/vref.tcl's equations (the yield bench's) against the compiled model
    set eq 0.0
    foreach t [dict keys [dict get $md points]] {
        set v [::vref::vref $p $t [dict get $md code] $env(SIGNOFF_VDD)]
        set eq [expr {max($eq, abs($v - [dict get $md points $t]))}]
    }
    if {$eq > 1e-5} {error [format "model/vref.tcl's equations differ from model/vref.va by %.4f mV" [expr {1e3 * $eq}]]}

    # fitted parameters
    set u0 [::model::ut 27]
    puts "model of murex-vref at [dict get $where corner]: fitted from block simulations, checked at\
          $env(SIGNOFF_VDD) V over -20..120 C after the 27 C trim"
    ::model::say icore_ua        [expr {1e6 * [dict get $p I0]}]
    ::model::say icore_power     [dict get $p MI]
    foreach k {2 3 4 5} {::model::say icore_d$k [dict get $p D$k]}
    ::model::say icore_fit_pct   [dict get $p icore_fit_pct] %.4f
    ::model::say vbe0_mv         [expr {1e3 * [dict get $p VBE0]}] %.3f
    ::model::say vg0_mv          [expr {1e3 * [dict get $p VG0]}] %.2f
    ::model::say vbe_eta         [dict get $p ETA] %.4f
    ::model::say vbe_ni          [dict get $p NI] %.4f
    ::model::say vbe_fit_mv      [dict get $p vbe_fit_mv] %.4f
    ::model::say half_gain       [dict get $p KH] %.6f
    ::model::say half_offset_mv  [expr {1e3 * [dict get $p VH]}] %.4f
    ::model::say mid_fit_mv      [dict get $p mid_fit_mv] %.4f
    ::model::say vx0_mv          [expr {1e3 * [dict get $p VX0]}] %.4f
    ::model::say vx1_mv          [expr {1e3 * [dict get $p VX1]}] %.4f
    ::model::say vx2_mv          [expr {1e3 * [dict get $p VX2]}] %.4f
    ::model::say vx_fit_mv       [dict get $p vx_fit_mv] %.4f
    ::model::say v3_intercept_mv [expr {1e3 * [dict get $p V3I]}] %.3f
    ::model::say v3_ptat_gain    [dict get $p K3] %.4f
    ::model::say v3_ptat_uv_per_k [expr {1e6 * [dict get $p K3] * $::vref::kq}] %.3f
    ::model::say v3_27_mv        [expr {1e3 * ([dict get $p V3I] + [dict get $p K3] * $u0)}] %.3f
    ::model::say v3_c2_mv        [expr {1e3 * [dict get $p C32]}] %.4f
    ::model::say v3_c3_mv        [expr {1e3 * [dict get $p C33]}] %.4f
    ::model::say v3_g_mv         [expr {1e3 * [dict get $p G3]}] %.4f
    ::model::say v3_fit_mv       [dict get $p v3_fit_mv] %.4f
    ::model::say n5              [dict get $p N50] %.5f
    ::model::say n5_slope        [dict get $p N51] %.5f
    ::model::say n5_bend         [dict get $p N52] %.5f
    ::model::say trim_lsb_ratio  [dict get $p R0] %.6f
    set seg_err 0.0
    foreach k {1 2 3 4} {
        set w [expr {[dict get $p R$k] / [dict get $p R0]}]
        set seg_err [expr {max($seg_err, abs($w / (1 << $k) - 1))}]
        ::model::say seg${k}_weight $w %.4f
    }
    ::model::say seg_error_pct   [expr {100 * $seg_err}] %.3f
    ::model::say trim_step_mv    [expr {1e3 * [dict get $p N50] * $u0 * log(1 + [dict get $p R0])}] %.4f
    ::model::say trim_span_mv    [expr {1e3 * [dict get $p N50] * $u0 * log([::vref::width $p 31])}] %.3f
    ::model::say trim_fit_mv     [dict get $p trim_fit_mv] %.4f
    ::model::say line_mv_per_v   [expr {1e3 * [dict get $p LS0]}] %.4f
    ::model::say line_slope      [expr {1e3 * [dict get $p LS1]}] %.4f
    ::model::say line_bend       [expr {1e3 * [dict get $p LS2]}] %.4f
    ::model::say line_quad       [expr {1e3 * [dict get $p LQ]}] %.4f
    ::model::say psrr_lf_db      [expr {-20 * log10([dict get $ac a0])}] %.3f
    ::model::say psrr_pole_hz    [dict get $ac fz] %.1f
    ::model::say rout_kohm       [expr {1e-3 * [dict get $p ROUT]}] %.2f
    ::model::say cout_pf         [expr {1e12 * [dict get $p COUT]}] %.3f
    ::model::say out_pole_khz    [expr {1e-3 * [dict get $ac f3]}] %.2f
    ::model::say idd_ua          [expr {1e6 * [dict get $out code $nominal idd]}] %.4f
    ::model::say idd_per_core    [dict get $p KDD] %.4f
    ::model::say startup_von_v   [dict get $p VON] %.4f
    ::model::say startup_tau_us  [expr {1e6 * [dict get $p TSU]}] %.3f
    ::model::say startup_isu_ua  [expr {1e6 * [dict get $p ISU]}] %.4f
    ::model::say mux_ron_kohm    [expr {1e-3 * [dict get $p RON]}] %.3f

    # the model against the transistors
    ::model::say psrr_100hz_db       [expr {-20 * log10([dict get $ac g100])}] %.3f
    ::model::say psrr_100hz_model_db [expr {-20 * log10([dict get $mac g100])}] %.3f
    ::model::say settle_us           [expr {1e6 * [dict get $su settle]}] %.3f
    ::model::say settle_model_us     [expr {1e6 * [dict get $msu settle]}] %.3f
    puts "code = [dict get $tr code]"
    puts "code_model = [dict get $md code]"
    if {[dict get $tr code] != [dict get $md code]} {
        puts stderr "note: the model trims to code [dict get $md code], the transistors to [dict get $tr code]"
    }
    ::model::say vref_trimmed_mv       [expr {1e3 * [dict get $tr vref]}] %.4f
    ::model::say vref_trimmed_model_mv [expr {1e3 * [dict get $md vref]}] %.4f
    foreach t {-20 120} end {cold hot} {
        ::model::say vref_${end}_mv       [expr {1e3 * [dict get $tr points $t]}] %.4f
        ::model::say vref_${end}_model_mv [expr {1e3 * [dict get $md points $t]}] %.4f
    }
    ::model::say equations_dev_uv [expr {1e6 * $eq}] %.3f
    puts "err_mv = [format %.4f [expr {1e3 * $err}]]"
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
