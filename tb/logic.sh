#!/usr/bin/env bash
# Controller logic bench: every vector in Verilator, then the reset test in Icarus
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cd "$work"

for tool in verilator iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: missing tool $tool" >&2; exit 1; }
done

# A compile error shows its log and stops here, so no figure is printed.
compile() {
  local log=$1
  shift
  if ! "$@" >"$log" 2>&1; then
    cat "$log" >&2
    echo "logic: compile failed, see $log" >&2
    exit 1
  fi
}

# A run that ends without its count is an error, whatever the simulator's
# exit status.
simulate() {
  local log=$1 figure=$2
  shift 2
  "$@" | tee "$log"
  grep -q "^$figure = [0-9][0-9]*$" "$log" || { echo "logic: no $figure in $log" >&2; exit 1; }
}

# every input vector
rm -rf verilator
compile verilator.log verilator --binary --timing --timescale 1ns/1ps -j 2 -Wall -Wno-DECLFILENAME \
  --top-module rx_ctrl_tb --Mdir verilator "$root/rtl/rx_ctrl.sv" "$root/tb/rx_ctrl_tb.sv"
simulate vectors.log failures ./verilator/Vrx_ctrl_tb +verilator+quiet

# reset with unknown inputs
compile iverilog.log iverilog -g2012 -Wall -o reset.vvp "$root/rtl/rx_ctrl.sv" "$root/tb/rx_ctrl_reset_tb.sv"
simulate reset.log unknowns vvp -n reset.vvp
