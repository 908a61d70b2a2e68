#!/bin/sh
set -u

out=${1:-${SIGNOFF_DIR:-build/rtl-bench}}
seed=${GAINSEQ_SEED:-1}
mkdir -p "$out" || exit 1

# COMPILE
for bench in gainseq_tb gainseq_reset_tb; do
    iverilog -g2012 -o "$out/$bench.vvp" rtl/gainseq.sv "tb/$bench.sv" || exit 1
done

# SIMULATE
timeout 120 vvp -n "$out/gainseq_tb.vvp" "+seed=$seed" >"$out/gainseq_tb.log" 2>&1 || exit 1
timeout 60 vvp -n "$out/gainseq_reset_tb.vvp" >"$out/gainseq_reset_tb.log" 2>&1 || exit 1
grep '^failure at' "$out/gainseq_tb.log"

# FIGURES
# Each figure must appear exactly once as an integer, or the bench has not run to its end.
figures=""
for figure in failures checked_cycles timed_changes unknown_outputs; do
    lines=$(grep -h -E "^$figure = [0-9]+\$" "$out/gainseq_tb.log" "$out/gainseq_reset_tb.log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "gainseq bench: no single line for $figure" >&2
        exit 1
    fi
    figures="$figures$lines
"
done
printf '%s' "$figures"
