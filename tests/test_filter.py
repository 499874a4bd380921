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
