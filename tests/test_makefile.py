import shutil
import subprocess

from conftest import ROOT


def make(folder, target):
    shutil.copy(ROOT / "Makefile", folder)
    return subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True,
                          timeout=60)


def test_path_with_capitals_is_refused(tmp_path):
    folder = tmp_path / "Clone"
    folder.mkdir()
    result = make(folder, "clean")
    assert result.returncode != 0
    assert "capital letters" in result.stderr


def test_path_in_lower_case_is_taken(tmp_path):
    folder = tmp_path / "clone"
    folder.mkdir()
    result = make(folder, "clean")
    assert result.returncode == 0, result.stderr
    assert "rm -rf build" in result.stdout
