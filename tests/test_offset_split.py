"""Offset mismatch split and step tables"""

from pathlib import Path

import numpy as np
import pytest
from benchload import load_bench

from capstrobe import offset
from capstrobe.edges import MeasurementError

bench = load_bench("offset")

NETLIST = """.subckt pfd x0 nat vdd vss
xmx0_p x0_b x0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xmnat_n nat_b nat vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3
xmup_st_n1 up_st up_arm up_st_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5
xcu1 d q ck ck_b rst rst_n vdd vss pfd_flop
.ends pfd
.subckt charge_pump up pump vdd vss
xmsup_pump_n pump up_t cu vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5
xmupt_p up_t up_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
xmdn0 cd gn0 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1
xccd cd vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
.ends charge_pump
xload_n_x0 load_x0 x0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""


def quieted(text):
    """Names of the kit devices that carry the quiet multiplier."""
    return {line.split()[0] for line in text.splitlines() if f"mult={offset.QUIET_MULT:g}" in line}


# devices by block

def test_quiet_mismatch_keeps_only_the_chosen_block():
    print("offset split: the detector's input stages keep their mismatch, every other kit device is quieted")
    text = offset.quiet_mismatch(NETLIST, "detector_inputs")
    assert quieted(text) == {"xmup_st_n1", "xmsup_pump_n", "xmupt_p", "xmdn0", "xccd", "xload_n_x0"}
    assert len(text.splitlines()) == len(NETLIST.splitlines())


def test_quiet_mismatch_splits_the_pump_into_switches_and_sources():
    print("offset split: pump switches and the switch charge cap against the source legs")
    assert quieted(offset.quiet_mismatch(NETLIST, "pump_sources")) == {
        "xmx0_p", "xmnat_n", "xmup_st_n1", "xmsup_pump_n", "xmupt_p", "xccd", "xload_n_x0"}
    assert quieted(offset.quiet_mismatch(NETLIST, "rest")) == {
        "xmx0_p", "xmnat_n", "xmup_st_n1", "xmsup_pump_n", "xmupt_p", "xmdn0", "xccd"}


def test_quiet_mismatch_keeps_one_part_of_the_pump_switches():
    print("offset split: the switch drive and the steering switches run apart")
    everything = {"xmx0_p", "xmnat_n", "xmup_st_n1", "xmsup_pump_n", "xmupt_p", "xmdn0", "xccd", "xload_n_x0"}
    assert quieted(offset.quiet_mismatch(NETLIST, "pump_drive")) == everything - {"xmupt_p"}
    assert quieted(offset.quiet_mismatch(NETLIST, "pump_steering")) == everything - {"xmsup_pump_n", "xccd"}


def test_quiet_mismatch_leaves_the_whole_run_alone():
    print("offset split: the whole run keeps the netlist as it is")
    assert offset.quiet_mismatch(NETLIST, offset.WHOLE) == NETLIST


@pytest.mark.parametrize("netlist, keep", [
    (NETLIST, "detector"),
    (".subckt nokit a\nxm1 a b a a sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends nokit\n", "mux"),
    ("xm1 a b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 mult=2\n", "mux"),
])
def test_quiet_mismatch_refuses_an_unknown_block_cell_or_a_multiplier(netlist, keep):
    print(f"offset split: refused for block {keep}")
    with pytest.raises(ValueError):
        offset.quiet_mismatch(netlist, keep)


def test_bench_quiets_its_own_loads():
    print("offset bench: the loads on x2 belong to the rest")
    env = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.8, "block": "mux"}
    waves = {name: [(0.0, 0.0)] for name in ("ref", "arm", "win_rst", "close", "hold", "loop_en")}
    loads = [line for line in bench.circuit(env, 2, waves).splitlines() if line.startswith("xload")]
    assert len(loads) == 2 and all(line.endswith(f"mult={offset.QUIET_MULT:g}") for line in loads)
    env["block"] = "rest"
    assert "mult=" not in bench.circuit(env, 2, waves)


# split table

def sampled(shifts, nominal=-10.0):
    """Nominal figures and each seed's, with offset_ps shifted from the nominal by shifts."""
    return ({"offset_ps": nominal, "replica_ps": -1.0},
            {seed: {"offset_ps": nominal + shift, "replica_ps": -1.0 + 0.1 * shift}
             for seed, shift in enumerate(shifts, start=1)})


def split_runs(seeds=20):
    """Parts with sigmas 1, 2 to 7 ps in random draws, and a whole that is their sum."""
    draws = np.random.default_rng(5).standard_normal((len(offset.BLOCKS), seeds))
    draws *= np.arange(1, len(offset.BLOCKS) + 1)[:, None]
    parts = {block: sampled(draws[index]) for index, block in enumerate(offset.BLOCKS)}
    return sampled(draws.sum(axis=0)), parts, draws


