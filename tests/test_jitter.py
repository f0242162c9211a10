"""Random-jitter estimate tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench" / "jitter"))

import estimate  # noqa: E402
import run_jitter  # noqa: E402
import run_loop  # noqa: E402
from estimate import EstimateError  # noqa: E402

FREQUENCIES = np.logspace(3, 10, 71)
FREF = 400e6


# Band integral

def test_white_through_first_order_high_pass():
    level, corner = 4e-30, 20e6
    density = level * FREQUENCIES ** 2 / (FREQUENCIES ** 2 + corner ** 2)
    low, high = 10e3, 200e6
    expected = level * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    assert estimate.integrate(FREQUENCIES, density, low, high) == pytest.approx(expected, rel=0.01)


def test_flicker_integrates_to_a_logarithm():
    coefficient = 3e-20
    expected = coefficient * math.log(200e6 / 10e3)
    assert estimate.integrate(FREQUENCIES, coefficient / FREQUENCIES) == pytest.approx(expected, rel=0.01)


def test_white_sequence_gives_its_own_rms():
    sigma = 1e-12
    density = np.full(FREQUENCIES.size, 2 * sigma ** 2 / FREF)
    rms = math.sqrt(estimate.integrate(FREQUENCIES, density, 10e3, FREF / 2))
    assert rms == pytest.approx(sigma, rel=0.01)


# Loop transfer

def test_high_pass_corner_at_the_loop_bandwidth():
    beta = 0.05
    corner = beta * FREF / (2 * math.pi)
    assert estimate.high_pass([corner], beta, FREF)[0] == pytest.approx(0.5, rel=0.05)
    assert estimate.low_pass([corner], beta, FREF)[0] == pytest.approx(0.5, rel=0.05)
    assert estimate.high_pass([corner / 100], beta, FREF)[0] < 1e-3
    assert estimate.low_pass([corner / 100], beta, FREF)[0] == pytest.approx(1, rel=1e-3)
    assert estimate.high_pass([FREF / 2], beta, FREF)[0] == pytest.approx(1, rel=0.06)


def test_wider_loop_passes_less_line_noise():
    narrow = estimate.high_pass([1e6], 0.1, FREF)[0]
    wide = estimate.high_pass([1e6], 0.3, FREF)[0]
    assert wide < narrow / 4


@pytest.mark.parametrize("beta", [0.0, -0.1, 2.0, 2.5])
def test_loop_rejects_unstable_gain(beta):
    with pytest.raises(EstimateError, match="unstable or open"):
        estimate.high_pass([1e6], beta, FREF)


# Delay noise of a transition

def test_rectangular_sensitivity_white_and_flicker():
    offsets = np.linspace(0, 100e-12, 11)
    isf = np.full(offsets.size, -2e9)
    white = np.full(offsets.size, 1e-23)
    excess = np.full((offsets.size, 3), 4e-22)
    white_part, flicker = estimate.delay_density(offsets, isf, white, excess, 2.5e-9)
    assert white_part == pytest.approx(2.5e-9 * 4e18 * 1e-23 * 100e-12)
    assert flicker == pytest.approx(np.full(3, (2e9 * 100e-12) ** 2 * 4e-22))


def test_flicker_adds_with_the_sign_of_the_sensitivity():
    offsets = np.linspace(0, 100e-12, 11)
    isf = np.where(offsets < 50e-12, 1e9, -1e9)
    isf[5] = 0.0
    excess = np.full((offsets.size, 1), 1e-22)
    white_part, flicker = estimate.delay_density(offsets, isf, np.full(offsets.size, 1e-23), excess, 2.5e-9)
    assert flicker[0] == pytest.approx(0.0, abs=1e-40)
    assert white_part > 0


def test_delay_density_rejects_mismatched_or_bad_input():
    offsets = np.linspace(0, 1e-10, 5)
    with pytest.raises(EstimateError, match="one entry per kick"):
        estimate.delay_density(offsets, np.ones(4), np.ones(5), np.ones((5, 2)), 2.5e-9)
    with pytest.raises(EstimateError, match="not finite"):
        estimate.delay_density(offsets, [1, 1, np.nan, 1, 1], np.ones(5), np.ones((5, 2)), 2.5e-9)
    with pytest.raises(EstimateError, match="increasing"):
        estimate.delay_density(offsets[::-1], np.ones(5), np.ones(5), np.ones((5, 2)), 2.5e-9)


# White floor and flicker

def test_split_flicker_known_corner():
    white, coefficient = 1e-24, 1e-17
    density = white + coefficient / FREQUENCIES
    floor, excess = estimate.split_flicker(FREQUENCIES, density, 1e9)
    assert floor == pytest.approx(white + coefficient / 1e10)
    assert excess[0] == pytest.approx(coefficient / 1e3, rel=1e-3)


# Phase noise

def test_phase_noise_of_a_known_density():
    # 1e-30 s^2/Hz at 400 MHz is (2 pi 4e8)^2 * 1e-30 / 2 = 3.16e-12, or -115.0 dBc/Hz
    assert estimate.phase_noise_dbc([1e-30], FREF)[0] == pytest.approx(-115.0, abs=0.05)


# Missing and garbled input

def test_spectrum_short_of_the_band_fails():
    frequencies = np.logspace(5, 10, 11)
    with pytest.raises(EstimateError, match="not 1e\\+04"):
        estimate.integrate(frequencies, np.ones(11))


@pytest.mark.parametrize("density, message", [
    (np.full(71, np.nan), "not finite"),
    (-np.ones(71), "negative density"),
    (np.ones(70), "frequencies against"),
])
def test_garbled_spectrum_fails(density, message):
    with pytest.raises(EstimateError, match=message):
        estimate.integrate(FREQUENCIES, density)


def test_read_noise_known_table():
    frequencies, density = estimate.read_noise(CASES / "jitter_noise_good.txt")
    assert frequencies == pytest.approx([1e4, 1e6, 1e8])
    assert density == pytest.approx([4e-24, 1e-24, 1e-24])


@pytest.mark.parametrize("name, message", [
    ("jitter_noise_empty.txt", "no noise output"),
    ("jitter_noise_garbled.txt", "non-numeric"),
    ("jitter_noise_no_column.txt", "names no frequency"),
    ("jitter_noise_missing.txt", "cannot read"),
])
def test_read_noise_rejects(name, message):
    with pytest.raises(EstimateError, match=message):
        estimate.read_noise(CASES / name)


# Kick bookkeeping of the bench

def test_wave_edges_alternate_along_the_line():
    assert [run_jitter.wave_edge(stage, "R") for stage in (16, 15, 8, 1)] == ["rise", "fall", "rise", "fall"]
    assert [run_jitter.wave_edge(stage, "F") for stage in (16, 15)] == ["fall", "rise"]


PERIOD = 2.5e-9
PHASE = 0.675e-9
STEP = 90e-12


def chain_table(shifts=(), cycles=6, missing=None, ramp=30e-12):
    """Chain waveforms between 0 and 1.8 V, every node STEP after the one before it in each wave

    shifts: (wave, cycle, position, shift) moves that node's edge and every later one in the same wave;
    missing: (cycle, node) whose edges in both waves are left out, so that the node stays put.
    """
    table = {}
    events = {node: [] for node in run_jitter.CHAIN}
    for cycle in range(1, cycles + 1):
        for wave, start in (("R", 0.0), ("F", PERIOD / 2)):
            moved = 0.0
            for position, node in enumerate(run_jitter.CHAIN):
                moved += sum(shift for w, c, p, shift in shifts if (w, c, p) == (wave, cycle, position))
                if missing == (cycle, node):
                    continue
                moment = PHASE + cycle * PERIOD + start + position * STEP + moved
                events[node].append((moment, run_jitter.chain_edge(node, wave)))
    end = PHASE + (cycles + 2) * PERIOD
    grid = np.linspace(0, end, 40001)
    for node, changes in events.items():
        changes.sort()
        points = [(0.0, 0.0 if changes[0][1] == "rise" else 1.8)]
        for moment, direction in changes:
            low, high = (0.0, 1.8) if direction == "rise" else (1.8, 0.0)
            points += [(moment - ramp / 2, low), (moment + ramp / 2, high)]
        points.append((end, points[-1][1]))
        times, values = zip(*points)
        table[f"v({node})"] = np.interp(grid, times, values)
    table["time"] = grid
    return table


def test_chain_edges_alternate_between_waves():
    assert run_jitter.chain_edge("ref", "R") == "rise"
    assert run_jitter.chain_edge("ref", "F") == "fall"
    assert run_jitter.chain_edge("xclock.ref_a", "R") == "fall"
    assert run_jitter.chain_edge("tap0", "R") == "rise"
    assert [run_jitter.chain_edge(f"tap{k}", "R") for k in (1, 2, 15, 16)] == ["fall", "rise", "fall", "rise"]
    assert run_jitter.chain_edge("tap16", "F") == "fall"


def test_cycle_edges_known_times():
    found = run_jitter.cycle_edges(chain_table(), 1.8, PERIOD, PHASE, 5)
    last = len(run_jitter.CHAIN) - 1
    assert found["R", "tap16"][3] == pytest.approx(PHASE + 3 * PERIOD + last * STEP, abs=0.05e-12)
    assert found["F", "ref"][2] == pytest.approx(PHASE + 2.5 * PERIOD, abs=0.05e-12)
    assert found["F", "tap16"][5] == pytest.approx(PHASE + 5.5 * PERIOD + last * STEP, abs=0.05e-12)


def plan_of(*kicks):
    return [{"node": run_jitter.CHAIN[position], "wave": wave, "cycle": cycle, "offset": 0.0, "role": role,
             "time": PHASE + cycle * PERIOD + (PERIOD / 2 if wave == "F" else 0.0) + position * STEP + 1e-12}
            for wave, cycle, position, role in kicks]


@pytest.mark.parametrize("first, second", [(3e-12, -5e-12), (-5e-12, 3e-12)])
def test_kick_shifts_known_answer_and_sign(first, second):
    shifts = [("R", 3, 9, first), ("F", 3, 14, second), ("R", 4, 2, 2e-12)]
    found = run_jitter.cycle_edges(chain_table(shifts), 1.8, PERIOD, PHASE, 5)
    plan = plan_of(("R", 3, 9, "stage"), ("F", 3, 14, "vernier"), ("R", 4, 2, "input"))
    run_jitter.kick_shifts(found, plan, PERIOD)
    charge = run_jitter.KICK_CHARGE
    assert [kick["isf"] for kick in plan] == pytest.approx([first / charge, second / charge, 2e-12 / charge],
                                                          abs=0.05e-12 / charge)
    assert [kick["offset"] for kick in plan] == pytest.approx([1e-12] * 3, abs=0.05e-12)


def test_kick_shifts_fail_on_a_missing_edge():
    found = run_jitter.cycle_edges(chain_table(missing=(3, "tap12")), 1.8, PERIOD, PHASE, 5)
    plan = plan_of(("R", 3, 9, "stage"))
    with pytest.raises(run_jitter.BenchError, match="wave R of cycle 3"):
        run_jitter.kick_shifts(found, plan, PERIOD)


def test_kick_plan_spaces_the_kicks_of_a_wave():
    edges = {(wave, node): 1e-9 for wave in "RF" for node in run_jitter.CHAIN}
    widths = {(wave, node): 100e-12 for wave in "RF" for node in run_jitter.CHAIN}
    plan, last = run_jitter.kick_plan(edges, widths, PERIOD)
    print(f"{len(plan)} kicks over cycles {run_jitter.FIRST_KICK_CYCLE} to {last}")
    assert len(plan) >= 20
    assert last - run_jitter.FIRST_KICK_CYCLE + 1 <= 8
    assert min(kick["cycle"] for kick in plan) == run_jitter.FIRST_KICK_CYCLE
    assert max(kick["cycle"] for kick in plan) == last
    for wave in "RF":
        for cycle in range(run_jitter.FIRST_KICK_CYCLE, last + 1):
            positions = sorted(run_jitter.CHAIN.index(kick["node"]) for kick in plan
                               if (kick["wave"], kick["cycle"]) == (wave, cycle))
            assert all(later - earlier >= run_jitter.KICK_SPACING for earlier, later in zip(positions, positions[1:]))
        stages = {kick["node"] for kick in plan if kick["wave"] == wave and kick["role"] in ("stage", "vernier")}
        assert stages == {f"tap{k}" for k in range(1, 17)}
    for kick in plan:
        if kick["role"] == "vernier":
            earlier = [other for other in plan if (other["wave"], other["cycle"]) == (kick["wave"], kick["cycle"])
                       and run_jitter.CHAIN.index(other["node"]) < run_jitter.CHAIN.index(kick["node"])]
            assert earlier == []
        last = next(kick for kick in plan if kick["wave"] == wave and kick["node"] == "tap16")
        mates = [(kick["node"], kick["offset"]) for kick in plan
                 if (kick["wave"], kick["cycle"]) == (wave, last["cycle"]) and kick is not last]
        assert mates == [("tap8", pytest.approx(run_jitter.VERNIER_SPAN * 100e-12))]
    assert {kick["node"] for kick in plan if kick["role"] == "input"} == {node for node, _, _ in run_jitter.INPUT_PATH}
    assert {kick["wave"] for kick in plan if kick["role"] == "input"} == {"R"}
    offsets = sorted(kick["offset"] for kick in plan if kick["role"] == "vernier" and kick["wave"] == "R")
    assert offsets == pytest.approx(run_jitter.VERNIER_SPAN * 100e-12 * np.linspace(-1, 1, run_jitter.VERNIER_POINTS))


@pytest.mark.parametrize("first, second", [(4e-12, -6e-12), (-6e-12, 4e-12)])
def test_kick_shifts_separate_two_kicks_of_one_wave(first, second):
    shifts = [("R", 3, 7, first), ("R", 3, 12, second)]
    found = run_jitter.cycle_edges(chain_table(shifts), 1.8, PERIOD, PHASE, 5)
    plan = plan_of(("R", 3, 7, "input"), ("R", 3, 12, "stage"))
    run_jitter.kick_shifts(found, plan, PERIOD)
    charge = run_jitter.KICK_CHARGE
    assert [kick["isf"] for kick in plan] == pytest.approx([first / charge, second / charge], abs=0.05e-12 / charge)
    assert [kick["reading"] for kick in plan] == [run_jitter.CHAIN[11], run_jitter.CHAIN[-1]]
    assert [kick["offset"] for kick in plan] == pytest.approx([1e-12, 1e-12 - first], abs=0.05e-12)


def test_kick_shifts_refuse_neighbours_in_one_wave():
    found = run_jitter.cycle_edges(chain_table(), 1.8, PERIOD, PHASE, 5)
    plan = plan_of(("F", 3, 9, "stage"), ("F", 3, 10, "stage"))
    with pytest.raises(run_jitter.BenchError, match="share wave F of cycle 3"):
        run_jitter.kick_shifts(found, plan, PERIOD)


def test_reference_isf_follows_the_parabola_of_the_nearest_kicks():
    offsets = np.array([-2e-10, -1e-10, 0.0, 1e-10, 2e-10])
    shape = {"offsets": offsets, "isf": -8e3 + 2e3 * (offsets / 1e-10) - 3e3 * (offsets / 1e-10) ** 2,
             "centre": -8e3}
    shape["isf"][0] = 40e3
    assert run_jitter.reference_isf(shape, -1e-11) == pytest.approx(-8.2e3 - 3e1)
    assert run_jitter.reference_isf(shape, 5e-11) == pytest.approx(-7e3 - 7.5e2)
    with pytest.raises(run_jitter.BenchError, match="outside"):
        run_jitter.reference_isf(shape, 3e-10)
    shape["isf"] = np.array([-2e3, -14e3, -8e3, -1e3, 0.0])
    with pytest.raises(run_jitter.BenchError, match="too small"):
        run_jitter.reference_isf(shape, 1.9e-10)


def test_stage_kick_off_its_crossing_keeps_its_ratio():
    figures = quiet_figures(0.02)
    white = (FREQUENCIES, np.full(FREQUENCIES.size, 1e-23))
    figures["stage_noise"] = {key: white for key in figures["stage_noise"]}
    _, centred, _ = run_jitter.densities(figures, 1 / FREF)
    kick = next(kick for kick in figures["plan"] if kick["node"] == "tap12" and kick["wave"] == "R")
    kick["offset"] = 12e-12
    kick["isf"] = -5e3 * math.exp(-(12e-12 / 80e-12) ** 2)
    _, moved, extra = run_jitter.densities(figures, 1 / FREF)
    assert extra["ratios"]["R", 12] == pytest.approx(1.0, abs=0.01)
    assert moved["stages_rising"][0] == pytest.approx(centred["stages_rising"][0], rel=0.002)


@pytest.mark.parametrize("fractions, expected", [
    ([0.5, 1.5, 1 / run_jitter.NOISE_SHARE, 0.9, 1.2], [-1e-10, 0.0, 2e-10]),
    ([1.2, 0.9, 1 / run_jitter.NOISE_SHARE, 1.5, 0.5], [-2e-10, 0.0, 1e-10]),
])
def test_noise_offsets_keep_the_large_sensitivities(fractions, expected):
    values = [-14e3 * run_jitter.NOISE_SHARE * fraction for fraction in fractions]
    plan = [{"role": "vernier", "wave": "R", "offset": offset, "isf": value}
            for offset, value in zip([-2e-10, -1e-10, 0.0, 1e-10, 2e-10], values)]
    plan.append({"role": "vernier", "wave": "F", "offset": 1e-10, "isf": 1e6})
    assert run_jitter.noise_offsets(plan, "R") == pytest.approx(expected)


def test_noise_offsets_fail_when_no_kick_moved_the_line():
    plan = [{"role": "vernier", "wave": "F", "offset": 0.0, "isf": 0.0}]
    with pytest.raises(run_jitter.BenchError, match="moved tap 16"):
        run_jitter.noise_offsets(plan, "F")


# Combination of the sources after the loop

def quiet_figures(beta, gain=5.8e-9, capacitance=1e-12):
    """Bench figures with every source silent; the reference stage's kicks give a Gaussian sensitivity"""
    zero = (FREQUENCIES, np.zeros(FREQUENCIES.size))
    width = 100e-12
    names = ["tap8"] + [node for node, _, _ in run_jitter.INPUT_PATH]
    edges = {(wave, node): 1e-9 + index * 1e-11 for wave in "RF" for index, node in enumerate(run_jitter.CHAIN)}
    widths = {(wave, node): width for wave in "RF" for node in names}
    plan, _ = run_jitter.kick_plan(edges, widths, 1 / FREF)
    for kick in plan:
        kick["isf"] = -5e3 * math.exp(-(kick["offset"] / 80e-12) ** 2)
    current = beta * capacitance / gain
    return {"gain": gain, "capacitance": capacitance, "up": current, "down": current, "on_time": 0.25e-9,
            "plan": plan, "widths": widths, "pump": zero, "control": zero,
            "bias": {node: zero for node in run_jitter.BIAS_NODES},
            "stage_noise": {(kick["wave"], kick["offset"]): zero for kick in plan if kick["role"] == "vernier"},
            "input_noise": {node: zero for node, _, _ in run_jitter.INPUT_PATH}}


