#!/usr/bin/env python3
"""Edge mux capture bench."""

import sys

import numpy as np

from capstrobe import edgemux, ring, spice
from capstrobe.edges import MeasurementError, crossings

REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 80e-12

# (name, N, reference offset): the ring runs free at (10 ns + offset) / N, so a positive
# offset makes the reference come early against the ring's own edge
CASES = (
    ("400_early", 4, 0.5e-9),
    ("400_late", 4, -0.8e-9),
    ("800_early", 8, 0.5e-9),
    ("800_late", 8, -0.8e-9),
)

# Reference cycles judged with injection, then with the reference stopped
INJECTED_CYCLES = 4
STOPPED_CYCLES = 2
STEPS_PER_CYCLE = 60

# Frequency search: band guesses, control points, and the error left after refinement
SEARCH_CONTROLS = (0.65, 1.15)
SEARCH_CYCLES = 8
SETTLE_CYCLES = 3
TOLERANCE = 0.002
REFINE_STEPS = 4
FASTEST_GUESS = 1.1e-9
GROWTH_GUESS = 0.21
LONGEST_STRETCH = 1.5e-9

LOAD_N = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
LOAD_P = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
DETECTOR_P = "sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58"


def circuit(env, n, band, reference):
    """Ring, counter and next-stage loads; reference is a source specification."""
    vdd = env["vdd"]
    lines = [
        "* capstrobe edge mux bench",
        spice.preamble(env).rstrip(),
        ".options method=trap",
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
        "* band, N and counter controls",
    ]
    lines += [f"vb{bit} band{bit} 0 dc {((band >> bit) & 1) * vdd}" for bit in range(4)]
    lines += [f"vn{bit} n{bit} 0 dc {((n % 8 >> bit) & 1) * vdd}" for bit in range(3)]
    lines += [
        f"vinj inj_source 0 dc {vdd}",
        "rinj inj_source inj_en 1k",
        f"vrst rst_source 0 pwl(0 0 1n 0 1.1n {vdd})",
        "rrst rst_source rst_n 1k",
        "",
        "xring ref arm ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n vdd 0 ring",
        "xcounter x0 n0 n1 n2 inj_en rst_n arm clk_div s0 s1 s2 vdd 0 select_counter",
        "",
        "* next stages: clock buffer on x2, detector on x4, refp_n and sel",
        f"xload_n_x2 load_x2 x2 0 0 {LOAD_N}",
        f"xload_p_x2 load_x2 x2 vdd_load vdd_load {LOAD_P}",
    ]
    for node in ("x4", "refp_n", "sel"):
        lines.append(f"xload_n_{node} load_{node} {node} 0 0 {LOAD_N}")
        lines.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {DETECTOR_P}")
    lines += ["", "* kick the ring off its metastable point", ".ic v(x1)=0", ""]
    return "\n".join(lines) + "\n"


def free_run_deck(env, points, periods, margin):
    """Free-running ring for each (band, control) point in turn, counter replaced by its input load.

    periods gives a guess for each point, and the run is sized for a period margin times longer
    or shorter than that.
    """
    vdd = env["vdd"]
    text = circuit(env, 8, 0, "dc 0")
    text = text.replace("xcounter x0 n0 n1 n2 inj_en rst_n arm clk_div s0 s1 s2 vdd 0 select_counter",
                        f"xload_n_x0 load_x0 x0 0 0 {LOAD_N}\n"
                        f"xload_p_x0 load_x0 x0 vdd_load vdd_load {LOAD_P}\n"
                        f"varm arm 0 dc 0")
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
    """Free-running period in seconds at each (band, control) point."""
    workdir = env["dir"]
    spice.run(free_run_deck(env, points, periods, margin), name, workdir)
    measured = []
    for index in range(len(points)):
        wave = spice.read_wrdata(workdir / f"free{index:02d}.txt", ["x4"])
        period, _ = ring.oscillation(wave["time"], wave["x4"], env["vdd"], SETTLE_CYCLES, SEARCH_CYCLES - 2)
        measured.append(period)
    return np.array(measured)


