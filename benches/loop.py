#!/usr/bin/env python3
"""Closed transistor loop bench."""

import os
import resource
import sys
import time

import numpy as np

from capstrobe import calibrate, edges, loopdeck, measure, ring, spice
from capstrobe.edges import MeasurementError
from capstrobe.loopdeck import F_REF

N = 8
F_OUT = N * F_REF
CONTROLS = (0.45, 0.65, 0.85, 1.05, 1.25)
LAST = 30
PUMP_CODE = 16
PULSE = 1.25e-9


def children_cpu():
    """CPU seconds used so far by finished ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(message):
    print(f"[loop] {message}", file=sys.stderr, flush=True)


def pick_band(env, work):
    """Band nearest F_OUT at mid-window, found by a binary search as the sequencer does it."""
    middle = (ring.WINDOW[0] + ring.WINDOW[1]) / 2
    measured = {}

    def frequency(band):
        if band not in measured:
            curve, _ = ring.band_curves(env, work, bands=(band,), controls=(middle,), name=f"loop_band{band}")
            measured[band] = curve[0, 0]
        return measured[band]

    # Band codes add capacitance, so frequency falls as the code rises
    low, high = ring.BANDS[0], ring.BANDS[-1]
    while high - low > 1:
        probe = (low + high) // 2
        if frequency(probe) >= F_OUT:
            low = probe
        else:
            high = probe
    band = min((low, high), key=lambda code: abs(np.log(frequency(code) / F_OUT)))
    fine, power = ring.band_curves(env, work, bands=(band,), controls=CONTROLS, name="loop_band_fine")
    if not fine[0, 0] < F_OUT < fine[0, -1]:
        raise MeasurementError(f"band {band} spans {fine[0, 0] / 1e6:.0f} to {fine[0, -1] / 1e6:.0f} MHz, "
                               f"not {F_OUT / 1e6:.0f} MHz")
    return band, fine[0], power[0]


def start_state(env, work, behavioural):
    """Band, trim and preset ctrl as the sequencer would leave them."""
    band, curve, _ = pick_band(env, work)
    lock_ctrl = calibrate.control_for(F_OUT, CONTROLS, curve)
    gain = calibrate.gain_at(lock_ctrl, CONTROLS, curve)
    step = calibrate.pump_step(env, work, PUMP_CODE, lock_ctrl, width=PULSE, behavioural=behavioural)
    slope = step / PULSE / PUMP_CODE
    trim, k = calibrate.trim_for_gain(gain, slope)

    # Preset half a pump pulse fast, the worst first error the preset allows
    offset = k / (2 * N)
    preset = calibrate.control_for(F_OUT * (1 + offset), CONTROLS, curve)
    log(f"band {band}, lock ctrl {lock_ctrl:.3f} V, g {gain:.3f} /V, step {step * 1e3:.2f} mV "
        f"at code {PUMP_CODE}, trim {trim}, K {k:.3f}, preset {preset:.3f} V")
    start = loopdeck.LoopStart(n=N, band=band, trim=trim, ctrl=preset, behavioural=behavioural)
    return start, {"band": band, "trim": trim, "k_set": k, "gain_per_v": gain, "ctrl_lock_v": lock_ctrl,
                   "ctrl_preset_v": preset}


def figures(env, data):
    """Lock, phase error, spur and power from the loop's waveforms."""
    vdd = env["vdd"]
    time_axis = data["time"]
    level = vdd / 2
    window_starts, window_ends = edges.high_intervals(time_axis, data["xdut.sel"], level)
    ref_falls = edges.crossings(time_axis, data["xdut.refp_n"], level, "falling")
    fb_falls = edges.crossings(time_axis, data["xdut.x4"], level, "falling")
    errors, injected = measure.compare_errors(ref_falls, fb_falls, window_starts, window_ends)
    log("compare errors (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    rows = [f"{index},{error * 1e12:.4f},{int(flag)}" for index, (error, flag) in enumerate(zip(errors, injected))]
    (env["dir"] / "loop_compare.csv").write_text("window,error_ps,injected\n" + "\n".join(rows) + "\n")
    locked, final = measure.lock(errors, injected, last=LAST)

    # Injected ring edges are the x0 rises that follow each refp_n fall
    x0_rises = edges.crossings(time_axis, data["xdut.x0"], level, "rising")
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
    tail = clock_rises[(clock_rises >= tail_start) & (clock_rises < tail_edges[-1] + 1 / F_OUT)]
    phase_error = measure.static_phase_error(tail, tail_edges, N)
    spur = measure.spur_dbc(tail, F_REF)
    power = measure.mean_power(time_axis, -data["i(vdd)"], vdd, tail_start, tail_start + LAST / F_REF)
    return {
        "locked": locked,
        "windows": int(errors.size),
        "windows_injected": int(np.sum(injected)),
        "final_error_ps": final * 1e12,
        "phase_error_ps": phase_error * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
    }


def main():
    env = spice.environment()
    work = env["dir"]
    behavioural = tuple(name for name in os.environ.get("CAPSTROBE_BEHAVIOURAL", "").split(",") if name)
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C")
    start, values = start_state(env, work, behavioural)

    # Closed loop from the sequencer's state
    log("closed loop run")
    before = children_cpu()
    spice.run(loopdeck.deck(env, start), "loop", work, minutes=40)
    loop_cpu = children_cpu() - before
    data = spice.read_wrdata(work / "loop.txt", list(loopdeck.PROBES) + ["i(vdd)"])
    values |= figures(env, data)
    values["behavioural_blocks"] = len(behavioural)
    values["loop_cpu_s"] = loop_cpu
    values["bench_cpu_s"] = time.process_time() + children_cpu()
    spice.print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"[loop] failed: {error}", file=sys.stderr)
        sys.exit(1)
