#!/usr/bin/env python3
"""Lock sampler testbench"""

import sys

import numpy as np

from capstrobe import spice
from capstrobe.edges import MeasurementError

RING = 1.25e-9
SLOT = 8 * RING
COMPARE = 5 * RING
EDGE = 50e-12
SOURCE_OHMS = 100
SEL_OPEN = 100e-12
SEL_LAG = 100e-12
REF_RELEASE = 50e-12
# refp_n's fall reaches x0's rise about this much later in the mux
MUX_DELAY = 230e-12
# compare errors in ps, nat rising late (ring late) when positive
STEPS_PS = [10, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85, 90, 100, 120]
ERRORS_PS = [sign * step for step in STEPS_PS for sign in (1, -1)]
SMALL_PS = 10
# a flag that never sets is reported this far beyond the sweep
BEYOND_PS = 5
# flags are read soon after the compare and again just before the next one
EARLY_READ = 1.5e-9
LATE_READ = SLOT - 0.3e-9
# The step is held by the truncation error (trtol=3) rather than by a small largest step, so
# the edges around each compare get fine steps and the quiet stretches between them do not.
MAX_STEP = 20e-12


def threshold_ps(flags):
    """Least error from which every larger error raised the flag.

    flags maps the error magnitude in ps to 0 or 1. A flag that stays clear at the
    largest error gives that error plus BEYOND_PS, a bound that fails the upper row.
    """
    if not flags:
        raise MeasurementError("no compare errors measured")
    errors = sorted(flags)
    if not flags[errors[-1]]:
        return float(errors[-1] + BEYOND_PS)
    threshold = errors[-1]
    for error in reversed(errors):
        if not flags[error]:
            break
        threshold = error
    return float(threshold)


def read_flags(found, errors, vdd):
    """Flags per slot, read twice, as {error: (late_first, late_last, early_first, early_last)}."""
    out = {}
    for index, error in enumerate(errors):
        values = []
        for flag in ("late", "early"):
            for read in ("first", "last"):
                name = f"{flag}_{read}_{index}"
                if name not in found:
                    raise MeasurementError(f"{name} was not measured")
                values.append(int(found[name] > vdd / 2))
        out[error] = tuple(values)
    return out


def figures(flags):
    """Thresholds, small-error flags, wrong-side flags and hold from the per-slot flags."""
    late = {error: values[1] for error, values in flags.items() if error > 0}
    early = {-error: values[3] for error, values in flags.items() if error < 0}
    wrong = sum(values[3] for error, values in flags.items() if error > 0)
    wrong += sum(values[1] for error, values in flags.items() if error < 0)
    small = sum(values[1] + values[3] for error, values in flags.items() if abs(error) <= SMALL_PS)
    held = all(values[0] == values[1] and values[2] == values[3] for values in flags.values())
    if SMALL_PS not in late or SMALL_PS not in early:
        raise MeasurementError(f"the sweep has no {SMALL_PS} ps error")
    late_threshold = threshold_ps(late)
    early_threshold = threshold_ps(early)
    return {
        "late_threshold_ps": late_threshold,
        "early_threshold_ps": early_threshold,
        "threshold_min_ps": min(late_threshold, early_threshold),
        "threshold_max_ps": max(late_threshold, early_threshold),
        "small_error_flags": small,
        "wrong_flags": wrong,
        "held": int(held),
    }


def edge(time, low, high, rising):
    start, end = (low, high) if rising else (high, low)
    return [(time - EDGE / 2, start), (time + EDGE / 2, end)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.4g}" for time, value in points) + ")"


