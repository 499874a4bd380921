"""Zero-net-charge compare offset."""

import numpy as np

from capstrobe.edgemux import replica_errors
from capstrobe.edges import MeasurementError, crossings, samples

LEAST_COMPARES = 3
LEAST_GAP = 1e-12
SHARE_LEVEL = 0.1


class NotBracketed(MeasurementError):
    """Compares whose pump steps all have one sign, so another run must place them."""


def next_band(band, error, tried, half_step, bands=16):
    """Band to run next, or None to keep this one.

    error is this band's period error from the target (positive when slow), and tried maps
    each band run so far to its error. The band steps towards the target while the error
    exceeds half_step, unless the band beyond was already found further from the target.
    """
    if not (np.isfinite(error) and half_step > 0) or int(band) != band or not 0 <= band < bands:
        raise MeasurementError(f"band {band} with period error {error} and half step {half_step} is not a valid state")
    other = band - 1 if error > 0 else band + 1
    if abs(error) <= half_step or not 0 <= other < bands or abs(tried.get(other, 0.0)) >= abs(error):
        return None
    return other


def level_at(time, wave, at):
    """Value of a waveform at each time in at, refused outside the record."""
    time, wave = samples(time, wave)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return np.interp(at, time, wave)


def frame_period(time, x0, vdd, edges):
    """Median ring period in seconds from the x0 rises inside the reference frames.

    Each frame runs from one reference edge to the next. Its first rise is the injected
    one and the period after it is stretched, so both are left out.
    """
    rises = crossings(time, x0, vdd / 2, "rising")
    periods = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = rises[(rises > begin) & (rises < end)]
        periods += list(np.diff(inside[1:]))
    if len(periods) < 3:
        raise MeasurementError(f"{len(periods)} ring periods inside the frames, at least 3 needed")
    return float(np.median(periods))


def frame_rises(time, x0, vdd, edges):
    """Count of x0 rises between each pair of reference edges.

    A frame that injected on time holds its injected rise and the ring's own N - 1. A
    window that opened a cycle early makes the ring wait for the reference and drops one.
    """
    rises = crossings(time, x0, vdd / 2, "rising")
    return [int(np.count_nonzero((rises > begin) & (rises < end))) for begin, end in zip(edges[:-1], edges[1:])]


def injected_offsets(time, refp_n, x0, nat, vdd, references, period):
    """nat rise minus the injected x0 rise in seconds at each compare.

    The injected rise is the first x0 rise after the compare's refp_n fall, which comes
    within a ring period of the reference edge. The compare's nat rise is the only one
    within 0.4 periods of it; none or two fail.
    """
    refp_falls = crossings(time, refp_n, vdd / 2, "falling")
    x0_rises = crossings(time, x0, vdd / 2, "rising")
    nat_rises = crossings(time, nat, vdd / 2, "rising")
    offsets = []
    for reference in references:
        fall = refp_falls[(refp_falls > reference) & (refp_falls < reference + period)]
        if fall.size == 0:
            raise MeasurementError(f"no refp_n fall within a ring period of the reference edge at {reference:.4g} s")
        rise = x0_rises[(x0_rises > fall[0]) & (x0_rises < fall[0] + period / 2)]
        if rise.size == 0:
            raise MeasurementError(f"no x0 rise after the refp_n fall at {fall[0]:.4g} s")
        near = nat_rises[np.abs(nat_rises - rise[0]) < 0.4 * period]
        if near.size != 1:
            raise MeasurementError(f"{near.size} nat rises near the x0 rise at {rise[0]:.4g} s, one expected")
        offsets.append(near[0] - rise[0])
    return np.array(offsets)


def replica_skew(time, fb, x0, nat, vdd, references, period):
    """nat rise less x0 rise in the ring's free cycles, median in seconds.

    Free cycles are the fb falls more than a ring period from every compare, between the
    frames' first and last compare. A fall without both rises within half a period is skipped.
    """
    fb_falls = crossings(time, fb, vdd / 2, "falling")
    references = np.asarray(references, dtype=float)
    free = fb_falls[(fb_falls > references[0] - 8 * period) & (fb_falls < references[-1] - period)]
    free = free[np.min(np.abs(free[:, None] - references[None, :]), axis=1) > period]
    skews = replica_errors(free, crossings(time, x0, vdd / 2, "rising"), crossings(time, nat, vdd / 2, "rising"),
                           period / 2)
    if len(skews) < 3:
        raise MeasurementError(f"{len(skews)} free ring edges with both rises, at least 3 needed")
    return float(np.median(skews))


def pump_steps(time, pump, share, share_n, vdd, references, before, guard):
    """Pump node change over each compare, in volts.

    It runs from before ahead of the reference edge to guard ahead of the SHARE drive,
    which starts at the first rise of share through a tenth of vdd or fall of share_n
    through nine tenths, whichever comes first after the edge. The switch gates couple
    onto the pump node as they move, so the end must come before either.
    """
    rises = crossings(time, share, SHARE_LEVEL * vdd, "rising")
    falls = crossings(time, share_n, (1 - SHARE_LEVEL) * vdd, "falling")
    starts, ends = [], []
    for index, reference in enumerate(references):
        limit = references[index + 1] if index + 1 < len(references) else time[-1]
        drive = [edges[(edges > reference) & (edges < limit)] for edges in (rises, falls)]
        if any(found.size == 0 for found in drive):
            raise MeasurementError(f"no SHARE after the reference edge at {reference:.4g} s")
        starts.append(reference - before)
        ends.append(min(drive[0][0], drive[1][0]) - guard)
    if np.any(np.array(ends) <= np.array(starts)):
        raise MeasurementError("SHARE closes before the compare has started")
    return level_at(time, pump, ends) - level_at(time, pump, starts)


def zero_charge_offset(offsets, steps):
    """Compare offset in seconds at which the pump's net charge is zero, and the slope there.

    The step must grow with the offset between compares more than LEAST_GAP apart (a late
    fb widens UP, which raises the pump node), and the compares must hold steps of both signs. The root is interpolated
    between the two compares on either side of zero charge, because the line bends at zero
    offset, where the wider pulse changes from DN to UP, and again at large steps.
    """
    try:
        offsets = np.asarray(offsets, dtype=float)
        steps = np.asarray(steps, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"compares are not numeric: {error}") from None
    if offsets.ndim != 1 or offsets.shape != steps.shape:
        raise MeasurementError("offsets and pump steps differ in shape")
    if offsets.size < LEAST_COMPARES:
        raise MeasurementError(f"{offsets.size} compares, at least {LEAST_COMPARES} needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(steps))):
        raise MeasurementError("a compare holds NaN or infinite values")

    # order the compares by offset and check that charge follows
    order = np.argsort(offsets)
    offsets, steps = offsets[order], steps[order]
    falling = (np.diff(steps) <= 0) & (np.diff(offsets) >= LEAST_GAP)
    if np.any(falling):
        raise MeasurementError("pump step does not grow with the offset, so UP and DN are swapped or an edge was lost")
    if steps[0] >= 0 or steps[-1] <= 0:
        raise NotBracketed(f"pump steps from {steps[0] * 1e3:+.3f} to {steps[-1] * 1e3:+.3f} mV hold no zero")

    # interpolate between the compares either side of zero charge
    above = int(np.argmax(steps > 0))
    if offsets[above] - offsets[above - 1] < LEAST_GAP:
        raise MeasurementError("the compares either side of zero charge sit at one offset")
    slope = (steps[above] - steps[above - 1]) / (offsets[above] - offsets[above - 1])
    return offsets[above - 1] - steps[above - 1] / slope, slope
