# block/sta.tcl on the routed hr_block, checked against our Liberty and the 50%-to-band record

import csv
import functools
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

import liberty_tree
from liberty_tree import bilinear, lower

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "block"
BLOCK = REPO / "build" / "block"
LIB = REPO / "build" / "lib"
PROCS = REPO / "block" / "sta_procs.tcl"
SLOW = "slow_1p08V_125C"
TYP = "typ_1p20V_25C"
CHECKERS = ["hr_chk1of4_x1", "hr_chk2of4_x1"]
RATIOED = ["hr_thr2of3_x1", *CHECKERS]
FIGURES = ["samplers", "period_ns", "td_ns", "ts_ns", "margin_ns", "hold_slack_ns"]
FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+(?:\.\d+)?)$")
NUMBERS = ["slew_ns", "load_pf", "arc_ns", "slack_50_ns", "band_ns", "slack_ns", "td_ns", "ts_ns"]


def run_sta(paths, **settings):
    """sta.tcl from the repository root with only the given BLOCK_ and SIGNOFF_ variables set."""
    env = {name: value for name, value in os.environ.items() if not name.startswith(("BLOCK_", "SIGNOFF_"))}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["BLOCK_PATHS"] = str(paths)
    env.update({name: str(value) for name, value in settings.items()})
    return subprocess.run(["openroad", "-no_init", "-exit", "block/sta.tcl"], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = {m[1]: float(m[2]) for m in map(FIGURE_LINE.match, result.stdout.splitlines()) if m}
    assert sorted(found) == sorted(FIGURES), result.stdout
    return found


def read_paths(path):
    with open(path, newline="") as channel:
        rows = list(csv.DictReader(channel))
    for row in rows:
        row.update({name: float(row[name]) for name in NUMBERS})
    return rows


@functools.cache
def cell_types():
    """Instance name in dut to its hr_ cell, from the block netlist."""
    text = (REPO / "block" / "hr_block.v").read_text()
    return dict((name, cell) for cell, name in re.findall(r"^\s*(hr_\w+)\s+(\w+)\s*\(", text, re.M))


def cell_of(row):
    return cell_types()[row["cell"].split(".")[-1]]


# shared runs

@pytest.fixture(scope="module")
def sta_at(tmp_path_factory):
    """sta.tcl's figures and path rows at a corner, run once per corner for the module."""
    runs = {}

    def run(corner):
        if corner not in runs:
            paths = tmp_path_factory.mktemp("block_sta") / f"paths_{corner}.csv"
            runs[corner] = figures(run_sta(paths, SIGNOFF_CORNER=corner)), read_paths(paths)
        return runs[corner]
    return run


@pytest.fixture(scope="module")
def slow(sta_at):
    return sta_at(SLOW)


def arc_lookup(row, edge):
    library = liberty_tree.library(LIB / f"hr_cells_ratioed_{SLOW}.lib")
    cell = cell_of(row)
    arc = liberty_tree.timing(library, cell, liberty_tree.output_pin(library, cell), row["pin"])
    return liberty_tree.lookup(library, arc, f"cell_{edge}", input_net_transition=row["slew_ns"],
                               total_output_net_capacitance=row["load_pf"])


def close_to_table(measured, expected):
    return abs(measured - expected) <= max(0.03 * abs(expected), 0.002)


@pytest.fixture(scope="module")
def checker_row(slow):
    """The least-slack checker row from an X input whose rise and fall tables differ enough to tell."""
    rows = [row for row in slow[1] if cell_of(row) in CHECKERS and row["pin"].startswith("X")]
    assert rows, "no checker X rows in the CSV"
    for row in sorted(rows, key=lambda row: row["slack_ns"]):
        other = {"rise": "fall", "fall": "rise"}[row["edge"]]
        if not close_to_table(row["arc_ns"], arc_lookup(row, other)):
            return row
    pytest.fail("rise and fall of every checker X arc agree within the tolerance")


@pytest.fixture(scope="module")
def short_period(tmp_path_factory, checker_row):
    """A run whose period covers the checker arc and setup but not the launching flop's clock to Q."""
    folder = tmp_path_factory.mktemp("block_sta_r7")
    period = 2 * (checker_row["arc_ns"] + checker_row["ts_ns"]) + 0.1
    result = run_sta(folder / f"paths_{SLOW}.csv", SIGNOFF_CORNER=SLOW, BLOCK_PERIOD_NS=f"{period:.4f}")
    return period, result, folder


# checker arc against the Liberty table

def test_checker_arc_is_our_table(checker_row):
    row = checker_row
    other = {"rise": "fall", "fall": "rise"}[row["edge"]]
    expected = arc_lookup(row, row["edge"])

    assert close_to_table(row["arc_ns"], expected), \
        f"{row['sampler']} {row['pin']} {row['edge']}: {row['arc_ns']} ns, table {expected:.5f} ns"
    assert not close_to_table(row["arc_ns"], arc_lookup(row, other))


# 50%-to-band and the margin

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_band_from_record(slow, edge):
    record = json.loads((LIB / f"hr_cells_ratioed_{SLOW}.json").read_text())
    row = min((row for row in slow[1] if cell_of(row) in RATIOED and row["edge"] == edge),
              key=lambda row: row["slack_ns"])
    arcs = [arc for cell in record["cells"] if cell["cell"] == cell_of(row)
            for arc in cell["arcs"] if arc["related_pin"] == row["pin"]]
    assert len(arcs) == 1, f"record arcs of {cell_of(row)} from {row['pin']}: {len(arcs)}"
    table = arcs[0]["rise_50_to_vih_ns" if edge == "rise" else "fall_50_to_vil_ns"]

    expected = bilinear(record["index_1_ns"], record["index_2_pf"], table, row["slew_ns"], row["load_pf"])
    assert row["band_ns"] > 0
    assert row["band_ns"] == pytest.approx(expected, abs=1e-4)


def test_majority_has_no_band(slow):
    rows = [row for row in slow[1] if cell_of(row) == "hr_maj3_x1"]
    assert rows
    assert all(row["band_ns"] == 0 for row in rows)


def test_margin_is_twice_least_slack(slow):
    found, rows = slow
    for row in rows:
        assert row["slack_ns"] == pytest.approx(row["slack_50_ns"] - row["band_ns"], abs=2e-5), row
    worst = min(rows, key=lambda row: row["slack_ns"])

    assert found["margin_ns"] == pytest.approx(2 * worst["slack_ns"], abs=2e-4)
    assert found["td_ns"] == pytest.approx(worst["td_ns"], abs=1e-4)
    assert found["ts_ns"] == pytest.approx(worst["ts_ns"], abs=1e-4)


# R7: the launching flop's clock to Q counts

def test_period_without_clock_to_q_fails(short_period):
    period, result, _ = short_period
    found = figures(result)

    assert found["period_ns"] == pytest.approx(period, abs=1e-4)
    assert found["margin_ns"] < 0


def test_period_override_leaves_only_paths(short_period):
    _, result, folder = short_period
    assert result.returncode == 0

    assert sorted(path.name for path in folder.iterdir()) == [f"paths_{SLOW}.csv"]


# hold slack against a hand sum of Liberty arcs (R7)

HOLD_TOLERANCE_NS = 0.003
OPPOSITE = {"rise": "fall", "fall": "rise"}


def libraries(corner):
    kit = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / f"sg13g2_stdcell_{corner}.lib")
    return [liberty_tree.library(path)
            for path in (kit, LIB / f"hr_cells_{corner}.lib", LIB / f"hr_cells_ratioed_{corner}.lib")]


