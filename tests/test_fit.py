"""Recurrence fit on synthetic compare errors."""

import math

import numpy as np
import pytest

from capstrobe.fit import FitError, bandwidth, closed_loop, fit_recurrence, settling_time, time_constant

F_REF = 100e6


def sequence(gain, share, step, count=40, noise=0.0, offset=0.0, seed=1):
    """Compare errors after a reference step, from the loop recurrence."""
    errors = [-step, (1 - share) * gain * step]
    while len(errors) < count:
        errors.append((1 - (1 - share) * gain) * errors[-1] - share * gain * errors[-2])
    errors = np.array(errors) + offset
    return errors + np.random.default_rng(seed).normal(0, noise, count)


@pytest.mark.parametrize("gain, share", [(0.30, 0.15), (0.214, 0.15), (0.432, 0.05), (0.6, 0.3)])
def test_fit_recovers_gain_and_share(gain, share):
    fit = fit_recurrence(sequence(gain, share, 200e-12), settled=0.0)
    print(f"K {fit.gain:.4f} against {gain}, a {fit.share:.4f} against {share}")
    assert fit.gain == pytest.approx(gain, rel=1e-6)
    assert fit.share == pytest.approx(share, abs=1e-6)


@pytest.mark.parametrize("step", [200e-12, -200e-12])
def test_fit_holds_under_noise_and_an_offset(step):
    errors = sequence(0.30, 0.15, step, noise=1e-12, offset=6e-12)
    fit = fit_recurrence(errors)
    print(f"step {step * 1e12:.0f} ps: K {fit.gain:.3f}, a {fit.share:.3f}, settled {fit.settled * 1e12:.1f} ps")
    assert fit.gain == pytest.approx(0.30, rel=0.08)
    assert fit.share == pytest.approx(0.15, abs=0.05)
    assert fit.settled == pytest.approx(6e-12, abs=1e-12)


def test_fit_tells_a_gain_twice_as_large():
    low = fit_recurrence(sequence(0.2, 0.15, 200e-12, noise=0.5e-12))
    high = fit_recurrence(sequence(0.4, 0.15, 200e-12, noise=0.5e-12))
    assert high.gain / low.gain == pytest.approx(2, rel=0.05)


def test_short_missing_or_garbled_sequences_fail():
    with pytest.raises(FitError):
        fit_recurrence(sequence(0.3, 0.15, 200e-12)[:5])
    with pytest.raises(FitError):
        fit_recurrence([1e-12, float("nan")] + [0.0] * 10)
    with pytest.raises(FitError):
        fit_recurrence(["late"] * 10)
    with pytest.raises(FitError):
        fit_recurrence(np.zeros(20))
    with pytest.raises(FitError):
        fit_recurrence(np.random.default_rng(3).normal(0, 50e-12, 40))

    # a swapped pair of errors no longer fits the recurrence
    garbled = sequence(0.3, 0.15, 200e-12)
    garbled[[1, 4]] = garbled[[4, 1]]
    with pytest.raises(FitError):
        fit_recurrence(garbled)


def test_time_constant_of_a_first_order_loop():
    """With a = 0 the one root is 1 - K."""
    assert time_constant(0.3, 0.0, F_REF) == pytest.approx(-1 / (F_REF * math.log(0.7)), rel=1e-9)
    assert time_constant(0.2, 0.15, F_REF) > time_constant(0.4, 0.15, F_REF)
    with pytest.raises(FitError):
        time_constant(3.0, 0.15, F_REF)


def test_bandwidth_of_a_first_order_loop():
    """With a = 0, |K / (z - 1 + K)| = 1/sqrt(2) at cos(w) = (1 + (1 - K)^2 - 2K^2) / (2(1 - K))."""
    gain = 0.3
    angle = math.acos((1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain)))
    expected = angle / (2 * math.pi) * F_REF
    assert bandwidth(gain, 0.0, F_REF) == pytest.approx(expected, rel=1e-6)
    assert closed_loop(gain, 0.15, 0.0, F_REF) == pytest.approx(1.0)


