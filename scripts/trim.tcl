#!/usr/bin/env tclsh
# murex-vref: the production trim procedure, in simulation.
#
# The tester powers the macro at 27 C and 1.2 V, reads the nodes of the test mux, and finds the
# 5-bit code by a binary search on VREF read through the mux (en5 on, pin TP): MSB first, a probe
# that reads at or below the trim target keeps its bit, and the last step picks the nearer of the
# two codes that bracket the target. VREF rises with the code (each segment widens M5 and raises
# V3). The search takes at most six codes. The tester then burns the fuse word code ^ NOMINAL,
# since at power-up the override is off and the test port gives trim = trim_in ^ NOMINAL, and
# reads VREF again with test mode off. Before each read the tester waits t_wait (the tester's
# constants); the .op search states that wait and does not simulate it.
#
# The whole search is one ngspice run: alterparam, reset and op for each probe, so a mismatch
# sample holds from the first probe to the last. Every operating point is checked for the working
# state (VREF 0.5 to 0.7 V, core current at least 0.3 uA, start-up under 10 nA); a failed point,
# an ngspice error or a search that did not go as planned stops the procedure with a non-zero exit.
#
#   tclsh scripts/trim.tcl --corner typ     (typ, slow_cold or fast_hot; the make trim entry)
#
# Under the sign-off tool ($SIGNOFF_HEADER set) it takes the tool's models and cells; otherwise it
# writes its own header for the named corner. The command benches trim, tc and target source this
# file for the same procedure.

namespace eval ::trim {
    # Trim target, V: the output at which the typical schematic has zero slope at 27 C. The
    # target bench's figure sets it (608.32 mV: signoff sim ... target --corner typ, run of
    # 2026-12-25 on the cells of that day); it is fixed here once, so one 27 C trim sets level
    # and slope.
    variable target 0.6069

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable temp 27.0   ;# C, the tester's trim temperature
    variable vdd 1.2     ;# V, the tester's trim supply

    # Working state (Design condition 8): every operating point must hold it.
    variable vref_min 0.5
    variable vref_max 0.7
    variable icore_min 0.3e-6
    variable istart_max 10e-9

    # Test-mux sources, en1..en5, as the tester reads them.
    variable sources {v3p v3n mid vbe vref}

}

# ---- The project's constants, read where they are defined -----------------------------------

# NOMINAL, the trim code of blank fuses, from the test port's RTL.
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
    return $value
}

# A .param of the tester's constants (c_tester, t_wait), as written there.
proc ::trim::tester {name} {
    variable root
    set text [read_file [file join $root benches tester.inc]]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no .param $name in benches/tester.inc"
    }
    return $value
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

# ---- Models and cells ------------------------------------------------------------------------

# Where to simulate: the tool's header, cells and folder, or our own for a named corner.
proc ::trim::setup {corner} {
    global env
    variable root; variable temp; variable vdd
    if {[info exists env(SIGNOFF_HEADER)]} {
        foreach name {HEADER NETLIST DIR} {
            if {![info exists env(SIGNOFF_$name)]} {error "SIGNOFF_HEADER is set but SIGNOFF_$name is not"}
        }
        set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
        return [dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
                    dir $env(SIGNOFF_DIR) corner $corner]
    }
    set dir [file join $root build trim $corner]
    file mkdir $dir
    set header [file join $dir header.spice]
    write_file $header [corner_header $corner $temp $vdd]
    set netlist [file join $dir cells.spice]
    write_file $netlist [cells_text]
    # ngspice finds the kit's start-up file (OSDI models, search path) beside the deck.
    file copy -force [file join [pdk] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set env(PDK) ihp-sg13g2
    return [dict create header $header netlist $netlist dir $dir corner $corner]
}

proc ::trim::pdk {} {
    global env
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {error "no IHP SG13G2 kit under $env(PDK_ROOT)"}
    return $kit
}

# Model lines for a corner, as the sign-off tool writes them, with its spice options.
proc ::trim::corner_header {corner temp vdd} {
    set corners [corners]
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner': one of [join [dict keys $corners] {, }]"
    }
    dict with corners $corner {}
    set models [file join [pdk] libs.tech ngspice models]
    set dio [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]
    set lines [list "* $corner: models, at the tester's temperature and supply, for a run outside the sign-off tool"]
    foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_$res CAP cap_$cap \
                                HBT hbt_$hbt DIO $dio] {
        lappend lines ".lib [file join $models corner$file.lib] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1 [spice_options]" ".temp $temp" ".param vdd=$vdd"
    return "[join $lines \n]\n"
}

