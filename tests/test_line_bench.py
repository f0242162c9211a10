"""Line bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "line"))
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT / "scripts"))

import line_figures  # noqa: E402
import run_line  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicebench import BenchError  # noqa: E402

PS = 1e-12
PERIOD = 2.5e-9
CYCLES = 6


def synthetic_line(rise, fall, even_buffer, odd_buffer, period=PERIOD, cycles=CYCLES):
    """Tap and buffer edges of an ideal line whose stages rise and fall in fixed times"""
    launch = np.arange(cycles) * period + 0.3e-9
    rises = [launch]
    falls = [launch + period / 2]
    for _ in range(1, line_figures.TAPS):
        rises.append(falls[-1] + rise)
        falls.append(rises[-2] + fall)
    outputs = []
    for tap in range(line_figures.TAPS):
        if tap % 2:
            outputs.append(falls[tap] + odd_buffer)
        else:
            outputs.append(rises[tap] + even_buffer)
    return rises, falls, outputs


def phases_of(outputs):
    return [outputs[16]] + outputs[1:16]


# edge pairing

def test_preceding_takes_latest_launch():
    delays = line_figures.preceding([1.0, 2.0, 3.0], [2.5, 3.25], "pair")
    assert delays == pytest.approx([0.5, 0.25])


def test_preceding_rejects_early_arrival():
    with pytest.raises(MeasureError, match="before every launch"):
        line_figures.preceding([2.0, 3.0], [1.5, 2.5], "pair")


def test_preceding_rejects_empty_and_garbled():
    with pytest.raises(MeasureError, match="no arrive edge"):
        line_figures.preceding([1.0], [], "pair")
    with pytest.raises(MeasureError, match="increase"):
        line_figures.preceding([2.0, 1.0], [2.5], "pair")


# rise-fall difference

@pytest.mark.parametrize("rise, fall", [(170 * PS, 150 * PS), (150 * PS, 170 * PS)])
def test_rise_fall_sign_and_size(rise, fall):
    rises, falls, _ = synthetic_line(rise, fall, 100 * PS, 100 * PS)
    assert line_figures.rise_fall(rises, falls) == pytest.approx(rise - fall, abs=1e-15)


def test_rise_fall_needs_every_tap():
    rises, falls, _ = synthetic_line(160 * PS, 150 * PS, 100 * PS, 100 * PS)
    with pytest.raises(MeasureError, match="18 taps"):
        line_figures.rise_fall(rises[:17], falls[:17])


# buffer forms

@pytest.mark.parametrize("even, odd", [(110 * PS, 100 * PS), (100 * PS, 110 * PS)])
def test_buffer_forms_sign_and_size(even, odd):
    rises, falls, outputs = synthetic_line(156 * PS, 156 * PS, even, odd)
    assert line_figures.buffer_forms(rises, falls, outputs) == pytest.approx(even - odd, abs=1e-15)


def test_buffer_forms_needs_every_output():
    rises, falls, outputs = synthetic_line(156 * PS, 156 * PS, 100 * PS, 100 * PS)
    with pytest.raises(MeasureError, match="buffer outputs"):
        line_figures.buffer_forms(rises, falls, outputs[:16])


# spacing and alternation

def test_spacing_of_balanced_line_is_zero():
    stage = PERIOD / 16
    _, _, outputs = synthetic_line(stage, stage, 100 * PS, 100 * PS)
    worst, _, _ = line_figures.worst_spacing(phases_of(outputs), PERIOD)
    assert worst == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("lock_error", [5 * PS, -5 * PS])
def test_first_pair_carries_fifteen_sixteenths_of_the_lock_error(lock_error):
    stage = (PERIOD + lock_error) / 16
    _, _, outputs = synthetic_line(stage, stage, 100 * PS, 100 * PS)
    worst, pair, signed = line_figures.worst_spacing(phases_of(outputs), PERIOD)
    assert pair == 0
    assert signed == pytest.approx(-15 * lock_error / 16, abs=1e-15)
    assert worst == pytest.approx(15 * abs(lock_error) / 16, abs=1e-15)


@pytest.mark.parametrize("rise, fall", [(166.25 * PS, 146.25 * PS), (146.25 * PS, 166.25 * PS)])
def test_alternation_is_half_the_rise_fall_difference(rise, fall):
    _, _, outputs = synthetic_line(rise, fall, 100 * PS, 100 * PS)
    errors = line_figures.measure.spacing_errors(phases_of(outputs), PERIOD)
    assert line_figures.alternation(errors) == pytest.approx((rise - fall) / 2, abs=1e-15)
    worst, _, _ = line_figures.worst_spacing(phases_of(outputs), PERIOD)
    assert worst == pytest.approx(abs(rise - fall) / 2, abs=1e-15)


@pytest.mark.parametrize("even, odd", [(108 * PS, 100 * PS), (100 * PS, 108 * PS)])
def test_alternation_carries_the_buffer_forms(even, odd):
    stage = PERIOD / 16
    _, _, outputs = synthetic_line(stage, stage, even, odd)
    errors = line_figures.measure.spacing_errors(phases_of(outputs), PERIOD)
    assert line_figures.alternation(errors) == pytest.approx(even - odd, abs=1e-15)


def test_worst_spacing_picks_the_larger_error_in_either_order():
    stage = PERIOD / 16
    for late, early in [(3, 9), (9, 3)]:
        _, _, outputs = synthetic_line(stage, stage, 100 * PS, 100 * PS)
        outputs[3] = outputs[3] + late * PS
        outputs[8] = outputs[8] - early * PS
        worst, pair, _ = line_figures.worst_spacing(phases_of(outputs), PERIOD)
        assert worst == pytest.approx(max(late, early) * PS, abs=1e-15)
        assert pair in ((2, 3) if late > early else (7, 8))


def test_alternation_rejects_wrong_shape():
    with pytest.raises(MeasureError, match="16 pairs"):
        line_figures.alternation(np.zeros((3, 15)))


# bench figures from edges

def test_bench_figures_map_tap16_to_ph0():
    rise, fall = 160 * PS, 152 * PS
    rises, falls, outputs = synthetic_line(rise, fall, 104 * PS, 100 * PS)
    edges = {}
    for tap in range(line_figures.TAPS):
        edges[f"tap{tap}", "rise"] = rises[tap]
        edges[f"tap{tap}", "fall"] = falls[tap]
        edges[f"out{tap}", "rise"] = outputs[tap]
    start = 2 * PERIOD
    result = run_line.figures((edges, start), PERIOD)
    assert result["rise_fall"] == pytest.approx(rise - fall, abs=1e-15)
    assert result["forms"] == pytest.approx(4 * PS, abs=1e-15)
    assert result["alternation"] == pytest.approx((rise - fall) / 2 + 4 * PS, abs=1e-15)

    # the pair ph[0] to ph[1] is stage 1's fall less the lock error and the forms
    lock_error = 8 * rise + 8 * fall - PERIOD
    expected = fall + 100 * PS - 104 * PS - lock_error - PERIOD / 16
    errors = line_figures.measure.spacing_errors(
        [outputs[16][outputs[16] > start]] + [times[times > start] for times in outputs[1:16]], PERIOD)
    assert errors[0, 0] == pytest.approx(expected, abs=1e-15)
    assert result["spacing"] == pytest.approx(np.max(np.abs(errors)), abs=1e-15)


# edge pairing of a run in progress

def test_chain_delays_pair_in_order_with_edges_in_flight():
    launch = np.arange(4) * PERIOD + 1e-9
    arrive = launch[:2] + np.array([2.49, 2.51]) * 1e-9
    assert run_line.chain_delays(launch, arrive) == pytest.approx([2.49e-9, 2.51e-9], rel=1e-12)
    assert run_line.chain_delays(launch, []) == []


def test_chain_delays_reject_garbled_edges():
    with pytest.raises(MeasureError, match="increase"):
        run_line.chain_delays([1e-9, 0.5e-9], [3e-9])
    with pytest.raises(MeasureError, match="only 1 launch"):
        run_line.chain_delays([1e-9], [3e-9, 5e-9])


def test_held_delay_is_the_mean_of_the_second_and_third_edges():
    delays = [2.40e-9, 2.50e-9, 2.52e-9, 2.90e-9]
    assert run_line.held_delay(delays) == pytest.approx(2.51e-9, rel=1e-12)
    with pytest.raises(MeasureError, match="needs 3"):
        run_line.held_delay(delays[:2])


@pytest.mark.parametrize("offset, expected", [
    (30 * PS, "coarse"), (-30 * PS, "coarse"), (10 * PS, "wait"),
    (0.0, "wait"),
])
def test_verdict_on_the_first_edge(offset, expected):
    target = PERIOD + 5 * PS
    assert run_line.verdict([target + offset], target) == expected


def test_verdict_steers_on_a_known_first_edge_offset():
    target = PERIOD + 5 * PS
    assert run_line.verdict([target - 3 * PS], target, 3 * PS) == "wait"
    assert run_line.verdict([target + 2 * PS], target, 3 * PS) == "coarse"
    assert run_line.verdict([target - 2.3 * PS], target, 3 * PS) == "coarse"
    assert run_line.verdict([target - 2.7 * PS], target, 3 * PS) == "wait"
    assert run_line.verdict([target - 5 * PS], target, 3 * PS) == "coarse"
    assert run_line.verdict([target - 5 * PS], target) == "wait"


@pytest.mark.parametrize("miss, expected", [
    (0.1 * PS, "figures"), (-0.1 * PS, "figures"), (0.3 * PS, "settled"), (-0.3 * PS, "settled"),
])
def test_verdict_on_the_second_edge(miss, expected):
    target = PERIOD - 5 * PS
    # A first edge 20 ps off is inside the coarse span and says nothing about the tolerance.
    assert run_line.verdict([target + 20 * PS, target + miss], target) == expected
    assert run_line.verdict([], target) == "wait"


def test_figures_start_lies_between_the_second_and_third_phase_edges():
    rises = np.arange(5) * PERIOD + 3e-9
    start = run_line.figures_start(rises, PERIOD)
    assert rises[1] < start < rises[2]
    with pytest.raises(MeasureError, match="rose 3 times"):
        run_line.figures_start(rises[:3], PERIOD)


# search for the held voltage

def reciprocal_line(origin, gain):
    """Delay whose reciprocal is gain times vctrl above origin"""
    return lambda voltage: 1 / (gain * (voltage - origin))


def test_second_guess_is_exact_for_a_line_at_the_assumed_origin():
    delay = reciprocal_line(run_line.RECIPROCAL_ORIGIN, 5e8)
    target = PERIOD + 5 * PS
    first = run_line.Point(run_line.FIRST_GUESS, delay(run_line.FIRST_GUESS), coarse=True)
    voltage = run_line.next_voltage([first], target, 1.8)
    assert delay(voltage) == pytest.approx(target, rel=1e-9)


@pytest.mark.parametrize("voltages", [(0.9, 1.0), (1.0, 0.9), (0.6, 1.4)])
def test_secant_is_exact_for_a_reciprocal_linear_line(voltages):
    delay = reciprocal_line(0.35, 6e8)
    target = PERIOD - 5 * PS
    points = [run_line.Point(voltage, delay(voltage)) for voltage in voltages]
    voltage = run_line.next_voltage(points, target, 1.8)
    assert delay(voltage) == pytest.approx(target, rel=1e-9)


def test_quadratic_is_exact_for_a_parabola_in_the_reciprocal_delay():
    def voltage_of(y):
        return 0.2 + 0.5e-9 * y + 0.1e-18 * y * y

    delays = [2.0e-9, 2.3e-9, 2.8e-9]
    points = [run_line.Point(voltage_of(1 / delay), delay) for delay in delays]
    assert run_line.quadratic(points, PERIOD) == pytest.approx(voltage_of(1 / PERIOD), rel=1e-12)


def test_guess_is_held_inside_the_control_range():
    delay = reciprocal_line(0.35, 6e8)
    points = [run_line.Point(0.9, delay(0.9)), run_line.Point(1.0, delay(1.0))]
    assert run_line.next_voltage(points, 0.5e-9, 1.8) == 1.8
    delay = reciprocal_line(0.0, 6e8)
    points = [run_line.Point(0.9, delay(0.9)), run_line.Point(1.0, delay(1.0))]
    assert run_line.next_voltage(points, 20e-9, 1.8) == run_line.VCTRL_FLOOR


def test_guess_rejects_a_delay_that_rises_with_vctrl():
    points = [run_line.Point(0.9, 2.4e-9), run_line.Point(1.0, 2.6e-9)]
    with pytest.raises(BenchError, match="does not fall"):
        run_line.next_voltage(points, PERIOD, 1.8)


class CurveLine:
    """Search points from a delay curve, judged as the bench judges a run, with a first-edge offset"""

    def __init__(self, delay, offset=-3 * PS, vdd=1.71):
        self.delay = delay
        self.offset = offset
        self.vdd = vdd
        self.voltages = []
        self.learned = None

    def follows(self, voltage):
        return False

    def run(self, voltage, target):
        self.voltages.append(voltage)
        settled = self.delay(voltage)
        found = run_line.verdict([settled + self.offset, settled], target, self.learned)
        if found == "coarse":
            return run_line.Point(voltage, settled + self.offset + (self.learned or 0.0), coarse=True)
        self.learned = -self.offset
        return run_line.Point(voltage, settled, run=("edges", 0.0) if found == "figures" else None)


def curved_line(voltage):
    """A delay like the extracted line's at ss_hot (2.11 ns at 0.9 V, 2.65 ns at 0.74 V)"""
    return 0.55e-9 + 1 / (2.0e9 * (voltage - 0.52) ** 0.8)


