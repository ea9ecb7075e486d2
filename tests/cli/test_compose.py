# hrcells compose: the kit composition of each cell against its function, our own cells refused, bad input

import json
import os
import re
from pathlib import Path

import pytest

from bench_output import assert_stopped as stopped

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LIBERTY = REPO / "views" / "lib" / "hr_cells_typ_1p20V_25C.lib"
RATIOED_LIBERTY = REPO / "views" / "lib" / "hr_cells_ratioed_typ_1p20V_25C.lib"


def compose(hrcells, cell, folder, *extra, root=PDK_ROOT, source=None):
    source = source or (OUR_LIBERTY if cell == "hr_maj3_x1" else RATIOED_LIBERTY)
    return hrcells("--pdk-root", root, "compose", "--cell", cell, "--from", source, "--dir", folder, *extra)


def value(function, values):
    """A function in our syntax at 0/1 values; ! becomes ~, so bit 0 of the bitwise result is the answer."""
    return eval(function.replace("!", "~"), {"__builtins__": {}}, dict(values)) & 1


def composed_output(record, word):
    nets = dict(word)
    for instance in record["instances"]:
        pins = dict(instance["pins"])
        output, function = instance["function"].split(" = ")
        assert output == instance["output"], instance
        nets[pins[output]] = value(function, {pin: nets[net] for pin, net in pins.items() if pin != output})
    return nets[record["output"]]


def words(inputs):
    for number in range(2 ** len(inputs)):
        yield {name: (number >> (len(inputs) - 1 - k)) & 1 for k, name in enumerate(inputs)}


@pytest.fixture(scope="module")
def maj3(hrcells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("compose_maj3")
    result = compose(hrcells, "hr_maj3_x1", folder)
    assert result.returncode == 0, result.stderr
    return folder, result, json.loads((folder / "composition.json").read_text())


def test_the_maj3_composition_is_maj3_in_every_word(maj3):
    folder, result, record = maj3
    assert record["generator"] == "hrcells compose" and record["cell"] == "hr_maj3_x1"
    assert record["inputs"] == ["A", "B", "C"] and record["output"] == "Y"
    assert record["liberty"] == str(KIT_LIBERTY)
    for word in words(record["inputs"]):
        majority = int(word["A"] + word["B"] + word["C"] >= 2)
        assert composed_output(record, word) == majority, word


def test_the_maj3_record_names_its_nets_instances_and_areas(maj3):
    folder, result, record = maj3
    instances = record["instances"]
    assert [i["name"] for i in instances] == [f"u{k}" for k in range(len(instances))]
    nets = {net for i in instances for pin, net in i["pins"]}
    assert nets - {"A", "B", "C", "Y"} == {f"n{k}" for k in range(len(nets) - 4)}
    assert record["area_um2"] == pytest.approx(sum(i["area_um2"] for i in instances), abs=1e-6)
    assert record["cells"] == sorted({i["cell"] for i in instances})
    assert (folder / "cells.txt").read_text().split() == record["cells"]
    assert all(c.startswith("sg13g2_") for c in record["cells"])
    [chosen] = [s for s in record["scripts"] if s["name"] == record["chosen"]]
    assert chosen["area_um2"] == record["area_um2"] and chosen["instances"] == len(instances)
    assert min(s["area_um2"] for s in record["scripts"]) == record["area_um2"]
    assert [s["abc"] for s in record["scripts"]][:3] == [
        "", "+strash;dch;map,-a;topo",
        "+strash;balance;rewrite;refactor;balance;rewrite;rewrite,-z;balance;refactor,-z;rewrite,-z;balance;dch;map,-a"]
    assert {s["source"] for s in record["scripts"]} == {"function"}
    assert {s["synth"] for s in record["scripts"]} == {"synth -top hr_maj3_x1 -flatten",
                                                       "synth -top hr_maj3_x1 -flatten -noabc"}
    assert all("-T" not in s["abc"].split(",") for s in record["scripts"])
    assert all(s["seconds"] >= 0 for s in record["scripts"])
    mapped = (folder / "mapped.v").read_text()
    assert all(re.search(rf"^\s*{c} ", mapped, re.M) for c in record["cells"])
    assert result.stdout.startswith(f"compose hr_maj3_x1: {record['chosen']}, {len(instances)} kit cells, "
                                    f"{record['area_um2']:.2f} um2\n"), result.stdout


@pytest.mark.parametrize("cell, inputs, output", [
    ("hr_thr2of3_x1", ["A", "B", "C", "CLK"], "Y"),
    ("hr_chk1of4_x1", ["X1", "X2", "X3", "X4", "CLK"], "Q"),
    ("hr_chk2of4_x1", ["X1", "X2", "X3", "X4", "CLK"], "Q"),
])
def test_a_ratioed_cell_is_composed_with_clk_as_an_input(hrcells, tmp_path, cell, inputs, output):
    result = compose(hrcells, cell, tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "composition.json").read_text())
    assert record["inputs"] == inputs and record["output"] == output
    for word in words(inputs):
        assert composed_output(record, word) == value(record["function"], word), word
    assert {s["source"] for s in record["scripts"]} == {"function", "count"}
    assert record["area_um2"] == min(s["area_um2"] for s in record["scripts"])
    counted = (tmp_path / "yosys" / "default_count" / "function.v").read_text()
    assert re.search(r"^  wire \[\d:0\] count = \w+ \+ \w+ \+ \w+( \+ \w+)?;$", counted, re.M), counted


