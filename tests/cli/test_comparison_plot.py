# scripts/comparison_plot.py on the synthetic study's measure records, and on missing and garbled ones

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from report_study import build_study, measure_records, set_key

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "scripts" / "comparison_plot.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def plot(records, out):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    return subprocess.run([python, str(SCRIPT), *map(str, records), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def test_every_record_of_the_study_gives_one_png(tmp_path):
    records = measure_records(build_study(tmp_path / "study"))
    assert len(records) == 16
    out = tmp_path / "doc" / "comparison.png"
    result = plot(records, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == PNG_SIGNATURE
    assert out.stat().st_size > 10_000


def test_a_missing_record_fails_with_its_path(tmp_path):
    records = measure_records(build_study(tmp_path / "study"))
    gone = tmp_path / "study" / "measure" / "absent" / "measure.json"
    out = tmp_path / "comparison.png"
    result = plot([*records, gone], out)
    assert result.returncode != 0
    assert str(gone) in result.stderr, result.stderr
    assert not out.exists()


GARBLED = [
    ("delay.worst_ps", "fast", "delay.worst_ps is not a number"),
    ("static.mean_ua", None, "static.mean_ua is missing"),
    ("area_um2", float("nan"), "area_um2 is not finite"),
    ("vdd", True, "vdd is not a number"),
    ("static.mean_ua", 0.0, "not above 0"),
    ("subject", "kit", "subject kit is neither cell nor composition"),
]


@pytest.mark.parametrize("key, value, complaint", GARBLED, ids=[f"{g[0]}-{g[1]}" for g in GARBLED])
def test_a_garbled_record_fails_with_its_path_and_field(tmp_path, key, value, complaint):
    records = measure_records(build_study(tmp_path / "study"))
    path = records[3]
    record = json.loads(path.read_text())
    set_key(record, key, value)
    path.write_text(json.dumps(record))
    out = tmp_path / "comparison.png"
    result = plot(records, out)
    assert result.returncode != 0
    assert f"{path}: " in result.stderr and complaint in result.stderr, result.stderr
    assert not out.exists()


def test_a_record_that_is_not_json_fails_with_its_path(tmp_path):
    records = measure_records(build_study(tmp_path / "study"))
    records[0].write_text('{"generator": "hrcells measure", "cell": ')
    result = plot(records, tmp_path / "comparison.png")
    assert result.returncode != 0
    assert f"{records[0]}: not valid JSON" in result.stderr, result.stderr


def test_a_record_given_twice_fails(tmp_path):
    records = measure_records(build_study(tmp_path / "study"))
    result = plot([*records, records[0]], tmp_path / "comparison.png")
    assert result.returncode != 0
    assert "same cell, subject and corner" in result.stderr, result.stderr
