#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# mismatch.tcl - VREF spread and trimmed TC by device group
#------------------------------------------------------------------------------
# The mismatch budget of Design condition 5, group by group: the kit's mismatch
# models on one group's devices only (mm_ok=0 on every other instance), VREF at
# the nominal code, test mode off, over fixed seeds 1..N. With --tc, the same
# samples trimmed at 27 C and 1.2 V, and their box TC at the corner's supply
# (the TC over mismatch of the architecture's budget table). Outside CI; the
# figures go in doc/mismatch.md.
#
#   tclsh scripts/mismatch.tcl [--corner typ] [--samples 30] [--tc] [--jobs 3] GROUP ...
#
# GROUP: npn amp1 sinks copy m12 mirror output stack startup testmux all none
# Prints for each group: mean, sigma and range of VREF, and of the core current;
# with --tc a second line: mean, sigma and worst TC, the samples over 60 ppm/C
# and the range of the trimmed codes. Stops at a sample outside the working
# state (VREF 0.5..0.7 V, core >= 0.3 uA, start-up under 10 nA), at an ngspice
# error and at a record it cannot read.
#
# The TC run is one ngspice run a sample, so its mismatch draw holds from the
# trim to the last point (alterparam, reset, op): VREF at the nominal code at
# the corner, first and last, must equal the untrimmed run's. The trim is the
# code whose VREF, test mode off, is nearest trim_target: a binary search MSB
# first (VREF rises with the code; a probe at or below the target keeps its
# bit), then the two codes that bracket the target. TC points: 27 C and -20 to
# 120 C every 10 C, each its own op, the test pin floating;
#   tc_ppm = (max - min) / (VREF at 27 C x 140 C) x 1e6
# Per-sample figures are left in build/mismatch/CORNER/GROUP/tc.csv.

# ---- Groups --------------------------------------------------------------------
# subckt:instance globs whose devices keep their mismatch; none keeps no
# device's, the nominal part. M1 and M2 are units: XM1[k], XM2[k].

set groups {
    npn     {ptat:XQ*}
    amp1    {amp1:*}
    sinks   {ptat:XMN1 ptat:XMN2}
    copy    {ptat:XMR* ptat:XMNd ptat:XMNP* ptat:XMNCt}
    m12     {ptat:XM1* ptat:XM2*}
    mirror  {ptat:XMP*}
    output  {outstage:*}
    stack   {halfvbe:* amp2:*}
    startup {startup:*}
    testmux {testmux:*}
    all     {*:*}
    none    {}
}
set corners {
    typ       {tt typ tt 27 1.2}
    slow_cold {ss wcs ss -20 1.08}
    fast_hot  {ff bcs ff 120 1.32}
}
set kit_devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos npn13g2}

# ---- Trim and TC ---------------------------------------------------------------

set trim_temp   27.0    ;# C, trim temperature
set trim_vdd    1.2     ;# V, trim supply
set tc_span     140.0   ;# C, -20 to 120 C
set tc_limit    60.0    ;# ppm/C, every sample
set same_tol    100e-6  ;# V, VREF of one sample read twice
# Ops of one sample part by up to 25 uV at slow_cold: Newton from other
# decks' starts, or the transient fallback (200 us); another draw parts
# them by about a sigma.

# ---- Helpers -------------------------------------------------------------------

proc read_file {path} {
    set f [open $path r]; set t [read $f]; close $f; return $t
}
proc write_file {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}
proc getd {d key} {
    if {[dict exists $d $key]} {return [dict get $d $key]}
    return {}
}
proc fail {message} {
    puts stderr "mismatch: $message"; exit 1
}

# A .param of the tester's constants.
proc tester {name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" [read_file benches/tester.inc] -> value]} {
        puts stderr "mismatch: no .param $name in benches/tester.inc"; exit 2
    }
    return $value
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

# The corner's models with mismatch, as every deck opens.
proc models {} {
    global models mos pass dio
    return ".lib $models/cornerMOSlv.lib mos_${mos}_mismatch
.lib $models/cornerMOShv.lib mos_${mos}_mismatch
.lib $models/cornerHBT.lib hbt_${pass}_mismatch
.lib $models/cornerCAP.lib cap_${pass}_mismatch
.lib $models/cornerRES.lib res_${pass}_mismatch
.lib $models/cornerDIO.lib dio_$dio
"
}

# ---- TC deck -------------------------------------------------------------------