def test_bandwidth_rises_with_gain():
    widths = [bandwidth(gain, 0.15, F_REF) for gain in (0.214, 0.30, 0.432)]
    print("bandwidths " + ", ".join(f"{width / 1e6:.2f} MHz" for width in widths))
    assert widths[0] < widths[1] < widths[2]
    assert widths[1] == pytest.approx(6.06e6, rel=0.01)


def test_cycle_steps_and_share_instant():
    from capstrobe.fit import cycle_steps, share_instant

    time = np.linspace(0, 40e-9, 40001)
    rises = np.array([5e-9, 15e-9, 25e-9])
    ctrl = 0.8 + 0.01 * (time > 6.5e-9) - 0.02 * (time > 16.5e-9)
    steps = cycle_steps(time, ctrl, rises)
    assert np.allclose(steps, [0.01, -0.02, 0.0], atol=1e-6)
    assert share_instant(time, ctrl, 5e-9, 0.81) == pytest.approx(1.5e-9, abs=2e-12)
    assert share_instant(time, ctrl, 15e-9, 0.79) == pytest.approx(1.5e-9, abs=2e-12)
    with pytest.raises(Exception):
        share_instant(time, ctrl, 25e-9, 0.80)

    # coupling during the pulses and the switches' kick before the charge settles
    loaded = 0.8 + 0.002 * ((time > 5.2e-9) & (time < 6.5e-9)) + 0.012 * ((time > 6.4e-9) & (time < 6.6e-9)) \
        - 0.004 * (time > 6.6e-9)
    assert share_instant(time, loaded, 5e-9, 0.796) == pytest.approx(1.4e-9, abs=2e-12)
    with pytest.raises(Exception):
        cycle_steps(time, ctrl, [0.2e-9, 10.2e-9])


def test_sampler_threshold_between_clear_and_raised():
    from capstrobe.fit import threshold

    flags = [(25e-12, False), (40e-12, False), (55e-12, True), (70e-12, True), (-40e-12, False)]
    assert threshold(flags, "late") == pytest.approx(47.5e-12)
    assert threshold(list(reversed(flags)), "late") == pytest.approx(47.5e-12)
    assert threshold([(25e-12, True), (40e-12, True)], "late") == 0.0
    assert threshold([(0.0, False), (25e-12, True), (40e-12, True)], "late") == pytest.approx(12.5e-12)
    assert threshold([(0.0, True), (25e-12, True)], "late") == 0.0
    assert threshold([(25e-12, False), (40e-12, False)], "late") == float("inf")
    with pytest.raises(Exception):
        threshold([(-25e-12, False)], "late")
    with pytest.raises(Exception):
        threshold([(25e-12, False), (40e-12, True), (-40e-12, True)], "late")
    with pytest.raises(Exception):
        threshold([(25e-12, False), (40e-12, True), (55e-12, False)], "late")


def square(time, edges, vdd=1.8, start=0):
    """A logic waveform that starts at start and toggles at each edge time."""
    level = np.full(time.size, float(start))
    for edge in edges:
        level = np.where(time >= edge, 1 - level, level)
    return vdd * level


