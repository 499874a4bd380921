"""Edge-by-edge loop model."""

import heapq
import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 16
CODES = 32
# Ring curves are measured at these controls. The points either side of mid-window are
# closer, because calibration and lock both sit there and the ring's gain changes fastest.
CONTROLS = (0.45, 0.65, 0.75, 0.85, 0.95, 1.05, 1.25)

# x0 to fb through the four starved stages, in ring cycles
CHAIN = 0.4
# fb (or sel) to x0 through the mux, in ring cycles
MUX = 0.1
# a ring pulse narrower than this, in ring cycles, dies in the stages
RUNT = 0.1

# n[2:0] code, first and last index of the select counter for each N
COUNTER_RANGE = {8: (0, 7), 4: (2, 5), 5: (2, 6), 6: (1, 6), 7: (1, 7)}

# edges the detector compares: refp_n and fb themselves, or x0's injected rise and the
# natural-edge replica's rise, which follow them by ref_x0_delay and fb_x0_delay
COMPARE_EDGES = ("refp_n/fb", "x0/nat")

LEVELS = ("n", "band", "trim", "hold", "cal_up", "cal_dn", "loop_en", "inj_en", "win_rst", "close", "rst_n")


class ModelError(ValueError):
    """A parameter set or a level that the model cannot run with."""


def gray(count):
    """16-state Gray code of a count."""
    count %= 16
    return count ^ (count >> 1)