def test_search_reaches_both_signs_within_the_tolerance_in_a_few_runs():
    line = CurveLine(curved_line)
    points = []
    for error in run_line.LOCK_ERRORS:
        target = PERIOD + error
        point, points = run_line.search(line, target, points)
        assert abs(curved_line(point.voltage) - target) < run_line.SEARCH_TOLERANCE
    assert len(line.voltages) <= 7
    assert line.voltages[0] == run_line.FIRST_GUESS


def test_search_fails_where_the_line_cannot_reach_the_target():
    line = CurveLine(reciprocal_line(0.1, 1e8))
    with pytest.raises(BenchError, match="slower than 2505.0 ps even at vctrl 1.710 V"):
        run_line.search(line, PERIOD + 5 * PS, [])
    line = CurveLine(reciprocal_line(0.1, 1e10))
    with pytest.raises(BenchError, match="faster than 2505.0 ps even at vctrl 0.300 V"):
        run_line.search(line, PERIOD + 5 * PS, [])


def test_search_gives_up_after_its_steps(monkeypatch):
    monkeypatch.setattr(run_line, "SEARCH_STEPS", 2)
    line = CurveLine(curved_line)
    with pytest.raises(BenchError, match="within 2 steps"):
        run_line.search(line, PERIOD + 5 * PS, [])


