# The study commands' run folders and job counts: a failed run leaves its --dir as it was, a run
# that succeeds replaces it whole, and a job count below 1 is refused

import hashlib
import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAJ3 = REPO / "build" / "extracted" / "hr_maj3_x1.spice"
CHK = REPO / "build" / "extracted" / "hr_chk1of4_x1.spice"


def snapshot(folder):
    """Every file under folder, relative path -> SHA-256 of its bytes."""
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def measure(hrcells, folder, corner, *extra):
    return hrcells("--pdk-root", PDK_ROOT, "measure", "--cell", "hr_maj3_x1", "--corner", corner, "--period", 1.6,
                   "--jobs", 1, "--dir", folder, *extra)


# job counts

COMMANDS = {
    "faults": ["faults", "--cell", "hr_chk1of4_x1", "--corner", "typ_1p20V_25C", "--netlist", CHK],
    "bridge": ["bridge", "--cell", "hr_chk1of4_x1", "--corner", "typ_1p20V_25C", "--netlist", CHK],
    "qcrit": ["qcrit", "--cell", "hr_maj3_x1", "--corner", "typ_1p20V_25C", "--netlist", MAJ3],
    "measure": ["measure", "--cell", "hr_maj3_x1", "--corner", "typ_1p20V_25C", "--period", 1.6],
}


@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5"])
@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_a_job_count_below_one_is_refused(hrcells, tmp_path, command, jobs):
    result = hrcells("--pdk-root", PDK_ROOT, *COMMANDS[command], "--dir", tmp_path / "run", f"--jobs={jobs}")
    assert result.returncode != 0, result.stdout
    assert f"--jobs: must be a count of 1 or more, not {jobs}" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", [["size", "--m", 1, "--n", 4, "--out-dir", "{out}/size"],
                                     ["edge", "--out", "{out}/edge.toml", "--record", "{out}/edge.json",
                                      "--run-dir", "{out}/edge"],
                                     ["char", "--cell", "hr_maj3_x1", "--corner", "typ_1p20V_25C",
                                      "--out", "{out}/maj3.lib", "--run-dir", "{out}/char"]])
def test_the_other_commands_refuse_a_job_count_of_zero(hrcells, tmp_path, command):
    result = hrcells("--pdk-root", PDK_ROOT, *[str(word).format(out=tmp_path) for word in command], "--jobs", 0)
    assert result.returncode != 0, result.stdout
    assert "--jobs: must be a count of 1 or more, not 0" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


def test_one_job_is_accepted(hrcells, tmp_path):
    result = hrcells("--pdk-root", PDK_ROOT, "qcrit", "--cell", "hr_maj3_x1", "--corner", "typ_1p20V_25C",
                     "--netlist", MAJ3, "--node", "Y", "--state", "000", "--charge", 1, "--jobs", 1,
                     "--dir", tmp_path / "run")
    assert result.returncode == 0, result.stderr


# run folders

@pytest.fixture(scope="module")
def measured(hrcells, tmp_path_factory):
    """One measure run of hr_maj3_x1 at typ_1p20V_25C, its folder and what it holds."""
    folder = tmp_path_factory.mktemp("measured") / "run"
    result = measure(hrcells, folder, "typ_1p20V_25C")
    assert result.returncode == 0, result.stderr
    return folder, snapshot(folder)


def test_a_failed_run_at_another_corner_leaves_the_folder_as_it_was(hrcells, measured, damaged_ngspice):
    folder, before = measured
    damaged_ngspice("arcs", "garble", "arcs.txt")

    result = measure(hrcells, folder, "slow_1p08V_125C")
    assert result.returncode == 1, result.stdout
    assert "arcs.txt" in result.stderr, result.stderr
    assert snapshot(folder) == before
    partial = folder.parent / "run.partial"
    assert (partial / "runs").is_dir(), "the failed run's sessions are kept beside the folder"
    assert not (partial / "measure.json").exists()


def test_a_run_that_succeeds_replaces_the_folder_whole(hrcells, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.json").write_text("{}\n")

    result = hrcells("--pdk-root", PDK_ROOT, "qcrit", "--cell", "hr_maj3_x1", "--corner", "typ_1p20V_25C",
                     "--netlist", MAJ3, "--node", "Y", "--state", "000", "--charge", 1, "--jobs", 1, "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert not (folder / "stale.json").exists()
    assert (folder / "header.spice").is_file()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]


def test_a_failed_fault_run_leaves_the_folder_as_it_was(hrcells, tmp_path, damaged_ngspice):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "faults.json").write_text('{"corner": "typ_1p20V_25C"}\n')
    before = snapshot(folder)
    damaged_ngspice("pm1_stuck_open", "drop")

    result = hrcells("--pdk-root", PDK_ROOT, "faults", "--cell", "hr_chk1of4_x1", "--corner", "slow_1p08V_125C",
                     "--netlist", CHK, "--jobs", 2, "--dir", folder)
    assert result.returncode == 1, result.stdout
    assert "pm1 stuck-open" in result.stderr, result.stderr
    assert snapshot(folder) == before


def test_a_file_in_place_of_the_folder_is_refused(hrcells, tmp_path):
    folder = tmp_path / "run"
    folder.write_text("not a folder\n")
    result = measure(hrcells, folder, "typ_1p20V_25C")
    assert result.returncode == 1, result.stdout
    assert f"run folder {folder} is a file" in result.stderr, result.stderr
    assert folder.read_text() == "not a folder\n"


def test_a_failed_compose_leaves_the_folder_as_it_was(hrcells, tmp_path):
    folder = tmp_path / "compose"
    folder.mkdir()
    (folder / "composition.json").write_text('{"cell": "hr_maj3_x1"}\n')
    before = snapshot(folder)

    result = hrcells("--pdk-root", PDK_ROOT, "compose", "--cell", "hr_maj3_x1", "--from",
                     REPO / "views" / "lib" / "hr_cells_typ_1p20V_25C.lib", "--yosys", "false", "--dir", folder)
    assert result.returncode == 1, result.stdout
    assert "yosys run" in result.stderr and "exited with code 1" in result.stderr, result.stderr
    assert snapshot(folder) == before
