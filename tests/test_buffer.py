"""Clock buffer bench measurements"""

import numpy as np
import pytest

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
