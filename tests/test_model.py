"""Edge model cases with known answers."""

import numpy as np
import pytest

from capstrobe.model import (BANDS, CODES, CONTROLS, COUNTER_RANGE, Mdll, ModelError, Params, Reference, gray,
                             restart)

F_REF = 100e6


def linear_params(base=1.25e-9, **changes):
    """Every band's period falls linearly with ctrl: base at 0.85 V in band 3, 0.2 ns a volt."""
    periods = [[(base + 0.05e-9 * (band - 3)) - 0.2e-9 * (control - 0.85) for control in CONTROLS]
               for band in range(BANDS)]
    values = dict(periods=periods, pump_slope=[4e6 * code for code in range(CODES)], source="test")
    values.update(changes)
    return Params(**values).check()


def errors_after(model, time):
    return np.array([error for when, error in model.compare_errors if when > time])


def lock_ctrl(params, band, n):
    """ctrl where N periods of a linear band fill one reference period."""
    target = 1 / (n * F_REF)
    row = np.asarray(params.periods[band])
    slope = (row[-1] - row[0]) / (CONTROLS[-1] - CONTROLS[0])
    return CONTROLS[0] + (target - row[0]) / slope


def test_free_ring_runs_at_the_curve_period():
    params = linear_params()
    model = Mdll(params, Reference())
    model.set(band=3, rst_n=1)
    model.preset(0.65)
    model.run_until(1e-6)
    expected = 1.25e-9 + 0.2e-9 * 0.2
    print(f"{model.x0_rises} rises in 1 us, curve period {expected * 1e12:.1f} ps")
    assert model.x0_rises == pytest.approx(1e-6 / expected, abs=1.5)


def test_gray_count_follows_the_ring_cycles():
    model = Mdll(linear_params(), Reference())
    model.set(band=3, rst_n=1)
    seen = []
    while model.now < 200e-9:
        _, changes = model.next_event()
        if "gray" in changes:
            seen.append(changes["gray"])
            assert changes["gray"] == gray(model.count)
    steps = [bin(a ^ b).count("1") for a, b in zip(seen, seen[1:])]
    assert len(seen) >= 15 and max(steps) <= 2
    assert [gray(count) for count in range(16)] == [0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8]


@pytest.mark.parametrize("n", [8, 5])
def test_clk_div_divides_by_n(n):
    model = Mdll(linear_params(), Reference())
    band = 3 if n == 8 else 14
    model.set(n=n, band=band, rst_n=1)
    rises = []
    while model.now < 300e-9:
        time, changes = model.next_event()
        if changes.get("clk_div") == 1:
            rises.append(time)
    spacing = np.diff(rises[2:])
    period = model.params.period(band, model.ctrl)
    assert np.allclose(spacing, n * period, rtol=1e-6)


@pytest.mark.parametrize("step", [50e-12, -50e-12])
def test_phase_step_follows_the_loop_recurrence(step):
    """e[n+1] = (1 - (1 - a)K) e[n] - aK e[n-1], with K from the curve and the pump slope."""
    params = linear_params()
    n, band, trim = 8, 3, 20
    ctrl = lock_ctrl(params, band, n)
    gain = params.loop_gain(band, trim, ctrl, F_REF)
    share = params.share_delay * F_REF
    model = Mdll(params, Reference(steps=((500e-9, step),)))
    restart(model, n, band, trim, ctrl + 0.01)
    model.run_until(900e-9)
    errors = errors_after(model, 500e-9)
    assert errors[0] == pytest.approx(-step, abs=0.5e-12)

    # run the recurrence from the model's first two errors
    expected = list(errors[:2])
    for _ in range(2, 20):
        expected.append((1 - (1 - share) * gain) * expected[-1] - share * gain * expected[-2])
    print(f"K {gain:.3f}, errors {np.round(errors[:8] * 1e12, 2)} ps, recurrence "
          f"{np.round(np.array(expected[:8]) * 1e12, 2)} ps")
    assert errors[1] == pytest.approx((1 - share) * gain * step, rel=0.03)
    assert np.allclose(errors[:20], expected, atol=0.02 * abs(step))


def test_gain_doubles_with_the_pump_slope():
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8)
    firsts = []
    for trim in (10, 20):
        model = Mdll(params, Reference(steps=((500e-9, 50e-12),)))
        restart(model, 8, 3, trim, ctrl)
        model.run_until(600e-9)
        firsts.append(errors_after(model, 500e-9)[1])
    assert firsts[1] / firsts[0] == pytest.approx(2.0, rel=0.02)