# paused transient on a synthetic line

GRID = 5e-12
RAMP = 20e-12


def wave(rises, falls, time):
    """Rail-to-rail wave through the given edges, with linear ramps centred on them"""
    edges = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    level = 1.0 if len(falls) and (not len(rises) or falls[0] < rises[0]) else 0.0
    knots, values = [0.0], [level]
    for when, after in edges:
        knots += [when - RAMP / 2, when + RAMP / 2]
        values += [values[-1], after]
    knots.append(max(time[-1], knots[-1]) + 1e-9)
    values.append(values[-1])
    return np.interp(time, knots, values)


class SyntheticLine(run_line.Line):
    """The bench's run logic on an ideal line whose first falling edge at tap 16 is offset"""

    def __init__(self, delay, first_offset=-3 * PS, cycles=run_line.LONGEST_CYCLES):
        self.period = PERIOD
        self.vdd = 1.0
        self.runs = 0
        self.cycles = 0.0
        self.reached = 0.0
        self.first_edge_offset = None
        self.last = None
        self.delay = delay
        self.first_offset = first_offset
        self.length = cycles
        self.stops = []

    def alter(self, voltage):
        stage = self.delay(voltage) / 16
        rises, falls, outputs = synthetic_line(stage, stage, 100 * PS, 100 * PS, cycles=self.length + 1)
        falls[16] = falls[16].copy()
        falls[16][0] += self.first_offset
        self.nodes = {}
        for tap in range(line_figures.TAPS):
            self.nodes[f"tap{tap}"] = (rises[tap], falls[tap])
            self.nodes[f"out{tap}"] = (outputs[tap], outputs[tap] + PERIOD / 2)

    def table(self, names):
        time = np.arange(0.0, self.reached + GRID / 2, GRID)
        return {"time": time, **{name: wave(*self.nodes[name], time) for name in names}}

    def advance(self, stop, names, first=False):
        self.stops.append(stop)
        time = np.arange(0.0, min(stop, self.length * PERIOD) + GRID / 2, GRID)
        self.reached = float(time[-1])
        table = {"time": time}
        for name in names:
            table[name] = wave(*self.nodes[name], time)
        return table


