#!/bin/sh
#------------------------------------------------------------------------------
# crossings.sh - the plain benches at the process crossings
#------------------------------------------------------------------------------
# Runs outside CI (issue of the corners: "Run each block's shortest bench once
# at the crossings"); the figures go in doc/crossings.md.
#
#   sh scripts/crossings.sh CROSSING BENCH ...
#
# CROSSING   MOS  cap  hbt  temp  vdd
#   ss_cold  ss   wcs  wcs  -20   1.08   (slow_cold itself)
#   ff_hot_lo ff  bcs  bcs  120   1.08
#   ss_bcs   ss   bcs  bcs  -20   1.08
#   ff_wcs   ff   wcs  wcs  120   1.32
# BENCH: a plain deck of benches/ (sim line psrr startup testmode ...).
# Each run: build/crossings/CROSSING/BENCH/, with the kit's models, the leaf
# netlists of cells/ and the configuration's start-up lines; it prints the
# bench's "name = value" lines.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -ge 2 ] || { echo "usage: sh scripts/crossings.sh CROSSING BENCH ..." >&2; exit 2; }
crossing=$1; shift
case $crossing in
  ss_cold)   mos=ss; pass=wcs; dio=ss; temp=-20; vdd=1.08 ;;
  ff_hot_lo) mos=ff; pass=bcs; dio=ff; temp=120; vdd=1.08 ;;
  ss_bcs)    mos=ss; pass=bcs; dio=ss; temp=-20; vdd=1.08 ;;
  ff_wcs)    mos=ff; pass=wcs; dio=ff; temp=120; vdd=1.32 ;;
  *) echo "crossings.sh: unknown crossing '$crossing'" >&2; exit 2 ;;
esac
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "crossings.sh: PDK_ROOT holds no ihp-sg13g2" >&2; exit 1; }
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
cells=$(sed -n 's/^cells="\([^"]*\)"/\1/p' "$root/scripts/netlist.sh")
options=$(sed -n 's/^options = "\(.*\)"/\1/p' "$root/signoff/murex-vref.toml")
rc=0
for bench in "$@"; do
  deck=$root/benches/$bench.sp
  [ -f "$deck" ] || { echo "crossings.sh: no plain deck benches/$bench.sp" >&2; exit 2; }
  dir=$root/build/crossings/$crossing/$bench
  rm -rf "$dir"; mkdir -p "$dir"
  {
    echo "* $bench at $crossing: mos_$mos, cap and hbt $pass, $temp C, $vdd V"
    echo ".lib $models/cornerMOSlv.lib mos_$mos"
    echo ".lib $models/cornerMOShv.lib mos_$mos"
    echo ".lib $models/cornerRES.lib res_$pass"
    echo ".lib $models/cornerCAP.lib cap_$pass"
    echo ".lib $models/cornerHBT.lib hbt_$pass"
    echo ".lib $models/cornerDIO.lib dio_$dio"
    echo ".option $options"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    for c in $cells; do echo ".include $root/cells/$c.spice"; done
    sed -e '1d' -e "s|\$ROOT|$root|g" "$deck"
  } > "$dir/run.sp"
  {
    for m in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $osdi/$m.osdi"; done
    echo "set ng_nomodcheck"
    echo "set numdgt=10"
    sed -n 's/^init = \[\(.*\)\]/\1/p' "$root/signoff/murex-vref.toml" | tr ',' '\n' | sed 's/^ *"//; s/" *$//'
  } > "$dir/.spiceinit"
  if (cd "$dir" && ngspice -b run.sp > run.log 2>&1); then :; else rc=1; fi
  if grep -q -E '^Error|simulation\(s\) aborted|[Tt]imestep too small' "$dir/run.log"; then
    echo "$crossing $bench: ngspice error, see $dir/run.log"; rc=1
  fi
  printf '%s %s: ' "$crossing" "$bench"
  grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' "$dir/run.log" | tr '\n' ' ' || true
  grep -E '^[a-z]+: ' "$dir/run.log" | head -3 | tr '\n' ' ' || true
  echo
done
exit $rc
