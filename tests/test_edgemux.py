"""Edge mux and select counter measurement tests."""

import numpy as np
import pytest

from capstrobe import edgemux
from capstrobe.edges import MeasurementError

VDD = 1.8


def square(time, edges, vdd=VDD, edge=20e-12, start_high=False):
    """Wave that toggles at each given time with a linear edge centred on it."""
    level = np.full(time.shape, vdd if start_high else 0.0)
    for index, at in enumerate(edges):
        rising = (index % 2 == 0) != start_high
        ramp = np.clip((time - at) / edge + 0.5, 0, 1)
        level = np.where(time >= at - edge / 2, vdd * ramp if rising else vdd * (1 - ramp), level)
    return level


# Counter expectations

def test_counter_plan_is_centred_and_refuses_other_settings():
    assert edgemux.counter_plan(0) == (0, 7)
    assert edgemux.counter_plan(4) == (2, 5)
    assert edgemux.counter_plan(6) == (1, 6)
    for n in (1, 2, 3, 8):
        with pytest.raises(MeasurementError):
            edgemux.counter_plan(n)


def test_even_settings_change_one_bit_at_every_step():
    for n, size in ((0, 8), (4, 4), (6, 6)):
        low, high = edgemux.counter_plan(n)
        codes = [edgemux.gray(index) for index in range(low, high + 1)]
        steps = zip(codes, codes[1:] + codes[:1])
        assert len(codes) == size
        assert all(bin(first ^ second).count("1") == 1 for first, second in steps)


def test_expected_counter_for_n4_from_reset():
    rows = edgemux.expected_counter(4, [0, 1, 1, 1, 1, 1, 1, 1, 1, 1], [1] * 10)
    states = [row[0] for row in rows]
    arms = [row[1] for row in rows]

    # index 0 after reset, then 1 to 5, then the frame 2 to 5
    assert states == [0, 1, 3, 2, 6, 7, 3, 2, 6, 7]
    assert arms == [0, 0, 0, 0, 0, 1, 0, 0, 0, 1]
    assert [row[2] for row in rows] == [1, 1, 1, 1, 0, 0, 1, 1, 0, 0]


def test_expected_counter_holds_arm_low_without_injection():
    rows = edgemux.expected_counter(0, [1] * 16, [0] * 16)
    assert all(row[1] == 0 for row in rows)
    assert [row[0] for row in rows[6:9]] == [edgemux.gray(7), 0, 1]


def test_expected_counter_refuses_mismatched_lists():
    with pytest.raises(MeasurementError):
        edgemux.expected_counter(0, [1, 1], [1])


# Logic levels

def test_logic_level_reads_rails_and_refuses_the_middle():
    assert edgemux.logic_level(0.05, VDD) == 0
    assert edgemux.logic_level(1.75, VDD) == 1
    with pytest.raises(MeasurementError):
        edgemux.logic_level(0.9, VDD)
    with pytest.raises(MeasurementError):
        edgemux.logic_level(float("nan"), VDD)


def test_sample_bits_marks_mid_rail_and_refuses_samples_outside_the_record():
    time = np.linspace(0, 4e-9, 401)
    wave = square(time, [1e-9, 3e-9])
    assert list(edgemux.sample_bits(time, wave, [0.5e-9, 2e-9, 1e-9], VDD)) == [0, 1, -1]
    with pytest.raises(MeasurementError):
        edgemux.sample_bits(time, wave, [5e-9], VDD)


# Pulses and runts

def test_runts_counts_a_short_pulse_and_a_pulse_that_misses_the_rail():
    time = np.linspace(0, 10e-9, 10001)
    period = 2e-9
    wave = square(time, [1e-9, 2e-9, 3e-9, 4e-9, 4.2e-9, 5e-9, 6e-9])

    # a low dip near 8.6 ns in the last high span that stops at 0.5 V
    dip = (time > 8.4e-9) & (time < 8.8e-9)
    wave[dip] = np.maximum(0.5, VDD - VDD * np.clip(1 - np.abs(time[dip] - 8.6e-9) / 0.2e-9, 0, 1) * 1.5)
    count, shortest = edgemux.runts(time, wave, VDD, period)
    assert count == 2
    assert shortest == pytest.approx(0.2e-9, rel=0.05)


def test_runts_clean_clock_has_none():
    time = np.linspace(0, 10e-9, 5001)
    wave = square(time, np.arange(1e-9, 9.5e-9, 1e-9))
    count, shortest = edgemux.runts(time, wave, VDD, 2e-9)
    assert count == 0
    assert shortest == pytest.approx(1e-9, rel=1e-3)


