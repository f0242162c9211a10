#!/usr/bin/env bash
# Compile the ovalock model and its scenario runner for one parameter file
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: model/compile.sh PARAMS_FILE OUTPUT.vvp" >&2
  exit 2
fi
root="$(cd "$(dirname "$0")/.." && pwd)"
params="$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"
[ -f "$params" ] || { echo "compile: no parameter file $1" >&2; exit 1; }

echo "compile: model with $params" >&2
iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -DOVALOCK_PARAMS="\"$params\"" -o "$2" \
  "$root/model/ovalock_params.sv" "$root"/model/{clock_input,bias_reference,delay_line,coarse_dac,charge_pump,loop_filter,phase_detector,range_detector,ovalock_model}.sv \
  "$root/rtl/ovalock_control.sv" "$root/model/ovalock_harness.sv" "$root/model/ovalock_model_tb.sv"
