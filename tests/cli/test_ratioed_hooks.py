# Flow hooks that keep ORFS off the ratioed outputs, on the block that make block routed

import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "tests" / "cases" / "block" / "ratioed_hooks.tcl"
RATIOED = "hr_thr2of3_x1 hr_chk1of4_x1 hr_chk2of4_x1"


def run_hooks(cells):
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    env.pop("HR_RATIOED_CELLS", None)
    if cells is not None:
        env["HR_RATIOED_CELLS"] = cells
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


@pytest.mark.parametrize("cells, cause", [
    (None, "HR_RATIOED_CELLS is not set"),
    ("", "HR_RATIOED_CELLS is not set"),
    ("hr_thr2of3_x1 nokit_x1", "HR_RATIOED_CELLS names nokit_x1, which no loaded Liberty holds"),
])
def test_bad_cell_list_stops_the_hook(cells, cause):
    result = run_hooks(cells)
    output = result.stdout + result.stderr
    assert cause in output
    assert "keep_ratioed:" not in output
