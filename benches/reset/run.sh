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

iverilog -g2012 -Wall -Wno-timescale -s opal_cal_reset_tb -o "$work/reset.vvp" \
    "${rtl[@]}" "$root/benches/reset/opal_cal_reset_tb.sv"
vvp -n "$work/reset.vvp" > "$work/reset.log"
cat "$work/reset.log"

if ! tail -n 1 "$work/reset.log" | grep -Eq '^unknown_outputs = [0-9]+$'; then
    echo "reset test stopped before its count" >&2
    exit 1
fi
