#!/usr/bin/env python3
"""Clock buffer testbench"""

import sys

import numpy as np

from capstrobe import edges, measure, ring, spice
from capstrobe.edges import MeasurementError

TARGETS_MHZ = (400.0, 800.0)
LOAD_PF = 0.3

# operating point search
SEARCH_CYCLES = 3
SEARCH_RETRIES = 2
SEARCH_STEP_PS = 20.0
STEPS_PER_CYCLE = 50
STOP_MARGIN = 1.3
CTRL_STOP_MARGIN = 1.1
STEP_MARGIN = 1.5
CTRL_STEPS = 6
CTRL_TOLERANCE = 0.005
GAIN_GUESS = 1.3

# Band 0's run is sized for a ring faster than the highest target, and band 8's for one
# three times slower than band 0 (2.8 at ff, 2.9 at tt and 3.0 at ss in this bench), so
# that neither run is repeated for a coarse step or too few cycles
FASTEST_GUESS = 1.25
SLOWER_RATIO = 3.0

# A neighbour band is run only when the line through bands 0 and 8 leaves it within this
# share of the band step of being nearer the target than the band already run
NEIGHBOUR_DOUBT = 0.3

# final run, its length set by the frequency that the search measured
# The output duty settles within 0.01% by the sixth cycle and then moves less than 0.01%
# in 25 cycles (tt, seed 1), so four measured cycles are enough.
SETTLE_CYCLES = 6
MEASURE_CYCLES = 4
FINAL_STEP_PS = 10.0
FINAL_MARGIN = 1.05

# The ring's other next stages (select counter clock on ckn, PFD on x4) and its
# routes are stood in for by the same loads as in the ring bench, so the band
# and control found here match the ring's own band curves
NEXT_STAGE_NODES = ("x4",)
NEXT_STAGE_LOAD = ("sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                   "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
NEXT_STAGE_WIRE_FF = 5.0


def deck(env, band, ctrl, stop_ns, step_ps, probes, data_file):
    """Ring free-running at one band and control voltage, clock buffer on x2."""
    vdd = env["vdd"]

    # Round the stop time up to a whole 0.1 ns, because a stop that falls just
    # past a time point has made ngspice end on a "timestep too small" error
    stop_ns = np.ceil(stop_ns * 10) / 10
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd * level}" for bit, level in enumerate(ring.bits(band)))
    loads = []
    for node in NEXT_STAGE_NODES:
        loads.append(f"xload_n_{node} load_{node} {node} 0 0 {NEXT_STAGE_LOAD[0]}")
        loads.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {NEXT_STAGE_LOAD[1]}")
        loads.append(f"cload_{node} load_{node} 0 {NEXT_STAGE_WIRE_FF}f")
    loads.append(f"cload_ckn ckn 0 {NEXT_STAGE_WIRE_FF}f")
    loads += ring.routes()
    loads = "\n".join(loads)
    return f"""* capstrobe clock buffer on the free-running ring
{spice.preamble(env)}
.options method=trap

* separate supplies so the buffer's own power can be read
vring vdd_ring 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vload vdd_load 0 {vdd}

* ring free-running, arm, ref and close held low and win_rst high through a driver's resistance
vref ref_source 0 0
rref ref_source ref 100
varm arm_source 0 0
rarm arm_source arm 100
vwin_rst win_rst_source 0 {vdd}
rwin_rst win_rst_source win_rst 1k
vclose close_source 0 0
rclose close_source close 1k
{bits}

* control through the filter capacitor
vctrl ctrl_source 0 {ctrl:.6f}
rctrl ctrl_source ctrl 10
cctrl ctrl 0 0.6p

xring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd_ring 0 ring
xbuffer x2 out vdd_buffer 0 clock_buffer

* clock tree, the ring's other next stages and its routes
ctree out 0 {LOAD_PF}p
{loads}

* kick the ring off its metastable point
* The window latch may power up set and stall the ring, so win_rst holds it clear.
.ic v(x1)=0

{spice.control(f'''
save {" ".join(probes)}
tran {step_ps / 4:.4g}p {stop_ns:.6g}n 0 {step_ps:.4g}p
wrdata {data_file} {" ".join(probes)}
''')}
.end
"""


