#!/usr/bin/env python3
"""Edge mux capture bench."""

import argparse
import sys

import numpy as np

from capstrobe import edgemux, ring, spice
from capstrobe.edges import MeasurementError, crossings

REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 80e-12
CONTROL_EDGE = 50e-12

# (name, N, reference offset): the ring runs free at 10 ns / N and the reference period is
# 10 ns less the offset, so a positive offset makes the reference come early against the
# ring's own edge in every window
CASES = (
    ("400_early", 4, 0.5e-9),
    ("400_late", 4, -0.8e-9),
    ("800_early", 8, 0.5e-9),
    ("800_late", 8, -0.8e-9),
)

# Lock case at the 800 MHz point, the injected x0 rise placed on nat's as the loop holds it
LOCK_TOLERANCE = 2e-12
LOCK_TRIES = 5
# First guesses by corner, read from the lock case's tries: the reference source to the
# injected x0 rise less fb's fall to nat's rise, and the locked frame less eight free periods
LOCK_GUESSES = {"tt": (77e-12, 13e-12), "ss": (132e-12, 12e-12), "ff": (55e-12, 21e-12)}

# Reference cycles judged with injection, then with the reference stopped
INJECTED_CYCLES = 4
STOPPED_CYCLES = 2
STEPS_PER_CYCLE = 60

# Frequency search: band guesses, control points, and the error left after refinement
SEARCH_CONTROLS = (0.65, 0.9, 1.15)
SEARCH_CYCLES = 8
SETTLE_CYCLES = 3
TOLERANCE = 0.002
REFINE_STEPS = 6
FASTEST_GUESS = 1.1e-9
GROWTH_GUESS = 0.21
LONGEST_STRETCH = 1.5e-9

# Start-up and closure, timed as the sequencer drives them
WIN_RST_END = 0.5e-9
COUNTER_RELEASE = 3e-9
CLOSE_RISE = 0.3e-9
WIN_RST_AFTER_CLOSE = 0.2e-9
FIRST_REFERENCE = 3e-9
RESTART_RELEASE = 0.7e-9
POWER_UP_PULSE = (1.5e-9, 2.5e-9)
POWER_UP_CYCLES = 12
TIMEOUT_SPAN = 24e-9
TOP_BAND = 0
TOP_CONTROL = 1.25

LOAD_N = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
LOAD_P = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
DETECTOR_P = "sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58"
# detector input stage and calibration clock gates, the same on x0 and nat
INPUT_N = "sky130_fd_pr__nfet_01v8 w=3.42 l=0.15 ad=0.99 as=0.99 pd=7.42 ps=7.42"
INPUT_P = "sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.82 as=0.82 pd=6.26 ps=6.26"
PROBES = ["x0", "x4", "sel", "refp_n", "ref", "nat"]


