#!/bin/bash
# Builds the sequencer and its testbench from source in $SIGNOFF_DIR and runs them there
set -u

out=${SIGNOFF_DIR:-build/sequencer_tb}
root=$(pwd)
mkdir -p "$out" || exit 1

iverilog -g2012 -o "$out/sequencer_tb.vvp" "$root/rtl/sequencer.sv" "$root/tb/sequencer_tb.sv" || exit 1

cd "$out" || exit 1
vvp -n sequencer_tb.vvp > sequencer_tb.log
status=$?
cat sequencer_tb.log
if [ $status -ne 0 ]; then
    echo "vvp exited with status $status" >&2
    exit 1
fi

# A run that stopped early leaves a figure out
for figure in failures rows_checked unknown_outputs; do
    if ! grep -q "^$figure = [0-9][0-9]*\$" sequencer_tb.log; then
        echo "figure $figure missing from the testbench output" >&2
        exit 1
    fi
done