def test_bias_noise_is_high_passed_by_the_loop():
    beta, level, gain = 0.02, 1e-15, 5.8e-9
    figures = quiet_figures(beta, gain)
    figures["bias"] = {node: (FREQUENCIES, np.full(FREQUENCIES.size, level)) for node in run_jitter.BIAS_NODES}
    grid, sources, _ = run_jitter.densities(figures, 1 / FREF)
    corner = beta * FREF / (2 * math.pi)
    low, high = estimate.BAND_LOW, estimate.BAND_HIGH
    expected = gain ** 2 * level * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    assert estimate.integrate(grid, sources["bias"]) == pytest.approx(expected, rel=0.03)
    assert estimate.integrate(grid, sources["pump"]) == 0.0


def test_rising_chain_passes_and_falling_chain_is_low_passed():
    figures = quiet_figures(0.02)
    white = (FREQUENCIES, np.full(FREQUENCIES.size, 1e-23))
    figures["stage_noise"] = {key: white for key in figures["stage_noise"]}
    grid, sources, _ = run_jitter.densities(figures, 1 / FREF)
    rising = estimate.integrate(grid, sources["stages_rising"])
    falling = estimate.integrate(grid, sources["stages_falling"])
    assert falling < rising / 10
    assert sources["stages_rising"][0] == pytest.approx(sources["stages_rising"][-1], rel=1e-9)


