# Flow hooks that keep ORFS off the ratioed outputs, on the block that make block routed

import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "tests" / "cases" / "block" / "ratioed_hooks.tcl"
RATIOED = "hr_thr2of3_x1 hr_chk1of4_x1 hr_chk2of4_x1"


def run_hooks(cells, masters=RATIOED):
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    env.pop("HR_RATIOED_CELLS", None)
    env.pop("HR_RATIOED_MASTERS", None)
    if cells is not None:
        env["HR_RATIOED_CELLS"] = cells
    if masters is not None:
        env["HR_RATIOED_MASTERS"] = masters
    assert (REPO / "build" / "block" / "6_final.odb").is_file(), "run make block first"
    return subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=300)


def test_outputs_kept_and_clock_arcs_cut_then_restored():
    result = run_hooks(RATIOED)
    assert result.returncode == 0, result.stdout + result.stderr
    text = result.stdout
    assert "keep_ratioed: 6 ratioed output nets are dont_touch" in text
    kept = re.findall(r"^kept (\S+)$", text, re.M)
    assert kept == ["chk1_q[0]", "chk1_q[1]", "chk2_q[0]", "chk2_q[1]", "thr_y[0]", "thr_y[1]"]

    stopped = text.split("stopped", 1)[1].split("restored", 1)[0]
    cut = sorted(re.findall(r"^(dut\[\d\]\.u_\w+) CLK (Q|Y) constraint$", stopped, re.M))
    assert cut == [(f"dut[{i}].u_{cell}", pin) for i in (0, 1) for cell, pin in
                   (("chk1", "Q"), ("chk2", "Q"), ("thr", "Y"))]
    restored = text.split("restored", 1)[1]
    assert " constraint" not in restored


@pytest.mark.parametrize("cells, masters, cause", [
    (None, RATIOED, "HR_RATIOED_CELLS is not set: include block/hr_cells.mk"),
    (RATIOED, None, "HR_RATIOED_MASTERS is not set: include block/hr_cells.mk"),
    (RATIOED, "", "HR_RATIOED_MASTERS is empty"),
    ("", RATIOED, "the design holds 2 instances of hr_thr2of3_x1, which HR_RATIOED_CELLS does not list"),
    ("hr_thr2of3_x1 hr_chk1of4_x1", RATIOED,
     "the design holds 2 instances of hr_chk2of4_x1, which HR_RATIOED_CELLS does not list"),
    ("hr_thr2of3_x1 nokit_x1", RATIOED, "HR_RATIOED_CELLS names nokit_x1, which is not a ratioed cell of hr_cells"),
    (RATIOED + " nokit_x1", RATIOED + " nokit_x1", "HR_RATIOED_CELLS names nokit_x1, which no loaded Liberty holds"),
])
def test_bad_cell_list_stops_the_hook(cells, masters, cause):
    result = run_hooks(cells, masters)
    output = result.stdout + result.stderr
    assert cause in output
    assert "keep_ratioed:" not in output


def test_an_empty_list_is_taken_when_the_design_has_no_ratioed_cell():
    # nokit_x1 stands for a ratioed master of which hr_block holds no instance
    result = run_hooks("", "nokit_x1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "keep_ratioed: 0 ratioed output nets are dont_touch" in result.stdout
    assert re.search(r"^stopped$", result.stdout, re.M)
