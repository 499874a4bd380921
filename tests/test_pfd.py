"""PFD bench measurements"""

import numpy as np
import pytest

from benchload import load_bench

from capstrobe import spice


pfd = load_bench("pfd")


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
            found[f"up_quiet_{index}"] = 0.0
            found[f"dn_quiet_{index}"] = 0.0
        if kind == "hold":
            found[f"up_peak_{index}"] = 0.01
            found[f"dn_peak_{index}"] = 0.02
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
    assert figures["stray_pulses"] == 0
    assert figures["held_peak_mv"] == pytest.approx(20.0)
    assert differences[pfd.RECOVER_OFFSET_PS] == pytest.approx(pfd.RECOVER_OFFSET_PS, abs=1e-6)


def test_evaluate_counts_stray_pulses():
    found, slots = synthetic_run()
    found["dn_quiet_3"] = 1.7
    figures, _ = pfd.evaluate(found, slots, 1.8)
    assert figures["stray_pulses"] == 1
    hold = next(index for index, slot in enumerate(slots) if slot["kind"] == "hold")
    found[f"up_peak_{hold}"] = 1.7
    figures, _ = pfd.evaluate(found, slots, 1.8)
    assert figures["stray_pulses"] == 2


@pytest.mark.parametrize("name", ["up_fall_0", "supply_avg", "dn_quiet_2", "up_peak_20"])
def test_evaluate_fails_on_a_missing_measurement(name):
    found, slots = synthetic_run()
    assert name in found
    del found[name]
    with pytest.raises(pfd.MeasurementError):
        pfd.evaluate(found, slots, 1.8)


def test_stimulus_moves_only_the_compare_edge():
    waves, slots, _ = pfd.stimulus(1.8)
    rises = [time for (time, value), (_, previous) in zip(waves["nat"][1:], waves["nat"][:-1])
             if value == 1.8 and previous == 0.0]
    centres = np.array(rises) - pfd.EDGE / 2
    moved = np.array([slot["compare"] + (slot["offset"] or 0) * 1e-12 for slot in slots])
    shifted = 0
    for centre in centres:
        on_grid = abs(centre / pfd.RING - round(centre / pfd.RING)) < 1e-6
        if not on_grid:
            assert np.min(np.abs(moved - centre)) < 1e-15
            shifted += 1
    offsets = [slot["offset"] for slot in slots if slot["offset"]]
    assert shifted == len(offsets)


def test_stimulus_injects_x0_after_refp_n_and_the_release_after_the_window():
    waves, slots, _ = pfd.stimulus(1.8)
    x0_rises = np.array([time for (time, value), (_, following) in zip(waves["x0"][:-1], waves["x0"][1:])
                         if value == 0.0 and following == 1.8]) + pfd.EDGE / 2
    refp_falls = np.array([time for (time, value), (_, following) in zip(waves["refp"][:-1], waves["refp"][1:])
                           if value == 1.8 and following == 0.0]) + pfd.EDGE / 2
    for slot in slots:
        if slot["kind"] in ("sweep", "short", "hold"):
            assert np.min(np.abs(x0_rises - slot["compare"])) < 1e-15
            assert np.min(np.abs(refp_falls - (slot["compare"] - pfd.MUX_DELAY))) < 1e-15
        if slot["kind"] == "empty":
            assert np.min(np.abs(x0_rises - slot["compare"])) > 0.5e-9
            assert np.min(np.abs(x0_rises - slot["release"] - pfd.EMPTY_X0)) < 1e-15


def test_stimulus_opens_each_window_after_fb_rises():
    waves, slots, _ = pfd.stimulus(1.8)
    rises = [time for (time, value), (_, following) in zip(waves["sel"][:-1], waves["sel"][1:])
             if value == 0.0 and following == 1.8]
    nat_falls = np.array([time for (time, value), (_, following) in zip(waves["nat"][:-1], waves["nat"][1:])
                          if value == 1.8 and following == 0.0])
    assert rises
    for rise in rises:
        lead = rise - nat_falls[nat_falls <= rise].max()
        assert lead == pytest.approx(pfd.SEL_OPEN, abs=1e-15)


# pulse counts

