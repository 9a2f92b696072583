#!/usr/bin/env bash
# kq_flow: the band decoder through the stock OpenROAD flow for ihp-sg13g2, then its slacks
# Usage: flow/kq_flow.sh [SDC]   (from the project's root; SDC defaults to flow/constraint.sdc)
# The flow starts from the decoder's gate netlist (build/logic/kq_band_decoder.v, from make decoder),
# and its synthesised netlist must hold the same cells as the SPICE netlist that the circuit
# simulates ($SIGNOFF_NETLIST under signoff, else build/logic/kq_band_decoder.spice).
# Prints setup_slack_ns, hold_slack_ns and route_violations, and exits non-zero when the flow
# fails, when the netlists differ, when a slack is not finite or when any of the 14 outputs is
# left untimed.
set -euo pipefail
root=$(pwd)
sdc=$(realpath "${1:-flow/constraint.sdc}")
work=${KQ_FLOW_WORK:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}
work=${work:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$work"

# the stock flow, synthesis to detailed route; its outputs stay in the work folder
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    KQ_ROOT="$root" KQ_SDC="$sdc" route >"$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log"
    echo "error: the OpenROAD flow failed; see $work/flow.log"
    exit 1
}
results=$work/results/ihp-sg13g2/kq_band_decoder/base
reports=$work/reports/ihp-sg13g2/kq_band_decoder/base
for file in "$results/1_2_yosys.v" "$results/5_route.odb" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || { echo "error: the flow left no $file"; exit 1; }
done

# the cells that the flow placed and routed are those that the circuit simulates
netlist=${SIGNOFF_NETLIST:-$root/build/logic/kq_band_decoder.spice}
"$root/flow/kq_same_cells.sh" "$netlist" "$results/1_2_yosys.v"

# route violations: each violation in the detailed router's report opens with "violation type",
# and the router's log closes with its own count; both must be there and agree
violations=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
logged=$(grep -E 'DRT-0199\]\s+Number of violations = ' "$work/logs/ihp-sg13g2/kq_band_decoder/base/5_2_route.log" \
    | tail -n 1 | sed 's/.*= //; s/\.$//')
if [ -z "$logged" ] || [ "$logged" != "$violations" ]; then
    echo "error: the router's log gives '${logged}' violations and its report ${violations}"
    exit 1
fi
echo "route_violations = $violations"

# slacks at the slow and the fast corner, each corner alone, with a 5% derate
platform=$FLOW_HOME/platforms/ihp-sg13g2
for corner in slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib; do
    name=${corner%%:*}
    KQ_CORNER=$name KQ_LIB=$platform/lib/${corner#*:} KQ_ODB=$results/5_route.odb KQ_SDC=$sdc \
        KQ_RCX=$platform/IHP_rcx_patterns.rules KQ_PLATFORM=$platform \
        openroad -exit -no_init "$root/flow/kq_slack.tcl" >"$work/slack_$name.log" 2>&1 || {
        grep -E '^error' "$work/slack_$name.log" || tail -n 20 "$work/slack_$name.log"
        echo "error: the slack script failed at the $name corner; see $work/slack_$name.log"
        exit 1
    }
done

# the worst of both corners; a figure that either corner did not print fails
cat "$work"/slack_slow.log "$work"/slack_fast.log | awk '
    /^(slow|fast)_timed_outputs = / { timed[$1] = $3 }
    /^(slow|fast)_setup_slack_ns = / { setup[$1] = $3; ns++ }
    /^(slow|fast)_hold_slack_ns = / { hold[$1] = $3; nh++ }
    END {
        if (timed["slow_timed_outputs"] != 14 || timed["fast_timed_outputs"] != 14 || ns != 2 || nh != 2) {
            print "error: a corner left an output untimed or printed no slack"; exit 1
        }
        s = setup["slow_setup_slack_ns"]; if (setup["fast_setup_slack_ns"] < s) s = setup["fast_setup_slack_ns"]
        h = hold["slow_hold_slack_ns"]; if (hold["fast_hold_slack_ns"] < h) h = hold["fast_hold_slack_ns"]
        printf "slow corner: setup %.4f ns, hold %.4f ns; fast corner: setup %.4f ns, hold %.4f ns\n",
            setup["slow_setup_slack_ns"], hold["slow_hold_slack_ns"], setup["fast_setup_slack_ns"], hold["fast_hold_slack_ns"]
        printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\ntimed_outputs = 14\n", s, h
    }'
