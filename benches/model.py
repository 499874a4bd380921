#!/usr/bin/env python3
"""Edge model bench."""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from capstrobe import cosim, fit, model, ring, spice
from capstrobe.edges import MeasurementError
from capstrobe.fit import FitError
from capstrobe.model import BANDS, CODES, CONTROLS, Mdll, ModelError, Params, Reference
from capstrobe.ring import oscillation
from capstrobe.spice import SimulationError

F_REF = 100e6
DIVIDES = (4, 5, 6, 7, 8)
LOCK_LIMIT = 40e-6

# free-running ring runs: settling before each point, cycles measured, steps a cycle
# A band change settles within one cycle, but a ctrl change takes some ten cycles through
# the stage filters, so a segment after a ctrl change or the start waits half a span longer.
BAND_SETTLE = 1.0
CTRL_SETTLE = 8e-9
START_SETTLE = 12e-9
SLOW_SETTLE = 1.5
MEASURED_CYCLES = 3
STEPS_PER_CYCLE = 50

# scout runs: band 0 at mid-window, then the last band sized from it
SCOUT_SPAN = (0.5e-9, 2.5e-9)
SCOUT_GROWTH = 0.2
# span of a point about its guess, widening away from mid-window
SPREAD = 1.2
SPREAD_SLOPE = 0.8

# window run: free-running time before the closure, and injected frames after it
FREE_RUN = 16e-9
FRAMES = 3
# The run's ctrl assumes the loop's loads slow the ring by LOAD_GUESS; the reference then
# comes WAIT after the ring's compare edge, inside the release delay for a guess 1.5% off.
LOAD_GUESS = 1.05
WAIT = 0.35e-9
# The close timeout reads 7.1 to 11.6 ns, so sel stays high for at least this long after
# close rises again, and the run ends once sel has fallen.
TIMEOUT_LEAST = 5e-9

# phase step of the bandwidth runs, the loop bench's step, well clear of the compare offsets
STEP = 200e-12
STEP_CYCLE = 30
AFTER_STEP = 40

# pump cycles: (trim, compare error, kind), kind "compare" or a calibration pulse
PUMP_ERRORS = (300e-12, -300e-12, 150e-12, -150e-12, 0.0)
SAMPLER_ERRORS = (10e-12, -10e-12, 25e-12, -25e-12, 45e-12, -45e-12, 65e-12, -65e-12, 90e-12, -90e-12)
# A single compare under 20 ps moves ctrl by less than the cycle-to-cycle scatter of the
# steps (about 0.3 mV at code 16 at tt), so the 10 ps cycles set the sampler's threshold
# only; in the table they put a false kink at zero error that the loop settled on.
TABLE_LEAST = 20e-12
# compare error of each trim bit's pair, about 30 mV of ctrl at the nominal unit current
BIT_ERRORS = {1: 2e-9, 2: 2e-9, 4: 1.2e-9, 8: 0.6e-9}
# The operating point already holds the pump's 4 pF dummy within about 1 mV of the pump node,
# and the replica loop's vbn settles within three cycles at tt.
WARM_CYCLES = 4
# After a change of trim code the leg gates' charge on the bias line settles within about
# three reference cycles; a calibration pulse right after a code change gave half its charge.
SETTLE_CYCLES = 3
# After a calibration pulse and its SHARE the replica loop holds the down current low for
# about 10 ns at tt; the pump bench's recovery row reads up to 46 ns at ss.
RECOVERY_CYCLES = 5
PUMP_STEP = 50e-12

LOADS = ("sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
         "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")


