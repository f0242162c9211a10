#!/usr/bin/env python3
"""Logic bench"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "common"))

from spicebench import BenchError, cpu_minutes, reporter  # noqa: E402

# Parameter sets the bench closes its loops around: the hand-set corners and a tt set whose pump is too
# weak to lock within the watchdog
PARAMETER_SETS = {
    "tt": ROOT / "model" / "params_typical.svh",
    "ss_hot": ROOT / "tests" / "cases" / "model" / "params_ss_hot.svh",
    "ff_cold": ROOT / "tests" / "cases" / "model" / "params_ff_cold.svh",
    "tt_weak_pump": ROOT / "tests" / "cases" / "model" / "params_tt_weak_pump.svh",
}
SEED = 1

CASE_LINE = re.compile(r"^case (\S+) (pass|fail): (.*)$")
COUNT_LINE = re.compile(r"^(set_cases|set_failures|reset_unknown|reset_samples) = (\d+)$")
QUIET_LINE = re.compile(r"^(harness: |ovalock_model: |logic_bench: |reset_check: |\S+: \$finish called at )")

progress = reporter("logic")


def parse_bench(text):
    """Read one set's log into its cases; refuse a log that is cut short, garbled or inconsistent."""
    cases = []
    counts = {}
    done = False
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        case = CASE_LINE.match(line)
        count = COUNT_LINE.match(line)
        if case:
            cases.append((case.group(1), case.group(2) == "pass", case.group(3)))
        elif count:
            counts[count.group(1)] = int(count.group(2))
        elif line == "logic_bench: done":
            done = True
        elif not QUIET_LINE.match(line):
            raise BenchError(f"unparsed line in the logic bench log: {line}")
    if not done:
        raise BenchError("the logic bench log ends before its last case")
    if "set_cases" not in counts or "set_failures" not in counts:
        raise BenchError("the logic bench log has no case count")
    if counts["set_cases"] != len(cases) or counts["set_failures"] != sum(not passed for _, passed, _ in cases):
        raise BenchError("the logic bench's own counts disagree with its case lines")
    if not cases:
        raise BenchError("the logic bench ran no case")
    return cases


def parse_reset(text):
    """Read the reset check's log into its count of unknown output bits."""
    counts = {}
    for line in text.splitlines():
        count = COUNT_LINE.match(line.strip())
        if count:
            counts[count.group(1)] = int(count.group(2))
    if "reset_unknown" not in counts or not counts.get("reset_samples"):
        raise BenchError("the reset check printed no reset_unknown or no samples")
    verdict = "reset_check: pass" if counts["reset_unknown"] == 0 else "reset_check: fail"
    if verdict not in text.splitlines():
        raise BenchError("the reset check did not finish with a verdict that matches its count")
    return counts["reset_unknown"]


def run(command, log):
    """Run one tool, keep its output, and fail on a non-zero exit. The bench's time-out in signoff bounds it."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(str(part) for part in command)} exited with {result.returncode}; see {log}")
    return result.stdout


def main():
    begun = time.monotonic()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)

    # Check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool {tool}")

    # Run the reset check on the RTL alone
    progress("compiling the reset check")
    reset_build = workdir / "reset_check.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(reset_build),
         str(ROOT / "bench" / "logic" / "reset_check.sv"), str(ROOT / "rtl" / "ovalock_control.sv")],
        workdir / "reset_check_compile.log")
    progress("running the reset check")
    reset_unknown = parse_reset(run(["vvp", "-n", str(reset_build)], workdir / "reset_check.log"))

    # Run the cases of every parameter set
    cases = []
    for name, params in PARAMETER_SETS.items():
        progress(f"compiling the model with the {name} parameters")
        build = workdir / f"logic_{name}.vvp"
        run(["bash", str(ROOT / "model" / "compile.sh"), str(params), str(build),
             str(ROOT / "bench" / "logic" / "logic_bench.sv")], workdir / f"compile_{name}.log")
        progress(f"running the {name} cases")
        found = parse_bench(run(["vvp", "-n", str(build), f"+set={name}", f"+seed={SEED}"],
                                workdir / f"logic_{name}.log"))
        for case, passed, detail in found:
            print(f"case {case} {'pass' if passed else 'fail'}: {detail}", flush=True)
        cases.extend(found)

    failures = sum(not passed for _, passed, _ in cases)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknown = {reset_unknown}")
    print(f"run_seconds = {time.monotonic() - begun:.0f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main()
    except BenchError as error:
        print(f"run_seconds = {time.monotonic() - started:.0f}", flush=True)
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
        print(f"logic: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