def square(edges, stop=20e-9, vdd=1.8, step=1e-12):
    """A sampled waveform high between each (rise, fall) pair, with 1 ps ramps."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in edges:
        value[(time >= rise) & (time < fall)] = vdd
    return time, value


def test_pulses_finds_each_pulse_with_its_width():
    time, value = square([(2e-9, 3.25e-9), (6e-9, 6.5e-9)])
    found = pfd.pulses(time, value, 0.9, 1e-9, 10e-9)
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(1.25e-9, abs=2e-12)
    assert found[1][0] == pytest.approx(6e-9, abs=2e-12)


def test_pulses_refuses_a_signal_high_at_an_end():
    time, value = square([(2e-9, 12e-9)])
    with pytest.raises(pfd.MeasurementError):
        pfd.pulses(time, value, 0.9, 1e-9, 10e-9)
    with pytest.raises(pfd.MeasurementError):
        pfd.pulses(time, value, 0.9, 25e-9, 30e-9)


def synthetic_outputs(vdd=1.8, cal_widths=(1.25e-9, 1.25e-9), extra=None, empty_width=0.5e-9):
    """Written outputs of an ideal detector for the calibration and empty-window slots."""
    _, slots, stop = pfd.stimulus(vdd)
    edges = {"up": [], "dn": [], "empty": []}
    for slot in slots:
        if slot["kind"] == "cal_up":
            edges["up"].append((slot["first_clock"] + 300e-12, slot["first_clock"] + 300e-12 + cal_widths[0]))
        if slot["kind"] == "cal_dn":
            edges["dn"].append((slot["first_clock"] + 300e-12, slot["first_clock"] + 300e-12 + cal_widths[1]))
        if slot["kind"] == "empty":
            edges["dn"].append((slot["compare"] + 200e-12, slot["release"] + 0.8e-9))
            edges["empty"].append((slot["release"] + 0.1e-9, slot["release"] + 0.1e-9 + empty_width))
    if extra:
        node, time = extra
        edges[node].append((time, time + 100e-12))
    time = np.arange(0.0, stop, 2e-12)
    waves = {"time": time}
    for node, pairs in edges.items():
        value = np.zeros_like(time)
        for rise, fall in pairs:
            value[(time >= rise) & (time < fall)] = vdd
        waves[node] = value
    return waves, slots


def test_count_figures_give_the_known_values():
    waves, slots = synthetic_outputs(cal_widths=(1.25e-9 * 1.02, 1.25e-9 * 0.97), empty_width=0.5e-9)
    figures = pfd.count_figures(waves, slots, 1.8)
    assert figures["cal_pulses_min"] == 1
    assert figures["cal_pulses_max"] == 1
    assert figures["cal_width_error_pct"] == pytest.approx(-3.0, abs=0.2)
    assert figures["cal_up_latency_ps"] == pytest.approx(300.0, abs=3)
    assert figures["empty_width_ns"] == pytest.approx(0.5, abs=0.005)
    assert figures["release_clear_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["cal_stray"] == 0
    assert figures["empty_stray"] == 0


def test_count_figures_pick_the_worst_width_in_either_order():
    waves, slots = synthetic_outputs(cal_widths=(1.25e-9 * 0.97, 1.25e-9 * 1.02))
    assert pfd.count_figures(waves, slots, 1.8)["cal_width_error_pct"] == pytest.approx(-3.0, abs=0.2)


def test_count_figures_count_a_second_pulse_and_stray_ones():
    _, slots = synthetic_outputs()
    cal_up = next(slot for slot in slots if slot["kind"] == "cal_up")
    waves, slots = synthetic_outputs(extra=("up", cal_up["start"] + 7 * pfd.RING))
    assert pfd.count_figures(waves, slots, 1.8)["cal_pulses_max"] == 2
    waves, slots = synthetic_outputs(extra=("dn", cal_up["start"] + 7 * pfd.RING))
    assert pfd.count_figures(waves, slots, 1.8)["cal_stray"] == 1
    waves, slots = synthetic_outputs(extra=("empty", slots[0]["start"] + 1e-9))
    assert pfd.count_figures(waves, slots, 1.8)["empty_stray"] == 1


def test_count_figures_fail_without_a_calibration_pulse():
    waves, slots = synthetic_outputs()
    waves["up"] = np.zeros_like(waves["up"])
    with pytest.raises(pfd.MeasurementError):
        pfd.count_figures(waves, slots, 1.8)


# offset with loop-like edges

def loop_slot(offset_ps, detector_ps=0.0, gain=1.0, start=20e-9):
    """Edges of a detector that sees nat late by detector_ps beyond gain times the input offset."""
    edges = pulses(gain * offset_ps + detector_ps, start=start + 200e-12)
    edges["x0_rise"] = start
    edges["nat_rise"] = start + offset_ps * 1e-12
    return edges


def test_loop_offset_is_the_width_difference_beyond_the_inputs():
    slots = [loop_slot(offset, detector_ps=7.0) for offset in (-20, 0, 20)]
    assert pfd.loop_offset_ps(slots) == pytest.approx(7.0, abs=1e-6)
    slots = [loop_slot(offset, detector_ps=-4.0) for offset in (-20, 0, 20)]
    assert pfd.loop_offset_ps(slots) == pytest.approx(-4.0, abs=1e-6)


def test_loop_offset_is_read_at_zero_input_through_a_gain_error():
    # compares 3 ps off the offsets aimed at, through a detector gain of 1.1
    slots = [loop_slot(offset, detector_ps=-5.0, gain=1.1) for offset in (-23, -3, 17)]
    figure = pfd.loop_offset_ps(slots)
    print(f"offset at zero input {figure:.3f} ps, mean of the compares {-5.0 + 0.1 * -3:.3f} ps")
    assert figure == pytest.approx(-5.0, abs=1e-3)


def test_loop_offset_fails_on_a_missing_input_edge():
    slot = loop_slot(0)
    del slot["nat_rise"]
    with pytest.raises(pfd.MeasurementError):
        pfd.loop_offset_ps([slot, loop_slot(20)])
    with pytest.raises(pfd.MeasurementError):
        pfd.loop_offset_ps([loop_slot(0)])
    with pytest.raises(pfd.MeasurementError):
        pfd.loop_offset_ps([loop_slot(0), loop_slot(0)])


def test_worst_keeps_the_sign_in_either_order():
    assert pfd.worst([2.0, -5.0, 4.0]) == -5.0
    assert pfd.worst([-5.0, 6.0]) == 6.0
    with pytest.raises(pfd.MeasurementError):
        pfd.worst([])


# ring cell frames

def test_frame_edges_bring_each_compare_to_its_offset():
    restart_delay, delay = 0.31e-9, 0.25e-9
    spans = [10.02e-9, 10.0e-9, 10.0e-9]
    edges, rises = pfd.frame_edges(restart_delay, delay, spans, (-20, 0, 20))
    assert edges[0] == pfd.RESTART
    # a ring that rises delay after each edge and spans[k] after each injection
    x0 = [edges[0] + restart_delay] + [edge + delay for edge in edges[1:]]
    nat = [x0[index] + spans[index] for index in range(3)]
    offsets = [(nat[index] - x0[index + 1]) * 1e12 for index in range(3)]
    print(f"compare offsets {offsets} ps")
    assert offsets == pytest.approx([-20.0, 0.0, 20.0], abs=1e-6)
    assert rises == pytest.approx(x0[1:], abs=1e-18)


def test_frame_edges_refuse_unequal_lists():
    with pytest.raises(pfd.MeasurementError):
        pfd.frame_edges(0.3e-9, 0.3e-9, [10e-9], (-20, 0, 20))


PERIOD = 1.25e-9
CYCLES = 8


def ring_waves(offsets=(-20.0, 0.0, 20.0), drop_refp=None, extra_x0=None, drop_nat=None, step=1e-12):
    """x0, nat and refp_n of an injected ring with frames of CYCLES periods.

    The injected x0 rise comes 0.3 ns after its edge and 0.2 ns after refp_n falls; nat rises
    with every free x0 rise and offsets[k] ps before each compare's injected rise.
    """
    edges = [3e-9]
    x0_rises = [edges[0] + 0.3e-9]
    nat_rises, compares = [], []
    for offset in offsets:
        start = x0_rises[-1]
        free = [start + cycle * PERIOD for cycle in range(1, CYCLES)]
        natural = start + CYCLES * PERIOD
        injected = natural - offset * 1e-12
        x0_rises += free + [injected]
        nat_rises += free + [natural]
        compares.append((natural, injected))
        edges.append(injected - 0.3e-9)
    injected_rises = [edges[0] + 0.3e-9] + [injected for _, injected in compares]
    if drop_nat is not None:
        nat_rises.remove(compares[drop_nat][0])
    refp_falls = [rise - 0.2e-9 for index, rise in enumerate(injected_rises) if index != drop_refp]
    stop = x0_rises[-1] + 2 * PERIOD
    time = np.arange(0.0, stop, step)

    def wave(rises, width):
        value = np.zeros_like(time)
        for rise in rises:
            value[(time >= rise) & (time < rise + width)] = 1.8
        return value

    x0 = wave(x0_rises, PERIOD / 2)
    if extra_x0 is not None:
        x0 = np.maximum(x0, wave([extra_x0], 0.1e-9))
    return {"time": time, "x0": x0, "nat": wave(nat_rises, PERIOD / 2), "refp_n": 1.8 - wave(refp_falls, 0.5e-9)}, \
        edges, injected_rises, compares


def test_frame_timing_reads_the_injected_rises_and_compares():
    waves, edges, injected_rises, compares = ring_waves()
    injected, nats, periods = pfd.frame_timing(waves["time"], waves["x0"], waves["nat"], waves["refp_n"], 1.8,
                                               edges, CYCLES)
    print(f"periods {periods * 1e12} ps, nat less x0 {(nats - injected[1:]) * 1e12} ps")
    assert injected == pytest.approx(injected_rises, abs=1e-12)
    assert nats == pytest.approx([natural for natural, _ in compares], abs=1e-12)
    assert periods == pytest.approx([PERIOD] * 3, abs=1e-12)
    assert (nats - injected[1:]) * 1e12 == pytest.approx([-20.0, 0.0, 20.0], abs=1.0)


@pytest.mark.parametrize("garble", [{"drop_refp": 2}, {"extra_x0": 10.3e-9}, {"drop_nat": 1}])
def test_frame_timing_fails_on_a_garbled_frame(garble):
    waves, edges, _, _ = ring_waves(**garble)
    with pytest.raises(pfd.MeasurementError):
        pfd.frame_timing(waves["time"], waves["x0"], waves["nat"], waves["refp_n"], 1.8, edges, CYCLES)


def test_frame_timing_fails_on_the_wrong_frame_length():
    waves, edges, _, _ = ring_waves()
    with pytest.raises(pfd.MeasurementError):
        pfd.frame_timing(waves["time"], waves["x0"], waves["nat"], waves["refp_n"], 1.8, edges, CYCLES // 2)


def test_rise_time_of_a_linear_edge():
    time = np.arange(0.0, 2e-9, 1e-12)
    wave = np.clip((time - 1e-9) / 100e-12, 0.0, 1.0) * 1.8
    assert pfd.rise_time_ps(time, wave, 1.8, 1.05e-9) == pytest.approx(60.0, abs=1.0)
    with pytest.raises(pfd.MeasurementError):
        pfd.rise_time_ps(time, np.zeros_like(time), 1.8, 1.05e-9)


def test_mean_period_of_a_known_clock():
    time = np.arange(0.0, 12e-9, 1e-12)
    wave = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    assert pfd.mean_period(time, wave, 1.8, 1e-9, 11e-9) == pytest.approx(PERIOD, abs=1e-12)
    assert pfd.mean_period(time, wave, 1.8, 1e-9, 11e-9) != pytest.approx(2 * PERIOD, abs=1e-12)
    with pytest.raises(pfd.MeasurementError):
        pfd.mean_period(time, wave, 1.8, 1e-9, 3e-9)


def test_restart_period_reads_the_free_cycles_after_the_restart():
    waves, edges, _, _ = ring_waves()
    assert pfd.restart_period(waves["time"], waves["x0"], 1.8, edges, CYCLES) == pytest.approx(PERIOD, abs=1e-12)
    with pytest.raises(pfd.MeasurementError):
        pfd.restart_period(waves["time"], waves["x0"], 1.8, edges, 2 * CYCLES)


def test_next_control_steps_a_slow_ring_up_and_takes_a_secant():
    # a ring 2% slow at 0.85 V moves up by 2% over the guessed gain
    step = pfd.next_control([(0.85, 1.02 / 800e6)], 800e6)
    assert step == pytest.approx(0.85 + 0.02 / pfd.GAIN_GUESS, abs=1e-9)
    # frequency linear in ctrl, 1 GHz/V: the secant lands on 0.8 V
    tried = [(0.7, 1 / 700e6), (0.9, 1 / 900e6)]
    assert pfd.next_control(tried, 800e6) == pytest.approx(0.8, abs=1e-9)
    with pytest.raises(pfd.MeasurementError):
        pfd.next_control([(0.7, 1 / 900e6), (0.9, 1 / 700e6)], 800e6)

