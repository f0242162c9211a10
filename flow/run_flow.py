#!/usr/bin/env python3
"""Logic flow bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
TOOLS = ("make", "openroad", "yosys", "klayout", "magic", "netgen")

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
COUNT_LINE = re.compile(r"^(max slew|max capacitance|max fanout|antenna) violation count (\d+)$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "Complete detail routing."
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\S+%)?\s*$")
LVS_RESULT = re.compile(r"^Final result:\s*(.*)$")
ELECTRICAL = ("max slew", "max capacitance", "max fanout")
MAKE_ERROR = re.compile(r"\*\*\* \[(?:.*?:\d+: )?([^\]]+)\] Error")
TOOL_ERROR = re.compile(r"\bERROR\b|^Error\b")


class FlowError(RuntimeError):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


# Report parsing

def read_section(folder, name):
    """Text of one report file; a missing section fails."""
    path = Path(folder) / name
    if not path.is_file():
        raise FlowError(f"missing report section {name} in {folder}")
    return path.read_text()


def constraint_problems(text):
    """Fail on any finding of check_setup, since an unconstrained path would be left out of the slack."""
    findings = [line.strip() for line in text.splitlines() if line.strip()]
    if findings:
        raise FlowError(f"check_setup: {'; '.join(findings[:5])}")


def path_slack(text, section):
    """Worst slack in ns over the paths of one report_checks section."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        found = SLACK_LINE.match(line)
        if not found:
            raise FlowError(f"{section}: unparsed slack line: {line.strip()}")
        value = float(found.group(1))
        met = found.group(2) == "MET"
        if value != 0 and met != (value > 0):
            raise FlowError(f"{section}: slack {value} is marked {found.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{section}: no timed path in the report")
    return min(slacks)


def worst(figures):
    """Corner and value of the lowest figure."""
    if not figures:
        raise FlowError("no corner to compare")
    corner = min(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def violation_counts(text, kinds, section):
    """Violation counts by kind; every line must be a count, and every kind must be there."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = COUNT_LINE.match(line.strip())
        if not found:
            raise FlowError(f"{section}: unparsed line: {line.strip()}")
        if found.group(1) in counts:
            raise FlowError(f"{section}: {found.group(1)} counted twice")
        counts[found.group(1)] = int(found.group(2))
    missing = [kind for kind in kinds if kind not in counts]
    if missing:
        raise FlowError(f"{section}: no count of {', '.join(missing)}")
    return counts


def route_violations(text):
    """Design-rule violations left by the last detailed routing pass."""
    last = None
    done_after = False
    for line in text.splitlines():
        found = ROUTE_COUNT.search(line)
        if found:
            last = int(found.group(1))
            done_after = False
        elif ROUTE_DONE in line:
            done_after = True
    if last is None:
        raise FlowError("the routing log holds no violation count")
    if not done_after:
        raise FlowError("the routing log ends before detailed routing completed")
    return last


def power_watts(text):
    """Total power in W from report_power, checked against its own parts."""
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines() if line.strip().startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowError("the power report has no single parsable Total row")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise FlowError(f"unparsed power row: {totals[0].group(0)}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"the power row's parts do not add up to its total: {totals[0].group(0)}")
    return total


def lvs_verdict(text):
    """Netgen's final result, and whether the netlists match uniquely."""
    results = [LVS_RESULT.match(line.strip()) for line in text.splitlines()]
    results = [found.group(1).strip() for found in results if found]
    if not results:
        raise FlowError("the LVS report has no final result")
    verdict = results[-1]
    return verdict, verdict in ("Circuits match uniquely.", "Netlists match uniquely.")


# Tools

def run(command, log, env=None, cwd=WORK):
    """Run one tool into its log, and fail on a non-zero exit.

    No tool is stopped on elapsed time here, because the bench's own time-out in signoff bounds the run."""
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}: {failed_step(Path(log))}")


def failed_step(log):
    """The failed step and its first error, from a run's log."""
    text = log.read_text(errors="replace").splitlines()
    targets = [found.group(1) for found in map(MAKE_ERROR.search, text) if found]
    stages = [line.strip() for line in text if line.startswith("Running ")]
    step = targets[0] if targets else (stages[-1] if stages else "unknown step")
    errors = [line.strip() for line in text if TOOL_ERROR.search(line)]
    detail = errors[0] if errors else (text[-1].strip() if text else "empty log")
    return f"{step}: {detail} (see {log})"


