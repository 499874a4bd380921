"""Loop recurrence and block fits."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from capstrobe import measure
from capstrobe.edges import MeasurementError, crossings, high_intervals

# Fewest compare errors that a fit accepts, and the least share of their spread it must explain
LEAST_ERRORS = 6
LEAST_EXPLAINED = 0.9
# Errors under this share of the largest carry only noise and are left out
VISIBLE = 0.03
# Settling time is read to within this share of the step
SETTLE_BAND = 0.02


class FitError(MeasurementError):
    """A compare-error sequence that gives no trustworthy K and a."""


@dataclass
class LoopFit:
    gain: float
    share: float
    explained: float
    settled: float
    count: int

    def roots(self):
        """Roots of z^2 - (1 - (1 - a)K) z + aK."""
        middle = 1 - (1 - self.share) * self.gain
        disc = cmath.sqrt(middle * middle - 4 * self.share * self.gain)
        return (middle + disc) / 2, (middle - disc) / 2

    def time_constant(self, f_ref):
        """Settling time constant in seconds from the dominant root."""
        return time_constant(self.gain, self.share, f_ref)

    def bandwidth(self, f_ref):
        return bandwidth(self.gain, self.share, f_ref)


def compare_sequence(errors):
    """errors as a float array, long enough for a fit and with every value finite."""
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"compare errors are not numeric: {error}") from None
    if errors.ndim != 1 or errors.size < LEAST_ERRORS:
        raise FitError(f"{errors.size} compare errors, at least {LEAST_ERRORS} needed")
    if not np.all(np.isfinite(errors)):
        raise FitError("a compare error is missing or infinite")
    return errors


def fit_recurrence(errors, settled=None):
    """K and a by least squares on e[n+1] - e[n] = -(1 - a)K e[n] - aK e[n-1].

    errors are the compare errors from the step on, in order. Deviations are taken
    from settled, by default the mean of the last quarter of the sequence.
    """
    errors = compare_sequence(errors)
    if settled is None:
        settled = float(np.mean(errors[-max(errors.size // 4, 2):]))
    deviation = errors - settled

    # Regress each change on the two errors before it, while the step still shows
    change = deviation[2:] - deviation[1:-1]
    basis = np.column_stack((deviation[1:-1], deviation[:-2]))
    size = np.maximum(np.abs(deviation[2:]), np.max(np.abs(basis), axis=1))
    kept = size >= VISIBLE * np.max(np.abs(deviation))
    if np.count_nonzero(kept) < LEAST_ERRORS - 2:
        raise FitError(f"the step shows in {np.count_nonzero(kept)} compare errors, "
                       f"at least {LEAST_ERRORS - 2} needed")
    change, basis = change[kept], basis[kept]
    if np.linalg.matrix_rank(basis, tol=1e-9 * max(np.max(np.abs(basis)), 1e-30)) < 2:
        raise FitError("compare errors do not move, so K and a cannot be told apart")
    (first, second), *_ = np.linalg.lstsq(basis, change, rcond=None)
    gain = -(first + second)
    residual = change - basis @ np.array([first, second])
    spread = float(np.sum(change ** 2))
    explained = 1 - float(np.sum(residual ** 2)) / spread if spread > 0 else 0.0
    if explained < LEAST_EXPLAINED:
        raise FitError(f"the recurrence explains {100 * explained:.0f}% of the error changes, "
                       f"{100 * LEAST_EXPLAINED:.0f}% needed")
    if not 0 < gain < 2:
        raise FitError(f"fitted K = {gain:.3f} is outside 0 to 2")
    share = -second / gain
    if not -0.05 <= share < 1:
        raise FitError(f"fitted a = {share:.3f} is outside 0 to 1")
    return LoopFit(gain=float(gain), share=float(share), explained=explained, settled=settled,
                   count=int(errors.size))


def settling_time(errors, f_ref, settled=None, band=SETTLE_BAND):
    """Time from the largest deviation after a step until the error stays within band of it.

    errors are the compare errors from the step on, one a reference period. Deviations are
    taken from settled, by default the mean of the last quarter of the sequence. The crossing
    is interpolated on the logarithm of the deviation, so an exponential decay gives its time
    constant times ln(1 / band) exactly.
    """
    errors = compare_sequence(errors)
    tail = max(errors.size // 4, 2)
    if settled is None:
        settled = float(np.mean(errors[-tail:]))
    deviation = np.abs(errors - settled)
    start = int(np.argmax(deviation))
    level = deviation[start] * band
    if level <= 0:
        raise FitError("compare errors do not move, so no settling time can be read")

    # Last compare still outside the band, which the sequence must leave before its tail
    last = start + int(np.flatnonzero(deviation[start:] >= level)[-1])
    if last >= errors.size - tail:
        raise FitError(f"the error is still outside {100 * band:g}% of its step {errors.size - 1 - last} "
                       f"compares before the end")
    high, low = deviation[last], max(deviation[last + 1], 1e-6 * level)
    fraction = math.log(high / level) / math.log(high / low)
    return (last - start + fraction) / f_ref


def time_constant(gain, share, f_ref):
    """Settling time constant -T_ref / ln|z| of the recurrence's dominant root, in seconds."""
    middle = 1 - (1 - share) * gain
    disc = cmath.sqrt(middle * middle - 4 * share * gain)
    dominant = max(abs((middle + disc) / 2), abs((middle - disc) / 2))
    if not 0 < dominant < 1:
        raise FitError(f"K = {gain:.3f} and a = {share:.3f} do not settle (root {dominant:.3f})")
    return -1 / (f_ref * math.log(dominant))


