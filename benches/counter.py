#!/usr/bin/env python3
"""Select counter bench."""

import sys

import numpy as np

from capstrobe import counter, edgemux, ring, spice
from capstrobe.edges import MeasurementError, crossings

# Clock margin over the ring's top rate at the run's own corner, temperature and supply
CLOCK_MARGIN = 1.1
EDGE = 60e-12
STEPS_PER_CYCLE = 60

# n[2:0] settings and the frames each run holds
SETTINGS = (4, 5, 6, 7, 0)
RESET_CYCLES = 2
FRAMES_ON = 3
FRAMES_OFF = 1
FRAMES_AGAIN = 2

# Power at the 800 MHz lock point, N = 8
POWER_HZ = 800e6
POWER_CYCLES = 24

GRAY = ("g0", "g1", "g2", "g3")
OUTPUTS = GRAY + ("arm", "clk_div")
LOAD_N = "sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
LOAD_P = "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
# xck1 of the ring cell
CLOCK_P = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
CLOCK_N = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"


class Timeline:
    """Piecewise-linear sources built cycle by cycle, with clock-like edges."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.time = 0.0
        self.points = {name: [(0.0, 0.0)] for name in ("clock", "rst", "inj", "n0", "n1", "n2")}

    def set(self, name, level):
        """Move a control to level (0 or 1) at the current time."""
        last_time, last = self.points[name][-1]
        value = level * self.vdd
        if value != last:
            if self.time > last_time:
                self.points[name].append((self.time, last))
            self.points[name].append((max(self.time, last_time) + EDGE, value))

    def cycles(self, count, period):
        """count clock cycles, each rising at a quarter period after its start."""
        for _ in range(count):
            rise = self.time + period / 4
            fall = rise + period / 2
            self.points["clock"] += [(rise, 0.0), (rise + EDGE, self.vdd), (fall, self.vdd), (fall + EDGE, 0.0)]
            self.time += period

    def source(self, name):
        return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in self.points[name]) + ")"


def plan(vdd, frequency):
    """Every setting in turn, then the power point; returns the timeline and the segments."""
    line = Timeline(vdd)
    period = 1 / frequency
    segments = []
    for n in SETTINGS:
        size = 8 if n == 0 else n
        begin = line.time

        # hold reset while n changes, then count with injection on, off and on again
        line.set("rst", 0)
        line.set("inj", 1)
        for bit in range(3):
            line.set(f"n{bit}", (n >> bit) & 1)
        line.cycles(RESET_CYCLES, period)
        line.time -= period / 2
        line.set("rst", 1)
        line.time += period / 2
        line.cycles(FRAMES_ON * size + 1, period)
        line.time -= period / 2
        line.set("inj", 0)
        line.time += period / 2
        line.cycles(FRAMES_OFF * size, period)
        line.time -= period / 2
        line.set("inj", 1)
        line.time += period / 2
        line.cycles(FRAMES_AGAIN * size, period)
        segments.append((n, begin, line.time))

    # power at the lock point
    line.set("rst", 0)
    for bit in range(3):
        line.set(f"n{bit}", 0)
    line.cycles(1, 1 / POWER_HZ)
    line.set("rst", 1)
    begin = line.time
    line.cycles(POWER_CYCLES, 1 / POWER_HZ)
    return line, segments, (begin + 8 / POWER_HZ, line.time)


def circuit(env):
    vdd = env["vdd"]
    lines = [
        "* capstrobe select counter bench",
        spice.preamble(env).rstrip(),
        ".options method=trap",
        "",
        "* supplies, counter apart from its loads",
        f"vsupply vdd 0 dc {vdd}",
        f"vloads vdd_load 0 dc {vdd}",
        "",
        "* clock through a driver's resistance and a copy of the ring's clock inverter",
        "* The copy draws from the counter's supply, so the power still counts the driver of its clock spine.",
        "vclock clock_source 0 dc 0",
        "rclock clock_source clk 100",
        f"xclock_p ckn clk vdd vdd {CLOCK_P}",
        f"xclock_n ckn clk 0 0 {CLOCK_N}",
        "",
        "* settings, then controls through a driver's resistance",
        "vn0 n0 0 dc 0",
        "vn1 n1 0 dc 0",
        "vn2 n2 0 dc 0",
        "vrst rst_source 0 dc 0",
        "rrst rst_source rst_n 1k",
        "vinj inj_source 0 dc 0",
        "rinj inj_source inj_en 1k",
        "",
        "xcounter ckn n0 n1 n2 inj_en rst_n arm clk_div g0 g1 g2 g3 vdd 0 select_counter",
        "",
        "* next stages: window set gate on arm, logic inputs on the rest",
    ]
    for node in OUTPUTS:
        lines.append(f"xload_n_{node} load_{node} {node} 0 0 {LOAD_N}")
        lines.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {LOAD_P}")
        lines.append(f"cload_{node} {node} 0 3f")
    return "\n".join(lines) + "\n"


def deck(env, frequency):
    vdd = env["vdd"]
    line, segments, power_span = plan(vdd, frequency)
    text = circuit(env)
    for name, pin in (("clock", "vclock clock_source"), ("rst", "vrst rst_source"), ("inj", "vinj inj_source"),
                      ("n0", "vn0 n0"), ("n1", "vn1 n1"), ("n2", "vn2 n2")):
        text = text.replace(f"{pin} 0 dc 0", f"{pin} 0 {line.source(name)}")
    largest = 1 / (frequency * STEPS_PER_CYCLE)
    body = (f"tran {largest:.4g} {line.time:.6g} 0 {largest:.4g}\n"
            "wrdata counter.txt v(clk) v(rst_n) v(inj_en) " + " ".join(f"v({node})" for node in OUTPUTS)
            + " i(vsupply)")
    return text + spice.control(body) + ".end\n", segments, power_span


def top_rate(env):
    """Free-running ring frequency in band 0 at the control window's top, at the run's own conditions."""
    frequency, _ = ring.band_curves(env, env["dir"], [0], [ring.WINDOW[1]], name="ring_top")
    return float(frequency[0, 0])


def check_run(wave, n, begin, end, frequency, vdd):
    """Errors in one setting's span: wrong or mid-rail outputs, wrong Gray steps, and arm falling late."""
    time = wave["time"]
    period = 1 / frequency
    edges = crossings(time, wave["clk"], vdd / 2, "rising")
    edges = edges[(edges > begin) & (edges + period < end)]
    size = 8 if n == 0 else n
    least = RESET_CYCLES + (FRAMES_ON + FRAMES_OFF + FRAMES_AGAIN) * size
    if edges.size < least:
        raise MeasurementError(f"setting {n}: {edges.size} clock edges, {least} expected")

    # Expected outputs from the control levels at each edge
    reset_n = [edgemux.logic_level(level, vdd) for level in np.interp(edges, time, wave["rst_n"])]
    inject = [edgemux.logic_level(level, vdd) for level in np.interp(edges, time, wave["inj_en"])]
    expected = np.array(edgemux.expected_counter(n, reset_n, inject))
    codes = counter.expected_gray(reset_n)

    # Sample each output just before the next edge
    at = edges + 0.9 * period
    bits = {node: edgemux.sample_bits(time, wave[node], at, vdd) for node in OUTPUTS}
    state = sum(bits[node] << index for index, node in enumerate(GRAY))
    unknown = np.any([bits[node] < 0 for node in GRAY], axis=0)
    errors = {
        "gray": int(np.count_nonzero(unknown | (state != np.array(codes)))),
        "arm": int(np.count_nonzero(bits["arm"] != expected[:, 1])),
        "clk_div": int(np.count_nonzero(bits["clk_div"] != expected[:, 2])),
    }

    # Every Gray bit crossing between two edges, so a glitch or a two-bit step counts
    changes = counter.bit_changes(time, [wave[node] for node in GRAY], edges, vdd)
    errors["gray_step"] = counter.step_errors(codes, changes, reset_n)

    # arm must fall within 0.4 of a period of the window's edge
    arm_falls = crossings(time, wave["arm"], vdd / 2, "falling")
    window_edges = edges[1:][(expected[:-1, 1] == 1) & (expected[1:, 1] == 0)]
    if window_edges.size == 0:
        raise MeasurementError(f"setting {n}: no window edge in the run")
    delays = edgemux.edge_delays(window_edges, arm_falls, period)
    errors["arm_late"] = window_edges.size - delays.size + int(np.count_nonzero(delays > 0.4 * period))
    return errors, delays


