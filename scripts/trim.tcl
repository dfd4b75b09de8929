#------------------------------------------------------------------------------
# trim.tcl - production trim procedure of murex-vref
#------------------------------------------------------------------------------
# The tester powers the part at 27 C and 1.2 V, reads the five mux sources, and
# finds the code by a binary search on VREF through the mux (en5, pin TP): MSB
# first, a probe at or below the trim target keeps its bit, and the last step
# takes the nearer of the two codes that bracket the target (six probes at
# most). It burns the fuse word code ^ NOMINAL (at power-up the override is off
# and trim = trim_in ^ NOMINAL) and reads VREF again with test mode off. Before
# each read it waits t_wait; the .op search states that wait.
#
# The search is one ngspice run (alterparam, reset, op a probe), so a mismatch
# sample holds throughout. Every point must be in the working state (VREF 0.5
# to 0.7 V, core current >= 0.3 uA, start-up under 10 nA), or the run stops.
#
# A library of the command benches trim, tc and target, which run under
# signoff: models, corner, sample and cells come from $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; `make trim` is `signoff sim ... trim`.

# ---- Constants ---------------------------------------------------------------

namespace eval ::trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable temp       27.0    ;# C, trim temperature
    variable vdd        1.2     ;# V, trim supply

    # working state (Design condition 8)
    variable vref_min   0.5
    variable vref_max   0.7
    variable icore_min  0.3e-6
    variable istart_max 10e-9

    # mux sources, en1..en5
    variable sources {v3p v3n mid vbe vref}
}

proc ::trim::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc ::trim::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A .param of the tester's constants, as written there.
proc ::trim::tester {name} {
    variable root
    set text [read_file [file join $root benches tester.inc]]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no .param $name in benches/tester.inc"
    }
    return $value
}