# The process corners of the specification's sign-off limits: name -> process res cap hbt.
proc ::trim::corners {} {
    variable root
    set found {}
    set entry {}
    foreach line [split [read_file [file join $root signoff murex-vref.limits.toml]] \n] {
        if {[regexp {^\s*\[} $line]} {
            if {[dict exists $entry name]} {dict set found [dict get $entry name] [dict remove $entry name]}
            set entry {}
            if {[regexp {^\s*\[\[corner\]\]} $line]} {set entry [dict create process tt res typ cap typ hbt typ]}
        } elseif {$entry ne {} && [regexp {^\s*(name|process|res|cap|hbt)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set entry $key $value
        }
    }
    if {[dict exists $entry name]} {dict set found [dict get $entry name] [dict remove $entry name]}
    if {![dict size $found]} {error "no \[\[corner\]\] in signoff/murex-vref.limits.toml"}
    return $found
}

# The [spice] options and the leaf cells of the sign-off configuration, so that a run outside the
# tool simulates what sign-off simulates.
proc ::trim::config {} {
    variable root
    return [read_file [file join $root signoff murex-vref.toml]]
}

proc ::trim::spice_options {} {
    if {[regexp -line {^options\s*=\s*"([^"]*)"} [config] -> options]} {return $options}
    return ""
}

proc ::trim::spice_init {} {
    if {[regexp {(?n)^init\s*=\s*\[([^\]]*)\]} [config] -> list]} {
        return [lmap {all one} [regexp -all -inline {"([^"]*)"} $list] {set one}]
    }
    return {}
}

proc ::trim::cells_text {} {
    variable root
    set config [config]
    if {![regexp -line {^cells\s*=\s*\[([^\]]*)\]} $config -> list]} {
        error "no \[library\] cells in signoff/murex-vref.toml"
    }
    set text ""
    foreach cell [regexp -all -inline {[A-Za-z_]\w*} $list] {
        append text [read_file [file join $root cells $cell.spice]]
    }
    return $text
}

# ---- The deck -------------------------------------------------------------------------------

# The macro on the tester: trim bits from the code, mux enables, the tester's load on TP.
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
* code: the trim code at the core's t0..t4 (the override's, or the fuses' ^ NOMINAL)
.param code=@NOMINAL@ en1v=0 en2v=0 en3v=0 en4v=0 en5v=0
VDD VDD 0 {vdd}
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Ve1 en1 0 {vdd*en1v}
Ve2 en2 0 {vdd*en2v}
Ve3 en3 0 {vdd*en3v}
Ve4 en4 0 {vdd*en4v}
Ve5 en5 0 {vdd*en5v}
xd VDD 0 VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5 vref
* the tester's pin load
CTP TP 0 {c_tester}
}]
}

# Control lines that start every run: one thread, full digits, the tester's supply.
proc ::trim::control_start {where} {
    variable vdd
    set lines [list ".control" "set num_threads=1" "set numdgt=10" "set wr_singlescale" "set wr_vecnames"]
    # The configuration's start-up lines, which the tool also puts in its .spiceinit: the same
    # settings under the tool, under a stand-in and outside. A failed operating point must not
    # become ngspice's default 10 us transient from zero, which can read a half-started reference
    # (Design condition 8): the fallback is long unless the configuration sets it.
    set init [spice_init]
    if {![llength [lsearch -all -regexp $init {^optran\M}]]} {lappend init "optran 1 1 1 100n 200u 0"}
    foreach line $init {lappend lines $line}
    lappend lines "alterparam vdd=$vdd"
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
    variable target
    set t [format %.9g $target]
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

# ---- Running ngspice ------------------------------------------------------------------------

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
    variable target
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

# ---- make trim ------------------------------------------------------------------------------

proc ::trim::main {argv} {
    variable target; variable temp; variable vdd
    set corner typ
    foreach {key value} $argv {
        switch -- $key {
            --corner {set corner $value}
            default {error "usage: tclsh scripts/trim.tcl --corner typ|slow_cold|fast_hot"}
        }
    }
    if {[llength $argv] % 2} {error "usage: tclsh scripts/trim.tcl --corner typ|slow_cold|fast_hot"}
    if {![info exists ::env(SIGNOFF_HEADER)] && ![dict exists [corners] $corner]} {
        error "unknown corner '$corner': one of [join [dict keys [corners]] {, }]"
    }
    set where [setup $corner]
    set wait [tester t_wait]
    set deck [circuit $where "murex-vref trim at $corner"]
    append deck [control_start $where] [control_search 1]
    set out [outcome [records [simulate $where trim $deck]]]
    set nominal [dict get $out nominal]
    puts "trim at [dict get $where corner], $temp C and $vdd V; target [mv $target] mV"
    puts "the tester waits t_wait $wait after each change of mux source or code, before it reads TP"
    puts "nodes through the mux at the power-up code $nominal (blank fuses), in mV:"
    foreach source $::trim::sources {
        puts [format "  %-4s %s" $source [mv [dict get $out nodes $source]]]
    }
    puts [format "  V3 = v3p - v3n = %s" [mv [expr {[dict get $out nodes v3p] - [dict get $out nodes v3n]}]]]
    puts "search, VREF through the mux (en5), in mV:"
    foreach rec [dict get $out probes] {
        puts [format "  code %2d  %s  %s" [dict get $rec code] [mv [dict get $rec tp]] \
                  [expr {[dict get $rec tp] <= $target ? "at or below" : "above"}]]
    }
    set code [dict get $out code]
    set fuse [dict get $out fuse]
    puts "code = $code"
    puts "fuse = $fuse"
    puts "burn fuse word [bits $fuse] (code [bits $code] ^ NOMINAL [bits $nominal])"
    puts "vref_trimmed_mv = [mv [dict get $out vref]]"
    puts "err_mv = [format %.3f [expr {1e3 * abs([dict get $out vref] - $target)}]]"
    puts "run folder: [dict get $where dir]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::trim::main $::argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
