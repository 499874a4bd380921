"""Clock buffer bench measurements"""

import numpy as np
import pytest

from benchload import load_bench

from capstrobe import edges as bench
from capstrobe.edges import MeasurementError

VDD = 1.8
PERIOD = 1.25e-9
STEP = 1e-12


def clock(highs, period=PERIOD, rise=60e-12, fall=60e-12, start=0.2e-9):
    """Linear-edged clock, one cycle for each high time (0 for none), timed by its mid-level crossings."""
    corners_t, corners_v = [0.0], [0.0]
    for index, high in enumerate(highs):
        if high == 0:
            continue
        up = start + index * period
        down = up + high
        corners_t += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    end = start + len(highs) * period
    corners_t.append(end)
    corners_v.append(0.0)
    time = np.arange(0.0, end, STEP)
    return time, np.interp(time, corners_t, corners_v)


def test_duty_after_settling():
    print("settled duty of a 45% clock behind six 30% cycles")
    highs = [0.30 * PERIOD] * 6 + [0.45 * PERIOD] * 26
    time, value = clock(highs)
    assert bench.settled_duty_pct(time, value, VDD / 2, skip=6, cycles=24) == pytest.approx(45.0, abs=0.01)
    assert bench.settled_duty_pct(time, value, VDD / 2, skip=0, cycles=24) < 44.0


def test_complement_reads_the_other_share():
    print("complement of a 45% clock reads 55%")
    time, value = clock([0.45 * PERIOD] * 32)
    assert bench.settled_duty_pct(time, VDD - value, VDD / 2, skip=6, cycles=24) == pytest.approx(55.0, abs=0.01)


def test_unequal_edges_keep_the_mid_level_duty():
    print("slow rise and fast fall leave the mid-level duty at 48%")
    time, value = clock([0.48 * PERIOD] * 32, rise=150e-12, fall=40e-12)
    assert bench.settled_duty_pct(time, value, VDD / 2, skip=6, cycles=24) == pytest.approx(48.0, abs=0.01)


def test_too_few_cycles_fail():
    print("25 cycles less 6 skipped are too few for 24")
    time, value = clock([0.5 * PERIOD] * 25)
    with pytest.raises(MeasurementError):
        bench.settled_duty_pct(time, value, VDD / 2, skip=6, cycles=24)


def test_runt_fails():
    print("a runt inside one low phase fails")
    time, value = clock([0.5 * PERIOD] * 32)
    runt = (time > 21.0e-9) & (time < 21.05e-9)
    value[runt] = VDD
    with pytest.raises(MeasurementError):
        bench.settled_duty_pct(time, value, VDD / 2, skip=6, cycles=24)


def test_missing_pulse_fails():
    print("a lost pulse fails")
    highs = [0.5 * PERIOD] * 32
    highs[15] = 0.0
    time, value = clock(highs, rise=1e-12, fall=1e-12)
    with pytest.raises(MeasurementError):
        bench.settled_duty_pct(time, value, VDD / 2, skip=6, cycles=20)


@pytest.mark.parametrize("garble", ["nan", "short", "reversed", "flat"])
def test_garbled_waveform_fails(garble):
    print(f"garbled waveform: {garble}")
    time, value = clock([0.5 * PERIOD] * 32)
    if garble == "nan":
        value[5000] = np.nan
    elif garble == "short":
        value = value[:-1]
    elif garble == "reversed":
        time = time[::-1]
    else:
        value = np.full_like(time, 0.3)
    with pytest.raises(MeasurementError):
        bench.settled_duty_pct(time, value, VDD / 2, skip=6, cycles=24)


def test_transition_times():
    print("20-80% of a 100 ps rise and a 50 ps fall read 60 ps and 30 ps")
    time, value = clock([0.5 * PERIOD] * 12, rise=100e-12, fall=50e-12)
    rise, fall = bench.transition_ps(time, value, 0.0, VDD, 2e-9, 14e-9)
    assert rise == pytest.approx(60.0, abs=0.01)
    assert fall == pytest.approx(30.0, abs=0.01)


