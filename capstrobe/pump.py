"""Charge pump and bias characterisation."""

import math

import numpy as np

from capstrobe import spice

WINDOW = (0.45, 0.65, 0.85, 1.05, 1.25)
MID = 0.85
CODE = 16
EDGE = 50e-12
SOURCE_OHMS = 100
SLOT = 1.0e-6
SETTLE = 0.4e-6
LEVEL_RAMP = 50e-9
BOTH_ON = 3e-9
NET_FROM = 1e-9
NET_TO = 2.8e-9
SINGLE = 3e-9
OVERLAP = 150e-12
MAX_STEP = 0.25e-9
CHARGE_SPAN = 5e-9
RAMP = 10e-6
START_END = 20e-6
VCAL_LOAD = 20e-15
RAIL_DOWN = 11e-9
RAIL_HOLD = 11e-9
RAIL_RETURN = 2e-9
PROBE_FIRST = 6e-9
PROBE_EVERY = 10e-9
PROBE_COUNT = 15
PROBE_WIDTH = 3e-9
RECOVERED_PCT = 2.0
TEMPS = (-40.0, 27.0, 105.0)

# event times inside a slot
BOTH_AT = SETTLE
UP_AT = SETTLE + 0.1e-6
OVERLAP_AT = SETTLE + 0.3e-6
LONE_UP_AT = SETTLE + 0.4e-6
LONE_DN_AT = SETTLE + 0.5e-6
# A mismatch sample's slot ends once the single UP pulse has been measured
CURRENT_SLOT = UP_AT + SINGLE + 20e-9


class MeasurementError(ValueError):
    pass


def bits(code):
    """Trim bits, LSB first, of a code from 0 to 31."""
    return spice.bits(code, 5)


