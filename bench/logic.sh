#!/bin/sh
# Sequencer bench around the ideal modulator, and the reset test, both in Icarus.
set -eu
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/logic_tb" rtl/beadle_seq.sv rtl/tb/logic_tb.sv
vvp -n "$out/logic_tb" | grep -E '^(FAIL|failures = )'
iverilog -g2012 -o "$out/reset_tb" rtl/beadle_seq.sv rtl/tb/reset_tb.sv
vvp -n "$out/reset_tb" | grep -E '^unknown_outputs = '
