#!/usr/bin/env python3
"""Delay-line bench"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench" / "common"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import line_figures  # noqa: E402
import measure  # noqa: E402
from line_figures import STAGES, TAPS  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicebench import SOLVER, BenchError, Ngspice, cpu_minutes, header_lines, need_env, reporter  # noqa: E402

LOCK_ERRORS = (5e-12, -5e-12)
# Hold the falling-edge chain from tap 0 to tap 16, because the PFD acts on the rising edge of sense.
LOCK_EDGE = "fall"
# A step cap of a 250th of the period moved the worst spacing of samples 1 and 6 at ss_hot by 0.13 ps at most
# from a 500th (55.541 to 55.415 ps, 66.213 to 66.271 ps) and saved 30% of the run's CPU time.
STEPS_PER_CYCLE = 250
PHASE_LOAD = "20f"
SEARCH_TOLERANCE = 0.2e-12
SEARCH_STEPS = 10
VCTRL_FLOOR = 0.3
FIRST_GUESS = 0.9
RECIPROCAL_ORIGIN = 0.1

# The line starts empty, and the first edge through the idle stages is a few ps off the settled delay (8 ps on
# the rising chain at ss_hot). The second edge is within 0.2 ps and the third within 0.01 ps. A point of the
# search is therefore judged on the second falling edge, the held delay is the mean of the second and third, and
# the phase cycle starts at the third rising edge of tap 16.
DECISION_EDGE = 1
HELD_EDGES = (1, 2)
FIRST_PHASE_EDGE = 2
# A point whose first edge is this far off the target only steers the search, so its run ends there. Once a run
# has shown how far the second edge lies from the first, a first edge that puts the second more than STEER_SPAN
# off ends its run too.
COARSE_SPAN = 25e-12
STEER_SPAN = 0.5e-12
LOCAL_SPAN = 50e-12
CLOCK_DELAY = 100e-12
LONGEST_CYCLES = 10
# The figures' run ends 0.15 periods after the rise at tap 16 that closes the phase cycle, which leaves room for
# its buffer's edge. A quarter period gave the same figures within 0.005 ps in samples 1 to 4 at ss_hot.
FIGURES_MARGIN = 0.15
# A point within FOLLOW_SPAN of the last settled one runs on in the same transient, where the line is no longer
# empty, so its first falling edge launched FOLLOW_SETTLE after the step is already settled. Such a point counts
# as coarse where a new transient's first edge would have, more than STEER_SPAN off the target, so the search
# steers as it would on new transients. The line's bias settles slowly after a step of vctrl: at ss_hot an edge
# launched 0.35 periods after a step of 2.5 mV was 0.35 ps off, while edges launched a period after the step gave
# the figures of new transients within 0.03 ps in samples 1 to 4.
FOLLOW_SPAN = 0.01
FOLLOW_SETTLE = 0.9
FOLLOW_CYCLES = 18
FOLLOW_ROOM = 4.5

progress = reporter("line")


def tap_names():
    return [f"tap{k}" for k in range(TAPS)]


def output_names():
    return [f"out{k}" for k in range(TAPS)]


def line_deck(path, period, vdd):
    taps = " ".join(tap_names())
    lines = [f"* ovalock delay line at {period * 1e9:.3f} ns"] + header_lines(top=False)
    lines += [
        "",
        "* supplies and held controls",
        "vsupply vdd 0 {vdd}",
        "vctl vctl_src 0 1.0",
        "rctl vctl_src vctrl 1k",
        "vtrim trim 0 0",
        "vicp icp_ref 0 1.0",
        "",
        "* reference through kit inverters",
        f"vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_DELAY} 60p 60p {period / 2 - 60e-12} {period})",
        "xdrive1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2",
        "xdrive2 clk_b 0 0 vdd vdd in sky130_fd_sc_hd__inv_2",
        "",
        "* bias and line",
        "xbias nbias pbias ibias_line vdd 0 bias_reference",
        f"xline in vctrl ibias_line trim trim trim {taps} icp_ref vdd 0 delay_line",
        "",
        "* one buffer on every tap, odd taps inverting",
        "* Each sense carries the PFD input pair and detector inverter, or their dummy, and a sampler input,",
        "* and the top's wire estimate, as in the IP.",
    ]
    for k in range(TAPS):
        invert = "vdd" if k % 2 else "0"
        lines += [
            f"xbuf{k} tap{k} out{k} sense{k} {invert} vdd 0 phase_buffer",
            f"cout{k} out{k} 0 {PHASE_LOAD}",
            f"xpfd_n{k} 0 sense{k} 0 0 sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74",
            f"xpfd_p{k} vdd sense{k} vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74",
            f"xrange_n{k} range{k} sense{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
            "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"xrange_p{k} range{k} sense{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 "
            "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"cwire{k} sense{k} 0 3f",
        ]
    lines += [
        "",
        ".save " + " ".join(tap_names() + output_names()),
        f".options method=trap {SOLVER}",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class Point:
    voltage: float
    delay: float
    coarse: bool = False
    run: tuple = None


def chain_delays(launch, arrive):
    """Delays of the edges that have left the line so far, paired in order from an empty line"""
    if len(arrive) == 0:
        return []
    return [float(delay) for delay in measure.pair_delays(launch, arrive, max_pending=len(launch))]


def held_delay(delays):
    if len(delays) <= max(HELD_EDGES):
        raise MeasureError(f"{len(delays)} falling edges left the line, the held delay needs {max(HELD_EDGES) + 1}")
    return sum(delays[edge] for edge in HELD_EDGES) / len(HELD_EDGES)


def verdict(delays, target, offset=None):
    """What the falling-edge delays that have left the line so far make of a run"""
    if delays and abs(delays[0] - target) > COARSE_SPAN:
        return "coarse"
    if delays and offset is not None and abs(delays[0] + offset - target) > STEER_SPAN:
        return "coarse"
    if len(delays) > DECISION_EDGE:
        return "figures" if abs(delays[DECISION_EDGE] - target) < SEARCH_TOLERANCE else "settled"
    return "wait"


def figures_start(tap16_rises, period):
    """Time after which every edge of the figures has the settled line behind it"""
    if len(tap16_rises) <= FIRST_PHASE_EDGE + 1:
        raise MeasureError(f"tap 16 rose {len(tap16_rises)} times, the figures need {FIRST_PHASE_EDGE + 2}")
    return float(tap16_rises[FIRST_PHASE_EDGE]) - period / 2


# Transients at a held control voltage, paused while the edges arrive
class Line:
    def __init__(self, workdir, period, vdd):
        self.workdir = workdir
        self.period = period
        self.vdd = vdd
        self.runs = 0
        self.cycles = 0.0
        self.reached = 0.0
        self.first_edge_offset = None
        self.last = None
        self.data = workdir / "line.txt"
        deck = workdir / "line.sp"
        line_deck(deck, period, vdd)
        self.spice = Ngspice(deck, workdir, workdir / "line.log")
        self.spice.command("set num_threads=1")
        self.spice.command("set wr_singlescale")
        self.spice.command("set wr_vecnames")
        self.spice.sync()

    def table(self, names):
        self.spice.sync()
        if self.data.exists():
            self.data.unlink()
        self.spice.command(f"wrdata {self.data.name} " + " ".join(names))
        self.spice.sync()
        table = measure.read_wrdata(self.data)
        self.reached = float(table["time"][-1])
        return table

    def advance(self, stop, names, first=False):
        """Start or resume the transient, pause it just past stop and read the named nodes"""
        if first:
            self.spice.command("destroy all")
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {stop:.6e}")
        if first:
            self.spice.command(f"tran {self.period / STEPS_PER_CYCLE} {FOLLOW_CYCLES * self.period}")
        else:
            self.spice.command("resume")
        return self.table(names)

    def alter(self, voltage):
        self.spice.command(f"alter vctl dc = {voltage:.6f}")

    def edges(self, table, name, edge):
        return measure.crossings(table["time"], measure.signal(table, name), self.vdd / 2, edge)

    def run(self, voltage, target):
        """One point of the search, with the figures' edges where its held delay is within the tolerance"""
        self.runs += 1
        begun = time.monotonic()
        longest = LONGEST_CYCLES * self.period
        self.alter(voltage)
        stop = CLOCK_DELAY + self.period / 2 + target
        table = self.advance(stop, ["tap0", "tap16"], first=True)
        while True:
            launch = self.edges(table, "tap0", LOCK_EDGE)
            delays = chain_delays(launch, self.edges(table, "tap16", LOCK_EDGE))
            found = verdict(delays, target, self.first_edge_offset)
            if found == "coarse":
                point = Point(voltage, delays[0] + (self.first_edge_offset or 0.0), coarse=True)
                break
            if found != "wait":
                self.first_edge_offset = delays[DECISION_EDGE] - delays[0]
                point = Point(voltage, delays[DECISION_EDGE])
                if found == "figures":
                    point = self.figures_run(point, table, target)
                break
            if self.reached >= longest * (1 - 1e-9):
                raise BenchError(f"{len(delays)} falling edges left the line in {LONGEST_CYCLES} cycles at vctrl "
                                 f"{voltage:.4f} V, too few for a line delay")

            # pause again where the edge that decides should have arrived
            edge = DECISION_EDGE if delays else 0
            expected = launch[edge] + target + 2 * COARSE_SPAN if len(launch) > edge else 0.0
            stop = min(max(expected, self.reached + self.period / 8), longest)
            before = self.reached
            table = self.advance(stop, ["tap0", "tap16"])
            if self.reached <= before:
                raise BenchError(f"the transient at vctrl {voltage:.4f} V stopped at {before * 1e9:.3f} ns")

        self.cycles += self.reached / self.period
        self.last = None if point.coarse else point
        kind = "from the first edge" if point.coarse else "figures" if point.run else "second edge"
        progress(f"vctrl {voltage:.5f} V: line delay {point.delay * 1e12:.2f} ps ({kind}, first edge "
                 f"{delays[0] * 1e12:.2f} ps, {self.reached / self.period:.2f} cycles, "
                 f"{time.monotonic() - begun:.1f} s)")
        return point

    def follows(self, voltage):
        """Whether a point at voltage can run on in the paused transient of the last settled point"""
        return (self.last is not None and abs(voltage - self.last.voltage) <= FOLLOW_SPAN
                and self.reached + FOLLOW_ROOM * self.period <= FOLLOW_CYCLES * self.period)

    def follow(self, voltage, target):
        """One point of the search on the paused transient, from the first falling edge launched once vctrl has
        settled, with the figures from the two rising waves after it where its delay is within the tolerance"""
        self.runs += 1
        begun = time.monotonic()
        before = self.reached
        period = self.period
        table = self.table(["tap0", "tap16"])
        self.alter(voltage)

        # Falling edge launched after the settling time, and the next stop where it should arrive
        launched = self.edges(table, "tap0", LOCK_EDGE)
        if launched.size == 0:
            raise BenchError("the paused transient has no falling edge at tap 0 to follow")
        steps = max(np.ceil((self.reached + FOLLOW_SETTLE * period - launched[-1]) / period), 1)
        launch = launched[-1] + steps * period
        stop = launch + target + 2 * COARSE_SPAN
        names = ["tap0", "tap16"]
        while True:
            if stop > FOLLOW_CYCLES * period:
                raise BenchError(f"the transient at vctrl {voltage:.4f} V ran past its {FOLLOW_CYCLES} cycles")
            table = self.advance(stop, names)
            launches = self.edges(table, "tap0", LOCK_EDGE)
            index = int(np.argmin(np.abs(launches - launch)))
            if abs(launches[index] - launch) > period / 4:
                raise BenchError(f"no falling edge at tap 0 near {launch * 1e9:.3f} ns")
            delays = chain_delays(launches, self.edges(table, "tap16", LOCK_EDGE))
            if len(delays) > index:
                break
            stop = self.reached + period / 8
        point = Point(voltage, delays[index], coarse=abs(delays[index] - target) > STEER_SPAN)

        # Figures from the rising waves launched after that edge, up to the third rise at tap 16 after it
        if abs(point.delay - target) < SEARCH_TOLERANCE:
            rises = self.edges(table, "tap0", "rise")
            wave = int(np.searchsorted(rises, launches[index]))
            rising = chain_delays(rises, self.edges(table, "tap16", "rise"))
            if wave >= rises.size or not rising:
                raise MeasureError(f"no rising edge at tap 0 after {launches[index] * 1e9:.3f} ns")
            stop = rises[wave] + period + rising[-1] + FIGURES_MARGIN * period
            table = self.advance(stop, tap_names() + output_names())
            edges = {}
            for name in tap_names() + output_names():
                for edge in measure.EDGES:
                    edges[name, edge] = self.edges(table, name, edge)
            arrivals = chain_delays(edges["tap0", "rise"], edges["tap16", "rise"])
            if len(arrivals) <= wave + 1:
                raise MeasureError(f"tap 16 rose {len(arrivals)} times, the figures need {wave + 2}")
            start = float(edges["tap16", "rise"][wave]) - period / 2
            point = Point(voltage, point.delay, run=(edges, start))

        self.cycles += (self.reached - before) / period
        self.last = point
        kind = "figures" if point.run else "settled edge"
        progress(f"vctrl {voltage:.5f} V: line delay {point.delay * 1e12:.2f} ps ({kind} in the same transient, "
                 f"{(self.reached - before) / period:.2f} cycles, {time.monotonic() - begun:.1f} s)")
        return point

    def figures_run(self, point, table, target):
        """Resume until the phase cycle from the third rising edge closes, and keep every edge"""
        rises = self.edges(table, "tap16", "rise")
        if len(rises) <= 1:
            raise MeasureError("tap 16 has not risen twice by its second falling edge")
        stop = rises[1] + FIRST_PHASE_EDGE * self.period + FIGURES_MARGIN * self.period
        table = self.advance(stop, tap_names() + output_names())
        edges = {}
        for name in tap_names() + output_names():
            for edge in measure.EDGES:
                edges[name, edge] = self.edges(table, name, edge)
        delay = held_delay(chain_delays(edges["tap0", LOCK_EDGE], edges["tap16", LOCK_EDGE]))
        if abs(delay - target) >= SEARCH_TOLERANCE:
            return Point(point.voltage, delay)
        return Point(point.voltage, delay, run=(edges, figures_start(edges["tap16", "rise"], self.period)))

    def close(self):
        self.spice.close()


