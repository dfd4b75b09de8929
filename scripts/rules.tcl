#------------------------------------------------------------------------------
# rules.tcl - latch-up tie distance and wide-metal spacing
#------------------------------------------------------------------------------
# Measures two kit rules on a drawn layout, flattened in Magic: LU.b, the
# largest distance from N+ active to a substrate tie, and the space from wide
# Metal1..TopMetal2 lines to other shapes of their layer.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         scripts/rules.tcl GDS CELL
#
# GDS and CELL may come from $RULES_GDS and $RULES_CELL instead. One line a
# rule on stdout; a layout it cannot read, or a rule broken (a margin below
# zero, no tie at all), stops it with exit 1 and a message
# on stderr.
#
# N+ active: Magic's *ndiff, nfet, *ndiode, npn emitter kinds (nemitter, nec,
# gec) and their HV kinds; Magic types these outside NWell, so the N+ taps
# (nsd, ntap) are not counted. Substrate tie: a P+ tap diffusion (psd, ptap
# and HV kinds) holding a contact (psc, ptapc, hvpsc, hvptapc); the distance
# is straight-line to the tie diffusion. Wide-line space: to shapes of the
# layer not touching the wide one; notches of one shape are not counted.
# Approximated: triangles as their bounding boxes, LU.b to within 0.001 um.

# ---- Rules ---------------------------------------------------------------------
# Values: libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json;
# semantics: the rule decks named below and the widespacing rules of
# libs.tech/magic/ihp-sg13g2-drc.tech (same values). Width and run are
# strict: "wider than", "parallel run more than".

set lu_b_limit 20.00                        ;# LU_b, feol/7_2_latchup.drc

