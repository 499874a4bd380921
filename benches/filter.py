#!/usr/bin/env python3
"""Loop filter testbench"""

import sys

import numpy as np

from capstrobe import spice
from capstrobe.edges import MeasurementError, crossings, high_intervals, load_wave

PERIOD = 10e-9
FIRST_REF = 5e-9
REF_EDGE = 80e-12
PULSE_EDGE = 50e-12
SOURCE_OHMS = 100
VCAL_OHMS = 20e3  # output resistance of the bias resistor string, an estimate
PUMP_CURRENT = 32e-6  # trim code 8, the least in use, keeps the long pulses inside the rails
DUMP_VOLTS = 0.9
VCAL_MID = 0.85
LEVELS = (0.45, VCAL_MID, 1.25)
MIDDLE = 0.85
HOLD_RELEASE = 22e-9
HOLD_AGAIN = 112e-9
STOP = 312e-9
MAX_STEP = 10e-12
SAMPLE_BEFORE = 0.3e-9
SAMPLE_AFTER = 4e-9
HOLD_TOLERANCE = 2e-3
AC_FREQUENCY = 1e6
KICK_FARADS = 10e-15
KICK_MILLIVOLTS = 45
KICK_CYCLE = 9
CLEAN_CYCLE = 10
KICK_START = 0.3e-9
KICK_END = 5e-9
KICK_SAMPLE = 6.5e-9

QUIET_CYCLES = (2, 3, 4)
STEP_CYCLES = (5, 6)
NORMAL_CYCLES = (2, 3, 4, 5, 6, 9, 10)
COLUMNS = ("ref", "up", "dn", "hold", "drive", "share", "pump", "ctrl")
PROBES = "v(ref) v(up) v(dn) v(hold) v(xfilter.drive) v(xfilter.share) v(pump) v(ctrl)"


def ref_time(cycle):
    return FIRST_REF + cycle * PERIOD


def pulses(level):
    """UP and DN pulses as (start, end) pairs in seconds, for a run preset to level."""
    up, down = [], []

    # Reset overlap after an early and a late reference
    up.append((ref_time(5) + 0.1e-9, ref_time(5) + 0.75e-9))
    down.append((ref_time(5) + 0.6e-9, ref_time(5) + 0.75e-9))
    down.append((ref_time(6) + 0.1e-9, ref_time(6) + 0.75e-9))
    up.append((ref_time(6) + 0.6e-9, ref_time(6) + 0.75e-9))

    # Long pulses into the SHARE window, pushing ctrl toward mid-window
    toward = up if level <= MIDDLE else down
    toward.append((ref_time(7) + 0.1e-9, ref_time(7) + 1.6e-9))
    toward.append((ref_time(8) + 0.1e-9, ref_time(8) + 3.0e-9))
    return sorted(up), sorted(down)