def pwl(pulses, high, edge=EDGE):
    """PWL points for pulses given as (start, width at half swing)."""
    points = [(0.0, 0.0)]
    for start, width in sorted(pulses):
        if start <= points[-1][0]:
            raise ValueError("pulses overlap or start at zero")
        points += [(start, 0.0), (start + edge, high), (start + width, high), (start + width + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def staircase(levels, slot=SLOT):
    """PWL points that hold the pump at each level for one slot."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        start = index * slot
        points += [(start, levels[index - 1]), (start + LEVEL_RAMP, level)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def bench_circuit(env, code, up_pulses, dn_pulses, pump_wave, supply_wave=None, up_high=False):
    """Bias and pump with real input edges, trim levels and a held pump node."""
    vdd = env["vdd"]
    supply = f"PWL({supply_wave})" if supply_wave else f"{vdd}"
    up_wave = f"{vdd}" if up_high else f"PWL({pwl(up_pulses, vdd)})"
    lines = [spice.preamble(env),
             f"vsup_pump vdd_pump 0 {supply}",
             f"vsup_bias vdd_bias 0 {supply}",
             "xbias ibias_bias vcal_mid vdd_bias 0 bias",
             "vref ibias ibias_bias 0",
             f"cload_vcal vcal_mid 0 {VCAL_LOAD}",
             "xpump up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd_pump 0 charge_pump",
             f"vup_src up_src 0 {up_wave}",
             f"rup up_src up {SOURCE_OHMS}",
             f"vdn_src dn_src 0 PWL({pwl(dn_pulses, vdd)})",
             f"rdn dn_src dn {SOURCE_OHMS}",
             f"vpump pump 0 PWL({pump_wave})"]
    for k, bit in enumerate(bits(code)):
        lines.append(f"vtrim{k} trim{k} 0 {bit * vdd:.4g}")

    # xmu below 0.5 damps the trapezoidal ringing that the held pump source's current
    # otherwise shows, and reltol 1e-4 keeps the overlap charge steady to 0.1 fC
    lines += ["* trap integration, lightly damped for the held pump node",
              ".options method=trap xmu=0.45 reltol=1e-4"]
    return "\n".join(lines) + "\n"


def current_measures(index, base):
    """Net current with both switches on and up current alone, in the slot that starts at base."""
    return [
        f"meas tran inet{index} avg i(vpump) from={base + BOTH_AT + NET_FROM:.6e} to={base + BOTH_AT + NET_TO:.6e}",
        f"meas tran iup{index} avg i(vpump) from={base + UP_AT + 1e-9:.6e} to={base + UP_AT + SINGLE - 0.2e-9:.6e}",
    ]


def level_deck(env, code, levels):
    """Deck that measures the net, up and overlap currents at each pump level.

    The down current is taken as I_up minus the net current with both switches on,
    because a lone DN pulse lets the replica loop move vbn within nanoseconds.
    A lone UP and a lone DN pulse of the overlap's width follow the overlap, so a
    drive that swallows short pulses can't pass as a zero overlap charge.
    """
    up, down, meas = [], [], []
    for index, _ in enumerate(levels):
        base = index * SLOT
        up += [(base + BOTH_AT, BOTH_ON), (base + UP_AT, SINGLE), (base + OVERLAP_AT, OVERLAP),
               (base + LONE_UP_AT, OVERLAP)]
        down += [(base + BOTH_AT, BOTH_ON), (base + OVERLAP_AT, OVERLAP), (base + LONE_DN_AT, OVERLAP)]
        quiet = base + OVERLAP_AT - 20e-9
        meas += current_measures(index, base) + [
            f"meas tran idle{index} avg i(vpump) from={quiet - CHARGE_SPAN:.6e} to={quiet:.6e}",
            f"meas tran qraw{index} integ i(vpump) from={base + OVERLAP_AT - 0.5e-9:.6e} "
            f"to={base + OVERLAP_AT - 0.5e-9 + CHARGE_SPAN:.6e}",
            f"meas tran vdum{index} find v(xpump.dummy) at={quiet:.6e}",
            f"meas tran vlev{index} find v(pump) at={quiet:.6e}",
        ]
        for kind, at in (("up", base + LONE_UP_AT), ("dn", base + LONE_DN_AT)):
            start = at - 0.5e-9
            meas += [f"meas tran q{kind}idle{index} avg i(vpump) from={start - CHARGE_SPAN:.6e} to={start:.6e}",
                     f"meas tran q{kind}{index} integ i(vpump) from={start:.6e} to={start + CHARGE_SPAN:.6e}"]
    stop = len(levels) * SLOT
    names = [f"{kind}{index}" for index in range(len(levels))
             for kind in ("inet", "iup", "idle", "qraw", "vdum", "vlev", "qup", "qupidle", "qdn", "qdnidle")]
    body = ("op\nlet supply_pump = i(vsup_pump)\nlet supply_bias = i(vsup_bias)\n"
            "let reference = i(vref)\nlet vcal = v(vcal_mid)\nprint supply_pump supply_bias reference vcal\n"
            f"tran 20p {stop:.6e} 0 {MAX_STEP:.3g}\n" + "\n".join(meas) + "\n" + "print " + " ".join(names) + "\n")
    title = f"* charge pump levels, code {code}\n"
    return title + bench_circuit(env, code, up, down, staircase(list(levels))) + spice.control(body)


def current_deck(env, code, levels):
    """Deck that measures only the net and up currents at each pump level, for mismatch samples.

    Each slot keeps the level deck's settling and its both-on and single UP pulses at the
    same times, and ends after them.
    """
    up, down, meas = [], [], []
    for index, _ in enumerate(levels):
        base = index * CURRENT_SLOT
        up += [(base + BOTH_AT, BOTH_ON), (base + UP_AT, SINGLE)]
        down += [(base + BOTH_AT, BOTH_ON)]
        meas += current_measures(index, base)
    stop = len(levels) * CURRENT_SLOT
    names = [f"{kind}{index}" for index in range(len(levels)) for kind in ("inet", "iup")]
    body = (f"tran 20p {stop:.6e} 0 {MAX_STEP:.3g}\n" + "\n".join(meas) + "\n" + "print " + " ".join(names) + "\n")
    title = f"* charge pump currents, code {code}\n"
    return title + bench_circuit(env, code, up, down, staircase(list(levels), CURRENT_SLOT)) + spice.control(body)


def parse_currents(text, levels):
    """Per-level up, down and net currents in amperes from a current deck's output."""
    return currents(spice.figures(text), levels)


def currents(found, levels):
    """Up, down and net currents at each level from measured values."""
    rows = []
    for index, level in enumerate(levels):
        i_up = number(found, f"iup{index}")
        i_net = number(found, f"inet{index}")
        rows.append({"level": level, "i_up": i_up, "i_dn": i_up - i_net, "i_net": i_net})
    return rows


def number(found, name):
    """A measured value by name, which must be present and finite."""
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} was not measured")
    return value


def parse_levels(text, levels):
    """Per-level currents in amperes and overlap charge in coulombs from a level deck's output."""
    found = spice.figures(text)
    rows = currents(found, levels)
    for index, row in enumerate(rows):
        i_up, i_dn = row["i_up"], row["i_dn"]
        idle = number(found, f"idle{index}")
        q_up = number(found, f"qup{index}") - number(found, f"qupidle{index}") * CHARGE_SPAN
        q_dn = number(found, f"qdn{index}") - number(found, f"qdnidle{index}") * CHARGE_SPAN
        row.update({
            "charge": number(found, f"qraw{index}") - idle * CHARGE_SPAN,
            "dummy_offset": number(found, f"vdum{index}") - number(found, f"vlev{index}"),
            "pulse_up": q_up / i_up if i_up > 0 else math.nan,
            "pulse_dn": -q_dn / i_dn if i_dn > 0 else math.nan,
        })
    supply = {
        "pump_current": -number(found, "supply_pump"),
        "bias_current": -number(found, "supply_bias"),
        "reference_current": number(found, "reference"),
        "vcal_mid": number(found, "vcal"),
    }
    return rows, supply


def mismatch_pct(row):
    """|I_up - I_dn| over their mean, in percent, from the net current with both switches on."""
    for key in ("i_up", "i_dn", "i_net"):
        value = row.get(key)
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{key} missing at {row.get('level')} V")
    mean = (row["i_up"] + row["i_dn"]) / 2
    if row["i_up"] <= 0 or row["i_dn"] <= 0:
        raise MeasurementError(f"a source delivers no current at {row.get('level')} V")
    return abs(row["i_net"]) / mean * 100.0


def trim_law_pct(results, reference=CODE):
    """Largest departure of I_cp / code from its value at the reference code, in percent.

    results maps each code to its level rows; codes are compared level by level on the mean of
    the up and down currents, so a swapped or missing leg reads as a large departure.
    """
    if reference not in results or len(results) < 2:
        raise MeasurementError(f"trim law needs code {reference} and another code")
    per_unit = {}
    for code, rows in results.items():
        if not rows:
            raise MeasurementError(f"no levels measured at code {code}")
        for row in rows:
            for key in ("i_up", "i_dn"):
                value = row.get(key)
                if value is None or not math.isfinite(value) or value <= 0:
                    raise MeasurementError(f"{key} missing or dead at code {code}, {row.get('level')} V")
            per_unit[code, row["level"]] = (row["i_up"] + row["i_dn"]) / 2 / code
    levels = {level for code, level in per_unit if code == reference}
    worst = 0.0
    for (code, level), value in per_unit.items():
        if level not in levels:
            raise MeasurementError(f"code {code} has level {level} V, which code {reference} lacks")
        worst = max(worst, abs(value / per_unit[reference, level] - 1) * 100.0)
    return worst


def pulses_passed(row):
    """Lone UP and DN pulse widths in seconds, from their charge over their current.

    Each must lie within half and twice the overlap width, else the overlap
    charge at that level means nothing.
    """
    widths = []
    for key in ("pulse_up", "pulse_dn"):
        width = row.get(key)
        if width is None or not math.isfinite(width):
            raise MeasurementError(f"no {key} width at {row.get('level')} V")
        if not OVERLAP / 2 <= width <= 2 * OVERLAP:
            raise MeasurementError(f"a {OVERLAP * 1e12:.0f} ps pulse gave {width * 1e12:.1f} ps of charge "
                                   f"({key}) at {row.get('level')} V")
        widths.append(width)
    return tuple(widths)


def overlap_ps(row):
    """Net overlap charge over the mean current, as the equivalent phase offset in ps."""
    pulses_passed(row)
    mean = (row["i_up"] + row["i_dn"]) / 2
    if not math.isfinite(row["charge"]) or not mean > 0:
        raise MeasurementError(f"no overlap charge or current at {row.get('level')} V")
    return abs(row["charge"]) / mean * 1e12


def worst(rows, measure):
    """Largest value of measure over rows, and the row that gives it."""
    if not rows:
        raise MeasurementError("no levels measured")
    values = [measure(row) for row in rows]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a level has no finite value")
    index = int(np.argmax(values))
    return values[index], rows[index]


def start_deck(env, code=CODE):
    """Deck that ramps the supply from zero in 10 us with the pump idle."""
    vdd = env["vdd"]
    ramp = f"0 0 {RAMP:.6e} {vdd}"
    body = (f"tran 20n {START_END:.6e} 0 20n\n"
            f"meas tran iref_late avg i(vref) from={START_END - 3e-6:.6e} to={START_END - 2e-6:.6e}\n"
            f"meas tran iref_end avg i(vref) from={START_END - 1e-6:.6e} to={START_END - 0.1e-6:.6e}\n"
            "print iref_late iref_end\n")
    title = "* bias start-up on a supply ramp\n"
    circuit = bench_circuit(env, code, [], [], f"0 {MID}", supply_wave=ramp)
    return title + circuit + spice.control(body)


def started(text, reference):
    """1 when the ramped bias settles within 5% of the DC reference current, else 0."""
    found = spice.figures(text)
    late = number(found, "iref_late")
    end = number(found, "iref_end")
    if not math.isfinite(reference) or reference <= 0:
        raise MeasurementError("no DC reference current to compare with")
    steady = abs(end - late) <= 0.01 * reference
    return int(steady and abs(end - reference) <= 0.05 * reference), end


def unit_current_deck(env, code=CODE, level=MID, temps=TEMPS):
    """Deck that holds UP on at the window middle and solves it at each temperature at the deck's corner.

    Each temperature gets its own operating point, because a DC sweep of the
    temperature carries a poly resistor overflow from one point into the next.
    """
    points = [f"option temp={temp:g}\nop\nlet iup{index} = i(vpump)\nprint iup{index}"
              for index, temp in enumerate(temps)]
    body = "\n".join(points) + "\n"
    title = f"* pump unit current over temperature, code {code}\n"
    return title + bench_circuit(env, code, [], [], f"0 {level}", up_high=True) + spice.control(body)


def unit_currents(text, code=CODE, temps=TEMPS):
    """Unit current in amperes by temperature, from a unit current deck's output."""
    found = spice.figures(text)
    currents = {temp: number(found, f"iup{index}") / code for index, temp in enumerate(temps)}
    if not all(current > 0 for current in currents.values()):
        raise MeasurementError("the up source delivers no current at some temperature")
    return currents


def hot_over_cold(currents):
    """Unit current at the hottest temperature over that at the coldest."""
    if len(currents) < 2:
        raise MeasurementError("two temperatures at least are needed for a ratio")
    cold = currents[min(currents)]
    hot = currents[max(currents)]
    if not (math.isfinite(cold) and math.isfinite(hot)) or cold <= 0 or hot <= 0:
        raise MeasurementError("no unit current at a temperature end")
    return hot / cold


def characterise(env, code=CODE, level=MID, workdir=None):
    """I_unit, I_cp and the net overlap charge at one trim code and pump level, at the deck's corner."""
    if bits(code) == [0] * 5:
        raise ValueError("code 0 has no unit current")
    workdir = workdir or env["dir"]
    text = spice.run(level_deck(env, code, [level]), f"pump_{code}", workdir)
    rows, supply = parse_levels(text, [level])
    row = rows[0]
    i_cp = (row["i_up"] + row["i_dn"]) / 2
    return {
        "i_cp": i_cp,
        "i_unit": i_cp / code,
        "i_up": row["i_up"],
        "i_dn": row["i_dn"],
        "mismatch_pct": mismatch_pct(row),
        "overlap_charge": row["charge"],
        "overlap": OVERLAP,
        "vcal_mid": supply["vcal_mid"],
    }


def recovery_times():
    """Start of each both-on probe pulse after the pump node returns to its level."""
    back = SETTLE + RAIL_DOWN + RAIL_HOLD + RAIL_RETURN
    return [back + PROBE_FIRST + k * PROBE_EVERY for k in range(PROBE_COUNT)]


def recovery_deck(env, code=CODE, level=MID):
    """Deck in which a long DN rails the pump node to 0 V before the node returns to level.

    Both-on probe pulses then read the net current while the replica loop recovers.
    """
    back = SETTLE + RAIL_DOWN + RAIL_HOLD + RAIL_RETURN
    wave = (f"0 {level} {SETTLE:.6e} {level} {SETTLE + RAIL_DOWN:.6e} 0 "
            f"{SETTLE + RAIL_DOWN + RAIL_HOLD:.6e} 0 {back:.6e} {level}")
    probes = [(start, PROBE_WIDTH) for start in recovery_times()]
    meas = [f"meas tran inet{k} avg i(vpump) from={start + NET_FROM:.6e} to={start + NET_TO:.6e}"
            for k, (start, _) in enumerate(probes)]
    stop = probes[-1][0] + PROBE_WIDTH + 2e-9
    body = (f"tran 20p {stop:.6e} 0 {MAX_STEP:.3g}\n" + "\n".join(meas) + "\n"
            + "print " + " ".join(f"inet{k}" for k in range(len(probes))) + "\n")
    title = f"* charge pump recovery from a railed pump node, code {code}\n"
    circuit = bench_circuit(env, code, probes, [(SETTLE, RAIL_DOWN)] + probes, wave)
    return title + circuit + spice.control(body)


def recovery_ns(text, i_cp):
    """Nanoseconds from the node's return until the net current stays within 2% of i_cp of its final value."""
    if not math.isfinite(i_cp) or i_cp <= 0:
        raise MeasurementError("no pump current to compare the recovery with")
    found = spice.figures(text)
    times = recovery_times()
    back = SETTLE + RAIL_DOWN + RAIL_HOLD + RAIL_RETURN
    net = [number(found, f"inet{k}") for k in range(len(times))]
    tolerance = RECOVERED_PCT / 100 * i_cp

    # require the last two probes to agree, since a pump still moving has no recovery time
    if abs(net[-2] - net[-1]) > tolerance:
        raise MeasurementError("the pump has not recovered by the last probe")

    # walk back from the end while the probes stay near the final value
    first = len(net) - 1
    while first > 0 and abs(net[first - 1] - net[-1]) <= tolerance:
        first -= 1
    return (times[first] - back) * 1e9