def test_sixteen_equal_stages_add_in_power():
    figures = quiet_figures(0.02)
    level = 1e-23
    white = (FREQUENCIES, np.full(FREQUENCIES.size, level))
    figures["stage_noise"] = {key: white for key in figures["stage_noise"]}
    _, sources, extra = run_jitter.densities(figures, 1 / FREF)
    shape = extra["shapes"]["R"]
    one_stage = (1 / FREF) * np.trapezoid(shape["isf"] ** 2, shape["offsets"]) * level
    assert sources["stages_rising"][0] == pytest.approx(16 * one_stage, rel=1e-6)


# Lock voltage from the probe's delays

class ExponentialLine:
    """A line whose delay halves every 0.3 V, with cached delays as the loop's probe keeps them"""

    def __init__(self, known):
        self.cache = {voltage: self.law(voltage) for voltage in known}

    @staticmethod
    def law(voltage):
        return 2.5e-9 * 2 ** ((0.8 - voltage) / 0.3)

    def delay(self, voltage):
        self.cache[round(voltage, 5)] = self.law(voltage)
        return self.cache[round(voltage, 5)]


@pytest.mark.parametrize("known", [[0.6, 1.2], [1.33]])
def test_lock_voltage_known_answer(known):
    line = ExponentialLine(known)
    voltage = run_jitter.lock_voltage(line, 2.5e-9)
    assert voltage == pytest.approx(0.8, abs=0.003)
    assert run_jitter.delay_gain(line, voltage) == pytest.approx(2.5e-9 * math.log(2) / 0.3, rel=0.05)


