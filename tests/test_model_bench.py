# Model bench fitting and figures

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT / "bench" / "model"))

import blocks  # noqa: E402
import modelfit  # noqa: E402
import run_model  # noqa: E402
from modelfit import FitError  # noqa: E402

GRID = [0.0, 0.2, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.8]
GAINS = [1.0, 0.93, 0.86, 0.79, 0.72, 0.65, 0.58, 0.5]


def replica(voltage):
    return 1e-6 + 40e-6 * voltage ** 2


def known_line():
    """A line whose delay is 20 fC over its replica current, and a trim that scales that current"""
    voltages = [0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4]
    delays = [20e-15 / replica(voltage) for voltage in voltages]
    currents = {trim: [gain * replica(voltage) for voltage in GRID] for trim, gain in enumerate(GAINS)}
    return voltages, delays, currents


# Trim rows from the replica current
def test_line_rows_follow_the_current():
    print("model bench: trim rows of a known line")
    voltages, delays, currents = known_line()
    rows = modelfit.line_rows(GRID, voltages, delays, currents)
    for trim, gain in enumerate(GAINS):
        for index, voltage in enumerate(GRID):
            if 0.6 <= voltage <= 1.4:
                expected = 20e-15 / (gain * replica(voltage))
                assert rows[trim][index] == pytest.approx(expected, rel=2e-3)
    # trim 7 is slower than trim 0 everywhere, by about the current ratio
    assert rows[7][GRID.index(1.0)] / rows[0][GRID.index(1.0)] == pytest.approx(2.0, rel=1e-3)


def test_line_rows_stall_far_below_the_measured_current():
    voltages, delays, currents = known_line()
    currents = dict(currents)
    currents[7] = [0.05 * value for value in currents[7]]
    rows = modelfit.line_rows(GRID, voltages, delays, currents)
    assert rows[7][0] == modelfit.STALLED
    assert rows[0][GRID.index(1.0)] < modelfit.STALLED


def test_line_rows_refuse_bad_input():
    voltages, delays, currents = known_line()
    with pytest.raises(FitError):
        modelfit.line_rows(GRID, voltages, delays[:-1], currents)
    with pytest.raises(FitError):
        modelfit.line_rows(GRID, voltages[::-1], delays[::-1], currents)
    missing = {trim: row for trim, row in currents.items() if trim != 3}
    with pytest.raises(FitError):
        modelfit.line_rows(GRID, voltages, delays, missing)
    garbled = dict(currents)
    garbled[2] = ["x"] * len(GRID)
    with pytest.raises(FitError):
        modelfit.line_rows(GRID, voltages, delays, garbled)


# Lock point and delay gain on an exponential row
def test_lock_voltage_and_gain():
    print("model bench: lock voltage and delay gain")
    grid = [0.4 + 0.05 * k for k in range(21)]
    row = [10e-9 * math.exp(-(voltage - 0.4) / 0.25) for voltage in grid]
    voltage = modelfit.lock_voltage(grid, row, 3.0e-9)
    assert voltage == pytest.approx(0.4 + 0.25 * math.log(10 / 3), abs=1e-9)
    assert modelfit.delay_gain(grid, row, voltage) == pytest.approx(3.0e-9 / 0.25, rel=2e-3)
    with pytest.raises(FitError):
        modelfit.lock_voltage(grid, row, 20e-9)


# Loop gain and bandwidth
def test_beta_of_known_parts():
    assert modelfit.beta(10e-9, 20e-6, 1e-12) == pytest.approx(0.2)
    assert modelfit.bandwidth_ratio(0.2 * math.pi) == pytest.approx(0.1)
    for bad in (0.0, -1e-6, None, float("nan")):
        with pytest.raises(FitError):
            modelfit.beta(10e-9, bad, 1e-12)