# Next control voltage of the search
def next_voltage(points, target, vdd):
    if not points:
        return FIRST_GUESS
    if len(points) == 1:
        # Take the reciprocal delay as proportional to vctrl above RECIPROCAL_ORIGIN.
        voltage = RECIPROCAL_ORIGIN + (points[0].voltage - RECIPROCAL_ORIGIN) * points[0].delay / target
        return min(max(voltage, VCTRL_FLOOR), vdd)

    # Pair the nearest point with the widest-spaced settled point near the target, or else the next nearest,
    # because points a fraction of a ps apart give a poor gain.
    def distance(point):
        return abs(point.delay - target)

    nearest = min(points, key=distance)
    others = [point for point in points if point.voltage != nearest.voltage]
    if not others:
        raise BenchError(f"the search repeated vctrl {nearest.voltage:.5f} V")
    local = [point for point in others if not point.coarse and distance(point) < LOCAL_SPAN]
    if local:
        partner = max(local, key=lambda point: abs(point.delay - nearest.delay))
    else:
        partner = min(others, key=distance)

    # Interpolate the reciprocal delay, which is close to linear in vctrl.
    slope = (1 / partner.delay - 1 / nearest.delay) / (partner.voltage - nearest.voltage)
    if slope <= 0:
        low, high = sorted((nearest.voltage, partner.voltage))
        raise BenchError(f"line delay does not fall as vctrl rises ({low:.4f} V, {high:.4f} V)")
    voltage = nearest.voltage + (1 / target - 1 / nearest.delay) / slope

    # Bend the step by the curvature where the points are still far apart.
    if partner.coarse and len(points) >= 3:
        third = min((point for point in others if point is not partner), key=distance, default=None)
        curved = quadratic([nearest, partner, third], target) if third else None
        if curved is not None and abs(curved - voltage) < abs(voltage - nearest.voltage) / 2:
            voltage = curved
    return min(max(voltage, VCTRL_FLOOR), vdd)


