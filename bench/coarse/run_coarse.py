#!/usr/bin/env python3
"""Coarse path bench"""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT / "bench" / "coarse"))

import measure  # noqa: E402
import verdicts  # noqa: E402
from spicebench import (SOLVER, BenchError, Ngspice, connect, cpu_minutes, edge_times, header_lines,  # noqa: E402
                        need_env, port_lists, reporter)

CODES = verdicts.CODES
TRIM_FULL = 7
TAPS = 18
PHASE_LOAD = "20f"
EDGE = 100e-12
LOGIC_EDGE = 50e-12
PROBE_START = 0.3e-9
PROBE_WIDTH = 2e-9
PROBE_TAIL = 0.3e-9
PROBE_CHECK = 0.5e-9
LONGEST_RUN = 80e-9
DELAY_STEP = 25e-12
RATIO_STEP = 50e-12
SETTLE_DWELL = 4e-9
SETTLE_STEP = RATIO_STEP
SETTLE_TOLERANCE = 5e-3
VERDICT_STEPS = 70
CODE_PERIODS = 2
REFINE_PERIODS = 3
REFINE_STEPS = 1
REFINE_TRIMS = 4

# Only the lower edge is refined. Its guard band is under a stage, while a trim read at the upper edge fell on
# or past the next slower code at every frequency at tt.
REFINED = ("low",)

# clk_q rises 0.6 ns after the reference's falling edge at ss_hot, and the register outputs settle 0.8 ns later.
# The code steps, with the detector's clear, 0.2 ns after that clk_q edge, as they would from the logic's flops.
CAPTURE_WAIT = 1.4e-9
REGISTER_WAIT = 0.8e-9
STEP_DELAY = 0.8e-9

# The verdict run drives vctrl from the string's own levels, so a step settles within its edge. Flights count
# from this long after the edge, which lets the line's bias follow. A read whose vctrl still moves by more than
# the settling tolerance after that is not judged.
LINE_SETTLE = 0.5e-9

# The divider is held in reset between captures from this share of a period after the capture, once clk_q has
# risen at every corner, and released a quarter period ahead of the falling edge that starts its count.
RESET_START = 0.4
RESET_LEAD = 1.25
RESET_WIDTH = 0.25

# Device bypass stays off. It saved a third of the time, but with it the line ran fast at some codes at ff_cold
# in a sweep of all codes, even with each operating point solved without bypass first.
BYPASS = "bypass=0"

# Bench nets that the blocks' ports connect to; a port missing here fails the bench
NETS = {
    "clock_input": {"ref": "ref", "rst_n": "rst_n", "line_gate": "0", "ref_line": "ref_line", "clk_q": "clk_q",
                    "ref_ok": "ref_ok"},
    "bias_reference": {"nbias": "nbias", "pbias": "pbias", "ibias_line": "ibias_line"},
    "coarse_dac": {"code3": "code3", "code2": "code2", "code1": "code1", "code0": "code0", "on": "vdd",
                   "drive": "vdd", "charge": "0", "vctrl": "vctrl", "vlf": "vlf", "nbias": "nbias",
                   "pbias": "pbias"},
    "loop_filter": {"vlf": "vlf", "vctrl": "vctrl", "connect": "0"},
    "delay_line": {"in": "ref_line", "vctrl": "vctrl", "ibias_line": "ibias_line", "trim2": "trim2",
                   "trim1": "trim1", "trim0": "trim0", "icp_ref": "icp_ref"},
    "range_detector": {"clear": "clear", "clk_q": "clk_q", "under": "under", "over": "over", "near": "near",
                       "valid": "valid"},
}
for tap in range(TAPS):
    NETS["delay_line"][f"tap{tap}"] = f"tap{tap}"
    NETS["range_detector"][f"sense{tap}"] = f"sense{tap}"
for cell in NETS:
    NETS[cell].update({"vdd": "vdd", "vss": "0"})

CODE_PINS = [f"code{index}" for index in range(4)]
TRIM_PINS = [f"trim{index}" for index in range(3)]
LINE_SAVED = ["tap0", "tap16", "vctrl"]
DETECTOR_SAVED = ["clk_q", "under", "over", "near", "valid", "tap4", "tap8", "tap12"]