def closed_loop(gain, share, frequency, f_ref):
    """|L / (1 + L)| at frequency, L(z) = K((1 - a) z^-1 + a z^-2) / (1 - z^-1)."""
    z = cmath.exp(2j * math.pi * frequency / f_ref)
    numerator = gain * ((1 - share) * z + share)
    denominator = z * z - (1 - (1 - share) * gain) * z + share * gain
    return abs(numerator / denominator)


def bandwidth(gain, share, f_ref):
    """-3 dB frequency of the closed loop in Hz, searched up to half the reference."""
    level = 1 / math.sqrt(2)
    time_constant(gain, share, f_ref)
    grid = np.linspace(0, f_ref / 2, 2001)[1:]
    response = np.array([closed_loop(gain, share, frequency, f_ref) for frequency in grid])
    below = np.flatnonzero(response < level)
    if below.size == 0:
        raise FitError(f"K = {gain:.3f}, a = {share:.3f} stays above -3 dB up to f_ref / 2")
    index = int(below[0])
    low, high = (grid[index - 1] if index else 0.0), grid[index]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if closed_loop(gain, share, middle, f_ref) < level:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# block figures from the model bench's runs


def levels_at(time, wave, when):
    """Waveform values at the given instants, linear between samples."""
    time = np.asarray(time, dtype=float)
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(when, time, np.asarray(wave, dtype=float))


