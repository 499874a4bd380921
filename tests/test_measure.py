"""Loop measurement tests."""

import numpy as np
import pytest

from capstrobe import measure
from capstrobe.edges import MeasurementError

PS = 1e-12
T_REF = 10e-9


def windows(count, first=5e-9):
    """Window starts and ends one reference period apart, 1 ns wide."""
    starts = first + T_REF * np.arange(count)
    return starts, starts + 1e-9


# compare errors

def ring_rises(starts, inside, period=1.25e-9, count=8):
    """x0-like rises every ring period from 2 ns before each window, with one rise moved inside it."""
    rises = []
    for start, moved in zip(starts, inside):
        rises += [start - 2e-9 + index * period for index in range(count) if index != 2] + [moved]
    return np.sort(np.array(rises))


def test_injected_error_is_nat_less_the_injected_x0_rise():
    starts, ends = windows(3)
    refs = starts + 0.2e-9
    x0 = ring_rises(starts, refs + 0.23e-9)
    nat = ring_rises(starts, refs + 0.23e-9 + np.array([4 * PS, -7 * PS, 0.0]))
    errors, injected = measure.injected_errors(refs, x0, nat, starts, ends, 0.3e-9)
    assert errors == pytest.approx([4 * PS, -7 * PS, 0.0], abs=1e-18)
    assert injected.tolist() == [True, True, True]


def test_injected_error_takes_a_nat_rise_after_the_window_within_the_hold():
    starts, ends = windows(2)
    refs = ends - 0.3e-9
    x0 = ring_rises(starts, refs + 0.2e-9)
    nat = ring_rises(starts, ends + np.array([0.1e-9, 0.5e-9]))
    errors, injected = measure.injected_errors(refs, x0, nat, starts, ends, 0.3e-9)
    assert errors[0] == pytest.approx(0.2e-9, abs=1e-18)
    assert np.isnan(errors[1])
    assert injected.all()


def test_injected_error_skips_an_empty_window_and_its_release():
    starts, ends = windows(2)
    refs = starts[[1]] + 0.2e-9
    x0 = ring_rises(starts, [ends[0] + 0.05e-9, refs[0] + 0.23e-9])
    nat = ring_rises(starts, [starts[0] + 0.5e-9, refs[0] + 0.23e-9 - 3 * PS])
    errors, injected = measure.injected_errors(refs, x0, nat, starts, ends, 0.3e-9)
    assert injected.tolist() == [False, True]
    assert np.isnan(errors[0])
    assert errors[1] == pytest.approx(-3 * PS, abs=1e-18)


def test_injected_errors_fail_on_garbled_windows():
    starts, ends = windows(2)
    with pytest.raises(MeasurementError):
        measure.injected_errors(starts, starts, starts, starts, ends[:1], 0.3e-9)
    with pytest.raises(MeasurementError):
        measure.injected_errors(starts, starts, starts, ends, starts, 0.3e-9)
    with pytest.raises(MeasurementError):
        measure.injected_errors([np.nan], starts, starts, starts, ends, 0.3e-9)


# lock

def settled_errors(count=60, mean=7 * PS, wobble=1.5 * PS):
    rng = np.random.default_rng(3)
    errors = mean + rng.uniform(-wobble, wobble, count)
    errors[:10] = np.linspace(80 * PS, 20 * PS, 10)
    return errors


def test_lock_on_a_settled_run():
    errors = settled_errors()
    locked, mean = measure.lock(errors, np.ones(errors.size, bool))
    assert locked == 1
    assert mean == pytest.approx(np.mean(errors[-30:]), abs=1e-18)
    assert mean == pytest.approx(7 * PS, abs=1 * PS)


def test_lock_keeps_the_sign_of_the_mean():
    errors = -settled_errors()
    locked, mean = measure.lock(errors, np.ones(errors.size, bool))
    assert locked == 1
    assert mean == pytest.approx(-7 * PS, abs=1 * PS)