def test_beta_from_geometric_decay():
    print("model bench: beta from a geometric decay")
    for true_beta, final in ((0.25, 5.0), (0.5, -3.0), (0.1, 0.0)):
        errors = [final + 200.0 * (1 - true_beta) ** n for n in range(60)]
        assert modelfit.beta_from_decay(errors, final=final) == pytest.approx(true_beta, abs=1e-6)
    # a step from below decays the same way
    errors = [-150.0 * 0.75 ** n for n in range(60)]
    assert modelfit.beta_from_decay(errors) == pytest.approx(0.25, abs=1e-3)
    with pytest.raises(FitError):
        modelfit.beta_from_decay([4.0, 4.0, 4.0, 4.0])
    with pytest.raises(FitError):
        modelfit.beta_from_decay([1.0, "x", 0.5])


# Settling of a known step
def test_settle_cycles_of_known_step():
    print("model bench: settling cycles of a known step")
    errors = [30.0 + 200.0 * 0.7 ** n for n in range(40)]
    # 200 * 0.7^n first stays under 20 at n = 7
    assert modelfit.settle_cycles(errors, 200.0) == 7
    assert modelfit.settle_cycles(errors, 200.0, tail=4) == 7
    assert modelfit.settle_cycles([-value for value in errors], -200.0) == 7
    # a wider band settles sooner
    assert modelfit.settle_cycles(errors, 200.0, share=0.3) == 4


def test_settle_cycles_matches_the_model_run():
    figures, errors = run_model.parse_run((CASES / "step_run.txt").read_text())
    assert modelfit.settle_cycles(errors, 200.0) == int(figures["step_settle_cycles"])


def test_settle_cycles_refuse_bad_input():
    with pytest.raises(FitError):
        modelfit.settle_cycles([200.0, 100.0, 50.0], 0.0)
    with pytest.raises(FitError):
        modelfit.settle_cycles([200.0, 100.0, 50.0], 200.0, tail=3)
    with pytest.raises(FitError):
        modelfit.settle_cycles([], 200.0)
    # an error still outside the band in the tail that sets the final value
    with pytest.raises(FitError):
        modelfit.settle_cycles([200.0, 100.0, 50.0, 0.0, 0.0, 80.0], 200.0, tail=2)


def test_step_size_from_first_to_final():
    errors = [-57.0 + 262.0 * 0.7 ** n for n in range(40)]
    assert modelfit.step_size(errors, tail=4) == pytest.approx(262.0, abs=1e-3)
    assert modelfit.step_size([-value for value in errors]) == pytest.approx(-262.0, abs=1e-3)
    with pytest.raises(FitError):
        modelfit.step_size([1.0, 2.0], tail=2)


def test_settling_error_both_orders():
    assert modelfit.settling_error_pct(9, 10) == pytest.approx(10.0)
    assert modelfit.settling_error_pct(11, 10) == pytest.approx(10.0)
    assert modelfit.settling_error_pct(10, 8) == pytest.approx(25.0)
    assert modelfit.settling_error_pct(8, 10) == pytest.approx(20.0)
    with pytest.raises(FitError):
        modelfit.settling_error_pct(5, 0)
    with pytest.raises(FitError):
        modelfit.settling_error_pct(None, 5)


# Worst of named figures
def test_worst_in_both_orders():
    assert modelfit.worst({"200 MHz": 120.0, "400 MHz": 180.0}) == ("400 MHz", 180.0)
    assert modelfit.worst({"400 MHz": 180.0, "200 MHz": 120.0}) == ("400 MHz", 180.0)
    assert modelfit.worst({"a": 0.05, "b": 0.03}, larger=False) == ("b", 0.03)
    assert modelfit.worst({"b": 0.03, "a": 0.05}, larger=False) == ("b", 0.03)
    with pytest.raises(FitError):
        modelfit.worst({})
    with pytest.raises(FitError):
        modelfit.worst({"a": "12"})


# Step and charge shapes
def test_step_tau_of_known_exponential():
    time = np.linspace(0, 10e-9, 2001)
    wave = np.where(time < 2e-9, 1.33, 1.19 + 0.14 * np.exp(-(time - 2e-9) / 0.8e-9))
    assert modelfit.step_tau(time, wave, 2e-9) == pytest.approx(0.8e-9, rel=1e-2)
    with pytest.raises(FitError):
        modelfit.step_tau(time, np.full(time.size, 1.0), 2e-9)


