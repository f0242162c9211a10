# Loop bench decisions

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "loop"))

import run_loop  # noqa: E402

PERIOD = 2.5e-9


class TableProbe:
    """Line delay from a table of levels, as the transistor probe would give it."""

    def __init__(self, delays):
        self.delays = delays

    def delay(self, voltage):
        return self.delays[round(voltage, 3)]


def levels_and_probe(delays_by_code):
    levels = [0.4 + 0.06 * code for code in range(16)]
    table = {round(level, 3): delay for level, delay in zip(levels, delays_by_code)}
    return levels, TableProbe(table)


# Window edges
def test_verdict_edges():
    assert run_loop.verdict(0.56 * PERIOD, PERIOD) == "under"
    assert run_loop.verdict(0.58 * PERIOD, PERIOD) == "in"
    assert run_loop.verdict(1.32 * PERIOD, PERIOD) == "in"
    assert run_loop.verdict(1.34 * PERIOD, PERIOD) == "over"
    assert run_loop.verdict(None, PERIOD) == "over"


# Search keeps one step slower than the first in
def test_landing_keeps_next_slower_code():
    ratio = 1.2
    delays = [0.3 * PERIOD * ratio ** (15 - code) for code in range(16)]
    levels, probe = levels_and_probe(delays)
    first_in = max(code for code in range(16) if run_loop.verdict(delays[code], PERIOD) == "in")
    assert run_loop.landing_code(levels, probe, PERIOD) == first_in - 1


def test_landing_by_bisection_matches_the_walk():
    # Every landing from code 15 down to code 1 is found with at most seven line delays.
    for first_in in range(1, 15):
        delays = [0.3 * PERIOD * 1.2 ** (first_in - code) if code > first_in else PERIOD * 1.1 ** (first_in - code)
                  for code in range(16)]
        levels, probe = levels_and_probe(delays)
        calls = []
        original = probe.delay
        probe.delay = lambda voltage: calls.append(voltage) or original(voltage)
        walk = first_in - 1 if run_loop.verdict(delays[first_in - 1], PERIOD) == "in" else first_in
        assert run_loop.landing_code(levels, probe, PERIOD) == walk
        assert len(calls) <= 7


def test_landing_at_top_code():
    delays = [PERIOD * 1.2 ** (15 - code) for code in range(16)]
    levels, probe = levels_and_probe(delays)
    assert run_loop.landing_code(levels, probe, PERIOD) == 15


def test_landing_stays_when_next_is_over():
    delays = [0.3 * PERIOD] * 16
    delays[8] = 0.9 * PERIOD
    delays[7] = 1.5 * PERIOD
    delays[:7] = [2.0 * PERIOD] * 7
    levels, probe = levels_and_probe(delays)
    assert run_loop.landing_code(levels, probe, PERIOD) == 8


def test_top_code_over_fails():
    levels, probe = levels_and_probe([2.0 * PERIOD] * 16)
    with pytest.raises(run_loop.BenchError):
        run_loop.landing_code(levels, probe, PERIOD)


def test_search_off_the_end_fails():
    levels, probe = levels_and_probe([0.3 * PERIOD] * 16)
    with pytest.raises(run_loop.BenchError):
        run_loop.landing_code(levels, probe, PERIOD)


# Late start voltage
class CurveProbe:
    def delay(self, voltage):
        return 1e-9 * 2.0 ** ((1.4 - voltage) / 0.2)


def test_voltage_for_delay_hits_target():
    levels = [0.4 + 0.0667 * code for code in range(16)]
    target = 1.3 * PERIOD
    voltage = run_loop.voltage_for_delay(levels, CurveProbe(), target)
    assert CurveProbe().delay(voltage) == pytest.approx(target, rel=0.01)


def test_voltage_for_delay_out_of_range_fails():
    levels = [1.2, 1.3, 1.4]
    with pytest.raises(run_loop.BenchError):
        run_loop.voltage_for_delay(levels, CurveProbe(), 100e-9)
    with pytest.raises(run_loop.BenchError):
        run_loop.voltage_for_delay(levels, CurveProbe(), 0.5e-9)


def test_voltage_for_delay_reaches_below_the_dac():
    levels = [0.6 + 0.05 * code for code in range(16)]
    target = 20e-9
    voltage = run_loop.voltage_for_delay(levels, CurveProbe(), target)
    assert 0.4 <= voltage < 0.6
    assert CurveProbe().delay(voltage) == pytest.approx(target, rel=0.01)


