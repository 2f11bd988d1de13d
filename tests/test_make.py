# Make targets

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    return tmp_path


def make_pending(folder):
    result = subprocess.run(["make", "--no-print-directory", "pending"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    print(f"make pending exited {result.returncode}: {result.stdout}{result.stderr}", flush=True)
    return result


def test_pending_rows_are_printed(project):
    (project / "signoff" / "pending").write_text("# open items\n\nlowpass:drc   not laid out\n")
    result = make_pending(project)
    assert result.returncode == 0
    assert "lowpass:drc   not laid out" in result.stdout
    assert "# open items" not in result.stdout


def test_empty_pending_list_prints_none(project):
    (project / "signoff" / "pending").write_text("# open items\n\n")
    result = make_pending(project)
    assert result.returncode == 0
    assert "(none)" in result.stdout


def test_missing_pending_list_fails(project):
    result = make_pending(project)
    assert result.returncode != 0
    assert "signoff/pending is missing" in result.stderr
    assert "(none)" not in result.stdout
