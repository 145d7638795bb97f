#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work="$root/build/flow"
design="ihp-sg13g2/daymux_ctrl/base"

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done
test -f "$flow_home/Makefile" && test -d "$flow_home/platforms/ihp-sg13g2" ||
    { echo "run.sh: no OpenROAD-flow-scripts with ihp-sg13g2 at $flow_home" >&2; exit 1; }

# Every run starts empty, so that no figure is read from an earlier build.
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 ||
    { tail -n 30 "$work/flow.log" >&2; echo "run.sh: the flow stopped, see build/flow/flow.log" >&2; exit 1; }
echo "# flow $(( $(date +%s) - start )) s"

python3 "$root/measure/flow_report.py" \
    --slack "$work/reports/$design/6_corner_slack.rpt" \
    --route "$work/logs/$design/5_2_route.json"
