#!/usr/bin/env python3
"""Random-jitter bench"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT / "bench" / "loop"))
sys.path.insert(0, str(ROOT / "bench" / "coarse"))
sys.path.insert(0, str(ROOT / "scripts"))

import estimate  # noqa: E402
import measure  # noqa: E402
import run_coarse  # noqa: E402
import run_loop  # noqa: E402
from estimate import EstimateError  # noqa: E402
from spicebench import BenchError, Ngspice, cpu_minutes, header_lines, need_env, port_lists, reporter  # noqa: E402

FREF = 4e8
STAGES = 16
REFERENCE_STAGE = 8
PHASE_LOAD = "20f"
KICK_CHARGE = 1e-15
KICK_WIDTH = 3e-12
KICK_EDGE = 1e-12
VERNIER_POINTS = 5
VERNIER_SPAN = 0.8
# The kicks run on in the probe transient, where the base cycle is the locked wave of the search and the cycle
# after it has already begun, so the kicks start one cycle later.
BASE_CYCLE = 2
FIRST_KICK_CYCLE = 4
PROBE_CYCLES = 4
PROBE_FIRST = 0.5
PROBE_MARGIN = 0.02
PROBE_STEP = 0.05
SESSION_CYCLES = 48
SETTLE_CYCLES = 0.5
SETTLE_PER_VOLT = 1.0
SETTLE_LIMIT = 1.0
# The kicks are read against the locked wave, so the waves after the lock probe are measured until the delay
# steps by less than STEADY_STEP. After the lock probe's step of 88 mV at ff_cold the next wave was still 3.7 ps
# shorter on average along the chain.
STEADY_STEP = 0.2e-12
STEADY_WAVES = 6
# A 100th of the period moved the kick sensitivities at tap 8 by 5 to 7% from a 200th and the tt estimate by
# 0.05 ps rms, for about a minute less a corner.
STEPS_PER_CYCLE = 100
KICK_SPACING = 3
GSHUNT = 1e-10
GMIN_FACTOR = 2
GAIN_STEP = 0.05
GAIN_SPAN = 0.1
GAIN_CLEAR = 0.01
LOCK_TOLERANCE = 0.005
BRACKET_STEP = 0.1
LOCK_STEPS = 8
NOISE_SWEEP = "dec 4 1e4 3e9"
NOISE_SHARE = 0.35
WHITE_FROM = 1e9
CAPACITANCE_AT = 1e6
OPEN = "1e15"
LOOP_HOLD = "1e12"
SHORT = "1"

# Input path: each node, the node that drives it, and its edge in the wave that becomes tap 16's rising edge
INPUT_PATH = [
    ("xclock.ref_a", "ref", "fall"),
    ("xclock.ref_b", "xclock.ref_a", "rise"),
    ("xclock.ref_n", "xclock.ref_b", "fall"),
    ("ref_line", "xclock.ref_n", "rise"),
    ("xline.pre", "ref_line", "fall"),
    ("tap0", "xline.pre", "rise"),
]
CLOCK_INPUT_NODES = ("xclock.ref_a", "xclock.ref_b", "xclock.ref_n", "ref_line")
BIAS_NODES = ("xline.vbn", "xline.vbp")
HELD_NODES = ["ref", "xclock.ref_a", "xclock.ref_b", "xclock.ref_n", "ref_line", "xline.pre", "tap0",
              f"tap{REFERENCE_STAGE - 1}", f"tap{REFERENCE_STAGE}", "xline.vbn", "xline.vbp", "vlf",
              "xclock.gate_q"]
CHAIN = ["ref"] + [node for node, _, _ in INPUT_PATH] + [f"tap{k}" for k in range(1, STAGES + 1)]
KICKED_NODES = CHAIN[1:]
RECORDED = [f"v({node})" for node in CHAIN + list(BIAS_NODES)]

progress = reporter("jitter")


def safe(node):
    return node.replace(".", "_")


def wave_edge(stage, wave):
    """Direction of tap stage's edge in the wave that becomes tap 16's rising (R) or falling (F) edge"""
    rising = (stage % 2 == 0) == (wave == "R")
    return "rise" if rising else "fall"


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def chain_edge(node, wave):
    """Direction of a chain node's edge in wave R or F"""
    if node == "ref":
        edge = "rise"
    elif node.startswith("tap") and node != "tap0":
        edge = wave_edge(int(node[3:]), "R")
    else:
        edge = next(edge for name, _, edge in INPUT_PATH if name == node)
    return edge if wave == "R" else opposite(edge)