# One op at temperature AT, printed as a record: @rec TAG CODE, the values, @end.
# With VDD given, code (a number or an ngspice $variable) and vdd are altered
# first, and the circuit reset; without, the op starts from the last one.
proc probe {tag code at {vdd {}}} {
    set lines {}
    if {$vdd ne {}} {
        lappend lines "alterparam code=$code" "alterparam vdd=$vdd" "reset" \
            "save v(VREF) v(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)"
    }
    lappend lines "option temp=$at" "op" \
        "let vr = v(VREF)" "let vd = v(VDD)" "let ic = i(v.xd.vcore)" \
        "let isu = i(v.xd.vsu)" "let isp = i(v.xd.vsp)" \
        "echo @rec $tag $code" "print vr vd ic isu isp" "echo @end"
    return "[join $lines \n]\n"
}

# The sample at the nominal code at the corner, trimmed at 27 C and 1.2 V, read
# at the trimmed code over temperature at the corner's supply, and read again.
proc tc_deck {name s} {
    global temp vdd code trim_temp trim_vdd tc_temps target
    set t [format %.9g $target]
    set deck "* $name, seed $s: trim at $trim_temp C, TC at $vdd V
[models].option seed=$s reltol=1e-5 method=gear
.temp $temp
.param vdd=$vdd code=$code
.include cells.spice
.include [pwd]/cells/vref.spice
.include [pwd]/benches/hints.inc
VDD VDD 0  {vdd}
* trim bits of the code
Et0 t0  0  VDD 0 {floor(code/1)-2*floor(code/2)}
Et1 t1  0  VDD 0 {floor(code/2)-2*floor(code/4)}
Et2 t2  0  VDD 0 {floor(code/4)-2*floor(code/8)}
Et3 t3  0  VDD 0 {floor(code/8)-2*floor(code/16)}
Et4 t4  0  VDD 0 {floor(code/16)-2*floor(code/32)}
xd  VDD 0  VREF TP t0 t1 t2 t3 t4 0 0 0 0 0 vref
CTP TP  0  10p
.control
set numdgt=10
"
    append deck "* ---- nominal code at the corner\n" [probe first $code $temp $vdd]
    append deck "* ---- binary search at $trim_temp C, $trim_vdd V, MSB first\n"
    append deck "set code = 0\nset bit = 16\nrepeat 5\nlet t = \$code + \$bit\nset try = \"\$&t\"\n"
    append deck [probe search {$try} $trim_temp $trim_vdd]
    append deck "if vr <= $t\nset code = \$try\nend\nlet b = \$bit / 2\nset bit = \"\$&b\"\nend\n"
    append deck "* ---- the two codes that bracket the target, the nearer kept\n"
    append deck [probe lo {$code} $trim_temp $trim_vdd]
    append deck "let d = abs(vr - $t)\nset dlo = \"\$&d\"\nset final = \$code\n"
    append deck "if \$code < 31\nlet h = \$code + 1\nset up = \"\$&h\"\n"
    append deck [probe hi {$up} $trim_temp $trim_vdd]
    append deck "let d = abs(vr - $t)\nif d < \$dlo\nset final = \$up\nend\nend\n"
    append deck "* ---- trimmed code at the corner's supply, test mode off\n"
    set fresh $vdd
    foreach at $tc_temps {
        append deck [probe tc {$final} $at $fresh]
        set fresh {}
    }
    append deck "* ---- nominal code at the corner, again\n" [probe last $code $temp $vdd]
    return "$deck.endc\n.end\n"
}

# Lines of an ngspice log that void its results (the sign-off tool's list, and a missing vector).
set error_re {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|is not available|no such vector}

# Records of a TC log: dicts with tag, code, temp (the analysis temperature) and values.
proc records {log where} {
    global error_re
    set found {}
    set rec {}
    set at {}
    foreach line [split $log \n] {
        if {[regexp $error_re $line]} {fail "$where: [string trim $line]"}
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> at]} {continue}
        if {[regexp {^@rec (\S+) (\S+)$} $line -> tag c]} {
            if {$rec ne {}} {fail "$where: record [dict get $rec tag] has no end"}
            if {![string is double -strict $c] || $at eq {}} {fail "$where: unreadable record '$line'"}
            set rec [dict create tag $tag code [expr {int(round($c))}] temp $at]
        } elseif {$line eq "@end"} {
            if {$rec eq {}} {fail "$where: an end without a record"}
            foreach v {vr vd ic isu isp} {
                if {![dict exists $rec $v]} {fail "$where: record [dict get $rec tag] at code [dict get $rec code] printed no $v"}
            }
            lappend found $rec
            set rec {}
        } elseif {$rec ne {}} {
            if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> v x] || ![string is double -strict $x]} {
                fail "$where: unreadable line '$line' in record [dict get $rec tag]"
            }
            dict set rec $v $x
        }
    }
    if {$rec ne {}} {fail "$where: record [dict get $rec tag] has no end"}
    return $found
}