@pytest.mark.parametrize("offset, locked", [(1.9 * PS, 1), (2.1 * PS, 0), (-1.9 * PS, 1), (-2.1 * PS, 0)])
def test_lock_tolerance_is_two_picoseconds_either_way(offset, locked):
    errors = np.full(60, 7 * PS)
    errors[-5] += offset * 30 / 29
    assert measure.lock(errors, np.ones(60, bool))[0] == locked


def test_lock_looks_only_at_the_last_cycles():
    errors = np.full(60, 7 * PS)
    errors[29] = 50 * PS
    assert measure.lock(errors, np.ones(60, bool))[0] == 1
    errors[30] = 50 * PS
    assert measure.lock(errors, np.ones(60, bool))[0] == 0


def test_lock_needs_every_window_injected():
    errors = settled_errors()
    for missed in (0, 45):
        injected = np.ones(errors.size, bool)
        injected[missed] = False
        assert measure.lock(errors, injected)[0] == 0


def test_a_missing_compare_in_the_tail_is_not_locked():
    errors = settled_errors()
    errors[-3] = np.nan
    locked, mean = measure.lock(errors, np.ones(errors.size, bool))
    assert locked == 0
    assert np.isfinite(mean)


@pytest.mark.parametrize("errors, injected, last", [
    (np.zeros(20), np.ones(20, bool), 30),
    (np.zeros(40), np.ones(39, bool), 30),
    (np.zeros(40), np.full(40, 2), 30),
    (np.zeros(40), np.ones(40, bool), 0),
])
def test_garbled_lock_inputs_raise(errors, injected, last):
    with pytest.raises(MeasurementError):
        measure.lock(errors, injected, last=last)


# static phase error

def output_edges(periods_per_cycle, cycles, start=3e-9):
    """Output edge times and the index of each edge that ends an injected period."""
    periods = np.tile(periods_per_cycle, cycles)
    times = start + np.concatenate([[0.0], np.cumsum(periods)])
    injected = np.arange(1, times.size, len(periods_per_cycle))
    return times, injected


@pytest.mark.parametrize("epsilon", [15 * PS, -15 * PS, 40 * PS])
def test_static_phase_error_of_a_stretched_period(epsilon):
    n = 8
    period = (T_REF - epsilon) / n
    times, injected = output_edges([period + epsilon] + [period] * (n - 1), 12)
    ring = times[injected] - 0.3e-9
    assert measure.static_phase_error(times, ring, n) == pytest.approx(abs(epsilon), abs=1e-16)


def test_static_phase_error_matches_the_following_edge():
    # The previous output edge is nearer the injected edge than the one it causes
    n = 4
    period = 2.5e-9
    times, injected = output_edges([period + 20 * PS, period, period, period - 20 * PS], 10)
    ring = times[injected] - 1.6e-9
    assert measure.static_phase_error(times, ring, n) == pytest.approx(20 * PS + 20 * PS / 3, abs=1e-16)
    ring = times[injected] - 0.2e-9
    assert measure.static_phase_error(times, ring, n) == pytest.approx(20 * PS + 20 * PS / 3, abs=1e-16)


def test_static_phase_error_over_the_last_cycles():
    n = 8
    period = 1.25e-9
    early, _ = output_edges([period + 30 * PS] + [period] * (n - 1), 10)
    late, injected = output_edges([period + 5 * PS] + [period] * (n - 1), 10, start=early[-1])
    times = np.concatenate([early, late[1:]])
    injected = np.concatenate([np.arange(1, early.size, n), injected + early.size - 1])
    ring = times[injected] - 0.3e-9
    assert measure.static_phase_error(times, ring, n, last=8) == pytest.approx(5 * PS, abs=1e-16)
    assert measure.static_phase_error(times, ring, n) > 10 * PS


def test_static_phase_error_catches_a_missing_output_edge():
    n = 8
    times, injected = output_edges([1.26e-9] + [1.25e-9] * (n - 1), 6)
    ring = times[injected] - 0.3e-9
    with pytest.raises(MeasurementError):
        measure.static_phase_error(np.delete(times, 20), ring, n)
    with pytest.raises(MeasurementError):
        measure.static_phase_error(times, ring, n - 1)


