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


def test_timed_run_gives_its_own_cpu_and_log(tmp_path):
    deck = "rc deck\nvin in 0 pulse(0 1 0 10p 10p 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n" \
           ".control\ntran 1p 200n\nprint v(out)[10]\nquit\n.endc\n.end\n"
    text, cpu = spice.run_timed(deck, "rc", tmp_path)
    print(f"rc deck: {cpu:.3f} s of ngspice CPU")
    assert cpu > 0
    assert (tmp_path / "rc.log").read_text() == text
    assert not (tmp_path / "rc.stdout").exists()


def test_run_past_its_minutes_is_killed(tmp_path):
    deck = "long deck\nvin in 0 sin(0 1 1g)\nr1 in out 1k\nc1 out 0 1p\n" \
           ".control\ntran 0.1p 1m\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="timed out"):
        spice.run(deck, "long", tmp_path, minutes=0.02)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt", ["v"])


def test_session_alters_a_source_at_a_pause(tmp_path):
    print("session: pause, alter and resume a transient")
    deck = "session deck\nvin in 0 pwl(0 0 1n 0 1.01n 1)\nr1 in out 1k\nc1 out 0 1p\n.end\n"
    with spice.Session(deck, "session", tmp_path, minutes=2) as ngspice:
        ngspice.send(["save v(out)", "stop when time > 2n", "tran 10p 10n 0 10p", "delete all",
                      "alter @vin[pwl] = [ 0 0 1n 0 1.01n 1 4n 1 4.01n 0 ]", "stop when time > 8n", "resume",
                      "delete all", "wrdata out.txt v(out)"])
    wave = spice.read_wrdata(tmp_path / "out.txt", ["out"])
    assert wave["time"][-1] == pytest.approx(8e-9, abs=20e-12)
    assert wave["out"][wave["time"] <= 4e-9][-1] > 0.9
    assert wave["out"][-1] < 0.1


def test_session_refuses_a_failed_command(tmp_path):
    print("session: an error line voids the session")
    deck = "session deck\nv1 a 0 1\nr1 a 0 {undefined_parameter}\n.end\n"
    with pytest.raises(spice.SimulationError):
        with spice.Session(deck, "broken", tmp_path, minutes=2) as ngspice:
            ngspice.send(["op"])
