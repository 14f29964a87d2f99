"""VCO waveform measurements."""

import numpy as np


class MeasureError(Exception):
    pass


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real data) into a dict of arrays."""
    with open(path, "rb") as stream:
        data = stream.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{path}: variable list is cut off")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            body = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path}: complex data is not supported")
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the variable or point count") from error
    if variables != len(names) or variables == 0 or points == 0:
        raise MeasureError(f"{path}: {len(names)} names for {variables} variables, {points} points")

    # Refuse a short file, because a crashed run leaves its header's count behind.
    if body == "Binary":
        needed = variables * points * 8
        if len(data) - position < needed:
            raise MeasureError(f"{path}: {len(data) - position} data bytes, {needed} expected")
        table = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
        table = table.reshape(points, variables)
    else:
        tokens = data[position:].split()
        if len(tokens) < points * (variables + 1):
            raise MeasureError(f"{path}: {len(tokens)} values, {points * (variables + 1)} expected")
        table = np.array(tokens[: points * (variables + 1)], dtype=float)
        table = table.reshape(points, variables + 1)[:, 1:]

    waves = {name: table[:, index].copy() for index, name in enumerate(names)}
    if not np.all(np.diff(waves[names[0]]) >= 0):
        raise MeasureError(f"{path}: the sweep variable is not monotonic")
    return waves


def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_cycles(time, wave, start, stop, level=0.0):
    """Rising crossings within [start, stop] that bound whole cycles."""
    edges = crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"fewer than two whole cycles between {start:.4g} and {stop:.4g} s")
    return edges


def frequency(time, wave, start, stop, level=0.0):
    """Frequency over the whole cycles within a window."""
    edges = whole_cycles(time, wave, start, stop, level)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peak_amplitude(time, wave, start, stop, level=0.0):
    """Mean of half the peak-to-peak value of each whole cycle within a window."""
    edges = whole_cycles(time, wave, start, stop, level)
    halves = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("fewer than four samples in a cycle")
        halves.append((wave[inside].max() - wave[inside].min()) / 2)
    return float(np.mean(halves))


def cycle_average(time, quantity, edges):
    """Time average of quantity between the first and last of the given edges."""
    grid = np.concatenate(([edges[0]], time[(time > edges[0]) & (time < edges[-1])], [edges[-1]]))
    values = np.interp(grid, time, quantity)
    return float(np.trapezoid(values, grid) / (edges[-1] - edges[0]))


def window_average(time, quantity, start, stop):
    """Time average of quantity over [start, stop]."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    return cycle_average(time, quantity, np.array([start, stop]))


def lower(first, second):
    """The lower of two figures."""
    return first if first <= second else second


def higher(first, second):
    """The higher of two figures."""
    return first if first >= second else second


def plateaus(time, wave, tolerance):
    """Spans [start, stop, level] over which wave stays within tolerance of one value."""
    spans = []
    start = 0
    for index in range(1, len(wave) + 1):
        if index == len(wave) or abs(wave[index] - wave[start]) > tolerance:
            spans.append((time[start], time[index - 1], float(np.median(wave[start:index]))))
            start = index
    return [span for span in spans if span[1] > span[0]]


def first_steady_edge(ratio_ok):
    """Index from which every later entry of ratio_ok is true, or None."""
    failing = np.nonzero(~np.asarray(ratio_ok, dtype=bool))[0]
    if len(failing) == 0:
        return 0
    if failing[-1] == len(ratio_ok) - 1:
        return None
    return int(failing[-1] + 1)


def harmonic(time, wave, start, stop, order, level=0.0, reference=None):
    """Peak amplitude of one harmonic of a periodic wave over the whole cycles of reference in a window."""
    reference = wave if reference is None else reference
    edges = whole_cycles(time, reference, start, stop, level)
    fundamental = (len(edges) - 1) / (edges[-1] - edges[0])
    grid = np.linspace(edges[0], edges[-1], 64 * (len(edges) - 1), endpoint=False)
    values = np.interp(grid, time, wave)
    phasor = np.mean(values * np.exp(-2j * np.pi * order * fundamental * (grid - grid[0])))
    return float(2 * abs(phasor))


def envelope(time, wave, level=0.0):
    """Peak of abs(wave - level) in each half cycle, at the time of that peak."""
    offset = wave - level
    sign = offset > 0
    bounds = np.concatenate(([0], np.nonzero(sign[1:] != sign[:-1])[0] + 1, [len(wave)]))
    times, peaks = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        index = first + int(np.argmax(np.abs(offset[first:last])))
        times.append(time[index])
        peaks.append(abs(offset[index]))
    return np.array(times), np.array(peaks)


def envelope_mean(times, peaks, start, stop):
    """Mean envelope over [start, stop]; a window with no peak in it fails."""
    inside = (times >= start) & (times <= stop)
    if not inside.any():
        raise MeasureError(f"no envelope sample between {start:.4g} and {stop:.4g} s")
    return float(np.mean(peaks[inside]))


def settled_level(first, second, third):
    """Level that three equally spaced samples of a first-order settling approach.

    Where the steps do not shrink in one direction, the last sample is taken as settled.
    """
    step_one = second - first
    step_two = third - second
    if step_one == 0 or step_two * step_one <= 0 or abs(step_two) >= abs(step_one):
        return third
    ratio = step_two / step_one
    return third + step_two * ratio / (1 - ratio)


def level_at(xs, ys, target):
    """x at which the piecewise-linear curve through (xs, ys) first meets target, or None outside it."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    for index in range(len(xs) - 1):
        low, high = ys[index], ys[index + 1]
        if min(low, high) <= target <= max(low, high) and low != high:
            return float(xs[index] + (target - low) / (high - low) * (xs[index + 1] - xs[index]))
    return None