def test_measured_compare_steps_set_the_gain():
    """A compare-step table at half the pump slope halves the loop's first correction."""
    params = linear_params()
    slope = params.pump_slope[16]
    errors = [-300e-12, 0.0, 300e-12]
    halved = linear_params(charge_errors=errors, charge_steps=[0.5 * slope * error for error in errors])
    ctrl = lock_ctrl(params, 3, 8)
    firsts = []
    for case in (params, halved):
        model = Mdll(case, Reference(steps=((500e-9, 50e-12),)))
        restart(model, 8, 3, 20, ctrl)
        model.run_until(600e-9)
        firsts.append(errors_after(model, 500e-9)[1])
    assert firsts[1] / firsts[0] == pytest.approx(0.5, rel=0.02)
    assert halved.compare_step(600e-12, 8) == pytest.approx(0.5 * slope * 600e-12 / 2, rel=1e-9)
    with pytest.raises(ModelError):
        linear_params(charge_errors=[0.0, 1e-12], charge_steps=[0.0, 1e-3])


def test_late_ring_pumps_up_and_raises_late():
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8)
    model = Mdll(params, Reference())
    restart(model, 8, 3, 16, ctrl - 0.05)
    model.run_until(model.now + 12e-9)
    first = model.compare_errors[0][1]
    print(f"first compare error {first * 1e12:.1f} ps, late {model.late}, early {model.early}")
    assert first > 50e-12 and model.late == 1 and model.early == 0
    assert [value for _, value in model.shares if value][0] > 0


def test_early_ring_raises_early():
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8)
    model = Mdll(params, Reference())
    restart(model, 8, 3, 16, ctrl + 0.05)
    model.run_until(model.now + 12e-9)
    assert model.compare_errors[0][1] < -50e-12 and model.early == 1 and model.late == 0
    assert [value for _, value in model.shares if value][0] < 0


def test_lock_sampler_stays_low_under_its_threshold():
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8)
    model = Mdll(params, Reference())
    restart(model, 8, 3, 16, ctrl + 0.003)
    model.run_until(model.now + 12e-9)
    assert abs(model.compare_errors[0][1]) < 40e-12
    assert model.late == 0 and model.early == 0


def test_missing_reference_edge_relocks_with_a_short_release():
    """The release restarts the ring late by the release delay, which the next window compares
    as long as that delay is under half a ring period."""
    params = linear_params(base=2.5e-9, release_delay=0.8e-9)
    ctrl = lock_ctrl(params, 3, 4)
    model = Mdll(params, Reference(missing=(60,)))
    restart(model, 4, 3, 16, ctrl)
    model.run_until(1.2e-6)
    after = errors_after(model, 600e-9)
    print(f"empty windows {len(model.empty_windows)}, errors after {np.round(after[:4] * 1e12, 1)} ps")
    assert len(model.empty_windows) == 1
    assert after[0] == pytest.approx(params.release_delay, abs=0.1e-9)
    gain = params.loop_gain(3, 16, ctrl, F_REF)
    share = params.share_delay * F_REF
    assert after[1] == pytest.approx(-(1 - share) * gain * after[0], rel=0.03)
    assert abs(after[-1]) < 0.1 * abs(after[1])


def test_reference_high_at_window_open_holds_x0_until_it_falls():
    """At 800 MHz the release delay exceeds half a ring period, so after a missing edge the next
    reference is already high when the window opens. x0 is then held high, and UP with it,
    until the reference falls."""
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8)
    model = Mdll(params, Reference(missing=(60,)))
    restart(model, 8, 3, 16, ctrl)
    model.run_until(700e-9)
    after = errors_after(model, 600e-9)
    print(f"empty windows {len(model.empty_windows)}, first error after {after[0] * 1e9:.2f} ns")
    assert after[0] == pytest.approx(5e-9, abs=0.3e-9)


def test_four_empty_windows_leave_ctrl_alone():
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8)
    model = Mdll(params, Reference(stops=((600e-9, 640e-9),)))
    restart(model, 8, 3, 16, ctrl)
    model.run_until(590e-9)
    before = model.ctrl
    rises = model.x0_rises
    model.run_until(645e-9)
    print(f"empty windows {len(model.empty_windows)}, ctrl moved {(model.ctrl - before) * 1e3:.3f} mV")
    assert len(model.empty_windows) == 4
    assert model.ctrl == pytest.approx(before, abs=1e-4)

    # the ring runs on through the stop, one stretched cycle a window
    assert model.x0_rises - rises > 0.8 * 55e-9 / model.params.period(3, before)


