import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def known_charge(tmp_path_factory):
    """Raw files of tests/cases/known_charge.sp, written by ngspice for this session."""
    workdir = tmp_path_factory.mktemp("known_charge")
    shutil.copy(CASES / "known_charge.sp", workdir)
    subprocess.run(["ngspice", "-b", "known_charge.sp"], cwd=workdir, check=True,
                   capture_output=True, timeout=120)
    return workdir
