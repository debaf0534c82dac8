#!/usr/bin/env bash
# Crusa logic through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
python=${PYTHON:-$root/.venv/bin/python}
design=crusa_ctrl
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base

say() { echo "flow: $*" >&2; }
fail() { say "$*"; exit 1; }

# make runs in the work folder because the flow writes some files into its current folder
orfs() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@")
}

# Check the tools and kit
for tool in make yosys openroad klayout iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the flow's Makefile"
[[ -d ${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib ]] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
[[ -f $cells/primitives.v && -f $cells/sky130_fd_sc_hd.v ]] || fail "no sky130_fd_sc_hd cell Verilog under PDK_ROOT"
[[ -x $python ]] || fail "no Python at $python (run make venv)"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow a stage at a time on two threads
for stage in synth floorplan place cts route finish; do
    say "$stage"
    if ! orfs "$stage" >>"$work/flow.log" 2>&1; then
        tail -n 20 "$work/flow.log" >&2
        fail "the flow stopped in $stage (build/flow/flow.log)"
    fi
done

# Check the flow's results
# A clean route leaves an empty DRC report, so the report need only exist.
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [[ -s $file ]] || fail "the flow left no ${file#"$root"/}"
done
[[ -f $reports/5_route_drc.rpt ]] || fail "the flow left no DRC report of the route"

# Time each corner in a session of its own
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    lib=$(orfs "print-$name" | sed -n "s/^$name: //p")
    [[ -f $lib ]] || fail "flow/config.mk gives no single $name: '$lib'"
    say "timing at the $corner corner ($(basename "$lib"))"
    if ! FLOW_LIBERTY=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
            FLOW_SDC=$root/flow/constraint.sdc FLOW_FIGURES=$work/sta_$corner.txt \
            openroad -no_init -exit -threads 2 "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        fail "timing failed at the $corner corner (build/flow/sta_$corner.log)"
    fi
done

# Simulate the routed netlist in normal mode after ready
say "gate-level simulation of the routed netlist"
mkdir -p "$work/power"
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 "-DPOWER_VCD=\"$work/power/window.vcd\"" \
        -o "$work/power/power_tb.vvp" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
        "$results/6_final.v" "$root/benches/logic/power_tb.sv" >"$work/power/compile.log" 2>&1; then
    tail -n 20 "$work/power/compile.log" >&2
    fail "the routed netlist does not compile with the cell models (build/flow/power/compile.log)"
fi
if ! vvp -n "$work/power/power_tb.vvp" >"$work/power/simulation.log" 2>&1; then
    tail -n 20 "$work/power/simulation.log" >&2
    fail "the gate-level simulation failed (build/flow/power/simulation.log)"
fi
grep '^power_tb:' "$work/power/simulation.log" | sed 's/^power_tb: /flow: /' >&2
[[ -s $work/power/window.vcd ]] || fail "the gate-level simulation wrote no VCD"

# Take the power at tt with the window's activity
typical=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[[ -f $typical ]] || fail "no tt Liberty at $typical"
say "power at tt ($(basename "$typical"))"
if ! FLOW_LIBERTY=$typical FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
        FLOW_SDC=$root/flow/constraint.sdc FLOW_SCOPE=power_tb/dut FLOW_VCD=$work/power/window.vcd \
        FLOW_REPORT=$work/power/power_tt.rpt \
        openroad -no_init -exit -threads 2 "$root/flow/power.tcl" >"$work/power/power_tt.log" 2>&1; then
    tail -n 20 "$work/power/power_tt.log" >&2
    fail "the power report failed (build/flow/power/power_tt.log)"
fi

# Count violations and print the figures
say "figures"
"$python" "$root/tools/flow_figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    "$work/sta_slow.txt" "$work/sta_fast.txt"
"$python" "$root/tools/logic_power.py" "$work/power/power_tt.rpt"
