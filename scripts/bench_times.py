#!/usr/bin/env python3
"""Bench run times"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

PRINTED = re.compile(r"^\s*run_seconds\s*=\s*(\S+)\s*$", re.MULTILINE)
PRINTED_CPU = re.compile(r"^\s*cpu_minutes\s*=\s*(\S+)\s*$", re.MULTILINE)

# CPU budget of each bench over the four corners, from the architecture's CI budget table
BUDGET_MINUTES = {
    "loop": 60, "line": 24, "coarse": 16, "agree": 12, "model": 8, "jitter": 12, "logic": 3, "flow": 8,
}
CONFIG_BUDGET_MINUTES = {"delay_line": 5}


class TimesError(ValueError):
    pass


def printed_values(folder, pattern, name):
    values = []
    for log in sorted(Path(folder).glob("*.log")):
        for value in pattern.findall(log.read_text(errors="replace")):
            try:
                number = float(value)
            except ValueError:
                raise TimesError(f"{log}: {name} is not a number: {value!r}") from None
            if number < 0:
                raise TimesError(f"{log}: negative {name} {number}")
            values.append(number)
    return values


# Run time of one bench run
def run_seconds(folder):
    folder = Path(folder)
    files = [path for path in folder.iterdir() if path.is_file()]
    if not files:
        raise TimesError(f"{folder}: empty run folder")

    # Prefer the figure that the bench printed itself
    printed = printed_values(folder, PRINTED, "run_seconds")
    if printed:
        return max(printed), "printed"

    # Otherwise take the span of the folder's file times, from the deck written to the last log line
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times), "file times"


# CPU time of one run: the bench's own figure, or else its wall time, which bounds a deck's one ngspice process
def run_cpu_minutes(folder, seconds):
    printed = printed_values(folder, PRINTED_CPU, "cpu_minutes")
    if printed:
        return max(printed), "printed"
    return seconds / 60, "wall"


# Every run of every bench under a signoff output folder
def collect(output):
    spec = Path(output) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec}: no spec runs to time")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds, source = run_seconds(run)
            cpu, cpu_source = run_cpu_minutes(run, seconds)
            rows.append((bench.name, run.name, seconds, source, cpu, cpu_source))
    if not rows:
        raise TimesError(f"{spec}: no bench runs found")
    return sorted(rows, key=lambda row: (-row[2], row[0], row[1]))


def table(rows):
    lines = ["| Bench | Run | Seconds | From | CPU minutes | From |", "|---|---|---|---|---|---|"]
    lines += [f"| {bench} | {run} | {seconds:.0f} | {source} | {cpu:.2f} | {cpu_source} |"
              for bench, run, seconds, source, cpu, cpu_source in rows]
    total = sum(row[2] for row in rows)
    cpu_total = sum(row[4] for row in rows)
    lines.append(f"| all | {len(rows)} runs | {total:.0f} | sum | {cpu_total:.1f} | sum |")
    return "\n".join(lines)


# Time-out of each bench, in minutes
def timeouts(config):
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimesError(f"{config}: cannot read ({error})") from None
    found = {}
    for bench in data.get("bench", []):
        if "name" not in bench:
            raise TimesError(f"{config}: a bench has no name")
        if "minutes" in bench:
            found[bench["name"]] = float(bench["minutes"])
    return found


# Each bench's runs against its budget and its time-out
def summary(rows, limits, budgets, default_minutes=None):
    benches = sorted({row[0] for row in rows})
    lines = ["| Bench | Runs | CPU minutes | Budget | Slowest run (s) | Time-out (min) | Under half |",
             "|---|---|---|---|---|---|---|"]
    over = []
    for bench in benches:
        mine = [row for row in rows if row[0] == bench]
        cpu = sum(row[4] for row in mine)
        slowest = max(row[2] for row in mine)
        limit = limits.get(bench, default_minutes)
        half = "-" if limit is None else ("yes" if slowest < 30 * limit else "no")
        budget = budgets.get(bench)
        lines.append(f"| {bench} | {len(mine)} | {cpu:.1f} | {'-' if budget is None else budget} | {slowest:.0f} | "
                     f"{'-' if limit is None else f'{limit:g}'} | {half} |")
        if half == "no" or (budget is not None and cpu > budget):
            over.append(bench)
    return "\n".join(lines), over


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of bench run times from a signoff output folder")
    parser.add_argument("output", help="signoff output folder, such as build/signoff/ovalock")
    parser.add_argument("--config", help="the configuration, for each bench's time-out and the budget table")
    arguments = parser.parse_args(argv)
    try:
        rows = collect(arguments.output)
        print(table(rows))
        if arguments.config:
            name = Path(arguments.config).stem
            if name in CONFIG_BUDGET_MINUTES:
                budgets = {row[0]: None for row in rows}
                cpu = sum(row[4] for row in rows)
                print(f"\nConfiguration {name}: {cpu:.1f} CPU minutes against {CONFIG_BUDGET_MINUTES[name]}")
            else:
                budgets = BUDGET_MINUTES
            # A deck bench without minutes has signoff's own time-out of 30 minutes
            text, over = summary(rows, timeouts(arguments.config), budgets, default_minutes=30)
            print()
            print(text)
            if over:
                print(f"\nOver budget or past half the time-out: {', '.join(over)}")
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
