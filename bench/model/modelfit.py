"""Model parameters and loop figures from block measurements"""

import math

import numpy as np

STALLED = 1e-6
EXTRAPOLATION_LIMIT = 4.0


class FitError(ValueError):
    pass


def as_array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise FitError(f"{name}: need at least {minimum} values, got {array.size if array.ndim == 1 else array.shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: holds a value that is not finite")
    return array


def rising(array, name):
    if np.any(np.diff(array) <= 0):
        raise FitError(f"{name}: must rise strictly")
    return array


# Measured line delays against rising control voltages
def measured_delays(voltages, delays):
    voltages = rising(as_array(voltages, "measured voltages"), "measured voltages")
    delays = as_array(delays, "measured delays")
    if delays.size != voltages.size:
        raise FitError(f"{voltages.size} voltages but {delays.size} delays")
    if np.any(delays <= 0):
        raise FitError("a measured delay is not positive")
    return voltages, delays


# Line delay of every trim from the trim-0 curve and the replica current
def line_rows(grid, voltages, delays, currents):
    """Map each trim's replica current onto the trim-0 curve.

    The stages see only vbn and vbp, which the replica copies, so two settings with the same replica current
    have the same delay. Currents below the measured range are extrapolated on the last log-log slope down to
    a quarter of the lowest, and a line slower than that is given as stalled."""
    grid = rising(as_array(grid, "grid"), "grid")
    voltages, delays = measured_delays(voltages, delays)
    if set(currents) != set(range(8)):
        raise FitError(f"need the replica current of trims 0 to 7, got {sorted(currents)}")
    rows = {trim: as_array(currents[trim], f"replica current of trim {trim}") for trim in currents}
    for trim, row in rows.items():
        if row.size != grid.size:
            raise FitError(f"trim {trim}: {row.size} currents for {grid.size} grid points")
        if np.any(row <= 0):
            raise FitError(f"trim {trim}: a replica current is not positive")

    # trim-0 current at each measured point, and delay against current
    measured = np.interp(voltages, grid, rows[0])
    order = np.argsort(measured)
    log_current = np.log(measured[order])
    log_delay = np.log(delays[order])
    if np.any(np.diff(log_current) <= 0):
        raise FitError("the trim-0 replica current does not rise with vctrl over the measured points")
    low_slope = (log_delay[1] - log_delay[0]) / (log_current[1] - log_current[0])
    high_slope = (log_delay[-1] - log_delay[-2]) / (log_current[-1] - log_current[-2])

    table = []
    for trim in range(8):
        row = []
        for current in rows[trim]:
            value = math.log(current)
            if value < log_current[0]:
                if value < log_current[0] - math.log(EXTRAPOLATION_LIMIT):
                    row.append(STALLED)
                    continue
                row.append(math.exp(log_delay[0] + low_slope * (value - log_current[0])))
            elif value > log_current[-1]:
                row.append(math.exp(log_delay[-1] + high_slope * (value - log_current[-1])))
            else:
                row.append(math.exp(np.interp(value, log_current, log_delay)))
        table.append(row)
    return table


# Delay row on a grid from measured points, log-linear between them and on the end slopes beyond
def log_row(grid, voltages, delays):
    grid = as_array(grid, "grid")
    voltages, delays = measured_delays(voltages, delays)
    logs = np.log(delays)
    low_slope = (logs[1] - logs[0]) / (voltages[1] - voltages[0])
    high_slope = (logs[-1] - logs[-2]) / (voltages[-1] - voltages[-2])
    row = []
    for voltage in grid:
        if voltage < voltages[0]:
            value = logs[0] + low_slope * (voltage - voltages[0])
        elif voltage > voltages[-1]:
            value = logs[-1] + high_slope * (voltage - voltages[-1])
        else:
            value = float(np.interp(voltage, voltages, logs))
        row.append(STALLED if value >= math.log(STALLED) else math.exp(value))
    return row


# Grid points that bound a stretch of control voltage, with a margin on either side
def bounding_points(grid, low, high, margin=0.01):
    grid = rising(as_array(grid, "grid"), "grid")
    if not low <= high:
        raise FitError(f"stretch from {low} to {high} V does not rise")
    below = grid[grid <= low - margin]
    above = grid[grid >= high + margin]
    if below.size == 0 or above.size == 0:
        raise FitError(f"the grid does not reach past {low:.3f} to {high:.3f} V")
    return [float(point) for point in grid if below[-1] <= point <= above[0]]


def line_delay_at(grid, row, voltage):
    """Delay at one voltage, interpolated on the log of the delay"""
    grid = as_array(grid, "grid")
    row = as_array(row, "delay row")
    return float(math.exp(np.interp(voltage, grid, np.log(row))))


# Control voltage of a line delay, where the row falls through it
def lock_voltage(grid, row, delay):
    grid = as_array(grid, "grid")
    row = as_array(row, "delay row")
    if delay <= 0:
        raise FitError(f"delay {delay} is not positive")
    for index in range(grid.size - 1):
        slow, fast = row[index], row[index + 1]
        if slow >= delay >= fast and slow > fast:
            fraction = math.log(slow / delay) / math.log(slow / fast)
            return float(grid[index] + fraction * (grid[index + 1] - grid[index]))
    raise FitError(f"no control voltage gives a delay of {delay * 1e9:.3f} ns "
                   f"(the row spans {row.min() * 1e9:.3f} to {row.max() * 1e9:.3f} ns)")


def delay_gain(grid, row, voltage, span=0.02):
    """Delay gain |dD/dV| in s/V by a central difference on the interpolated row"""
    slow = line_delay_at(grid, row, voltage - span / 2)
    fast = line_delay_at(grid, row, voltage + span / 2)
    return (slow - fast) / span