# Static error outside the limit
def test_stuck_outside_on_a_flat_tail():
    errors = [-800e-12 + 50e-12 * index for index in range(10)] + [-146.5e-12] * 12
    assert run_loop.stuck_outside(errors, 80e-12)
    assert run_loop.stuck_outside([-error for error in errors], 80e-12)


def test_not_stuck_while_converging():
    # A drift of 1.65 ps over the tail is still moving, and twice the spread limit would call it stuck.
    errors = [-100e-12 + 0.15e-12 * index for index in range(12)]
    assert not run_loop.stuck_outside(errors, 80e-12)
    assert run_loop.stuck_outside([-100e-12 + 0.05e-12 * index for index in range(12)], 80e-12)


def test_not_stuck_inside_or_short():
    assert not run_loop.stuck_outside([-60e-12] * 12, 80e-12)
    assert not run_loop.stuck_outside([-146e-12] * 11, 80e-12)
    assert not run_loop.stuck_outside([-146e-12] * 6 + [146e-12] * 6, 80e-12)


# Settling decided past the lock rows' limit
def test_too_late_on_an_error_past_the_limit():
    errors = [-300e-12] * 61
    assert run_loop.settles_too_late(errors, 80e-12, 60)
    assert run_loop.settles_too_late([-error for error in errors], 80e-12, 60)


def test_not_too_late_when_the_last_outside_error_is_cycle_59():
    # Settling at 60 cycles still meets the rows, so an error outside the limit at index 59 decides nothing.
    errors = [-300e-12] * 60 + [10e-12] * 5
    assert not run_loop.settles_too_late(errors, 80e-12, 60)
    errors[60] = 81e-12
    assert run_loop.settles_too_late(errors, 80e-12, 60)


def test_not_too_late_without_a_limit_or_before_it():
    assert not run_loop.settles_too_late([-300e-12] * 100, 80e-12, None)
    assert not run_loop.settles_too_late([-300e-12] * 60, 80e-12, 60)
    assert not run_loop.settles_too_late([79e-12] * 100, 80e-12, 60)


class CountingProbe:
    """Line delay that is not exponential in vctrl, with no edge below a stall voltage."""

    def __init__(self, stall=None):
        self.calls = 0
        self.stall = stall

    def delay(self, voltage):
        self.calls += 1
        if self.stall is not None and voltage < self.stall:
            return None
        return 0.6e-9 / (voltage - 0.3) ** 1.5


def test_voltage_for_delay_converges_in_few_steps():
    levels = [0.45 + 0.06 * code for code in range(16)]
    probe = CountingProbe()
    target = 1.3 * PERIOD
    voltage = run_loop.voltage_for_delay(levels, probe, target)
    assert probe.delay(voltage) == pytest.approx(target, rel=0.01)
    assert probe.calls <= 2 + 5 + 1


def test_voltage_for_delay_bisects_past_a_stalled_end():
    levels = [0.45 + 0.06 * code for code in range(16)]
    probe = CountingProbe(stall=0.45)
    target = 1.3 * PERIOD
    voltage = run_loop.voltage_for_delay(levels, probe, target)
    assert voltage > 0.45
    assert probe.delay(voltage) == pytest.approx(target, rel=0.01)


def test_voltage_for_delay_fails_without_convergence():
    class StepProbe:
        def delay(self, voltage):
            return 10e-9 if voltage < 0.9 else 1e-9

    with pytest.raises(run_loop.BenchError):
        run_loop.voltage_for_delay([0.5, 1.3], StepProbe(), 3.25e-9)


# Figures of one start from a synthetic loop record
EDGE = 20e-12
VDD = 1.8


def square(edges_rise, edges_fall):
    """Breakpoints of a square wave from its rising and falling edge times."""
    points = [(0.0, 0.0)]
    for time, level in sorted([(t, 1) for t in edges_rise] + [(t, 0) for t in edges_fall]):
        points += [(time - EDGE / 2, VDD * (1 - level)), (time + EDGE / 2, VDD * level)]
    return points


