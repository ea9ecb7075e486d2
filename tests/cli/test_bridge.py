# hrcells bridge on the extracted hr_chk1of4_x1: single resistances against the sweep's record, damaged runs and bad input

import json
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "hr_chk1of4_x1"
CORNER = "typ_1p20V_25C"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
RECORD = REPO / "tests" / "cases" / "bridge" / "bridge.json"
RESOLUTION = 10 ** (1 / 32)
SINGLE = re.compile(r"^bridge (\S+) to (\S+) at (\S+) Ohm with (sg13g2_inv_1 drivers|ideal sources): "
                    r"(detected|undetected but code-disjoint|escape)(?: \((\S+)\))?$")


def bridge(hrcells, folder, *extra, netlist=NETLIST):
    assert Path(netlist).is_file(), f"{netlist} is missing (run signoff extract or copy build/extracted)"
    return hrcells("--pdk-root", PDK_ROOT, "bridge", "--cell", CELL, "--corner", CORNER, "--netlist", netlist,
                   "--dir", folder, "--jobs", 2, *extra)


def single(hrcells, folder, pair, ohms, *extra):
    """(class, pattern) of one resistance, from the line hrcells prints."""
    result = bridge(hrcells, folder, "--pair", pair, "--ohms", repr(ohms), *extra)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    found = SINGLE.match(lines[0])
    assert found, f"unexpected line {lines[0]!r}"
    a, b = pair.split(",")
    assert (found[1], found[2]) == (a, b), lines[0]
    assert found[4] == ("ideal sources" if "--ideal-drivers" in extra else "sg13g2_inv_1 drivers"), lines[0]
    assert not (folder / "bridge.json").exists(), "a single resistance writes no record"
    return found[5], found[6] or ""


# R14 of the design review

def test_x1_to_vss_at_1_ohm_is_detected_with_inverter_drivers(hrcells, tmp_path):
    fault_class, pattern = single(hrcells, tmp_path, "X1,VSS", 1.0)
    assert fault_class == "detected"
    assert pattern in ("0,0", "1,1"), pattern


def test_x1_to_vss_at_1_ohm_is_not_detected_with_ideal_drivers(hrcells, tmp_path):
    fault_class, _ = single(hrcells, tmp_path, "X1,VSS", 1.0, "--ideal-drivers")
    assert fault_class != "detected"


# the threshold against single runs

