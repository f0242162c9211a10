#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT / "bench" / "model"))

import measure  # noqa: E402
from spicebench import SOLVER, BenchError, Ngspice, cpu_minutes, header_lines, need_env, reporter  # noqa: E402

CODES = 16
WINDOW_LOW = 8.0 / 14.0
WINDOW_HIGH = 8.0 / 6.0
LOCK_LIMIT = 80e-12
SETTLE_LIMIT = 60
QUIET_CYCLES = 6
MAX_DRIFT = 1e-12
SHRINK_FLOOR = 10e-12
MAX_CYCLES = SETTLE_LIMIT + 2 * QUIET_CYCLES
CHUNK_CYCLES = 8
HOLD_STEP_CYCLES = 2
RESET_RELEASE = 0.3e-9
PREAMBLE_CYCLES = 7
COLD_CYCLES = 320
LATE_START = 1.3
LATE_TOLERANCE = 0.01
LATE_STEPS = 10
VCTRL_FLOOR = 0.4
STUCK_CYCLES = 12
STUCK_SPREAD = 1e-12
PHASE_LOAD = "20f"
STEPS_PER_CYCLE = 200
HELD_CYCLES = 10
HELD_STEP = 2
HELD_LIMIT = 32
HELD_ENTRY = 4
FIT_FROM = 1
DECAY_SEEN = 0.25
BETA_FLOOR = 4e-12
BETA_NOISE = 4.0
SIGN_FLOOR = 5e-12
FINE_CYCLES = 60
FIT_SPAN = 1.4
LINE_STALL = 3
LINE_LONGEST = 40e-9
STALLED_DELAY = 1e-6
PULSE_LAG = 100e-12

# KLU gives the same figures to the printed digit in about two thirds of the time. Device bypass would save
# a sixth more, but it moved a start's jitter by 4 ps, so it stays off.
SOLVER_OPTIONS = f".options {SOLVER}"

progress = reporter("loop")


def bit(value, index):
    return (value >> index) & 1


# Line delay at a held control voltage
class LineProbe:
    CYCLES = 4
    EDGE = 2

    def __init__(self, workdir, vdd, period):
        self.vdd = vdd
        self.period = period
        self.cache = {}
        deck = workdir / "coarse_path.sp"
        taps = " ".join(f"tap{k}" for k in range(18))
        lines = ["* DAC levels and line delay for the loop bench"] + header_lines()
        lines += [
            "vsupply vdd 0 {vdd}",
            f"vref refsrc 0 pulse(0 {{vdd}} {period / 4} 100p 100p {period / 2 - 100e-12} {period})",
            "rref refsrc ref 50",
            "vctl vctrl 0 0.9",
            "vzero zero 0 0",
            "xdriver ref 0 0 vdd vdd ref_line sky130_fd_sc_hd__buf_4",
            "xbias nbias pbias ibias_line vdd 0 bias_reference",
            f"xline ref_line vctrl ibias_line zero zero zero {taps} icp_ref vdd 0 delay_line",
            "vicp icp_ref_load icp_ref 0",
            "xicp icp_ref_load icp_ref_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1",
            "von on 0 {vdd}", "vdrive drive 0 {vdd}", "vcharge charge 0 0",
            "vcode3 code3 0 0", "vcode2 code2 0 0", "vcode1 code1 0 0", "vcode0 code0 0 0",
            "xdac code3 code2 code1 code0 on drive charge dac_out dac_vlf nbias pbias vdd 0 coarse_dac",
            "cline dac_out 0 150f",
            "cfilter dac_vlf 0 1p",
            SOLVER_OPTIONS,
        ]
        for k in range(18):
            invert = "vdd" if k % 2 else "0"
            lines.append(f"xbuf{k} tap{k} out{k} sense{k} {invert} vdd 0 phase_buffer")
            lines.append(f"cload{k} out{k} 0 {PHASE_LOAD}")
        lines += [".end"]
        deck.write_text("\n".join(lines) + "\n")
        self.spice = Ngspice(deck, workdir, workdir / "coarse_path.log")
        self.spice.command("set num_threads=1")

    def dac_levels(self):
        levels = []
        for code in range(CODES):
            for index in range(4):
                self.spice.command(f"alter vcode{index} dc = {self.vdd * bit(code, index)}")
            self.spice.command("op")
            self.spice.command("print v(dac_out)")
            value = None
            for line in self.spice.sync():
                if line.strip().startswith("v(dac_out)"):
                    value = float(line.split("=")[1])
            if value is None:
                raise BenchError(f"no DAC level printed for code {code}")
            self.spice.command("destroy all")
            levels.append(value)
            progress(f"code {code:2d}: vctrl {value:.4f} V")
        return levels

    def delay(self, voltage):
        key = round(voltage, 5)
        if key in self.cache:
            return self.cache[key]
        spice = self.spice
        spice.command(f"alter vctl dc = {voltage}")
        full = self.CYCLES * self.period
        stop = run_length(self.cache, voltage, self.period, self.EDGE, full)
        if stop < full:
            spice.command(f"stop when time > {stop}")
        spice.command(f"tran {self.period / 80} {full}")
        found = self.edges()
        if len(found) != 2 and stop < full:
            # The guess fell short: run the transient to its full length
            spice.command("delete all")
            spice.command("resume")
            found = self.edges()
        spice.command("delete all")
        spice.command("destroy all")
        if len(found) != 2:
            longest = self.CYCLES - self.EDGE + 0.75
            progress(f"vctrl {voltage:.3f} V: no tap 16 edge (line stalled or slower than {longest} periods)")
            self.cache[key] = None
            return None

        # The line starts empty, so tap 16's n-th rising edge comes from tap 0's n-th.
        delay = found["tout"] - found["tin"]
        if delay <= 0:
            raise BenchError(f"tap 16 edge precedes its tap 0 edge at vctrl {voltage:.3f} V")
        progress(f"vctrl {voltage:.3f} V: line delay {delay * 1e9:.3f} ns")
        self.cache[key] = delay
        return delay

    def edges(self):
        level = self.vdd / 2
        self.spice.command(f"meas tran tin when v(tap0)={level} rise={self.EDGE}")
        self.spice.command(f"meas tran tout when v(tap16)={level} rise={self.EDGE}")
        self.spice.command("print tin tout")
        found = {}
        for line in self.spice.sync():
            parts = line.replace("=", " ").split()
            if len(parts) == 2 and parts[0] in ("tin", "tout"):
                found[parts[0]] = float(parts[1])
        return found

    def close(self):
        self.spice.close()


