#!/usr/bin/env python3
"""Charge pump and bias testbench"""

import sys

from capstrobe import pump, spice

CODES = (8, 16, 31)


def sample_mismatch(env):
    """Worst mismatch of each code from the current decks, which is all that a mismatch sample is judged on."""
    figures = {}
    for code in CODES:
        print(f"code {code}: currents at {', '.join(map(str, pump.WINDOW))} V", file=sys.stderr, flush=True)
        text = spice.run(pump.current_deck(env, code, pump.WINDOW), f"currents_{code}", env["dir"])
        rows = pump.parse_currents(text, pump.WINDOW)
        worst, row = pump.worst(rows, pump.mismatch_pct)
        figures[f"mismatch_pct_{code}"] = worst
        print(f"  worst mismatch {worst:.3f}% at {row['level']} V", file=sys.stderr, flush=True)
    figures["mismatch_pct"] = max(figures[f"mismatch_pct_{code}"] for code in CODES)
    return figures


def main():
    env = spice.environment()
    print(f"pump bench at {env['corner']}, {env['vdd']} V, {env['temp']} C", file=sys.stderr, flush=True)
    if env["seed"]:
        spice.print_figures(sample_mismatch(env))
        return

    # sweep the window at each code
    results = {}
    supply = None
    for code in CODES:
        print(f"code {code}: pump held at {', '.join(map(str, pump.WINDOW))} V", file=sys.stderr, flush=True)
        text = spice.run(pump.level_deck(env, code, pump.WINDOW), f"levels_{code}", env["dir"])
        rows, found = pump.parse_levels(text, pump.WINDOW)
        results[code] = rows
        if code == pump.CODE:
            supply = found
        for row in rows:
            print(f"  {row['level']:.2f} V: up {row['i_up'] * 1e6:.2f} uA, down {row['i_dn'] * 1e6:.2f} uA, "
                  f"net {row['i_net'] * 1e9:.1f} nA, overlap {row['charge'] * 1e15:.3f} fC, "
                  f"dummy {row['dummy_offset'] * 1e3:.1f} mV, lone pulses {row['pulse_up'] * 1e12:.0f} and "
                  f"{row['pulse_dn'] * 1e12:.0f} ps", file=sys.stderr, flush=True)

    # pick the worst of each code
    figures = {}
    for code in CODES:
        worst, row = pump.worst(results[code], pump.mismatch_pct)
        figures[f"mismatch_pct_{code}"] = worst
        print(f"code {code}: worst mismatch {worst:.3f}% at {row['level']} V", file=sys.stderr, flush=True)
    figures["mismatch_pct"] = max(figures[f"mismatch_pct_{code}"] for code in CODES)
    figures["trim_law_pct"] = pump.trim_law_pct(results)
    print(f"I_cp per code within {figures['trim_law_pct']:.2f}% of code {pump.CODE}'s", file=sys.stderr, flush=True)
    figures["dummy_offset_mv"] = max(pump.worst(results[code], lambda row: abs(row["dummy_offset"]))[0]
                                     for code in CODES) * 1e3

    # find the largest overlap charge
    every = [row for code in CODES for row in results[code]]
    figures["pulse_charge_max_fc"] = pump.worst(every, lambda row: abs(row["charge"]))[0] * 1e15
    figures["pulse_charge_max_ps"] = pump.worst(every, pump.overlap_ps)[0]

    # take the unit current and overlap charge at mid-window
    middle = [row for row in results[pump.CODE] if row["level"] == pump.MID]
    if len(middle) != 1:
        raise pump.MeasurementError("mid-window level missing")
    i_cp = (middle[0]["i_up"] + middle[0]["i_dn"]) / 2
    figures["i_cp_ua"] = i_cp * 1e6
    figures["i_unit_ua"] = i_cp / pump.CODE * 1e6
    figures["pulse_charge_fc"] = middle[0]["charge"] * 1e15
    figures["pulse_charge_ps"] = middle[0]["charge"] / i_cp * 1e12

    # read the idle supply power at code 16
    figures["pump_power_mw"] = supply["pump_current"] * env["vdd"] * 1e3
    figures["bias_power_mw"] = supply["bias_current"] * env["vdd"] * 1e3
    figures["power_mw"] = figures["pump_power_mw"] + figures["bias_power_mw"]
    figures["i_ref_ua"] = supply["reference_current"] * 1e6
    figures["vcal_mid_v"] = supply["vcal_mid"]

    # solve the unit current at three temperatures
    print(f"unit current at {', '.join(f'{temp:g}' for temp in pump.TEMPS)} C", file=sys.stderr, flush=True)
    text = spice.run(pump.unit_current_deck(env), "temperature", env["dir"])
    currents = pump.unit_currents(text)
    for name, temp in zip(("cold", "room", "hot"), pump.TEMPS):
        figures[f"i_unit_{name}_ua"] = currents[temp] * 1e6
    figures["i_unit_ratio"] = pump.hot_over_cold(currents)
    print("  " + ", ".join(f"{currents[temp] * 1e6:.3f} uA at {temp:g} C" for temp in pump.TEMPS)
          + f", hot over cold {figures['i_unit_ratio']:.3f}", file=sys.stderr, flush=True)

    # rail the pump node with a long DN and time the recovery
    print("recovery after a long DN that rails the pump node", file=sys.stderr, flush=True)
    text = spice.run(pump.recovery_deck(env), "recovery", env["dir"])
    figures["recovery_ns"] = pump.recovery_ns(text, i_cp)
    print(f"  net current within {pump.RECOVERED_PCT:g}% of I_cp {figures['recovery_ns']:.0f} ns after the node returns",
          file=sys.stderr, flush=True)

    # ramp the supply from zero for start-up
    print("bias start-up on a 10 us supply ramp", file=sys.stderr, flush=True)
    text = spice.run(pump.start_deck(env), "start", env["dir"])
    figures["bias_start"], end = pump.started(text, supply["reference_current"])
    print(f"  reference {end * 1e6:.3f} uA after the ramp, {supply['reference_current'] * 1e6:.3f} uA at DC",
          file=sys.stderr, flush=True)

    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pump.MeasurementError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