def log(message):
    print(f"[model] {message}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pwl(points):
    return "pwl(" + " ".join(f"{when:.6e} {value:g}" for when, value in points) + ")"


def step_wave(changes, vdd, edge=50e-12):
    """PWL points of a logic level that starts low and takes each (time, level) in turn."""
    points = [(0.0, 0.0)]
    level = 0
    for when, value in changes:
        if value != level:
            points += [(when, level * vdd), (when + edge, value * vdd)]
            level = value
    return points


# ring runs


def ring_deck(env, name):
    """Ring and select counter loaded by the detector and the clock buffer with its tree.

    Every logic input is a source set per run; ctrl is a stiff source on Cc.
    """
    vdd = env["vdd"]
    lines = [f"* capstrobe model bench, ring and counter ({name})", spice.preamble(env).rstrip(),
             ".options method=trap", "", "vsupply vdd 0 dc {vdd}", "vloads vdd_load 0 dc {vdd}", "",
             "* logic inputs through a driver's resistance"]
    for pin in ("ref", "win_rst", "close", "rst_n", "inj_en", "n0", "n1", "n2", "band0", "band1", "band2",
                "band3"):
        lines.append(f"v{pin} {pin}_source 0 dc 0")
        lines.append(f"r{pin} {pin}_source {pin} 100")
    lines += [
        "",
        "* control from a stiff source onto the filter's Cc",
        "vctrl ctrl_source 0 dc 0.85",
        "rctrl ctrl_source ctrl 10",
        "cctrl ctrl 0 0.6p",
        "",
        "xring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd 0 ring",
        "xcounter ckn n0 n1 n2 inj_en rst_n arm clk_div g0 g1 g2 g3 vdd 0 select_counter",
        "",
        "* next stages: the detector, held off, and the clock buffer with its tree",
        "xpfd x0 nat refp_n sel 0 0 0 up dn empty vdd 0 pfd",
        "xbuffer x2 clk vdd_load 0 clock_buffer",
        "cclk clk 0 0.3p",
        "",
        "* routes between blocks",
        *ring.routes(),
        "",
    ]
    for node in ("up", "dn"):
        lines.append(f"xload_n_{node} load_{node} {node} 0 0 {LOADS[0]}")
        lines.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {LOADS[1]}")
        lines.append(f"cload_{node} load_{node} 0 5f")
    return "\n".join(lines) + "\n"


def data_name(name, index):
    return f"{name}_{index:03d}.txt"


def run_deck(text, name, work, count, minutes=20):
    """Run a deck after clearing its data files, so no earlier run's data is read."""
    for index in range(count):
        (work / data_name(name, index)).unlink(missing_ok=True)
    _, cpu = spice.run_timed(text, name, work, minutes)
    log(f"{name}: {cpu:.1f} s of ngspice CPU")


def free_deck(env, name):
    """Ring with its latch cleared and the counter, buffer and detector inputs as its loads."""
    vdd = env["vdd"]
    lines = [f"* capstrobe model bench, free-running ring ({name})", spice.preamble(env).rstrip(),
             ".options method=trap", "", "vsupply vdd 0 dc {vdd}", "vloads vdd_load 0 dc {vdd}", "",
             "vref ref 0 dc 0", "varm arm 0 dc 0", "vwin_rst win_rst 0 dc {vdd}", "vclose close 0 dc 0", "",
             "* next stages: counter clock on ckn, buffer on x2, detector and mux on x4", "cload_ckn ckn 0 5f"]
    for node in ("x2", "x4"):
        lines.append(f"xload_n_{node} load_{node} {node} 0 0 {LOADS[0]}")
        lines.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {LOADS[1]}")
        lines.append(f"cload_{node} load_{node} 0 5f")
    lines += ["", "* routes between blocks", *ring.routes()]
    lines += ["", "xring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd 0 ring"]
    return "\n".join(lines) + "\n"


def segments(points):
    """Run order of (band, ctrl, (shortest, longest)) points, and each one's (start, settled, end)."""
    group = sorted(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    bounds = []
    start = 0.0
    previous = None
    for index in group:
        _, control, (_, longest) = points[index]
        wait = BAND_SETTLE * longest
        if previous is None:
            wait = START_SETTLE + SLOW_SETTLE * longest
        elif control != previous:
            wait = CTRL_SETTLE + SLOW_SETTLE * longest
        bounds.append((start, start + wait, start + wait + longest * (MEASURED_CYCLES + 1)))
        start = bounds[-1][2]
        previous = control
    return group, bounds


def point_span(sizing, known, band, control):
    """Period span of a ring point, about a guess from the known mid-window period or the scouts.

    The ring tunes further with ctrl than the nominal curves, so spans widen away from mid-window.
    """
    middle = CONTROLS[len(CONTROLS) // 2]
    nominal = Params.nominal()
    base, growth = sizing
    centre = known.get((band, middle), base * (1 + growth * band))
    guess = centre * nominal.period(band, control) / nominal.period(band, middle)
    spread = SPREAD * (1 + SPREAD_SLOPE * abs(control - middle))
    return guess / spread, guess * spread


def free_run_points(env, work, points, name, temperature=None, retry=False):
    """Free-running period of each (band, ctrl, (shortest, longest)) point, from x4.

    The points run in one transient, one segment each, in order of ctrl and then band.
    The ring's mirror follows ctrl slowly, so a segment that changes ctrl first waits
    CTRL_SETTLE, and the first waits START_SETTLE after the all-zero start, each then
    SLOW_SETTLE of its longest periods; a segment that changes only the band waits
    BAND_SETTLE of them. Each measures MEASURED_CYCLES cycles or more.
    """
    vdd = env["vdd"]
    group, bounds = segments(points)
    start = bounds[-1][2]
    first = points[group[0]]
    ctrl = [(0.0, first[1])]
    bits = {bit: [(0.0, spice.bits(first[0], 4)[bit] * vdd)] for bit in range(4)}
    for index, (begin, _, _) in zip(group[1:], bounds[1:]):
        band, control, _ = points[index]
        ctrl += [(begin, ctrl[-1][1]), (begin + 20e-12, control)]
        for bit, level in enumerate(spice.bits(band, 4)):
            bits[bit] += [(begin, bits[bit][-1][1]), (begin + 20e-12, level * vdd)]
    largest = min(shortest for _, _, (shortest, _) in points) / (1.1 * STEPS_PER_CYCLE)
    lines = [free_deck(env, name).rstrip(), f"vctrl ctrl_source 0 {pwl(ctrl)}", "rctrl ctrl_source ctrl 10",
             "cctrl ctrl 0 0.6p"]
    lines += [f"vband{bit} band{bit} 0 {pwl(wave)}" for bit, wave in bits.items()]
    body = []
    if temperature is not None:
        body.append(f"option temp={temperature:g}")
    # Start from all nodes at 0 V, as the ring bench does, not from the ring's metastable operating point
    body += [f"tran {largest:.4g} {start:.5g} 0 {largest:.4g} uic", f"wrdata {data_name(name, 0)} v(x4)"]
    run_deck("\n".join(lines) + "\n" + spice.control("\n".join(body)) + ".end\n", name, work, 1)
    data = spice.read_wrdata(work / data_name(name, 0), ["x4"])

    periods = [None] * len(points)
    misses = []
    for index, (_, settled, end) in zip(group, bounds):
        band, control, (shortest, longest) = points[index]
        inside = (data["time"] >= settled) & (data["time"] <= end)
        try:
            period, _ = oscillation(data["time"][inside], data["x4"][inside], vdd, 0, MEASURED_CYCLES)
        except (SimulationError, MeasurementError):
            period = None
        if period is None or not shortest / 1.1 < period < longest:
            misses.append(index)
        else:
            periods[index] = period

    # run a point whose guess was off again over a span twice as wide each way
    if misses and not retry:
        log(f"{name}: {len(misses)} points outside their sized spans, run again over wider spans")
        wider = [(points[index][0], points[index][1], (points[index][2][0] / 2, points[index][2][1] * 2))
                 for index in misses]
        for index, period in zip(misses, free_run_points(env, work, wider, f"{name}_wide", temperature, True)):
            periods[index] = period
    elif misses:
        band, control, _ = points[misses[0]]
        raise MeasurementError(f"{name}: band {band} at {control:.2f} V gave no period inside its span")
    return periods


def scout_runs(env, work, tag, temperature=None):
    """Mid-window periods of band 0 and the last band, and the growth of the period per band code."""
    middle = CONTROLS[len(CONTROLS) // 2]
    first, = free_run_points(env, work, [(0, middle, SCOUT_SPAN)], f"{tag}_scout", temperature)
    guess = first * (1 + SCOUT_GROWTH * (BANDS - 1))
    last, = free_run_points(env, work, [(BANDS - 1, middle, (guess / 2, guess * 2))], f"{tag}_scout_band",
                            temperature)
    return {(0, middle): first, (BANDS - 1, middle): last}, (last / first - 1) / (BANDS - 1)


def band_table(env, work, bands_fine, temperature=None, tag="ring", middle_bands=range(BANDS), sizing=None,
               known=None):
    """Ring periods, every band of middle_bands at mid-window and bands_fine at every control point,
    and the sizing of this corner's runs.

    Unless sizing is given, scouts on the first and last band at mid-window size the runs,
    the period growing linearly with the band code between them. Points in known are not
    run again.
    """
    middle = CONTROLS[len(CONTROLS) // 2]
    known = known or {}
    table = {}
    if sizing is None:
        table, growth = scout_runs(env, work, tag, temperature)
        sizing = (table[(0, middle)], growth)

    wanted = [(band, middle) for band in middle_bands]
    wanted += [(band, control) for band in bands_fine for control in CONTROLS]
    wanted = [key for key in dict.fromkeys(wanted) if key not in table and key not in known]
    points = [(band, control, point_span(sizing, known, band, control)) for band, control in wanted]
    periods = free_run_points(env, work, points, tag, temperature)
    table |= {(band, control): period for (band, control, _), period in zip(points, periods)}
    return table, sizing


def searched_bands(table, work, tag, divides=DIVIDES):
    """Band that the sequencer's search picks at each N, run against the mid-window periods.

    The search holds ctrl at mid-window, so only those periods bear on it; the rest of
    each curve and the pump are nominal in this run.
    """
    nominal = Params.nominal()
    middle = CONTROLS[len(CONTROLS) // 2]
    periods = [[value * LOAD_GUESS * table[(band, middle)] / nominal.period(band, middle)
                for value in nominal.periods[band]] for band in range(BANDS)]
    records = lock_runs(Params(periods=periods, pump_slope=nominal.pump_slope, source="search").check(), work,
                        divides, tag)
    return {record["divide"]: record["band"] for record in records}


# window runs: closure, injected frames, a missing reference and the close timeout


def window_run(env, work, band, ctrl, period, temperature=None, name="window"):
    """Free run, closure at N = 8, injected frames, a missing reference, then close held with no reference.

    Returns the injected frame, the ring's period inside it with the loop's loads, the
    release delay and the close timeout, all from the run's own edges.
    """
    vdd = env["vdd"]
    spacing = 8 * period + WAIT
    free = FREE_RUN
    first = free + 3e-9
    rises = [first + index * spacing for index in range(FRAMES)]
    missing_at = first + FRAMES * spacing
    ref_points = [(0.0, 0.0)]
    for rise in rises:
        ref_points += [(rise, 0.0), (rise + 50e-12, vdd), (rise + spacing / 2, vdd),
                       (rise + spacing / 2 + 50e-12, 0.0)]
    close_again = missing_at + spacing
    stop = close_again + 20e-9
    sources = {
        "ref": ref_points,
        "win_rst": [(0.0, vdd), (free + 0.8e-9, vdd), (free + 0.85e-9, 0.0)],
        "close": step_wave([(free + 0.5e-9, 1), (missing_at + spacing / 2, 0), (close_again, 1)], vdd),
        "rst_n": step_wave([(first + 0.6e-9, 1)], vdd),
        "inj_en": step_wave([(0.1e-9, 1)], vdd),
    }
    body = []
    if temperature is not None:
        body.append(f"option temp={temperature:g}")
    body.append(f"alter vctrl dc = {ctrl:.4f}")
    for bit, level in enumerate(spice.bits(band, 4)):
        body.append(f"alter vband{bit} dc = {level * vdd:g}")
    text = ring_deck(env, name)
    for pin, points in sources.items():
        text = text.replace(f"v{pin} {pin}_source 0 dc 0\n", f"v{pin} {pin}_source 0 {pwl(points)}\n")
    largest = period / STEPS_PER_CYCLE

    body.append(f"stop when time > {close_again + TIMEOUT_LEAST:.5g} when v(sel) < {0.1 * vdd:g}")
    # Start from 0 V, as the ring bench does, not from the ring's metastable operating point
    body.append(f"tran {largest:.4g} {stop:.4g} 0 {largest:.4g} uic")
    body.append(f"wrdata {data_name(name, 0)} v(x0) v(x4) v(sel) v(refp_n)")
    run_deck(text + spice.control("\n".join(body)) + ".end\n", name, work, 1)
    data = spice.read_wrdata(work / data_name(name, 0), ["x0", "x4", "sel", "refp_n"])
    return fit.window_figures(data, vdd, rises, close_again)


# detector, pump, filter and lock sampler run


def pump_cycles(full=True):
    """(trim, compare error, kind) for every reference cycle of the pump run.

    Without full, the lock sampler's and the calibration pulses' cycles are left out. Each
    new trim code first runs SETTLE_CYCLES compares at zero error, because switching a leg's
    gate onto the bias line disturbs every leg's current for some tens of ns.
    """
    cycles = [(16, 0.0, "compare")] * WARM_CYCLES
    cycles += [(16, error, "compare") for error in PUMP_ERRORS]
    if full:
        cycles += [(16, error, "compare") for error in SAMPLER_ERRORS]
        # The calibration pulses run at the code that the compares above have settled. The
        # down pulse waits until the pump's replica loop has recovered from the up pulse and
        # its SHARE, as it has in the sequence, where the two never follow each other.
        cycles += [(16, 0.0, "cal_up")] + [(16, 0.0, "idle")] * RECOVERY_CYCLES
        cycles += [(16, 0.0, "cal_dn"), (16, 0.0, "idle")]
    for code, error in BIT_ERRORS.items():
        cycles += [(code, 0.0, "compare")] * SETTLE_CYCLES
        cycles += [(code, error, "compare"), (code, -error, "compare")]
    return cycles


def pump_run(env, work, ctrl, ring_period, temperature=None, name="pump", full=True):
    """Detector, lock sampler, pump, filter and bias driven by window edges at set compare errors."""
    vdd = env["vdd"]
    cycles = pump_cycles(full)
    first = 2e-9
    period = 1 / F_REF
    rises = [first + index * period for index in range(len(cycles) + 1)]
    gate = 60e-12
    ref, refp, x0, nat, sel, trims = [], [], [], [], [], {bit: [] for bit in range(5)}
    loop_en, cal_up, cal_dn = [], [], []
    for index, (code, error, kind) in enumerate(cycles):
        rise = rises[index]
        ref.append((rise, 1))
        ref.append((rise + period / 2, 0))
        for bit, level in enumerate(spice.bits(code, 5)):
            trims[bit].append((max(rise - period / 2, 0.1e-9), level))
        if kind == "compare":
            loop_en.append((max(rise - 3e-9, 0.1e-9), 1))
            # The later edge of every compare comes a gate after the reference, so a long
            # pulse has ended before SHARE whatever its sign
            # fb is high as the window opens, as the ring's own fb is when arm sets the latch
            reference = rise + gate - max(error, 0.0)
            feedback = reference + error
            high = min(feedback - ring_period / 2, reference - 0.3e-9)
            # x0 rises with the reference edge and nat with the ring's, as the mux hands them on
            x0 += [(high, 0), (reference, 1)]
            nat += [(high, 0), (feedback, 1)]
            sel += [(high + 0.1e-9, 1), (rise + gate + 0.2e-9, 0)]
            refp += [(reference - 0.15e-9, 0), (rise + gate + 0.3e-9, 1)]
        elif kind != "idle":
            # Requests come after the SHARE of the cycle before, so each pulse is shared alone
            loop_en.append((max(rise - 3e-9, 0.1e-9), 0))
            request = cal_up if kind == "cal_up" else cal_dn
            request += [(rise + 4e-9, 1), (rise + 4e-9 + 4 * ring_period, 0)]
            start = rise + 4.5e-9
            for count in range(6):
                fall = start + count * ring_period
                x0 += [(fall - ring_period / 2, 0), (fall, 1)]
                nat += [(fall - ring_period / 2, 0), (fall, 1)]
    stop = rises[-1] + 1e-9
    # The operating point overflows a poly resistor in the filter unless every node has a
    # path to ground; 1 Tohm moves no figure here.
    lines = [f"* capstrobe model bench, detector and pump ({name})", spice.preamble(env).rstrip(),
             ".options method=trap rshunt=1e12", "vsupply vdd 0 dc {vdd}", ""]
    waves = {"ref": ref, "x0": x0, "nat": nat, "sel": sel, "loop_en": loop_en, "cal_up": cal_up, "cal_dn": cal_dn}
    for pin, changes in waves.items():
        lines.append(f"v{pin} {pin}_source 0 {pwl(step_wave(sorted(changes), vdd))}")
        lines.append(f"r{pin} {pin}_source {pin} 100")
    refp_points = [(0.0, vdd)]
    level = 1
    for when, value in sorted(refp):
        if value != level:
            refp_points += [(when, level * vdd), (when + 50e-12, value * vdd)]
            level = value
    lines.append(f"vrefp refp_source 0 {pwl(refp_points)}")
    lines.append("rrefp refp_source refp_n 100")
    for bit, changes in trims.items():
        initial = spice.bits(cycles[0][0], 5)[bit]
        points = [(0.0, initial * vdd)]
        level = initial
        for when, value in changes:
            if value != level:
                points += [(when, level * vdd), (when + 50e-12, value * vdd)]
                level = value
        lines.append(f"vtrim{bit} trim{bit} 0 {pwl(points)}")
    lines += [
        "vhold hold 0 0",
        "",
        "xpfd x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd 0 pfd",
        "xsampler up dn refp_n late early vdd 0 lock_sampler",
        "xpump up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd 0 charge_pump",
        "xfilter ref up dn loop_en hold empty vcal_mid pump ctrl vdd 0 loop_filter",
        "xbias ibias vcal_mid vdd 0 bias",
        *spice.ring_control_load(),
        f".ic v(ctrl)={ctrl:.4f} v(pump)={ctrl:.4f}",
    ]
    body = []
    if temperature is not None:
        body.append(f"option temp={temperature:g}")
    # Keep the largest step at 50 ps, because at 200 ps the overlap charge, down ratio and
    # sampler threshold moved and the run took as long.
    body += [f"tran 5p {stop:.5e} 0 {PUMP_STEP:.3g}",
             f"wrdata {data_name(name, 0)} v(ref) v(ctrl) v(dn) v(late) v(early) v(vcal_mid)"]
    run_deck("\n".join(lines) + "\n" + spice.control("\n".join(body)) + ".end\n", name, work, 1)
    data = spice.read_wrdata(work / data_name(name, 0), ["ref", "ctrl", "dn", "late", "early", "vcal_mid"])
    return fit.pump_figures(data, vdd, rises[:-1], cycles, ring_period, full, WARM_CYCLES, TABLE_LEAST)


# parameters at the corner


def measure_params(env, work, temperature=None, bands_fine=None, window=None, full=True, tag="", divides=DIVIDES,
                   window_band=None):
    """Every model parameter from ngspice runs made now at the bench's corner, or at a temperature.

    With bands_fine given, only those bands are measured (the drift runs, whose band is
    already chosen); with window given, its loop-load ratio, skew, release and timeout are
    taken instead of a window run of its own. full=False leaves out the lock sampler and
    calibration cycles of the pump run. The window run takes window_band, by default the band
    that the search picks at the largest N, because the loop's loads slow the ring by
    different ratios in different bands and controls. Returns the parameters and the
    measurements that made them, which extend() takes to add bands.
    """
    temp = env["temp"] if temperature is None else temperature
    corner = {"env": env, "work": work, "temperature": temperature, "tag": tag, "full": full,
              "label": f"{env['corner']} at {temp:g} C", "temp": temp}
    label = corner["label"]
    middle = CONTROLS[len(CONTROLS) // 2]
    if bands_fine is None:
        log(f"{label}: ring at mid-window, every band")
        table, sizing = band_table(env, work, [], temperature, f"{tag}ring_middle")
        searched = searched_bands(table, work, f"{tag}search", divides)
        bands_fine = sorted(set(searched.values()))
        if window_band is None:
            window_band = searched[max(divides)]
        log(f"{label}: curves of bands {bands_fine}, which the band search picks")
        table |= band_table(env, work, bands_fine, temperature, f"{tag}ring_fine", (), sizing, table)[0]
    else:
        log(f"{label}: curves of bands {bands_fine}")
        table, sizing = band_table(env, work, bands_fine, temperature, f"{tag}ring_fine", ())
    corner |= {"table": table, "sizing": sizing, "bands": list(bands_fine)}
    free = Params(periods=fit.fill_curves(table, bands_fine, CONTROLS), pump_slope=[0.0] * CODES, source="ring").check()

    # lock points of the bands in use
    locks = {}
    for divide in divides:
        band = min(bands_fine, key=lambda item: abs(np.log(free.period(item, middle) * divide * F_REF)))
        try:
            locks[divide] = (band, cosim.ctrl_for(free, band, 1 / (divide * F_REF)))
        except cosim.CosimError:
            continue
    if not locks:
        raise MeasurementError(f"{label}: no band reaches any N times the reference inside the window")
    band, ctrl = locks[max(locks)]
    level = float(np.median([item[1] for item in locks.values()]))
    log(f"{label}: detector and pump run at {level:.3f} V")
    # The window and pump runs share no result, so they run side by side, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        pumping = pool.submit(pump_run, env, work, level, 1 / (max(locks) * F_REF), temperature, f"{tag}pump", full)
        if window is None:
            if window_band in bands_fine:
                try:
                    cosim.ctrl_for(free, window_band, 1 / (max(locks) * F_REF * LOAD_GUESS))
                    band = window_band
                except cosim.CosimError:
                    log(f"{label}: band {window_band} cannot run the window at N = {max(locks)}, band {band} "
                        "instead")
            ctrl = cosim.ctrl_for(free, band, 1 / (max(locks) * F_REF * LOAD_GUESS))
            period = free.period(band, ctrl) * LOAD_GUESS
            log(f"{label}: window run, band {band} at {ctrl:.3f} V")
            window = window_run(env, work, band, ctrl, period, temperature, f"{tag}window")
            window["load"] = window["period"] / free.period(band, ctrl)
        pump = pumping.result()
    corner |= {"window": window, "pump": pump}

    figures = {"load_ratio": window["load"], "skew_ps": window["skew"] * 1e12, "release_ns": window["release"] * 1e9,
               "set_delay_ps": window["set_delay"] * 1e12, "ref_x0_ps": window["ref_x0_delay"] * 1e12,
               "fb_x0_ps": window["fb_x0_delay"] * 1e12,
               "close_timeout_ns": window["timeout"] * 1e9, "share_delay_ns": pump["share_delay"] * 1e9,
               "pfd_reset_ps": pump["reset"] * 1e12, "overlap_ps": pump["overlap"] * 1e12,
               "dn_ratio": pump["dn_ratio"], "slope_16_mv_per_ns": pump["slope"][16] * 1e-6,
               "vcal_mid_v": pump["vcal_mid"]}
    if full:
        figures |= {"sampler_late_ps": pump["late"] * 1e12, "sampler_early_ps": pump["early"] * 1e12,
                    "cal_up_gain": pump["calibration"]["cal_up"], "cal_dn_gain": pump["calibration"]["cal_dn"]}
    log(f"{label}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    return assemble(corner), corner


def assemble(corner):
    """Model parameters from a corner's ring table, window run and pump run."""
    window, pump = corner["window"], corner["pump"]

    # The loop's loads slow the ring by the ratio seen in the window run, on every band alike
    rows = fit.fill_curves(corner["table"], corner["bands"], CONTROLS)
    periods = [[value * window["load"] for value in row] for row in rows]
    values = dict(periods=periods, mux_skew=float(window["skew"]), pump_slope=pump["slope"],
                  dn_ratio=pump["dn_ratio"], pump_overlap=pump["overlap"], charge_errors=pump["charge_errors"],
                  charge_steps=pump["charge_steps"], cp_fraction=0.25,
                  pfd_reset=pump["reset"], share_delay=pump["share_delay"], release_delay=window["release"],
                  set_delay=window["set_delay"], ref_x0_delay=window["ref_x0_delay"],
                  fb_x0_delay=window["fb_x0_delay"], compare_edges="x0/nat",
                  close_timeout=window["timeout"], vcal_mid=pump["vcal_mid"], vdd=corner["env"]["vdd"],
                  temp=corner["temp"], source=f"ngspice runs of the model bench, {corner['label']}")
    if corner["full"]:
        values |= dict(sampler_late=pump["late"], sampler_early=pump["early"],
                       cal_up_gain=pump["calibration"]["cal_up"], cal_dn_gain=pump["calibration"]["cal_dn"])
    return Params(**values).check()


def extend(corner, bands):
    """Measure the curves of more bands at a corner and return the parameters with them."""
    log(f"{corner['label']}: curves of bands {bands} as well")
    extra, _ = band_table(corner["env"], corner["work"], bands, corner["temperature"],
                          f"{corner['tag']}ring_extra{len(corner['bands'])}", (), corner["sizing"], corner["table"])
    corner["table"] |= extra
    corner["bands"] = sorted(set(corner["bands"]) | set(bands))
    return assemble(corner)


def settled_lock_runs(params, corner, divides, tag):
    """Lock runs at each N, with the curves of any band the search picks that had none measured."""
    records = lock_runs(params, corner["work"], divides, tag)
    for attempt in range(3):
        strays = sorted({record["band"] for record in records} - set(corner["bands"]))
        if not strays:
            return params, records
        params = extend(corner, strays)
        records = lock_runs(params, corner["work"], divides, f"{tag}_{attempt + 1}")
    raise MeasurementError(f"the sequencer still picked bands {strays}, whose curves were not measured")


# logic against the model


def lock_runs(params, work, divides=DIVIDES, tag="lock"):
    """RTL sequencer against the model from reset at each N; records with band, trim and lock time."""
    folder = work / tag
    folder.mkdir(parents=True, exist_ok=True)
    cases = [{"name": f"n{divide}", "n": divide, "limit": LOCK_LIMIT} for divide in divides]
    records = cosim.run_lock(folder, params, cases, tag)
    found = {record.get("divide"): record for record in records}
    missing = [divide for divide in divides if divide not in found]
    if missing:
        raise MeasurementError(f"lock runs gave no record at N = {missing}")
    return [found[divide] for divide in divides]


def corner_params(env, work):
    """Model parameters at the bench's corner, from block runs made now, with the curves of
    every band the search picks at N = 4 to 8."""
    params, corner = measure_params(env, work)
    params, _ = settled_lock_runs(params, corner, DIVIDES, "lock")
    return params


def first_error(record):
    """First compare error after the closure of a lock run, or None without one."""
    after = [error for when, error in record["compare_errors"] if when > record["close_time"]]
    return after[0] if after else None


def state_at_n8(params, work):
    """Band, trim and preset ctrl that the sequencer leaves at N = 8 against the model."""
    record, = lock_runs(params, work, (8,), "lock_n8")
    return state_from_record(params, record)


def state_from_record(params, record):
    """Band, trim and preset ctrl from a lock run's record at N = 8.

    The preset is the ctrl that gives the first compare error after closure, read back
    through the band's curve, because ctrl holds the preset until that compare's SHARE.
    """
    if not record["locked"]:
        raise MeasurementError("the sequencer did not lock at N = 8 against the model")
    first = first_error(record)
    if first is None:
        raise MeasurementError("no compare followed the closure at N = 8")
    band = record["band"]
    period = (1 / F_REF + first - params.mux_skew) / 8
    return {"band": band, "trim": record["trim"], "ctrl": cosim.ctrl_for(params, band, period),
            "first_error": first, "lock_time": record["lock_time"]}


# bandwidth from the model's response


def step_response(params, divide, band, trim, ctrl, step=STEP, temp=None):
    """Compare errors from the step on, the model started at ctrl and stepped after STEP_CYCLE cycles."""
    at = 2e-9 + (STEP_CYCLE + 0.5) / F_REF
    mdll = Mdll(params, Reference(first=2e-9, steps=((at, step),)), temp=temp)
    model.restart(mdll, divide, band, trim, ctrl)
    mdll.run_until(at + (AFTER_STEP + 0.5) / F_REF)
    errors = [error for when, error in mdll.compare_errors if when > at]
    if len(mdll.empty_windows):
        raise MeasurementError(f"N = {divide}, band {band}: {len(mdll.empty_windows)} empty windows in the "
                               "bandwidth run")
    return np.array(errors)


def loop_bandwidth(params, divide, band, trim, ctrl, temp=None):
    """-3 dB bandwidth and the fitted K and a from the model's response to a small phase step."""
    errors = step_response(params, divide, band, trim, ctrl, temp=temp)
    result = fit.fit_recurrence(errors)
    return result.bandwidth(F_REF), result


def lock_point(params, divide, band):
    """ctrl at which N periods and the mux skew fill one reference period."""
    return cosim.ctrl_for(params, band, (1 / F_REF - params.mux_skew) / divide)


def main():
    env = spice.environment()
    work = env["dir"]
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C")

    # blocks at the corner
    params, corner = measure_params(env, work)

    # lock from reset at every N, and the bandwidth that each lock leaves
    log("sequencer against the model, N = " + ", ".join(map(str, DIVIDES)))
    params, records = settled_lock_runs(params, corner, DIVIDES, "lock")
    params.save(work / "params.json")
    # An N that does not lock, or whose step response gives no fit, leaves the rows over
    # every N unprinted, so they fail; the figures of each N are printed all the same
    values = {}
    widths = []
    for record in records:
        if not record["locked"]:
            log(f"N = {record['divide']}: no lock within {LOCK_LIMIT * 1e6:.0f} us (band {record['band']}, trim "
                f"{record['trim']}, cal_fail {record['cal_fail']}, {record['empty_windows']} empty windows)")
            continue
        values[f"lock_n{record['divide']}_us"] = record["lock_time"] * 1e6
        first = first_error(record)
        if first is not None:
            values[f"first_error_n{record['divide']}_ps"] = first * 1e12
        try:
            width = record_bandwidth(params, record)
        except (FitError, cosim.CosimError) as error:
            log(f"N = {record['divide']}: no bandwidth, {error}")
            continue
        widths.append(width)
        values[f"bw_n{record['divide']}_mhz"] = width / 1e6
    values["locked_cases"] = sum(1 for record in records if record["locked"])
    if values["locked_cases"] == len(records):
        values["lock_time_us"] = max(record["lock_time"] for record in records) * 1e6
    if len(widths) == len(records):
        values["bw_min_mhz"] = min(widths) / 1e6
        values["bw_max_mhz"] = max(widths) / 1e6
    values["python_cpu_s"] = time.process_time()
    values["ngspice_cpu_s"] = children_cpu()
    spice.print_figures(values)


def record_bandwidth(params, record, label=""):
    """Bandwidth at the band and trim that a lock run left, from the model's step response there."""
    divide, band, trim = record["divide"], record["band"], record["trim"]
    if not record["locked"]:
        raise MeasurementError(f"{label}no lock at N = {divide} within {LOCK_LIMIT * 1e6:.0f} us (band {band}, "
                               f"trim {trim}, cal_fail {record['cal_fail']}, {record['empty_windows']} empty windows)")
    ctrl = lock_point(params, divide, band)
    width, result = loop_bandwidth(params, divide, band, trim, ctrl)
    log(f"{label}N = {divide}: lock {record['lock_time'] * 1e6:.2f} us, band {band}, trim {trim}, ctrl {ctrl:.3f} V, "
        f"K {result.gain:.3f}, a {result.share:.3f}, bandwidth {width / 1e6:.2f} MHz")
    return width


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FitError, ModelError, cosim.CosimError, spice.SimulationError, ValueError,
            KeyError) as error:
        print(f"[model] failed: {error}", file=sys.stderr)
        sys.exit(1)
