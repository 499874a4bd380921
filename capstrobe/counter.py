"""Select counter Gray count."""

import numpy as np

from capstrobe.edges import MeasurementError, crossings, edge_list, samples

STATES = 16


def gray(index):
    return index ^ (index >> 1)


def expected_gray(reset_n):
    """Gray code after each rising clock edge, from the rst_n level (0 or 1) at that edge."""
    count, codes = 0, []
    for level in reset_n:
        if level not in (0, 1):
            raise MeasurementError(f"reset level {level!r} is not 0 or 1")
        count = (count + 1) % STATES if level else 0
        codes.append(gray(count))
    return codes


def bit_changes(time, bits, edges, vdd):
    """Mid-rail crossings of all the bits together in each span from one clock edge to the next."""
    edges = edge_list(edges, "clock edges")
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} clock edges, at least 2 needed")
    if not bits:
        raise MeasurementError("no bits to follow")
    total = np.zeros(edges.size - 1, dtype=int)
    for wave in bits:
        record, wave = samples(time, wave)
        if edges[0] < record[0] or edges[-1] > record[-1]:
            raise MeasurementError("a clock edge lies outside the record")
        marks = np.concatenate([crossings(record, wave, vdd / 2, "rising"),
                                crossings(record, wave, vdd / 2, "falling")])
        total += np.histogram(marks, bins=edges)[0]
    return total


def step_errors(codes, changes, reset_n):
    """Spans whose bit changes differ from the step between the codes of their two ends.

    changes[k] covers the span after edge k, where the code moves from codes[k - 1] to
    codes[k]. A span is judged only when rst_n is high at the edges on both sides, because
    an asynchronous clear may change several bits at once.
    """
    codes = list(codes)
    reset_n = list(reset_n)
    changes = np.asarray(changes, dtype=int)
    if len(codes) != len(reset_n) or changes.size != len(codes) - 1:
        raise MeasurementError(f"{len(codes)} codes, {len(reset_n)} reset levels and {changes.size} spans "
                               "do not line up")
    errors = 0
    for span in range(1, changes.size):
        if reset_n[span] and reset_n[span + 1]:
            expected = bin(codes[span] ^ codes[span - 1]).count("1")
            errors += int(changes[span] != expected)
    return errors
