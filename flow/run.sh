#!/bin/sh
set -u
cd "$(dirname "$0")/.." || exit 2
if [ -z "${FLOW_HOME:-}" ]; then
    echo "flow: FLOW_HOME is not set" >&2
    exit 2
fi
# Yosys's abc can hang where TERM is unset and TMPDIR is long, as in some CI shells
export TMPDIR=/tmp
work=$PWD/build/flow
results=$work/results/ihp-sg13g2/sequencer/base

# the stock flow's make, clear of the project make's flags and command-line variables
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" "$@"
}

# a fresh run every time: the flow's make does not see a changed config.mk or constraint.sdc
rm -rf "$work" && mkdir -p "$work" || exit 2
if ! orfs finish > "$work/make.log" 2>&1; then
    tail -n 30 "$work/make.log" >&2
    echo "flow: the stock flow failed (log build/flow/make.log)" >&2
    exit 2
fi
for file in 6_final.odb 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: the flow wrote no $file" >&2
        exit 2
    fi
done
if ! orfs run RUN_SCRIPT="$PWD/flow/slack.tcl" FLOW_SDC="$PWD/flow/constraint.sdc" > "$work/slack.log" 2>&1; then
    tail -n 30 "$work/slack.log" >&2
    echo "flow: the timing reload failed (log build/flow/slack.log)" >&2
    exit 2
fi
# the three figures, or exit 2 with none when a report is missing or garbled
python3 -m flow.report "$work/logs/ihp-sg13g2/sequencer/base/5_2_route.json" "$work/slack.log" || exit 2
