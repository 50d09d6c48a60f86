#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
cores=2

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no ORFS flow at FLOW_HOME=${FLOW_HOME:-}"

# FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="$cores" finish >"$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

results=$work/results/sky130hd/trim_sequencer/base
logs=$work/logs/sky130hd/trim_sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "$file is missing"
done

# ROUTING
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
echo "route_violations = $violations"

# TIMING
# Each corner is timed in a session of its own, with the derate from the SDC, as sign-off does.
# The SPEF is read again after the SDC, because a load set after parasitics is otherwise timed wrongly.
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A libs=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
for corner in slow fast; do
    cat >"$work/sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib/sky130_fd_sc_hd__${libs[$corner]}.lib
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4
write_sdc -digits 4 $work/applied_$corner.sdc
TCL
    openroad -no_init -no_splash -threads "$cores" -exit "$work/sta_$corner.tcl" >"$work/sta_$corner.log" 2>&1 \
        || fail "timing at $corner stopped, see $work/sta_$corner.log"
done

python3 - "$work" <<'PY' || fail "timing reports could not be read"
import re, sys
work = sys.argv[1]
slack = {"max": [], "min": []}
derates = set()
for corner in ("slow", "fast"):
    log = open(f"{work}/sta_{corner}.log").read()
    if re.search(r"^\[ERROR", log, re.M):
        sys.exit(f"errors in sta_{corner}.log")
    for side in slack:
        found = re.findall(rf"^worst slack {side} (\S+)$", log, re.M)
        if len(found) != 1:
            sys.exit(f"no {side} slack in sta_{corner}.log")
        slack[side].append(float(found[0]))
    # write_sdc leaves out the type where cells and nets share a derate
    applied = {}
    for options, value in re.findall(r"^set_timing_derate ((?:-\w+ )+)(\S+)$", open(f"{work}/applied_{corner}.sdc").read(), re.M):
        options = options.split()
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in options] or ["-cell_delay", "-net_delay"]
        for kind in kinds:
            for side in ("-early", "-late"):
                if side in options:
                    applied[kind, side] = round(abs(float(value) - 1) * 100, 3)
    if len(applied) != 4:
        sys.exit(f"applied_{corner}.sdc lacks early and late derates on cells and nets: {applied}")
    derates |= set(applied.values())
if len(derates) != 1:
    sys.exit(f"unequal derates {derates}")
print(f"setup_slack_ns = {min(slack['max']):.4f}")
print(f"hold_slack_ns = {min(slack['min']):.4f}")
print(f"derate_pct = {derates.pop():g}")
PY
