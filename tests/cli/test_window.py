# hrcells window on the schematics of the ratioed cells, checked against a second simulation

import os
import re
from pathlib import Path

import numpy as np
import pytest

import bench_output
from bench_output import description, function_value
from ngspice_run import flop_band, run_ngspice, signoff_header

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "hr_thr2of3_x1"
RATIOED = ["hr_thr2of3_x1", "hr_chk1of4_x1", "hr_chk2of4_x1"]
CASES = REPO / "tests" / "cases" / "window"
VDD = 1.2
FIGURES = ["margin_mv", "vol_v", "voh_v", "vil_v", "vih_v"]
SIGNOFF_INPUTS = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
TABLE_ROW = re.compile(r"^\s*([01])((?:\s+[01])+)\s+([01])\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)$")


def figures(stdout):
    return bench_output.figures(stdout, FIGURES)


def table(stderr):
    """(clk, inputs) -> (reads, level in V, margin in mV) from the bench's table."""
    rows = {}
    for m in filter(None, map(TABLE_ROW.match, stderr.splitlines())):
        inputs = tuple(int(bit) for bit in m[2].split())
        rows[(int(m[1]), inputs)] = (int(m[3]), float(m[4]), float(m[5]))
    return rows


def expected_value(cell, clk, inputs):
    found = description(cell)
    return function_value(cell, dict(zip(found["threshold"]["inputs"], inputs), CLK=clk))


@pytest.fixture(scope="module", params=RATIOED)
def cell(request):
    return request.param


def schematic_netlist(cell, folder):
    """The schematic netlist as signoff writes it."""
    netlist = folder / f"{cell}.spice"
    cdl = (REPO / "cells" / cell / f"{cell}.cdl").read_text().splitlines()
    # the kit's MOS models are subcircuits, so each M card becomes an X card
    netlist.write_text("\n".join("X" + line if line.startswith("M") else line for line in cdl) + "\n")
    return netlist


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """A header like SIGNOFF_HEADER at typ_1p20V_25C."""
    return signoff_header(tmp_path_factory.mktemp("window_header"), "mos_tt", 25, VDD)


@pytest.fixture(scope="module")
def inputs(header, cell, tmp_path_factory):
    return header, schematic_netlist(cell, tmp_path_factory.mktemp(f"{cell}_inputs"))


@pytest.fixture(scope="module")
def voter_inputs(header, tmp_path_factory):
    return header, schematic_netlist(CELL, tmp_path_factory.mktemp("voter_inputs"))


def signoff_env(monkeypatch, header, netlist, folder):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")


@pytest.fixture(scope="module")
def bench(hrcells, cell, inputs, tmp_path_factory):
    header, netlist = inputs
    folder = tmp_path_factory.mktemp(f"{cell}_bench")
    with pytest.MonkeyPatch.context() as monkeypatch:
        signoff_env(monkeypatch, header, netlist, folder)
        result = hrcells("--pdk-root", PDK_ROOT, "window", "--cell", cell)
    assert result.returncode == 0, result.stderr
    return result


@pytest.fixture(scope="module")
def hand_band(header, tmp_path_factory):
    """VIL and VIH of sg13g2_dfrbp_1 D from a DC sweep of its own, at the unity-gain points."""
    return flop_band(tmp_path_factory.mktemp("hand_flop"), header, VDD)


def hand_level(cell, header, netlist, folder, clk, inputs):
    """The output of one cell at one input word, from an operating point of its own."""
    found = description(cell)["threshold"]
    drive = dict(zip(found["inputs"], inputs), **{found["clock"]: clk})
    cdl = (REPO / "cells" / cell / f"{cell}.cdl").read_text()
    ports = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*)$", cdl)[1].split()
    nodes = {"VDD": "vdd", "VSS": "0", found["output"]: "out"}
    sources = "".join(f"V{name} in_{name} 0 {VDD * value}\n" for name, value in drive.items())
    instance = " ".join(nodes.get(port, f"in_{port}") for port in ports)
    out = run_ngspice(folder, f"""* {cell} at one read
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {VDD}
{sources}Xdut {instance} {cell}
.control
op
print v(out)
.endc
.end
""")
    return float(re.search(r"(?m)^v\(out\) = (\S+)", out)[1])


def test_bench_prints_figures_only_on_stdout(bench):
    found = figures(bench.stdout)
    assert 0 < found["vol_v"] < found["vil_v"] < found["vih_v"] < found["voh_v"] < VDD


def test_table_agrees_with_the_figures(cell, bench):
    rows = table(bench.stderr)
    n = description(cell)["threshold"]["n"]
    assert len(rows) == 2 * 2 ** n, bench.stderr
    for (clk, inputs), (reads, _, _) in rows.items():
        assert reads == expected_value(cell, clk, inputs), (clk, inputs)
    found = figures(bench.stdout)
    assert found["vol_v"] == pytest.approx(max(level for reads, level, _ in rows.values() if reads == 0), abs=1e-4)
    assert found["voh_v"] == pytest.approx(min(level for reads, level, _ in rows.values() if reads == 1), abs=1e-4)
    assert found["margin_mv"] == pytest.approx(min(margin for _, _, margin in rows.values()), abs=0.1)