# Expected line delay at a voltage, from the delays already measured
def delay_guess(known, voltage):
    """The line's delay is nearly exponential in vctrl, so its log is interpolated, or extrapolated from the two
    nearest points. With fewer than two delays known there is no guess."""
    points = sorted((level, math.log(delay)) for level, delay in known.items() if delay is not None)
    if len(points) < 2:
        return None
    below = [point for point in points if point[0] <= voltage]
    above = [point for point in points if point[0] > voltage]
    if below and above:
        pair = (below[-1], above[0])
    elif above:
        pair = (above[0], above[1])
    else:
        pair = (below[-2], below[-1])
    (v1, l1), (v2, l2) = pair
    return math.exp(l1 + (l2 - l1) * (voltage - v1) / (v2 - v1))


# Length of a probe transient
def run_length(known, voltage, period, edge, full):
    """Time by which tap 16's edge-th rising edge should have passed: the guessed delay and a third more, or the
    whole transient without a guess."""
    guess = delay_guess(known, voltage)
    if guess is None:
        return full
    # Tap 0's rising edges come a quarter period in and then every period
    return min(full, period / 4 + (edge - 1) * period + 1.35 * guess + 0.3e-9)


# Range verdict of a line delay
def verdict(delay, period):
    if delay is None or delay > WINDOW_HIGH * period:
        return "over"
    if delay < WINDOW_LOW * period:
        return "under"
    return "in"


# Code left by the search
def landing_code(levels, probe, period):
    code = CODES - 1
    first = verdict(probe.delay(levels[code]), period)
    if first == "over":
        raise BenchError("code 15 already reads over: the line cannot reach this frequency")
    if first == "in":
        return code

    # The line slows as the code falls, so the search's first verdict that is not under is found by bisection.
    slow = None
    low, high = 0, code - 1
    while low <= high:
        middle = (low + high + 1) // 2
        if verdict(probe.delay(levels[middle]), period) == "under":
            high = middle - 1
        else:
            slow, low = middle, middle + 1
    if slow is None:
        raise BenchError("the search ran off code 0 without an in verdict")
    if verdict(probe.delay(levels[slow]), period) == "over":
        return slow + 1

    # Keep one step slower, away from the window's lower edge, unless that step reads over.
    if slow > 0 and verdict(probe.delay(levels[slow - 1]), period) == "in":
        return slow - 1
    return slow


# Control voltage for a given line delay
def voltage_for_delay(levels, probe, target):
    # The start is a preset voltage, so it may lie below the DAC's lowest level, down to vctrl's own floor.
    high = max(levels)
    low = min(min(levels), VCTRL_FLOOR)
    delay_high = probe.delay(high)
    delay_low = probe.delay(low)
    if delay_high is None or delay_high > target:
        raise BenchError(f"the fastest DAC level is slower than {target * 1e9:.3f} ns")
    if delay_low is not None and delay_low < target:
        raise BenchError(f"vctrl at {low:.2f} V is faster than {target * 1e9:.3f} ns")

    # Illinois false position on the log of the delay, which is nearly straight in vctrl. A slow end with no
    # tap-16 edge has no value to interpolate, so bisect until it has one.
    slow = None if delay_low is None else math.log(delay_low / target)
    fast = math.log(delay_high / target)
    kept = None
    middle = 0.5 * (low + high)
    for _ in range(LATE_STEPS):
        middle = 0.5 * (low + high) if slow is None else high - fast * (low - high) / (slow - fast)
        delay = probe.delay(middle)
        if delay is not None and abs(math.log(delay / target)) <= LATE_TOLERANCE:
            return middle
        if delay is None or delay > target:
            low, slow = middle, None if delay is None else math.log(delay / target)
            if kept == "slow":
                fast /= 2
            kept = "slow"
        else:
            high, fast = middle, math.log(delay / target)
            if kept == "fast" and slow is not None:
                slow /= 2
            kept = "fast"
    raise BenchError(f"no control voltage within {LATE_TOLERANCE:.0%} of {target * 1e9:.3f} ns after "
                     f"{LATE_STEPS} steps (last {middle:.4f} V)")


# Closed-loop deck
LOGIC_INPUTS = ["clk_q", "rst_n", "enable", "under", "over", "near", "valid", "ref_ok"]
LOGIC_OUTPUTS = ["code3", "code2", "code1", "code0", "trim2", "trim1", "trim0", "detector_clear",
                 "line_gate", "pd_mask", "line_on", "dac_on", "dac_drive", "dac_charge",
                 "filter_connect", "pump_on", "locked", "cal_fail"]
IP_LOGIC_PORTS = ["code3", "code2", "code1", "code0", "trim2", "trim1", "trim0", "detector_clear",
                  "line_gate", "pd_mask", "dac_on", "dac_drive", "dac_charge", "filter_connect", "pump_on"]