def test_window_figures_on_synthetic_edges():
    """Frames of 8 periods with the injected edge 75 ps later than the ring's own, a 1.2 ns
    release and a 10 ns close timeout."""
    from capstrobe.fit import window_figures

    period, delay, release, timeout = 1.25e-9, 0.2e-9, 1.2e-9, 10e-9
    time = np.arange(0, 140e-9, 2e-12)
    frame = delay + 7.9 * period
    rises = [3e-9 + index * (frame + 0.15e-9) for index in range(4)]
    close_again = rises[-1] + 40e-9
    sel_edges, refp_edges, fb_edges, x0_edges = [], [], [], []
    for rise in rises + [rises[-1] + frame + 0.15e-9]:
        last = rise == rises[-1] + frame + 0.15e-9
        if not last:
            refp_edges += [rise, rise + 0.3e-9]
            for cycle in range(8):
                x0_rise = rise + delay + cycle * period
                x0_edges += [x0_rise, x0_rise + period / 2]
                fb_edges += [x0_rise + 0.4 * period, x0_rise + 0.9 * period]
        compare = rise - 0.15e-9
        sel_edges += [compare - period / 2 + 0.05e-9, compare + release if last else rise + 0.2e-9]
    sel_edges += [close_again + 0.3e-9, close_again + timeout + release]
    data = {"time": time, "sel": square(time, sel_edges), "refp_n": square(time, refp_edges, start=1),
            "x4": square(time, fb_edges), "x0": square(time, x0_edges), "close": np.zeros(time.size)}
    figures = window_figures(data, 1.8, rises, close_again)
    print(figures)
    assert figures["frame"] == pytest.approx(frame, abs=5e-12)
    assert figures["period"] == pytest.approx(period, abs=2e-12)
    assert figures["skew"] == pytest.approx(delay - 0.1 * period, abs=10e-12)
    assert figures["release"] == pytest.approx(release, abs=5e-12)
    assert figures["timeout"] == pytest.approx(timeout, abs=5e-12)
    assert figures["set_delay"] == pytest.approx(0.05e-9, abs=3e-12)
    assert figures["ref_x0_delay"] == pytest.approx(delay, abs=3e-12)
    assert figures["fb_x0_delay"] == pytest.approx(0.1 * period, abs=3e-12)

    # a window that opens more than a period after fb rose gives no set delay
    from capstrobe.fit import edge_delays
    fb_rise = np.array([10e-9])
    found = edge_delays(np.array([10.3e-9]), np.array([11e-9]), np.array([10.5e-9]), np.array([9.2e-9]),
                        fb_rise, np.array([9.3e-9, 10.7e-9]), period, 20e-9)
    assert (found["set_delay"], found["ref_x0_delay"], found["fb_x0_delay"]) == pytest.approx((0.3e-9, 0.2e-9, 0.1e-9))
    with pytest.raises(Exception):
        edge_delays(np.array([11.5e-9]), np.array([12e-9]), np.array([10.5e-9]), np.array([9.2e-9]),
                    fb_rise, np.array([9.3e-9, 10.7e-9]), period, 20e-9)

    # no window closes after the last reference
    data["sel"] = square(time, sel_edges[:8])
    with pytest.raises(Exception):
        window_figures(data, 1.8, rises, close_again)


