#!/bin/sh
# ==============================================================================
# run.sh  logic testbench and reset test in Icarus
# ==============================================================================
set -eu

work=${SIGNOFF_DIR:-build/logic_tb}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$(dirname "$0")/../.."

# both build before either runs, so a broken file gives no figure at all
for bench in mountfold_logic_tb mountfold_logic_reset_tb; do
    iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" logic/mountfold_logic.sv "logic/tb/$bench.sv"
done

for bench in mountfold_logic_tb mountfold_logic_reset_tb; do
    vvp -n "$work/$bench.vvp"
done
