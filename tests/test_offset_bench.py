"""Offset bench run plan"""

import numpy as np
from benchload import load_bench

bench = load_bench("offset")


def test_run_stops_once_the_compares_hold_the_zero():
    print("offset bench: stop at a bracket, go on without one")
    offsets = np.array([-34e-12, -22e-12, 9e-12])
    assert bench.bracketed({"offsets": offsets, "steps": np.array([-3e-3, -1.6e-3, 2.6e-3])})
    assert not bench.bracketed({"offsets": offsets, "steps": np.array([-6e-3, -4e-3, -1e-3])})


def test_run_stops_on_a_fault_that_later_compares_cannot_mend():
    print("offset bench: lost edges and falling steps end the run")
    assert bench.bracketed({"offsets": None})
    offsets = np.array([-34e-12, -22e-12, 9e-12])
    assert bench.bracketed({"offsets": offsets, "steps": np.array([3e-3, 1e-3, -2e-3])})


def test_frames_move_only_after_the_pause():
    print("offset bench: frames on a longer period keep every corner before the first arm")
    vdd, guess = 1.8, 1.3343e-9
    before, edges, _ = bench.compare_waves(vdd, guess, 0.0)
    after, _, _ = bench.compare_waves(vdd, guess + 5e-12, 0.0)
    pause = edges[1] - (bench.ARM_LEAD + bench.PAUSE_AHEAD) * guess
    for source in ("ref", "arm", "close", "hold", "loop_en", "win_rst"):
        kept = [point for point in before[source] if point[0] <= pause]
        assert [point for point in after[source] if point[0] <= pause] == kept
    assert min(time for time, _ in after["arm"][1:]) > pause
    assert bench.corners([(1e-9, 1.8)]) == "1.000000e-09 1.8"