def test_static_phase_error_refuses_an_edge_without_a_following_output():
    n = 8
    times, injected = output_edges([1.26e-9] + [1.25e-9] * (n - 1), 6)
    with pytest.raises(MeasurementError):
        measure.static_phase_error(times, times[injected] - 1.0e-9, n)
    with pytest.raises(MeasurementError):
        measure.static_phase_error(times, np.append(times[injected], times[-1] + 0.1e-9), n)


@pytest.mark.parametrize("outputs, ring", [([], [1e-9, 2e-9]), ([1e-9, np.nan], [1e-9]), ([1e-9, 2e-9], [])])
def test_garbled_phase_error_inputs_raise(outputs, ring):
    with pytest.raises(MeasurementError):
        measure.static_phase_error(outputs, ring, 8)


# reference spur

def sawtooth_edges(f_out, n, epsilon, cycles=40, start=2e-9):
    """Edges with one period in n shortened by epsilon, the reference period kept exact."""
    period = (n / f_out + epsilon) / n
    periods = np.tile([period - epsilon] + [period] * (n - 1), cycles)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def discrete_sawtooth_dbc(f_out, n, epsilon):
    """Spur of an n-sample sawtooth, whose fundamental is epsilon / (n sin(pi / n))."""
    return 20 * np.log10(np.pi * f_out * epsilon / (n * np.sin(np.pi / n)))


def test_spur_of_the_limit_sawtooth_is_minus_35_dbc():
    spur = measure.spur_dbc(sawtooth_edges(800e6, 8, 22 * PS), 100e6)
    assert spur == pytest.approx(discrete_sawtooth_dbc(800e6, 8, 22 * PS), abs=0.01)
    assert spur == pytest.approx(20 * np.log10(800e6 * 22 * PS), abs=0.3)
    assert spur == pytest.approx(-35.0, abs=0.3)


@pytest.mark.parametrize("f_out, n, epsilon", [(400e6, 4, 10 * PS), (800e6, 8, 44 * PS), (600e6, 6, 5 * PS)])
def test_spur_scales_with_the_error(f_out, n, epsilon):
    spur = measure.spur_dbc(sawtooth_edges(f_out, n, epsilon), 100e6)
    assert spur == pytest.approx(discrete_sawtooth_dbc(f_out, n, epsilon), abs=0.01)


def test_spur_of_a_stretched_period_equals_a_shortened_one():
    edges = sawtooth_edges(800e6, 8, 22 * PS)
    stretched = sawtooth_edges(800e6, 8, -22 * PS)
    assert measure.spur_dbc(stretched, 100e6) == pytest.approx(measure.spur_dbc(edges, 100e6), abs=0.01)


def test_spur_of_a_sine_modulation():
    f_out, n, amplitude = 800e6, 8, 3 * PS
    count = np.arange(8 * 30)
    edges = 1e-9 + count / f_out + amplitude * np.cos(2 * np.pi * count / n + 0.7)
    expected = 20 * np.log10(np.pi * f_out * amplitude)
    assert measure.spur_dbc(edges, 100e6) == pytest.approx(expected, abs=0.01)


def test_spur_ignores_the_second_harmonic_and_a_small_frequency_offset():
    f_out, n = 800e6 * 1.002, 8
    count = np.arange(8 * 30)
    edges = count / f_out + 3 * PS * np.cos(4 * np.pi * count / n)
    assert measure.spur_dbc(edges, 100e6) < -150


def test_spur_uses_the_latest_whole_reference_cycles():
    # Move the five edges before the last 25 cycles, which must be left out
    edges = sawtooth_edges(800e6, 8, 22 * PS)[:8 * 25 + 5]
    edges[:5] -= 200 * PS
    assert measure.spur_dbc(edges, 100e6) == pytest.approx(discrete_sawtooth_dbc(800e6, 8, 22 * PS), abs=0.01)