# Deck: the line held at a control voltage, with the blocks whose noise is estimated
class JitterDeck:
    def __init__(self, workdir, vdd, period):
        self.vdd = vdd
        self.period = period
        self.cache = {}
        self.session = None
        self.workdir = workdir
        deck = workdir / "jitter.sp"
        taps = " ".join(f"tap{k}" for k in range(18))
        lines = [f"* ovalock random-jitter deck at {period * 1e9:.3f} ns"] + header_lines()
        lines += [
            "",
            "* supplies and static controls",
            "vsupply vdd 0 {vdd}",
            "vzero zero 0 0",
            "vhigh high 0 {vdd}",
            "vconnect connect 0 {vdd}",
            "",
            "* reference with real edges through a noiseless 50 ohm, so the bench adds no noise of its own",
            f"vref refsrc 0 pulse(0 {{vdd}} {period / 4} 100p 100p {period / 2 - 100e-12} {period})",
            "rref refsrc ref 50 noisy=0",
            "",
            "* clock input, bias and line",
            "xclock ref zero zero ref_line clk_q ref_ok vdd 0 clock_input",
            "xbias nbias pbias ibias_line vdd 0 bias_reference",
            f"xline ref_line vctrl ibias_line zero zero zero {taps} icp_ref vdd 0 delay_line",
            "",
            "* control voltage, held through a noiseless resistor that opens for the loop's own noise",
            "vctl vctl_src 0 dc 0.9 ac 1",
            f"rctl vctl_src vctrl {SHORT} noisy=0",
            "xfilter vlf vctrl connect vdd 0 loop_filter",
            "",
            "* pump on held switch levels, scaled as the landing code's two high bits",
            "vpup pup 0 0", "vpupb pupb 0 {vdd}", "vpdn pdn 0 0", "vpdnb pdnb 0 {vdd}",
            "vscale1 scale1 0 0", "vscale0 scale0 0 0",
            "xpump pup pupb pdn pdnb icp_ref scale1 scale0 high vlf nbias pbias vdd 0 charge_pump",
            "iac 0 vlf dc 0 ac 1",
            "",
            "* phase detector on sense0 and sense16, for the pump's on time",
            "xpfd sense0 sense16 high zero zero up upb dn dnb vdd 0 phase_detector",
            "",
            "* DAC at the landing code, its bits taken from one code source",
            "von on 0 {vdd}", "vdrive drive 0 {vdd}", "vcharge charge 0 0",
            "vcode code 0 0",
        ]
        for bit in range(3, -1, -1):
            lines.append(f"bcode{bit} code{bit} 0 v = {vdd:g} * (floor((v(code) + 0.5) / {2 ** bit}) "
                         f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
        lines += [
            "xdac code3 code2 code1 code0 on drive charge dac_out dac_vlf nbias pbias vdd 0 coarse_dac",
            "cline dac_out 0 150f",
            "cfilter dac_vlf 0 1p",
            "",
            "* phase buffers, odd taps inverting, with the detector loads on every sense",
        ]
        for k in range(18):
            invert = "vdd" if k % 2 else "0"
            lines += [f"xbuf{k} tap{k} out{k} sense{k} {invert} vdd 0 phase_buffer",
                      f"cload{k} out{k} 0 {PHASE_LOAD}",
                      f"xrange_n{k} range{k} sense{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                      "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                      f"xrange_p{k} range{k} sense{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 "
                      "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                      f"cwire{k} sense{k} 0 3f"]
            if k not in (0, 16):
                lines += [f"xpfd_n{k} 0 sense{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                          "ad=0.29 as=0.29 pd=2.58 ps=2.58",
                          f"xpfd_p{k} vdd sense{k} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 "
                          "ad=0.29 as=0.29 pd=2.58 ps=2.58"]
        lines += ["", "* Operating points and transients run on KLU, and every .noise switches to Sparse, because",
                  "* ngspice 45 has no noise analysis on KLU. A 10 Gohm shunt on every node ends gmin stepping two",
                  "* decades early, so an operating point takes about a third of the time and moves no node by more",
                  "* than 0.5 mV. Gmin steps of 2 instead of 10 reach the same solution within 0.1 uV in about half",
                  "* the time.",
                  f".options klu gshunt={GSHUNT:g} gminfactor={GMIN_FACTOR}"]
        lines += ["", "* holds for the bias points of .noise, open in every transient"]
        for node in HELD_NODES:
            lines += [f"vh_{safe(node)} h_{safe(node)} 0 0", f"rh_{safe(node)} {node} h_{safe(node)} {OPEN} noisy=0"]
        lines += ["", "* The line's input gate starts open, so every probe transient counts edges from the first.",
                  ".ic v(xclock.gate_q)=0",
                  "* The missing-edge detector starts as if the reference had been running, as in the loop bench.",
                  ".ic v(xclock.idle)=0"]
        lines += ["", "* charge kicks, set before the kick transient"]
        for node in KICKED_NODES:
            lines.append(f"ik_{safe(node)} 0 {node} pwl(0 0 1 0)")
        lines += ["", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        self.spice = Ngspice(deck, workdir, workdir / "jitter.log")
        self.spice.command("set num_threads=1")
        self.spice.command("set wr_singlescale")
        self.spice.command("set wr_vecnames")
        # Direct Newton never finds this deck's operating point, so it goes straight to gmin stepping, which
        # reaches the same solution in about 60% of the time.
        self.spice.command("option noopiter")
        self.spice.sync()

    def close(self):
        self.spice.close()

    def set(self, name, value):
        self.spice.command(f"alter {name} dc = {value:.6g}")

    def hold(self, node, value):
        self.spice.command(f"alter vh_{safe(node)} dc = {value:.6g}")
        self.spice.command(f"alter rh_{safe(node)} = {SHORT}")

    def release(self, node):
        self.spice.command(f"alter rh_{safe(node)} = {OPEN}")

    # Every analysis but a probe ends the probe transient, so the next probe starts afresh
    def analysis(self, command):
        self.session = None
        self.spice.command("delete all")
        self.spice.command("destroy all")
        self.spice.command(command)

    # One .noise run
    def noise(self, output, name, columns=("onoise_spectrum",), source="vctl"):
        path = self.workdir / f"noise_{name}.txt"
        if path.exists():
            path.unlink()
        self.spice.command("option sparse")
        self.analysis(f"noise {output} {source} {NOISE_SWEEP}")
        self.spice.command("option klu")
        self.spice.command("setplot noise1")
        self.spice.command(f"wrdata {path.name} " + " ".join(columns))
        self.spice.command("destroy all")
        self.spice.sync()
        if not path.exists():
            raise BenchError(f".noise of {output} wrote no output; see jitter.log")
        if len(columns) == 1:
            return estimate.read_noise(path, columns[0])
        return [estimate.read_noise(path, column) for column in columns]

    def operating_current(self, source):
        self.analysis("op")
        value = self.spice.values([f"i({source})"])[f"i({source})"]
        self.spice.command("destroy all")
        return value

    def write(self, name, vectors):
        path = self.workdir / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.spice.command(f"wrdata {path.name} " + " ".join(vectors))
        self.spice.sync()
        return measure.read_wrdata(path)

    # Run the paused probe transient on to the given time
    def advance(self, until):
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {until:.6e}")
        self.spice.command("resume")
        self.session["until"] = until

    # Line delay at a control voltage, from tap 0's rising edge to the same wave's at tap 16
    def delay(self, voltage):
        key = round(voltage, 5)
        if key in self.cache:
            return self.cache[key]
        period = self.period
        guess = run_loop.delay_guess(self.cache, voltage)
        if self.session is not None and self.session["until"] + 3 * period > self.session["end"]:
            self.session = None
        if self.session is None:
            # A fresh transient from the operating point: the first reference edge only opens the line's gate
            # and the first wave through the empty line runs off the others, so the second wave is measured.
            # Its launch is taken at the reference edge, which tap 0 follows a few hundred picoseconds later.
            self.set("vctl", voltage)
            self.spice.command("delete all")
            self.spice.command("destroy all")
            launch = period / 4 + 2 * period
            limit = PROBE_CYCLES * period
            stop = self.first_stop(launch, guess, limit)
            self.spice.command(f"stop when time > {stop:.6e}")
            self.spice.command(f"tran {period / STEPS_PER_CYCLE} {SESSION_CYCLES * period}")
            self.session = {"until": stop, "wave": 1, "end": SESSION_CYCLES * period}
        else:
            # The running transient goes on at the new voltage, and the wave that enters the line once its bias
            # has settled is measured. The line's bias follows vctrl with a time constant of about 0.2 ns, so the
            # wait grows with the step: half a period at 400 MHz left 0.4 ps after 20 mV but 13 ps after 0.6 V.
            jump = abs(voltage - self.session["voltage"])
            settle = min(SETTLE_CYCLES + SETTLE_PER_VOLT * jump, SETTLE_LIMIT) * period
            self.set("vctl", voltage)
            table = self.write("probe", ["v(tap0)", "v(tap16)"])
            now = table["time"][-1]
            rises = measure.crossings(table["time"], table["v(tap0)"], self.vdd / 2, "rise")
            wave = rises.size + int(math.ceil((now + settle - rises[-1]) / period)) - 1
            launch = rises[-1] + (wave - rises.size + 1) * period
            self.session["wave"] = wave
            limit = launch + 1.4 * period + 0.6e-9
            self.advance(self.first_stop(launch, guess, limit))

        # Go on in short steps until tap 16's edge, so that a probe runs little past it
        delay = self.measure_wave()
        while delay is None and self.session["until"] < limit:
            self.advance(min(self.session["until"] + PROBE_STEP * period, limit))
            delay = self.measure_wave()
        self.session["voltage"] = key
        if delay is None:
            progress(f"vctrl {voltage:.4f} V: no tap 16 edge (line stalled or slower than 1.4 periods)")
            self.session = None
        else:
            progress(f"vctrl {voltage:.4f} V: line delay {delay * 1e9:.4f} ns")
        self.cache[key] = delay
        return delay

    # First stop of a probe, just past the guessed edge
    def first_stop(self, launch, guess, limit):
        expected = PROBE_FIRST * self.period if guess is None else guess
        return min(launch + expected + PROBE_MARGIN * self.period, limit)

    def measure_wave(self):
        self.spice.sync()
        table = self.write("probe", ["v(tap0)", "v(tap16)"])
        level = self.vdd / 2
        wave = self.session["wave"]
        tin = measure.crossings(table["time"], table["v(tap0)"], level, "rise")
        tout = measure.crossings(table["time"], table["v(tap16)"], level, "rise")
        # The line starts empty and no wave overtakes another, so tap 16's n-th rising edge comes from tap 0's.
        if tin.size <= wave or tout.size <= wave:
            return None
        delay = tout[wave] - tin[wave]
        if delay <= 0:
            raise BenchError(f"tap 16 edge precedes its tap 0 edge at {tin[wave] * 1e9:.3f} ns")
        self.session["launch"] = tin[wave]
        return delay

    # Kicks on the running probe transient, read from its start to the given time
    def kicks(self, plan, stop, vectors):
        if self.session is None:
            raise BenchError("the kicks need the probe transient running at the lock point")
        if stop > self.session["end"]:
            raise BenchError(f"the kicks end at {stop * 1e9:.2f} ns, past the probe transient's "
                             f"{self.session['end'] * 1e9:.2f} ns")
        # A source changed in a paused transient sets a breakpoint only at a corner that lies ahead, so each table
        # starts at its first kick instead of at time 0.
        for node, points in kick_sources(plan).items():
            values = " ".join(f"{moment:.6e} {current:.6e}" for moment, current in points)
            self.spice.command(f"alter @ik_{safe(node)}[pwl] = [ {values} ]")
        self.advance(stop)
        self.spice.sync()
        table = self.write("kicks", vectors)
        for node in KICKED_NODES:
            self.spice.command(f"alter @ik_{safe(node)}[pwl] = [ 0 0 1 0 ]")
        missed = [kick["node"] for kick in plan
                  if not np.any(np.abs(table["time"] - (kick["time"] - KICK_WIDTH / 2)) < 5e-14)]
        if missed:
            raise BenchError(f"the transient stepped over the kicks on {', '.join(sorted(set(missed)))}")
        return table

    # Measure the next waves at the lock voltage until the delay steps by less than STEADY_STEP
    def steady(self, key):
        period = self.period
        for _ in range(STEADY_WAVES):
            previous = self.cache[key]
            launch = self.session["launch"] + period
            self.session["wave"] += 1
            limit = launch + 1.4 * period + 0.6e-9
            self.advance(min(launch + previous + PROBE_MARGIN * period, limit))
            delay = self.measure_wave()
            while delay is None and self.session["until"] < limit:
                self.advance(min(self.session["until"] + PROBE_STEP * period, limit))
                delay = self.measure_wave()
            if delay is None:
                raise BenchError(f"no tap 16 edge in the wave after {launch * 1e9:.3f} ns at the lock point")
            self.cache[key] = delay
            progress(f"vctrl {key:.4f} V: next wave {delay * 1e9:.4f} ns ({(delay - previous) * 1e12:+.2f} ps)")
            if abs(delay - previous) < STEADY_STEP:
                return
        progress(f"the line delay still moves {(delay - previous) * 1e12:+.2f} ps a cycle after {STEADY_WAVES} waves")

    # Both waves of one cycle at the lock voltage, every node of the chain
    def baseline(self, voltage):
        key = round(voltage, 5)
        if self.session is None or self.session.get("voltage") != key or key not in self.cache:
            self.cache.pop(key, None)
            if self.delay(voltage) is None:
                raise BenchError(f"no tap 16 edge at the lock point {voltage:.4f} V")
        self.steady(key)
        launch = self.session["launch"]
        self.advance(launch + 0.5 * self.period + 1.05 * self.cache[key] + 0.3e-9)
        self.spice.sync()
        table = self.write("baseline", RECORDED)
        ref = measure.crossings(table["time"], table["v(ref)"], self.vdd / 2, "rise")
        earlier = ref[ref < launch]
        if earlier.size == 0:
            raise BenchError("no reference edge before the baseline wave")
        return table, earlier[-1]


# Verdict of a code from the delays already measured, where the line's monotonic delay settles it
def known_verdict(level, measured, period):
    """'under', 'in' or 'over' of the search's window when measured delays bound the delay at level, else None

    measured: (voltage, delay) pairs, a delay of None for a stalled line. The delay falls as vctrl rises.
    """
    low, high = run_loop.WINDOW_LOW * period, run_loop.WINDOW_HIGH * period
    # Probed voltages are kept to 10 uV, so a probe at the level itself bounds it from both sides.
    upper = min([math.inf if delay is None else delay for voltage, delay in measured if voltage <= level + 1e-5],
                default=math.inf)
    lower = max([delay for voltage, delay in measured if voltage >= level - 1e-5 and delay is not None],
                default=0.0)
    if upper < low:
        return "under"
    if lower > high:
        return "over"
    if lower >= low and upper <= high:
        return "in"
    return None


# Landing code of the search, probing only the codes whose verdict the measured delays leave open
def landing(levels, probe, period):
    """The code that run_loop.landing_code keeps: the highest code that is not under, or the next slower one when
    that is also in. The walk starts at the code whose delay the measured ones predict, so it probes about two codes
    next to the edge of the window instead of bisecting from code 7."""
    def verdict(code):
        found = known_verdict(levels[code], probe.cache.items(), period)
        if found is None:
            probe.delay(levels[code])
            found = known_verdict(levels[code], probe.cache.items(), period)
        return found

    top = run_loop.CODES - 1
    first = verdict(top)
    if first == "over":
        raise BenchError("code 15 already reads over: the line cannot reach this frequency")
    if first == "in":
        return top

    # Predicted edge of the window, from levels interpolated between the codes already found, then the walk to
    # the code that the measured delays confirm
    low, high = 0, top - 1
    while low < high:
        middle = (low + high + 1) // 2
        guess = run_loop.delay_guess(probe.cache, levels[middle])
        if guess is not None and guess < run_loop.WINDOW_LOW * period:
            high = middle - 1
        else:
            low = middle
    slow = low
    while verdict(slow) == "under":
        if slow == 0:
            raise BenchError("the search ran off code 0 without an in verdict")
        slow -= 1
    while slow < top - 1 and verdict(slow + 1) != "under":
        slow += 1
    if verdict(slow) == "over":
        return slow + 1
    if slow > 0 and verdict(slow - 1) == "in":
        return slow - 1
    return slow


# Control voltage for a line delay of one period, from the delays the search has measured
def lock_voltage(probe, target):
    """Each step probes the root of a parabola in the log of the delay through the closest measured pair around
    the target and the measured delay next to that pair, or the false-position point of the pair where the
    parabola has no root between them. Near the lock the log of the delay bends too much for a straight line,
    which took two steps more at tt."""
    def measured():
        return [(voltage, delay) for voltage, delay in probe.cache.items() if delay is not None]

    known = measured()
    slow = [(voltage, delay) for voltage, delay in known if delay > target]
    fast = [(voltage, delay) for voltage, delay in known if delay <= target]
    if not fast:
        raise BenchError(f"the search measured no line delay shorter than {target * 1e9:.3f} ns")

    # Step down from the fastest code when the search stopped there, halving the step on a stalled line
    step = BRACKET_STEP
    while not slow:
        voltage = min(fast)[0] - step
        if voltage < run_loop.VCTRL_FLOOR or step < 0.01:
            raise BenchError(f"no control voltage above {run_loop.VCTRL_FLOOR} V gives {target * 1e9:.3f} ns")
        delay = probe.delay(voltage)
        if delay is None:
            step /= 2
        elif delay > target:
            slow.append((voltage, delay))
        else:
            fast.append((voltage, delay))

    for _ in range(LOCK_STEPS):
        known = measured()
        close = min(known, key=lambda point: abs(math.log(point[1] / target)))
        if abs(math.log(close[1] / target)) <= LOCK_TOLERANCE:
            return close[0]
        pair = [max(point for point in known if point[1] > target),
                min(point for point in known if point[1] <= target)]
        others = [point for point in known if point not in pair]
        middle = None
        if others:
            third = min(others, key=lambda point: min(abs(point[0] - pair[0][0]), abs(point[0] - pair[1][0])))
            middle = parabola_root(pair + [third], target, pair[0][0], pair[1][0])
        if middle is None:
            (low, delay_low), (high, delay_high) = pair
            slow_error, fast_error = math.log(delay_low / target), math.log(delay_high / target)
            middle = high - fast_error * (low - high) / (slow_error - fast_error)
        if probe.delay(middle) is None:
            raise BenchError(f"no tap 16 edge at {middle:.4f} V, between two measured delays")
    known = measured()
    close = min(known, key=lambda point: abs(math.log(point[1] / target)))
    if abs(math.log(close[1] / target)) <= LOCK_TOLERANCE:
        return close[0]
    raise BenchError(f"no control voltage within {LOCK_TOLERANCE:.1%} of {target * 1e9:.3f} ns "
                     f"after {LOCK_STEPS} steps")


# Voltage between two ends where a parabola through three delays in log reaches the target, or None
def parabola_root(points, target, low, high):
    centre = 0.5 * (low + high)
    voltages = np.array([voltage - centre for voltage, _ in points])
    logs = np.log([delay / target for _, delay in points])
    square, slope, offset = np.polyfit(voltages, logs, 2)
    discriminant = slope ** 2 - 4 * square * offset
    if discriminant < 0:
        return None
    # The stable pair of roots, which keeps the straight line's root when the parabola hardly bends
    q = -0.5 * (slope + math.copysign(math.sqrt(discriminant), slope))
    roots = ([offset / q] if q != 0 else []) + ([q / square] if square != 0 else [])
    inside = [centre + root for root in roots if min(low, high) < centre + root < max(low, high)]
    return float(inside[0]) if inside else None


# Delay gain at the lock point, from every delay measured near it
def delay_gain(probe, lock):
    """Slope of a parabola in the log of the delay through the delays within GAIN_SPAN of the lock point. The two
    closest probes alone lie about 7 mV apart, where a picosecond of error in either moves the slope by 3%, so
    either side needs a delay at least GAIN_CLEAR from the lock point."""
    def nearby():
        return sorted((voltage, delay) for voltage, delay in probe.cache.items()
                      if delay is not None and abs(voltage - lock) <= GAIN_SPAN)

    # Probe either side that the search left empty
    for side in (-1, 1):
        if not any(side * (voltage - lock) >= GAIN_CLEAR for voltage, _ in nearby()):
            if probe.delay(lock + side * GAIN_STEP) is None:
                raise BenchError(f"no line delay {GAIN_STEP} V from the lock point {lock:.4f} V")
    points = nearby()
    if len(points) < 3:
        raise BenchError(f"{len(points)} line delays within {GAIN_SPAN} V of the lock point, need 3")
    voltages = np.array([voltage - lock for voltage, _ in points])
    logs = np.log([delay for _, delay in points])
    curve = np.polyfit(voltages, logs, 2)
    return float(-curve[1] * math.exp(curve[2]))


# Edge times of the two waves launched by one reference cycle along the chain
def wave_edges(table, vdd, start):
    """Each chain node's edge in the waves launched by the reference's first rising edge after start and the
    falling edge after it"""
    level = vdd / 2
    edges = {}
    for wave in ("R", "F"):
        previous = start if wave == "R" else edges["R", "ref"]
        for node in CHAIN:
            direction = chain_edge(node, wave)
            times = measure.crossings(table["time"], measure.signal(table, f"v({node})"), level, direction)
            later = times[times > previous]
            if later.size == 0:
                raise BenchError(f"no {direction} edge of {node} after {previous * 1e9:.3f} ns in wave {wave}")
            edges[wave, node] = later[0]
            previous = later[0]
    return edges


# Edge times of every cycle's two waves along the chain
def cycle_edges(table, vdd, period, phase, cycles):
    """Times by cycle (1 to cycles, nan where missing) of each chain node's edge; cycle n's R wave is launched by
    the reference edge at phase + n periods"""
    level = vdd / 2
    found = {(wave, node): np.full(cycles + 1, np.nan) for wave in ("R", "F") for node in CHAIN}
    times = {}
    for wave in ("R", "F"):
        for node in CHAIN:
            direction = chain_edge(node, wave)
            times[wave, node] = measure.crossings(table["time"], measure.signal(table, f"v({node})"), level,
                                                  direction)
    for wave in ("R", "F"):
        shift = 0.0 if wave == "R" else period / 2
        for cycle in range(1, cycles + 1):
            launch = phase + cycle * period + shift
            near = times[wave, "ref"][np.abs(times[wave, "ref"] - launch) < period / 4]
            if near.size != 1:
                continue
            previous = near[0]
            found[wave, "ref"][cycle] = previous
            for node in CHAIN[1:]:
                # A stage takes far less than half a period, so a later edge belongs to another wave.
                later = times[wave, node][times[wave, node] > previous]
                if later.size == 0 or later[0] - previous > period / 2:
                    break
                found[wave, node][cycle] = previous = later[0]
    return found


def transition_time(table, node, at, vdd, period):
    """10 to 90% time of the edge of node that crosses mid-supply at time at"""
    time_axis = table["time"]
    wave = measure.signal(table, f"v({node})")
    window = (time_axis > at - 0.4 * period) & (time_axis < at + 0.4 * period)
    low, high = 0.1 * vdd, 0.9 * vdd
    found = []
    for level in (low, high):
        hits = []
        for edge in measure.EDGES:
            times = measure.crossings(time_axis[window], wave[window], level, edge)
            hits += list(times)
        if not hits:
            raise BenchError(f"{node} does not cross {level:.2f} V near {at * 1e9:.3f} ns")
        found.append(min(hits, key=lambda hit: abs(hit - at)))
    return abs(found[1] - found[0])


def value_at(table, node, at):
    return float(np.interp(at, table["time"], measure.signal(table, f"v({node})")))


# Kicks: where and when, several a wave, each read before the next one lands
def kick_plan(edges, widths, period, first_cycle=FIRST_KICK_CYCLE):
    """Kicks on one wave lie KICK_SPACING chain nodes apart at least, and each is read at the node before the
    next kick of its wave, or at tap 16. Every reference-stage offset leads a wave of its own, so that no earlier
    kick moves it, and the other nodes fill the waves in chain order, the rising chain's input path included."""
    reference = f"tap{REFERENCE_STAGE}"
    first = CHAIN.index(reference) + KICK_SPACING
    waves = {"R": [], "F": []}
    for fraction in VERNIER_SPAN * np.linspace(-1, 1, VERNIER_POINTS):
        for wave in ("R", "F"):
            waves[wave].append([(reference, "vernier", fraction * widths[wave, reference])])

    # Tap 16 is read at its own crossing, which moves with any shift that reaches it, so it shares only the wave
    # of the reference stage's latest kick, whose shift is the smallest.
    closed = []
    for wave in ("R", "F"):
        waves[wave][-1].append((CHAIN[-1], "stage", 0.0))
        closed.append(waves[wave][-1])
    stages = [f"tap{stage}" for stage in range(1, STAGES) if stage != REFERENCE_STAGE]
    queues = {"R": [(node, "input") for node, _, _ in INPUT_PATH] + [(node, "stage") for node in stages],
              "F": [(node, "stage") for node in stages]}
    for wave, queue in queues.items():
        for node, role in queue:
            position = CHAIN.index(node)
            for kicks in waves[wave]:
                if any(kicks is wave_kicks for wave_kicks in closed):
                    continue
                if kicks[0][1] == "vernier" and position < first:
                    continue
                if all(abs(position - CHAIN.index(other)) >= KICK_SPACING for other, _, _ in kicks):
                    kicks.append((node, role, 0.0))
                    break
            else:
                waves[wave].append([(node, role, 0.0)])

    # Place every wave's kicks in one cycle, both waves of a cycle together
    plan = []
    for wave, lists in waves.items():
        for index, kicks in enumerate(lists):
            for node, role, offset in kicks:
                plan.append({"node": node, "wave": wave, "cycle": first_cycle + index, "offset": offset,
                             "role": role})
    plan.sort(key=lambda kick: (kick["cycle"], kick["wave"] == "F", CHAIN.index(kick["node"])))
    for kick in plan:
        kick["time"] = edges[kick["wave"], kick["node"]] + (kick["cycle"] - BASE_CYCLE) * period + kick["offset"]
    last = max(kick["cycle"] for kick in plan)
    return plan, last


def kick_sources(plan):
    current = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    points = {}
    for kick in sorted(plan, key=lambda kick: kick["time"]):
        start = kick["time"] - KICK_WIDTH / 2 - KICK_EDGE
        points.setdefault(kick["node"], []).extend([
            (start, 0.0), (start + KICK_EDGE, current), (start + KICK_EDGE + KICK_WIDTH, current),
            (start + 2 * KICK_EDGE + KICK_WIDTH, 0.0)])
    return points


def kick_shifts(found, plan, period):
    """Shift per coulomb of every kick against the unkicked base cycle, read at the node before the next kick of
    its wave or at tap 16, less the shift that earlier kicks of the wave brought to the node before it. Each kick's
    offset is counted from its node's edge in the base cycle moved by that incoming shift."""
    last = CHAIN[-1]

    def shift(wave, node, cycle):
        value = found[wave, node][cycle] - found[wave, node][BASE_CYCLE] - (cycle - BASE_CYCLE) * period
        if not np.isfinite(value):
            raise BenchError(f"no {chain_edge(node, wave)} edge of {node} in wave {wave} of cycle {cycle}")
        return value

    for kick in plan:
        wave, cycle, node = kick["wave"], kick["cycle"], kick["node"]
        position = CHAIN.index(node)
        others = [CHAIN.index(other["node"]) for other in plan
                  if other["wave"] == wave and other["cycle"] == cycle and other is not kick]
        later = [other for other in others if other > position]
        if any(abs(other - position) < 2 for other in others):
            raise BenchError(f"kicks on {node} and its neighbour share wave {wave} of cycle {cycle}")
        reading = CHAIN[min(later) - 1] if later else last
        incoming = shift(wave, CHAIN[position - 1], cycle) if any(other < position for other in others) else 0.0
        edge = found[wave, node][BASE_CYCLE]
        if not np.isfinite(edge):
            raise BenchError(f"no {chain_edge(node, wave)} edge of {node} in wave {wave} of the base cycle")
        kick["isf"] = (shift(wave, reading, cycle) - incoming) / KICK_CHARGE
        kick["reading"] = reading
        kick["offset"] = kick["time"] - edge - (cycle - BASE_CYCLE) * period - incoming


# Noise of one node at a frozen bias point
def node_noise(deck, table, node, driver, at, name):
    deck.hold(driver, value_at(table, driver, at))
    deck.hold(node, value_at(table, node, at))
    try:
        # The hold is 1 ohm, so the density across it in V^2/Hz is the node's short-circuit noise in A^2/Hz.
        frequencies, density = deck.noise(f"v({node},h_{safe(node)})", name)
    finally:
        deck.release(driver)
        deck.release(node)
    return frequencies, density


# Magnitude of a .noise run's transfer at one frequency, from its output and input-referred densities per Hz
def transfer_at(frequencies, output, referred, frequency):
    frequencies, output, referred = (np.asarray(values, dtype=float) for values in (frequencies, output, referred))
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"the .noise sweep from {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz misses "
                         f"{frequency:.3g} Hz")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred)) and np.all(output > 0)
            and np.all(referred > 0)):
        raise BenchError("a .noise density is zero, negative or not a number")
    gains = 0.5 * np.log(output / referred)
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), gains)))


