#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/test_decoder/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work/home/runtime"
chmod 700 "$work/home/runtime"

# Yosys keeps a history under HOME and KLayout a settings folder, so both get one inside build/.
export HOME=$work/home
export XDG_CONFIG_HOME=$HOME/config XDG_CACHE_HOME=$HOME/cache XDG_STATE_HOME=$HOME/state
export XDG_DATA_HOME=$HOME/data XDG_RUNTIME_DIR=$HOME/runtime KLAYOUT_HOME=$HOME/klayout

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow failed; see $work/flow.log"; exit 1; }

# routed netlist as kit cell SPICE
ROUTED_ODB=$results/6_final.odb ROUTED_CDL=$work/test_decoder.cdl \
CELL_SPICE=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
  openroad -exit -no_init -no_splash -threads 1 flow/cdl.tcl > "$work/cdl.log" 2>&1 \
  || { cat "$work/cdl.log"; exit 1; }

python3 -m flow.netlist --cdl "$work/test_decoder.cdl" --spef "$results/6_final.spef" \
  --listed signoff/lna.toml --out "$work/test_decoder.spice" --lvs-out "$work/test_decoder_lvs.spice"
