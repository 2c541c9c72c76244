"""Shared test set-up"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def need(*tools):
    """Fail, never skip, when a tool that a test runs is missing."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {', '.join(missing)}")


@pytest.fixture
def project_copy(tmp_path):
    """The files that a schematic-level phase run reads, in a folder of the test's own."""
    copy = tmp_path / "project"
    for name in ("signoff", "benches", "design"):
        shutil.copytree(ROOT / name, copy / name)
    return copy


def run_python(*arguments, cwd=ROOT):
    print(f"running python {' '.join(arguments)}")
    return subprocess.run([sys.executable, *arguments], cwd=cwd, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
