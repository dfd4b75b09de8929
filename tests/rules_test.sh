#!/bin/sh
#------------------------------------------------------------------------------
# rules_test.sh - scripts/rules.tcl on layouts of known figures
#------------------------------------------------------------------------------
# known   every rule met: exit 0 and the figures of rules_known.expected
# far     N+ 25 um from its tie: exit 1, LU.b margin -7.02
# The two GDS are made here by tests/cases/rules_cases.py (KLayout's module).
set -u
cd "$(dirname "$0")/.." || exit 1
magic="${MAGIC:-magic} -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
tmp=$(mktemp -d "${TMPDIR:-/tmp}/rules_test.XXXXXX") || exit 1
trap 'rm -rf "$tmp"' EXIT INT TERM
fail=0
${PYTHON_EXE:-python3} tests/cases/rules_cases.py "$tmp" ||
    { echo "rules_test: tests/cases/rules_cases.py failed" >&2; exit 1; }

# ---- known --------------------------------------------------------------------
$magic scripts/rules.tcl $tmp/rules_known.gds known > "$tmp/known.log" 2>&1
rc=$?
grep -E '^(LU|M[0-9]|TM)' "$tmp/known.log" > "$tmp/known.out"
if [ "$rc" -ne 0 ] || ! diff -u tests/cases/rules_known.expected "$tmp/known.out"; then
    echo "rules_test: known: exit $rc or figures differ" >&2; fail=1
fi

# ---- far ----------------------------------------------------------------------
$magic scripts/rules.tcl $tmp/rules_far.gds far > "$tmp/far.log" 2>&1
rc=$?
if [ "$rc" -ne 1 ] || ! grep -q '^LU.b lu_b_max_um 27.02 limit 20.00 margin -7.02 ' "$tmp/far.log"; then
    echo "rules_test: far: exit $rc, or no LU.b line of 27.02 um" >&2; fail=1
fi

[ "$fail" -eq 0 ] && echo "rules_test: known and far as expected"
exit $fail
