"""Logic bench cases against the loop model."""

import time as wall

import cocotb

from capstrobe import cosim
from capstrobe.cosim import BAND, COUNT, CTRL, STATES, TRIM, DrivenMdll, Harness, Reference

T_REF = 10e-9
LOCK_LIMIT = 20e-6
RELOCK_LIMIT = 20e-6
# clean compares in TRACK that make a lock, as the lock detector counts them
LOCK_CYCLES = 64

# runs at N = 8 that later cases take their timing from
BASELINE = {}


class Case:
    """Named checks of one case, written to the results file when it ends."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.started = wall.process_time()
        print(f"[logic] case {name}", flush=True)

    def check(self, label, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"label": label, "passed": passed, "detail": detail})
        print(f"[logic]   {'ok  ' if passed else 'MISS'} {label}{': ' + detail if detail else ''}", flush=True)
        return passed

    def finish(self, error=None):
        if error is not None:
            self.check("case ran to its end", False, f"{type(error).__name__}: {error}")
        cpu = wall.process_time() - self.started
        print(f"[logic]   {self.name} done in {cpu:.1f} s CPU", flush=True)
        cosim.report({"name": self.name, "checks": self.checks, "figures": self.figures, "cpu_s": cpu})


def case(function):
    """A cocotb test that reports its checks, and a crash as a failed check."""

    @cocotb.test(name=function.__name__, timeout_time=200, timeout_unit="us")
    async def test(dut):
        record = Case(function.__name__)
        try:
            await function(dut, record)
        except Exception as error:
            record.finish(error)
        else:
            record.finish()

    return test


def params():
    return cosim.load_job()[1]


def us(seconds):
    return "never" if seconds is None else f"{seconds * 1e6:.3f} us"


async def start(dut, divide=8, reference=None, model_params=None):
    model_params = model_params or params()
    mdll = DrivenMdll(model_params, reference)
    harness = Harness(dut, mdll)
    await harness.start()
    if divide != 8:
        await harness.apb.write(CTRL, 1 | (divide << 4))
    return harness


async def lock_checks(record, harness, divide, limit=LOCK_LIMIT):
    """Checks of a lock from reset; returns the lock time."""
    locked = await harness.wait_for("locked", 1, limit)
    record.check(f"locked within {limit * 1e6:.0f} us at N = {divide}", locked is not None, us(locked))
    if locked is None:
        return None
    await harness.wait(1e-6)
    mdll = harness.mdll
    band = await harness.apb.read(BAND)
    expected = cosim.nearest_band(mdll.params, divide)
    record.check("band nearest the target at mid-window", band == expected, f"band {band}, expected {expected}")
    record.check("model runs at the written N", harness.levels["n"] == divide, f"n = {harness.levels['n']}")
    status = await harness.apb.status()
    record.check("STATUS reads locked", status["locked"] == 1 and status["cal_fail"] == 0,
                 f"locked {status['locked']}, cal_fail {status['cal_fail']}")
    closed = harness.last("close", 1)
    seen = cosim.windows(mdll, closed + 20 * T_REF, harness.now)
    record.check("every window injected once closed", seen["empty"] == 0 and seen["injected"] >= seen["edges"] - 1,
                 f"{seen['injected']} injections, {seen['empty']} empty, {seen['edges']} edges")
    span = cosim.error_span(mdll.compare_errors, harness.now - 64 * T_REF)
    record.check("compare error under 50 ps over the last 64 cycles", span is not None and span[1] < 50e-12,
                 "no compare" if span is None else f"{span[1] * 1e12:.1f} ps")
    return locked


async def baseline(dut, record):
    """Lock at N = 8 from reset, with the times that later cases aim at."""
    harness = await start(dut)
    locked = await lock_checks(record, harness, 8)
    gain = await harness.apb.read(COUNT)
    trim = await harness.apb.read(TRIM)
    expected = cosim.expected_gain(harness.mdll.params, harness.levels["band"])
    record.check("gain count near 256 K from the model", abs(gain - expected) <= 3, f"{gain}, model {expected:.1f}")
    record.check("trim from the gain count", trim == cosim.trim_for(gain), f"trim {trim}, for {gain}: {cosim.trim_for(gain)}")
    states = harness.history("state_code")
    BASELINE.update({
        "lock": locked,
        "close": harness.first("close", 1),
        "gain_second": next((time for time, value in states if value == STATES.index("gain_second")), None),
        "band": await harness.apb.read(BAND),
        "trim": trim,
        "gain": gain,
    })
    harness.stop()
    print(f"[logic]   baseline: lock {us(BASELINE['lock'])}, close {us(BASELINE['close'])}, "
          f"band {BASELINE['band']}, trim {trim}, gain {gain}", flush=True)


def need(key):
    if BASELINE.get(key) is None:
        raise cosim.CosimError(f"the N = 8 lock gave no {key} time")
    return BASELINE[key]


def reference_index(time):
    """Index of the first reference edge at or after time."""
    return int(-(-(time - Reference().first) // T_REF))


@case
async def lock_n8(dut, record):
    await baseline(dut, record)


@case
async def lock_n4(dut, record):
    harness = await start(dut, 4)
    await lock_checks(record, harness, 4)
    harness.stop()


@case
async def cal_fail(dut, record):
    # A 200 MHz reference asks for 1.6 GHz at N = 8, above every band
    harness = await start(dut, reference=Reference(period=5e-9))
    await harness.wait(8e-6)
    status = await harness.apb.status()
    record.check("STATUS reads cal_fail", status["cal_fail"] == 1, f"STATUS {status}")
    record.check("sequence parked in fail", status["state"] == STATES.index("fail"), STATES[status["state"]])
    record.check("loop left open", harness.first("loop_en", 1) is None and harness.first("inj_en", 1) is None
                 and harness.levels["hold"] == 1, f"loop_en {harness.levels['loop_en']}, hold {harness.levels['hold']}")
    record.check("never locked", harness.first("locked", 1) is None)
    harness.stop()


@case
async def missing_edge(dut, record):
    missed = reference_index(need("lock") + 1e-6)
    harness = await start(dut, reference=Reference(missing=(missed,)))
    when = Reference().first + missed * T_REF
    await harness.wait(max(when - 50e-9 - harness.now, 1e-12))
    record.check("locked before the missing edge", harness.pin("locked") == 1, us(harness.first("locked", 1)))
    relocked = None
    await harness.wait(2e-6)
    if harness.pin("locked") == 1 and harness.first("locked", 0, after=when) is None:
        relocked = when
    else:
        relocked = await harness.wait_for("locked", 1, RELOCK_LIMIT)
    record.check("locked again after the missing edge", relocked is not None,
                 "held lock" if relocked == when else us(relocked))
    record.check("ref_lost pin never set", harness.first("ref_lost", 1) is None, us(harness.first("ref_lost", 1)))
    status = await harness.apb.status()
    record.check("STATUS ref_lost clear", status["ref_lost"] == 0, f"STATUS {status}")
    seen = cosim.windows(harness.mdll, when - T_REF, when + T_REF)
    record.check("model saw the empty window", seen["empty"] >= 1, f"{seen['empty']} empty windows")
    harness.stop()


def spans_risen(harness, name, start, end):
    """(rise, fall) of each span in which a traced level rises to 1 after start and before end;
    a span still high at end is cut there."""
    spans, rise = [], None
    for time, value in harness.history(name):
        if time <= start or time >= end:
            continue
        if value == 1 and rise is None:
            rise = time
        elif value != 1 and rise is not None:
            spans.append((rise, time))
            rise = None
    if rise is not None:
        spans.append((rise, end))
    return spans


def lock_qualified(harness, after):
    """Earliest time a lock can be true: LOCK_CYCLES reference cycles into the first TRACK entered
    after the given time, or None while the sequence has not entered it."""
    track = harness.first("state_code", STATES.index("track"), after=after)
    return None if track is None else track + LOCK_CYCLES * T_REF


async def stopped_reference(record, harness, start, end, locked_before, tag=""):
    """Checks while the reference is stopped and after it returns; tag begins each check's label."""
    def check(label, passed, detail=""):
        return record.check(tag + label, passed, detail)

    if locked_before:
        await harness.wait(max(start - 50e-9 - harness.now, 1e-12))
        check("locked before the stop", harness.pin("locked") == 1)
    lost = await harness.wait_for("ref_lost", 1, end - harness.now - 200e-9, step=10e-9)
    check("ref_lost pin set while stopped", lost is not None and lost < end, us(lost))
    await harness.wait(max(end - 150e-9 - harness.now, 1e-12))
    status = await harness.apb.status()
    check("STATUS read over APB while clk_ref is stopped", status["ref_lost"] == 1 and status["locked"] == 0,
          f"STATUS {status}")
    check("locked pin low while stopped", harness.pin("locked") == 0)
    check("UP, DN, SHARE and injection masked while stopped",
          harness.levels["loop_en"] == 0 and harness.levels["inj_en"] == 0,
          f"loop_en {harness.levels['loop_en']}, inj_en {harness.levels['inj_en']}")
    back = await harness.wait_for("ref_lost", 0, 1e-6 + end - harness.now, step=10e-9)
    check("ref_lost pin clears when the reference returns", back is not None, us(back))

    # The relock is the pin's first rise once the restarted sequence can have qualified a lock
    relocked, qualified = None, None
    while relocked is None and harness.now < end + RELOCK_LIMIT:
        await harness.wait(50e-9)
        qualified = lock_qualified(harness, end)
        if qualified is not None:
            relocked = harness.first("locked", 1, after=qualified)
    check(f"locked again within {RELOCK_LIMIT * 1e6:.0f} us of the return",
          relocked is not None and relocked - end < RELOCK_LIMIT, us(relocked))

    # Neither the pin nor STATUS.locked may rise from the stop until the restarted sequence has had
    # its LOCK_CYCLES clean cycles in TRACK; a span that began before the stop is the old lock
    # until the watchdog clears it, which the checks above bound
    limit = qualified if qualified is not None else harness.now
    false_s, found = 0.0, []
    for name, label in (("locked", "pin"), ("locked_bus", "STATUS")):
        spans = spans_risen(harness, name, start, limit)
        false_s = max(false_s, sum(fall - rise for rise, fall in spans))
        found += [f"{label} high {(fall - rise) * 1e9:.1f} ns from {us(rise)}" for rise, fall in spans]
    record.figures["false_lock_s"] = max(false_s, record.figures.get("false_lock_s", 0.0))
    check(f"locked pin and STATUS.locked low from the loss until {LOCK_CYCLES} cycles into TRACK",
          not found, "; ".join(found) or f"low until {us(limit)}")
    return lost


