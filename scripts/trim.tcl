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
# The trim bench runs the same procedure as one transient through the test
# port (section "Through the test port"); tc and target keep the .op search.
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

# One probe's decision on the read in vector READ: at or below the target
# keeps the bit; dlo and dhi keep the last distances below and above, in mV.
proc ::trim::decide {read} {
    set t [format %.9g [target]]
    return [string map [list @T@ $t @R@ $read] {if @R@ <= @T@
set code = $try
set acc = 1
let d = (@T@ - @R@)*1e3
set dlo = "$&d"
else
set rej = 1
let d = (@R@ - @T@)*1e3
set dhi = "$&d"
end
}]
}

# The last step: the nearer of code and code + 1 (distances in mV) as $final.
proc ::trim::nearer {} {
    return "set final = \$code\nif \$rej = 1\nif \$dhi < \$dlo\nlet f = \$code + 1\nset final = \"\$&f\"\nend\nend\n"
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
    append text [probe search {$try} 5] [decide tp]
    append text {let b = $bit / 2
set bit = "$&b"
end
}
    append text "* every probe read above the target: code 0 is the sixth and last\n"
    append text "if \$acc = 0\n"
    append text [probe search 0 5]
    append text "let d = ($t - tp)*1e3\nset dlo = \"\$&d\"\nend\n"
    append text "* the nearer of code and code + 1 (distances in mV)\n" [nearer]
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

# ---- Through the test port ---------------------------------------------------
# The same procedure as one transient with rtl/testport.sv in the loop (d_cosim
# under Icarus): the tester shifts each word into the port with real edges, the
# port's trim and en drive the core through bridges, and every read waits
# t_wait after the load. The ngspice script stops the transient at each read,
# decides, writes the tester's levels for the next slot and resumes. A reset
# after the transient has started would reload the Verilog, so there is none;
# the geometry probes stay in a second, operating-point run.
# Hazard: ngspice keeps a PWL source's next breakpoint across alter, so a
# corner moved before it is never met and its edge is stepped over. Every
# line keeps its corners at the same times in every slot plan; an alter
# changes levels only.

namespace eval ::trim {
    # tester channel and frame
    variable t_clk      100e-9  ;# s, tester clock period (10 MHz, the port's fastest)
    variable t_edge     2e-9    ;# s, tester driver edge, 0 to 100 %
    variable r_drv      50      ;# ohm, tester driver source resistance
    variable c_pin      2e-12   ;# F, pad, protection and logic input on each line
    variable t_rst      1e-6    ;# s, SoC reset released after power-up
    variable t_first    2e-6    ;# s, first frame
    variable t_gap      20e-6   ;# s, read to next slot, above the largest step
    variable t_max      2e-6    ;# s, largest transient step
    variable slots      12      ;# five sources, six probes, the written code
    # port and bridges
    variable t_bridge   1e-9    ;# s, bridge edges and delays (XSPICE defaults)
    # 1 ns: a standard-cell edge into the route's 10 fF; the core settles in
    # microseconds and each read comes t_wait later, so the edge's shape is moot
    variable sel_vref   5       ;# mux source of the search: VREF on TP
}

# A SPICE time ("800u") in seconds.
proc ::trim::seconds {value} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m)?s?$} $value -> number unit]} {
        error "'$value' is not a time"
    }
    return [expr {$number * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $unit]}]
}

# A number as the decks write it.
proc ::trim::num {value} {return [format %.10g $value]}

# Slot s: its frame starts at slot_start; the load edge (or the reset's release) comes 9.5
# clocks later and the read t_wait after that.
proc ::trim::slot_length {} {
    variable t_clk; variable t_gap
    return [expr {10 * $t_clk + [seconds [tester t_wait]] + $t_gap}]
}
proc ::trim::slot_start {s} {
    variable t_first
    return [expr {$t_first + $s * [slot_length]}]
}
proc ::trim::slot_read {s} {
    variable t_clk
    return [expr {[slot_start $s] + 9.5 * $t_clk + [seconds [tester t_wait]]}]
}

# The port's wrapper compiled for d_cosim into the run folder; the image's name there.
# ngspice lowercases the model line, sim_args too: the deck names the image relative to the
# run folder, where ngspice runs, in lower case.
proc ::trim::port_build {where} {
    variable root
    set vvp testport_cosim.vvp
    set sources [list [file join $root rtl testport.sv] [file join $root benches testport_cosim.sv]]
    if {[catch {exec iverilog -g2012 -Wall -s testport_cosim -o [file join [dict get $where dir] $vvp] \
                    {*}$sources 2>@1} message]} {
        error "iverilog failed on the test port: $message"
    }
    return $vvp
}

