"""Ring band curves."""

import re
from pathlib import Path

import numpy as np

from capstrobe import spice
from capstrobe.edges import crossings
from capstrobe.spice import SimulationError

BANDS = tuple(range(16))
WINDOW = (0.45, 1.25)
MIDDLE = 0.85

# The band search holds ctrl at vcal_mid, the bias string's tap at 17 of 36 parts of vdd
SEARCH_SHARE = 17 / 36

# Band search targets, and the share by which the loop's loads slow the ring
SEARCH_TARGETS = (400e6, 800e6)
LOAD_ALLOWANCE = 1.05

# Temperature and supply box of the specification, for the drift runs
TEMPERATURES = (-40.0, 105.0)
SUPPLIES = (1.71, 1.89)

# Cycles skipped while the ring starts, and the least number then measured
SETTLE_CYCLES = 3
MEASURED_CYCLES = 6
STEPS_PER_CYCLE = 50

# Runs start from 0 V, and each stage's control filter needs about 8 time constants to
# charge, so every run is measured only after START_TIME. Ripple runs hold ctrl until then.
START_TIME = 20e-9

# Runs with settled=True start ctrl and the stage filters at the control voltage, so they are
# measured after SETTLED_START, which covers pbias and the ring's own start
SETTLED_START = 6e-9
FILTER_NODES = tuple(f"xring.xd{stage}.cgate" for stage in range(1, 5))

# Slow release of the hold switch, so little of its channel charge is left on Cc
RELEASE = 2e-9

# The loop filter's Cc line, with its model and size after the two nodes
CC_LINE = re.compile(r"^\s*xcc\s+ctrl\s+\S+\s+(sky130_fd_pr__cap_mim_m3_[12]\s+[^$]*)", re.IGNORECASE)

# A route estimate between blocks in the top level, a capacitor from a net to vss
ROUTE_LINE = re.compile(r"^\s*(cw_\w+)\s+(\S+)\s+vss\s+(\S+)\s*(?:\$.*)?$", re.IGNORECASE)

# Ring outputs whose routes live in the top level
OUTPUT_ROUTES = ("x0", "nat", "x2")

# Period guesses relative to band 0 at the window top, before the scout measures them
SCOUT_PERIOD = (0.4e-9, 4e-9)
CODE_GROWTH = 0.14
CONTROL_SLOPE = 0.55
MARGIN = 1.3


def bits(band):
    """Band code as its four bits, LSB first."""
    return spice.bits(band, 4)


def relative_period(band, control):
    """Expected period of a point against band 0 at the window top, before any scout."""
    return (1 + CODE_GROWTH * band) * (1 + CONTROL_SLOPE * max(WINDOW[1] - control, 0))


def run_times(shortest, longest):
    """Stop time and largest step for a run whose period lies between the two."""
    stop = longest * (SETTLE_CYCLES + MEASURED_CYCLES + 2)
    largest = shortest / (1.1 * STEPS_PER_CYCLE)
    return stop, largest


def control_drive(vdd, capacitor=None, start=START_TIME):
    """Deck lines that drive ctrl, from a stiff source or from the loop filter's capacitor.

    With capacitor (the device line of Cc after its nodes) ctrl is held through a switch until
    start and then floats on Cc, as it does between SHARE pulses.
    """
    if capacitor is None:
        return [
            "* control with the filter capacitor, settled within a few picoseconds of the start",
            f"vctrl ctrl_source 0 dc {WINDOW[0]}",
            "rctrl ctrl_source ctrl 10",
            "cctrl ctrl 0 0.6p",
        ]
    hold_end = start
    return [
        "* control held through a hold switch, then left on the filter's Cc",
        f"vctrl ctrl_source 0 dc {WINDOW[0]}",
        f"vhold hold 0 pwl(0 {vdd} {hold_end - RELEASE:.4g} {vdd} {hold_end:.4g} 0)",
        f"vhold_n hold_n 0 pwl(0 0 {hold_end - RELEASE:.4g} 0 {hold_end:.4g} {vdd})",
        "xhold_n ctrl hold ctrl_source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6",
        "xhold_p ctrl hold_n ctrl_source vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6",
        f"xcc ctrl 0 {capacitor}",
        "cw_ctrl ctrl 0 6f",
    ]