@dataclass
class Params:
    """Every figure the model runs on, in SI units."""
    controls: tuple = CONTROLS
    periods: list = field(default_factory=list)
    mux_skew: float = 0.0
    pump_slope: list = field(default_factory=list)
    dn_ratio: float = 1.0
    pump_overlap: float = 0.0
    charge_errors: list = field(default_factory=list)
    charge_steps: list = field(default_factory=list)
    cal_up_gain: float = 1.0
    cal_dn_gain: float = 1.0
    cp_fraction: float = 0.25
    pfd_reset: float = 150e-12
    pfd_offset: float = 0.0
    share_delay: float = 1.5e-9
    share_gap: float = 200e-12
    release_delay: float = 1.2e-9
    set_delay: float = 0.0
    ref_x0_delay: float = 0.0
    fb_x0_delay: float = 0.0
    compare_edges: str = "refp_n/fb"
    sampler_late: float = 50e-12
    sampler_early: float = 50e-12
    close_timeout: float = 10e-9
    counter_delay: float = 100e-12
    gray_lead: float = 20e-12
    vcal_mid: float = 0.85
    window: tuple = (0.45, 1.25)
    vdd: float = 1.8
    temp: float = 27.0
    source: str = ""
    temperatures: dict = field(default_factory=dict)

    @classmethod
    def nominal(cls):
        """Typical figures of the design plan, for runs at no corner."""
        controls = np.array(CONTROLS)

        # band plan: 265 to 1300 MHz at tt over 16 bands (Band plan, R1), the bank
        # adding capacitance in equal steps, so the period grows linearly with the code
        top, bottom = 1300e6, 265e6
        tuning = 1.40
        gain = math.log(tuning) / (controls[-1] - controls[0])
        fastest = 1 / (top * math.exp(-gain * (controls[-1] - controls[0]) / 2))
        slowest = 1 / (bottom * math.exp(gain * (controls[-1] - controls[0]) / 2))
        growth = (slowest / fastest - 1) / (BANDS - 1)
        periods = [[fastest * (1 + growth * band) * math.exp(-gain * (control - 0.85)) for control in controls]
                   for band in range(BANDS)]

        # pump: 4 uA a code (the first pump's unit leg) into Cp + Cc = 0.2 + 0.6 pF (loop
        # filter), which puts the plan's K = 0.30 near code 15 at the ring gain above
        unit = 4e-6 / 0.8e-12
        slope = [unit * code for code in range(CODES)]
        return cls(periods=periods, pump_slope=slope, cp_fraction=0.25,
                   # detector reset loop 100 to 200 ps, SHARE 1.5 ns after the reference (a = 0.15),
                   # release about 1.2 ns, lock sampler about 50 ps, close timeout about one reference period
                   pfd_reset=150e-12, share_delay=1.5e-9, release_delay=1.2e-9,
                   sampler_late=50e-12, sampler_early=50e-12, close_timeout=10e-9,
                   source="nominal figures of the design plan")

    def check(self):
        """Refuse a parameter set that the model cannot run."""
        controls = np.asarray(self.controls, dtype=float)
        periods = np.asarray(self.periods, dtype=float)
        if controls.ndim != 1 or controls.size < 2 or np.any(np.diff(controls) <= 0):
            raise ModelError("control points must rise, at least two")
        if periods.shape != (BANDS, controls.size):
            raise ModelError(f"periods must be {BANDS} bands by {controls.size} controls, not {periods.shape}")
        if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
            raise ModelError("ring periods must be positive")
        slope = np.asarray(self.pump_slope, dtype=float)
        if slope.shape != (CODES,) or not np.all(np.isfinite(slope)) or np.any(slope < 0):
            raise ModelError(f"pump slope needs {CODES} codes, none negative")
        if self.charge_errors or self.charge_steps:
            errors = np.asarray(self.charge_errors, dtype=float)
            if errors.ndim != 1 or errors.size < 3 or errors.shape != np.shape(self.charge_steps) \
                    or np.any(np.diff(errors) <= 0) or not self.pump_slope[16] > 0:
                raise ModelError("compare steps need three or more rising errors, one step each, "
                                 "and a pump slope at code 16")
        if not 0 < self.cp_fraction <= 1:
            raise ModelError("cp_fraction must lie in (0, 1]")
        for name in ("pfd_reset", "share_delay", "release_delay", "close_timeout", "counter_delay", "gray_lead"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive")
        for name in ("set_delay", "ref_x0_delay", "fb_x0_delay"):
            if not 0 <= getattr(self, name) < 2e-9:
                raise ModelError(f"{name} must lie in 0 to 2 ns")
        if self.compare_edges not in COMPARE_EDGES:
            raise ModelError(f"compare_edges must be one of {COMPARE_EDGES}")
        return self

    def compare_delays(self):
        """Delays from refp_n's fall and fb's fall to the two edges that the detector compares."""
        if self.compare_edges == "x0/nat":
            return self.ref_x0_delay, self.fb_x0_delay
        return 0.0, 0.0

    def period(self, band, control):
        """Ring period of a band at a control voltage.

        Between measured points the curve is the monotone cubic of Fritsch and Carlson, so
        the ring's gain is continuous across each point; straight segments gave the gain a
        step at mid-window, where calibration and lock both sit. Beyond the ends it runs on
        along the end segment.
        """
        controls = np.asarray(self.controls, dtype=float)
        row = np.asarray(self.periods[band], dtype=float)
        if control <= controls[0]:
            slope = (row[1] - row[0]) / (controls[1] - controls[0])
            value = row[0] + slope * (control - controls[0])
        elif control >= controls[-1]:
            slope = (row[-1] - row[-2]) / (controls[-1] - controls[-2])
            value = row[-1] + slope * (control - controls[-1])
        else:
            tangents = self._tangents(band, row, controls)
            index = min(int(np.searchsorted(controls, control, side="right")) - 1, controls.size - 2)
            width = controls[index + 1] - controls[index]
            t = (control - controls[index]) / width
            value = float((2 * t**3 - 3 * t**2 + 1) * row[index] + (t**3 - 2 * t**2 + t) * width * tangents[index]
                          + (-2 * t**3 + 3 * t**2) * row[index + 1] + (t**3 - t**2) * width * tangents[index + 1])
        # Clamp outside the measured span, because the slope there is an extrapolation
        return max(value, 0.5 * float(row.min()))

    def _tangents(self, band, row, controls):
        """Fritsch-Carlson tangents of one band's curve, kept until its points change."""
        cache = self.__dict__.setdefault("_tangent_cache", {})
        key = (band, tuple(row), tuple(controls))
        if cache.get(band, (None,))[0] != key:
            secants = np.diff(row) / np.diff(controls)
            tangents = np.empty_like(row)
            tangents[0], tangents[-1] = secants[0], secants[-1]
            for index in range(1, row.size - 1):
                left, right = secants[index - 1], secants[index]
                # a flat or turning point keeps a zero tangent, so the curve never overshoots
                if left * right <= 0:
                    tangents[index] = 0.0
                else:
                    w1 = 2 * (controls[index + 1] - controls[index]) + (controls[index] - controls[index - 1])
                    w2 = (controls[index + 1] - controls[index]) + 2 * (controls[index] - controls[index - 1])
                    tangents[index] = (w1 + w2) / (w1 / left + w2 / right)
            cache[band] = (key, tangents)
        return cache[band][1]

    def compare_step(self, error, trim):
        """ctrl step of one compare at a trim code, from the measured steps at code 16.

        Linear between the measured errors and beyond them along the end slopes; other
        codes scale with their pump slope.
        """
        errors = np.asarray(self.charge_errors, dtype=float)
        steps = np.asarray(self.charge_steps, dtype=float)
        if error <= errors[0]:
            value = steps[0] + (error - errors[0]) * (steps[1] - steps[0]) / (errors[1] - errors[0])
        elif error >= errors[-1]:
            value = steps[-1] + (error - errors[-1]) * (steps[-1] - steps[-2]) / (errors[-1] - errors[-2])
        else:
            value = float(np.interp(error, errors, steps))
        return value * self.pump_slope[trim] / self.pump_slope[16]

    def gain(self, band, control, step=1e-3):
        """Relative ring gain (df/dV)/f of a band at a control voltage, per volt."""
        low, high = self.period(band, control - step), self.period(band, control + step)
        return float((math.log(low) - math.log(high)) / (2 * step))

    def loop_gain(self, band, trim, control, f_ref):
        """Loop gain K = g * ctrl slope / f_ref at a control voltage."""
        return self.gain(band, control) * self.pump_slope[trim] / f_ref

    def at(self, temp):
        """Parameter set at a temperature: this one, or one measured there."""
        if temp is None or temp == self.temp:
            return self
        for key, values in self.temperatures.items():
            if float(key) == float(temp):
                return values if isinstance(values, Params) else Params.from_dict(values)
        raise ModelError(f"no parameters at {temp} C (have {self.temp} and {sorted(self.temperatures)})")

    def to_dict(self):
        values = asdict(self)
        values["controls"] = list(self.controls)
        values["window"] = list(self.window)
        values["periods"] = [list(map(float, row)) for row in self.periods]
        values["pump_slope"] = [float(value) for value in self.pump_slope]
        values["charge_errors"] = [float(value) for value in self.charge_errors]
        values["charge_steps"] = [float(value) for value in self.charge_steps]
        values["temperatures"] = {str(key): (item.to_dict() if isinstance(item, Params) else item)
                                  for key, item in self.temperatures.items()}
        return values

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise ModelError(f"unknown parameters {sorted(unknown)}")
        params = cls(**values)
        params.controls = tuple(params.controls)
        params.window = tuple(params.window)
        return params.check()

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))