def test_run_far_from_the_target_ends_at_the_first_edge():
    target = PERIOD + 5 * PS
    line = SyntheticLine(lambda voltage: voltage * 1e-9)
    point = line.run(2.7, target)
    assert point.coarse and point.run is None
    assert point.delay == pytest.approx(2.7e-9 - 3 * PS, abs=0.01 * PS)
    assert line.reached < 2.1 * PERIOD


def test_run_near_the_target_ends_at_the_second_edge_and_learns_the_offset():
    target = PERIOD + 5 * PS
    line = SyntheticLine(lambda voltage: voltage * 1e-9)
    point = line.run(2.5061, target)
    assert not point.coarse and point.run is None
    assert point.delay == pytest.approx(2.5061e-9, abs=0.01 * PS)
    assert line.first_edge_offset == pytest.approx(3 * PS, abs=0.01 * PS)
    assert 2.5 * PERIOD < line.reached < 3.2 * PERIOD


def test_run_ends_at_a_first_edge_once_the_offset_is_known():
    target = PERIOD + 5 * PS
    line = SyntheticLine(lambda voltage: voltage * 1e-9)
    line.run(2.5061, target)
    point = line.run(2.5075, target)
    assert point.coarse
    assert point.delay == pytest.approx(2.5075e-9, abs=0.01 * PS)
    assert line.reached < 2.1 * PERIOD


