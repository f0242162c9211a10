#!/usr/bin/env python3
"""Model and agreement bench"""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench" / "loop"))

import blocks  # noqa: E402
import modelfit  # noqa: E402
import run_loop  # noqa: E402
from blocks import BenchError, progress  # noqa: E402
from spicebench import cpu_minutes, need_env  # noqa: E402
from hand_params import fill, pattern, startup  # noqa: E402

FREQUENCIES = [2e8, 2.5e8, 3e8, 3.5e8, 4e8]
MID_FREQUENCY = 3e8
RELOCK_SCENARIOS = ["held", "kept_slow", "kept_fast", "edge_low", "edge_high"]
RELOCK_FREQUENCIES = [2e8, 3e8, 4e8]
STEP_PS = 200.0
PULSE_LAG = 100e-12
SEED = 1
SWEEP_STEP = 0.05
# Every 100 mV down to 0.6 V and every 50 mV below, where the line bends toward its stall. At tt the fitted
# loop gains moved by 1.1 % at most against a 50 mV spacing throughout, and no lock or relock count moved.
LINE_POINTS = [1.4, 1.2, 1.0, 0.9, 0.8, 0.7, 0.6, 0.55, 0.5, 0.45, 0.4]
WINDOW_UNDER = 8.0 / 14.0
WINDOW_OVER = 8.0 / 6.0
VCTRL_MARGIN = 0.4
BANDWIDTH_TARGET = 0.045
BANDWIDTH_LIMIT = 0.1
REPLICA_STEPS = 40
PUMP_STEPS = 80
STAIRCASE_RESOLUTION = 200e-12
# Levels read 4 ns after each code are within 0.1 mV of those read after 8 ns at tt and 0.5 mV at ss_hot
STAIRCASE_DWELL = 4e-9
DAC_STEP_TIME = 1e-9
DAC_STEP_STOP = 8e-9
AGREE_MAX_CYCLES = 40
AGREE_CHUNK = 5
AGREE_MARGIN = 3
AGREE_TAIL = 4
AGREE_FLAT = 3.0
AGREE_VECTORS = ["v(xip.tap0)", "v(xip.tap16)", "v(b_pump_on)", "v(xip.vctrl)", "v(xip.vlf)", "v(xip.up)",
                 "v(xip.dn)"]
AGREE_MODEL_CYCLES = 120
# Lock band of the loop bench, which a model that holds further off after the step has no lock point within
AGREE_LOCK_PS = 80.0
TEMPLATE = ROOT / "model" / "params_template.svh"
COMPILE = ROOT / "model" / "compile.sh"
FINE_TOP = ROOT / "model" / "fine_lock_tb.sv"


def model_grid(vdd):
    points = [0.0, 0.1, 0.2, 0.3, 0.35] + [round(0.4 + 0.05 * k, 3) for k in range(21)] + [1.5, 1.6, 1.7]
    return [point for point in points if point < vdd - 0.005] + [vdd]


def sweep_grid(vdd):
    count = int(math.floor(vdd / SWEEP_STEP + 1e-9))
    return [round(SWEEP_STEP * k, 4) for k in range(count + 1)]