# Stop unless a record is in the working state at the temperature and supply asked.
proc check {rec at supply where} {
    set what "$where, [dict get $rec tag] at code [dict get $rec code], [dict get $rec temp] C"
    if {abs([dict get $rec temp] - $at) > 1e-6} {fail "$what: not at $at C"}
    if {abs([dict get $rec vd] - $supply) > 1e-9} {fail "$what: VDD [dict get $rec vd] V, not $supply V"}
    dict with rec {
        if {!($vr > 0.5 && $vr < 0.7 && $ic >= 0.3e-6 && abs($isu) < 10e-9 && abs($isp) < 10e-9)} {
            fail "$what is not in the working state: VREF $vr V, core $ic A, start-up $isu A and $isp A"
        }
    }
}

# A sample's trimmed code and TC from its log, every step checked against the plan.
proc tc_sample {log where untrimmed} {
    global temp vdd code trim_temp trim_vdd tc_temps tc_span target same_tol
    set recs [records $log $where]
    set by {}
    foreach rec $recs {dict lappend by [dict get $rec tag] $rec}
    # nominal code at the corner: the untrimmed run's draw, first and last
    foreach tag {first last} {
        if {[llength [getd $by $tag]] != 1} {fail "$where: no single $tag record"}
        set rec [lindex [dict get $by $tag] 0]
        check $rec $temp $vdd $where
        if {[dict get $rec code] != $code} {fail "$where: $tag record at code [dict get $rec code]"}
        if {abs([dict get $rec vr] - $untrimmed) > $same_tol} {
            fail "$where: VREF [dict get $rec vr] V at the nominal code ($tag), the untrimmed run's $untrimmed V: not the same draw"
        }
    }
    # the search as planned, then the bracket
    set search [getd $by search]
    if {[llength $search] != 5} {fail "$where: [llength $search] search probes, not 5"}
    set c 0
    foreach bit {16 8 4 2 1} rec $search {
        check $rec $trim_temp $trim_vdd $where
        if {[dict get $rec code] != $c + $bit} {fail "$where: search probe at code [dict get $rec code], not [expr {$c + $bit}]"}
        if {[dict get $rec vr] <= $target} {incr c $bit}
    }
    set bracket [concat [getd $by lo] [getd $by hi]]
    if {[llength $bracket] != ($c < 31 ? 2 : 1)} {fail "$where: [llength $bracket] bracket probes"}
    if {[dict get [lindex $bracket 0] code] != $c} {fail "$where: bracket from code [dict get [lindex $bracket 0] code], not $c"}
    foreach rec $bracket {check $rec $trim_temp $trim_vdd $where}
    # every probe at 27 C: VREF rises with the code, the kept code is the nearest
    set probes [concat $search $bracket]
    set vat {}
    foreach rec $probes {
        set k [dict get $rec code]
        if {[dict exists $vat $k] && abs([dict get $vat $k] - [dict get $rec vr]) > $same_tol} {
            fail "$where: code $k read twice, [dict get $vat $k] V and [dict get $rec vr] V"
        }
        dict set vat $k [dict get $rec vr]
    }
    set prev {}
    foreach k [lsort -integer [dict keys $vat]] {
        if {$prev ne {} && [dict get $vat $k] <= $prev} {fail "$where: VREF does not rise with the code at code $k"}
        set prev [dict get $vat $k]
    }
    set best {}
    dict for {k v} $vat {
        if {$best eq {} || abs($v - $target) < abs([dict get $vat $best] - $target)} {set best $k}
    }
    # TC points at the kept code
    set points [getd $by tc]
    if {[llength $points] != [llength $tc_temps]} {fail "$where: [llength $points] TC points, not [llength $tc_temps]"}
    set trimmed [dict get [lindex $points 0] code]
    if {$trimmed != $best} {
        # ngspice compares the distances to ten digits; only a tie may part the two
        if {abs(abs([dict get $vat $trimmed] - $target) - abs([dict get $vat $best] - $target)) > 1e-9} {
            fail "$where: the run kept code $trimmed, the nearest is $best"
        }
    }
    set v {}
    foreach rec $points at $tc_temps {
        check $rec $at $vdd $where
        if {[dict get $rec code] != $trimmed} {fail "$where: TC point at $at C at code [dict get $rec code], not $trimmed"}
        dict set v $at [dict get $rec vr]
    }
    set values [dict values $v]
    set tc [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ([dict get $v 27] * $tc_span) * 1e6}]
    return [dict create code $trimmed tc $tc v27 [dict get $v 27] cold [dict get $v -20] hot [dict get $v 120] \
                trim [dict get $vat $trimmed]]
}

