#!/usr/bin/env python3
"""Loop and line measurements"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

PHASES = 16
EDGES = ("rise", "fall")


class MeasureError(ValueError):
    pass


def progress(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


def as_edges(edges, name):
    try:
        array = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a list of edge times ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: edge times must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: edge times must be finite")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: edge times must increase")
    return array


def as_series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric series ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: series must be one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name}: series is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: series holds a non-finite value")
    return array


def as_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    return number


def as_positive(value, name):
    number = as_number(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return number


def as_count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # check header
    _, names = lines[0]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line (write with 'set wr_vecnames')")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected 'time'")
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector after time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a column name")

    # parse rows
    rows = []
    numbers = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)} "
                "(write with 'set wr_singlescale')")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row{'' if len(rows) == 1 else 's'}, need at least 2")

    # check time
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = numbers[int(np.argmax(steps <= 0)) + 1]
        raise MeasureError(f"{path}:{bad}: time does not increase")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def signal(data, name):
    candidates = [name, f"v({name})", name.lower(), f"v({name.lower()})"]
    if name.lower().startswith("i(") and name.endswith(")"):
        candidates.append(f"{name[2:-1].lower()}#branch")
    elif name.lower().endswith("#branch"):
        candidates.append(f"i({name[:-7].lower()})")
    for candidate in candidates:
        if candidate in data:
            return data[candidate]
    raise MeasureError(f"unknown signal {name!r}; the data holds {', '.join(data)}")


def crossings(time, value, level, edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time = as_series(time, "time")
    value = as_series(value, "value")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples, value has {value.size}")
    if time.size < 2:
        raise MeasureError("need at least 2 samples to find a crossing")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    level = as_number(level, "level")

    # find sample pairs that straddle the level
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate between the pair
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_delays(launch_edges, arrive_edges, max_pending=4):
    launch = as_edges(launch_edges, "launch edges")
    arrive = as_edges(arrive_edges, "arrive edges")
    max_pending = as_count(max_pending, "max_pending", 0)

    # check counts
    if arrive.size == 0:
        raise MeasureError("no arrive edge found")
    if arrive.size > launch.size:
        raise MeasureError(
            f"{arrive.size} arrive edges but only {launch.size} launch edges; "
            "the line did not start empty or an edge was split")
    # Limit the edges left in the line at the end, because a line that stalls
    # would otherwise be judged on its first few edges alone.
    pending = launch.size - arrive.size
    if pending > max_pending:
        raise MeasureError(
            f"{pending} launch edges never arrived (at most {max_pending} may be in the line)")

    # pair in order
    delays = arrive - launch[:arrive.size]
    if np.any(delays <= 0):
        bad = int(np.argmax(delays <= 0))
        raise MeasureError(
            f"arrive edge {bad} at {arrive[bad]:.6e} s does not follow its launch edge "
            f"at {launch[bad]:.6e} s")
    return delays


def phase_errors(launch_edges, arrive_edges, period, max_pending=4):
    period = as_positive(period, "period")
    return pair_delays(launch_edges, arrive_edges, max_pending) - period


def settle_cycles(errors, limit, start_index=0, min_hold=4):
    errors = as_series(errors, "errors")
    limit = as_positive(limit, "limit")
    min_hold = as_count(min_hold, "min_hold", 1)
    start_index = as_count(start_index, "start_index", 0)
    if start_index >= errors.size:
        raise MeasureError(f"start_index {start_index} is past the {errors.size} errors")

    # find the last error outside the limit
    outside = np.flatnonzero(np.abs(errors[start_index:]) > limit)
    settled = start_index if outside.size == 0 else start_index + int(outside[-1]) + 1
    if settled == errors.size:
        raise MeasureError(
            f"never settled: last error {errors[-1] * 1e12:.1f} ps is outside {limit * 1e12:.1f} ps")

    # require the settled run to last
    held = errors.size - settled
    if held < min_hold:
        raise MeasureError(
            f"settled at cycle {settled} but only {held} cycles follow, need {min_hold}")
    return settled - start_index


def last_errors(errors, count, minimum):
    errors = as_series(errors, "errors")
    count = as_count(count, "count", minimum)
    if count > errors.size:
        raise MeasureError(f"count {count} exceeds the {errors.size} errors")
    return errors[-count:]


def static_error(errors, count):
    return float(np.mean(last_errors(errors, count, 1)))


def jitter_pp(errors, count):
    window = last_errors(errors, count, 2)
    return float(np.max(window) - np.min(window))


def drift_per_cycle(errors):
    window = as_series(errors, "errors")
    if window.size < 2:
        raise MeasureError(f"need at least 2 errors for a drift, got {window.size}")

    # least-squares slope against the cycle index
    index = np.arange(window.size, dtype=float)
    index -= index.mean()
    return float(np.sum(index * (window - window.mean())) / np.sum(index * index))


def quiet_window(errors, count, max_drift, start_index=0):
    errors = as_series(errors, "errors")
    count = as_count(count, "count", 2)
    max_drift = as_positive(max_drift, "max_drift")
    start_index = as_count(start_index, "start_index", 0)

    # first window from start_index whose error drifts less than max_drift a cycle
    for first in range(start_index, errors.size - count + 1):
        if abs(drift_per_cycle(errors[first:first + count])) < max_drift:
            return first
    raise MeasureError(
        f"no {count} cycles from cycle {start_index} drift less than {max_drift * 1e12:.2f} ps a cycle "
        f"({errors.size} errors)")


def shrink_per_cycle(errors, final, smallest):
    errors = as_series(errors, "errors")
    final = as_number(final, "final")
    smallest = as_positive(smallest, "smallest")

    # ratio of successive distances from the final error, while they are well above the hold's ripple
    distance = errors - final
    ratios = [distance[n + 1] / distance[n] for n in range(errors.size - 1)
              if abs(distance[n]) > smallest and abs(distance[n + 1]) > smallest]
    if not ratios:
        raise MeasureError(f"no two successive errors lie {smallest * 1e12:.1f} ps away from the final error")
    return float(np.median(ratios))


def decay_fit(errors, largest_ratio=0.97):
    """Final value, amplitude and ratio of errors[n] = final + amplitude * ratio ** n, with the rms residual

    The ratio is found on a grid and refined by golden section, with the final value and amplitude solved by
    least squares at each ratio."""
    errors = as_series(errors, "errors")
    if errors.size < 4:
        raise MeasureError(f"need at least 4 errors for a decay fit, got {errors.size}")
    largest_ratio = as_positive(largest_ratio, "largest_ratio")
    if largest_ratio >= 1:
        raise MeasureError(f"largest_ratio {largest_ratio} must lie below 1")
    index = np.arange(errors.size, dtype=float)

    def solve(ratio):
        basis = np.column_stack([np.ones(errors.size), ratio ** index])
        (final, amplitude), *_ = np.linalg.lstsq(basis, errors, rcond=None)
        residual = errors - final - amplitude * ratio ** index
        return float(np.sum(residual * residual)), float(final), float(amplitude)

    # coarse grid, then golden section around the best point
    grid = np.linspace(0.0, largest_ratio, 98)
    costs = [solve(ratio)[0] for ratio in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (5 ** 0.5 - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    ratio = 0.5 * (low + high)
    cost, final, amplitude = solve(ratio)
    return {"final": final, "amplitude": amplitude, "ratio": float(ratio),
            "residual_rms": float((cost / errors.size) ** 0.5)}


def insertion_delay(reference_edges, output_edges):
    reference = as_edges(reference_edges, "reference edges")
    output = as_edges(output_edges, "output edges")
    if output.size == 0:
        raise MeasureError("no output edge")

    # delay from the latest reference edge before each output edge
    index = np.searchsorted(reference, output, side="left") - 1
    if np.any(index < 0):
        raise MeasureError(f"output edge at {output[0]:.6e} s has no reference edge before it")
    return float(np.mean(output - reference[index]))


def spacing_errors(phase_edges, period):
    period = as_positive(period, "period")
    if len(phase_edges) != PHASES:
        raise MeasureError(f"need edges of {PHASES} phases, got {len(phase_edges)}")
    phases = [as_edges(edges, f"ph[{k}]") for k, edges in enumerate(phase_edges)]
    for k, edges in enumerate(phases):
        if edges.size == 0:
            raise MeasureError(f"ph[{k}] has no edge")

    # walk ph[1] .. ph[15] and back to ph[0] from every ph[0] edge
    starts = phases[0]
    times = [starts]
    complete = np.ones(starts.size, dtype=bool)
    for k in list(range(1, PHASES)) + [0]:
        index = np.searchsorted(phases[k], times[-1], side="right")
        complete &= index < phases[k].size
        times.append(phases[k][np.minimum(index, phases[k].size - 1)])
    if not np.any(complete):
        raise MeasureError("no complete cycle of 16 phases after a ph[0] edge")

    # compare each step with period/16
    table = np.stack(times, axis=1)[complete]
    return np.diff(table, axis=1) - period / PHASES


def worst_spacing_error(phase_edges, period):
    errors = spacing_errors(phase_edges, period)
    magnitude = np.abs(errors)
    cycle, pair = np.unravel_index(int(np.argmax(magnitude)), magnitude.shape)
    return float(magnitude[cycle, pair]), int(pair)


def supply_power(time, current, vdd, t_start, t_stop):
    time = as_series(time, "time")
    current = as_series(current, "current")
    if current.size != time.size:
        raise MeasureError(f"time has {time.size} samples, current has {current.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if np.ndim(vdd) == 0:
        voltage = np.full(time.size, as_positive(vdd, "vdd"))
    else:
        voltage = as_series(vdd, "vdd")
        if voltage.size != time.size:
            raise MeasureError(f"time has {time.size} samples, vdd has {voltage.size}")
    t_start = as_number(t_start, "t_start")
    t_stop = as_number(t_stop, "t_stop")
    if not t_start < t_stop:
        raise MeasureError(f"window start {t_start:.6e} s is not before its stop {t_stop:.6e} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start:.6e} .. {t_stop:.6e} s lies outside the data "
            f"{time[0]:.6e} .. {time[-1]:.6e} s")

    # clip the samples to the window
    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))
    power = np.interp(window, time, voltage * -current)

    # weight by time, because ngspice steps are uneven
    mean = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window)) / (t_stop - t_start))
    # A source that delivers power carries a negative ngspice current, so a
    # negative mean means the wrong source or an already inverted current.
    if mean <= 0:
        raise MeasureError(
            f"mean supply power {mean:.3e} W is not positive; pass the source's own "
            "current, i(vdd), which is negative while it delivers power")
    return mean


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure lock settling, static error and jitter.")
    parser.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--launch", required=True, help="line input or reference signal")
    parser.add_argument("--arrive", required=True, help="line output signal")
    parser.add_argument("--period", required=True, type=float, help="reference period in s")
    parser.add_argument("--edge", choices=EDGES, default="rise")
    parser.add_argument("--limit", type=float, default=80e-12, help="settling limit in s")
    parser.add_argument("--level", type=float, default=0.9, help="threshold in V")
    parser.add_argument("--start", type=int, default=0, help="first cycle counted for settling")
    parser.add_argument("--count", type=int, default=16,
                        help="settled cycles for static error and jitter")
    args = parser.parse_args(argv)

    try:
        # read the waveforms
        progress(f"reading {args.file}")
        data = read_wrdata(args.file)
        time = data["time"]
        launch_wave = signal(data, args.launch)
        arrive_wave = signal(data, args.arrive)
        progress(f"{time.size} samples from {time[0]:.3e} to {time[-1]:.3e} s")

        # find the edges
        launch = crossings(time, launch_wave, args.level, args.edge)
        arrive = crossings(time, arrive_wave, args.level, args.edge)
        progress(f"{launch.size} {args.launch} and {arrive.size} {args.arrive} {args.edge} edges")

        # measure the errors
        errors = phase_errors(launch, arrive, args.period)
        settle = settle_cycles(errors, args.limit, args.start, min_hold=args.count)
        static = static_error(errors, args.count)
        jitter = jitter_pp(errors, args.count)
        progress(f"settled after {settle} of {errors.size} cycles")
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    print(f"settle_cycles = {settle}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")
    print(f"jitter_pp_ps = {jitter * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
