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


def nearest_offsets(causes, effects, longest):
    """Signed time from each cause edge to the nearest effect edge, within longest seconds.

    Positive when the effect comes after the cause. Causes with no effect that near are
    skipped.
    """
    causes = edge_list(causes, "cause edges")
    effects = edge_list(effects, "effect edges")
    if effects.size == 0:
        return np.array([])
    offsets = []
    for cause in causes:
        nearest = effects[np.argmin(np.abs(effects - cause))] - cause
        if abs(nearest) <= longest:
            offsets.append(nearest)
    return np.array(offsets)


def replica_errors(fb_falls, x0_rises, nat_rises, latest):
    """nat's rise less x0's rise after each fb fall, both within latest seconds of it.

    fb falls without both rises that near are skipped.
    """
    fb_falls = edge_list(fb_falls, "fb falls")
    x0_rises = edge_list(x0_rises, "x0 rises")
    nat_rises = edge_list(nat_rises, "nat rises")
    errors = []
    for fall in fb_falls:
        x0 = x0_rises[(x0_rises >= fall) & (x0_rises <= fall + latest)]
        nat = nat_rises[(nat_rises >= fall) & (nat_rises <= fall + latest)]
        if x0.size and nat.size:
            errors.append(nat[0] - x0[0])
    return np.array(errors)


def zero_skews(fb_falls, nat_rises, free_delay, latest):
    """Injected x0 rise against the free one in each window, read at the detector's zero.

    At the zero the injected rise comes with nat's, so the skew is nat's rise less the
    free x0 rise that fb's fall in the window would give (fb fall plus free_delay). fb falls
    without a nat rise within latest seconds are skipped.
    """
    fb_falls = edge_list(fb_falls, "fb falls")
    nat_rises = edge_list(nat_rises, "nat rises")
    if not (np.isfinite(free_delay) and free_delay > 0):
        raise MeasurementError("free delay must be positive")
    skews = []
    for fall in fb_falls:
        nat = nat_rises[(nat_rises >= fall) & (nat_rises <= fall + latest)]
        if nat.size:
            skews.append(nat[0] - fall - free_delay)
    return np.array(skews)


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


def first_after(edges, start, name="edges"):
    """The first edge after start, or MeasurementError when there is none."""
    edges = edge_list(edges, name)
    later = edges[edges > start]
    if later.size == 0:
        raise MeasurementError(f"no {name} after {start * 1e9:.3f} ns")
    return float(later[0])


def count_between(edges, start, stop, name="edges"):
    """Number of edges in the open span from start to stop."""
    edges = edge_list(edges, name)
    if not stop > start:
        raise MeasurementError("span ends before it starts")
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def refp_leads(refp_falls, refp_rises, x0_rises, fb_rises, latest):
    """Lead of refp_n rising over fb rising after each injected edge, in seconds.

    An injection is a refp_n fall followed by an x0 rise within latest seconds. Its lead is
    the first fb rise after that x0 rise less the first refp_n rise after the fall, so a
    negative lead means fb rose first. Injections with no fb rise left in the record are
    skipped.
    """
    refp_falls = edge_list(refp_falls, "refp_n falls")
    refp_rises = edge_list(refp_rises, "refp_n rises")
    x0_rises = edge_list(x0_rises, "x0 rises")
    fb_rises = edge_list(fb_rises, "fb rises")
    leads = []
    for fall in refp_falls:
        injected = x0_rises[(x0_rises >= fall) & (x0_rises <= fall + latest)]
        if injected.size == 0:
            continue
        fb_after = fb_rises[fb_rises > injected[0]]
        if fb_after.size == 0:
            continue
        release = refp_rises[refp_rises > fall]
        if release.size == 0:
            raise MeasurementError(f"refp_n never rises after its fall at {fall * 1e9:.3f} ns")
        leads.append(fb_after[0] - release[0])
    if not leads:
        raise MeasurementError("no injected edge with a later fb rise")
    return np.array(leads)


def hold_timeout(close_rise, sel_rises, x0_rises, stop, period):
    """Close timeout with no reference: (time from close rising to the first free x0 edge, runs free).

    The hold starts when sel rises after close. The ring runs free when at least 80% of the
    free cycles that fit between the restart and stop are there, and at least three.
    """
    stopped = first_after(sel_rises, close_rise, "sel rises")
    restart = first_after(x0_rises, stopped, "x0 rises")
    running = count_between(x0_rises, restart, stop, "x0 rises")
    expected = int(0.8 * (stop - restart) / period)
    return restart - close_rise, expected >= 3 and running >= expected