def quadratic(points, target):
    """Voltage where a parabola in the reciprocal delay through three points meets the target"""
    values = [(1 / point.delay, point.voltage) for point in points]
    if len({y for y, _ in values}) < 3:
        return None
    y = 1 / target
    voltage = 0.0
    for k, (yk, vk) in enumerate(values):
        weight = 1.0
        for j, (yj, _) in enumerate(values):
            if j != k:
                weight *= (y - yj) / (yk - yj)
        voltage += weight * vk
    return voltage


# Held control voltage that sets the line delay
def search(line, target, points):
    points = list(points)
    for _ in range(SEARCH_STEPS):
        voltage = next_voltage(points, target, line.vdd)
        same = [point for point in points if point.voltage == voltage]
        if same and voltage not in (VCTRL_FLOOR, line.vdd):
            raise BenchError(f"the search repeated vctrl {voltage:.5f} V")
        if same:
            side = "slower" if same[0].delay > target else "faster"
            raise BenchError(f"the line is {side} than {target * 1e12:.1f} ps even at vctrl {voltage:.3f} V "
                             f"({same[0].delay * 1e12:.1f} ps)")
        point = line.follow(voltage, target) if line.follows(voltage) else line.run(voltage, target)
        points.append(point)
        if point.run is not None:
            return point, points
    raise BenchError(f"no vctrl within {SEARCH_STEPS} steps sets the line to {target * 1e12:.1f} ps")