def write_loop_record(path, errors, insertion=0.3e-9, start_phase=0.4e-9, current=-1e-3, vctrl=None):
    """A start whose tap 16 follows tap 0 by one period plus the given error in each cycle, with vctrl
    moving linearly between the given levels over the record."""
    cycles = len(errors) + 2
    pump_on = 0.5 * PERIOD
    reference = np.arange(1, cycles + 2) * PERIOD
    tap0 = reference[:cycles] + start_phase
    tap16 = tap0[:len(errors)] + PERIOD + np.asarray(errors)
    waves = {
        "v(ref)": square(reference, reference + PERIOD / 2),
        "v(xip.tap0)": square(tap0, tap0 + PERIOD / 2),
        "v(xip.tap16)": square(tap16, tap16 + PERIOD / 2),
        "v(b_pump_on)": [(0.0, 0.0), (pump_on, 0.0), (pump_on + EDGE, VDD)],
    }
    for k in range(16):
        phase = tap16 + insertion if k == 0 else tap0[:len(errors)] + k * (PERIOD + np.asarray(errors)) / 16 + insertion
        waves[f"v(ph{k})"] = square(phase, phase + PERIOD / 2)
    if vctrl is not None:
        waves["v(xip.vctrl)"] = [(0.0, vctrl[0]), (tap16[-1] + PERIOD, vctrl[1])]

    # sample every wave on the union of their breakpoints
    end = tap16[-1] + PERIOD
    grid = np.concatenate([[point[0] for point in wave] for wave in waves.values()] + [[end]])
    grid = np.unique(np.round(grid, 15))
    grid = grid[(grid >= 0) & (grid <= end)]
    columns = {"time": grid}
    for name, wave in waves.items():
        times, levels = zip(*wave)
        columns[name] = np.interp(grid, times, levels)
    columns["i(vsupply)"] = np.full(grid.size, current)
    lines = ["  ".join(columns)]
    lines += ["  ".join(f"{columns[name][row]:.12e}" for name in columns) for row in range(grid.size)]
    Path(path).write_text("\n".join(lines) + "\n")


def settling_errors(final, start, shrink, cycles, tail=12):
    """Errors that shrink geometrically towards the final error and sit on it from cycle tail on."""
    distance = (start - final) * shrink ** np.arange(cycles)
    distance[tail:] = 0.0
    return (final + distance) * 1e-12


def test_evaluate_known_start(tmp_path):
    path = tmp_path / "loop.txt"
    errors = settling_errors(-40, 600, 0.7, 40)
    write_loop_record(path, errors)
    result = run_loop.evaluate(path, PERIOD, VDD)
    assert result["done"]
    assert result["settle_cycles"] == 5
    assert result["quiet_from"] == 12
    assert result["static_error_ps"] == pytest.approx(40, abs=0.01)
    assert result["jitter_pp_ps"] == pytest.approx(0, abs=0.01)
    assert abs(result["drift_ps_per_cycle"]) < 0.01
    assert result["shrink_per_cycle"] == pytest.approx(0.7, abs=0.001)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["insertion_delay_ns"] == pytest.approx(0.3 + 0.4 - 0.04, abs=0.002)
    assert result["spacing_error_ps"] == pytest.approx(15 * 40 / 16, abs=1.0)
    assert result["spacing_pair"] == 0


def test_evaluate_sign_and_order(tmp_path):
    # A start from below and one from above reach the same magnitude of static error.
    below = tmp_path / "below.txt"
    above = tmp_path / "above.txt"
    write_loop_record(below, settling_errors(40, -600, 0.7, 40))
    write_loop_record(above, settling_errors(40, 680, 0.7, 40))
    low = run_loop.evaluate(below, PERIOD, VDD)
    high = run_loop.evaluate(above, PERIOD, VDD)
    assert low["static_error_ps"] == pytest.approx(40, abs=0.01)
    assert high["static_error_ps"] == pytest.approx(40, abs=0.01)
    assert (low["settle_cycles"], high["settle_cycles"]) == (5, 8)


def test_evaluate_still_drifting(tmp_path):
    # Inside the limit but still moving by 1.5 ps a cycle either way, so neither start has held lock.
    for sign in (1, -1):
        path = tmp_path / f"loop{sign}.txt"
        write_loop_record(path, sign * (30 - 1.5 * np.arange(30)) * 1e-12)
        result = run_loop.evaluate(path, PERIOD, VDD)
        assert result["settle_cycles"] == 0
        assert not result["done"]

    # The same ramp at 0.9 ps a cycle holds
    write_loop_record(path, (30 - 0.9 * np.arange(30)) * 1e-12)
    result = run_loop.evaluate(path, PERIOD, VDD)
    assert result["done"]
    assert result["drift_ps_per_cycle"] == pytest.approx(-0.9, abs=0.01)
    assert result["jitter_pp_ps"] == pytest.approx(0.9 * (run_loop.QUIET_CYCLES - 1), abs=0.01)


