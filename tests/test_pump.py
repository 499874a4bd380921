"""Charge pump measurement tests."""

import math

import pytest

from capstrobe import pump
from capstrobe.pump import MeasurementError

UA = 1e-6
FC = 1e-15


def row(level, i_up=64 * UA, i_net=0.0, charge=0.0, offset=0.0, pulse_up=pump.OVERLAP, pulse_dn=pump.OVERLAP):
    return {"level": level, "i_up": i_up, "i_dn": i_up - i_net, "i_net": i_net,
            "charge": charge, "dummy_offset": offset, "pulse_up": pulse_up, "pulse_dn": pulse_dn}


def level_output(levels, values):
    """ngspice print lines for a level deck, as the bench reads them."""
    lines = ["supply_pump = -1.2e-04", "supply_bias = -2.4e-05", "reference = 8.1e-06", "vcal = 4.5e-01"]
    for index, _ in enumerate(levels):
        for name, value in values[index].items():
            lines.append(f"{name}{index} = {value:.6e}")
    return "\n".join(lines) + "\n"


# trim code

def test_bits_are_lsb_first():
    assert pump.bits(16) == [0, 0, 0, 0, 1]
    assert pump.bits(8) == [0, 0, 0, 1, 0]
    assert pump.bits(31) == [1, 1, 1, 1, 1]
    assert pump.bits(1) == [1, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [32, -1, 3.5, True, "16", None])
def test_bad_codes_are_refused(code):
    with pytest.raises(ValueError):
        pump.bits(code)


# mismatch

def test_mismatch_known_answer():
    # 100 uA up, 98 uA down: 2 uA over a 99 uA mean
    assert pump.mismatch_pct(row(0.85, 100 * UA, 2 * UA)) == pytest.approx(2 / 99 * 100, rel=1e-9)


def test_mismatch_sign_does_not_matter():
    more_up = pump.mismatch_pct(row(0.45, 64.32 * UA, 0.64 * UA))
    more_down = pump.mismatch_pct(row(0.45, 63.68 * UA, -0.64 * UA))
    assert more_up == pytest.approx(1.0, rel=1e-9)
    assert more_down == pytest.approx(1.0, rel=1e-9)


def test_mismatch_uses_the_mean_not_the_sum():
    assert pump.mismatch_pct(row(0.85, 50 * UA, 1 * UA)) > 1.5


@pytest.mark.parametrize("key", ["i_up", "i_dn", "i_net"])
def test_mismatch_fails_on_a_missing_or_garbled_current(key):
    broken = row(0.85, 64 * UA, 0.1 * UA)
    broken[key] = math.nan
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(broken)
    del broken[key]
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(broken)


def test_mismatch_fails_when_a_source_is_dead():
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(row(0.85, 64 * UA, 64 * UA))


# worst of

def test_worst_picks_the_larger_in_both_orders():
    small = row(0.45, 64 * UA, 0.2 * UA)
    large = row(1.25, 64 * UA, -1.0 * UA)
    for rows in ([small, large], [large, small]):
        value, found = pump.worst(rows, pump.mismatch_pct)
        assert found["level"] == 1.25
        assert value == pytest.approx(1.0 / 64.5 * 100, rel=1e-9)


def test_worst_charge_by_magnitude_in_both_orders():
    positive = row(0.45, charge=0.4 * FC)
    negative = row(1.05, charge=-1.1 * FC)
    for rows in ([positive, negative], [negative, positive]):
        value, found = pump.worst(rows, lambda item: abs(item["charge"]))
        assert found["level"] == 1.05
        assert value == pytest.approx(1.1 * FC)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        pump.worst([], pump.mismatch_pct)


def test_worst_fails_on_a_nan_value():
    with pytest.raises(MeasurementError):
        pump.worst([row(0.45), row(0.85, charge=math.nan)], lambda item: abs(item["charge"]))


def test_overlap_ps_known_answer():
    # 1 fC over 50 uA is 20 ps
    assert pump.overlap_ps(row(0.85, 50 * UA, charge=-1 * FC)) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("key", ["pulse_up", "pulse_dn"])