def window_figures(data, vdd, rises, close_again, divide=8):
    """Injected frame, the ring's period inside it, release delay and close timeout from a window run.

    rises are the reference edges sent, after which none comes, and close_again the
    time close rises again. A frame runs from a refp_n fall that injects to the divide-th
    fb fall after it, the next compare edge, whether or not the next reference injects.
    Its period is the median x0 period over the middle of the frame, and the skew is the
    frame less divide such periods. The first frame after the closure is used only when
    it is the only one.

    The run also gives the window's set delay (fb rising to sel rising, over the windows that
    open within a ring period of fb), and the two edge delays into x0: refp_n falling to the
    injected x0 rise, and fb falling to x0's own rise outside the windows.
    """
    level = vdd / 2
    time = data["time"]
    starts, ends = high_intervals(time, data["sel"], level)
    refp_falls = crossings(time, data["refp_n"], level, "falling")
    fb_falls = crossings(time, data["x4"], level, "falling")
    fb_rises = crossings(time, data["x4"], level, "rising")
    x0_rises = crossings(time, data["x0"], level, "rising")

    # frames from each injected reference edge
    frames, periods = [], []
    for fall in refp_falls[refp_falls < rises[-1] + 1e-9]:
        later = fb_falls[fb_falls > fall]
        cycles = x0_rises[x0_rises > fall]
        if later.size < divide or cycles.size < divide:
            continue
        frames.append(later[divide - 1] - fall)
        periods.append(float(np.median(np.diff(cycles[2:divide]))))
    if not frames:
        raise MeasurementError("no injected frame in the window run")
    if len(frames) > 1:
        frames, periods = frames[1:], periods[1:]
    frame, period = float(np.median(frames)), float(np.median(periods))
    if not 0.5 < frame / (divide * period) < 1.5:
        raise MeasurementError(f"frame {frame * 1e9:.3f} ns is not {divide} periods of {period * 1e12:.1f} ps")
    delays = edge_delays(starts, ends, refp_falls, fb_falls, fb_rises, x0_rises, period, rises[-1] + 1e-9)

    # release: the first window after the last reference closes on the timer
    spacing = float(np.median(np.diff(rises))) if len(rises) > 1 else 10e-9
    empty = [index for index in range(starts.size) if starts[index] > rises[-1] + 0.3 * spacing]
    if not empty or starts[empty[0]] > rises[-1] + 2 * spacing:
        raise MeasurementError(f"no window without a reference follows the last edge at {rises[-1] * 1e9:.1f} ns")
    window = empty[0]
    injected = refp_falls[(refp_falls > starts[window]) & (refp_falls < ends[window])].size > 0
    if injected:
        raise MeasurementError("the window after the last reference saw a reference edge")
    inside = fb_falls[(fb_falls > starts[window]) & (fb_falls < ends[window])]
    if inside.size != 1:
        raise MeasurementError(f"the empty window holds {inside.size} fb falls, 1 expected")
    release = ends[window] - inside[0]

    # close timeout: sel held from close rising until the timeout and the release let it fall
    later = ends[ends > close_again]
    if later.size == 0:
        raise MeasurementError("sel never fell after close rose with no reference")
    timeout = later[0] - close_again - release
    if not 0 < timeout < 50e-9:
        raise MeasurementError(f"close timeout {timeout * 1e9:.2f} ns is not a time-out")
    return {"frame": frame, "period": period, "skew": frame - divide * period, "release": float(release),
            "timeout": float(timeout), "frames": len(frames)} | delays


def edge_delays(starts, ends, refp_falls, fb_falls, fb_rises, x0_rises, period, last):
    """Set delay of the window and the delays of refp_n and fb into x0, medians in seconds.

    Only windows and reference edges before last count, so the empty window and the close
    timeout at the end of the run stay out.
    """
    def following(edges, after, within):
        later = edges[(edges > after) & (edges < after + within)]
        return float(later[0] - after) if later.size else None

    opened = []
    for start in starts[starts < last]:
        before = fb_rises[fb_rises < start]
        if before.size and start - before[-1] < period:
            opened.append(float(start - before[-1]))
    injected = [following(x0_rises, fall, period) for fall in refp_falls[refp_falls < last]]
    outside = [fall for fall in fb_falls[fb_falls < last]
               if not np.any((starts <= fall) & (ends >= fall))]
    natural = [following(x0_rises, fall, period) for fall in outside]
    injected = [value for value in injected if value is not None]
    natural = [value for value in natural if value is not None]
    for name, values in (("window opening after fb rose", opened), ("x0 rise after refp_n fell", injected),
                         ("x0 rise after fb fell outside a window", natural)):
        if not values:
            raise MeasurementError(f"no {name} in the window run")
    return {"set_delay": float(np.median(opened)), "ref_x0_delay": float(np.median(injected)),
            "fb_x0_delay": float(np.median(natural))}


def cycle_steps(time, ctrl, rises, lead=0.5e-9):
    """ctrl change over each reference cycle, from lead before its edge to lead before the next."""
    rises = np.asarray(rises, dtype=float)
    period = float(np.median(np.diff(rises)))
    marks = np.concatenate((rises, [rises[-1] + period])) - lead
    return np.diff(levels_at(time, ctrl, marks))


def share_instant(time, ctrl, rise, after, quiet=0.8e-9):
    """Time after a reference edge at which SHARE first moves ctrl by half its step.

    The search starts quiet after the edge, once the detector's pulses have ended, because
    the pump node couples onto ctrl through the share switches' wells while they run. The
    switches' own kick counts in either direction, since it marks the instant as well as
    the charge does. after is ctrl's level once the step has settled.
    """
    time = np.asarray(time, dtype=float)
    ctrl = np.asarray(ctrl, dtype=float)
    start = float(np.interp(rise + quiet, time, ctrl))
    span = (time >= rise + quiet) & (time <= rise + 8e-9)
    moved = np.abs(ctrl[span] - start) >= 0.5 * abs(after - start)
    if abs(after - start) == 0 or not np.any(moved):
        raise MeasurementError(f"ctrl never moves half its step after the edge at {rise * 1e9:.2f} ns")
    return float(time[span][np.argmax(moved)] - rise)