def test_evaluate_garbled_record(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop_record(path, settling_errors(-40, 600, 0.7, 20))
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(run_loop.measure.MeasureError, match="non-numeric"):
        run_loop.evaluate(path, PERIOD, VDD)
    with pytest.raises(run_loop.measure.MeasureError, match="cannot read"):
        run_loop.evaluate(tmp_path / "missing.txt", PERIOD, VDD)


def test_delay_guess_follows_the_log_of_the_delay():
    known = {0.6: 4e-9, 0.8: 2e-9, 1.0: None}
    assert run_loop.delay_guess(known, 0.7) == pytest.approx(math.sqrt(8) * 1e-9, rel=1e-9)
    assert run_loop.delay_guess(known, 0.9) == pytest.approx(2e-9 / math.sqrt(2), rel=1e-9)
    assert run_loop.delay_guess({0.8: 2e-9}, 0.7) is None


# Length of a probe transient
def test_run_length_interpolates_the_log_of_the_delay():
    known = {0.5: 4e-9, 0.7: 2e-9}
    expected = PERIOD / 4 + PERIOD + 1.35 * 8 ** 0.5 * 1e-9 + 0.3e-9
    assert run_loop.run_length(known, 0.6, PERIOD, 2, 1.0) == pytest.approx(expected, rel=1e-9)


def test_run_length_extrapolates_either_way():
    known = {0.5: 4e-9, 0.7: 2e-9, 0.9: 1e-9}
    slower = run_loop.run_length(known, 0.4, PERIOD, 2, 1.0)
    faster = run_loop.run_length(known, 1.1, PERIOD, 2, 1.0)
    assert slower == pytest.approx(PERIOD * 1.25 + 1.35 * 4e-9 * 2 ** 0.5 + 0.3e-9, rel=1e-9)
    assert faster == pytest.approx(PERIOD * 1.25 + 1.35 * 0.5e-9 + 0.3e-9, rel=1e-9)


def test_run_length_in_full_without_two_delays_or_past_it():
    full = 4 * PERIOD
    assert run_loop.run_length({}, 0.6, PERIOD, 2, full) == full
    assert run_loop.run_length({0.5: 4e-9, 0.7: None}, 0.6, PERIOD, 2, full) == full
    assert run_loop.run_length({0.5: 40e-9, 0.7: 20e-9}, 0.6, PERIOD, 2, full) == full


# Run started in lock
def held_errors(final, amplitude, ratio, cycles):
    return (final + amplitude * ratio ** np.arange(cycles)) * 1e-12


def test_held_known_decay(tmp_path):
    # From one period the error falls towards -12 ps by 0.6 a cycle, so vctrl must rise.
    path = tmp_path / "held.txt"
    write_loop_record(path, held_errors(-12, 12, 0.6, 20), vctrl=(0.90, 0.91))
    result = run_loop.evaluate_held(path, PERIOD, VDD)
    assert result["done"]
    assert result["static_error_ps"] == pytest.approx(12, abs=0.01)
    assert result["signed_static_ps"] == pytest.approx(-12, abs=0.01)
    assert result["beta"] == pytest.approx(0.4, abs=0.002)
    assert result["correction_checked"] and result["correction_right"]
    assert result["jitter_pp_ps"] == pytest.approx(0, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["spacing_error_ps"] == pytest.approx(15 * 12 / 16, abs=1.0)


def test_held_sign_of_the_correction(tmp_path):
    # The same decay with vctrl falling is a correction of the wrong sign, and a rise towards +12 ps needs it
    wrong = tmp_path / "wrong.txt"
    write_loop_record(wrong, held_errors(-12, 12, 0.6, 20), vctrl=(0.91, 0.90))
    assert not run_loop.evaluate_held(wrong, PERIOD, VDD)["correction_right"]
    rising = tmp_path / "rising.txt"
    write_loop_record(rising, held_errors(12, -12, 0.6, 20), vctrl=(0.91, 0.90))
    result = run_loop.evaluate_held(rising, PERIOD, VDD)
    assert result["correction_right"]
    assert result["signed_static_ps"] == pytest.approx(12, abs=0.01)


def test_held_slow_decay_needs_more_cycles(tmp_path):
    # At 0.9 a cycle ten cycles show too little of a 40 ps decay, and 32 show all of it
    short = tmp_path / "short.txt"
    write_loop_record(short, held_errors(20, -40, 0.9, 10), vctrl=(0.90, 0.92))
    assert not run_loop.evaluate_held(short, PERIOD, VDD)["done"]
    long = tmp_path / "long.txt"
    write_loop_record(long, held_errors(20, -40, 0.9, 32), vctrl=(0.92, 0.90))
    result = run_loop.evaluate_held(long, PERIOD, VDD)
    assert result["done"]
    assert result["beta"] == pytest.approx(0.1, abs=0.002)
    assert result["static_error_ps"] == pytest.approx(20, abs=0.02)


def test_held_ten_cycles_at_the_lowest_beta(tmp_path):
    # At 0.84 a cycle, the lowest loop gain built, three quarters of the decay lie behind ten cycles
    path = tmp_path / "ten.txt"
    write_loop_record(path, held_errors(-15, 15, 0.84, 10), vctrl=(0.90, 0.91))
    result = run_loop.evaluate_held(path, PERIOD, VDD)
    assert result["done"]
    assert result["static_error_ps"] == pytest.approx(15, abs=0.02)
    assert result["beta"] == pytest.approx(0.16, abs=0.002)


def test_held_small_decay_leaves_beta_open(tmp_path):
    path = tmp_path / "small.txt"
    ripple = 0.5 * (-1) ** np.arange(20)
    write_loop_record(path, held_errors(3, -1.5, 0.6, 20) + ripple * 1e-12, vctrl=(0.90, 0.90))
    result = run_loop.evaluate_held(path, PERIOD, VDD)
    assert result["done"]
    assert result["beta"] is None
    assert not result["correction_checked"]
    assert result["static_error_ps"] == pytest.approx(3, abs=0.5)
    assert result["jitter_pp_ps"] == pytest.approx(1.0, abs=0.05)


def test_held_leaves_the_band(tmp_path):
    path = tmp_path / "left.txt"
    errors = held_errors(0, 10, 0.6, 20)
    errors[9] = 95e-12
    write_loop_record(path, errors, vctrl=(0.90, 0.90))
    result = run_loop.evaluate_held(path, PERIOD, VDD)
    assert result["left_lock"]
    assert result["left_at"] == 9


def test_held_start_just_outside_the_band(tmp_path):
    # A start 86 ps short that is inside the band by cycle 4 holds, and one 115 ps short there does not
    inside = tmp_path / "inside.txt"
    write_loop_record(inside, held_errors(42, -128, 0.63, 16), vctrl=(0.60, 0.59))
    result = run_loop.evaluate_held(inside, PERIOD, VDD)
    assert not result.get("left_lock")
    assert result["start_error_ps"] == pytest.approx(-86, abs=0.01)
    assert result["done"] and result["static_error_ps"] == pytest.approx(42, abs=0.05)
    outside = tmp_path / "outside.txt"
    write_loop_record(outside, held_errors(42, -300, 0.85, 16), vctrl=(0.60, 0.59))
    assert run_loop.evaluate_held(outside, PERIOD, VDD)["left_at"] == 4


def test_held_missing_record(tmp_path):
    with pytest.raises(run_loop.measure.MeasureError, match="cannot read"):
        run_loop.evaluate_held(tmp_path / "missing.txt", PERIOD, VDD)


# Model settling count
def test_model_settle_counts_the_last_cycle_outside():
    errors = [750, 300, 120, 81, 79, 40] + [5] * 10
    assert run_loop.model_settle(errors) == 4
    assert run_loop.model_settle([-e for e in errors]) == 4
    with pytest.raises(run_loop.measure.MeasureError):
        run_loop.model_settle([750, 300, 120, 90, 85, 82])


# Delay row of the fine-lock model
def test_delay_row_log_linear_and_extrapolated():
    grid = [0.3, 0.5, 0.6, 0.7, 0.9]
    voltages, delays = [0.5, 0.6, 0.7], [8e-9, 4e-9, 2e-9]
    row = run_loop.delay_row(grid, voltages, delays)
    assert row[1:4] == pytest.approx(delays, rel=1e-12)
    # halving every 0.1 V carries on at both ends
    assert row[0] == pytest.approx(32e-9, rel=1e-9)
    assert row[4] == pytest.approx(0.5e-9, rel=1e-9)
    with pytest.raises(run_loop.BenchError, match="only 2"):
        run_loop.delay_row(grid, voltages[:2], delays[:2])


def test_delay_row_caps_a_stalled_line():
    row = run_loop.delay_row([0.0, 0.5, 0.6, 0.7], [0.5, 0.6, 0.7], [8e-9, 2e-9, 0.5e-9])
    assert row[0] == run_loop.STALLED_DELAY


# Fine-lock model output
def fake_vvp(monkeypatch, text, code=0):
    class Result:
        stdout = text
        stderr = ""
        returncode = code
    monkeypatch.setattr(run_loop.subprocess, "run", lambda *args, **kwargs: Result())


def test_fine_start_reads_every_cycle(tmp_path, monkeypatch):
    lines = [f"error_ps cycle={n} value={750 * 0.6 ** n:.3f}" for n in range(5)] + ["result = pass"]
    fake_vvp(monkeypatch, "\n".join(lines) + "\n")
    errors = run_loop.fine_start(tmp_path, "model.vvp", 4e8, "late", 3.25e-9, 13, cycles=5)
    assert errors == pytest.approx([750 * 0.6 ** n for n in range(5)], abs=1e-3)
    assert (tmp_path / "fine_late.log").is_file()


@pytest.mark.parametrize("text, message", [
    ("error_ps cycle=0 value=1.0\nerror_ps cycle=2 value=1.0\nresult = pass\n", "skipped"),
    ("error_ps cycle=0 value=1,0\nresult = pass\n", "garbled"),
    ("error_ps cycle=0 value=1.0\n", "failed"),
    ("error_ps cycle=0 value=1.0\nresult = pass\n", "printed 1 of 5"),
])
def test_fine_start_rejects(tmp_path, monkeypatch, text, message):
    fake_vvp(monkeypatch, text)
    with pytest.raises(run_loop.BenchError, match=message):
        run_loop.fine_start(tmp_path, "model.vvp", 4e8, "late", 3.25e-9, 13, cycles=5)


# Chunked transient
class FakeSpice:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def sync(self):
        return []


def test_run_chunked_steps_until_the_judge_stops(tmp_path):
    spice = FakeSpice()
    seen = []

    def judge(path, horizon):
        seen.append(horizon)
        return 0 if len(seen) == 3 else 2 * PERIOD

    run_loop.run_chunked(spice, tmp_path / "data.txt", ["v(a)"], PERIOD, 5 * PERIOD, 40 * PERIOD, judge)
    assert seen == pytest.approx([5 * PERIOD, 7 * PERIOD, 9 * PERIOD])
    assert spice.commands.count("resume") == 2
    assert [command for command in spice.commands if command.startswith("tran")] == [
        f"tran {PERIOD / run_loop.STEPS_PER_CYCLE} {40 * PERIOD}"]


def test_run_chunked_ends_at_the_stop_time(tmp_path):
    spice = FakeSpice()
    seen = []
    run_loop.run_chunked(spice, tmp_path / "data.txt", ["v(a)"], PERIOD, 5 * PERIOD, 8 * PERIOD,
                         lambda path, horizon: seen.append(horizon) or 2 * PERIOD)
    assert seen == pytest.approx([5 * PERIOD, 7 * PERIOD, 8 * PERIOD])


# Idle leakage at the lock voltage
class FakeControl:
    def __init__(self, printed):
        self.printed = printed
        self.calls = []

    def idle(self, **levels):
        self.calls.append(("idle", levels))

    def hold(self, source, voltage):
        self.calls.append(("hold", source, voltage))

    def run(self, commands, names):
        self.calls.append(("run", commands))
        return self.printed


def test_idle_leakage_reads_the_operating_point():
    control = FakeControl({"i(vsense)": -2.5e-9})
    assert run_loop.idle_leakage(control, 0.8) == pytest.approx(-2.5e-9)
    assert control.calls == [("idle", {"pump_en": 1}), ("hold", "vforce", 0.8), ("run", ["op"])]


def test_idle_leakage_without_a_value_fails():
    with pytest.raises(run_loop.BenchError, match="no leakage printed"):
        run_loop.idle_leakage(FakeControl({}), 0.8)
