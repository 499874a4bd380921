#!/usr/bin/env python3
"""PFD testbench"""

import sys

import numpy as np

from capstrobe import spice
from capstrobe.edges import MeasurementError

RING = 1.25e-9
SLOT = 8 * RING
COMPARE = 5 * RING
EDGE = 50e-12
SOURCE_OHMS = 100
LOAD = 10e-15
SEL_LEAD = 0.5e-9
# The window closes 100 ps after the later edge and refp_n rises 50 ps after that. The
# short slot closes it after 50 ps, to show that the set does not depend on how long
# refp_n stays low.
SEL_LAG = 100e-12
SHORT_SEL_LAG = 50e-12
REF_RELEASE = 50e-12
CAL_WIDTH = 1e-9
OFFSETS_PS = [0, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100, 150, -150, 200, -200]
HOLD_OFFSET_PS = 100
RECOVER_OFFSET_PS = 30
GAIN_SPAN_PS = 200
TRACK_SHARE = 0.2
TRACK_FLOOR_PS = 2.0
EDGE_KEYS = ("up_rise", "up_fall", "dn_rise", "dn_fall")

def need(found, name):
    if name not in found:
        raise MeasurementError(f"{name} was not measured")
    return found[name]


def width_differences(times):
    """UP minus DN width in ps for each offset, from rise and fall times in seconds."""
    out = {}
    for offset, edges in times.items():
        for key in EDGE_KEYS:
            value = edges.get(key)
            if value is None or not np.isfinite(value):
                raise MeasurementError(f"offset {offset} ps: {key} missing")
        up = edges["up_fall"] - edges["up_rise"]
        down = edges["dn_fall"] - edges["dn_rise"]
        if up <= 0 or down <= 0:
            raise MeasurementError(f"offset {offset} ps: a pulse ends before it starts")
        out[offset] = (up - down) * 1e12
    return out


def overlap_ps(edges):
    """Time in ps during which UP and DN are both asserted."""
    start = max(edges["up_rise"], edges["dn_rise"])
    end = min(edges["up_fall"], edges["dn_fall"])
    return max(end - start, 0.0) * 1e12


def dead_zone_ps(differences):
    """Largest offset whose width difference misses the offset by more than 20% or 2 ps.

    The difference at zero offset is taken off first, so a static offset (reported on its
    own) does not count as a dead zone.
    """
    if 0 not in differences:
        raise MeasurementError("no zero offset measured")
    worst = 0.0
    for offset, difference in differences.items():
        allowed = max(TRACK_SHARE * abs(offset), TRACK_FLOOR_PS)
        if abs(difference - differences[0] - offset) > allowed:
            worst = max(worst, float(abs(offset)))
    return worst


def gain_error_pct(differences, span=GAIN_SPAN_PS):
    """Slope of width difference against offset over +-span, as a deviation from 1 in percent."""
    points = [(offset, value) for offset, value in differences.items() if abs(offset) <= span]
    offsets = np.array([offset for offset, _ in points], dtype=float)
    if len(points) < 3 or offsets.min() > -span or offsets.max() < span:
        raise MeasurementError(f"the sweep does not reach -{span} and +{span} ps")
    values = np.array([value for _, value in points])
    slope = np.polyfit(offsets, values, 1)[0]
    return (slope - 1.0) * 100.0


def edge(time, low, high, rising):
    """PWL corner points of one edge centred on time."""
    start, end = (low, high) if rising else (high, low)
    return [(time - EDGE / 2, start), (time + EDGE / 2, end)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.4g}" for time, value in points) + ")"


def stimulus(vdd):
    """Source waveforms, the slots and the stop time."""
    fb = [(0.0, 0.0)]
    refp = [(0.0, vdd)]
    sel = [(0.0, 0.0)]
    enable = [(0.0, 0.0)] + edge(3e-9, 0.0, vdd, True)
    cal = [(0.0, 0.0)]
    slots = []

    # plan sweep, short pulse, hold, calibration and restart slots
    plan = [("sweep", offset) for offset in OFFSETS_PS]
    plan += [("short", 0), ("hold", HOLD_OFFSET_PS), ("cal", None), ("sweep", RECOVER_OFFSET_PS)]
    for index, (kind, offset) in enumerate(plan):
        start = (index + 1) * SLOT
        compare = start + COMPARE
        shift = (offset or 0) * 1e-12

        # move the compare edge of the 800 MHz feedback by the offset
        for cycle in range(8):
            fall = start + cycle * RING + (shift if cycle == 5 else 0.0)
            fb += edge(fall - RING / 2, 0.0, vdd, True) + edge(fall, 0.0, vdd, False)

        # open the window half a ring period early, close it after both edges
        if kind != "cal":
            lag = SHORT_SEL_LAG if kind == "short" else SEL_LAG
            release = max(compare, compare + shift) + lag
            sel += edge(compare - SEL_LEAD, 0.0, vdd, True) + edge(release, 0.0, vdd, False)
            refp += edge(compare, 0.0, vdd, False) + edge(release + REF_RELEASE, 0.0, vdd, True)

        # drop the loop enable, then pass one calibration pulse
        if kind == "hold":
            enable += edge(start + 1e-9, 0.0, vdd, False)
        if kind == "cal":
            cal += edge(compare, 0.0, vdd, True) + edge(compare + CAL_WIDTH, 0.0, vdd, False)
            enable += edge(start + SLOT - 1e-9, 0.0, vdd, True)

        slots.append({"kind": kind, "offset": offset, "start": start, "compare": compare})

    stop = (len(plan) + 1) * SLOT
    return {"fb": fb, "refp": refp, "sel": sel, "enable": enable, "cal": cal}, slots, stop


