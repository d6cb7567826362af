#!/bin/sh
# Reset test of trovane_ctrl in Icarus; prints unknown_outputs
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl/reset}
mkdir -p "$work"
kit=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The kit's cell models stand in for the clock gate and the hand-placed gates
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/ctrl_reset.vvp" \
    "$root/tests/cases/ctrl_reset_tb.sv" "$root/rtl/trovane_ctrl.sv" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" 2> "$work/iverilog.log" || {
    cat "$work/iverilog.log" >&2
    exit 1
}

cd "$work"
vvp -n ctrl_reset.vvp > ctrl_reset.log 2>&1 || { cat ctrl_reset.log; exit 1; }
grep -v -e '^VCD' -e 'finish called' ctrl_reset.log

# A run that stopped early has fewer than 32 resets
grep -q '^reset runs 32,' ctrl_reset.log || { echo "reset test did not finish" >&2; exit 1; }
grep -q '^unknown_outputs = ' ctrl_reset.log || exit 1
