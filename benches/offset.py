#!/usr/bin/env python3
"""Mismatch offset bench"""

import os
import resource
import sys

import numpy as np

from capstrobe import offset, ring, spice
from capstrobe.edges import MeasurementError

TARGET_PERIOD = 1.25e-9
N = 8
TRIM = 16
SOURCE_OHMS = 100
CONTROL_OHMS = 1000
EDGE = 50e-12
REFERENCE_EDGE = 80e-12

# Band nearest 800 MHz with ctrl at mid-window, as the band search leaves it, with the ring's
# period there and the frame shift that brings the compares about the zero-net-charge offset,
# from this bench's own nominal runs. A wrong guess costs more runs. A period further than
# half a band step from 800 MHz moves the band one step, whose period is guessed BAND_STEP
# shorter or longer. Every sample must settle in the band of the nominal run, because the
# offset depends on the band.
MID_WINDOW = 0.85
BANDS = {"tt": (2, 1.3343e-9, 0.0), "ss": (0, 1.1974e-9, -26.0), "ff": (4, 1.2928e-9, 14.0)}
BAND_STEP = 0.19
HALF_STEP = BAND_STEP / 2
TRIES = 4

# closure as the sequencer drives it, then one compare a frame
CLOSE_RISE = 0.3e-9
WIN_RST_FALL = 0.5e-9
RESTART = 3e-9
RELEASE = 0.7e-9

# Reference frames are N ring periods plus the centre shift and each of these. A positive
# shift brings the reference late and the offset negative. The frames are laid on the
# sample's own ring period, so the spread need only cover the offset's own spread under
# mismatch. The first compare follows the restart frame directly. The shifts step evenly,
# because a compare's pump step depends a little on the one before, and the two compares
# either side of the zero then follow compares of nearly their own size.
SHIFTS_PS = (54, 18, -18, -54)
ARM_LEAD = 0.75
ARM_LAG = 0.3e-9

# The period part pauses this many periods ahead of the guessed first arm. At ff the ring's
# last rise before the arm comes 48 ps ahead of it, and a pause 0.3 periods ahead left that
# rise out of the period and moved the offset by 0.5 ps. A ring more than about 4 ps faster
# than the guess has its first arm before the pause, and its compares start again from time
# zero.
PAUSE_AHEAD = 0.025

# Time step. The truncation tolerance is loosened from 7, which cut a tt compare run from 79
# to 49 s and moved its zero-net-charge offset by 0.4 ps, so most steps sit at the cap. At ss,
# halving the cap from 20 ps to 10, 5 and 2.5 ps moved the nominal offset by +0.32, +0.24 and
# +0.06 ps and the replica skew by under 0.01 ps (make offset_steps). At 20 ps the offset lies
# 0.62 ps from the 2.5 ps figure, over a tenth of the 3.7 ps sigma limit, and at 10 ps 0.30 ps.
MAX_STEP = 10e-12
TRUNCATION = 25
PUMP_BEFORE = 0.3e-9
SHARE_GUARD = 50e-12
AFTER_LAST = 2.5e-9

# Largest step in ps for make offset_steps, and the one block that keeps its mismatch for
# make offset_split
STEP_VARIABLE = "CAPSTROBE_OFFSET_STEP"
BLOCK_VARIABLE = "CAPSTROBE_OFFSET_BLOCK"

# Shares of vdd at the bias string's taps, from its resistor lengths (28.5, 28.5, 25.5, 25.5 um)
STRING_TAPS = (79.5 / 108, 51 / 108, 25.5 / 108)

PROBES = ("refp_n", "x4", "x0", "nat", "pump", "xfilter.share", "xfilter.share_n", "up", "dn", "ctrl", "ring_ctrl", "sel")
LOAD_N = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
LOAD_P = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def corners(points):
    return " ".join(f"{time:.6e} {level:.5g}" for time, level in points)


def toggles(vdd, start, at, edge=EDGE):
    """Corners of a level that starts at start (0 or 1) and toggles at each time in at."""
    level, points = start, [(0.0, start * vdd)]
    for time in at:
        points += [(time, level * vdd), (time + edge, (1 - level) * vdd)]
        level = 1 - level
    return points