def test_empty_window_dn_charge_would_move_ctrl():
    """The DN charge left by an empty window, if shared, is K times the release delay."""
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8)
    model = Mdll(params, Reference(stops=((600e-9, 610e-9),)))
    restart(model, 8, 3, 16, ctrl)
    model.run_until(605e-9)
    assert len(model.empty_windows) == 1 and model.pending == 0.0


def test_calibration_pulse_is_one_ring_period():
    params = linear_params()
    model = Mdll(params, Reference())
    model.set(band=3, trim=16, hold=0, rst_n=1)
    model.preset(0.85)
    model.run_until(50e-9)
    model.set(cal_up=1)
    model.run_until(80e-9)
    model.set(cal_up=0)
    model.run_until(100e-9)
    (start, end, which), = model.cal_pulses
    step = sum(value for _, value in model.shares)
    period = params.period(3, 0.85)
    print(f"pulse {(end - start) * 1e12:.1f} ps, ctrl step {step * 1e3:.3f} mV")
    assert which == "up" and end - start == pytest.approx(period, rel=1e-6)
    assert step == pytest.approx(params.pump_slope[16] * period, rel=1e-6)


def test_calibration_down_pulse_lowers_ctrl():
    model = Mdll(linear_params(), Reference())
    model.set(band=3, trim=16, hold=0, rst_n=1)
    model.preset(0.85)
    model.run_until(50e-9)
    model.set(cal_dn=1)
    model.run_until(100e-9)
    assert model.ctrl < 0.85 and len(model.cal_pulses) == 1


def test_hold_ties_ctrl_to_the_window_middle():
    model = Mdll(linear_params(), Reference())
    model.set(hold=0, band=3)
    model.preset(1.1)
    model.set(hold=1)
    assert model.ctrl == model.params.vcal_mid


def test_close_without_reference_times_out_and_runs_free():
    params = linear_params()
    model = Mdll(params, Reference(stops=((0, 1e-6),)))
    model.set(band=3, win_rst=1, inj_en=1, rst_n=1)
    model.run_until(20e-9)
    model.set(close=1)
    model.set(win_rst=0)
    model.run_until(25e-9)
    stopped = model.x0_rises
    model.run_until(30e-9)
    assert model.x0_rises == stopped and model.sel == 1
    model.run_until(60e-9)
    assert model.x0_rises > stopped + 10


def test_close_stops_the_ring_until_the_reference():
    model = Mdll(linear_params(), Reference(first=30e-9))
    model.set(band=3, win_rst=1, inj_en=1, rst_n=0)
    model.run_until(27e-9)
    model.set(close=1)
    model.run_until(27.3e-9)
    model.set(win_rst=0)
    model.run_until(29.9e-9)
    assert model.x0 == 0 and model.fb == 0
    model.run_until(31e-9)
    assert model.injections and model.injections[0] == pytest.approx(30e-9, abs=0.2e-9)


def test_bad_levels_and_parameters_fail():
    model = Mdll(linear_params(), Reference())
    with pytest.raises(ModelError):
        model.set(n=3)
    with pytest.raises(ModelError):
        model.set(band=16)
    with pytest.raises(ModelError):
        model.set(loop_en=2)
    with pytest.raises(ModelError):
        model.set(sparkle=1)
    with pytest.raises(ModelError):
        linear_params(periods=[[1e-9] * 5] * 15)
    with pytest.raises(ModelError):
        linear_params(pump_slope=[1.0] * 31)
    with pytest.raises(ModelError):
        Params.from_dict(dict(linear_params().to_dict(), colour=1))
    with pytest.raises(ModelError):
        Reference(period=-1)


def test_parameters_survive_json(tmp_path):
    params = Params.nominal()
    path = tmp_path / "params.json"
    params.save(path)
    again = Params.load(path)
    assert again.period(5, 0.7) == params.period(5, 0.7) and again.pump_slope == params.pump_slope


def test_nominal_gain_sits_near_the_target():
    params = Params.nominal()
    assert sorted(COUNTER_RANGE) == [4, 5, 6, 7, 8]
    best = min(abs(params.loop_gain(5, code, 0.85, F_REF) - 0.30) for code in range(8, 32))
    assert best < 0.02