def pwl(intervals, vdd, inverted=False):
    """PWL text for a logic signal asserted during each interval, with real edges."""
    idle, active = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, idle)]
    for start, end in intervals:
        points += [(start - PULSE_EDGE / 2, idle), (start + PULSE_EDGE / 2, active),
                   (end - PULSE_EDGE / 2, active), (end + PULSE_EDGE / 2, idle)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def fixture(vdd):
    """The filter with its neighbours: bench pump, ring control input and routes."""
    return f"""\
xfilter ref up dn loop_en hold empty vcal_mid pump ctrl vdd 0 loop_filter
vdd vdd 0 {vdd:g}
vloop loop_en 0 {vdd:g}
vempty empty_source 0 0
rempty empty_source empty {SOURCE_OHMS}

* bench pump, {PUMP_CURRENT * 1e6:g} uA steered by kit switches
xmn_up_b up_b up 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_up_b up_b up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_up_bb up_bb up_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_up_bb up_bb up_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dn_b dn_b dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_dn_b dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dn_bb dn_bb dn_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_dn_bb dn_bb dn_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
iup vdd up_source {PUMP_CURRENT:g}
idn dn_source 0 {PUMP_CURRENT:g}
vdump dump 0 {DUMP_VOLTS:g}
xmp_up_on pump up_b up_source vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_up_off dump up_bb up_source vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_dn_on pump dn_bb dn_source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_dn_off dump dn_b dn_source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring control input estimate, four starve gates and the mirror, regular-Vt stand-ins
xmn_starve1 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_starve2 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_starve3 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_starve4 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.4 ad=1.57 as=1.57 pd=11.4 ps=11.4
xmn_mirror 0 ctrl 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1.35 ad=0.392 as=0.392 pd=3.28 ps=3.28

* wire load estimate, routes to the pump and the ring
cw_pump_route pump 0 5f
cw_ctrl_route ctrl 0 8f

* ring kickback stand-in, idle unless a deck drives kick
ckick kick ctrl {KICK_FARADS:g}
"""


def kick_volts(cc):
    """Kick source step that puts KICK_MILLIVOLTS on ctrl with SHARE open."""
    return KICK_MILLIVOLTS * 1e-3 * cc / KICK_FARADS


def transient_deck(env, level, data, cc):
    vdd = env["vdd"]
    up, down = pulses(level)
    kick = [(ref_time(KICK_CYCLE) + KICK_START, ref_time(KICK_CYCLE) + KICK_END)]
    hold = [(HOLD_RELEASE, HOLD_AGAIN)]
    body = f"tran 2p {STOP:.4e} 0 {MAX_STEP:.4e}\nwrdata {data} {PROBES}\n"
    return f"""\
* loop filter, ctrl preset to {level:g} V
{spice.preamble(env).rstrip()}
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
{fixture(vdd)}
vref ref_source 0 pulse(0 {vdd:g} {FIRST_REF:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {PERIOD / 2 - REF_EDGE:.4e} {PERIOD:.4e})
rref ref_source ref {SOURCE_OHMS}
vup up_source_v 0 {pwl(up, vdd)}
rup up_source_v up {SOURCE_OHMS}
vdn dn_source_v 0 {pwl(down, vdd)}
rdn dn_source_v dn {SOURCE_OHMS}
vhold hold_source 0 {pwl(hold, vdd, inverted=True)}
rhold hold_source hold {SOURCE_OHMS}
vcal vcal_source 0 {level:g}
rcal vcal_source vcal_mid {VCAL_OHMS:g}
vkick kick 0 {pwl(kick, kick_volts(cc))}
{spice.control(body)}.end
"""


def capacitance_deck(env):
    vdd = env["vdd"]
    body = (f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
            f"let cp = imag(1 / v(pump)) / (2 * pi * {AC_FREQUENCY:g})\n"
            "print cp\n"
            "alter @ipump[acmag] = 0\n"
            "alter @ictrl[acmag] = 1\n"
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
            f"let cc = imag(1 / v(ctrl)) / (2 * pi * {AC_FREQUENCY:g})\n"
            "print cc\n")
    return f"""\
* loop filter node capacitance, SHARE open
{spice.preamble(env).rstrip()}
.options method=trap
{fixture(vdd)}
vref ref 0 0
vup up 0 0
vdn dn 0 0
vhold hold 0 0
vcal vcal_mid 0 {VCAL_MID:g}
vkick kick 0 0
vmiddle middle 0 {MIDDLE:g}
rpump_bias pump middle 1g
rctrl_bias ctrl middle 1g
ipump 0 pump dc 0 ac 1
ictrl 0 ctrl dc 0 ac 0
{spice.control(body)}.end
"""


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"sample at {at:.4e} s lies outside the record")
    return float(np.interp(at, time, value))


def cycle_of(at):
    return int(np.floor((at - FIRST_REF) / PERIOD))


def windows_by_cycle(time, value, vdd):
    """High intervals of a logic wave at half supply, keyed by reference cycle."""
    starts, ends = high_intervals(time, value, vdd / 2)
    windows = {}
    for start, end in zip(starts, ends):
        cycle = cycle_of(start)
        if cycle in windows:
            raise MeasurementError(f"cycle {cycle} holds two pulses")
        windows[cycle] = (start, end)
    return windows


