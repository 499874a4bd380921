"""Ring band curves."""

from pathlib import Path

import numpy as np

from capstrobe import spice
from capstrobe.edges import crossings
from capstrobe.spice import SimulationError

BANDS = tuple(range(16))
WINDOW = (0.45, 1.25)

# Cycles skipped while the ring starts, and the least number then measured
SETTLE_CYCLES = 3
MEASURED_CYCLES = 6
STEPS_PER_CYCLE = 50

# Period guesses that size each run, relative to band 0 at the window top
SCOUT_PERIOD = (0.4e-9, 2.5e-9)
CODE_GROWTH = 0.14
CONTROL_SLOPE = 0.55
MARGIN = 1.3


def bits(band):
    """Band code as its four bits, LSB first."""
    return spice.bits(band, 4)


def relative_period(band, control):
    """Expected period of a point against band 0 at the window top."""
    return (1 + CODE_GROWTH * band) * (1 + CONTROL_SLOPE * max(WINDOW[1] - control, 0))


def run_times(shortest, longest):
    """Stop time and largest step for a run whose period lies between the two."""
    stop = longest * (SETTLE_CYCLES + MEASURED_CYCLES + 2)
    largest = shortest / (1.1 * STEPS_PER_CYCLE)
    return stop, largest


def circuit(env):
    """Free-running ring with its next-stage loads, arm and ref held low."""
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
        "* control with the filter capacitor, settled within a few picoseconds of the start",
        f"vctrl ctrl_source 0 dc {WINDOW[0]}",
        "rctrl ctrl_source ctrl 10",
        "cctrl ctrl 0 0.6p",
        "",
        "* band bits",
    ]
    lines += [f"vb{bit} band{bit} 0 dc 0" for bit in range(4)]
    lines += [
        "",
        "xring ref arm ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n vdd 0 ring",
        "",
        "* next stages: counter clock on x0, buffer on x2, detector and mux on x4",
    ]
    for node in ("x0", "x2", "x4"):
        lines.append(f"xload_n_{node} load_{node} {node} 0 0 {load[0]}")
        lines.append(f"xload_p_{node} load_{node} {node} vdd_load vdd_load {load[1]}")
        lines.append(f"cload_{node} load_{node} 0 5f")
    lines.append("")
    return "\n".join(lines) + "\n"


def data_name(name, index):
    return f"{name}_{index:03d}.txt"


def deck(env, points, spans, name):
    """One deck that runs every (band, control) point in turn.

    Each point's (shortest, longest) expected period sizes its stop time and step.
    """
    vdd = env["vdd"]
    body = []
    for index, ((band, control), (shortest, longest)) in enumerate(zip(points, spans)):
        stop, largest = run_times(shortest, longest)
        body.append(f"echo point {index} band {band} ctrl {control}")
        body.append(f"alter vctrl dc = {control}")
        for bit, level in enumerate(bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd}")
        # Start from all nodes at 0 V, not from the ring's metastable operating point,
        # where the solver has returned spurious mux release-timer states (tens of volts).
        body.append(f"tran {largest:.4g} {stop:.4g} 0 {largest:.4g} uic")
        body.append(f"wrdata {data_name(name, index)} v(x4) v(x2) i(vsupply)")
        body.append("destroy all")
    return circuit(env) + spice.control("\n".join(body)) + ".end\n"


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


def band_curves(env, workdir, bands=BANDS, controls=WINDOW, name="ring_bands"):
    """Free-running frequency in Hz and ring supply power in W for each band and control.

    Both come back as arrays shaped (len(bands), len(controls)).
    """
    workdir = Path(workdir)

    # scout the corner on band 0 at the window top
    scout = f"{name}_scout"
    run(deck(env, [(0, WINDOW[1])], [SCOUT_PERIOD], scout), scout, workdir, 1)
    reference, _ = measure(env, workdir, scout, 0)

    # run every point sized from the scout
    points = [(band, control) for band in bands for control in controls]
    spans = [(reference * relative_period(band, control) / MARGIN,
              reference * relative_period(band, control) * MARGIN) for band, control in points]
    run(deck(env, points, spans, name), name, workdir, len(points))
    frequency = np.empty(len(points))
    power = np.empty(len(points))
    for index in range(len(points)):
        period, power[index] = measure(env, workdir, name, index)
        frequency[index] = 1 / period
    shape = (len(bands), len(controls))
    return frequency.reshape(shape), power.reshape(shape)


def run(text, name, workdir, count):
    """Run a deck after clearing its data files, so no earlier run's data is read."""
    for index in range(count):
        (workdir / data_name(name, index)).unlink(missing_ok=True)
    spice.run(text, name, workdir)


def measure(env, workdir, name, index):
    """Period and ring supply power of one run."""
    data = spice.read_wrdata(Path(workdir) / data_name(name, index), ["x4", "x2", "supply"])
    period, (start, stop) = oscillation(data["time"], data["x4"], env["vdd"])
    span = (data["time"] >= start) & (data["time"] <= stop)
    charge = np.trapezoid(data["supply"][span], data["time"][span])
    return period, -charge * env["vdd"] / (stop - start)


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
