"""Closed-loop deck of the transistor MDLL."""

from dataclasses import dataclass

from capstrobe import spice

F_REF = 100e6
PROBES = ("ref", "xdut.refp_n", "xdut.x4", "xdut.sel", "xdut.x0", "xdut.nat", "clk", "up", "dn", "xdut.ctrl", "xdut.pump",
          "late", "early")


@dataclass
class LoopStart:
    """State the sequencer leaves at closure, and the run's stimulus."""
    n: int = 8
    band: int = 0
    trim: int = 16
    ctrl: float = 0.85
    # The step comes inside the closure transient, so that model and transistors are compared
    # from the same closure state over both. The run is judged first at check cycles and then
    # every check_every, and stops once its last 15 cycles are in lock or at cycles.
    cycles: int = 50
    step_cycle: int = 5
    check: int = 30
    check_every: int = 5
    step: float = 200e-12
    close: float = 0.3e-9
    first_edge: float = 3e-9
    edge: float = 50e-12
    max_step: float = 5e-12
    # The ring runs free for this long before closure, as it does through calibration. Its
    # period still falls for some 60 ns, and 30 ns moved the first compare at ss by 19 ps.
    settle: float = 100e-9

    @property
    def first_rise(self):
        """Time of the first reference edge, which restarts the ring."""
        return self.settle + self.first_edge

    @property
    def close_time(self):
        return self.settle + self.close

    def end(self, cycles):
        """Stop time of a run of cycles reference cycles, half a nanosecond past its last edge."""
        return self.first_rise + cycles / F_REF + 0.5e-9

    def checks(self):
        """Cycle counts at which the run is judged, the last one the cap."""
        counts = list(range(min(self.check, self.cycles), self.cycles, self.check_every))
        return counts + [self.cycles]


def reference_pwl(start, vdd):
    """Reference edges every 1/F_REF, late by start.step from cycle start.step_cycle on."""
    period = 1 / F_REF
    points = [(0.0, 0.0)]
    for cycle in range(start.cycles + 1):
        rise = start.first_rise + cycle * period + (start.step if cycle >= start.step_cycle else 0.0)
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + start.edge, vdd), (fall, vdd), (fall + start.edge, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def deck(env, start, batch=True):
    """The loop deck: mdll at N, band and trim, ctrl and Cp preset, started from closure.

    At the operating point win_rst holds the window latch clear and the ring runs free. close then
    stops the ring in its window, and the first reference edge restarts it in phase. With batch
    false the deck has no control section, for a session that stops and resumes the run.
    """
    vdd = env["vdd"]
    n_code = spice.bits(start.n % 8, 3)
    band = spice.bits(start.band, 4)
    trim = spice.bits(start.trim, 5)
    stop = start.end(start.cycles)
    lines = [f"* capstrobe closed loop, N = {start.n}", spice.preamble(env).rstrip(),
             f".include {spice.ROOT / 'circuits' / 'mdll.sp'}"]
    lines += [
        "vdd vdd 0 {vdd}",
        "",
        "* reference through a source resistance, late step at the step cycle",
        f"vref refsrc 0 pwl({reference_pwl(start, vdd)})",
        "rref refsrc ref 100",
        "",
        "* static controls through 1 k",
    ]
    static = {f"n{index}": bit for index, bit in enumerate(n_code)}
    static |= {f"band{index}": bit for index, bit in enumerate(band)}
    static |= {f"trim{index}": bit for index, bit in enumerate(trim)}
    static |= {"hold": 0, "cal_up": 0, "cal_dn": 0, "inj_en": 1}
    for name, bit in static.items():
        lines.append(f"v{name} {name}src 0 {vdd if bit else 0:g}")
        lines.append(f"r{name} {name}src {name} 1k")

    # Closure as the sequencer drives it
    release = start.first_rise + 0.7e-9
    ramp = 50e-12
    lines += [
        "",
        "* closure: win_rst lifts after close rises, close drops after the restart",
        f"vwin_rst win_rstsrc 0 pwl(0 {vdd:g} {start.close_time + 0.2e-9:.4e} {vdd:g} "
        f"{start.close_time + 0.2e-9 + ramp:.4e} 0)",
        "rwin_rst win_rstsrc win_rst 1k",
        f"vclose closesrc 0 pwl(0 0 {start.close_time:.4e} 0 {start.close_time + ramp:.4e} {vdd:g} "
        f"{release:.4e} {vdd:g} {release + ramp:.4e} 0)",
        "rclose closesrc close 1k",
        "",
        "* counter reset and detector off until the restart edge has passed",
        "* The restart edge has no ring edge to pair with, so the detector must not see it.",
        f"vrst rst_nsrc 0 pwl(0 0 {release:.4e} 0 {release + ramp:.4e} {vdd:g})",
        "rrst rst_nsrc rst_n 1k",
        f"vloop_en loop_ensrc 0 pwl(0 0 {release:.4e} 0 {release + ramp:.4e} {vdd:g})",
        "rloop_en loop_ensrc loop_en 1k",
        "",
        "xdut ref n0 n1 n2 band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4",
        "+ hold cal_up cal_dn loop_en inj_en win_rst close rst_n clk clk_div g0 g1 g2 g3",
        "+ late early up dn vdd 0 mdll",
        "cload clk 0 0.3p",
        "",
        "* ctrl and Cp preset, ring nodes kicked off the free ring's balance point",
        f".ic v(xdut.ctrl)={start.ctrl:.5f} v(xdut.pump)={start.ctrl:.5f}",
        f"+ v(xdut.x0)=0 v(xdut.x1)={vdd:g} v(xdut.x2)=0 v(xdut.x3)={vdd:g} v(xdut.x4)={vdd:g}",
        "* Only the probes are kept, because every node of a 2.5 ps run takes about 7 GB",
        ".save " + " ".join(f"v({probe})" for probe in PROBES) + " i(vdd)",
        "* KLU takes 20 to 40% less CPU than Sparse 1.3 here, and the compares differ only by round-off",
        ".options method=trap klu",
        "* Halving this 5 ps step moves no corner's phase error by 0.5 ps or its spur by 1 dB, and",
        "* 10 ps read tt's phase error 0.53 ps low (make convergence)",
        f".tran 5p {stop:.5e} 0 {start.max_step:.3e}",
    ]
    text = "\n".join(lines) + "\n"
    if not batch:
        return text + ".end\n"
    return text + spice.control("run\n" + write_command("loop.txt")) + ".end\n"


def write_command(name):
    """wrdata line for the probes the loop bench reads."""
    return f"wrdata {name} " + " ".join(f"v({probe})" for probe in PROBES) + " i(vdd)"
