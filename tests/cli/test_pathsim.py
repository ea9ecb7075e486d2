# hrcells pathsim on the worst setup path of the routed block at slow_1p08V_125C

import os
import re
import shutil
from pathlib import Path

import pytest

import bench_output
from bench_output import function_value
from ngspice_run import signoff_header

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
BLOCK = REPO / "build" / "block"
CASES = REPO / "tests" / "cases" / "pathsim"
SDC = REPO / "block" / "hr_block.sdc"
CELL = "hr_thr2of3_x1"
INSTANCE = "dut[1].u_thr"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
CORNER = "slow_1p08V_125C"
VDD = 1.08
SHORT_PERIOD_NS = 0.6
SIGNOFF_INPUTS = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
FIGURES = ["samples", "wrong_samples", "sampled_ok", "period_ns"]
TABLE_ROW = re.compile(r"^\s*(\d+)\s+([01]+)\s+([01]) (-?\d+\.\d+)( wrong)?\s+([01]) (-?\d+\.\d+)( wrong)?$")


def figures(stdout):
    return bench_output.figures(stdout, FIGURES, integers=["samples", "wrong_samples", "sampled_ok"])


def table(stderr):
    """One row for each cycle: its word and, for HIGH and LOW, (expect, level, marked wrong)."""
    rows = []
    for m in filter(None, map(TABLE_ROW.match, stderr.splitlines())):
        rows.append({
            "cycle": int(m[1]),
            "word": tuple(int(bit) for bit in m[2]),
            "high": (int(m[3]), float(m[4]), bool(m[5])),
            "low": (int(m[6]), float(m[7]), bool(m[8])),
        })
    return rows


def description():
    return bench_output.description(CELL)


def data_inputs():
    return sorted(description()["threshold"]["inputs"])


def expected_value(clk, word):
    """The output for a word in alphabetical pin order."""
    return function_value(CELL, dict(zip(data_inputs(), word), CLK=clk))


def sdc_period_ns():
    (value,) = re.findall(r"(?m)^set clk_period\s+(\S+)\s*$", SDC.read_text())
    return float(value)


def signoff_env(monkeypatch, header, folder):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)


def pathsim(hrcells, *args):
    return hrcells("--pdk-root", PDK_ROOT, "pathsim", *args)


def assert_refused(result, cause, folder):
    assert result.returncode != 0
    assert "sampled_ok" not in result.stdout, result.stdout
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), result.stderr
    assert not list(folder.rglob("deck.sp")), "ngspice ran before the refusal"


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """A header like SIGNOFF_HEADER at slow_1p08V_125C."""
    return signoff_header(tmp_path_factory.mktemp("pathsim_header"), "mos_ss", 125, VDD)


@pytest.fixture(scope="module")
def signed_off_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("pathsim_signed_off")


@pytest.fixture(scope="module")
def signed_off(hrcells, header, signed_off_folder):
    # as the block_path bench of signoff/hrcells.toml runs it
    with pytest.MonkeyPatch.context() as monkeypatch:
        signoff_env(monkeypatch, header, signed_off_folder)
        return pathsim(hrcells, "--cell", CELL)


@pytest.fixture(scope="module")
def short_period(hrcells, header, tmp_path_factory):
    # options in place of the environment
    folder = tmp_path_factory.mktemp("pathsim_short_period")
    with pytest.MonkeyPatch.context() as monkeypatch:
        for name in SIGNOFF_INPUTS:
            monkeypatch.delenv(name, raising=False)
        return pathsim(hrcells, "--cell", CELL, "--period", SHORT_PERIOD_NS, "--header", header, "--netlist", NETLIST,
                       "--dir", folder, "--vdd", VDD, "--corner", CORNER)


@pytest.fixture
def signoff(header, tmp_path, monkeypatch):
    """The slow-corner environment with a run folder of its own; returns that folder."""
    folder = tmp_path / "run"
    signoff_env(monkeypatch, header, folder)
    return folder


# signed-off period

def test_signed_off_period_reads_every_value(signed_off):
    assert signed_off.returncode == 0, signed_off.stderr
    found = figures(signed_off.stdout)
    rows = table(signed_off.stderr)
    assert len(rows) == 2 ** len(data_inputs()) + 2, signed_off.stderr
    assert found["samples"] == 2 * len(rows)
    assert found["wrong_samples"] == 0
    assert found["sampled_ok"] == 1
    for row in rows:
        for half in ("high", "low"):
            expect, level, wrong = row[half]
            assert not wrong, row
            assert abs(level - expect * VDD) < 0.2 * VDD, row


def test_period_is_the_sdc_one(signed_off):
    assert figures(signed_off.stdout)["period_ns"] == pytest.approx(sdc_period_ns(), abs=1e-4)
    assert re.search(rf"T = {sdc_period_ns():g} ns", signed_off.stderr), signed_off.stderr


def test_title_names_the_worst_path(signed_off):
    title = signed_off.stderr.splitlines()[0]
    assert f"{CELL} {INSTANCE} {CORNER}" in title, title


def test_words_run_in_binary_order_then_the_first_two_again(signed_off):
    rows = table(signed_off.stderr)
    n = len(data_inputs())
    assert [row["cycle"] for row in rows] == list(range(2 ** n + 2))
    assert ["".join(map(str, row["word"])) for row in rows] == [f"{k % 2 ** n:0{n}b}" for k in range(2 ** n + 2)]


def test_expected_columns_follow_the_function(signed_off):
    for row in table(signed_off.stderr):
        assert row["high"][0] == expected_value(1, row["word"]), row
        assert row["low"][0] == expected_value(0, row["word"]), row