def pump_figures(data, vdd, rises, cycles, ring_period, full=True, warm=3, table_least=0.0):
    """Pump slope per code, down/up ratio, zero-error charge, reset width, SHARE delay, sampler
    thresholds and vcal_mid from the detector and pump run.

    cycles lists (trim, compare error, kind) for each reference edge in rises; the first
    warm cycles are left out. Non-zero errors under table_least set the sampler's
    thresholds but stay out of the compare-step table.
    """
    time = data["time"]
    steps = cycle_steps(time, data["ctrl"], rises)
    compares = {}
    for index, (code, error, kind) in enumerate(cycles):
        if kind == "compare" and index >= warm:
            compares.setdefault((code, round(error * 1e15)), []).append(steps[index])

    def step(code, error):
        found = compares.get((code, round(error * 1e15)))
        if not found:
            raise MeasurementError(f"no compare at code {code} and {error * 1e12:.0f} ps")
        return float(np.mean(found))

    # ctrl step against compare error at code 16, and the slopes of its large-error ends
    table = sorted((key * 1e-15, step(16, key * 1e-15)) for code, key in compares
                   if code == 16 and (key == 0 or abs(key) * 1e-15 >= table_least))
    errors = [error for error, _ in table]
    if len(errors) < 5 or min(errors) > -300e-12 or max(errors) < 300e-12:
        raise MeasurementError("the compare steps at code 16 do not span -300 to 300 ps")
    # least squares on each side, so that one stray step does not set a slope
    up_slope = np.polyfit(*zip(*[item for item in table if item[0] >= 0]), 1)[0]
    down_slope = np.polyfit(*zip(*[item for item in table if item[0] <= 0]), 1)[0]
    if not up_slope > 0 or not down_slope > 0:
        raise MeasurementError(f"pump slopes {up_slope:.4g} and {down_slope:.4g} V/s are not both positive")
    ratio = down_slope / up_slope
    zero = step(16, 0.0)

    # one slope per trim bit from its largest pair of errors; codes add their legs
    bits = []
    for bit in range(5):
        largest = max(key for code, key in compares if code == 1 << bit) * 1e-15
        bits.append((step(1 << bit, largest) - step(1 << bit, -largest)) / (2 * largest))
    if not all(value > 0 for value in bits):
        raise MeasurementError("a trim bit gives no pump current: " + ", ".join(f"{value:.3g}" for value in bits))
    slope = [sum(bits[bit] for bit in range(5) if code >> bit & 1) for code in range(32)]

    # detector reset: DN width with the inputs together
    level = vdd / 2
    widths = []
    for index, (code, error, kind) in enumerate(cycles):
        if kind == "compare" and error == 0.0 and index >= warm:
            span = (time >= rises[index]) & (time <= rises[index] + 3e-9)
            starts, ends = high_intervals(time[span], data["dn"][span], level)
            if starts.size != 1:
                raise MeasurementError(f"{starts.size} DN pulses in the zero-error cycle at {rises[index] * 1e9:.1f} ns")
            widths.append(ends[0] - starts[0])
    reset = float(np.median(widths))
    overlap = zero / up_slope - reset * (1 - ratio)

    # SHARE delay from the large steps
    delays = []
    for index, (code, error, kind) in enumerate(cycles):
        if kind == "compare" and code == 16 and abs(error) == 300e-12:
            after = float(levels_at(time, data["ctrl"], [rises[index] + 8e-9])[0])
            ref_rise = crossings(time, data["ref"], level, "rising")
            edge = ref_rise[np.argmin(np.abs(ref_rise - rises[index]))]
            delays.append(share_instant(time, data["ctrl"], edge, after))
    share_delay = float(np.median(delays))

    figures = {"slope": slope, "dn_ratio": float(ratio), "overlap": float(overlap), "reset": reset,
               "share_delay": share_delay, "vcal_mid": float(np.mean(data["vcal_mid"])),
               "charge_errors": errors, "charge_steps": [value for _, value in table]}
    if not full:
        return figures

    # lock sampler flags, read 4 ns after each compare, the zero-error compares among them
    late, early = [], []
    for index, (code, error, kind) in enumerate(cycles):
        if kind == "compare" and code == 16 and index >= warm:
            late.append((error, levels_at(time, data["late"], [rises[index] + 4e-9])[0] > level))
            early.append((-error, levels_at(time, data["early"], [rises[index] + 4e-9])[0] > level))
    late_threshold = threshold(late, "late")
    early_threshold = threshold(early, "early")

    # calibration pulses, from their request to the SHARE at the next reference edge
    calibration = {}
    for index, (code, _, kind) in enumerate(cycles):
        if kind.startswith("cal"):
            before, after = levels_at(time, data["ctrl"], [rises[index] + 4e-9, rises[index + 1] + 4e-9])
            expected = slope[code] * ring_period * (1 if kind == "cal_up" else -ratio)
            if not abs(expected) > 0:
                raise MeasurementError(f"no pump slope at code {code} for the calibration pulse")
            calibration[kind] = (after - before) / expected
    return figures | {"late": late_threshold, "early": early_threshold, "calibration": calibration}


