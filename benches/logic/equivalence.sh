#!/usr/bin/env bash
# Crusa logic against the RTL of a base commit
set -euo pipefail

cd "$(dirname "$0")/../.."
base=${1:-b3cf213}
work=build/equivalence
mkdir -p "$work"

# Rename the base's modules so that both RTLs load side by side
echo "equivalence: base RTL from $base"
git show "$base:rtl/crusa_ctrl.sv" | sed -E 's/\bmodule (crusa_\w+)/module \1_base/' >"$work/crusa_ctrl_base.sv"

echo "equivalence: compiling"
iverilog -g2012 -o "$work/equivalence.vvp" benches/logic/equivalence_tb.sv rtl/crusa_ctrl.sv "$work/crusa_ctrl_base.sv"
vvp -n "$work/equivalence.vvp" | tee "$work/equivalence.log"
grep -q '^equivalence: finished with 0 failures$' "$work/equivalence.log"
