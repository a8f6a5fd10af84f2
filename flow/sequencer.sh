#!/usr/bin/env bash
# Row sequencer through the stock OpenROAD flow on sky130hd, timed by OpenSTA at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/flow/sequencer
work=${1:-${SIGNOFF_DIR:-$root/build/sequencer_flow}}

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

# Tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT holds no sky130A"
for tool in make yosys openroad sta klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"

orfs_make() {
    make --no-print-directory -C "$orfs" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$design/config.mk" WORK_HOME="$orfs" NUM_CORES="${NUM_CORES:-2}" "$@"
}

flow_variable() {
    orfs_make "print-$1" | sed -n "s/^$1: //p"
}

# Flow, with its output kept out of stdout. Yosys's abc can hang with a long TMPDIR.
start=$SECONDS
TMPDIR=/tmp orfs_make finish > "$work/flow.log" 2>&1 || fail "the flow failed (log: $work/flow.log)"
flow_seconds=$((SECONDS - start))

results=$orfs/results/sky130hd/sequencer/base
reports=$orfs/reports/sky130hd/sequencer/base
route_log=$orfs/logs/sky130hd/sequencer/base/5_2_route.log
for file in "$results"/6_final.{v,spef,odb,gds} "$route_log"; do
    [ -s "$file" ] || fail "the flow left no $file"
done
for file in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# Sign-off timing, each corner in its own session
number='^-?[0-9]+(\.[0-9]+)?$'
worst=
summary=()
for corner in slow fast; do
    liberty=$(flow_variable "${corner^^}_LIB_FILES")
    [ -f "$liberty" ] || fail "no $corner Liberty file ($liberty)"
    sta_log=$work/sta_$corner.log
    STA_LIBERTY=$liberty STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef STA_SDC=$design/constraint.sdc \
        sta -no_init -no_splash -exit "$design/sta.tcl" > "$sta_log" 2>&1 || fail "OpenSTA failed at $corner (log: $sta_log)"
    line=()
    for check in setup hold; do
        slack=$(sed -n "s/^${check}_slack_ns = //p" "$sta_log")
        [[ $slack =~ $number ]] || fail "no $check slack in $sta_log"
        line+=("$check slack $slack ns")
        if [ -z "$worst" ] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
            worst=$slack
        fi
    done
    summary+=("${corner} corner (${liberty##*/}): ${line[0]}, ${line[1]}")
done

# Routing and antenna violations after the last pass of the detailed router
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
drc_logged=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -n 1)
antenna=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations\..*/\1/p' "$route_log" | tail -n 1)
[[ $drc_logged =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
[ "$drc" = "$drc_logged" ] || fail "the routing DRC report lists $drc violations and the router counted $drc_logged"
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna check in $route_log"

for text in "${summary[@]}"; do
    echo "$text"
done
echo "detailed routing: $drc DRC violations, $antenna antenna net violations"
echo "flow run time: $flow_seconds s"
echo "worst_slack_ns = $worst"
echo "violations = $((drc + antenna))"
