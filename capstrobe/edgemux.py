"""Edge mux and select counter measurements."""

import numpy as np

from capstrobe.edges import MeasurementError, crossings, edge_list, samples

# Share of vdd that a logic level or a pulse must reach
RAIL = 0.1


def counter_plan(n):
    """First and last binary index (L, H) of the select counter for pins n[2:0] as a number."""
    plans = {0: (0, 7), 4: (2, 5), 5: (2, 6), 6: (1, 6), 7: (1, 7)}
    if n not in plans:
        raise MeasurementError(f"n = {n} is not a select counter setting (0 or 4 to 7)")
    return plans[n]


def gray(index):
    return index ^ (index >> 1)


def expected_counter(n, reset_n, inject):
    """Counter outputs after each rising clock edge, as rows (s, arm, clk_div).

    reset_n and inject give the rst_n and inj_en levels (0 or 1) at each edge. s is the
    Gray state as a number, and the first frame after a reset starts at index 0.
    """
    low, high = counter_plan(n)
    if len(reset_n) != len(inject):
        raise MeasurementError("reset and inject levels differ in length")
    index, rows = 0, []
    for released, enabled in zip(reset_n, inject):
        if not released:
            index, arm = 0, 0
        else:
            arm = int(bool(enabled) and index == high - 1)
            index = low if index == high else index + 1
        rows.append((gray(index), arm, int(index < 4)))
    return rows


def logic_level(value, vdd):
    """0 or 1 for a sampled voltage, or MeasurementError when it is not near a rail."""
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError("logic sample is not finite")
    if value <= RAIL * vdd:
        return 0
    if value >= (1 - RAIL) * vdd:
        return 1
    raise MeasurementError(f"logic sample {value:.3f} V is between the rails")


def sample_bits(time, wave, at, vdd):
    """Logic levels of a waveform at the given times; a level between the rails counts as -1."""
    time, wave = samples(time, wave)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sample time lies outside the record")
    levels = []
    for value in np.interp(at, time, wave):
        try:
            levels.append(logic_level(value, vdd))
        except MeasurementError:
            levels.append(-1)
    return np.array(levels, dtype=int)


def pulses(time, wave, vdd):
    """Every pulse of a waveform between mid-rail crossings, as (start, width, high, reached).

    high is True for a high pulse. reached is True when the wave passes 90% of vdd inside a
    high pulse or 10% inside a low one.
    """
    time, wave = samples(time, wave)
    middle = vdd / 2
    marks = np.sort(np.concatenate([crossings(time, wave, middle, "rising"),
                                    crossings(time, wave, middle, "falling")]))
    found = []
    for start, stop in zip(marks[:-1], marks[1:]):
        inside = (time > start) & (time < stop)
        high = bool(np.interp(0.5 * (start + stop), time, wave) > middle)
        values = wave[inside] if np.any(inside) else np.interp([0.5 * (start + stop)], time, wave)
        reached = values.max() >= (1 - RAIL) * vdd if high else values.min() <= RAIL * vdd
        found.append((start, stop - start, high, bool(reached)))
    return found


def runts(time, wave, vdd, period, start=None):
    """Count of pulses after start that miss a rail or last less than a quarter period.

    Also returns the shortest of those pulses in seconds.
    """
    period = float(period)
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError("period must be positive")
    found = pulses(time, wave, vdd)
    if start is not None:
        found = [pulse for pulse in found if pulse[0] >= start]
    if len(found) < 2:
        raise MeasurementError(f"{len(found)} pulses, too few to judge")
    count = sum(1 for _, width, _, reached in found if not reached or width < period / 4)
    return count, min(width for _, width, _, _ in found)


def injections(refp_falls, x0_rises, window_starts, window_ends, latest):
    """Injected x0 edges in each window.

    A rising x0 edge is injected when it follows a refp_n fall inside the same window by no
    more than latest seconds. Windows are the sel-high spans.
    """
    refp_falls = edge_list(refp_falls, "refp_n falls")
    x0_rises = edge_list(x0_rises, "x0 rises")
    window_starts = edge_list(window_starts, "window starts")
    window_ends = edge_list(window_ends, "window ends")
    if window_starts.size != window_ends.size or np.any(window_ends <= window_starts):
        raise MeasurementError("windows are not matched start and end pairs")
    counts = []
    for begin, end in zip(window_starts, window_ends):
        falls = refp_falls[(refp_falls >= begin) & (refp_falls <= end)]
        count = 0
        for fall in falls:
            after = x0_rises[(x0_rises >= fall) & (x0_rises <= fall + latest)]
            count += int(after.size > 0)
        counts.append(count)
    return np.array(counts, dtype=int)


def edge_delays(causes, effects, longest):
    """Delay from each cause edge to the first effect edge after it, within longest seconds.

    Causes with no effect in that span are skipped.
    """
    causes = edge_list(causes, "cause edges")
    effects = edge_list(effects, "effect edges")
    index = np.searchsorted(effects, causes, side="left")
    delays = []
    for cause, position in zip(causes, index):
        if position < effects.size and effects[position] - cause <= longest:
            delays.append(effects[position] - cause)
    return np.array(delays)


def worst_abs(values):
    """The value of largest magnitude, sign kept. Fails on an empty or non-finite list."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold NaN or infinite entries")
    return float(values[np.argmax(np.abs(values))])


def stretched_cycles(rises, period):
    """Cycles longer than 1.25 periods among x0 rising edges, as their lengths in seconds."""
    rises = edge_list(rises, "x0 rises")
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising edges, too few to judge the ring")
    cycles = np.diff(rises)
    return cycles[cycles > 1.25 * period]