@pytest.mark.parametrize("width", [10e-12, 70e-12, 310e-12, math.nan, None])
def test_overlap_fails_when_a_lone_pulse_was_swallowed_or_stretched(key, width):
    broken = row(0.85, 50 * UA, charge=0.0)
    if width is None:
        del broken[key]
    else:
        broken[key] = width
    with pytest.raises(MeasurementError):
        pump.overlap_ps(broken)


def test_lone_pulses_within_range_pass_in_both_orders():
    assert pump.pulses_passed(row(0.85, pulse_up=80e-12, pulse_dn=290e-12)) == (80e-12, 290e-12)
    assert pump.pulses_passed(row(0.85, pulse_up=290e-12, pulse_dn=80e-12)) == (290e-12, 80e-12)


# parsing ngspice output

LONE = {"qup": 9.6e-15, "qupidle": 0.0, "qdn": -9.6e-15, "qdnidle": 0.0}


def test_parse_levels_known_values():
    levels = [0.45, 1.25]
    values = [
        {"inet": 0.5e-6, "iup": 64e-6, "idle": 1e-9, "qraw": 2e-15, "vdum": 0.455, "vlev": 0.45,
         "qup": 9.6e-15 + 2e-9 * pump.CHARGE_SPAN, "qupidle": 2e-9, "qdn": -3.175e-15, "qdnidle": 0.0},
        {"inet": -1e-6, "iup": 60e-6, "idle": 0.0, "qraw": -1e-15, "vdum": 1.24, "vlev": 1.25, **LONE},
    ]
    rows, supply = pump.parse_levels(level_output(levels, values), levels)
    assert rows[0]["i_dn"] == pytest.approx(63.5e-6)
    assert rows[1]["i_dn"] == pytest.approx(61e-6)
    assert rows[0]["charge"] == pytest.approx(2e-15 - 1e-9 * pump.CHARGE_SPAN)
    assert rows[1]["dummy_offset"] == pytest.approx(-0.01)
    assert supply["pump_current"] == pytest.approx(1.2e-4)
    assert supply["reference_current"] == pytest.approx(8.1e-6)
    # 9.6 fC over 64 uA up, 3.175 fC over 63.5 uA down
    assert rows[0]["pulse_up"] == pytest.approx(150e-12)
    assert rows[0]["pulse_dn"] == pytest.approx(50e-12)


def test_parse_levels_fails_on_a_missing_line():
    levels = [0.85]
    values = [{"inet": 0.5e-6, "iup": 64e-6, "idle": 0.0, "qraw": 2e-15, "vdum": 0.85, "vlev": 0.85,
               "qup": 9.6e-15, "qupidle": 0.0, "qdn": -9.6e-15}]
    with pytest.raises(MeasurementError):
        pump.parse_levels(level_output(levels, values), levels)


def test_parse_levels_fails_on_a_garbled_line():
    levels = [0.85]
    values = [{"inet": 0.5e-6, "iup": 64e-6, "idle": 0.0, "qraw": 2e-15, "vdum": 0.85, "vlev": 0.85, **LONE}]
    text = level_output(levels, values).replace("iup0 = 6.400000e-05", "iup0 = failed")
    with pytest.raises(MeasurementError):
        pump.parse_levels(text, levels)


# start-up

def test_started_when_the_ramp_reaches_the_dc_current():
    text = "iref_late = 8.10e-06\niref_end = 8.11e-06\n"
    flag, end = pump.started(text, 8.1e-6)
    assert flag == 1
    assert end == pytest.approx(8.11e-6)


def test_not_started_when_stuck_low():
    assert pump.started("iref_late = 1.4e-07\niref_end = 1.4e-07\n", 5.2e-6)[0] == 0


def test_not_started_while_still_moving():
    assert pump.started("iref_late = 7.0e-06\niref_end = 8.1e-06\n", 8.1e-6)[0] == 0


def test_started_fails_without_data():
    with pytest.raises(MeasurementError):
        pump.started("iref_late = 8.1e-06\n", 8.1e-6)
    with pytest.raises(MeasurementError):
        pump.started("iref_late = 8.1e-06\niref_end = 8.1e-06\n", 0.0)


# deck text

def test_pulses_must_not_overlap():
    with pytest.raises(ValueError):
        pump.pwl([(1e-9, 2e-9), (2e-9, 1e-9)], 1.8)