def deck(env, waves, slots, stop):
    vdd = env["vdd"]
    half = vdd / 2
    lines = [
        "PFD compare sweep",
        spice.preamble(env),
        ".options method=trap reltol=1e-4",
        f"vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        "",
        "* inputs through a source resistance",
        f"vrefp src_refp 0 {pwl(waves['refp'])}",
        f"vfb src_fb 0 {pwl(waves['fb'])}",
        f"vsel src_sel 0 {pwl(waves['sel'])}",
        f"ven src_en 0 {pwl(waves['enable'])}",
        f"vcal src_cal 0 {pwl(waves['cal'])}",
        f"rrefp src_refp refp_n {SOURCE_OHMS}",
        f"rfb src_fb fb {SOURCE_OHMS}",
        f"rsel src_sel sel {SOURCE_OHMS}",
        f"ren src_en loop_en {SOURCE_OHMS}",
        f"rcal src_cal cal_pulse {SOURCE_OHMS}",
        "",
        "* detector with the pump switch load on each output",
        "xdut refp_n fb sel cal_pulse loop_en up dn vdd vss pfd",
        f"cup up 0 {LOAD}",
        f"cdn dn 0 {LOAD}",
    ]

    # run with 5 ps steps at most, 250 a ring cycle
    steps = [f"tran 1p {stop:.5e} 0 5p"]

    # measure edges, peaks and quiet time of every slot
    for index, slot in enumerate(slots):
        begin = slot["compare"] - 0.5e-9
        end = slot["compare"] + 1.5e-9
        quiet_begin = slot["compare"] + 2e-9
        quiet_end = min(slot["start"] + SLOT + COMPARE - 0.6e-9, stop - 0.1e-9)
        nodes = {"sweep": ("up", "dn"), "short": ("up", "dn"), "cal": ("up",), "hold": ()}[slot["kind"]]
        for node in nodes:
            steps.append(f"meas tran {node}_rise_{index} when v({node})={half} rise=1 from={begin:.5e} to={end:.5e}")
            steps.append(f"meas tran {node}_fall_{index} when v({node})={half} fall=1 from={begin:.5e} to={end:.5e}")
        if slot["kind"] == "hold":
            steps.append(f"meas tran up_peak_{index} max v(up) from={begin:.5e} to={end:.5e}")
        if slot["kind"] in ("hold", "cal"):
            steps.append(f"meas tran dn_peak_{index} max v(dn) from={begin:.5e} to={end:.5e}")
        steps.append(f"meas tran up_quiet_{index} max v(up) from={quiet_begin:.5e} to={quiet_end:.5e}")
        steps.append(f"meas tran dn_quiet_{index} max v(dn) from={quiet_begin:.5e} to={quiet_end:.5e}")

    # average the supply over the sweep
    sweep_end = slots[len(OFFSETS_PS) - 1]["start"] + SLOT
    steps.append(f"meas tran supply_avg avg i(vsup) from={slots[0]['start']:.5e} to={sweep_end:.5e}")
    return "\n".join(lines) + "\n" + spice.control("\n".join(steps)) + ".end\n"


def evaluate(found, slots, vdd):
    """Figures from the measured values, and the width difference at each offset."""
    times = {}
    stray = 0
    results = {}

    # collect edges and check each slot
    for index, slot in enumerate(slots):
        kind = slot["kind"]
        if kind in ("sweep", "short"):
            edges = {key: need(found, f"{key}_{index}") for key in EDGE_KEYS}
            if kind == "sweep":
                times[slot["offset"]] = edges
            else:
                results["short_error_ps"] = width_differences({0: edges})[0]
        if kind == "hold":
            results["held_peak_mv"] = 1e3 * max(need(found, f"up_peak_{index}"), need(found, f"dn_peak_{index}"))
        if kind == "cal":
            width = need(found, f"up_fall_{index}") - need(found, f"up_rise_{index}")
            results["cal_width_error_ps"] = (width - CAL_WIDTH) * 1e12
            results["cal_dn_peak_mv"] = 1e3 * need(found, f"dn_peak_{index}")
        for node in ("up", "dn"):
            if need(found, f"{node}_quiet_{index}") > vdd / 2:
                stray += 1
    if 0 not in times:
        raise MeasurementError("the sweep has no zero offset")

    # reduce the sweep to figures
    differences = width_differences(times)
    overlaps = [overlap_ps(edges) for edges in times.values()]
    zero = next(slot for slot in slots if slot["kind"] == "sweep" and slot["offset"] == 0)
    figures = {
        "reset_ps": overlap_ps(times[0]),
        "reset_min_ps": min(overlaps),
        "reset_max_ps": max(overlaps),
        "dead_zone_ps": dead_zone_ps(differences),
        "gain_error_pct": gain_error_pct(differences),
        "offset_ps": differences[0],
        "latency_ps": (times[0]["up_rise"] - zero["compare"]) * 1e12,
        "power_uw": -need(found, "supply_avg") * vdd * 1e6,
        "stray_pulses": stray,
    }
    figures.update(results)
    return figures, differences


def main():
    env = spice.environment()
    print(f"pfd: corner {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)
    waves, slots, stop = stimulus(env["vdd"])
    text = spice.run(deck(env, waves, slots, stop), "pfd", env["dir"], minutes=10)
    figures, differences = evaluate(spice.figures(text), slots, env["vdd"])
    for offset in sorted(differences):
        print(f"offset {offset:+5d} ps: up - dn {differences[offset]:+8.2f} ps", flush=True)
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
