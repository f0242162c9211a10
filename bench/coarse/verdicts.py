"""Coarse path figures"""

import math
from collections import namedtuple

import numpy as np

STAGES = 16
CODES = 16
WINDOW = (0.5, 1.5)
VERDICTS = ("under", "in", "over", "none", "unread")

# A register output further than this share of the supply from its rail is not at a logic level
LOGIC_MARGIN = 0.25


class VerdictError(ValueError):
    pass


def as_delay(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise VerdictError(f"{name}: delay must be a number, got {value!r}") from None
    if math.isnan(number) or number <= 0:
        raise VerdictError(f"{name}: delay must be positive, got {value!r}")
    return number


# Range verdict from the detector's registered outputs
def read_verdict(under, over, valid, half):
    levels = {"under": under, "over": over, "valid": valid}
    for name, level in levels.items():
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise VerdictError(f"{name} is not a voltage: {level!r}")
        if min(abs(level), abs(level - 2 * half)) > LOGIC_MARGIN * 2 * half:
            raise VerdictError(f"{name} sits at {level:.3f} V, between the logic levels")
    if not valid > half:
        return "none"
    if under > half and over > half:
        raise VerdictError("under and over are both asserted")
    if under > half:
        return "under"
    if over > half:
        return "over"
    return "in"


# Line delay from the first edges of an empty line
def first_delay(tap0_rise, tap0_fall, tap16_rise, tap16_fall):
    """Mean of the first rising and first falling delays; a lone direction is used alone"""
    delays = []
    for launch, arrive, edge in ((tap0_rise, tap16_rise, "rising"), (tap0_fall, tap16_fall, "falling")):
        launch = np.asarray(launch, dtype=float)
        arrive = np.asarray(arrive, dtype=float)
        if arrive.size == 0:
            continue
        if launch.size == 0:
            raise VerdictError(f"tap 16 has a {edge} edge but tap 0 has none")
        delay = arrive[0] - launch[0]
        if delay <= 0:
            raise VerdictError(f"first {edge} edge at tap 16 ({arrive[0]:.4e} s) precedes tap 0's "
                               f"({launch[0]:.4e} s)")
        delays.append(delay)
    if not delays:
        return None
    return float(np.mean(delays))


# Delay known only to exceed its value
class AtLeast(float):
    pass


# Flight of one edge along a chain of taps
def chain_arrival(taps, launch, hop_limit):
    """taps: edge times of one direction at each tap of the chain, tap 0 first. Each hop takes the first edge
    after the one before, which is the same edge while every hop is shorter than hop_limit (the spacing of
    like edges). Returns the arrival at the last tap, or None while the edge is still on its way."""
    when = launch
    for index, edges in enumerate(taps[1:], 1):
        later = edges[edges > when]
        if later.size == 0:
            return None
        if later[0] - when >= hop_limit:
            raise VerdictError(f"a hop to chain tap {index} took {later[0] - when:.4e} s, not under "
                               f"{hop_limit:.4e} s, so an edge was lost or the chain is too coarse")
        when = later[0]
    return float(when)


# Line delay of one dwell
def dwell_delay(rise_taps, fall_taps, settled, end, hop_limit):
    """Mean of the first rising and the first falling flight launched at or after settled and arrived by end;
    a lone direction is used alone.

    Returns (delay, bound). With no such flight the delay is None, and bound is the longest time that a flight
    launched at or after settled spent in the line by end without arriving (None if none was launched), so the
    line delay is known to exceed it.
    """
    if not end > settled:
        raise VerdictError(f"dwell ends at {end:.4e} s, not after {settled:.4e} s")
    delays, bounds = [], []
    for taps, edge in ((rise_taps, "rising"), (fall_taps, "falling")):
        if len(taps) < 2:
            raise VerdictError(f"the {edge} chain needs at least 2 taps, got {len(taps)}")
        taps = [ordered_edges(edges, f"{edge} tap") for edges in taps]
        launch = taps[0][(taps[0] >= settled) & (taps[0] < end)]
        if launch.size == 0:
            continue
        arrival = chain_arrival(taps, launch[0], hop_limit)
        if arrival is not None and arrival <= end:
            delays.append(arrival - launch[0])
        else:
            bounds.append(float(end - launch[0]))
    if delays:
        return float(np.mean(delays)), None
    return None, (max(bounds) if bounds else None)


def ordered_edges(edges, name):
    try:
        array = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise VerdictError(f"{name} edges are not numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise VerdictError(f"{name} edges must be a list of finite times")
    if np.any(np.diff(array) <= 0):
        raise VerdictError(f"{name} edges must increase")
    return array


# DAC levels read at DC
def check_levels(levels, vdd):
    """levels[code] in volts; every level must lie between the rails and rise with the code"""
    if len(levels) != CODES:
        raise VerdictError(f"need {CODES} DAC levels, got {len(levels)}")
    values = []
    for code, level in enumerate(levels):
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise VerdictError(f"level of code {code} is not a voltage: {level!r}")
        if not 0 < level < vdd:
            raise VerdictError(f"level of code {code} sits at {level:.4f} V, outside the rails")
        values.append(float(level))
    for code in range(1, len(values)):
        if not values[code] > values[code - 1]:
            raise VerdictError(f"level of code {code} ({values[code]:.4f} V) is not above code {code - 1}'s "
                               f"({values[code - 1]:.4f} V)")
    return values


# Ratio of every code step
def step_ratios(delays):
    """delays[code] with code 15 the fastest; returns the ratio of code c-1 over code c, for c = 15 .. 1"""
    if len(delays) < 2:
        raise VerdictError(f"need the delays of at least 2 codes, got {len(delays)}")
    values = [as_delay(delay, f"code {code}") for code, delay in enumerate(delays)]
    return {code: values[code - 1] / values[code] for code in range(len(values) - 1, 0, -1)}


def largest_step(delays):
    ratios = step_ratios(delays)
    code = max(ratios, key=lambda key: ratios[key])
    return ratios[code], code


def smallest_step(delays):
    ratios = step_ratios(delays)
    code = min(ratios, key=lambda key: ratios[key])
    return ratios[code], code


# Detector edges from the verdicts
Edge = namedtuple("Edge", "faster slower faster_label slower_label")


def check_points(points):
    for label, delay, verdict in points:
        if verdict not in VERDICTS:
            raise VerdictError(f"{label}: unknown verdict {verdict!r}")
        if delay is not None:
            as_delay(delay, str(label))


def window_edges(points):
    """points: (label, delay in periods or None for no tap-16 edge, verdict)

    The in verdicts inside the window span the detector's own window. Each edge lies between the outermost
    of them and the next point beyond it, whatever that point reads, so a stray verdict inside the span is
    judged against the edges and does not move them. An edge with no point beyond it is unmeasured (None).
    """
    check_points(points)
    known = [(label, delay, verdict) for label, delay, verdict in points
             if delay is not None and not isinstance(delay, AtLeast)]
    inside = [(delay, label) for label, delay, verdict in known if verdict == "in" and WINDOW[0] <= delay <= WINDOW[1]]
    if not inside:
        return None, None
    fastest, slowest = min(inside), max(inside)
    below = [(delay, label) for label, delay, _ in known if delay < fastest[0]]
    above = [(delay, label) for label, delay, _ in known if delay > slowest[0]]
    low = high = None
    if below:
        neighbour = max(below)
        low = Edge(neighbour[0], fastest[0], neighbour[1], fastest[1])
    if above:
        neighbour = min(above)
        high = Edge(slowest[0], neighbour[0], slowest[1], neighbour[1])
    return low, high


def edge_middle(edge):
    return None if edge is None else 0.5 * (edge.faster + edge.slower)


# Codes whose verdict contradicts their delay
def misclassified(points, low_edge, high_edge, stages=STAGES):
    """points: (label, delay in periods or None for no tap-16 edge, verdict); edges in periods or None

    A missing delay means the line is slower than the run, which lies past the window.
    Where the detector's own edge is unmeasured, the window's edge stands in for it.
    A point whose verdict or delay could not be read is always counted. A delay known only as a lower bound
    (AtLeast) confirms over and none once it reaches a stage below the upper edge, and nothing else.
    """
    check_points(points)
    stage = 1.0 / stages
    low = WINDOW[0] if low_edge is None else low_edge
    high = WINDOW[1] if high_edge is None else high_edge
    wrong = []
    for label, delay, verdict in points:
        slow = math.inf if delay is None else delay
        if verdict == "unread":
            wrong.append((label, "its verdict or line delay could not be read"))
        elif isinstance(delay, AtLeast):
            if verdict not in ("over", "none") or delay < high - stage:
                wrong.append((label, f"reads {verdict} with the line delay known only to exceed {delay:.3f} periods"))
        elif verdict == "in" and not WINDOW[0] <= slow <= WINDOW[1]:
            wrong.append((label, f"reads in at {slow:.3f} periods, outside {WINDOW[0]} to {WINDOW[1]}"))
        elif verdict == "under" and slow > low + stage:
            wrong.append((label, f"reads under at {slow:.3f} periods, over a stage above the edge {low:.3f}"))
        elif verdict in ("over", "none") and slow < high - stage:
            wrong.append((label, f"reads {verdict} at {slow:.3f} periods, over a stage below the edge {high:.3f}"))
    return wrong


# Settling of one step
def settle_time(time, value, start, stop, tolerance):
    """Time from start until value stays within tolerance of its value at stop"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise VerdictError("time and value must be equal series of at least 2 samples")
    if not time[0] <= start < stop <= time[-1]:
        raise VerdictError(f"step {start:.4e} .. {stop:.4e} s lies outside the data {time[0]:.4e} .. "
                           f"{time[-1]:.4e} s")
    if tolerance <= 0:
        raise VerdictError("tolerance must be positive")
    final = float(np.interp(stop, time, value))
    inside = (time > start) & (time <= stop)
    outside = inside & (np.abs(value - final) > tolerance)
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    # interpolate the last crossing into the band
    if last + 1 < time.size:
        before, after = abs(value[last] - final), abs(value[last + 1] - final)
        fraction = 0.0 if before == after else (before - tolerance) / (before - after)
        crossing = time[last] + min(max(fraction, 0.0), 1.0) * (time[last + 1] - time[last])
    else:
        crossing = time[last]
    return float(crossing - start)


def slowest_settle(settles):
    """settles: {(from code, to code): seconds}; returns the slowest and its step"""
    if not settles:
        raise VerdictError("no step was timed")
    step = max(settles, key=lambda key: settles[key])
    return settles[step], step
