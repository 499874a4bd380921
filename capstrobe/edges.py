"""Edge times from waveforms."""

import numpy as np

from capstrobe import spice

DIRECTIONS = ("rising", "falling")


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


def samples(time, value):
    """Time and value as float arrays, checked for length, NaN and time order."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or value.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasurementError(f"{time.size} time points but {value.size} values")
    if time.size < 2:
        raise MeasurementError(f"{time.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinite samples")

    # Refuse a step back in time but accept a repeated point
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError("time does not increase")
    return time, value


def edge_list(times, name="edge times"):
    """Edge times as a float array, checked to be finite and strictly increasing."""
    try:
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} are not numeric: {error}") from None
    if times.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name} hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name} do not strictly increase")
    return times


def crossings(time, value, level, direction):
    """Linearly interpolated times at which value crosses level in one direction."""
    time, value = samples(time, value)
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction {direction!r} is not one of {DIRECTIONS}")
    level = float(level)
    if not np.isfinite(level):
        raise MeasurementError("level is not finite")

    # Find sample pairs that straddle the level
    before, after = value[:-1], value[1:]
    if direction == "rising":
        hit = (before < level) & (after >= level)
    else:
        hit = (before >= level) & (after < level)
    index = np.flatnonzero(hit)

    # Interpolate inside each pair
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(time, value, level, direction="rising"):
    """Intervals between successive crossings of level in one direction."""
    edges = crossings(time, value, level, direction)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} {direction} crossings, at least 2 needed for a period")
    return np.diff(edges)


def duty_pct(time, value, level):
    """Mean duty cycle in percent over the whole cycles between rising crossings."""
    rises = crossings(time, value, level, "rising")
    falls = crossings(time, value, level, "falling")
    cycles = rises.size - 1
    if cycles < 3:
        raise MeasurementError(f"{max(cycles, 0)} whole cycles, at least 3 needed for a duty cycle")

    # Pair every cycle with the one falling edge inside it
    first = np.searchsorted(falls, rises[:-1], side="right")
    stop = np.searchsorted(falls, rises[1:], side="left")
    if np.any(stop - first != 1):
        raise MeasurementError("a cycle does not hold exactly one falling edge")
    high = falls[first] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def high_intervals(time, value, level):
    """Start and end times of the spans where value is at or above level and that end inside the record."""
    time, value = samples(time, value)
    starts = crossings(time, value, level, "rising")
    ends = crossings(time, value, level, "falling")

    # Open a span held from the first sample at the record start
    if value[0] >= level:
        starts = np.concatenate(([time[0]], starts))

    # Drop a span that the record cuts off, because its edges may still be due
    starts = starts[:ends.size]
    kept = ends > starts
    return starts[kept], ends[kept]


def whole_cycles(time, value, level, skip, cycles, spread=0.2):
    """First and last rising crossing and the count of whole cycles left after skip.

    At least cycles whole cycles must remain. A period more than spread away
    from the median period means a runt or a lost edge, and fails.
    """
    rises = crossings(time, value, level, "rising")[skip:]
    if rises.size < cycles + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole cycles after skipping {skip}, "
                               f"at least {cycles} needed")
    periods = np.diff(rises)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > spread * median):
        raise MeasurementError(f"a period differs from the median by more than {100 * spread:.0f}%, "
                               "so an edge is missing or extra")
    return rises[0], rises[-1], periods.size


def settled_duty_pct(time, value, level, skip, cycles):
    """Duty cycle in percent over the whole cycles after skip, at least cycles of them."""
    time, value = samples(time, value)
    start, stop, _ = whole_cycles(time, value, level, skip, cycles)

    # Keep one sample outside each end so both bounding crossings stay in the slice
    first = max(np.searchsorted(time, start, side="left") - 1, 0)
    last = min(np.searchsorted(time, stop, side="right") + 1, time.size)
    return duty_pct(time[first:last], value[first:last], level)


def transition_ps(time, value, low, high, start, stop):
    """Mean 20-80% rise and fall times in ps of the edges between start and stop."""
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    result = []
    for direction, begin_level, end_level in (("rising", lower, upper), ("falling", upper, lower)):
        begins = crossings(time, value, begin_level, direction)
        ends = crossings(time, value, end_level, direction)
        begins = begins[(begins >= start) & (begins <= stop)]
        index = np.searchsorted(ends, begins, side="right")
        if begins.size == 0 or np.any(index >= ends.size):
            raise MeasurementError(f"no whole {direction} 20-80% edge between {start:.4g} and {stop:.4g} s")
        result.append(1e12 * float(np.mean(ends[index] - begins)))
    return tuple(result)


def load_wave(path, columns):
    """Columns of an ngspice wrdata file, each checked as a waveform."""
    try:
        wave = spice.read_wrdata(path, columns)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    for column in columns:
        samples(wave["time"], wave[column])
    return wave
