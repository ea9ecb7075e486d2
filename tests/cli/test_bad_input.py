# hrcells refusing bad input

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from ngspice_run import signoff_header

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
    ("hr_twodevices_x1", r"hr_twodevices_x1\.cdl:6: device MN1 is already defined at \S*hr_twodevices_x1\.cdl:5"),
    ("hr_unknownkey_x1", r"hr_unknownkey_x1\.toml:4: the cell has an unknown key funktion"),
    ("hr_portkey_x1", r"hr_portkey_x1\.toml:13: port B has an unknown key pull"),
    ("hr_badfunction_x1", r"hr_badfunction_x1\.toml: function '[^']*\(A&C \| B&C': missing '\)'"),
])
@pytest.mark.parametrize("old_output", [False, True], ids=["no_old_output", "old_output"])
def test_bad_cell_source(hrcells, out, subcommand, cell, cause, old_output):
    assert (BAD_CELLS / cell / f"{cell}.cdl").is_file() and (BAD_CELLS / cell / f"{cell}.toml").is_file()
    args = outputs(subcommand, out, cell)
    target = Path(args[args.index("--out") + 1])
    if not old_output:
        assert_refused(hrcells("--cells-dir", BAD_CELLS, *args), cause, out)
        return
    target.write_text(OLD_OUTPUT)
    result = hrcells("--cells-dir", BAD_CELLS, *args)
    assert result.returncode == 1, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stderr.startswith("hrcells: error: ") and re.search(cause, result.stderr), result.stderr
    assert target.read_text() == OLD_OUTPUT
    assert sorted(path.name for path in out.rglob("*")) == [target.name]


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


# Verilog and datasheets against the cell

VIEW_CELL = "hr_maj3_x1"
BUILT_LIB = REPO / "build" / "lib"
TYP_LIB = "hr_cells_typ_1p20V_25C"
SLOW_LIB = "hr_cells_slow_1p08V_125C"
OLD_VIEW = "an earlier view, which a refused run must keep\n"