@pytest.mark.parametrize("error", [5 * PS, -5 * PS])
def test_run_on_the_target_keeps_a_settled_phase_cycle(error):
    target = PERIOD + error
    line = SyntheticLine(lambda voltage: voltage * 1e-9)
    point = line.run(target * 1e9, target)
    assert point.run is not None
    assert point.delay == pytest.approx(target, abs=0.01 * PS)
    assert line.reached < 5 * PERIOD
    result = run_line.figures(point.run, PERIOD)
    # An even line puts 15/16 of the lock error on the pair ph[0] to ph[1].
    assert result["pair"] == 0
    assert result["signed"] == pytest.approx(-15 * error / 16, abs=0.01 * PS)
    assert result["forms"] == pytest.approx(0, abs=0.01 * PS)


def test_run_of_a_stalled_line_fails(monkeypatch):
    monkeypatch.setattr(run_line, "LONGEST_CYCLES", 3)
    line = SyntheticLine(lambda voltage: voltage * 1e-9, cycles=3)
    with pytest.raises(BenchError, match="0 falling edges left the line in 3 cycles"):
        line.run(9.0, PERIOD + 5 * PS)


def test_run_that_stops_advancing_fails():
    line = SyntheticLine(lambda voltage: voltage * 1e-9, cycles=2)
    with pytest.raises(BenchError, match="stopped at 5.000 ns"):
        line.run(9.0, PERIOD + 5 * PS)


