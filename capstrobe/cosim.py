"""Logic against the loop model under cocotb."""

import json
import os
import shutil
import sys
from pathlib import Path

from .model import LEVELS, Mdll, Params, Reference

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["capstrobe_sync.sv", "capstrobe_trim.sv", "capstrobe_lock.sv", "capstrobe_sequencer.sv",
           "capstrobe_regs.sv", "capstrobe_top.sv"]
TOP = "capstrobe_top"
JOB = "CAPSTROBE_COSIM_JOB"
RESULTS = "CAPSTROBE_COSIM_RESULTS"

# analog outputs that the logic samples, against the clocks that sample them
DATA_PINS = ("gray", "late", "early")
CLOCK_PINS = ("ref", "clk_div")
INPUTS = {"ref": "clk_ref", "clk_div": "clk_div", "gray": "gray", "late": "late", "early": "early"}
STATUS_PINS = ("locked", "ref_lost")
# traced beside the pins: the sequencer's state, and STATUS.locked as the bus domain holds it
TRACED = STATUS_PINS + ("state_code", "locked_bus")

# Logic outputs reach the analog a flop delay after their clock edge. The closure depends on
# it, because the counter reset must be let go after the injected edge and before the next.
OUTPUT_DELAY = 0.4e-9

# register map
CTRL, STATUS, BAND, TRIM, COUNT = 0x00, 0x04, 0x08, 0x0C, 0x10
STATES = ("off", "bias", "search", "gain_first", "gain_pulse", "gain_second", "trim", "preset", "close",
          "settle", "track", "fail")


class CosimError(RuntimeError):
    pass


def femtoseconds(seconds):
    return int(round(seconds * 1e15))


class DrivenMdll(Mdll):
    """The model with logic levels applied at a time of their own.

    The model runs on between output changes, which can be microseconds while the reference is
    stopped. A tick every TICK seconds hands control back, so a level that the logic changes on
    its bus clock reaches the model within one tick.
    """

    TICK = 50e-9

    def __init__(self, params, reference=None, temp=None):
        super().__init__(params, reference, temp)
        self.shown["tick"] = 0
        self.post(self.TICK, "tick")

    def handle(self, kind, data):
        if kind == "levels":
            self.set(**data)
        elif kind == "tick":
            self.show("tick", 1 - self.shown["tick"])
            self.post(self.now + self.TICK, "tick")
        else:
            super().handle(kind, data)

    def apply(self, time, levels):
        """Apply levels at time, or now if time has passed."""
        self.post(max(time, self.now), "levels", dict(levels))


def ctrl_for(params, band, period):
    """Control voltage at which a band runs at period, by bisection over the window."""
    low, high = params.window
    slow, fast = params.period(band, low), params.period(band, high)
    if not min(slow, fast) <= period <= max(slow, fast):
        raise CosimError(f"band {band} cannot run at {period * 1e9:.4f} ns inside the window")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (params.period(band, middle) > period) == (slow > fast):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def nearest_band(params, divide, f_ref=100e6):
    """Band whose ring frequency at mid-window is nearest N times the reference."""
    target = divide * f_ref
    errors = [abs(1 / params.period(band, params.vcal_mid) - target) for band in range(16)]
    return errors.index(min(errors))


def expected_gain(params, band, code=16, f_ref=100e6, cycles=256):
    """Ring-cycle difference over the gain count for one pulse one ring period wide."""
    period = params.period(band, params.vcal_mid)
    step = params.pump_slope[code] * period
    after = params.period(band, params.vcal_mid + step)
    return cycles * (1 / after - 1 / period) / f_ref


def trim_for(gain, cal_code=16, first=4, last=31):
    """Trim code that the logic derives from a gain count, nearest a calibrated K of 0.23."""
    goal = 294 * cal_code
    misses = {code: abs(5 * code * gain - goal) for code in range(first, last + 1)}
    return min(misses, key=lambda code: (misses[code], code))