# Line that records every voltage it is probed at
class Counting:
    def __init__(self, known=()):
        super().__init__(known)
        self.probed = []

    def delay(self, voltage):
        self.probed.append(round(voltage, 5))
        return super().delay(voltage)


class CurvedLine(ExponentialLine):
    """A line whose log delay bends with vctrl, with the two probes next to the lock point a picosecond off"""

    @staticmethod
    def law(voltage):
        return 2.5e-9 * math.exp(-2.3 * (voltage - 0.8) + 1.5 * (voltage - 0.8) ** 2)


@pytest.mark.parametrize("error", [1e-12, -1e-12])
def test_delay_gain_rides_over_a_picosecond_of_error(error):
    line = CurvedLine([0.74, 0.8, 0.86])
    line.cache[0.7965] = line.law(0.7965) + error
    line.cache[0.8035] = line.law(0.8035) - error
    print(f"K_DL with {error * 1e12:+.0f} ps on the close probes: {run_jitter.delay_gain(line, 0.8) * 1e9:.3f} ns/V")
    assert run_jitter.delay_gain(line, 0.8) == pytest.approx(2.3 * 2.5e-9, rel=0.015)


def test_delay_gain_probes_an_empty_side():
    line = CountingLine([0.72, 0.8])
    run_jitter.delay_gain(line, 0.8)
    assert line.probed == [round(0.8 + run_jitter.GAIN_STEP, 5)]