def stimulus(vdd, errors=ERRORS_PS):
    """x0, nat, refp_n and sel waveforms with one compare a slot, and the judged compare times.

    nat rises where the ring's own x0 edge would, and the injected x0 rise comes MUX_DELAY
    after refp_n falls. A positive error moves nat's compare rise late (ring late). A first
    compare at zero error is not judged, because the flags and the detector start from the
    operating point.
    """
    nat = [(0.0, vdd)]
    x0 = [(0.0, vdd)]
    refp = [(0.0, vdd)]
    sel = [(0.0, 0.0)]
    compares = []
    for index, error in enumerate([0] + list(errors)):
        start = (index + 1) * SLOT
        compare = start + COMPARE
        shift = error * 1e-12
        for cycle in range(8):
            rise = start + cycle * RING + (shift if cycle == 5 else 0.0)
            nat += edge(rise - RING / 2, 0.0, vdd, False) + edge(rise, 0.0, vdd, True)
            x0 += edge(rise - RING / 2, 0.0, vdd, False) + edge(compare if cycle == 5 else rise, 0.0, vdd, True)
        release = max(compare, compare + shift) + SEL_LAG
        sel += edge(compare + shift - RING / 2 + SEL_OPEN, 0.0, vdd, True) + edge(release, 0.0, vdd, False)
        refp += edge(compare - MUX_DELAY, 0.0, vdd, False) + edge(release + REF_RELEASE, 0.0, vdd, True)
        if index:
            compares.append(compare)
    stop = (len(errors) + 3) * SLOT
    return {"x0": x0, "nat": nat, "refp": refp, "sel": sel}, compares, stop


def deck(env, waves, compares, stop):
    vdd = env["vdd"]
    model_p = "sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62"
    model_n = "sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1"
    lines = [
        "Lock sampler threshold sweep",
        spice.preamble(env),
        ".options method=trap reltol=1e-4 trtol=3",
        f"vsup vdd 0 {vdd}",
        f"vdut vdd_dut 0 {vdd}",
        "vgnd vss 0 0",
        "",
        "* detector inputs through a source resistance, loop on, no calibration",
        f"vrefp src_refp 0 {pwl(waves['refp'])}",
        f"vx0 src_x0 0 {pwl(waves['x0'])}",
        f"vnat src_nat 0 {pwl(waves['nat'])}",
        f"vsel src_sel 0 {pwl(waves['sel'])}",
        f"rrefp src_refp refp_n {SOURCE_OHMS}",
        f"rx0 src_x0 x0 {SOURCE_OHMS}",
        f"rnat src_nat nat {SOURCE_OHMS}",
        f"rsel src_sel sel {SOURCE_OHMS}",
        f"ven loop_en 0 {vdd}",
        "vcalup cal_up 0 0",
        "vcaldn cal_dn 0 0",
        "",
        "xpfd x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd vss pfd",
        "cempty empty 0 5f",
        "",
        "* copies of the pump's input inverters and the routes",
        f"xpump_up_p pump_up up vdd vdd {model_p}",
        f"xpump_up_n pump_up up vss vss {model_n}",
        f"xpump_dn_p pump_dn dn vdd vdd {model_p}",
        f"xpump_dn_n pump_dn dn vss vss {model_n}",
        "cpump_up pump_up 0 5f",
        "cpump_dn pump_dn 0 5f",
        "cwire_up up 0 4f",
        "cwire_dn dn 0 4f",
        "",
        "* sampler on its own supply, flags into the logic's inputs",
        "xdut up dn refp_n late early vdd_dut vss lock_sampler",
        "clate late 0 5f",
        "cearly early 0 5f",
    ]

    # read both flags soon after each compare and before the next
    steps = [f"tran 1p {stop:.5e} 0 {MAX_STEP:.4g}"]
    for index, compare in enumerate(compares):
        for read, delay in (("first", EARLY_READ), ("last", LATE_READ)):
            for flag in ("late", "early"):
                steps.append(f"meas tran {flag}_{read}_{index} find v({flag}) at={compare + delay:.5e}")
    steps.append(f"meas tran supply_avg avg i(vdut) from={compares[0] - COMPARE:.5e} to={compares[-1] + SLOT:.5e}")
    return "\n".join(lines) + "\n" + spice.control("\n".join(steps)) + ".end\n"


def main():
    env = spice.environment()
    print(f"lock: corner {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)
    waves, compares, stop = stimulus(env["vdd"])
    text = spice.run(deck(env, waves, compares, stop), "lock", env["dir"], minutes=10)
    found = spice.figures(text)
    flags = read_flags(found, ERRORS_PS, env["vdd"])
    for error in sorted(flags):
        late_first, late_last, early_first, early_last = flags[error]
        print(f"error {error:+5d} ps: late {late_first}{late_last} early {early_first}{early_last}", flush=True)
    results = figures(flags)
    if "supply_avg" not in found:
        raise MeasurementError("supply_avg was not measured")
    results["power_uw"] = -found["supply_avg"] * env["vdd"] * 1e6
    spice.print_figures(results)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