def test_the_chk1of4_composition_is_no_larger_than_the_review_found(hrcells, tmp_path):
    # 56.21 um2 is what a &deepsyn script bounded by time reached for this function
    result = compose(hrcells, "hr_chk1of4_x1", tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "composition.json").read_text())
    assert record["area_um2"] <= 56.21, record["chosen"]


# A stand-in Yosys maps hr_maj3_x1 to three kit cells (23.59 um2) in the runs whose script.ys
# holds the given text and to four (30.84 um2) in the others.
SMALL_MAJ3 = """module hr_maj3_x1(A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;
  wire _0_;
  wire _1_;
  sg13g2_nand2_1 _2_ (.A(A), .B(B), .Y(_0_));
  sg13g2_o21ai_1 _3_ (.A1(A), .A2(B), .B1(C), .Y(_1_));
  sg13g2_nand2_1 _4_ (.A(_0_), .B(_1_), .Y(Y));
endmodule
"""
LARGE_MAJ3 = """module hr_maj3_x1(A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;
  wire _0_;
  wire _1_;
  wire _2_;
  sg13g2_nand2_1 _3_ (.A(A), .B(B), .Y(_0_));
  sg13g2_nand2_1 _4_ (.A(A), .B(C), .Y(_1_));
  sg13g2_nand2_1 _5_ (.A(B), .B(C), .Y(_2_));
  sg13g2_nand3_1 _6_ (.A(_0_), .B(_1_), .C(_2_), .Y(Y));
endmodule
"""


def stand_in_yosys(folder, small_when):
    (folder / "small.v").write_text(SMALL_MAJ3)
    (folder / "large.v").write_text(LARGE_MAJ3)
    stand_in = folder / "yosys"
    stand_in.write_text(f"#!/bin/sh\nif grep -q -e '{small_when}' script.ys; then cp {folder}/small.v mapped.v; "
                        f"else cp {folder}/large.v mapped.v; fi\n")
    stand_in.chmod(0o755)
    return stand_in


@pytest.mark.parametrize("small_when, chosen", [
    ("-flatten$", "yosys default"),
    ("-noabc", "yosys default, synth -noabc"),
], ids=["least_first", "least_later"])
def test_the_script_of_least_area_is_chosen_in_either_order(hrcells, tmp_path, small_when, chosen):
    result = compose(hrcells, "hr_maj3_x1", tmp_path / "run", "--yosys", stand_in_yosys(tmp_path, small_when))
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "run" / "composition.json").read_text())
    areas = {s["name"]: s["area_um2"] for s in record["scripts"]}
    assert sorted({round(area, 4) for area in areas.values()}) == [23.5872, 30.8448]
    assert areas["yosys default"] != areas["dch map, synth -noabc"]
    assert record["chosen"] == chosen and record["area_um2"] == min(areas.values())
    assert [i["cell"] for i in record["instances"]] == ["sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1"]
    assert result.stdout.startswith(f"compose hr_maj3_x1: {chosen}, 3 kit cells, 23.59 um2\n"), result.stdout


