# hrcells qcrit on the extracted cells: the pulse's charge, critical charges against plain transients, damaged runs and bad input

import json
import os
import re
from pathlib import Path

import pytest

from bench_output import assert_stopped as stopped
from bench_output import pull_up_off

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNER = "typ_1p20V_25C"


def qcrit(hrcells, cell, folder, *extra):
    netlist = REPO / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing (run make extract)"
    return hrcells("--pdk-root", PDK_ROOT, "qcrit", "--cell", cell, "--corner", CORNER, "--dir", folder,
                   "--jobs", 2, *extra)


def single(hrcells, cell, folder, node, state, charge_fc):
    """The figures of one plain transient at charge_fc."""
    result = qcrit(hrcells, cell, folder, "--node", node, "--state", state, "--charge", repr(charge_fc))
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert {"extreme_v", "delivered_fc", "upset_50"} <= figures.keys(), result.stdout
    assert not (folder / "qcrit.json").exists(), "a single strike writes no record"
    return {key: float(value) for key, value in figures.items()}


def searched(hrcells, cell, folder, node, state):
    """The record of one strike's search, with the line hrcells printed for its node."""
    result = qcrit(hrcells, cell, folder, "--node", node, "--state", state)
    assert result.returncode == 0, result.stderr
    record = json.loads((folder / "qcrit.json").read_text())
    assert record["generator"] == "hrcells qcrit"
    assert record["cell"] == cell and record["corner"] == CORNER
    [strike] = record["strikes"]
    assert (strike["node"], strike["state"]) == (node, state)
    assert re.search(rf"^node {node}  50% [0-9.]+ fC in {state}", result.stdout, re.M), result.stdout
    assert re.search(r"^sessions = [23]$", result.stdout, re.M), result.stdout
    return strike


def criterion(strike, name):
    [found] = [c for c in strike["criteria"] if c["name"] == name]
    return found


# the pulse that ngspice integrates against the charge it was set to, with its sense

@pytest.mark.parametrize("node, state, sign", [("Y", "000", 1), ("yb", "100", -1)], ids=["pulled_up", "pulled_down"])
def test_the_pulse_delivers_its_charge_within_one_percent(hrcells, tmp_path, node, state, sign):
    figures = single(hrcells, "hr_maj3_x1", tmp_path, node, state, 50.0)
    assert figures["delivered_fc"] * sign > 0, figures
    assert abs(abs(figures["delivered_fc"]) - 50.0) <= 0.5, figures


# one critical charge against plain transients at 0.9 and 1.1 times it

@pytest.fixture(scope="module")
def maj3_yb(hrcells, tmp_path_factory):
    return searched(hrcells, "hr_maj3_x1", tmp_path_factory.mktemp("qcrit_maj3"), "yb", "100")


@pytest.fixture(scope="module")
def chk1of4_q(hrcells, tmp_path_factory):
    return searched(hrcells, "hr_chk1of4_x1", tmp_path_factory.mktemp("qcrit_chk1of4"), "Q", "w1_clk0")


def test_maj3_yb_is_not_upset_at_0p9_and_upset_at_1p1_of_its_critical_charge(hrcells, tmp_path, maj3_yb):
    half = criterion(maj3_yb, "50%")
    assert half["outcome"] == "critical", half
    assert maj3_yb["polarity"] == "down" and maj3_yb["output_level_v"] < 0.6, maj3_yb
    low = single(hrcells, "hr_maj3_x1", tmp_path / "low", "yb", "100", 0.9 * half["critical_fc"])
    high = single(hrcells, "hr_maj3_x1", tmp_path / "high", "yb", "100", 1.1 * half["critical_fc"])
    assert low["upset_50"] == 0 and low["extreme_v"] < 0.6, low
    assert high["upset_50"] == 1 and high["extreme_v"] > 0.6, high


