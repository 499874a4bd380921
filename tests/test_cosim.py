"""Tests of the cosimulation helpers"""

import json

import pytest

from capstrobe import cosim
from capstrobe.model import BANDS, CONTROLS, CODES, Params

F_REF = 100e6


def linear_params(frequencies, slope=0.25, pump=5e6):
    """Bands at the given mid-window frequencies, each period linear in ctrl."""
    periods = [[(1 / frequency) * (1 - slope * (control - 0.85)) for control in CONTROLS] for frequency in frequencies]
    return Params(periods=periods, pump_slope=[pump * code for code in range(CODES)]).check()


def spread_params(top=1200e6, step=0.9):
    return linear_params([top * step ** band for band in range(BANDS)])


# nearest band


def test_nearest_band_picks_the_closer_neighbour_above_and_below():
    params = linear_params([1000e6 - 40e6 * band for band in range(BANDS)])
    # 800 MHz is band 5 exactly; 785 MHz lies nearer band 5 (800) than band 6 (760)
    assert cosim.nearest_band(params, 8) == 5
    assert cosim.nearest_band(params, 8, f_ref=98.125e6) == 5
    # 770 MHz lies nearer band 6
    assert cosim.nearest_band(params, 7, f_ref=110e6) == 6


def test_nearest_band_does_not_depend_on_band_order():
    rising = linear_params([400e6 + 40e6 * band for band in range(BANDS)])
    assert cosim.nearest_band(rising, 8) == 10
    assert cosim.nearest_band(rising, 4, f_ref=104e6) == 0


# expected gain and trim


def test_expected_gain_matches_a_hand_count():
    params = linear_params([800e6] * BANDS, slope=0.25, pump=5e6)
    period = 1 / 800e6
    step = 5e6 * 16 * period
    after = period * (1 - 0.25 * step)
    hand = 256 * (1 / after - 1 / period) / F_REF
    assert cosim.expected_gain(params, 3) == pytest.approx(hand, rel=1e-9)
    # twice the pump current gives close to twice the count
    double = linear_params([800e6] * BANDS, slope=0.25, pump=10e6)
    assert cosim.expected_gain(double, 3) == pytest.approx(2 * hand, rel=0.05)
    assert cosim.expected_gain(double, 3) > 1.9 * hand


def test_trim_for_known_gains():
    # 256 K = 58.8 counts at code 16 is the target itself
    assert cosim.trim_for(59) == 16
    assert cosim.trim_for(118) == 8
    assert cosim.trim_for(30) == 31
    # out of range gains stop at the ends of the codes in use
    assert cosim.trim_for(1000) == 4
    assert cosim.trim_for(5) == 31
    # a larger gain never gives a larger code
    codes = [cosim.trim_for(gain) for gain in range(30, 200)]
    assert codes == sorted(codes, reverse=True)


def test_ctrl_for_inverts_the_band_curve():
    params = spread_params()
    band = 4
    for control in (0.5, 0.85, 1.2):
        period = params.period(band, control)
        assert cosim.ctrl_for(params, band, period) == pytest.approx(control, abs=1e-9)


def test_ctrl_for_refuses_a_period_outside_the_window():
    params = spread_params()
    with pytest.raises(cosim.CosimError):
        cosim.ctrl_for(params, 0, params.period(0, 0.85) * 2)


# bench results


def record(name, *passed):
    return {"name": name, "checks": [{"label": f"check {index}", "passed": value, "detail": ""}
                                     for index, value in enumerate(passed)]}


def test_tally_counts_failed_checks_and_cases_run():
    failures, cases, misses = cosim.tally([record("a", True, True), record("b", True)], ["a", "b"])
    assert (failures, cases, misses) == (0, 2, [])
    failures, cases, misses = cosim.tally([record("a", False, True), record("b", False, False)], ["a", "b"])
    assert (failures, cases) == (3, 2)
    assert len(misses) == 3


def test_tally_fails_a_case_that_never_reported_or_reported_twice():
    failures, cases, _ = cosim.tally([record("a", True)], ["a", "b"])
    assert (failures, cases) == (1, 1)
    failures, cases, _ = cosim.tally([record("a", True), record("a", True)], ["a"])
    assert (failures, cases) == (1, 0)


