"""Zero-net-charge offset measurements"""

import numpy as np
import pytest

from capstrobe import offset
from capstrobe.edges import MeasurementError

VDD = 1.8
PERIOD = 1.25e-9
STEP = 1e-12
EDGE = 40e-12


def wave(falls, rises, stop, start_high=True):
    """Time and a logic waveform with 40 ps linear edges at the given half-swing times."""
    time = np.arange(0.0, stop, STEP)
    value = np.full(time.size, VDD if start_high else 0.0)
    for at in sorted([(t, -1) for t in falls] + [(t, 1) for t in rises]):
        edge, sense = at
        ramp = np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
        value = np.where(time >= edge - EDGE / 2, VDD * ramp if sense > 0 else VDD * (1 - ramp), value)
    return time, value


# pump steps

def test_pump_steps_read_the_change_before_share():
    time = np.arange(0.0, 25e-9, STEP)
    pump = 0.85 + 2e-3 * (time > 10.3e-9) - 5e-3 * (time > 20.3e-9)
    share = np.zeros_like(time)
    share_n = np.full_like(time, VDD)
    for close in (11.5e-9, 21.5e-9):
        share = np.where((time > close) & (time < close + 1e-9), VDD, share)
        share_n = np.where((time > close - 0.1e-9) & (time < close + 1e-9), 0.0, share_n)
        pump = np.where(time > close - 0.1e-9, pump + 0.02, pump)
    steps = offset.pump_steps(time, pump, share, share_n, VDD, [10e-9, 20e-9], 0.3e-9, 20e-12)
    assert steps * 1e3 == pytest.approx([2.0, -5.0], abs=1e-6)


def test_pump_steps_end_before_the_later_share_phase_too():
    time = np.arange(0.0, 15e-9, STEP)
    pump = 0.85 + 2e-3 * (time > 10.3e-9) + 0.02 * (time > 11.5e-9)
    share = np.where(time > 11.6e-9, VDD, 0.0)
    share_n = np.where(time > 11.5e-9, 0.0, VDD)
    steps = offset.pump_steps(time, pump, share, share_n, VDD, [10e-9], 0.3e-9, 20e-12)
    assert steps * 1e3 == pytest.approx([2.0], abs=1e-6)


def test_pump_steps_refuse_a_missing_share():
    time = np.arange(0.0, 25e-9, STEP)
    with pytest.raises(MeasurementError):
        offset.pump_steps(time, np.full_like(time, 0.85), np.zeros_like(time), np.full_like(time, VDD), VDD,
                          [10e-9, 20e-9], 0.3e-9, 20e-12)


# zero-net-charge offset

def two_slopes(offsets_ps, zero_ps, slope_dn=0.22e9, slope_up=0.16e9):
    """Pump steps that grow with the DN current below zero offset and the UP current above."""
    offsets = np.array(offsets_ps) * 1e-12
    zero = zero_ps * 1e-12
    middle = -slope_dn * zero if zero < 0 else -slope_up * zero
    return offsets, middle + slope_dn * np.minimum(offsets, 0) + slope_up * np.maximum(offsets, 0)


def test_zero_charge_offset_finds_a_crossing_on_the_dn_side():
    zero, slope = offset.zero_charge_offset(*two_slopes([-45, -20, -5, 30], -12))
    assert zero * 1e12 == pytest.approx(-12.0, abs=1e-6)
    assert slope == pytest.approx(0.22e9, rel=1e-6)


def test_zero_charge_offset_finds_a_crossing_on_the_up_side():
    zero, slope = offset.zero_charge_offset(*two_slopes([-45, -20, 5, 30], 7, slope_dn=0.1e9, slope_up=0.3e9))
    assert zero * 1e12 == pytest.approx(7.0, abs=1e-6)
    assert slope == pytest.approx(0.3e9, rel=1e-6)


def test_zero_charge_offset_takes_compares_in_any_order():
    offsets, steps = two_slopes([30, -45, -5, -20], -12)
    zero, _ = offset.zero_charge_offset(offsets, steps)
    assert zero * 1e12 == pytest.approx(-12.0, abs=1e-6)


def test_zero_charge_offset_accepts_two_compares_at_one_offset():
    offsets, steps = two_slopes([-30, -10, -10, 20], -12)
    steps[2] -= 1e-5
    zero, _ = offset.zero_charge_offset(offsets, steps)
    assert zero * 1e12 == pytest.approx(-12.0, abs=0.1)


def test_zero_charge_offset_refuses_a_falling_line():
    offsets, steps = two_slopes([-45, -20, 5, 30], -12)
    with pytest.raises(MeasurementError):
        offset.zero_charge_offset(offsets, -steps)


def test_zero_charge_offset_refuses_a_lost_edge():
    offsets, steps = two_slopes([-45, -20, 5, 30], -12)
    steps[2] = steps[0] - 1e-3
    with pytest.raises(MeasurementError):
        offset.zero_charge_offset(offsets, steps)


def test_zero_charge_offset_asks_for_another_run_when_every_step_has_one_sign():
    with pytest.raises(offset.NotBracketed):
        offset.zero_charge_offset(*two_slopes([5, 20, 35, 50], -12))


@pytest.mark.parametrize("offsets, steps", [
    ([-40e-12, 20e-12], [-6e-3, 3e-3]),
    ([-40e-12, -20e-12, 10e-12, np.nan], [-6e-3, -3e-3, 1e-3, 4e-3]),
    ([-40e-12, -20e-12, 10e-12, 30e-12], [-6e-3, -3e-3, 1e-3]),
    (["a", "b", "c", "d"], [1, 2, 3, 4]),
])
def test_zero_charge_offset_refuses_too_few_or_garbled_compares(offsets, steps):
    with pytest.raises(MeasurementError):
        offset.zero_charge_offset(offsets, steps)