# Measure every block the model needs
def characterise(workdir, vdd):
    grid = model_grid(vdd)
    figures = {"grid": grid}

    begun = time.monotonic()

    # line at trim 0, and a spot check at another trim
    line = blocks.LineDeck(workdir, "line", vdd)
    try:
        voltages, delays, input_delays = [], [], []
        longest = blocks.LONGEST_DELAY
        for voltage in LINE_POINTS:
            delay, input_delay = line.delay(voltage, 0, longest)
            if delay is None:
                progress(f"vctrl {voltage:.2f} V: no edge through the line within {longest * 1e9:.1f} ns, "
                         "line stalled")
                break
            progress(f"vctrl {voltage:.2f} V: tap 0 to tap 16 {delay * 1e9:.4f} ns")
            voltages.append(voltage)
            delays.append(delay)
            input_delays.append(input_delay)
            longest = blocks.STALL_FACTOR * delay
        if len(voltages) < 4:
            raise BenchError("fewer than 4 line delays measured")
        checks = []
        for trim, voltage in blocks.TRIM_CHECKS:
            expected = float(np.interp(voltage, voltages[::-1], delays[::-1]))
            delay, _ = line.delay(voltage, trim, blocks.STALL_FACTOR * 2 * expected)
            if delay is None:
                raise BenchError(f"no tap 16 edge at trim {trim}, vctrl {voltage} V")
            checks.append((trim, voltage, delay))
    finally:
        line.close()
    order = np.argsort(voltages)
    figures["line_points"] = ([voltages[k] for k in order], [delays[k] for k in order])
    figures["input_delay"] = float(np.median(input_delays))
    figures["trim_checks"] = checks
    progress(f"line measured in {time.monotonic() - begun:.0f} s")
    hold = modelfit.lock_voltage(figures["line_points"][0], figures["line_points"][1], 1.0 / MID_FREQUENCY)

    # every trim's replica current, with the pump's diode as its load, in one counted transient
    control = blocks.ControlDeck(workdir, "control", vdd)
    try:
        figures["replica"] = control.replica_currents(grid, steps=REPLICA_STEPS)
        middle = int(np.argmin(np.abs(np.asarray(grid) - vdd / 2)))
        for trim, row in figures["replica"].items():
            progress(f"trim {trim}: replica current {row[middle] * 1e6:.2f} uA at {grid[middle]:.2f} V")

        # both directions at every scale in another
        figures["pump"] = control.pump_currents(grid, steps=PUMP_STEPS)
        for (scale, direction), row in figures["pump"].items():
            progress(f"scale {scale} {direction}: {row[middle] * 1e6:.2f} uA at {grid[middle]:.2f} V")
        leakage = control.leakage([hold])
        figures["leakage"] = {name: ([hold], values) for name, values in leakage.items()}
        figures["levels"] = control.dac_staircase(dwell=STAIRCASE_DWELL, resolution=STAIRCASE_RESOLUTION)
        figures["dac_step"] = control.dac_step(step_time=DAC_STEP_TIME, stop=DAC_STEP_STOP)
        figures["c_total"] = control.capacitance(connect=1)
        figures["c_filter"] = control.capacitance(connect=0)
        progress(f"capacitance on vlf {figures['c_filter'] * 1e15:.1f} fF, with vctrl {figures['c_total'] * 1e15:.1f} fF")
        figures["charge"] = control.charge()
    finally:
        control.close()
    progress(f"control node measured in {time.monotonic() - begun:.0f} s")

    # phase detector into the pump at the 300 MHz lock point of trim 0
    replica = float(np.interp(hold, grid, figures["replica"][0]))
    detector = blocks.DetectorDeck(workdir, "detector", vdd, replica, hold, [0.0, PULSE_LAG, -PULSE_LAG])
    try:
        (up_width, down_width, offset), (_, _, late), (_, _, early) = detector.pulses()
    finally:
        detector.close()
    figures["pulse_gain"] = ((late - offset) / PULSE_LAG, (offset - early) / PULSE_LAG)
    figures["pfd_reset"] = 0.5 * (up_width + down_width)
    figures["pump_offset"] = offset
    figures["offset_hold"] = hold
    progress(f"detector measured in {time.monotonic() - begun:.0f} s")
    progress(f"coincident edges at {hold:.3f} V and {replica * 1e6:.2f} uA: up {up_width * 1e12:.1f} ps, "
             f"down {down_width * 1e12:.1f} ps, net {offset * 1e15:.3f} fC a pair")

    return figures


# Charge of a longer pulse over the dc current, both directions, and their mean
def pulse_ratio(pulse_gain, dc):
    ratios = {"up": pulse_gain[0] / dc["up"], "dn": pulse_gain[1] / dc["dn"]}
    for direction, value in ratios.items():
        if not 0.3 < value < 3:
            raise BenchError(f"the {direction} charge of a longer pulse is {value:.2f} times the dc current, "
                             "so the pulse measurement is not trusted")
        print(f"fit_pulse_ratio_{direction} = {value:.4f}")
    return 0.5 * (ratios["up"] + ratios["dn"])


# Parameters of the control node, the detector and the hand-set start-up, alike in both fits
def control_values(figures, leak, vdd, hand):
    return {
        "PUMP_LEAK": f"{leak:.6g}",
        "PUMP_OFFSET": f"{figures['pump_offset']:.6g}",
        "PFD_RESET": f"{figures['pfd_reset']:.6g}",
        "C_FILTER": f"{figures['c_filter']:.6g}",
        "C_VCTRL": f"{figures['c_total'] - figures['c_filter']:.6g}",
        "WINDOW_UNDER": f"{WINDOW_UNDER:.6g}",
        "WINDOW_OVER": f"{WINDOW_OVER:.6g}",
        "NEAR_STAGES": "1.0",
        "VCTRL_MIN": f"{VCTRL_MARGIN}",
        "VCTRL_MAX": f"{vdd - VCTRL_MARGIN:.6g}",
        "BIAS_STARTUP": f"{hand['bias']:.6g}",
        "REF_TIMEOUT": f"{hand['timeout']:.6g}",
    }