# Reference-stage offsets whose sensitivity is large enough for their own .noise
def noise_offsets(plan, wave):
    kicks = [kick for kick in plan if kick["role"] == "vernier" and kick["wave"] == wave]
    peak = max(abs(kick["isf"]) for kick in kicks)
    if peak == 0:
        raise BenchError(f"no kick on tap {REFERENCE_STAGE} moved tap 16 in wave {wave}")
    return sorted(kick["offset"] for kick in kicks if abs(kick["isf"]) >= NOISE_SHARE * peak)


def main(begun):
    parser = argparse.ArgumentParser(description="ovalock random-jitter estimate")
    parser.add_argument("--fref", type=float, default=FREF, help="reference frequency where SIGNOFF_FREF is not set")
    arguments = parser.parse_args()
    workdir = Path(need_env("SIGNOFF_DIR"))
    vdd = float(need_env("SIGNOFF_VDD"))
    corner = need_env("SIGNOFF_CORNER")
    fref = float(os.environ.get("SIGNOFF_FREF") or arguments.fref)
    period = 1.0 / fref
    progress(f"corner {corner}, {fref / 1e6:.0f} MHz, vdd {vdd} V")

    deck = JitterDeck(workdir, vdd, period)
    try:
        figures = simulate(deck, vdd, period)
    finally:
        deck.close()
    report(figures, workdir, period, begun)