def test_pwl_edges_put_the_width_at_half_swing():
    points = [float(x) for x in pump.pwl([(1e-9, 150e-12)], 1.8).split()]
    times, volts = points[0::2], points[1::2]
    assert volts == [0.0, 0.0, 1.8, 1.8, 0.0]
    rise = (times[1] + times[2]) / 2
    fall = (times[3] + times[4]) / 2
    assert fall - rise == pytest.approx(150e-12)


def test_level_deck_settings():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    deck = pump.level_deck(env, 16, pump.WINDOW)
    assert deck.startswith("* ")
    assert "set num_threads=1" in deck
    assert "method=trap" in deck
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert "vtrim4 trim4 0 1.8" in deck and "vtrim3 trim3 0 0" in deck
    assert "meas tran qup4 integ" in deck and "meas tran qdnidle0 avg" in deck


def test_current_deck_keeps_the_level_deck_timing():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    deck = pump.current_deck(env, 16, pump.WINDOW)
    assert deck.startswith("* ")
    assert f"from={pump.BOTH_AT + pump.NET_FROM:.6e}" in deck
    assert f"from={pump.CURRENT_SLOT + pump.UP_AT + 1e-9:.6e}" in deck
    assert "qraw" not in deck and "vdum" not in deck
    assert f"tran 20p {len(pump.WINDOW) * pump.CURRENT_SLOT:.6e}" in deck


def test_parse_currents_known_values():
    text = "inet0 = 5.0e-07\niup0 = 6.4e-05\ninet1 = -1.0e-06\niup1 = 6.0e-05\n"
    rows = pump.parse_currents(text, [0.45, 1.25])
    assert rows[0]["i_dn"] == pytest.approx(63.5e-6)
    assert rows[1]["i_dn"] == pytest.approx(61e-6)
    with pytest.raises(MeasurementError):
        pump.parse_currents(text.replace("iup1 = 6.0e-05", "iup1 = failed"), [0.45, 1.25])


# recovery from a railed pump node

def recovery_output(net):
    return "\n".join(f"inet{k} = {value:.6e}" for k, value in enumerate(net)) + "\n"


def test_recovery_known_answer():
    # 64 uA pump: the first three probes are off by the whole up current
    net = [64e-6] * 3 + [0.5e-6] * (pump.PROBE_COUNT - 3)
    expected = (pump.PROBE_FIRST + 3 * pump.PROBE_EVERY) * 1e9
    assert pump.recovery_ns(recovery_output(net), 64e-6) == pytest.approx(expected)


def test_recovery_counts_a_late_excursion_of_either_sign():
    for sign in (1, -1):
        net = [0.1e-6] * pump.PROBE_COUNT
        net[6] = sign * 5e-6
        expected = (pump.PROBE_FIRST + 7 * pump.PROBE_EVERY) * 1e9
        assert pump.recovery_ns(recovery_output(net), 64e-6) == pytest.approx(expected)


def test_recovery_at_once():
    net = [0.2e-6] * pump.PROBE_COUNT
    assert pump.recovery_ns(recovery_output(net), 64e-6) == pytest.approx(pump.PROBE_FIRST * 1e9)


def test_recovery_is_judged_against_the_settled_current():
    # a 2.5% static mismatch is not a recovery failure
    net = [30e-6] * 2 + [1.6e-6] * (pump.PROBE_COUNT - 2)
    expected = (pump.PROBE_FIRST + 2 * pump.PROBE_EVERY) * 1e9
    assert pump.recovery_ns(recovery_output(net), 64e-6) == pytest.approx(expected)


def test_recovery_fails_when_never_recovered_or_missing():
    with pytest.raises(MeasurementError):
        pump.recovery_ns(recovery_output([64e-6] * (pump.PROBE_COUNT - 1) + [0.0]), 64e-6)
    with pytest.raises(MeasurementError):
        pump.recovery_ns(recovery_output([0.0] * (pump.PROBE_COUNT - 1)), 64e-6)
    with pytest.raises(MeasurementError):
        pump.recovery_ns(recovery_output([0.0] * pump.PROBE_COUNT), 0.0)


def test_recovery_deck_rails_the_node():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    deck = pump.recovery_deck(env)
    assert deck.startswith("* ")
    assert "set num_threads=1" in deck and "method=trap" in deck
    assert f"{pump.SETTLE + pump.RAIL_DOWN:.6e} 0 " in deck
    assert deck.count("meas tran inet") == pump.PROBE_COUNT