def pump_case(slope=60e6, ratio=1.0, threshold_ps=50, cal_gain=0.5, swap=False):
    """Waveforms of a detector and pump run whose ctrl steps follow a linear pump."""
    codes = {1: 2e-9, 2: 2e-9, 4: 1.2e-9, 8: 0.6e-9}
    cycles = [(16, 0.0, "compare")] * 3
    cycles += [(16, error, "compare") for error in (300e-12, -300e-12, 150e-12, -150e-12, 0.0)]
    cycles += [(16, error * 1e-12, "compare") for error in (25, -25, 45, -45, 65, -65, 90, -90)]
    for code, error in codes.items():
        cycles += [(code, error, "compare"), (code, -error, "compare")]
    cycles += [(16, 0.0, "cal_up"), (16, 0.0, "cal_dn"), (16, 0.0, "idle")]
    rises = 2e-9 + 10e-9 * np.arange(len(cycles))
    time = np.arange(0, rises[-1] + 10e-9, 5e-12)
    ring = 1.25e-9
    ctrl = np.full(time.size, 0.8)
    ref, dn, late, early = (np.zeros(time.size) for _ in range(4))
    legs = {1: 1, 2: 2, 4: 4, 8: 16 if swap else 8, 16: 8 if swap else 16}
    flags = (0, 0)
    for index, (code, error, kind) in enumerate(cycles):
        rise = rises[index]
        ref[(time >= rise) & (time < rise + 5e-9)] = 1.8
        units = sum(value for bit, value in legs.items() if code & bit)
        if kind == "compare":
            step = slope * units / 16 * (error if error > 0 else ratio * error)
            ctrl[time >= rise + 1.5e-9] += step
            start = rise + max(-error, 0.0)
            dn[(time >= start) & (time < start + 150e-12)] = 1.8
            flags = (int(error > threshold_ps * 1e-12), int(-error > threshold_ps * 1e-12))
        elif kind == "cal_up":
            ctrl[time >= rises[index + 1] + 1.5e-9] += cal_gain * slope * units / 16 * ring
        elif kind == "cal_dn":
            ctrl[time >= rises[index + 1] + 1.5e-9] -= cal_gain * slope * units / 16 * ratio * ring
        late[time >= rise + 1e-9] = 1.8 * flags[0]
        early[time >= rise + 1e-9] = 1.8 * flags[1]
    data = {"time": time, "ref": ref, "ctrl": ctrl, "up": np.zeros(time.size), "dn": dn, "late": late,
            "early": early, "vcal_mid": np.full(time.size, 0.85)}
    return data, list(rises), cycles, ring


def test_pump_figures_of_a_linear_pump():
    from capstrobe.fit import pump_figures

    data, rises, cycles, ring = pump_case(ratio=0.9)
    figures = pump_figures(data, 1.8, rises, cycles, ring)
    print({key: value for key, value in figures.items() if key not in ("slope", "charge_errors", "charge_steps")})
    assert figures["slope"][16] == pytest.approx(60e6 * (1 + 0.9) / 2, rel=1e-3)
    assert figures["slope"][8] == pytest.approx(figures["slope"][16] / 2, rel=1e-3)
    assert figures["slope"][31] == pytest.approx(figures["slope"][16] * 31 / 16, rel=1e-3)
    assert figures["dn_ratio"] == pytest.approx(0.9, rel=1e-3)
    assert figures["reset"] == pytest.approx(150e-12, abs=10e-12)
    assert figures["share_delay"] == pytest.approx(1.5e-9, abs=10e-12)
    assert figures["late"] == pytest.approx(55e-12) and figures["early"] == pytest.approx(55e-12)

    assert figures["calibration"]["cal_up"] == pytest.approx(0.5 * 60e6 / figures["slope"][16], rel=1e-3)
    assert len(figures["charge_errors"]) == 13

    # a sampler that flags the smallest error tried is placed half way to it, not at zero
    data, rises, cycles, ring = pump_case(threshold_ps=10)
    figures = pump_figures(data, 1.8, rises, cycles, ring)
    assert figures["late"] == pytest.approx(12.5e-12) and figures["early"] == pytest.approx(12.5e-12)

    # errors under the table's least set the thresholds and stay out of the table
    figures = pump_figures(data, 1.8, rises, cycles, ring, table_least=30e-12)
    assert len(figures["charge_errors"]) == 11
    assert min(abs(error) for error in figures["charge_errors"] if error) == pytest.approx(45e-12)
    assert figures["late"] == pytest.approx(12.5e-12)


def test_pump_figures_show_swapped_trim_legs():
    from capstrobe.fit import pump_figures

    data, rises, cycles, ring = pump_case(swap=True)
    figures = pump_figures(data, 1.8, rises, cycles, ring)
    assert figures["slope"][8] == pytest.approx(2 * figures["slope"][16], rel=1e-3)


def test_pump_figures_refuse_a_missing_cycle():
    from capstrobe.fit import pump_figures

    data, rises, cycles, ring = pump_case()
    cycles = [(code, 0.0 if code == 4 else error, kind) for code, error, kind in cycles]
    with pytest.raises(Exception):
        pump_figures(data, 1.8, rises, cycles, ring)