@pytest.fixture
def libs(tmp_path):
    """Copies of the full-swing Liberty and char record of each corner, for one test to edit."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for library in (TYP_LIB, SLOW_LIB):
        for suffix in (".lib", ".json"):
            source = BUILT_LIB / f"{library}{suffix}"
            assert source.is_file(), f"{source} is missing; run make lib"
            shutil.copy(source, folder)
    return folder


@pytest.fixture(params=[False, True], ids=["no_old_output", "old_output"])
def view_out(request, tmp_path):
    folder = tmp_path / "views"
    folder.mkdir()
    target = folder / f"{VIEW_CELL}.view"
    if request.param:
        target.write_text(OLD_VIEW)
    return target


def edit_text(path, pattern, replacement):
    text = path.read_text()
    edited, count = re.subn(pattern, replacement, text, count=1)
    assert count == 1, f"{pattern!r} is not in {path}"
    path.write_text(edited)


def drop_timing(path, pin):
    """Deletes the timing group of one related pin, braces counted."""
    text = path.read_text()
    head = re.search(rf'\n *timing \(\) {{\n *related_pin : "{pin}";', text)
    assert head, f"no timing group of {pin} in {path}"
    depth = 0
    for at in range(text.index("{", head.start()), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            break
    path.write_text(text[:head.start()] + text[at + 1:])


def edit_record(path, **changes):
    """Sets keys of a char record; a value of None removes the key."""
    record = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del record[key]
        else:
            record[key] = value
    path.write_text(json.dumps(record))


def make_view(hrcells, subcommand, target, libraries, *extra):
    if subcommand == "verilog":
        return hrcells("verilog", "--cell", VIEW_CELL, "--lib", libraries[0], "--out", target, *extra)
    lib_options = [item for library in libraries for item in ("--lib", library)]
    return hrcells("datasheet", "--cell", VIEW_CELL, "--lef", REPO / "build" / "lef" / f"{VIEW_CELL}.lef",
                   "--picture", f"{VIEW_CELL}.png", "--out", target, *lib_options, *extra)


def both_corners(folder):
    return [folder / f"{TYP_LIB}.lib", folder / f"{SLOW_LIB}.lib"]


def assert_view_refused(result, cause, target):
    assert result.returncode == 1, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    left = sorted(path.name for path in target.parent.iterdir())
    if left == [target.name]:
        assert target.read_text() == OLD_VIEW, "the old output was changed"
    else:
        assert left == [], f"left behind: {left}"


def test_the_copies_make_views(hrcells, libs, view_out):
    for subcommand in ("verilog", "datasheet"):
        result = make_view(hrcells, subcommand, view_out, both_corners(libs))
        assert result.returncode == 0, result.stderr
        assert view_out.read_text() != OLD_VIEW
        assert sorted(path.name for path in view_out.parent.iterdir()) == [view_out.name]


@pytest.mark.parametrize("subcommand", ["verilog", "datasheet"])
def test_function_input_without_arc(hrcells, libs, view_out, subcommand):
    drop_timing(libs / f"{TYP_LIB}.lib", "C")
    result = make_view(hrcells, subcommand, view_out, both_corners(libs))
    assert_view_refused(result, rf"{TYP_LIB}\.lib:\d+: {VIEW_CELL} pin Y depends on C but has no timing group from it",
                        view_out)


@pytest.mark.parametrize("subcommand", ["verilog", "datasheet"])
@pytest.mark.parametrize("related, cause", [
    ("nokit", r"related_pin nokit of hr_maj3_x1 is no input of the cell"),
    ("Y", r"related_pin Y of hr_maj3_x1 is no input of the cell"),
    ("A", r"a second timing group of hr_maj3_x1 from A"),
])
def test_arc_from_no_input(hrcells, libs, view_out, subcommand, related, cause):
    edit_text(libs / f"{TYP_LIB}.lib", r'related_pin : "B";', f'related_pin : "{related}";')
    result = make_view(hrcells, subcommand, view_out, both_corners(libs))
    assert_view_refused(result, rf"{TYP_LIB}\.lib:\d+: {cause}", view_out)


@pytest.mark.parametrize("subcommand", ["verilog", "datasheet"])
@pytest.mark.parametrize("function, cause", [
    ("((A&B)|(A&C))|(B^C)", r'pin Y "\(\(A&B\)\|\(A&C\)\)\|\(B\^C\)" differs from the cell\'s "Y = A&B \| A&C \| B&C" '
                            r"at A=0 B=0 C=1"),
    ("A&B", r"pin Y reads A, B, the cell's reads A, B, C"),
    ("A&B | A&C | B&C | D&!D", r"pin Y reads A, B, C, D, the cell's reads A, B, C"),
    ("A*B + A*C + B*C", r"cannot read the function of hr_maj3_x1 pin Y"),
])
def test_changed_function(hrcells, libs, view_out, subcommand, function, cause):
    edit_text(libs / f"{TYP_LIB}.lib", r'function : "[^"]*";', f'function : "{function}";')
    result = make_view(hrcells, subcommand, view_out, both_corners(libs))
    assert_view_refused(result, rf"{TYP_LIB}\.lib:\d+: .*{cause}", view_out)


def test_function_in_other_form_is_accepted(hrcells, libs, view_out):
    edit_text(libs / f"{TYP_LIB}.lib", r'function : "[^"]*";', 'function : "B&C | C&A | !(!A | !B)";')
    result = make_view(hrcells, "verilog", view_out, both_corners(libs))
    assert result.returncode == 0, result.stderr
    assert "assign Y = (((A & B) | (A & C)) | (B & C));" in view_out.read_text()


@pytest.mark.parametrize("option, value, cause", [
    ("--transition", "0", r"--transition 0 ns is not above 0"),
    ("--transition", "-0.1", r"--transition -0\.1 ns is not above 0"),
    ("--load", "0", r"--load 0 pF is not above 0"),
    ("--load", "-0.1", r"--load -0\.1 pF is not above 0"),
    # just above 0 is still below the first index point, so it is refused as outside the table
    ("--transition", "1e-6", rf"{TYP_LIB}\.lib:\d+: input transition 1e-06 ns lies outside the table of "
                             r"hr_maj3_x1 A \(0\.0186 to 2\.5074 ns\)"),
    ("--load", "1e-6", rf"{TYP_LIB}\.lib:\d+: load 1e-06 pF lies outside the table of hr_maj3_x1 A "
                       r"\(0\.001 to 0\.3 pF\)"),
    ("--load", "0.31", r"load 0\.31 pF lies outside the table"),
])
def test_delay_point_not_above_zero_or_outside_the_table(hrcells, libs, view_out, option, value, cause):
    result = make_view(hrcells, "verilog", view_out, both_corners(libs), option, value)
    assert_view_refused(result, cause, view_out)


def test_delay_point_at_the_first_index_points(hrcells, libs, view_out):
    result = make_view(hrcells, "verilog", view_out, both_corners(libs), "--transition", "0.0186", "--load", "0.001")
    assert result.returncode == 0, result.stderr
    assert "Specify delays at 0.0186 ns input transition and 0.001 pF load." in view_out.read_text()


def test_slow_record_beside_typical_liberty(hrcells, libs, view_out):
    shutil.copy(libs / f"{SLOW_LIB}.json", libs / f"{TYP_LIB}.json")
    result = make_view(hrcells, "datasheet", view_out, both_corners(libs))
    record = re.escape(str(libs / f"{TYP_LIB}.json"))
    assert_view_refused(result, rf"char record {record} names library {SLOW_LIB}, the Liberty beside it is {TYP_LIB}",
                        view_out)


def test_slow_record_renamed_for_the_typical_liberty(hrcells, libs, view_out):
    shutil.copy(libs / f"{SLOW_LIB}.json", libs / f"{TYP_LIB}.json")
    edit_record(libs / f"{TYP_LIB}.json", library=TYP_LIB)
    result = make_view(hrcells, "datasheet", view_out, both_corners(libs))
    assert_view_refused(result, rf"{TYP_LIB}\.lib:3: library {TYP_LIB} is at 1\.2 V and 25 C, the corner "
                                rf"slow_1p08V_125C of its record .*{TYP_LIB}\.json is at 1\.08 V and 125 C", view_out)


@pytest.mark.parametrize("changes, cause", [
    ({"corner": "typ_1p32V_25C"}, r": unknown corner typ_1p32V_25C \(the specification has typ_1p20V_25C, "
                                  r"slow_1p08V_125C\)"),
    ({"temperature": None}, r" has no number temperature"),
    ({"temperature": "25"}, r" has no number temperature"),
    ({"temperature": 27}, r" gives vdd 1\.2 V and temperature 27 C, corner typ_1p20V_25C is at 1\.2 V and 25 C"),
    ({"vdd": 1.08}, r" gives vdd 1\.08 V and temperature 25 C, corner typ_1p20V_25C is at 1\.2 V and 25 C"),
    ({"vdd": None}, r" has no number vdd"),
    ({"library": None}, r" has no text library"),
    ({"corner": None}, r" has no text corner"),
])
def test_record_that_contradicts_its_liberty(hrcells, libs, view_out, changes, cause):
    edit_record(libs / f"{TYP_LIB}.json", **changes)
    result = make_view(hrcells, "datasheet", view_out, both_corners(libs))
    record = re.escape(str(libs / f"{TYP_LIB}.json"))
    assert_view_refused(result, rf"char record {record}{cause}", view_out)


def test_liberty_at_another_voltage(hrcells, libs, view_out):
    edit_text(libs / f"{TYP_LIB}.lib", r"nom_voltage : 1\.2;", "nom_voltage : 1.3;")
    result = make_view(hrcells, "datasheet", view_out, both_corners(libs))
    assert_view_refused(result, rf"{TYP_LIB}\.lib:3: library {TYP_LIB} is at 1\.3 V and 25 C", view_out)


def test_corner_given_twice(hrcells, libs, view_out):
    typical = libs / f"{TYP_LIB}.lib"
    result = make_view(hrcells, "datasheet", view_out, [typical, libs / f"{SLOW_LIB}.lib", typical])
    path = re.escape(str(typical))
    assert_view_refused(result, rf"corner typ_1p20V_25C is given twice, by {path} and {path}", view_out)


def test_missing_corner(hrcells, libs, view_out):
    result = make_view(hrcells, "datasheet", view_out, [libs / f"{TYP_LIB}.lib"])
    assert_view_refused(result, r"no --lib gives corner slow_1p08V_125C of signoff/hrcells\.limits\.toml", view_out)


def test_missing_record(hrcells, libs, view_out):
    (libs / f"{SLOW_LIB}.json").unlink()
    result = make_view(hrcells, "datasheet", view_out, both_corners(libs))
    assert_view_refused(result, rf"no char record .*{SLOW_LIB}\.json beside", view_out)


def test_garbled_record(hrcells, libs, view_out):
    record = libs / f"{SLOW_LIB}.json"
    record.write_text(record.read_text()[:100])
    result = make_view(hrcells, "datasheet", view_out, both_corners(libs))
    assert_view_refused(result, rf"char record .*{SLOW_LIB}\.json is not valid JSON", view_out)


def test_real_verilog_is_the_committed_one(hrcells, tmp_path):
    cells = {"hr_maj3_x1": "hr_cells", "hr_thr2of3_x1": "hr_cells_ratioed", "hr_chk1of4_x1": "hr_cells_ratioed",
             "hr_chk2of4_x1": "hr_cells_ratioed"}
    for cell, library in cells.items():
        target = tmp_path / f"{cell}.v"
        result = hrcells("verilog", "--cell", cell, "--lib", f"build/lib/{library}_typ_1p20V_25C.lib", "--out", target)
        assert result.returncode == 0, result.stderr
        assert target.read_bytes() == (REPO / "views" / "verilog" / f"{cell}.v").read_bytes(), cell


# extracted netlists, ngspice failures, repeated devices, description keys and functions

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


def test_device_table_option_reaches_the_netlist_check(hrcells, typ_header, tmp_path):
    result = hrcells("--devices", tmp_path / "no_tech.json", "window", "--cell", VOTER, "--header", typ_header,
                     "--netlist", EXTRACTED / f"{VOTER}.spice", "--dir", tmp_path / "run", "--vdd", "1.2")
    assert result.returncode == 1
    assert result.stderr.startswith("hrcells: error: ") and "no_tech.json" in result.stderr, result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "run").exists()


# the fault study's document

@pytest.mark.parametrize("content, cause", [
    (None, r"no faults\.json in .*run"),
    ("{\"cell\": ", r"faults\.json is not valid JSON"),
    ("{\"cell\": \"hr_chk1of4_x1\"}", r"faults\.json has no corner"),
])
def test_faults_doc_refuses_a_bad_record(hrcells, tmp_path, content, cause):
    run = tmp_path / "run"
    run.mkdir()
    if content is not None:
        (run / "faults.json").write_text(content)
    out = tmp_path / "doc"
    out.mkdir()
    (out / "faults.md").write_text("old")
    result = hrcells("faults-doc", "--run", run, "--out", out / "faults.md")
    assert result.returncode == 1
    assert result.stderr.startswith("hrcells: error: ") and re.search(cause, result.stderr), result.stderr
    assert (out / "faults.md").read_text() == "old"
    assert [path.name for path in out.iterdir()] == ["faults.md"]