class CountingCurvedLine(Counting, CurvedLine):
    pass


@pytest.mark.parametrize("known", [[0.74, 1.33], [0.74, 1.19, 1.33], [0.5, 1.33]])
def test_lock_voltage_steps_on_a_parabola(known):
    line = CountingCurvedLine(known)
    voltage = run_jitter.lock_voltage(line, 2.5e-9)
    print(f"lock at {voltage:.4f} V after probes at {line.probed}")
    assert math.log(line.law(voltage) / 2.5e-9) == pytest.approx(0.0, abs=run_jitter.LOCK_TOLERANCE)
    assert len(line.probed) <= 3


@pytest.mark.parametrize("points, expected", [
    ([(0.7, 2.8e-9), (0.9, 2.0e-9), (1.3, 1.3e-9)], 0.8),
    ([(0.9, 2.0e-9), (1.3, 1.3e-9), (0.7, 2.8e-9)], 0.8),
])
def test_parabola_root_known_answer(points, expected):
    law = CurvedLine.law
    points = [(voltage, law(voltage)) for voltage, _ in points]
    root = run_jitter.parabola_root(points, 2.5e-9, 0.7, 0.9)
    # The parabola through these three delays is the line's own law, so its root is exact.
    assert root == pytest.approx(expected, abs=1e-9)
    assert run_jitter.parabola_root(points, 2.5e-9, 0.9, 0.7) == pytest.approx(expected, abs=1e-9)


