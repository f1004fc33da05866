#!/bin/sh
set -eu
root=$(pwd)

iverilog -g2012 -s gim_ctrl_cosim -o "$SIGNOFF_DIR/gim_ctrl.vvp" benches/gim_ctrl_cosim.sv rtl/gim_ctrl.sv
printf '.include "%s"\n.include "%s"\n' "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > "$SIGNOFF_DIR/cells.inc"

cd "$SIGNOFF_DIR"
rm -f modes.raw
if ! ngspice -b "$root/benches/modes.sp" > modes.log 2>&1; then
    tail -n 20 modes.log >&2
    exit 1
fi
# ngspice carries on after some errors (a code model that cannot load its simulation, a singular step); the
# Icarus shim's short time reversals are let through (benches/post.py, sim_log_errors)
python3 "$root/benches/post.py" simlog modes.log
python3 "$root/benches/post.py" modes