# our own cells and bad input

def assert_stopped(result, cause, folder):
    stopped(result, cause, folder / "composition.json")


def group(text, head):
    start = text.index(head)
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[start:end + 1]
    raise AssertionError(f"{head} is not closed")


def test_a_mapping_onto_our_own_cell_is_refused(hrcells, tmp_path):
    # ABC maps only onto a library with an inverter, so hr_maj3_x1 goes into the kit's Liberty
    ours = OUR_LIBERTY.read_text()
    kit = KIT_LIBERTY.read_text()
    added = [group(ours, head) for head in
             ("lu_table_template (delay_template)", "power_lut_template (energy_template)", "cell (hr_maj3_x1)")]
    merged = tmp_path / "kit_and_maj3.lib"
    merged.write_text(kit[:kit.rindex("}")] + "\n".join(added) + "\n}\n")
    result = compose(hrcells, "hr_maj3_x1", tmp_path / "run", "--liberty", merged)
    assert_stopped(result, r"the mapping uses hr_maj3_x1, one of our own cells", tmp_path / "run")


def test_our_liberty_alone_stops_yosys_with_its_log(hrcells, tmp_path):
    result = compose(hrcells, "hr_maj3_x1", tmp_path / "run", "--liberty", OUR_LIBERTY)
    assert_stopped(result, r"yosys run yosys default of hr_maj3_x1 exited with code 1, see \S+yosys\.log; "
                           r"its log ends:\n(.*\n)*.*library is not available", tmp_path / "run")


def test_a_failing_yosys_stops_with_the_tail_of_its_log(hrcells, tmp_path):
    stand_in = tmp_path / "yosys"
    stand_in.write_text("#!/bin/sh\necho 'first line'\necho 'ERROR: stand-in failure'\nexit 3\n")
    stand_in.chmod(0o755)
    result = compose(hrcells, "hr_maj3_x1", tmp_path / "run", "--yosys", stand_in)
    assert_stopped(result, r"exited with code 3, see \S+/yosys/default/yosys\.log; its log ends:\n  first line\n"
                           r"  ERROR: stand-in failure", tmp_path / "run")


@pytest.mark.parametrize("extra, root, source, cause", [
    (["--liberty", "/nokit/none.lib"], PDK_ROOT, None, r"Liberty \(--liberty\) /nokit/none\.lib does not exist"),
    (["--lef", "/nokit/none.lef"], PDK_ROOT, None, r"LEF \(--lef\) /nokit/none\.lef does not exist"),
    ([], PDK_ROOT, "/nokit/none.lib", r"Liberty \(--from\) /nokit/none\.lib does not exist"),
    ([], PDK_ROOT / "nokit", None, r"Liberty \(--liberty\) \S+/nokit/ihp-sg13g2/\S+ does not exist"),
], ids=["liberty", "lef", "from", "pdk_root"])
def test_a_missing_input_is_named(hrcells, tmp_path, extra, root, source, cause):
    result = compose(hrcells, "hr_maj3_x1", tmp_path / "run", *extra, root=root, source=source)
    assert_stopped(result, cause, tmp_path / "run")


def test_a_kit_named_nokit_is_named(hrcells, tmp_path):
    result = hrcells("--pdk-root", PDK_ROOT, "--kit", "nokit", "compose", "--cell", "hr_maj3_x1", "--from", OUR_LIBERTY,
                     "--dir", tmp_path / "run")
    assert_stopped(result, r"Liberty \(--liberty\) \S+/nokit/libs\.ref/\S+ does not exist", tmp_path / "run")


def test_an_unknown_cell_is_named(hrcells, tmp_path):
    result = hrcells("--pdk-root", PDK_ROOT, "compose", "--cell", "hr_nosuch_x1", "--from", OUR_LIBERTY,
                     "--dir", tmp_path / "run")
    assert_stopped(result, r"unknown cell hr_nosuch_x1", tmp_path / "run")


def test_a_liberty_without_the_cell_is_refused(hrcells, tmp_path):
    result = compose(hrcells, "hr_thr2of3_x1", tmp_path / "run", source=OUR_LIBERTY)
    assert_stopped(result, r"no cell \(hr_thr2of3_x1\)", tmp_path / "run")
