"""Loop filter bench measurement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from capstrobe.edges import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "filter.py"
SPEC = importlib.util.spec_from_file_location("filter_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
STEP = 1e-12
EDGE = 40e-12


def time_axis(stop=60e-9):
    return np.arange(0.0, stop, STEP)


def logic(time, intervals):
    """Trapezoid pulses whose half-supply crossings sit exactly at each interval's ends."""
    wave = np.zeros_like(time)
    for start, end in intervals:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((end - time) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * np.minimum(rise, fall))
    return wave


def cycle_start(cycle):
    return bench.FIRST_REF + cycle * bench.PERIOD


def share_intervals(cycles, delay=1.5e-9, width=1.0e-9):
    return [(cycle_start(c) + delay, cycle_start(c) + delay + width) for c in cycles]


def test_windows_are_keyed_by_reference_cycle():
    time = time_axis()
    wave = logic(time, share_intervals((0, 2, 3)))
    windows = bench.windows_by_cycle(time, wave, VDD)
    assert sorted(windows) == [0, 2, 3]
    assert windows[2] == pytest.approx((cycle_start(2) + 1.5e-9, cycle_start(2) + 2.5e-9), abs=1e-15)


def test_two_pulses_in_one_cycle_fail():
    time = time_axis()
    start = cycle_start(1)
    wave = logic(time, [(start + 1e-9, start + 2e-9), (start + 3e-9, start + 4e-9)])
    with pytest.raises(MeasurementError):
        bench.windows_by_cycle(time, wave, VDD)


def test_timing_measures_from_the_rising_reference():
    time = time_axis()
    reference = logic(time, [(cycle_start(c), cycle_start(c) + 5e-9) for c in range(5)])
    share = logic(time, share_intervals((1, 2), delay=1.4e-9, width=0.9e-9))
    wave = {"time": time, "ref": reference, "share": share}
    windows = bench.windows_by_cycle(time, share, VDD)
    delays, widths = bench.timing(wave, windows, VDD, (1, 2))
    assert delays == pytest.approx([1.4e-9, 1.4e-9], abs=1e-14)
    assert widths == pytest.approx([0.9e-9, 0.9e-9], abs=1e-14)


def test_timing_fails_on_a_missing_share():
    time = time_axis()
    reference = logic(time, [(cycle_start(c), cycle_start(c) + 5e-9) for c in range(5)])
    share = logic(time, share_intervals((1,)))
    wave = {"time": time, "ref": reference, "share": share}
    with pytest.raises(MeasurementError):
        bench.timing(wave, bench.windows_by_cycle(time, share, VDD), VDD, (1, 2))


@pytest.mark.parametrize("up_end, down_end, expected", [
    (0.75e-9, 1.0e-9, 0.5e-9),
    (1.0e-9, 0.75e-9, 0.5e-9),
    (0.3e-9, 0.2e-9, 1.2e-9),
])
def test_gap_is_taken_from_the_later_pulse(up_end, down_end, expected):
    time = time_axis()
    start = cycle_start(2)
    up = logic(time, [(start + 0.1e-9, start + up_end)])
    down = logic(time, [(start + 0.15e-9, start + down_end)])
    windows = bench.windows_by_cycle(time, logic(time, share_intervals((1, 2, 3))), VDD)
    assert bench.gaps(time, up, down, windows, VDD) == pytest.approx([expected], abs=1e-14)


def test_share_inside_a_pulse_gives_a_negative_gap():
    time = time_axis()
    start = cycle_start(2)
    up = logic(time, [(start + 0.1e-9, start + 2.0e-9)])
    down = np.zeros_like(time)
    windows = bench.windows_by_cycle(time, logic(time, share_intervals((2,))), VDD)
    assert bench.gaps(time, up, down, windows, VDD) == pytest.approx([-0.5e-9], abs=1e-14)


def test_gap_needs_a_pulse_and_a_finished_record():
    time = time_axis()
    windows = bench.windows_by_cycle(time, logic(time, share_intervals((2,))), VDD)
    quiet = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        bench.gaps(time, quiet, quiet, windows, VDD)
    stuck = logic(time, [(cycle_start(2) + 0.1e-9, time[-1] + 1e-9)])
    with pytest.raises(MeasurementError):
        bench.gaps(time, stuck, quiet, windows, VDD)


def sharing_wave(time, pump_before, ctrl_before, pump_after, ctrl_after):
    """Drive pulse in cycle 2 with pump and ctrl stepping from their before to their after levels."""
    drive_start, drive_end = share_intervals((2,))[0]
    middle = (drive_start + drive_end) / 2
    pump = np.where(time < middle, pump_before, pump_after)
    ctrl = np.where(time < middle, ctrl_before, ctrl_after)
    return {"time": time, "drive": logic(time, [(drive_start, drive_end)]), "pump": pump, "ctrl": ctrl}


