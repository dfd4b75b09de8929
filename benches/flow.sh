#!/bin/sh
#------------------------------------------------------------------------------
# flow.sh - bench: test port through the OpenROAD flow
#------------------------------------------------------------------------------
# prints     period_ns, setup_slack_ns, hold_slack_ns, drc_violations,
#            gl_failures
# fails      flow, a tool or a report without its number
out=${SIGNOFF_DIR:-build/flowbench}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd) || exit 1
kit=$PDK_ROOT/ihp-sg13g2
lib=$kit/libs.ref/sg13g2_stdcell/lib
res=$out/flow/results/ihp-sg13g2/testport/base

fail() { echo "flow: $*" >&2; exit 1; }

# number NAME FILE: the value of the line "NAME VALUE" in FILE, or fail
number() {
    v=$(sed -n "s/^$1 \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -1)
    printf '%s\n' "$v" | grep -Eq '^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' ||
        fail "no $1 in $2"
    echo "$v"
}

# ---- flow --------------------------------------------------------------------
sh flow/run.sh "$out/flow" > /dev/null || fail "flow failed"
for f in 6_final.v 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$res/$f" ] || fail "the flow wrote no $res/$f"
done

# ---- timing ------------------------------------------------------------------
# One corner a session, the flow's own constraints and parasitics.
cat > "$out/sta.tcl" <<'EOF'
read_liberty $::env(TP_LIB)
read_verilog $::env(TP_RES)/6_final.v
link_design  testport
read_sdc     $::env(TP_RES)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef    $::env(TP_RES)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late  1.05
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "period_ns [format %g [get_property [get_clocks tp_clk] period]]"
puts "setup_ns [format %.4f [worst_slack -max]]"
puts "hold_ns [format %.4f [worst_slack -min]]"
EOF
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    TP_LIB=$lib/sg13g2_stdcell_$corner.lib TP_RES=$res \
        sta -no_init -no_splash -exit "$out/sta.tcl" > "$out/sta_$corner.log" 2>&1 ||
        fail "OpenSTA failed at $corner (see $out/sta_$corner.log)"
done
slow=$out/sta_slow_1p08V_125C.log
fast=$out/sta_fast_1p32V_m40C.log
period=$(number period_ns "$slow") || exit 1
setup_slow=$(number setup_ns "$slow") || exit 1
setup_fast=$(number setup_ns "$fast") || exit 1
hold_slow=$(number hold_ns "$slow")   || exit 1
hold_fast=$(number hold_ns "$fast")   || exit 1
setup=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b) ? a : b }')
hold=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b) ? a : b }')
# An unconstrained design reads as infinite slack.
for v in "$setup" "$hold"; do
    awk -v s="$v" 'BEGIN { exit !(s > -1e6 && s < 1e6) }' ||
        fail "slack $v: no constrained path"
done

# ---- DRC ---------------------------------------------------------------------
# Main and extra rules; density is the chip's, judged after its fill.
# run_drc.py exits 1 on any marker: its log tells a finished run.
rm -rf "$out/drc"
"$PYTHON_EXE" "$kit/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$res/6_final.gds" --topcell=testport --run_dir="$out/drc" \
    --mp=1 --density_thr=1 --no_density > "$out/drc.log" 2>&1
grep -q 'Total DRC Run time' "$out/drc.log" || fail "KLayout DRC did not finish (see $out/drc.log)"
drc=$("$PYTHON_EXE" - "$out/drc" <<'EOF'
import glob, sys
import xml.etree.ElementTree as ET
dbs = glob.glob(sys.argv[1] + "/*.lyrdb")
if not dbs:
    sys.exit("no lyrdb")
print(sum(len(ET.parse(f).getroot().findall("./items/item")) for f in dbs))
EOF
) || fail "no marker database in $out/drc"

# ---- gate-level simulation ---------------------------------------------------
# Zero-delay cell models; the bench fails on an unknown output.
models=$kit/libs.ref/sg13g2_stdcell/verilog
iverilog -g2012 -DGATES -s testport_tb -o "$out/testport_gl.vvp" \
    "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" "$res/6_final.v" \
    tb/testport_tb.sv > "$out/iverilog_gl.log" 2>&1 ||
    fail "gate netlist does not compile (see $out/iverilog_gl.log)"
vvp -n "$out/testport_gl.vvp" > "$out/testport_gl.log" 2>&1 ||
    fail "gate-level run failed (see $out/testport_gl.log)"
gl=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/testport_gl.log")
[ "$(printf '%s\n' "$gl" | grep -c .)" -eq 1 ] ||
    fail "no single 'failures = N' line in $out/testport_gl.log"

echo "period_ns = $period"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_violations = $drc"
echo "gl_failures = $gl"
