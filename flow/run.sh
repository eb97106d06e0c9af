#!/usr/bin/env bash
# fagus_ctrl through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: flow/run.sh RUN_FOLDER}
mkdir -p "$out"
cd "$out"

# keep abc's temporary files on a short path
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$PWD")

# take the design from Verilog to the routed, filled layout and its GDS
"${flow[@]}" finish

# time and count the routed design at each corner
"${flow[@]}" RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_fagus_report run
