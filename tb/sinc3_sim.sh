#!/bin/sh
# ============================================================================
# sinc3_sim.sh    Compile and run the sinc3 testbench in Icarus
# ============================================================================
set -e

out=${SIGNOFF_DIR:-build/sinc3}
mkdir -p "$out"

iverilog -g2012 -o "$out/sinc3_tb.vvp" \
    rtl/sinc3.sv model/ponsig_model.sv tb/sinc3_tb.sv
cd "$out"
exec vvp -n sinc3_tb.vvp