def test_split_table_gives_each_block_its_sigma_and_share():
    print("offset split: block sigmas, their root sum of squares and the residual")
    whole, parts, draws = split_runs()
    rows = {row["block"]: row for row in offset.split_table(whole, parts)}
    whole_sigma = np.std(draws.sum(axis=0), ddof=1)
    for index, block in enumerate(offset.BLOCKS):
        assert rows[block]["offset_sigma_ps"] == pytest.approx(np.std(draws[index], ddof=1))
        assert rows[block]["share_pct"] == pytest.approx(100 * np.var(draws[index], ddof=1) / whole_sigma ** 2)
    assert rows["whole"]["offset_sigma_ps"] == pytest.approx(whole_sigma)
    assert rows["sum of blocks"]["offset_sigma_ps"] == pytest.approx(np.sqrt(np.sum(np.var(draws, axis=1, ddof=1))))
    assert rows["residual"]["offset_sigma_ps"] == pytest.approx(0.0, abs=1e-9)
    assert rows["mux"]["offset_sigma_ps"] < rows["rest"]["offset_sigma_ps"]


def test_split_table_gives_a_part_its_share_of_its_block():
    print("offset split: a part of the pump switches against that block's variance")
    whole, parts, draws = split_runs()
    block = offset.BLOCKS.index("pump_switches")
    parts["pump_drive"] = sampled(draws[block] / 2)
    rows = {row["block"]: row for row in offset.split_table(whole, parts)}
    part = rows["pump_switches: pump_drive"]
    assert part["offset_sigma_ps"] == pytest.approx(rows["pump_switches"]["offset_sigma_ps"] / 2)
    assert part["share_pct"] == pytest.approx(25.0)
    assert rows["sum of blocks"]["share_pct"] == pytest.approx(100 * np.sum(np.var(draws, axis=1, ddof=1))
                                                             / np.var(draws.sum(axis=0), ddof=1))


def test_split_table_residual_shows_a_shift_no_block_holds():
    print("offset split: a shift outside every block shows in the residual with its sign")
    whole, parts, _ = split_runs()
    for figures in whole[1].values():
        figures["offset_ps"] += 3.0
    rows = {row["block"]: row for row in offset.split_table(whole, parts)}
    assert rows["residual"]["offset_mean_ps"] == pytest.approx(3.0)


def test_split_table_refuses_a_missing_block_or_too_few_samples():
    print("offset split: a block without a run, or a run without samples, fails")
    whole, parts, _ = split_runs()
    del parts["filter"]
    with pytest.raises(MeasurementError):
        offset.split_table(whole, parts)
    whole, parts, _ = split_runs(seeds=2)
    with pytest.raises(MeasurementError):
        offset.split_table(whole, parts)


def test_split_table_refuses_a_block_whose_nominal_run_moved():
    print("offset split: a quieted netlist that moves the nominal offset fails")
    whole, parts, _ = split_runs()
    parts["mux"][0]["offset_ps"] += 0.05
    with pytest.raises(MeasurementError):
        offset.split_table(whole, parts)


def test_sampled_figures_read_each_seed_and_skip_a_failed_one(tmp_path):
    print("offset split: figures from the command logs, a failed seed left out")
    base = tmp_path / "spec" / "offset"
    logs = {"tt": "offset_ps = -10.5\nreplica_ps = -1.5\n", "tt_sample_1": "offset_ps = -0.36\nreplica_ps = 0.78\n",
            "tt_sample_2": "offset bench failed: no run held the zero\n"}
    for name, text in logs.items():
        (base / name).mkdir(parents=True)
        (base / name / "command.log").write_text(text)
    nominal, seeds = offset.sampled_figures(tmp_path, "tt", 3)
    assert nominal["offset_ps"] == pytest.approx(-10.5)
    assert list(seeds) == [1] and seeds[1]["replica_ps"] == pytest.approx(0.78)
    with pytest.raises(MeasurementError):
        offset.sampled_figures(tmp_path, "ss", 3)


# step table

def test_step_table_moves_are_from_the_larger_step():
    print("offset steps: moves read against the step before, largest step first")
    rows = offset.step_table({5.0: {"offset_ps": 1.5, "replica_ps": -0.4, "cpu_s": 80.0},
                              20.0: {"offset_ps": 2.0, "replica_ps": -0.6, "cpu_s": 20.0},
                              10.0: {"offset_ps": 1.0, "replica_ps": -0.5, "cpu_s": 40.0}})
    assert [row["step_ps"] for row in rows] == [20.0, 10.0, 5.0]
    assert np.isnan(rows[0]["offset_move_ps"])
    assert rows[1]["offset_move_ps"] == pytest.approx(-1.0)
    assert rows[2]["offset_move_ps"] == pytest.approx(0.5)
    assert rows[2]["replica_move_ps"] == pytest.approx(0.1)


def test_step_table_refuses_a_run_without_figures():
    print("offset steps: a run that printed no offset fails")
    with pytest.raises(MeasurementError):
        offset.step_table({20.0: {"replica_ps": -0.6, "cpu_s": 20.0}})
