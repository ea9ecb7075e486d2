import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
HRCELLS = REPO / "build" / "bin" / "hrcells"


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
