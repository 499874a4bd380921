#!/usr/bin/env python3
"""PFD testbench"""

import sys

import numpy as np

from capstrobe import ring, spice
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

# loop-like edges: the band nearest each target at mid-window, and the first guess of ctrl
# at the target, by corner
# Read from the ring bench's band curves (schematic) at tt, ss and ff. The bench then trims
# ctrl until the ring with the detector's loads runs within PERIOD_TOLERANCE of the target,
# from a relative gain of GAIN_GUESS at first and by secant steps after it.
LOOP_BANDS = {
    "tt": {800: (2, 0.882), 400: (8, 0.882)},
    "ss": {800: (0, 0.769), 400: (5, 0.889)},
    "ff": {800: (4, 0.860), 400: (12, 0.844)},
}
PERIOD_TOLERANCE = 0.005
GAIN_GUESS = 0.8
CTRL_TRIES = 4
LOOP_OFFSETS_PS = (-20, 0, 20)
F_REF = 100e6
REF_EDGE = 80e-12
REF_HIGH = 0.5 / F_REF
# closure as the sequencer drives it, then one compare a reference frame of N ring periods
CLOSE_RISE = 0.3e-9
WIN_RST_FALL = 0.5e-9
RESTART = 3e-9
RELEASE = 0.7e-9
# arm from this share of a period before each compare's x0 rise to this share after it
ARM_LEAD = 0.75
ARM_LAG = 0.25
# probe frames, the first guess of the reference to x0 delay, and how late the probe's
# references come after the guessed natural edge
PROBE_FRAMES = 2
REF_GUESS = 0.3e-9
PROBE_LATE = 0.4e-9
# compare runs while a compare misses its offset by more than CENTRE_TOLERANCE
CENTRE_TOLERANCE = 5.0
CENTRE_TRIES = 3
# calibration slots in ring periods, the first at least CAL_GAP after the last compare
CAL_PERIODS = 8
CAL_GAP = 3e-9
# the counter's second clock inverter, and an inverter for the clock buffer's input
CLOCK_P = "sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58"
CLOCK_N = "sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08"
LOAD_N = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
LOAD_P = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
# Largest time step of every run. The truncation error at reltol 1e-4 sets the step on most
# edges, so this one mainly spans the quiet time between them; against 5 ps it moves UP less
# DN by up to 0.3 ps, and the loop-edge offset at zero input by up to 0.13 ps (each corner's
# compare decks run again at 5 ps, and at 2.5 ps at ss and 800 MHz, another 0.04 ps).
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
    """UP minus DN width less the input offset, at zero input, over slots measured at their inputs.

    Each slot holds the detector edges and the half-supply crossings of x0 and nat rising,
    all in seconds. A straight line through the slots' excess against their input offsets is
    read at zero, because with the ring's own edges the excess moves by up to a tenth of a
    ps for each ps of input, and the compares land a few ps off the offsets aimed at. A
    positive figure means UP is wider than the inputs call for.
    """
    if len(slots) < 2:
        raise MeasurementError(f"{len(slots)} loop-edge slots measured, two or more needed")
    inputs, excess = [], []
    for edges in slots:
        difference = width_differences({0: edges})[0]
        for key in ("x0_rise", "nat_rise"):
            if key not in edges or not np.isfinite(edges[key]):
                raise MeasurementError(f"{key} missing")
        inputs.append((edges["nat_rise"] - edges["x0_rise"]) * 1e12)
        excess.append(difference - inputs[-1])
    if np.ptp(inputs) < 1.0:
        raise MeasurementError("the compares' input offsets span under 1 ps, too little for a line")
    return float(np.polyval(np.polyfit(inputs, excess, 1), 0.0))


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
    """The ring cell with its neighbours' loads, so x0 and nat are the loop's own."""
    vdd = env["vdd"]
    bits = spice.bits(band, 4)
    return [
        f"vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        f"vctrl ctrl 0 {control}",
        *[f"vband{bit} band{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits)],
        "",
        "* ring cell with its edge mux, injected as in the loop",
        "xring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd vss ring",
        "",
        "* next stages: the counter's second clock inverter on ckn, clock buffer on x2",
        f"xlc2p ckp ckn vdd vdd {CLOCK_P}",
        f"xlc2n ckp ckn vss vss {CLOCK_N}",
        "cckp ckp 0 10f",
        f"xload_n_x2 load_x2 x2 vss vss {LOAD_N}",
        f"xload_p_x2 load_x2 x2 vdd vdd {LOAD_P}",
        "",
        "* routes between blocks",
        *ring.routes(),
        "",
        "* start the ring off its balance point, every ring node held and fb set against x3",
        f".ic v(x0)=0 v(x1)={vdd} v(x2)=0 v(x3)={vdd} v(x4)={vdd}",
    ]


def frame_edges(restart_delay, delay, spans, offsets):
    """Reference edges that bring each compare's nat rise offsets[k] ps after its injected x0 rise.

    The restart edge comes at RESTART and x0 rises restart_delay after it, and delay after
    every later edge. Each frame's nat rise comes spans[k] after the injected x0 rise that
    opens the frame. Returns the edges, the restart first, and the x0 rise of each compare.
    """
    if len(spans) != len(offsets):
        raise MeasurementError(f"{len(spans)} frame spans for {len(offsets)} compares")
    edges = [RESTART]
    rise = RESTART + restart_delay
    rises = []
    for span, offset in zip(spans, offsets):
        rise += span - offset * 1e-12
        edges.append(rise - delay)
        rises.append(rise)
    return edges, rises


def loop_stimulus(vdd, period, edges, rises, calibration=True):
    """ref, arm, win_rst, close, loop_en and request waveforms: closure, compares, then calibration.

    close stops the ring in its window and the first edge restarts it, as the sequencer
    closes the loop. arm is high for the fb-high half before each compare's x0 rise, as the
    counter drives it. Two calibration slots of CAL_PERIODS follow the last compare with the
    ring running free; without calibration the run ends one period after the last compare.
    """
    ref = [(0.0, 0.0)]
    for time in edges:
        ref += edge(time, 0.0, vdd, True, REF_EDGE) + edge(time + REF_HIGH, 0.0, vdd, False, REF_EDGE)
    arm = [(0.0, 0.0)]
    for rise in rises:
        arm += edge(rise - ARM_LEAD * period, 0.0, vdd, True) + edge(rise + ARM_LAG * period, 0.0, vdd, False)
    release = RESTART + RELEASE
    waves = {
        "ref": ref,
        "arm": arm,
        "win_rst": [(0.0, vdd)] + edge(WIN_RST_FALL, 0.0, vdd, False),
        "close": [(0.0, 0.0)] + edge(CLOSE_RISE, 0.0, vdd, True) + edge(release, 0.0, vdd, False),
        "enable": [(0.0, 0.0)] + edge(release, 0.0, vdd, True),
        "cal_up": [(0.0, 0.0)],
        "cal_dn": [(0.0, 0.0)],
    }
    slots = [{"kind": "compare", "compare": rise} for rise in rises]
    stop = rises[-1] + period
    if calibration:
        start = rises[-1] + np.ceil(CAL_GAP / period) * period
        waves["enable"] += edge(start - 1e-9, 0.0, vdd, False)
        for kind in CAL_REQUESTS:
            rise, fall = CAL_REQUESTS[kind]
            waves[kind] += edge(start + rise * period, 0.0, vdd, True) + edge(start + fall * period, 0.0, vdd, False)
            slots.append({"kind": kind, "start": start, "end": start + CAL_PERIODS * period})
            start += CAL_PERIODS * period
        stop = start
    return waves, slots, stop


def loop_deck(env, band, control, waves, stop, probes, data_file, title):
    lines = [
        title,
        spice.preamble(env),
        ".options method=trap reltol=1e-4",
        *loop_circuit(env, band, control),
        "",
        "* sources through a driver's resistance",
    ]
    for name, node in (("ref", "ref"), ("arm", "arm"), ("win_rst", "win_rst"), ("close", "close"),
                       ("enable", "loop_en"), ("cal_up", "cal_up"), ("cal_dn", "cal_dn")):
        lines += [f"v{name} src_{name} 0 {pwl(waves[name])}", f"r{name} src_{name} {node} {SOURCE_OHMS}"]
    lines += [
        "",
        "xdut x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd vss pfd",
        "cempty empty 0 5f",
        *loads(),
    ]
    steps = [f"tran 1p {stop:.5e} 0 {LARGEST_STEP:.3g}",
             f"wrdata {data_file} " + " ".join(f"v({probe})" for probe in probes)]
    return "\n".join(lines) + "\n" + spice.control("\n".join(steps)) + ".end\n"


def frame_timing(time, x0, nat, refp_n, vdd, edges, cycles):
    """Injected x0 rise after each reference edge, and each frame's compare nat rise and period.

    Every injected rise must follow a refp_n fall after its edge, and every frame must hold
    cycles - 1 free x0 rises between its injected ones. The compare nat rise is the one
    nearest a period after the frame's last free rise. Returns three arrays: the injected
    rises (one for each edge), the nat rises and the periods (one for each frame after the first edge).
    """
    level = vdd / 2
    x0_rises = crossings(time, x0, level, "rising")
    nat_rises = crossings(time, nat, level, "rising")
    refp_falls = crossings(time, refp_n, level, "falling")
    injected = []
    for index, when in enumerate(edges):
        later = x0_rises[x0_rises > when]
        if later.size == 0:
            raise MeasurementError(f"edge {index}: no x0 rise after the reference edge")
        if not np.any((refp_falls > when) & (refp_falls < later[0])):
            raise MeasurementError(f"edge {index}: x0 rose at {later[0]:.4g} s without refp_n falling first")
        injected.append(later[0])
    nats, periods = [], []
    for index in range(1, len(edges)):
        begin, end = injected[index - 1], injected[index]
        free = x0_rises[(x0_rises > begin) & (x0_rises < end)]
        if free.size != cycles - 1:
            raise MeasurementError(f"frame {index}: {free.size + 1} x0 rises, {cycles} expected")
        period = (free[-1] - begin) / (cycles - 1)
        near = nat_rises[np.abs(nat_rises - (free[-1] + period)) < period / 2]
        if near.size != 1:
            raise MeasurementError(f"frame {index}: {near.size} nat rises at the compare, one expected")
        nats.append(near[0])
        periods.append(period)
    return np.array(injected), np.array(nats), np.array(periods)


def rise_time_ps(time, wave, vdd, at):
    """20 to 80% rise time in ps of the rising edge that crosses half supply at at."""
    low = crossings(time, wave, 0.2 * vdd, "rising")
    high = crossings(time, wave, 0.8 * vdd, "rising")
    low, high = low[low <= at], high[high >= at]
    if low.size == 0 or high.size == 0:
        raise MeasurementError(f"no whole rising edge at {at:.4g} s")
    return (high[0] - low[-1]) * 1e12


def mean_period(time, wave, vdd, begin, end):
    """Mean interval of the rising half-supply crossings from begin to end."""
    rises = crossings(time, wave, vdd / 2, "rising")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising edges from {begin:.4g} to {end:.4g} s, three needed")
    return (rises[-1] - rises[0]) / (rises.size - 1)


def restart_period(time, x0, vdd, edges, cycles):
    """The ring's free period over the restart frame, from its injected rise and the free ones after it."""
    rises = crossings(time, x0, vdd / 2, "rising")
    rises = rises[(rises > edges[0]) & (rises < edges[1])]
    if rises.size < cycles:
        raise MeasurementError(f"{rises.size} x0 rises after the restart, {cycles} expected")
    return (rises[cycles - 1] - rises[0]) / (cycles - 1)


def next_control(tried, target_hz):
    """Control for the target frequency from the (control, period) pairs tried so far.

    One point steps by GAIN_GUESS; two or more take a secant through the last two.
    """
    control, period = tried[-1]
    if len(tried) == 1:
        return control + (period * target_hz - 1) / GAIN_GUESS
    (first, first_period), (second, second_period) = tried[-2:]
    slope = (1 / second_period - 1 / first_period) / (second - first)
    if not np.isfinite(slope) or slope <= 0:
        raise MeasurementError(f"ring frequency does not rise with ctrl between {first:.4f} and {second:.4f} V")
    return second + (target_hz - 1 / second_period) / slope


def loop_run(env, band, control, period, edges, rises, name, calibration=True):
    """One run of the ring cell and detector; returns its waveforms and slots."""
    waves, slots, stop = loop_stimulus(env["vdd"], period, edges, rises, calibration)
    probes = ["up", "dn", "x0", "nat", "refp_n", "sel"]
    text = loop_deck(env, band, control, waves, stop, probes, f"{name}.txt", f"PFD with loop edges ({name})")
    spice.run(text, name, env["dir"], minutes=10)
    return spice.read_wrdata(env["dir"] / f"{name}.txt", probes), slots


def loop_case(env, target, band, control):
    """Offset with the ring cell's own x0 and nat and calibration width at one band."""
    vdd = env["vdd"]
    half = vdd / 2
    target_hz = target * 1e6
    cycles = int(round(target_hz / F_REF))
    name = f"pfd_loop{target}"

    # trim ctrl until the ring runs at the target, as the loop holds it
    # The probe's references come PROBE_LATE after the guessed natural edge, inside the
    # release delay, so the ring is injected by the reference though it runs a few percent off.
    period = 1 / target_hz
    tried = []
    for attempt in range(1, CTRL_TRIES + 1):
        edges, rises = frame_edges(REF_GUESS, REF_GUESS, [cycles * period] * PROBE_FRAMES,
                                   [-PROBE_LATE * 1e12] * PROBE_FRAMES)
        data, _ = loop_run(env, band, control, period, edges, rises, f"{name}_probe{attempt}", calibration=False)
        measured = restart_period(data["time"], data["x0"], vdd, edges, cycles)
        tried.append((control, measured))
        print(f"loop edges {target} MHz probe {attempt}: ctrl {control:.4f} V, ring period {measured * 1e12:.1f} ps, "
              f"{(1 / (measured * target_hz) - 1) * 100:+.2f}% from the target", flush=True)
        if abs(measured * target_hz - 1) <= PERIOD_TOLERANCE:
            break
        control = next_control(tried, target_hz)
    else:
        raise MeasurementError(f"{target} MHz: ring not within {PERIOD_TOLERANCE:.1%} of the target after {CTRL_TRIES} probes")
    period = measured

    # time the injection and the frames from the last probe
    injected, nats, _ = frame_timing(data["time"], data["x0"], data["nat"], data["refp_n"], vdd, edges, cycles)
    restart_delay = injected[0] - edges[0]
    delay = injected[-1] - edges[-1]
    spans = [nats[0] - injected[0]] + [nats[-1] - injected[-2]] * (len(LOOP_OFFSETS_PS) - 1)

    # compare at small offsets, then one request on each output
    # The ring's period still settles over the first frames after the start (by 0.09% at ss
    # and 800 MHz), and the probe's late references open each window later than a compare
    # does, so the frames are laid again on a run's own spans while a compare misses its offset.
    for attempt in range(1, CENTRE_TRIES + 1):
        edges, rises = frame_edges(restart_delay, delay, spans, LOOP_OFFSETS_PS)
        data, slots = loop_run(env, band, control, period, edges, rises, f"{name}_{attempt}")
        time = data["time"]
        injected, nats, periods = frame_timing(time, data["x0"], data["nat"], data["refp_n"], vdd, edges, cycles)
        inputs = (nats - injected[1:]) * 1e12
        miss = float(np.max(np.abs(inputs - np.array(LOOP_OFFSETS_PS))))
        print(f"loop edges {target} MHz run {attempt}: nat after x0 " + ", ".join(f"{value:+.1f}" for value in inputs)
              + f" ps, {miss:.1f} ps from the offsets aimed at", flush=True)
        if miss <= CENTRE_TOLERANCE:
            break
        restart_delay = injected[0] - edges[0]
        delay = float(np.mean(injected[1:] - np.array(edges[1:])))
        spans = list(nats - injected[:-1])

    # detector edges of each compare
    compares = []
    for index in range(len(LOOP_OFFSETS_PS)):
        x0_rise, nat_rise = injected[index + 1], nats[index]
        window = (min(x0_rise, nat_rise) - 0.4 * periods[index], max(x0_rise, nat_rise) + 0.6 * periods[index])
        found = {"x0_rise": x0_rise, "nat_rise": nat_rise}
        for node in ("up", "dn"):
            found_pulses = pulses(time, data[node], half, *window)
            if len(found_pulses) != 1:
                raise MeasurementError(f"{target} MHz compare {index + 1}: {len(found_pulses)} {node} pulses")
            found[f"{node}_rise"], found[f"{node}_fall"] = found_pulses[0]
        compares.append(found)
    middle = LOOP_OFFSETS_PS.index(0)
    slews = {f"{node}_rise_ps": rise_time_ps(time, data[node], vdd, compares[middle][f"{node}_rise"])
             for node in ("x0", "nat")}

    # calibration width against the ring's own period in each slot
    widths = []
    for slot in slots:
        if slot["kind"] == "compare":
            continue
        node = "up" if slot["kind"] == "cal_up" else "dn"
        found_pulses = pulses(time, data[node], half, slot["start"] + 0.1e-9, slot["end"] - 0.1e-9)
        if len(found_pulses) != 1:
            raise MeasurementError(f"{target} MHz {slot['kind']}: {len(found_pulses)} pulses")
        rise, fall = found_pulses[0]
        ring_period = mean_period(time, data["nat"], vdd, slot["start"], slot["end"])
        widths.append(((fall - rise) - ring_period) / ring_period * 100.0)
    return {"offset_ps": loop_offset_ps(compares), "cal_width_error_pct": worst(widths), "inputs_ps": list(inputs),
            "period_ps": float(np.mean(periods)) * 1e12, "ctrl_v": control, **slews}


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
        print(f"loop edges {target} MHz: ctrl {case['ctrl_v']:.4f} V, ring period {case['period_ps']:.1f} ps, "
              f"x0 rise {case['x0_rise_ps']:.1f} ps, nat rise {case['nat_rise_ps']:.1f} ps, "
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
