"""PFD bench measurements"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from capstrobe import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pfd.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("pfd_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pfd = load_bench()


def pulses(offset_ps, reset_ps=150.0, start=10e-9):
    """Edges of an ideal detector: the later input sets its output, both reset together."""
    up_rise = start
    dn_rise = start + offset_ps * 1e-12
    fall = max(up_rise, dn_rise) + reset_ps * 1e-12
    return {"up_rise": up_rise, "up_fall": fall, "dn_rise": dn_rise, "dn_fall": fall}


def ideal_sweep(offsets=pfd.OFFSETS_PS):
    return pfd.width_differences({offset: pulses(offset) for offset in offsets})


# width differences

def test_width_difference_follows_the_offset_with_its_sign():
    differences = ideal_sweep([-50, 0, 30])
    assert differences[30] == pytest.approx(30.0, abs=1e-6)
    assert differences[-50] == pytest.approx(-50.0, abs=1e-6)
    assert differences[0] == pytest.approx(0.0, abs=1e-6)


def test_width_difference_rejects_a_missing_edge():
    edges = pulses(10)
    del edges["dn_fall"]
    with pytest.raises(pfd.MeasurementError):
        pfd.width_differences({10: edges})


def test_width_difference_rejects_a_pulse_that_ends_before_it_starts():
    edges = pulses(10)
    edges["up_fall"] = edges["up_rise"] - 1e-12
    with pytest.raises(pfd.MeasurementError):
        pfd.width_differences({10: edges})


def test_width_difference_rejects_nan():
    edges = pulses(10)
    edges["up_rise"] = float("nan")
    with pytest.raises(pfd.MeasurementError):
        pfd.width_differences({10: edges})


# overlap

def test_overlap_is_the_reset_time_when_inputs_coincide():
    assert pfd.overlap_ps(pulses(0, reset_ps=130)) == pytest.approx(130.0, abs=1e-6)


def test_overlap_counts_from_the_later_rise_in_both_orders():
    assert pfd.overlap_ps(pulses(40, reset_ps=120)) == pytest.approx(120.0, abs=1e-6)
    assert pfd.overlap_ps(pulses(-40, reset_ps=120)) == pytest.approx(120.0, abs=1e-6)


def test_overlap_is_zero_for_pulses_apart():
    edges = {"up_rise": 0.0, "up_fall": 1e-10, "dn_rise": 2e-10, "dn_fall": 3e-10}
    assert pfd.overlap_ps(edges) == 0.0


# dead zone

def test_no_dead_zone_for_an_ideal_detector():
    assert pfd.dead_zone_ps(ideal_sweep()) == 0.0


def test_dead_zone_finds_the_largest_offset_that_is_lost():
    differences = ideal_sweep()
    for offset in differences:
        if abs(offset) <= 20:
            differences[offset] = 0.0
    assert pfd.dead_zone_ps(differences) == 20.0


def test_dead_zone_tolerates_two_ps_at_small_offsets():
    differences = {0: 0.0, 1: 2.9, -1: -2.9, 50: 45.0, -50: -45.0}
    assert pfd.dead_zone_ps(differences) == 0.0
    differences[1] = 3.2
    assert pfd.dead_zone_ps(differences) == 1.0


def test_dead_zone_ignores_a_static_offset():
    shifted = {offset: value + 3.0 for offset, value in ideal_sweep().items()}
    assert pfd.dead_zone_ps(shifted) == 0.0


def test_dead_zone_catches_a_swapped_sign():
    differences = {offset: -value for offset, value in ideal_sweep().items()}
    assert pfd.dead_zone_ps(differences) == 200.0


def test_dead_zone_needs_the_zero_offset():
    with pytest.raises(pfd.MeasurementError):
        pfd.dead_zone_ps({})
    with pytest.raises(pfd.MeasurementError):
        pfd.dead_zone_ps({10: 10.0, -10: -10.0})


# gain

def test_gain_error_is_zero_for_an_ideal_detector():
    assert pfd.gain_error_pct(ideal_sweep()) == pytest.approx(0.0, abs=1e-6)


def test_gain_error_catches_a_factor_of_two_and_a_swapped_sign():
    double = {offset: 2 * value for offset, value in ideal_sweep().items()}
    assert pfd.gain_error_pct(double) == pytest.approx(100.0, abs=1e-6)
    swapped = {offset: -value for offset, value in ideal_sweep().items()}
    assert pfd.gain_error_pct(swapped) == pytest.approx(-200.0, abs=1e-6)


def test_gain_error_ignores_a_constant_offset():
    shifted = {offset: value + 3.0 for offset, value in ideal_sweep().items()}
    assert pfd.gain_error_pct(shifted) == pytest.approx(0.0, abs=1e-6)


def test_gain_error_needs_the_whole_span():
    short = {offset: value for offset, value in ideal_sweep().items() if offset < 200}
    with pytest.raises(pfd.MeasurementError):
        pfd.gain_error_pct(short)


# ngspice output

def test_measured_reads_every_form_of_a_meas_line():
    text = "\n".join([
        "up_rise_0           =  1.649423e-08",
        "up_quiet_0          =  9.989624e-07 at=  2.060350e-08",
        "supply_avg          =  -2.776819e-05 from=  1.000000e-08 to=  2.000025e-07",
        "Reference value :  4.06250e-09",
        "up_fall_0 = garbled",
    ])
    found = spice.figures(text)
    assert found == {"up_rise_0": 1.649423e-08, "up_quiet_0": 9.989624e-07, "supply_avg": -2.776819e-05}


def test_need_fails_on_a_missing_value():
    with pytest.raises(pfd.MeasurementError):
        pfd.need({"a": 1.0}, "b")


# whole evaluation

def synthetic_run(vdd=1.8, reset_ps=140.0, skip=None):
    """Measured values as ngspice would print them for an ideal detector."""
    waves, slots, stop = pfd.stimulus(vdd)
    found = {}
    for index, slot in enumerate(slots):
        kind = slot["kind"]
        if kind in ("sweep", "short"):
            edges = pulses(slot["offset"], reset_ps=reset_ps, start=slot["compare"] + 150e-12)
            for key, value in edges.items():
                found[f"{key}_{index}"] = value
        if kind == "hold":
            found[f"up_peak_{index}"] = 0.01
        if kind in ("hold", "cal"):
            found[f"dn_peak_{index}"] = 0.02
        if kind == "cal":
            found[f"up_rise_{index}"] = slot["compare"] + 100e-12
            found[f"up_fall_{index}"] = slot["compare"] + 100e-12 + pfd.CAL_WIDTH - 20e-12
        found[f"up_quiet_{index}"] = 0.0
        found[f"dn_quiet_{index}"] = 0.0
    found["supply_avg"] = -25e-6
    if skip:
        del found[skip]
    return found, slots


def test_evaluate_gives_the_known_figures():
    found, slots = synthetic_run(reset_ps=140.0)
    figures, differences = pfd.evaluate(found, slots, 1.8)
    assert figures["reset_ps"] == pytest.approx(140.0, abs=1e-6)
    assert figures["reset_min_ps"] == pytest.approx(140.0, abs=1e-6)
    assert figures["dead_zone_ps"] == 0.0
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["latency_ps"] == pytest.approx(150.0, abs=1e-6)
    assert figures["power_uw"] == pytest.approx(45.0, abs=1e-6)
    assert figures["cal_width_error_ps"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["stray_pulses"] == 0
    assert figures["held_peak_mv"] == pytest.approx(20.0)
    assert figures["cal_dn_peak_mv"] == pytest.approx(20.0)
    assert differences[pfd.RECOVER_OFFSET_PS] == pytest.approx(pfd.RECOVER_OFFSET_PS, abs=1e-6)


def test_evaluate_counts_stray_pulses():
    found, slots = synthetic_run()
    found["dn_quiet_3"] = 1.7
    figures, _ = pfd.evaluate(found, slots, 1.8)
    assert figures["stray_pulses"] == 1


@pytest.mark.parametrize("name", ["up_fall_0", "supply_avg", "dn_quiet_2", "up_peak_20"])
def test_evaluate_fails_on_a_missing_measurement(name):
    found, slots = synthetic_run()
    assert name in found
    del found[name]
    with pytest.raises(pfd.MeasurementError):
        pfd.evaluate(found, slots, 1.8)


def test_stimulus_moves_only_the_compare_edge():
    waves, slots, _ = pfd.stimulus(1.8)
    falls = [time for (time, value), (_, previous) in zip(waves["fb"][1:], waves["fb"][:-1])
             if value == 0.0 and previous == 1.8]
    centres = np.array(falls) - pfd.EDGE / 2
    moved = np.array([slot["compare"] + (slot["offset"] or 0) * 1e-12 for slot in slots])
    shifted = 0
    for centre in centres:
        on_grid = abs(centre / pfd.RING - round(centre / pfd.RING)) < 1e-6
        if not on_grid:
            assert np.min(np.abs(moved - centre)) < 1e-15
            shifted += 1
    offsets = [slot["offset"] for slot in slots if slot["offset"]]
    assert shifted == len(offsets)