def reference_wave(vdd, edges):
    """Corners of a reference rising at each edge time, high for 5 ns."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (rise + 5e-9, vdd), (rise + 5e-9 + REFERENCE_EDGE, 0.0)]
    return points


def circuit(env, band, waves):
    """Ring, detector, lock sampler, pump, filter and bias as the loop wires them.

    Every run of one sample uses these lines in this order, so each device draws the same
    mismatch in every run.
    """
    vdd = env["vdd"]
    static = {f"band{bit}": level for bit, level in enumerate(spice.bits(band, 4))}
    static |= {f"trim{bit}": level for bit, level in enumerate(spice.bits(TRIM, 5))}
    static |= {"cal_up": 0, "cal_dn": 0}
    lines = [
        "* capstrobe mismatch offset bench",
        spice.preamble(env).rstrip(),
        "* Plain Newton at time zero overflowed a kit model's expression in a tt sample, so the",
        "* operating point starts with gmin stepping.",
        f".options method=trap reltol=1e-4 noopiter trtol={TRUNCATION} klu",
        f"vsupply vdd 0 dc {vdd}",
        f"vloads vdd_load 0 dc {vdd}",
        "",
        "* reference through a driver's resistance",
        f"vref ref_source 0 pwl({corners(waves['ref'])})",
        f"rref ref_source ref {SOURCE_OHMS}",
        "",
        "* sequencer and counter outputs",
    ]
    for name in ("arm", "win_rst", "close", "hold", "loop_en"):
        lines += [f"v{name} {name}_source 0 pwl({corners(waves[name])})", f"r{name} {name}_source {name} {CONTROL_OHMS}"]
    for name, level in static.items():
        lines += [f"v{name} {name}_source 0 dc {level * vdd}", f"r{name} {name}_source {name} {CONTROL_OHMS}"]
    lines += [
        "",
        "* ring, detector and filter path",
        "xring ref arm win_rst close ring_ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd 0 ring",
        "xpfd x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd 0 pfd",
        "xsampler up dn refp_n late early vdd 0 lock_sampler",
        "xpump up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd 0 charge_pump",
        "xfilter ref up dn loop_en hold empty vcal_mid pump ctrl vdd 0 loop_filter",
        "xbias ibias vcal_mid vdd 0 bias",
        "",
        "* next stage: clock buffer on x2",
        f"xload_n_x2 load_x2 x2 0 0 {LOAD_N}",
        f"xload_p_x2 load_x2 x2 vdd_load vdd_load {LOAD_P}",
        "",
        "* routes between blocks",
        *ring.routes(),
        "cw_arm arm 0 3f",
        "cw_sel sel 0 3f",
        "cw_refp refp_n 0 3f",
        "cw_up up 0 4f",
        "cw_dn dn 0 4f",
        "cw_pump pump 0 5f",
        "cw_ctrl ctrl 0 8f",
        "",
        "* ring control at mid-window on a copy of Cc",
        "* The ring's kickback would reach Cp through the share switch wells and read as pump charge,",
        "* so the ring runs on a control node of its own, held from a source.",
        f"vring_ctrl ring_ctrl_source 0 dc {MID_WINDOW}",
        "rring_ctrl ring_ctrl_source ring_ctrl 1k",
        "cring_ctrl ring_ctrl 0 0.6p",
        "cw_ibias ibias 0 5f",
        "",
        "* start the ring off its balance point",
        "* A single held node let the operating point at tt pass through an overflow in the",
        "* kit's models, so every ring node is held, with fb set against x3.",
        f".ic v(x0)=0 v(x1)={vdd} v(x2)=0 v(x3)={vdd} v(x4)={vdd}",
        "",
        "* bias string held at its own division",
        "* In ss sample 2 the operating point put the string's lower tap at -182 V and vcal_mid",
        "* at 5.2 V, a spurious solution of the poly resistors' voltage coefficients. A nodeset",
        "* left tt sample 1 at 5.5 V, so the taps are held through the operating point.",
        f".ic v(xbias.vc1)={vdd * STRING_TAPS[0]:.4f} v(vcal_mid)={vdd * STRING_TAPS[1]:.4f} "
        f"v(xbias.vc2)={vdd * STRING_TAPS[2]:.4f}",
    ]
    return offset.quiet_mismatch("\n".join(lines) + "\n", env.get("block", offset.WHOLE))


def compare_waves(vdd, period, centre):
    """Closure, then reference frames of N periods plus the shifts, with arm before each compare."""
    edges = [RESTART]
    for shift in SHIFTS_PS:
        edges.append(edges[-1] + N * period + (centre + shift) * 1e-12)
    release = RESTART + RELEASE
    arm = []
    for edge in edges[1:]:
        arm += [edge - ARM_LEAD * period, edge + ARM_LAG]
    waves = {
        "ref": reference_wave(vdd, edges),
        "arm": toggles(vdd, 0, arm),
        "win_rst": toggles(vdd, 1, [WIN_RST_FALL]),
        "close": toggles(vdd, 0, [CLOSE_RISE, release]),
        "hold": toggles(vdd, 1, [release]),
        "loop_en": toggles(vdd, 0, [release]),
    }
    return waves, edges, edges[-1] + AFTER_LAST


def read_compares(wave, vdd, edges, period):
    """Ring period, compare offsets, pump steps and replica skew over the frames up to the last edge."""
    time, compares = wave["time"], edges[1:]
    result = {"period": offset.frame_period(time, wave["x0"], vdd, edges), "ring_ctrl": float(np.mean(wave["ring_ctrl"]))}

    # A reference far from its window leaves the frames without compares, and the caller
    # runs again on the period measured here.
    counts = offset.frame_rises(time, wave["x0"], vdd, edges)
    try:
        if any(count != N for count in counts):
            raise MeasurementError(f"x0 rises in each frame {counts}, {N} expected")
        result["offsets"] = offset.injected_offsets(time, wave["refp_n"], wave["x0"], wave["nat"], vdd, compares, period)
    except MeasurementError as error:
        print(f"frames to {edges[-1] * 1e9:.2f} ns: {error}", flush=True)
        result["offsets"] = None
        return result
    result["steps"] = offset.pump_steps(time, wave["pump"], wave["xfilter.share"], wave["xfilter.share_n"], vdd,
                                        compares, PUMP_BEFORE, SHARE_GUARD)
    result["replica"] = offset.replica_skew(time, wave["x4"], wave["x0"], wave["nat"], vdd, compares, period)
    return result


def bracketed(result):
    """True once the compares so far hold the zero, or show a fault that later ones cannot mend."""
    if result["offsets"] is None:
        return True
    try:
        offset.zero_charge_offset(result["offsets"], result["steps"])
    except offset.NotBracketed:
        return False
    except MeasurementError:
        return True
    return True


def compare_run(env, band, period, centre, name, choose=None):
    """Compare offsets over reference frames of N periods, in one ngspice session.

    With choose, the run pauses before the first arm and measures the ring's period in the
    restart frame. choose takes it and returns the period to lay the frames on, or None to
    end the run there, and the frames are altered to it. The run ends after the third
    compare when the compares so far hold the zero.
    """
    vdd = env["vdd"]
    waves, edges, stop = compare_waves(vdd, period, centre)
    result = {}
    with spice.Session(circuit(env, band, waves), name, env["dir"], minutes=10) as ngspice:
        ngspice.send(["save " + " ".join(f"v({probe})" for probe in PROBES)])

        # The end time is never reached, because every part ends at a stop.
        start = f"tran {env['max_step']:.3e} {2 * stop:.4e} 0 {env['max_step']:.3e}"
        if choose:
            pause = edges[1] - (ARM_LEAD + PAUSE_AHEAD) * period
            ngspice.send([f"stop when time > {pause:.6e}", start, "delete all", f"wrdata {name}_period.txt v(x0)"])
            wave = spice.read_wrdata(env["dir"] / f"{name}_period.txt", ["x0"])
            result["measured"] = offset.frame_period(wave["time"], wave["x0"], vdd, [RESTART, pause])
            chosen = choose(result["measured"])
            if chosen is None:
                return result

            # go on from the pause unless the frames move where time points were taken
            waves, edges, stop = compare_waves(vdd, chosen, centre)
            period = chosen
            ngspice.send([f"alter @v{source}[pwl] = [ {corners(waves[source])} ]" for source in ("ref", "arm")])
            if edges[1] - ARM_LEAD * chosen > wave["time"][-1]:
                start = "resume"
            else:
                print(f"{name}: the first arm on {chosen * 1e12:.1f} ps falls before the pause, so the "
                      "compares start again from time zero", flush=True)

        for last in range(offset.LEAST_COMPARES, len(edges)):
            ngspice.send([f"stop when time > {edges[last] + AFTER_LAST:.6e}", start, "delete all",
                          f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in PROBES)])
            start = "resume"
            wave = spice.read_wrdata(env["dir"] / f"{name}.txt", list(PROBES))
            result |= read_compares(wave, vdd, edges[:last + 1], period)
            if bracketed(result):
                break
    return result


def recentre(result, period, centre):
    """Centre shift for another run on the ring's measured period.

    A straight line through the last run's compares stands in for the zero-net-charge
    offset. Each compare's offset plus its shift, less what the frames' period error put
    in, gives the frame's own offset.
    """
    offsets, steps = result["offsets"] * 1e12, result["steps"]
    slope, intercept = np.polyfit(offsets, steps, 1)
    if slope <= 0:
        raise MeasurementError("pump step falls as nat comes later, so UP and DN or an edge are swapped")
    own = np.median(offsets + centre + np.array(SHIFTS_PS)) - N * (result["period"] - period) * 1e12
    return float(own + intercept / slope)


def ngspice_cpu():
    """CPU seconds of every ngspice run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    env = spice.environment()
    label = f"sample seed {env['seed']}" if env["seed"] else "nominal"
    print(f"offset bench at {env['corner']}, {env['vdd']} V, {env['temp']} C, {label}", flush=True)

    # step and mismatch block from the environment
    env["max_step"] = float(os.environ[STEP_VARIABLE]) * 1e-12 if os.environ.get(STEP_VARIABLE) else MAX_STEP
    if not env["max_step"] > 0:
        raise ValueError(f"largest step {env['max_step'] * 1e12:g} ps is not positive")
    env["block"] = os.environ.get(BLOCK_VARIABLE) or offset.WHOLE
    if env["block"] != offset.WHOLE:
        quiet = env["dir"] / f"cells_{env['block']}.spice"
        quiet.write_text(offset.quiet_mismatch(env["netlist"].read_text(), env["block"]))
        env["netlist"] = quiet
    print(f"largest step {env['max_step'] * 1e12:g} ps, mismatch in {env['block']}", flush=True)

    # Each band's period comes from the first part of its run, so the frames fit this sample's
    # ring and the compares sit about the nominal zero. At tt the ring of seed 1 ran 0.7%
    # faster than the nominal one, which moved every compare by 77 ps.
    if env["corner"] not in BANDS:
        raise MeasurementError(f"no band for corner {env['corner']}")
    band, guess, centre = BANDS[env["corner"]]
    periods = {}
    runs = sessions = 0
    while runs < TRIES:
        sessions += 1
        name = f"run{sessions}"
        if band not in periods:
            moves = []

            def choose(measured, band=band):
                periods[band] = measured
                tried = {code: value / TARGET_PERIOD - 1 for code, value in periods.items()}
                print(f"band {band}: ring period {measured * 1e12:.1f} ps, {tried[band] * 100:+.1f}% from 800 MHz",
                      flush=True)

                # step towards 800 MHz, guessing the next band's period unless it was run already
                other = offset.next_band(band, tried[band], tried, HALF_STEP)
                if other is not None:
                    moves.append(other)
                    return None
                print(f"run {runs + 1}: band {band}, frames of {N} x {measured * 1e12:.1f} ps, "
                      f"centre shift {centre:+.1f} ps, after the period in {name}", flush=True)
                return measured

            result = compare_run(env, band, guess, centre, name, choose)
            if moves:
                guess = periods.get(moves[0], periods[band] * (1 + (moves[0] - band) * BAND_STEP))
                band = moves[0]
                continue
        else:
            print(f"run {runs + 1}: band {band}, frames of {N} x {periods[band] * 1e12:.1f} ps, "
                  f"centre shift {centre:+.1f} ps", flush=True)
            result = compare_run(env, band, periods[band], centre, name)
        period = periods[band]

        # frames about the zero, placed again by the run before while they miss it
        runs += 1
        print(f"run {runs}: ring period {result['period'] * 1e12:.1f} ps", flush=True)
        if result["offsets"] is None:
            periods[band] = result["period"]
            continue
        for index, (value, charge) in enumerate(zip(result["offsets"], result["steps"])):
            print(f"compare {index + 1}: nat - x0 {value * 1e12:+7.2f} ps, pump step {charge * 1e3:+8.3f} mV", flush=True)
        try:
            zero, slope = offset.zero_charge_offset(result["offsets"], result["steps"])
            break
        except offset.NotBracketed as error:
            print(f"run {runs}: {error}", flush=True)
            centre = recentre(result, period, centre)
            periods[band] = result["period"]
    else:
        raise MeasurementError(f"no run in {TRIES} had the band nearest 800 MHz and compares either side of zero charge")

    # phase of the ring's own edge against the injected one
    spice.print_figures({
        "offset_ps": zero * 1e12,
        "replica_ps": result["replica"] * 1e12,
        "phase_ps": (zero - result["replica"]) * 1e12,
        "gain_uv_per_ps": slope * 1e-6,
        "band": band,
        "ring_mhz": 1e-6 / result["period"],
        "ring_ctrl_v": result["ring_ctrl"],
        "runs": runs,
        "compares": len(result["offsets"]),
        "period_runs": len(periods),
        "cpu_s": ngspice_cpu(),
        "max_step_ps": env["max_step"] * 1e12,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
