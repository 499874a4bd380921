#!/usr/bin/env python3
"""Empty window testbench"""

import sys

import numpy as np

from capstrobe import spice
from capstrobe.edges import MeasurementError, crossings, high_intervals, load_wave

PERIOD = 10e-9
FIRST_REF = 5e-9
PULSE_EDGE = 50e-12
SOURCE_OHMS = 100
VCAL_OHMS = 20e3  # output resistance of the bias resistor string, an estimate
VCAL_LOAD = 20e-15
CODE = 8  # lowest trim code in use
LEVELS = (0.45, 0.85, 1.25)
HOLD_RELEASE = 22e-9
MAX_STEP = 10e-12

# detector timing as the loop gives it
COMPARE_DELAY = 0.1e-9
RESET_WIDTH = 0.15e-9
RELEASE = 1.2e-9
EMPTY_WIDTH = 0.3e-9
LATE_REFERENCE = 0.2e-9
FREE_FRAME = PERIOD + RELEASE

# cycle plan
NORMAL_CYCLES = (2, 3, 4, 6, 7, 8, 14, 15)
DRIFT_SPANS = ((3, 5), (7, 9))
ONE_CYCLE = 5
FOUR_CYCLE = 9
FOUR_COUNT = 4
RETURN_CYCLE = 14
STOP_CYCLE = 16
SAMPLE_BEFORE = 1e-9
PRESET_TOLERANCE = 10e-3

COLUMNS = ("ref", "dn", "empty", "restore", "share", "pump", "ctrl")
PROBES = "v(ref) v(dn) v(empty) v(xfilter.restore) v(xfilter.share) v(pump) v(ctrl)"


def ref_time(cycle):
    return FIRST_REF + cycle * PERIOD


def empty_starts():
    """Times at which fb falls in each empty window: one alone, then four of a free-running ring."""
    return [ref_time(ONE_CYCLE)] + [ref_time(FOUR_CYCLE) + index * FREE_FRAME for index in range(FOUR_COUNT)]


def schedule():
    """Reference, UP, DN and empty pulses as (start, end) pairs in seconds."""
    reference, up, down, empty = [], [], [], []
    for cycle in range(STOP_CYCLE):
        if cycle in NORMAL_CYCLES or cycle < NORMAL_CYCLES[0]:
            reference.append((ref_time(cycle), ref_time(cycle) + PERIOD / 2))
        if cycle in NORMAL_CYCLES:
            start = ref_time(cycle) + COMPARE_DELAY
            up.append((start, start + RESET_WIDTH))
            down.append((start, start + RESET_WIDTH))

    # DN from fb's fall to the release, then the empty pulse
    for fall in empty_starts():
        release = fall + COMPARE_DELAY + RELEASE
        down.append((fall + COMPARE_DELAY, release))
        empty.append((release, release + EMPTY_WIDTH))

    # Reference edge that misses the single empty window
    late = empty[0][1] + LATE_REFERENCE
    reference.append((late, late + PERIOD / 2))
    return sorted(reference), sorted(up), sorted(down), sorted(empty)


