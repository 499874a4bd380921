#!/usr/bin/env python3
"""Ring band curves bench."""

import argparse
import os
import sys

import numpy as np

from capstrobe import ring, spice

CONTROLS = (0.45, 0.65, 0.85, 1.05, 1.25)
TARGET = 800e6
TARGETS = np.arange(400e6, 800e6 + 1, 10e6)
RIPPLE_POINTS = [(band, control) for band in (0, 15) for control in (0.45, 0.85, 1.25)]

# Drift runs get a wider period guess, the ring moving about a quarter over the box
DRIFT_SPREAD = 1.6

# Lock-point gain table, run outside CI by make ring_gain
F_REF = 100e6
GAIN_DIVIDES = (4, 8)
GAIN_CURVE = (0.45, 0.55, 0.65, 0.75, 0.95, 1.05, 1.15, 1.25)
GAIN_STEP = 0.04
LOCK_SPREAD = 1.3


def sweep(env):
    """Every band over the control window, judged as a band plan."""
    workdir = env["dir"]
    print(f"ring bench: {len(ring.BANDS)} bands x {len(CONTROLS)} control points, {env['corner']}, "
          f"{env['vdd']} V, {env['temp']} C", flush=True)
    sizing = ring.scout(env, workdir, "ring", settled=True)
    frequency, power = ring.band_curves(env, workdir, ring.BANDS, CONTROLS, sizing=sizing, settled=True)

    # save the curves for plots and the loop bench
    table = np.column_stack([np.repeat(ring.BANDS, len(CONTROLS)), np.tile(CONTROLS, len(ring.BANDS)),
                             frequency.ravel(), power.ravel()])
    header = (f"ring bench, {env['corner']} corner, {env['vdd']} V, {env['temp']} C\n"
              "band, ctrl_v, frequency_hz, ring_power_w")
    np.savetxt(workdir / "band_curves.csv", table, delimiter=",", header=header, fmt="%.6g")
    for band in ring.BANDS:
        print(f"band {band:2d}: " + " ".join(f"{value / 1e6:7.1f}" for value in frequency[band]) + " MHz",
              flush=True)

    # range and overlap at the window ends
    plan = ring.plan_figures(frequency[:, 0], frequency[:, -1])
    print("overlaps (%): " + " ".join(f"{value:.1f}" for value in plan["overlaps"]), flush=True)
    figures = {
        "f_low_mhz": plan["f_low"] / 1e6,
        "f_high_mhz": plan["f_high"] / 1e6,
        "overlap_min_pct": plan["overlap_min_pct"],
        "tuning_min": float(np.min(frequency[:, -1] / frequency[:, 0])),
    }
    for band in ring.BANDS:
        figures[f"f_band{band}_lo_mhz"] = frequency[band, 0] / 1e6
        figures[f"f_band{band}_hi_mhz"] = frequency[band, -1] / 1e6

    # gain and power in the band that holds 800 MHz closest to mid-window
    holds = [band for band in ring.BANDS if frequency[band, 0] <= TARGET <= frequency[band, -1]]
    if not holds:
        raise ValueError("no band holds 800 MHz inside the control window")
    middle = len(CONTROLS) // 2
    band = min(holds, key=lambda code: abs(frequency[code, middle] - TARGET))
    gain = ring.relative_gain(CONTROLS, frequency[band])
    figures["band_800"] = band
    figures["ctrl_800_v"] = float(np.interp(TARGET, frequency[band], CONTROLS))
    figures["power_800_mw"] = float(np.interp(TARGET, frequency[band], power[band])) * 1e3
    figures["gain_800_min_per_v"] = float(gain.min())
    figures["gain_800_max_per_v"] = float(gain.max())

    # gain flatness over every band
    ratios = [ring.gain_ratio(CONTROLS, frequency[code]) for code in ring.BANDS]
    figures["gain_ratio"] = max(ratios)
    figures["gain_ratio_band"] = int(np.argmax(ratios))

    figures |= search(env, sizing)
    figures |= drift(env, frequency, sizing)
    figures |= ripple(env, sizing)
    return figures


