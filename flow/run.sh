#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}
work=${work:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
for tool in make yosys openroad sta klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# FLOW
# Every run starts from an empty work folder, so that no stage is taken from an older run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
# The stock flow runs its stages one after another: flags of a calling make (-j, -k, -O and its
# job server) must not reach it.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc \
    >"$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
echo "flow: $(( $(date +%s) - start )) s of wall time"

results=$work/results/sky130hd/lskrect_ctrl/base
reports=$work/reports/sky130hd/lskrect_ctrl/base
logs=$work/logs/sky130hd/lskrect_ctrl/base
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" "$reports/6_drc_count.rpt" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "no $file"
done

# VIOLATIONS
route_violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no detailed route violation count in $logs/5_2_route.json"
drc_violations=$(tr -d '[:space:]' <"$reports/6_drc_count.rpt")
[[ $drc_violations =~ ^[0-9]+$ ]] || fail "unreadable DRC count in $reports/6_drc_count.rpt"
echo "route_violations = $route_violations"
echo "drc_violations = $drc_violations"
echo "violations = $(( route_violations + drc_violations ))"

# TIMING
# One corner loaded at a time, on the routed netlist and its extraction.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
        || { cat "$work/sta_$corner.log" >&2; fail "OpenSTA failed at the $corner corner"; }
    # check_setup warns of unconstrained endpoints, missing clocks and loops, and any of them
    # leaves a worst slack that says nothing.
    if grep -qi '^warning' "$work/sta_$corner.log"; then
        grep -i '^warning' "$work/sta_$corner.log" >&2
        fail "OpenSTA warned at the $corner corner"
    fi
done
setup=$(sed -n 's/^worst_setup_ns = \([-+0-9.eE]*\)$/\1/p' "$work/sta_slow.log")
hold=$(sed -n 's/^worst_hold_ns = \([-+0-9.eE]*\)$/\1/p' "$work/sta_fast.log")
[ -n "$setup" ] || fail "no setup slack in $work/sta_slow.log"
[ -n "$hold" ] || fail "no hold slack in $work/sta_fast.log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