#   rule    metal  width>   run>    space   json keys        deck
set wide_rules {
    M1.e    1      0.30     1.00    0.22  ;# M1_e_w M1_e_cr M1_e    beol/5_16_metal1.drc
    M1.f    1     10.00    10.00    0.60  ;# M1_f_w M1_f_cr M1_f    beol/5_16_metal1.drc
    M2.e    2      0.39     1.00    0.24  ;# Mn_e_w Mn_e_cr Mn_e    beol/5_17_metaln.drc
    M2.f    2     10.00    10.00    0.60  ;# Mn_f_w Mn_f_cr Mn_f    beol/5_17_metaln.drc
    M3.e    3      0.39     1.00    0.24
    M3.f    3     10.00    10.00    0.60
    M4.e    4      0.39     1.00    0.24
    M4.f    4     10.00    10.00    0.60
    M5.e    5      0.39     1.00    0.24
    M5.f    5     10.00    10.00    0.60
    TM1     6      -        -       -     ;# no wide-line rule      beol/5_22_topmetal1.drc
    TM2.bR  7      5.00    50.00    5.00  ;# TM2_bR_w TM2_bR_cr TM2_bR  beol/5_25_topmetal2.drc, recommended
}
set wide_rules [regsub -all -line {;#.*$} $wide_rules ""]

# ---- Layer sets ----------------------------------------------------------------
# Magic type expressions; allmN holds the contacts that carry metal N.

set nplus_expr "*ndiff,*hvndiff,nfet,hvnfet,hvnfetesd,*ndiode,*nemitter,*hvnemitter,gemitterc"
set tie_expr   "allpactivetap"
set cut_expr   "psc,hvpsc,ptapc,hvptapc"

# ---- Failure -------------------------------------------------------------------

proc fail {msg} {
    global tmpdir
    puts stderr "rules.tcl: $msg"
    if {[info exists tmpdir]} {catch {file delete -force $tmpdir}}
    exit 1
}

# ---- Arguments -----------------------------------------------------------------
# Magic hands its own options in argv; the two after this script are ours.

proc arguments {} {
    global argv env
    set me   [file normalize [info script]]
    set rest {}
    set i    [lsearch -exact [lmap a $argv {file normalize $a}] $me]
    if {$i >= 0} {set rest [lrange $argv [expr {$i + 1}] end]}
    if {[llength $rest] == 2} {return $rest}
    if {[llength $rest] == 0 && [info exists env(RULES_GDS)] && [info exists env(RULES_CELL)]} {
        return [list $env(RULES_GDS) $env(RULES_CELL)]
    }
    fail "usage: magic ... rules.tcl GDS CELL (or RULES_GDS, RULES_CELL)"
}

# ---- Magic geometry ------------------------------------------------------------
# Rectangles are {x1 y1 x2 y2} in internal units. Magic merges what is painted
# as one type into maximal horizontal strips; paint and erase on a scratch cell
# are the boolean engine.

set scratch_no 0

proc read_mag {path} {
    set lam    [tech lambda]
    set scale  [expr {double([lindex $lam 1]) / [lindex $lam 0]}]
    set layer  ""
    set paint  [dict create]
    set fh     [open $path]
    set lines  [split [read $fh] "\n"]
    close $fh
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {$w eq ""} continue
        switch -regexp -- [lindex $w 0] {
            {^(magic|tech|timestamp)$} {}
            {^magscale$}  {set scale [expr {$scale * [lindex $w 1] / double([lindex $w 2])}]}
            {^<<$}        {set layer [lindex $w 1]}
            {^(rect|tri)$} {
                set ok [expr {[llength $w] == ([lindex $w 0] eq "tri" ? 6 : 5)}]
                foreach v [lrange $w 1 4] {set ok [expr {$ok && [string is integer -strict $v]}]}
                if {!$ok} {fail "$path: cannot parse '$line'"}
                if {$layer in {checkpaint error_p error_s error_ps labels properties}} continue
                if {$layer eq ""} {fail "$path: '$line' outside a layer"}
                set r {}
                foreach v [lrange $w 1 4] {lappend r [expr {int(round($v * $scale))}]}
                dict lappend paint $layer $r
            }
            {^(rlabel|flabel|label|port|string)$} {
                if {$layer ni {labels properties}} {fail "$path: cannot parse '$line'"}
            }
            default {fail "$path: cannot parse '$line'"}
        }
    }
    return $paint
}

# strips of (paint P grown by gp) minus (erase E grown by ge)
proc strips {P {gp 0} {E {}} {ge 0}} {
    global tmpdir scratch_no
    if {[llength $P] == 0} {return {}}
    set name rules_scratch[incr scratch_no]
    cellname create $name
    load $name
    foreach r $P {
        lassign $r x1 y1 x2 y2
        box values [expr {$x1 - $gp}] [expr {$y1 - $gp}] [expr {$x2 + $gp}] [expr {$y2 + $gp}]
        paint comment
    }
    foreach r $E {
        lassign $r x1 y1 x2 y2
        box values [expr {$x1 - $ge}] [expr {$y1 - $ge}] [expr {$x2 + $ge}] [expr {$y2 + $ge}]
        erase comment
    }
    save [file join $tmpdir $name.mag]
    set paint [read_mag [file join $tmpdir $name.mag]]
    if {[dict exists $paint comment]} {return [dict get $paint comment]}
    return {}
}

# wide part: opening by a square of side 2h
proc opening {U h} {
    set bx [bbox $U]
    lassign $bx x1 y1 x2 y2
    set m  [expr {2 * $h + 10}]
    set C  [strips [list [list [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]]] 0 $U]
    set Er [strips $U 0 $C $h]
    return [strips $Er $h]
}

proc bbox {R} {
    lassign [lindex $R 0] a b c d
    foreach r $R {
        lassign $r x1 y1 x2 y2
        set a [expr {min($a, $x1)}]; set b [expr {min($b, $y1)}]
        set c [expr {max($c, $x2)}]; set d [expr {max($d, $y2)}]
    }
    return [list $a $b $c $d]
}

# ---- Plane index ---------------------------------------------------------------
# Buckets of 10 um keep the strip searches local.

set bucket 2000

proc index {R} {
    global bucket
    set ix [dict create]
    set i 0
    foreach r $R {
        lassign $r x1 y1 x2 y2
        for {set bx [expr {$x1 / $bucket}]} {$bx <= $x2 / $bucket} {incr bx} {
            for {set by [expr {$y1 / $bucket}]} {$by <= $y2 / $bucket} {incr by} {
                dict lappend ix $bx,$by $i
            }
        }
        incr i
    }
    return $ix
}

proc near {ix x1 y1 x2 y2} {
    global bucket
    set hit [dict create]
    for {set bx [expr {$x1 / $bucket}]} {$bx <= $x2 / $bucket} {incr bx} {
        for {set by [expr {$y1 / $bucket}]} {$by <= $y2 / $bucket} {incr by} {
            if {[dict exists $ix $bx,$by]} {
                foreach i [dict get $ix $bx,$by] {dict set hit $i 1}
            }
        }
    }
    return [dict keys $hit]
}

# components: strips sharing a horizontal side
proc components {R} {
    set n [llength $R]
    for {set i 0} {$i < $n} {incr i} {set up($i) $i}
    set bottoms [dict create]
    set i 0
    foreach r $R {dict lappend bottoms [lindex $r 1] $i; incr i}
    set i 0
    foreach r $R {
        lassign $r x1 y1 x2 y2
        if {[dict exists $bottoms $y2]} {
            foreach j [dict get $bottoms $y2] {
                lassign [lindex $R $j] u1 v1 u2 v2
                if {min($x2, $u2) > max($x1, $u1)} {
                    set a [root up $i]; set b [root up $j]
                    if {$a != $b} {set up($a) $b}
                }
            }
        }
        incr i
    }
    set comp {}
    for {set i 0} {$i < $n} {incr i} {lappend comp [root up $i]}
    return $comp
}

proc root {arr i} {
    upvar $arr up
    while {$up($i) != $i} {set i $up($i)}
    return $i
}

# strip sides whose outside is not in B: {orient coord lo hi normal strip}
proc outer_sides {A B ixB} {
    set out {}
    set i 0
    foreach r $A {
        lassign $r x1 y1 x2 y2
        foreach {o c lo hi n} [list v $x2 $y1 $y2 1  v $x1 $y1 $y2 -1  h $y2 $x1 $x2 1  h $y1 $x1 $x2 -1] {
            set cov {}
            if {$o eq "v"} {
                set cand [near $ixB [expr {$c - 1}] $lo [expr {$c + 1}] $hi]
            } else {
                set cand [near $ixB $lo [expr {$c - 1}] $hi [expr {$c + 1}]]
            }
            foreach j $cand {
                lassign [lindex $B $j] u1 v1 u2 v2
                if {$o eq "v"} {
                    set in [expr {$n > 0 ? ($u1 <= $c && $u2 > $c) : ($u1 < $c && $u2 >= $c)}]
                    if {$in && min($hi, $v2) > max($lo, $v1)} {lappend cov [list $v1 $v2]}
                } else {
                    set in [expr {$n > 0 ? ($v1 <= $c && $v2 > $c) : ($v1 < $c && $v2 >= $c)}]
                    if {$in && min($hi, $u2) > max($lo, $u1)} {lappend cov [list $u1 $u2]}
                }
            }
            foreach seg [subtract $lo $hi $cov] {
                lappend out [list $o $c {*}$seg $n $i]
            }
        }
        incr i
    }
    return $out
}

proc subtract {lo hi cov} {
    set out {}
    foreach c [lsort -integer -index 0 $cov] {
        lassign $c a b
        if {$a > $lo} {lappend out [list $lo [expr {min($a, $hi)}]]}
        set lo [expr {max($lo, $b)}]
        if {$lo >= $hi} {return $out}
    }
    if {$lo < $hi} {lappend out [list $lo $hi]}
    return $out
}

# collinear touching sides of one component become one edge
proc merge_edges {E} {
    set out {}
    foreach e [lsort -integer -index 2 $E] {dict lappend g [lreplace $e 2 3] [lrange $e 2 3]}
    if {![info exists g]} {return {}}
    dict for {key segs} $g {
        lassign [lindex $segs 0] lo hi
        foreach s [lrange $segs 1 end] {
            lassign $s a b
            if {$a <= $hi} {set hi [expr {max($hi, $b)}]; continue}
            lappend out [list {*}[lrange $key 0 1] $lo $hi {*}[lrange $key 2 3]]
            set lo $a; set hi $b
        }
        lappend out [list {*}[lrange $key 0 1] $lo $hi {*}[lrange $key 2 3]]
    }
    return $out
}

# ---- LU.b ----------------------------------------------------------------------

proc dist {px py r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {max($x1 - $px, 0, $px - $x2)}]
    set dy [expr {max($y1 - $py, 0, $py - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

proc nearest {px py T} {
    set best Inf; set hit {}
    foreach t $T {
        set d [dist $px $py $t]
        if {$d < $best} {set best $d; set hit $t}
    }
    lassign $hit x1 y1 x2 y2
    return [list $best [expr {min(max($px, $x1), $x2)}] [expr {min(max($py, $y1), $y2)}]]
}

# largest over N of the distance to the nearest of T, within tol; a box keeps
# only the ties that can be nearest somewhere in it
proc lu_b {N T tol} {
    set best -1; set at {}
    set ixT  [index $T]
    set todo {}
    foreach r $N {
        lassign $r x1 y1 x2 y2
        set found {}
        for {set g 200} {[llength $found] == 0 && $g < 1e7} {set g [expr {2 * $g}]} {
            set found [near $ixT [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]]
        }
        set ub Inf
        foreach j $found {
            set t [lindex $T $j]
            set ub [expr {min($ub, max([dist $x1 $y1 $t], [dist $x2 $y1 $t], [dist $x1 $y2 $t], [dist $x2 $y2 $t]))}]
        }
        set g [expr {int(ceil($ub))}]
        set near [near $ixT [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]]
        lappend todo [list $r [lmap j $near {lindex $T $j}]]
    }
    while {[llength $todo]} {
        lassign [lindex $todo end] r ties
        set todo [lreplace $todo end end]
        lassign $r x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        foreach {px py} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $cx $cy] {
            set d [nearest $px $py $ties]
            if {[lindex $d 0] > $best} {set best [lindex $d 0]; set at [list $px $py {*}[lrange $d 1 2]]}
        }
        set ub Inf; set lbs {}
        foreach t $ties {
            set m [expr {max([dist $x1 $y1 $t], [dist $x2 $y1 $t], [dist $x1 $y2 $t], [dist $x2 $y2 $t])}]
            set ub [expr {min($ub, $m)}]
            lassign $t u1 v1 u2 v2
            lappend lbs [expr {hypot(max($u1 - $x2, 0, $x1 - $u2), max($v1 - $y2, 0, $y1 - $v2))}]
        }
        if {$ub <= $best + $tol} continue
        set near {}
        foreach t $ties lb $lbs {if {$lb <= $ub} {lappend near $t}}
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend todo [list [list $x1 $y1 $cx $y2] $near] [list [list $cx $y1 $x2 $y2] $near]
        } else {
            lappend todo [list [list $x1 $y1 $x2 $cy] $near] [list [list $x1 $cy $x2 $y2] $near]
        }
    }
    return [list $best {*}$at]
}

# ---- Wide-line space -----------------------------------------------------------

# smallest gap from a wide edge to a facing edge of another component, run > L
proc wide_space {U comp h L} {
    set O [opening $U $h]
    if {[llength $O] == 0} {return nowide}
    set ixU [index $U]
    set eU  {}
    foreach e [outer_sides $U $U $ixU] {
        lappend eU [lreplace $e 5 5 [lindex $comp [lindex $e 5]]]
    }
    set eO {}
    foreach e [outer_sides $O $U $ixU] {
        lassign [lindex $O [lindex $e 5]] x1 y1
        set c {}
        foreach j [near $ixU $x1 $y1 $x1 $y1] {
            lassign [lindex $U $j] u1 v1 u2 v2
            if {$u1 <= $x1 && $x1 < $u2 && $v1 <= $y1 && $y1 < $v2} {set c [lindex $comp $j]}
        }
        if {$c eq ""} {error "wide part at $x1 $y1 outside its layer"}
        lappend eO [lreplace $e 5 5 $c]
    }
    # only sides longer than the run can pair; U sides by orient and normal, by coordinate
    set long [dict create]
    foreach f [merge_edges $eU] {
        if {[lindex $f 3] - [lindex $f 2] > $L} {dict lappend long [lindex $f 0][lindex $f 4] $f}
    }
    dict for {key list} $long {dict set long $key [lsort -integer -index 1 $list]}
    set best Inf; set at {}
    foreach e [merge_edges $eO] {
        lassign $e o c lo hi n k
        if {$hi - $lo <= $L || ![dict exists $long $o[expr {-$n}]]} continue
        set list [dict get $long $o[expr {-$n}]]
        set i    [lsearch -sorted -bisect -integer -index 1 $list $c]
        if {$n > 0} {incr i}
        for {} {$i >= 0 && $i < [llength $list]} {incr i $n} {
            lassign [lindex $list $i] fo fc flo fhi fn fk
            set gap [expr {$n * ($fc - $c)}]
            if {$gap >= $best} break
            set run [expr {min($hi, $fhi) - max($lo, $flo)}]
            if {$gap <= 0 || $run <= $L || $fk == $k} continue
            set best $gap
            set mid  [expr {(max($lo, $flo) + min($hi, $fhi)) / 2.0}]
            set at   [expr {$o eq "v" ? [list $c $mid] : [list $mid $c]}]
        }
    }
    if {$best == Inf} {return norun}
    return [list $best {*}$at]
}

# ---- Main ----------------------------------------------------------------------

proc main {} {
    global tmpdir lu_b_limit wide_rules nplus_expr tie_expr cut_expr
    lassign [arguments] gds cell
    if {![file isfile $gds] || ![file readable $gds]} {fail "$gds: no such readable file"}
    set tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] rules_[pid]]
    file mkdir $tmpdir

    snap  internal
    units internal
    drc   off
    set before [cellname list allcells]
    gds readonly true
    if {[catch {gds read $gds} msg]} {fail "$gds: $msg"}
    if {[cellname list allcells] eq $before} {fail "$gds: no cells read (not a GDS file?)"}
    if {$cell ni [cellname list allcells]} {fail "$gds: no cell '$cell'"}

    # um per internal unit
    box values 0 0 100000 100000
    units microns
    set um [expr {[lindex [box values] 2] / 100000.0}]
    units internal

    load $cell
    select top cell
    flatten rules_flat
    load rules_flat
    save [file join $tmpdir rules_flat.mag]
    set paint [read_mag [file join $tmpdir rules_flat.mag]]
    if {[dict size $paint] == 0} {fail "$cell: no shapes"}

    # rectangles by kind
    foreach key {nplus tie cut m1 m2 m3 m4 m5 m6 m7} {set set($key) {}}
    set tl(nplus) [tech layers $nplus_expr]
    set tl(tie)   [tech layers $tie_expr]
    set tl(cut)   [tech layers $cut_expr]
    for {set n 1} {$n <= 7} {incr n} {set tl(m$n) [tech layers allm$n]}
    dict for {type rects} $paint {
        if {[catch {tech layers $type} name]} continue
        foreach key [array names tl] {
            if {$name in $tl($key)} {lappend set($key) {*}$rects}
        }
    }

    # LU.b
    set N [strips $set(nplus)]
    set T {}
    if {[llength $N] == 0} {
        puts "LU.b lu_b_max_um none (no N+ active outside NWell)"
    } else {
        set S    [strips $set(tie)]
        set comp [components $S]
        set ixS  [index $S]
        set keep [dict create]
        foreach r $set(cut) {
            lassign $r x1 y1 x2 y2
            foreach j [near $ixS $x1 $y1 $x2 $y2] {
                lassign [lindex $S $j] u1 v1 u2 v2
                if {min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1)} {
                    dict set keep [lindex $comp $j] 1
                }
            }
        }
        foreach r $S c $comp {if {[dict exists $keep $c]} {lappend T $r}}
        if {[llength $T] == 0} {
            puts [format "LU.b lu_b_max_um inf limit %.2f margin -inf (no substrate tie with a contact)" $lu_b_limit]
            incr ::broken
        } else {
            lassign [lu_b $N $T 0.2] d px py tx ty
            set d [expr {$d * $um}]
            puts [format "LU.b lu_b_max_um %.2f limit %.2f margin %.2f at %.3f %.3f tie %.3f %.3f" \
                $d $lu_b_limit [expr {$lu_b_limit - $d}] \
                [expr {$px * $um}] [expr {$py * $um}] [expr {$tx * $um}] [expr {$ty * $um}]]
            if {$d > $lu_b_limit} {incr ::broken}
        }
    }

    # wide-line space
    foreach {rule n w L s} $wide_rules {
        if {$w eq "-"} {
            puts "$rule metal$n no wide-line space rule in the kit"
            continue
        }
        set head [format "%s width>%.2f run>%.2f" $rule $w $L]
        if {![info exists U($n)]} {
            set U($n)     [strips $set(m$n)]
            set mcomp($n) [components $U($n)]
        }
        if {[llength $U($n)] == 0} {puts "$head none (no metal$n)"; continue}
        set h [expr {$w / $um / 2.0}]
        if {abs($h - round($h)) > 1e-6} {fail "$rule: half width $w um is off the internal grid"}
        set r [wide_space $U($n) $mcomp($n) [expr {int(round($h))}] [expr {$L / $um}]]
        switch -- [lindex $r 0] {
            nowide  {puts "$head none (no wide line)"}
            norun   {puts "$head none (no facing shape with that run)"}
            default {
                lassign $r g x y
                set g [expr {$g * $um}]
                puts [format "%s space_min_um %.2f limit %.2f margin %.2f at %.3f %.3f" \
                    $head $g $s [expr {$g - $s}] [expr {$x * $um}] [expr {$y * $um}]]
                if {$g < $s - 1e-9} {incr ::broken}
            }
        }
    }
    file delete -force $tmpdir
}

set broken 0
if {[catch main msg]} {fail $msg}
if {$broken} {
    puts stderr "rules.tcl: $broken rule(s) broken"
    exit 1
}
exit 0