@dataclass
class Reference:
    """Reference edges: rising edge k at first + k * period / (1 + offset).

    missing lists edge indices that never come, stops lists (start, end) spans
    without edges, and steps lists (time, shift) pairs that delay every edge after
    time by shift.
    """
    period: float = 10e-9
    missing: tuple = ()
    stops: tuple = ()
    offset: float = 0.0
    first: float = 2e-9
    steps: tuple = ()

    def __post_init__(self):
        if not self.period > 0 or not 1 + self.offset > 0:
            raise ModelError("reference period must be positive")
        for start, end in self.stops:
            if not end > start:
                raise ModelError(f"stop ({start}, {end}) does not end after it starts")

    def rise(self, index):
        """Time of rising edge index, or None when it is missing."""
        spacing = self.period / (1 + self.offset)
        time = self.first + index * spacing
        for start, shift in self.steps:
            if time >= start:
                time += shift
        if index in self.missing or any(start <= time < end for start, end in self.stops):
            return None
        return time

    def edges(self, index):
        """Rising and falling edge times of cycle index, or None when it is missing."""
        rise = self.rise(index)
        if rise is None:
            return None
        return rise, rise + self.period / (1 + self.offset) / 2


class Mdll:
    """The analog loop, edge by edge, seen through the logic's pins."""

    def __init__(self, params, reference=None, temp=None):
        self.base = params.check()
        self.params = params.at(temp).check()
        self.reference = reference or Reference()
        self.levels = {"n": 8, "band": 8, "trim": 16, "hold": 1, "cal_up": 0, "cal_dn": 0, "loop_en": 0,
                       "inj_en": 0, "win_rst": 1, "close": 0, "rst_n": 0}
        self.now = 0.0
        self.ctrl = self.params.vcal_mid
        self.pending = 0.0

        # ring nodes and the stage chain in flight (phase left, level reached at fb)
        self.x0 = 1
        self.fb = 0
        self.ref = 0
        self.sel = 0
        self.chain = [[CHAIN, 1]]
        self.x0_due = None

        # edge mux latch, its set gate, release timer and closure
        self.set_due = None
        self.set_on = False
        self.timer_due = None
        self.released = False
        self.closing = False
        self.close_due = None

        # detector, pump and calibration pulses
        self.up = 0
        self.dn = 0
        self.compare = None
        self.cal_armed = {"up": False, "dn": False}
        self.cal_running = {}
        self.pump_busy_until = -1.0

        # counter, whose flops leave reset on the first x0 fall after rst_n rises
        self.counter_run = False
        self.index = 0
        self.count = 0
        self.arm = 0
        self.clk_div_level = 1

        # outputs as the logic last saw them
        self.shown = {"ref": 0, "clk_div": 1, "gray": 0, "late": 0, "early": 0}
        self.late = 0
        self.early = 0

        # records for inspection
        self.compare_errors = []
        self.shares = []
        self.injections = []
        self.empty_windows = []
        self.cal_pulses = []
        self.ctrl_trace = [(0.0, self.ctrl)]
        self.x0_rises = 0

        self.outputs = {}
        self.queue = []
        self.sequence = 0
        self.ref_index = 0
        self.ref_next = None
        self.schedule_reference()

    # event queue

    def post(self, time, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.queue, (time, self.sequence, kind, data))

    def schedule_reference(self):
        """Post the next present reference cycle."""
        for _ in range(100000):
            edges = self.reference.edges(self.ref_index)
            self.ref_index += 1
            if edges is not None:
                rise, fall = edges
                if rise < self.now:
                    continue
                self.post(rise - self.params.gray_lead, "gray")
                self.post(rise, "ref", 1)
                self.post(fall, "ref", 0)
                return
        raise ModelError("reference gives no edge in 100000 cycles")

    # ring

    def rate(self):
        return 1.0 / self.params.period(self.levels["band"], self.ctrl)

    def chain_due(self):
        """Time of the next edge to reach fb."""
        if not self.chain:
            return math.inf
        return self.now + self.chain[0][0] / self.rate()

    def advance(self, time):
        """Move the stage chain and the pump to time."""
        span = time - self.now
        if span < 0:
            raise ModelError(f"time runs back from {self.now} to {time}")
        if span == 0:
            return
        done = self.rate() * span
        for edge in self.chain:
            edge[0] -= done
        if not self.levels["hold"]:
            slope = self.params.pump_slope[self.levels["trim"]]
            up_gain = self.params.cal_up_gain if "up" in self.cal_running else 1.0
            dn_gain = self.params.cal_dn_gain if "dn" in self.cal_running else 1.0
            self.pending += slope * span * (self.up * up_gain - self.params.dn_ratio * self.dn * dn_gain)
            self.clip_pump()
        self.now = time

    def clip_pump(self):
        """Hold the pump node inside the rails."""
        fraction = self.params.cp_fraction
        low, high = -self.ctrl * fraction, (self.params.vdd - self.ctrl) * fraction
        self.pending = min(max(self.pending, low), high)

    def reset_n(self):
        return 0 if (self.x0 and not self.fb) else 1

    def refp_n(self):
        return 0 if (self.ref and self.sel and self.reset_n()) else 1

    def x0_target(self):
        return 0 if (self.refp_n() and (self.fb or (self.sel and self.reset_n()))) else 1

    def update_x0(self, through_reference=False):
        """Schedule x0 toward its gate level; a reversed pending edge is a runt and is dropped."""
        target = self.x0_target()
        if self.x0_due is not None:
            if self.x0_due[1] == target:
                return
            self.x0_due = None
        if target == self.x0:
            return
        delay = MUX / self.rate()
        if through_reference:
            delay = max(delay + self.params.mux_skew, 1e-12)
        self.x0_due = (self.now + delay, target)
        self.post(self.x0_due[0], "x0", self.x0_due)

    def x0_edge(self, level):
        injected = level and not self.refp_n()
        self.x0 = level
        self.chain.append([CHAIN, level])

        # a pulse narrower than RUNT collapses before fb
        if len(self.chain) >= 2 and self.chain[-1][0] - self.chain[-2][0] < RUNT:
            self.chain = self.chain[:-2]
        if not level and self.levels["rst_n"]:
            self.counter_run = True
        if level:
            self.x0_rises += 1
            self.count_cycle()
            if injected:
                self.injections.append(self.now)
                if self.closing:
                    self.closing = False
                    self.close_due = None
        self.latch()
        self.timer()

    def fb_edge(self, level):
        self.fb = level
        if level:
            self.latch()
        else:
            if self.sel and self.levels["loop_en"]:
                self.compare_edge("dn")
            self.cal_edge()
            self.latch()
        self.timer()
        self.update_x0()

    # window latch and release timer

    def latch(self):
        """sel = !(win_rst + set_n & keep_n): the set term wins over the reset and the release.

        The set gate takes set_delay to pull sel up, and a set pulse cut short inside that
        time still latches, as the keep stack does in the circuit.
        """
        setting = bool((self.arm or self.closing) and self.fb)
        if not setting:
            self.set_on = False
        elif not self.set_on and self.set_due is None:
            if self.params.set_delay > 0:
                self.set_due = self.now + self.params.set_delay
                self.post(self.set_due, "set", self.set_due)
            else:
                self.set_on = True
        keeping = self.sel and self.reset_n() and not self.released
        self.set_sel(int(not self.levels["win_rst"] and bool(self.set_on or keeping)))

    def set_done(self):
        """The set gate has pulled sel up."""
        self.set_due = None
        self.set_on = bool((self.arm or self.closing) and self.fb)
        if not self.levels["win_rst"]:
            self.set_sel(1)

    def set_sel(self, level):
        if level == self.sel:
            return
        self.sel = level
        if not level:
            self.window_closed()
        else:
            self.window_opened()
        self.update_x0(through_reference=True)
        self.timer()

    def timer(self):
        """The release ramp charges while sel is high with fb low or x0 high, and empties otherwise."""
        running = self.sel and (not self.fb or self.x0) and not self.closing
        if running and self.timer_due is None and not self.released:
            self.timer_due = self.now + self.params.release_delay
            self.post(self.timer_due, "release", self.timer_due)
        elif not running:
            self.timer_due = None
            self.released = False

    def window_opened(self):
        self.compare = {"up": None, "dn": None}
        if not self.refp_n() and self.levels["loop_en"]:
            self.compare_edge("up")

    def window_closed(self):
        """The detector resets as sel falls; a window that saw only DN is empty."""
        compare = self.compare
        if compare is None:
            return
        if compare["up"] is not None and compare["dn"] is not None:
            return
        if compare.get("flight"):
            # an edge still on its way to the detector decides the window when it arrives
            compare["closed"] = True
            return
        self.pfd_reset()
        if compare["dn"] is not None:
            # Cp is restored from ctrl, so the empty window's DN charge never reaches ctrl
            self.empty_windows.append(self.now)
            self.pending = 0.0

    # detector, pump and lock sampler

    def compare_edge(self, which):
        """Pass refp_n's fall (up) or fb's fall (dn) to the detector after its edge's delay."""
        ref_delay, fb_delay = self.params.compare_delays()
        delay = ref_delay if which == "up" else fb_delay
        if delay > 0 and self.compare is not None:
            self.compare.setdefault("flight", set()).add(which)
            self.post(self.now + delay, "detect", (which, self.compare))
        else:
            self.detector_edge(which)

    def detector_edge(self, which):
        compare = self.compare
        if compare is None or compare[which] is not None:
            return
        compare[which] = self.now
        setattr(self, which, 1)
        if "before" not in compare:
            compare["before"] = self.pending
        if compare["up"] is None or compare["dn"] is None:
            delay = self.params.pfd_reset + max(self.params.sampler_late, self.params.sampler_early)
            self.post(self.now + delay, "sample", compare)
            return
        self.compare_errors.append((self.now, compare["dn"] - compare["up"]))
        self.post(self.now + self.params.pfd_reset, "pfd_reset", compare)

    def pfd_reset(self):
        compare = self.compare
        if compare is not None and compare["up"] is not None and compare["dn"] is not None:
            if self.params.charge_errors:
                # The measured charge of a compare replaces what the UP and DN levels gave
                self.pending = compare["before"] + self.params.compare_step(compare["dn"] - compare["up"],
                                                                              self.levels["trim"])
            else:
                # switch charge of the overlap and the detector's own offset, as UP time
                extra = self.params.pump_overlap + self.params.pfd_offset
                self.pending += self.params.pump_slope[self.levels["trim"]] * extra
            self.clip_pump()
        if self.up or self.dn:
            self.pump_busy_until = self.now
        if not self.cal_running:
            self.up = self.dn = 0
        self.compare = None

    def sample(self, compare):
        """Flag a compare error beyond the sampler's thresholds, held until the next compare."""
        up, dn = compare["up"], compare["dn"]
        self.late = int(up is not None and (dn is None or dn - up > self.params.sampler_late))
        self.early = int(dn is not None and (up is None or up - dn > self.params.sampler_early))
        self.show("late", self.late)
        self.show("early", self.early)

    def cal_edge(self):
        """Start or end a calibration pulse on an fb fall."""
        for which in ("up", "dn"):
            if which in self.cal_running:
                del self.cal_running[which]
                setattr(self, which, 0)
                self.pump_busy_until = self.now
                for index, (begin, end, kind) in enumerate(self.cal_pulses):
                    if kind == which and end is None:
                        self.cal_pulses[index] = (begin, self.now, kind)
            elif self.cal_armed[which] and not self.levels["loop_en"]:
                self.cal_armed[which] = False
                self.cal_running[which] = self.now
                setattr(self, which, 1)
                self.cal_pulses.append((self.now, None, which))

    def share(self):
        """SHARE spreads Cp onto ctrl, once UP and DN have been quiet long enough."""
        if self.up or self.dn:
            self.post(self.now + self.params.share_gap, "share", None)
            return
        if self.now < self.pump_busy_until + self.params.share_gap:
            self.post(self.pump_busy_until + self.params.share_gap, "share", None)
            return
        if self.levels["hold"]:
            return
        step = self.pending
        self.pending = 0.0
        self.set_ctrl(self.ctrl + step)
        self.shares.append((self.now, step))

    def set_ctrl(self, value):
        value = min(max(value, 0.0), self.params.vdd)
        if value != self.ctrl:
            self.ctrl = value
            self.ctrl_trace.append((self.now, value))

    # counter

    def count_cycle(self):
        if not self.counter_run:
            return
        self.count += 1
        low, high = COUNTER_RANGE[self.levels["n"]]
        self.index = low if self.index == high else (self.index + 1) % 8
        self.post(self.now + self.params.counter_delay, "counter", None)

    def counter_outputs(self):
        low, high = COUNTER_RANGE[self.levels["n"]]
        self.arm = int(self.index == high and bool(self.levels["inj_en"]) and self.counter_run)
        self.clk_div_level = int(self.index < 4)
        self.show("clk_div", self.clk_div_level)
        self.latch()

    # reference

    def reference_edge(self, level):
        self.ref = level
        self.show("ref", level)
        if level:
            self.post(self.now + self.params.share_delay, "share", None)
            if not self.refp_n() and self.levels["loop_en"]:
                self.compare_edge("up")
        self.update_x0(through_reference=True)

    # logic side

    def show(self, pin, value):
        self.outputs[pin] = value

    def set(self, **levels):
        """Apply logic outputs from the current time on."""
        for name, value in levels.items():
            if name not in LEVELS:
                raise ModelError(f"unknown level {name}")
            value = int(value)
            if name == "n" and value not in COUNTER_RANGE:
                raise ModelError(f"N = {value} is outside 4 to 8")
            if name == "band" and not 0 <= value < BANDS:
                raise ModelError(f"band {value} is outside 0 to {BANDS - 1}")
            if name == "trim" and not 0 <= value < CODES:
                raise ModelError(f"trim {value} is outside 0 to {CODES - 1}")
            if name not in ("n", "band", "trim") and value not in (0, 1):
                raise ModelError(f"{name} = {value} is not 0 or 1")
            old = self.levels[name]
            self.levels[name] = value
            if old != value:
                self.level_changed(name, old, value)

    def level_changed(self, name, old, value):
        if name == "hold":
            if value:
                self.set_ctrl(self.params.vcal_mid)
                self.pending = 0.0
        elif name in ("cal_up", "cal_dn") and value and not self.levels["loop_en"]:
            self.cal_armed[name[4:]] = True
        elif name == "loop_en" and not value:
            self.pfd_reset()
        elif name == "rst_n" and not value:
            self.counter_run = False
            self.index = 0
            self.count = 0
            self.post(self.now + self.params.counter_delay, "counter", None)
        elif name in ("inj_en", "n"):
            self.post(self.now + self.params.counter_delay, "counter", None)
        elif name == "win_rst":
            self.latch()
        elif name == "close" and value:
            # The hold sets the latch at the next fb high, and ends at the restart injection
            # or at the timeout.
            self.closing = True
            self.timer()
            self.close_due = self.now + self.params.close_timeout
            self.post(self.close_due, "close_timeout", self.close_due)
            self.latch()
        if name in ("band",):
            self.ctrl_trace.append((self.now, self.ctrl))

    def preset(self, ctrl):
        """Set ctrl and Cp directly, as a bench's starting state."""
        self.pending = 0.0
        self.set_ctrl(float(ctrl))

    def next_time(self):
        return min(self.queue[0][0] if self.queue else math.inf, self.chain_due())

    def step(self):
        """Process every event due at the next instant and return the outputs that changed."""
        self.outputs = {}
        time = self.next_time()
        if not math.isfinite(time):
            raise ModelError("the model has no event left")
        self.advance(max(time, self.now))
        while True:
            if self.chain and self.chain[0][0] <= 1e-9:
                _, level = self.chain.pop(0)
                self.fb_edge(level)
            elif self.queue and self.queue[0][0] <= self.now:
                _, _, kind, data = heapq.heappop(self.queue)
                self.handle(kind, data)
            else:
                break
        changes = {pin: value for pin, value in self.outputs.items() if self.shown[pin] != value}
        self.shown.update(changes)
        return changes

    def next_event(self):
        """Time and pins of the next change of an output that the logic sees."""
        while True:
            changes = self.step()
            if changes:
                return self.now, changes

    def run_until(self, stop):
        """Run with the levels held, for runs without the logic."""
        while self.next_time() <= stop:
            self.step()
        self.advance(stop)

    def handle(self, kind, data):
        if kind == "x0":
            if self.x0_due == data:
                self.x0_due = None
                self.x0_edge(data[1])
        elif kind == "ref":
            self.reference_edge(data)
            if data == 0:
                self.schedule_reference()
        elif kind == "gray":
            self.show("gray", gray(self.count))
        elif kind == "share":
            self.share()
        elif kind == "set":
            if self.set_due == data:
                self.set_done()
        elif kind == "detect":
            which, compare = data
            if self.compare is compare:
                compare["flight"].discard(which)
                self.detector_edge(which)
                if compare.get("closed") and not compare["flight"] and self.compare is compare:
                    compare["closed"] = False
                    self.window_closed()
        elif kind == "release":
            if self.timer_due == data:
                self.timer_due = None
                self.released = True
                self.latch()
        elif kind == "pfd_reset":
            if self.compare is data:
                self.pfd_reset()
        elif kind == "sample":
            self.sample(data)
        elif kind == "counter":
            self.counter_outputs()
        elif kind == "close_timeout":
            if self.closing and self.close_due == data:
                self.closing = False
                self.close_due = None
                self.timer()
        else:
            raise ModelError(f"unknown event {kind}")