@case
async def lost_while_locked(dut, record):
    begin = need("lock") + 1e-6
    end = begin + 3e-6
    harness = await start(dut, reference=Reference(stops=((begin, end),)))
    lost = await stopped_reference(record, harness, begin, end, True)
    if lost is not None:
        record.check("ref_lost within ten reference periods", lost - begin < 10 * T_REF, f"{(lost - begin) * 1e9:.0f} ns")
    harness.stop()


@case
async def lost_return_phase(dut, record):
    # A reference that comes back after a loss keeps no phase with the one that left, so the
    # return lands anywhere in the divided clock's cycle; three stops return it 2.5, 5 and 7.5 ns
    # later than the old grid, each after the relock from the last
    shift, stops, steps = 2.5e-9, [], []
    for index in range(3):
        begin = need("lock") + 2e-6 + index * 16e-6
        stops.append((begin, begin + 3e-6))
        steps.append((begin + 3e-6, shift))
    harness = await start(dut, reference=Reference(stops=tuple(stops), steps=tuple(steps)))
    for index, (begin, end) in enumerate(stops):
        late = (index + 1) * shift
        await stopped_reference(record, harness, begin, end, True, f"return {late * 1e9:.1f} ns late: ")
    harness.stop()


@case
async def lost_in_calibration(dut, record):
    begin = need("gain_second") + 1.3e-6
    end = begin + 2e-6
    harness = await start(dut, reference=Reference(stops=((begin, end),)))
    await stopped_reference(record, harness, begin, end, False)
    await harness.wait(1e-6)
    band, trim, gain = await harness.apb.read(BAND), await harness.apb.read(TRIM), await harness.apb.read(COUNT)
    record.check("band, trim and gain as without the stop",
                 band == BASELINE["band"] and trim == BASELINE["trim"] and abs(gain - BASELINE["gain"]) <= 2,
                 f"band {band}, trim {trim}, gain {gain} against {BASELINE['band']}, {BASELINE['trim']}, "
                 f"{BASELINE['gain']}")
    harness.stop()


