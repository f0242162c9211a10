"""Measurement script tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
SCRIPT = ROOT / "scripts" / "measure.py"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 2.5e-9
LOCK_FILE = CASES / "lock_400mhz.txt"

# errors written into lock_400mhz.txt, tap16 rising edges
LOCK_ERRORS = np.array([-300, 250, -120, 90, -60, 30, -20, 12, 10, 14, 9, 11]) * PS


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# wrdata reader

def test_read_wrdata_columns():
    data = measure.read_wrdata(LOCK_FILE)
    assert list(data) == ["time", "v(tap16)", "v(ref)", "i(vdd)"]
    assert all(column.size == 232 for column in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(33e-9, rel=1e-9)
    assert data["v(ref)"].max() == pytest.approx(1.8)
    assert data["i(vdd)"].min() == pytest.approx(-2e-3)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("no_header.txt", "no header"),
    ("garbled.txt", "garbled.txt:3: non-numeric"),
    ("ragged.txt", "ragged.txt:3: 2 fields"),
    ("one_row.txt", "1 data row"),
    ("header_only.txt", "0 data rows"),
    ("time_back.txt", "time_back.txt:4: time does not increase"),
])
def test_read_wrdata_rejects(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_binary(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(bytes([0x80, 0xff, 0x00, 0xfe]) * 8)
    with pytest.raises(MeasureError, match="not a text file"):
        measure.read_wrdata(path)


def test_signal_lookup():
    data = measure.read_wrdata(LOCK_FILE)
    assert measure.signal(data, "tap16") is data["v(tap16)"]
    assert measure.signal(data, "v(ref)") is data["v(ref)"]
    assert measure.signal(data, "REF") is data["v(ref)"]
    assert measure.signal(data, "i(vdd)") is data["i(vdd)"]
    assert measure.signal(data, "vdd#branch") is data["i(vdd)"]


def test_signal_unknown_name():
    data = measure.read_wrdata(LOCK_FILE)
    with pytest.raises(MeasureError, match="unknown signal 'tap15'.*v\\(tap16\\)"):
        measure.signal(data, "tap15")


# edge crossings

def sine(level_offset=0.9, amplitude=0.9, frequency=400e6):
    time = (3.7 + 10 * np.arange(1000)) * PS
    return time, level_offset + amplitude * np.sin(2 * np.pi * frequency * time)


def test_crossings_sine_mid_level():
    time, value = sine()
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert rise.size == 3 and fall.size == 4
    assert np.max(np.abs(rise - np.array([1, 2, 3]) * PERIOD)) < 1 * PS
    assert np.max(np.abs(fall - (np.arange(4) + 0.5) * PERIOD)) < 1 * PS


def test_crossings_sine_upper_level():
    # sin = 0.5 at T/12 rising and 5T/12 falling
    time, value = sine()
    rise = measure.crossings(time, value, 1.35, "rise")
    fall = measure.crossings(time, value, 1.35, "fall")
    assert np.max(np.abs(rise - (np.arange(4) + 1 / 12) * PERIOD)) < 1 * PS
    assert np.max(np.abs(fall - (np.arange(4) + 5 / 12) * PERIOD)) < 1 * PS


def test_crossings_ramp_exact():
    time = np.array([0.0, 100, 200, 300, 400]) * PS
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossings(time, value, 0.45, "rise") == pytest.approx([25 * PS], abs=1e-15)
    assert measure.crossings(time, value, 0.45, "fall") == pytest.approx([275 * PS], abs=1e-15)


def test_crossings_none():
    time = np.linspace(0, 1e-9, 11)
    assert measure.crossings(time, np.zeros(11), 0.9, "rise").size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_bad_edge(edge):
    time, value = sine()
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossings(time, value, 0.9, edge)


def test_crossings_bad_series():
    with pytest.raises(MeasureError, match="empty"):
        measure.crossings([], [], 0.9, "rise")
    with pytest.raises(MeasureError, match="samples"):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.9, "rise")
    with pytest.raises(MeasureError, match="increase"):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.9, "rise")


# edge pairing and phase error

def test_pair_delays_known():
    launch = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    arrive = np.array([1.3, 2.2, 3.1]) * 1e-9
    assert measure.pair_delays(launch, arrive) == pytest.approx(np.array([1.3, 1.2, 1.1]) * 1e-9)


@pytest.mark.parametrize("launch, arrive, message", [
    ([1.0, 2.0], [0.5, 2.5], "does not follow"),
    ([1.0, 2.0], [1.5, 2.0], "does not follow"),
    ([1.0, 2.0], [1.5, 2.5, 3.5], "only 2 launch"),
    ([1.0, 2.0], [], "no arrive edge"),
    ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], [1.5, 2.5], "5 launch edges never arrived"),
    ([2.0, 1.0], [2.5], "must increase"),
    ([1.0, 2.0], [1.5, float("nan")], "finite"),
])
def test_pair_delays_rejects(launch, arrive, message):
    with pytest.raises(MeasureError, match=message):
        measure.pair_delays(launch, arrive)


def test_phase_errors_sign():
    launch = np.arange(6) * PERIOD
    slow = launch[:5] + PERIOD + np.array([40, 30, 20, 10, -10]) * PS
    errors = measure.phase_errors(launch, slow, PERIOD)
    assert errors == pytest.approx(np.array([40, 30, 20, 10, -10]) * PS, abs=1e-16)


def test_phase_errors_bad_period():
    with pytest.raises(MeasureError, match="period"):
        measure.phase_errors([0.0], [1e-9], 0.0)


# settling, static error and jitter

def test_settle_cycles_known():
    assert measure.settle_cycles(LOCK_ERRORS, 80 * PS) == 4
    assert measure.settle_cycles(LOCK_ERRORS, 80 * PS, start_index=2) == 2
    assert measure.settle_cycles(LOCK_ERRORS, 40 * PS) == 5
    assert measure.settle_cycles(LOCK_ERRORS, 400 * PS) == 0


def test_settle_cycles_negative_outside():
    errors = np.array([10, -100, 5, 5, 5, 5, 5]) * PS
    assert measure.settle_cycles(errors, 80 * PS) == 2


def test_settle_cycles_never_settled():
    errors = np.array([5, 5, 5, 5, 5, -90]) * PS
    with pytest.raises(MeasureError, match="never settled"):
        measure.settle_cycles(errors, 80 * PS)


def test_settle_cycles_too_short():
    with pytest.raises(MeasureError, match="only 3 cycles follow"):
        measure.settle_cycles(np.array([200, 5, 5, 5]) * PS, 80 * PS)
    assert measure.settle_cycles(np.array([200, 5, 5, 5, 5]) * PS, 80 * PS) == 1


@pytest.mark.parametrize("errors, limit, start, message", [
    ([], 80 * PS, 0, "empty"),
    ([5 * PS] * 6, 80 * PS, 6, "past"),
    ([5 * PS] * 6, 0.0, 0, "limit"),
    ([5 * PS] * 6, 80 * PS, -1, "start_index"),
])
def test_settle_cycles_rejects(errors, limit, start, message):
    with pytest.raises(MeasureError, match=message):
        measure.settle_cycles(errors, limit, start)


def test_static_error_signed():
    errors = np.array([100, 20, 10, -4, 30]) * PS
    assert measure.static_error(errors, 3) == pytest.approx(12 * PS)
    assert measure.static_error(-errors, 3) == pytest.approx(-12 * PS)
    assert measure.static_error(errors, 5) == pytest.approx(31.2 * PS)


def test_jitter_pp_known():
    errors = np.array([100, 20, 10, -4, 30]) * PS
    assert measure.jitter_pp(errors, 3) == pytest.approx(34 * PS)
    assert measure.jitter_pp(errors[::-1], 3) == pytest.approx(90 * PS)
    assert measure.jitter_pp(errors, 5) == pytest.approx(104 * PS)


@pytest.mark.parametrize("function, count, message", [
    (measure.static_error, 0, "at least 1"),
    (measure.static_error, 6, "exceeds"),
    (measure.jitter_pp, 1, "at least 2"),
    (measure.jitter_pp, 2.0, "integer"),
])
def test_window_rejects(function, count, message):
    with pytest.raises(MeasureError, match=message):
        function(np.arange(5) * PS, count)


# drift and quiet hold

def test_drift_per_cycle_known_slope():
    errors = (40 - 2.5 * np.arange(8)) * PS
    assert measure.drift_per_cycle(errors) == pytest.approx(-2.5 * PS)
    assert measure.drift_per_cycle(errors[::-1]) == pytest.approx(2.5 * PS)


def test_drift_per_cycle_ignores_alternating_ripple():
    # Eight cycles of +3, -3 ps ripple on a flat error fit a slope of -2/7 ps a cycle.
    errors = (20 + 3 * (-1.0) ** np.arange(8)) * PS
    assert measure.drift_per_cycle(errors) == pytest.approx(-2 / 7 * PS)
    assert measure.drift_per_cycle(errors[::-1]) == pytest.approx(2 / 7 * PS)


def test_drift_per_cycle_rejects():
    with pytest.raises(MeasureError, match="at least 2"):
        measure.drift_per_cycle([1e-12])
    with pytest.raises(MeasureError, match="numeric"):
        measure.drift_per_cycle(["a", "b"])


def settling(final, start, shrink, cycles):
    return (final + (start - final) * shrink ** np.arange(cycles)) * PS


def test_quiet_window_on_a_settling_tail():
    # The distance from the final error shrinks by 0.8 a cycle, so the drift falls below 1 ps a cycle once the
    # distance is under about 5 ps.
    errors = settling(-40, 200, 0.8, 40)
    first = measure.quiet_window(errors, 8, 1 * PS)
    drift = measure.drift_per_cycle(errors[first:first + 8])
    assert abs(drift) < 1 * PS
    assert abs(measure.drift_per_cycle(errors[first - 1:first + 7])) >= 1 * PS
    assert 12 <= first <= 20
    assert measure.quiet_window(-errors, 8, 1 * PS) == first


def test_quiet_window_from_start_index():
    errors = np.concatenate((np.full(10, 40.0), np.linspace(40, 0, 10), np.full(10, 0.0))) * PS
    assert measure.quiet_window(errors, 4, 1 * PS) == 0
    assert measure.quiet_window(errors, 4, 1 * PS, 9) == 19


def test_quiet_window_never_quiet():
    errors = (100 - 2 * np.arange(30)) * PS
    with pytest.raises(MeasureError, match="no 8 cycles"):
        measure.quiet_window(errors, 8, 1 * PS)
    with pytest.raises(MeasureError, match="no 8 cycles"):
        measure.quiet_window(errors[:5], 8, 1 * PS)


@pytest.mark.parametrize("count, drift, message", [
    (1, 1e-12, "at least 2"),
    (8.0, 1e-12, "integer"),
    (8, 0.0, "positive"),
    (8, "fast", "number"),
])
def test_quiet_window_rejects(count, drift, message):
    with pytest.raises(MeasureError, match=message):
        measure.quiet_window(np.zeros(20), count, drift)


def test_shrink_per_cycle_known():
    errors = settling(-40, 400, 0.85, 30)
    assert measure.shrink_per_cycle(errors, -40 * PS, 10 * PS) == pytest.approx(0.85)
    assert measure.shrink_per_cycle(-errors, 40 * PS, 10 * PS) == pytest.approx(0.85)
    assert measure.shrink_per_cycle(settling(0, 400, 0.5, 30), 0.0, 10 * PS) == pytest.approx(0.5)


def test_shrink_per_cycle_ringing_is_negative():
    errors = settling(5, 300, -0.6, 12)
    assert measure.shrink_per_cycle(errors, 5 * PS, 10 * PS) == pytest.approx(-0.6)


def test_shrink_per_cycle_needs_distance():
    with pytest.raises(MeasureError, match="no two successive"):
        measure.shrink_per_cycle(np.full(10, 3 * PS), 0.0, 10 * PS)
    with pytest.raises(MeasureError, match="positive"):
        measure.shrink_per_cycle(np.full(10, 3 * PS), 0.0, 0.0)


# insertion delay

def test_insertion_delay_known():
    reference = np.arange(10) * PERIOD
    output = reference[2:] + 0.7e-9
    assert measure.insertion_delay(reference, output) == pytest.approx(0.7e-9)


def test_insertion_delay_takes_the_latest_reference_edge():
    # An output one period and 0.3 ns after its launching edge reads 0.3 ns, not 2.8 ns.
    reference = np.arange(10) * PERIOD
    output = reference[1:6] + PERIOD + 0.3e-9
    assert measure.insertion_delay(reference, output) == pytest.approx(0.3e-9)


def test_insertion_delay_rejects():
    reference = np.arange(5) * PERIOD
    with pytest.raises(MeasureError, match="no reference edge before"):
        measure.insertion_delay(reference + 1e-9, reference[:3])
    with pytest.raises(MeasureError, match="no output edge"):
        measure.insertion_delay(reference, [])
    with pytest.raises(MeasureError, match="increase"):
        measure.insertion_delay(reference[::-1], reference)


# phase spacing

def line_phases(error, period=PERIOD, cycles=6):
    """Rising edges of ph[0..15] from a line whose delay is period + error."""
    stage = (period + error) / 16
    starts = np.arange(cycles) * period
    phases = [starts + 16 * stage]
    phases += [starts + k * stage for k in range(1, 16)]
    return phases


def phases_from_spacing(spacing_errors, period=PERIOD, cycles=4):
    """Rising edges of ph[0..15] repeating the given 16 spacing errors."""
    steps = period / 16 + np.asarray(spacing_errors)
    assert abs(np.sum(spacing_errors)) < 1e-18
    times = np.concatenate(([0.0], np.cumsum(np.tile(steps, cycles))))
    return [times[k::16] for k in range(16)]


def test_spacing_lock_error_spread():
    errors = measure.spacing_errors(line_phases(32 * PS), PERIOD)
    assert errors.shape == (5, 16)
    assert errors[:, 0] == pytest.approx(np.full(5, -30 * PS), abs=1e-15)
    assert errors[:, 1:] == pytest.approx(np.full((5, 15), 2 * PS), abs=1e-15)
    worst, pair = measure.worst_spacing_error(line_phases(32 * PS), PERIOD)
    assert worst == pytest.approx(30 * PS, abs=1e-15)
    assert pair == 0


def test_spacing_fast_line_sign():
    errors = measure.spacing_errors(line_phases(-32 * PS), PERIOD)
    assert errors[0, 0] == pytest.approx(30 * PS, abs=1e-15)
    assert errors[0, 7] == pytest.approx(-2 * PS, abs=1e-15)


def test_spacing_ideal_line():
    worst, _ = measure.worst_spacing_error(line_phases(0.0), PERIOD)
    assert worst < 1e-15


def test_worst_spacing_first_pair():
    errors = np.zeros(16)
    errors[[0, 1, 15]] = np.array([9, -5, -4]) * PS
    worst, pair = measure.worst_spacing_error(phases_from_spacing(errors), PERIOD)
    assert worst == pytest.approx(9 * PS, abs=1e-15)
    assert pair == 0


def test_worst_spacing_last_pair():
    errors = np.zeros(16)
    errors[[0, 1, 15]] = np.array([-4, -5, 9]) * PS
    worst, pair = measure.worst_spacing_error(phases_from_spacing(errors), PERIOD)
    assert worst == pytest.approx(9 * PS, abs=1e-15)
    assert pair == 15


def test_worst_spacing_later_cycle():
    phases = phases_from_spacing(np.zeros(16), cycles=4)
    phases[6][2] += 12 * PS
    worst, pair = measure.worst_spacing_error(phases, PERIOD)
    assert worst == pytest.approx(12 * PS, abs=1e-15)
    assert pair == 5
    assert measure.spacing_errors(phases, PERIOD)[2, 6] == pytest.approx(-12 * PS, abs=1e-15)


def test_spacing_rejects():
    phases = line_phases(0.0)
    with pytest.raises(MeasureError, match="16 phases, got 15"):
        measure.spacing_errors(phases[:15], PERIOD)
    with pytest.raises(MeasureError, match="ph\\[3\\] has no edge"):
        measure.spacing_errors(phases[:3] + [[]] + phases[4:], PERIOD)
    with pytest.raises(MeasureError, match="no complete cycle"):
        measure.spacing_errors([phases[0][-1:]] + phases[1:], PERIOD)
    with pytest.raises(MeasureError, match="period"):
        measure.spacing_errors(phases, -PERIOD)


# supply power

def test_supply_power_constant():
    time = np.linspace(0, 10e-9, 11)
    power = measure.supply_power(time, np.full(11, -2e-3), 1.8, 1e-9, 9e-9)
    assert power == pytest.approx(3.6e-3)


def test_supply_power_uneven_steps():
    time = np.array([0, 1, 2, 2.5, 3, 5, 6, 8]) * 1e-9
    current = -np.array([1, 1, 1, 2, 3, 3, 1, 1]) * 1e-3
    assert measure.supply_power(time, current, 1.8, 1.5e-9, 6.5e-9) == pytest.approx(3.96e-3)
    node = np.full(time.size, 1.8)
    assert measure.supply_power(time, current, node, 1.5e-9, 6.5e-9) == pytest.approx(3.96e-3)


def test_supply_power_from_file():
    data = measure.read_wrdata(LOCK_FILE)
    current = measure.signal(data, "i(vdd)")
    power = measure.supply_power(data["time"], current, 1.8, 3.5e-9, 3.5e-9 + 4 * PERIOD)
    assert power == pytest.approx(2.7e-3, rel=1e-6)


@pytest.mark.parametrize("current, start, stop, message", [
    (-1e-3, -1e-9, 5e-9, "outside the data"),
    (-1e-3, 1e-9, 11e-9, "outside the data"),
    (-1e-3, 5e-9, 5e-9, "not before"),
    (-1e-3, 6e-9, 5e-9, "not before"),
    (1e-3, 1e-9, 5e-9, "not positive"),
])
def test_supply_power_rejects(current, start, stop, message):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match=message):
        measure.supply_power(time, np.full(11, current), 1.8, start, stop)


def test_supply_power_length_mismatch():
    with pytest.raises(MeasureError, match="samples"):
        measure.supply_power(np.linspace(0, 1e-9, 5), np.full(4, -1e-3), 1.8, 0.0, 1e-9)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=30)


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in lines}


def test_cli_rise():
    result = run_cli(LOCK_FILE, "--launch", "ref", "--arrive", "tap16",
                     "--period", PERIOD, "--count", 4)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "settle_cycles": 4, "static_error_ps": 11.0, "jitter_pp_ps": 5.0}
    assert "reading" in result.stderr


def test_cli_fall(capsys):
    # tap16 falls 40 ps later than a 50% duty would place it
    code = measure.main([str(LOCK_FILE), "--launch", "v(ref)", "--arrive", "v(tap16)",
                         "--period", str(PERIOD), "--count", "4", "--edge", "fall"])
    assert code == 0
    assert figures(capsys.readouterr().out) == {
        "settle_cycles": 4, "static_error_ps": 51.0, "jitter_pp_ps": 5.0}


def test_cli_swapped_signals(capsys):
    code = measure.main([str(LOCK_FILE), "--launch", "tap16", "--arrive", "ref",
                         "--period", str(PERIOD), "--count", "4"])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err


def test_cli_short_hold(capsys):
    code = measure.main([str(LOCK_FILE), "--launch", "ref", "--arrive", "tap16",
                         "--period", str(PERIOD)])
    assert code == 1
    assert "only 8 cycles follow, need 16" in capsys.readouterr().err


def test_cli_missing_file(tmp_path):
    result = run_cli(tmp_path / "none.txt", "--launch", "ref", "--arrive", "tap16",
                     "--period", PERIOD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_cli_unknown_name():
    result = run_cli(LOCK_FILE, "--launch", "ref", "--arrive", "tap17", "--period", PERIOD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unknown signal 'tap17'" in result.stderr


def test_cli_garbled_file():
    result = run_cli(CASES / "garbled.txt", "--launch", "ref", "--arrive", "tap16",
                     "--period", PERIOD)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


# Geometric decay fit
def decay(final, amplitude, ratio, count=16):
    return final + amplitude * ratio ** np.arange(count)


def test_decay_fit_known_answer():
    fit = measure.decay_fit(decay(-20e-12, 30e-12, 0.7))
    assert fit["final"] == pytest.approx(-20e-12, abs=1e-15)
    assert fit["amplitude"] == pytest.approx(30e-12, abs=1e-15)
    assert fit["ratio"] == pytest.approx(0.7, abs=1e-4)
    assert fit["residual_rms"] < 1e-15


def test_decay_fit_sign_and_rate():
    # A rise towards +20 ps is not a fall towards -20 ps, and half the rate is told apart
    rising = measure.decay_fit(decay(20e-12, -30e-12, 0.5))
    assert rising["final"] == pytest.approx(20e-12, abs=1e-15)
    assert rising["amplitude"] == pytest.approx(-30e-12, abs=1e-15)
    assert rising["ratio"] == pytest.approx(0.5, abs=1e-4)
    slower = measure.decay_fit(decay(20e-12, -30e-12, 0.75))
    assert slower["ratio"] == pytest.approx(0.75, abs=1e-4)


def test_decay_fit_with_ripple():
    ripple = 1e-12 * (-1) ** np.arange(20)
    fit = measure.decay_fit(decay(10e-12, 50e-12, 0.8, 20) + ripple)
    assert fit["final"] == pytest.approx(10e-12, abs=1e-12)
    assert fit["ratio"] == pytest.approx(0.8, abs=0.02)
    assert fit["residual_rms"] == pytest.approx(1e-12, rel=0.2)


def test_decay_fit_rejects():
    with pytest.raises(MeasureError, match="at least 4"):
        measure.decay_fit([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.decay_fit([1.0, float("nan"), 3.0, 4.0])
    with pytest.raises(MeasureError, match="below 1"):
        measure.decay_fit(decay(0, 1, 0.5), largest_ratio=1.0)