def timing(wave, windows, vdd, cycles):
    """Delays from the reference edge and widths of SHARE, in seconds, for the given cycles."""
    rises = crossings(wave["time"], wave["ref"], vdd / 2, "rising")
    delays, widths = [], []
    for cycle in cycles:
        if cycle not in windows:
            raise MeasurementError(f"no SHARE in cycle {cycle}")
        start, end = windows[cycle]
        before = rises[(rises <= start) & (rises > start - PERIOD)]
        if before.size != 1:
            raise MeasurementError(f"cycle {cycle}: no reference edge before SHARE")
        delays.append(start - before[0])
        widths.append(end - start)
    return np.array(delays), np.array(widths)


def gaps(time, up, down, windows, vdd):
    """SHARE start minus the last fall of the pulses that rose before it in its cycle, in seconds."""
    pulses_seen = []
    for name, wave in (("up", up), ("dn", down)):
        starts, ends = high_intervals(time, wave, vdd / 2)
        if wave[-1] >= vdd / 2:
            raise MeasurementError(f"{name} is still high at the end of the record")
        pulses_seen += list(zip(starts, ends))
    found = []
    for cycle, (start, _) in sorted(windows.items()):
        cycle_start = FIRST_REF + cycle * PERIOD
        falls = [end for rise, end in pulses_seen if cycle_start <= rise < start]
        if falls:
            found.append(start - max(falls))
    if not found:
        raise MeasurementError("no SHARE follows an UP or DN pulse")
    return np.array(found)


def last_crossing(time, value, level, direction, at):
    """The last crossing of level in the given direction within a nanosecond before at."""
    found = crossings(time, value, level, direction)
    found = found[(found <= at) & (found > at - 1e-9)]
    if found.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level:.3g} V before {at:.4e} s")
    return float(found[-1])


def injected_charges(wave, drives, cycles, cp, cc):
    """Charge left on ctrl by each SHARE beyond its even share of Cp and Cc, in coulombs."""
    charges = []
    for cycle in cycles:
        if cycle not in drives:
            raise MeasurementError(f"no SHARE drive in cycle {cycle}")
        start, end = drives[cycle]
        time = wave["time"]
        pump = value_at(time, wave["pump"], start - SAMPLE_BEFORE)
        ctrl = value_at(time, wave["ctrl"], start - SAMPLE_BEFORE)
        even = (cp * pump + cc * ctrl) / (cp + cc)
        charges.append(cc * (value_at(time, wave["ctrl"], end + SAMPLE_AFTER) - even))
    return np.array(charges)


def share_errors(wave, drives, cycles, vdd):
    """Pump-ctrl difference left as SHARE starts to open, as a share of the difference before it closed."""
    errors = []
    for cycle in cycles:
        if cycle not in drives:
            raise MeasurementError(f"no SHARE drive in cycle {cycle}")
        start, end = drives[cycle]
        time = wave["time"]
        difference = wave["pump"] - wave["ctrl"]
        before = value_at(time, difference, start - SAMPLE_BEFORE)
        opening = last_crossing(time, wave["drive"], 0.9 * vdd, "falling", end)
        after = value_at(time, difference, opening)
        if abs(before) < 10e-3:
            raise MeasurementError(f"cycle {cycle}: pump step {before * 1e3:.2f} mV is too small to judge")
        errors.append(abs(after / before))
    return np.array(errors)


def held(wave, level, at):
    """1 when ctrl sits at vcal_mid and pump at ctrl at the given time, else 0."""
    ctrl = value_at(wave["time"], wave["ctrl"], at)
    pump = value_at(wave["time"], wave["pump"], at)
    return int(abs(ctrl - level) <= HOLD_TOLERANCE and abs(pump - ctrl) <= HOLD_TOLERANCE)