def test_fill_curves_scales_the_nearest_shape():
    from capstrobe.fit import fill_curves

    controls = (0.45, 0.65, 0.85, 1.05, 1.25)
    table = {(2, control): 1e-9 * (1.4 - 0.5 * control) for control in controls}
    table[(5, 0.85)] = 2e-9
    rows = fill_curves(table, [2], controls, bands=8)
    assert rows[2][0] == pytest.approx(1e-9 * (1.4 - 0.225))
    assert rows[5][2] == pytest.approx(2e-9)
    assert rows[5][0] / rows[5][4] == pytest.approx(rows[2][0] / rows[2][4])
    with pytest.raises(Exception):
        fill_curves({(2, 0.85): 1e-9}, [2], controls)
    with pytest.raises(Exception):
        fill_curves(table, [], controls)
    bent = dict(table)
    bent[(2, 1.25)] = bent[(2, 1.05)] * 1.01
    with pytest.raises(Exception):
        fill_curves(bent, [2], controls)


def test_nearest_bands_in_log_terms():
    from capstrobe.fit import nearest_bands

    controls = (0.45, 0.65, 0.85, 1.05, 1.25)
    frequencies = {0: 1000e6, 1: 820e6, 2: 700e6, 3: 560e6, 4: 450e6, 5: 390e6}
    table = {(band, 0.85): 1 / value for band, value in frequencies.items()}
    assert nearest_bands(table, (8, 4), 100e6, controls) == [1, 5]
    assert nearest_bands(table, (4, 8), 100e6, controls) == [1, 5]
    with pytest.raises(Exception):
        nearest_bands({}, (8,), 100e6, controls)



def step_response(gain, share, step, count=30, noise=0.0, offset=0.0, seed=2):
    """Compare errors from a reference step on, which the loop then follows."""
    errors = [step, step * (1 - (1 - share) * gain)]
    while len(errors) < count:
        errors.append((1 - (1 - share) * gain) * errors[-1] - share * gain * errors[-2])
    return np.array(errors) + offset + np.random.default_rng(seed).normal(0, noise, count)


def test_settling_time_of_an_exponential():
    """Its time constant times ln 50 for the 2% band."""
    errors = 200e-12 * 0.8 ** np.arange(40)
    expected = -math.log(50) / (F_REF * math.log(0.8))
    assert settling_time(errors, F_REF, settled=0.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("gain, share", [(0.30, 0.15), (0.214, 0.15), (0.6, 0.3)])
def test_settling_time_follows_the_recurrence(gain, share):
    """Within two reference periods of ln 50 dominant time constants, for a step of either sign."""
    expected = math.log(50) * time_constant(gain, share, F_REF)
    for step in (200e-12, -200e-12):
        found = settling_time(step_response(gain, share, step, count=40, noise=0.5e-12, offset=6e-12), F_REF)
        print(f"K {gain}, a {share}, step {step * 1e12:.0f} ps: {found * 1e9:.1f} ns against {expected * 1e9:.1f} ns")
        assert abs(found - expected) < 2 / F_REF


def test_settling_time_tells_a_slower_loop():
    fast = settling_time(step_response(0.4, 0.15, 200e-12, noise=0.5e-12), F_REF)
    slow = settling_time(step_response(0.2, 0.15, 200e-12, noise=0.5e-12), F_REF)
    assert slow > 1.5 * fast


def test_settling_time_needs_a_settled_tail():
    with pytest.raises(FitError):
        settling_time(200e-12 * (-0.9) ** np.arange(20), F_REF)
    with pytest.raises(FitError):
        settling_time(np.zeros(20), F_REF)
    with pytest.raises(FitError):
        settling_time([1e-12, float("nan")] + [0.0] * 10, F_REF)
    with pytest.raises(FitError):
        settling_time(step_response(0.3, 0.15, 200e-12)[:5], F_REF)