def flow_variables(names):
    """Values of the flow's own variables for this design."""
    command = ["make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()[-300:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def main():
    begun = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")

    # Start from an empty work folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    variables = flow_variables(["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYPICAL_LIB_FILES",
                                "SDC_FILE", "NUM_CORES"])
    results = Path(variables["RESULTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    env = dict(os.environ, NUM_CORES=variables["NUM_CORES"])

    # Run the stock flow from synthesis to the streamed layout
    progress(f"running the OpenROAD flow in {WORK}")
    run(["make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
         f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"], WORK / "flow.log", env)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow finished without {name}")

    # Time, check and estimate the routed layout
    progress("timing the routed layout at the slow and fast corners")
    report_dir = WORK / "report"
    report_dir.mkdir()
    lvs_dir = WORK / "lvs"
    lvs_dir.mkdir()
    report_env = dict(env, SLOW_LIB_FILES=variables["SLOW_LIB_FILES"], FAST_LIB_FILES=variables["FAST_LIB_FILES"],
                      TYPICAL_LIB_FILES=variables["TYPICAL_LIB_FILES"], ROUTED_ODB=str(results / "6_final.odb"),
                      ROUTED_SPEF=str(results / "6_final.spef"), FLOW_SDC=variables["SDC_FILE"],
                      REPORT_DIR=str(report_dir), LVS_NETLIST=str(lvs_dir / "routed.v"))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "report.tcl")],
        WORK / "report.log", report_env)

    # Extract the streamed layout and compare it with the routed netlist
    progress("extracting the layout with Magic")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    lvs_env = dict(report_env, ROUTED_GDS=str(results / "6_final.gds"), LAYOUT_NETLIST=str(lvs_dir / "layout.spice"),
                   CELL_NETLIST=str(kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"),
                   NETGEN_SETUP=str(kit / "libs.tech" / "netgen" / "sky130A_setup.tcl"),
                   LVS_REPORT=str(lvs_dir / "lvs.rpt"))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "libs.tech" / "magic" / "sky130A.magicrc"),
         str(FLOW / "lvs_extract.tcl")], lvs_dir / "extract.log", lvs_env, cwd=lvs_dir)
    if not (lvs_dir / "layout.spice").is_file():
        raise FlowError(f"Magic wrote no layout netlist; see {lvs_dir / 'extract.log'}")
    progress("comparing the netlists with Netgen")
    run(["netgen", "-batch", "source", str(FLOW / "lvs_compare.tcl")], lvs_dir / "compare.log", lvs_env,
        cwd=lvs_dir)
    verdict, matched = lvs_verdict(read_section(lvs_dir, "lvs.rpt"))
    if not matched:
        raise FlowError(f"LVS: {verdict} (see {lvs_dir / 'lvs.rpt'})")
    progress(f"LVS: {verdict}")

    # Read the figures
    constraint_problems(read_section(report_dir, "check_setup.rpt"))
    setup = {corner: path_slack(read_section(report_dir, f"setup_{corner}.rpt"), f"setup_{corner}")
             for corner in CORNERS}
    hold = {corner: path_slack(read_section(report_dir, f"hold_{corner}.rpt"), f"hold_{corner}")
            for corner in CORNERS}
    counts = violation_counts(read_section(report_dir, "electrical.rpt"), ELECTRICAL, "electrical")
    counts.update(violation_counts(read_section(report_dir, "antenna.rpt"), ("antenna",), "antenna"))
    counts["route drc"] = route_violations(read_section(logs, "5_2_route.log"))
    power = power_watts(read_section(report_dir, "power.rpt"))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")
    for kind in ("route drc", "antenna", "max slew", "max capacitance", "max fanout"):
        print(f"{kind.replace('max ', '').replace(' ', '_')}_violations = {counts[kind]}")
    print(f"violations = {sum(counts.values())}")
    print(f"power_mw = {power * 1e3:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"run_seconds = {time.monotonic() - begun:.0f}", flush=True)


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        print(f"run_seconds = {time.monotonic() - started:.0f}", flush=True)
        sys.exit(1)