def test_tally_fails_garbled_records():
    failures, _, _ = cosim.tally([{"name": "a"}], ["a"])
    assert failures == 1
    failures, _, _ = cosim.tally([record("a", True), record("stray", True)], ["a"])
    assert failures == 1


def test_reset_unknowns_reads_its_record_and_refuses_a_missing_one():
    good = {"name": "reset", "outputs": ["n", "band"], "unknown": ["band"]}
    assert cosim.reset_unknowns([good]) == 1
    assert cosim.reset_unknowns([dict(good, unknown=[])]) == 0
    for bad in ([], [dict(good, outputs=[])], [good, good], [dict(good, name="other")]):
        with pytest.raises(cosim.CosimError):
            cosim.reset_unknowns(bad)


def test_top_outputs_reads_the_port_list(tmp_path):
    outputs = cosim.top_outputs()
    for name in ("n", "rst_n", "locked", "ref_lost", "prdata", "pslverr"):
        assert name in outputs
    for name in ("clk_ref", "reset_n", "gray", "pclk"):
        assert name not in outputs
    garbled = tmp_path / "top.sv"
    garbled.write_text("module other (input logic a);\nendmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.top_outputs(garbled)
    garbled.write_text(f"module {cosim.TOP} (input logic a);\nendmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.top_outputs(garbled)


def test_job_file_round_trip(tmp_path, monkeypatch):
    params = spread_params()
    path = tmp_path / "job.json"
    path.write_text(json.dumps({"params": params.to_dict(), "cases": [{"n": 5}]}))
    monkeypatch.setenv(cosim.JOB, str(path))
    job, loaded = cosim.load_job()
    assert job["cases"] == [{"n": 5}]
    assert loaded.period(3, 0.85) == pytest.approx(params.period(3, 0.85))
    reference = cosim.reference_from({"period": 5e-9, "stops": [[1e-6, 2e-6]], "missing": [3]})
    assert reference.stops == ((1e-6, 2e-6),) and reference.missing == (3,)
    assert reference.rise(3) is None and reference.rise(4) == pytest.approx(reference.first + 4 * 5e-9)


def test_job_file_missing_fails(monkeypatch):
    monkeypatch.delenv(cosim.JOB, raising=False)
    with pytest.raises(cosim.CosimError):
        cosim.load_job()
    monkeypatch.setenv(cosim.RESULTS, "")
    with pytest.raises(cosim.CosimError):
        cosim.report({"name": "x"})


# windows and compare errors


def test_reference_edges_counts_present_edges():
    reference = cosim.Reference(period=10e-9, first=2e-9)
    # edges at 2, 12, 22, ... ns: (10 ns, 52 ns] holds 12, 22, 32, 42 and 52
    assert cosim.reference_edges(reference, 10e-9, 52e-9) == 5
    assert cosim.reference_edges(reference, 12e-9, 52e-9) == 4
    gapped = cosim.Reference(period=10e-9, first=2e-9, missing=(2,), stops=((30e-9, 45e-9),))
    assert cosim.reference_edges(gapped, 10e-9, 52e-9) == 2
    assert cosim.reference_edges(gapped, 100e-9, 100e-9) == 0


def test_windows_counts_inside_the_span():
    class Run:
        injections = [5e-9, 15e-9, 25e-9, 35e-9]
        empty_windows = [45e-9]
        reference = cosim.Reference(period=10e-9, first=5e-9)

    assert cosim.windows(Run, 0.0, 50e-9) == {"injected": 4, "empty": 1, "edges": 5}
    assert cosim.windows(Run, 5e-9, 30e-9) == {"injected": 2, "empty": 0, "edges": 2}


def test_error_span_takes_magnitudes_in_both_orders():
    errors = [(1e-9, -80e-12), (2e-9, 20e-12), (3e-9, 60e-12)]
    assert cosim.error_span(errors, 0.0) == (20e-12, 80e-12)
    assert cosim.error_span(list(reversed(errors)), 0.0) == (20e-12, 80e-12)
    flipped = [(time, -error) for time, error in errors]
    assert cosim.error_span(flipped, 0.0) == (20e-12, 80e-12)
    assert cosim.error_span(errors, 1.5e-9) == (20e-12, 60e-12)
    assert cosim.error_span(errors, 3e-9) is None