def library_of(libs, cell):
    found = [library for library in libs if library.children("cell", cell)]
    assert len(found) == 1, f"{cell} is in {len(found)} of the libraries"
    return found[0]


def pin_name(point):
    return point["pin"].split("/")[-1]


def hand_arrivals(libs, points, last_edge, swap=()):
    """Arrival in ns at each point of a report_checks path. Each cell arc is looked up in its Liberty
    at the input pin's slew and the output's load, and each wire is taken as OpenSTA timed it. Edges
    run back from last_edge by each arc's sense; the arcs of the cells in swap take the other edge."""
    edges = [last_edge] * len(points)
    arcs = {}
    for k in range(len(points) - 1, 0, -1):
        before, after = points[k - 1], points[k]
        edges[k - 1] = edges[k]
        if not before.get("instance") or before["instance"] != after["instance"]:
            continue
        library = library_of(libs, after["cell"])
        arc = liberty_tree.timing(library, after["cell"], pin_name(after), pin_name(before),
                                  ("combinational", "rising_edge"))
        sense = arc.attrs.get("timing_sense")
        if arc.attrs.get("timing_type") == "rising_edge":
            edges[k - 1] = "rise"
        elif sense == "negative_unate":
            edges[k - 1] = OPPOSITE[edges[k]]
        elif sense != "positive_unate":
            raise ValueError(f"{after['cell']} {pin_name(before)} to {pin_name(after)} is {sense}")
        arcs[k] = library, arc

    times = [points[0]["arrival"] * 1e9]
    for k in range(1, len(points)):
        if k in arcs:
            library, arc = arcs[k]
            edge = OPPOSITE[edges[k]] if points[k]["cell"] in swap else edges[k]
            step = liberty_tree.lookup(library, arc, f"cell_{edge}",
                                       input_net_transition=points[k - 1]["slew"] * 1e9,
                                       total_output_net_capacitance=points[k]["capacitance"] * 1e12)
        else:
            step = (points[k]["arrival"] - points[k - 1]["arrival"]) * 1e9
        times.append(times[-1] + step)
    return times, edges


