"""ngspice output checks of the bench runner."""

import pytest

from capstrobe import spice


def test_figures_reads_name_value_lines():
    text = "noise\nf_low_mhz = 237.0\nratio=1.5e0\nbad = x\n"
    assert spice.figures(text) == {"f_low_mhz": 237.0, "ratio": 1.5}


def test_recovered_gmin_error_is_accepted():
    following = ["    in line b.xfilter.xr5.brbody", "", "Warning: Dynamic gmin stepping failed",
                 "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert spice.recovered(following)


def test_unrecovered_error_is_refused():
    following = ["    in line b.x1.brbody", "Warning: Dynamic gmin stepping failed",
                 "Note: Starting true gmin stepping", "Warning: True gmin stepping failed"]
    assert not spice.recovered(following)
    assert not spice.recovered([])


def test_failed_run_raises(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a 0 {undefined_parameter}\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "broken", tmp_path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt", ["v"])