def reference_edges(reference, start, end):
    """Rising reference edges that are present in (start, end]."""
    spacing = reference.period / (1 + reference.offset)
    first = max(int((start - reference.first) // spacing) - 1, 0)
    edges, index = 0, first
    while True:
        nominal = reference.first + index * spacing
        if nominal > end + abs(sum(shift for _, shift in reference.steps)) + spacing:
            return edges
        time = reference.rise(index)
        if time is not None and start < time <= end:
            edges += 1
        index += 1


def windows(mdll, start, end):
    """Injections, empty windows and reference edges of a model run in (start, end]."""
    return {
        "injected": sum(1 for time in mdll.injections if start < time <= end),
        "empty": sum(1 for time in mdll.empty_windows if start < time <= end),
        "edges": reference_edges(mdll.reference, start, end),
    }


def error_span(compare_errors, start, end=float("inf")):
    """Least and greatest compare error magnitude in (start, end], or None without a compare."""
    sizes = [abs(error) for time, error in compare_errors if start < time <= end]
    if not sizes:
        return None
    return min(sizes), max(sizes)


class Apb:
    """APB master on the logic's register port."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def transfer(self, address, write, data=0):
        from cocotb.triggers import ReadOnly, RisingEdge

        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        if not dut.prdata.value.is_resolvable or not dut.pslverr.value.is_resolvable:
            raise CosimError(f"unknown read data at address {address:#x}")
        result, error = int(dut.prdata.value), int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return result, error

    async def read(self, address):
        value, _ = await self.transfer(address, False)
        return value

    async def write(self, address, data):
        _, error = await self.transfer(address, True, data)
        return error

    async def status(self):
        """STATUS as named fields."""
        value = await self.read(STATUS)
        return {"locked": value & 1, "lock_lost": (value >> 1) & 1, "ref_lost": (value >> 2) & 1,
                "cal_fail": (value >> 3) & 1, "bad_config": (value >> 4) & 1, "state": (value >> 8) & 15}


class Harness:
    """Runs the model's events into the logic and the logic's levels back into the model."""

    def __init__(self, dut, mdll, pclk_period=20e-9):
        self.dut = dut
        self.mdll = mdll
        self.pclk_period = pclk_period
        self.origin = None
        self.levels = dict(mdll.levels)
        self.forced = {}
        self.trace = []
        self.watched = {}
        self.task = None
        self.watcher = None
        self.clock = None
        self.error = None
        self.apb = Apb(dut)

    # time

    def sim_fs(self):
        from cocotb.utils import get_sim_time

        return int(get_sim_time("fs"))

    @property
    def now(self):
        """Model time in seconds."""
        return (self.sim_fs() - self.origin) * 1e-15

    # logic outputs

    def read_levels(self):
        dut = self.dut
        levels = {}
        for name in LEVELS:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise CosimError(f"logic output {name} is {value} at {self.now * 1e6:.3f} us")
            levels[name] = int(value)
        levels["n"] = levels["n"] or 8
        return levels

    def sample(self):
        """Pass changed logic outputs to the model one flop delay later."""
        levels = self.read_levels()
        levels.update(self.forced)
        changes = {name: value for name, value in levels.items() if self.levels[name] != value}
        if changes:
            self.levels.update(changes)
            # win_rst before close, as LEVELS orders them, so a closing latch is not cleared
            ordered = {name: changes[name] for name in LEVELS if name in changes}
            self.mdll.apply(self.now + OUTPUT_DELAY, ordered)
            for name, value in ordered.items():
                self.trace.append((self.now, name, value))
        for name in TRACED:
            value = getattr(self.dut, name).value
            value = int(value) if value.is_resolvable else -1
            if self.watched.get(name) != value:
                self.watched[name] = value
                self.trace.append((self.now, name, value))

    def force(self, **levels):
        """Hold model levels whatever the logic drives, from now on."""
        self.forced.update(levels)
        changes = {name: value for name, value in levels.items() if self.levels[name] != value}
        self.levels.update(changes)
        if changes:
            self.mdll.apply(self.now, changes)

    # runs

    async def start(self, reset_time=200e-9):
        """Reset the logic with its clocks idle, then run the model against it."""
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Timer

        dut = self.dut
        dut.reset_n.value = 0
        dut.clk_ref.value = 0
        dut.clk_div.value = 1
        dut.gray.value = 0
        dut.late.value = 0
        dut.early.value = 0
        self.clock = Clock(dut.pclk, femtoseconds(self.pclk_period), unit="fs")
        self.clock.start()
        await Timer(femtoseconds(reset_time), unit="fs")
        dut.reset_n.value = 1
        await Timer(femtoseconds(self.pclk_period * 3), unit="fs")
        self.origin = self.sim_fs()
        self.task = cocotb.start_soon(self.run())
        self.watcher = cocotb.start_soon(self.watch())

    async def run(self):
        from cocotb.triggers import ReadOnly, Timer

        dut = self.dut
        try:
            while True:
                time, pins = self.mdll.next_event()
                delay = self.origin + femtoseconds(time) - self.sim_fs()
                await Timer(max(delay, 1), unit="fs")
                data = [name for name in pins if name in DATA_PINS]
                clocks = [name for name in pins if name in CLOCK_PINS]
                for name in data:
                    getattr(dut, INPUTS[name]).value = int(pins[name])
                if data and clocks:
                    # A sampled pin must settle before the edge that samples it
                    await Timer(1, unit="fs")
                for name in clocks:
                    getattr(dut, INPUTS[name]).value = int(pins[name])
                await ReadOnly()
                self.sample()
        except Exception as error:
            self.error = error
            raise

    async def watch(self):
        """Catch the counter reset, which the closure guard lets go on a bus clock edge."""
        from cocotb.triggers import ReadOnly

        while True:
            await self.dut.rst_n.value_change
            await ReadOnly()
            self.sample()

    def stop(self):
        for task in (self.task, self.watcher):
            if task is not None and not task.done():
                task.cancel()
        if self.clock is not None:
            self.clock.stop()
        if self.error is not None:
            raise CosimError(f"model run failed: {self.error}") from self.error

    async def wait(self, seconds):
        from cocotb.triggers import Timer

        await Timer(femtoseconds(seconds), unit="fs")
        if self.error is not None:
            raise CosimError(f"model run failed: {self.error}") from self.error

    async def wait_for(self, name, value, timeout, step=50e-9):
        """Wait until a watched pin reads value; return the model time, or None at the time-out."""
        end = self.now + timeout
        while self.now < end:
            if self.pin(name) == value:
                return self.now
            await self.wait(step)
        return self.now if self.pin(name) == value else None

    def pin(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else -1

    def history(self, name):
        """(time, value) of every change of a traced level or pin."""
        return [(time, value) for time, item, value in self.trace if item == name]

    def first(self, name, value, after=0.0):
        for time, item in self.history(name):
            if time >= after and item == value:
                return time
        return None

    def last(self, name, value):
        times = [time for time, item in self.history(name) if item == value]
        return times[-1] if times else None


def top_outputs(path=None):
    """Output port names of the logic top, read from its source."""
    import re

    text = Path(path or ROOT / "rtl" / f"{TOP}.sv").read_text()
    header = re.search(r"module\s+" + TOP + r"\s*\((.*?)\);", text, re.S)
    if header is None:
        raise CosimError(f"no port list of {TOP} in {path}")
    names = []
    for line in header.group(1).splitlines():
        line = line.split("//")[0]
        found = re.match(r"\s*output\s+(?:logic|wire|reg)?\s*(?:\[[^]]+\])?\s*(\w+)", line)
        if found:
            names.append(found.group(1))
    if not names:
        raise CosimError(f"{TOP} declares no output")
    return names


# job files between the bench scripts and the simulator


def reference_from(values):
    values = dict(values or {})
    values["missing"] = tuple(values.get("missing", ()))
    values["stops"] = tuple(tuple(item) for item in values.get("stops", ()))
    values["steps"] = tuple(tuple(item) for item in values.get("steps", ()))
    return Reference(**values)


def load_job():
    path = os.environ.get(JOB)
    if not path:
        raise CosimError(f"{JOB} is not set")
    job = json.loads(Path(path).read_text())
    params = Params.from_dict(job["params"]) if job.get("params") else Params.nominal()
    return job, params


def report(record):
    """Append one case's result to the results file."""
    path = os.environ.get(RESULTS)
    if not path:
        raise CosimError(f"{RESULTS} is not set")
    with open(path, "a") as handle:
        handle.write(json.dumps(record) + "\n")


def tally(records, expected):
    """Failed checks and cases run; a case that never reported, or reported twice, fails."""
    names = [record.get("name") for record in records]
    failures, misses = 0, []
    for name in expected:
        if names.count(name) != 1:
            failures += 1
            misses.append(f"{name}: reported {names.count(name)} times")
    for record in records:
        checks = record.get("checks")
        if not checks:
            failures += 1
            misses.append(f"{record.get('name')}: no check")
            continue
        for check in checks:
            if not check["passed"]:
                failures += 1
                misses.append(f"{record['name']}: {check['label']} ({check['detail']})")
    unknown = [name for name in names if name not in expected]
    for name in unknown:
        failures += 1
        misses.append(f"{name}: not a case of this bench")
    cases = sum(1 for name in expected if names.count(name) == 1)
    return failures, cases, misses


def reset_unknowns(records):
    """Outputs left unknown by the reset test; its record must be there and name its outputs."""
    if len(records) != 1 or records[0].get("name") != "reset" or not records[0].get("outputs"):
        raise CosimError("the reset test did not report")
    return len(records[0]["unknown"])


def build(workdir):
    """Compile the RTL for Icarus once; returns the runner."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOP,
                 build_dir=Path(workdir) / "build", timescale=("1ns", "1fs"), build_args=["-g2012"],
                 always=True, log_file=Path(workdir) / "build.log")
    return runner


def simulate(runner, workdir, module, module_dir, job, name):
    """Run one cocotb module on the compiled RTL; returns the case records it wrote."""
    workdir = Path(workdir)
    job_path = workdir / f"{name}.job.json"
    results_path = workdir / f"{name}.results.jsonl"
    job_path.write_text(json.dumps(job, indent=1) + "\n")
    if results_path.exists():
        results_path.unlink()
    # The runner hands its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(module_dir)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=workdir / "build", test_dir=workdir,
                results_xml=str(workdir / f"{name}.xml"), timescale=("1ns", "1fs"),
                extra_env={JOB: str(job_path), RESULTS: str(results_path), "COCOTB_LOG_LEVEL": "WARNING"})
    if not results_path.exists():
        return []
    return [json.loads(line) for line in results_path.read_text().splitlines() if line.strip()]


# lock from reset for the model bench


async def lock_from_reset(dut, params, divide, reference=None, limit=40e-6, settle=2e-6):
    """Run the logic from reset at N until the locked pin rises; returns a record of the run."""
    mdll = DrivenMdll(params, reference)
    harness = Harness(dut, mdll)
    await harness.start()
    if divide != 8:
        await harness.apb.write(CTRL, 1 | (divide << 4))
    locked = await harness.wait_for("locked", 1, limit)
    if locked is not None:
        await harness.wait(settle)
    band, trim = await harness.apb.read(BAND), await harness.apb.read(TRIM)
    count = await harness.apb.read(COUNT)
    status = await harness.apb.status()
    harness.stop()
    closed = harness.first("close", 1)
    return {
        "divide": divide,
        "locked": locked is not None,
        "lock_time": locked,
        "close_time": closed,
        "band": band,
        "trim": trim,
        "gain_count": count,
        "cal_fail": status["cal_fail"],
        "ctrl": mdll.ctrl,
        "compare_errors": [list(item) for item in mdll.compare_errors],
        "injections": len(mdll.injections),
        "empty_windows": len(mdll.empty_windows),
    }


def run_lock(workdir, params, cases, name="lock"):
    """Lock from reset for each case ({"name", "n", "reference", "limit"}); returns one record a case."""
    runner = build(workdir)
    job = {"params": params.to_dict(), "cases": list(cases)}
    records = simulate(runner, workdir, "capstrobe.cosim", ROOT, job, name)
    if len(records) != len(job["cases"]):
        raise CosimError(f"{len(records)} of {len(job['cases'])} lock cases reported, see {workdir}")
    return records


try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:

    @cocotb.test(timeout_time=10, timeout_unit="ms")
    async def lock_cases(dut):
        """The job's lock cases, one after another on the same build."""
        job, params = load_job()
        for case in job.get("cases", []):
            record = await lock_from_reset(dut, params, int(case.get("n", 8)), reference_from(case.get("reference")),
                                           limit=float(case.get("limit", 40e-6)))
            record["name"] = case.get("name", f"n{record['divide']}")
            report(record)