@pytest.mark.parametrize("ctrl_after, expected", [(0.501, 0.6e-15), (0.499, -0.6e-15)])
def test_injected_charge_keeps_its_sign_and_size(ctrl_after, expected):
    wave = sharing_wave(time_axis(), 0.5, 0.5, 0.5, ctrl_after)
    drives = bench.windows_by_cycle(wave["time"], wave["drive"], VDD)
    charges = bench.injected_charges(wave, drives, (2,), 0.2e-12, 0.6e-12)
    assert charges == pytest.approx([expected], abs=1e-19)


def test_an_even_share_injects_nothing():
    wave = sharing_wave(time_axis(), 0.6, 0.5, 0.525, 0.525)
    drives = bench.windows_by_cycle(wave["time"], wave["drive"], VDD)
    assert bench.injected_charges(wave, drives, (2,), 0.2e-12, 0.6e-12) == pytest.approx([0.0], abs=1e-21)


def test_share_error_compares_with_the_step_before():
    time = time_axis()
    drive_start, drive_end = share_intervals((2,))[0]
    pump = np.where(time < drive_start, 0.6, 0.501)
    wave = {"time": time, "drive": logic(time, [(drive_start, drive_end)]), "pump": pump,
            "ctrl": np.full_like(time, 0.5)}
    drives = bench.windows_by_cycle(time, wave["drive"], VDD)
    assert bench.share_errors(wave, drives, (2,), VDD) == pytest.approx([0.01], rel=1e-6)


def test_share_error_refuses_a_tiny_step():
    wave = sharing_wave(time_axis(), 0.502, 0.5, 0.5, 0.5)
    drives = bench.windows_by_cycle(wave["time"], wave["drive"], VDD)
    with pytest.raises(MeasurementError):
        bench.share_errors(wave, drives, (2,), VDD)