# compare of the two x0 edges

def edge_frames(offsets_ps, references=(10e-9, 20e-9, 30e-9), replica_ps=0.0):
    """refp_n, fb, x0 and nat with nat minus injected x0 at the given offsets and the free cycles' replica skew."""
    refp_falls = [reference + 100e-12 for reference in references]
    injected = [fall + 230e-12 for fall in refp_falls]
    own_falls = [fall - PERIOD * k for fall in refp_falls for k in (2, 1)]
    own = [fall + 200e-12 for fall in own_falls]
    nat_rises = [rise + shift * 1e-12 for rise, shift in zip(injected, offsets_ps)]
    nat_rises += [rise + replica_ps * 1e-12 for rise in own]
    fb_falls = own_falls + [rise - 200e-12 for rise in nat_rises[:len(injected)]]
    time, refp = wave(refp_falls, [fall + 0.5e-9 for fall in refp_falls], 35e-9)
    _, fb = wave(fb_falls, [fall + PERIOD / 2 for fall in fb_falls], 35e-9, start_high=False)
    x0_rises = injected + own
    _, x0 = wave([rise + PERIOD / 2 for rise in x0_rises], x0_rises, 35e-9, start_high=False)
    _, nat = wave([rise + PERIOD / 2 for rise in nat_rises], nat_rises, 35e-9, start_high=False)
    return time, refp, fb, x0, nat, list(references)


def test_injected_offsets_keep_sign_and_size():
    time, refp, _, x0, nat, references = edge_frames([12.0, -30.0, 0.0])
    found = offset.injected_offsets(time, refp, x0, nat, VDD, references, PERIOD) * 1e12
    assert found == pytest.approx([12.0, -30.0, 0.0], abs=0.05)


def test_injected_offsets_swap_sign_with_the_rises():
    time, refp, _, x0, nat, references = edge_frames([12.0, -30.0, 0.0])
    found = offset.injected_offsets(time, refp, nat, x0, VDD, references, PERIOD) * 1e12
    assert found == pytest.approx([-12.0, 30.0, 0.0], abs=0.05)


def test_injected_offsets_refuse_a_missing_nat_edge():
    time, refp, _, x0, _, references = edge_frames([0.0, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        offset.injected_offsets(time, refp, x0, np.zeros_like(time), VDD, references, PERIOD)


def test_replica_skew_is_nat_less_own_rise():
    time, _, fb, x0, nat, references = edge_frames([0.0, 0.0, 0.0], replica_ps=-2.5)
    skew = offset.replica_skew(time, fb, x0, nat, VDD, references, PERIOD)
    assert skew * 1e12 == pytest.approx(-2.5, abs=0.05)


def test_replica_skew_refuses_a_stopped_replica():
    time, _, fb, x0, _, references = edge_frames([0.0, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        offset.replica_skew(time, fb, x0, np.zeros_like(time), VDD, references, PERIOD)


# ring period

def test_frame_rises_count_each_frame():
    edges = [10e-9, 20e-9, 30e-9]
    rises = [10.3e-9 + k * PERIOD for k in range(8)] + [20.3e-9 + k * PERIOD for k in range(7)]
    falls = [rise + PERIOD / 2 for rise in rises]
    time, x0 = wave(falls, rises, 35e-9, start_high=False)
    assert offset.frame_rises(time, x0, VDD, edges) == [8, 7]


def test_frame_period_leaves_out_the_injected_rise_and_the_stretched_period():
    edges = [10e-9, 20e-9]
    rises = [10.3e-9, 10.3e-9 + 1.3e-9] + [10.3e-9 + 1.3e-9 + k * PERIOD for k in range(1, 7)]
    falls = [rise + PERIOD / 2 for rise in rises]
    time, x0 = wave(falls, rises, 25e-9, start_high=False)
    assert offset.frame_period(time, x0, VDD, edges) * 1e12 == pytest.approx(1250.0, abs=0.05)


def test_frame_period_refuses_a_stopped_ring():
    time = np.arange(0.0, 25e-9, STEP)
    with pytest.raises(MeasurementError):
        offset.frame_period(time, np.zeros_like(time), VDD, [10e-9, 20e-9])


# band steps towards 800 MHz

def test_band_steps_towards_the_target():
    # a slow ring moves to the faster band below, a fast one to the slower band above
    assert offset.next_band(2, 0.12, {2: 0.12}, 0.095) == 1
    assert offset.next_band(2, -0.12, {2: -0.12}, 0.095) == 3


def test_band_within_half_a_step_stays():
    assert offset.next_band(2, 0.065, {2: 0.065}, 0.095) is None
    assert offset.next_band(2, -0.09, {2: -0.09}, 0.095) is None


def test_band_beyond_found_further_stays_and_nearer_is_taken_back():
    assert offset.next_band(1, -0.107, {1: -0.107, 2: 0.065}, 0.05) == 2
    assert offset.next_band(2, 0.065, {1: -0.107, 2: 0.065}, 0.05) is None


def test_band_at_the_end_of_the_bank_stays():
    assert offset.next_band(0, 0.2, {0: 0.2}, 0.095) is None
    assert offset.next_band(15, -0.2, {15: -0.2}, 0.095) is None


@pytest.mark.parametrize("band, error, half_step", [(16, 0.1, 0.095), (-1, 0.1, 0.095), (1.5, 0.1, 0.095),
                                                    (2, np.nan, 0.095), (2, 0.1, 0.0)])
def test_garbled_band_state_is_refused(band, error, half_step):
    with pytest.raises(MeasurementError):
        offset.next_band(band, error, {}, half_step)
