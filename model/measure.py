import math
import re

SLACK_S = 1e-15   # rounding of sampled times
SETTLED_SHARE = 0.05
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_values(text, required=()):
    """Figures echoed as 'name = number'; every required name must be there."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise MeasureError(f"unreadable value in line: {line.strip()}")
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"{name} is not a number: {number}")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return values


def read_table(text, columns):
    """Whitespace-separated rows of numbers, as ngspice's wrdata writes them."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"expected {columns} columns: {line.strip()}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"unreadable row: {line.strip()}")
    if not rows:
        raise MeasureError("empty table")
    return rows


def window_mean(time, values, start, end):
    """Time-weighted mean over [start, end] of a sampled waveform."""
    area = 0.0
    for i in range(1, len(time)):
        left, right = max(time[i - 1], start), min(time[i], end)
        if right <= left:
            continue
        span = time[i] - time[i - 1]
        at_left = values[i - 1] + (values[i] - values[i - 1]) * (left - time[i - 1]) / span
        at_right = values[i - 1] + (values[i] - values[i - 1]) * (right - time[i - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    if end <= start or time[0] > start + SLACK_S or time[-1] < end - SLACK_S:
        raise MeasureError(f"window {start:g} to {end:g} s is outside the waveform")
    return area / (end - start)


def settling_time_constant(time, values, step, end, initial, final):
    """Sum of the time constants of a step response (its Elmore delay).

    The area between the final value and the normalised response, from the
    step to the end of the level, is the sum of every pole's time constant;
    ripple about the mean integrates to nothing.
    """
    if final == initial:
        raise MeasureError("a step of zero height has no time constant")
    if end <= step or time[0] > step + SLACK_S or time[-1] < end - SLACK_S:
        raise MeasureError("the step response is outside the waveform")
    area = 0.0
    shares = [1.0, 1.0]
    for i in range(1, len(time)):
        left, right = max(time[i - 1], step), min(time[i], end)
        if right <= left:
            continue
        span = time[i] - time[i - 1]
        shares = []
        for at in (left, right):
            value = values[i - 1] + (values[i] - values[i - 1]) * (at - time[i - 1]) / span
            shares.append(1.0 - (value - initial) / (final - initial))
        area += 0.5 * (shares[0] + shares[1]) * (right - left)
    if area <= 0.0 or abs(shares[1]) > SETTLED_SHARE:
        raise MeasureError("the response has not settled to its final value")
    return area


def extremes(points):
    """Least and largest output over (input, code, output) points."""
    if not points:
        raise MeasureError("no points")
    low = min(points, key=lambda point: point[2])
    high = max(points, key=lambda point: point[2])
    return low, high


def pooled_sigma(groups):
    """Sigma about each group's own mean, pooled over the groups."""
    squares = 0.0
    freedom = 0
    for values in groups:
        if not values:
            raise MeasureError("an empty group")
        mean = sum(values) / len(values)
        squares += sum((value - mean) ** 2 for value in values)
        freedom += len(values) - 1
    if freedom < 1:
        raise MeasureError("a sigma needs two values or more in a group")
    return math.sqrt(squares / freedom)


def worst_error_db(pairs):
    """Largest difference in dB over (model, transistor) amplitude pairs."""
    if not pairs:
        raise MeasureError("no pairs")
    worst = 0.0
    for model, transistor in pairs:
        if model <= 0.0 or transistor <= 0.0:
            raise MeasureError(f"amplitude not positive: {model}, {transistor}")
        error = abs(20.0 * math.log10(model / transistor))
        worst = max(worst, error)
    return worst
