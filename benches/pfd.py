#!/usr/bin/env python3
"""PFD testbench"""

import sys

import numpy as np

from capstrobe import spice
from capstrobe.edges import MeasurementError, crossings

RING = 1.25e-9
SLOT = 8 * RING
COMPARE = 5 * RING
EDGE = 50e-12
SOURCE_OHMS = 100
# The window opens 100 ps after fb rises (nat falls), as the mux's latch does.
SEL_OPEN = 100e-12
# The window closes 100 ps after the later edge and refp_n rises 50 ps after that. The
# short slot closes it after 50 ps, to show that the set does not depend on how long
# refp_n stays low.
SEL_LAG = 100e-12
SHORT_SEL_LAG = 50e-12
REF_RELEASE = 50e-12
OFFSETS_PS = [0, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100, 150, -150, 200, -200]
HOLD_OFFSET_PS = 100
RECOVER_OFFSET_PS = 30
GAIN_SPAN_PS = 200
TRACK_SHARE = 0.2
TRACK_FLOOR_PS = 2.0
EDGE_KEYS = ("up_rise", "up_fall", "dn_rise", "dn_fall")

# calibration requests, in ring periods from the slot start, held two and six periods
CAL_REQUESTS = {"cal_up": (2.3, 5.3), "cal_dn": (1.3, 7.3)}
# an empty window: the release timer closes it 1.2 ns after fb falls, and x0 rises soon after
EMPTY_RELEASE = 1.2e-9
EMPTY_X0 = 30e-12
# refp_n's fall reaches x0's rise about this much later in the mux
MUX_DELAY = 230e-12

# loop-like edges: the band nearest each target at mid-window and ctrl at the target, by corner
# Read from the ring bench's band curves (schematic) at tt, ss and ff.
LOOP_BANDS = {
    "tt": {800: (2, 0.883), 400: (10, 0.894)},
    "ss": {800: (0, 0.788), 400: (6, 0.925)},
    "ff": {800: (5, 0.879), 400: (15, 0.751)},
}
LOOP_OFFSETS_PS = (-20, 0, 20)
X2_EDGE = 120e-12
REF_EDGE = 80e-12
# compare slots in ring periods, and the start-up before the first slot
COMPARE_PERIODS = 4
LOOP_LEAD = 4e-9
# first guesses of the delays from the x2 and reference sources to nat's and x0's rises
FB_GUESS = 0.45e-9
REF_GUESS = 0.3e-9
PROBE_CYCLES = 6
# Largest time step of every run. The truncation error at reltol 1e-4 sets the step on most
# edges, so this one mainly spans the quiet time between them; against 5 ps it moves UP less
# DN by up to 0.3 ps.
LARGEST_STEP = 10e-12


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


def pulses(time, value, level, begin, end):
    """(rise, fall) pairs of the pulses that start and end inside [begin, end].

    A signal high at either end of the span, or a rise without its fall, is refused,
    because it cannot be counted.
    """
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples from {begin:.4g} to {end:.4g} s")
    span_time, span_value = time[inside], value[inside]
    if span_value[0] >= level or span_value[-1] >= level:
        raise MeasurementError(f"signal high at an end of {begin:.4g} to {end:.4g} s")
    rises = crossings(span_time, span_value, level, "rising")
    falls = crossings(span_time, span_value, level, "falling")
    if rises.size != falls.size or np.any(falls <= rises):
        raise MeasurementError(f"unpaired edges from {begin:.4g} to {end:.4g} s")
    return list(zip(rises, falls))


def loop_offset_ps(slots):
    """Mean of UP minus DN width less the input offset, over slots measured at their inputs.

    Each slot holds the detector edges and the half-supply crossings of x0 and nat
    rising, all in seconds. A positive figure means UP is wider than the inputs call for.
    """
    if not slots:
        raise MeasurementError("no loop-edge slot measured")
    values = []
    for edges in slots:
        difference = width_differences({0: edges})[0]
        for key in ("x0_rise", "nat_rise"):
            if key not in edges or not np.isfinite(edges[key]):
                raise MeasurementError(f"{key} missing")
        values.append(difference - (edges["nat_rise"] - edges["x0_rise"]) * 1e12)
    return float(np.mean(values))