def test_runts_refuses_bad_inputs():
    time = np.linspace(0, 10e-9, 5001)
    wave = square(time, np.arange(1e-9, 9.5e-9, 1e-9))
    with pytest.raises(MeasurementError):
        edgemux.runts(time, wave, VDD, 0)
    with pytest.raises(MeasurementError):
        edgemux.runts(time, np.full(time.shape, 0.0), VDD, 2e-9)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        edgemux.runts(time, garbled, VDD, 2e-9)


# Injections and delays

def test_injections_counts_each_window():
    starts = [1e-9, 11e-9, 21e-9]
    ends = [3e-9, 13e-9, 23e-9]
    refp_falls = [2e-9, 12e-9, 12.5e-9]
    x0_rises = [2.1e-9, 12.1e-9, 12.6e-9, 22.5e-9]
    counts = edgemux.injections(refp_falls, x0_rises, starts, ends, 0.3e-9)
    assert list(counts) == [1, 2, 0]


def test_injections_needs_a_rise_soon_after_refp():
    counts = edgemux.injections([2e-9], [2.5e-9], [1e-9], [3e-9], 0.3e-9)
    assert list(counts) == [0]


def test_injections_refuses_unpaired_windows():
    with pytest.raises(MeasurementError):
        edgemux.injections([2e-9], [2.1e-9], [1e-9, 5e-9], [3e-9], 0.3e-9)
    with pytest.raises(MeasurementError):
        edgemux.injections([2e-9], [2.1e-9], [3e-9], [1e-9], 0.3e-9)


def test_edge_delays_are_timed_and_missing_effects_skipped():
    delays = edgemux.edge_delays([1e-9, 5e-9, 9e-9], [1.2e-9, 5.35e-9, 12e-9], 0.5e-9)
    assert delays == pytest.approx([0.2e-9, 0.35e-9], abs=1e-18)
    with pytest.raises(MeasurementError):
        edgemux.edge_delays([2e-9, 1e-9], [1.2e-9], 0.5e-9)


# Worst pick

def test_nearest_offsets_keep_the_sign_and_skip_far_edges():
    print("nearest offsets: signed, far edges skipped")
    offsets = edgemux.nearest_offsets([1e-9, 2e-9, 3e-9], [0.97e-9, 2.02e-9, 3.4e-9], 0.1e-9)
    assert offsets == pytest.approx([-30e-12, 20e-12])
    swapped = edgemux.nearest_offsets([0.97e-9, 2.02e-9], [1e-9, 2e-9], 0.1e-9)
    assert swapped == pytest.approx([30e-12, -20e-12])
    assert edgemux.nearest_offsets([1e-9], [], 0.1e-9).size == 0


def test_nearest_offsets_refuse_garbled_edges():
    with pytest.raises(MeasurementError):
        edgemux.nearest_offsets([2e-9, 1e-9], [1e-9], 0.1e-9)
    with pytest.raises(MeasurementError):
        edgemux.nearest_offsets([1e-9], [float("nan")], 0.1e-9)


def test_replica_errors_keep_the_sign_and_skip_incomplete_cycles():
    falls = np.array([1e-9, 2.25e-9, 3.5e-9, 4.75e-9])
    x0 = falls[[0, 1, 2]] + 200e-12
    nat = np.array([falls[0] + 203e-12, falls[1] + 196e-12, falls[3] + 200e-12])
    errors = edgemux.replica_errors(falls, x0, nat, 0.5e-9)
    assert errors == pytest.approx([3e-12, -4e-12], abs=1e-18)


def test_replica_errors_refuse_garbled_edges():
    with pytest.raises(MeasurementError):
        edgemux.replica_errors([2e-9, 1e-9], [1.2e-9], [1.2e-9], 0.5e-9)
    with pytest.raises(MeasurementError):
        edgemux.replica_errors([1e-9], [np.nan], [1.2e-9], 0.5e-9)


def test_zero_skews_take_off_the_free_delay_with_its_sign():
    falls = np.array([1e-9, 11e-9, 21e-9])
    nat = np.array([1e-9 + 230e-12, 11e-9 + 196e-12, 30e-9])
    skews = edgemux.zero_skews(falls, nat, 200e-12, 0.5e-9)
    assert skews == pytest.approx([30e-12, -4e-12], abs=1e-18)


def test_zero_skews_refuse_a_missing_free_delay():
    with pytest.raises(MeasurementError):
        edgemux.zero_skews([1e-9], [1.2e-9], float("nan"), 0.5e-9)
    with pytest.raises(MeasurementError):
        edgemux.zero_skews([1e-9], [1.2e-9], 0.0, 0.5e-9)


