#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

# Another design under test can be named on the command line.
if [ $# -gt 0 ]; then
    rtl=("$@")
else
    rtl=("$root/rtl/opal_cal.sv")
fi

iverilog -g2012 -Wall -Wno-timescale -s opal_cal_tb -o "$work/logic.vvp" \
    "${rtl[@]}" "$root/benches/logic/opal_cal_tb.sv"
vvp -n "$work/logic.vvp" > "$work/logic.log"
cat "$work/logic.log"

if ! tail -n 1 "$work/logic.log" | grep -Eq '^failures = [0-9]+$'; then
    echo "logic bench stopped before its failure count" >&2
    exit 1
fi
