#!/usr/bin/env python3
"""Loop settling table of every corner and frequency"""

import argparse
import re
import sys
from pathlib import Path

FIGURES = [
    ("landing_code", "Landing code", "{:.0f}"),
    ("landing_settle_cycles", "Landing start, settling (cycles)", "{:.0f}"),
    ("late_settle_cycles", "Late start, settling (cycles)", "{:.0f}"),
    ("landing_static_error_ps", "Landing start, static error (ps)", "{:.1f}"),
    ("late_static_error_ps", "Late start, static error (ps)", "{:.1f}"),
    ("start_spread_ps", "Spread of the two starts (ps)", "{:.1f}"),
    ("jitter_pp_ps", "Deterministic jitter, worse start (ps p-p)", "{:.1f}"),
    ("power_mw", "Analog power (mW)", "{:.2f}"),
    ("locked_spacing_ps", "Worst spacing of the locked phases (ps)", "{:.1f}"),
    ("run_seconds", "Run time (s)", "{:.0f}"),
    ("cpu_minutes", "CPU time (minutes)", "{:.1f}"),
]
PRINTED = re.compile(r"^([a-z_0-9]+) = (\S+)$")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_fref_(?P<fref>[0-9.e+]+)$")


class TableError(ValueError):
    pass


# Figures and the failure of one run folder
def read_point(folder):
    log = Path(folder) / "command.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise TableError(f"{log}: cannot read") from None
    figures = {}
    failure = None
    ended = False
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            ended = ended or match.group(1) == "run_seconds"
        elif ended and line.startswith("loop: "):
            # The bench prints its run time and then its reason as the last line
            failure = line[len("loop: "):].strip()
    if "run_seconds" not in figures:
        raise TableError(f"{log}: no run_seconds, so the run did not end")
    if failure is None and "settle_cycles" not in figures:
        failure = "no settling figure printed"
    return figures, failure


# Every point under a signoff output folder
def collect(output):
    bench = Path(output) / "spec" / "loop_full"
    if not bench.is_dir():
        raise TableError(f"{bench}: no loop_full runs")
    points = []
    for folder in sorted(bench.iterdir()):
        match = FOLDER.match(folder.name)
        if not folder.is_dir() or not match:
            continue
        figures, failure = read_point(folder)
        points.append((match.group("corner"), float(match.group("fref")), figures, failure))
    if not points:
        raise TableError(f"{bench}: no run folders")
    order = {"tt": 0, "ss_hot": 1, "ff_cold": 2, "ff_hot": 3}
    return sorted(points, key=lambda point: (order.get(point[0], 9), point[0], point[1]))


def table(points):
    heads = [f"{corner} {fref / 1e6:.0f}" for corner, fref, _, _ in points]
    lines = ["| Loop, both starts on transistors | " + " | ".join(heads) + " |",
             "|---|" + "---|" * len(points)]
    for key, label, style in FIGURES:
        cells = [style.format(figures[key]) if key in figures else "-" for _, _, figures, _ in points]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    failed = [(f"{corner} {fref / 1e6:.0f} MHz", failure) for corner, fref, _, failure in points if failure]
    if failed:
        lines.append("")
        lines += [f"- {where}: {failure}" for where, failure in failed]
    return "\n".join(lines), len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the loop_full runs under a signoff output folder")
    parser.add_argument("output", help="folder given to signoff sim --out")
    arguments = parser.parse_args(argv)
    try:
        text, failed = table(collect(arguments.output))
    except TableError as error:
        print(f"loop_corners: {error}", file=sys.stderr)
        return 2
    print(text)
    if failed:
        print(f"loop_corners: {failed} point(s) did not settle from both starts", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