def test_worst_abs_keeps_the_sign_in_either_order():
    assert edgemux.worst_abs([-7.0, 3.0]) == -7.0
    assert edgemux.worst_abs([3.0, -7.0]) == -7.0
    assert edgemux.worst_abs([7.0, -3.0]) == 7.0
    assert edgemux.worst_abs([-3.0, 7.0]) == 7.0


def test_worst_abs_refuses_empty_and_garbled_lists():
    with pytest.raises(MeasurementError):
        edgemux.worst_abs([])
    with pytest.raises(MeasurementError):
        edgemux.worst_abs([1.0, float("nan")])


def test_stretched_cycles_finds_the_long_one():
    rises = [0, 1e-9, 2e-9, 4.2e-9, 5.2e-9]
    assert edgemux.stretched_cycles(rises, 1e-9) == pytest.approx([2.2e-9])
    with pytest.raises(MeasurementError):
        edgemux.stretched_cycles([0, 1e-9], 1e-9)


# Closure and release timing

def test_first_after_and_count_between():
    edges = [1e-9, 2e-9, 3e-9]
    assert edgemux.first_after(edges, 1.5e-9) == 2e-9
    assert edgemux.count_between(edges, 0.5e-9, 2.5e-9) == 2
    assert edgemux.count_between(edges, 3.5e-9, 9e-9) == 0
    with pytest.raises(MeasurementError):
        edgemux.first_after(edges, 3e-9)
    with pytest.raises(MeasurementError):
        edgemux.count_between(edges, 2e-9, 1e-9)
    with pytest.raises(MeasurementError):
        edgemux.first_after([2e-9, 1e-9], 0)


def test_refp_leads_measures_each_injection_with_its_sign():
    # one injection where refp_n rises 300 ps before fb, one where fb rises 20 ps first
    refp_falls = [1.0e-9, 11.0e-9]
    refp_rises = [1.4e-9, 11.6e-9]
    x0_rises = [1.2e-9, 11.2e-9]
    fb_rises = [0.5e-9, 1.7e-9, 11.58e-9]
    leads = edgemux.refp_leads(refp_falls, refp_rises, x0_rises, fb_rises, 0.5e-9)
    assert leads == pytest.approx([300e-12, -20e-12], abs=1e-15)


def test_refp_leads_skips_windows_without_injection_and_refuses_gaps():
    # refp_n falls at 5 ns with no x0 rise after it, so that window is skipped
    leads = edgemux.refp_leads([1e-9, 5e-9], [1.4e-9, 5.5e-9], [1.2e-9], [1.6e-9], 0.5e-9)
    assert leads == pytest.approx([200e-12], abs=1e-15)
    with pytest.raises(MeasurementError):
        edgemux.refp_leads([1e-9], [], [1.2e-9], [1.6e-9], 0.5e-9)
    with pytest.raises(MeasurementError):
        edgemux.refp_leads([1e-9], [1.4e-9], [1.2e-9], [], 0.5e-9)


def test_hold_timeout_times_the_first_free_edge():
    # close at 0.3 ns, ring stops at 1 ns, runs again from 11 ns with a 1 ns period
    x0_rises = [0.5e-9] + [11e-9 + index * 1e-9 for index in range(10)]
    timeout, runs = edgemux.hold_timeout(0.3e-9, [1e-9], x0_rises, 21e-9, 1e-9)
    assert timeout == pytest.approx(10.7e-9, abs=1e-15)
    assert runs


def test_hold_timeout_flags_a_ring_that_stays_stopped_or_never_holds():
    timeout, runs = edgemux.hold_timeout(0.3e-9, [1e-9], [0.5e-9, 11e-9, 12e-9], 21e-9, 1e-9)
    assert timeout == pytest.approx(10.7e-9, abs=1e-15)
    assert not runs
    with pytest.raises(MeasurementError):
        edgemux.hold_timeout(0.3e-9, [], [0.5e-9, 11e-9], 21e-9, 1e-9)


def closure_edges(period=1e-9, extra_x0=()):
    """A closure: stop at 1 ns, reference at 3 ns, restart at 3.2 ns, two later windows."""
    restart = 3.2e-9
    x0 = sorted([0.4e-9, *extra_x0] + [restart + index * period for index in range(30)])
    return {
        "x0_rises": x0,
        "x4_rises": [restart + 0.45e-9 + index * period for index in range(30)],
        "refp_n_falls": [3.05e-9, 13.05e-9, 23.05e-9],
        "refp_n_rises": [3.3e-9, 13.3e-9, 23.3e-9],
        "sel_rises": [1e-9, 12.9e-9, 22.9e-9],
        "sel_falls": [3.35e-9, 13.35e-9, 23.35e-9],
    }


