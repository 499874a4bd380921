"""Reference stimulus and stop time of the loop deck."""

import re

import numpy as np
import pytest

from capstrobe import loopdeck
from capstrobe.loopdeck import F_REF, LoopStart

ENV = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}


def rises(start):
    """Start of every reference rise in the deck's PWL."""
    values = np.array([float(word) for word in loopdeck.reference_pwl(start, 1.8).split()])
    times, levels = values[0::2], values[1::2]
    upward = (levels[:-1] == 0) & (levels[1:] == 1.8)
    return times[:-1][upward]


def test_default_run_steps_the_reference_five_cycles_after_closure():
    start = LoopStart()
    print(f"cap {start.cycles} cycles, step at {start.step_cycle}, first check at {start.check}, "
          f"max step {start.max_step * 1e12:.1f} ps")
    assert (start.cycles, start.step_cycle, start.check) == (50, 5, 30)
    assert start.max_step == pytest.approx(5e-12)


@pytest.mark.parametrize("cycles, check, every, expected", [
    (50, 30, 5, [30, 35, 40, 45, 50]),
    (47, 30, 5, [30, 35, 40, 45, 47]),
    (30, 30, 5, [30]),
    (20, 30, 5, [20]),
])
def test_checks_end_at_the_cap(cycles, check, every, expected):
    start = LoopStart(cycles=cycles, check=check, check_every=every)
    print(f"cap {cycles}, first check {check}, every {every}: {start.checks()}")
    assert start.checks() == expected


def test_check_stop_times_match_the_full_run():
    start = LoopStart()
    assert start.end(start.cycles) == pytest.approx(start.first_rise + start.cycles / F_REF + 0.5e-9)
    assert start.end(30) == pytest.approx(start.first_rise + 30 / F_REF + 0.5e-9)


def test_reference_is_late_by_the_step_from_its_cycle_on():
    start = LoopStart(cycles=30, step_cycle=10, step=200e-12)
    edges = rises(start)
    gaps = np.diff(edges)
    print("reference gaps (ns): " + " ".join(f"{gap * 1e9:.3f}" for gap in gaps[8:12]))
    assert edges.size == start.cycles + 1
    assert edges[0] == pytest.approx(start.first_rise)
    assert gaps[start.step_cycle - 1] == pytest.approx(1 / F_REF + 200e-12, abs=1e-15)
    others = np.delete(gaps, start.step_cycle - 1)
    assert others == pytest.approx(np.full(others.size, 1 / F_REF), abs=1e-15)


def test_early_step_moves_the_edge_earlier():
    start = LoopStart(cycles=30, step_cycle=10, step=-200e-12)
    gaps = np.diff(rises(start))
    assert gaps[start.step_cycle - 1] == pytest.approx(1 / F_REF - 200e-12, abs=1e-15)


@pytest.mark.parametrize("cycles", [50, 100])
def test_deck_stops_half_a_nanosecond_after_the_last_cycle(cycles):
    start = LoopStart(cycles=cycles, step_cycle=20)
    text = loopdeck.deck(ENV, start)
    stop, max_step = (float(value) for value in re.search(r"^\.tran 5p (\S+) 0 (\S+)$", text, re.M).groups())
    print(f"{cycles} cycles: stop {stop * 1e9:.3f} ns, max step {max_step * 1e12:.0f} ps")
    assert stop == pytest.approx(start.first_rise + cycles / F_REF + 0.5e-9, rel=1e-5)
    assert max_step == pytest.approx(5e-12)


def test_deck_solves_with_klu_and_trapezoidal_steps():
    text = loopdeck.deck(ENV, LoopStart())
    options = re.search(r"^\.options (.*)$", text, re.M).group(1).split()
    print("options: " + " ".join(options))
    assert "klu" in options
    assert "method=trap" in options


def test_session_deck_has_no_control_section():
    batch = loopdeck.deck(ENV, LoopStart())
    session = loopdeck.deck(ENV, LoopStart(), batch=False)
    assert ".control" in batch and "wrdata loop.txt" in batch
    assert ".control" not in session and session.rstrip().endswith(".end")
    assert re.search(r"^\.tran ", session, re.M)
