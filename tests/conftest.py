import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
HRCELLS = REPO / "build" / "bin" / "hrcells"
STAND_IN = REPO / "tests" / "cases" / "faults" / "ngspice_stand_in.sh"


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def hrcells():
    """Runs build/bin/hrcells from the repository root, as the Makefile does."""
    assert HRCELLS.is_file(), f"{HRCELLS} is missing, build it with cmake first"

    def run(*args):
        return subprocess.run([str(HRCELLS), *map(str, args)], cwd=REPO,
                              capture_output=True, text=True, timeout=300)

    return run


@pytest.fixture
def damaged_ngspice(tmp_path, monkeypatch):
    """Puts the ngspice stand-in first on PATH; damaged_ngspice(session, damage, file) picks what it damages."""
    assert STAND_IN.read_text().startswith("# Test stand-in for ngspice")
    real = shutil.which("ngspice")
    assert real, "no ngspice on PATH"
    stand_in = tmp_path / "stand_in_bin" / "ngspice"
    stand_in.parent.mkdir()
    shutil.copy(STAND_IN, stand_in)
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STAND_IN_NGSPICE", real)

    def damage(session, how, file="reads.txt"):
        monkeypatch.setenv("STAND_IN_SESSION", session)
        monkeypatch.setenv("STAND_IN_DAMAGE", how)
        monkeypatch.setenv("STAND_IN_FILE", file)

    return damage
