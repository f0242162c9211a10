"""Implant enclosure rules (layout/implants.drc) and their runner (scripts/layout_rules.py)"""

import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_rules"
DECK = ROOT / "layout" / "implants.drc"
RULES = ["nsd.5a", "nsd.5b", "psd.5a", "psd.5b"]
sys.path.insert(0, str(ROOT / "scripts"))

import layout_rules  # noqa: E402
from layout_rules import ReportError  # noqa: E402

# Markers expected in each case of draw_cases.py: rule, count and the first marker's centre in um
EXPECTED = {
    "clean": [],
    "butted": [],
    "p_edge": ["case/psd.5a: 1 of 'min. enclosure of diffusion by psdm: 0.125 um' at (0.9375, 0.5)"],
    "p_short": ["case/psd.5a: 1 of 'min. enclosure of diffusion by psdm: 0.125 um' at (2.1225, 0.5)"],
    "ntap_short": ["case/nsd.5b: 1 of 'min. enclosure of tap by nsdm: 0.125 um' at (4.25, 1.1125)"],
    "two_rules": ["case/nsd.5a: 1 of 'min. enclosure of diffusion by nsdm: 0.125 um' at (1.5, 4.9375)",
                  "case/psd.5b: 1 of 'min. enclosure of tap by psdm: 0.125 um' at (4.25, 6.0625)"],
    "p_two": ["case/psd.5a: 2 of 'min. enclosure of diffusion by psdm: 0.125 um' at (0.9375, 0.5)"],
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rules")
    subprocess.run(["klayout", "-b", "-r", str(CASES / "draw_cases.py")], check=True,
                   env={**os.environ, "LAYOUT_CASES_DIR": str(folder)})
    return folder


def run(folder, case, capsys, top="case", rules=RULES, deck=DECK):
    status = layout_rules.main([str(folder / f"{case}.gds"), "--deck", str(deck), "--report",
                                str(folder / f"{case}.lyrdb"), "--top", top, "--rules", *rules])
    return status, capsys.readouterr().out


@pytest.fixture(scope="module")
def results(drawn):
    """Each case run once: exit status and printed text."""
    found = {}
    for case in EXPECTED:
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = layout_rules.main([str(drawn / f"{case}.gds"), "--deck", str(DECK), "--report",
                                        str(drawn / f"{case}.lyrdb"), "--top", "case", "--rules", *RULES])
        found[case] = (status, printed.getvalue())
    return found


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_cases(results, case):
    status, out = results[case]
    rule_lines = [line for line in out.splitlines() if line.startswith("case/")]
    assert rule_lines == EXPECTED[case]
    assert status == (1 if EXPECTED[case] else 0)
    count = sum(int(line.split(": ")[1].split(" of ")[0]) for line in rule_lines)
    assert f"layout rules: {count} markers in 4 rules" in out


def test_every_marker_listed(results):
    status, out = results["p_two"]
    assert status == 1
    assert [line for line in out.splitlines() if line.startswith("  marker")] == [
        "  marker at (0.9375, 0.5)", "  marker at (3.6125, 0.5)"]


def test_missing_gds_fails(tmp_path, capsys):
    assert run(tmp_path, "absent", capsys)[0] == 2


def test_wrong_top_cell_fails(drawn, capsys):
    assert run(drawn, "clean", capsys, top="nocell")[0] == 2


def test_missing_deck_fails(drawn, capsys):
    assert run(drawn, "clean", capsys, deck=ROOT / "layout" / "absent.drc")[0] == 2


def test_rule_not_in_deck_fails(drawn, capsys):
    assert run(drawn, "clean", capsys, rules=RULES + ["psd.5c"])[0] == 2


def test_klayout_missing_fails(drawn, capsys):
    status = layout_rules.main([str(drawn / "clean.gds"), "--deck", str(DECK), "--report",
                                str(drawn / "x.lyrdb"), "--top", "case", "--rules", *RULES,
                                "--klayout", "/nonexistent/klayout"])
    assert status == 2


# Report reader on edited copies of a report that KLayout wrote
@pytest.fixture(scope="module")
def two_rules_report(drawn, results):
    assert results["two_rules"][0] == 1
    return (drawn / "two_rules.lyrdb").read_text()


def write(tmp_path, text):
    path = tmp_path / "report.lyrdb"
    path.write_text(text)
    return path


def test_reader_gives_markers(two_rules_report, tmp_path):
    report = layout_rules.read_report(write(tmp_path, two_rules_report), RULES)
    assert report["nsd.5a"][2] == [(1.5, 4.9375)]
    assert report["psd.5b"][2] == [(4.25, 6.0625)]
    assert report["psd.5a"][2] == [] and report["nsd.5b"][2] == []


def test_reader_missing_report(tmp_path):
    with pytest.raises(ReportError, match="no report"):
        layout_rules.read_report(tmp_path / "absent.lyrdb", RULES)


def test_reader_truncated_report(two_rules_report, tmp_path):
    with pytest.raises(ReportError, match="garbled"):
        layout_rules.read_report(write(tmp_path, two_rules_report[: len(two_rules_report) // 2]), RULES)


def test_reader_missing_rule_section(two_rules_report, tmp_path):
    text = two_rules_report.replace("<name>nsd.5b</name>", "<name>other</name>")
    with pytest.raises(ReportError, match="no section for rule nsd.5b"):
        layout_rules.read_report(write(tmp_path, text), RULES)


def test_reader_marker_of_unlisted_rule(two_rules_report, tmp_path):
    text = two_rules_report.replace("<category>'psd.5b'</category>", "<category>'psd.9'</category>")
    with pytest.raises(ReportError, match="psd.9"):
        layout_rules.read_report(write(tmp_path, text), RULES)


def test_reader_unread_shape(two_rules_report, tmp_path):
    start = two_rules_report.index("<value>") + len("<value>")
    end = two_rules_report.index("</value>")
    text = two_rules_report[:start] + "polygon: (x,y;1,2)" + two_rules_report[end:]
    with pytest.raises(ReportError, match="not read"):
        layout_rules.read_report(write(tmp_path, text), RULES)


def test_reader_marker_without_shape(two_rules_report, tmp_path):
    start = two_rules_report.index("<values>")
    end = two_rules_report.index("</values>") + len("</values>")
    text = two_rules_report[:start] + "<values/>" + two_rules_report[end:]
    with pytest.raises(ReportError, match="no shape"):
        layout_rules.read_report(write(tmp_path, text), RULES)


@pytest.mark.parametrize("text, points", [
    ("polygon: (-0.125,3.125;-0.125,6.375;0,6.375;0,3.125)",
     [(-0.125, 3.125), (-0.125, 6.375), (0.0, 6.375), (0.0, 3.125)]),
    ("edge-pair: (0,3.125;0,6.375)/(0,3.25;0,6.25)", [(0.0, 3.125), (0.0, 6.375), (0.0, 3.25), (0.0, 6.25)]),
    ("box: (1,2;3,4)", [(1.0, 2.0), (3.0, 4.0)]),
])
def test_value_points(text, points):
    assert layout_rules.value_points(text) == points


@pytest.mark.parametrize("text", ["", "polygon: ()", "polygon: (1,2;3)", "text: ('x',r0 1,2)", "label (1,2)"])
def test_value_points_garbled(text):
    with pytest.raises(ReportError):
        layout_rules.value_points(text)


def test_centre_of_unequal_corners_in_both_orders():
    assert layout_rules.centre([(0.0, 3.0), (2.0, 7.0)]) == (1.0, 5.0)
    assert layout_rules.centre([(2.0, 7.0), (0.0, 3.0)]) == (1.0, 5.0)