def threshold(flags, name):
    """Compare error at which a lock-sampler flag starts, half way between the last clear and first set.

    flags holds (error toward the flag, flag raised) pairs; errors away from the flag must
    never raise it. A flag that never rises gives infinity, one that rises at zero error
    zero. A zero error counts toward the flag, so a flag that is clear there and raised at
    the smallest error tried gets half that error, not zero.
    """
    toward = sorted((error, raised) for error, raised in flags if error >= 0)
    away = [raised for error, raised in flags if error < 0]
    if not toward:
        raise MeasurementError(f"no error toward the {name} flag was tried")
    if any(away):
        raise MeasurementError(f"the {name} flag rose for an error of the other sign")
    clear = [error for error, raised in toward if not raised]
    raised = [error for error, raised in toward if raised]
    if not raised:
        return math.inf
    if not clear:
        return 0.0
    if max(clear) > min(raised):
        raise MeasurementError(f"the {name} flag is not monotonic in the compare error")
    return 0.5 * (max(clear) + min(raised))


def fill_curves(table, bands_fine, controls, bands=16):
    """Period rows of every band from measured (band, ctrl) points.

    Bands in bands_fine have a point at every control. Another band with a point at
    mid-window takes the shape of the nearest fine band through that point; a band with
    no point at all copies the nearest fine band and must not be run.
    """
    controls = tuple(controls)
    middle = controls[len(controls) // 2]
    if not bands_fine:
        raise MeasurementError("no band has a measured curve")
    missing = [(band, control) for band in bands_fine for control in controls if (band, control) not in table]
    if missing:
        raise MeasurementError(f"curve points missing: {missing}")
    curves = {band: np.array([table[(band, control)] for control in controls]) for band in bands_fine}
    for band, curve in curves.items():
        if np.any(np.diff(curve) >= 0):
            raise MeasurementError(f"band {band}'s period does not fall with ctrl: "
                                   + ", ".join(f"{value * 1e12:.1f}" for value in curve) + " ps")
    rows = []
    for band in range(bands):
        if band in curves:
            rows.append([float(value) for value in curves[band]])
            continue
        nearest = min(bands_fine, key=lambda item: (abs(item - band), item))
        shape = curves[nearest] / curves[nearest][controls.index(middle)]
        if (band, middle) in table:
            rows.append([float(value) for value in shape * table[(band, middle)]])
        else:
            rows.append([float(value) for value in curves[nearest]])
    return rows


def nearest_bands(table, divides, f_ref, controls):
    """Band whose mid-window frequency lies nearest each N times the reference, in log terms."""
    controls = tuple(controls)
    middle = controls[len(controls) // 2]
    periods = {band: period for (band, control), period in table.items() if control == middle}
    if not periods:
        raise MeasurementError("no band was measured at mid-window")
    picked = set()
    for divide in divides:
        picked.add(min(periods, key=lambda band: (abs(math.log(periods[band] * divide * f_ref)), band)))
    return sorted(picked)