def tune(env, targets):
    """Band, control and period slope in s/V that set each target free-running period."""

    # band ends at mid control give a model with the period linear in the band code
    ends = free_periods(env, [(0, 0.9), (15, 0.9)], [guess_period(0), guess_period(15)], 2.5, "edgemux_ends")
    slope = (ends[1] - ends[0]) / 15
    bands = [int(np.clip(round((target - ends[0]) / slope), 0, 15)) for target in targets]

    # each chosen band across the control window
    points = [(band, control) for band in bands for control in SEARCH_CONTROLS]
    guesses = [ends[0] + slope * band for band, _ in points]
    periods = free_periods(env, points, guesses, 1.4, "edgemux_bands").reshape(len(targets), len(SEARCH_CONTROLS))
    controls = []
    for target, curve in zip(targets, periods):
        if not curve.min() <= target <= curve.max():
            raise MeasurementError(f"{target * 1e9:.3f} ns is outside {curve.min() * 1e9:.3f} to "
                                   f"{curve.max() * 1e9:.3f} ns in its band")
        order = np.argsort(curve)
        controls.append(float(np.interp(target, curve[order], np.array(SEARCH_CONTROLS)[order])))

    slopes = [np.polyfit(SEARCH_CONTROLS, curve, 1)[0] for curve in periods]
    return bands, controls, slopes


def reference_source(vdd, cycles, first_edge):
    """100 MHz reference with real edges that stops low after the given number of cycles."""
    points = [(0, 0)]
    for cycle in range(cycles):
        rise = first_edge + cycle * REFERENCE_PERIOD
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, 0), (rise + REFERENCE_EDGE, vdd), (fall, vdd), (fall + REFERENCE_EDGE, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def case_deck(env, n, band, control, free_period, reference, stop):
    text = circuit(env, n, band, reference)
    text = text.replace("vctrl ctrl_source 0 dc 0.9", f"vctrl ctrl_source 0 dc {control:.5f}")
    largest = free_period / STEPS_PER_CYCLE
    body = (f"tran {largest:.4g} {stop:.6g} 0 {largest:.4g}\n"
            "wrdata case.txt v(x0) v(x4) v(sel) v(refp_n) v(ref)")
    return text + spice.control(body) + ".end\n"


def start_run(env, name, n, band, control, free_period):
    """Free period and the time of the ring's own x0 edge that closes its first window.

    The run has the counter and every load in place but no reference.
    """
    vdd = env["vdd"]
    stop = 1e-9 + (10 + (8 if n % 8 == 0 else n)) * free_period
    workdir = env["dir"] / name
    spice.run(case_deck(env, n, band, control, free_period, "dc 0", stop), f"edgemux_{name}_start", workdir)
    wave = spice.read_wrdata(workdir / "case.txt", ["x0", "x4", "sel", "refp_n", "ref"])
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
    return period, closing[0] + float(np.median(delays))


def settle_control(env, name, n, band, control, slope, target):
    """Control refined by secant steps on the start run until the free period is on target.

    The first step uses the band's slope, later ones the last two start runs.
    """
    history = []
    for _ in range(REFINE_STEPS):
        period, own_edge = start_run(env, name, n, band, control, target)
        if abs(period / target - 1) <= TOLERANCE:
            return control, period, own_edge
        history.append((control, period))
        if len(history) > 1:
            (first_control, first_period), (last_control, last_period) = history[-2:]
            if last_period != first_period:
                slope = (last_period - first_period) / (last_control - first_control)
        control += (target - period) / slope
        if not 0 < control < env["vdd"]:
            break
    raise MeasurementError(f"free period {period * 1e9:.4f} ns, {target * 1e9:.4f} ns wanted")


def judge_case(path, vdd, n, free_period, first_edge, stopped, stop):
    """Figures of one case from its waveforms."""
    wave = spice.read_wrdata(path, ["x0", "x4", "sel", "refp_n", "ref"])
    time = wave["time"]
    middle = vdd / 2
    x0_rises = crossings(time, wave["x0"], middle, "rising")
    fb_falls = crossings(time, wave["x4"], middle, "falling")
    refp_falls = crossings(time, wave["refp_n"], middle, "falling")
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
    judged_from = first_edge - 0.5 * REFERENCE_PERIOD
    running = (starts >= judged_from) & (ends <= stopped)
    if np.count_nonzero(running) < INJECTED_CYCLES - 1:
        raise MeasurementError(f"{np.count_nonzero(running)} windows while the reference runs, "
                               f"{INJECTED_CYCLES - 1} or more expected")
    injected = counts[running]

    # runts on x0 from capture to the end
    period = REFERENCE_PERIOD / n
    runt_count, shortest = edgemux.runts(time, wave["x0"], vdd, period, start=judged_from)

    # rising x0 delay from refp_n (injected) and from fb (free cycles)
    from_refp = edgemux.edge_delays(refp_falls[(refp_falls >= judged_from) & (refp_falls <= stopped)],
                                    x0_rises, latest)
    inside = np.zeros(fb_falls.size, dtype=bool)
    for begin, end in zip(starts, ends):
        inside |= (fb_falls >= begin) & (fb_falls <= end)
    free_falls = fb_falls[~inside & (fb_falls >= judged_from) & (fb_falls <= stopped)]
    from_fb = edgemux.edge_delays(free_falls, x0_rises, latest)
    if from_refp.size == 0 or from_fb.size == 0:
        raise MeasurementError("no edges to time the mux paths")
    skew = float(np.median(from_refp) - np.median(from_fb))

    # the ring runs on after the reference stops, one stretched cycle a frame
    begin = stopped + REFERENCE_PERIOD / 2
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
        "skew_ps": skew * 1e12,
        "runs_on": int(runs_on),
        "stretch_ns": stretch * 1e9,
    }


