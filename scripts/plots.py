#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
CORNER_VDD = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}
FIGURE = re.compile(r"^(delay|icp)_(\d)p(\d\d) = ([-+0-9.eE]+)\s*$")


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# Line delay against vctrl from the line_curve runs
def read_curve(log):
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such run log; run the line_curve bench at this corner first")
    points = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "delay":
            voltage = int(match.group(2)) + int(match.group(3)) / 100
            points[voltage] = float(match.group(4))
    if len(points) < 3:
        raise measure.MeasureError(f"{log}: fewer than 3 delay points")
    voltages = sorted(points)
    return np.array(voltages), np.array([points[voltage] for voltage in voltages])


def tuning(runs, output):
    """Extracted line solid, schematic dashed where its run log is there"""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 4))
    colours = dict(zip(CORNERS, ("C0", "C1", "C2")))
    for corner in CORNERS:
        voltages, delays = read_curve(runs / f"line_curve_{corner}.log")
        axis.semilogy(voltages, delays, marker="o", color=colours[corner], label=f"{corner} extracted")
        progress(f"{corner}: {len(voltages)} points")
        schematic = runs / f"line_curve_{corner}_schematic.log"
        if schematic.is_file():
            voltages, delays = read_curve(schematic)
            axis.semilogy(voltages, delays, linestyle="--", color=colours[corner],
                          label=f"{corner} schematic, no wire loads")
        else:
            progress(f"{corner}: no schematic run, extracted curve only")
    for frequency, style in ((200e6, ":"), (400e6, "--")):
        axis.axhline(1e9 / frequency, color="grey", linestyle=style, linewidth=0.8)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("line delay, tap 0 to tap 16 (ns)")
    axis.set_title("Delay line tuning, trim 0 (bench line_curve)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


# Phase error and vctrl of the loop starts
def start_trace(path, period, vdd):
    table = measure.read_wrdata(path)
    time_axis = table["time"]
    level = vdd / 2
    pump_on = measure.crossings(time_axis, measure.signal(table, "v(b_pump_on)"), level, "rise")
    if len(pump_on) == 0:
        raise measure.MeasureError(f"{path}: pump_on never rose")
    start = pump_on[-1]
    launch = measure.crossings(time_axis, measure.signal(table, "v(xip.tap0)"), level, "rise")
    arrive = measure.crossings(time_axis, measure.signal(table, "v(xip.tap16)"), level, "rise")
    launch = launch[launch > start]
    arrive = arrive[arrive > start]
    count = min(len(launch), len(arrive))
    errors = measure.phase_errors(launch[:count], arrive[:count], period)
    cycles = np.arange(count)
    return table, time_axis, start, cycles, errors


def lock(runs, labels, output, period, default_vdd):
    plt = pyplot()
    figure, axes = plt.subplots(2, len(runs), figsize=(5 * len(runs), 5), sharex=True, squeeze=False)
    for column, (run, label) in enumerate(zip(runs, labels)):
        upper, lower = axes[0][column], axes[1][column]
        vdd = CORNER_VDD.get(label, default_vdd)
        for name in ("landing", "late"):
            path = run / f"loop_{name}.txt"
            table, time_axis, start, cycles, errors = start_trace(path, period, vdd)
            upper.plot(cycles, errors * 1e12, marker=".", label=f"start {name}")
            keep = time_axis >= start
            lower.plot((time_axis[keep] - start) / period, measure.signal(table, "v(xip.vctrl)")[keep], label=name)
            progress(f"{label} {name}: {len(cycles)} cycles")
        for limit in (-80, 80):
            upper.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        upper.set_ylabel("tap 0 to tap 16, minus T (ps)")
        upper.set_title(f"Fine lock at {1e-6 / period:.0f} MHz, {label} (extracted line, bench loop_full)")
        upper.legend()
        upper.grid(True, linewidth=0.3)
        lower.set_ylabel("vctrl (V)")
        lower.set_xlabel("reference cycles from fine-lock start")
        lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def cold(run, output, period, vdd, reset_release):
    plt = pyplot()
    table = measure.read_wrdata(run / "loop_cold.txt")
    time_axis = table["time"]
    cycles = (time_axis - reset_release) / period
    code = sum((measure.signal(table, f"v(b_code{bit})") > vdd / 2).astype(int) << bit for bit in range(4))
    _, _, start, error_cycles, errors = start_trace(run / "loop_cold.txt", period, vdd)
    offset = (start - reset_release) / period
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(cycles, measure.signal(table, "v(xip.vctrl)"))
    axes[0].set_ylabel("vctrl (V)")
    axes[1].step(cycles, code, where="post")
    axes[1].set_ylabel("code")
    axes[2].plot(error_cycles + offset, errors * 1e12, marker=".")
    axes[2].set_ylabel("line delay - T (ps)")
    axes[2].set_xlabel("reference cycles from enable")
    axes[0].set_title(f"Cold start at {1e-6 / period:.0f} MHz, tt (transistors, make cold-start)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ovalock datasheet plots")
    parser.add_argument("kind", choices=("tuning", "lock", "cold"))
    parser.add_argument("source", type=Path, nargs="+",
                        help="folder of line_curve_CORNER.log for tuning, loop run folders otherwise")
    parser.add_argument("output", type=Path)
    parser.add_argument("--labels", nargs="+", help="corner of each loop run folder")
    parser.add_argument("--fref", type=float, default=4e8)
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    period = 1.0 / arguments.fref
    try:
        if arguments.kind == "lock":
            labels = arguments.labels or ["tt"] * len(arguments.source)
            if len(labels) != len(arguments.source):
                raise measure.MeasureError("give one label for each loop run folder")
            lock(arguments.source, labels, arguments.output, period, arguments.vdd)
        elif len(arguments.source) != 1:
            raise measure.MeasureError(f"{arguments.kind} takes one source folder")
        elif arguments.kind == "tuning":
            tuning(arguments.source[0], arguments.output)
        else:
            cold(arguments.source[0], arguments.output, period, arguments.vdd, period + 0.3e-9)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    progress(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