def simulate(deck, vdd, period):
    figures = {}
    reference = f"tap{REFERENCE_STAGE}"

    # Landing code as the loop's search leaves it, for the pump's scale, from the fastest and the middle code's
    # delays and the probes they leave open
    # The coarse bench's DC solution of the DAC alone gives the string's levels
    levels = run_coarse.dac_levels(deck.workdir, port_lists(need_env("SIGNOFF_NETLIST")), vdd)
    fastest, middle = levels[run_loop.CODES - 1], levels[run_loop.CODES // 2 - 1]
    deck.delay(fastest)
    if known_verdict(fastest, deck.cache.items(), period) == "over":
        raise BenchError("code 15 already reads over: the line cannot reach this frequency")
    deck.delay(middle)
    code = landing(levels, deck, period)

    # Set the landing code's DAC and pump scale before the lock search, so that the lock point and the kicks that
    # follow it in the same transient both see them.
    deck.set("vcode", code)
    deck.set("vscale1", vdd * ((code >> 3) & 1))
    deck.set("vscale0", vdd * ((code >> 2) & 1))

    # Lock point and delay gain, then both waves of one steady locked cycle as the baseline, all in the transient
    # of the probes. The gain's probes come first because a kick can leave an extra crossing that a later probe
    # would pair with the wrong wave.
    lock = lock_voltage(deck, period)
    gain = delay_gain(deck, lock)
    base_table, ref_edge = deck.baseline(lock)
    delay = deck.cache[round(lock, 5)]
    measured = wave_edges(base_table, vdd, ref_edge - period / 4)
    widths = {(wave, node): transition_time(base_table, node, measured[wave, node], vdd, period)
              for wave in ("R", "F") for node in [reference] + [node for node, _, _ in INPUT_PATH]}
    progress(f"lock at {lock:.4f} V ({delay * 1e9:.4f} ns); tap {REFERENCE_STAGE} rises in "
             f"{widths['R', reference] * 1e12:.1f} ps and falls in {widths['F', reference] * 1e12:.1f} ps (10 to 90%)")

    # Kicks in the probe transient, the locked wave as the base cycle
    phase = ref_edge - BASE_CYCLE * period
    first = FIRST_KICK_CYCLE
    while True:
        plan, last = kick_plan(measured, widths, period, first)
        earliest = min(kick["time"] for kick in plan) - KICK_WIDTH / 2 - KICK_EDGE
        if earliest > deck.session["until"] + period / 2:
            break
        first += 1
    stop = measured["F", "tap16"] + (last - BASE_CYCLE + 0.1) * period
    begun = time.monotonic()
    kicked = deck.kicks(plan, stop, RECORDED + ["v(up)", "v(dn)"])
    progress(f"{len(plan)} kicks over cycles {first} to {last} in {time.monotonic() - begun:.0f} s")
    found = cycle_edges(kicked, vdd, period, phase, last)
    kick_shifts(found, plan, period)
    for kick in plan:
        progress(f"kick on {kick['node']}, wave {kick['wave']}, cycle {kick['cycle']}, "
                 f"{kick['offset'] * 1e12:+.1f} ps: {kick['isf'] * 1e-3:+.3f} ps/fC")

    # Drift of the unkicked cycle after the base cycle, which every kick's shift is read against
    baseline = {}
    for wave in ("R", "F"):
        offsets = [found[wave, node][BASE_CYCLE + 1] - found[wave, node][BASE_CYCLE] - period for node in CHAIN]
        if not np.all(np.isfinite(offsets)):
            raise BenchError(f"the cycle after the base cycle misses an edge of wave {wave}")
        baseline[wave] = (float(np.mean(offsets)), float(np.ptp(offsets)))
    figures.update(plan=plan, baseline=baseline, widths=widths)

    # Pump on time from the detector's pulses in the unkicked cycle after the base cycle
    level = vdd / 2
    opening = found["R", "tap0"][BASE_CYCLE + 1] - period / 4
    widths_on = []
    for name in ("up", "dn"):
        wave = measure.signal(kicked, f"v({name})")
        rises = measure.crossings(kicked["time"], wave, level, "rise")
        falls = measure.crossings(kicked["time"], wave, level, "fall")
        pulses = [falls[falls > rise][0] - rise for rise in rises
                  if opening <= rise < opening + period and np.any(falls > rise)]
        if not pulses:
            raise BenchError(f"the phase detector's {name} output did not pulse in cycle {BASE_CYCLE + 1}")
        widths_on.append(float(np.mean(pulses)))
    figures["on_time"] = float(np.mean(widths_on))
    progress(f"detector pulses: up {widths_on[0] * 1e12:.1f} ps, down {widths_on[1] * 1e12:.1f} ps")

    figures.update(code=code, lock=lock, gain=gain, delay=delay)
    progress(f"landing code {code}, K_DL {gain * 1e9:.3f} ns/V, {len(deck.cache)} line delays measured")

    # Pump current at the landing code's scale, both switch states
    deck.set("vctl", lock)
    deck.set("vconnect", 0)
    deck.hold("vlf", lock)
    idle = deck.operating_current("vh_vlf")
    deck.set("vpup", vdd)
    deck.set("vpupb", 0)
    up = abs(deck.operating_current("vh_vlf") - idle)
    deck.set("vpdn", vdd)
    deck.set("vpdnb", 0)
    frequencies, pump = deck.noise("v(vlf,h_vlf)", "pump")
    deck.set("vpup", 0)
    deck.set("vpupb", vdd)
    down = abs(deck.operating_current("vh_vlf") - idle)
    deck.set("vpdn", 0)
    deck.set("vpdnb", vdd)
    figures.update(up=up, down=down, pump=(frequencies, pump))
    progress(f"pump up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA at scale {code >> 2}")

    # Capacitance and noise of the control node with the loop's own hold
    deck.set("vconnect", vdd)
    deck.spice.command(f"alter rh_vlf = {LOOP_HOLD}")
    deck.spice.command(f"alter rctl = {OPEN}")
    # The shunt would swamp the loop's hold on this node, so its .noise runs without it. Its input is the test
    # current into vlf, so the ratio of output to input noise is the node's impedance.
    deck.spice.command("option gshunt=0")
    (frequencies, control), (_, referred) = deck.noise("v(vctrl)", "vctrl", source="iac",
                                                       columns=("onoise_spectrum", "inoise_spectrum"))
    figures["control"] = (frequencies, control)
    capacitance = 1 / (2 * math.pi * CAPACITANCE_AT * transfer_at(frequencies, control, referred, CAPACITANCE_AT))
    deck.spice.command(f"option gshunt={GSHUNT:g}")
    deck.release("vlf")
    deck.spice.command(f"alter rctl = {SHORT}")
    figures["capacitance"] = capacitance
    progress(f"capacitance on vlf with vctrl {capacitance * 1e15:.1f} fF")

    # Line bias noise, referred to vctrl
    figures["bias"] = {}
    for node in BIAS_NODES:
        (frequencies, output), (_, referred) = deck.noise(f"v({node})", f"bias_{safe(node)}",
                                                         columns=("onoise_spectrum", "inoise_spectrum"))
        # Refer each node's own noise to vctrl at the low-frequency gain, so that it keeps the node's roll-off.
        figures["bias"][node] = (frequencies, output * referred[0] / output[0])

    # Stage noise at the bias points of the reference stage's kicks, with the line's bias held
    base_at = {key: found[key][BASE_CYCLE] for key in found}
    for node in BIAS_NODES:
        deck.hold(node, value_at(kicked, node, base_at["R", reference]))
    driver = f"tap{REFERENCE_STAGE - 1}"
    stage_noise = {}
    for wave in ("R", "F"):
        needed = noise_offsets(plan, wave)
        computed = {}
        for offset in needed:
            at = base_at[wave, reference] + offset
            name = f"stage_{wave}_{offset * 1e12:+.0f}ps"
            computed[offset] = node_noise(deck, kicked, reference, driver, at, name)
        for kick in plan:
            if kick["role"] == "vernier" and kick["wave"] == wave:
                nearest = min(needed, key=lambda offset: abs(offset - kick["offset"]))
                stage_noise[wave, kick["offset"]] = computed[nearest]
        progress(f"stage noise of wave {wave} at {len(needed)} of {VERNIER_POINTS} offsets; the others, whose "
                 f"sensitivity is under {NOISE_SHARE:.0%} of the peak, take the nearest")
    input_noise = {}
    deck.hold("xclock.gate_q", 0.0)
    for node, driver, _ in INPUT_PATH:
        input_noise[node] = node_noise(deck, kicked, node, driver, base_at["R", node], f"input_{safe(node)}")
    for node in BIAS_NODES + ("xclock.gate_q",):
        deck.release(node)
    figures.update(stage_noise=stage_noise, input_noise=input_noise)
    return figures


# Jitter densities by source, after the loop
def densities(figures, period):
    fref = 1 / period
    plan = figures["plan"]
    reference = f"tap{REFERENCE_STAGE}"
    grid = estimate.band_grid()

    def on_grid(frequencies, density, name):
        return estimate.resample(frequencies, density, grid, name)

    # reference stage per transition: sensitivity, white floor and flicker at each kick offset
    shapes = {}
    for wave in ("R", "F"):
        kicks = sorted((kick for kick in plan if kick["role"] == "vernier" and kick["wave"] == wave),
                       key=lambda kick: kick["offset"])
        offsets = np.array([kick["offset"] for kick in kicks])
        isf = np.array([kick["isf"] for kick in kicks])
        whites, excesses = [], []
        for kick in kicks:
            frequencies, density = figures["stage_noise"][wave, kick["offset"]]
            white, excess = estimate.split_flicker(frequencies, density, WHITE_FROM)
            whites.append(white)
            excesses.append(on_grid(frequencies, excess, f"stage noise at {kick['offset'] * 1e12:+.0f} ps"))
        white_part, flicker_part = estimate.delay_density(offsets, isf, whites, np.array(excesses), period)
        centre = kicks[VERNIER_POINTS // 2]
        if centre["isf"] == 0:
            raise BenchError(f"the kick at tap {REFERENCE_STAGE}'s crossing moved nothing in wave {wave}")
        shapes[wave] = {"offsets": offsets, "isf": isf, "centre": centre["isf"], "white": white_part,
                        "flicker": flicker_part, "edge": wave_edge(REFERENCE_STAGE, wave)}

    # every stage scaled by its own crossing sensitivity against the reference stage's of the same edge, taken
    # at the same offset, since a kick behind another one of its wave lands a few picoseconds off its crossing
    by_edge = {shape["edge"]: shape for shape in shapes.values()}
    peaks = {(kick["wave"], kick["node"]): kick["isf"] / reference_isf(by_edge[chain_edge(kick["node"], kick["wave"])],
                                                                       kick["offset"])
             for kick in plan if kick["role"] == "stage"}
    peaks.update({(wave, reference): 1.0 for wave in shapes})
    stage_white = {"R": 0.0, "F": 0.0}
    stage_flicker = {"R": np.zeros(grid.size), "F": np.zeros(grid.size)}
    ratios = {}
    for wave in ("R", "F"):
        for stage in range(1, STAGES + 1):
            shape = by_edge[wave_edge(stage, wave)]
            ratio = peaks[wave, f"tap{stage}"]
            ratios[wave, stage] = ratio
            stage_white[wave] += ratio ** 2 * shape["white"]
            stage_flicker[wave] += ratio ** 2 * shape["flicker"]

    # input path: crossing noise over the reference stage's shape, stretched to the node's own edge
    input_parts = {}
    for node, _, edge in INPUT_PATH:
        shape = by_edge[edge]
        kick = next(kick for kick in plan if kick["role"] == "input" and kick["node"] == node)
        stretch = figures["widths"]["R", node] / figures["widths"][shape_wave(shapes, edge), reference]
        frequencies, density = figures["input_noise"][node]
        white, excess = estimate.split_flicker(frequencies, density, WHITE_FROM)
        excess = on_grid(frequencies, excess, f"noise of {node}")
        count = shape["offsets"].size
        scale = kick["isf"] / reference_isf(shape, kick["offset"] / stretch)
        white_part, flicker_part = estimate.delay_density(
            shape["offsets"] * stretch, shape["isf"] * scale, np.full(count, white), np.tile(excess, (count, 1)),
            period)
        input_parts[node] = white_part + flicker_part

    # loop
    beta = figures["gain"] * 0.5 * (figures["up"] + figures["down"]) / figures["capacitance"]
    current = 0.5 * (figures["up"] + figures["down"])
    low = estimate.low_pass(grid, beta, fref)
    high = estimate.high_pass(grid, beta, fref)

    # control node: the worse of the line bias's two nodes, plus the filter's own noise, through K_DL
    bias = np.maximum(*[on_grid(*figures["bias"][node], f"bias noise of {node}") for node in BIAS_NODES])
    control = on_grid(*figures["control"], "control node noise")

    # pump: gated white noise adds in power over its on time, gated flicker in amplitude
    duty = figures["on_time"] / period
    frequencies, density = figures["pump"]
    white, excess = estimate.split_flicker(frequencies, density, WHITE_FROM)
    charge = period ** 2 * (duty * white + duty ** 2 * on_grid(frequencies, excess, "pump noise"))

    # The detector compares the taps' falling edges, so the loop corrects the falling chain and the common bias but
    # never sees the rising chain, whose noise reaches tap 16's rising edge unfiltered.
    sources = {
        "stages_rising": stage_white["R"] + stage_flicker["R"],
        "stages_falling": low * (stage_white["F"] + stage_flicker["F"]),
        "bias": high * figures["gain"] ** 2 * bias,
        "filter": high * figures["gain"] ** 2 * control,
        "pump": low * charge / current ** 2,
        "clock_input": sum(input_parts[node] for node in CLOCK_INPUT_NODES),
        "launch": input_parts["xline.pre"] + input_parts["tap0"],
    }
    thermal = stage_white["R"] + low * stage_white["F"]
    flicker = stage_flicker["R"] + low * stage_flicker["F"]
    extra = {"beta": beta, "current": current, "duty": duty, "ratios": ratios, "shapes": shapes,
             "stages_thermal": thermal * np.ones(grid.size), "stages_flicker": flicker}
    return grid, sources, extra


# Reference stage's sensitivity at an offset from its crossing, from a parabola through its three nearest kicks,
# which keeps the rounded peak that a straight line between kicks would cut
def reference_isf(shape, offset):
    offsets = shape["offsets"]
    if not offsets[0] <= offset <= offsets[-1]:
        raise BenchError(f"kick offset {offset * 1e12:+.1f} ps lies outside the reference stage's kicks")
    nearest = np.sort(np.argsort(np.abs(offsets - offset))[:3])
    value = float(np.polyval(np.polyfit(offsets[nearest], shape["isf"][nearest], 2), offset))
    if abs(value) < NOISE_SHARE * abs(shape["centre"]):
        raise BenchError(f"the reference stage's sensitivity at {offset * 1e12:+.1f} ps is too small to scale by")
    return value


def shape_wave(shapes, edge):
    return next(wave for wave, shape in shapes.items() if shape["edge"] == edge)


def report(figures, workdir, period, begun):
    grid, sources, extra = densities(figures, period)
    fref = 1 / period
    rms = {name: math.sqrt(estimate.integrate(grid, density)) for name, density in sources.items()}
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    stages = math.sqrt(rms["stages_rising"] ** 2 + rms["stages_falling"] ** 2)

    # spectrum for the phase-noise plot
    header = "frequency " + " ".join(sources)
    table = np.column_stack([grid] + [sources[name] for name in sources])
    np.savetxt(workdir / "jitter_spectrum.txt", table[::10], header=header, comments="", fmt="%.6e")

    print("estimate: random jitter from .noise at the cycle's bias points and stage sensitivities from charge "
          "kicks, not from a noise transient")
    print(f"rj_rms_ps = {total * 1e12:.4g}")
    print(f"rj_stages_ps = {stages * 1e12:.4g}")
    for name, value in rms.items():
        print(f"rj_{name}_ps = {value * 1e12:.4g}")
    for name in ("stages_thermal", "stages_flicker"):
        print(f"rj_{name}_ps = {math.sqrt(estimate.integrate(grid, extra[name])) * 1e12:.4g}")
    print(f"landing_code = {figures['code']}")
    print(f"lock_vctrl_v = {figures['lock']:.4f}")
    print(f"line_delay_ns = {figures['delay'] * 1e9:.4f}")
    print(f"k_dl_ns_per_v = {figures['gain'] * 1e9:.4g}")
    print(f"icp_ua = {extra['current'] * 1e6:.4g}")
    print(f"c_control_pf = {figures['capacitance'] * 1e12:.4g}")
    print(f"beta = {extra['beta']:.4g}")
    print(f"bandwidth_ratio = {extra['beta'] / (2 * math.pi):.4g}")
    print(f"pump_on_ps = {figures['on_time'] * 1e12:.4g}")
    print(f"kicks = {len(figures['plan'])}")
    for wave in ("R", "F"):
        shape = extra["shapes"][wave]
        ends = max(abs(shape["isf"][0]), abs(shape["isf"][-1])) / abs(shape["centre"])
        print(f"isf_crossing_{wave.lower()}_ps_per_fc = {shape['centre'] * 1e-3:.4g}")
        print(f"isf_window_end_{wave.lower()}_ratio = {ends:.3g}")
        print(f"kick_baseline_offset_{wave.lower()}_ps = {figures['baseline'][wave][0] * 1e12:.3g}")
        print(f"kick_baseline_spread_{wave.lower()}_ps = {figures['baseline'][wave][1] * 1e12:.3g}")
    spread = [extra["ratios"][key] for key in extra["ratios"]]
    print(f"stage_isf_ratio_min = {min(spread):.4g}")
    print(f"stage_isf_ratio_max = {max(spread):.4g}")
    print(f"run_seconds = {time.monotonic() - begun:.0f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main(started)
    except (BenchError, EstimateError, measure.MeasureError) as error:
        print(f"run_seconds = {time.monotonic() - started:.0f}", flush=True)
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
        print(f"jitter: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
