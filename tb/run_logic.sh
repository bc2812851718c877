#!/bin/sh
set -u
cd "$(dirname "$0")/.." || exit 2
out=build/logic
mkdir -p "$out" || exit 2

total=0
for pair in tb_sequencer:mismatches tb_reset:unknown_or_wrong; do
    name=${pair%%:*}
    key=${pair#*:}
    log=$out/$name.log
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" \
            tb/seq_model.sv "tb/$name.sv" rtl/sequencer.sv > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "run_logic: $name could not be compiled" >&2
        exit 2
    fi
    if ! vvp -n "$out/$name.vvp" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "run_logic: $name did not run to its end" >&2
        exit 2
    fi
    # a missing or repeated result line exits 2, so that an unfinished bench never counts as zero failures
    n=$(sed -n "s/^RESULT $key = \([0-9][0-9]*\)\$/\1/p" "$log")
    if [ -z "$n" ] || [ "$(printf '%s\n' "$n" | wc -l)" -ne 1 ]; then
        tail -n 20 "$log" >&2
        echo "run_logic: $name printed no single result line (log $log)" >&2
        exit 2
    fi
    echo "run_logic: $name $key $n (log $log)" >&2
    total=$((total + n))
done
echo "failures = $total"
