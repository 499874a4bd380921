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


def test_gain_ratio_of_a_linear_curve_is_its_tuning():
    controls = np.linspace(0.45, 1.25, 5)
    frequency = 500 * MHZ * (1 + 0.625 * (controls - 0.45))
    middles = (frequency[1:] + frequency[:-1]) / 2
    assert ring.gain_ratio(controls, frequency) == pytest.approx(middles[-1] / middles[0])


def test_gain_ratio_of_an_exponential_curve_is_one():
    controls = np.linspace(0.45, 1.25, 5)
    assert ring.gain_ratio(controls, 500 * MHZ * np.exp(0.5 * controls)) == pytest.approx(1, abs=1e-3)


def test_a_falling_curve_has_no_gain_ratio():
    with pytest.raises(ValueError):
        ring.gain_ratio([0.45, 0.85, 1.25], [500 * MHZ, 520 * MHZ, 510 * MHZ])


# nearest band and drift margin

MIDDLES = [900 * MHZ, 760 * MHZ, 650 * MHZ]


@pytest.mark.parametrize("target, band", [(880 * MHZ, 0), (835 * MHZ, 0), (825 * MHZ, 1), (720 * MHZ, 1), (700 * MHZ, 2),
                                          (600 * MHZ, 2), (1200 * MHZ, 0)])
def test_nearest_band_at_mid_window(target, band):
    assert ring.nearest_band(MIDDLES, target) == band


def test_equally_near_bands_give_the_lower_code():
    assert ring.nearest_band(MIDDLES, 830 * MHZ) == 0
    assert ring.nearest_band(MIDDLES[::-1], 830 * MHZ) == 1


@pytest.mark.parametrize("middles, target", [([], 800 * MHZ), ([900 * MHZ, np.nan], 800 * MHZ),
                                             ([900 * MHZ, -1.0], 800 * MHZ), (MIDDLES, np.nan),
                                             (MIDDLES, 0.0)])
def test_garbled_band_pick_is_refused(middles, target):
    with pytest.raises(ValueError):
        ring.nearest_band(middles, target)


DRIFT_LOWS = [[700 * MHZ, 600 * MHZ, 500 * MHZ], [770 * MHZ, 660 * MHZ, 550 * MHZ]]
DRIFT_HIGHS = [[1000 * MHZ, 850 * MHZ, 720 * MHZ], [1100 * MHZ, 935 * MHZ, 792 * MHZ]]


def test_drift_margin_of_known_bands():
    # 800 MHz locks in band 1 (760 MHz at mid-window): 850/800 - 1 is 6.25% at the first row,
    # and the second row, 10% faster, leaves 1 - 660/800 = 17.5% below and 16.9% above.
    margins = ring.drift_margins([800 * MHZ], MIDDLES, DRIFT_LOWS, DRIFT_HIGHS)
    assert margins == pytest.approx([6.25])


def test_drift_that_leaves_the_window_is_negative():
    # 560 MHz locks in band 2, and a row 5% faster than the fast one puts the window's
    # low end at 577.5 MHz, above the lock point.
    lows = DRIFT_LOWS + [[808.5 * MHZ, 693 * MHZ, 577.5 * MHZ]]
    highs = DRIFT_HIGHS + [[1155 * MHZ, 981.75 * MHZ, 831.6 * MHZ]]
    margins = ring.drift_margins([560 * MHZ], MIDDLES, lows, highs)
    assert margins == pytest.approx([100 * (1 - 577.5 / 560)])
    assert margins[0] < 0


