# hrcells refusing bad input

import json
import os
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
BAD_CELLS = REPO / "tests" / "cases" / "bad_input"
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


# extracted netlists, ngspice failures, repeated devices, description keys and functions

from ngspice_run import signoff_header  # noqa: E402

EXTRACTED = REPO / "build" / "extracted"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
VOTER = "hr_thr2of3_x1"
OLD_OUTPUT = "old output, to be kept\n"


def extracted_copy(folder, cell, old, new):
    """build/extracted/CELL.spice with one edit."""
    text = (EXTRACTED / f"{cell}.spice").read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {cell}.spice"
    netlist = folder / f"{cell}.spice"
    netlist.write_text(text.replace(old, new))
    return netlist


def line_of(netlist, element):
    lines = netlist.read_text().splitlines()
    return next(number for number, line in enumerate(lines, 1) if line.startswith(element + " "))


@pytest.fixture(scope="module")
def typ_header(tmp_path_factory):
    return signoff_header(tmp_path_factory.mktemp("bad_input_header"), "mos_tt", 25, 1.2)


def window(hrcells, header, netlist, runs, cell=VOTER):
    return hrcells("--pdk-root", PDK_ROOT, "window", "--cell", cell, "--header", header, "--netlist", netlist,
                   "--dir", runs, "--vdd", 1.2)


def assert_bench_refused(result, cause, runs):
    assert result.returncode == 1, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stdout == "", result.stdout
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    assert not runs.exists(), "the check must come before any ngspice run"


# the voter's first NMOS, X1 Y A VSS VSS sg13_lv_nmos ... w=0.82u l=0.13u
VOTER_X1 = "as=0.4018p ps=2.62u w=0.82u l=0.13u"


@pytest.mark.parametrize("old, new, element, cause", [
    (VOTER_X1, "as=0.4018p ps=2.62u w=0.82u l=0.1#3u", "X1", r"element X1 has l=0\.1#3u, which is not a number"),
    (VOTER_X1, "as=0.4018p ps=2.62u w=0.149u l=0.13u", "X1",
     r"device X1 has w = 0\.149 um, outside the 0\.15 to 10 um that the kit allows for sg13_lv_nmos"),
    (VOTER_X1, "as=0.4018p ps=2.62u w=10.001u l=0.13u", "X1",
     r"device X1 has w = 10\.001 um, outside the 0\.15 to 10 um"),
    ("Cw0 A B 6.119e-17", "Cw0 A B 6.119e-1#7", "Cw0", r"element Cw0 has value 6\.119e-1#7"),
    ("Cw5 A Y 2.847e-17\n", "Cw5 A Y 2.847e-17\nRw0 A Y 1k5\n", "Rw0", r"element Rw0 has value 1k5"),
])
def test_extracted_value_refused_by_window(hrcells, typ_header, tmp_path, old, new, element, cause):
    netlist = extracted_copy(tmp_path, VOTER, old, new)
    runs = tmp_path / "runs"
    result = window(hrcells, typ_header, netlist, runs)
    assert_bench_refused(result, rf"{re.escape(str(netlist))}:{line_of(netlist, element)}: {cause}", runs)


def test_extracted_value_refused_by_pathsim(hrcells, typ_header, tmp_path):
    netlist = extracted_copy(tmp_path, VOTER, VOTER_X1, "as=0.4018p ps=2.62u w=0.82u l=0.1#3u")
    runs = tmp_path / "runs"
    result = hrcells("--pdk-root", PDK_ROOT, "pathsim", "--cell", VOTER, "--header", typ_header, "--netlist", netlist,
                     "--dir", runs, "--vdd", 1.08, "--corner", "slow_1p08V_125C")
    assert_bench_refused(result, rf"{re.escape(str(netlist))}:{line_of(netlist, 'X1')}: element X1 has l=0\.1#3u",
                          runs)


@pytest.mark.parametrize("width", ["0.15u", "10u"])
def test_extracted_width_at_the_kit_limit_runs(hrcells, typ_header, tmp_path, width):
    netlist = extracted_copy(tmp_path, VOTER, VOTER_X1, f"as=0.4018p ps=2.62u w={width} l=0.13u")
    result = window(hrcells, typ_header, netlist, tmp_path / "runs")
    assert result.returncode == 0, result.stderr
    assert re.match(r"margin_mv = -?\d+\.\d{3}\n", result.stdout), result.stdout


