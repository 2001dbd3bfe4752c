#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : sequencer through the ORFS flow, routed figures
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
stage=sky130hd/aticyc_seq/base
reports=$work/reports/$stage
logs=$work/logs/$stage

# yosys's abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

# With --parse-only DIR, the reports of an earlier run are read from DIR
# and the flow is not started.
if [[ ${1:-} == --parse-only ]]; then
    [[ $# -eq 2 && -d $2 ]] || fail "--parse-only needs one folder of reports"
    reports=$2
    logs=$2
elif [[ $# -gt 0 ]]; then
    fail "unknown option $1"
else
    # flow from source
    rm -rf "$work"
    mkdir -p "$work"
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            finish > "$work/flow.log" 2>&1; then
        tail -n 20 "$work/flow.log" >&2
        fail "ORFS stopped, see $work/flow.log"
    fi
fi

# routed slack at each corner
slack_report=$reports/6_corner_slack.rpt
[[ -s $slack_report ]] || fail "no corner slack report ($slack_report)"

slack() {
    local value
    value=$(awk -v corner="$1" -v check="$2" \
        '$1 == corner && $2 == check { print $3; found++ } END { exit found != 1 }' \
        "$slack_report") || fail "no single $1 $2 line in $slack_report"
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1 $2 slack unreadable: '$value'"

    # an unconstrained design reports 1e30 or more, which is no slack
    awk -v v="$value" 'BEGIN { exit !(v > -1e6 && v < 1e6) }' \
        || fail "$1 $2 slack out of range: $value"
    echo "$value"
}

setup_slow=$(slack slow setup)
hold_slow=$(slack slow hold)
setup_fast=$(slack fast setup)
hold_fast=$(slack fast hold)

# routing and antenna violations
route_metrics=$logs/5_2_route.json
[[ -s $route_metrics ]] || fail "no route metrics ($route_metrics)"
violations=$(python3 - "$route_metrics" <<'EOF'
import json, sys

metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
missing = [key for key in keys if not isinstance(metrics.get(key), int) or metrics[key] < 0]
if missing:
    sys.exit("flow: route metrics lack " + ", ".join(missing))
print(sum(metrics[key] for key in keys))
EOF
) || exit 1

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $violations"
