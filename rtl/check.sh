#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "check.sh: $tool is not installed" >&2; exit 1; }
done

# BENCH FIGURE: compile, run, and pass on the details and exactly one figure line
run() {
    bench=$1
    figure=$2
    log="$work/$bench.log"

    iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" "$root/rtl/$bench.sv" "$root/rtl/daymux_ctrl.sv" ||
        { echo "check.sh: $bench does not compile" >&2; return 1; }
    vvp -n "$work/$bench.vvp" > "$log" 2>&1 ||
        { cat "$log" >&2; echo "check.sh: $bench stopped with an error" >&2; return 1; }

    grep '^# ' "$log"
    count=$(grep -c -E "^$figure = [0-9]+\$" "$log")
    if [ "$count" -ne 1 ]; then
        echo "check.sh: $bench printed $count lines of $figure, expected one" >&2
        return 1
    fi
    grep -E "^$figure = [0-9]+\$" "$log"
}

run daymux_ctrl_tb bench_failures || exit 1
run daymux_ctrl_reset_tb reset_unknowns || exit 1
