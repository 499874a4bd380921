"""Model bench parameters"""

import importlib.util
from pathlib import Path

import pytest

from capstrobe.model import CODES, CONTROLS

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load_bench()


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