def test_chk1of4_far_band_charge_against_plain_transients(hrcells, tmp_path, chk1of4_q):
    half, far = criterion(chk1of4_q, "50%"), criterion(chk1of4_q, "far band")
    assert half["outcome"] == far["outcome"] == "critical", chk1of4_q
    # Q is high with one input on and CLK low, so the far edge is VIL, below 50%
    assert chk1of4_q["polarity"] == "down" and far["edge_v"] < half["edge_v"] == 0.6, chk1of4_q
    assert far["critical_fc"] > half["critical_fc"]
    low = single(hrcells, "hr_chk1of4_x1", tmp_path / "low", "Q", "w1_clk0", 0.9 * far["critical_fc"])
    high = single(hrcells, "hr_chk1of4_x1", tmp_path / "high", "Q", "w1_clk0", 1.1 * far["critical_fc"])
    assert low["upset_band"] == 0 and low["extreme_v"] > far["edge_v"], low
    assert high["upset_band"] == 1 and high["extreme_v"] < far["edge_v"], high


def test_the_record_holds_the_bracket_of_each_critical_charge(maj3_yb, chk1of4_q):
    for strike in (maj3_yb, chk1of4_q):
        for found in strike["criteria"]:
            if found["outcome"] != "critical":
                continue
            edge, high = found["edge_v"], strike["output_level_v"] > 0.6
            upset = [p["charge_fc"] for p in found["points"] if (p["extreme_v"] < edge if high else p["extreme_v"] > edge)]
            safe = [p["charge_fc"] for p in found["points"] if p["charge_fc"] not in upset]
            assert min(upset) == pytest.approx(found["critical_fc"], rel=1e-5), found
            assert max(safe) < found["critical_fc"] < 1.01 * max(safe), found


# damaged runs and bad input

def assert_stopped(result, cause, folder):
    stopped(result, cause, folder / "qcrit.json")


# The stand-in damages the fourth row of strikes.txt, the third run of the first search: its last
# field, the verdict, when garbled.
@pytest.mark.parametrize("damage, cause", [
    ("garble", r"^hrcells: error: qcrit hr_maj3_x1 typ_1p20V_25C, node yb in state A=1 B=0 C=0 \(100\), "
               r"pulled down, 50%: \S+/strikes/strikes\.txt:4: cannot read '0 0 3 \S+ \S+ 0\.8a12'"),
    ("drop", r"^hrcells: error: qcrit hr_maj3_x1 typ_1p20V_25C, node yb in state A=1 B=0 C=0 \(100\), "
             r"pulled down, 50%: \S+/strikes/strikes\.txt:4: '0 0 4 \S+ \S+ [01]' is not run 3 of criterion 0"),
])
def test_damaged_rows_stop_naming_the_cell_node_and_state(hrcells, tmp_path, damaged_ngspice, damage, cause):
    damaged_ngspice("strikes", damage, "strikes.txt")
    result = qcrit(hrcells, "hr_maj3_x1", tmp_path / "run", "--node", "yb", "--state", "100")
    assert_stopped(result, cause, tmp_path / "run")


def test_a_missing_netlist_stops_naming_the_cell(hrcells, tmp_path):
    result = qcrit(hrcells, "hr_maj3_x1", tmp_path / "run", "--netlist", tmp_path / "none.spice")
    assert_stopped(result, r"cell hr_maj3_x1: netlist \S+none\.spice does not exist", tmp_path / "run")


@pytest.mark.parametrize("extra, cause", [
    (["--charge", "10"], r"--charge needs the --node and --state"),
    (["--node", "yb", "--state", "100", "--charge", "0"], r"--charge must be above 0 fC"),
    (["--node", "yb", "--state", "100", "--charge", "-5"], r"--charge must be above 0 fC"),
    (["--steps", "-1"], r"--steps must lie from 0 to 30, not -1"),
    (["--steps", "31"], r"--steps must lie from 0 to 30, not 31"),
    (["--steps", "0"], r"--steps 0 cannot bring a critical charge between 0\.1 fC and 1000 fC within the stated "
                       r"0\.9% resolution; it takes 10 steps or more"),
    (["--steps", "9"], r"--steps 9 cannot bring a critical charge between 0\.1 fC and 1000 fC within the stated "
                       r"0\.9% resolution; it takes 10 steps or more"),
    (["--floor", "0"], r"the charge floor must lie above 0 and below the ceiling"),
    (["--floor", "10", "--ceiling", "10"], r"the charge floor must lie above 0 and below the ceiling"),
    (["--node", "nokit"], r"cell hr_maj3_x1 has no diffusion node nokit"),
    (["--node", "A"], r"cell hr_maj3_x1 has no diffusion node A"),
    (["--state", "1000"], r"cell hr_maj3_x1 has no state 1000; its states are 000 001"),
], ids=["charge_alone", "charge_zero", "charge_negative", "steps_low", "steps_high", "steps_zero",
        "steps_one_below_the_resolution", "floor_zero", "floor_at_ceiling", "unknown_node", "input_node",
        "unknown_state"])