@pytest.mark.parametrize("edges, f_ref", [
    ([], 100e6),
    (np.arange(12) / 800e6, 100e6),
    (np.arange(80) / 850e6, 100e6),
    (np.arange(80) / 800e6, 0.0),
    (np.append(np.arange(79) / 800e6, np.nan), 100e6),
    (np.arange(80)[::-1] / 800e6, 100e6),
])
def test_garbled_spur_inputs_raise(edges, f_ref):
    with pytest.raises(MeasurementError):
        measure.spur_dbc(edges, f_ref)


# power

def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 11)
    assert measure.mean_power(time, np.full(11, 2e-3), 1.8, 2.5e-9, 7.5e-9) == pytest.approx(3.6e-3, rel=1e-12)


def test_power_interpolates_the_interval_ends():
    time = np.linspace(0, 10e-9, 11)
    current = time / 10e-9 * 4e-3
    assert measure.mean_power(time, current, 1.8, 2.5e-9, 7.5e-9) == pytest.approx(1.8 * 2e-3, rel=1e-12)
    assert measure.mean_power(time, current, 1.8, 0.0, 2.5e-9) == pytest.approx(1.8 * 0.5e-3, rel=1e-12)
    assert measure.mean_power(time, current, 1.8, 7.5e-9, 10e-9) == pytest.approx(1.8 * 3.5e-3, rel=1e-12)


def test_power_of_current_pulses():
    time = np.arange(0, 20e-9 + 1e-15, 1e-12)
    current = 1e-3 + 9e-3 * (np.round(time / 1e-12) % 1250 < 250)
    assert measure.mean_power(time, current, 1.89, 0.0, 10e-9) == pytest.approx(1.89 * 2.8e-3, rel=2e-3)


@pytest.mark.parametrize("current, vdd, start, stop", [
    (-2e-3, 1.8, 1e-9, 9e-9),
    (2e-3, 1.8, 9e-9, 1e-9),
    (2e-3, 1.8, -1e-9, 9e-9),
    (2e-3, 1.8, 1e-9, 11e-9),
    (2e-3, 0.0, 1e-9, 9e-9),
])
def test_garbled_power_inputs_raise(current, vdd, start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, np.full(11, current), vdd, start, stop)


def test_power_of_a_waveform_with_nan_raises():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, 2e-3)
    current[4] = np.nan
    with pytest.raises(MeasurementError):
        measure.mean_power(time, current, 1.8, 1e-9, 9e-9)


# settling

@pytest.mark.parametrize("step", [50 * PS, -50 * PS])
def test_settling_of_a_decaying_error(step):
    times = T_REF * np.arange(70)
    errors = np.full(70, 4 * PS)
    errors[10:] += step * 0.5 ** np.arange(60)
    assert measure.settling_time(errors, times, 10, 2 * PS) == pytest.approx(5 * T_REF, abs=1e-15)


def test_settling_waits_for_the_last_excursion():
    times = T_REF * np.arange(70)
    errors = np.zeros(70)
    errors[10:] = 30 * PS * 0.5 ** np.arange(60)
    errors[22] = -3 * PS
    assert measure.settling_time(errors, times, 10, 2 * PS) == pytest.approx(13 * T_REF, abs=1e-15)
    errors[22] = 0.0
    errors[16] = -2.5 * PS
    assert measure.settling_time(errors, times, 10, 2 * PS) == pytest.approx(7 * T_REF, abs=1e-15)


def test_settling_inside_the_band_is_zero():
    times = T_REF * np.arange(50)
    assert measure.settling_time(np.full(50, 3 * PS), times, 5, 2 * PS) == 0.0


@pytest.mark.parametrize("change", ["ringing", "nan", "short", "index"])
def test_unsettled_or_garbled_settling_raises(change):
    times = T_REF * np.arange(70)
    errors = np.zeros(70)
    step_index = 10
    if change == "ringing":
        errors[10:] = 10 * PS * (-1.0) ** np.arange(60)
    elif change == "nan":
        errors[40] = np.nan
    elif change == "short":
        step_index = 50
    else:
        step_index = 70
    with pytest.raises(MeasurementError):
        measure.settling_time(errors, times, step_index, 2 * PS)