def test_charge_figures_of_known_charge():
    print("model bench: buffer charge figures")
    time = np.linspace(0, 60e-9, 24001)
    start, delay, current, capacitance = 2e-9, 10e-9, 80e-6, 1e-12
    slew = current / capacitance
    level, offset, tau = 1.33, -2e-3, 1e-9
    final = level + offset
    knee = final - slew * tau
    ramp_end = start + delay + (knee - 0.4) / slew
    wave = np.where(time < start + delay, 0.4, 0.4 + slew * (time - start - delay))
    tail = final - (final - knee) * np.exp(-(time - ramp_end) / tau)
    wave = np.where(time < ramp_end, wave, tail)
    figures = modelfit.charge_figures(time, wave, start, level, capacitance)
    assert figures["delay"] == pytest.approx(delay + 10e-3 / slew, rel=0.01)
    assert figures["current"] == pytest.approx(current, rel=0.01)
    assert figures["offset"] == pytest.approx(offset, abs=1e-4)
    # 80% is still on the ramp, so the tail runs from there to the 1% band on the exponential
    step = final - 0.4
    eighty = start + delay + 0.8 * step / slew
    inside = ramp_end + tau * math.log((final - knee) / (0.01 * step))
    assert figures["tau"] == pytest.approx((inside - eighty) / math.log(20), rel=0.01)
    with pytest.raises(FitError):
        modelfit.charge_figures(time[:12000], wave[:12000], start, level, capacitance)


def test_charge_tail_of_first_order_step():
    time = np.linspace(0, 40e-9, 40001)
    wave = np.where(time < 2e-9, 0.4, 1.3 - 0.9 * np.exp(-(time - 2e-9) / 2e-9))
    figures = modelfit.charge_figures(time, wave, 2e-9, 1.3, 1e-12)
    assert figures["tau"] == pytest.approx(2e-9, rel=0.01)


# Length of the transistor step
def test_agree_cycles_from_the_model_settling():
    print("model bench: transistor step length")
    assert run_model.agree_cycles(6) == 6 + run_model.AGREE_MARGIN + run_model.AGREE_TAIL
    assert run_model.agree_cycles(0) == run_model.AGREE_MARGIN + run_model.AGREE_TAIL
    for bad in (-1, 2.5, True, None, "6"):
        with pytest.raises(run_model.BenchError):
            run_model.agree_cycles(bad)


def test_step_done_needs_the_count_and_a_flat_tail():
    decay = [140e-12 * 0.68 ** n - 55e-12 for n in range(16)]
    assert run_model.step_done(decay, 13)
    assert not run_model.step_done(decay[:12], 13)
    still_moving = [140e-12 * 0.9 ** n for n in range(16)]
    assert not run_model.step_done(still_moving, 13)
    assert not run_model.step_done([], 0)


def test_next_cycles_runs_to_the_count_then_one_at_a_time():
    decay = [140e-12 * 0.68 ** n - 55e-12 for n in range(16)]
    assert run_model.next_cycles(decay[:3], 13) == 10
    assert run_model.next_cycles(decay, 13) == 0
    still_moving = [140e-12 * 0.9 ** n for n in range(16)]
    assert run_model.next_cycles(still_moving, 13) == 1
    assert run_model.next_cycles(still_moving[:13], 13) == 1


# Model run lines
def test_parse_run_reads_figures_and_errors():
    figures, errors = run_model.parse_run((CASES / "step_run.txt").read_text())
    assert figures["result"] == "pass"
    assert run_model.number(figures, "lock_cycles") == 104
    assert errors[0] == 200.0 and errors[3] == 84.375 and len(errors) == 12


@pytest.mark.parametrize("name", ["no_result.txt", "skipped_cycle.txt", "garbled_error.txt"])
def test_parse_run_refuses_bad_runs(name):
    with pytest.raises(run_model.BenchError):
        run_model.parse_run((CASES / name).read_text())