def pwl(intervals, vdd):
    """PWL text for a logic signal high during each interval, with real edges."""
    points = [(0.0, 0.0)]
    for start, end in intervals:
        points += [(start - PULSE_EDGE / 2, 0.0), (start + PULSE_EDGE / 2, vdd),
                   (end - PULSE_EDGE / 2, vdd), (end + PULSE_EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def deck(env, level, data):
    vdd = env["vdd"]
    reference, up, down, empty = schedule()
    trims = "\n".join(f"vtrim{index} trim{index} 0 {bit * vdd:g}" for index, bit in enumerate(spice.bits(CODE, 5)))
    body = f"tran 2p {ref_time(STOP_CYCLE):.4e} 0 {MAX_STEP:.4e}\nwrdata {data} {PROBES}\n"
    return f"""\
* filter and pump through empty windows, ctrl preset to {level:g} V
{spice.preamble(env).rstrip()}
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
vdd vdd 0 {vdd:g}
vloop loop_en 0 {vdd:g}
xbias ibias vcal_bias vdd 0 bias
cvcal_bias vcal_bias 0 {VCAL_LOAD:g}
xpump up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd 0 charge_pump
xfilter ref up dn loop_en hold empty vcal_mid pump ctrl vdd 0 loop_filter
{trims}

* detector outputs and reference through their source resistance
vref ref_source 0 {pwl(reference, vdd)}
rref ref_source ref {SOURCE_OHMS}
vup up_source 0 {pwl(up, vdd)}
rup up_source up {SOURCE_OHMS}
vdn dn_source 0 {pwl(down, vdd)}
rdn dn_source dn {SOURCE_OHMS}
vempty empty_source 0 {pwl(empty, vdd)}
rempty empty_source empty {SOURCE_OHMS}

* hold presets ctrl and Cp, then releases them
vhold hold_source 0 pwl(0 {vdd:g} {HOLD_RELEASE - PULSE_EDGE / 2:.4e} {vdd:g} {HOLD_RELEASE + PULSE_EDGE / 2:.4e} 0)
rhold hold_source hold {SOURCE_OHMS}
vcal vcal_source 0 {level:g}
rcal vcal_source vcal_mid {VCAL_OHMS:g}
* The pump's window detectors give the operating point a second solution with
* ctrl above the supply, so it is steered toward the preset.
.nodeset v(ctrl)={level:g} v(pump)={level:g} v(vcal_mid)={level:g}

* ring control input estimate, four starve gates and the mirror, regular-Vt stand-ins
xmn_starve1 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_starve2 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_starve3 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_starve4 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_mirror 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1.35 ad=0.392 as=0.392 pd=3.28 ps=3.28

* wire load estimate, routes between pump, filter and ring
cw_pump_route pump 0 5f
cw_ctrl_route ctrl 0 8f
cw_up_route up 0 4f
cw_dn_route dn 0 4f
{spice.control(body)}.end
"""


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"sample at {at:.4e} s lies outside the record")
    return float(np.interp(at, time, value))


def check_preset(wave, level):
    """Refuse a run whose hold did not bring ctrl and Cp to the preset level."""
    at = HOLD_RELEASE - SAMPLE_BEFORE
    for name in ("ctrl", "pump"):
        found = value_at(wave["time"], wave[name], at)
        if abs(found - level) > PRESET_TOLERANCE:
            raise MeasurementError(f"{name} sits at {found:.4f} V under hold, not at the {level:g} V preset")


def ctrl_before(wave, cycle):
    """ctrl a little before the compare of the given cycle."""
    return value_at(wave["time"], wave["ctrl"], ref_time(cycle) - SAMPLE_BEFORE)


def drift(wave):
    """Mean ctrl move of one normal compare and its SHARE, in volts."""
    moves = [(ctrl_before(wave, last) - ctrl_before(wave, first)) / (last - first) for first, last in DRIFT_SPANS]
    return float(np.mean(moves))


def moves(wave):
    """ctrl moves across the single empty window and across the four, each less one normal compare's drift.

    Each span holds the empty windows and the first normal compare after them, so
    a pump charge left on Cp would reach ctrl through that compare's SHARE.
    """
    per_compare = drift(wave)
    one = ctrl_before(wave, ONE_CYCLE + 2) - ctrl_before(wave, ONE_CYCLE) - per_compare
    four = ctrl_before(wave, RETURN_CYCLE + 1) - ctrl_before(wave, FOUR_CYCLE) - per_compare
    return one, four, per_compare


def frames(wave, vdd):
    """Each empty window's span, from its DN rise to the next normal reference edge."""
    time = wave["time"]
    empties, _ = high_intervals(time, wave["empty"], vdd / 2)
    if empties.size != 1 + FOUR_COUNT:
        raise MeasurementError(f"{empties.size} empty pulses, expected {1 + FOUR_COUNT}")
    starts = empties - RELEASE
    spans = []
    for start in starts:
        following = [ref_time(cycle) for cycle in NORMAL_CYCLES if ref_time(cycle) > start]
        following += [later for later in starts if later > start]
        if not following:
            raise MeasurementError("no normal reference edge follows an empty window")
        spans.append((start, min(following)))
    return spans


def restores(wave, vdd, spans):
    """Restore length from each empty pulse's start, and pump-ctrl left at the end of its span.

    The difference is taken just before the next normal compare or the next empty
    window, because that is what the next SHARE or DN pulse starts from.
    """
    time = wave["time"]
    empties, _ = high_intervals(time, wave["empty"], vdd / 2)
    starts, ends = high_intervals(time, wave["restore"], vdd / 2)
    if empties.size != len(spans):
        raise MeasurementError(f"{empties.size} empty pulses for {len(spans)} spans")
    lengths, errors = [], []
    for empty, (_, span_end) in zip(empties, spans):
        found = [end for start, end in zip(starts, ends) if empty - 0.2e-9 <= start <= empty + 0.5e-9]
        if len(found) != 1:
            raise MeasurementError(f"no single restore follows the empty pulse at {empty:.4e} s")
        lengths.append(found[0] - empty)
        errors.append(value_at(time, wave["pump"] - wave["ctrl"], span_end - SAMPLE_BEFORE))
    return np.array(lengths), np.array(errors)


def kicks(wave, spans):
    """Largest ctrl excursion inside each empty window's span from its value at the span's start."""
    time = wave["time"]
    found = []
    for start, end in spans:
        inside = (time >= start) & (time < end)
        if not np.any(inside):
            raise MeasurementError(f"no samples between {start:.4e} and {end:.4e} s")
        found.append(float(np.max(np.abs(wave["ctrl"][inside] - value_at(time, wave["ctrl"], start)))))
    return np.array(found)


def shares_inside(wave, spans, vdd):
    """Number of SHARE pulses that start inside the empty windows' spans."""
    rises = crossings(wave["time"], wave["share"], vdd / 2, "rising")
    return int(sum(np.count_nonzero((rises >= start) & (rises < end)) for start, end in spans))


def summary(ones, fours, drifts, lengths, errors, kick_list, shares):
    """The bench figures over every level, each taking its worst case."""
    for name, values in (("moves", ones), ("moves", fours), ("drifts", drifts), ("restores", lengths),
                         ("restore errors", errors), ("kicks", kick_list)):
        if len(values) == 0:
            raise MeasurementError(f"no {name} measured")
    return {
        "ctrl_move_one_mv": float(np.max(np.abs(ones))) * 1e3,
        "ctrl_move_four_mv": float(np.max(np.abs(fours))) * 1e3,
        "compare_drift_mv": float(np.max(np.abs(drifts))) * 1e3,
        "restore_min_ns": float(np.min(lengths)) * 1e9,
        "restore_max_ns": float(np.max(lengths)) * 1e9,
        "restore_error_mv": float(np.max(np.abs(errors))) * 1e3,
        "ctrl_kick_mv": float(np.max(kick_list)) * 1e3,
        "empty_shares": int(shares),
    }


def main():
    env = spice.environment()
    vdd = env["vdd"]
    workdir = env["dir"]

    ones, fours, drifts, lengths, errors, kick_list, shares = [], [], [], [], [], [], 0
    for index, level in enumerate(LEVELS):
        print(f"empty: filter and pump at code {CODE}, ctrl preset to {level:g} V, {env['corner']}",
              file=sys.stderr, flush=True)
        data = workdir / f"empty_{index}.dat"
        spice.run(deck(env, level, data.name), f"empty_{index}", workdir)
        wave = load_wave(data, COLUMNS)

        # Judge this run
        check_preset(wave, level)
        one, four, per_compare = moves(wave)
        spans = frames(wave, vdd)
        length, error = restores(wave, vdd, spans)
        kick = kicks(wave, spans)
        count = shares_inside(wave, spans, vdd)
        print(f"  ctrl moves {one * 1e3:.3f} mV over one empty window, {four * 1e3:.3f} mV over four, "
              f"drift {per_compare * 1e3:.3f} mV a compare; restore {np.min(length) * 1e9:.2f} to {np.max(length) * 1e9:.2f} ns, "
              f"Cp left {np.max(np.abs(error)) * 1e3:.2f} mV off ctrl; lowest pump {np.min(wave['pump']):.3f} V",
              file=sys.stderr, flush=True)
        ones.append(one)
        fours.append(four)
        drifts.append(per_compare)
        lengths += list(length)
        errors += list(error)
        kick_list += list(kick)
        shares += count

    spice.print_figures(summary(ones, fours, drifts, lengths, errors, kick_list, shares))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"empty: {error}", file=sys.stderr)
        sys.exit(1)