def figures(run, period):
    # Only settled edges arrive, but any earlier edge may launch them.
    edges, start = run
    rises = [edges[name, "rise"] for name in tap_names()]
    falls = [edges[name, "fall"] for name in tap_names()]
    outputs = [edges[name, "rise"] for name in output_names()]
    late_rises = [times[times > start] for times in rises]
    late_falls = [times[times > start] for times in falls]
    late_outputs = [times[times > start] for times in outputs]
    phases = [late_outputs[STAGES]] + late_outputs[1:STAGES]
    spacing, pair, signed = line_figures.worst_spacing(phases, period)
    errors = measure.spacing_errors(phases, period)
    return {
        "alternation": line_figures.alternation(errors),
        "spacing": spacing,
        "pair": pair,
        "signed": signed,
        "rise_fall": line_figures.rise_fall(rises, falls, late_rises, late_falls),
        "forms": line_figures.buffer_forms(rises, falls, late_outputs),
    }


def report(results):
    worst = max(results, key=lambda result: result["spacing"])
    print(f"spacing_error_ps = {worst['spacing'] * 1e12:.3f}")
    print(f"spacing_pair = {worst['pair']}")
    print(f"spacing_signed_ps = {worst['signed'] * 1e12:.3f}")
    for key, name in (("rise_fall", "rise_fall_ps"), ("forms", "buffer_forms_ps"), ("alternation", "alternation_ps")):
        value = max((result[key] for result in results), key=abs)
        print(f"{name} = {value * 1e12:.3f}")


