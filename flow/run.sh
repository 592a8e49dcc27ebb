#!/usr/bin/env bash
# torgm_ctrl through the stock ORFS flow; work, results and logs in build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/torgm_ctrl/base
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# ORFS skips a stage whose results look newer than its inputs, and it does
# not track config.mk, so every run starts clean.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# OpenROAD saves its report pictures through Qt, which wants a private
# runtime folder; this one keeps it inside the build.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"

# The ORFS Makefile looks for its tools under its own install tree unless
# told, so the ones on PATH are named.
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish

# routed netlist with every instance
# The flow's own 6_final.v leaves out its physical-only cells, which would
# drop antenna diodes with their devices, so the netlist is written again
# from the final database with fillers and all.
echo "read_db $results/6_final.odb
write_verilog $work/torgm_ctrl_routed.v" > "$work/write_netlist.tcl"
openroad -no_init -exit "$work/write_netlist.tcl" > "$work/write_netlist.log" 2>&1 \
  || { cat "$work/write_netlist.log"; exit 1; }