@case
async def lost_in_closure(dut, record):
    begin = need("close") + 1e-9
    end = begin + 3e-6
    harness = await start(dut, reference=Reference(stops=((begin, end),)))
    await stopped_reference(record, harness, begin, end, False)
    harness.stop()


@case
async def ring_off(dut, record):
    harness = await start(dut)
    locked = await harness.wait_for("locked", 1, LOCK_LIMIT)
    record.check("locked before the disturbance", locked is not None, us(locked))
    if locked is None:
        harness.stop()
        return
    await harness.wait(500e-9)

    # Stop the pump and move the ring 4% fast, so only the compare error can tell
    mdll = harness.mdll
    harness.force(trim=0)
    divide = harness.levels["n"]
    mdll.set_ctrl(cosim.ctrl_for(mdll.params, harness.levels["band"], T_REF / divide / 1.04))
    moved = harness.now
    await harness.wait(20 * T_REF)
    dropped = harness.first("locked", 0, after=moved)
    record.check("lock cleared within 20 cycles", dropped is not None, us(dropped))

    # Until lock clears and the sequence restarts, the reference must still land in every window
    until = dropped if dropped is not None else harness.now
    seen = cosim.windows(mdll, moved, until)
    record.check("every window injected while the error is flagged",
                 seen["injected"] >= seen["edges"] - 1 and seen["empty"] == 0,
                 f"{seen['injected']} injections, {seen['empty']} empty windows, {seen['edges']} reference edges")
    await harness.wait(10e-6)
    again = harness.first("locked", 1, after=moved)
    record.check("lock never returns with the ring off", again is None, us(again))
    harness.stop()


