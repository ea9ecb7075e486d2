# hrcells faults on the extracted hr_chk1of4_x1, checked against its own records, the window bench and damaged runs

import json
import os
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

import bench_output

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "hr_chk1of4_x1"
CORNER = "typ_1p20V_25C"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
FIXTURE = REPO / "tests" / "fixtures" / "paper_fault_classes.toml"
INTEGERS = ["escapes", "pmm_on_code_disjoint", "noncode_as_code", "code_not_safe", "detected",
            "undetected_code_disjoint", "escaped", "finger_escapes", "sessions", "transients"]
FIGURES = ["agreement_pct", *INTEGERS]
TABLE_ROW = re.compile(r"^\s*([01])((?:\s+[01])+)\s+([01])\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)$")


def faults(hrcells, folder, *extra, netlist=NETLIST):
    return hrcells("--pdk-root", PDK_ROOT, "faults", "--cell", CELL, "--netlist", netlist, "--dir", folder,
                   "--jobs", 2, *extra)


def reads(record):
    """word -> (CLK low read, CLK high read) of one record, in V."""
    return {read["word"]: (read["clk_low_v"], read["clk_high_v"]) for read in record["reads"]}


def paper_faults():
    """Fault name -> (class, pattern) from the fixture's single-output records, expanded for the cell."""
    threshold = bench_output.description(CELL)["threshold"]
    expected = {}
    for record in tomllib.loads(FIXTURE.read_text())["single"]:
        for fault in record["faults"]:
            named = fault.replace("{clock}", threshold["clock"]).replace("{output}", threshold["output"])
            expanded = [named.replace("{input}", name).replace("{i}", str(i))
                        for i, name in enumerate(threshold["inputs"], 1)] if "{i" in named else [named]
            for name in expanded:
                assert name not in expected, name
                expected[name] = (record["class"], record.get("pattern", ""))
    return expected