def clearly_farther(here, step, per_code, target):
    """True when the line through bands 0 and 8 puts the band step codes away clearly further from the target."""
    period = 1 / here + step * per_code
    if period <= 0:
        return False
    predicted = 1 / period
    return abs(predicted - target) - abs(here - target) > NEIGHBOUR_DOUBT * abs(predicted - here)


class Bench:
    def __init__(self, env):
        self.env = env
        self.runs = 0
        self.found = {}

    def frequency_mhz(self, band, ctrl, guess_mhz, margin=STOP_MARGIN):
        """Ring frequency at x2 from a short run sized by a guess.

        The run is lengthened while it shows too few cycles, and its step is
        made finer when the ring is faster than the step allows.
        """
        if (band, ctrl) in self.found:
            return self.found[band, ctrl]
        level = self.env["vdd"] / 2
        period_ns = 1e3 / guess_mhz
        for _ in range(SEARCH_RETRIES + 1):
            step_ps = min(SEARCH_STEP_PS, 1e3 * period_ns / (STEPS_PER_CYCLE * STEP_MARGIN))
            stop_ns = (SEARCH_CYCLES + 2) * period_ns * margin
            self.runs += 1
            name = f"search{self.runs:02d}"
            text = deck(self.env, band, ctrl, stop_ns, step_ps, ["v(x2)"], f"{name}.dat")
            spice.run(text, name, self.env["dir"])
            wave = edges.load_wave(self.env["dir"] / f"{name}.dat", ["x2"])

            # skip the first cycle, which still carries the start-up
            rises = edges.crossings(wave["time"], wave["x2"], level, "rising")[1:]
            if rises.size < SEARCH_CYCLES + 1:
                period_ns *= 2
                continue
            period_ns = 1e9 * float(np.mean(np.diff(rises[-SEARCH_CYCLES - 1:])))
            if 1e3 * period_ns < STEPS_PER_CYCLE * step_ps:
                continue
            frequency = 1e3 / period_ns
            print(f"search: band {band} ctrl {ctrl:.4f} V gives {frequency:.1f} MHz", flush=True)
            self.found[band, ctrl] = frequency
            return frequency
        raise MeasurementError(f"ring at band {band} and ctrl {ctrl:.3f} V gave no clean "
                               f"{SEARCH_CYCLES} cycles in {SEARCH_RETRIES + 1} runs")

    def operating_point(self, target):
        """Band and control voltage that give the target frequency.

        The band is the one nearest the target with ctrl at mid-window, as
        the band search picks it. Period is close to linear in the band code,
        so two runs predict the band and its neighbours confirm it.
        """
        low_end, high_end = ring.WINDOW
        middle = (low_end + high_end) / 2

        # predict the band from band 0 and band 8 at mid-window
        fastest = self.frequency_mhz(0, middle, FASTEST_GUESS * max(TARGETS_MHZ))
        per_code = None
        if fastest <= target:
            band = 0
        else:
            slower = self.frequency_mhz(8, middle, fastest / SLOWER_RATIO)
            per_code = (1 / slower - 1 / fastest) / 8
            if per_code <= 0:
                raise MeasurementError(f"band 8 runs at {slower:.1f} MHz, not slower than band 0")
            code = (1 / target - 1 / fastest) / per_code
            band = int(min(max(np.rint(code), 0), len(ring.BANDS) - 1))

        # step towards the target while the next band is nearer
        here = self.frequency_mhz(band, middle, target)
        while True:
            other = band + (1 if here > target else -1)
            if other not in ring.BANDS:
                break
            known = (other, middle) in self.found
            if per_code is not None and not known and clearly_farther(here, other - band, per_code, target):
                break
            there = self.frequency_mhz(other, middle, target)
            if abs(there - target) >= abs(here - target):
                break
            band, here = other, there

        # Solve for ctrl by secant steps from mid-window, the first from a typical ring gain,
        # so that no run goes to the window end unless the target lies near it.
        if abs(here - target) <= CTRL_TOLERANCE * target:
            return band, middle, here
        points = [(middle, here)]
        ctrl = middle + (target / here - 1) / GAIN_GUESS
        for _ in range(CTRL_STEPS):
            ctrl = round(min(max(ctrl, low_end), high_end), 4)
            frequency = self.frequency_mhz(band, ctrl, target, CTRL_STOP_MARGIN)
            points.append((ctrl, frequency))
            if abs(frequency - target) <= CTRL_TOLERANCE * target:
                break
            if ctrl == high_end and frequency < target:
                print(f"search: band {band} stays below {target:.0f} MHz over the whole window", flush=True)
                return band, ctrl, frequency
            if ctrl == low_end and frequency > target:
                print(f"search: band {band} runs above {target:.0f} MHz over the whole window", flush=True)
                return band, ctrl, frequency
            (previous_ctrl, previous), (latest_ctrl, latest) = points[-2], points[-1]
            if latest == previous:
                break
            ctrl = latest_ctrl + (target - latest) * (latest_ctrl - previous_ctrl) / (latest - previous)
        return (band,) + min(points, key=lambda point: abs(point[1] - target))

    def measure(self, band, ctrl, frequency, name):
        """Duty, edges and power at the load over whole cycles after settling."""
        vdd = self.env["vdd"]
        stop_ns = FINAL_MARGIN * (SETTLE_CYCLES + MEASURE_CYCLES + 2) * 1e3 / frequency
        text = deck(self.env, band, ctrl, stop_ns, FINAL_STEP_PS, ["v(out)", "v(x2)", "i(vbuffer)"], f"{name}.dat")
        spice.run(text, name, self.env["dir"])
        wave = edges.load_wave(self.env["dir"] / f"{name}.dat", ["out", "x2", "current"])
        time = wave["time"]

        start, stop, cycles = edges.whole_cycles(time, wave["out"], vdd / 2, SETTLE_CYCLES, MEASURE_CYCLES)
        rise, fall = edges.transition_ps(time, wave["out"], 0.0, vdd, start, stop)
        return {
            "duty_pct": edges.settled_duty_pct(time, wave["out"], vdd / 2, SETTLE_CYCLES, MEASURE_CYCLES),
            "ring_duty_pct": edges.settled_duty_pct(time, wave["x2"], vdd / 2, SETTLE_CYCLES, MEASURE_CYCLES),
            "out_rise_ps": rise,
            "out_fall_ps": fall,
            "power_mw": 1e3 * measure.mean_power(time, -wave["current"], vdd, start, stop),
            "freq_mhz": 1e-6 * cycles / (stop - start),
            "band": band,
            "ctrl_v": ctrl,
        }


def main():
    env = spice.environment()
    print(f"buffer: corner {env['corner']}, {env['vdd']} V, {env['temp']} C, seed {env['seed'] or 'none'}",
          flush=True)
    bench = Bench(env)
    results = {}
    for target in TARGETS_MHZ:
        band, ctrl, frequency = bench.operating_point(target)
        print(f"buffer: {target:.0f} MHz in band {band}, ctrl {ctrl:.4f} V after {bench.runs} search runs",
              flush=True)
        results[target] = bench.measure(band, ctrl, frequency, f"final{target:.0f}")

    # duty_pct once for each frequency, so that each value is judged
    for figures in results.values():
        spice.print_figures({"duty_pct": figures["duty_pct"]})
    for target, figures in results.items():
        spice.print_figures({f"{name}_{target:.0f}": value for name, value in figures.items()})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"buffer: {error}", file=sys.stderr)
        sys.exit(1)