def search(env, sizing):
    """Fastest and slowest band where the band search holds ctrl, against the search's targets."""
    control = ring.search_control(env["vdd"])
    fastest, slowest = ring.BANDS[0], ring.BANDS[-1]
    print(f"ring bench: bands {fastest} and {slowest} at vcal_mid, {control} V", flush=True)
    result = ring.point_runs(env, env["dir"], [(fastest, control), (slowest, control)], "ring_search",
                             sizing=sizing, settled=True)
    top, bottom = result["frequency"] / 1e6
    margin = ring.bracket_margin_pct(result["frequency"])
    low, high = np.array(ring.SEARCH_TARGETS) / 1e6
    print(f"band {fastest} {top:.1f} MHz (at least {high * ring.LOAD_ALLOWANCE:.0f}), band {slowest} {bottom:.1f} MHz "
          f"(at most {low / ring.LOAD_ALLOWANCE:.1f}), bracket margin {margin:.1f}%", flush=True)
    return {
        "search_ctrl_v": control,
        "search_fastest_mhz": top,
        "search_slowest_mhz": bottom,
        "search_bracket_margin_pct": margin,
    }


def drift(env, frequency, sizing):
    """Room left in the window for every target after temperature and supply drift."""
    middle = CONTROLS.index(ring.MIDDLE)
    middles = frequency[:, middle]
    used = sorted({ring.nearest_band(middles, target) for target in TARGETS})
    own = (env["temp"], env["vdd"])
    conditions = [(temperature, supply) for temperature in ring.TEMPERATURES for supply in ring.SUPPLIES
                  if (temperature, supply) != own]
    print(f"ring bench: drift of bands {used} at the window ends, at " +
          ", ".join(f"{temperature:g} C {supply} V" for temperature, supply in conditions), flush=True)

    # outermost bands used at every condition
    outer = sorted({used[0], used[-1]})
    drifted = drift_runs(env, sizing, [(row, band, end) for row in range(len(conditions)) for band in outer
                                       for end in (0, 1)], conditions, "ring_drift")

    # The low end binds where the ring is fastest there and the high end where it is slowest.
    # The inner bands run only at the conditions that bind either outer band at that end.
    inner = [band for band in used if band not in outer]
    lows = np.array([[drifted[row, band, 0] for band in outer] for row in range(len(conditions))])
    highs = np.array([[drifted[row, band, 1] for band in outer] for row in range(len(conditions))])
    binding = ring.binding_conditions(lows, highs)
    print("ring bench: inner bands at " + ", ".join(
        f"{conditions[row][0]:g} C {conditions[row][1]} V for the {name} end"
        for rows, name in zip(binding, ("low", "high")) for row in rows), flush=True)
    wanted = [(row, band, end) for end in (0, 1) for row in binding[end] for band in inner]
    if wanted:
        drifted |= drift_runs(env, sizing, wanted, conditions, "ring_drift_inner")
    for row, (temperature, supply) in enumerate(conditions):
        print(f"{temperature:5g} C {supply} V: " + " ".join(
            f"b{band} {drifted.get((row, band, 0), np.nan) / 1e6:.0f}-{drifted.get((row, band, 1), np.nan) / 1e6:.0f}"
            for band in used) + " MHz", flush=True)

    # the bench's own row, then the fastest low end and slowest high end of each band
    lows = np.full((2, len(ring.BANDS)), np.nan)
    highs = np.full_like(lows, np.nan)
    lows[0], highs[0] = frequency[:, 0], frequency[:, -1]
    for band in used:
        lows[1, band] = max(value for (_, code, end), value in drifted.items() if code == band and end == 0)
        highs[1, band] = min(value for (_, code, end), value in drifted.items() if code == band and end == 1)

    margins = ring.drift_margins(TARGETS, middles, lows, highs)
    worst = int(np.argmin(margins))
    ratio = np.array([value / frequency[band, 0 if end == 0 else -1] for (_, band, end), value in drifted.items()])
    return {
        "drift_margin_pct": float(margins[worst]),
        "drift_worst_target_mhz": TARGETS[worst] / 1e6,
        "drift_worst_band": ring.nearest_band(middles, TARGETS[worst]),
        "drift_up_pct": 100 * (float(ratio.max()) - 1),
        "drift_down_pct": 100 * (float(ratio.min()) - 1),
        "drift_points": len(drifted),
    }