@pytest.mark.parametrize("cell", ["hr_thr2of3_x1", "hr_chk1of4_x1", "hr_chk2of4_x1"])
def test_real_extracted_ratioed_cell_passes_window(hrcells, typ_header, tmp_path, cell):
    result = window(hrcells, typ_header, EXTRACTED / f"{cell}.spice", tmp_path / "runs", cell)
    assert result.returncode == 0, result.stderr
    assert re.match(r"margin_mv = \d+\.\d{3}\n", result.stdout), result.stdout


def char_run(hrcells, netlist, out, runs, *extra):
    return hrcells("--pdk-root", PDK_ROOT, "char", "--cell", "hr_maj3_x1", "--corner", "typ_1p20V_25C", "--out", out,
                   "--netlist", netlist, "--lef", "views/lef/{cell}.lef", "--run-dir", runs, "--jobs", 2, *extra)


def test_real_extracted_majority_passes_char(hrcells, tmp_path):
    result = char_run(hrcells, EXTRACTED / "hr_maj3_x1.spice", tmp_path / "out.lib", tmp_path / "runs", "--pin", "A")
    assert result.returncode == 0, result.stderr


def test_extracted_value_refused_by_char(hrcells, tmp_path):
    netlist = extracted_copy(tmp_path, "hr_maj3_x1", "ps=0.98u w=0.6u l=0.13u pre_layout=0\nX3 ",
                             "ps=0.98u w=0.6u l=0.1#3u pre_layout=0\nX3 ")
    out = tmp_path / "out" / "hr_cells_typ.lib"
    out.parent.mkdir()
    out.write_text(OLD_OUTPUT)
    result = char_run(hrcells, netlist, out, tmp_path / "runs")
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert f"{netlist}:{line_of(netlist, 'X2')}: element X2 has l=0.1#3u" in result.stderr, result.stderr
    assert out.read_text() == OLD_OUTPUT
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]
    assert not list((tmp_path / "runs").rglob("deck.sp")), "no ngspice session may start"


def test_unknown_model_names_exit_code_and_first_error(hrcells, typ_header, tmp_path):
    netlist = extracted_copy(tmp_path, VOTER, "X1 Y A VSS VSS sg13_lv_nmos", "X1 Y A VSS VSS sg13_xx_nmos")
    runs = tmp_path / "runs"
    result = window(hrcells, typ_header, netlist, runs)
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    assert result.stderr.startswith("hrcells: error: ngspice run window exited with code 1 "), result.stderr
    assert re.search(r"\(Error: unknown subckt: xcell\.x1 [^)]*sg13_xx_nmos", result.stderr), result.stderr
    assert f"see {runs / 'window' / 'ngspice.log'}" in result.stderr, result.stderr
    assert "status 256" not in result.stderr


@pytest.mark.parametrize("subcommand", ["gds", "lef"])
@pytest.mark.parametrize("cell, cause", [
    ("hr_twodevices_x1", r"hr_twodevices_x1\.cdl:6: device MN1 is already defined at \S*hr_twodevices_x1\.cdl:5"),
    ("hr_unknownkey_x1", r"hr_unknownkey_x1\.toml:4: the cell has an unknown key funktion"),
    ("hr_portkey_x1", r"hr_portkey_x1\.toml:13: port B has an unknown key pull"),
    ("hr_badfunction_x1", r"hr_badfunction_x1\.toml: function '[^']*\(A&C \| B&C': missing '\)'"),
])
def test_bad_source_keeps_old_output(hrcells, out, subcommand, cell, cause):
    assert (BAD_CELLS / cell / f"{cell}.cdl").is_file() and (BAD_CELLS / cell / f"{cell}.toml").is_file()
    args = outputs(subcommand, out, cell)
    target = Path(args[args.index("--out") + 1])
    target.write_text(OLD_OUTPUT)
    result = hrcells("--cells-dir", BAD_CELLS, *args)
    assert result.returncode == 1, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    assert target.read_text() == OLD_OUTPUT
    assert sorted(path.name for path in out.rglob("*")) == [target.name]