def main():
    env = spice.environment()
    vdd = env["vdd"]
    print(f"edgemux bench: {len(CASES)} cases at {env['corner']}, {vdd} V, {env['temp']} C", flush=True)

    # find band and control for each case's free-running period
    targets = [(REFERENCE_PERIOD + offset) / n for _, n, offset in CASES]
    try:
        bands, controls, slopes = tune(env, targets)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"edgemux bench failed: {error}", file=sys.stderr)
        return 1

    # run and judge every case, its first reference edge placed against the ring's own edge
    results = []
    for (name, n, offset), band, control, slope, target in zip(CASES, bands, controls, slopes, targets):
        try:
            control, period, own_edge = settle_control(env, name, n, band, control, slope, target)
            print(f"{name}: band {band}, ctrl {control:.4f} V, free period {period * 1e9:.4f} ns, "
                  f"reference {(n * period - REFERENCE_PERIOD) * 1e9:+.3f} ns early", flush=True)
            first_edge = own_edge - offset - REFERENCE_EDGE / 2
            stopped = first_edge + INJECTED_CYCLES * REFERENCE_PERIOD
            stop = stopped + STOPPED_CYCLES * REFERENCE_PERIOD
            reference = reference_source(vdd, INJECTED_CYCLES, first_edge)
            spice.run(case_deck(env, n, band, control, period, reference, stop), f"edgemux_{name}",
                      env["dir"] / name)
            result = judge_case(env["dir"] / name / "case.txt", vdd, n, period, first_edge, stopped, stop)
        except (spice.SimulationError, MeasurementError) as error:
            print(f"edgemux bench failed in {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()), flush=True)
        results.append(result)

    # worst over the cases
    figures = {
        "injected_min": min(result["injected_min"] for result in results),
        "injected_max": max(result["injected_max"] for result in results),
        "runts": sum(result["runts"] for result in results),
        "runs_on": min(result["runs_on"] for result in results),
        "mux_skew_ps": edgemux.worst_abs([result["skew_ps"] for result in results]),
        "stretch_max_ns": max(result["stretch_ns"] for result in results),
        "shortest_pulse_ps": min(result["shortest_ps"] for result in results),
    }
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