def test_number_refuses_garbled_or_missing_figures():
    figures, _ = run_model.parse_run((CASES / "garbled_code.txt").read_text())
    with pytest.raises(run_model.BenchError):
        run_model.number(figures, "code")
    with pytest.raises(run_model.BenchError):
        run_model.number(figures, "relock_path")


# Triangle sweep cancels the charging current
def test_triangle_mean_cancels_the_capacitive_current():
    print("model bench: triangle sweep")
    settle, span = 0.2e-6, 4e-6
    axis = np.linspace(0, settle + 2 * span, 4001)
    voltage = np.where(axis < settle, 0.0, np.where(axis < settle + span, 1.8 * (axis - settle) / span,
                                                   1.8 * (settle + 2 * span - axis) / span))
    slope = np.gradient(voltage, axis)
    current = 20e-6 * voltage + 1e-12 * slope
    grid = [0.0, 0.4, 0.9, 1.4, 1.8]
    mean = blocks.triangle_mean(axis, current, grid, settle, span)
    assert mean[1:-1] == pytest.approx([20e-6 * value for value in grid[1:-1]], abs=2e-8)
    # the slope turns at both ends, so they may carry up to the charging current
    charging = 1e-12 * 1.8 / span
    assert abs(mean[0]) <= charging and abs(mean[-1] - 36e-6) <= charging
    # the rising side alone would be off by the charging current
    assert current[np.searchsorted(axis, settle + span / 2)] == pytest.approx(18e-6 + 0.45e-6, rel=1e-3)
    with pytest.raises(blocks.BenchError):
        blocks.triangle_mean(axis[:2000], current[:2000], grid, settle, span)
    with pytest.raises(blocks.BenchError):
        blocks.triangle_mean(axis, current, grid[::-1], settle, span)


def test_cubic_triangle_mean_of_a_coarse_sweep():
    print("model bench: cubic triangle mean on 30 steps a side")
    settle, span = 0.2e-6, 4e-6
    axis = np.concatenate((np.linspace(0, settle, 5)[:-1], np.linspace(settle, settle + 2 * span, 61)))
    axis[5:-1] += 0.3 * span / 30 * np.sin(np.arange(axis.size - 6))
    voltage = np.where(axis < settle, 0.0, np.where(axis < settle + span, 1.8 * (axis - settle) / span,
                                                   1.8 * (settle + 2 * span - axis) / span))
    current = 1e-6 * np.exp(3 * voltage)
    grid = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8]
    exact = np.array([1e-6 * math.exp(3 * value) for value in grid])
    cubic = np.array(blocks.triangle_mean(axis, current, grid, settle, span, order=3))
    linear = np.array(blocks.triangle_mean(axis, current, grid, settle, span))
    # the slope turns at both ends, so only the inner points are held to the cubic's error
    cubic_error = np.max(np.abs(cubic / exact - 1)[1:-1])
    assert cubic_error < 5e-5
    assert np.max(np.abs(linear / exact - 1)[1:-1]) > 10 * cubic_error
    with pytest.raises(blocks.BenchError):
        blocks.triangle_mean(axis, current, grid, settle, span, order=2)
    with pytest.raises(blocks.BenchError):
        blocks.side_cubic(np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0]), [0.5])
    with pytest.raises(blocks.BenchError):
        blocks.side_cubic(np.array([0.0, 2.0, 1.0, 3.0]), np.array([1.0, 2.0, 3.0, 4.0]), [0.5])


def pulse_level(text, moment):
    """Level of an ngspice pulse given as an alter vector"""
    first, second, delay, rise, fall, width, period = [float(field.replace("p", "e-12"))
                                                      for field in text.strip("[] ").split()]
    if moment < delay:
        return first
    phase = (moment - delay) % period
    if phase < rise:
        return first + (second - first) * phase / rise
    if phase < rise + width:
        return second
    if phase < rise + width + fall:
        return second + (first - second) * (phase - rise - width) / fall
    return first