def main(opened):
    parser = argparse.ArgumentParser(description="Phase spacing of the delay line at a held lock error.")
    parser.add_argument("--fref", type=float, default=4e8,
                        help="reference frequency where SIGNOFF_FREF is not set")
    arguments = parser.parse_args()
    workdir = Path(need_env("SIGNOFF_DIR"))
    vdd = float(need_env("SIGNOFF_VDD"))
    fref = float(os.environ.get("SIGNOFF_FREF") or arguments.fref)
    period = 1 / fref
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    progress(f"corner {need_env('SIGNOFF_CORNER')}, seed {seed}, {fref / 1e6:.0f} MHz")

    begun_load = time.monotonic()
    line = Line(workdir, period, vdd)
    opened.append(line)
    progress(f"deck loaded in {time.monotonic() - begun_load:.1f} s")
    results = []
    try:
        points = []
        for error in LOCK_ERRORS:
            progress(f"searching for a lock error of {error * 1e12:+.0f} ps")
            point, points = search(line, period + error, points)
            result = figures(point.run, period)
            result.update(voltage=point.voltage, delay=point.delay, error=error)
            results.append(result)
            tag = "plus" if error > 0 else "minus"
            print(f"vctrl_{tag}_v = {point.voltage:.5f}")
            print(f"spacing_{tag}_ps = {result['spacing'] * 1e12:.3f}", flush=True)
            progress(f"lock error {(point.delay - period) * 1e12:+.3f} ps at {point.voltage:.5f} V: worst spacing "
                     f"{result['spacing'] * 1e12:.2f} ps at pair {result['pair']}, rise-fall "
                     f"{result['rise_fall'] * 1e12:+.2f} ps, buffer forms {result['forms'] * 1e12:+.2f} ps, "
                     f"alternation {result['alternation'] * 1e12:+.2f} ps")
    finally:
        line.close()
    report(results)


def costs(begun, opened):
    for line in opened:
        print(f"line_runs = {line.runs}")
        print(f"line_cycles = {line.cycles:.1f}")
    print(f"run_seconds = {time.monotonic() - begun:.0f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)


if __name__ == "__main__":
    started = time.monotonic()
    opened = []
    try:
        main(opened)
    except (BenchError, MeasureError) as error:
        costs(started, opened)
        print(f"line: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    costs(started, opened)
