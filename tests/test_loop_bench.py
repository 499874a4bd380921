"""Loop bench's model run against the deck's timeline."""

import numpy as np
import pytest
from benchload import load_bench
from test_model import linear_params, lock_ctrl

from capstrobe.loopdeck import F_REF, LoopStart

loop = load_bench("loop")


@pytest.mark.parametrize("step_cycle", [5, 8])
def test_model_compares_fall_on_the_deck_cycles(step_cycle):
    params = linear_params()
    start = LoopStart(band=3, trim=20, ctrl=lock_ctrl(params, 3, 8) + 0.01, step_cycle=step_cycle)
    errors = loop.model_errors(params, start, 30)
    cycles = np.array([(when - start.first_rise) * F_REF for when, _ in errors])
    values = np.array([error for _, error in errors])
    print("model compares (cycle, ps): " + " ".join(f"{c:.2f},{v * 1e12:.1f}" for c, v in zip(cycles[:8], values)))
    assert np.round(cycles[:10]).tolist() == list(range(1, 11))
    assert int(np.argmax(np.abs(values))) == step_cycle - 1
    assert values[step_cycle - 1] == pytest.approx(-start.step, abs=30e-12)


def test_early_reference_step_gives_a_positive_compare():
    params = linear_params()
    start = LoopStart(band=3, trim=20, ctrl=lock_ctrl(params, 3, 8), step=-200e-12)
    values = np.array([error for _, error in loop.model_errors(params, start, 20)])
    assert values[start.step_cycle - 1] == pytest.approx(200e-12, abs=30e-12)
