# hrcells refusing bad input

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
BAD_CELLS = REPO / "tests" / "cases" / "bad_input"
HRCELLS = REPO / "build" / "bin" / "hrcells"
KIT_RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
             / "drc" / "rule_decks" / "sg13g2_tech_default.json")


def outputs(subcommand, folder, cell="hr_maj3_x1"):
    if subcommand == "gds":
        return ["gds", "--cell", cell, "--out", folder / f"{cell}.gds", "--dump", folder / f"{cell}.json"]
    if subcommand == "lef":
        return ["lef", "--cell", cell, "--out", folder / f"{cell}.lef"]
    return ["rulecases", "--out", folder / "cases"]


def assert_refused(result, cause, folder):
    assert result.returncode > 0, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    left = [path.name for path in folder.rglob("*") if path.is_file()]
    assert left == [], f"left behind: {left}"


def run_in(folder, *args):
    """hrcells with the working folder moved, so that a stray output would land where the test looks."""
    return subprocess.run([str(HRCELLS), *map(str, args)], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    return folder


# rule table

@pytest.mark.parametrize("subcommand", ["gds", "lef", "rulecases"])
def test_missing_rule(hrcells, tmp_path, out, subcommand):
    table = json.loads(KIT_RULES.read_text())
    del table["drc_rules"]["M1_b"]
    rules = tmp_path / "sg13g2_tech_default.json"
    rules.write_text(json.dumps(table))

    result = hrcells("--rules", rules, *outputs(subcommand, out))
    assert_refused(result, r"\bM1_b\b", out)


def test_garbled_rule_table(hrcells, tmp_path, out):
    text = KIT_RULES.read_text()
    rules = tmp_path / "garbled_rules.json"
    rules.write_text(text[:len(text) // 2])

    result = hrcells("--rules", rules, *outputs("gds", out))
    assert_refused(result, "garbled_rules.json", out)


# cell descriptions and netlists

@pytest.mark.parametrize("subcommand", ["gds", "lef"])
@pytest.mark.parametrize("cell, cause", [
    ("hr_badmodel_x1", r"\bsg13_xx_nmos\b"),
    ("hr_nowidth_x1", r"\bMN1\b.*\bw="),
    ("hr_badport_x1", r"\bSEL\b"),
    ("hr_unitless_x1", r"hr_unitless_x1\.cdl:5: device MN1 has w = 600000 um, outside the 0\.15 to 10 um"),
])
def test_bad_cell_source(hrcells, out, subcommand, cell, cause):
    assert (BAD_CELLS / cell / f"{cell}.cdl").is_file() and (BAD_CELLS / cell / f"{cell}.toml").is_file()
    result = hrcells("--cells-dir", BAD_CELLS, *outputs(subcommand, out, cell))
    assert_refused(result, cause, out)


def test_missing_device_table(hrcells, tmp_path, out):
    result = hrcells("--devices", tmp_path / "no_tech.json", *outputs("gds", out))
    assert_refused(result, "no_tech.json", out)


def test_unknown_cell(hrcells, out):
    result = hrcells(*outputs("gds", out, "hr_nosuch_x1"))
    assert_refused(result, r"\bhr_nosuch_x1\b", out)


# paths

def test_missing_kit(hrcells, out):
    result = hrcells("--kit", "nokit", *outputs("gds", out))
    assert_refused(result, r"\bnokit\b", out)


def test_missing_template(hrcells, tmp_path, out):
    result = hrcells("--tech", tmp_path / "no_row.toml", *outputs("gds", out))
    assert_refused(result, "no_row.toml", out)


# the real cell

@pytest.mark.parametrize("subcommand", ["gds", "lef"])
def test_real_cell_builds(hrcells, out, subcommand):
    result = hrcells(*outputs(subcommand, out))
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in out.iterdir())
    expected = {"gds": ["hr_maj3_x1.gds", "hr_maj3_x1.json"], "lef": ["hr_maj3_x1.lef"]}[subcommand]
    assert written == expected
    assert all((out / name).stat().st_size > 0 for name in written)
    if subcommand == "lef":
        assert "MACRO hr_maj3_x1" in (out / "hr_maj3_x1.lef").read_text()


# outputs written whole or not at all

def test_empty_gds_output(tmp_path):
    result = run_in(tmp_path, "gds", "--cell", "hr_maj3_x1", "--out", "")
    assert_refused(result, r"gds --out is empty", tmp_path)


def test_failing_dump_leaves_old_gds(hrcells, out):
    (out / "hr_maj3_x1.gds").write_text("old")
    (out / "hr_maj3_x1.json").mkdir()
    result = hrcells(*outputs("gds", out))
    assert result.returncode == 1
    assert re.search(r"hr_maj3_x1\.json exists and is not a file", result.stderr), result.stderr
    assert (out / "hr_maj3_x1.gds").read_text() == "old"
    assert sorted(path.name for path in out.rglob("*")) == ["hr_maj3_x1.gds", "hr_maj3_x1.json"]


def test_lef_onto_a_folder(hrcells, out):
    (out / "hr_maj3_x1.lef").mkdir()
    result = hrcells(*outputs("lef", out))
    assert_refused(result, r"hr_maj3_x1\.lef exists and is not a file", out)


def test_rulecases_under_a_file(hrcells, out):
    (out / "cases").write_text("old")
    result = hrcells(*outputs("rulecases", out))
    assert result.returncode == 1
    assert re.search(r"cannot make the folder of .*cases/", result.stderr), result.stderr
    assert [path.name for path in out.iterdir()] == ["cases"]
    assert (out / "cases").read_text() == "old"


def test_char_record_onto_a_folder(hrcells, out):
    """char checks both outputs before it simulates, and leaves the old Liberty as it was."""
    (out / "lib.lib").write_text("old")
    (out / "lib.json").mkdir()
    result = hrcells("char", "--cell", "hr_maj3_x1", "--corner", "typ_1p20V_25C", "--out", out / "lib.lib",
                     "--run-dir", out / "runs")
    assert result.returncode == 1
    assert re.search(r"lib\.json exists and is not a file", result.stderr), result.stderr
    assert (out / "lib.lib").read_text() == "old"
    assert sorted(path.name for path in out.iterdir()) == ["lib.json", "lib.lib"]