def hand_hold_slack(libs, check, d_edge, period, swap=()):
    """(slack in ns, whether the reconvergence credit was summed) of one report_checks hold check.
    Where launch and capture pass their last common pin on different edges, no credit is summed, which
    can only lower the slack."""
    clock_path = check["source_clock_path"]
    source = clock_path + check["source_path"]
    if source[len(clock_path)]["pin"] == clock_path[-1]["pin"]:
        del source[len(clock_path)]  # a path from the clock port lists it in both
    target = check["target_clock_path"]
    arrival, source_edges = hand_arrivals(libs, source, d_edge, swap)
    capture, target_edges = hand_arrivals(libs, target, "rise")

    # hold compares with the first launch at or after the capture edge
    shift = 0.0
    while arrival[0] + shift < capture[0] - 1e-6:
        shift += period
    common = 0
    while common < min(len(source), len(target)) and source[common]["pin"] == target[common]["pin"]:
        common += 1
    credited = common > 0 and source_edges[common - 1] == target_edges[common - 1]
    crpr = 0.0
    if credited:
        crpr = (arrival[common - 1] - arrival[0]) - (capture[common - 1] - capture[0])

    end = target[-1]
    library = library_of(libs, end["cell"])
    arc = liberty_tree.timing(library, end["cell"], pin_name(source[-1]), pin_name(end), ("hold_rising",))
    hold = liberty_tree.lookup(library, arc, f"{d_edge}_constraint",
                               constrained_pin_transition=source[-1]["slew"] * 1e9,
                               related_pin_transition=end["slew"] * 1e9)
    return arrival[-1] + shift - (capture[-1] + crpr + hold), credited


@pytest.fixture(scope="module", params=[TYP, SLOW])
def hold(request, tmp_path_factory, sta_at):
    """sta.tcl's figures at one corner, and the worst hold check into each sampler on each D edge."""
    corner = request.param
    folder = tmp_path_factory.mktemp(f"hold_{corner}")
    found, rows = sta_at(corner)
    samplers = sorted({row["sampler"] for row in rows})
    assert len(samplers) == found["samplers"]

    env = dict(os.environ, SIGNOFF_CORNER=corner, HOLD_OUT=str(folder),
               HOLD_PINS=" ".join(f"{{{pin}}}" for pin in samplers))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "hold_checks.tcl")], cwd=REPO,
                            env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    checks = []
    for n, sampler in enumerate(samplers, 1):
        for edge in ("rise", "fall"):
            reported = json.loads((folder / f"{n}_{edge}.json").read_text())["checks"]
            assert len(reported) == 1, f"{sampler} {edge}: {len(reported)} hold checks"
            assert reported[0]["endpoint"] == sampler
            checks.append((edge, reported[0]))
    return found, checks, libraries(corner)


