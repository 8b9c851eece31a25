#!/bin/sh
set -eu

bench=$1
work=${SIGNOFF_DIR:-build/logic}/$bench
mkdir -p "$work"

# trim_sar.sv has no timescale and takes the bench's
iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" -s "$bench" \
    benches/logic/channel_model.sv "benches/logic/$bench.sv" rtl/trim_sar.sv

# A bench that finds failures still exits 0, so that its figures are judged
status=0
vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || status=$?
cat "$work/$bench.log"
if [ "$status" -ne 0 ]; then
    echo "vvp exited with status $status" >&2
    exit 1
fi
if ! grep -Eq '^(cases|checks) = [1-9]' "$work/$bench.log"; then
    echo "no case ran" >&2
    exit 1
fi