def test_sequence_changes_the_output_on_both_edges(signed_off):
    rows = table(signed_off.stderr)
    assert any(rows[k - 1]["low"][0] != rows[k]["high"][0] for k in range(1, len(rows)))
    assert any(row["high"][0] != row["low"][0] for row in rows)


def test_wire_loads_are_the_spef_totals_of_the_instance_nets(signed_off, signed_off_folder):
    # the deck in SIGNOFF_DIR against 6_final.v and 6_final.spef read here
    assert signed_off.returncode == 0, signed_off.stderr
    verilog = (BLOCK / "6_final.v").read_text()
    escaped = re.escape("\\" + INSTANCE)
    pins = re.search(rf"{CELL}\s+{escaped}\s*\((.*?)\);", verilog, re.S)[1]
    nets = {pin: net.replace("\\", "").strip() for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", pins)}

    spef = (BLOCK / "6_final.spef").read_text()
    assert re.search(r"(?m)^\*C_UNIT 1 PF$", spef)
    names = {name.replace("\\", ""): key for key, name in re.findall(r"(?m)^(\*\d+) (\S+)$", spef)}
    totals = dict(re.findall(r"(?m)^\*D_NET (\*\d+) (\S+)$", spef))

    (deck,) = signed_off_folder.rglob("deck.sp")
    loads = dict(re.findall(r"(?m)^Cwire_(\w+) \S+ 0 (\S+)$", deck.read_text()))
    ports = {"out": description()["threshold"]["output"], **{pin.lower(): pin for pin in data_inputs()}}
    assert sorted(loads) == sorted(ports)
    for node, pin in ports.items():
        assert float(loads[node]) == pytest.approx(float(totals[names[nets[pin]]]) * 1e-12, rel=1e-4), pin


# period far below the STA one

def test_short_period_reads_wrong_values(short_period):
    assert short_period.returncode == 0, short_period.stderr
    found = figures(short_period.stdout)
    rows = table(short_period.stderr)
    marked = sum(row[half][2] for row in rows for half in ("high", "low"))
    assert found["period_ns"] == pytest.approx(SHORT_PERIOD_NS, abs=1e-4)
    assert found["samples"] == 2 * len(rows) == 2 * (2 ** len(data_inputs()) + 2)
    assert found["wrong_samples"] > 0
    assert found["wrong_samples"] == marked
    assert found["sampled_ok"] == 0


def test_short_period_expects_the_same_values(signed_off, short_period):
    expected = [(row["word"], row["high"][0], row["low"][0]) for row in table(signed_off.stderr)]
    assert [(row["word"], row["high"][0], row["low"][0]) for row in table(short_period.stderr)] == expected


# refusals

@pytest.mark.parametrize("args, cause", [
    (["--cell", "hr_chk1of4_x1"], rf"runs through {re.escape(INSTANCE)}, a {CELL}, not a hr_chk1of4_x1"),
    (["--cell", CELL, "--paths", CASES / "garbled_slack.csv"], r"garbled_slack\.csv line 4: '0\.13#40' is not a number"),
    (["--cell", CELL, "--paths", CASES / "header_only.csv"], r"header_only\.csv has no path"),
    (["--cell", CELL, "--sdc", CASES / "two_periods.sdc"], r"two_periods\.sdc must set clk_period on exactly one line"),
], ids=["other_cell", "garbled_slack", "header_only", "two_periods"])
def test_bad_input_is_refused(hrcells, signoff, args, cause):
    assert_refused(pathsim(hrcells, *args), cause, signoff)


def test_block_without_spef_is_refused(hrcells, signoff, tmp_path):
    block = tmp_path / "block"
    block.mkdir()
    for name in ["6_final.v", f"paths_{CORNER}.csv"]:
        shutil.copy(BLOCK / name, block)
    result = pathsim(hrcells, "--cell", CELL, "--block-dir", block)
    assert_refused(result, rf"SPEF {re.escape(str(block))}/6_final\.spef cannot be read", tmp_path)


def test_spef_with_pin_capacitance_is_refused(hrcells, signoff, tmp_path):
    block = tmp_path / "block"
    block.mkdir()
    for name in ["6_final.v", f"paths_{CORNER}.csv"]:
        shutil.copy(BLOCK / name, block)
    spef = (BLOCK / "6_final.spef").read_text()
    assert spef.count('"PIN_CAP NONE"') == 1
    (block / "6_final.spef").write_text(spef.replace(' "PIN_CAP NONE"', ""))
    result = pathsim(hrcells, "--cell", CELL, "--block-dir", block)
    assert_refused(result, r'6_final\.spef does not say "PIN_CAP NONE"', tmp_path)


def test_missing_header_is_refused(hrcells, signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    result = pathsim(hrcells, "--cell", CELL)
    assert_refused(result, r"no SIGNOFF_HEADER in the environment and no --header given", signoff)


@pytest.mark.parametrize("period", [0, -1])
def test_period_of_zero_or_less_is_refused(hrcells, signoff, period):
    assert_refused(pathsim(hrcells, "--cell", CELL, "--period", period), r"is not above 0", signoff)


# worst row

def test_least_slack_row_is_picked_in_either_order(hrcells, signoff):
    # the least slack_ns row is a hr_chk1of4_x1 and the other row is a hr_thr2of3_x1 of larger
    # slack_ns but smaller slack_50_ns, so the refusal shows which row was picked
    messages = {}
    for order in ["first", "last"]:
        paths = CASES / f"least_slack_chk1_{order}.csv"
        result = pathsim(hrcells, "--cell", CELL, "--paths", paths)
        assert_refused(result, rf"runs through dut\[0\]\.u_chk1, a hr_chk1of4_x1, not a {CELL}", signoff)
        messages[order] = result.stderr.replace(str(paths), "PATHS")
    assert messages["first"] == messages["last"]