def counter_line(env):
    """Select counter instance built from its .subckt line, clocked by the ring's ckn."""
    for line in env["netlist"].read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "select_counter":
            if "ckn" not in words[2:]:
                raise MeasurementError(f"select_counter in {env['netlist']} has no ckn port")
            nets = {"vss": "0"}
            return "xcounter " + " ".join(nets.get(port, port) for port in words[2:]) + " select_counter"
    raise MeasurementError(f"no select_counter subcircuit in {env['netlist']}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def step(vdd, start_level, at):
    """A control that starts at start_level (0 or 1) and toggles at each time in at."""
    level, points = start_level, [(0, start_level * vdd)]
    for time in at:
        points += [(time, level * vdd), (time + CONTROL_EDGE, (1 - level) * vdd)]
        level = 1 - level
    return pwl(points)


def circuit(env, n, band, reference, win_rst=None, close=None, rst_n=None, counter=True, start_ic=""):
    """Ring, counter and next-stage loads; reference and the controls are source specifications.

    By default win_rst holds the latch clear through the operating point and lets go at
    WIN_RST_END, close stays low and the counter leaves reset at COUNTER_RELEASE.
    """
    vdd = env["vdd"]
    win_rst = win_rst or step(vdd, 1, [WIN_RST_END])
    close = close or "dc 0"
    rst_n = rst_n or step(vdd, 0, [COUNTER_RELEASE])
    lines = [
        "* capstrobe edge mux bench",
        spice.preamble(env).rstrip(),
        ".options method=trap klu",
        "",
        "* supplies, ring and counter apart from their loads",
        f"vsupply vdd 0 dc {vdd}",
        f"vloads vdd_load 0 dc {vdd}",
        "",
        "* reference through a driver's resistance",
        f"vref ref_source 0 {reference}",
        "rref ref_source ref 100",
        "",
        "* control through the filter capacitor",
        "vctrl ctrl_source 0 dc 0.9",
        "rctrl ctrl_source ctrl 1k",
        "cctrl ctrl 0 0.6p",
        "",
        "* window controls from the sequencer",
        f"vwin_rst win_rst_source 0 {win_rst}",
        "rwin_rst win_rst_source win_rst 1k",
        f"vclose close_source 0 {close}",
        "rclose close_source close 1k",
        "",
        "* band, N and counter controls",
    ]
    lines += [f"vb{bit} band{bit} 0 dc {((band >> bit) & 1) * vdd}" for bit in range(4)]
    lines += [f"vn{bit} n{bit} 0 dc {((n % 8 >> bit) & 1) * vdd}" for bit in range(3)]
    lines += [
        f"vinj inj_source 0 dc {vdd}",
        "rinj inj_source inj_en 1k",
        f"vrst rst_source 0 {rst_n}",
        "rrst rst_source rst_n 1k",
        "",
        "xring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd 0 ring",
    ]
    if counter:
        lines.append(counter_line(env))
    else:
        lines += ["varm arm_source 0 dc 0", "rarm arm_source arm 1k"]
    lines += [
        "",
        "* routes between blocks",
        *ring.routes(),
        "",
        "* next stages: clock buffer on x2, detector on x0, nat, refp_n and sel",
        f"xload_n_x2 load_x2 x2 0 0 {LOAD_N}",
        f"xload_p_x2 load_x2 x2 vdd_load vdd_load {LOAD_P}",
    ]
    for node in ("x0", "nat"):
        lines.append(f"xinput_n_{node} input_{node} {node} 0 0 {INPUT_N}")
        lines.append(f"xinput_p_{node} input_{node} {node} vdd_load vdd_load {INPUT_P}")
    for node in ("refp_n", "sel"):
        lines.append(f"xload_n_{node} load_{node} {node} 0 0 {LOAD_N}")
        lines.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {DETECTOR_P}")
    lines += ["", "* kick the ring off its metastable point", f".ic v(x1)=0 {start_ic}".rstrip(), ""]
    return "\n".join(lines) + "\n"


def free_run_deck(env, points, periods, margin):
    """Free-running ring for each (band, control) point in turn, with no counter on ckn.

    periods gives a guess for each point, and the run is sized for a period margin times longer
    or shorter than that.
    """
    vdd = env["vdd"]
    text = circuit(env, 8, 0, "dc 0", counter=False)
    body = []
    for index, ((band, control), period) in enumerate(zip(points, periods)):
        stop = (SEARCH_CYCLES + SETTLE_CYCLES + 1) * margin * period
        largest = period / (margin * STEPS_PER_CYCLE)
        body.append(f"alter vctrl dc = {control}")
        for bit in range(4):
            body.append(f"alter vb{bit} dc = {((band >> bit) & 1) * vdd}")
        body.append(f"tran {largest:.4g} {stop:.4g} 0 {largest:.4g}")
        body.append(f"wrdata free{index:02d}.txt v(x4)")
        body.append("destroy all")
    return text + spice.control("\n".join(body)) + ".end\n"


def guess_period(band):
    """Period guess for sizing a run: band 0 at mid control at tt, grown by each band code."""
    return FASTEST_GUESS * (1 + GROWTH_GUESS * band)


def free_periods(env, points, periods, margin, name):
    """Free-running period in seconds at each (band, control) point.

    A point that gives too few cycles for its guess is run again with the guess doubled,
    at most twice.
    """
    workdir = env["dir"]
    guesses = list(periods)
    measured = [None] * len(points)
    for attempt in range(3):
        pending = [index for index, period in enumerate(measured) if period is None]
        if not pending:
            break
        spice.run(free_run_deck(env, [points[index] for index in pending], [guesses[index] for index in pending],
                                margin), f"{name}_{attempt}", workdir)
        for slot, index in enumerate(pending):
            wave = spice.read_wrdata(workdir / f"free{slot:02d}.txt", ["x4"])
            try:
                measured[index], _ = ring.oscillation(wave["time"], wave["x4"], env["vdd"], SETTLE_CYCLES,
                                                      SEARCH_CYCLES - 2)
            except spice.SimulationError as error:
                print(f"{name}: band {points[index][0]} at {points[index][1]} V: {error}, run again longer",
                      flush=True)
                guesses[index] *= 2
    missing = [points[index] for index, period in enumerate(measured) if period is None]
    if missing:
        raise MeasurementError(f"no free period at {missing}")
    return np.array(measured)


def tune(env, targets):
    """Band and free-run curve (controls, periods) for each target period, and the top band's period."""

    # band ends at mid control give a model with the period linear in the band code
    ends = free_periods(env, [(0, 0.9), (15, 0.9), (TOP_BAND, TOP_CONTROL)],
                        [guess_period(0), guess_period(15), guess_period(TOP_BAND)], 2.5, "edgemux_ends")
    slope = (ends[1] - ends[0]) / 15
    bands = [int(np.clip(round((target - ends[0]) / slope), 0, 15)) for target in targets]

    # each chosen band once across the control window
    chosen = sorted(set(bands))
    points = [(band, control) for band in chosen for control in SEARCH_CONTROLS]
    guesses = [ends[0] + slope * band for band, _ in points]
    periods = free_periods(env, points, guesses, 1.4, "edgemux_bands").reshape(len(chosen), len(SEARCH_CONTROLS))
    curves = {band: (SEARCH_CONTROLS, curve) for band, curve in zip(chosen, periods)}
    return bands, [curves[band] for band in bands], float(ends[2])


def reference_source(vdd, cycles, first_edge, period=REFERENCE_PERIOD):
    """Reference with real edges that stops low after the given number of cycles."""
    points = [(0, 0)]
    for cycle in range(cycles):
        rise = first_edge + cycle * period
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, 0), (rise + REFERENCE_EDGE, vdd), (fall, vdd), (fall + REFERENCE_EDGE, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def case_deck(env, n, band, control, free_period, reference, stop, **controls):
    text = circuit(env, n, band, reference, **controls)
    text = text.replace("vctrl ctrl_source 0 dc 0.9", f"vctrl ctrl_source 0 dc {control:.5f}")
    largest = free_period / STEPS_PER_CYCLE
    body = (f"tran {largest:.4g} {stop:.6g} 0 {largest:.4g}\n"
            "wrdata case.txt " + " ".join(f"v({probe})" for probe in PROBES))
    return text + spice.control(body) + ".end\n"


def run_case(env, name, deck):
    """Run one case deck in its own folder and return its edges by direction."""
    workdir = env["dir"] / name
    spice.run(deck, f"edgemux_{name}", workdir)
    wave = spice.read_wrdata(workdir / "case.txt", PROBES)
    middle = env["vdd"] / 2
    edges = {"time": wave["time"], "wave": wave}
    for probe in PROBES:
        edges[probe + "_rises"] = crossings(wave["time"], wave[probe], middle, "rising")
        edges[probe + "_falls"] = crossings(wave["time"], wave[probe], middle, "falling")
    return edges


def start_run(env, name, n, band, control, free_period):
    """Free period and the time of the ring's own x0 edge that closes its first window.

    The run has the counter and every load in place but no reference.
    """
    vdd = env["vdd"]

    # The first window opens 5.9 periods after the counter's release at N = 4 and 7.8 at N = 8
    # (tt), and fb falls in it within a period, so the run ends n + 4 periods after the release.
    stop = COUNTER_RELEASE + ((8 if n % 8 == 0 else n) + 4) * free_period
    workdir = env["dir"] / name
    spice.run(case_deck(env, n, band, control, free_period, "dc 0", stop), f"edgemux_{name}_start", workdir)
    wave = spice.read_wrdata(workdir / "case.txt", PROBES)
    time = wave["time"]
    sel_rises = crossings(time, wave["sel"], vdd / 2, "rising")
    fb_falls = crossings(time, wave["x4"], vdd / 2, "falling")
    x0_rises = crossings(time, wave["x0"], vdd / 2, "rising")
    if sel_rises.size == 0:
        raise MeasurementError("no window opened in the start run")

    # free cycles before the window, past the start-up
    free = x0_rises[(x0_rises > 2 * free_period) & (x0_rises < sel_rises[0])]
    if free.size < 3:
        raise MeasurementError(f"{free.size} free cycles before the first window, 3 needed")
    period = float(np.mean(np.diff(free)))

    # the ring's own edge would come one mux delay after fb falls in the window
    closing = fb_falls[fb_falls > sel_rises[0]]
    before = fb_falls[(fb_falls < sel_rises[0]) & (fb_falls > 2 * free_period)]
    delays = edgemux.edge_delays(before, x0_rises, 0.5 * free_period)
    if closing.size == 0 or delays.size == 0:
        raise MeasurementError("start run too short to time the first window")
    return period, closing[0] + float(np.median(delays)), closing[0]


def settle_control(env, name, n, band, curve, target, scale):
    """Control refined on the start run until its free period is on target.

    The first run takes the free-run curve with its periods times scale, the start run's
    period against the free run's at the same control. The second takes the curve rescaled by
    the first run, and later runs take secant steps on the last two.
    """
    controls, periods = curve
    control, slope = edgemux.control_for_period(controls, periods, target, scale)
    history = []
    for _ in range(REFINE_STEPS):
        period, own_edge, fb_edge = start_run(env, name, n, band, control, target)
        print(f"{name}: ctrl {control:.4f} V gives {period * 1e9:.4f} ns", flush=True)
        if abs(period / target - 1) <= TOLERANCE:
            return control, period, own_edge, fb_edge, scale
        history.append((control, period))
        if len(history) == 1:
            scale = period / edgemux.period_at(controls, periods, control)
            control, slope = edgemux.control_for_period(controls, periods, target, scale)
        else:
            (first_control, first_period), (last_control, last_period) = history[-2:]
            if last_period != first_period:
                slope = (last_period - first_period) / (last_control - first_control)
            control += (target - period) / slope
        if not 0 < control < env["vdd"]:
            break
    raise MeasurementError(f"free period {period * 1e9:.4f} ns, {target * 1e9:.4f} ns wanted")


def judge_case(path, vdd, n, free_period, first_edge, stopped, stop, reference_period):
    """Figures of one case from its waveforms."""
    wave = spice.read_wrdata(path, PROBES)
    time = wave["time"]
    middle = vdd / 2
    x0_rises = crossings(time, wave["x0"], middle, "rising")
    nat_rises = crossings(time, wave["nat"], middle, "rising")
    fb_falls = crossings(time, wave["x4"], middle, "falling")
    fb_rises = crossings(time, wave["x4"], middle, "rising")
    refp_falls = crossings(time, wave["refp_n"], middle, "falling")
    refp_rises = crossings(time, wave["refp_n"], middle, "rising")
    sel_rises = crossings(time, wave["sel"], middle, "rising")
    sel_falls = crossings(time, wave["sel"], middle, "falling")

    # pair each window's opening with its close
    if sel_rises.size == 0:
        raise MeasurementError("sel never rose, so no window opened")
    sel_falls = sel_falls[sel_falls > sel_rises[0]]
    count = min(sel_rises.size, sel_falls.size)
    starts, ends = sel_rises[:count], sel_falls[:count]

    # injected edges in the windows while the reference runs, after capture
    latest = 0.5 * free_period
    counts = edgemux.injections(refp_falls, x0_rises, starts, ends, latest)
    judged_from = first_edge - 0.5 * reference_period
    running = (starts >= judged_from) & (ends <= stopped)
    if np.count_nonzero(running) < INJECTED_CYCLES - 1:
        raise MeasurementError(f"{np.count_nonzero(running)} windows while the reference runs, "
                               f"{INJECTED_CYCLES - 1} or more expected")
    injected = counts[running]

    # runts on x0 from capture to the end
    period = REFERENCE_PERIOD / n
    runt_count, shortest = edgemux.runts(time, wave["x0"], vdd, period, start=judged_from)

    # rising x0 delay from refp_n (injected) and from fb (free cycles), and nat against x0
    judged_falls = refp_falls[(refp_falls >= judged_from) & (refp_falls <= stopped)]
    from_refp = edgemux.edge_delays(judged_falls, x0_rises, latest)
    inside = np.zeros(fb_falls.size, dtype=bool)
    for begin, end in zip(starts, ends):
        inside |= (fb_falls >= begin) & (fb_falls <= end)
    free_falls = fb_falls[~inside & (fb_falls >= judged_from) & (fb_falls <= stopped)]
    from_fb = edgemux.edge_delays(free_falls, x0_rises, latest)
    if from_refp.size == 0 or from_fb.size == 0:
        raise MeasurementError("no edges to time the mux paths")
    skew = float(np.median(from_refp) - np.median(from_fb))
    replica = edgemux.replica_errors(free_falls, x0_rises, nat_rises, latest)
    if replica.size < 3:
        raise MeasurementError(f"{replica.size} free cycles with x0 and nat rises, 3 or more expected")
    window_falls = fb_falls[inside & (fb_falls >= judged_from) & (fb_falls <= stopped)]
    zero = edgemux.zero_skews(window_falls, nat_rises, float(np.median(from_fb)), latest)

    # refp_n back high ahead of the ring's next fb rise
    leads = edgemux.refp_leads(judged_falls, refp_rises, x0_rises, fb_rises, latest)

    # the ring runs on after the reference stops, one stretched cycle a frame
    begin = stopped + reference_period / 2
    after = x0_rises[x0_rises > begin]
    expected = int(0.8 * (stop - begin) / free_period)
    stretched = edgemux.stretched_cycles(after, free_period) if after.size >= 3 else np.array([])
    runs_on = after.size >= expected and stretched.size >= 1
    stretch = float(stretched.max() - free_period) if stretched.size else float("inf")
    runs_on = runs_on and stretch <= LONGEST_STRETCH
    return {
        "injected_min": int(injected.min()),
        "injected_max": int(injected.max()),
        "runts": runt_count,
        "shortest_ps": shortest * 1e12,
        "path_skew_ps": skew * 1e12,
        "nat_error_ps": edgemux.worst_abs(replica) * 1e12,
        "nat_median_ps": float(np.median(replica)) * 1e12,
        "zero_skew_ps": edgemux.worst_abs(zero) * 1e12 if zero.size else float("nan"),
        "refp_lead_ps": float(leads.min()) * 1e12,
        "runs_on": int(runs_on),
        "stretch_ns": stretch * 1e9,
    }


def lock_case(env, name, band, control, period, fb_edge):
    """Capture case with the injected x0 rise on nat's rise in every window, as the detector holds it.

    After the first injection fb's fall follows the reference period against eight ring
    periods, as in lock, and the first window follows the reference gate's and the mux's
    delays. Neither is known ahead, so both are corrected by the measured error until nat
    less x0 is within LOCK_TOLERANCE in every window.
    """
    vdd = env["vdd"]
    advance, frame = LOCK_GUESSES.get(env["corner"], LOCK_GUESSES["tt"])
    reference_period = 8 * period + frame
    for attempt in range(LOCK_TRIES):
        first_edge = fb_edge - advance - REFERENCE_EDGE / 2
        stopped = first_edge + INJECTED_CYCLES * reference_period

        # end one ring period after the last frame; the run-on after the reference stops is
        # judged in the capture cases at the same band and control
        stop = stopped + period
        reference = reference_source(vdd, INJECTED_CYCLES, first_edge, reference_period)
        edges = run_case(env, name, case_deck(env, 8, band, control, period, reference, stop))

        # nat less the injected x0 rise in the windows while the reference runs
        refp_falls = edges["refp_n_falls"]
        judged = refp_falls[(refp_falls >= first_edge) & (refp_falls <= stopped)]
        x0_rises = edges["x0_rises"]
        x0_injected = [x0_rises[x0_rises >= fall][0] for fall in judged
                       if np.any((x0_rises >= fall) & (x0_rises <= fall + 0.5 * period))]
        offsets = edgemux.nearest_offsets(x0_injected, edges["nat_rises"], 0.5 * period)
        if offsets.size < INJECTED_CYCLES:
            raise MeasurementError(f"{offsets.size} injected x0 rises near a nat rise, {INJECTED_CYCLES} expected")
        first, later = float(offsets[0]), float(np.median(offsets[1:]))
        print(f"{name}: try {attempt + 1}, nat after the injected x0 by "
              + ", ".join(f"{offset * 1e12:.1f}" for offset in offsets) + " ps", flush=True)
        if abs(first) <= LOCK_TOLERANCE and abs(later) <= LOCK_TOLERANCE:
            result = judge_case(env["dir"] / name / "case.txt", vdd, 8, period, first_edge, stopped, stop,
                                reference_period)
            del result["runs_on"], result["stretch_ns"]
            result["lock_error_min_ps"] = float(offsets.min()) * 1e12
            result["lock_error_max_ps"] = float(offsets.max()) * 1e12
            return result
        advance -= first
        reference_period += later
    raise MeasurementError(f"nat after x0 by {first * 1e12:.1f} ps in the first window and {later * 1e12:.1f} ps "
                           f"in the later ones after {LOCK_TRIES} tries")


def closure_controls(vdd, reference_comes):
    """win_rst, close and rst_n as the sequencer drives them at closure.

    With a reference, close and the counter reset are released after the restart edge has
    passed. Without one, close stays high and the counter stays in reset.
    """
    win_rst = step(vdd, 1, [CLOSE_RISE + WIN_RST_AFTER_CLOSE])
    if not reference_comes:
        return {"win_rst": win_rst, "close": step(vdd, 0, [CLOSE_RISE]), "rst_n": "dc 0"}
    release = FIRST_REFERENCE + RESTART_RELEASE
    return {"win_rst": win_rst, "close": step(vdd, 0, [CLOSE_RISE, release]), "rst_n": step(vdd, 0, [release])}


def judge_closure(edges, vdd, free_period, windows_after):
    """Stop, restart and the windows after it, for a closure with a reference."""
    close_rise = CLOSE_RISE + CONTROL_EDGE / 2
    result = edgemux.closure_restart(edges, close_rise, FIRST_REFERENCE, FIRST_REFERENCE + RESTART_RELEASE,
                                     free_period, windows_after)
    stopped = result["stop_ns"] * 1e-9
    runt_count, shortest = edgemux.runts(edges["time"], edges["wave"]["x0"], vdd, free_period, start=stopped)
    result["restart_ok"] = int(result["restart_ok"] and runt_count == 0)
    result["runts"] = runt_count
    result["shortest_ps"] = shortest * 1e12
    return result


def judge_timeout(edges, free_period, stop):
    """Time from close rising to the first free x0 edge when no reference comes."""
    timeout, runs_free = edgemux.hold_timeout(CLOSE_RISE + CONTROL_EDGE / 2, edges["sel_rises"], edges["x0_rises"],
                                              stop, free_period)
    return {"runs_free": int(runs_free), "timeout_ns": timeout * 1e9}


def judge_power_up(edges, vdd, free_period, stop, sel_at_start, free_from):
    """Latch state at the start, and a free ring with sel low once win_rst has been high."""
    ok, started, running = edgemux.power_up(edges["time"], edges["wave"]["sel"], edges["x0_rises"], vdd,
                                            sel_at_start, free_from, stop, free_period)
    return {"ok": int(ok), "sel_at_start": started, "cycles": running}


def closure_cases(env, band, control, period, top_period):
    """Power-up, closure and timeout cases at the 800 MHz point, and closure at the top band."""
    vdd = env["vdd"]
    results = {}

    # power-up from sel low (win_rst through the operating point) and from sel high
    stop = POWER_UP_PULSE[1] + POWER_UP_CYCLES * period
    for name, sel_at_start, controls, start_ic, free_from in (
            ("power_up_low", 0, {"win_rst": step(vdd, 1, [WIN_RST_END])}, "", WIN_RST_END + period),
            ("power_up_high", 1, {"win_rst": step(vdd, 0, POWER_UP_PULSE)}, f"v(sel)={vdd}",
             POWER_UP_PULSE[1] + period)):
        deck = case_deck(env, 8, band, control, period, "dc 0", stop, rst_n="dc 0", start_ic=start_ic,
                         **controls)
        results[name] = judge_power_up(run_case(env, name, deck), vdd, period, stop - 0.25 * period, sel_at_start,
                                       free_from)

    # closure with the reference, at the 800 MHz point and at the top band
    for name, case_band, case_control, case_period, cycles in (
            ("closure", band, control, period, INJECTED_CYCLES), ("closure_top", TOP_BAND, TOP_CONTROL, top_period, 1)):
        reference = reference_source(vdd, cycles, FIRST_REFERENCE)
        stop = FIRST_REFERENCE + (cycles - 0.5) * REFERENCE_PERIOD + 4 * case_period
        deck = case_deck(env, 8, case_band, case_control, case_period, reference, stop, **closure_controls(vdd, True))
        results[name] = judge_closure(run_case(env, name, deck), vdd, case_period, cycles - 1)

    # close held with no reference
    stop = CLOSE_RISE + TIMEOUT_SPAN
    deck = case_deck(env, 8, band, control, period, "dc 0", stop, **closure_controls(vdd, False))
    results["close_timeout"] = judge_timeout(run_case(env, "close_timeout", deck), period, stop)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start-only", action="store_true",
                        help="run only the power-up, closure and timeout cases, for a crossing whose ring "
                             "cannot reach the capture cases' rates")
    args = parser.parse_args()
    env = spice.environment()
    vdd = env["vdd"]
    cases = [case for case in CASES if case[0] == "800_early"] if args.start_only else CASES
    captures = 0 if args.start_only else len(cases)
    locks = 0 if args.start_only else 1
    print(f"edgemux bench: {captures} capture cases, {locks} lock cases and 6 start cases at {env['corner']}, "
          f"{vdd} V, {env['temp']} C",
          flush=True)

    # find band and control for each case's free-running period
    targets = [REFERENCE_PERIOD / n for _, n, _ in cases]
    try:
        bands, curves, top_period = tune(env, targets)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"edgemux bench failed: {error}", file=sys.stderr)
        return 1

    # run and judge every case, its first reference edge placed against the ring's own edge
    results = []
    settled = {}
    # the start run's load scale found in one band is the first guess in the next
    scale = 1.0
    for (name, n, offset), band, curve, target in zip(cases, bands, curves, targets):
        try:
            if n not in settled:
                *found, scale = settle_control(env, name, n, band, curve, target, scale)
                settled[n] = (band, *found)
            band, control, period, own_edge, _ = settled[n]
            if args.start_only:
                continue
            reference_period = REFERENCE_PERIOD - offset
            print(f"{name}: band {band}, ctrl {control:.4f} V, free period {period * 1e9:.4f} ns, "
                  f"reference {(n * period - reference_period) * 1e9:+.3f} ns early", flush=True)
            first_edge = own_edge - offset - REFERENCE_EDGE / 2
            stopped = first_edge + INJECTED_CYCLES * reference_period
            stop = stopped + STOPPED_CYCLES * REFERENCE_PERIOD
            reference = reference_source(vdd, INJECTED_CYCLES, first_edge, reference_period)
            spice.run(case_deck(env, n, band, control, period, reference, stop), f"edgemux_{name}",
                      env["dir"] / name)
            result = judge_case(env["dir"] / name / "case.txt", vdd, n, period, first_edge, stopped, stop,
                                reference_period)
        except (spice.SimulationError, MeasurementError) as error:
            print(f"edgemux bench failed in {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()), flush=True)
        results.append(result)

    # lock timing at the 800 MHz point
    locked = []
    if not args.start_only:
        band, control, period, _, fb_edge = settled[8]
        name = "800_lock"
        try:
            result = lock_case(env, name, band, control, period, fb_edge)
        except (spice.SimulationError, MeasurementError) as error:
            print(f"edgemux bench failed in {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()), flush=True)
        locked.append(result)

    # start cases at the 800 MHz point
    band, control, period, _, _ = settled[8]
    try:
        starts = closure_cases(env, band, control, period, top_period)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"edgemux bench failed in the start cases: {error}", file=sys.stderr)
        return 1
    for name, result in starts.items():
        print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()), flush=True)

    if args.start_only:
        spice.print_figures({
            "refp_lead_ps": min(starts[name]["refp_lead_ps"] for name in ("closure", "closure_top")),
            "power_up_ok": min(starts["power_up_low"]["ok"], starts["power_up_high"]["ok"]),
            "close_restart_ok": min(starts["closure"]["restart_ok"], starts["closure_top"]["restart_ok"]),
            "close_timeout_ns": starts["close_timeout"]["timeout_ns"],
            "close_runs_free": starts["close_timeout"]["runs_free"],
        })
        return 0

    # worst over the cases
    # An early reference holds refp_n low until fb has fallen, so its lead is printed apart.
    by_band = {label: [result["nat_error_ps"] for (name, _, _), result in zip(CASES, results) if name.startswith(label)]
               for label in ("400", "800")}
    figures = {
        "injected_min": min(result["injected_min"] for result in results + locked),
        "injected_max": max(result["injected_max"] for result in results + locked),
        "runts": sum(result["runts"] for result in results + locked),
        "runs_on": min(result["runs_on"] for result in results),
        "mux_skew_ps": edgemux.worst_abs([result["zero_skew_ps"] for result in locked]),
        "nat_error_ps": edgemux.worst_abs([result["nat_error_ps"] for result in results + locked]),
        "nat_400_ps": edgemux.worst_abs(by_band["400"]),
        "nat_800_ps": edgemux.worst_abs(by_band["800"]),
        "path_skew_ps": edgemux.worst_abs([result["path_skew_ps"] for result in results + locked]),
        "stretch_max_ns": max(result["stretch_ns"] for result in results),
        "shortest_pulse_ps": min(result["shortest_ps"] for result in results + locked),
        "refp_lead_ps": min([result["refp_lead_ps"] for (_, _, offset), result in zip(CASES, results) if offset < 0]
                            + [starts[name]["refp_lead_ps"] for name in ("closure", "closure_top")]),
        "refp_lead_top_ps": starts["closure_top"]["refp_lead_ps"],
        "refp_lead_early_ps": min(result["refp_lead_ps"] for (_, _, offset), result in zip(CASES, results)
                                  if offset > 0),
        "power_up_ok": min(starts["power_up_low"]["ok"], starts["power_up_high"]["ok"]),
        "close_restart_ok": min(starts["closure"]["restart_ok"], starts["closure_top"]["restart_ok"]),
        "close_timeout_ns": starts["close_timeout"]["timeout_ns"],
        "close_runs_free": starts["close_timeout"]["runs_free"],
    }
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
