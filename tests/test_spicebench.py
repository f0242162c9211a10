"""Shared ngspice pipe and edge times"""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coarse"
sys.path.insert(0, str(ROOT / "bench" / "common"))

import spicebench  # noqa: E402
from spicebench import BenchError, Ngspice  # noqa: E402
from transcripts import replay  # noqa: E402


def pipe(tmp_path, name):
    return replay(CASES / name, tmp_path / "ngspice.log")


# Printed values

def test_values_known(tmp_path):
    spice = pipe(tmp_path, "values_good.txt")
    assert spice.values(["tout", "tin"]) == {"tin": pytest.approx(1.25e-9), "tout": pytest.approx(3.75e-9)}
    assert spice.process.stdin.getvalue() == "print tout tin\necho SYNC_1_DONE\n"


@pytest.mark.parametrize("name, message", [
    ("values_garbled.txt", "garbled value for tout"),
    ("values_missing.txt", "printed no value for tout"),
    ("values_cut.txt", "ended unexpectedly"),
    ("values_aborted.txt", "ngspice failed"),
])
def test_values_rejects(tmp_path, name, message):
    spice = pipe(tmp_path, name)
    with pytest.raises(BenchError, match=message):
        spice.values(["tin", "tout"])


def test_values_from_ngspice(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    spice = Ngspice(deck, tmp_path, tmp_path / "divider.log")
    try:
        spice.command("op")
        assert spice.values(["v(b)"]) == {"v(b)": pytest.approx(1.35, rel=1e-6)}
        with pytest.raises(BenchError, match="no value for v\\(nowhere\\)"):
            spice.values(["v(nowhere)"])
    finally:
        spice.close()


# Edge times

def table():
    # rises through 0.9 V at 1.5 ns and 7.5 ns, falls at 4.5 ns
    time = np.array([0, 1, 2, 4, 5, 7, 8, 9]) * 1e-9
    value = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    return {"time": time, "v(tap16)": value}


def test_edge_times_known():
    assert spicebench.edge_times(table(), "tap16", 0.9, "rise") == pytest.approx([1.5e-9, 7.5e-9])
    assert spicebench.edge_times(table(), "v(tap16)", 0.9, "fall") == pytest.approx([4.5e-9])
    assert spicebench.edge_times(table(), "tap16", 0.45, "rise") == pytest.approx([1.25e-9, 7.25e-9])


def test_edge_times_after():
    assert spicebench.edge_times(table(), "tap16", 0.9, "rise", after=2e-9) == pytest.approx([7.5e-9])
    assert len(spicebench.edge_times(table(), "tap16", 0.9, "fall", after=5e-9)) == 0


@pytest.mark.parametrize("node, edge, message", [
    ("tap15", "rise", "unknown signal"),
    ("tap16", "up", "edge must be"),
])
def test_edge_times_rejects(node, edge, message):
    with pytest.raises(spicebench.measure.MeasureError, match=message):
        spicebench.edge_times(table(), node, 0.9, edge)


def test_edge_times_rejects_garbled_samples():
    garbled = table()
    garbled["v(tap16)"] = garbled["v(tap16)"].astype(object)
    garbled["v(tap16)"][3] = "x"
    with pytest.raises(spicebench.measure.MeasureError, match="not a numeric series"):
        spicebench.edge_times(garbled, "tap16", 0.9, "rise")


# Environment

def test_need_env_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER is not set"):
        spicebench.header_lines()


def test_header_lines(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = spicebench.header_lines()
    assert lines[:2] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[2].endswith(os.path.join("spice", "ovalock.spice"))


# Port lists and instances shared by the benches
def test_port_lists_and_connect(tmp_path):
    netlist = tmp_path / "blocks.spice"
    netlist.write_text(".subckt pump up dn\n+ vlf vdd vss\nm1 a b c d nfet\n.ends\n.SUBCKT Line in out vdd vss\n.ends\n")
    ports = spicebench.port_lists(netlist)
    assert ports == {"pump": ["up", "dn", "vlf", "vdd", "vss"], "line": ["in", "out", "vdd", "vss"]}
    nets = {"up": "u", "dn": "d", "vlf": "v", "vdd": "vdd", "vss": "0"}
    assert spicebench.connect("xp", "pump", ports, nets) == "xp u d v vdd 0 pump"
    with pytest.raises(spicebench.BenchError, match="no net for port"):
        spicebench.connect("xl", "line", ports, nets)
    with pytest.raises(spicebench.BenchError, match="no subcircuit dac"):
        spicebench.connect("xd", "dac", ports, nets)
    with pytest.raises(spicebench.BenchError, match="cannot read"):
        spicebench.port_lists(tmp_path / "missing.spice")