# Parameter values for the template
def fit(figures, corner, vdd):
    grid = figures["grid"]
    voltages, delays = figures["line_points"]
    rows = modelfit.line_rows(grid, voltages, delays, figures["replica"])

    # spot checks of the trim mapping
    worst_check = 0.0
    for trim, voltage, measured in figures["trim_checks"]:
        fitted = modelfit.line_delay_at(grid, rows[trim], voltage)
        error = fitted / measured - 1
        worst_check = max(worst_check, abs(error))
        progress(f"trim {trim} at {voltage} V: measured {measured * 1e9:.4f} ns, fitted {fitted * 1e9:.4f} ns "
                 f"({error:+.1%})")

    time_axis, wave, step_time = figures["dac_step"]
    dac_tau = modelfit.step_tau(time_axis, wave, step_time)
    time_axis, wave, step_time = figures["charge"]
    charge = modelfit.charge_figures(time_axis, wave, step_time, figures["levels"][15], figures["c_total"])

    # droop of the held node at the 300 MHz lock point, the larger of either pump state, because the loop
    # and the held voltage stay near their lock points
    leak = 0.0
    for name, (voltages, values) in figures["leakage"].items():
        value = float(np.interp(figures["offset_hold"], voltages, values))
        if abs(value) > abs(leak):
            leak = value

    # Scale the pump's dc rows to the charge that a pulse of extra width delivers at the 300 MHz lock point.
    # Both rows take the mean ratio, because the charge of equal pulses is already in PUMP_OFFSET and unequal
    # ratios would count it again over the reset overlap.
    hold = figures["offset_hold"]
    dc = {direction: float(np.interp(hold, grid, figures["pump"][(2, direction)])) for direction in ("up", "dn")}
    ratio = pulse_ratio(figures["pulse_gain"], dc)
    pump = {key: [ratio * value for value in row] for key, row in figures["pump"].items()}

    hand = startup(corner)
    if hand is None:
        raise BenchError(f"no hand-set start-up figures for corner {corner}")
    values = {
        "PARAMS_CORNER": f'"{corner}"',
        "PARAMS_SOURCE": '"fitted by bench model from block simulations at this corner (schematic); window edges '
                         'are the design values, bias start-up and reference timeout hand-set"',
        "VDD": f"{vdd}",
        "VCTRL_POINTS": f"{len(grid)}",
        "VCTRL_GRID": pattern(list(grid)),
        "LINE_DELAY": pattern([list(row) for row in rows]),
        "INPUT_DELAY": f"{figures['input_delay']:.6g}",
        "DAC_LEVEL": pattern(list(figures["levels"])),
        "DAC_TAU": f"{dac_tau:.6g}",
        "CHARGE_TAU": f"{charge['tau']:.6g}",
        "CHARGE_CURRENT": f"{charge['current']:.6g}",
        "CHARGE_DELAY": f"{charge['delay']:.6g}",
        "CHARGE_OFFSET": f"{charge['offset']:.6g}",
        "PUMP_UP": pattern([list(pump[(scale, "up")]) for scale in range(blocks.SCALES)]),
        "PUMP_DN": pattern([list(pump[(scale, "dn")]) for scale in range(blocks.SCALES)]),
        **control_values(figures, leak, vdd, hand),
    }
    fitted = {"grid": grid, "rows": rows, "pump": pump, "c_total": figures["c_total"], "levels": figures["levels"],
              "trim_check": worst_check}
    for name in ("DAC_TAU", "CHARGE_TAU", "CHARGE_CURRENT", "CHARGE_DELAY", "CHARGE_OFFSET", "PUMP_LEAK",
                 "PUMP_OFFSET", "PFD_RESET", "C_FILTER", "C_VCTRL", "INPUT_DELAY"):
        print(f"fit_{name.lower()} = {float(values[name]):.4g}")
    print(f"fit_trim_check_pct = {100 * worst_check:.2f}")
    pulse_current = 0.5 * (np.interp(hold, grid, pump[(2, "up")]) + np.interp(hold, grid, pump[(2, "dn")]))
    print(f"fit_pump_offset_ps = {figures['pump_offset'] / pulse_current * 1e12:.2f}")
    return values, fitted


def write_params(workdir, corner, values):
    body = fill(TEMPLATE.read_text(), values)
    title = (f"// ovalock model parameters, {corner}, fitted\n"
             "// Generated by bench/model/run_model.py from the block simulations of this run.\n")
    path = Path(workdir) / f"params_{corner}.svh"
    path.write_text(title + body.split("\n", 1)[1])
    progress(f"wrote {path.name}")
    return path


