# ======================================================================
#  conftest.py  shared helpers for the tests
# ======================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def sizer(*arguments, env=None, cwd=ROOT):
    env = dict(os.environ if env is None else env, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "nave_sizer", *arguments], capture_output=True,
                          text=True, cwd=cwd, env=env)


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_sizer():
    return sizer


@pytest.fixture
def home(tmp_path):
    """An empty HOME with the .xschem folder that xschem needs."""
    folder = tmp_path / "home"
    (folder / ".xschem").mkdir(parents=True)
    return dict(os.environ, HOME=str(folder))
