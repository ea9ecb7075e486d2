# hrcells spacing on the command line

import json
import os
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
HRCELLS = REPO / "build" / "bin" / "hrcells"


def test_record_and_printout_agree(hrcells, tmp_path):
    record_path = tmp_path / "hr_chk1of4_x1.json"
    result = hrcells("spacing", "--cell", "hr_chk1of4_x1", "--out", record_path)
    assert result.returncode == 0, result.stderr
    record = json.loads(record_path.read_text())
    assert next(iter(record)) == "generator" and record["generator"] == "hrcells spacing"
    assert record["command"] == f"hrcells spacing --cell hr_chk1of4_x1 --out {record_path}"
    assert [net["name"] for net in record["nets"]] == ["Q", "VDD", "VSS"]
    assert {net["name"]: net["diffusion"] for net in record["nets"]} == {"Q": ["n", "p"], "VDD": ["p"], "VSS": ["n"]}
    printed = [f"spacing {pair['a']} {pair['b']} {pair['distance_um']:.3f} um" for pair in record["pairs"]]
    assert result.stdout.splitlines() == printed + ["nets = 3", "pairs = 3"]


def test_unknown_cell_is_named(hrcells, tmp_path):
    record_path = tmp_path / "hr_nosuch_x1.json"
    result = hrcells("spacing", "--cell", "hr_nosuch_x1", "--out", record_path)
    assert result.returncode > 0
    assert result.stderr.startswith("hrcells: error: ") and "hr_nosuch_x1" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


def test_out_is_required(tmp_path):
    result = subprocess.run([str(HRCELLS), "--cells-dir", REPO / "cells", "--tech", REPO / "tech" / "sg13g2_row.toml",
                             "spacing", "--cell", "hr_maj3_x1"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})
    assert result.returncode > 0
    assert "--out is required" in result.stderr, result.stderr
    assert result.stdout == "" and list(tmp_path.iterdir()) == []
