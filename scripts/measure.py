"""Bench measurements"""

import math
import re

import numpy as np


class MeasureError(RuntimeError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a NaN or an infinity")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """Read a real ngspice raw file written with filetype=ascii."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is not an ASCII raw file") from error
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points of {count}")
    try:
        rows = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path} has a value that is not a number") from error
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_values(path):
    """Read 'name = number' lines; any other non-blank line is an error."""
    values = {}
    pattern = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        if not line.strip():
            continue
        match = pattern.match(line)
        if not match:
            raise MeasureError(f"{path}: cannot parse '{line.strip()}'")
        values[match.group(1)] = float(match.group(2))
    if not values:
        raise MeasureError(f"{path} holds no values")
    return values


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name} among {', '.join(table)}")


def crossings(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold, by linear interpolation."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def count_ones(time, clock, bits, t_open, count, threshold):
    """Sample the bitstream at the first `count` rising clock edges after t_open."""
    edges = crossings(time, clock, threshold, rising=True)
    edges = edges[edges >= t_open]
    if len(edges) < count:
        raise MeasureError(f"only {len(edges)} clock edges after {t_open:g} s, {count} needed")
    edges = edges[:count]
    samples = np.interp(edges, time, bits)
    return int(np.sum(samples > threshold)), edges


def reading(ones, count, full_scale):
    """Reading of a single-bit stream: (2 * ones / N - 1) * full scale."""
    if count <= 0 or not 0 <= ones <= count:
        raise MeasureError(f"{ones} ones in {count} bits")
    return (2.0 * ones / count - 1.0) * full_scale


def window_mean(time, signal, t_start, t_stop):
    """Time average of a waveform over [t_start, t_stop]."""
    if t_stop <= t_start:
        raise MeasureError("empty window")
    if time[0] > t_start or time[-1] < t_stop:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside the run")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    y = np.concatenate(([np.interp(t_start, time, signal)], signal[inside],
                        [np.interp(t_stop, time, signal)]))
    return float(np.trapezoid(y, t) / (t_stop - t_start))


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margins(frequency, loop_gain):
    """Phase margin at every unity-gain crossing of a complex loop gain, in degrees."""
    magnitude = np.abs(loop_gain)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("loop gain holds a NaN")
    phase = np.unwrap(np.angle(loop_gain))
    margins = []
    for index in np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]:
        m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = m0 / (m0 - m1)
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        # margin of a negative-feedback loop whose T carries no sign inversion
        margin = 180.0 + math.degrees(crossing_phase)
        margins.append(((margin + 180.0) % 360.0) - 180.0)
    if not margins:
        raise MeasureError("the loop gain never falls through one")
    if magnitude[0] < 1.0:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    return margins


def integrate_noise(frequency, density, f_low, f_high):
    """RMS value of a noise density (unit per root hertz) from f_low to f_high."""
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise density holds a negative value or a NaN")
    if frequency[0] > f_low * 1.0001 or frequency[-1] < f_high * 0.9999:
        raise MeasureError(f"noise spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {f_low:g} to {f_high:g}")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2 + 1e-300)))
    return math.sqrt(float(np.trapezoid(power, grid)))


def settle_time(time, conditions, t_from):
    """First time after t_from from which every condition holds to the end of the run."""
    good = np.all(np.vstack(conditions), axis=0)
    if not good[-1]:
        raise MeasureError("the conditions do not hold at the end of the run")
    bad = np.nonzero(~good)[0]
    settled = time[bad[-1] + 1] if len(bad) else time[0]
    return max(settled, t_from) - t_from


def check_band(values, low, high):
    """Names of the values whose magnitude lies outside [low, high]."""
    if not values:
        raise MeasureError("no values to check")
    return sorted(name for name, value in values.items()
                  if not math.isfinite(value) or not low <= abs(value) <= high)


def peak_to_peak(time, signal, t_start, t_stop):
    """Peak-to-peak value of a waveform over [t_start, t_stop]."""
    if t_stop <= t_start or time[0] > t_start or time[-1] < t_stop:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside the run")
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return float(np.max(signal[inside]) - np.min(signal[inside]))


def dac_windows(time, clock, bits, vint, cint, threshold, t_from, count, step, full_scale):
    """Mean conveyor current over windows of `count` DAC periods, starting every `step` periods.

    Charge balance at the summing node: the reading of the bits in a window, less Cint times
    the integrator's change across it over its length. Windows run from one falling clock edge
    (a DAC update) to another, and each bit is the DAC state sampled at the rising edge between.
    """
    falling = crossings(time, clock, threshold, rising=False)
    rising = crossings(time, clock, threshold, rising=True)
    falling = falling[falling >= t_from]
    if len(falling) < count + 1:
        raise MeasureError(f"only {len(falling)} DAC updates after {t_from:g} s, {count + 1} needed")
    if cint <= 0:
        raise MeasureError("integrator capacitance must be positive")
    windows = []
    for first in range(0, len(falling) - count, step):
        t_start, t_stop = falling[first], falling[first + count]
        edges = rising[(rising > t_start) & (rising < t_stop)]
        if len(edges) != count:
            raise MeasureError(f"{len(edges)} decisions between {t_start:g} and {t_stop:g} s")
        ones = int(np.sum(np.interp(edges, time, bits) > threshold))
        swing = np.interp(t_stop, time, vint) - np.interp(t_start, time, vint)
        current = reading(ones, count, full_scale) - cint * swing / (t_stop - t_start)
        windows.append((t_start, t_stop, current))
    return windows


def recovery_time(windows, errors, limit, t_from):
    """Time from t_from to the start of the first window after which every error is within limit."""
    if len(windows) != len(errors) or not windows:
        raise MeasureError("no windows to judge")
    outside = [index for index, error in enumerate(errors) if not abs(error) <= limit]
    if not outside:
        return windows[0][0] - t_from
    last = outside[-1]
    if last == len(windows) - 1:
        raise MeasureError(f"still {errors[-1] * 1e9:.2f} nA off at the end of the run")
    return windows[last + 1][0] - t_from


def mid_period_toggles(time, clock, bits, threshold, guard):
    """Count bitstream changes that fall more than `guard` after the last falling clock edge."""
    falling = crossings(time, clock, threshold, rising=False)
    if len(falling) == 0:
        raise MeasureError("no falling clock edge")
    changes = np.concatenate((crossings(time, bits, threshold, rising=True),
                              crossings(time, bits, threshold, rising=False)))
    changes = changes[changes > falling[0]]
    # a change within a quarter of the guard before an edge belongs to that edge
    last = falling[np.searchsorted(falling, changes + guard / 4, side="right") - 1]
    return int(np.count_nonzero(changes - last > guard))
