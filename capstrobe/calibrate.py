"""Loop start values from block runs at the bench's corner."""

import numpy as np

from capstrobe import spice
from capstrobe.edges import MeasurementError
from capstrobe.loopdeck import F_REF

K_TARGET = 0.23
TRIM_CODES = range(4, 32)


def pump_step(env, workdir, code, ctrl, width=1.25e-9, name="pump_step"):
    """Control step in volts from one UP pulse of the given width, shared onto ctrl.

    The pump, filter and bias are run together with ctrl preset, as the gain
    calibration does it: the difference in ctrl across one SHARE is the step.
    """
    vdd = env["vdd"]
    trim = spice.bits(code, 5)
    period = 1 / F_REF
    pulse_start = 2 * period + 0.2e-9
    lines = ["* pump step through SHARE", spice.preamble(env).rstrip(), "vdd vdd 0 {vdd}"]
    lines.append(f"vref refsrc 0 pulse(0 {vdd:g} 1n 50p 50p {period / 2:.4e} {period:.4e})")
    lines.append("rref refsrc ref 100")
    lines.append(f"vup upsrc 0 pwl(0 0 {pulse_start:.4e} 0 {pulse_start + 30e-12:.4e} {vdd:g} "
                 f"{pulse_start + width:.4e} {vdd:g} {pulse_start + width + 30e-12:.4e} 0)")
    lines.append("rup upsrc up 100")
    lines.append("vdn dnsrc 0 0")
    lines.append("rdn dnsrc dn 100")
    for index, bit in enumerate(trim):
        lines.append(f"vtrim{index} trim{index} 0 {vdd if bit else 0:g}")
    lines += ["vloop loop_en 0 {vdd}", "vhold hold 0 0",
              "xpump up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd 0 charge_pump",
              "xfilter ref up dn loop_en hold 0 vcal_mid pump ctrl vdd 0 loop_filter",
              "xbias ibias vcal_mid vdd 0 bias",
              *spice.ring_control_load(),
              f".ic v(ctrl)={ctrl:.4f} v(pump)={ctrl:.4f}",
              ".options method=trap",
              f".tran 5p {4 * period:.4e}"]
    before = 1e-9 + 2 * period - 1e-9
    after = 1e-9 + 3 * period - 1e-9
    body = (f"run\nmeas tran v_before find v(ctrl) at={before:.4e}\n"
            f"meas tran v_after find v(ctrl) at={after:.4e}\n"
            "echo \"step_v = $&v_after $&v_before\"\n"
            "let step = v_after - v_before\nprint step\n")
    text = spice.run("\n".join(lines) + "\n" + spice.control(body) + ".end\n", name, workdir)
    found = spice.figures(text)
    if "step" not in found:
        raise MeasurementError(f"{name}: no ctrl step measured")
    return found["step"]


def trim_for_gain(gain, step_per_code_second, target=K_TARGET):
    """Trim code whose loop gain K = g * dV/dt / f_ref lies nearest the target.

    step_per_code_second is the ctrl slope per trim code during an UP pulse (V/s).
    """
    if not gain > 0 or not step_per_code_second > 0:
        raise MeasurementError(f"gain {gain} and pump slope {step_per_code_second} must be positive")
    codes = np.array(TRIM_CODES)
    k = gain * step_per_code_second * codes / F_REF
    best = int(codes[np.argmin(np.abs(k - target))])
    return best, float(gain * step_per_code_second * best / F_REF)


def control_for(frequency, controls, curve):
    """Control voltage at which a band's measured curve reaches frequency (linear between points)."""
    controls = np.asarray(controls, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if controls.size < 2 or controls.size != curve.size or not np.all(np.diff(curve) > 0):
        raise MeasurementError("band curve must rise with control at two or more points")
    if not curve[0] <= frequency <= curve[-1]:
        raise MeasurementError(f"{frequency / 1e6:.1f} MHz lies outside the band's {curve[0] / 1e6:.1f} "
                               f"to {curve[-1] / 1e6:.1f} MHz")
    return float(np.interp(frequency, curve, controls))


def gain_at(control, controls, curve):
    """Relative ring gain (df/dV)/f at a control voltage, from the measured curve."""
    controls = np.asarray(controls, dtype=float)
    logf = np.log(np.asarray(curve, dtype=float))
    slopes = np.diff(logf) / np.diff(controls)
    middles = (controls[1:] + controls[:-1]) / 2
    return float(np.interp(control, middles, slopes))
