#!/usr/bin/env python3
"""Ring band curves bench."""

import argparse
import sys

import numpy as np

from capstrobe import ring, spice

CONTROLS = (0.45, 0.65, 0.85, 1.05, 1.25)
TARGET = 800e6


def sweep(env):
    """Every band over the control window, judged as a band plan."""
    workdir = env["dir"]
    print(f"ring bench: {len(ring.BANDS)} bands x {len(CONTROLS)} control points, {env['corner']}, "
          f"{env['vdd']} V, {env['temp']} C", flush=True)
    frequency, power = ring.band_curves(env, workdir, ring.BANDS, CONTROLS)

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
    return figures


def point(env, band, control):
    """One band at one control voltage."""
    print(f"ring bench: band {band} at ctrl {control} V, {env['corner']}, {env['vdd']} V, {env['temp']} C",
          flush=True)
    frequency, power = ring.band_curves(env, env["dir"], [band], [control], name="ring_point")
    return {"f_point_mhz": frequency[0, 0] / 1e6, "power_point_mw": power[0, 0] * 1e3}


def main():
    parser = argparse.ArgumentParser(description="Free-running ring frequency over bands and control.")
    parser.add_argument("--point", nargs=2, metavar=("BAND", "CTRL"),
                        help="measure one band at one control voltage instead of the whole plan")
    args = parser.parse_args()
    try:
        env = spice.environment()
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