def restart(model, n, band, trim, ctrl, lead=2e-9):
    """Start the loop as a bench does: the ring stopped in its window, the counter in its last state.

    ctrl and Cp are preset, the first reference edge comes lead later and
    restarts the ring, and the detector is enabled once that edge has passed,
    because the restart edge has no ring edge to pair with.
    """
    model.set(n=n, band=band, trim=trim, hold=0, cal_up=0, cal_dn=0, loop_en=0, inj_en=1, rst_n=1,
              win_rst=0, close=0)
    model.preset(ctrl)

    # run to lead before a reference edge
    while True:
        _, changes = model.next_event()
        if changes.get("ref") == 0:
            break
    rise = model.reference.rise(model.ref_index - 1)
    spacing = model.reference.period / (1 + model.reference.offset)
    model.run_until(rise + spacing - lead)

    # stop the ring with x0 and fb low and the latch held
    low, high = COUNTER_RANGE[n]
    model.counter_run = True
    model.index = high
    model.counter_outputs()
    model.chain = []
    model.x0_due = None
    model.x0 = model.fb = 0
    model.sel = 1
    model.set_due = None
    model.set_on = False
    model.compare = None
    model.closing = True
    model.timer_due = None
    model.released = False
    model.close_due = model.now + model.params.close_timeout
    model.post(model.close_due, "close_timeout", model.close_due)

    # enable the detector after the restart edge
    injected = len(model.injections)
    while len(model.injections) == injected:
        if model.next_time() > model.now + 2 * spacing:
            raise ModelError("the ring was not restarted by a reference edge")
        model.step()
    model.run_until(model.now + 0.3e-9)
    model.set(loop_en=1)
    return model
