#!/usr/bin/env bash
# Tests of the decoder's slack script on the routed block that make flow leaves in build/flow:
# the project's constraints must give 14 timed outputs, and constraints that leave outputs
# untimed must make the script fail.
set -uo pipefail
root=$(pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
odb=$root/build/flow/results/ihp-sg13g2/kq_band_decoder/base/5_route.odb
out=$(mktemp -d)
if [ ! -s "$odb" ]; then
    echo "FAIL: no routed decoder at $odb (make flow first)"
    exit 1
fi
failures=0
# case, SDC, expected exit (0 or 1), a line the log must hold
while read -r name sdc expected line; do
    KQ_CORNER=slow KQ_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib KQ_ODB=$odb KQ_SDC=$root/$sdc \
        KQ_RCX=$platform/IHP_rcx_patterns.rules KQ_PLATFORM=$platform \
        openroad -exit -no_init "$root/flow/kq_slack.tcl" >"$out/$name.log" 2>&1
    got=$?
    [ "$got" -ne 0 ] && got=1
    if [ "$got" = "$expected" ] && grep -qF -- "$line" "$out/$name.log"; then
        echo "pass: $name (exit $got)"
    else
        echo "FAIL: $name (exit $got, expected $expected; wanted '$line')"
        tail -n 5 "$out/$name.log"
        failures=$((failures + 1))
    fi
done <<'CASES'
constraints flow/constraint.sdc 0 slow_timed_outputs = 14
no_delays tests/cases/flow/no_delays.sdc 1 slow_timed_outputs = 0
no_output_delays tests/cases/flow/no_output_delays.sdc 1 slow_timed_outputs = 0
en_b6_unconstrained tests/cases/flow/en_b6_unconstrained.sdc 1 output en_b[6] is not timed
CASES
# the netlist comparison: the flow's own synthesised netlist against the simulated one, then a copy
# with one cell changed, one with a cell left out, and a netlist without the decoder
synth=$root/build/flow/results/ihp-sg13g2/kq_band_decoder/base/1_2_yosys.v
spice=$root/build/logic/kq_band_decoder.spice
sed 's/^\(xcell_3 .*\) sg13g2_inv_1$/\1 sg13g2_buf_1/' "$spice" >"$out/changed.spice"
grep -v '^xcell_7 ' "$spice" >"$out/missing.spice"
printf '* no decoder\n.subckt other a b\n.ends\n' >"$out/other.spice"
printf '* the decoder through an include, as the sign-off writes it\n.include "%s"\n' "$spice" >"$out/included.spice"
printf '* an include that is not there\n.include "%s/absent.spice"\n' "$out" >"$out/absent.spice"
while read -r name netlist expected; do
    "$root/flow/kq_same_cells.sh" "$netlist" "$synth" >"$out/$name.log" 2>&1
    got=$?
    [ "$got" -ne 0 ] && got=1
    if [ "$got" = "$expected" ]; then
        echo "pass: $name (exit $got)"
    else
        echo "FAIL: $name (exit $got, expected $expected)"
        cat "$out/$name.log"
        failures=$((failures + 1))
    fi
done <<CASES
same_cells $spice 0
one_cell_changed $out/changed.spice 1
one_cell_missing $out/missing.spice 1
no_decoder $out/other.spice 1
included $out/included.spice 0
include_missing $out/absent.spice 1
CASES
rm -rf "$out"
echo "$((10 - failures)) of 10 flow tests passed"
[ "$failures" -eq 0 ]