def test_hold_slack_is_a_hand_sum(hold):
    found, checks, libs = hold
    hand = min(hand_hold_slack(libs, check, edge, found["period_ns"])[0] for edge, check in checks)

    assert found["hold_slack_ns"] == pytest.approx(hand, abs=HOLD_TOLERANCE_NS)


def test_each_credited_hold_check_is_its_hand_sum(hold):
    found, checks, libs = hold
    compared = 0
    for edge, check in checks:
        slack, credited = hand_hold_slack(libs, check, edge, found["period_ns"])
        if credited:
            compared += 1
            assert check["slack"] * 1e9 == pytest.approx(slack, abs=HOLD_TOLERANCE_NS), \
                f"{check['endpoint']} {edge}"
    assert compared >= len(checks) // 2


def test_hand_sum_tells_the_ratioed_edge(hold):
    """On the worst hold check, the ratioed cell's arc on its other output edge misses the figure."""
    found, checks, libs = hold
    edge, check = min(checks, key=lambda item: hand_hold_slack(libs, item[1], item[0], found["period_ns"])[0])
    cells = {point["cell"] for point in check["source_path"] if point["cell"].startswith("hr_")}
    assert cells, f"the worst hold check into {check['endpoint']} passes no cell of ours"

    swapped, _ = hand_hold_slack(libs, check, edge, found["period_ns"], swap=cells)
    assert abs(swapped - found["hold_slack_ns"]) > HOLD_TOLERANCE_NS


# refused inputs

def assert_refused(result, cause):
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert not re.search(r"^margin_ns", output, re.M), output
    assert re.search(cause, output), f"output does not name {cause}: {output!r}"


def lib_folder(folder, corner=SLOW, record=None):
    """A BLOCK_LIB_DIR of links to build/lib at one corner, with record text in place of the JSON."""
    folder.mkdir()
    for name in [f"hr_cells_{corner}.lib", f"hr_cells_ratioed_{corner}.lib", f"hr_cells_ratioed_{corner}.json"]:
        if record is not None and name.endswith(".json"):
            (folder / name).write_text(record)
        else:
            (folder / name).symlink_to(LIB / name)
    return folder


def slow_record():
    return json.loads((LIB / f"hr_cells_ratioed_{SLOW}.json").read_text())


def test_missing_spef(tmp_path):
    block = tmp_path / "block"
    block.mkdir()
    (block / "6_final.odb").symlink_to(BLOCK / "6_final.odb")

    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_DIR=block)
    assert_refused(result, r"SPEF .*6_final\.spef")


def test_missing_liberty_corner(tmp_path):
    libs = lib_folder(tmp_path / "lib", corner=TYP)

    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_LIB_DIR=libs)
    assert_refused(result, rf"hr_cells_{SLOW}\.lib")


def test_unconstrained_sampler(tmp_path):
    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_SDC=CASES / "unconstrained_sampler.sdc")
    assert_refused(result, r"no constrained setup path .*sample\[0\]\.u_chk1_fall/D")
    assert list(tmp_path.iterdir()) == []  # the paths file it had begun is gone


def test_no_clock(tmp_path):
    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_SDC=CASES / "no_clock.sdc")
    assert_refused(result, r"expected one clock, found 0")


def test_truncated_record(tmp_path):
    libs = lib_folder(tmp_path / "lib", record=(CASES / "truncated_record.json").read_text())

    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_LIB_DIR=libs)
    assert_refused(result, r"(?m)^Error: ")


