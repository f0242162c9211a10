#!/usr/bin/env python3
"""Runs a KLayout rule deck of the project on a GDS and reads its report.

Prints one line for each rule with markers, 'CELL/RULE: N of 'DESCRIPTION' at (X, Y)', with the centre of the
first marker in um, then each marker. Exit status: 0 with no marker, 1 with markers, 2 when the check could not
run: KLayout failed, the report is missing or garbled, a named rule has no section in it, or a marker's shape
can't be read. Standard library only, so it runs before the project's Python environment exists.
"""

import argparse
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
# The value kinds that a DRC deck writes, and the text after the kind
VALUE = re.compile(r"^\s*(polygon|box|edge-pair|edge|path):\s*(\(.*\))\s*$", re.DOTALL)


class ReportError(ValueError):
    pass


def value_points(text):
    """Corner points of one marker value, in um."""
    match = VALUE.match(text)
    if not match:
        raise ReportError(f"marker value not read: {text!r}")
    body = match.group(2)
    if re.search(r"[^-0-9.eE+,;()/ \s]", body):
        raise ReportError(f"marker value not read: {text!r}")
    numbers = [float(number) for number in NUMBER.findall(body)]
    if not numbers or len(numbers) % 2:
        raise ReportError(f"marker value not read: {text!r}")
    return list(zip(numbers[0::2], numbers[1::2]))


def centre(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def read_report(path, rules):
    """Rules of the report with their descriptions and markers: {rule: (description, cell, [(x, y), ...])}."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: report garbled: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError(f"{path}: the report has no categories or no items section")
    found = {}
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise ReportError(f"{path}: a category has no name")
        found[name] = ((category.findtext("description") or "").strip(), [])
    missing = [rule for rule in rules if rule not in found]
    if missing:
        raise ReportError(f"{path}: no section for rule {', '.join(missing)}: the deck did not run it")
    cells = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in found:
            raise ReportError(f"{path}: a marker names rule {rule!r}, which the report does not list")
        cell = (item.findtext("cell") or "").strip()
        values = item.find("values")
        texts = [value.text or "" for value in values.findall("value")] if values is not None else []
        if not texts:
            raise ReportError(f"{path}: a marker of {rule} has no shape")
        points = [point for text in texts for point in value_points(text)]
        found[rule][1].append(centre(points))
        cells.setdefault(rule, set()).add(cell)
    return {rule: (description, sorted(cells.get(rule, ())), markers)
            for rule, (description, markers) in found.items()}


def um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def summary_lines(report, top):
    """One line for each rule with markers, then one line for each marker."""
    lines = []
    for rule in sorted(report):
        description, cells, markers = report[rule]
        if not markers:
            continue
        cell = cells[0] if len(cells) == 1 and cells[0] else top
        x, y = markers[0]
        lines.append(f"{cell}/{rule}: {len(markers)} of '{description}' at ({um(x)}, {um(y)})")
        for x, y in markers:
            lines.append(f"  marker at ({um(x)}, {um(y)})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--deck", required=True, help="KLayout DRC script that takes -rd input and -rd report")
    parser.add_argument("--report", required=True, help="report database to write")
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--rules", nargs="+", required=True, help="rules that the report must hold")
    parser.add_argument("--klayout", default="klayout")
    args = parser.parse_args(argv)

    start = time.monotonic()
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"layout rules: no GDS at {gds}", file=sys.stderr)
        return 2
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    # absolute paths, since KLayout takes a relative report path from the layout's folder, and a report it
    # can't write still exits 0
    command = [args.klayout, "-b", "-r", args.deck, "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}",
               "-rd", f"top_cell={args.top}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"layout rules: KLayout did not run: {error}", file=sys.stderr)
        return 2
    if run.returncode != 0:
        print(run.stdout + run.stderr, file=sys.stderr)
        print(f"layout rules: KLayout exited with {run.returncode}", file=sys.stderr)
        return 2
    try:
        found = read_report(report, args.rules)
    except ReportError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 2
    for line in summary_lines(found, args.top):
        print(line)
    count = sum(len(markers) for _, _, markers in found.values())
    print(f"layout rules: {count} markers in {len(found)} rules of {args.deck} on {gds}, "
          f"{time.monotonic() - start:.1f} s")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