def filter_capacitor(path=None):
    """Model and size of the loop filter's Cc, from its line in the loop filter netlist."""
    path = Path(path) if path else spice.ROOT / "circuits" / "loop_filter.sp"
    if not path.exists():
        raise SimulationError(f"{path} not found, so Cc is unknown")
    found = [match for match in (CC_LINE.match(line) for line in path.read_text().splitlines()) if match]
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} Cc lines on ctrl, exactly one expected")
    return found[0].group(1).strip()


def routes(nets=OUTPUT_ROUTES, path=None):
    """Deck lines of the top level's route estimates on the given nets, each to ground.

    A deck that wires the ring cell to stand-in neighbours takes its routes from here, so it
    loads x0, nat and x2 as the top level does.
    """
    path = Path(path) if path else spice.ROOT / "circuits" / "mdll.sp"
    if not path.exists():
        raise SimulationError(f"{path} not found, so the routes are unknown")
    found = {}
    for line in path.read_text().splitlines():
        match = ROUTE_LINE.match(line)
        if match:
            found.setdefault(match.group(2), []).append((match.group(1), match.group(3)))
    lines = []
    for net in nets:
        entries = found.get(net, [])
        if len(entries) != 1:
            raise SimulationError(f"{path}: {len(entries)} route estimates on {net}, exactly one expected")
        name, value = entries[0]
        lines.append(f"{name} {net} 0 {value}")
    return lines


def circuit(env, capacitor=None, settled=False):
    """Free-running ring with its next-stage loads, arm and ref held low.

    With settled, ctrl and the stage filters start at the parameter ctrl_start.
    """
    vdd = env["vdd"]
    load = ("sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines = [
        "* capstrobe ring bench, free-running band curves",
        spice.preamble(env).rstrip(),
        ".options method=trap",
        "",
        "* supplies, ring apart from its loads",
        f"vsupply vdd 0 dc {vdd}",
        f"vloads vdd_load 0 dc {vdd}",
        "",
        "* window inputs held low through a driver's resistance",
        "vref ref_source 0 dc 0",
        "rref ref_source ref 100",
        "varm arm_source 0 dc 0",
        "rarm arm_source arm 100",
        "",
    ]
    lines += control_drive(vdd, capacitor, SETTLED_START if settled else START_TIME)
    if settled:
        lines += [
            "",
            "* ctrl and the stage filters start at the control voltage",
            f".param ctrl_start = {WINDOW[0]}",
            ".ic " + " ".join(f"v({node})={{ctrl_start}}" for node in ("ctrl",) + FILTER_NODES),
        ]
    lines += [
        "",
        "* band bits",
    ]
    lines += [f"vb{bit} band{bit} 0 dc 0" for bit in range(4)]
    lines += [
        "",
        "xring ref arm arm arm ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd 0 ring",
        "",
        "* next stages: counter clock on ckn, buffer on x2, detector and mux on x4",
        "cload_ckn ckn 0 5f",
    ]
    for node in ("x2", "x4"):
        lines.append(f"xload_n_{node} load_{node} {node} 0 0 {load[0]}")
        lines.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {load[1]}")
        lines.append(f"cload_{node} load_{node} 0 5f")
    lines += ["", "* routes between blocks", *routes(), ""]
    return "\n".join(lines) + "\n"


def data_name(name, index):
    return f"{name}_{index:03d}.txt"


def deck(env, points, spans, name, conditions=None, capacitor=None, settled=False):
    """One deck that runs every (band, control) point in turn.

    Each point's (shortest, longest) expected period sizes its stop time and step, after
    START_TIME. conditions, when given, holds a (temperature, supply) pair for each point.
    With capacitor, ctrl is held until START_TIME and then left on Cc. With settled, ctrl
    and the stage filters start at the point's control voltage and START_TIME becomes
    SETTLED_START.
    """
    start = SETTLED_START if settled else START_TIME
    body = []
    # Run the points in control order when settled, because a new start value needs a reset,
    # which parses the deck again.
    order = sorted(range(len(points)), key=lambda index: points[index][1]) if settled else range(len(points))
    current = None
    for index in order:
        (band, control), (shortest, longest) = points[index], spans[index]
        stop, largest = run_times(shortest, longest)
        stop += start
        vdd = env["vdd"]
        body.append(f"echo point {index} band {band} ctrl {control}")
        if settled and control != current:
            body.append(f"alterparam ctrl_start = {control}")
            body.append("reset")
            current = control
        if conditions is not None:
            temperature, vdd = conditions[index]
            body.append(f"option temp={temperature:g}")
            body.append(f"alter vsupply dc = {vdd}")
            body.append(f"alter vloads dc = {vdd}")
        body.append(f"alter vctrl dc = {control}")
        for bit, level in enumerate(bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd}")
        # Start from all nodes at 0 V, not from the ring's metastable operating point,
        # where the solver has returned spurious mux release-timer states (tens of volts).
        body.append(f"tran {largest:.4g} {stop:.4g} 0 {largest:.4g} uic")
        body.append(f"wrdata {data_name(name, index)} v(x4) v(x2) i(vsupply) v(ctrl)")
        body.append("destroy all")
    return circuit(env, capacitor, settled) + spice.control("\n".join(body)) + ".end\n"