def test_word_in_record_table(tmp_path, checker_row):
    # The word goes in the table corner the checker row reads, so the lookup has to meet it.
    record = slow_record()
    cell = next(cell for cell in record["cells"] if cell["cell"] == cell_of(checker_row))
    arc = next(arc for arc in cell["arcs"] if arc["related_pin"] == checker_row["pin"])
    table = arc["rise_50_to_vih_ns" if checker_row["edge"] == "rise" else "fall_50_to_vil_ns"]
    i = lower(record["index_1_ns"], checker_row["slew_ns"])
    j = lower(record["index_2_pf"], checker_row["load_pf"])
    table[i][j] = "unset"
    libs = lib_folder(tmp_path / "lib", record=json.dumps(record))

    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_LIB_DIR=libs)
    assert_refused(result, r"'unset' is not a number")


def test_word_far_from_any_lookup(tmp_path):
    # The slowest input and heaviest load of the table, which no path on the block comes near
    record = slow_record()
    record["cells"][0]["arcs"][0]["fall_50_to_vil_ns"][-1][-1] = "unset"
    libs = lib_folder(tmp_path / "lib", record=json.dumps(record))

    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_LIB_DIR=libs)
    assert_refused(result, r"unset")


def test_ratioed_cell_missing_from_record(tmp_path):
    record = slow_record()
    record["cells"] = [cell for cell in record["cells"] if cell["cell"] != "hr_thr2of3_x1"]
    libs = lib_folder(tmp_path / "lib", record=json.dumps(record))

    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_LIB_DIR=libs)
    assert_refused(result, r"hr_thr2of3_x1")


def test_corner_unset(tmp_path):
    result = run_sta(tmp_path / "paths.csv")
    assert_refused(result, r"SIGNOFF_CORNER")


def test_period_override_without_period_line(tmp_path):
    result = run_sta(tmp_path / "paths.csv", SIGNOFF_CORNER=SLOW, BLOCK_SDC=CASES / "fixed_period.sdc",
                     BLOCK_PERIOD_NS="1.2")
    assert_refused(result, r"clk_period")


# table_lookup in tclsh

def table_lookup(folder, *words):
    script = folder / "lookup.tcl"
    script.write_text(f"source {{{PROCS}}}\nputs [table_lookup {' '.join(words)}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=30)


def test_lookup_inside(tmp_path):
    # Rows run along index_1; read the other way round the answer would be 4.0625.
    result = table_lookup(tmp_path, "{0.1 0.3}", "{0.01 0.05}", "{{1 2} {4 8}}", "0.15", "0.04")
    assert result.returncode == 0, result.stderr

    assert float(result.stdout) == pytest.approx(3.0625, abs=1e-12)


def test_lookup_past_last_index(tmp_path):
    # Clamped to the table edge this would be 20.
    result = table_lookup(tmp_path, "{0.1 0.3 0.7}", "{0.01 0.05 0.13}", "{{1 2 3} {4 8 10} {6 12 20}}",
                          "0.8", "0.14")
    assert result.returncode == 0, result.stderr

    assert float(result.stdout) == pytest.approx(23.6875, abs=1e-12)


def test_lookup_word(tmp_path):
    result = table_lookup(tmp_path, "{0.1 0.3}", "{0.01 0.05}", "{{1 2} {4 x}}", "0.15", "0.04")

    assert result.returncode != 0
    assert "'x' is not a number" in result.stderr


# least_slack in tclsh

def least_slack(folder, rows):
    script = folder / "least.tcl"
    script.write_text(f"source {{{PROCS}}}\nputs [dict get [least_slack {{{rows}}}] name]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=30)


@pytest.mark.parametrize("rows", ["{name late slack 0.30} {name worst slack -0.02}",
                                  "{name worst slack -0.02} {name late slack 0.30}"])
def test_least_slack_in_both_orders(tmp_path, rows):
    result = least_slack(tmp_path, rows)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "worst"


def test_least_slack_of_nothing(tmp_path):
    result = least_slack(tmp_path, "")
    assert result.returncode != 0
    assert "no path to pick from" in result.stderr