async def gain_case(dut, record, divide):
    harness = await start(dut, divide)
    await lock_checks(record, harness, divide)
    gain = await harness.apb.read(COUNT)
    trim = await harness.apb.read(TRIM)
    expected = cosim.expected_gain(harness.mdll.params, harness.levels["band"])
    record.check("gain count near 256 K from the model", abs(gain - expected) <= 3, f"{gain}, model {expected:.1f}")
    record.check("trim from the gain count", trim == cosim.trim_for(gain), f"trim {trim}, for {gain}: {cosim.trim_for(gain)}")
    harness.stop()


@case
async def gain_n5(dut, record):
    await gain_case(dut, record, 5)


@case
async def gain_n7(dut, record):
    await gain_case(dut, record, 7)


@case
async def write_n_locked(dut, record):
    harness = await start(dut)
    locked = await harness.wait_for("locked", 1, LOCK_LIMIT)
    record.check("locked at N = 8", locked is not None, us(locked))
    error = await harness.apb.write(CTRL, 1 | (6 << 4))
    written = harness.now
    record.check("write of N = 6 accepted", error == 0)
    await harness.wait(1e-6)
    record.check("sequence restarted", harness.first("locked", 0, after=written) is not None
                 and harness.first("state_code", STATES.index("bias"), after=written) is not None)
    await lock_checks(record, harness, 6, RELOCK_LIMIT)
    harness.stop()


@case
async def bad_n(dut, record):
    harness = await start(dut)
    locked = await harness.wait_for("locked", 1, LOCK_LIMIT)
    record.check("locked at N = 8", locked is not None, us(locked))
    written = harness.now
    for divide in (3, 9):
        error = await harness.apb.write(CTRL, 1 | (divide << 4))
        record.check(f"write of N = {divide} refused with PSLVERR", error == 1)
    status = await harness.apb.status()
    control = await harness.apb.read(CTRL)
    record.check("STATUS reads bad_config", status["bad_config"] == 1, f"STATUS {status}")
    record.check("N stays 8", (control >> 4) & 15 == 8, f"CTRL {control:#x}")
    await harness.wait(2e-6)
    record.check("no restart and lock held", harness.first("locked", 0, after=written) is None
                 and harness.pin("locked") == 1)
    await harness.apb.write(cosim.STATUS, 1 << 4)
    status = await harness.apb.status()
    record.check("bad_config clears on write", status["bad_config"] == 0, f"STATUS {status}")
    harness.stop()


@case
async def overrides(dut, record):
    harness = await start(dut)
    await harness.apb.write(BAND, 3)
    await harness.apb.write(TRIM, 20)
    await harness.apb.write(CTRL, 1 | (8 << 4) | (1 << 9) | (1 << 10))
    written = harness.now
    locked = await harness.wait_for("locked", 1, LOCK_LIMIT)
    record.check("locked with band and trim set over APB", locked is not None, us(locked))
    search = harness.first("state_code", STATES.index("search"), after=written)
    record.check("band search skipped", search is None, us(search))
    bands = {value for time, value in harness.history("band") if time > written + 1e-6}
    record.check("model ran in band 3 alone", bands == {3} or (not bands and harness.levels["band"] == 3),
                 f"bands {sorted(bands) or [harness.levels['band']]}")
    record.check("model ran at trim 20 after calibration", harness.levels["trim"] == 20, f"trim {harness.levels['trim']}")
    band, trim = await harness.apb.read(BAND), await harness.apb.read(TRIM)
    record.check("BAND and TRIM read the override values", (band, trim) == (3, 20), f"band {band}, trim {trim}")
    harness.stop()