def oscillation(time, wave, vdd, settle=SETTLE_CYCLES, least=MEASURED_CYCLES):
    """Mean period and the measured span of a ring waveform after it settles.

    Raises SimulationError when the ring does not swing rail to rail, gives too
    few cycles, or was sampled with fewer than STEPS_PER_CYCLE points a cycle.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise SimulationError("ring waveform missing or garbled")
    edges = crossings(time, wave, vdd / 2, "rising")
    if edges.size < settle + least + 1:
        raise SimulationError(f"ring gave {edges.size} rising edges, {settle + least + 1} needed")
    edges = edges[settle:]
    window = (time >= edges[0]) & (time <= edges[-1])
    low, high = wave[window].min(), wave[window].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise SimulationError(f"ring swings {low:.3f} to {high:.3f} V, not rail to rail")
    cycles = edges.size - 1
    steps = np.count_nonzero(window)
    if steps < STEPS_PER_CYCLE * cycles:
        raise SimulationError(f"{steps / cycles:.0f} time steps a cycle, {STEPS_PER_CYCLE} needed")
    return (edges[-1] - edges[0]) / cycles, (edges[0], edges[-1])


def band_curves(env, workdir, bands=BANDS, controls=WINDOW, name="ring_bands", sizing=None, settled=False):
    """Free-running frequency in Hz and ring supply power in W for each band and control.

    Both come back as arrays shaped (len(bands), len(controls)).
    """
    points = [(band, control) for band in bands for control in controls]
    result = point_runs(env, workdir, points, name, sizing=sizing, settled=settled)
    shape = (len(bands), len(controls))
    return result["frequency"].reshape(shape), result["power"].reshape(shape)


def scout(env, workdir, name, settled=False):
    """Period model of the corner: band 0 at three controls, then the last band at mid-window.

    Returns a function of (band, control) that gives the expected period in seconds. Between
    scouted controls the period is interpolated, and it grows linearly with the band code.
    """
    workdir = Path(workdir)
    controls = (WINDOW[0], MIDDLE, WINDOW[1])
    first = f"{name}_scout"
    start = SETTLED_START if settled else START_TIME
    run(deck(env, [(0, control) for control in controls], [SCOUT_PERIOD] * 3, first, settled=settled),
        first, workdir, 3)
    periods = [measure(env, workdir, first, index, start=start)[0] for index in range(3)]

    # last band, sized from the band-code growth guess
    last = f"{name}_scout_band"
    guess = periods[1] * relative_period(BANDS[-1], WINDOW[1])
    run(deck(env, [(BANDS[-1], MIDDLE)], [(guess / 2, guess * 2)], last, settled=settled), last, workdir, 1)
    growth = (measure(env, workdir, last, 0, start=start)[0] / periods[1] - 1) / BANDS[-1]

    def period(band, control):
        return float(np.interp(control, controls, periods)) * (1 + growth * band)
    return period


def point_runs(env, workdir, points, name, conditions=None, capacitor=None, spread=MARGIN, sizing=None,
               settled=False):
    """Frequency, supply power and ctrl ripple of each (band, control) point.

    sizing is the period model from scout(), made here when not given; spread widens the
    period span for runs at other temperatures and supplies. settled starts ctrl and the
    stage filters at each point's control voltage (see deck).
    """
    workdir = Path(workdir)
    sizing = sizing or scout(env, workdir, name, settled)
    spans = [(sizing(band, control) / spread, sizing(band, control) * spread) for band, control in points]
    run(deck(env, points, spans, name, conditions, capacitor, settled), name, workdir, len(points))
    start = SETTLED_START if settled else START_TIME
    result = {key: np.empty(len(points)) for key in ("frequency", "power", "ripple")}
    for index in range(len(points)):
        vdd = conditions[index][1] if conditions is not None else env["vdd"]
        period, power, ripple = measure(env, workdir, name, index, vdd, start)
        result["frequency"][index] = 1 / period
        result["power"][index] = power
        result["ripple"][index] = ripple
    return result


def run(text, name, workdir, count):
    """Run a deck after clearing its data files, so no earlier run's data is read."""
    for index in range(count):
        (workdir / data_name(name, index)).unlink(missing_ok=True)
    spice.run(text, name, workdir)


