#!/usr/bin/env python3
"""Closed transistor loop bench."""

import dataclasses
import os
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

from capstrobe import calibrate, cosim, edges, fit, loopdeck, measure, model, ring, spice
from capstrobe.edges import MeasurementError
from capstrobe.fit import FitError
from capstrobe.loopdeck import F_REF
from capstrobe.model import Mdll, ModelError, Reference

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402  the model bench's script, carried on here

N = 8
LAST = 15
# The sequencer's preset leaves the ring between a quarter and one and a quarter pulse steps
# fast of its target; the direct start takes the middle of that span
PRESET_LEAD = 0.75
# nat can rise after sel falls in a late ring's window, and the detector holds its window this long
DETECTOR_HOLD = 0.4e-9

# The model runs on past the transistor run, so that a slower model still settles within its run
MODEL_EXTRA_CYCLES = 30
# A 50-cycle run at the 2.5 ps step of the convergence table takes about 3500 s of ngspice
RUN_MINUTES = 75
# Largest steps of the convergence table, set in the environment by make convergence
STEPS_VARIABLE = "CAPSTROBE_LOOP_STEPS"


def children_cpu():
    """CPU seconds used so far by finished ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(message):
    print(f"[loop] {message}", file=sys.stderr, flush=True)


def start_state(env, work):
    """Band, trim and preset ctrl that the sequencer leaves at N = 8, against the model fitted here.

    When the model's block runs fail, the loop still starts from a state measured directly
    (band, trim and preset from the ring's curves and a pump step), so the transistor rows
    are judged, and the model's own rows fail in the model bench.
    """
    try:
        params, corner = model_bench.measure_params(env, work)
        # The settled lock run already holds the N = 8 record, so it is not run again
        params, (record,) = model_bench.settled_lock_runs(params, corner, (N,), "lock")
        state = model_bench.state_from_record(params, record)
        params.save(work / "params.json")
    except (MeasurementError, FitError, ModelError, cosim.CosimError, spice.SimulationError) as error:
        log(f"model start failed ({error}); starting from the measured ring and pump instead")
        return None, *direct_start(env, work)
    log(f"band {state['band']}, trim {state['trim']}, preset ctrl {state['ctrl']:.4f} V, "
        f"first compare error {state['first_error'] * 1e12:.1f} ps")
    start = loopdeck.LoopStart(n=N, band=state["band"], trim=state["trim"], ctrl=state["ctrl"])
    return params, start, {"band": state["band"], "trim": state["trim"], "ctrl_preset_v": state["ctrl"],
                           "model_start": 1}


def direct_start(env, work):
    """Band nearest 800 MHz at mid-window, trim for the calibrated K and a preset fast as the sequencer's."""
    middle = (ring.WINDOW[0] + ring.WINDOW[1]) / 2
    target = N * F_REF
    mids, _ = ring.band_curves(env, work, bands=ring.BANDS, controls=(middle,), name="direct_bands")
    band = int(ring.BANDS[int(np.argmin(np.abs(np.log(mids[:, 0] / target))))])
    controls = np.linspace(ring.WINDOW[0], ring.WINDOW[1], 5)
    curve, _ = ring.band_curves(env, work, bands=(band,), controls=tuple(controls), name="direct_curve")
    lock_ctrl = calibrate.control_for(target, controls, curve[0])
    gain = calibrate.gain_at(lock_ctrl, controls, curve[0])
    width = 1 / target
    step = calibrate.pump_step(env, work, 16, lock_ctrl, width=width, name="direct_pump")
    trim, k = calibrate.trim_for_gain(gain, step / width / 16)
    # Aim the preset fast by the loop's own loads, so the first compares find the ring early,
    # where the compare is linear; a ring late by more than the window reads a small steady UP
    preset = calibrate.control_for(target * (1 + PRESET_LEAD * k / N) * model_bench.LOAD_GUESS, controls,
                                   curve[0])
    log(f"direct start: band {band}, lock ctrl {lock_ctrl:.3f} V, g {gain:.3f} /V, trim {trim}, "
        f"K {k:.3f}, preset {preset:.3f} V")
    start = loopdeck.LoopStart(n=N, band=band, trim=trim, ctrl=preset)
    return start, {"band": band, "trim": trim, "ctrl_preset_v": preset, "k_set": k, "model_start": 0}


def model_errors(params, start, cycles):
    """Compare errors of the model from the transistor run's state, with its reference step.

    The model's restart takes a later reference edge than the deck's, so its reference is
    moved earlier by whole periods until both restart on the same edge, and the step and every
    compare fall on the same reference cycles in both. The restart edge is the last injection
    when restart returns, since the ring can be injected before it.
    """
    at = start.first_rise + (start.step_cycle - 0.5) / F_REF
    first = start.first_rise
    for _ in range(3):
        mdll = Mdll(params, Reference(first=first, steps=((at, start.step),)))
        model.restart(mdll, start.n, start.band, start.trim, start.ctrl, lead=start.first_edge)
        late = round((mdll.injections[-1] - start.first_rise) * F_REF)
        if late == 0:
            break
        first -= late / F_REF
    else:
        raise ModelError("the model's restart edge does not meet the deck's")
    mdll.run_until(start.first_rise + (cycles + MODEL_EXTRA_CYCLES + 0.5) / F_REF)
    return [(when, error) for when, error in mdll.compare_errors]


def recurrence(errors, name):
    """K, a and the dominant root's time constant, printed beside the settling times when they fit."""
    try:
        result = fit.fit_recurrence(errors)
        tau = result.time_constant(F_REF)
    except FitError as error:
        log(f"{name}: no recurrence fit ({error})")
        return {}
    log(f"{name} K {result.gain:.3f}, a {result.share:.3f}, tau {tau * 1e9:.1f} ns, "
        f"{100 * result.explained:.0f}% explained")
    return {f"k_{name}": result.gain, f"a_{name}": result.share, f"tau_{name}_ns": tau * 1e9}


def settle_figures(params, start, compares, cycles):
    """Settling of transistors and model from the same closure state, closure and step together.

    Both sequences start at the first compare after the restart edge and hold the closure
    transient and the reference step, and both are read the same way.
    """
    log(f"first compare error {compares[0] * 1e12:.1f} ps in the transistor loop")
    transistor = fit.settling_time(compares, F_REF)
    log(f"transistors settle within {100 * fit.SETTLE_BAND:g}% of the largest error in {transistor * 1e9:.1f} ns")
    found = {"first_error_ps": compares[0] * 1e12, "settle_transistor_ns": transistor * 1e9}
    found |= recurrence(compares, "transistor")
    if params is None:
        return found
    modelled = np.array([error for when, error in model_errors(params, start, cycles)
                         if when > start.first_rise + 0.5 / F_REF])
    log("model compare errors (ps): " + " ".join(f"{value * 1e12:.1f}" for value in modelled))
    settled = fit.settling_time(modelled, F_REF)
    log(f"model settles within {100 * fit.SETTLE_BAND:g}% of the largest error in {settled * 1e9:.1f} ns")
    return found | recurrence(modelled, "model") | {
        "first_error_model_ps": modelled[0] * 1e12,
        "settle_model_ns": settled * 1e9,
        "settle_error_pct": 100 * abs(transistor - settled) / settled}


def figures(env, data, start, work):
    """Lock, phase error, spur, duty and power from the loop's waveforms, and the compares after closure."""
    vdd = env["vdd"]
    time_axis = data["time"]
    level = vdd / 2
    window_starts, window_ends = edges.high_intervals(time_axis, data["xdut.sel"], level)
    ref_falls = edges.crossings(time_axis, data["xdut.refp_n"], level, "falling")
    x0_rises = edges.crossings(time_axis, data["xdut.x0"], level, "rising")
    nat_rises = edges.crossings(time_axis, data["xdut.nat"], level, "rising")
    errors, injected = measure.injected_errors(ref_falls, x0_rises, nat_rises, window_starts, window_ends,
                                               DETECTOR_HOLD)
    log("compare errors (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    rows = [f"{index},{error * 1e12:.4f},{int(flag)}" for index, (error, flag) in enumerate(zip(errors, injected))]
    (work / "loop_compare.csv").write_text("window,error_ps,injected\n" + "\n".join(rows) + "\n")
    locked, final = measure.lock(errors, injected, last=LAST)

    # Injected ring edges are the x0 rises that follow each refp_n fall
    index = np.searchsorted(x0_rises, ref_falls)
    injected_edges = x0_rises[index[index < x0_rises.size]]

    # Follow the output edge that the injected edge drives, whatever the buffer's polarity
    lags = {}
    clock_edges = {}
    for direction in ("rising", "falling"):
        clock_edges[direction] = edges.crossings(time_axis, data["clk"], level, direction)
        following = np.searchsorted(clock_edges[direction], injected_edges[:-1])
        lags[direction] = np.median(clock_edges[direction][following] - injected_edges[:-1])
    clock_rises = clock_edges[min(lags, key=lags.get)]

    # Judge the last whole reference cycles before the final window
    tail_edges = injected_edges[-LAST - 2:-1]
    tail_start = tail_edges[0]
    tail_stop = tail_start + LAST / F_REF
    tail = clock_rises[(clock_rises >= tail_start) & (clock_rises < tail_edges[-1] + 1 / F_REF)]
    phase_error = measure.static_phase_error(tail, tail_edges, N)
    spur = measure.spur_dbc(tail, F_REF)
    power = measure.mean_power(time_axis, -data["i(vdd)"], vdd, tail_start, tail_stop)
    span = (time_axis >= tail_start) & (time_axis <= tail_stop)
    duty = edges.duty_pct(time_axis[span], data["clk"][span], level)

    # Compares after the restart edge, the closure transient and the step
    compares = errors[window_starts > start.first_rise]
    return compares, {
        "locked": locked,
        "windows": int(errors.size),
        "windows_injected": int(np.sum(injected)),
        "final_error_ps": final * 1e12,
        "phase_error_ps": phase_error * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "clk_duty_pct": duty,
    }


def closed_loop(env, start, work, name="loop"):
    """Run the loop deck in one session, judged at each check, until the tail locks or the cap.

    A run that never locks still reports its last state, judged over its last cycles.
    """
    work.mkdir(parents=True, exist_ok=True)
    with spice.Session(loopdeck.deck(env, start, batch=False), name, work, minutes=RUN_MINUTES) as ngspice:
        command = "run"
        for cycles in start.checks():
            pause = [] if cycles == start.cycles else [f"stop when time > {start.end(cycles):.6e}"]
            ngspice.send(pause + [command, "delete all", loopdeck.write_command(f"{name}.txt")])
            command = "resume"
            data = spice.read_wrdata(work / f"{name}.txt", list(loopdeck.PROBES) + ["i(vdd)"])
            compares, found = figures(env, data, start, work)
            log(f"{name}: {cycles} cycles, locked {found['locked']}, final error {found['final_error_ps']:.2f} ps")
            if found["locked"]:
                break
        cpu = ngspice.cpu_seconds()
    return compares, found | {"cycles": cycles, "ngspice_cpu_s": cpu}


def convergence(env, work, params, start, steps):
    """The loop from one start at each largest step, each in its own folder and thread."""
    results = {}
    failures = {}

    def one(step):
        try:
            run = dataclasses.replace(start, max_step=step)
            compares, found = closed_loop(env, run, work / f"step_{step * 1e12:g}ps")
            found |= settle_figures(params, run, compares, found["cycles"])
            results[step] = found
        except (MeasurementError, FitError, ModelError, spice.SimulationError) as error:
            failures[step] = error

    threads = [threading.Thread(target=one, args=(step,)) for step in steps]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for step, error in failures.items():
        log(f"step {step * 1e12:g} ps failed: {error}")
    columns = ("cycles", "locked", "phase_error_ps", "spur_dbc", "final_error_ps", "first_error_ps",
               "first_error_model_ps", "settle_transistor_ns", "settle_error_pct", "ngspice_cpu_s")
    rows = [",".join(["step_ps", *columns])]
    for step in sorted(results, reverse=True):
        rows.append(",".join([f"{step * 1e12:g}"] + [f"{results[step].get(column, float('nan')):.6g}"
                                                       for column in columns]))
    table = "\n".join(rows) + "\n"
    (work / "convergence.csv").write_text(table)
    log(f"convergence at {env['corner']}:\n{table}")
    for step, found in results.items():
        spice.print_figures({f"{name}_{step * 1e12:g}ps".replace(".", "p"): value for name, value in found.items()})
    if failures:
        raise spice.SimulationError(f"{len(failures)} of {len(steps)} convergence runs failed")


def main():
    env = spice.environment()
    work = env["dir"]
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C")
    params, start, values = start_state(env, work)

    # Largest-step table instead of the bench's figures, for make convergence
    steps = os.environ.get(STEPS_VARIABLE)
    if steps:
        convergence(env, work, params, start, [float(step) * 1e-12 for step in steps.split(",")])
        return

    # Closed loop from the sequencer's state, until its tail locks
    before = children_cpu()
    compares, found = closed_loop(env, start, work)
    values |= found
    values["loop_cpu_s"] = children_cpu() - before

    # Settling after closure and the step, transistors against the model from the same state
    # A fit that fails leaves settle_error_pct unprinted, so its row fails and the rest stand.
    try:
        values |= settle_figures(params, start, compares, found["cycles"])
    except (FitError, ModelError) as error:
        log(f"no settling comparison: {error}")
    values["bench_cpu_s"] = time.process_time() + children_cpu()
    spice.print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FitError, ModelError, cosim.CosimError, spice.SimulationError, ValueError,
            KeyError) as error:
        print(f"[loop] failed: {error}", file=sys.stderr)
        sys.exit(1)