# Taps along which an edge is followed in the verdict run; each hop is well under a period at every code
CHAIN = ["tap0", "tap4", "tap8", "tap12", "tap16"]

progress = reporter("coarse")


def bit(value, index):
    return (value >> index) & 1


def instance(name, cell, ports, **moved):
    return connect(name, cell, ports, {**NETS.get(cell, {}), **moved})


# Gate load on one sense
def sense_load(tap, detector):
    """Every sense carries a PFD input pair and a 1/2 inverter in the IP, counting the detector's own gates"""
    if not detector:
        widths = (2, 3)
    elif tap in (0, 16):
        widths = (1, 1)
    else:
        widths = (1.58, 2.58)
    lines = []
    for kind, width, rail in (("n", widths[0], "0"), ("p", widths[1], "vdd")):
        area = width * 0.29
        perimeter = 2 * width + 0.58
        lines.append(f"xsense_{kind}{tap} {rail} sense{tap} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 w={width} "
                     f"l=0.15 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


# Deck of the coarse path
def coarse_deck(path, ports, detector):
    """With the detector the line takes its input from the clock input, as in the IP; without it the
    reference reaches the line through two kit inverters, since only the delay from tap 0 is measured"""
    lines = ["* ovalock coarse path"] + header_lines()
    lines += [
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "",
        "* reference with real edges through 50 ohm",
        "vref refsrc 0 " + (f"pulse({{vdd}} {{vdd}} 1n {EDGE} {EDGE} 1n 2n)" if detector else "pwl(0 {vdd} 1 {vdd})"),
        "rref refsrc ref 50",
        "",
        "* logic inputs through kit buffers",
    ]
    for name in (TRIM_PINS[::-1] + ["rst_n", "clear"] if detector else CODE_PINS[::-1] + TRIM_PINS[::-1]):
        lines.append(f"v{name} {name}_src 0 pwl(0 0 1 0)")
        lines.append(f"xdrive_{name} {name}_src 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_2")
    lines += ["", "* coarse path blocks"]
    if detector:
        lines += [instance("xclock", "clock_input", ports)]
    else:
        lines += ["xref_a ref 0 0 vddb vddb ref_b sky130_fd_sc_hd__inv_2",
                  "xref_b ref_b 0 0 vddb vddb ref_line sky130_fd_sc_hd__inv_2"]
    lines += [instance("xbias", "bias_reference", ports)]
    if not detector:
        lines += [instance("xdac", "coarse_dac", ports)]
    lines += [
        instance("xfilter", "loop_filter", ports),
        instance("xline", "delay_line", ports),
    ]
    if detector:
        lines += [
            instance("xrange", "range_detector", ports),
            "",
            "* vctrl stepped through the DAC's levels",
            "* A third of the deck's devices are the DAC's, and they would be evaluated at every step with the",
            "* string static, so the verdict run takes the levels from the DAC's own DC solution instead.",
            "vvctrl vctrl 0 pwl(0 0 1 0)",
        ]
    lines += ["", "* a buffer on every tap, each sense loaded as in the IP"]
    for tap in range(TAPS):
        invert = "vdd" if tap % 2 else "0"
        lines += [f"xbuf{tap} tap{tap} ph{tap} sense{tap} {invert} vdd 0 phase_buffer",
                  f"cload{tap} ph{tap} 0 {PHASE_LOAD}"]
        lines += sense_load(tap, detector)
    saved = LINE_SAVED + (DETECTOR_SAVED if detector else CODE_PINS)
    lines += [
        "",
        "* held loop capacitor",
        "* The capacitor keeps its charge through the search. Its node has no DC path with S_lf open, so the",
        "* operating point would otherwise give it any voltage, even one past the rails that opens S_lf.",
        "vhold vlf_hold 0 {vdd/2}",
        "rhold vlf_hold vlf 100meg",
        "",
        "* pump input stand-in on the line's current copy",
        "xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* top-level wire estimates",
        "cw_vctrl vctrl 0 10f",
        "cw_vlf vlf 0 5f",
        "cw_icp_ref icp_ref 0 3f",
    ]
    lines += [f"cw_sense{tap} sense{tap} 0 3f" for tap in range(18)]
    lines += [
        "",
        ".save " + " ".join(f"v({net})" for net in saved),
        f".options method=trap {SOLVER} {BYPASS}",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return saved


# Deck of the DAC alone, for its levels at DC
def level_deck(path, ports):
    """The string's levels do not depend on the code, since nothing draws DC current from vctrl"""
    lines = ["* ovalock coarse DAC levels"] + header_lines()
    lines += [
        "",
        "vsupply vdd 0 {vdd}",
        instance("xbias", "bias_reference", ports),
        instance("xdac", "coarse_dac", ports, **{pin: "0" for pin in CODE_PINS}),
        "vhold vlf_hold 0 {vdd/2}",
        "rhold vlf_hold vlf 100meg",
        "cw_vctrl vctrl 0 10f",
        "",
        f".options {SOLVER}",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# String levels of every code from one operating point
def read_levels(spice, vdd):
    names = [f"v(xdac.level{code:02d})" for code in range(CODES)]
    spice.command("op")
    values = spice.values(names)
    return verdicts.check_levels([values[name] for name in names], vdd)


def dac_levels(workdir, ports, vdd):
    deck = workdir / "levels.sp"
    level_deck(deck, ports)
    spice = Ngspice(deck, workdir, workdir / "levels.log")
    try:
        levels = read_levels(spice, vdd)
    finally:
        spice.close()
    progress("DAC levels at DC from code 0: " + ", ".join(f"{level:.4f}" for level in levels) + " V")
    return levels


# Level of one source, built forward in time
class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]
        self.changed = True

    def move(self, when, level, edge=LOGIC_EDGE):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if when <= last_time:
            raise BenchError(f"source change at {when:.4e} s does not follow the last at {last_time:.4e} s")
        self.points += [(when, last_level), (when + edge, level)]
        self.changed = True


# One ngspice process for every transient of the run
class CoarsePath:
    def __init__(self, workdir, vdd, detector):
        self.workdir = workdir
        self.vdd = vdd
        self.half = vdd / 2
        ports = port_lists(need_env("SIGNOFF_NETLIST"))
        self.levels = dac_levels(workdir, ports, vdd) if detector else None
        deck = workdir / "coarse.sp"
        self.saved = coarse_deck(deck, ports, detector)
        self.spice = Ngspice(deck, workdir, workdir / "coarse.log")
        self.data = workdir / "coarse.txt"
        for command in ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]:
            self.spice.command(command)
        self.spice.sync()
        self.runs = 0
        self.waves = {}

    def reset_waves(self, names, levels):
        self.waves = {name: Wave(level) for name, level in zip(names, levels)}

    def set_code(self, code, trim, when):
        for index, pin in enumerate(CODE_PINS):
            self.waves[pin].move(when, self.vdd * bit(code, index))
        for index, pin in enumerate(TRIM_PINS):
            self.waves[pin].move(when, self.vdd * bit(trim, index))

    def apply(self):
        for name, wave in self.waves.items():
            if wave.changed:
                values = " ".join(f"{value:.9g}" for point in wave.points for value in point)
                self.spice.command(f"alter @v{name}[pwl] = [ {values} ]")
                wave.changed = False

    def set_clock(self, first_fall, period):
        """Reference high from the start, falling first at first_fall and then once a period"""
        self.spice.command(f"alter @vref[pulse] = [ {self.vdd} 0 {first_fall} {EDGE} {EDGE} "
                           f"{period / 2 - EDGE} {period} ]")

    def start(self, stop, step, longest):
        """A transient from the operating point that pauses at stop, so that resume can extend it"""
        self.apply()
        self.spice.command("destroy all")
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {stop}")
        self.spice.command(f"tran {step} {longest} 0 {step}")
        self.runs += 1
        return self.table()

    def resume(self, stop):
        self.apply()
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {stop}")
        self.spice.command("resume")
        return self.table()

    def table(self):
        self.spice.sync()
        if self.data.exists():
            self.data.unlink()
        self.spice.command(f"wrdata {self.data.name} " + " ".join(f"v({net})" for net in self.saved))
        self.spice.sync()
        return measure.read_wrdata(self.data)

    def close(self):
        # log the solver's statistics
        self.spice.command("rusage all")
        self.spice.sync()
        self.spice.close()


def last_time(table):
    return float(table["time"][-1])


# Line delay of a probe pulse launched at launch into an empty line
def probe_delay_after(table, half, launch):
    edges = [edge_times(table, f"v({net})", half, edge, after=launch)
             for net in ("tap0", "tap16") for edge in ("rise", "fall")]
    tap0_rise, tap0_fall, tap16_rise, tap16_fall = edges
    if len(tap16_rise) == 0 or len(tap16_fall) == 0:
        return None, None
    delay = verdicts.first_delay(tap0_rise, tap0_fall, tap16_rise, tap16_fall)
    return delay, max(tap16_rise[0], tap16_fall[0])


# Probe pulse down the empty line, run until tap 16 has passed both edges
def probe(path, launch, guess, expected, table=None, step=None, longest=None):
    """A low pulse, four stages wide so that slow edges keep their full swing

    Without a table the transient starts here from the operating point; otherwise the running one resumes.
    Returns the delay, the time at which the line is empty again and the last table.
    """
    width = max(PROBE_WIDTH, guess / 4)
    reference = path.waves["ref"]
    reference.move(launch, 0, EDGE)
    reference.move(launch + width, path.vdd, EDGE)
    check = launch + width + 1.1 * expected + PROBE_TAIL
    if table is None:
        table = path.start(check, step, longest or launch + width + LONGEST_RUN)
    else:
        table = path.resume(check)
    while True:
        delay, arrival = probe_delay_after(table, path.half, launch)
        if delay is not None:
            return delay, max(last_time(table), arrival + PROBE_TAIL), table
        if last_time(table) > launch + LONGEST_RUN:
            raise BenchError(f"tap 16 did not pass both edges of the probe launched at {launch * 1e9:.2f} ns "
                             f"within {LONGEST_RUN * 1e9:.0f} ns")
        table = path.resume(last_time(table) + PROBE_CHECK)


# Delay at one code and trim from the operating point, with the fine step
def span_probe(path, code, trim, guess, expected):
    path.reset_waves(["ref"] + CODE_PINS + TRIM_PINS,
                     [path.vdd] + [path.vdd * bit(code, index) for index in range(4)] +
                     [path.vdd * bit(trim, index) for index in range(3)])
    delay, _, _ = probe(path, PROBE_START, guess, expected, step=DELAY_STEP)
    return delay


# Delay at every code and the settling of every one-code step in one transient
def sweep(path):
    """Down from code 15, a probe at each code once vctrl has had its settling dwell, then back up to code 15
    with the line idle. Each step is timed from the first code pin that moves."""
    top = CODES - 1
    path.reset_waves(["ref"] + CODE_PINS + TRIM_PINS,
                     [path.vdd] + [path.vdd * bit(top, index) for index in range(4)] + [0, 0, 0])
    delays = [None] * CODES
    steps = []

    # probe each code on the way down
    longest = CODES * (2 * SETTLE_DWELL + LONGEST_RUN)
    delays[top], empty, table = probe(path, PROBE_START, 3e-9, 1e-9, step=RATIO_STEP, longest=longest)
    progress(f"code {top:2d}, trim 0: line delay {delays[top] * 1e9:.3f} ns")
    for code in range(top - 1, -1, -1):
        change = empty + LOGIC_EDGE
        path.set_code(code, 0, change)
        steps.append((code + 1, code, change))
        delays[code], empty, table = probe(path, change + SETTLE_DWELL, delays[code + 1], delays[code + 1], table)
        progress(f"code {code:2d}, trim 0: line delay {delays[code] * 1e9:.3f} ns")

    # step back up with the line idle
    change = empty + LOGIC_EDGE
    for code in range(1, CODES):
        path.set_code(code, 0, change)
        steps.append((code - 1, code, change))
        change += SETTLE_DWELL
    table = path.resume(change)

    # time every step
    time_axis = table["time"]
    vctrl = measure.signal(table, "v(vctrl)")
    settles = {}
    for before, after, begin in steps:
        end = begin + SETTLE_DWELL
        moves = []
        for index in range(4):
            if bit(before, index) == bit(after, index):
                continue
            edges = edge_times(table, f"v(code{index})", path.half, "rise" if bit(after, index) else "fall",
                               after=begin)
            edges = edges[edges < end]
            if len(edges) != 1:
                raise BenchError(f"code pin {index} makes {len(edges)} edges in the step to code {after}")
            moves.append(edges[0])
        start = min(moves)
        settle = verdicts.settle_time(time_axis, vctrl, start, end - 0.1e-9, SETTLE_TOLERANCE)
        progress(f"step {before:2d} to {after:2d}: vctrl settles in {settle * 1e9:.2f} ns")
        settles[(before, after)] = settle
    return delays, verdicts.slowest_settle(settles)


# Span, steps, trim and settling at one corner
def corner_figures(path):
    delays, (settle, step) = sweep(path)
    span = {}
    trimmed = {}

    # Probe both ends from their operating points at the finer step, because the sweep's 50 ps step reads a short
    # delay a few percent long and the trim's ratio would take that error at one end only
    for code in (CODES - 1, 0):
        span[code] = span_probe(path, code, 0, delays[code], delays[code])
        trimmed[code] = span_probe(path, code, TRIM_FULL, 3 * delays[code], 1.3 * delays[code])
        progress(f"code {code:2d}: line delay {span[code] * 1e9:.3f} ns at trim 0, "
                 f"{trimmed[code] * 1e9:.3f} ns at trim {TRIM_FULL}")
    largest, largest_code = verdicts.largest_step(delays)
    smallest, smallest_code = verdicts.smallest_step(delays)

    print(f"delay_top_ns = {span[CODES - 1] * 1e9:.4g}")
    print(f"delay_bottom_ns = {span[0] * 1e9:.4g}")
    for code in range(CODES):
        print(f"delay_code{code:02d}_ns = {delays[code] * 1e9:.4g}")
    print(f"step_ratio_max = {largest:.4g}")
    print(f"step_ratio_max_code = {largest_code}")
    print(f"step_ratio_min = {smallest:.4g}")
    print(f"trim_ratio_top = {trimmed[CODES - 1] / span[CODES - 1]:.4g}")
    print(f"trim_ratio_bottom = {trimmed[0] / span[0]:.4g}")
    print(f"dac_settle_ns = {settle * 1e9:.4g}")
    print(f"dac_settle_from_code = {step[0]}")
    print(f"dac_settle_to_code = {step[1]}")


# Stepped verdict run at one frequency
class VerdictRun:
    """One transient from the operating point at code 15. The reference runs throughout. Each read holds its
    code and trim for a whole number of periods and ends with one clk_q edge on a falling edge of the
    reference, placed by releasing the divider ahead of the edge before it. vctrl then steps to the next code's
    level, with the detector's clear, as the logic would step the code on that clk_q edge."""

    def __init__(self, path, fref):
        self.path = path
        self.period = 1.0 / fref
        self.reads = []
        vdd = path.vdd
        path.reset_waves(["vctrl"] + TRIM_PINS + ["rst_n", "clear"], [path.levels[CODES - 1], 0, 0, 0, 0, 0])
        path.set_clock(PROBE_START, self.period)
        path.waves["clear"].move(PROBE_START / 2, vdd)
        path.waves["clear"].move(PROBE_START / 2 + self.period, 0)
        self.table = None
        self.capture = PROBE_START

    def plan(self, code, trim, periods):
        """Add a read; the line starts empty for the first, which runs from the first falling edge"""
        waves = self.path.waves
        vdd = self.path.vdd
        capture = self.capture + periods * self.period
        release = capture - RESET_LEAD * self.period
        if self.reads:
            change = max(self.capture + STEP_DELAY, last_time(self.table) + LOGIC_EDGE if self.table else 0)
            reset = max(self.capture + RESET_START * self.period, change)
            if release - reset < RESET_WIDTH * self.period:
                raise BenchError(f"a read of {periods} periods leaves the divider no reset before its release "
                                 f"at {release * 1e9:.3f} ns")
            settled = change + EDGE + LINE_SETTLE
            waves["vctrl"].move(change, self.path.levels[code], EDGE)
            for index, pin in enumerate(TRIM_PINS):
                waves[pin].move(change, vdd * bit(trim, index))
            waves["clear"].move(change, vdd)
            waves["clear"].move(change + self.period, 0)
            waves["rst_n"].move(reset, 0)
            self.reads[-1]["end"] = change
        else:
            if code != CODES - 1 or trim != 0:
                raise BenchError("the first read is at code 15, trim 0, where the operating point is solved")
            settled = 0.0
        waves["rst_n"].move(release, vdd)
        self.reads.append({"code": code, "trim": trim, "capture": capture, "settled": settled, "end": None,
                           "previous": self.capture})
        self.capture = capture

    def run(self):
        """Run to the registers' outputs of the last read planned"""
        stop = self.capture + CAPTURE_WAIT
        if self.table is None:
            longest = stop + len(REFINED) * REFINE_STEPS * (REFINE_PERIODS + 1) * self.period + LONGEST_RUN
            self.table = self.path.start(stop, self.period / VERDICT_STEPS, longest)
        else:
            self.table = self.path.resume(stop)
        if last_time(self.table) < stop:
            raise BenchError(f"the transient ended at {last_time(self.table) * 1e9:.2f} ns, before "
                             f"{stop * 1e9:.2f} ns")

    def point(self, read):
        """Registered verdict and line delay in periods of one read; returns (label, periods, verdict, near,
        reason), with the verdict unread and a reason where either cannot be read"""
        table, half, period = self.table, self.path.half, self.period
        label = f"{read['code']}/{read['trim']}"
        capture = read["capture"]
        end = read["end"] if read["end"] is not None else last_time(table)

        # vctrl held from the settling allowance to the capture
        drift = self.drift(read)
        if drift > SETTLE_TOLERANCE:
            return label, None, "unread", False, (f"vctrl still moves by {drift * 1e3:.1f} mV after the settling "
                                                  "allowance")

        # line delay from flights within the settled dwell
        chains = [[edge_times(table, f"v({net})", half, edge) for net in CHAIN] for edge in ("rise", "fall")]
        try:
            delay, bound = verdicts.dwell_delay(*chains, read["settled"], end, period)
        except verdicts.VerdictError as error:
            return label, None, "unread", False, f"line delay not measured: {error}"
        if delay is not None:
            periods = delay / period
        elif bound is not None:
            periods = verdicts.AtLeast(bound / period)
        else:
            return label, None, "unread", False, "no flight was launched within the settled dwell"

        # one clk_q edge after this capture's falling edge, and before the code steps
        clocks = edge_times(table, "v(clk_q)", half, "rise", after=read["previous"] + CAPTURE_WAIT - REGISTER_WAIT)
        clocks = clocks[clocks <= capture + CAPTURE_WAIT - REGISTER_WAIT]
        latest = min(capture + STEP_DELAY, end)
        if len(clocks) != 1 or not capture < clocks[0] < latest:
            listed = ", ".join(f"{edge * 1e9:.3f}" for edge in clocks) or "none"
            return label, periods, "unread", False, (f"clk_q rose at {listed} ns, expected once between "
                                                     f"{capture * 1e9:.3f} and {latest * 1e9:.3f} ns")

        # registered outputs once settled
        sample = capture + CAPTURE_WAIT
        levels = {net: float(np.interp(sample, table["time"], measure.signal(table, f"v({net})")))
                  for net in ("under", "over", "valid", "near")}
        try:
            verdict = verdicts.read_verdict(levels["under"], levels["over"], levels["valid"], half)
        except verdicts.VerdictError as error:
            return label, periods, "unread", False, str(error)
        return label, periods, verdict, levels["near"] > half, None

    def report(self, read):
        label, periods, verdict, near, reason = self.point(read)
        if periods is None:
            shown = "no line delay"
        elif isinstance(periods, verdicts.AtLeast):
            shown = f"over {periods:.3f} periods"
        else:
            shown = f"{periods:.3f} periods"
        code, trim = label.split("/")
        level = float(np.interp(read["capture"], self.table["time"], measure.signal(self.table, "v(vctrl)")))
        progress(f"code {int(code):2d}, trim {trim}: {verdict}{' near' if near else ''}, {shown}, "
                 f"vctrl {level:.4f} V" + (f" ({reason})" if reason else ""))
        return label, periods, verdict

    def drift(self, read):
        """Largest move of vctrl from the settling allowance to the capture"""
        vctrl = measure.signal(self.table, "v(vctrl)")
        time_axis = self.table["time"]
        inside = (time_axis >= read["settled"]) & (time_axis <= read["capture"])
        if not np.any(inside):
            return 0.0
        final = float(np.interp(read["capture"], time_axis, vctrl))
        return float(np.max(np.abs(vctrl[inside] - final)))


# Trim search across one edge of the window, in the running transient
def refine_edge(run, code, below):
    """Binary search of the trim at a code whose trim 0 reads below; returns the points it adds

    Trim 4 already lengthens the line by more than a code step at every corner, so the search stays below it.
    """
    added = []
    low, high = 0, REFINE_TRIMS
    for _ in range(REFINE_STEPS):
        trim = (low + high) // 2
        run.plan(code, trim, REFINE_PERIODS)
        run.run()
        point = run.report(run.reads[-1])
        added.append(point)
        if point[2] == below:
            low = trim
        else:
            high = trim
    return added


# Verdict of every code at one frequency
def frequency_figures(path, fref):
    run = VerdictRun(path, fref)
    for code in range(CODES - 1, -1, -1):
        run.plan(code, 0, CODE_PERIODS)
    run.run()
    points = [run.report(read) for read in run.reads]

    # refine the lower edge from the code next to it on the faster side
    low, high = verdicts.window_edges(points)
    if low is None and high is None:
        progress(f"no code reads in within {verdicts.WINDOW[0]} to {verdicts.WINDOW[1]} periods at "
                 f"{fref / 1e6:.0f} MHz, so neither window edge can be located")
    readings = {label: verdict for label, _, verdict in points}
    for name, edge, below in (("low", low, "under"), ("high", high, "in")):
        if edge is None or name not in REFINED:
            continue
        if readings[edge.faster_label] == below:
            points += refine_edge(run, int(edge.faster_label.split("/")[0]), below)
        else:
            progress(f"window {name} edge not refined: {edge.faster_label} reads "
                     f"{readings[edge.faster_label]}, not {below}")
    low, high = verdicts.window_edges(points)
    largest = max(run.drift(read) for read in run.reads)
    progress(f"vctrl moves at most {largest * 1e3:.1f} mV in a read after its settling allowance")

    wrong = verdicts.misclassified(points, verdicts.edge_middle(low), verdicts.edge_middle(high))
    for label, reason in wrong:
        progress(f"misclassified code/trim {label}: {reason}")
    for name, edge in (("low", low), ("high", high)):
        if edge is None:
            progress(f"window {name} edge: no code lies beyond it at {fref / 1e6:.0f} MHz")
            continue
        progress(f"window {name} edge between {edge.faster:.3f} ({edge.faster_label}) and "
                 f"{edge.slower:.3f} periods ({edge.slower_label})")
        print(f"window_{name}_periods = {verdicts.edge_middle(edge):.4g}")
        print(f"window_{name}_spread_periods = {edge.slower - edge.faster:.4g}")
    for verdict in verdicts.VERDICTS:
        count = sum(1 for label, _, reading in points if reading == verdict and label.endswith("/0"))
        print(f"codes_{verdict} = {count}")
    print(f"misclassified = {len(wrong)}")


def main(begun):
    workdir = Path(need_env("SIGNOFF_DIR"))
    vdd = float(need_env("SIGNOFF_VDD"))
    corner = need_env("SIGNOFF_CORNER")
    fref = os.environ.get("SIGNOFF_FREF")
    progress(f"corner {corner}, vdd {vdd} V, " + (f"{float(fref) / 1e6:.0f} MHz" if fref else "no reference"))

    path = CoarsePath(workdir, vdd, detector=bool(fref))
    try:
        if fref:
            frequency_figures(path, float(fref))
        else:
            corner_figures(path)
    finally:
        path.close()
    progress(f"{path.runs} transients")
    print(f"run_seconds = {time.monotonic() - begun:.0f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main(started)
    except (BenchError, measure.MeasureError, verdicts.VerdictError) as error:
        print(f"run_seconds = {time.monotonic() - started:.0f}", flush=True)
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
        print(f"coarse: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
