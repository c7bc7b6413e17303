#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run.sh    th_ctrl through the OpenROAD flow, timed and checked
# ------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout magic netgen iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}" "$@"
}

step() {
    local name=$1
    shift
    if ! "$@" > "$work/$name.log" 2>&1; then
        tail -20 "$work/$name.log"
        echo "flow: step $name failed" >&2
        exit 1
    fi
}

# synthesis to routed layout
step flow orfs finish

# KLayout DRC of the final GDS
# The kit's deck asks for four threads. A copy with one thread is run instead.
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > drc.lydrc
step drc orfs drc KLAYOUT_DRC_FILE="$work/drc.lydrc"

# timing at each corner alone
for corner in slow fast; do
    step "timing_$corner" orfs run RUN_SCRIPT="$root/flow/timing.tcl" TIMING_CORNER="$corner" \
        RUN_LOG_NAME_STEM="timing_$corner"
done

# LVS of the final GDS against the routed netlist
# The flow's own LVS stops on the CDL that it writes, so Magic extracts the
# GDS and Netgen compares it with a netlist written with supplies.
mkdir -p lvs
step lvs_netlist orfs run RUN_SCRIPT="$root/flow/lvs_netlist.tcl" RUN_LOG_NAME_STEM=lvs_netlist
cd lvs
step extract env FINAL_GDS="$work/results/sky130hd/th_ctrl/base/6_final.gds" \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/flow/extract.tcl" < /dev/null
step lvs netgen -batch source "$root/flow/lvs.tcl"
cd "$work"

# routed netlist through the logic bench
# The flops get 50 ps of delay so that the zero-delay clock tree cannot race
# the data.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
step netlist_build iverilog -g2012 -s th_ctrl_bench -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o netlist.vvp \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$work/results/sky130hd/th_ctrl/base/6_final.v" \
    "$root/model/cunning_hold_model.sv" "$root/benches/logic/th_ctrl_bench.sv"
step netlist vvp -n netlist.vvp +params="$root/model/params_typical.txt"

cd "$root"
python3 -m measure.flow "$work"
