# hrcells measure on hr_maj3_x1 and its kit composition: the truth table, delays against hand sums of
# Liberty arcs, static current against the kit's leakage, energy against a second simulation, bad input

import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import bench_output
import liberty_tree as lt
from bench_output import assert_stopped as stopped

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LIB = REPO / "views" / "lib" / "hr_cells_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
CELL = "hr_maj3_x1"
PERIOD_NS = 1.6


def majority(a, b, c):
    return (a and b) or (a and c) or (b and c)


def measure(hrcells, folder, *extra):
    return hrcells("--pdk-root", PDK_ROOT, "measure", "--cell", CELL, "--corner", CORNER, "--period", PERIOD_NS,
                   "--jobs", 2, "--dir", folder, *extra)


@pytest.fixture(scope="module")
def composed(hrcells, tmp_path_factory):
    """hr_maj3_x1's composition, its kit cells extracted by signoff, and the record of each bench."""
    top = tmp_path_factory.mktemp("measure")
    result = hrcells("--pdk-root", PDK_ROOT, "compose", "--cell", CELL, "--from", OUR_LIB, "--dir", top / "compose")
    assert result.returncode == 0, result.stderr
    cells = (top / "compose" / "cells.txt").read_text().split()
    extract = subprocess.run(["signoff", "extract", "signoff/hrcells.toml", *cells, "--to", str(top / "kit"),
                              "--out", str(top / "extract")], cwd=REPO, capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    result = measure(hrcells, top / "composition", "--composition", top / "compose" / "composition.json",
                     "--kit-netlists", top / "kit")
    assert result.returncode == 0, result.stderr
    netlist = REPO / "build" / "extracted" / f"{CELL}.spice"
    lef = REPO / "build" / "lef" / f"{CELL}.lef"
    assert netlist.is_file() and lef.is_file(), "run make extract lef first"
    result = measure(hrcells, top / "cell")
    assert result.returncode == 0, result.stderr
    return {
        "top": top,
        "composition": json.loads((top / "compose" / "composition.json").read_text()),
        "composition_record": json.loads((top / "composition" / "measure.json").read_text()),
        "cell_record": json.loads((top / "cell" / "measure.json").read_text()),
    }


def word_of(state, inputs):
    values = dict(item.split("=") for item in state.split())
    return {name: values[name] == "1" for name in inputs}


def test_the_composition_reads_majority_in_every_word(composed):
    record = composed["composition_record"]
    assert record["subject"] == "composition" and record["instances"] == len(composed["composition"]["instances"])
    states = record["static"]["states"]
    assert len(states) == 8
    for entry in states:
        word = word_of(entry["state"], ["A", "B", "C"])
        assert (entry["output_v"] > record["vdd"] / 2) == majority(word["A"], word["B"], word["C"]), entry
        assert entry["expected"] == int(majority(word["A"], word["B"], word["C"]))


# the composition's logic, from its record, with the kit's Liberty functions

def kit_function(text):
    """A kit Liberty function as a Python expression over pin names."""
    text = text.replace("*", " and ").replace("+", " or ").replace("!", " not ")
    return re.sub(r"([A-Za-z_][A-Za-z0-9_]*)'", r"(not \1)", text)


def evaluate(composition, word):
    nets = dict(word)
    library = lt.library(KIT_LIB)
    for instance in composition["instances"]:
        pins = {pin: nets[net] for pin, net in instance["pins"] if pin != instance["output"]}
        function = library.only("cell", instance["cell"]).only("pin", instance["output"]).attrs["function"]
        nets[dict(instance["pins"])[instance["output"]]] = eval(kit_function(function), {}, dict(pins))
    return nets


def when_holds(when, pins):
    return eval(kit_function(when.replace("&", "*").replace("|", "+")), {}, dict(pins))


def timing_group(library, cell, output, related, pins):
    """The timing group of the arc whose when holds for the other pins, else the one without when."""
    groups = [group for group in library.only("cell", cell).only("pin", output).children("timing")
              if group.attrs.get("related_pin") == related]
    conditional = [group for group in groups if "when" in group.attrs and when_holds(group.attrs["when"], pins)]
    plain = [group for group in groups if "when" not in group.attrs]
    chosen = conditional or plain
    assert len(chosen) == 1, f"{cell} {related}: {len(chosen)} timing groups"
    return chosen[0]


def stage_load_pf(composition, net, library, end_load_pf):
    load = end_load_pf if net == composition["output"] else 0.0
    for instance in composition["instances"]:
        for pin, connected in instance["pins"]:
            if connected == net and pin != instance["output"]:
                load += float(library.only("cell", instance["cell"]).only("pin", pin).attrs["capacitance"])
    return load


def sensitised_path(composition, word, pin):
    """The instances an edge on pin passes through, when it passes through exactly one chain."""
    before = evaluate(composition, {**word, pin: False})
    after = evaluate(composition, {**word, pin: True})
    path, net = [], pin
    while net != composition["output"]:
        moved = [instance for instance in composition["instances"]
                 if any(connected == net and p != instance["output"] for p, connected in instance["pins"])
                 and before[dict(instance["pins"])[instance["output"]]] != after[dict(instance["pins"])[instance["output"]]]]
        if len(moved) != 1:
            return None, before, after
        path.append(moved[0])
        net = dict(moved[0]["pins"])[moved[0]["output"]]
    return path, before, after


def test_a_composition_delay_against_the_kit_liberty_summed_along_its_path(composed):
    composition, record = composed["composition"], composed["composition_record"]
    library = lt.library(KIT_LIB)
    end_load_pf = record["load_ff"] * 1e-3
    chosen = None
    for arc in record["delay"]["arcs"]:
        if arc["input_edge"] != "rise":
            continue
        word = word_of(arc["state"], [name for name in ["A", "B", "C"] if name != arc["pin"]])
        path, before, after = sensitised_path(composition, word, arc["pin"])
        if path and len(path) >= 2:
            chosen = arc, path, before, after
            break
    assert chosen, "no rising arc of the composition runs through one chain of two or more kit cells"
    arc, path, before, after = chosen

    total, slew, net = 0.0, 0.1, arc["pin"]
    for instance in path:
        pins = dict(instance["pins"])
        related = next(p for p, connected in instance["pins"] if connected == net and p != instance["output"])
        side = {p: after[connected] for p, connected in instance["pins"] if p not in (related, instance["output"])}
        out_net = pins[instance["output"]]
        rising = after[out_net]
        group = timing_group(library, instance["cell"], instance["output"], related, side)
        load = stage_load_pf(composition, out_net, library, end_load_pf)
        edge = "rise" if rising else "fall"
        total += lt.lookup(library, group, f"cell_{edge}", input_net_transition=slew, total_output_net_capacitance=load)
        slew = lt.lookup(library, group, f"{edge}_transition", input_net_transition=slew,
                         total_output_net_capacitance=load)
        net = out_net
    measured_ns = arc["delay_ps"] * 1e-3
    assert measured_ns == pytest.approx(total, rel=0.15), (arc, [i["cell"] for i in path], total)


def test_our_delay_against_our_liberty_at_the_same_point(composed):
    record = composed["cell_record"]
    library = lt.library(OUR_LIB)
    arc = next(a for a in record["delay"]["arcs"] if a["pin"] == "A" and a["input_edge"] == "rise")
    group = lt.timing(library, CELL, "Y", "A")
    edge = arc["output_edge"]
    expected = lt.lookup(library, group, f"cell_{edge}", input_net_transition=0.1,
                         total_output_net_capacitance=record["load_ff"] * 1e-3)
    assert arc["delay_ps"] * 1e-3 == pytest.approx(expected, rel=0.05), arc


def test_static_current_of_one_word_against_the_kit_leakage_summed_by_cell(composed):
    composition, record = composed["composition"], composed["composition_record"]
    library = lt.library(KIT_LIB)
    assert library.attrs["leakage_power_unit"] == "1pW"
    entry = next(s for s in record["static"]["states"] if s["state"] == "A=1 B=0 C=1")
    nets = evaluate(composition, word_of(entry["state"], ["A", "B", "C"]))
    leakage_w = 0.0
    for instance in composition["instances"]:
        pins = {pin: nets[net] for pin, net in instance["pins"]}
        groups = [g for g in library.only("cell", instance["cell"]).children("leakage_power")
                  if "when" in g.attrs and when_holds(g.attrs["when"], pins)]
        assert len(groups) == 1, instance
        leakage_w += float(groups[0].attrs["value"]) * 1e-12
    expected_ua = leakage_w / record["vdd"] * 1e6
    assert expected_ua / 1.5 <= entry["current_ua"] <= expected_ua * 1.5, (entry, expected_ua)


def test_energy_per_transition_against_one_transient_per_word(composed):
    """A second simulation: each step of the Gray sequence as its own transient from the last word's
    operating point, its supply charge less its own settled current and the load's rise."""
    record = composed["cell_record"]
    vdd, hold = record["vdd"], record["energy"]["hold_ns"] * 1e-9
    ramp = 0.1e-9 / 0.6
    gray = [k ^ (k >> 1) for k in range(8)]
    header = (composed["top"] / "cell" / "header.spice").read_text()
    stdcell = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    netlist = REPO / "build" / "extracted" / f"{CELL}.spice"
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt"))
    folder = composed["top"] / "second"
    folder.mkdir()
    # the kit's PSP models load from the same .spiceinit as the bench's sessions
    (folder / ".spiceinit").write_text((composed["top"] / "cell" / "runs" / "levels" / ".spiceinit").read_text())
    total = 0.0
    for k in range(1, 9):
        old, new = gray[k - 1], gray[k % 8]
        sources = []
        for i, name in enumerate("ABC"):
            a, b = (old >> (2 - i)) & 1, (new >> (2 - i)) & 1
            sources.append(f"V{name} in_{name.lower()} 0 PWL(0 {a * vdd} 0.1n {a * vdd} {0.1e-9 + ramp} {b * vdd})")
        nets = {"A": "in_a", "B": "in_b", "C": "in_c", "Y": "out", "VDD": "vdd", "VSS": "0"}
        deck = "\n".join([f"* energy step {k}", header, f'.include "{netlist}"', f'.include "{stdcell}"',
                          f"Vdd vdd 0 {vdd}", f"Vddl vddl 0 {vdd}", *sources,
                          "Xcell " + " ".join(nets[p.upper()] for p in ports) + f" {CELL}",
                          *[f"Xload{j} load{j} out vddl 0 sg13g2_inv_1" for j in range(4)],
                          ".control", "set num_threads=1", f"tran 1p {0.1e-9 + hold} 0 10p",
                          f"meas tran q integ vdd#branch from=0.1n to={0.1e-9 + hold}",
                          f"meas tran i_end find vdd#branch at={0.1e-9 + hold - 20e-12}",
                          "meas tran v0 find v(out) at=0.05n", f"meas tran v1 find v(out) at={0.1e-9 + hold - 20e-12}",
                          'echo "$&q $&i_end $&v0 $&v1" > step.txt', ".endc", ".end", ""])
        (folder / "step.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                             env={**os.environ, "HOME": str(folder)})
        assert run.returncode == 0, run.stdout[-2000:]
        q, i_end, v0, v1 = map(float, (folder / "step.txt").read_text().split())
        energy = -q * vdd - (-i_end) * vdd * hold - max(0.0, v1 - v0) * record["load_ff"] * 1e-15 * vdd
        total += energy
    assert record["energy"]["per_transition_fj"] == pytest.approx(total / 8 * 1e15, rel=0.10)


def test_the_energy_per_operation_adds_the_mean_static_energy_of_one_period(composed):
    for record in (composed["cell_record"], composed["composition_record"]):
        energy = record["energy"]
        static = record["static"]["mean_ua"] * 1e-6 * record["vdd"] * energy["period_ns"] * 1e-9 * 1e15
        assert energy["per_operation_fj"] == pytest.approx(energy["per_transition_fj"] + static, rel=1e-9, abs=1e-9)
        worst = max(s["current_ua"] for s in record["static"]["states"])
        assert record["static"]["worst_ua"] == worst


def test_a_damaged_arc_row_stops_the_bench(hrcells, tmp_path, damaged_ngspice, composed):
    damaged_ngspice("arcs", "garble", "arcs.txt")
    result = measure(hrcells, tmp_path / "run")
    assert result.returncode != 0
    assert re.search(r"measure arcs of hr_maj3_x1.*arcs\.txt", result.stderr), result.stderr


# sessions whose delays or energies come back as 0: a full-swing cell is held to delays and an energy
# per transition above 0, a ratioed cell to a supply energy above 0 alone

@pytest.mark.parametrize("cell, sessions, files, cause", [
    ("hr_maj3_x1", "arcs energy", "arcs.txt energy.txt settled.txt",
     r"^hrcells: error: measure hr_maj3_x1 typ_1p20V_25C: the delay of A (rise|fall) to Y (rise|fall) in "
     r"B=[01] C=[01] is 0\.00 ps, not above 0\.00 ps$"),
    ("hr_maj3_x1", "energy", "energy.txt",
     r"^hrcells: error: measure hr_maj3_x1 typ_1p20V_25C: the supply delivers 0\.000 fJ over the sequence, "
     r"where a cell can only draw energy$"),
    ("hr_thr2of3_x1", "energy", "energy.txt",
     r"^hrcells: error: measure hr_thr2of3_x1 typ_1p20V_25C: the supply delivers 0\.000 fJ over the sequence, "
     r"where a cell can only draw energy$"),
], ids=["maj3_delays_and_energies", "maj3_energy", "thr2of3_energy"])
def test_a_session_of_zero_figures_is_refused_naming_the_figure(hrcells, tmp_path, damaged_ngspice, cell, sessions,
                                                               files, cause):
    damaged_ngspice(sessions, "zero", files)
    result = hrcells("--pdk-root", PDK_ROOT, "measure", "--cell", cell, "--corner", CORNER, "--period", PERIOD_NS,
                     "--jobs", 2, "--dir", tmp_path / "run")
    stopped(result, cause, tmp_path / "run" / "measure.json")


def test_a_cell_whose_output_pull_up_is_off_is_refused_before_any_arc(hrcells, tmp_path):
    netlist = bench_output.pull_up_off(tmp_path)
    result = measure(hrcells, tmp_path / "run", "--netlist", netlist)
    stopped(result, r"^hrcells: error: measure hr_maj3_x1 typ_1p20V_25C: the output is 0\.\d+ V, where the function "
                    r"gives 1 and full swing puts it at or above 1\.080 V, in A=0 B=1 C=1$", tmp_path / "run" / "measure.json")
    assert not (tmp_path / "run.partial" / "runs" / "arcs").exists()


def test_a_ratioed_cell_passes_50_percent_before_its_input_and_is_measured(hrcells, tmp_path):
    result = hrcells("--pdk-root", PDK_ROOT, "measure", "--cell", "hr_thr2of3_x1", "--corner", CORNER,
                     "--period", PERIOD_NS, "--jobs", 2, "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "measure.json").read_text())
    delays = [arc["delay_ps"] for arc in record["delay"]["arcs"]]
    assert min(delays) < 0, delays
    assert min(arc["band_ps"] for arc in record["delay"]["arcs"]) > 0
    assert record["energy"]["supply_fj"] > 0


def test_the_composition_records_name_the_composition_they_ran(hrcells, tmp_path, composed):
    composition = composed["top"] / "compose" / "composition.json"
    digest = hashlib.sha256(composition.read_bytes()).hexdigest()
    charge = composition_qcrit(hrcells, composed, tmp_path / "qcrit", "--node", "u2.net1", "--state", "101")
    for record in (composed["composition_record"], charge):
        assert record["composition"] == {"file": str(composition), "cells": composed["composition"]["cells"],
                                         "sha256": digest}, record["composition"]
    assert "composition" not in composed["cell_record"]


@pytest.mark.parametrize("extra, cause", [
    (["--composition", "nokit/composition.json"], r"nokit/composition\.json"),
    (["--period", "0"], r"period above 0 ns"),
    (["--transition", "-5"], r"--transition must be above 0 ps"),
    (["--hold", "0.2"], r"more than two input ramps"),
])
def test_bad_options_are_refused(hrcells, tmp_path, extra, cause):
    period = [] if "--period" in extra else ["--period", PERIOD_NS]
    result = hrcells("--pdk-root", PDK_ROOT, "measure", "--cell", CELL, "--corner", CORNER, *period,
                     "--dir", tmp_path / "run", *extra)
    assert result.returncode != 0
    assert re.search(cause, result.stderr), result.stderr


# --load-ff: the bench's pins and a capacitor for the rest of the load

PATH_TRANSITION_PS = 68.8
PATH_LOAD_FF = 22.6


def pin_load_ff(ratioed=False):
    """The load that the bench's own pins put on the output, by the kit's Liberty."""
    library = lt.library(KIT_LIB)
    load_pf = 4 * float(library.only("cell", "sg13g2_inv_1").only("pin", "A").attrs["capacitance"])
    if ratioed:
        load_pf += float(library.only("cell", "sg13g2_dfrbp_1").only("pin", "D").attrs["capacitance"])
    return load_pf * 1e3


@pytest.fixture(scope="module")
def on_path(hrcells, tmp_path_factory):
    """hr_maj3_x1 at the input transition of the path, with the bench's own load and with 22.6 fF."""
    top = tmp_path_factory.mktemp("on_path")
    runs = {"pins": [], "path": ["--load-ff", PATH_LOAD_FF]}
    records = {}
    for name, extra in runs.items():
        result = measure(hrcells, top / name, "--transition", PATH_TRANSITION_PS, *extra)
        assert result.returncode == 0, result.stderr
        records[name] = json.loads((top / name / "measure.json").read_text())
    return {"top": top, **records}


def decks(folder):
    return sorted((folder / "runs").glob("*/deck.sp"))


def test_the_load_is_the_option_with_a_capacitor_for_the_rest(on_path):
    record, pins = on_path["path"], pin_load_ff()
    assert record["load_ff"] == PATH_LOAD_FF
    assert record["load"] == f"four sg13g2_inv_1 inputs and a capacitor of {PATH_LOAD_FF - pins:.3g} fF"
    assert record["input_transition_ps"] == PATH_TRANSITION_PS
    assert record["command"] == (f"hrcells measure --cell {CELL} --corner {CORNER} --transition 68.8 --load-ff 22.6")
    assert len(decks(on_path["top"] / "path")) == 3
    for deck in decks(on_path["top"] / "path"):
        [line] = [line for line in deck.read_text().splitlines() if line.startswith("Cload ")]
        name, plus, minus, value = line.split()
        assert (plus, minus) == ("out", "0")
        assert float(value) == pytest.approx((PATH_LOAD_FF - pins) * 1e-15, rel=1e-9)

    # without --load-ff the bench has its pins alone
    plain = on_path["pins"]
    assert plain["load"] == "four sg13g2_inv_1 inputs"
    assert plain["load_ff"] == pytest.approx(pins, rel=1e-12)
    assert plain["command"] == f"hrcells measure --cell {CELL} --corner {CORNER} --transition 68.8"
    for deck in decks(on_path["top"] / "pins"):
        assert "Cload" not in deck.read_text()


def test_the_load_energy_is_the_total_load_charged_on_each_rise(on_path):
    record = on_path["path"]
    output = {}
    for entry in record["static"]["states"]:
        word = word_of(entry["state"], ["A", "B", "C"])
        output[word["A"] * 4 + word["B"] * 2 + word["C"]] = entry["output_v"]
    gray = [k ^ (k >> 1) for k in range(8)]
    rises = sum(max(0.0, output[gray[k % 8]] - output[gray[k - 1]]) for k in range(1, 9))
    expected_fj = PATH_LOAD_FF * record["vdd"] * rises
    assert rises > 0
    assert record["energy"]["load_fj"] == pytest.approx(expected_fj, rel=1e-3)


def b_fall_arcs(record):
    return {arc["state"]: arc for arc in record["delay"]["arcs"] if arc["pin"] == "B" and arc["input_edge"] == "fall"}


def test_the_b_fall_arc_slows_with_the_load_and_agrees_with_our_liberty(on_path):
    loaded, plain = b_fall_arcs(on_path["path"]), b_fall_arcs(on_path["pins"])
    assert loaded.keys() == plain.keys() and len(loaded) == 2
    for state in loaded:
        assert loaded[state]["delay_ps"] > plain[state]["delay_ps"], state

    library = lt.library(OUR_LIB)
    group = lt.timing(library, CELL, "Y", "B")
    worst = max(loaded.values(), key=lambda arc: arc["delay_ps"])
    expected = lt.lookup(library, group, f"cell_{worst['output_edge']}", input_net_transition=PATH_TRANSITION_PS * 1e-3,
                         total_output_net_capacitance=PATH_LOAD_FF * 1e-3)
    assert worst["delay_ps"] * 1e-3 == pytest.approx(expected, rel=0.15), (worst, expected)


@pytest.mark.parametrize("cell, ratioed, pins", [
    (CELL, False, "four sg13g2_inv_1 inputs"),
    ("hr_thr2of3_x1", True, "four sg13g2_inv_1 inputs and one sg13g2_dfrbp_1 D input"),
], ids=["full_swing", "ratioed"])
def test_a_load_just_below_the_pins_is_refused_naming_both(hrcells, tmp_path, cell, ratioed, pins):
    own = pin_load_ff(ratioed)
    below = round(own - 0.01, 4)
    result = hrcells("--pdk-root", PDK_ROOT, "measure", "--cell", cell, "--corner", CORNER, "--period", PERIOD_NS,
                     "--dir", tmp_path / "run", "--load-ff", below)
    stopped(result, rf"^hrcells: error: --load-ff {below:g} fF is below the {own:.3f} fF of the {pins} that the "
                    rf"bench already puts on the output$", tmp_path / "run" / "measure.json")


def test_a_load_just_above_the_pins_is_measured(hrcells, tmp_path):
    above = round(pin_load_ff() + 0.01, 4)
    result = measure(hrcells, tmp_path / "run", "--load-ff", above)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "run" / "measure.json").read_text())
    assert record["load_ff"] == above
    assert record["load"].startswith("four sg13g2_inv_1 inputs and a capacitor of ")
    assert record["command"].endswith(f" --load-ff {above:g}")


@pytest.mark.parametrize("value, cause", [
    ("pF", r"--load-ff"),
    ("0", r"--load-ff must be a finite number above 0 fF, not 0$"),
    ("-3", r"--load-ff must be a finite number above 0 fF, not -3$"),
    ("nan", r"--load-ff must be a finite number above 0 fF, not nan$"),
    ("inf", r"--load-ff must be a finite number above 0 fF, not inf$"),
], ids=["not_a_number", "zero", "negative", "nan", "inf"])
def test_a_load_that_is_not_a_number_above_0_is_refused(hrcells, tmp_path, value, cause):
    result = measure(hrcells, tmp_path / "run", "--load-ff", value)
    assert result.returncode != 0
    assert re.search(cause, result.stderr.strip()), result.stderr
    assert not (tmp_path / "run" / "measure.json").exists()


def test_a_missing_kit_netlist_is_named(hrcells, tmp_path, composed):
    empty = tmp_path / "kit"
    empty.mkdir()
    result = measure(hrcells, tmp_path / "run", "--composition", composed["top"] / "compose" / "composition.json",
                     "--kit-netlists", empty)
    assert result.returncode != 0
    assert re.search(r"kit cell sg13g2_\w+ has no extracted netlist", result.stderr), result.stderr


def test_an_unknown_kit_is_refused(hrcells, tmp_path):
    result = hrcells("--pdk-root", PDK_ROOT, "--kit", "nokit", "measure", "--cell", CELL, "--corner", CORNER,
                     "--period", PERIOD_NS, "--dir", tmp_path / "run")
    assert result.returncode != 0
    assert "nokit" in result.stderr


# critical charge of the composition: the logic pass and the search bounded by each node's least

def composition_qcrit(hrcells, composed, folder, *extra):
    result = hrcells("--pdk-root", PDK_ROOT, "qcrit", "--cell", CELL, "--corner", CORNER, "--jobs", 1, "--dir", folder,
                     "--composition", composed["top"] / "compose" / "composition.json",
                     "--kit-netlists", composed["top"] / "kit", *extra)
    assert result.returncode == 0, result.stderr
    return json.loads((folder / "qcrit.json").read_text())


def test_a_composition_node_is_struck_only_where_its_flip_reaches_the_output(hrcells, tmp_path, composed):
    composition = composed["composition"]
    record = composition_qcrit(hrcells, composed, tmp_path / "run", "--node", "u2.net1")
    [output_cell] = [i for i in composition["instances"] if dict(i["pins"])[i["output"]] == "Y"]
    assert output_cell["name"] == "u2"
    # every word reaches the output through the last cell, so one word per state of its pins
    pin_states = set()
    for word in range(8):
        nets = evaluate(composition, {name: bool(word >> (2 - i) & 1) for i, name in enumerate("ABC")})
        pin_states.add(tuple(nets[net] for pin, net in output_cell["pins"] if pin != output_cell["output"]))
    assert len(record["strikes"]) == len(pin_states)
    assert record["subject"] == "composition" and record["strikes_unpruned"] == 8


def test_the_bounded_least_of_a_node_equals_the_least_of_its_states_searched_alone(hrcells, tmp_path, composed):
    record = composition_qcrit(hrcells, composed, tmp_path / "bounded", "--node", "u2.net1")
    [least] = record["least"]
    outcomes = [s["criteria"][0]["outcome"] for s in record["strikes"]]
    assert "above the node's least" in outcomes, outcomes
    alone = []
    for strike in record["strikes"]:
        single = composition_qcrit(hrcells, composed, tmp_path / strike["state"], "--node", "u2.net1",
                                   "--state", strike["state"])
        half = single["strikes"][0]["criteria"][0]
        if half["outcome"] == "critical":
            alone.append((half["critical_fc"], strike["state"]))
    charge, state = min(alone)
    assert least["half"]["state"] == state
    assert least["half"]["critical_fc"] == pytest.approx(charge, rel=0.009)
    # a state that the bound stopped needs more than the least
    for strike in record["strikes"]:
        half = strike["criteria"][0]
        if half["outcome"] == "above the node's least":
            assert half["ceiling_fc"] >= least["half"]["critical_fc"]


def test_a_node_upset_at_the_floor_is_struck_no_more(hrcells, tmp_path, composed):
    # with the floor at 150 fC, state 101 of u2.net1 (about 138 fC) upsets at the floor
    record = composition_qcrit(hrcells, composed, tmp_path / "run", "--node", "u2.net1", "--floor", 150)
    [least] = record["least"]
    assert least["half"]["outcome"] == "upset at the floor", least
    later = [s["criteria"][0]["outcome"] for s in record["strikes"]]
    assert later[-1] == "not struck, the node is upset at the floor", later
    assert record["strikes_not_struck"] >= 1
