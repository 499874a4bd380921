"""Select counter Gray count tests"""

import numpy as np
import pytest

from capstrobe import counter
from capstrobe.edges import MeasurementError

VDD = 1.8
PERIOD = 1e-9
STEP = 2e-12
DELAY = 0.2e-9


def waves(codes, edge_count, glitch=None):
    """Bit waveforms that take codes[k] a fixed delay after clock edge k, with 20 ps edges.

    glitch = (bit, span) adds a 100 ps pulse on that bit in the middle of that span.
    """
    edges = PERIOD * (np.arange(edge_count) + 1)
    time = np.arange(0.0, edges[-1] + PERIOD, STEP)
    bits = []
    for bit in range(4):
        level = np.zeros_like(time)
        for index, code in enumerate(codes):
            ramp = np.clip((time - edges[index] - DELAY) / 20e-12, 0, 1)
            previous = (codes[index - 1] >> bit) & 1 if index else 0
            target = (code >> bit) & 1
            level = np.where(time >= edges[index] + DELAY, VDD * (previous + (target - previous) * ramp), level)
        if glitch and glitch[0] == bit:
            middle = edges[glitch[1]] + PERIOD / 2
            pulse = (time > middle) & (time < middle + 100e-12)
            level[pulse] = VDD - level[pulse]
        bits.append(level)
    return time, bits, edges


def test_count_from_reset_and_wrap():
    print("Gray count from reset runs 16 states, one bit a step, and wraps to 0")
    codes = counter.expected_gray([0] + [1] * 17)
    assert codes[:6] == [0, 1, 3, 2, 6, 7]
    assert codes[15] == 8 and codes[16] == 0 and codes[17] == 1
    assert len(set(codes[1:17])) == 16
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))


def test_reset_restarts_the_count():
    print("a reset in the middle clears the count")
    assert counter.expected_gray([1, 1, 1, 0, 1, 1]) == [1, 3, 2, 0, 1, 3]


def test_bad_reset_level_fails():
    print("a reset level that is not 0 or 1 fails")
    with pytest.raises(MeasurementError):
        counter.expected_gray([1, 1, -1])


def test_clean_gray_count_has_no_errors():
    print("a clean Gray count over 20 edges gives one change a span and no errors")
    reset_n = [0] + [1] * 19
    codes = counter.expected_gray(reset_n)
    time, bits, edges = waves(codes, len(codes))
    changes = counter.bit_changes(time, bits, edges, VDD)
    assert list(changes[1:]) == [1] * 18
    assert counter.step_errors(codes, changes, reset_n) == 0


def test_binary_count_fails_its_multi_bit_steps():
    print("a binary count read as Gray fails at every step that changes more than one bit")
    reset_n = [0] + [1] * 19
    codes = counter.expected_gray(reset_n)
    binary = [0] + [index % 16 for index in range(1, 20)]
    time, bits, edges = waves(binary, len(binary))
    changes = counter.bit_changes(time, bits, edges, VDD)
    steps = [bin(binary[k] ^ binary[k - 1]).count("1") for k in range(1, len(binary) - 1)]
    assert counter.step_errors(codes, changes, reset_n) == sum(1 for step in steps if step != 1)


def test_half_rate_count_fails():
    print("a count that steps every other edge fails at the spans with no change")
    reset_n = [0] + [1] * 19
    codes = counter.expected_gray(reset_n)
    slow = [counter.gray(index // 2) for index in range(20)]
    time, bits, edges = waves(slow, len(slow))
    changes = counter.bit_changes(time, bits, edges, VDD)
    assert counter.step_errors(codes, changes, reset_n) == 9


def test_glitch_fails():
    print("a glitch on g2 inside one span is one error")
    reset_n = [0] + [1] * 19
    codes = counter.expected_gray(reset_n)
    time, bits, edges = waves(codes, len(codes), glitch=(2, 7))
    changes = counter.bit_changes(time, bits, edges, VDD)
    assert changes[7] == 3
    assert counter.step_errors(codes, changes, reset_n) == 1


def test_spans_next_to_a_reset_are_not_judged():
    print("a clear that drops two bits at once is not a step error")
    reset_n = [0] + [1] * 8 + [0] + [1] * 4
    codes = counter.expected_gray(reset_n)
    assert codes[8] == counter.gray(8) and codes[9] == 0
    time, bits, edges = waves(codes, len(codes))
    changes = counter.bit_changes(time, bits, edges, VDD)
    assert changes[9] == 2
    assert counter.step_errors(codes, changes, reset_n) == 0


@pytest.mark.parametrize("garble", ["nan", "short", "outside", "unordered", "no_bits"])
def test_garbled_input_fails(garble):
    print(f"garbled input: {garble}")
    codes = counter.expected_gray([0] + [1] * 9)
    time, bits, edges = waves(codes, len(codes))
    if garble == "nan":
        bits[1][100] = np.nan
    elif garble == "short":
        bits[0] = bits[0][:-1]
    elif garble == "outside":
        edges = np.append(edges, time[-1] + PERIOD)
    elif garble == "unordered":
        edges = edges[::-1]
    else:
        bits = []
    with pytest.raises(MeasurementError):
        counter.bit_changes(time, bits, edges, VDD)


def test_lists_that_do_not_line_up_fail():
    print("codes, reset levels and spans of different lengths fail")
    codes = counter.expected_gray([1] * 6)
    with pytest.raises(MeasurementError):
        counter.step_errors(codes, np.ones(5, dtype=int), [1] * 5)
    with pytest.raises(MeasurementError):
        counter.step_errors(codes, np.ones(4, dtype=int), [1] * 6)