def closure_restart(edges, close_rise, first_reference, release, period, windows_after):
    """Judge a closure with a reference from its edge lists.

    edges maps x0_rises, refp_n_falls, refp_n_rises, sel_rises, sel_falls and x4_rises to
    times. The ring must stop (sel rises) before the first reference with no x0 rise in
    between, refp_n must fall once until release, that fall must give exactly one x0 rise
    within half a period, the ring must run six cycles after it, and each of the next
    windows_after windows must inject once. Returns the figures as a dict.
    """
    latest = 0.5 * period
    stopped = first_after(edges["sel_rises"], close_rise, "sel rises")
    quiet = stopped < first_reference and count_between(edges["x0_rises"], stopped, first_reference, "x0 rises") == 0
    refp_in_hold = count_between(edges["refp_n_falls"], stopped, release, "refp_n falls")
    restart = first_after(edges["refp_n_falls"], stopped, "refp_n falls")
    injected = count_between(edges["x0_rises"], restart, restart + latest, "x0 rises")
    running = count_between(edges["x0_rises"], restart, restart + 6.5 * period, "x0 rises")
    leads = refp_leads([restart], edges["refp_n_rises"], edges["x0_rises"], edges["x4_rises"], latest)

    # windows opened by the counter after the restart
    sel_rises = edge_list(edges["sel_rises"], "sel rises")
    sel_falls = edge_list(edges["sel_falls"], "sel falls")
    later = sel_rises[sel_rises > restart + latest]
    ends = sel_falls[sel_falls > later[0]] if later.size else np.array([])
    count = min(later.size, ends.size, windows_after)
    counts = injections(edges["refp_n_falls"], edges["x0_rises"], later[:count], ends[:count], latest)
    windows_ok = count == windows_after and bool(np.all(counts == 1))
    ok = quiet and refp_in_hold == 1 and injected == 1 and running >= 6 and windows_ok
    return {
        "restart_ok": int(ok),
        "stop_ns": stopped * 1e9,
        "restart_ns": restart * 1e9,
        "injected": injected,
        "later_windows": count,
        "refp_lead_ps": float(leads[0]) * 1e12,
    }


def power_up(time, sel, x0_rises, vdd, sel_at_start, free_from, stop, period, sample_at=0.2e-9):
    """Judge a power-up case: (ok, sel level sampled at sample_at, x0 rises from free_from to stop).

    It passes when sel starts at sel_at_start (0 or 1), is low from free_from to stop with no
    rise in between, and the ring gives at least 80% of the free cycles that fit.
    """
    started = int(sample_bits(time, sel, [sample_at], vdd)[0])
    sel_rises = crossings(*samples(time, sel), vdd / 2, "rising")
    low = sample_bits(time, sel, [free_from, stop], vdd)
    running = count_between(x0_rises, free_from, stop, "x0 rises")
    expected = int(0.8 * (stop - free_from) / period)
    ok = (started == sel_at_start and count_between(sel_rises, free_from, stop, "sel rises") == 0
          and bool(np.all(low == 0)) and expected >= 3 and running >= expected)
    return ok, started, running


def frequency_fit(controls, periods):
    """Polynomial of frequency against control through every point of a free-run curve."""
    controls = np.asarray(controls, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if controls.size < 2 or controls.shape != periods.shape:
        raise MeasurementError("a period curve needs two or more matched points")
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise MeasurementError("periods must be positive")
    if np.unique(controls).size != controls.size:
        raise MeasurementError("controls of a period curve repeat")
    return np.polyfit(controls, 1 / periods, controls.size - 1)


def period_at(controls, periods, control):
    """Period that a free-run curve gives at a control inside its span."""
    if not min(controls) <= control <= max(controls):
        raise MeasurementError(f"{control:.4f} V lies outside the curve's controls")
    return 1 / float(np.polyval(frequency_fit(controls, periods), control))


def control_for_period(controls, periods, target, scale=1.0):
    """Control at which a free-run curve, its periods multiplied by scale, gives target.

    Also returns the scaled curve's slope there in s/V. Frequency is nearer linear in the
    control than period, so the curve is a polynomial in frequency through every point, and
    it must be monotonic across them.
    """
    fit = frequency_fit(controls, periods)
    grid = np.linspace(min(controls), max(controls), 2001)
    frequency = np.polyval(fit, grid) / scale
    steps = np.diff(frequency)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the period curve is not monotonic in the control")
    wanted = 1 / target
    if not frequency.min() <= wanted <= frequency.max():
        raise MeasurementError(f"{target * 1e9:.3f} ns is outside {1e9 / frequency.max():.3f} to "
                               f"{1e9 / frequency.min():.3f} ns in its band")
    order = np.argsort(frequency)
    control = float(np.interp(wanted, frequency[order], grid[order]))
    slope = -float(np.polyval(np.polyder(fit), control)) / scale * target ** 2
    return control, slope