# Counted sweeps: bits, states and their order
def test_counter_pulses_count_in_binary():
    print("model bench: counted sweep bits")
    settle, span = 0.2e-6, 4e-6
    slot = settle + 2 * span
    for counter in (blocks.TRIM_COUNTER, blocks.PUMP_COUNTER):
        states = blocks.counter_states(counter)
        assert states == 8
        for state in range(states):
            expected = blocks.counter_levels(counter, state)
            for name, (bit, inverted) in counter.items():
                pulse = blocks.counter_pulse(bit, inverted, slot, settle, 1.8)
                # every bit has settled before the sweep and holds through both of its sides
                for moment in (state * slot + settle * 0.2, state * slot + settle + span,
                               (state + 1) * slot - 1e-12):
                    assert pulse_level(pulse, moment) == (1.8 if expected[name] else 0.0), (name, state)
    # pump states run up then down at each scale, and up drives up and dnb high
    assert [blocks.pump_state(state) for state in (0, 1, 2, 7)] == [(0, "up"), (0, "dn"), (1, "up"), (3, "dn")]
    levels = blocks.counter_levels(blocks.PUMP_COUNTER, 5)
    assert levels == {"up": False, "dnb": False, "upb": True, "dn": True, "scale0": False, "scale1": True}
    assert blocks.counter_levels(blocks.TRIM_COUNTER, 6) == {"trim0": False, "trim1": True, "trim2": True}
    with pytest.raises(blocks.BenchError):
        blocks.counter_states({})
    with pytest.raises(blocks.BenchError):
        blocks.counter_states({"trim0": (-1, False)})


