#!/usr/bin/env bash
# Crusa logic testbenches
set -u

start=$(pwd)
cd "$(dirname "$0")/../.."
work="${SIGNOFF_DIR:-build/logic}"
case "$work" in
  /*) ;;
  *) [ -n "${SIGNOFF_DIR:-}" ] && work="$start/$work" ;;
esac
mkdir -p "$work" || exit 1
iverilog="${IVERILOG:-iverilog}"

# Compile and run one testbench, then read its count of failures
total=0
for bench in phases reset; do
  echo "logic: compiling the $bench testbench"
  if ! "$iverilog" -g2012 -o "$work/$bench.vvp" "benches/logic/${bench}_tb.sv" rtl/crusa_ctrl.sv; then
    echo "logic: the $bench testbench does not compile"
    exit 1
  fi

  echo "logic: running the $bench testbench"
  vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
  status=${PIPESTATUS[0]}
  if [ "$status" -ne 0 ]; then
    echo "logic: the $bench testbench exited with status $status"
    exit 1
  fi

  count=$(sed -n "s/^logic $bench: finished with \([0-9][0-9]*\) failures\$/\1/p" "$work/$bench.log")
  if [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
    echo "logic: the $bench testbench did not finish"
    exit 1
  fi
  total=$((total + count))
done

echo "failures = $total"