def test_closure_restart_passes_a_clean_restart_and_times_the_lead():
    # the ring's 1 ns cycle puts an x0 rise 0.15 ns after each later refp_n fall
    result = edgemux.closure_restart(closure_edges(), 0.3e-9, 3e-9, 3.7e-9, 1e-9, 2)
    assert result["restart_ok"] == 1
    assert result["stop_ns"] == pytest.approx(1.0)
    assert result["refp_lead_ps"] == pytest.approx(350.0, abs=1e-6)


def test_closure_restart_fails_when_the_ring_did_not_stop_or_a_window_is_empty():
    edges = closure_edges(extra_x0=[2e-9])
    assert edgemux.closure_restart(edges, 0.3e-9, 3e-9, 3.7e-9, 1e-9, 0)["restart_ok"] == 0
    edges = closure_edges()
    edges["x0_rises"] = [rise for rise in edges["x0_rises"] if not 23e-9 < rise < 23.6e-9]
    assert edgemux.closure_restart(edges, 0.3e-9, 3e-9, 3.7e-9, 1e-9, 2)["restart_ok"] == 0
    edges["sel_rises"] = []
    with pytest.raises(MeasurementError):
        edgemux.closure_restart(edges, 0.3e-9, 3e-9, 3.7e-9, 1e-9, 0)


def test_power_up_reads_the_start_state_and_the_free_ring():
    time = np.linspace(0, 20e-9, 20001)
    high_then_low = square(time, [2e-9], start_high=True)
    x0_rises = [3e-9 + index * 1e-9 for index in range(17)]
    ok, started, running = edgemux.power_up(time, high_then_low, x0_rises, VDD, 1, 2.5e-9, 19.9e-9, 1e-9)
    assert (ok, started, running) == (True, 1, 17)

    # the same record does not pass as a latch that started clear
    assert not edgemux.power_up(time, high_then_low, x0_rises, VDD, 0, 2.5e-9, 19.9e-9, 1e-9)[0]

    # a stalled ring fails, and a sel that sets again fails
    assert not edgemux.power_up(time, high_then_low, x0_rises[:3], VDD, 1, 2.5e-9, 19.9e-9, 1e-9)[0]
    sets_again = square(time, [2e-9, 10e-9], start_high=True)
    assert not edgemux.power_up(time, sets_again, x0_rises, VDD, 1, 2.5e-9, 19.9e-9, 1e-9)[0]
    garbled = high_then_low.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        edgemux.power_up(time, garbled, x0_rises, VDD, 1, 2.5e-9, 19.9e-9, 1e-9)


# Control for a free period

def test_control_for_period_follows_a_curved_band():
    def frequency(control):
        return 0.1e9 + 0.5e9 * control - 0.1e9 * control ** 2

    controls = (0.65, 0.9, 1.15)
    periods = [1 / frequency(control) for control in controls]
    control, slope = edgemux.control_for_period(controls, periods, 1 / frequency(0.8))
    assert control == pytest.approx(0.8, abs=1e-3)
    derivative = 0.5e9 - 0.2e9 * 0.8
    assert slope == pytest.approx(-derivative / frequency(0.8) ** 2, rel=1e-3)
    assert edgemux.period_at(controls, periods, 0.8) == pytest.approx(1 / frequency(0.8), rel=1e-9)


def test_control_for_period_scales_the_curve():
    controls = (0.65, 0.9, 1.15)
    periods = [3.6e-9, 2.6e-9, 2.0e-9]
    plain, _ = edgemux.control_for_period(controls, periods, 2.6e-9)
    slower, _ = edgemux.control_for_period(controls, periods, 2.6e-9, scale=1.02)
    assert plain == pytest.approx(0.9, abs=1e-3)
    assert slower > plain


def test_control_for_period_refuses_targets_outside_and_bent_curves():
    with pytest.raises(MeasurementError):
        edgemux.control_for_period((0.65, 0.9, 1.15), [3.6e-9, 2.6e-9, 2.0e-9], 1.5e-9)
    with pytest.raises(MeasurementError):
        edgemux.control_for_period((0.65, 0.9, 1.15), [3.6e-9, 2.0e-9, 3.0e-9], 2.5e-9)
    with pytest.raises(MeasurementError):
        edgemux.period_at((0.65, 0.9, 1.15), [3.6e-9, 2.6e-9, 2.0e-9], 1.3)