def kick_effect(wave, cycle, clean_cycle):
    """Pump-ctrl difference that a kick across SHARE leaves beyond a clean SHARE's, and the kick, in volts."""
    time = wave["time"]
    start = ref_time(cycle) + KICK_START
    spike = value_at(time, wave["ctrl"], start + 0.2e-9) - value_at(time, wave["ctrl"], start - 0.1e-9)
    difference = wave["pump"] - wave["ctrl"]
    kicked = value_at(time, difference, ref_time(cycle) + KICK_SAMPLE)
    clean = value_at(time, difference, ref_time(clean_cycle) + KICK_SAMPLE)
    return kicked - clean, spike


def kick_summary(errors, spikes):
    """Worst Cp error left by the ctrl kick and the smallest kick applied, in millivolts."""
    if len(errors) == 0 or len(errors) != len(spikes):
        raise MeasurementError("kick errors and kicks do not pair up")
    return {
        "kick_cp_error_mv": float(np.max(np.abs(errors))) * 1e3,
        "kick_mv": float(np.min(spikes)) * 1e3,
    }


def capacitances(text):
    found = spice.figures(text)
    for name in ("cp", "cc"):
        if name not in found or not found[name] > 0:
            raise MeasurementError(f"capacitance {name} was not measured")
    return found["cp"], found["cc"]


def summary(delays, widths, gap_list, charges, errors, holds, cp, cc):
    """The bench figures from every measured cycle, each taking its worst case."""
    for name, values in (("delays", delays), ("widths", widths), ("gaps", gap_list),
                         ("charges", charges), ("errors", errors), ("hold checks", holds)):
        if len(values) == 0:
            raise MeasurementError(f"no {name} measured")
    return {
        "share_delay_ns": float(np.mean(delays)) * 1e9,
        "share_width_ns": float(np.min(widths)) * 1e9,
        "share_gap_ps": float(np.min(gap_list)) * 1e12,
        "injected_fc": float(np.max(np.abs(charges))) * 1e15,
        "share_error_pct": float(np.max(errors)) * 100,
        "hold_ok": int(min(holds)),
        "cp_ff": cp * 1e15,
        "cc_ff": cc * 1e15,
    }


def main():
    env = spice.environment()
    vdd = env["vdd"]
    workdir = env["dir"]

    # Measure the node capacitances with SHARE open
    print(f"filter: node capacitance at {env['corner']}", file=sys.stderr, flush=True)
    cp, cc = capacitances(spice.run(capacitance_deck(env), "filter_capacitance", workdir))

    delays, widths, gap_list, charges, errors, holds, kick_errors, kicks = [], [], [], [], [], [], [], []
    for index, level in enumerate(LEVELS):
        print(f"filter: transient with ctrl preset to {level:g} V", file=sys.stderr, flush=True)
        data = workdir / f"filter_{index}.dat"
        spice.run(transient_deck(env, level, data.name, cc), f"filter_{index}", workdir)
        wave = load_wave(data, COLUMNS)

        # Judge this run
        windows = windows_by_cycle(wave["time"], wave["share"], vdd)
        drives = windows_by_cycle(wave["time"], wave["drive"], vdd)
        delay, width = timing(wave, windows, vdd, NORMAL_CYCLES)
        delays += list(delay)
        widths += list(width)
        gap_list += list(gaps(wave["time"], wave["up"], wave["dn"], windows, vdd))
        charges += list(injected_charges(wave, drives, QUIET_CYCLES, cp, cc))
        errors += list(share_errors(wave, drives, STEP_CYCLES, vdd))

        # Compare the kicked SHARE with a clean one
        kick_error, kick = kick_effect(wave, KICK_CYCLE, CLEAN_CYCLE)
        kick_errors.append(kick_error)
        kicks.append(kick)

        # Judge hold at the window middle only, because the other runs use vcal_mid just to preset ctrl
        if level == VCAL_MID:
            holds.append(held(wave, level, STOP - 2e-9))

    figures = summary(delays, widths, gap_list, charges, errors, holds, cp, cc)
    figures.update(kick_summary(kick_errors, kicks))
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"filter: {error}", file=sys.stderr)
        sys.exit(1)
