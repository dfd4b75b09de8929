#!/bin/sh
#------------------------------------------------------------------------------
# testport.sh - bench: test port logic under Icarus Verilog
#------------------------------------------------------------------------------
# prints     the bench's "failures = N" line
# fails      no compile, no end of run, or no such line
out=${SIGNOFF_DIR:-build/testport}
mkdir -p "$out" || exit 1
iverilog -g2012 -Wall -s testport_tb -o "$out/testport_tb.vvp" \
    rtl/testport.sv tb/testport_tb.sv || exit 1
vvp -n "$out/testport_tb.vvp" > "$out/testport_tb.log" 2>&1
rc=$?
grep -v '^failures = ' "$out/testport_tb.log"
line=$(grep -E '^failures = [0-9]+$' "$out/testport_tb.log")
[ "$rc" -eq 0 ] || { echo "testport: vvp exited with $rc" >&2; exit 1; }
[ "$(printf '%s\n' "$line" | grep -c .)" -eq 1 ] ||
    { echo "testport: no single 'failures = N' line" >&2; exit 1; }
echo "$line"