# NOMINAL of the test port's RTL, which must equal the tester's code_nominal.
proc ::trim::nominal {} {
    variable root
    set text [read_file [file join $root rtl testport.sv]]
    if {![regexp {localparam\s+logic\s*\[4:0\]\s*NOMINAL\s*=\s*(\d+)'([bdhBDH])([0-9a-fA-F_]+)} \
            $text -> width base digits]} {
        error "no NOMINAL localparam in rtl/testport.sv"
    }
    set digits [string map {_ {}} $digits]
    switch -nocase $base {
        b {set value 0; foreach d [split $digits {}] {set value [expr {2 * $value + $d}]}}
        d {set value [scan $digits %d]}
        h {set value [scan $digits %x]}
    }
    if {$width != 5 || $value < 0 || $value > 31} {error "NOMINAL in rtl/testport.sv is not a 5-bit code"}
    set deck [tester code_nominal]
    if {![string is integer -strict $deck] || $deck != $value} {
        error "code_nominal $deck in benches/tester.inc differs from NOMINAL $value of rtl/testport.sv"
    }
    return $value
}

# Trim target, V: the one constant, in the tester's constants.
proc ::trim::target {} {
    set value [tester trim_target]
    if {![string is double -strict $value]} {error "trim_target '$value' in benches/tester.inc is not a number"}
    return $value
}

# Where the tool runs the bench: header, cells, run folder, corner.
proc ::trim::setup {} {
    global env
    foreach name {HEADER NETLIST DIR} {
        if {![info exists env(SIGNOFF_$name)]} {error "run under signoff: SIGNOFF_$name is not set"}
    }
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
    return [dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
                dir $env(SIGNOFF_DIR) corner $corner]
}

# ---- Deck --------------------------------------------------------------------

# The macro on the tester: trim bits from the code, mux enables, the tester's
# load on TP, and the pin's state with test mode off: floating (tph 0), or
# held at 0 V (tph 1, tpv 0) or at VDD (tph 1, tpv 1) through 1 ohm.
proc ::trim::circuit {where title} {
    variable root
    set header [dict get $where header]
    set netlist [dict get $where netlist]
    set nominal [nominal]
    return [string map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @NOMINAL@ $nominal] {* @TITLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/vref.spice
.include @ROOT@/benches/tester.inc
.include @ROOT@/benches/hints.inc
* code at t0..t4 (override, or fuses ^ NOMINAL)
.param code=@NOMINAL@ en1v=0 en2v=0 en3v=0 en4v=0 en5v=0 tph=0 tpv=0
VDD   VDD  0    {vdd}
Et0   t0   0    VDD 0 {floor(code/1)-2*floor(code/2)}
Et1   t1   0    VDD 0 {floor(code/2)-2*floor(code/4)}
Et2   t2   0    VDD 0 {floor(code/4)-2*floor(code/8)}
Et3   t3   0    VDD 0 {floor(code/8)-2*floor(code/16)}
Et4   t4   0    VDD 0 {floor(code/16)-2*floor(code/32)}
Ee1   en1  0    VDD 0 {en1v}
Ee2   en2  0    VDD 0 {en2v}
Ee3   en3  0    VDD 0 {en3v}
Ee4   en4  0    VDD 0 {en4v}
Ee5   en5  0    VDD 0 {en5v}
xd    VDD  0    VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5 vref
* tester load and pin state
CTP   TP   0    {c_tester}
VTPH  tpd  0    {vdd*tpv}
RTPH  TP   tpd  {tph > 0.5 ? 1 : 1e15}
}]
}

# Control lines that start every run (the tool's start-up file sets the
# thread count and the operating-point fallback).
proc ::trim::control_start {where} {
    variable vdd
    set lines [list ".control" "set numdgt=10" "set wr_singlescale" "set wr_vecnames" "alterparam vdd=$vdd"]
    return "[join $lines \n]\n"
}

# One operating point at a code (a number or an ngspice $variable) with the mux source en
# (0 for test mode off, 1..5), printed as a record: @rec TAG CODE, the values, @end. By default
# at the trim temperature after a reset (which alterparam needs); with fresh 0 the circuit is
# kept, so the point starts from the last one (only the temperature may then change).
proc ::trim::probe {tag code en {at {}} {fresh 1}} {
    variable temp
    if {$at eq {}} {set at $temp}
    set lines {}
    if {$fresh} {
        lappend lines "alterparam code=$code"
        foreach k {1 2 3 4 5} {lappend lines "alterparam en${k}v=[expr {$k == $en}]"}
        lappend lines "reset" "save v(VREF) v(TP) v(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp)"
    }
    lappend lines "option temp=$at" "op" \
        "let tp = v(TP)" "let vr = v(VREF)" "let vd = v(VDD)" "let ic = i(v.xd.vcore)" \
        "let isu = i(v.xd.vsu)" "let isp = i(v.xd.vsp)" \
        "echo @rec $tag $code en $en" "print tp vr vd ic isu isp" "echo @end"
    return "[join $lines \n]\n"
}

# The production procedure: optional reads of the five mux sources at the power-up code
# (blank fuses give NOMINAL), the binary search through the mux, the written code read back with
# test mode off. It leaves the written code in the ngspice variable $final.
proc ::trim::control_search {{nodes 0}} {
    set t [format %.9g [target]]
    set text ""
    if {$nodes} {
        set nominal [nominal]
        foreach k {1 2 3 4 5} {append text [probe node $nominal $k]}
    }
    append text "* binary search on VREF through the mux, MSB first\n"
    append text "set code = 0\nset bit = 16\nset acc = 0\nset rej = 0\nset dlo = 0\nset dhi = 0\n"
    append text "repeat 5\nlet t = \$code + \$bit\nset try = \"\$&t\"\n"
    append text [probe search {$try} 5]
    append text [string map [list @T@ $t] {if tp <= @T@
set code = $try
set acc = 1
let d = (@T@ - tp)*1e3
set dlo = "$&d"
else
set rej = 1
let d = (tp - @T@)*1e3
set dhi = "$&d"
end
let b = $bit / 2
set bit = "$&b"
end
}]
    append text "* every probe read above the target: code 0 is the sixth and last\n"
    append text "if \$acc = 0\n"
    append text [probe search 0 5]
    append text "let d = ($t - tp)*1e3\nset dlo = \"\$&d\"\nend\n"
    append text "* the nearer of code and code + 1 (distances in mV)\n"
    append text "set final = \$code\nif \$rej = 1\nif \$dhi < \$dlo\nlet f = \$code + 1\nset final = \"\$&f\"\nend\nend\n"
    append text "* the written code, test mode off\n"
    append text [probe written {$final} 0]
    return $text
}

# ---- Running ngspice ---------------------------------------------------------

# Lines of an ngspice log that void its results (the sign-off tool's list, and a missing vector).
variable ::trim::error_re {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|is not available|no such vector}

# Write the deck, run ngspice once in the run folder, and return its output; any error stops.
proc ::trim::simulate {where name deck} {
    variable error_re
    set dir [dict get $where dir]
    set path [file join $dir $name.sp]
    write_file $path "$deck.endc\n.end\n"
    set out [file join $dir $name.log]
    set err [file join $dir $name.err]
    set status [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>"$4"} \
                           sh $dir $path $out $err} message]
    set log [read_file $out]
    set text "$log\n[read_file $err]"
    foreach line [split $text \n] {
        if {[regexp $error_re $line]} {error "ngspice failed in $name: [string trim $line] (see $path, .log, .err)"}
    }
    if {$status} {error "ngspice failed in $name: $message (see $out)"}
    set fallback [regexp -all {Transient op started} $text]
    if {$fallback} {
        puts stderr "note: $fallback operating point(s) of $name came from ngspice's transient fallback, each checked for the working state"
    }
    return $log
}