@case
async def ring_off_at_closure(dut, record):
    harness = await start(dut)
    settle = None
    while settle is None and harness.now < LOCK_LIMIT:
        await harness.wait(20e-9)
        settle = harness.first("state_code", STATES.index("settle"))
    record.check("closure reached", settle is not None, us(settle))
    if settle is None:
        harness.stop()
        return

    # Stop the pump and hold the ring 4% fast from the restart on
    mdll = harness.mdll
    harness.force(trim=0)
    mdll.set_ctrl(cosim.ctrl_for(mdll.params, harness.levels["band"], T_REF / harness.levels["n"] / 1.04))
    moved = harness.now
    await harness.wait(3e-6)
    seen = cosim.windows(mdll, moved, harness.now)
    left = [time for time, value in harness.history("state_code") if time > moved and value != STATES.index("track")]
    span = cosim.error_span(mdll.compare_errors, moved + 10 * T_REF)
    record.check("every window injected", seen["injected"] >= seen["edges"] - 1 and seen["empty"] == 0,
                 f"{seen['injected']} injections, {seen['empty']} empty, {seen['edges']} edges")
    record.check("every compare error above the sampler threshold", span is not None and span[0] > 80e-12,
                 "no compare" if span is None else f"least {span[0] * 1e12:.0f} ps")
    record.check("loop closed throughout", not left, f"{len(left)} state changes")
    record.check("never locked with the ring 4% off", harness.first("locked", 1) is None, us(harness.first("locked", 1)))
    harness.stop()


async def preset_run(dut, record, offset):
    """Run from reset to closure with the reference offset; returns the preset's direction and
    the ring's lead over its target once the preset has been shared."""
    reference = Reference(offset=offset)
    harness = await start(dut, reference=reference)
    closing = None
    while closing is None and harness.now < LOCK_LIMIT:
        await harness.wait(20e-9)
        closing = harness.first("close", 1)
    record.check(f"closure reached with the reference {100 * offset:+.1f}% off", closing is not None, us(closing))
    if closing is None:
        harness.stop()
        return None
    mdll = harness.mdll
    preset = harness.first("state_code", STATES.index("preset"))
    pulses = [kind for begin, _, kind in mdll.cal_pulses if begin > preset]
    shares = [abs(step) for when, step in mdll.shares if when > preset and abs(step) > 1e-6]
    divide, band = harness.levels["n"], harness.levels["band"]
    target = reference.period / (1 + offset) / divide
    lead = target / mdll.params.period(band, mdll.ctrl) - 1

    # One pulse's step in frequency, from the mean ctrl step of the preset's SHAREs
    unit = sum(shares) / len(shares) if shares else 0.0
    step = mdll.params.period(band, mdll.ctrl) / mdll.params.period(band, mdll.ctrl + unit) - 1 if unit else 0.0

    # first compare after closure
    await harness.wait(20 * T_REF)
    first = next((error for when, error in mdll.compare_errors if when > closing), None)
    harness.stop()
    return {"pulses": pulses, "lead": lead, "step": step, "first": first}


@case
async def preset_direction(dut, record):
    # A reference 1.5% fast of 100 MHz leaves the ring above its target after the gain pulse, and
    # one 3% slow puts the next band 5.7% under it at mid-window, so the presets run both ways
    found = {}
    for offset in (0.015, -0.03):
        result = await preset_run(dut, record, offset)
        if result is None:
            continue
        kinds = set(result["pulses"])
        direction = "up" if kinds == {"up"} else "dn" if kinds == {"dn"} else None
        found[direction] = result
        detail = (f"{len(result['pulses'])} {direction} pulses, ring {100 * result['lead']:+.2f}% fast, "
                  f"step {100 * result['step']:.2f}%, first compare "
                  + ("none" if result["first"] is None else f"{result['first'] * 1e12:+.0f} ps"))
        # a fifth, not a quarter, because the pulses' ctrl steps differ a little from the mean
        record.check(f"preset leaves the ring fast by a fifth of a step or more ({100 * offset:+.1f}%)",
                     direction is not None and result["step"] > 0 and result["lead"] >= 0.2 * result["step"],
                     detail)
        record.check(f"lead under a step and a half ({100 * offset:+.1f}%)",
                     result["step"] > 0 and result["lead"] < 1.5 * result["step"], detail)
        record.check(f"first compare finds the ring early ({100 * offset:+.1f}%)",
                     result["first"] is not None and -0.8e-9 < result["first"] < 0, detail)
    record.check("presets run in both directions", set(found) == {"up", "dn"}, f"directions {sorted(map(str, found))}")

    # 6.8% fast puts band 2 3.7% under its target at mid-window, so the gain pulse alone leaves
    # the ring fast by less than the quarter step, which pulses down could only make slower
    result = await preset_run(dut, record, 0.068)
    if result is not None:
        record.check("a ring fast by under the margin takes no pulse", not result["pulses"] and result["lead"] >= 0,
                     f"{len(result['pulses'])} pulses, ring {100 * result['lead']:+.2f}% fast")