def compile_logic(workdir):
    image = workdir / "control.vvp"
    # The wrapper comes first, because the shim takes the ports of the first top-level module.
    command = ["iverilog", "-g2012", "-o", str(image),
               str(ROOT / "bench" / "loop" / "control_cosim.sv"), str(ROOT / "rtl" / "ovalock_control.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stderr)
    return image


def loop_deck(path, period, vdd, image, plusargs, start_voltage, stop_time):
    phases = " ".join(f"ph{k}" for k in range(16))
    ports = " ".join(IP_LOGIC_PORTS)
    lines = [f"* ovalock closed loop at {period * 1e9:.3f} ns"] + header_lines()
    lines += [
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "",
        "* reference with real edges through 50 ohm",
        "* It starts high, so the first edge it can send into the line before the retimed gate closes is a",
        "* falling one half a period in, and that edge has left tap 16 before the PFD is enabled.",
        f"vref refsrc 0 pulse({{vdd}} 0 {period / 2} 100p 100p {period / 2 - 100e-12} {period})",
        "rref refsrc ref 50",
        "",
        "* reset released at once",
        f"vreset resetsrc 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 200e-12} {{vdd}})",
        "rreset resetsrc rst_n 1k",
        "",
        "* ovalock analog top",
        f"xip ref rst_n {phases} clk_q ref_ok under over near valid",
        f"+ {ports} vdd 0 ovalock",
    ]
    for k in range(16):
        lines.append(f"cload{k} ph{k} 0 {PHASE_LOAD}")
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog_in = " ".join("rst_n" if name == "enable" else name for name in LOGIC_INPUTS)
    analog_out = " ".join(f"b_{name}" for name in LOGIC_OUTPUTS)
    sim_args = " ".join(f'"{arg}"' for arg in [str(image)] + plusargs)
    lines += [
        "",
        "* logic through d_cosim",
        "* Enable is raised at reset release, so it shares the reset's bridge input.",
        f"abridge_in [{analog_in}] [{digital_in}] bridge_in",
        "* Equal thresholds, because Verilog takes 0 to x and x to 1 as two rising edges.",
        f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f"acontrol [{digital_in}] [{digital_out}] null control",
        f".model control d_cosim simulation=\"ivlng\" sim_args=[{sim_args}] delay=10p",
        f"abridge_out [{digital_out}] [{analog_out}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p",
        "",
        "* kit buffers between the bridges and the analog inputs",
    ]
    for name in LOGIC_OUTPUTS:
        if name in IP_LOGIC_PORTS:
            lines.append(f"xdrive_{name} b_{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* Save only the measured nets, to keep memory and run time down",
        ".save " + " ".join(probe_names()),
        "",
        "* The missing-edge detector starts as if the reference had been running, so the logic sees ref_ok",
        "* from its first clock.",
        f".ic v(xip.vlf)={start_voltage:.4f} v(xip.vctrl)={start_voltage:.4f} v(xip.xclock.idle)=0",
        SOLVER_OPTIONS,
        f".tran {period / STEPS_PER_CYCLE} {stop_time}",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def probe_names():
    names = ["v(ref)", "v(xip.tap0)", "v(xip.tap16)", "v(b_pump_on)", "v(xip.vctrl)", "v(xip.vlf)", "i(vsupply)"]
    names += [f"v(b_code{bit})" for bit in range(4)] + [f"v(b_trim{bit})" for bit in range(3)]
    names += ["v(b_locked)", "v(b_cal_fail)", "v(under)", "v(over)", "v(near)", "v(valid)", "v(b_detector_clear)",
              "v(xip.sense0)", "v(xip.sense16)", "v(xip.up)", "v(xip.dn)"]
    names += [f"v(ph{k})" for k in range(16)]
    return names


# Transient in chunks, written out after each, until the judge returns no further step or the stop time
def run_chunked(spice, data, vectors, period, first, stop_time, judge):
    spice.command("set num_threads=1")
    spice.command("set wr_singlescale")
    spice.command("set wr_vecnames")
    horizon = first
    spice.command(f"stop when time > {horizon}")
    spice.command(f"tran {period / STEPS_PER_CYCLE} {stop_time}")
    while True:
        spice.sync()
        spice.command(f"wrdata {data.name} " + " ".join(vectors))
        spice.sync()
        step = judge(data, horizon)
        if not step or horizon >= stop_time * (1 - 1e-9):
            return
        horizon = min(horizon + step, stop_time)
        spice.command("delete all")
        spice.command(f"stop when time > {horizon}")
        spice.command("resume")


# Whole-loop deck run in chunks, judged after each; gives the last judgement with the run's seconds
def run_loop_deck(name, workdir, period, vdd, image, plusargs, start_voltage, first, stop_time, evaluate_chunk):
    deck = workdir / f"loop_{name}.sp"
    loop_deck(deck, period, vdd, image, plusargs, start_voltage, stop_time)
    spice = Ngspice(deck, workdir, workdir / f"loop_{name}.log")
    begun = time.monotonic()
    found = {}

    def judge(path, horizon):
        found["result"], step = evaluate_chunk(path, horizon)
        return step

    try:
        run_chunked(spice, workdir / f"loop_{name}.txt", probe_names(), period, first, stop_time, judge)
    finally:
        spice.close()
    result = found["result"]
    result["seconds"] = time.monotonic() - begun
    return result


# One start, run in chunks until it has held lock
def run_start(name, workdir, period, vdd, image, plusargs, start_voltage, preamble=PREAMBLE_CYCLES,
              limit=MAX_CYCLES, settle_limit=SETTLE_LIMIT):
    stop_time = (preamble + limit) * period

    def judge(path, horizon):
        result = evaluate(path, period, vdd, settle_limit)
        progress(f"{name}: {result['cycles_run']} cycles since reopen, errors so far "
                 f"{result['last_error_ps']:.1f} ps, settled at {result.get('settle_cycles')}")
        # A static error outside the limit will not settle, so stop there to save CI time.
        if result.get("done") or result.get("stuck") or result.get("too_late"):
            return result, 0
        if "settle_cycles" not in result:
            return result, CHUNK_CYCLES * period
        # Run just far enough to see a quiet hold
        needed = result["fine_start"] + (result["settle_cycles"] + QUIET_CYCLES + 1.5) * period
        return result, max(needed - horizon, HOLD_STEP_CYCLES * period)

    result = run_loop_deck(name, workdir, period, vdd, image, plusargs, start_voltage,
                           (preamble + CHUNK_CYCLES) * period, stop_time, judge)
    if result.get("stuck"):
        raise BenchError(f"start {name} holds {result['last_error_ps']:.1f} ps for {STUCK_CYCLES} cycles, "
                         f"outside the {LOCK_LIMIT * 1e12:.0f} ps limit, after {result['cycles_run']} cycles")
    if result.get("too_late"):
        raise BenchError(f"start {name} is still outside the {LOCK_LIMIT * 1e12:.0f} ps limit after "
                         f"{settle_limit} cycles (last error {result['last_error_ps']:.1f} ps)")
    if not result.get("done"):
        raise BenchError(f"start {name} did not hold lock with a drift under {MAX_DRIFT * 1e12:.0f} ps a cycle "
                         f"within {limit} cycles (last error {result['last_error_ps']:.1f} ps)")
    return result


# A start that has stopped moving outside the limit
def stuck_outside(errors, limit):
    if len(errors) < STUCK_CYCLES:
        return False
    tail = errors[-STUCK_CYCLES:]
    outside = all(abs(error) > limit for error in tail)
    one_side = all(error > 0 for error in tail) or all(error < 0 for error in tail)
    return outside and one_side and max(tail) - min(tail) <= STUCK_SPREAD


# An error outside the limit after the settling limit puts the settling past it, whatever follows
def settles_too_late(errors, limit, settle_limit):
    return settle_limit is not None and any(abs(error) > limit for error in list(errors)[settle_limit:])


# Tap 0 and tap 16 rising edges from fine lock on, which reopens the line after pump_on rises, and the errors
# of their pairs; no start before pump_on and no errors before two pairs
def fine_lock_edges(path, period, vdd):
    table = measure.read_wrdata(path)
    time_axis = table["time"]
    level = vdd / 2
    pump_on = measure.crossings(time_axis, measure.signal(table, "v(b_pump_on)"), level, "rise")
    if len(pump_on) == 0:
        return table, None, [], [], None
    start = pump_on[-1]
    launch = measure.crossings(time_axis, measure.signal(table, "v(xip.tap0)"), level, "rise")
    arrive = measure.crossings(time_axis, measure.signal(table, "v(xip.tap16)"), level, "rise")
    launch = launch[launch > start]
    arrive = arrive[arrive > start]
    count = min(len(launch), len(arrive))
    errors = measure.phase_errors(launch[:count], arrive[:count], period) if count >= 2 else None
    return table, start, launch, arrive, errors


# Figures of one start
def evaluate(path, period, vdd, settle_limit=SETTLE_LIMIT):
    table, start, launch, arrive, errors = fine_lock_edges(path, period, vdd)
    result = {"cycles_run": 0, "last_error_ps": float("nan"), "done": False}
    if start is None:
        return result
    result["fine_start"] = start
    result["cycles_run"] = len(launch)
    if errors is None:
        return result
    result["last_error_ps"] = errors[-1] * 1e12
    if settles_too_late(errors, LOCK_LIMIT, settle_limit):
        result["too_late"] = True
        return result
    try:
        settle = measure.settle_cycles(errors, LOCK_LIMIT, min_hold=2)
    except measure.MeasureError:
        result["stuck"] = stuck_outside(list(errors), LOCK_LIMIT)
        return result
    result["settle_cycles"] = settle
    try:
        first = measure.quiet_window(errors, QUIET_CYCLES, MAX_DRIFT, settle)
    except measure.MeasureError:
        return result

    # Judge the steady state over the quiet window
    window = errors[first:first + QUIET_CYCLES]
    result["done"] = True
    result["quiet_from"] = first
    result["static_error_ps"] = abs(measure.static_error(window, QUIET_CYCLES)) * 1e12
    result["jitter_pp_ps"] = measure.jitter_pp(window, QUIET_CYCLES) * 1e12
    result["drift_ps_per_cycle"] = measure.drift_per_cycle(window) * 1e12
    try:
        result["shrink_per_cycle"] = measure.shrink_per_cycle(errors[:first + QUIET_CYCLES],
                                                              measure.static_error(window, QUIET_CYCLES),
                                                              SHRINK_FLOOR)
    except measure.MeasureError:
        result["shrink_per_cycle"] = None

    result.update(held_figures(table, period, vdd, arrive[first + QUIET_CYCLES - 1]))
    return result


# Power, spacing of the locked phases and ph[0]'s insertion delay over the held cycles ending at a tap-16 edge
def held_figures(table, period, vdd, end):
    time_axis = table["time"]
    begin = end - (QUIET_CYCLES - 1) * period
    current = measure.signal(table, "i(vsupply)")
    figures = {"power_mw": measure.supply_power(time_axis, current, vdd, begin, end) * 1e3}
    phases = [measure.crossings(time_axis, measure.signal(table, f"v(ph{k})"), vdd / 2, "rise")
              for k in range(16)]
    phases = [edges[(edges > begin) & (edges <= end + period)] for edges in phases]
    worst, pair = measure.worst_spacing_error(phases, period)
    figures["spacing_error_ps"] = worst * 1e12
    figures["spacing_pair"] = pair
    reference = measure.crossings(time_axis, measure.signal(table, "v(ref)"), vdd / 2, "rise")
    figures["insertion_delay_ns"] = measure.insertion_delay(reference, phases[0]) * 1e9
    return figures


# Transistor run started in lock, run in chunks until its decay has ended and its hold is quiet
def run_held(workdir, period, vdd, image, plusargs, start_voltage, cycles=HELD_CYCLES, limit=HELD_LIMIT):
    stop_time = (PREAMBLE_CYCLES + limit + 1) * period

    def judge(path, horizon):
        result = evaluate_held(path, period, vdd, cycles)
        progress(f"held: {result['cycles_run']} cycles since reopen, last error "
                 f"{result['last_error_ps']:.1f} ps, {result.get('state', 'running')}")
        return result, 0 if result.get("done") or result.get("left_lock") else HELD_STEP * period

    result = run_loop_deck("held", workdir, period, vdd, image, plusargs, start_voltage,
                           (PREAMBLE_CYCLES + cycles + 1) * period, stop_time, judge)
    if result.get("left_lock"):
        raise BenchError(f"the run started in lock was outside the {LOCK_LIMIT * 1e12:.0f} ps band at cycle "
                         f"{result['left_at']} ({result['left_error_ps']:.1f} ps)")
    if not result.get("done"):
        raise BenchError(f"the run started in lock had not ended its decay with a quiet hold after "
                         f"{result['cycles_run']} cycles (last error {result['last_error_ps']:.1f} ps)")
    return result


# Figures of the run started in lock
def evaluate_held(path, period, vdd, cycles=HELD_CYCLES):
    """The error decays geometrically from the start towards the static error, so the static error and the
    loop's shrink per cycle come from a fit of that decay. The run is done once three quarters of the fitted
    decay lie behind it, or the decay is lost in the ripple, and its last cycles drift less than 1 ps a cycle;
    those cycles give the jitter, the power and the spacing of the locked phases."""
    table, start, launch, arrive, errors = fine_lock_edges(path, period, vdd)
    result = {"cycles_run": 0, "last_error_ps": float("nan"), "done": False}
    if start is None:
        return result
    count = min(len(launch), len(arrive))
    result["cycles_run"] = count
    if errors is None:
        return result
    result["last_error_ps"] = errors[-1] * 1e12
    result["start_error_ps"] = errors[0] * 1e12

    # The start is set from the line's measured delay, a few mV from lock where the slow end is steep, so the
    # band is held from a few cycles in
    outside = np.flatnonzero(np.abs(errors[HELD_ENTRY:]) > LOCK_LIMIT)
    if outside.size:
        first = HELD_ENTRY + int(outside[0])
        result.update(left_lock=True, left_at=first, left_error_ps=errors[first] * 1e12)
        return result
    if count < cycles:
        return result

    # Fit the decay towards the static error
    fit = measure.decay_fit(errors[FIT_FROM:])
    left = fit["ratio"] ** (count - 1 - FIT_FROM)
    window = errors[-QUIET_CYCLES:]
    drift = measure.drift_per_cycle(window)
    result.update(static_error_ps=abs(fit["final"]) * 1e12, signed_static_ps=fit["final"] * 1e12,
                  fit_amplitude_ps=fit["amplitude"] * 1e12, fit_ratio=fit["ratio"],
                  fit_residual_ps=fit["residual_rms"] * 1e12, decay_left_ps=abs(fit["amplitude"]) * left * 1e12)

    # The ratio is only resolved where the decay stands well clear of the hold's ripple
    resolved = abs(fit["amplitude"]) >= max(BETA_FLOOR, BETA_NOISE * fit["residual_rms"])
    if (resolved and left > DECAY_SEEN) or abs(drift) >= MAX_DRIFT:
        result["state"] = (f"{1 - left:.0%} of the decay seen, drift {drift * 1e12:.2f} ps a cycle")
        return result
    result["done"] = True
    result["state"] = "held"
    result["beta"] = 1.0 - fit["ratio"] if resolved else None

    # A correction of the right sign moves vctrl up when the error falls, since a higher vctrl is faster
    vctrl = measure.signal(table, "v(xip.vctrl)")
    moved = float(np.interp(launch[count - 1], table["time"], vctrl)
                  - np.interp(launch[FIT_FROM], table["time"], vctrl))
    change = fit["final"] - errors[FIT_FROM]
    result["vctrl_moved_mv"] = moved * 1e3
    result["correction_checked"] = abs(change) >= SIGN_FLOOR
    result["correction_right"] = (not result["correction_checked"]) or (moved * change < 0)

    # Judge the hold over its last cycles
    result["jitter_pp_ps"] = measure.jitter_pp(window, QUIET_CYCLES) * 1e12
    result["drift_ps_per_cycle"] = drift * 1e12
    result.update(held_figures(table, period, vdd, arrive[count - 1]))
    return result


# Cycles until a model start stays inside the lock band
def model_settle(errors_ps):
    return measure.settle_cycles(np.asarray(errors_ps, dtype=float) * 1e-12, LOCK_LIMIT, min_hold=QUIET_CYCLES)


# Line delays of the fine-lock model: the search's codes, on to a delay past the late start
class LevelProbe:
    def __init__(self, line, period):
        self.line = line
        self.period = period
        self.points = {}
        self.input_delays = []

    def delay(self, voltage):
        key = round(voltage, 5)
        if key not in self.points:
            known = [delay for delay in self.points.values() if delay is not None]
            longest = min(LINE_STALL * max(known + [self.period]), LINE_LONGEST)
            delay, input_delay = self.line.delay(voltage, 0, longest)
            self.points[key] = delay
            if delay is None:
                progress(f"vctrl {voltage:.4f} V: no tap 16 edge within {longest * 1e9:.1f} ns, line stalled")
            else:
                self.input_delays.append(input_delay)
                progress(f"vctrl {voltage:.4f} V: line delay {delay * 1e9:.4f} ns ({delay / self.period:.3f} periods)")
        return self.points[key]

    def measured(self):
        found = sorted((voltage, delay) for voltage, delay in self.points.items() if delay is not None)
        return [voltage for voltage, _ in found], [delay for _, delay in found]


# Delay row on the model's grid from measured points, log-linear between them and on the end slopes beyond
def delay_row(grid, voltages, delays):
    if len(voltages) < 3:
        raise BenchError(f"only {len(voltages)} line delays measured, the fine-lock model needs 3")
    logs = np.log(delays)
    row = []
    for voltage in grid:
        if voltage < voltages[0]:
            slope = (logs[1] - logs[0]) / (voltages[1] - voltages[0])
            value = logs[0] + slope * (voltage - voltages[0])
        elif voltage > voltages[-1]:
            slope = (logs[-1] - logs[-2]) / (voltages[-1] - voltages[-2])
            value = logs[-1] + slope * (voltage - voltages[-1])
        else:
            value = float(np.interp(voltage, voltages, logs))
        row.append(min(math.exp(value), STALLED_DELAY))
    return row


# Current drawn from vlf at one voltage while the pump idles, by operating point
def idle_leakage(control, voltage):
    control.idle(pump_en=1)
    control.hold("vforce", voltage)
    found = control.run(["op"], ["i(vsense)"])
    if "i(vsense)" not in found:
        raise BenchError(f"no leakage printed at {voltage:.4f} V with the pump idle")
    progress(f"leakage, pump idle: {found['i(vsense)'] * 1e9:.1f} nA")
    return found["i(vsense)"]


# Block runs at this corner for the fine-lock model, at one pump scale and trim 0
def characterise_fine(workdir, vdd, period):
    import blocks
    import modelfit
    import run_model

    grid = run_model.model_grid(vdd)
    sweep = run_model.sweep_grid(vdd)
    figures = {"grid": grid, "sweep": sweep}
    control = blocks.ControlDeck(workdir, "control", vdd)
    try:
        figures["levels"] = control.dac_staircase(dwell=run_model.STAIRCASE_DWELL,
                                                  resolution=run_model.STAIRCASE_RESOLUTION)
        figures["replica"] = control.replica_current(sweep, 0)
        figures["c_total"] = control.capacitance(connect=1)
        figures["c_filter"] = control.capacitance(connect=0)

        # Landing by the search rule, then slower codes until the line passes the late start
        line = blocks.LineDeck(workdir, "line", vdd)
        try:
            probe = LevelProbe(line, period)
            levels = figures["levels"]
            try:
                code = landing_code(levels, probe, period)
            except BenchError:
                # Print the line's span before the reason, so the row is listed with its figure
                found = [delay for delay in probe.points.values() if delay is not None]
                if found:
                    print(f"slowest_delay_periods = {max(found) / period:.4f}")
                    print(f"fastest_delay_periods = {min(found) / period:.4f}")
                raise
            for slower in range(code - 1, -1, -1):
                delay = probe.delay(levels[slower])
                if delay is None or delay > FIT_SPAN * period:
                    break
            voltages, delays = probe.measured()
            if max(delays) < FIT_SPAN * period:
                # The string's lowest level is still faster than the late start, so reach below it
                probe.delay(max(min(levels) - 0.1, VCTRL_FLOOR))
                voltages, delays = probe.measured()
        finally:
            line.close()
        figures["code"] = code
        figures["landing_delay"] = probe.delay(levels[code])
        figures["scale"] = code >> 2
        figures["line_points"] = (voltages, delays)
        figures["input_delay"] = float(np.median(probe.input_delays))
        row = delay_row(grid, voltages, delays)
        try:
            hold = modelfit.lock_voltage(grid, row, period)
        except modelfit.FitError as error:
            figures["hold"] = None
            figures["hold_error"] = str(error)
            return figures
        figures["hold"] = hold

        # Pump at the landing code's scale and its idle leakage, at the lock voltage
        figures["pump"] = control.pump_sweeps(sweep, [figures["scale"]])
        figures["leakage"] = idle_leakage(control, hold)
    finally:
        control.close()

    # Detector pulses at the lock voltage
    replica = float(np.interp(hold, sweep, figures["replica"]))
    detector = blocks.DetectorDeck(workdir, "detector", vdd, replica, hold, [0.0, PULSE_LAG, -PULSE_LAG])
    try:
        (up_width, down_width, offset), (_, _, late), (_, _, early) = detector.pulses(figures["scale"])
    finally:
        detector.close()
    figures["pulse_gain"] = ((late - offset) / PULSE_LAG, (offset - early) / PULSE_LAG)
    figures["pfd_reset"] = 0.5 * (up_width + down_width)
    figures["pump_offset"] = offset
    return figures


# Parameters of the fine-lock model
def fit_fine(figures, corner, vdd):
    import modelfit
    from hand_params import startup, pattern

    grid = figures["grid"]
    row = delay_row(grid, *figures["line_points"])
    scale = figures["scale"]
    hold = figures["hold"]
    up = list(np.interp(grid, figures["sweep"], figures["pump"][(scale, "up")]))
    down = list(np.interp(grid, figures["sweep"], figures["pump"][(scale, "dn")]))

    # Scale the pump's dc rows to the charge of a longer pulse at the lock voltage, as the model bench does
    dc_up, dc_down = float(np.interp(hold, grid, up)), float(np.interp(hold, grid, down))
    ratios = (figures["pulse_gain"][0] / dc_up, figures["pulse_gain"][1] / dc_down)
    for name, value in zip(("up", "dn"), ratios):
        if not 0.3 < value < 3:
            raise BenchError(f"the {name} charge of a longer pulse is {value:.2f} times the dc current")
    ratio = 0.5 * sum(ratios)
    up = [ratio * value for value in up]
    down = [ratio * value for value in down]

    leak = figures["leakage"]
    hand = startup(corner)
    if hand is None:
        raise BenchError(f"no hand-set start-up figures for corner {corner}")
    values = {
        "PARAMS_CORNER": f'"{corner}"',
        "PARAMS_SOURCE": f'"fitted by bench loop from block simulations at this corner for its fine-lock start at '
                         f'trim 0 and pump scale {scale}; the rows of other trims and scales repeat the measured '
                         'one and the coarse path is not measured (zero), because the fine-lock top has no '
                         'DAC, range detector or logic; bias start-up and reference timeout hand-set"',
        "VDD": f"{vdd}",
        "VCTRL_POINTS": f"{len(grid)}",
        "VCTRL_GRID": pattern(list(grid)),
        "LINE_DELAY": pattern([list(row)] * 8),
        "INPUT_DELAY": f"{figures['input_delay']:.6g}",
        "DAC_LEVEL": pattern(list(figures["levels"])),
        "DAC_TAU": "0", "CHARGE_TAU": "0", "CHARGE_CURRENT": "0", "CHARGE_DELAY": "0", "CHARGE_OFFSET": "0",
        "PUMP_UP": pattern([list(up)] * 4),
        "PUMP_DN": pattern([list(down)] * 4),
        "PUMP_LEAK": f"{leak:.6g}",
        "PUMP_OFFSET": f"{figures['pump_offset']:.6g}",
        "PFD_RESET": f"{figures['pfd_reset']:.6g}",
        "C_FILTER": f"{figures['c_filter']:.6g}",
        "C_VCTRL": f"{figures['c_total'] - figures['c_filter']:.6g}",
        "WINDOW_UNDER": f"{WINDOW_LOW:.6g}",
        "WINDOW_OVER": f"{WINDOW_HIGH:.6g}",
        "NEAR_STAGES": "1.0",
        "VCTRL_MIN": f"{VCTRL_FLOOR}",
        "VCTRL_MAX": f"{vdd - VCTRL_FLOOR:.6g}",
        "BIAS_STARTUP": f"{hand['bias']:.6g}",
        "REF_TIMEOUT": f"{hand['timeout']:.6g}",
    }
    current = 0.5 * (np.interp(hold, grid, up) + np.interp(hold, grid, down))
    gain = modelfit.delay_gain(grid, row, hold)
    beta = modelfit.beta(gain, float(current), figures["c_total"])
    print(f"fit_pulse_ratio = {ratio:.4f}")
    print(f"fit_pump_offset_ps = {figures['pump_offset'] / current * 1e12:.2f}")
    print(f"fit_delay_gain_ns_per_v = {gain * 1e9:.4g}")
    print(f"fit_pump_current_ua = {current * 1e6:.4g}")
    print(f"fit_capacitance_pf = {figures['c_total'] * 1e12:.4g}")
    return values, row, beta


# Fine-lock model fitted to this corner's block runs, compiled
def compile_fine(workdir, corner, vdd, figures):
    import run_model
    from hand_params import fill

    values, _, beta = fit_fine(figures, corner, vdd)
    params = Path(workdir) / f"params_fine_{corner}.svh"
    body = fill(run_model.TEMPLATE.read_text(), values)
    params.write_text(f"// ovalock fine-lock model parameters, {corner}\n"
                      "// Generated by bench/loop/run_loop.py from the block simulations of this run.\n"
                      + body.split("\n", 1)[1])
    image = Path(workdir) / "fine_lock.vvp"
    result = subprocess.run(["bash", str(ROOT / "model" / "compile.sh"), str(params), str(image),
                             str(ROOT / "model" / "fine_lock_tb.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("the fine-lock model did not compile:\n" + result.stderr + result.stdout)
    return image, beta


# One start of the fine-lock model
def fine_start(workdir, image, fref, name, start_delay, code, cycles=FINE_CYCLES):
    command = ["vvp", "-n", str(image), f"+fref={fref:.6g}", f"+start_delay={start_delay:.6g}", f"+code={code}",
               "+trim=0", f"+cycles={cycles}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    (Path(workdir) / f"fine_{name}.log").write_text(result.stdout + result.stderr)
    errors = []
    passed = False
    for line in result.stdout.splitlines():
        fields = line.split()
        if line.startswith("error_ps "):
            try:
                cycle = int(fields[1].split("=")[1])
                value = float(fields[2].split("=")[1])
            except (IndexError, ValueError):
                raise BenchError(f"garbled fine-lock model line {line!r}") from None
            if cycle != len(errors):
                raise BenchError(f"the fine-lock model skipped cycle {len(errors)}")
            errors.append(value)
        passed = passed or line.strip() == "result = pass"
    if result.returncode != 0 or not passed:
        raise BenchError(f"the fine-lock model's {name} start failed; see fine_{name}.log")
    if len(errors) < cycles:
        raise BenchError(f"the fine-lock model's {name} start printed {len(errors)} of {cycles} cycles")
    return errors


# Settling from both starts on the model fitted at this corner, and the run started in lock on transistors
def split_point(workdir, corner, vdd, period, begun):
    failures = []
    fref = 1.0 / period
    figures = characterise_fine(workdir, vdd, period)
    code = figures["code"]
    landing_delay = figures["landing_delay"]
    print(f"landing_code = {code}")
    print(f"landing_delay_periods = {landing_delay / period:.4f}")
    hold = figures["hold"]
    if hold is None:
        print(f"slowest_delay_ns = {max(figures['line_points'][1]) * 1e9:.4g}")
        raise BenchError(f"the line does not reach one period: {figures['hold_error']}")
    print(f"start_vctrl_v = {hold:.4f}")
    image, beta = compile_fine(workdir, corner, vdd, figures)
    print(f"beta_model = {beta:.4f}")

    # Both starts on the fine-lock model
    settled = {}
    for name, delay in (("landing", landing_delay), ("late", LATE_START * period)):
        try:
            errors = fine_start(workdir, image, fref, name, delay, code)
            settled[name] = model_settle(errors)
        except (BenchError, measure.MeasureError) as error:
            failures.append(f"the model's {name} start does not settle ({error})")
            continue
        print(f"model_{name}_settle_cycles = {settled[name]}")
        print(f"model_{name}_final_ps = {np.mean(errors[-QUIET_CYCLES:]):.2f}")
    if len(settled) == 2:
        print(f"settle_cycles = {max(settled.values())}")

    # Transistor run started where the measured line's delay is one period
    image = compile_logic(workdir)
    try:
        held = run_held(workdir, period, vdd, image, ["+start:loop", f"+code:{code}", "+trim:0"], hold)
    except BenchError as error:
        raise BenchError("; ".join(failures + [str(error)])) from None
    progress(f"held: {held['cycles_run']} cycles, static {held['signed_static_ps']:.1f} ps from a decay of "
             f"{held['fit_amplitude_ps']:.1f} ps by {held['fit_ratio']:.3f} a cycle, jitter "
             f"{held['jitter_pp_ps']:.1f} ps p-p, {held['seconds']:.0f} s")
    for key in ("static_error_ps", "signed_static_ps", "start_error_ps", "fit_amplitude_ps", "fit_residual_ps",
                "jitter_pp_ps",
                "drift_ps_per_cycle", "power_mw", "insertion_delay_ns", "vctrl_moved_mv"):
        print(f"{key} = {held[key]:.4g}")
    print(f"held_cycles = {held['cycles_run']}")
    print(f"locked_spacing_ps = {held['spacing_error_ps']:.4g}")
    print(f"spacing_pair = {held['spacing_pair']}")
    if held["beta"] is None:
        progress(f"beta not resolved on transistors: a decay of {held['fit_amplitude_ps']:.1f} ps against "
                 f"{held['fit_residual_ps']:.2f} ps rms of ripple")
    else:
        print(f"beta_transistor = {held['beta']:.4f}")
    if not held["correction_right"]:
        failures.append(f"vctrl moved {held['vctrl_moved_mv']:.1f} mV the wrong way for the correction")
    if failures:
        raise BenchError("; ".join(failures))


# Cold start from reset with the capacitor empty
def cold_start(workdir, period, vdd, image, begun):
    reset_release = RESET_RELEASE
    result = run_start("cold", workdir, period, vdd, image, ["+start:cold"], 0.0, preamble=0, limit=COLD_CYCLES,
                       settle_limit=None)
    table = measure.read_wrdata(workdir / "loop_cold.txt")
    final = {name: measure.signal(table, f"v(b_{name})")[-1] > vdd / 2 for name in
             [f"code{bit}" for bit in range(4)] + [f"trim{bit}" for bit in range(3)]}
    code = sum(int(final[f"code{bit}"]) << bit for bit in range(4))
    trim = sum(int(final[f"trim{bit}"]) << bit for bit in range(3))
    lock_time = result["fine_start"] + result["settle_cycles"] * period
    print(f"cold_fine_start_cycles = {(result['fine_start'] - reset_release) / period:.1f}")
    print(f"cold_lock_cycles = {(lock_time - reset_release) / period:.1f}")
    print(f"cold_final_code = {code}")
    print(f"cold_final_trim = {trim}")
    print(f"cold_static_error_ps = {result['static_error_ps']:.4g}")


def main(begun):
    parser = argparse.ArgumentParser(description="ovalock closed-loop bench")
    parser.add_argument("--full", action="store_true",
                        help="settle both starts on transistors in place of the model")
    parser.add_argument("--cold-start", action="store_true")
    parser.add_argument("--coarse-only", action="store_true", help="stop after finding the landing code")
    parser.add_argument("--fref", type=float, help="reference frequency where SIGNOFF_FREF is not set")
    parser.add_argument("--only", choices=("landing", "late"), help="run one start alone while designing")
    arguments = parser.parse_args()

    workdir = Path(need_env("SIGNOFF_DIR"))
    vdd = float(need_env("SIGNOFF_VDD"))
    fref = float(os.environ.get("SIGNOFF_FREF") or arguments.fref or need_env("SIGNOFF_FREF"))
    period = 1.0 / fref
    corner = need_env("SIGNOFF_CORNER")
    progress(f"corner {corner}, {fref / 1e6:.0f} MHz, vdd {vdd} V")

    if arguments.cold_start:
        cold_start(workdir, period, vdd, compile_logic(workdir), begun)
    elif arguments.full or arguments.coarse_only:
        full_settling(workdir, vdd, period, arguments)
    else:
        split_point(workdir, corner, vdd, period, begun)
    print(f"run_seconds = {time.monotonic() - begun:.0f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


# Both starts settled on transistors
def full_settling(workdir, vdd, period, arguments):
    failures = []
    probe = LineProbe(workdir, vdd, period)
    try:
        levels = probe.dac_levels()
        code = landing_code(levels, probe, period)
        landing_delay = probe.delay(levels[code])
        progress(f"landing code {code} at {levels[code]:.4f} V ({landing_delay * 1e9:.3f} ns)")
        print(f"landing_code = {code}")
        print(f"landing_delay_periods = {landing_delay / period:.4f}")
        starts = [("landing", levels[code])]
        try:
            late_voltage = voltage_for_delay(levels, probe, LATE_START * period)
            progress(f"{LATE_START} periods at {late_voltage:.4f} V")
            starts.append(("late", late_voltage))
        except BenchError as error:
            failures.append(f"no late start: {error}")
    finally:
        probe.close()
    if arguments.coarse_only:
        if failures:
            raise BenchError("; ".join(failures))
        return

    image = compile_logic(workdir)
    if arguments.only:
        starts = [start for start in starts if start[0] == arguments.only]
    plusargs = ["+start:loop", f"+code:{code}", "+trim:0"]

    # Run the starts at once, one ngspice process each
    results = {}
    with ThreadPoolExecutor(len(starts)) as pool:
        futures = {name: pool.submit(run_start, name, workdir, period, vdd, image, plusargs, voltage)
                   for name, voltage in starts}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, measure.MeasureError) as error:
                failures.append(f"{name}: {error}")
    keys = ("settle_cycles", "static_error_ps", "jitter_pp_ps", "drift_ps_per_cycle", "power_mw",
            "spacing_error_ps", "insertion_delay_ns")
    for name in results:
        figures = results[name]
        progress(f"{name}: settled in {figures['settle_cycles']} cycles, quiet from cycle {figures['quiet_from']}, "
                 f"static {figures['static_error_ps']:.1f} ps, jitter {figures['jitter_pp_ps']:.1f} ps p-p, "
                 f"drift {figures['drift_ps_per_cycle']:.2f} ps a cycle, {figures['seconds']:.0f} s")
        for key in keys:
            print(f"{name}_{key} = {figures[key]:.4g}")
        print(f"{name}_quiet_from = {figures['quiet_from']}")
        print(f"{name}_spacing_pair = {figures['spacing_pair']}")
        if figures["shrink_per_cycle"] is None:
            progress(f"{name}: too few cycles away from the final error for a shrink per cycle")
        else:
            print(f"{name}_shrink_per_cycle = {figures['shrink_per_cycle']:.4g}")
    if failures:
        raise BenchError("; ".join(failures))

    # Worse of the two starts, both settled with a quiet hold
    for key in ("settle_cycles", "static_error_ps", "jitter_pp_ps", "power_mw", "insertion_delay_ns"):
        print(f"{key} = {max(results[name][key] for name in results):.4g}")
    print(f"drift_ps_per_cycle = {max(abs(results[name]['drift_ps_per_cycle']) for name in results):.4g}")
    print(f"locked_spacing_ps = {max(results[name]['spacing_error_ps'] for name in results):.4g}")
    if len(results) == 2:
        spread = abs(results["landing"]["static_error_ps"] - results["late"]["static_error_ps"])
        print(f"start_spread_ps = {spread:.4g}")


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main(started)
    except (BenchError, ValueError) as error:
        # A fit or measurement that fails is a ValueError. Print the run time first, so the reason stays the
        # log's last line
        print(f"run_seconds = {time.monotonic() - started:.0f}", flush=True)
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
        print(f"loop: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
