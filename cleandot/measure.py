"""Waveform and DC measurements for the CleanDot benches."""

from pathlib import Path

import numpy as np

C4_8 = 0.9650


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path}: no header line")
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: {rows.shape[1] if rows.size else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: non-finite sample")
    return {name: rows[:, index] for index, name in enumerate(names)}


def _window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if not stop > start:
        raise ValueError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    return time


def _samples(time, value, start, stop):
    time = _window(time, start, stop)
    value = np.asarray(value, dtype=float)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, value)


def integral(time, value, start, stop):
    """Trapezoidal integral of value over the window, with interpolated ends."""
    points, samples = _samples(time, value, start, stop)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def average(time, value, start, stop):
    """Time average of value over the window."""
    return integral(time, value, start, stop) / (stop - start)


def minimum(time, value, start, stop):
    """Smallest value over the window, the interpolated ends included."""
    return float(_samples(time, value, start, stop)[1].min())


def crossing(time, value, level, start, stop, rising, last=False):
    """Time at which value first (or last) crosses level in one direction inside the window, linearly interpolated.

    A window without such a crossing raises, so that no caller can take a missing edge for a zero.
    """
    points, samples = _samples(time, value, start, stop)
    below = samples < level
    if rising:
        steps = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        steps = np.nonzero(~below[:-1] & below[1:])[0]
    if steps.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g} from {start:.6g} to {stop:.6g} s")
    index = steps[-1] if last else steps[0]
    low, high = samples[index], samples[index + 1]
    return float(points[index] + (points[index + 1] - points[index]) * (level - low) / (high - low))


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def error_pct(measured, reference):
    """Error of measured against reference, in %."""
    if reference == 0:
        raise ValueError("zero reference")
    return 100.0 * (measured / reference - 1.0)


def spread_pct(values):
    """Spread (largest minus smallest) over the mean, in %."""
    values = np.asarray(list(values), dtype=float)
    return float(100.0 * (values.max() - values.min()) / values.mean())


def channel_sigma_pct(currents):
    """Standard deviation of the channel currents over their mean, unbiased by c4(8), in %."""
    currents = np.asarray(list(currents), dtype=float)
    if currents.size != 8:
        raise ValueError(f"{currents.size} channels, expected 8")
    return float(100.0 * currents.std(ddof=1) / currents.mean() / C4_8)


def dac_figures(currents, mid=8):
    """Span to the lowest and highest code and the smallest and largest step, in % of the mid-code current."""
    currents = np.asarray(list(currents), dtype=float)
    if currents.size != 16:
        raise ValueError(f"{currents.size} codes, expected 16")
    reference = currents[mid]
    steps = 100.0 * np.diff(currents) / reference
    return {
        "span_lo_pct": error_pct(currents[0], reference),
        "span_hi_pct": error_pct(currents[-1], reference),
        "step_min_pct": float(steps.min()),
        "step_max_pct": float(steps.max()),
    }


def regulation_pct(volts, currents, middle):
    """Largest minus smallest current over a sweep, against the current at the middle point, in %."""
    volts = np.asarray(list(volts), dtype=float)
    currents = np.asarray(list(currents), dtype=float)
    if volts.size < 2 or volts.size != currents.size or not np.all(np.isfinite(currents)):
        raise ValueError(f"{currents.size} currents for {volts.size} sweep points")
    at_middle = np.isclose(volts, middle, atol=1e-6)
    if at_middle.sum() != 1:
        raise ValueError(f"the sweep holds {at_middle.sum()} points at {middle} V")
    return float(100.0 * (currents.max() - currents.min()) / currents[at_middle][0])


def target_errors(targets, nominal, limit_pct):
    """Error of each operating-point current from nominal, in %; a current beyond the limit raises."""
    errors = [error_pct(target, nominal) for target in targets]
    if not errors:
        raise ValueError("no operating-point currents")
    worst = signed_worst(errors)
    if not abs(worst) <= limit_pct:
        raise ValueError(f"operating point {worst:+.2f} % from nominal, beyond {limit_pct:g} %")
    return errors


def settle_time(time, value, target, tolerance, start):
    """Time after start from which value stays within tolerance of target, or None if it ends outside."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.abs(value - target) > tolerance * abs(target)
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return max(0.0, float(time[last + 1]) - start)


def read_raw(path):
    """Names and samples of an ngspice binary raw file, one real plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    head = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in head:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1])
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    samples = np.frombuffer(data[marker + 8:], dtype="<f8")
    if samples.size < count * points:
        raise ValueError(f"{path}: {samples.size} values for {count} x {points}")
    table = samples[:count * points].reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