# Records of a log: a list of dicts with tag, code, en, temp (the analysis temperature) and values.
proc ::trim::records {log} {
    set found {}
    set rec {}
    set temp {}
    foreach line [split $log \n] {
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> t]} {set temp $t}
        if {[regexp {@rec (\S+) (\S+) en (\d)} $line -> tag code en]} {
            set rec [dict create tag $tag code [expr {int(round($code))}] en $en temp $temp]
        } elseif {[regexp {@end} $line]} {
            if {$rec ne {}} {lappend found $rec}
            set rec {}
        } elseif {$rec ne {} && [regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {error "probe [dict get $rec tag] reads $name = $value"}
            dict set rec $name $value
        }
    }
    return $found
}

# Stop unless a record shows the working state at the trim's temperature and supply.
proc ::trim::check {rec {want_temp {}} {want_vdd {}}} {
    variable vref_min; variable vref_max; variable icore_min; variable istart_max
    variable temp; variable vdd
    if {$want_temp eq {}} {set want_temp $temp}
    if {$want_vdd eq {}} {set want_vdd $vdd}
    foreach name {vr vd ic isu isp} {
        if {![dict exists $rec $name]} {error "probe [dict get $rec tag] at code [dict get $rec code] printed no $name"}
    }
    set what "probe [dict get $rec tag] at code [dict get $rec code]"
    if {abs([dict get $rec temp] - $want_temp) > 1e-6} {error "$what ran at [dict get $rec temp] C, not $want_temp C"}
    if {abs([dict get $rec vd] - $want_vdd) > 1e-9} {error "$what ran at VDD [dict get $rec vd] V, not $want_vdd V"}
    state $what [dict get $rec vr] [dict get $rec ic] [dict get $rec isu] [dict get $rec isp]
}

proc ::trim::state {what vr ic isu isp} {
    variable vref_min; variable vref_max; variable icore_min; variable istart_max
    if {!($vr > $vref_min && $vr < $vref_max && $ic >= $icore_min && abs($isu) < $istart_max && abs($isp) < $istart_max)} {
        error [format "%s is not in the working state: VREF %.4f V, core %.3g A, start-up %.3g A and %.3g A" \
                   $what $vr $ic $isu $isp]
    }
}

# The outcome of the procedure from its records, after checking every point and the search
# itself against its plan: dict with code, fuse, vref (written, test mode off), probes, nodes.
proc ::trim::outcome {recs} {
    set target [target]
    set nominal [nominal]
    set search {}
    set nodes {}
    set written {}
    foreach rec $recs {
        switch [dict get $rec tag] {
            search  {check $rec; lappend search $rec}
            node    {check $rec; dict set nodes [lindex $::trim::sources [expr {[dict get $rec en] - 1}]] [dict get $rec tp]}
            written {check $rec; set written $rec}
        }
    }
    if {$written eq {}} {error "the run printed no read-back of the written code"}
    # The search as planned: MSB first, a probe at or below the target keeps its bit.
    set code 0
    set i 0
    set lo {}
    set hi {}
    foreach bit {16 8 4 2 1} {
        set try [expr {$code + $bit}]
        set rec [lindex $search $i]
        incr i
        if {$rec eq {} || [dict get $rec code] != $try} {error "search probe $i is not code $try"}
        if {[dict get $rec en] != 5} {error "search probe $i did not read through the mux"}
        if {[dict get $rec tp] <= $target} {set code $try; set lo [dict get $rec tp]} else {set hi [dict get $rec tp]}
    }
    if {$lo eq {}} {
        set rec [lindex $search $i]
        incr i
        if {$rec eq {} || [dict get $rec code] != 0} {error "search probe $i is not code 0"}
        set lo [dict get $rec tp]
    }
    if {[llength $search] != $i} {error "the search took [llength $search] probes, not $i"}
    set final $code
    if {$hi ne {} && $hi - $target < $target - $lo} {set final [expr {$code + 1}]}
    set got [dict get $written code]
    if {$got != $final} {
        # ngspice compares distances kept to six digits; only a tie may part the two.
        if {abs(($hi - $target) - ($target - $lo)) > 2e-6} {error "the run wrote code $got, the search gives $final"}
    }
    set fuse [expr {$got ^ $nominal}]
    if {($fuse ^ $nominal) != $got} {error "fuse word $fuse does not give code $got"}
    # Monotonic VREF in code is what the search relies on; a probe that breaks it is reported.
    foreach a $search {
        foreach b $search {
            if {[dict get $a code] < [dict get $b code] && [dict get $a tp] > [dict get $b tp]} {
                error "VREF falls from code [dict get $a code] to [dict get $b code]: the search does not hold"
            }
        }
    }
    return [dict create code $got fuse $fuse vref [dict get $written vr] probes $search nodes $nodes \
                nominal $nominal written $written]
}

proc ::trim::bits {value} {
    set s ""
    for {set k 4} {$k >= 0} {incr k -1} {append s [expr {($value >> $k) & 1}]}
    return $s
}

proc ::trim::mv {volts} {return [format %.3f [expr {1e3 * $volts}]]}