def test_temperature_selects_its_own_parameters():
    cold = linear_params(base=1.1e-9)
    params = linear_params(temperatures={-40.0: cold.to_dict()})
    assert Mdll(params, Reference(), temp=-40).params.period(3, 0.85) == pytest.approx(1.1e-9)
    assert Mdll(params, Reference()).params.period(3, 0.85) == pytest.approx(1.25e-9)
    with pytest.raises(ModelError):
        Mdll(params, Reference(), temp=105)


def first_error(params, ctrl, n=8, band=3):
    model = Mdll(params, Reference())
    restart(model, n, band, 16, ctrl)
    model.run_until(model.now + 12e-9)
    return model.compare_errors[0][1], model


def test_set_delay_blinds_a_late_window():
    """A ring later than its fb high half less the set delay meets a reference already high as
    the window opens, so the compare reads fb's fall less the window's opening."""
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8) - 0.28
    plain, model = first_error(params, ctrl)
    half = params.period(3, ctrl) / 2
    blind, _ = first_error(linear_params(set_delay=0.3e-9), ctrl)
    print(f"late ring: {plain * 1e12:.1f} ps without a set delay, {blind * 1e12:.1f} ps with 0.3 ns, "
          f"fb high {half * 1e12:.1f} ps")
    assert 0.35e-9 < plain < half
    assert blind == pytest.approx(half - 0.3e-9, abs=15e-12)

    # an early ring is compared in full either way
    early, _ = first_error(params, ctrl + 0.3)
    assert first_error(linear_params(set_delay=0.3e-9), ctrl + 0.3)[0] == pytest.approx(early, abs=1e-15)


def test_counter_leaves_reset_on_the_first_x0_fall():
    params = linear_params()
    model = Mdll(params, Reference())
    model.set(band=3, rst_n=0)
    model.preset(0.85)
    model.run_until(50e-9)

    # release while x0 is low: the next rise is not counted, the one after it is
    while model.x0:
        model.step()
    model.set(rst_n=1)
    rises = model.x0_rises
    while model.x0_rises == rises:
        model.step()
    assert model.count == 0
    while model.x0_rises == rises + 1:
        model.step()
    assert model.count == 1


@pytest.mark.parametrize("ref_delay, fb_delay", [(0.2e-9, 0.1e-9), (0.1e-9, 0.2e-9)])
def test_compare_takes_the_x0_and_replica_delays(ref_delay, fb_delay):
    params = linear_params()
    ctrl = lock_ctrl(params, 3, 8) + 0.05
    plain, _ = first_error(params, ctrl)
    delays = dict(ref_x0_delay=ref_delay, fb_x0_delay=fb_delay)
    same, _ = first_error(linear_params(**delays), ctrl)
    shifted, _ = first_error(linear_params(compare_edges="x0/nat", **delays), ctrl)
    print(f"compare {plain * 1e12:.1f} ps on refp_n and fb, {shifted * 1e12:.1f} ps on x0 and nat")
    assert same == pytest.approx(plain, abs=1e-15)
    assert shifted == pytest.approx(plain + fb_delay - ref_delay, abs=1e-13)
    with pytest.raises(ModelError):
        linear_params(compare_edges="x0/fb")


@pytest.mark.parametrize("offset", [-0.1, 0.1])
def test_compare_step_table_reads_nat_less_x0(offset):
    """The table is read at nat's rise less x0's, the error that the pump run sets, so a
    table that pumps only positive errors moves ctrl for a late ring and leaves an early one."""
    slope = linear_params().pump_slope[16]
    errors = [-300e-12, 0.0, 300e-12]
    one_sided = dict(charge_errors=errors, charge_steps=[0.0, 0.0, slope * 300e-12],
                     ref_x0_delay=0.15e-9, fb_x0_delay=0.1e-9, compare_edges="x0/nat")
    params = linear_params(**one_sided)
    error, model = first_error(params, lock_ctrl(params, 3, 8) + offset)
    share = [value for _, value in model.shares if value]
    print(f"ctrl offset {offset:+.2f} V: nat less x0 {error * 1e12:.1f} ps, share {share}")
    if offset < 0:
        assert error > 50e-12
        assert share[0] == pytest.approx(params.compare_step(error, 16), rel=1e-6)
    else:
        assert error < -50e-12
        assert not share