def compile_model(workdir, params):
    image = Path(workdir) / "model.vvp"
    result = subprocess.run(["bash", str(COMPILE), str(params), str(image)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("model compile failed:\n" + result.stderr + result.stdout)
    return image


# Lines of one model run
def parse_run(text):
    figures = {}
    errors = []
    for line in text.splitlines():
        match = re.fullmatch(r"error_ps cycle=(\d+) value=(\S+)", line.strip())
        if match:
            try:
                errors.append((int(match.group(1)), float(match.group(2))))
            except ValueError:
                raise BenchError(f"garbled model line {line.strip()!r}") from None
            continue
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if "result" not in figures:
        raise BenchError("the model run printed no result line")
    cycles = [cycle for cycle, _ in errors]
    if cycles != list(range(len(cycles))):
        raise BenchError("the model's step errors are not one per cycle from cycle 0")
    return figures, [value for _, value in errors]


def number(figures, name):
    if name not in figures:
        raise BenchError(f"the model run printed no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise BenchError(f"garbled model figure {name} = {figures[name]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"model figure {name} is not finite")
    return value


def run_model(workdir, image, scenario, fref, extra=()):
    command = ["vvp", "-n", str(image), f"+fref={fref:.6g}", f"+scenario={scenario}", f"+seed={SEED}", *extra]
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    log = Path(workdir) / f"model_{scenario}_{fref / 1e6:.0f}.log"
    log.write_text(result.stdout + result.stderr)
    figures, errors = parse_run(result.stdout)
    passed = figures["result"] == "pass" and result.returncode == 0
    progress(f"{scenario} at {fref / 1e6:.0f} MHz: {figures['result']}, lock {figures.get('lock_cycles', '-')} "
             f"cycles, code {figures.get('code', '-')}, trim {figures.get('trim', '-')}")
    return passed, figures, errors


# Code that the search leaves at trim 0, on the fitted line
class FittedLine:
    def __init__(self, fitted):
        self.grid = fitted["grid"]
        self.row = fitted["rows"][0]

    def delay(self, voltage):
        return modelfit.line_delay_at(self.grid, self.row, voltage)


def search_landing(fitted, fref):
    return run_loop.landing_code(fitted["levels"], FittedLine(fitted), 1.0 / fref)


# Loop gain at a lock point
def point_beta(fitted, fref, code, trim):
    grid = fitted["grid"]
    row = fitted["rows"][trim]
    voltage = modelfit.lock_voltage(grid, row, 1.0 / fref)
    gain = modelfit.delay_gain(grid, row, voltage)
    scale = code >> 2
    up = float(np.interp(voltage, grid, fitted["pump"][(scale, "up")]))
    down = float(np.interp(voltage, grid, fitted["pump"][(scale, "dn")]))
    loop_beta = modelfit.beta(gain, 0.5 * (up + down), fitted["c_total"])
    return loop_beta, voltage, gain, 0.5 * (up + down)


def model_figures(workdir, image, fitted, vdd):
    failures = []

    # cold starts, which also give each lock point
    cold = {}
    points = {}
    for fref in FREQUENCIES:
        passed, figures, _ = run_model(workdir, image, "cold", fref)
        if not passed:
            failures.append(f"cold start at {fref / 1e6:.0f} MHz did not lock")
            continue
        cold[f"{fref / 1e6:.0f} MHz"] = number(figures, "lock_cycles")
        points[fref] = (int(number(figures, "code")), int(number(figures, "trim")))
        print(f"initial_lock_cycles_{fref / 1e6:.0f} = {cold[f'{fref / 1e6:.0f} MHz']:.0f}")

    # relock paths
    relock = {}
    for fref in RELOCK_FREQUENCIES:
        for scenario in RELOCK_SCENARIOS:
            passed, figures, _ = run_model(workdir, image, scenario, fref)
            if not passed:
                failures.append(f"{scenario} relock at {fref / 1e6:.0f} MHz did not lock")
                continue
            key = f"{scenario} at {fref / 1e6:.0f} MHz"
            relock[key] = number(figures, "lock_cycles")
            print(f"relock_cycles_{scenario}_{fref / 1e6:.0f} = {relock[key]:.0f}")

    # loop gain at every lock point, from the search rule where the model did not lock
    ratios = {}
    for fref in FREQUENCIES:
        if fref in points:
            code, trim = points[fref]
        else:
            try:
                code, trim = search_landing(fitted, fref), 0
            except BenchError as error:
                failures.append(f"no landing at {fref / 1e6:.0f} MHz: {error}")
                continue
            progress(f"{fref / 1e6:.0f} MHz: code {code} from the search rule, since the model did not lock")
        try:
            loop_beta, voltage, gain, current = point_beta(fitted, fref, code, trim)
        except modelfit.FitError as error:
            failures.append(f"no loop gain at {fref / 1e6:.0f} MHz: {error}")
            continue
        ratios[fref] = modelfit.bandwidth_ratio(loop_beta)
        label = f"{fref / 1e6:.0f}"
        progress(f"{label} MHz: code {code}, trim {trim}, vctrl {voltage:.3f} V, K_DL {gain * 1e9:.2f} ns/V, "
                 f"I_cp {current * 1e6:.2f} uA, beta {loop_beta:.3f}")
        print(f"beta_{label} = {loop_beta:.4f}")
        print(f"bandwidth_ratio_{label} = {ratios[fref]:.4f}")

    # step response of the model at 300 MHz, against the beta of its lock point
    passed, figures, errors = run_model(workdir, image, "step", MID_FREQUENCY, [f"+step_ps={STEP_PS:g}"])
    if passed and errors:
        print(f"beta_step_300 = {modelfit.beta_from_decay(errors):.4f}")
        print(f"model_step_settle_cycles = {modelfit.settle_cycles(errors, STEP_PS)}")
    else:
        failures.append("the phase step at 300 MHz did not settle in the model")

    # figures of the rows
    if len(cold) == len(FREQUENCIES):
        where, value = modelfit.worst(cold)
        progress(f"initial lock worst at {where}")
        print(f"initial_lock_cycles = {value:.0f}")
    if len(relock) == len(RELOCK_FREQUENCIES) * len(RELOCK_SCENARIOS):
        where, value = modelfit.worst(relock)
        progress(f"relock worst: {where}")
        print(f"relock_cycles = {value:.0f}")
    if MID_FREQUENCY in ratios:
        print(f"bandwidth_ratio_mid = {ratios[MID_FREQUENCY]:.4f}")
    if len(ratios) == len(FREQUENCIES):
        where, value = modelfit.worst({f"{fref / 1e6:.0f} MHz": ratio for fref, ratio in ratios.items()})
        progress(f"bandwidth worst at {where}")
        print(f"bandwidth_ratio_max = {value:.4f}")

        # pump current or capacitor for the target bandwidth at 300 MHz, and the limit of this corner
        to_target = BANDWIDTH_TARGET / ratios[MID_FREQUENCY]
        to_limit = BANDWIDTH_LIMIT / value
        print(f"pump_scale_for_target = {to_target:.3f}")
        print(f"capacitor_for_target_pf = {fitted['c_total'] / to_target * 1e12:.3f}")
        print(f"pump_scale_at_limit = {to_limit:.3f}")
        print(f"capacitor_at_limit_pf = {fitted['c_total'] / to_limit * 1e12:.3f}")
    return failures


# Lock point and stepped start on the grid, with the grid points around them measured
def step_points(probe, grid, period, rounds=4):
    """The model reads the line only at its grid points, so the grid points that bound the stretch from the
    stepped start to the lock point are run, and the row there is exactly what the full fit would give."""
    for _ in range(rounds):
        voltages, delays = probe.measured()
        if len(voltages) < 2:
            raise BenchError(f"only {len(voltages)} line delays measured")
        row = modelfit.log_row(grid, voltages, delays)
        hold = modelfit.lock_voltage(grid, row, period)
        start = modelfit.lock_voltage(grid, row, period + STEP_PS * 1e-12)
        missing = [point for point in modelfit.bounding_points(grid, start, hold)
                   if round(point, 5) not in probe.points]
        if not missing:
            return row, hold, start
        for point in missing:
            if probe.delay(point) is None:
                raise BenchError(f"the line stalls at {point} V, beside the lock point")
    raise BenchError(f"the grid points around the lock point were still moving after {rounds} rounds")


# Blocks that a phase step from the 300 MHz lock point reads, at the search's landing code and trim 0
def characterise_step(workdir, vdd, period):
    grid = model_grid(vdd)
    figures = {"grid": grid}
    begun = time.monotonic()

    control = blocks.ControlDeck(workdir, "control", vdd)
    try:
        figures["levels"] = control.dac_staircase(dwell=STAIRCASE_DWELL, resolution=STAIRCASE_RESOLUTION)

        # landing by the search rule, then the grid points around the lock point
        line = blocks.LineDeck(workdir, "line", vdd)
        try:
            probe = run_loop.LevelProbe(line, period)
            code = run_loop.landing_code(figures["levels"], probe, period)
            progress(f"search lands on code {code}")
            row, hold, start = step_points(probe, grid, period)
        finally:
            line.close()
        progress(f"line measured in {time.monotonic() - begun:.0f} s")
        figures.update(code=code, row=row, hold=hold, start=start, line_points=probe.measured(),
                       input_delay=float(np.median(probe.input_delays)))

        # pump at the landing scale, leakage and replica current at the lock point, capacitance
        figures["held"] = control.hold_currents(hold)
        figures["pump"] = control.pump_currents_at(grid, code >> 2, steps=PUMP_STEPS)
        figures["c_total"] = control.capacitance(connect=1)
        figures["c_filter"] = control.capacitance(connect=0)
        progress(f"capacitance on vlf {figures['c_filter'] * 1e15:.1f} fF, "
                 f"with vctrl {figures['c_total'] * 1e15:.1f} fF")
    finally:
        control.close()
    progress(f"control node measured in {time.monotonic() - begun:.0f} s")

    # phase detector into the pump at the lock point and the landing scale
    replica = figures["held"]["replica"]
    detector = blocks.DetectorDeck(workdir, "detector", vdd, replica, hold, [0.0, PULSE_LAG, -PULSE_LAG])
    try:
        (up_width, down_width, offset), (_, _, late), (_, _, early) = detector.pulses(code >> 2)
    finally:
        detector.close()
    figures["pulse_gain"] = ((late - offset) / PULSE_LAG, (offset - early) / PULSE_LAG)
    figures["pfd_reset"] = 0.5 * (up_width + down_width)
    figures["pump_offset"] = offset
    progress(f"detector measured in {time.monotonic() - begun:.0f} s")
    progress(f"coincident edges at {hold:.3f} V and {replica * 1e6:.2f} uA: up {up_width * 1e12:.1f} ps, "
             f"down {down_width * 1e12:.1f} ps, net {offset * 1e15:.3f} fC a pair")
    return figures


# Parameters of the fine-lock part of the model for the step
def fit_step(figures, corner, vdd):
    """Rows of other trims and scales repeat the measured one, and the search, charge and DAC settling are
    left at zero, because the fine-lock top has no DAC, range detector or logic."""
    grid = figures["grid"]
    scale = figures["code"] >> 2
    hold = figures["hold"]
    dc = {direction: float(np.interp(hold, grid, figures["pump"][(scale, direction)])) for direction in ("up", "dn")}
    ratio = pulse_ratio(figures["pulse_gain"], dc)
    pump = {direction: [ratio * value for value in figures["pump"][(scale, direction)]] for direction in ("up", "dn")}

    # the larger droop of either pump state, as the full fit takes it
    leak = max((figures["held"]["idle"], figures["held"]["off"]), key=abs)
    hand = startup(corner)
    if hand is None:
        raise BenchError(f"no hand-set start-up figures for corner {corner}")
    values = {
        "PARAMS_CORNER": f'"{corner}"',
        "PARAMS_SOURCE": f'"fitted by bench agree from block simulations at this corner for a phase step at trim 0 '
                         f'and pump scale {scale}; the rows of other trims and scales repeat the measured one and '
                         'the coarse path is not measured (zero), because the fine-lock top has no DAC, range '
                         'detector or logic; bias start-up and reference timeout hand-set"',
        "VDD": f"{vdd}",
        "VCTRL_POINTS": f"{len(grid)}",
        "VCTRL_GRID": pattern(list(grid)),
        "LINE_DELAY": pattern([list(figures["row"])] * blocks.TRIMS),
        "INPUT_DELAY": f"{figures['input_delay']:.6g}",
        "DAC_LEVEL": pattern(list(figures["levels"])),
        "DAC_TAU": "0", "CHARGE_TAU": "0", "CHARGE_CURRENT": "0", "CHARGE_DELAY": "0", "CHARGE_OFFSET": "0",
        "PUMP_UP": pattern([list(pump["up"])] * blocks.SCALES),
        "PUMP_DN": pattern([list(pump["dn"])] * blocks.SCALES),
        **control_values(figures, leak, vdd, hand),
    }
    for name in ("PUMP_LEAK", "PUMP_OFFSET", "PFD_RESET", "C_FILTER", "C_VCTRL", "INPUT_DELAY"):
        print(f"fit_{name.lower()} = {float(values[name]):.4g}")
    current = 0.5 * (np.interp(hold, grid, pump["up"]) + np.interp(hold, grid, pump["dn"]))
    gain = modelfit.delay_gain(grid, figures["row"], hold)
    print(f"fit_pump_offset_ps = {figures['pump_offset'] / current * 1e12:.2f}")
    print(f"fit_delay_gain_ns_per_v = {gain * 1e9:.4g}")
    print(f"fit_pump_current_ua = {current * 1e6:.4g}")
    print(f"beta_fit = {modelfit.beta(gain, float(current), figures['c_total']):.4f}")
    return values


def compile_step_model(workdir, corner, values):
    params = Path(workdir) / f"params_step_{corner}.svh"
    params.write_text(f"// ovalock fine-lock model parameters for the phase step, {corner}\n"
                      "// Generated by bench/model/run_model.py --agree from the block simulations of this run.\n"
                      + fill(TEMPLATE.read_text(), values).split("\n", 1)[1])
    progress(f"wrote {params.name}")
    image = Path(workdir) / "fine_lock.vvp"
    result = subprocess.run(["bash", str(COMPILE), str(params), str(image), str(FINE_TOP)], capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise BenchError("the fine-lock model did not compile:\n" + result.stderr + result.stdout)
    return image


# Phase step on the fine-lock model: an empty-line start at the stepped delay, as the transistor step starts
def model_step(workdir, image, code, fref):
    command = ["vvp", "-n", str(image), f"+fref={fref:.6g}", f"+start_delay={1.0 / fref + STEP_PS * 1e-12:.6g}",
               f"+code={code}", "+trim=0", f"+cycles={AGREE_MODEL_CYCLES}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    (Path(workdir) / f"model_step_{fref / 1e6:.0f}.log").write_text(result.stdout + result.stderr)
    figures, errors = parse_run(result.stdout)
    if figures["result"] != "pass" or result.returncode != 0:
        raise BenchError(f"the fine-lock model's phase step at {fref / 1e6:.0f} MHz failed; see its log")
    if len(errors) < AGREE_MODEL_CYCLES:
        raise BenchError(f"the fine-lock model printed {len(errors)} of {AGREE_MODEL_CYCLES} cycles")
    final = float(np.mean(errors[-AGREE_TAIL:]))
    progress(f"model step at {fref / 1e6:.0f} MHz: first error {errors[0]:.1f} ps, final {final:.1f} ps")
    if abs(final) > AGREE_LOCK_PS:
        raise BenchError(f"the model holds {final:.1f} ps from lock after the step at {fref / 1e6:.0f} MHz, so "
                         "there is no lock point to step from")
    return errors


# Transistor loop from a phase step, preset at the stepped voltage
def transistor_step(workdir, vdd, fitted, code, trim, period, needed):
    grid = fitted["grid"]
    start_voltage = modelfit.lock_voltage(grid, fitted["rows"][trim], period + STEP_PS * 1e-12)
    progress(f"transistor start at code {code}, trim {trim}, vctrl {start_voltage:.4f} V "
             f"(line {STEP_PS:.0f} ps over a period in the fit)")
    image = run_loop.compile_logic(workdir)
    deck = Path(workdir) / "agree_step.sp"
    stop_time = (run_loop.PREAMBLE_CYCLES + AGREE_MAX_CYCLES) * period
    run_loop.loop_deck(deck, period, vdd, image, ["+start:loop", f"+code:{code}", f"+trim:{trim}"], start_voltage,
                       stop_time)

    # save tap 0 too, which the loop bench does not read
    text = deck.read_text()
    text = re.sub(r"^\.save (.*)$", lambda match: ".save " + " ".join(AGREE_VECTORS), text, flags=re.M)
    deck.write_text(text)

    data = Path(workdir) / "agree_step.txt"
    spice = blocks.Ngspice(deck, workdir, Path(workdir) / "agree_step.log")
    errors = []

    def judge(path, horizon):
        errors[:] = step_errors(path, period, vdd)
        last = errors[-1] * 1e12 if errors else float("nan")
        progress(f"transistor step: {len(errors)} cycles, last error {last:.1f} ps")
        if not errors:
            return AGREE_CHUNK * period
        return period * next_cycles(errors, needed)

    try:
        run_loop.run_chunked(spice, data, AGREE_VECTORS, period,
                             (run_loop.PREAMBLE_CYCLES + AGREE_CHUNK) * period, stop_time, judge)
    finally:
        spice.close()
    if not step_done(errors, needed):
        raise BenchError(f"the transistor step had not settled after {len(errors)} cycles")
    return errors


def step_errors(path, period, vdd):
    table = blocks.measure.read_wrdata(path)
    level = vdd / 2
    axis = table["time"]
    pump_on = blocks.measure.crossings(axis, blocks.measure.signal(table, "v(b_pump_on)"), level, "rise")
    if len(pump_on) == 0:
        return []
    launch = blocks.measure.crossings(axis, blocks.measure.signal(table, "v(xip.tap0)"), level, "rise")
    arrive = blocks.measure.crossings(axis, blocks.measure.signal(table, "v(xip.tap16)"), level, "rise")
    launch = launch[launch > pump_on[-1]]
    arrive = arrive[arrive > pump_on[-1]]
    count = min(len(launch), len(arrive))
    if count < 3:
        return []
    # The detector hides the first tap-0 edge after the line reopens, so its pair is never compared.
    return list(blocks.measure.phase_errors(launch[:count], arrive[:count], period))[1:]


# Cycles of the transistor step, the model's settling with a margin and the tail that sets the final value
def agree_cycles(model_cycles):
    if isinstance(model_cycles, bool) or not isinstance(model_cycles, int) or model_cycles < 0:
        raise BenchError(f"the model's settling must be a count of cycles, got {model_cycles!r}")
    return model_cycles + AGREE_MARGIN + AGREE_TAIL


# Settled once the run holds the cycles needed and its last ones move by less than a few picoseconds
def step_done(errors, needed):
    if len(errors) < max(needed, AGREE_TAIL):
        return False
    tail = errors[-AGREE_TAIL:]
    return max(tail) - min(tail) < AGREE_FLAT * 1e-12


# Cycles to run on, up to the count needed and then one at a time until the tail is flat
def next_cycles(errors, needed):
    if step_done(errors, needed):
        return 0
    return max(needed - len(errors), 1)


def agree(workdir, corner, vdd):
    figures = characterise_step(workdir, vdd, 1.0 / MID_FREQUENCY)
    print(f"characterise_cpu_minutes = {cpu_minutes():.2f}", flush=True)
    image = compile_step_model(workdir, corner, fit_step(figures, corner, vdd))
    code, trim = figures["code"], 0
    model_errors = model_step(workdir, image, code, MID_FREQUENCY)
    fitted = {"grid": figures["grid"], "rows": [figures["row"]] * blocks.TRIMS}
    # Both counts take the band from the step each loop removes, because a static error moves the final value.
    model_removed = modelfit.step_size(model_errors, AGREE_TAIL)
    model_cycles = modelfit.settle_cycles(model_errors, model_removed, tail=AGREE_TAIL)

    needed = agree_cycles(model_cycles)
    progress(f"model settles in {model_cycles} cycles, so the transistor step runs at least {needed}")
    errors = transistor_step(workdir, vdd, fitted, code, trim, 1.0 / MID_FREQUENCY, needed)
    picoseconds = [error * 1e12 for error in errors]
    for cycle, value in enumerate(picoseconds):
        progress(f"cycle {cycle:2d}: transistor {value:8.2f} ps, model "
                 f"{model_errors[cycle] if cycle < len(model_errors) else float('nan'):8.2f} ps")
    removed = modelfit.step_size(picoseconds, AGREE_TAIL)
    transistor_cycles = modelfit.settle_cycles(picoseconds, removed, tail=AGREE_TAIL)
    print(f"model_settle_cycles = {model_cycles}")
    print(f"transistor_settle_cycles = {transistor_cycles}")
    print(f"model_step_ps = {model_removed:.1f}")
    print(f"transistor_step_ps = {removed:.1f}")
    print(f"transistor_beta = {modelfit.beta_from_decay(picoseconds):.4f}")
    print(f"model_beta = {modelfit.beta_from_decay(model_errors):.4f}")
    print(f"settling_error_pct = {modelfit.settling_error_pct(model_cycles, transistor_cycles):.1f}")


def main(arguments):
    workdir = Path(need_env("SIGNOFF_DIR"))
    vdd = float(need_env("SIGNOFF_VDD"))
    corner = need_env("SIGNOFF_CORNER")
    if startup(corner) is None:
        raise BenchError(f"no hand-set start-up figures for corner {corner}")
    progress(f"corner {corner}, vdd {vdd} V")
    if arguments.agree:
        agree(workdir, corner, vdd)
        return []

    figures = characterise(workdir, vdd)
    print(f"characterise_cpu_minutes = {cpu_minutes():.2f}", flush=True)
    values, fitted = fit(figures, corner, vdd)
    image = compile_model(workdir, write_params(workdir, corner, values))
    return model_figures(workdir, image, fitted, vdd)


if __name__ == "__main__":
    started = time.monotonic()
    parser = argparse.ArgumentParser(description="ovalock model bench")
    parser.add_argument("--agree", action="store_true", help="a phase step on the fine-lock model and the transistor loop")
    try:
        failures = main(parser.parse_args())
    except (BenchError, modelfit.FitError, blocks.measure.MeasureError) as error:
        failures = [str(error)]
    # Print the run time first, so the reason stays the log's last line
    print(f"run_seconds = {time.monotonic() - started:.0f}", flush=True)
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    if failures:
        print("model: " + "; ".join(failures), file=sys.stderr, flush=True)
        sys.exit(1)