# Loop gain per reference cycle
def beta(gain, current, capacitance):
    for value, name in ((gain, "delay gain"), (current, "pump current"), (capacitance, "capacitance")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"{name} must be a positive number, got {value!r}")
    return gain * current / capacitance


def bandwidth_ratio(loop_beta):
    return loop_beta / (2 * math.pi)


# Decay ratio per cycle of a settling error, from a log-linear fit
def beta_from_decay(errors, final=None, upper=0.8, lower=0.05):
    errors = as_array(errors, "errors", minimum=3)
    final = errors[-1] if final is None else final
    offset = errors - final
    step = offset[0]
    if step == 0:
        raise FitError("the first error equals the final one, so there is no step")
    share = offset / step
    inside = np.flatnonzero((share <= upper) & (share >= lower))
    if inside.size < 2:
        raise FitError(f"fewer than 2 cycles between {upper:.0%} and {lower:.0%} of the step")
    slope = np.polyfit(inside, np.log(share[inside]), 1)[0]
    return 1.0 - math.exp(slope)


# Cycles until the error stays within a share of the step around its final value
def settle_cycles(errors, step, share=0.1, tail=1):
    errors = as_array(errors, "errors")
    if not isinstance(step, (int, float)) or not math.isfinite(step) or step == 0:
        raise FitError(f"step must be a non-zero number, got {step!r}")
    if not isinstance(tail, int) or not 1 <= tail < errors.size:
        raise FitError(f"tail must be an integer from 1 to {errors.size - 1}, got {tail!r}")
    final = float(np.mean(errors[-tail:]))
    outside = np.flatnonzero(np.abs(errors - final) > share * abs(step))
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    if settled > errors.size - tail:
        raise FitError(f"the error leaves the band at cycle {settled}, inside the last {tail} that set its final value")
    return settled


# Step that a loop removes, from its first error to its final one
def step_size(errors, tail=1):
    errors = as_array(errors, "errors")
    if not isinstance(tail, int) or not 1 <= tail < errors.size:
        raise FitError(f"tail must be an integer from 1 to {errors.size - 1}, got {tail!r}")
    return float(errors[0] - np.mean(errors[-tail:]))


def settling_error_pct(model_cycles, transistor_cycles):
    for value, name in ((model_cycles, "model cycles"), (transistor_cycles, "transistor cycles")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise FitError(f"{name} must be a count, got {value!r}")
    if transistor_cycles == 0:
        raise FitError("the transistor run settled at once, so no percentage can be formed")
    return 100.0 * abs(model_cycles - transistor_cycles) / transistor_cycles


# Worst of named figures
def worst(figures, larger=True):
    if not figures:
        raise FitError("no figure to choose from")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name}: not a number ({value!r})")
    pick = max if larger else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


# Time constant of a first-order step
def step_tau(time, wave, start_time, share=1 - math.exp(-1)):
    time = rising(as_array(time, "time"), "time")
    wave = as_array(wave, "wave")
    if wave.size != time.size:
        raise FitError(f"{time.size} times but {wave.size} values")
    before = wave[time <= start_time]
    if before.size == 0:
        raise FitError("no sample before the step")
    initial, final = before[-1], wave[-1]
    if abs(final - initial) < 1e-3:
        raise FitError(f"the step is only {abs(final - initial) * 1e3:.2f} mV")
    target = initial + share * (final - initial)
    after = time > start_time
    crossed = np.flatnonzero(after & ((wave - target) * np.sign(final - initial) >= 0))
    if crossed.size == 0:
        raise FitError("the wave never reaches its share of the step")
    index = int(crossed[0])
    fraction = (target - wave[index - 1]) / (wave[index] - wave[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - start_time)


# Delay, slew, tail and offset of the buffer's charge of vlf
def charge_figures(time, wave, start_time, level, capacitance, moved=10e-3, flat=2e-3, flat_time=5e-9,
                   band=0.01):
    """The slew is taken between 20% and 80% of the step, past the charge shared when the switch closes. The
    tail is the time constant that brings vlf from 80% of the step to within 1% of it, where it stays, at the
    time the waveform does, so a ringing buffer is modelled by when it has settled."""
    time = rising(as_array(time, "time"), "time")
    wave = as_array(wave, "wave")
    if wave.size != time.size:
        raise FitError(f"{time.size} times but {wave.size} values")
    initial = wave[time <= start_time]
    if initial.size == 0:
        raise FitError("no sample before the charge starts")
    initial = initial[-1]
    final = wave[-1]
    tail = wave[time >= time[-1] - flat_time]
    if tail.max() - tail.min() > flat:
        raise FitError(f"vlf still moves by {(tail.max() - tail.min()) * 1e3:.1f} mV at the end of the charge")
    step = final - initial
    started = np.flatnonzero((time > start_time) & ((wave - initial) * np.sign(step) > moved))
    if started.size == 0:
        raise FitError("vlf never leaves its start")
    delay = float(time[started[0]] - start_time)
    twenty = step_tau(time, wave, start_time, 0.2)
    eighty = step_tau(time, wave, start_time, 0.8)
    current = float(capacitance * 0.6 * abs(step) / (eighty - twenty))
    outside = np.flatnonzero(np.abs(wave - final) > band * abs(step))
    settled = float(time[outside[-1] + 1] - start_time)
    tau = (settled - eighty) / math.log(0.2 / band)
    return {"delay": delay, "current": current, "tau": tau, "offset": float(final - level)}