def test_hold_needs_both_nodes_at_the_level():
    time = time_axis()
    wave = {"time": time, "ctrl": np.full_like(time, 0.4505), "pump": np.full_like(time, 0.4502)}
    assert bench.held(wave, 0.45, 50e-9) == 1
    wave["pump"] = np.full_like(time, 0.46)
    assert bench.held(wave, 0.45, 50e-9) == 0
    with pytest.raises(MeasurementError):
        bench.held(wave, 0.45, 70e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_each_worst_case(order):
    figures = bench.summary(delays=[1.4e-9, 1.6e-9][::order], widths=[1.0e-9, 1.2e-9][::order],
                            gap_list=[0.3e-9, 0.9e-9][::order], charges=[0.1e-15, -0.2e-15][::order],
                            errors=[0.001, 0.002][::order], holds=[1, 0][::order], cp=0.25e-12, cc=0.75e-12)
    assert figures["share_delay_ns"] == pytest.approx(1.5)
    assert figures["share_width_ns"] == pytest.approx(1.0)
    assert figures["share_gap_ps"] == pytest.approx(300)
    assert figures["injected_fc"] == pytest.approx(0.2)
    assert figures["share_error_pct"] == pytest.approx(0.2)
    assert figures["hold_ok"] == 0
    assert figures["cp_ff"] == pytest.approx(250)


def test_summary_fails_with_nothing_measured():
    with pytest.raises(MeasurementError):
        bench.summary([1e-9], [1e-9], [], [0.0], [0.0], [1], 0.2e-12, 0.6e-12)


def test_capacitances_are_read_from_the_ac_run():
    assert bench.capacitances("cp = 2.5e-13\ncc = 7.4e-13\n") == pytest.approx((2.5e-13, 7.4e-13))


@pytest.mark.parametrize("text", ["cp = 2.5e-13\n", "cp = 2.5e-13\ncc = abc\n", "cp = -2.5e-13\ncc = 7e-13\n", ""])
def test_missing_or_garbled_capacitance_fails(text):
    with pytest.raises(MeasurementError):
        bench.capacitances(text)


def test_pwl_places_the_half_supply_crossings():
    text = bench.pwl([(10e-9, 12e-9)], VDD)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert levels[0] == 0.0
    assert np.interp(10e-9, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(12e-9, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(11e-9, times, levels) == pytest.approx(VDD)
    inverted = bench.pwl([(10e-9, 12e-9)], VDD, inverted=True)
    assert inverted.startswith(f"pwl(0.00000e+00 {VDD:g}")


def kick_wave(time, kicked_difference, clean_difference, spike):
    """ctrl steps by spike at the kick, and pump-ctrl settles to the given differences after each SHARE."""
    kick_at = bench.ref_time(bench.KICK_CYCLE) + bench.KICK_START
    ctrl = np.where(time < kick_at, 0.8, 0.8 + spike)
    difference = np.where(time < bench.ref_time(bench.CLEAN_CYCLE), kicked_difference, clean_difference)
    return {"time": time, "ctrl": ctrl, "pump": ctrl + difference}


@pytest.mark.parametrize("kicked, clean, expected", [(0.030, 0.001, 0.029), (-0.030, 0.001, -0.031)])
def test_kick_effect_takes_the_clean_share_away(kicked, clean, expected):
    wave = kick_wave(time_axis(120e-9), kicked, clean, 0.045)
    error, spike = bench.kick_effect(wave, bench.KICK_CYCLE, bench.CLEAN_CYCLE)
    assert error == pytest.approx(expected, abs=1e-9)
    assert spike == pytest.approx(0.045, abs=1e-9)


def test_kick_effect_needs_the_record():
    wave = kick_wave(time_axis(60e-9), 0.03, 0.0, 0.045)
    with pytest.raises(MeasurementError):
        bench.kick_effect(wave, bench.KICK_CYCLE, bench.CLEAN_CYCLE)


@pytest.mark.parametrize("order", [1, -1])
def test_kick_summary_takes_each_worst_case(order):
    figures = bench.kick_summary([0.010, -0.030][::order], [0.046, 0.044][::order])
    assert figures["kick_cp_error_mv"] == pytest.approx(30)
    assert figures["kick_mv"] == pytest.approx(44)


def test_kick_summary_fails_unpaired():
    with pytest.raises(MeasurementError):
        bench.kick_summary([], [])
    with pytest.raises(MeasurementError):
        bench.kick_summary([0.01], [0.045, 0.045])


def test_kick_source_scales_with_ctrl_capacitance():
    assert bench.kick_volts(0.8e-12) == pytest.approx(0.045 * 0.8e-12 / bench.KICK_FARADS)
    assert bench.kick_volts(1.6e-12) == pytest.approx(2 * bench.kick_volts(0.8e-12))


EMPTY = BENCH.parent / "empty.py"
EMPTY_SPEC = importlib.util.spec_from_file_location("empty_bench", EMPTY)
empty = importlib.util.module_from_spec(EMPTY_SPEC)
EMPTY_SPEC.loader.exec_module(empty)


def empty_axis():
    return np.arange(0.0, empty.ref_time(empty.STOP_CYCLE), 5e-12)


def test_schedule_follows_the_detector():
    reference, up, down, pulses = empty.schedule()
    assert len(pulses) == 1 + empty.FOUR_COUNT
    for start, end in pulses:
        assert end - start == pytest.approx(empty.EMPTY_WIDTH)
        assert any(stop == pytest.approx(start) and stop - rise == pytest.approx(empty.RELEASE)
                   for rise, stop in down)
    rises = [start for start, _ in reference]
    for cycle in range(empty.FOUR_CYCLE, empty.RETURN_CYCLE):
        assert not any(empty.ref_time(cycle) - 1e-12 <= rise < empty.ref_time(cycle + 1) for rise in rises)
    late = [rise for rise in rises if empty.ref_time(empty.ONE_CYCLE) <= rise < empty.ref_time(empty.ONE_CYCLE + 1)]
    assert late == [pytest.approx(pulses[0][1] + empty.LATE_REFERENCE)]
    assert len(up) == len(empty.NORMAL_CYCLES)


def stepped_ctrl(time, steps):
    """ctrl that moves by steps[cycle] just after each cycle's compare."""
    ctrl = np.full_like(time, 0.85)
    for cycle, step in steps.items():
        ctrl[time >= empty.ref_time(cycle) + 2e-9] += step
    return ctrl


@pytest.mark.parametrize("sign", [1, -1])
def test_moves_take_one_compare_drift_away(sign):
    time = empty_axis()
    steps = {cycle: -1e-3 for cycle in empty.NORMAL_CYCLES}
    steps[empty.ONE_CYCLE + 1] += sign * 3e-3
    steps[empty.RETURN_CYCLE] += sign * 0.5e-3
    wave = {"time": time, "ctrl": stepped_ctrl(time, steps)}
    one, four, per_compare = empty.moves(wave)
    assert per_compare == pytest.approx(-1e-3, abs=1e-12)
    assert one == pytest.approx(sign * 3e-3, abs=1e-12)
    assert four == pytest.approx(sign * 0.5e-3, abs=1e-12)


def empty_wave(restore_lengths=None, errors=None, shares=()):
    """Empty pulses as scheduled, a restore from each, and pump off ctrl by each error after the restore."""
    time = empty_axis()
    _, _, _, pulses = empty.schedule()
    lengths = restore_lengths or [6e-9] * len(pulses)
    errors = errors or [0.0] * len(pulses)
    restores = [(start, start + length) for (start, _), length in zip(pulses, lengths)]
    pump = np.full_like(time, 0.85)
    for (start, end), error in zip(restores, errors):
        pump[(time >= end + 0.5e-9) & (time < end + 1.5e-9)] += error
    return {"time": time, "empty": logic(time, pulses), "restore": logic(time, restores),
            "share": logic(time, shares), "pump": pump, "ctrl": np.full_like(time, 0.85)}


def test_restores_measure_length_and_what_is_left():
    lengths = [6e-9, 5.5e-9, 6e-9, 6e-9, 6.5e-9]
    errors = [0.001, -0.004, 0.0, 0.002, 0.0]
    wave = empty_wave(lengths, errors)
    _, _, _, pulses = empty.schedule()
    spans = [(rise - empty.RELEASE, rise + length + 1e-9 + empty.SAMPLE_BEFORE)
             for (rise, _), length in zip(pulses, lengths)]
    found, left = empty.restores(wave, VDD, spans)
    assert found == pytest.approx(lengths, abs=1e-13)
    assert left == pytest.approx(errors, abs=1e-9)


def test_a_missing_restore_fails():
    wave = empty_wave()
    spans = empty.frames(wave, VDD)
    assert empty.restores(wave, VDD, spans)[0] == pytest.approx([6e-9] * len(spans), abs=1e-13)
    wave["restore"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        empty.restores(wave, VDD, spans)
    with pytest.raises(MeasurementError):
        empty.restores(empty_wave(), VDD, spans[1:])


def test_frames_end_at_the_next_window_or_reference():
    spans = empty.frames(empty_wave(), VDD)
    starts = empty.empty_starts()
    assert len(spans) == len(starts)
    assert spans[0] == pytest.approx((starts[0] + empty.COMPARE_DELAY, empty.ref_time(empty.ONE_CYCLE + 1)), abs=1e-13)
    assert spans[1][1] == pytest.approx(spans[2][0], abs=1e-13)
    assert spans[-1][1] == pytest.approx(empty.ref_time(empty.RETURN_CYCLE), abs=1e-13)


def test_frames_need_every_empty_pulse():
    wave = empty_wave()
    wave["empty"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        empty.frames(wave, VDD)


def test_shares_inside_the_frames_are_counted():
    late = empty.ref_time(empty.ONE_CYCLE) + 4e-9
    normal = empty.ref_time(empty.ONE_CYCLE + 1) + 1.4e-9
    wave = empty_wave(shares=[(late, late + 1e-9), (normal, normal + 1e-9)])
    spans = empty.frames(wave, VDD)
    assert empty.shares_inside(wave, spans, VDD) == 1


def test_kicks_take_the_largest_excursion_either_way():
    wave = empty_wave()
    spans = empty.frames(wave, VDD)
    time = wave["time"]
    wave["ctrl"][(time > spans[0][0] + 1e-9) & (time < spans[0][0] + 2e-9)] -= 0.006
    wave["ctrl"][(time > spans[3][0] + 1e-9) & (time < spans[3][0] + 2e-9)] += 0.002
    assert empty.kicks(wave, spans) == pytest.approx([0.006, 0, 0, 0.002, 0], abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_empty_summary_takes_each_worst_case(order):
    figures = empty.summary(ones=[0.5e-3, -1.5e-3][::order], fours=[-0.2e-3, 0.1e-3][::order],
                            drifts=[-1e-3, 0.3e-3][::order], lengths=[6e-9, 5e-9][::order],
                            errors=[2e-3, -3e-3][::order], kick_list=[6e-3, 1e-3][::order], shares=0)
    assert figures["ctrl_move_one_mv"] == pytest.approx(1.5)
    assert figures["ctrl_move_four_mv"] == pytest.approx(0.2)
    assert figures["compare_drift_mv"] == pytest.approx(1.0)
    assert figures["restore_min_ns"] == pytest.approx(5.0)
    assert figures["restore_max_ns"] == pytest.approx(6.0)
    assert figures["restore_error_mv"] == pytest.approx(3.0)
    assert figures["ctrl_kick_mv"] == pytest.approx(6.0)
    assert figures["empty_shares"] == 0


def test_empty_summary_fails_with_nothing_measured():
    with pytest.raises(MeasurementError):
        empty.summary([1e-3], [], [0.0], [6e-9], [0.0], [0.0], 0)


def test_preset_must_be_reached():
    time = empty_axis()
    wave = {"time": time, "ctrl": np.full_like(time, 1.252), "pump": np.full_like(time, 1.249)}
    empty.check_preset(wave, 1.25)
    wave["ctrl"] = np.full_like(time, 2.26)
    with pytest.raises(MeasurementError):
        empty.check_preset(wave, 1.25)
    wave["ctrl"] = np.full_like(time, 1.25)
    wave["pump"] = np.full_like(time, 1.20)
    with pytest.raises(MeasurementError):
        empty.check_preset(wave, 1.25)