@pytest.fixture(scope="module")
def study(hrcells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("faults")
    result = faults(hrcells, folder, "--corner", CORNER)
    assert result.returncode == 0, result.stderr
    records = [json.loads(path.read_text()) for path in sorted((folder / "records").glob("*.json"))]
    by_fault = {record["fault"]: record for record in records}
    assert len(by_fault) == len(records), "two records name the same fault"
    return SimpleNamespace(folder=folder, result=result, summary=json.loads((folder / "faults.json").read_text()),
                           records=records, by_fault=by_fault)


@pytest.fixture(scope="module")
def window(hrcells, study, tmp_path_factory):
    """(CLK, word) -> DC level in V from hrcells window, on the harness's own header and supply."""
    result = hrcells("--pdk-root", PDK_ROOT, "window", "--cell", CELL, "--header", study.folder / "header.spice",
                     "--netlist", NETLIST, "--dir", tmp_path_factory.mktemp("window"), "--vdd", study.summary["vdd"])
    assert result.returncode == 0, result.stderr
    levels = {}
    for m in filter(None, map(TABLE_ROW.match, result.stderr.splitlines())):
        levels[(int(m[1]), "".join(m[2].split()))] = float(m[4])
    assert len(levels) == 2 * 16, result.stderr
    return SimpleNamespace(levels=levels, figures=bench_output.figures(
        result.stdout, ["margin_mv", "vol_v", "voh_v", "vil_v", "vih_v"]))


# second calculations

def test_x1_stuck_at_0_reads_1000_as_the_fault_free_0000(study):
    faulty = reads(study.by_fault["X1 stuck-at 0"])["1000"]
    clean = reads(study.by_fault["fault-free"])["0000"]
    assert faulty == pytest.approx(clean, abs=0.005), f"1000 with X1 stuck-at 0 {faulty}, fault-free 0000 {clean}"


def test_x1_stuck_at_0_reads_every_word_as_the_word_without_x1(study):
    faulty = reads(study.by_fault["X1 stuck-at 0"])
    clean = reads(study.by_fault["fault-free"])
    assert len(faulty) == len(clean) == 16
    for word, pair in faulty.items():
        assert pair == pytest.approx(clean["0" + word[1:]], abs=0.005), word


def test_fault_free_code_reads_match_window_levels(study, window):
    # We allow 2 mV. The window table prints 0.1 mV, and 0.9 ns after the last edge the transient
    # read sits well within a millivolt of the operating point, since the flop's D input draws no DC current.
    clean = reads(study.by_fault["fault-free"])
    code = [word for word in clean if word.count("1") == 1]
    assert len(code) == 4
    differences = {(word, clk): abs(clean[word][clk] - window.levels[(clk, word)]) for word in code for clk in (0, 1)}
    worst = max(differences, key=differences.get)
    assert differences[worst] <= 0.002, (
        f"word {worst[0]} CLK {worst[1]}: harness {clean[worst[0]][worst[1]]} V, window "
        f"{window.levels[(worst[1], worst[0])]} V, {1000 * differences[worst]:.2f} mV apart")


def test_band_matches_window_band(study, window):
    band = study.summary["band"]
    assert band["vil"] == pytest.approx(window.figures["vil_v"], abs=0.001)
    assert band["vih"] == pytest.approx(window.figures["vih_v"], abs=0.001)


def test_figures_agree_with_summary_and_records(study):
    found = bench_output.figures(study.result.stdout, FIGURES, integers=INTEGERS)
    summary = study.summary
    assert summary["faults"] == study.records
    for name, value in summary["figures"].items():
        assert found[name] == pytest.approx(value, abs=0.005), name

    agreement = summary["agreement"]
    assert agreement["total"] == 24
    assert found["agreement_pct"] == pytest.approx(100 * agreement["matched"] / agreement["total"], abs=0.005)
    expected = paper_faults()
    paper = [record for record in study.records if record["paper"]]
    assert sorted(record["fault"] for record in paper) == sorted(expected)

    def agrees(record):
        paper_class, paper_pattern = expected[record["fault"]]
        return record["class"] == paper_class and (paper_class != "detected" or record["pattern"] == paper_pattern)

    matched = sum(map(agrees, paper))
    assert agreement["matched"] == matched
    assert len(agreement["misses"]) == 24 - matched

    pmm_on = study.by_fault["pmm stuck-on"]["class"] == "undetected but code-disjoint"
    assert found["pmm_on_code_disjoint"] == (1 if pmm_on else 0)
    classes = [record["class"] for record in paper]
    assert found["detected"] == classes.count("detected")
    assert found["undetected_code_disjoint"] == classes.count("undetected but code-disjoint")
    assert found["escaped"] == found["escapes"] == classes.count("escape")
    fingers = [record for record in study.records if not record["paper"] and record["fault"] != "fault-free"]
    assert found["finger_escapes"] == sum(record["class"] == "escape" for record in fingers)
    clean = study.by_fault["fault-free"]
    assert found["noncode_as_code"] == clean["noncode_as_code"]
    assert found["code_not_safe"] == clean["code_not_safe"]
    assert found["sessions"] == found["transients"] == len(study.records)


# stops

def assert_stopped(result, cause, folder, before_runs=True):
    assert result.returncode == 1, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stdout == "", result.stdout
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    assert not (folder / "faults.json").exists()
    # a stop after the sessions leaves the records folder, but never a file in it
    assert not [path.name for path in (folder / "records").rglob("*") if path.is_file()]
    if before_runs:
        assert not (folder / "runs").exists(), "the check must come before any ngspice run"


def test_missing_netlist_stops(hrcells, tmp_path):
    netlist = tmp_path / "no_such_netlist.spice"
    result = faults(hrcells, tmp_path / "run", "--corner", CORNER, netlist=netlist)
    assert_stopped(result, rf"file {re.escape(str(netlist))} does not exist", tmp_path / "run")


def test_missing_fixture_stops(hrcells, tmp_path):
    fixture = tmp_path / "no_such_fixture.toml"
    result = faults(hrcells, tmp_path / "run", "--corner", CORNER, "--fixture", fixture)
    assert_stopped(result, rf"fixture {re.escape(str(fixture))} does not exist", tmp_path / "run")


def test_netlist_without_pm1_stops_naming_the_cell(hrcells, tmp_path):
    lines = NETLIST.read_text().splitlines(keepends=True)
    pm1 = re.compile(r"^X\S+ \S+ CLK \S+ VDD sg13_lv_pmos ")
    kept = [line for line in lines if not pm1.match(line)]
    assert len(lines) - len(kept) == 2, "hr_chk1of4_x1 has two pm1 fingers"
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text("".join(kept))
    result = faults(hrcells, tmp_path / "run", "--corner", CORNER, netlist=netlist)
    assert_stopped(result, rf"cell {CELL} in {re.escape(str(netlist))}: no pm1 \(PMOS with gate CLK between Q and VDD\)",
                   tmp_path / "run")


@pytest.mark.parametrize("option", ["--header", "--vdd"])
def test_corner_with_header_or_vdd_is_refused(hrcells, tmp_path, option):
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt\n.temp 25\n')
    value = header if option == "--header" else 1.2
    result = faults(hrcells, tmp_path / "run", "--corner", CORNER, option, value)
    assert_stopped(result, r"give --corner or --header and --vdd, not both", tmp_path / "run")


@pytest.mark.parametrize("damage, cause", [
    ("garble", r"^hrcells: error: fault pm1 stuck-open: \S+/20_pm1_stuck_open/reads\.txt:4: "
               r"cannot read '3 0\.8a12 0\.1' at word 0001"),
    ("drop", r"^hrcells: error: fault pm1 stuck-open: no measurement at word 0001 in "
             r"\S+/20_pm1_stuck_open/reads\.txt"),
])
def test_damaged_reads_stop_naming_the_fault(hrcells, tmp_path, damaged_ngspice, damage, cause):
    damaged_ngspice("pm1_stuck_open", damage)

    result = faults(hrcells, tmp_path / "run", "--corner", CORNER)
    assert_stopped(result, cause, tmp_path / "run", before_runs=False)