def measure(env, workdir, name, index, vdd=None, start=START_TIME):
    """Period, ring supply power and peak-to-peak ctrl ripple of one run after start."""
    vdd = env["vdd"] if vdd is None else vdd
    data = spice.read_wrdata(Path(workdir) / data_name(name, index), ["x4", "x2", "supply", "ctrl"])
    late = data["time"] >= start
    time = data["time"][late]
    period, (first, last) = oscillation(time, data["x4"][late], vdd)
    span = (time >= first) & (time <= last)
    charge = np.trapezoid(data["supply"][late][span], time[span])
    edges = crossings(time, data["x4"][late], vdd / 2, "rising")
    edges = edges[(edges >= first) & (edges <= last)]
    return period, -charge * vdd / (last - first), cycle_ripple(time, data["ctrl"][late], edges)


def cycle_ripple(time, wave, edges):
    """Largest peak-to-peak swing of wave within any one cycle between successive edges."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.size < 2 or time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise SimulationError("ctrl waveform missing or garbled")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise SimulationError("need at least two increasing edges to bound a cycle")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise SimulationError(f"cycle from {begin:.4g} s holds too few samples")
        swings.append(np.ptp(wave[inside]))
    return float(max(swings))


def span_overlap_pct(first, second):
    """Overlap of two bands' (low, high) spans as a percentage of the wider span.

    Negative when they leave a gap. Order of the two bands does not matter.
    """
    spans = []
    for low, high in (first, second):
        low, high = float(low), float(high)
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= low:
            raise ValueError(f"band span ({low}, {high}) is not an increasing pair of frequencies")
        spans.append((low, high))
    (low_a, high_a), (low_b, high_b) = spans
    wider = max(high_a - low_a, high_b - low_b)
    return 100 * (min(high_a, high_b) - max(low_a, low_b)) / wider


def plan_figures(lows, highs):
    """Range and overlap of a band plan from each band's frequency at the window ends.

    lows and highs are listed by band code. Adjacent codes are compared.
    """
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.ndim != 1 or lows.shape != highs.shape or lows.size < 2:
        raise ValueError("need matching lists of at least two band frequencies")
    overlaps = [span_overlap_pct((lows[k], highs[k]), (lows[k + 1], highs[k + 1]))
                for k in range(lows.size - 1)]
    return {
        "f_low": float(lows.min()),
        "f_high": float(highs.max()),
        "overlap_min_pct": float(min(overlaps)),
        "overlaps": overlaps,
    }


def relative_gain(controls, frequency):
    """Relative gain g = (df/dV)/f at the midpoints between control points."""
    controls = np.asarray(controls, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    slope = np.diff(frequency) / np.diff(controls)
    middle = (frequency[1:] + frequency[:-1]) / 2
    return slope / middle


def gain_ratio(controls, frequency):
    """Largest over smallest relative gain of one band across the window.

    A curve that does not rise with control at every step is refused.
    """
    gain = relative_gain(controls, frequency)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("band curve does not rise with control across the window")
    return float(gain.max() / gain.min())


def nearest_band(middles, target):
    """Code of the band whose mid-window frequency is nearest the target.

    middles are listed by band code. Of two equally near bands the lower code is taken.
    """
    middles = np.asarray(middles, dtype=float)
    if middles.ndim != 1 or middles.size == 0 or not np.all(np.isfinite(middles)) or np.any(middles <= 0):
        raise ValueError("mid-window frequencies must be a list of positive numbers")
    if not (np.isfinite(target) and target > 0):
        raise ValueError(f"target {target!r} is not a positive frequency")
    return int(np.argmin(np.abs(middles - target)))


def drift_margins(targets, middles, lows, highs):
    """Least room left inside the window for each target after drift, in percent.

    Each target locks in its nearest band at mid-window (middles, by band code, at the
    bench's conditions). lows and highs hold each band's frequency at the window's low and
    high ends, one row per temperature and supply, NaN where a band was not run. The lock
    point stays inside the window while low <= target <= high, so the room is the smaller of
    high / target - 1 and 1 - low / target, taken over every row. Negative means the lock
    point leaves the window.
    """
    lows = np.atleast_2d(np.asarray(lows, dtype=float))
    highs = np.atleast_2d(np.asarray(highs, dtype=float))
    middles = np.asarray(middles, dtype=float)
    if lows.shape != highs.shape or lows.shape[1] != middles.size:
        raise ValueError("window-end frequencies must be rows of one value a band")
    margins = []
    for target in np.asarray(targets, dtype=float):
        band = nearest_band(middles, target)
        low, high = lows[:, band], highs[:, band]
        if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0) \
                or np.any(high <= low):
            raise ValueError(f"band {band} lacks a drift run for target {target / 1e6:.1f} MHz")
        room = np.minimum(high / target - 1, 1 - low / target)
        margins.append(100 * float(room.min()))
    if not margins:
        raise ValueError("no targets")
    return np.array(margins)


def binding_conditions(lows, highs):
    """Rows that bind the drift margin at each window end, as (low rows, high rows).

    lows and highs hold the window-end frequencies of a few bands, one row per temperature
    and supply and one column per band. The low end leaves the least room where it runs
    fastest and the high end where it runs slowest. Each end gives the sorted rows that
    bind any of the bands, one row when every band picks the same.
    """
    lows = np.atleast_2d(np.asarray(lows, dtype=float))
    highs = np.atleast_2d(np.asarray(highs, dtype=float))
    if lows.shape != highs.shape or lows.size == 0:
        raise ValueError("window-end frequencies must be rows of one value a band, alike at both ends")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))) or np.any(lows <= 0) or np.any(highs <= lows):
        raise ValueError("window-end frequencies must be finite and rise from the low end to the high end")
    fastest = sorted({int(row) for row in np.argmax(lows, axis=0)})
    slowest = sorted({int(row) for row in np.argmin(highs, axis=0)})
    return tuple(fastest), tuple(slowest)


def search_control(vdd):
    """Control voltage at which the band search holds ctrl, vcal_mid at this supply."""
    return round(SEARCH_SHARE * vdd, 4)


def bracket_margin_pct(middles, targets=SEARCH_TARGETS, allowance=LOAD_ALLOWANCE):
    """Room by which the bands at the search's control bracket both targets, in percent.

    middles are the free-running frequencies of the bands at that control. The fastest must
    reach the upper target times allowance, and the slowest must stay under the lower target
    over allowance. The figure is the smaller room of the two, and negative means the
    search cannot bracket that target.
    """
    middles = np.asarray(middles, dtype=float)
    if middles.ndim != 1 or middles.size < 2 or not np.all(np.isfinite(middles)) or np.any(middles <= 0):
        raise ValueError("band frequencies must be a list of at least two positive numbers")
    low, high = targets
    if not (0 < low < high) or allowance < 1:
        raise ValueError(f"targets {targets!r} and allowance {allowance!r} do not describe a search")
    fast = middles.max() / (high * allowance) - 1
    slow = low / (allowance * middles.min()) - 1
    return 100 * float(min(fast, slow))


def searched_band(middles, target, load=LOAD_ALLOWANCE):
    """Band that the search picks for target, from free-running frequencies at vcal_mid.

    The search counts the ring with the loop's loads, which slow it by load, so the band
    whose loaded frequency is nearest the target is taken.
    """
    if not (np.isfinite(load) and load >= 1):
        raise ValueError(f"load factor {load!r} is not a slowing of at least 1")
    return nearest_band(np.asarray(middles, dtype=float) / load, target)


def lock_control(controls, frequency, target):
    """Control voltage at which a band's curve reaches target, from ln f between points.

    The curve must rise with control, and a target outside its span is refused.
    """
    controls = np.asarray(controls, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if controls.ndim != 1 or controls.shape != frequency.shape or controls.size < 2:
        raise ValueError("need matching lists of at least two control points and frequencies")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequency))) or np.any(frequency <= 0):
        raise ValueError("band curve holds a missing or non-positive frequency")
    order = np.argsort(controls)
    controls, frequency = controls[order], frequency[order]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("band curve does not rise with control")
    if not (np.isfinite(target) and frequency[0] <= target <= frequency[-1]):
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside the curve's "
                         f"{frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz")
    return float(np.interp(np.log(target), np.log(frequency), controls))


def log_gain(low, high, step):
    """Relative gain (df/dV)/f from two frequencies step volts apart, as the slope of ln f."""
    low, high, step = float(low), float(high), float(step)
    if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
        raise ValueError(f"frequencies {low!r} and {high!r} are not positive")
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"control step {step!r} is not positive")
    return float(np.log(high / low) / step)
