# The study's document writers refuse a run given twice, on the synthetic records of report_study

import os

import pytest

import report_study


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return report_study.build_study(tmp_path_factory.mktemp("study"))


def test_faults_doc_takes_one_cell_at_two_corners(hrcells, study, tmp_path):
    runs = [study / "faults" / f"hr_chk1of4_x1_{corner}" for corner in report_study.CORNERS]
    result = hrcells("faults-doc", "--run", runs[0], "--run", runs[1], "--out", tmp_path / "faults.md")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "faults.md").read_text().count("hr_chk1of4_x1") >= 2


@pytest.mark.parametrize("second", ["same", "slash", "copy"])
def test_faults_doc_refuses_a_run_given_twice(hrcells, study, tmp_path, second):
    run = study / "faults" / "hr_chk1of4_x1_typ_1p20V_25C"
    other = {"same": run, "slash": f"{run}{os.sep}", "copy": tmp_path / "copy"}[second]
    if second == "copy":
        other.mkdir()
        (other / "faults.json").write_bytes((run / "faults.json").read_bytes())
    result = hrcells("faults-doc", "--run", run, "--run", other, "--out", tmp_path / "faults.md")
    assert result.returncode == 1, result.stdout
    cause = {"same": f"run folder {run} is given twice", "slash": f"run folder {other} is given twice (also as {run})",
             "copy": "are both hr_chk1of4_x1 at typ_1p20V_25C, so the document would hold that run twice"}[second]
    assert cause in result.stderr, result.stderr
    assert not (tmp_path / "faults.md").exists()


@pytest.mark.parametrize("subject", ["hr_maj3_x1", "hr_maj3_x1_composition"])
def test_qcrit_doc_refuses_a_run_given_twice(hrcells, study, tmp_path, subject):
    run = study / "qcrit" / f"{subject}_typ_1p20V_25C"
    result = hrcells("qcrit-doc", "--run", run, "--run", run, "--spacing", tmp_path / "spacing.json",
                     "--out", tmp_path / "qcrit.md")
    assert result.returncode == 1, result.stdout
    assert f"qcrit-doc: run folder {run} is given twice" in result.stderr, result.stderr
    assert not (tmp_path / "qcrit.md").exists()


def test_qcrit_doc_tells_a_composition_from_its_cell(hrcells, study, tmp_path):
    runs = [study / "qcrit" / "hr_maj3_x1_typ_1p20V_25C", study / "qcrit" / "hr_maj3_x1_composition_typ_1p20V_25C"]
    result = hrcells("qcrit-doc", "--run", runs[0], "--run", runs[1], "--spacing", tmp_path / "spacing.json",
                     "--out", tmp_path / "qcrit.md")
    assert result.returncode == 1, result.stdout
    assert "twice" not in result.stderr and "spacing" in result.stderr, result.stderr
