"""Edge measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from capstrobe import edges
from capstrobe.edges import MeasurementError
from capstrobe.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def trapezoid_clock(time, first, period, high, edge, vdd=1.8):
    """Clock with linear edges whose mid-level crossings sit exactly at the given times."""
    phase = (time - first + edge / 2) % period
    return vdd * np.where(phase < edge, phase / edge,
                          np.where(phase < high, 1.0,
                                   np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))


def test_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.4, 1.2, 1.8])
    assert edges.crossings(time, value, 0.9, "rising") == pytest.approx([1.625e-9], abs=1e-18)
    assert edges.crossings(time, value, 0.9, "falling").size == 0


def test_crossings_pick_the_asked_direction():
    time = np.arange(0, 20e-9, 5e-12)
    clock = trapezoid_clock(time, 1e-9, 5e-9, 1.5e-9, 60e-12)
    rises = edges.crossings(time, clock, 0.9, "rising")
    falls = edges.crossings(time, clock, 0.9, "falling")
    assert rises == pytest.approx([1e-9, 6e-9, 11e-9, 16e-9], abs=1e-16)
    assert falls == pytest.approx([2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9], abs=1e-16)


def test_crossings_follow_the_level():
    time = np.linspace(0, 1e-9, 101)
    value = 1.8 * time / 1e-9
    assert edges.crossings(time, value, 0.45, "rising") == pytest.approx([0.25e-9], abs=1e-18)
    assert edges.crossings(time, value, 1.35, "rising") == pytest.approx([0.75e-9], abs=1e-18)


def test_a_sample_on_the_level_counts_once():
    time = np.arange(5) * 1e-9
    value = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert edges.crossings(time, value, 0.9, "rising") == pytest.approx([1e-9])
    assert edges.crossings(time, value, 0.9, "falling") == pytest.approx([3e-9])


def test_a_repeated_time_point_is_accepted():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    value = np.array([0.0, 0.6, 1.2, 1.8])
    assert edges.crossings(time, value, 0.9, "rising") == pytest.approx([1e-9])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.8]),
    ([0.0, np.nan, 2e-9], [0.0, 1.8, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.8, 0.0]),
    ([0.0, 0.0, 0.0], [0.0, 1.8, 0.0]),
    ([[0.0, 1e-9]], [[0.0, 1.8]]),
    (["a", "b"], [0.0, 1.8]),
])
def test_garbled_waveforms_raise(time, value):
    with pytest.raises(MeasurementError):
        edges.crossings(time, value, 0.9, "rising")


def test_an_unknown_direction_raises():
    with pytest.raises(MeasurementError):
        edges.crossings([0.0, 1e-9], [0.0, 1.8], 0.9, "up")
    with pytest.raises(MeasurementError):
        edges.crossings([0.0, 1e-9], [0.0, 1.8], np.nan, "rising")


def test_periods_keep_their_order():
    time = np.arange(0, 12e-9, 5e-12)
    rises = [1e-9, 3e-9, 6e-9, 10e-9]
    clock = np.zeros_like(time)
    for rise in rises:
        clock += trapezoid_clock(time, rise, 100e-9, 0.8e-9, 50e-12)
    assert edges.periods(time, clock, 0.9) == pytest.approx([2e-9, 3e-9, 4e-9], abs=1e-16)
    assert edges.periods(time, clock, 0.9, "falling") == pytest.approx([2e-9, 3e-9, 4e-9], abs=1e-16)


def test_periods_need_two_edges():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        edges.periods(time, 1.8 * time / 1e-9, 0.9)


@pytest.mark.parametrize("high, duty", [(0.8e-9, 40.0), (1.2e-9, 60.0), (0.3e-9, 15.0)])
def test_duty_of_a_clock(high, duty):
    time = np.arange(0, 12e-9, 5e-12)
    clock = trapezoid_clock(time, 0.4e-9, 2e-9, high, 40e-12)
    assert edges.duty_pct(time, clock, 0.9) == pytest.approx(duty, abs=1e-6)


def test_duty_ignores_part_cycles_at_the_ends():
    # Start and stop while high so a count of part cycles would read far from 25%
    time = np.arange(0, 10.3e-9, 5e-12)
    clock = trapezoid_clock(time, -0.2e-9, 2e-9, 0.5e-9, 40e-12)
    assert clock[0] > 0.9 and clock[-1] > 0.9
    assert edges.duty_pct(time, clock, 0.9) == pytest.approx(25.0, abs=1e-6)


def test_duty_is_the_mean_over_cycles():
    time = np.arange(0, 8e-9, 5e-12)
    clock = np.zeros_like(time)
    for rise, high in [(0.5e-9, 0.6e-9), (2.5e-9, 1.0e-9), (4.5e-9, 1.4e-9), (6.5e-9, 0.4e-9)]:
        clock += trapezoid_clock(time, rise, 100e-9, high, 40e-12)
    assert edges.duty_pct(time, clock, 0.9) == pytest.approx(50.0, abs=1e-6)


def test_duty_needs_three_cycles():
    time = np.arange(0, 6.3e-9, 5e-12)
    clock = trapezoid_clock(time, 0.4e-9, 2e-9, 1e-9, 40e-12)
    assert edges.crossings(time, clock, 0.9, "rising").size == 3
    with pytest.raises(MeasurementError):
        edges.duty_pct(time, clock, 0.9)


def test_high_intervals_keep_only_spans_that_end():
    time = np.arange(0, 10e-9, 5e-12)
    window = trapezoid_clock(time, -1e-9, 4e-9, 2e-9, 40e-12)
    starts, ends = edges.high_intervals(time, window, 0.9)
    assert starts == pytest.approx([0.0, 3e-9, 7e-9], abs=1e-16)
    assert ends == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-16)

    starts, ends = edges.high_intervals(time, 1.8 - window, 0.9)
    assert starts == pytest.approx([1e-9, 5e-9], abs=1e-16)
    assert ends == pytest.approx([3e-9, 7e-9], abs=1e-16)


def test_wrdata_case_reads_both_vectors():
    wave = edges.load_wave(CASES / "clock.wrdata", ["clk", "clk_n"])
    assert edges.duty_pct(wave["time"], wave["clk"], 0.9) == pytest.approx(40.0, abs=1e-6)
    assert edges.duty_pct(wave["time"], wave["clk_n"], 0.9) == pytest.approx(60.0, abs=1e-6)
    assert edges.crossings(wave["time"], wave["clk"], 0.9, "rising")[0] == pytest.approx(0.2e-9, abs=1e-16)


def test_truncated_wrdata_raises():
    with pytest.raises(MeasurementError):
        edges.load_wave(CASES / "clock_truncated.wrdata", ["clk", "clk_n"])


def test_missing_or_empty_wrdata_raises(tmp_path):
    with pytest.raises(SimulationError):
        edges.load_wave(tmp_path / "absent.wrdata", ["clk"])
    empty = tmp_path / "empty.wrdata"
    empty.write_text("")
    with pytest.warns(UserWarning), pytest.raises(SimulationError):
        edges.load_wave(empty, ["clk"])


def test_wrdata_with_nan_raises(tmp_path):
    garbled = tmp_path / "nan.wrdata"
    garbled.write_text(" 0.0e+00  0.0e+00\n 1.0e-09  nan\n 2.0e-09  1.8e+00\n")
    with pytest.raises(MeasurementError):
        edges.load_wave(garbled, ["clk"])


def test_wrdata_with_a_missing_column_raises():
    with pytest.raises(SimulationError):
        edges.load_wave(CASES / "clock.wrdata", ["clk"])
