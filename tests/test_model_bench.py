"""Model bench parameters"""

import pytest

from benchload import load_bench

from capstrobe.model import CODES, CONTROLS


model_bench = load_bench("model")


def corner():
    """A corner as the window and pump runs leave it, one band measured."""
    table = {(3, control): 1.25e-9 - 0.2e-9 * (control - 0.85) for control in CONTROLS}
    window = {"load": 1.02, "skew": 5e-12, "release": 1.2e-9, "timeout": 10e-9,
              "set_delay": 0.28e-9, "ref_x0_delay": 0.17e-9, "fb_x0_delay": 0.12e-9}
    errors = [-300e-12, -150e-12, 0.0, 150e-12, 300e-12]
    pump = {"slope": [4e6 * code for code in range(CODES)], "dn_ratio": 1.0, "overlap": 10e-12,
            "charge_errors": errors, "charge_steps": [6.4e7 * error for error in errors],
            "reset": 150e-12, "share_delay": 1.5e-9, "vcal_mid": 0.85}
    return {"table": table, "bands": [3], "window": window, "pump": pump, "env": {"vdd": 1.8},
            "temp": 27.0, "label": "test", "full": False}


# compare edges

def test_parameters_compare_x0_with_nat():
    params = model_bench.assemble(corner())
    print(f"compare {params.compare_edges}, delays {params.compare_delays()}")
    assert params.compare_edges == "x0/nat"
    assert params.compare_delays() == pytest.approx((0.17e-9, 0.12e-9))
    assert params.set_delay == pytest.approx(0.28e-9)


# ring run planning

def test_segments_wait_longer_after_a_ctrl_change_than_after_a_band_change():
    points = [(3, 0.85, (1e-9, 2e-9)), (2, 0.85, (0.5e-9, 1e-9)), (2, 0.65, (1e-9, 3e-9))]
    order, bounds = model_bench.segments(points)
    print(f"order {order}, bounds {[[round(value * 1e9, 3) for value in item] for item in bounds]} ns")
    assert order == [2, 1, 0]
    expected = [(0.0, 16.5e-9, 28.5e-9), (28.5e-9, 38e-9, 42e-9), (42e-9, 44e-9, 52e-9)]
    assert [value for item in bounds for value in item] == pytest.approx([value for item in expected for value in item],
                                                                          abs=1e-15)


def test_point_span_comes_from_the_scouts_or_the_known_middle():
    sizing = (1e-9, 0.25)
    shortest, longest = model_bench.point_span(sizing, {}, 4, 0.85)
    print(f"band 4 from the scouts: {shortest * 1e9:.4f} to {longest * 1e9:.4f} ns")
    assert (shortest, longest) == pytest.approx((2e-9 / 1.2, 2.4e-9), rel=1e-9)

    shortest, longest = model_bench.point_span(sizing, {(4, 0.85): 3e-9}, 4, 0.85)
    print(f"band 4 from its known middle: {shortest * 1e9:.4f} to {longest * 1e9:.4f} ns")
    assert (shortest, longest) == pytest.approx((2.5e-9, 3.6e-9), rel=1e-9)

    # nominal curves tune 1.4 times over the window, so 0.45 V is sqrt(1.4) slower than mid-window
    shortest, longest = model_bench.point_span(sizing, {}, 4, 0.45)
    guess, spread = 2e-9 * 1.4 ** 0.5, 1.2 * 1.32
    print(f"band 4 at 0.45 V: {shortest * 1e9:.4f} to {longest * 1e9:.4f} ns")
    assert (shortest, longest) == pytest.approx((guess / spread, guess * spread), rel=1e-6)


def test_point_span_refuses_a_missing_sizing():
    with pytest.raises(TypeError):
        model_bench.point_span(None, {}, 4, 0.85)


# pump run planning

def test_pump_cycles_warm_up_then_compare_every_error():
    cycles = model_bench.pump_cycles()
    warm = cycles[:model_bench.WARM_CYCLES]
    print(f"{len(cycles)} cycles, {len(warm)} warm-up")
    assert warm == [(16, 0.0, "compare")] * model_bench.WARM_CYCLES
    read = [error for code, error, kind in cycles[model_bench.WARM_CYCLES:] if code == 16 and kind == "compare"]
    assert read[:len(model_bench.PUMP_ERRORS)] == list(model_bench.PUMP_ERRORS)
    assert sorted(set(read)) == sorted(set(model_bench.PUMP_ERRORS) | set(model_bench.SAMPLER_ERRORS))
    assert [kind for _, _, kind in cycles].count("cal_up") == 1
    assert len(cycles) == 47