def worst(values):
    """The value furthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    return max(values, key=abs)


def edge(time, low, high, rising, width=EDGE):
    """PWL corner points of one edge centred on time."""
    start, end = (low, high) if rising else (high, low)
    return [(time - width / 2, start), (time + width / 2, end)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.4g}" for time, value in points) + ")"


def stimulus(vdd):
    """Source waveforms, the slots and the stop time.

    nat rises where the ring's own x0 edge would and x0 rises MUX_DELAY after refp_n falls.
    A positive offset moves nat's compare rise late, as a late ring does.
    """
    nat = [(0.0, vdd)]
    x0 = [(0.0, vdd)]
    refp = [(0.0, vdd)]
    sel = [(0.0, 0.0)]
    enable = [(0.0, 0.0)] + edge(3e-9, 0.0, vdd, True)
    requests = {"cal_up": [(0.0, 0.0)], "cal_dn": [(0.0, 0.0)]}
    slots = []

    # plan sweep, short pulse, hold, calibration, empty window and restart slots
    plan = [("sweep", offset) for offset in OFFSETS_PS]
    plan += [("short", 0), ("hold", HOLD_OFFSET_PS), ("cal_up", None), ("cal_dn", None), ("empty", None),
             ("sweep", RECOVER_OFFSET_PS)]
    for index, (kind, offset) in enumerate(plan):
        start = (index + 1) * SLOT
        compare = start + COMPARE
        shift = (offset or 0) * 1e-12
        slot = {"kind": kind, "offset": offset, "start": start, "compare": compare}
        if kind == "empty":
            slot["release"] = compare + EMPTY_RELEASE

        # move nat's compare edge by the offset; x0 waits for refp_n, or for the release
        for cycle in range(8):
            rise = start + cycle * RING + (shift if cycle == 5 else 0.0)
            nat += edge(rise - RING / 2, 0.0, vdd, False) + edge(rise, 0.0, vdd, True)
            if kind == "empty" and cycle == 6:
                continue
            x0_rise = rise
            if kind in ("sweep", "short", "hold") and cycle == 5:
                x0_rise = compare
            if kind == "empty" and cycle == 5:
                x0_rise = slot["release"] + EMPTY_X0
            x0 += edge(rise - RING / 2, 0.0, vdd, False) + edge(x0_rise, 0.0, vdd, True)

        # open the window half a ring period early, close it after both edges
        if kind in ("sweep", "short", "hold"):
            lag = SHORT_SEL_LAG if kind == "short" else SEL_LAG
            release = max(compare, compare + shift) + lag
            sel += edge(compare + shift - RING / 2 + SEL_OPEN, 0.0, vdd, True) + edge(release, 0.0, vdd, False)
            refp += edge(compare - MUX_DELAY, 0.0, vdd, False) + edge(release + REF_RELEASE, 0.0, vdd, True)

        # open a window that no reference edge reaches
        if kind == "empty":
            sel += edge(compare - RING / 2 + SEL_OPEN, 0.0, vdd, True) + edge(slot["release"], 0.0, vdd, False)

        # drop the loop enable, request one pulse on each output, then enable again
        if kind == "hold":
            enable += edge(start + 1e-9, 0.0, vdd, False)
        if kind in CAL_REQUESTS:
            rise, fall = CAL_REQUESTS[kind]
            requests[kind] += edge(start + rise * RING, 0.0, vdd, True) + edge(start + fall * RING, 0.0, vdd, False)
            slot["first_clock"] = start + np.ceil(rise) * RING
        if kind == "cal_dn":
            enable += edge(start + SLOT - 1e-9, 0.0, vdd, True)

        slots.append(slot)

    stop = (len(plan) + 1) * SLOT
    waves = {"x0": x0, "nat": nat, "refp": refp, "sel": sel, "enable": enable, **requests}
    return waves, slots, stop


def loads(up="up", dn="dn"):
    """Pump switch inputs and the lock sampler on the detector outputs, with their routes."""
    model_p = "sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62"
    model_n = "sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1"
    return [
        "* copies of the pump's input inverters, the lock sampler and the routes",
        f"xpump_up_p pump_up {up} vdd vdd {model_p}",
        f"xpump_up_n pump_up {up} vss vss {model_n}",
        f"xpump_dn_p pump_dn {dn} vdd vdd {model_p}",
        f"xpump_dn_n pump_dn {dn} vss vss {model_n}",
        "cpump_up pump_up 0 5f",
        "cpump_dn pump_dn 0 5f",
        f"xlock {up} {dn} refp_n late early vdd vss lock_sampler",
        f"cwire_up {up} 0 4f",
        f"cwire_dn {dn} 0 4f",
    ]


def deck(env, waves, slots, stop):
    vdd = env["vdd"]
    half = vdd / 2
    lines = [
        "PFD compare sweep",
        spice.preamble(env),
        ".options method=trap reltol=1e-4",
        f"vsup vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
        "vgnd vss 0 0",
        "",
        "* inputs through a source resistance",
        f"vrefp src_refp 0 {pwl(waves['refp'])}",
        f"vx0 src_x0 0 {pwl(waves['x0'])}",
        f"vnat src_nat 0 {pwl(waves['nat'])}",
        f"vsel src_sel 0 {pwl(waves['sel'])}",
        f"ven src_en 0 {pwl(waves['enable'])}",
        f"vcalup src_calup 0 {pwl(waves['cal_up'])}",
        f"vcaldn src_caldn 0 {pwl(waves['cal_dn'])}",
        f"rrefp src_refp refp_n {SOURCE_OHMS}",
        f"rx0 src_x0 x0 {SOURCE_OHMS}",
        f"rnat src_nat nat {SOURCE_OHMS}",
        f"rsel src_sel sel {SOURCE_OHMS}",
        f"ren src_en loop_en {SOURCE_OHMS}",
        f"rcalup src_calup cal_up {SOURCE_OHMS}",
        f"rcaldn src_caldn cal_dn {SOURCE_OHMS}",
        "",
        "* detector on its own supply, so its power leaves out the loads",
        "xdut x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd_dut vss pfd",
        "cempty empty 0 5f",
        *loads(),
    ]

    steps = [f"tran 1p {stop:.5e} 0 {LARGEST_STEP:.3g}"]

    # measure edges, peaks and quiet time of every compare slot
    for index, slot in enumerate(slots):
        if slot["kind"] not in ("sweep", "short", "hold"):
            continue
        begin = slot["compare"] - 0.5e-9
        end = slot["compare"] + 1.5e-9
        quiet_begin = slot["compare"] + 2e-9
        quiet_end = min(slot["start"] + SLOT + COMPARE - 0.6e-9, stop - 0.1e-9)
        nodes = ("up", "dn") if slot["kind"] != "hold" else ()
        for node in nodes:
            steps.append(f"meas tran {node}_rise_{index} when v({node})={half} rise=1 from={begin:.5e} to={end:.5e}")
            steps.append(f"meas tran {node}_fall_{index} when v({node})={half} fall=1 from={begin:.5e} to={end:.5e}")
        if slot["kind"] == "hold":
            steps.append(f"meas tran up_peak_{index} max v(up) from={begin:.5e} to={end:.5e}")
            steps.append(f"meas tran dn_peak_{index} max v(dn) from={begin:.5e} to={end:.5e}")
        if slot["kind"] != "hold":
            steps.append(f"meas tran up_quiet_{index} max v(up) from={quiet_begin:.5e} to={quiet_end:.5e}")
            steps.append(f"meas tran dn_quiet_{index} max v(dn) from={quiet_begin:.5e} to={quiet_end:.5e}")

    # average the supply over the sweep, keep the outputs for the pulse counts
    sweep_end = slots[len(OFFSETS_PS) - 1]["start"] + SLOT
    steps.append(f"meas tran supply_avg avg i(vdut) from={slots[0]['start']:.5e} to={sweep_end:.5e}")
    steps.append("wrdata pfd_outputs.txt v(up) v(dn) v(empty)")
    return "\n".join(lines) + "\n" + spice.control("\n".join(steps)) + ".end\n"


def count_figures(waves, slots, vdd):
    """Calibration, release and empty-window figures from the written outputs."""
    level = vdd / 2
    time = waves["time"]
    figures = {}
    counts = []
    widths = []
    stray = 0
    cal_stray = 0
    empty_width = None
    release = None
    for index, slot in enumerate(slots):
        begin = slot["start"] + 0.1e-9
        end = slot["start"] + SLOT - 0.1e-9
        kind = slot["kind"]
        found = {node: pulses(time, waves[node], level, begin, end) for node in ("up", "dn", "empty")}

        # one pulse on the requested output, from one fb fall to the next
        if kind in CAL_REQUESTS:
            node, other = ("up", "dn") if kind == "cal_up" else ("dn", "up")
            counts.append(len(found[node]))
            cal_stray += len(found[other])
            if found[node]:
                rise, fall = found[node][0]
                widths.append(((fall - rise) - RING) / RING * 100.0)
                figures[f"{kind}_latency_ps"] = (rise - slot["first_clock"]) * 1e12

        # dn reset at the release, one empty pulse and no up
        if kind == "empty":
            if len(found["dn"]) != 1 or len(found["empty"]) != 1:
                raise MeasurementError(f"empty window: {len(found['dn'])} dn and {len(found['empty'])} empty pulses")
            stray += len(found["up"])
            release = (found["dn"][0][1] - slot["release"]) * 1e9
            rise, fall = found["empty"][0]
            empty_width = (fall - rise) * 1e9
        else:
            stray += len(found["empty"])

    if not counts or empty_width is None:
        raise MeasurementError("no calibration or empty-window slot")
    if min(counts) == 0:
        raise MeasurementError("a calibration request gave no pulse")
    figures.update({
        "cal_pulses_min": min(counts),
        "cal_pulses_max": max(counts),
        "cal_width_error_pct": worst(widths),
        "cal_stray": cal_stray,
        "release_clear_ns": release,
        "empty_width_ns": empty_width,
        "empty_stray": stray,
    })
    return figures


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
            for node in ("up", "dn"):
                if need(found, f"{node}_quiet_{index}") > vdd / 2:
                    stray += 1
        if kind == "hold":
            peak = max(need(found, f"up_peak_{index}"), need(found, f"dn_peak_{index}"))
            results["held_peak_mv"] = 1e3 * peak
            if peak > vdd / 2:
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


# loop-like edges

def loop_circuit(env, band, control):
    """The ring's last two stages, its edge mux and x0's loads, so x0 and nat are the loop's own."""
    vdd = env["vdd"]
    bits = spice.bits(band, 4)
    bands = " ".join(f"band{bit}" for bit in range(4))
    lines = [
        f"vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        f"vctrl ctrl 0 {control}",
        *[f"vband{bit} band{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits)],
        "vclose close 0 0",
        "",
        "* stages three and four of the ring, fb = x4, and the edge mux",
        "xd3 x2 x3 ctrl pbias vdd vss delay_stage",
        "xd4 x3 fb ctrl pbias vdd vss delay_stage",
        f"xb3 x3 {bands} vss band_bank",
        f"xb4 fb {bands} vss band_bank",
        "xmux fb arm ref win_rst close x0 sel refp_n nat vdd vss edge_mux",
        "xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "cw_x3 x3 0 10f",
        "cw_fb fb 0 10f",
        "cw_x0 x0 0 10f",
        "cw_nat nat 0 10f",
        "cw_pbias pbias 0 5f",
        "",
        "* x0's loads in the ring: the first stage with its band bank and the counter's clock inverters",
        "xd1 x0 x1 ctrl pbias vdd vss delay_stage",
        f"xb1 x1 {bands} vss band_bank",
        "cw_x1 x1 0 10f",
        "xlx1 x1_load x1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.64 l=0.15 ad=2.51 as=2.51 pd=17.9 ps=17.9",
        "xlx2 x1_load x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.32 l=0.15 ad=1.25 as=1.25 pd=9.22 ps=9.22",
        "xlc1p ckn x0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xlc1n ckn x0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xlc2p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58",
        "xlc2n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08",
        "cckp ckp 0 10f",
    ]
    return lines


def loop_stimulus(vdd, period, fb_delay, ref_delay, offsets, calibration=True):
    """x2, arm, ref, win_rst, loop_en and request waveforms for compare slots, then two calibration slots.

    fb_delay runs from a falling x2 source edge to nat's half-supply rise and ref_delay from
    the reference source edge to the injected x0 rise, so each compare meets its offset at
    the detector inputs. arm is high for the fb-high half before each compare, as the
    counter drives it. Compare slots are COMPARE_PERIODS long, calibration slots eight
    periods, and the run ends one period after the last compare when calibration is off.
    """
    x2 = [(0.0, 0.0)]
    arm = [(0.0, 0.0)]
    ref = [(0.0, 0.0)]
    win_rst = [(0.0, vdd)] + edge(1e-9, 0.0, vdd, False)
    enable = [(0.0, 0.0)] + edge(3e-9, 0.0, vdd, True)
    requests = {"cal_up": [(0.0, 0.0)], "cal_dn": [(0.0, 0.0)]}
    slots = []
    plan = [("compare", offset) for offset in offsets]
    if calibration:
        plan += [("cal_up", None), ("cal_dn", None)]
    start = np.ceil(LOOP_LEAD / period) * period
    for kind, offset in plan:
        length = COMPARE_PERIODS if kind == "compare" else 8
        compare = start + (COMPARE_PERIODS - 2) * period
        for cycle in range(length):
            fall = start + cycle * period - fb_delay
            x2 += edge(fall - period / 2, 0.0, vdd, True, X2_EDGE) + edge(fall, 0.0, vdd, False, X2_EDGE)
        entry = {"kind": kind, "offset": offset, "start": start, "compare": compare}
        if kind == "compare":
            ref_time = compare - offset * 1e-12 - ref_delay
            arm += edge(compare - 0.75 * period, 0.0, vdd, True) + edge(compare + 0.25 * period, 0.0, vdd, False)
            ref += edge(ref_time, 0.0, vdd, True, REF_EDGE) + edge(ref_time + 2e-9, 0.0, vdd, False, REF_EDGE)
        else:
            rise, fall = CAL_REQUESTS[kind]
            requests[kind] += edge(start + rise * period, 0.0, vdd, True) + \
                edge(start + fall * period, 0.0, vdd, False)
            entry["first_clock"] = start + np.ceil(rise) * period
            if kind == "cal_up":
                enable += edge(start - 1e-9, 0.0, vdd, False)
        slots.append(entry)
        start += length * period
    stop = start if calibration else slots[-1]["compare"] + period
    return {"x2": x2, "arm": arm, "ref": ref, "win_rst": win_rst, "enable": enable, **requests}, slots, stop


def loop_deck(env, band, control, waves, stop, steps, title):
    lines = [
        title,
        spice.preamble(env),
        ".options method=trap reltol=1e-4",
        *loop_circuit(env, band, control),
        "",
        "* sources through a driver's resistance",
    ]
    for name, node in (("x2", "x2"), ("arm", "arm"), ("ref", "ref"), ("win_rst", "win_rst"), ("enable", "loop_en"),
                       ("cal_up", "cal_up"), ("cal_dn", "cal_dn")):
        lines += [f"v{name} src_{name} 0 {pwl(waves[name])}", f"r{name} src_{name} {node} {SOURCE_OHMS}"]
    lines += [
        "",
        "xdut x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd vss pfd",
        "cempty empty 0 5f",
        *loads(),
    ]
    return "\n".join(lines) + "\n" + spice.control("\n".join(steps)) + ".end\n"


def loop_case(env, target, band, control):
    """Offset with the loop's own x0 and nat and calibration width at one band, from two runs."""
    vdd = env["vdd"]
    half = vdd / 2
    period = 1 / (target * 1e6)
    name = f"pfd_loop{target}"

    # measure the source-to-input delays of nat and the injected x0
    # The guesses put the reference after the window opens, so the probe times the gate and
    # not the window's opening.
    waves, slots, stop = loop_stimulus(vdd, period, FB_GUESS, REF_GUESS, [0], calibration=False)
    compare = slots[0]["compare"]
    steps = [f"tran 1p {stop:.5e} 0 {LARGEST_STEP:.3g}",
             f"meas tran nat_delay when v(nat)={half} rise=1 from={compare - 0.4 * period:.5e}",
             f"meas tran x0_delay when v(x0)={half} rise=1 from={compare - 0.4 * period:.5e}",
             *[f"meas tran {node}_{level} when v({node})={fraction * vdd} rise=1 from={compare - 0.4 * period:.5e}"
               for node in ("x0", "nat") for level, fraction in (("low", 0.2), ("high", 0.8))]]
    found = spice.figures(spice.run(loop_deck(env, band, control, waves, stop, steps, "PFD input delays"),
                                    f"{name}_probe", env["dir"], minutes=10))
    fb_delay = FB_GUESS + need(found, "nat_delay") - compare
    ref_delay = REF_GUESS + need(found, "x0_delay") - compare
    slews = {f"{node}_rise_ps": (need(found, f"{node}_high") - need(found, f"{node}_low")) * 1e12
             for node in ("x0", "nat")}

    # compare at small offsets, then one request on each output
    waves, slots, stop = loop_stimulus(vdd, period, fb_delay, ref_delay, LOOP_OFFSETS_PS)
    steps = [f"tran 1p {stop:.5e} 0 {LARGEST_STEP:.3g}"]
    for index, slot in enumerate(slots):
        if slot["kind"] != "compare":
            continue
        begin = slot["compare"] - 0.4 * period
        end = slot["compare"] + 0.6 * period
        for node in ("x0", "nat"):
            steps.append(f"meas tran {node}_rise_{index} when v({node})={half} rise=1 from={begin:.5e} to={end:.5e}")
        for node in ("up", "dn"):
            steps.append(f"meas tran {node}_rise_{index} when v({node})={half} rise=1 from={begin:.5e} to={end:.5e}")
            steps.append(f"meas tran {node}_fall_{index} when v({node})={half} fall=1 from={begin:.5e} to={end:.5e}")
    steps.append(f"wrdata {name}_outputs.txt v(up) v(dn) v(x0) v(nat) v(refp_n) v(sel)")
    found = spice.figures(spice.run(loop_deck(env, band, control, waves, stop, steps, "PFD with loop edges"),
                                    name, env["dir"], minutes=10))
    compares = []
    for index, slot in enumerate(slots):
        if slot["kind"] == "compare":
            keys = EDGE_KEYS + ("x0_rise", "nat_rise")
            compares.append({key: need(found, f"{key}_{index}") for key in keys})
    offset = loop_offset_ps(compares)
    inputs = [(edges["nat_rise"] - edges["x0_rise"]) * 1e12 for edges in compares]

    # calibration width against this period
    data = spice.read_wrdata(env["dir"] / f"{name}_outputs.txt", ["up", "dn", "x0", "nat", "refp_n", "sel"])
    widths = []
    for slot in slots:
        if slot["kind"] == "compare":
            continue
        node = "up" if slot["kind"] == "cal_up" else "dn"
        found_pulses = pulses(data["time"], data[node], half, slot["start"] + 0.1e-9, slot["start"] + 8 * period - 0.1e-9)
        if len(found_pulses) != 1:
            raise MeasurementError(f"{target} MHz {slot['kind']}: {len(found_pulses)} pulses")
        rise, fall = found_pulses[0]
        widths.append(((fall - rise) - period) / period * 100.0)
    return {"offset_ps": offset, "cal_width_error_pct": worst(widths), "inputs_ps": inputs, **slews}


def main():
    env = spice.environment()
    print(f"pfd: corner {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)

    # compare sweep, calibration and empty window with clean edges
    waves, slots, stop = stimulus(env["vdd"])
    text = spice.run(deck(env, waves, slots, stop), "pfd", env["dir"], minutes=10)
    figures, differences = evaluate(spice.figures(text), slots, env["vdd"])
    for offset in sorted(differences):
        print(f"offset {offset:+5d} ps: up - dn {differences[offset]:+8.2f} ps", flush=True)
    outputs = spice.read_wrdata(env["dir"] / "pfd_outputs.txt", ["up", "dn", "empty"])
    figures.update(count_figures(outputs, slots, env["vdd"]))

    # offset and calibration width with the loop's own edges
    if env["corner"] not in LOOP_BANDS:
        raise MeasurementError(f"no band table for corner {env['corner']}")
    offsets = []
    widths = [figures["cal_width_error_pct"]]
    for target, (band, control) in sorted(LOOP_BANDS[env["corner"]].items()):
        print(f"loop edges: {target} MHz, band {band}, ctrl {control} V", flush=True)
        case = loop_case(env, target, band, control)
        print(f"loop edges {target} MHz: x0 rise {case['x0_rise_ps']:.1f} ps, nat rise {case['nat_rise_ps']:.1f} ps, "
              "nat after x0 " + ", ".join(f"{value:+.1f}" for value in case["inputs_ps"]) + " ps, "
              f"offset {case['offset_ps']:+.2f} ps, calibration width {case['cal_width_error_pct']:+.2f}%", flush=True)
        offsets.append(case["offset_ps"])
        widths.append(case["cal_width_error_pct"])
    figures["offset_loop_ps"] = worst(offsets)
    figures["cal_width_error_pct"] = worst(widths)
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