def drift_runs(env, sizing, wanted, conditions, name):
    """Frequency of each (condition row, band, window end) in one deck, keyed the same way."""
    points = [(band, ring.WINDOW[end]) for _, band, end in wanted]
    settings = [conditions[row] for row, _, _ in wanted]
    result = ring.point_runs(env, env["dir"], points, name, conditions=settings, spread=DRIFT_SPREAD,
                             sizing=sizing, settled=True)
    return dict(zip(wanted, result["frequency"]))


def ripple(env, sizing):
    """Ring kickback on ctrl with ctrl left on the loop filter's Cc."""
    capacitor = ring.filter_capacitor()
    print(f"ring bench: ctrl ripple on Cc ({capacitor}) at " +
          ", ".join(f"band {band} {control} V" for band, control in RIPPLE_POINTS), flush=True)
    # Hold ctrl for the full START_TIME here, because Cc shares charge with the stage filters
    # once it is released, and a settled start still leaves them a few mV off ctrl at 6 ns.
    result = ring.point_runs(env, env["dir"], RIPPLE_POINTS, "ring_ripple", capacitor=capacitor, sizing=sizing)
    for (band, control), frequency, swing in zip(RIPPLE_POINTS, result["frequency"], result["ripple"]):
        print(f"band {band:2d} at {control} V: {frequency / 1e6:7.1f} MHz, ctrl ripple {swing * 1e3:.2f} mV",
              flush=True)
    worst = int(np.argmax(result["ripple"]))
    return {"ctrl_ripple_mv": float(result["ripple"][worst]) * 1e3,
            "ctrl_ripple_band": RIPPLE_POINTS[worst][0],
            "ctrl_ripple_ctrl_v": RIPPLE_POINTS[worst][1]}


