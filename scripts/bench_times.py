#!/usr/bin/env python3
"""Bench run times"""

import argparse
import re
import sys
from pathlib import Path

PRINTED = re.compile(r"^\s*run_seconds\s*=\s*(\S+)\s*$", re.MULTILINE)


class TimesError(ValueError):
    pass


# Run time of one bench run
def run_seconds(folder):
    folder = Path(folder)
    files = [path for path in folder.iterdir() if path.is_file()]
    if not files:
        raise TimesError(f"{folder}: empty run folder")

    # Prefer the figure that the bench printed itself
    printed = []
    for log in sorted(folder.glob("*.log")):
        for value in PRINTED.findall(log.read_text(errors="replace")):
            try:
                seconds = float(value)
            except ValueError:
                raise TimesError(f"{log}: run_seconds is not a number: {value!r}") from None
            if seconds < 0:
                raise TimesError(f"{log}: negative run_seconds {seconds}")
            printed.append(seconds)
    if printed:
        return max(printed), "printed"

    # Otherwise take the span of the folder's file times, from the deck written to the last log line
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times), "file times"


# Every run of every bench under a signoff output folder
def collect(output):
    spec = Path(output) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec}: no spec runs to time")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds, source = run_seconds(run)
            rows.append((bench.name, run.name, seconds, source))
    if not rows:
        raise TimesError(f"{spec}: no bench runs found")
    return sorted(rows, key=lambda row: (-row[2], row[0], row[1]))


def table(rows):
    lines = ["| Bench | Run | Seconds | From |", "|---|---|---|---|"]
    lines += [f"| {bench} | {run} | {seconds:.0f} | {source} |" for bench, run, seconds, source in rows]
    total = sum(row[2] for row in rows)
    lines.append(f"| all | {len(rows)} runs | {total:.0f} | sum |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of bench run times from a signoff output folder")
    parser.add_argument("output", help="signoff output folder, such as build/signoff/ovalock")
    arguments = parser.parse_args(argv)
    try:
        print(table(collect(arguments.output)))
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