def test_bad_options_are_refused(hrcells, tmp_path, extra, cause):
    result = qcrit(hrcells, "hr_maj3_x1", tmp_path / "run", *extra)
    assert_stopped(result, cause, tmp_path / "run")


def test_an_unknown_corner_is_refused(hrcells, tmp_path):
    result = hrcells("--pdk-root", PDK_ROOT, "qcrit", "--cell", "hr_maj3_x1", "--corner", "nokit_1p20V_25C",
                     "--dir", tmp_path / "run")
    assert_stopped(result, r"nokit_1p20V_25C", tmp_path / "run")


# Ten steps from 0.1 fC to 1000 fC leave a bracket of 0.9035%, the stated 0.9% to its digit, and nine
# leave 1.8%.
def test_the_least_steps_that_reach_the_resolution_are_accepted(hrcells, tmp_path):
    result = qcrit(hrcells, "hr_maj3_x1", tmp_path, "--node", "yb", "--state", "100", "--steps", 10)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "qcrit.json").read_text())
    assert record["steps"] == 10
    [half] = record["strikes"][0]["criteria"]
    assert half["outcome"] == "critical", half
    safe = max(p["charge_fc"] for p in half["points"] if p["charge_fc"] < half["critical_fc"])
    assert half["critical_fc"] / safe - 1 == pytest.approx(10000 ** (1 / 1024) - 1, rel=1e-3)


# a circuit that does not compute the function, or not at the output's swing

def test_a_cell_whose_output_pull_up_is_off_is_refused_before_any_strike(hrcells, tmp_path):
    netlist = pull_up_off(tmp_path)
    result = qcrit(hrcells, "hr_maj3_x1", tmp_path / "run", "--netlist", netlist)
    assert_stopped(result, r"^hrcells: error: qcrit hr_maj3_x1 typ_1p20V_25C: output Y of hr_maj3_x1 is 0\.\d+ V, "
                           r"where the function gives 1 and full swing puts it at or above 1\.080 V, in state "
                           r"A=0 B=1 C=1 \(011\)$", tmp_path / "run")
    assert not (tmp_path / "run" / "runs" / "strikes").exists()


@pytest.mark.parametrize("cell, cause", [
    ("hr_maj3_x1", r"output Y of hr_maj3_x1 is 0\.000 V, where the function gives 1 and full swing puts it at or "
                   r"above 1\.080 V, in state A=0 B=1 C=1 \(011\)$"),
    ("hr_chk1of4_x1", r"output Q of hr_chk1of4_x1 is 0\.000 V, where the function gives 1 and the stated swing puts "
                      r"it at or above 0\.810 V, in state W=0 CLK=0 \(w0_clk0\)$"),
])
def test_a_levels_session_of_0_v_in_every_state_is_refused(hrcells, tmp_path, damaged_ngspice, cell, cause):
    damaged_ngspice("levels", "zero", "levels.txt")
    result = qcrit(hrcells, cell, tmp_path / "run")
    assert_stopped(result, rf"^hrcells: error: qcrit {cell} typ_1p20V_25C: {cause}", tmp_path / "run")


def test_a_load_inverter_with_other_ports_is_refused(hrcells, tmp_path):
    source = REPO / "build" / "extracted" / "hr_maj3_x1.spice"
    netlist = tmp_path / "hr_maj3_x1.spice"
    netlist.write_text(source.read_text() + ".subckt sg13g2_inv_1 A Y VDD VSS\n"
                       "MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends sg13g2_inv_1\n")
    result = qcrit(hrcells, "hr_maj3_x1", tmp_path / "run", "--netlist", netlist)
    assert_stopped(result, rf"^hrcells: error: subcircuit sg13g2_inv_1 in {re.escape(str(netlist))} has ports "
                           r"\(A Y VDD VSS\), where the bench connects \(Y A VDD VSS\) by position$", tmp_path / "run")