# The levels of a frame's word: sel (three bits), ovr, then five code bits, each a number or,
# for a code held in an ngspice variable ($try), a vector that the returned lines compute.
proc ::trim::port_word {sel ovr code} {
    variable vdd
    set levels {}
    foreach k {2 1 0} {lappend levels [expr {(($sel >> $k) & 1) ? $vdd : 0}]}
    lappend levels [expr {$ovr ? $vdd : 0}]
    set lines ""
    foreach k {4 3 2 1 0} {
        if {[string is integer -strict $code]} {
            lappend levels [expr {(($code >> $k) & 1) ? $vdd : 0}]
        } else {
            set w [expr {1 << $k}]
            append lines "let lc$k = $vdd*(floor($code/$w) - 2*floor($code/[expr {2 * $w}]))\n"
            lappend levels "\$&lc$k"
        }
    }
    return [list $lines $levels]
}

# The fuse word code ^ NOMINAL for a code in an ngspice variable ($final): the lines that
# compute its levels, and the levels, fuse 0 first.
proc ::trim::port_fuses {code} {
    variable vdd
    set nominal [nominal]
    set lines ""
    set levels {}
    foreach k {0 1 2 3 4} {
        set w [expr {1 << $k}]
        set bit "(floor($code/$w) - 2*floor($code/[expr {2 * $w}]))"
        if {($nominal >> $k) & 1} {set bit "(1 - $bit)"}
        append lines "let lf$k = $vdd*$bit\n"
        lappend levels "\$&lf$k"
    }
    return [list $lines $levels]
}

# Every input line's PWL points for a plan of slots: s -> {frame LEVELS} (nine bits MSB first
# while tp_en is high, data set at each falling clock, then one rising clock with tp_en low
# that loads the word) or {written FUSES} (the fuse word burnt at the slot's start, the SoC's
# reset low from 2 to 9.5 clocks); other slots idle. Levels are numbers or $&vectors.
proc ::trim::port_waves {plan} {
    variable vdd; variable t_clk; variable t_edge; variable t_rst; variable slots
    set p $t_clk
    set e $t_edge
    set h $vdd
    set w [dict create ven {0 0} vclk {0 0} vdat {0 0} \
               vrst [list 0 0 [num $t_rst] 0 [num [expr {$t_rst + $e}]] $h]]
    foreach k {0 1 2 3 4} {dict set w vf$k {0 0}}
    set fuse {0 0 0 0 0}
    for {set s 0} {$s < $slots} {incr s} {
        set t0 [slot_start $s]
        lassign [expr {[dict exists $plan $s] ? [dict get $plan $s] : {idle {}}}] kind arg
        set on [expr {$kind eq "frame" ? $h : 0}]
        dict lappend w ven [num $t0] 0 [num [expr {$t0 + $e}]] $on \
            [num [expr {$t0 + 9 * $p}]] $on [num [expr {$t0 + 9 * $p + $e}]] 0
        for {set i 0} {$i < 10} {incr i} {
            set r [expr {$t0 + ($i + 0.5) * $p}]
            set f [expr {$t0 + ($i + 1) * $p}]
            dict lappend w vclk [num $r] 0 [num [expr {$r + $e}]] $on [num $f] $on [num [expr {$f + $e}]] 0
        }
        set last 0
        for {set i 0} {$i <= 9} {incr i} {
            set level [expr {$kind eq "frame" && $i < 9 ? [lindex $arg $i] : 0}]
            set c [expr {$t0 + $i * $p}]
            dict lappend w vdat [num $c] $last [num [expr {$c + $e}]] $level
            set last $level
        }
        foreach k {0 1 2 3 4} {
            set was [lindex $fuse $k]
            if {$kind eq "written"} {lset fuse $k [lindex $arg $k]}
            dict lappend w vf$k [num $t0] $was [num [expr {$t0 + $e}]] [lindex $fuse $k]
        }
        set lo [expr {$kind eq "written" ? 0 : $h}]
        set a [expr {$t0 + 2 * $p}]
        set b [expr {$t0 + 9.5 * $p}]
        dict lappend w vrst [num $a] $h [num [expr {$a + $e}]] $lo [num $b] $lo [num [expr {$b + $e}]] $h
    }
    return $w
}

# alter lines that give the named lines their waveforms for a plan.
proc ::trim::port_alter {plan lines} {
    set w [port_waves $plan]
    set text ""
    foreach line $lines {append text "alter @${line}\[pwl\] = \[ [join [dict get $w $line] { }] \]\n"}
    return $text
}

