"""Ring band plan and period measurement tests."""

import numpy as np
import pytest

from capstrobe import ring
from capstrobe.spice import SimulationError

MHZ = 1e6


# band overlap

def test_overlap_of_two_bands():
    assert ring.span_overlap_pct((100 * MHZ, 150 * MHZ), (140 * MHZ, 200 * MHZ)) == pytest.approx(100 / 6)


def test_overlap_does_not_depend_on_order():
    first, second = (100 * MHZ, 150 * MHZ), (140 * MHZ, 200 * MHZ)
    assert ring.span_overlap_pct(first, second) == pytest.approx(ring.span_overlap_pct(second, first))


def test_gap_between_bands_is_negative():
    assert ring.span_overlap_pct((100 * MHZ, 150 * MHZ), (160 * MHZ, 200 * MHZ)) == pytest.approx(-20)


@pytest.mark.parametrize("first, second", [
    ((150 * MHZ, 100 * MHZ), (140 * MHZ, 200 * MHZ)),
    ((100 * MHZ, 100 * MHZ), (140 * MHZ, 200 * MHZ)),
    ((np.nan, 150 * MHZ), (140 * MHZ, 200 * MHZ)),
    ((0.0, 150 * MHZ), (140 * MHZ, 200 * MHZ)),
])
def test_garbled_span_is_refused(first, second):
    with pytest.raises(ValueError):
        ring.span_overlap_pct(first, second)


# band plan

LOWS = [500 * MHZ, 400 * MHZ, 300 * MHZ]
HIGHS = [700 * MHZ, 560 * MHZ, 420 * MHZ]


def test_plan_range_and_least_overlap():
    plan = ring.plan_figures(LOWS, HIGHS)
    assert plan["f_low"] == pytest.approx(300 * MHZ)
    assert plan["f_high"] == pytest.approx(700 * MHZ)
    assert plan["overlaps"] == pytest.approx([30.0, 12.5])
    assert plan["overlap_min_pct"] == pytest.approx(12.5)


def test_plan_in_reverse_code_order_gives_the_same_figures():
    plan = ring.plan_figures(LOWS[::-1], HIGHS[::-1])
    assert plan["f_low"] == pytest.approx(300 * MHZ)
    assert plan["f_high"] == pytest.approx(700 * MHZ)
    assert plan["overlap_min_pct"] == pytest.approx(12.5)


@pytest.mark.parametrize("lows, highs", [
    (LOWS, HIGHS[:2]),
    (LOWS[:1], HIGHS[:1]),
    ([500 * MHZ, np.nan, 300 * MHZ], HIGHS),
    ([500 * MHZ, 600 * MHZ, 300 * MHZ], HIGHS),
])
def test_garbled_plan_is_refused(lows, highs):
    with pytest.raises(ValueError):
        ring.plan_figures(lows, highs)


# period measurement

def square(period, cycles, vdd=1.8, steps=100, duty=0.5):
    """A trapezoid clock with 5% edges, sampled evenly."""
    time = np.linspace(0, period * cycles, steps * cycles + 1)
    phase = (time / period) % 1
    edge = 0.05
    wave = np.clip(np.minimum(phase / edge, (duty + edge - phase) / edge), 0, 1)
    return time, vdd * wave


def test_period_of_a_known_clock():
    time, wave = square(1.25e-9, 12)
    period, (start, stop) = ring.oscillation(time, wave, 1.8)
    assert period == pytest.approx(1.25e-9, rel=1e-6)
    assert stop - start == pytest.approx(period * round((stop - start) / period))


def test_period_ignores_the_start_up_cycles():
    time, wave = square(1e-9, 12)
    late = time >= 3e-9
    slow_time, slow_wave = square(2e-9, 2)
    time = np.concatenate([slow_time[:-1], time[late][1:] + 1e-9])
    wave = np.concatenate([slow_wave[:-1], wave[late][1:]])
    period, _ = ring.oscillation(time, wave, 1.8)
    assert period == pytest.approx(1e-9, rel=1e-6)


def test_too_few_cycles_fail():
    time, wave = square(1e-9, 8)
    with pytest.raises(SimulationError):
        ring.oscillation(time, wave, 1.8)


def test_a_ring_that_does_not_swing_fails():
    time, wave = square(1e-9, 12, vdd=1.0)
    with pytest.raises(SimulationError):
        ring.oscillation(time, wave + 0.4, 1.8)


def test_an_undersampled_run_fails():
    time, wave = square(1e-9, 12, steps=40)
    with pytest.raises(SimulationError):
        ring.oscillation(time, wave, 1.8)


@pytest.mark.parametrize("time, wave", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-8, 5), np.ones(4)),
    (np.linspace(0, 1e-8, 5), np.array([0, 1.8, np.nan, 0, 1.8])),
])
def test_garbled_waveform_fails(time, wave):
    with pytest.raises(SimulationError):
        ring.oscillation(time, wave, 1.8)


# gain and band bits

def test_relative_gain_of_an_exponential_curve():
    controls = np.linspace(0.45, 1.25, 5)
    frequency = 500 * MHZ * np.exp(0.5 * controls)
    gain = ring.relative_gain(controls, frequency)
    assert gain == pytest.approx(np.full(4, 0.5), rel=0.01)


def test_band_bits_are_lsb_first():
    assert ring.bits(1) == [1, 0, 0, 0]
    assert ring.bits(12) == [0, 0, 1, 1]
    with pytest.raises(ValueError):
        ring.bits(16)