def test_parabola_root_outside_the_pair_is_refused():
    points = [(0.7, 2.6e-9), (0.9, 2.55e-9), (1.3, 1.3e-9)]
    assert run_jitter.parabola_root(points, 2.5e-9, 0.7, 0.9) is None


def test_delay_gain_probes_a_side_with_only_a_close_delay():
    line = CountingLine([0.72, 0.8, 0.8 + run_jitter.GAIN_CLEAR / 2])
    run_jitter.delay_gain(line, 0.8)
    assert line.probed == [round(0.8 + run_jitter.GAIN_STEP, 5)]


def test_lock_voltage_needs_a_fast_delay():
    with pytest.raises(run_jitter.BenchError, match="no line delay shorter"):
        run_jitter.lock_voltage(ExponentialLine([0.5]), 2.5e-9)


# Landing code from as few probes as the measured delays allow

class CountingLine(Counting, ExponentialLine):
    pass


LEVELS = [0.5 + 0.055 * code for code in range(16)]


@pytest.mark.parametrize("period", [2.5e-9, 3.3e-9, 5e-9, 1.6e-9, 1.9e-9])
def test_landing_matches_the_search(period):
    expected = run_loop.landing_code(LEVELS, CountingLine(), period)
    line = CountingLine([LEVELS[15], LEVELS[7]])
    assert run_jitter.landing(LEVELS, line, period) == expected
    assert len(line.probed) <= 4