def test_drift_margin_takes_the_worst_row_in_either_order():
    forward = ring.drift_margins([700 * MHZ, 880 * MHZ], MIDDLES, DRIFT_LOWS, DRIFT_HIGHS)
    backward = ring.drift_margins([700 * MHZ, 880 * MHZ], MIDDLES, DRIFT_LOWS[::-1], DRIFT_HIGHS[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx([100 * (720 / 700 - 1), 100 * (1 - 770 / 880)])


def test_drift_margin_needs_a_run_of_every_band_used():
    lows = [row[:] for row in DRIFT_LOWS]
    lows[1][1] = np.nan
    with pytest.raises(ValueError):
        ring.drift_margins([800 * MHZ], MIDDLES, lows, DRIFT_HIGHS)
    ring.drift_margins([900 * MHZ], MIDDLES, lows, DRIFT_HIGHS)


@pytest.mark.parametrize("lows, highs", [(DRIFT_LOWS, DRIFT_HIGHS[:1]), ([row[:2] for row in DRIFT_LOWS], [row[:2] for row in DRIFT_HIGHS]),
                                         (DRIFT_HIGHS, DRIFT_LOWS)])
def test_garbled_drift_rows_are_refused(lows, highs):
    with pytest.raises(ValueError):
        ring.drift_margins([800 * MHZ], MIDDLES, lows, highs)


# conditions that bind the drift margin

def test_binding_rows_of_two_bands():
    # row 2 is fastest at the low end and row 0 slowest at the high end in both bands
    lows = [[400 * MHZ, 300 * MHZ], [420 * MHZ, 310 * MHZ], [450 * MHZ, 330 * MHZ]]
    highs = [[900 * MHZ, 600 * MHZ], [950 * MHZ, 640 * MHZ], [930 * MHZ, 620 * MHZ]]
    assert ring.binding_conditions(lows, highs) == ((2,), (0,))
    assert ring.binding_conditions(lows[::-1], highs[::-1]) == ((0,), (2,))


def test_bands_that_disagree_give_the_rows_of_each():
    lows = [[400 * MHZ, 330 * MHZ], [450 * MHZ, 300 * MHZ]]
    highs = [[900 * MHZ, 600 * MHZ], [950 * MHZ, 640 * MHZ]]
    assert ring.binding_conditions(lows, highs) == ((0, 1), (0,))
    assert ring.binding_conditions(lows, [[950 * MHZ, 600 * MHZ], [900 * MHZ, 640 * MHZ]]) == ((0, 1), (0, 1))


@pytest.mark.parametrize("lows, highs", [([[400 * MHZ]], [[900 * MHZ, 600 * MHZ]]), ([[np.nan]], [[900 * MHZ]]),
                                         ([[900 * MHZ]], [[400 * MHZ]]), ([[-1.0]], [[900 * MHZ]]), ([], [])])
def test_garbled_binding_input_is_refused(lows, highs):
    with pytest.raises(ValueError):
        ring.binding_conditions(lows, highs)


# band search bracket

def test_search_control_is_vcal_mid():
    assert ring.search_control(1.8) == pytest.approx(0.85)
    assert ring.search_control(1.71) == pytest.approx(0.8075)
    assert ring.search_control(1.89) == pytest.approx(0.8925)


def test_bracket_margin_takes_the_tighter_end():
    # 882 MHz is 5% over 840 MHz, and 370 MHz leaves 400/(1.05 * 370) - 1, about 2.96%.
    middles = [882 * MHZ, 600 * MHZ, 370 * MHZ]
    assert ring.bracket_margin_pct(middles) == pytest.approx(100 * (400 / (1.05 * 370) - 1))
    assert ring.bracket_margin_pct(middles[::-1]) == pytest.approx(ring.bracket_margin_pct(middles))


def test_a_band_range_that_misses_a_target_is_negative():
    assert ring.bracket_margin_pct([705 * MHZ, 252 * MHZ]) == pytest.approx(100 * (705 / 840 - 1))
    assert ring.bracket_margin_pct([1244 * MHZ, 493 * MHZ]) == pytest.approx(100 * (400 / (1.05 * 493) - 1))
    assert ring.bracket_margin_pct([840 * MHZ, 400 / 1.05 * MHZ]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("middles, targets, allowance", [
    ([900 * MHZ], (400e6, 800e6), 1.05),
    ([900 * MHZ, np.nan], (400e6, 800e6), 1.05),
    ([900 * MHZ, 0.0], (400e6, 800e6), 1.05),
    ([900 * MHZ, 350 * MHZ], (800e6, 400e6), 1.05),
    ([900 * MHZ, 350 * MHZ], (400e6, 800e6), 0.95),
])
def test_garbled_bracket_input_is_refused(middles, targets, allowance):
    with pytest.raises(ValueError):
        ring.bracket_margin_pct(middles, targets, allowance)


# ctrl ripple

def test_ripple_of_a_known_kick_train():
    time = np.linspace(0, 10e-9, 20001)
    ctrl = 0.85 + 0.002 * np.sin(2 * np.pi * 4e9 * time) + 1e5 * time * 1e-3
    edges = np.arange(1e-9, 9.1e-9, 1e-9)
    assert ring.cycle_ripple(time, ctrl, edges) == pytest.approx(0.004, rel=0.01)


def test_ripple_takes_the_largest_cycle():
    time = np.linspace(0, 4e-9, 4001)
    ctrl = np.where(time < 2e-9, 0.001, 0.003) * np.sin(2 * np.pi * 5e9 * time)
    assert ring.cycle_ripple(time, ctrl, [0, 1e-9, 2e-9, 3e-9]) == pytest.approx(0.006, rel=0.01)
    assert ring.cycle_ripple(time[::-1] * -1 + 4e-9, ctrl[::-1], [0, 1e-9, 2e-9, 3e-9]) == pytest.approx(0.006, rel=0.01)


@pytest.mark.parametrize("time, ctrl, edges", [
    (np.linspace(0, 1e-9, 11), np.full(11, 0.85), [0.5e-9]),
    (np.linspace(0, 1e-9, 11), np.full(10, 0.85), [0, 1e-9]),
    (np.linspace(0, 1e-9, 11), np.r_[np.full(10, 0.85), np.nan], [0, 1e-9]),
    (np.linspace(0, 1e-9, 11), np.full(11, 0.85), [0, 0.01e-9]),
])
def test_garbled_ripple_input_fails(time, ctrl, edges):
    with pytest.raises(SimulationError):
        ring.cycle_ripple(time, ctrl, edges)


# filter capacitor

def test_cc_is_read_from_the_filter_netlist(tmp_path):
    netlist = tmp_path / "loop_filter.sp"
    netlist.write_text("* filter\nxcp pump vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cp\n"
                       "xcc ctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF\n")
    assert ring.filter_capacitor(netlist) == "sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2"


@pytest.mark.parametrize("text", ["* filter\n", "xcc pump vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n",
                                  "xcc ctrl vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n" * 2])
def test_a_missing_or_doubled_cc_fails(tmp_path, text):
    netlist = tmp_path / "loop_filter.sp"
    netlist.write_text(text)
    with pytest.raises(SimulationError):
        ring.filter_capacitor(netlist)
    with pytest.raises(SimulationError):
        ring.filter_capacitor(tmp_path / "absent.sp")


# routes between blocks

ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}


def test_routes_are_read_from_the_top_level(tmp_path):
    netlist = tmp_path / "mdll.sp"
    netlist.write_text("* top\ncw_x0 x0 vss 10f\ncw_nat nat vss 10f $ route\ncw_x2 x2 vss 7f\ncw_arm arm vss 3f\n")
    print(ring.routes(path=netlist))
    assert ring.routes(path=netlist) == ["cw_x0 x0 0 10f", "cw_nat nat 0 10f", "cw_x2 x2 0 7f"]
    assert ring.routes(("arm",), netlist) == ["cw_arm arm 0 3f"]


@pytest.mark.parametrize("text", ["* top\ncw_x0 x0 vss 10f\ncw_x2 x2 vss 10f\n",
                                  "cw_x0 x0 vss 10f\ncw_nat nat vss 10f\ncw_nat2 nat vss 10f\ncw_x2 x2 vss 10f\n"])
def test_a_missing_or_doubled_route_fails(tmp_path, text):
    netlist = tmp_path / "mdll.sp"
    netlist.write_text(text)
    with pytest.raises(SimulationError):
        ring.routes(path=netlist)
    with pytest.raises(SimulationError):
        ring.routes(path=tmp_path / "absent.sp")


def test_top_level_loads_x0_and_nat_alike():
    found = {line.split()[1]: line.split()[3] for line in ring.routes()}
    print(f"top-level routes: {found}")
    assert found["x0"] == found["nat"]
    assert set(found) == {"x0", "nat", "x2"}


def test_ring_deck_takes_ckn_and_the_routes():
    text = ring.circuit(ENV)
    assert " sel refp_n nat ckn vdd 0 ring" in text
    assert "cw_x0 x0 0 " in text and "cw_nat nat 0 " in text and "cw_x2 x2 0 " in text
    assert "load_x0" not in text


# settled start

def test_settled_deck_starts_the_filters_at_each_control():
    points = [(0, 1.25), (3, 0.45), (7, 1.25), (2, 0.45)]
    text = ring.deck(ENV, points, [(1e-9, 2e-9)] * len(points), "settled", settled=True)
    assert ".ic v(ctrl)={ctrl_start} v(xring.xd1.cgate)={ctrl_start}" in text
    lines = text.splitlines()
    # one reset for each control, in control order
    assert [line for line in lines if line.startswith("alterparam")] == ["alterparam ctrl_start = 0.45",
                                                                          "alterparam ctrl_start = 1.25"]
    assert [line for line in lines if line.startswith("echo")] == [
        "echo point 1 band 3 ctrl 0.45", "echo point 3 band 2 ctrl 0.45",
        "echo point 0 band 0 ctrl 1.25", "echo point 2 band 7 ctrl 1.25"]


def test_settled_deck_runs_shorter_by_the_start_it_saves():
    spans = [(1e-9, 2e-9)]
    stops = []
    for settled in (False, True):
        text = ring.deck(ENV, [(0, 0.85)], spans, "start", settled=settled)
        tran = next(line for line in text.splitlines() if line.startswith("tran "))
        stops.append(float(tran.split()[2]))
    assert stops[0] - stops[1] == pytest.approx(ring.START_TIME - ring.SETTLED_START, rel=1e-3)
    assert ".ic" not in ring.deck(ENV, [(0, 0.85)], spans, "start")


# lock point gain

def test_search_takes_the_band_nearest_with_the_loop_load():
    # Loaded, the bands run 857, 724 and 619 MHz, so 800 MHz takes band 0 and 680 MHz band 1;
    # without the load 800 MHz would take band 1.
    assert ring.searched_band(MIDDLES, 800 * MHZ, load=1.05) == 0
    assert ring.searched_band(MIDDLES, 680 * MHZ, load=1.05) == 1
    assert ring.searched_band(MIDDLES, 800 * MHZ, load=1.0) == 1


def test_search_refuses_a_load_that_speeds_the_ring():
    with pytest.raises(ValueError):
        ring.searched_band(MIDDLES, 800 * MHZ, load=0.9)


def test_lock_control_of_an_exponential_curve():
    controls = [0.45, 0.65, 0.85, 1.05, 1.25]
    frequency = 500 * MHZ * np.exp(0.5 * (np.array(controls) - 0.45))
    target = 500 * MHZ * np.exp(0.5 * 0.3)
    assert ring.lock_control(controls, frequency, target) == pytest.approx(0.75, abs=1e-9)
    assert ring.lock_control(controls[::-1], frequency[::-1], target) == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("controls, frequency, target", [
    ([0.45, 0.85, 1.25], [500 * MHZ, 600 * MHZ, 700 * MHZ], 750 * MHZ),
    ([0.45, 0.85, 1.25], [500 * MHZ, 600 * MHZ, 700 * MHZ], 450 * MHZ),
    ([0.45, 0.85, 1.25], [500 * MHZ, 480 * MHZ, 700 * MHZ], 600 * MHZ),
    ([0.45, 0.85, 1.25], [500 * MHZ, np.nan, 700 * MHZ], 600 * MHZ),
    ([0.45, 0.85], [500 * MHZ, 600 * MHZ, 700 * MHZ], 600 * MHZ),
])
def test_lock_control_refuses_a_target_off_the_curve_or_a_garbled_curve(controls, frequency, target):
    with pytest.raises(ValueError):
        ring.lock_control(controls, frequency, target)


def test_log_gain_of_a_known_pair():
    # 0.6 /V over 40 mV; a swapped pair must read the same gain negative
    low, high = 800 * MHZ, 800 * MHZ * np.exp(0.6 * 0.04)
    assert ring.log_gain(low, high, 0.04) == pytest.approx(0.6, rel=1e-9)
    assert ring.log_gain(high, low, 0.04) == pytest.approx(-0.6, rel=1e-9)


@pytest.mark.parametrize("low, high, step", [(0.0, 800 * MHZ, 0.04), (np.nan, 800 * MHZ, 0.04),
                                             (800 * MHZ, 820 * MHZ, 0.0), (800 * MHZ, 820 * MHZ, -0.04)])
def test_log_gain_refuses_garbled_input(low, high, step):
    with pytest.raises(ValueError):
        ring.log_gain(low, high, step)
