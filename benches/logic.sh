#!/usr/bin/env bash
# NOVICA trim logic benches in Icarus
set -euo pipefail

run=$(realpath -m "${SIGNOFF_DIR:-build/logic}")
mkdir -p "$run"

# Run each bench and pass on its figure, which must appear exactly once
declare -A figure=([novica_trim_tb]=failures [novica_trim_reset_tb]=unknown_outputs)
for bench in novica_trim_tb novica_trim_reset_tb; do
    echo "logic: $bench"
    iverilog -g2012 -s "$bench" -o "$run/$bench.vvp" "benches/$bench.sv" rtl/novica_trim.sv
    vvp -n "$run/$bench.vvp" > "$run/$bench.log"
    grep -v "^${figure[$bench]} = " "$run/$bench.log" | sed 's/^/  /'
    lines=$(grep -cE "^${figure[$bench]} = [0-9]+$" "$run/$bench.log" || true)
    if [ "$lines" != 1 ]; then
        echo "logic: $bench printed ${figure[$bench]} $lines times, see $run/$bench.log" >&2
        exit 1
    fi
    grep -E "^${figure[$bench]} = " "$run/$bench.log"
done