def test_landing_fails_when_the_fastest_code_reads_over():
    with pytest.raises(run_jitter.BenchError, match="code 15 already reads over"):
        run_jitter.landing(LEVELS, CountingLine(), 0.5e-9)


@pytest.mark.parametrize("measured, level, expected", [
    ([(0.6, 1.0e-9), (0.9, 0.5e-9)], 1.0, "under"),
    ([(0.6, 1.0e-9), (0.9, 0.5e-9)], 0.5, None),
    ([(0.6, 1.0e-9), (0.9, 0.5e-9)], 0.7, "under"),
    ([(0.6, 3.0e-9), (0.9, 1.0e-9)], 0.7, None),
    ([(0.6, 2.0e-9), (0.9, 1.5e-9)], 0.7, "in"),
    ([(0.6, None), (0.9, 4.0e-9)], 0.7, "over"),
    ([(0.9, 4.0e-9), (0.6, None)], 0.7, "over"),
])
def test_known_verdict_from_bounding_delays(measured, level, expected):
    assert run_jitter.known_verdict(level, measured, 2.5e-9) == expected


@pytest.mark.parametrize("period", [2.5e-9, 1.9e-9, 3.3e-9])
def test_landing_probes_only_near_the_window_edge(period):
    expected = run_loop.landing_code(LEVELS, CountingLine(), period)
    line = CountingLine([LEVELS[15], LEVELS[7]])
    assert run_jitter.landing(LEVELS, line, period) == expected
    print(f"landing code {expected} at {period * 1e9:.1f} ns after {len(line.probed)} probes")
    assert len(line.probed) <= 2


# Capacitance of the control node from the transfer of its .noise run

def test_transfer_at_known_capacitance():
    capacitance = 1.04e-12
    frequencies = np.logspace(4, 9, 21)
    impedance = 1 / (2 * math.pi * frequencies * capacitance)
    referred = np.full(frequencies.size, 1e-26)
    output = referred * impedance ** 2
    found = run_jitter.transfer_at(frequencies, output, referred, 1e6)
    assert 1 / (2 * math.pi * 1e6 * found) == pytest.approx(capacitance, rel=1e-6)
    assert run_jitter.transfer_at(frequencies, output, referred, 3e6) < found


@pytest.mark.parametrize("frequency, scale, message", [
    (1e10, 1.0, "misses"),
    (1e6, 0.0, "zero, negative"),
    (1e6, float("nan"), "zero, negative"),
])
def test_transfer_at_rejects_bad_input(frequency, scale, message):
    frequencies = np.logspace(4, 9, 6)
    referred = np.full(frequencies.size, 1e-26) * scale
    with pytest.raises(run_jitter.BenchError, match=message):
        run_jitter.transfer_at(frequencies, np.full(frequencies.size, 1e-16), referred, frequency)


def test_kick_sources_deliver_the_charge_at_the_kick_time():
    plan = [{"node": "tap8", "time": 5e-9}, {"node": "tap3", "time": 6e-9}, {"node": "tap8", "time": 4e-9}]
    points = run_jitter.kick_sources(plan)
    timed = np.array(points["tap8"])
    assert np.trapezoid(timed[:4, 1], timed[:4, 0]) == pytest.approx(run_jitter.KICK_CHARGE, rel=1e-9)
    assert timed[:4, 0].mean() == pytest.approx(4e-9, abs=1e-15)
    assert timed[4:, 0].mean() == pytest.approx(5e-9, abs=1e-15)
    assert np.array(points["tap3"])[:, 0].mean() == pytest.approx(6e-9, abs=1e-15)


# Kicks on the paused probe transient

class PausedDeck(run_jitter.JitterDeck):
    """The deck's kick logic on a transient that keeps the given time points"""

    def __init__(self, times, end=40e-9):
        self.session = {"until": 10e-9, "end": end}
        self.times = np.asarray(times)
        self.commands = []
        self.spice = self

    def command(self, text):
        self.commands.append(text)

    def sync(self):
        return []

    def write(self, name, vectors):
        return {"time": self.times, **{vector: np.zeros(self.times.size) for vector in vectors}}


def kick_times(plan):
    corners = [moment for points in run_jitter.kick_sources(plan).values() for moment, _ in points]
    return np.sort(np.concatenate([np.linspace(0, 40e-9, 4001), corners]))


