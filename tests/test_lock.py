"""Lock sampler bench measurements"""

import pytest

from benchload import load_bench


lock = load_bench("lock")


def ideal_flags(late_ps=50, early_ps=45, errors=lock.ERRORS_PS):
    """Flags of a sampler that sets late above late_ps and early above early_ps, held."""
    out = {}
    for error in errors:
        late = int(error >= late_ps)
        early = int(-error >= early_ps)
        out[error] = (late, late, early, early)
    return out


# threshold

def test_threshold_is_the_least_error_that_sets_the_flag():
    assert lock.threshold_ps({10: 0, 30: 0, 50: 1, 70: 1}) == 50.0


def test_threshold_ignores_a_lone_flag_below_a_clear_one():
    assert lock.threshold_ps({10: 1, 30: 0, 50: 1, 70: 1}) == 50.0


def test_threshold_of_a_flag_that_never_sets_lies_beyond_the_sweep():
    assert lock.threshold_ps({10: 0, 30: 0, 50: 0}) == 50.0 + lock.BEYOND_PS
    assert lock.threshold_ps({10: 0, 120: 0}) > max(lock.STEPS_PS)


def test_threshold_refuses_an_empty_sweep():
    with pytest.raises(lock.MeasurementError):
        lock.threshold_ps({})


# figures from a sweep

def test_figures_give_both_thresholds_in_either_order():
    results = lock.figures(ideal_flags(late_ps=50, early_ps=35))
    assert results["late_threshold_ps"] == 50.0
    assert results["early_threshold_ps"] == 35.0
    assert results["threshold_min_ps"] == 35.0
    assert results["threshold_max_ps"] == 50.0
    swapped = lock.figures(ideal_flags(late_ps=35, early_ps=50))
    assert swapped["late_threshold_ps"] == 35.0
    assert swapped["threshold_min_ps"] == 35.0
    assert swapped["threshold_max_ps"] == 50.0
    assert results["small_error_flags"] == 0
    assert results["wrong_flags"] == 0
    assert results["held"] == 1


def test_figures_count_a_flag_at_a_small_error():
    flags = ideal_flags()
    flags[10] = (1, 1, 0, 0)
    flags[-10] = (0, 0, 1, 1)
    assert lock.figures(flags)["small_error_flags"] == 2


def test_figures_catch_swapped_flags():
    flags = {error: (values[2], values[3], values[0], values[1]) for error, values in ideal_flags().items()}
    results = lock.figures(flags)
    assert results["wrong_flags"] > 0
    assert results["threshold_max_ps"] > max(lock.STEPS_PS)
    flags = ideal_flags()
    flags[120] = (1, 1, 1, 1)
    assert lock.figures(flags)["wrong_flags"] == 1


def test_figures_catch_a_flag_that_is_not_held():
    flags = ideal_flags()
    flags[90] = (1, 0, 0, 0)
    assert lock.figures(flags)["held"] == 0


def test_figures_need_the_small_error():
    flags = {error: values for error, values in ideal_flags().items() if abs(error) != lock.SMALL_PS}
    with pytest.raises(lock.MeasurementError):
        lock.figures(flags)


# ngspice values

def test_read_flags_takes_half_supply_as_the_level():
    found = {"late_first_0": 1.7, "late_last_0": 1.0, "early_first_0": 0.8, "early_last_0": 0.0}
    assert lock.read_flags(found, [40], 1.8) == {40: (1, 1, 0, 0)}


def test_read_flags_fails_on_a_missing_value():
    found = {"late_first_0": 1.7, "late_last_0": 1.0, "early_first_0": 0.8}
    with pytest.raises(lock.MeasurementError):
        lock.read_flags(found, [40], 1.8)


def rises_of(points, vdd=1.8):
    return [time + lock.EDGE / 2 for (time, value), (_, following) in zip(points[:-1], points[1:])
            if value == 0.0 and following == vdd]


def test_stimulus_moves_the_compare_edge_by_the_error():
    waves, compares, _ = lock.stimulus(1.8, [40, -30])
    nat = rises_of(waves["nat"])
    x0 = rises_of(waves["x0"])
    for compare, error in zip(compares, [40, -30]):
        assert min(abs(rise - (compare + error * 1e-12)) for rise in nat) < 1e-15
        assert min(abs(rise - compare) for rise in x0) < 1e-15
        assert min(abs(rise - (compare + error * 1e-12)) for rise in x0) > 20e-12