@pytest.fixture(scope="module")
def q_to_vss(hrcells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bridge_q_vss")
    result = bridge(hrcells, folder, "--pair", "Q,VSS")
    assert result.returncode == 0, result.stderr
    record = json.loads((folder / "bridge.json").read_text())
    # the record also lists the supply short as left out, so we pick the swept pairs
    swept = [entry for entry in record["pairs"] if "left_out" not in entry]
    assert len(swept) == 1, record["pairs"]
    entry = swept[0]
    assert (entry["a"], entry["b"]) == ("Q", "VSS")
    assert entry["outcome"] == "threshold", entry["outcome"]
    points = entry["points"]
    assert [point["ohms"] for point in points] == sorted(point["ohms"] for point in points)
    at = [point for point in points if point["ohms"] == entry["threshold_ohms"]]
    assert len(at) == 1, f"threshold {entry['threshold_ohms']} Ohm is no simulated point"
    above = [point for point in points if point["ohms"] > entry["threshold_ohms"]]
    assert above, "no simulated point above the threshold"
    return SimpleNamespace(result=result, record=record, entry=entry, at=at[0], above=above[0])


def test_record_detects_at_the_threshold_and_not_above(q_to_vss):
    assert q_to_vss.at["class"] == "detected"
    assert q_to_vss.above["class"] != "detected"
    assert q_to_vss.entry["above"] == q_to_vss.above["class"]


def test_record_gives_every_change_of_class_as_a_bracket_at_the_resolution(q_to_vss):
    assert q_to_vss.record["resolution"] == {"steps": 5, "bracket_ratio": pytest.approx(RESOLUTION)}
    points = q_to_vss.entry["points"]
    changes = [(low, high) for low, high in zip(points, points[1:]) if low["class"] != high["class"]]
    assert changes, "no change of class along R"
    assert [(edge["below"], edge["above"], edge["low_ohms"], edge["high_ohms"]) for edge in q_to_vss.entry["edges"]] == \
        [(low["class"], high["class"], low["ohms"], high["ohms"]) for low, high in changes]
    for edge in q_to_vss.entry["edges"]:
        assert edge["high_ohms"] / edge["low_ohms"] <= RESOLUTION * (1 + 1e-9), edge
    first = q_to_vss.entry["edges"][0]
    assert (first["below"], first["low_ohms"]) == ("detected", q_to_vss.entry["threshold_ohms"])
    line = next(line for line in q_to_vss.result.stdout.splitlines() if line.startswith("bridge Q to VSS"))
    assert f"threshold [{first['low_ohms']:.4g}, {first['high_ohms']:.4g}] Ohm" in line, line


# A second simulation at review, with its own deck, found the detection edge of Q to VSS at
# typ_1p20V_25C near 3.57 kOhm and the escape range ending near 5.2 kOhm.
def test_the_escape_range_agrees_with_a_second_simulation(q_to_vss):
    edges = q_to_vss.entry["edges"]
    assert [(edge["below"], edge["above"]) for edge in edges] == [("detected", "escape"),
                                                                  ("escape", "undetected but code-disjoint")]
    for edge, second in zip(edges, (3570.0, 5200.0)):
        middle = (edge["low_ohms"] * edge["high_ohms"]) ** 0.5
        assert middle == pytest.approx(second, rel=0.05), edge


@pytest.mark.parametrize("where", ["at", "above"])
def test_single_run_matches_the_record(hrcells, tmp_path, q_to_vss, where):
    point = getattr(q_to_vss, where)
    fault_class, pattern = single(hrcells, tmp_path, "Q,VSS", point["ohms"])
    assert (fault_class, pattern) == (point["class"], point["pattern"]), f"{point['ohms']} Ohm"
    assert (fault_class == "detected") == (where == "at")


# stops

def assert_stopped(result, cause, folder, before_runs=True):
    assert result.returncode == 1, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stdout == "", result.stdout
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    assert not (folder / "bridge.json").exists()
    if before_runs:
        assert not (folder / "runs").exists(), "the check must come before any ngspice run"


# The stand-in damages word 3 (0001) of the first run in the grid session, which is 1 Ohm.
@pytest.mark.parametrize("damage, cause", [
    ("garble", r"^hrcells: error: bridge bench: \S+/step0_0/reads\.txt:4: "
               r"cannot read '3 0\.8a12 0\.1' at pair Q to VSS at 1 Ohm, word 0001"),
    ("drop", r"^hrcells: error: bridge bench: no measurement at pair Q to VSS at 1 Ohm, word 0001 in "
             r"\S+/step0_0/reads\.txt"),
])
def test_damaged_reads_stop_naming_the_pair_and_resistance(hrcells, tmp_path, damaged_ngspice, damage, cause):
    damaged_ngspice("step0_0", damage)

    result = bridge(hrcells, tmp_path / "run", "--pair", "Q,VSS")
    assert_stopped(result, cause, tmp_path / "run", before_runs=False)


@pytest.mark.parametrize("extra, cause", [
    (["--ohms", "100"], r"--ohms needs the --pair"),
    (["--pair", "Q,VSS", "--ohms", "0"], r"--ohms must be above 0"),
    (["--pair", "Q,VSS", "--ohms", "-10"], r"--ohms must be above 0"),
    (["--steps", "0"], r"--steps must lie from 5 to 20, not 0, because fewer than 5 leave the edges coarser than "
                       r"the resolution of 10\^\(1/32\) \(7\.5%\)"),
    (["--steps", "4"], r"--steps must lie from 5 to 20, not 4"),
    (["--steps", "-1"], r"--steps must lie from 5 to 20, not -1"),
    (["--steps", "21"], r"--steps must lie from 5 to 20, not 21"),
    (["--pair", "X1,X1"], rf"cell {CELL} has no bridge site between X1,X1"),
    (["--pair", "X1,nokit"], rf"cell {CELL} has no bridge site between X1,nokit"),
    (["--pair", "VDD,VSS"], r"VDD to VSS is left out: a short between the supplies"),
    (["--pair", "VSS,VDD"], r"VDD to VSS is left out: a short between the supplies"),
], ids=["ohms_without_pair", "ohms_0", "ohms_negative", "steps_0", "steps_4", "steps_-1", "steps_21", "pair_x1_x1", "pair_x1_nokit",
        "pair_vdd_vss", "pair_vss_vdd"])
def test_bad_input_is_refused(hrcells, tmp_path, extra, cause):
    result = bridge(hrcells, tmp_path / "run", *extra)
    assert_stopped(result, cause, tmp_path / "run")


def test_netlist_without_pm1_stops_naming_the_cell(hrcells, tmp_path):
    lines = NETLIST.read_text().splitlines(keepends=True)
    pm1 = re.compile(r"^X\S+ \S+ CLK \S+ VDD sg13_lv_pmos ")
    kept = [line for line in lines if not pm1.match(line)]
    assert len(lines) - len(kept) == 2, "hr_chk1of4_x1 has two pm1 fingers"
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text("".join(kept))
    result = bridge(hrcells, tmp_path / "run", netlist=netlist)
    assert_stopped(result, rf"cell {CELL} in {re.escape(str(netlist))}: no pm1 \(PMOS with gate CLK between Q and VDD\)",
                   tmp_path / "run")


# bridging-doc on copies of one record

def bridging_doc(hrcells, out, *runs):
    return hrcells("bridging-doc", *[arg for run in runs for arg in ("--run", run)], "--out", out)


def copy_run(folder, corner=CORNER):
    folder.mkdir(parents=True)
    record = json.loads(RECORD.read_text())
    record["corner"] = corner
    (folder / "bridge.json").write_text(json.dumps(record))
    return folder


def test_bridging_doc_states_the_resolution_and_brackets(hrcells, tmp_path):
    out = tmp_path / "bridging.md"
    result = bridging_doc(hrcells, out, copy_run(tmp_path / "typ"), copy_run(tmp_path / "slow", "slow_1p08V_125C"))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "at most 10^(1/32) times the lower one (7.5% above it)" in text
    assert "| Q to VSS | nm drain-source | 16 kOhm | 3.4 to 3.66 kOhm | escape | 3.4 to 3.66 kOhm | 4.87 to 5.23 kOhm |" \
        in text


@pytest.mark.parametrize("second, cause", [
    ("same", r"run folder (\S+) is given twice$"),
    ("dotted", r"run folder \S+/typ/\.\./typ is given twice \(also as \S+/typ\)$"),
    ("copy", r"runs \S+/typ and \S+/copy are both hr_chk1of4_x1 at typ_1p20V_25C, so the document would hold that "
             r"run twice$"),
])
def test_bridging_doc_refuses_a_run_given_twice(hrcells, tmp_path, second, cause):
    typ = copy_run(tmp_path / "typ")
    other = {"same": typ, "dotted": f"{typ}/../typ", "copy": None}[second]
    if other is None:
        other = tmp_path / "copy"
        shutil.copytree(typ, other)
    out = tmp_path / "bridging.md"
    result = bridging_doc(hrcells, out, typ, copy_run(tmp_path / "slow", "slow_1p08V_125C"), other)
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    assert result.stderr.startswith("hrcells: error: bridging-doc: "), result.stderr
    assert re.search(cause, result.stderr.strip()), result.stderr
    assert not out.exists()