def test_counted_means_keep_the_states_apart_and_in_order():
    print("model bench: counted sweep means")
    settle, span, states = 0.2e-6, 4e-6, 4
    slot = settle + 2 * span
    points = blocks.counted_points(states, slot, settle, span, 0.0, 1.8)
    assert points[:4] == [(0.0, 0.0), (settle, 0.0), (settle + span, 1.8), (slot, 0.0)]
    assert points[-1] == (states * slot, 0.0)
    moments, levels = zip(*points)
    axis = np.linspace(0, states * slot, states * 90 + 1)
    voltage = np.interp(axis, moments, levels)
    state = np.minimum((axis // slot).astype(int), states - 1)
    current = (1 + state) * 10e-6 * voltage ** 2 + 1e-12 * np.gradient(voltage, axis)
    grid = [0.0, 0.45, 0.9, 1.35, 1.8]
    means = blocks.counted_means(axis, current, grid, states, settle, span)
    for number, row in enumerate(means):
        assert row[1:-1] == pytest.approx([(1 + number) * 10e-6 * value ** 2 for value in grid[1:-1]], rel=2e-3)
    with pytest.raises(blocks.BenchError):
        blocks.counted_means(axis[: axis.size // 2], current[: axis.size // 2], grid, states, settle, span)
    with pytest.raises(blocks.BenchError):
        blocks.counted_means([], [], grid, states, settle, span)


# DAC staircase counted down from code 15
def test_staircase_levels_in_code_order():
    print("model bench: DAC staircase")
    dwell = 8e-9
    levels = [0.55 + 0.05 * code for code in range(16)]
    axis = np.linspace(0, 16 * dwell, 16 * 160 + 1)
    held = np.minimum((axis // dwell).astype(int), 15)
    wave = np.array([levels[15 - step] for step in held])
    assert blocks.staircase_levels(axis, wave, dwell) == pytest.approx(levels, abs=1e-9)
    with pytest.raises(blocks.BenchError):
        blocks.staircase_levels(axis[:300], wave[:300], dwell)


# Start-up figures at every corner of the bench
def test_startup_figures_for_every_corner():
    import hand_params
    for corner in ("tt", "ss_hot", "ff_cold", "ff_hot"):
        figures = run_model.startup(corner)
        assert 10e-9 < figures["bias"] < 100e-9 and 10e-9 < figures["timeout"] < 60e-9
    assert run_model.startup("ff_hot") == {"bias": 48e-9, "timeout": 16e-9}
    assert run_model.startup("nokit") is None
    assert "ff_hot" not in hand_params.CORNERS


# Detector pulse widths, whatever level the output starts at
def test_pulse_width_with_and_without_a_start_pulse():
    print("model bench: detector pulse widths")
    axis = np.linspace(0, 20e-9, 20001)
    wave = np.zeros(axis.size)
    for start in np.arange(1e-9, 20e-9, 2.5e-9):
        wave[(axis >= start) & (axis < start + 0.3e-9)] = 1.8
    assert blocks.pulse_width(axis, wave, 0.9, 4e-9, 19e-9) == pytest.approx(0.3e-9, abs=2e-12)
    started_high = wave.copy()
    started_high[axis < 0.2e-9] = 1.8
    assert blocks.pulse_width(axis, started_high, 0.9, 4e-9, 19e-9) == pytest.approx(0.3e-9, abs=2e-12)
    with pytest.raises(blocks.BenchError):
        blocks.pulse_width(axis, np.zeros(axis.size), 0.9, 4e-9, 19e-9)
    stuck = np.where(axis > 5e-9, 1.8, 0.0)
    with pytest.raises(blocks.BenchError):
        blocks.pulse_width(axis, stuck, 0.9, 4e-9, 19e-9)


# Port lists from the block files
def test_ports_from_block_file():
    ports = blocks.subckt_ports("charge_pump")
    assert ports[:4] == ["up", "upb", "dn", "dnb"] and ports[-2:] == ["vdd", "vss"]
    with pytest.raises(blocks.BenchError):
        blocks.subckt_ports("no_such_block")
    with pytest.raises(blocks.BenchError):
        blocks.instance("xpump", "charge_pump", {"up": "up"})


# Row from measured points, exact where measured
def test_log_row_of_an_exponential_line():
    print("model bench: delay row from a few measured points")
    grid = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    voltages = [0.55, 0.6, 0.7]
    delays = [10e-9 * math.exp(-(voltage - 0.4) / 0.2) for voltage in voltages]
    row = modelfit.log_row(grid, voltages, delays)
    for voltage, delay in zip(grid, row):
        assert delay == pytest.approx(10e-9 * math.exp(-(voltage - 0.4) / 0.2), rel=1e-9)
    # a slower end point bends the extrapolation below the measured span only
    bent = modelfit.log_row(grid, voltages, [2 * delays[0]] + delays[1:])
    assert bent[grid.index(0.7)] == pytest.approx(row[grid.index(0.7)], rel=1e-12)
    assert bent[grid.index(0.5)] > 2 * row[grid.index(0.5)]


def test_log_row_caps_a_stalled_line_and_refuses_bad_points():
    row = modelfit.log_row([0.0, 0.5, 1.0], [0.5, 0.6], [5e-9, 1e-9])
    assert row[0] == modelfit.STALLED
    assert row[2] == pytest.approx(1e-9 / 5 ** 4)
    for voltages, delays in (([0.6, 0.5], [2.5e-9, 5e-9]), ([0.5, 0.6], [5e-9]), ([0.5, 0.6], [5e-9, 0.0]),
                             ([0.5], [5e-9]), ([0.5, "x"], [5e-9, 2e-9])):
        with pytest.raises(FitError):
            modelfit.log_row([0.0, 0.5, 1.0], voltages, delays)


def test_bounding_points_around_a_stretch():
    grid = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8]
    assert modelfit.bounding_points(grid, 0.672, 0.696) == [0.65, 0.7, 0.75]
    assert modelfit.bounding_points(grid, 0.672, 0.685) == [0.65, 0.7]
    assert modelfit.bounding_points(grid, 0.672, 0.685, margin=0.0) == [0.65, 0.7]
    with pytest.raises(FitError):
        modelfit.bounding_points(grid, 0.696, 0.672)
    with pytest.raises(FitError):
        modelfit.bounding_points(grid, 0.405, 0.5)
    with pytest.raises(FitError):
        modelfit.bounding_points(grid, 0.6, 0.795)


class ExponentialLine:
    """Line deck stand-in, 10 ns at 0.4 V falling by e every 0.2 V, stalled below a floor"""

    def __init__(self, floor=0.0):
        self.floor = floor
        self.runs = []

    def delay(self, voltage, trim, longest):
        self.runs.append((voltage, trim, longest))
        if voltage < self.floor:
            return None, None
        return 10e-9 * math.exp(-(voltage - 0.4) / 0.2), 150e-12


def test_line_probe_runs_each_voltage_once():
    print("model bench: the loop bench's line probe caches its runs")
    line = ExponentialLine(floor=0.45)
    probe = run_model.run_loop.LevelProbe(line, 3e-9)
    assert probe.delay(0.6) == pytest.approx(10e-9 * math.exp(-1.0))
    assert probe.delay(0.600001) == probe.delay(0.6)
    assert probe.delay(0.4) is None
    assert len(line.runs) == 2
    assert all(trim == 0 for _, trim, _ in line.runs)
    # the stall bound follows the slowest delay measured so far
    assert line.runs[1][2] == pytest.approx(blocks.STALL_FACTOR * 10e-9 * math.exp(-1.0))
    assert probe.measured() == ([0.6], [pytest.approx(10e-9 * math.exp(-1.0))])


def test_step_points_measure_the_grid_around_the_lock_point():
    print("model bench: lock point and stepped start on the grid")
    grid = run_model.model_grid(1.8)
    line = ExponentialLine()
    probe = run_model.run_loop.LevelProbe(line, 1 / 3e8)
    for voltage in (0.5, 1.0):
        probe.delay(voltage)
    row, hold, start = run_model.step_points(probe, grid, 1 / 3e8)
    assert hold == pytest.approx(0.4 + 0.2 * math.log(10e-9 * 3e8), abs=1e-6)
    assert start == pytest.approx(0.4 + 0.2 * math.log(10e-9 / (1 / 3e8 + 200e-12)), abs=1e-6)
    assert start < hold
    for point in modelfit.bounding_points(grid, start, hold):
        assert round(point, 5) in probe.points
    stalled = run_model.run_loop.LevelProbe(ExponentialLine(floor=0.62), 1 / 3e8)
    for voltage in (0.65, 1.0):
        stalled.delay(voltage)
    with pytest.raises(run_model.BenchError):
        run_model.step_points(stalled, grid, 1 / 3e8)


class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout = stdout
        self.stderr = ""
        self.returncode = returncode


def test_model_step_reads_the_fine_lock_run(tmp_path, monkeypatch):
    print("model bench: phase step on the fine-lock model")
    text = (CASES / "fine_step_run.txt").read_text()
    monkeypatch.setattr(run_model.subprocess, "run", lambda *args, **kwargs: Finished(text))
    errors = run_model.model_step(tmp_path, tmp_path / "fine_lock.vvp", 10, 3e8)
    assert len(errors) == run_model.AGREE_MODEL_CYCLES
    assert errors[0] == pytest.approx(199.978)
    removed = modelfit.step_size(errors, run_model.AGREE_TAIL)
    assert modelfit.settle_cycles(errors, removed, tail=run_model.AGREE_TAIL) == 6


def test_model_step_refuses_a_run_off_lock_short_or_failed(tmp_path, monkeypatch):
    lines = (CASES / "fine_step_run.txt").read_text().splitlines()
    shifted = [re.sub(r"value=(\S+)", lambda match: f"value={float(match.group(1)) - 100.0:.3f}", line)
               for line in lines]
    short = [line for line in lines if not line.startswith("error_ps cycle=119 ")]
    failed = [line.replace("result = pass", "result = fail") for line in lines]
    for output, code in (("\n".join(shifted), 0), ("\n".join(short), 0), ("\n".join(failed), 0),
                         ("\n".join(lines), 1)):
        monkeypatch.setattr(run_model.subprocess, "run", lambda *args, output=output, code=code, **kwargs:
                            Finished(output, code))
        with pytest.raises(run_model.BenchError):
            run_model.model_step(tmp_path, tmp_path / "fine_lock.vvp", 10, 3e8)


def control_stand_in(monkeypatch, printed):
    deck = blocks.ControlDeck.__new__(blocks.ControlDeck)
    deck.vdd = 1.8
    commands = []
    monkeypatch.setattr(deck, "set_level", lambda name, high: commands.append((name, bool(high))))
    monkeypatch.setattr(deck, "hold", lambda source, voltage: commands.append((source, voltage)))
    answers = iter(printed)
    monkeypatch.setattr(deck, "run", lambda steps, names: next(answers))
    return deck, commands


def test_hold_currents_take_the_replica_with_the_pump_off(monkeypatch):
    print("model bench: currents at the lock point")
    deck, commands = control_stand_in(monkeypatch, [{"i(vsense)": -2e-9, "i(vicp)": -9.9e-6},
                                                    {"i(vsense)": -1e-9, "i(vicp)": -9.8e-6}])
    found = deck.hold_currents(0.7)
    assert found == {"idle": -2e-9, "off": -1e-9, "replica": pytest.approx(9.8e-6)}
    assert ("vforce", 0.7) in commands
    assert ("pump_en", True) in commands and ("pump_en", False) in commands
    deck, _ = control_stand_in(monkeypatch, [{"i(vsense)": -2e-9}, {"i(vsense)": -1e-9, "i(vicp)": -9.8e-6}])
    with pytest.raises(run_model.BenchError):
        deck.hold_currents(0.7)


def test_pump_currents_at_one_scale_keep_direction_and_sign(monkeypatch):
    deck, commands = control_stand_in(monkeypatch, [])
    seen = {}

    def sweeps(source, counter, grid, vector, **options):
        seen["counter"] = counter
        return [[-30e-6, -31e-6], [29e-6, 28e-6]]

    monkeypatch.setattr(deck, "counted_ramps", sweeps)
    found = deck.pump_currents_at([0.5, 0.9], 2)
    assert found == {(2, "up"): [30e-6, 31e-6], (2, "dn"): [29e-6, 28e-6]}
    assert set(seen["counter"]) == {"up", "dnb", "upb", "dn"}
    assert blocks.counter_states(seen["counter"]) == 2
    assert ("scale1", True) in commands and ("scale0", False) in commands


def step_figures():
    grid = run_model.model_grid(1.8)
    row = [10e-9 * math.exp(-(voltage - 0.4) / 0.2) for voltage in grid]
    pump = {(2, "up"): [40e-6] * len(grid), (2, "dn"): [50e-6] * len(grid)}
    return {"grid": grid, "row": row, "code": 10, "hold": 0.6, "levels": [0.5 + 0.05 * code for code in range(16)],
            "input_delay": 150e-12, "pump": pump, "pulse_gain": (32e-6, 55e-6), "pfd_reset": 270e-12,
            "pump_offset": -3e-16, "c_total": 1.1e-12, "c_filter": 1.0e-12,
            "held": {"idle": -1e-9, "off": 3e-9, "replica": 9e-6}}


def test_fit_step_scales_the_pump_by_the_mean_pulse_ratio():
    print("model bench: fine-lock parameters for the step")
    values = run_model.fit_step(step_figures(), "tt", 1.8)
    # ratios 0.8 and 1.1, so every row takes 0.95 of its dc current
    assert "3.8e-05" in values["PUMP_UP"] and "4.75e-05" in values["PUMP_DN"]
    assert float(values["PUMP_LEAK"]) == pytest.approx(3e-9)
    assert float(values["C_VCTRL"]) == pytest.approx(0.1e-12)
    assert values["LINE_DELAY"].count("{") == blocks.TRIMS + 1


def test_fit_step_refuses_an_untrusted_pulse_ratio():
    figures = step_figures()
    figures["pulse_gain"] = (5e-6, 55e-6)
    with pytest.raises(run_model.BenchError):
        run_model.fit_step(figures, "tt", 1.8)
    with pytest.raises(run_model.BenchError):
        run_model.fit_step(step_figures(), "nocorner", 1.8)