def test_transition_without_edges_fails():
    print("no whole edge inside the window fails")
    time, value = clock([0.5 * PERIOD] * 12)
    with pytest.raises(MeasurementError):
        bench.transition_ps(time, value, 0.0, VDD, 20e-9, 30e-9)


def test_whole_cycles_counts_after_skip():
    print("whole cycles after skipping four of 30")
    time, value = clock([0.5 * PERIOD] * 30)
    start, stop, cycles = bench.whole_cycles(time, value, VDD / 2, skip=4, cycles=20)
    assert cycles == 25
    assert start == pytest.approx(0.2e-9 + 4 * PERIOD, abs=1e-15)
    assert stop == pytest.approx(0.2e-9 + 29 * PERIOD, abs=1e-15)


buffer = load_bench("buffer")

# Band 0 and band 8 at mid-window in the buffer bench at tt, seed 1
PER_CODE = (1 / 386.5 - 1 / 1122.8) / 8


def test_far_neighbour_is_skipped():
    print("band 1 at 924 MHz is clearly further from 800 MHz than band 2 at 773 MHz")
    assert buffer.clearly_farther(772.7, -1, PER_CODE, 800.0)


def test_close_neighbour_is_run():
    print("band 7 near 421 MHz is not clearly further from 400 MHz than band 8 at 387 MHz")
    assert not buffer.clearly_farther(386.5, -1, PER_CODE, 400.0)


def test_neighbour_direction_matters():
    print("the slower neighbour of band 2 moves away from 800 MHz, the faster one towards a 900 MHz target")
    assert buffer.clearly_farther(772.7, 1, PER_CODE, 800.0)
    assert not buffer.clearly_farther(772.7, -1, PER_CODE, 900.0)


def test_prediction_past_zero_period_runs_the_neighbour():
    print("a line that predicts no positive period leaves the neighbour to be run")
    assert not buffer.clearly_farther(2000.0, -1, 1.0, 2500.0)


class LinearRing(buffer.Bench):
    """Bench whose ring period is linear in the band and whose frequency is linear in ctrl."""

    def __init__(self, fastest=1122.8, per_code_ns=0.2121, gain=1.5):
        super().__init__({"vdd": 1.8})
        self.fastest, self.per_code_ns, self.gain = fastest, per_code_ns, gain
        self.calls = []

    def frequency_mhz(self, band, ctrl, guess_mhz, margin=buffer.STOP_MARGIN):
        if (band, ctrl) not in self.found:
            self.calls.append((band, ctrl))
            middle = 1e3 / (1e3 / self.fastest + self.per_code_ns * band)
            self.found[band, ctrl] = middle * (1 + self.gain * (ctrl - 0.85))
        return self.found[band, ctrl]


@pytest.mark.parametrize("target, band", [(400.0, 8), (800.0, 2)])
def test_search_ends_on_target_in_nearest_band(target, band):
    print(f"search for {target:.0f} MHz on a linear ring ends in band {band} within tolerance")
    bench = LinearRing()
    found_band, ctrl, frequency = bench.operating_point(target)
    assert found_band == band
    assert abs(frequency - target) <= buffer.CTRL_TOLERANCE * target
    assert len(bench.calls) <= 2 + 2 + buffer.CTRL_STEPS


def test_search_runs_a_close_neighbour_and_keeps_the_nearer():
    print("400 MHz between band 7 (421 MHz) and band 8 (387 MHz) runs both and keeps band 8")
    bench = LinearRing()
    bench.operating_point(400.0)
    assert (7, 0.85) in bench.calls
    assert (8, 0.85) in bench.calls


def test_search_skips_a_far_neighbour():
    print("800 MHz in band 2 does not run band 1")
    bench = LinearRing()
    bench.operating_point(800.0)
    assert (1, 0.85) not in bench.calls
