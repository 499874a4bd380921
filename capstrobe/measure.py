"""Loop figures from edge times."""

import numpy as np

from capstrobe.edges import MeasurementError, edge_list, samples


def injected_errors(ref_fall_times, x0_rise_times, nat_rise_times, window_starts, window_ends, hold):
    """Compare error per window as the detector reads it, and its injection flag.

    The error is nat's rise less the injected x0 rise, NaN unless the window holds one
    refp_n fall with an x0 rise after it and one nat rise. Both rises may come up to hold
    seconds after the window closes, because sel can fall before nat has risen when the
    ring is late, and the detector holds its own window that long.
    """
    refs = edge_list(ref_fall_times, "refp_n falls")
    x0 = edge_list(x0_rise_times, "x0 rises")
    nat = edge_list(nat_rise_times, "nat rises")
    starts = edge_list(window_starts, "window starts")
    ends = edge_list(window_ends, "window ends")
    if starts.size == 0:
        raise MeasurementError("no windows")
    if starts.size != ends.size:
        raise MeasurementError(f"{starts.size} window starts but {ends.size} window ends")
    if np.any(ends <= starts) or np.any(starts[1:] < ends[:-1]):
        raise MeasurementError("windows are empty, reversed or overlapping")

    # one refp_n fall, the first x0 rise after it and nat's rise, each window
    errors = np.full(starts.size, np.nan)
    injected = np.zeros(starts.size, dtype=bool)
    for index, (start, end) in enumerate(zip(starts, ends)):
        falls = refs[(refs >= start) & (refs < end)]
        injected[index] = falls.size == 1
        if not injected[index]:
            continue
        rises = x0[(x0 >= falls[0]) & (x0 < end + hold)]
        own = nat[(nat >= start) & (nat < end + hold)]
        if rises.size and own.size == 1:
            errors[index] = own[0] - rises[0]
    return errors, injected


def lock(errors, injected, last=30, tolerance_ps=2.0):
    """Locked flag (1 or 0) and the mean compare error of the last cycles in seconds."""
    errors = np.asarray(errors, dtype=float)
    injected = np.asarray(injected)
    if errors.ndim != 1 or injected.ndim != 1 or errors.size != injected.size:
        raise MeasurementError(f"{errors.size} errors but {injected.size} injection flags")
    if injected.dtype != bool and not np.all((injected == 0) | (injected == 1)):
        raise MeasurementError("injection flags must be 0 or 1")
    if int(last) != last or last < 1:
        raise MeasurementError(f"last = {last} is not a positive whole number")
    if errors.size < last:
        raise MeasurementError(f"{errors.size} compare cycles, at least {last} needed")
    if not tolerance_ps > 0:
        raise MeasurementError("tolerance must be positive")

    # Judge the tail, where a missing compare is never settled
    tail = errors[-int(last):]
    finite = np.isfinite(tail)
    if not np.any(finite):
        return 0, float("nan")
    mean = float(np.mean(tail[finite]))
    settled = bool(np.all(finite)) and np.max(np.abs(tail - mean)) <= tolerance_ps * 1e-12
    return int(settled and bool(np.all(injected))), mean


def static_phase_error(output_rise_times, injected_edge_times, n, last=None, fraction=0.75):
    """Magnitude of mean(T_other) - T_injected in seconds over whole reference cycles of the output."""
    outputs = edge_list(output_rise_times, "output edges")
    injections = edge_list(injected_edge_times, "injected edges")
    if int(n) != n or n < 2:
        raise MeasurementError(f"n = {n} is not a whole number of at least 2")
    n = int(n)
    if last is not None:
        injections = injections[-int(last):]
    if injections.size < 2:
        raise MeasurementError(f"{injections.size} injected edges, at least 2 needed")
    if outputs.size < 2:
        raise MeasurementError(f"{outputs.size} output edges, at least 2 needed")

    # Match each injected edge to the first output edge at or after it
    period = np.median(np.diff(outputs))
    index = np.searchsorted(outputs, injections, side="left")
    if np.any(index >= outputs.size):
        raise MeasurementError("an injected edge has no output edge after it")
    lag = outputs[index] - injections
    if np.any(lag > fraction * period):
        worst = int(np.argmax(lag))
        raise MeasurementError(f"output edge {lag[worst] * 1e12:.1f} ps after the injected edge at "
                               f"{injections[worst]:.6g} s, more than {fraction} of a period")
    if np.any(np.diff(index) != n):
        raise MeasurementError(f"injected edges are not {n} output edges apart")

    # Split each reference cycle into its injected period and the rest
    injected_periods = outputs[index[1:]] - outputs[index[1:] - 1]
    other_periods = np.concatenate([np.diff(outputs[start:start + n]) for start in index[:-1]])
    return abs(float(np.mean(other_periods) - np.mean(injected_periods)))


