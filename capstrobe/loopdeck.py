"""Closed-loop deck of the transistor MDLL."""

from dataclasses import dataclass, field

from capstrobe import spice

F_REF = 100e6
PROBES = ("ref", "xdut.refp_n", "xdut.x4", "xdut.sel", "xdut.x0", "clk", "up", "dn", "xdut.ctrl", "xdut.pump")


@dataclass
class LoopStart:
    """State the sequencer leaves at closure, and the run's stimulus."""
    n: int = 8
    band: int = 0
    trim: int = 16
    ctrl: float = 0.85
    cycles: int = 100
    step_cycle: int = 40
    step: float = 50e-12
    first_edge: float = 0.5e-9
    edge: float = 50e-12
    max_step: float = 20e-12
    behavioural: tuple = field(default_factory=tuple)


def reference_pwl(start, vdd):
    """Reference edges every 1/F_REF, late by start.step from cycle start.step_cycle on."""
    period = 1 / F_REF
    points = [(0.0, 0.0)]
    for cycle in range(start.cycles + 1):
        rise = start.first_edge + cycle * period + (start.step if cycle >= start.step_cycle else 0.0)
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + start.edge, vdd), (fall, vdd), (fall + start.edge, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def model(block, behavioural):
    """Subcircuit name of a block, or of its bring-up stand-in."""
    return block + "_behav" if block in behavioural else block


def top_level(env, behavioural):
    """mdll.sp, or a bring-up copy in the run folder with some blocks behavioural."""
    source = spice.ROOT / "circuits" / "mdll.sp"
    if not behavioural:
        return source
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in behavioural:
            line = line[: -len(words[-1])] + model(words[-1], behavioural)
        lines.append(line)
    copy = env["dir"] / "mdll_bringup.sp"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def deck(env, start):
    """The loop deck: mdll at N, band and trim, ring stopped in its window, ctrl and Cp preset."""
    vdd = env["vdd"]
    n_code = spice.bits(start.n % 8, 3)
    band = spice.bits(start.band, 4)
    trim = spice.bits(start.trim, 5)
    stop = start.first_edge + start.cycles / F_REF + 0.5e-9
    lines = [f"* capstrobe closed loop, N = {start.n}", spice.preamble(env).rstrip(),
             f".include {top_level(env, start.behavioural)}"]
    if start.behavioural:
        lines.append(f".include {spice.ROOT / 'benches' / 'behavioural' / 'blocks.sp'}")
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
    static |= {"hold": 0, "cal_pulse": 0, "inj_en": 1}
    for name, bit in static.items():
        lines.append(f"v{name} {name}src 0 {vdd if bit else 0:g}")
        lines.append(f"r{name} {name}src {name} 1k")
    release = start.first_edge + 0.7e-9
    lines += [
        "",
        "* counter reset and detector off until the restart edge has passed",
        "* The restart edge has no ring edge to pair with, so the detector must not see it.",
        f"vrst rst_nsrc 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd:g})",
        "rrst rst_nsrc rst_n 1k",
        f"vloop_en loop_ensrc 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd:g})",
        "rloop_en loop_ensrc loop_en 1k",
        "",
        "xdut ref n0 n1 n2 band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4",
        "+ hold cal_pulse loop_en inj_en rst_n clk clk_div s0 s1 s2 up dn vdd 0 mdll",
        "cload clk 0 0.3p",
        "",
        "* ring stopped in its window, ctrl and Cp preset",
        f".ic v(xdut.ctrl)={start.ctrl:.5f} v(xdut.pump)={start.ctrl:.5f} v(xdut.sel)={vdd:g}",
        f"+ v(xdut.x0)=0 v(xdut.x1)={vdd:g} v(xdut.x2)=0 v(xdut.x3)={vdd:g} v(xdut.x4)=0",
        "+ " + ("" if "ring" in start.behavioural else "v(xdut.xring.xmux.ramp)=0"),
        ".options method=trap",
        f".tran 5p {stop:.5e} 0 {start.max_step:.3e}",
    ]
    text = "\n".join(lines) + "\n"
    body = "run\nwrdata loop.txt " + " ".join(f"v({probe})" for probe in PROBES) + " i(vdd)\n"
    return text + spice.control(body) + ".end\n"
