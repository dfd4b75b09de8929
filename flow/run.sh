#!/bin/sh
#------------------------------------------------------------------------------
# run.sh - test port through the stock OpenROAD flow
#------------------------------------------------------------------------------
# usage      sh flow/run.sh [OUT]    (default build/flow)
# results    OUT/results/ihp-sg13g2/testport/base/6_final.{gds,v,sdc,spef}
# Hazard: the flow's make does not see an edited SDC or config.mk, so every
# run starts from synthesis.
root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
out=${1:-build/flow}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd) || exit 1
: "${FLOW_HOME:?run.sh: FLOW_HOME not set}"
for d in logs objects reports results; do
    rm -rf "$out/$d/ihp-sg13g2/testport"
done
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    > "$out/flow.log" 2>&1 || {
    tail -30 "$out/flow.log" >&2
    echo "run.sh: flow failed, log $out/flow.log" >&2
    exit 1
}
echo "run.sh: $out/results/ihp-sg13g2/testport/base/6_final.gds"