def gain_table(env, temperatures):
    """Relative gain at the lock point of N = 4 and 8 at each temperature, written to ring_gain.csv.

    At each temperature the search's band is the one whose loaded frequency at vcal_mid is
    nearest N times the reference. The lock point is the control where that band, loaded,
    runs at N times the reference, and the gain is the slope of ln f over GAIN_STEP about it.
    The lock point is then placed again on that slope.
    The band picked at 27 C is run at every temperature as well, as a loop that locked at
    27 C keeps its band while the temperature moves.
    """
    workdir, vdd = env["dir"], env["vdd"]
    control = ring.search_control(vdd)
    print(f"ring gain: {env['corner']}, {vdd} V, vcal_mid {control} V, at " +
          ", ".join(f"{value:g} C" for value in temperatures), flush=True)
    sizing = ring.scout(env, workdir, "gain", settled=True)

    # bands at vcal_mid, and the search's pick at each temperature
    middles, picks = {}, {}
    for index, temperature in enumerate(temperatures):
        points = [(band, control) for band in ring.BANDS]
        result = ring.point_runs(env, workdir, points, f"gain_search_{index}", conditions=[(temperature, vdd)] * len(points),
                                 spread=DRIFT_SPREAD, sizing=sizing, settled=True)
        middles[temperature] = result["frequency"]
        for divide in GAIN_DIVIDES:
            picks[temperature, divide] = ring.searched_band(result["frequency"], divide * F_REF)
        print(f"{temperature:5g} C: bands at vcal_mid " + " ".join(f"{value / 1e6:.0f}" for value in result["frequency"]) +
              " MHz, search picks " + ", ".join(f"band {picks[temperature, divide]} at N = {divide}"
                                                for divide in GAIN_DIVIDES), flush=True)
    own = 27.0 if 27.0 in temperatures else temperatures[len(temperatures) // 2]

    rows = []
    for index, temperature in enumerate(temperatures):
        middle = middles[temperature]

        def period(band, point_control, middle=middle):
            return ring.relative_period(band, point_control) / ring.relative_period(band, control) / middle[band]

        # each band's curve over the window
        cases = sorted({(divide, picks[temperature, divide]) for divide in GAIN_DIVIDES} |
                       {(divide, picks[own, divide]) for divide in GAIN_DIVIDES})
        bands = sorted({band for _, band in cases})
        points = [(band, point_control) for band in bands for point_control in GAIN_CURVE]
        curve = ring.point_runs(env, workdir, points, f"gain_curve_{index}", conditions=[(temperature, vdd)] * len(points),
                                spread=DRIFT_SPREAD, sizing=period, settled=True)["frequency"]
        curves = {}
        for band in bands:
            values = dict(zip(GAIN_CURVE, curve[bands.index(band) * len(GAIN_CURVE):][:len(GAIN_CURVE)]))
            values[control] = middle[band]
            curves[band] = (sorted(values), [values[key] for key in sorted(values)])

        # lock points, then ln f a step either side of each
        locks = {}
        for divide, band in cases:
            target = divide * F_REF * ring.LOAD_ALLOWANCE
            try:
                locks[divide, band] = ring.lock_control(*curves[band], target)
            except ValueError as error:
                print(f"{temperature:5g} C N = {divide} band {band}: no lock point in the window, {error}", flush=True)
        points = [(band, round(lock + sign * GAIN_STEP / 2, 4)) for (divide, band), lock in locks.items()
                  for sign in (-1, 1)]
        fine = ring.point_runs(env, workdir, points, f"gain_lock_{index}", conditions=[(temperature, vdd)] * len(points),
                               spread=LOCK_SPREAD, sizing=period, settled=True)["frequency"] if points else []
        for divide, band in cases:
            lock, gain = np.nan, np.nan
            if (divide, band) in locks:
                position = list(locks).index((divide, band))
                low, high = fine[2 * position], fine[2 * position + 1]
                gain = ring.log_gain(low, high, GAIN_STEP)
                target = divide * F_REF * ring.LOAD_ALLOWANCE
                lock = locks[divide, band] + np.log(target / np.sqrt(low * high)) / gain
            searched = band == picks[temperature, divide]
            rows.append((temperature, divide, band, int(searched), int(band == picks[own, divide]), lock, gain))
            print(f"{temperature:5g} C N = {divide} band {band:2d}{' (search)' if searched else ' (27 C band)'}: "
                  f"lock {lock:.3f} V, gain {gain:.3f} /V", flush=True)

    header = (f"ring lock-point gain, {env['corner']} corner, {vdd} V, vcal_mid {control} V, "
              f"load allowance {ring.LOAD_ALLOWANCE}, gain over {GAIN_STEP * 1e3:.0f} mV\n"
              "temp_c, divide, band, searched, band_at_27c, ctrl_v, gain_per_v")
    np.savetxt(workdir / "ring_gain.csv", np.array(rows, dtype=float), delimiter=",", header=header, fmt="%.6g")

    # spread over temperature of the searched band's lock point
    table = np.array(rows, dtype=float)
    for divide in GAIN_DIVIDES:
        for column, name in ((3, "search"), (4, "band_at_27c")):
            chosen = table[(table[:, 1] == divide) & (table[:, column] == 1)]
            gains, locks = chosen[:, 6], chosen[:, 5]
            print(f"N = {divide}, {name}: lock {np.nanmin(locks):.3f} to {np.nanmax(locks):.3f} V, gain "
                  f"{np.nanmin(gains):.3f} to {np.nanmax(gains):.3f} /V, ratio {np.nanmax(gains) / np.nanmin(gains):.2f}",
                  flush=True)
    return 0


def point(env, band, control):
    """One band at one control voltage."""
    print(f"ring bench: band {band} at ctrl {control} V, {env['corner']}, {env['vdd']} V, {env['temp']} C",
          flush=True)
    frequency, power = ring.band_curves(env, env["dir"], [band], [control], name="ring_point", settled=True)
    return {"f_point_mhz": frequency[0, 0] / 1e6, "power_point_mw": power[0, 0] * 1e3}


def main():
    parser = argparse.ArgumentParser(description="Free-running ring frequency over bands and control.")
    parser.add_argument("--point", nargs=2, metavar=("BAND", "CTRL"),
                        help="measure one band at one control voltage instead of the whole plan")
    args = parser.parse_args()
    try:
        env = spice.environment()
        temperatures = os.environ.get("CAPSTROBE_RING_GAIN")
        if temperatures:
            # the gain table prints no rows, so signoff sim reports the ring's rows as missing
            return gain_table(env, tuple(float(value) for value in temperatures.split(",")))
        if args.point:
            figures = point(env, int(args.point[0]), float(args.point[1]))
        else:
            figures = sweep(env)
    except (spice.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
