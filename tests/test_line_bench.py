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


# line delay

@pytest.mark.parametrize("delay", [2.4e-9, 2.6e-9, 5.1e-9])
def test_line_delay_known_answer(delay):
    launch = np.arange(8) * PERIOD
    arrive = launch[:6] + delay
    assert line_figures.line_delay(launch, arrive) == pytest.approx(delay, rel=1e-9)


def test_line_delay_uses_last_edges():
    launch = np.arange(6) * PERIOD
    arrive = launch + np.array([3.0, 2.8, 2.6, 2.55, 2.5, 2.52]) * 1e-9
    assert line_figures.line_delay(launch, arrive, count=2) == pytest.approx(2.51e-9)


def test_line_delay_rejects_stalled_line():
    launch = np.arange(10) * PERIOD
    with pytest.raises(MeasureError, match="never arrived"):
        line_figures.line_delay(launch, launch[:2] + 1e-9)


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