proc stats {xs} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set var 0.0
    foreach x $xs {set var [expr {$var + ($x - $mean) ** 2}]}
    return [list $mean [expr {$n > 1 ? sqrt($var / ($n - 1)) : 0.0}]]
}

# ---- Main ----------------------------------------------------------------------

cd [file join [file dirname [info script]] ..]
set corner typ
set samples 30
set tc 0
set jobs 3
set names {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --corner  {set corner [lindex $argv [incr i]]}
        --samples {set samples [lindex $argv [incr i]]}
        --jobs    {set jobs [lindex $argv [incr i]]}
        --tc      {set tc 1}
        default   {lappend names $a}
    }
}
if {![dict exists $corners $corner] || ![llength $names] || ![string is integer -strict $samples] || $samples < 2
        || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh scripts/mismatch.tcl \[--corner typ|slow_cold|fast_hot\] \[--samples N\] \[--tc\] \[--jobs 3\] GROUP ..."
    exit 2
}
lassign [dict get $corners $corner] mos pass dio temp vdd
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set code [tester code_nominal]
set target [tester trim_target]
if {![string is integer -strict $code] || ![string is double -strict $target]} {
    puts stderr "mismatch: code_nominal $code or trim_target $target in benches/tester.inc is not a number"; exit 2
}
set bits [lmap k {0 1 2 3 4} {expr {($code >> $k) & 1 ? "VDD" : "0"}}]
set tc_temps {27}
for {set t -20} {$t <= 120} {incr t 10} {lappend tc_temps $t}
foreach name $names {
    if {![dict exists $groups $name]} {puts stderr "mismatch: no group $name"; exit 2}
}
foreach name $names {
    set dir [file join build mismatch $corner $name]
    file delete -force $dir
    file mkdir $dir
    write_file $dir/cells.spice [cells_for [dict get $groups $name]]
    write_file $dir/.spiceinit "[join [lmap m {psp103 psp103_nqs r3_cmc mosvar} {set m "osdi $osdi/$m.osdi"}] \n]\nset num_threads=1\noptran 1 1 1 100n 200u 0\n"
    for {set s 1} {$s <= $samples} {incr s} {
        write_file $dir/s$s.sp "* $name, seed $s
[models].option seed=$s reltol=1e-5 method=gear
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
        if {$tc} {write_file $dir/tc$s.sp [tc_deck $name $s]}
    }
    exec sh -c "cd $dir && ls *.sp | xargs -P $jobs -I{} sh -c 'ngspice -b {} > {}.log 2>&1'"
    set v {}; set ic {}; set untrimmed {}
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
        dict set untrimmed $s $x
    }
    set n [llength $v]
    lassign [stats $v] mean sigma
    puts [format "%-8s %-9s n=%d  VREF mean %.2f mV  sigma %.2f mV  range %.1f..%.1f mV  core %.2f uA" \
              $name $corner $n $mean $sigma [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v] \
              [expr {[tcl::mathop::+ {*}$ic] / $n}]]
    if {!$tc} continue
    set tcs {}; set codes {}
    set csv "seed,code,vref_trim_mv,vref_27_mv,vref_cold_mv,vref_hot_mv,tc_ppm\n"
    for {set s 1} {$s <= $samples} {incr s} {
        set log [read_file $dir/tc$s.sp.log]
        set r [tc_sample $log "$name seed $s (see $dir/tc$s.sp.log)" [dict get $untrimmed $s]]
        set fb [regexp -all {Transient op started} $log]
        if {$fb} {puts stderr "note: $name seed $s: $fb TC-run op(s) from the transient fallback"}
        lappend tcs [dict get $r tc]; lappend codes [dict get $r code]
        append csv [join [list $s [dict get $r code] {*}[lmap k {trim v27 cold hot} {format %.4f [expr {1e3 * [dict get $r $k]}]}] \
                              [format %.3f [dict get $r tc]]] ,] \n
    }
    write_file $dir/tc.csv $csv
    lassign [stats $tcs] mean sigma
    set over [llength [lmap x $tcs {if {$x <= $tc_limit} continue; set x}]]
    puts [format "%-8s %-9s n=%d  TC mean %.1f ppm/C  sigma %.1f ppm/C  worst %.1f ppm/C  over %g: %d  codes %d..%d" \
              $name $corner $n $mean $sigma [tcl::mathfunc::max {*}$tcs] $tc_limit $over \
              [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]]
}