def test_kicks_start_each_source_at_its_first_kick():
    plan = [{"node": "tap8", "time": 15e-9}, {"node": "tap3", "time": 16e-9}, {"node": "tap8", "time": 14e-9}]
    deck = PausedDeck(kick_times(plan))
    deck.kicks(plan, 20e-9, ["v(tap8)"])
    altered = [text for text in deck.commands if text.startswith("alter @ik_tap8[pwl] = [ 1.3")]
    assert len(altered) == 1
    start = float(altered[0].split("[")[2].split()[0])
    print(f"tap8 source starts at {start * 1e9:.6f} ns")
    assert start == pytest.approx(14e-9 - run_jitter.KICK_WIDTH / 2 - run_jitter.KICK_EDGE, abs=1e-15)
    assert "stop when time > 2.000000e-08" in deck.commands
    assert deck.commands[-1] == "alter @ik_tap16[pwl] = [ 0 0 1 0 ]"


def test_kicks_fail_where_the_transient_stepped_over_one():
    plan = [{"node": "tap8", "time": 15e-9}, {"node": "tap3", "time": 16e-9}]
    deck = PausedDeck(np.linspace(0, 40e-9, 4001) + 1e-13)
    with pytest.raises(run_jitter.BenchError, match="stepped over the kicks on tap3, tap8"):
        deck.kicks(plan, 20e-9, ["v(tap8)"])


def test_kicks_need_the_probe_transient_and_room_in_it():
    plan = [{"node": "tap8", "time": 15e-9}]
    deck = PausedDeck(kick_times(plan), end=18e-9)
    with pytest.raises(run_jitter.BenchError, match="past the probe transient's 18.00 ns"):
        deck.kicks(plan, 20e-9, ["v(tap8)"])
    deck.session = None
    with pytest.raises(run_jitter.BenchError, match="need the probe transient"):
        deck.kicks(plan, 20e-9, ["v(tap8)"])


def test_kick_plan_starts_at_the_given_cycle():
    edges = {(wave, node): 1e-9 for wave in "RF" for node in run_jitter.CHAIN}
    widths = {(wave, node): 100e-12 for wave in "RF" for node in run_jitter.CHAIN}
    plan, last = run_jitter.kick_plan(edges, widths, PERIOD, 6)
    default, default_last = run_jitter.kick_plan(edges, widths, PERIOD)
    assert min(kick["cycle"] for kick in plan) == 6
    assert last - 6 == default_last - run_jitter.FIRST_KICK_CYCLE
    shift = 6 - run_jitter.FIRST_KICK_CYCLE
    for kick, other in zip(plan, default):
        assert kick["time"] == pytest.approx(other["time"] + shift * PERIOD, abs=1e-18)


class SettlingDeck(run_jitter.JitterDeck):
    """Delays of the waves after the lock probe, one a wave"""

    def __init__(self, delays):
        self.period = PERIOD
        self.delays = list(delays)
        self.measured = []
        self.cache = {0.8: 2.5e-9}
        self.session = {"launch": 10e-9, "wave": 4, "until": 12.5e-9}

    def advance(self, until):
        self.session["until"] = until

    def measure_wave(self):
        delay = self.delays.pop(0)
        self.measured.append((self.session["wave"], delay))
        self.session["launch"] += PERIOD
        return delay


@pytest.mark.parametrize("steps, waves", [((-3.7e-12, -0.9e-12, -0.15e-12), 3), ((0.1e-12,), 1), ((-0.5e-12, 0.5e-12, -0.1e-12), 3)])
def test_steady_measures_waves_until_the_delay_stops_moving(steps, waves):
    delays = 2.5e-9 + np.cumsum(steps)
    deck = SettlingDeck(list(delays) + [0.0] * 3)
    deck.steady(0.8)
    assert [wave for wave, _ in deck.measured] == list(range(5, 5 + waves))
    assert deck.cache[0.8] == pytest.approx(delays[waves - 1], abs=1e-18)


def test_steady_gives_up_after_its_waves():
    deck = SettlingDeck(2.5e-9 + 1e-12 * np.arange(1, 10))
    deck.steady(0.8)
    assert len(deck.measured) == run_jitter.STEADY_WAVES
    assert deck.cache[0.8] == pytest.approx(2.5e-9 + run_jitter.STEADY_WAVES * 1e-12, abs=1e-18)


def test_steady_fails_on_a_wave_that_never_arrives():
    deck = SettlingDeck([None] * 60)
    with pytest.raises(run_jitter.BenchError, match="no tap 16 edge in the wave after 12.500 ns"):
        deck.steady(0.8)
