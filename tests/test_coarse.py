"""Coarse bench figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coarse"
sys.path.insert(0, str(ROOT / "bench" / "coarse"))
sys.path.insert(0, str(ROOT / "bench" / "common"))

import run_coarse  # noqa: E402
import verdicts  # noqa: E402
from spicebench import BenchError  # noqa: E402
from transcripts import replay  # noqa: E402
from verdicts import VerdictError  # noqa: E402

HALF = 0.9
STAGE = 1 / 16
LEVELS = [0.55 + 0.05 * code for code in range(16)]


def load_table(name):
    points, expected = [], set()
    for line in (CASES / name).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        label, delay, verdict, wrong = line.split()
        points.append((label, None if delay == "-" else float(delay), verdict))
        if wrong == "yes":
            expected.add(label)
    return points, expected


# Registered verdict

@pytest.mark.parametrize("under, over, valid, verdict", [
    (1.8, 0.0, 1.8, "under"),
    (0.0, 1.8, 1.8, "over"),
    (0.0, 0.0, 1.8, "in"),
    (1.8, 0.0, 0.0, "none"),
    (0.0, 0.0, 0.4, "none"),
    (1.4, 0.0, 1.4, "under"),
])
def test_read_verdict(under, over, valid, verdict):
    assert verdicts.read_verdict(under, over, valid, HALF) == verdict


@pytest.mark.parametrize("under, over, valid, message", [
    (1.8, 1.8, 1.8, "both asserted"),
    ("1.8", 0.0, 1.8, "under is not a voltage"),
    (0.0, math.nan, 1.8, "over is not a voltage"),
    (0.0, 0.0, None, "valid is not a voltage"),
    (0.91, 0.0, 1.8, "under sits at 0.910 V"),
    (0.0, 1.8, 0.5, "valid sits at 0.500 V"),
    (0.0, 2.4, 1.8, "over sits at 2.400 V"),
])
def test_read_verdict_rejects(under, over, valid, message):
    with pytest.raises(VerdictError, match=message):
        verdicts.read_verdict(under, over, valid, HALF)


# Delay of the first edges

def test_first_delay_means_both_directions():
    # rising 2.0 ns, falling 2.2 ns
    assert verdicts.first_delay([1e-9, 5e-9], [3e-9], [3e-9, 7e-9], [5.2e-9]) == pytest.approx(2.1e-9)


def test_first_delay_one_direction():
    assert verdicts.first_delay([], [1e-9], [], [2.5e-9]) == pytest.approx(1.5e-9)
    assert verdicts.first_delay([1e-9], [3e-9], [], []) is None


def test_first_delay_rejects_swapped_edges():
    with pytest.raises(VerdictError, match="precedes"):
        verdicts.first_delay([3e-9], [], [1e-9], [])


def test_first_delay_rejects_arrival_without_launch():
    with pytest.raises(VerdictError, match="tap 0 has none"):
        verdicts.first_delay([], [], [2e-9], [])


# Line delay within a dwell

# Rising flights of 1.5, 1.6 and 1.7 ns and falling ones of 1.7, 1.8 and 1.9 ns, 2 ns apart, along a chain
# of three taps with the middle tap reached at 0.4 of each flight
def chain(launches, flights, arrived=3):
    launches = np.array(launches)
    flights = np.array(flights)
    return [launches, (launches + 0.4 * flights)[:arrived], (launches + flights)[:arrived]]


RISE = chain([1e-9, 3e-9, 5e-9], [1.5e-9, 1.6e-9, 1.7e-9])
FALL = chain([2e-9, 4e-9, 6e-9], [1.7e-9, 1.8e-9, 1.9e-9])
SPACING = 2e-9


def test_dwell_delay_both_directions():
    assert verdicts.dwell_delay(RISE, FALL, 2.5e-9, 8e-9, SPACING) == (pytest.approx(1.7e-9), None)


def test_dwell_delay_lone_direction():
    # the falling flight launched at 4 ns has not arrived by 5 ns
    assert verdicts.dwell_delay(RISE, FALL, 2.5e-9, 5e-9, SPACING) == (pytest.approx(1.6e-9), None)
    assert verdicts.dwell_delay(FALL, RISE, 2.5e-9, 5e-9, SPACING) == (pytest.approx(1.6e-9), None)


def test_dwell_delay_bound_without_arrival():
    delay, bound = verdicts.dwell_delay(RISE, FALL, 2.5e-9, 4e-9, SPACING)
    assert delay is None and bound == pytest.approx(1e-9)

    # flights still in the line at the end of the data
    rise = chain([1e-9, 3e-9, 5e-9], [1.5e-9, 1.6e-9, 1.7e-9], arrived=1)
    fall = chain([2e-9, 4e-9, 6e-9], [1.7e-9, 1.8e-9, 1.9e-9], arrived=1)
    delay, bound = verdicts.dwell_delay(rise, fall, 2.5e-9, 8e-9, SPACING)
    assert delay is None and bound == pytest.approx(5e-9)
    assert verdicts.dwell_delay(RISE, FALL, 6.5e-9, 8e-9, SPACING) == (None, None)


def test_dwell_delay_follows_the_edge_not_its_count():
    # an extra pulse at tap 0 long before the dwell, lost in the line, must not shift the pairing
    rise = [np.concatenate(([0.1e-9], RISE[0])), RISE[1], RISE[2]]
    fall = [np.concatenate(([0.3e-9], FALL[0])), FALL[1], FALL[2]]
    assert verdicts.dwell_delay(rise, fall, 2.5e-9, 8e-9, SPACING) == (pytest.approx(1.7e-9), None)


def test_dwell_delay_rejects_a_lost_edge():
    # the rising edge launched at 3 ns never reaches the middle tap, so the next one would be taken for it
    rise = [RISE[0], RISE[1][[0, 2]], RISE[2][[0, 2]]]
    with pytest.raises(VerdictError, match="edge was lost"):
        verdicts.dwell_delay(rise, FALL, 2.5e-9, 8e-9, SPACING)


@pytest.mark.parametrize("rise, settled, end, message", [
    ([[1e-9]], 0, 8e-9, "at least 2 taps"),
    ([["1ns"], [2e-9]], 0, 8e-9, "not numbers"),
    ([[3e-9, 1e-9], [4e-9]], 0, 8e-9, "must increase"),
    ([[1e-9, float("nan")], [4e-9]], 0, 8e-9, "finite"),
    (RISE, 5e-9, 5e-9, "not after"),
])
def test_dwell_delay_rejects(rise, settled, end, message):
    with pytest.raises(VerdictError, match=message):
        verdicts.dwell_delay(rise, FALL, settled, end, SPACING)


# Code steps

def test_step_ratios_known():
    delays = [4.0, 3.0, 2.0, 1.6]
    assert verdicts.step_ratios(delays) == {3: pytest.approx(1.25), 2: pytest.approx(1.5),
                                            1: pytest.approx(4 / 3)}


@pytest.mark.parametrize("delays, ratio, code", [
    ([6.0, 3.0, 2.7, 2.5], 2.0, 1),
    ([2.7, 2.5, 2.4, 1.2], 2.0, 3),
])
def test_largest_step_both_orders(delays, ratio, code):
    assert verdicts.largest_step(delays) == (pytest.approx(ratio), code)


@pytest.mark.parametrize("delays, ratio, code", [
    ([6.0, 5.9, 4.0, 2.0], 6.0 / 5.9, 1),
    ([6.0, 3.0, 2.95, 2.0], 3.0 / 2.95, 2),
])
def test_smallest_step_both_orders(delays, ratio, code):
    assert verdicts.smallest_step(delays) == (pytest.approx(ratio), code)


@pytest.mark.parametrize("delays, message", [
    ([1.0], "at least 2"),
    ([2.0, "fast"], "code 1"),
    ([2.0, -1.0], "positive"),
    ([math.nan, 1.0], "positive"),
    ([2.0, None], "code 1"),
])
def test_step_ratios_rejects(delays, message):
    with pytest.raises(VerdictError, match=message):
        verdicts.step_ratios(delays)


# Window edges and misclassified codes

def test_table_edges():
    points, _ = load_table("verdicts_400mhz.txt")
    low, high = verdicts.window_edges(points)
    assert (low.faster, low.slower, low.faster_label, low.slower_label) == (0.52, 0.58, "15/0", "14/0")
    assert (high.faster, high.slower, high.faster_label, high.slower_label) == (1.33, 1.48, "6/0", "5/0")
    assert verdicts.edge_middle(low) == pytest.approx(0.55)
    assert verdicts.edge_middle(high) == pytest.approx(1.405)


@pytest.mark.parametrize("reverse", [False, True])
def test_table_misclassified_both_orders(reverse):
    points, expected = load_table("verdicts_400mhz.txt")
    if reverse:
        points = points[::-1]
    low, high = verdicts.window_edges(points)
    wrong = verdicts.misclassified(points, verdicts.edge_middle(low), verdicts.edge_middle(high))
    assert {label for label, _ in wrong} == expected == {"12/0", "8/0", "4/0"}


def test_misclassified_one_stage_band():
    # under and over within one stage of their edge pass, just beyond it fail
    points = [("a", 0.60 + 0.9 * STAGE, "under"), ("b", 0.60 + 1.1 * STAGE, "under"),
              ("c", 1.30 - 0.9 * STAGE, "over"), ("d", 1.30 - 1.1 * STAGE, "none")]
    wrong = verdicts.misclassified(points, 0.60, 1.30)
    assert [label for label, _ in wrong] == ["b", "d"]


def test_misclassified_in_outside_window():
    points = [("fast", 0.49, "in"), ("edge", 0.5, "in"), ("top", 1.5, "in"), ("slow", 1.51, "in"),
              ("stalled", None, "in")]
    wrong = verdicts.misclassified(points, 0.57, 1.33)
    assert [label for label, _ in wrong] == ["fast", "slow", "stalled"]


def test_misclassified_window_stands_in_for_missing_edge():
    points = [("a", 0.5 + 1.1 * STAGE, "under"), ("b", 1.5 - 1.1 * STAGE, "over")]
    assert [label for label, _ in verdicts.misclassified(points, None, None)] == ["a", "b"]
    assert verdicts.misclassified(points, 0.6, 1.4) == []


@pytest.mark.parametrize("verdict, bound, wrong", [
    ("over", 1.30, False),
    ("none", 1.30, False),
    ("over", 1.20, True),
    ("in", 1.30, True),
    ("under", 1.60, True),
])
def test_misclassified_lower_bound(verdict, bound, wrong):
    # upper edge 1.33, so a bound from 1.33 - 1/16 on confirms over and none
    points = [("2/0", verdicts.AtLeast(bound), verdict)]
    assert bool(verdicts.misclassified(points, 0.57, 1.33)) == wrong


def test_edges_ignore_lower_bounds():
    points = [("15/0", 0.45, "under"), ("14/0", 0.7, "in"), ("13/0", 1.2, "in"),
              ("12/0", verdicts.AtLeast(1.1), "over")]
    assert verdicts.window_edges(points)[1] is None


def test_misclassified_counts_unread():
    points = [("15/0", 0.3, "under"), ("14/0", None, "unread"), ("13/0", 0.9, "unread")]
    assert [label for label, _ in verdicts.misclassified(points, 0.57, 1.33)] == ["14/0", "13/0"]


def test_edges_unmeasured_without_points_beyond():
    points = [("15/0", 0.7, "in"), ("14/0", 0.8, "in"), ("13/0", None, "none")]
    assert verdicts.window_edges(points) == (None, None)
    assert verdicts.window_edges([("15/0", 0.3, "under")]) == (None, None)


@pytest.mark.parametrize("points, message", [
    ([("15/0", 0.7, "inside")], "unknown verdict"),
    ([("15/0", -0.7, "in")], "positive"),
    ([("15/0", "0.7ns", "in")], "must be a number"),
])
def test_verdict_points_reject(points, message):
    with pytest.raises(VerdictError, match=message):
        verdicts.window_edges(points)
    with pytest.raises(VerdictError, match=message):
        verdicts.misclassified(points, None, None)


# Settling

def exponential(start, initial, final, tau):
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("initial, final", [(1.0, 1.1), (1.1, 1.0)])
def test_settle_time_known(initial, final):
    time, value = exponential(2e-9, initial, final, 0.4e-9)
    settle = verdicts.settle_time(time, value, 2e-9, 9.9e-9, 5e-3)
    assert settle == pytest.approx(0.4e-9 * math.log(20), rel=0.01)


def test_settle_time_counts_ringing():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time > 3e-9) & (time < 3.5e-9), 1.02, 1.0)
    assert verdicts.settle_time(time, value, 1e-9, 9e-9, 5e-3) == pytest.approx(2.5e-9, abs=2e-12)


@pytest.mark.parametrize("start, stop, tolerance, message", [
    (2e-9, 11e-9, 5e-3, "outside the data"),
    (-1e-9, 5e-9, 5e-3, "outside the data"),
    (2e-9, 5e-9, 0, "tolerance"),
])
def test_settle_time_rejects(start, stop, tolerance, message):
    time, value = exponential(2e-9, 1.0, 1.1, 0.4e-9)
    with pytest.raises(VerdictError, match=message):
        verdicts.settle_time(time, value, start, stop, tolerance)


def test_settle_time_rejects_ragged():
    with pytest.raises(VerdictError, match="equal series"):
        verdicts.settle_time([0, 1e-9, 2e-9], [1.0, 1.0], 0, 1e-9, 5e-3)


@pytest.mark.parametrize("settles, step", [
    ({(15, 14): 2.4e-9, (14, 13): 1.1e-9}, (15, 14)),
    ({(15, 14): 1.1e-9, (14, 13): 2.4e-9}, (14, 13)),
])
def test_slowest_settle_both_orders(settles, step):
    assert verdicts.slowest_settle(settles) == (2.4e-9, step)


def test_slowest_settle_rejects_empty():
    with pytest.raises(VerdictError, match="no step"):
        verdicts.slowest_settle({})


# DAC levels

def test_check_levels_known():
    assert verdicts.check_levels(LEVELS, 1.8) == pytest.approx(LEVELS)


@pytest.mark.parametrize("levels, message", [
    (LEVELS[:15], "need 16 DAC levels, got 15"),
    (LEVELS[:7] + ["0.9"] + LEVELS[8:], "code 7 is not a voltage"),
    (LEVELS[:3] + [math.nan] + LEVELS[4:], "code 3 is not a voltage"),
    ([-0.1] + LEVELS[1:], "code 0 sits at -0.1000 V"),
    (LEVELS[:15] + [1.8], "code 15 sits at 1.8000 V"),
    (LEVELS[:5] + [LEVELS[4]] + LEVELS[6:], "code 5 \\(0.7500 V\\) is not above code 4"),
    (LEVELS[:9] + [LEVELS[10], LEVELS[9]] + LEVELS[11:], "code 10 \\(1.0000 V\\) is not above code 9"),
])
def test_check_levels_rejects(levels, message):
    with pytest.raises(VerdictError, match=message):
        verdicts.check_levels(levels, 1.8)


def transcript(tmp_path, name):
    return replay(CASES / name, tmp_path / "ngspice.log")


def test_read_levels_from_the_operating_point(tmp_path):
    spice = transcript(tmp_path, "levels_good.txt")
    levels = run_coarse.read_levels(spice, 1.8)
    assert levels[0] == pytest.approx(0.55235) and levels[7] == pytest.approx(0.736683)
    assert levels[15] == pytest.approx(1.331168)
    assert spice.process.stdin.getvalue().startswith("op\nprint v(xdac.level00) v(xdac.level01) ")


@pytest.mark.parametrize("name, error, message", [
    ("levels_garbled.txt", BenchError, "garbled value for v\\(xdac.level07\\)"),
    ("levels_swapped.txt", VerdictError, "code 5 \\(0.6470 V\\) is not above code 4"),
    ("values_cut.txt", BenchError, "ended unexpectedly"),
])
def test_read_levels_rejects(tmp_path, name, error, message):
    with pytest.raises(error, match=message):
        run_coarse.read_levels(transcript(tmp_path, name), 1.8)


# Decks

PORTS = {
    "clock_input": ["ref", "rst_n", "line_gate", "ref_line", "clk_q", "ref_ok", "vdd", "vss"],
    "bias_reference": ["nbias", "pbias", "ibias_line", "vdd", "vss"],
    "coarse_dac": ["code3", "code2", "code1", "code0", "on", "drive", "charge", "vctrl", "vlf", "nbias", "pbias",
                   "vdd", "vss"],
    "loop_filter": ["vlf", "vctrl", "connect", "vdd", "vss"],
    "delay_line": ["in", "vctrl", "ibias_line", "trim2", "trim1", "trim0"] + [f"tap{tap}" for tap in range(18)]
                  + ["icp_ref", "vdd", "vss"],
    "range_detector": [f"sense{tap}" for tap in range(18)] + ["clear", "clk_q", "under", "over", "near", "valid",
                                                              "vdd", "vss"],
}


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def instances(text, cell):
    return [line for line in text.splitlines() if line.startswith("x") and line.split()[-1] == cell]


def test_verdict_deck_drives_vctrl_without_the_dac(signoff_env, tmp_path):
    saved = run_coarse.coarse_deck(tmp_path / "coarse.sp", PORTS, detector=True)
    text = (tmp_path / "coarse.sp").read_text()
    assert instances(text, "coarse_dac") == []
    assert "vvctrl vctrl 0 pwl(0 0 1 0)" in text.splitlines()
    assert len(instances(text, "range_detector")) == 1 and len(instances(text, "clock_input")) == 1
    assert not any(line.startswith("vcode") for line in text.splitlines())
    assert "vctrl" in saved and "clk_q" in saved and "code0" not in saved


def test_span_deck_keeps_the_dac(signoff_env, tmp_path):
    saved = run_coarse.coarse_deck(tmp_path / "coarse.sp", PORTS, detector=False)
    text = (tmp_path / "coarse.sp").read_text()
    assert instances(text, "coarse_dac") == ["xdac code3 code2 code1 code0 vdd vdd 0 vctrl vlf nbias pbias vdd 0 "
                                             "coarse_dac"]
    assert not any(line.startswith("vvctrl") for line in text.splitlines())
    assert instances(text, "range_detector") == []
    assert saved[-4:] == run_coarse.CODE_PINS


def test_level_deck_holds_the_dac_at_code_0(signoff_env, tmp_path):
    run_coarse.level_deck(tmp_path / "levels.sp", PORTS)
    text = (tmp_path / "levels.sp").read_text()
    assert instances(text, "coarse_dac") == ["xdac 0 0 0 0 vdd vdd 0 vctrl vlf nbias pbias vdd 0 coarse_dac"]
    assert len(instances(text, "bias_reference")) == 1
    assert instances(text, "delay_line") == []


# Block ports from the netlist

def test_port_lists_join_continued_lines():
    ports = run_coarse.port_lists(CASES / "ports.spice")
    assert ports["range_detector"] == ["sense0", "sense1", "clear", "clk_q", "under", "over", "near",
                                       "valid", "vdd", "vss"]
    assert ports["bias_reference"] == ["nbias", "pbias", "ibias_line", "vdd", "vss"]


def test_instance_connects_by_port_name():
    ports = run_coarse.port_lists(CASES / "ports.spice")
    line = run_coarse.instance("xrange", "range_detector", ports)
    assert line == "xrange sense0 sense1 clear clk_q under over near valid vdd 0 range_detector"


def test_instance_rejects_unknown_port_and_missing_cell():
    ports = {"range_detector": ["ref_prd", "sense1", "vdd", "vss"]}
    with pytest.raises(BenchError, match="ref_prd"):
        run_coarse.instance("xrange", "range_detector", ports)
    with pytest.raises(BenchError, match="no subcircuit delay_line"):
        run_coarse.instance("xline", "delay_line", ports)


# Source schedules

def test_wave_builds_forward():
    wave = run_coarse.Wave(0.0)
    wave.move(1e-9, 1.8)
    wave.move(2e-9, 1.8)
    wave.move(3e-9, 0.0, 0.1e-9)
    assert wave.points == [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.8), (3e-9, 1.8), (3.1e-9, 0.0)]
    with pytest.raises(BenchError, match="does not follow"):
        wave.move(2e-9, 1.8)


class Commands:
    def __init__(self):
        self.sent = []

    def command(self, text):
        self.sent.append(text)


def stub_path(vdd=1.8):
    path = run_coarse.CoarsePath.__new__(run_coarse.CoarsePath)
    path.vdd, path.half, path.waves, path.spice = vdd, vdd / 2, {}, Commands()
    path.levels = LEVELS
    return path


def level_at(wave, when):
    times, levels = zip(*wave.points)
    return float(np.interp(when, times, levels))


def test_verdict_schedule():
    period = 2.5e-9
    path = stub_path()
    run = run_coarse.VerdictRun(path, 1 / period)
    for code in (15, 14, 13):
        run.plan(code, 0, run_coarse.CODE_PERIODS)
    captures = [read["capture"] for read in run.reads]
    assert run_coarse.CODE_PERIODS == 2
    assert captures == pytest.approx([0.3e-9 + 2 * period, 0.3e-9 + 4 * period, 0.3e-9 + 6 * period])
    assert run.reads[0]["settled"] == 0
    change = captures[0] + run_coarse.STEP_DELAY
    assert run.reads[0]["end"] == pytest.approx(change)
    assert run.reads[1]["settled"] == pytest.approx(change + 0.1e-9 + run_coarse.LINE_SETTLE)
    waves = path.waves

    # vctrl on code 15's level, then code 14's from the first step and code 13's from the second
    for when, code in ((change - 0.1e-9, 15), (change + 0.11e-9, 14), (captures[1] + 1e-9, 13)):
        assert level_at(waves["vctrl"], when) == pytest.approx(LEVELS[code])
    assert level_at(waves["vctrl"], change + 0.05e-9) == pytest.approx(0.5 * (LEVELS[15] + LEVELS[14]))

    # the divider is held in reset after each capture and released ahead of the falling edge before the next
    for previous, capture in zip(captures, captures[1:]):
        assert level_at(waves["rst_n"], previous + 0.3 * period) == 1.8
        assert level_at(waves["rst_n"], previous + 0.6 * period) == 0
        assert level_at(waves["rst_n"], capture - period) == 1.8
        assert level_at(waves["rst_n"], capture) == 1.8

    # clear rises with each step, after the capture
    assert level_at(waves["clear"], captures[0] + 0.5e-9) == 0
    assert level_at(waves["clear"], change + 0.1e-9) == 1.8
    assert any("alter @vref[pulse]" in text for text in path.spice.sent)
    assert all(level_at(waves[pin], captures[-1]) == 0 for pin in run_coarse.TRIM_PINS)


def test_verdict_schedule_trim_read():
    period = 5e-9
    path = stub_path()
    run = run_coarse.VerdictRun(path, 1 / period)
    run.plan(15, 0, 2)
    run.plan(8, 5, run_coarse.REFINE_PERIODS)
    change = run.reads[0]["capture"] + run_coarse.STEP_DELAY
    pins = [level_at(path.waves[pin], change + 0.1e-9) for pin in run_coarse.TRIM_PINS]
    assert pins == [1.8, 0, 1.8]
    assert level_at(path.waves["vctrl"], change + 0.2e-9) == pytest.approx(LEVELS[8])


def test_verdict_schedule_rejects_a_read_too_short_for_the_divider():
    run = run_coarse.VerdictRun(stub_path(), 4e8)
    run.plan(15, 0, 2)
    with pytest.raises(BenchError, match="no reset"):
        run.plan(14, 0, 1)


def test_verdict_schedule_starts_at_the_top_code():
    run = run_coarse.VerdictRun(stub_path(), 4e8)
    with pytest.raises(BenchError, match="first read"):
        run.plan(14, 0, run_coarse.CODE_PERIODS)
