# hrcells size on the locked corners

import json
import os
import re
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
READ_ROW = re.compile(r"^\s+([01])\s+(\d+)\s+([01])\s+(-?\d+\.\d+)\s+(-?\d+)$")
BAND_ROW = re.compile(r"^\s+sg13g2_dfrbp_1 D\s+VIL (\d+\.\d+) V\s+VIH (\d+\.\d+) V")


def corner_sections(stdout):
    """Lines of the report under each corner heading."""
    sections, current = {}, None
    for line in stdout.splitlines():
        if line in CORNERS:
            current = sections.setdefault(line, [])
        elif current is not None:
            current.append(line)
    return sections


def printed_reads(lines):
    return {(int(m[1]), int(m[2])): int(m[3]) for m in map(READ_ROW.match, lines) if m}


@pytest.fixture(scope="module")
def m2n3(hrcells, tmp_path_factory):
    out = tmp_path_factory.mktemp("m2n3")
    return hrcells("--pdk-root", PDK_ROOT, "size", "--m", 2, "--n", 3, "--jobs", 2, "--out-dir", out), out


def test_m2n3_reports_every_read_at_both_corners(m2n3):
    result, _ = m2n3
    sections = corner_sections(result.stdout)
    assert sorted(sections) == sorted(CORNERS), result.stdout
    for corner in CORNERS:
        lines = sections[corner]
        # CLK high is 2-weight, CLK low 3-weight
        assert printed_reads(lines) == {(1, 1): 1, (1, 2): 0, (1, 3): 0, (0, 1): 1, (0, 2): 1, (0, 3): 0}, corner
        band = [BAND_ROW.match(line) for line in lines]
        band = [m for m in band if m]
        assert len(band) == 1, corner
        vil, vih = map(float, band[0].groups())
        assert 0 < vil < vih < 1.2, corner


def test_m2n3_records(m2n3):
    _, out = m2n3
    for corner in CORNERS:
        path = out / f"m2n3_{corner}.json"
        assert path.is_file(), f"{path} was not written"
        record = json.loads(path.read_text())
        assert record["corner"] == corner
        assert len(record["reads"]) == 6
        assert {(read["clk"], read["k"]) for read in record["reads"]} == {(c, k) for c in (0, 1) for k in (1, 2, 3)}
        assert record["least_margin_mv"] == pytest.approx(min(read["margin_mv"] for read in record["reads"]))


def test_m2n3_slow_corner_clk_low_read_is_inside_the_band(m2n3):
    # design review R4: at slow_1p08V_125C the CLK-low read with k = 3 lands a few mV inside the band
    result, out = m2n3
    assert result.returncode == 1, result.stderr
    empty = [line for line in result.stderr.splitlines() if line.startswith("hrcells: window empty")]
    assert empty, result.stderr
    assert any("slow_1p08V_125C" in line for line in empty), result.stderr

    slow = json.loads((out / "m2n3_slow_1p08V_125C.json").read_text())
    assert slow["least_margin_mv"] < 0
    worst = min(slow["reads"], key=lambda read: read["margin_mv"])
    assert (worst["clk"], worst["k"]) == (0, 3)


def test_m1n4_clears_the_band_at_typ(hrcells, tmp_path):
    result = hrcells("--pdk-root", PDK_ROOT, "size", "--m", 1, "--n", 4, "--corner", "typ_1p20V_25C", "--jobs", 2,
                     "--out-dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "window empty" not in result.stderr
    record = json.loads((tmp_path / "m1n4_typ_1p20V_25C.json").read_text())
    assert record["least_margin_mv"] > 0
    assert not (tmp_path / "m1n4_slow_1p08V_125C.json").exists()


@pytest.mark.parametrize("options, cause", [
    (["size", "--m", 2, "--n", 3, "--corner", "nokit_corner"], r"unknown corner nokit_corner"),
    (["--kit", "nokit", "size", "--m", 2, "--n", 3], re.escape(str(PDK_ROOT / "nokit"))),
    (["size", "--m", 2, "--n", 3, "--spec", "tests/cases/sizing/no_limits.toml"], r"no_limits\.toml"),
    (["size", "--m", 3, "--n", 2], r"1 <= m <= n"),
])
def test_bad_size_input(hrcells, tmp_path, options, cause):
    result = hrcells("--pdk-root", PDK_ROOT, *options, "--out-dir", tmp_path)
    assert result.returncode > 0, f"exit {result.returncode}, stderr: {result.stderr!r}"
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    assert list(tmp_path.iterdir()) == []