def main():
    env = spice.environment()
    vdd = env["vdd"]
    print(f"counter bench: {env['corner']}, {vdd} V, {env['temp']} C", flush=True)

    # measure the ring's top rate, then clock the counter above it
    try:
        top = top_rate(env)
    except (spice.SimulationError, ValueError) as error:
        print(f"counter bench failed: ring top rate: {error}", file=sys.stderr)
        return 1
    frequency = CLOCK_MARGIN * top
    print(f"counter bench: ring top {top / 1e9:.3f} GHz, settings {SETTINGS} clocked at "
          f"{frequency / 1e9:.3f} GHz", flush=True)

    # simulate every setting, then the power point
    text, segments, power_span = deck(env, frequency)
    try:
        spice.run(text, "counter", env["dir"])
        wave = spice.read_wrdata(env["dir"] / "counter.txt", ["clk", "rst_n", "inj_en"] + list(OUTPUTS) + ["supply"])
    except spice.SimulationError as error:
        print(f"counter bench failed: {error}", file=sys.stderr)
        return 1

    # compare every cycle with the expected sequence
    errors, gray_steps, worst_arm = 0, 0, 0.0
    try:
        for n, begin, end in segments:
            found, delays = check_run(wave, n, begin, end, frequency, vdd)

            # a window edge with no arm fall is already an error, and scores a whole period
            latest = float(delays.max()) if delays.size else 1 / frequency
            print(f"setting {n}: errors " + ", ".join(f"{name} {count}" for name, count in found.items())
                  + f"; arm falls {latest * 1e12:.0f} ps after the window edge", flush=True)
            errors += sum(found.values())
            gray_steps += found["gray_step"]
            worst_arm = max(worst_arm, latest)

        # mean supply power over whole cycles at the lock point
        span = (wave["time"] >= power_span[0]) & (wave["time"] <= power_span[1])
        if np.count_nonzero(span) < 2:
            raise MeasurementError("power span holds no samples")
        charge = np.trapezoid(wave["supply"][span], wave["time"][span])
        power_mw = -charge * vdd / (power_span[1] - power_span[0]) * 1e3
    except (MeasurementError, ValueError) as error:
        print(f"counter bench failed: {error}", file=sys.stderr)
        return 1

    spice.print_figures({
        "counter_errors": errors,
        "gray_step_errors": gray_steps,
        "arm_fall_ps": worst_arm * 1e12,
        "ring_top_mhz": top / 1e6,
        "clock_mhz": frequency / 1e6,
        "power_mw": power_mw,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
