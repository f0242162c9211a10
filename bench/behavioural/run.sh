#!/usr/bin/env bash
# Behavioural loop starts
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/behavioural"
mkdir -p "$work"
cd "$work"

# Check the tools
for tool in iverilog ngspice python3; do
  command -v "$tool" >/dev/null || { echo "behavioural: missing tool $tool" >&2; exit 1; }
done

# Compile the control logic for d_cosim
echo "behavioural: compiling control_cosim"
iverilog -g2012 -Wno-timescale -o control_cosim "$root/bench/loop/control_cosim.sv" "$root/rtl/ovalock_control.sv"

# Read one "name = value" figure from a log
figure() {
  local value
  value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
  [ -n "$value" ] || { echo "behavioural: no $1 in $2" >&2; return 1; }
  echo "$value"
}

# Run one start and print its figures
run_start() {
  local name=$1 fref=$2 cycles=$3 voltage=$4 sim_args=$5
  local deck="loop_$name.sp" log="loop_$name.log" edges="edges_$name.txt"

  echo "behavioural: $name at $fref Hz"
  sed -e "s/^\.param fref = .*/.param fref = $fref/" \
      -e "s/^\.param stop_cycles = .*/.param stop_cycles = $cycles/" \
      -e "s/^\.param start_voltage = .*/.param start_voltage = $voltage/" \
      -e "s/sim_args=\[[^]]*\]/sim_args=[$sim_args]/" \
      "$root/bench/behavioural/loop.sp" > "$deck"
  ngspice -b "$deck" > "$log" 2>&1 || { echo "behavioural: ngspice failed, see $work/$log" >&2; return 1; }
  grep -q '^loop: figures' "$log" || { echo "behavioural: no figures in $work/$log" >&2; return 1; }

  local period enable_time open_time locked_time code trim cal_fail
  period=$(figure period "$log")
  enable_time=$(figure enable_time "$log")
  open_time=$(figure open_time "$log")
  locked_time=$(figure locked_time "$log")
  code=$(figure final_code "$log")
  trim=$(figure final_trim "$log")
  cal_fail=$(figure cal_fail "$log")

  # Measure the line delay from the last reopening of the line, where it starts empty.
  awk -v start="$open_time" 'NR == 1 || $1 >= start' loop_edges.txt > "$edges"
  rm -f loop_edges.txt
  python3 "$root/scripts/measure.py" "$edges" --launch line_in --arrive tap16 --edge fall \
    --period "$period" > "measure_$name.txt"

  local settle static
  settle=$(figure settle_cycles "measure_$name.txt")
  static=$(figure static_error_ps "measure_$name.txt")
  python3 - "$name" "$period" "$enable_time" "$open_time" "$locked_time" "$settle" "$static" \
    "$code" "$trim" "$cal_fail" <<'PY'
import math
import sys

name, period, enable, opened, locked, settle, static, code, trim, cal_fail = sys.argv[1:]
period, enable, opened, locked = float(period), float(enable), float(opened), float(locked)
open_cycles = math.ceil((opened - enable) / period)
print(f"{name}: open_cycles = {open_cycles}")
print(f"{name}: settle_cycles = {open_cycles + int(settle)}")
print(f"{name}: locked_cycles = {math.ceil((locked - enable) / period) if locked > 0 else 'never'}")
print(f"{name}: static_error_ps = {static}")
print(f"{name}: final_code = {round(float(code))}")
print(f"{name}: final_trim = {round(float(trim))}")
print(f"{name}: cal_fail = {round(float(cal_fail) / 1.8)}")
PY
}

# Cold starts from reset with vlf and vctrl at 0 V
run_start cold_400mhz 400e6 320 0 '"control_cosim"'
run_start cold_200mhz 200e6 320 0 '"control_cosim"'

# Loop starts at 400 MHz at the cold start's landing code 11, with vlf and vctrl at the code's
# level (1.147 V) and at 1.3 periods (0.720 V)
run_start loop_landing_400mhz 400e6 120 1.1467 '"control_cosim" "+start:loop" "+code:11" "+trim:0"'
run_start loop_slow_400mhz 400e6 120 0.7203 '"control_cosim" "+start:loop" "+code:11" "+trim:0"'
echo "behavioural: done (behavioural model, cycles counted from enable at reset release)"
