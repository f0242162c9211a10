#!/usr/bin/env bash
# Compile the ovalock model with the scenario runner or another top for one parameter file
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
  echo "usage: model/compile.sh PARAMS_FILE OUTPUT.vvp [TOP.sv]" >&2
  exit 2
fi
root="$(cd "$(dirname "$0")/.." && pwd)"
params="$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"
[ -f "$params" ] || { echo "compile: no parameter file $1" >&2; exit 1; }
top="${3:-$root/model/ovalock_model_tb.sv}"
[ -f "$top" ] || { echo "compile: no top file $top" >&2; exit 1; }

echo "compile: model with $params" >&2
# Name the top, so the harness is not elaborated beside another one
iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -DOVALOCK_PARAMS="\"$params\"" -o "$2" \
  -s "$(basename "$top" .sv)" \
  "$root/model/ovalock_params.sv" "$root"/model/{clock_input,bias_reference,delay_line,coarse_dac,charge_pump,loop_filter,phase_detector,range_detector,ovalock_model}.sv \
  "$root/rtl/ovalock_control.sv" "$root/model/ovalock_harness.sv" "$top"