def test_band_matches_a_second_sweep(bench, hand_band):
    found = figures(bench.stdout)
    vil, vih = hand_band
    assert found["vil_v"] == pytest.approx(vil, abs=0.003)
    assert found["vih_v"] == pytest.approx(vih, abs=0.003)


def test_margin_matches_a_hand_operating_point(cell, bench, inputs, hand_band, tmp_path):
    # the least row of the bench's table, simulated again by itself
    header, netlist = inputs
    rows = table(bench.stderr)
    (clk, word), (reads, level, _) = min(rows.items(), key=lambda row: row[1][2])
    hand = hand_level(cell, header, netlist, tmp_path / "least", clk, word)
    assert level == pytest.approx(hand, abs=0.001)

    vil, vih = hand_band
    one = expected_value(cell, clk, word) == 1
    hand_margin_mv = 1000 * ((hand - vih) if one else (vil - hand))
    assert figures(bench.stdout)["margin_mv"] == pytest.approx(hand_margin_mv, abs=3)


def test_vol_and_voh_match_hand_operating_points(cell, bench, inputs, tmp_path):
    # CLK high with m inputs on must read 0, and CLK low with m on must read 1; each is a read
    # of the bench and bounds its VOL or VOH, so a swap of the two fails here
    header, netlist = inputs
    found = description(cell)["threshold"]
    m, n = found["m"], found["n"]
    word = tuple(1 if i < m else 0 for i in range(n))
    zero = hand_level(cell, header, netlist, tmp_path / "code_high", 1, word)
    one = hand_level(cell, header, netlist, tmp_path / "code_low", 0, word)
    rows = table(bench.stderr)
    assert rows[(1, word)][:2] == (0, pytest.approx(zero, abs=0.001))
    assert rows[(0, word)][:2] == (1, pytest.approx(one, abs=0.001))
    found = figures(bench.stdout)
    assert found["vol_v"] >= zero - 0.001
    assert found["voh_v"] <= one + 0.001


def test_clk_low_all_inputs_read_is_the_level_the_bench_reads(cell, bench, inputs, tmp_path):
    header, netlist = inputs
    n = description(cell)["threshold"]["n"]
    word = (1,) * n
    hand = hand_level(cell, header, netlist, tmp_path / "all_on", 0, word)
    reads, level, margin = table(bench.stderr)[(0, word)]
    assert reads == 0
    assert level == pytest.approx(hand, abs=0.001)
    assert figures(bench.stdout)["vol_v"] >= hand - 0.001


def test_options_stand_in_for_the_environment(hrcells, cell, inputs, bench, tmp_path, monkeypatch):
    header, netlist = inputs
    for name in SIGNOFF_INPUTS:
        monkeypatch.delenv(name, raising=False)
    result = hrcells("--pdk-root", PDK_ROOT, "window", "--cell", cell, "--header", header, "--netlist", netlist,
                     "--dir", tmp_path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == figures(bench.stdout)


@pytest.mark.parametrize("case, cause", [
    ("missing_port", r"has ports \(A B C CLK Y VDD\), the schematic has \(A B C CLK Y VDD VSS\)"),
    ("swapped_ports", r"has ports \(A B C Y CLK VDD VSS\)"),
    ("truncated", r"has no \.ends"),
    ("garbled_device", r"ngspice run window"),
])
def test_bad_netlist_fails_without_figures(hrcells, header, tmp_path, monkeypatch, case, cause):
    signoff_env(monkeypatch, header, CASES / f"{case}.spice", tmp_path)
    result = hrcells("--pdk-root", PDK_ROOT, "window", "--cell", CELL)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout and result.stdout == ""
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), result.stderr


@pytest.mark.parametrize("missing", SIGNOFF_INPUTS)
def test_missing_signoff_input_fails(hrcells, voter_inputs, tmp_path, monkeypatch, missing):
    header, netlist = voter_inputs
    signoff_env(monkeypatch, header, netlist, tmp_path)
    monkeypatch.delenv(missing)
    result = hrcells("--pdk-root", PDK_ROOT, "window", "--cell", CELL)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"no {missing} in the environment" in result.stderr, result.stderr


@pytest.mark.parametrize("name, value, cause", [
    ("SIGNOFF_HEADER", "no_such_header.spice", r"no_such_header\.spice does not exist"),
    ("SIGNOFF_VDD", "1.2V", r"cannot read supply voltage '1\.2V'"),
])
def test_bad_signoff_input_fails(hrcells, voter_inputs, tmp_path, monkeypatch, name, value, cause):
    header, netlist = voter_inputs
    signoff_env(monkeypatch, header, netlist, tmp_path)
    monkeypatch.setenv(name, value)
    result = hrcells("--pdk-root", PDK_ROOT, "window", "--cell", CELL)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(cause, result.stderr), result.stderr