def spur_dbc(edge_times, f_ref):
    """Reference spur in dBc from the timing error of output edges against an ideal grid."""
    edges = edge_list(edge_times, "edge times")
    f_ref = float(f_ref)
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise MeasurementError("reference frequency must be positive")
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges, too few for a spur")

    # Find the whole multiple of the reference
    ratio = (edges.size - 1) / ((edges[-1] - edges[0]) * f_ref)
    n = int(round(ratio))
    if n < 1 or abs(ratio - n) > 0.01 * n:
        raise MeasurementError(f"output is {ratio:.4f} times the reference, not a whole multiple")
    cycles = edges.size // n
    if cycles < 2:
        raise MeasurementError(f"{cycles} whole reference cycles, at least 2 needed")

    # Keep the latest whole reference cycles
    edges = edges[-cycles * n:]
    count = np.arange(edges.size)

    # Fit the grid to cycle means, because a fit to every edge lets the spur tilt it
    centres = count.reshape(cycles, n).mean(axis=1)
    means = edges.reshape(cycles, n).mean(axis=1)
    slope, offset = np.polyfit(centres, means, 1)
    error = edges - (offset + slope * count)

    # Take the fundamental at f_ref as a peak timing amplitude
    amplitude = 2.0 * abs(np.sum(error * np.exp(-2j * np.pi * count / n))) / edges.size
    phase = 2.0 * np.pi * amplitude / slope
    if phase == 0:
        return float("-inf")
    return float(20.0 * np.log10(phase / 2.0))


def mean_power(time, current, vdd, start, stop):
    """Mean power in watts drawn between start and stop by a positive supply current."""
    time, current = samples(time, current)
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError("vdd must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"interval {start:.6g} to {stop:.6g} s is not inside the record "
                               f"{time[0]:.6g} to {time[-1]:.6g} s")

    # Integrate the charge with interpolated ends
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    mean = charge / (stop - start)

    # Refuse a negative mean, because ngspice gives a supplying source's current as negative
    if mean <= 0:
        raise MeasurementError(f"mean supply current {mean:.6g} A is not positive, pass the current drawn")
    return vdd * float(mean)


def settling_time(errors, times, step_index, band, last=30):
    """Time from the step until every later compare error stays within band of the final mean."""
    errors = np.asarray(errors, dtype=float)
    times = edge_list(times, "compare times")
    if errors.ndim != 1 or errors.size != times.size:
        raise MeasurementError(f"{errors.size} errors but {times.size} times")
    if int(step_index) != step_index or not 0 <= step_index < errors.size:
        raise MeasurementError(f"step index {step_index} is outside the {errors.size} cycles")
    if not band > 0:
        raise MeasurementError("band must be positive")
    step_index = int(step_index)
    after = errors[step_index:]
    if after.size < last:
        raise MeasurementError(f"{after.size} cycles after the step, at least {last} needed")
    if not np.all(np.isfinite(after)):
        raise MeasurementError("a compare error after the step is missing")

    # Find the last cycle outside the band
    final = np.mean(after[-last:])
    outside = np.flatnonzero(np.abs(after - final) > band)
    if outside.size == 0:
        return 0.0
    settled = outside[-1] + 1
    if settled >= after.size:
        raise MeasurementError("the compare error never settles inside the band")
    return float(times[step_index + settled] - times[step_index])