# The macro with its test port: the tester's three channels (driver, source resistance, pin),
# the SoC's reset and the fuse word into the port, its trim and en into the core, the tester's
# load on TP with the pin floating. The lines start with the plan's waveforms.
proc ::trim::port_circuit {where title vvp plan} {
    variable root; variable r_drv; variable c_pin; variable t_bridge
    set w [port_waves $plan]
    set pwl {}
    foreach line [dict keys $w] {
        set text "PWL("
        set n 0
        foreach {a b} [dict get $w $line] {
            if {$n && $n % 6 == 0} {append text "\n+ "}
            append text "$a $b "
            incr n
        }
        dict set pwl $line "[string trimright $text])"
    }
    set map [list @TITLE@ $title @HEADER@ [dict get $where header] @NETLIST@ [dict get $where netlist] \
        @ROOT@ $root @VVP@ $vvp @RDRV@ $r_drv @CPIN@ [num $c_pin] @TB@ [num $t_bridge]]
    foreach line [dict keys $w] {lappend map @[string toupper $line]@ [dict get $pwl $line]}
    return [string map $map {* @TITLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/vref.spice
.include @ROOT@/benches/tester.inc
.include @ROOT@/benches/hints.inc
* ---- supply, macro, tester load ------------------------------------------------
VDD   VDD     0        {vdd}
xd    VDD     0        VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5 vref
CTP   TP      0        {c_tester}
* DC path for the floating pin
RTP   TP      0        1e15
* ---- tester channels: driver, source resistance, pin -----------------------------
Ren   en_d    tp_en    @RDRV@
Cen   tp_en   0        @CPIN@
Rclk  clk_d   tp_clk   @RDRV@
Cclk  tp_clk  0        @CPIN@
Rdat  dat_d   tp_data  @RDRV@
Cdat  tp_data 0        @CPIN@
Ven   en_d    0        @VEN@
Vclk  clk_d   0        @VCLK@
Vdat  dat_d   0        @VDAT@
* ---- SoC reset and fuse word -----------------------------------------------------
Vrst  rst_n   0        @VRST@
Vf0   fuse0   0        @VF0@
Vf1   fuse1   0        @VF1@
Vf2   fuse2   0        @VF2@
Vf3   fuse3   0        @VF3@
Vf4   fuse4   0        @VF4@
* ---- test port: rtl/testport.sv under Icarus --------------------------------------
* input  {rst_n, tp_en, tp_clk, tp_data, trim_in[4:0]}, output {trim[4:0], en[5:1]}
abin  [rst_n tp_en tp_clk tp_data fuse4 fuse3 fuse2 fuse1 fuse0]
+     [drst den dclk ddat df4 df3 df2 df1 df0] port_in
aport [drst den dclk ddat df4 df3 df2 df1 df0]
+     [dt4 dt3 dt2 dt1 dt0 de5 de4 de3 de2 de1] port
about [dt4 dt3 dt2 dt1 dt0 de5 de4 de3 de2 de1]
+     [t4 t3 t2 t1 t0 en5 en4 en3 en2 en1] port_out
* one threshold at VDD/2: an unknown between two would clock twice
.model port_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=@TB@ fall_delay=@TB@
.model port     d_cosim    simulation="ivlng" sim_args=["@VVP@"] delay=@TB@
.model port_out dac_bridge out_low=0 out_high={vdd} t_rise=@TB@ t_fall=@TB@
}]
}

# Run on to the read of slot s, then print the record at the last point: what a probe
# prints, the time, and the port's outputs at the core (t0..t4, en1..en5).
proc ::trim::port_read {tag code en s {first 0}} {
    variable t_clk; variable t_max
    set at [num [slot_read $s]]
    if {$first} {
        set end [expr {[slot_read [expr {$::trim::slots - 1}]] + $::trim::t_gap}]
        set lines [list "stop when time > $at" "tran [num $t_clk] [num $end] 0 [num $t_max]"]
    } else {
        set lines [list "delete all" "stop when time > $at" "resume"]
    }
    # pin, not tp: a vector named tp would replace the node's own
    lappend lines "let k = length(time) - 1" \
        "let pin = v(TP)\[k\]" "let vr = v(VREF)\[k\]" "let vd = v(VDD)\[k\]" \
        "let ic = i(v.xd.vcore)\[k\]" "let isu = i(v.xd.vsu)\[k\]" "let isp = i(v.xd.vsp)\[k\]" \
        "let at = time\[k\]"
    set names {pin vr vd ic isu isp at}
    foreach b {0 1 2 3 4} {lappend lines "let lt$b = v(t$b)\[k\]"; lappend names lt$b}
    foreach b {1 2 3 4 5} {lappend lines "let le$b = v(en$b)\[k\]"; lappend names le$b}
    lappend lines "echo @rec $tag $code en $en" "print [join $names { }]" "echo @end"
    return "[join $lines \n]\n"
}

# The plan the transient starts with: the first mux source's frame.
proc ::trim::port_plan {} {
    return [dict create 0 [list frame [lindex [port_word 1 0 0] 1]]]
}

