#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 3 ]; then
    echo "usage: icarus.sh BENCH TOP FIGURE [DESIGN...]" >&2
    exit 2
fi
bench=$1
top=$2
figure=$3
shift 3

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

# Another design under test can be named on the command line.
if [ $# -gt 0 ]; then
    rtl=("$@")
else
    rtl=("$root/rtl/opal_cal.sv")
fi

iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$work/$bench.vvp" \
    "${rtl[@]}" "$root/benches/$bench/$top.sv"
vvp -n "$work/$bench.vvp" > "$work/$bench.log"
cat "$work/$bench.log"

if ! tail -n 1 "$work/$bench.log" | grep -Eq "^$figure = [0-9]+\$"; then
    echo "$bench stopped before its $figure count" >&2
    exit 1
fi