def test_run_needs_its_nodes():
    line = SyntheticLine(lambda voltage: voltage * 1e-9)
    with pytest.raises(MeasureError, match="unknown signal"):
        line.edges({"time": np.arange(3.0), "tap0": np.zeros(3)}, "tap16", "fall")


# points that run on in the paused transient

def test_follow_needs_a_settled_point_close_by():
    target = PERIOD + 5 * PS
    line = SyntheticLine(lambda voltage: voltage * 1e-9)
    line.run(2.7, target)
    assert not line.follows(2.7)
    line.run(2.5061, target)
    assert line.follows(2.5061 + run_line.FOLLOW_SPAN * 0.9)
    assert not line.follows(2.5061 + run_line.FOLLOW_SPAN * 1.1)


@pytest.mark.parametrize("error", [5 * PS, -5 * PS])
def test_follow_on_the_target_keeps_a_settled_phase_cycle(error):
    target = PERIOD + error
    line = SyntheticLine(lambda voltage: voltage * 1e-9, cycles=run_line.FOLLOW_CYCLES)
    line.run(2.5061, PERIOD + 5 * PS)
    paused = line.reached
    point = line.follow(target * 1e9, target)
    print(f"follow from {paused / PERIOD:.2f} to {line.reached / PERIOD:.2f} periods")
    assert point.run is not None and not point.coarse
    assert point.delay == pytest.approx(target, abs=0.01 * PS)
    assert line.reached - paused < 4 * PERIOD
    edges, start = point.run
    assert start > paused + run_line.FOLLOW_SETTLE * PERIOD
    result = run_line.figures(point.run, PERIOD)
    assert result["pair"] == 0
    assert result["signed"] == pytest.approx(-15 * error / 16, abs=0.01 * PS)


@pytest.mark.parametrize("miss, coarse", [(0.3 * PS, False), (-0.3 * PS, False), (0.8 * PS, True), (-0.8 * PS, True)])
def test_follow_off_the_target_steers_as_a_new_transient_would(miss, coarse):
    target = PERIOD + 5 * PS
    line = SyntheticLine(lambda voltage: voltage * 1e-9, cycles=run_line.FOLLOW_CYCLES)
    line.run(2.5061, target)
    paused = line.reached
    point = line.follow((target + miss) * 1e9, target)
    assert point.run is None and point.coarse == coarse
    assert point.delay == pytest.approx(target + miss, abs=0.01 * PS)
    assert line.reached - paused < 2.5 * PERIOD


def test_follow_past_the_transient_fails(monkeypatch):
    monkeypatch.setattr(run_line, "FOLLOW_CYCLES", 4)
    target = PERIOD + 5 * PS
    line = SyntheticLine(lambda voltage: voltage * 1e-9, cycles=run_line.FOLLOW_CYCLES)
    line.run(2.5061, target)
    with pytest.raises(BenchError, match="ran past its 4 cycles"):
        line.follow(target * 1e9, target)


def test_follow_needs_a_falling_edge_to_follow():
    line = SyntheticLine(lambda voltage: voltage * 1e-9)
    line.alter(2.5)
    line.last = run_line.Point(2.5, 2.5e-9)
    line.reached = 0.2e-9
    with pytest.raises(BenchError, match="no falling edge at tap 0 to follow"):
        line.follow(2.5, PERIOD + 5 * PS)