# The production procedure through the port, one slot each: the five mux sources at the
# power-up code (blank fuses, override off), the binary search through the mux (sel 5,
# override on), the fuse word code ^ NOMINAL burnt into trim_in with a reset (override and
# mux off), and VREF read with test mode off. Records as ::trim::outcome reads them.
proc ::trim::port_control {} {
    variable vdd; variable temp; variable sel_vref
    set target  [format %.9g [target]]
    set nominal [nominal]
    set tester  {ven vclk vdat}
    set lines [list ".control" "set numdgt=10" "set wr_singlescale" "set wr_vecnames" \
        "alterparam vdd=$vdd" "reset" \
        "save v(TP) v(VREF) v(VDD) i(v.xd.vcore) i(v.xd.vsu) i(v.xd.vsp) v(t0) v(t1) v(t2) v(t3) v(t4) v(en1) v(en2) v(en3) v(en4) v(en5)" \
        "option temp=$temp" "set code = 0" "set acc = 0" "set rej = 0" "set dlo = 0" "set dhi = 0"]
    set text "[join $lines \n]\n"
    append text "* ---- the five mux sources at the power-up code\n"
    set s 0
    foreach k {1 2 3 4 5} {
        if {$s} {append text [port_alter [dict create $s [list frame [lindex [port_word $k 0 0] 1]]] $tester]}
        append text [port_read node $nominal $k $s [expr {$s == 0}]]
        incr s
    }
    set decide [decide pin]
    append text "* ---- binary search on VREF through the mux, MSB first\n"
    foreach bit {16 8 4 2 1} {
        append text "let t = \$code + $bit\nset try = \"\$&t\"\n"
        lassign [port_word $sel_vref 1 {$try}] pre levels
        append text $pre [port_alter [dict create $s [list frame $levels]] $tester]
        append text [port_read search {$try} $sel_vref $s] $decide
        incr s
    }
    set nearer [nearer]
    lassign [port_fuses {$final}] fpre flevels
    set port [list {*}$tester vrst vf0 vf1 vf2 vf3 vf4]
    append text "* every probe read above the target: code 0 is the sixth and last\nif \$acc = 0\n"
    append text [port_alter [dict create $s [list frame [lindex [port_word $sel_vref 1 0] 1]]] $tester]
    append text [port_read search 0 $sel_vref $s]
    append text "let d = ($target - pin)*1e3\nset dlo = \"\$&d\"\n" $nearer
    append text "* ---- fuse word burnt, reset, the written code with test mode off\n"
    append text $fpre [port_alter [dict create [expr {$s + 1}] [list written $flevels]] $port]
    append text [port_read written {$final} 0 [expr {$s + 1}]]
    append text "else\n" $nearer
    append text "* ---- fuse word burnt, reset, the written code with test mode off\n"
    append text $fpre [port_alter [dict create $s [list written $flevels]] $port]
    append text [port_read written {$final} 0 $s]
    append text "end\n"
    return $text
}

# Stop unless every record shows the port's outputs at full levels, as the record asks: trim
# at the record's code (the override's, or the fuse word's after the reset; NOMINAL for the
# node reads) and the one mux source en (0: none).
proc ::trim::port_check {recs} {
    variable vdd
    foreach rec $recs {
        set what "read [dict get $rec tag] at code [dict get $rec code]"
        foreach name {lt0 lt1 lt2 lt3 lt4 le1 le2 le3 le4 le5} {
            if {![dict exists $rec $name]} {error "$what printed no $name"}
            set v [dict get $rec $name]
            if {$v > 0.1 * $vdd && $v < 0.9 * $vdd} {error "$what: $name at [format %.3f $v] V, between levels"}
        }
        set code [scan [port_bits $rec lt {4 3 2 1 0}] %b]
        set en 0
        foreach b {1 2 3 4 5} {
            if {[dict get $rec le$b] > 0.5 * $vdd} {
                if {$en} {error "$what: en$en and en$b both on"}
                set en $b
            }
        }
        if {$code != [dict get $rec code]} {error "$what: the port drives code $code"}
        if {$en != [dict get $rec en]} {error "$what: the port selects source $en, not [dict get $rec en]"}
    }
}

# A record's port lines as bits, in the order given (t4..t0, en5..en1).
proc ::trim::port_bits {rec prefix order} {
    variable vdd
    set s ""
    foreach b $order {append s [expr {[dict get $rec $prefix$b] > 0.5 * $vdd}]}
    return $s
}

# Records of the port run, the pin's read under the name the procedure's checks use.
proc ::trim::port_records {log} {
    set recs {}
    foreach rec [records $log] {
        if {![dict exists $rec pin]} {error "read [dict get $rec tag] at code [dict get $rec code] printed no pin"}
        dict set rec tp [dict get $rec pin]
        lappend recs [dict remove $rec pin]
    }
    return $recs
}