# unit current over temperature

def temperature_output(currents):
    return "\n".join(f"iup{index} = {value:.6e}" for index, value in enumerate(currents)) + "\n"


def test_unit_currents_known_answer():
    # code 16: 64, 48 and 32 uA of up current are 4, 3 and 2 uA a unit
    currents = pump.unit_currents(temperature_output([64e-6, 48e-6, 32e-6]), 16, (-40.0, 27.0, 105.0))
    assert currents[-40.0] == pytest.approx(4e-6)
    assert currents[27.0] == pytest.approx(3e-6)
    assert currents[105.0] == pytest.approx(2e-6)


def test_unit_currents_fail_on_a_missing_garbled_or_dead_line():
    with pytest.raises(MeasurementError):
        pump.unit_currents(temperature_output([64e-6, 48e-6]), 16, (-40.0, 27.0, 105.0))
    text = temperature_output([64e-6, 48e-6, 32e-6]).replace("iup1 = 4.800000e-05", "iup1 = failed")
    with pytest.raises(MeasurementError):
        pump.unit_currents(text, 16, (-40.0, 27.0, 105.0))
    with pytest.raises(MeasurementError):
        pump.unit_currents(temperature_output([64e-6, 0.0, 32e-6]), 16, (-40.0, 27.0, 105.0))


def test_hot_over_cold_in_both_orders():
    forward = {-40.0: 5e-6, 27.0: 4e-6, 105.0: 2.3e-6}
    backward = {105.0: 2.3e-6, 27.0: 4e-6, -40.0: 5e-6}
    for currents in (forward, backward):
        assert pump.hot_over_cold(currents) == pytest.approx(0.46)


def test_hot_over_cold_is_not_inverted():
    # a current that rises with temperature gives a ratio above one
    assert pump.hot_over_cold({-40.0: 2e-6, 105.0: 4e-6}) == pytest.approx(2.0)


def test_hot_over_cold_fails_without_two_ends():
    with pytest.raises(MeasurementError):
        pump.hot_over_cold({27.0: 4e-6})
    with pytest.raises(MeasurementError):
        pump.hot_over_cold({-40.0: 0.0, 105.0: 2e-6})
    with pytest.raises(MeasurementError):
        pump.hot_over_cold({-40.0: 4e-6, 105.0: math.nan})


def test_unit_current_deck_holds_up_at_each_temperature():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    deck = pump.unit_current_deck(env)
    assert deck.startswith("* ")
    assert "set num_threads=1" in deck
    assert "vup_src up_src 0 1.8" in deck
    assert "option temp=-40\nop\nlet iup0 = i(vpump)" in deck
    assert "option temp=105\nop\nlet iup2 = i(vpump)" in deck
    assert "vtrim4 trim4 0 1.8" in deck


# trim law

def law(per_unit, codes=(8, 16, 31), levels=(0.45, 0.85)):
    return {code: [row(level, i_up=per_unit.get(code, 2.7 * UA) * code) for level in levels] for code in codes}


def test_trim_law_exact_binary_legs_read_zero():
    assert pump.trim_law_pct(law({})) == pytest.approx(0.0, abs=1e-9)


def test_trim_law_known_answer_in_both_directions():
    assert pump.trim_law_pct(law({31: 2.7 * UA * 0.97})) == pytest.approx(3.0)
    assert pump.trim_law_pct(law({8: 2.7 * UA * 1.04})) == pytest.approx(4.0)


def test_trim_law_catches_swapped_8_and_16_unit_legs():
    # code 8 then drives 16 units and code 16 drives 8
    results = law({8: 2.7 * UA * 2, 16: 2.7 * UA / 2})
    assert pump.trim_law_pct(results) > 100


def test_trim_law_fails_without_the_reference_code_or_a_level():
    with pytest.raises(MeasurementError):
        pump.trim_law_pct(law({}, codes=(8, 31)))
    results = law({})
    results[31] = [row(1.25, i_up=31 * 2.7 * UA)]
    with pytest.raises(MeasurementError):
        pump.trim_law_pct(results)


def test_trim_law_fails_on_a_dead_source():
    results = law({})
    results[8][0]["i_dn"] = 0.0
    with pytest.raises(MeasurementError):
        pump.trim_law_pct(results)
