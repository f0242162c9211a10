#!/usr/bin/env bash
# ovalock_control synthesis check
set -euo pipefail
cd "$(dirname "$0")/.."

rtl=rtl/ovalock_control.sv
build=build/logic
mkdir -p "$build"

# Check the tools
for tool in yosys python3; do
  command -v "$tool" >/dev/null || { echo "logic_check: missing tool $tool" >&2; exit 1; }
done

# The logic bench and its reset check run in signoff only

# Synthesise with read_slang
echo "logic_check: synthesising $rtl"
yosys -q -l "$build/synth.log" -p "read_slang $rtl; synth -top ovalock_control; check -assert; tee -q -o $build/synth_stat.json stat -json"

# Report the cell count and refuse latches
python3 - "$build/synth_stat.json" <<'PY'
import json
import sys

with open(sys.argv[1]) as handle:
    modules = json.load(handle)["modules"]
module = modules.get("\\ovalock_control")
if module is None:
    sys.exit("logic_check: no ovalock_control in the synthesis statistics")
latches = {name: count for name, count in module["num_cells_by_type"].items() if "LATCH" in name.upper()}
if latches:
    sys.exit(f"logic_check: latches inferred: {latches}")
print(f"synth_cells = {module['num_cells']}")
PY
echo "logic_check: pass"
