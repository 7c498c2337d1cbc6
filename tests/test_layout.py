# ======================================================================
#  test_layout.py  switch layout generator on sky130
# ======================================================================

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

GENERATOR = ROOT / "layout" / "sky130" / "nave_sw.tcl"


def draw(cell, sizing, out):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    magicrc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic",
                           "sky130A.magicrc")
    environment = dict(os.environ, NAVE_CELL=cell, NAVE_SIZING=str(sizing), NAVE_OUT=str(out))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, str(GENERATOR)],
                          capture_output=True, text=True, env=environment, cwd=ROOT,
                          stdin=subprocess.DEVNULL, timeout=300)


def test_finger_at_the_layout_minimum_is_drawn(tmp_path):
    result = draw("nave_sw_n", CASES / "sizing_finger_at.json", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "nave_sw_n.gds").stat().st_size > 0


def test_finger_under_the_layout_minimum_is_refused(tmp_path):
    result = draw("nave_sw_n", CASES / "sizing_finger_under.json", tmp_path)
    messages = [line for line in result.stderr.splitlines() if line.startswith("nave_sw.tcl:")]
    assert result.returncode == 2
    assert len(messages) == 1 and "0.83" in messages[0] and "0.84" in messages[0]
    assert not (tmp_path / "nave_sw_n.gds").exists()


def test_missing_sizing_is_refused(tmp_path):
    result = draw("nave_sw_n", tmp_path / "none.json", tmp_path)
    assert result.returncode == 2 and "none.json" in result.stderr


def test_cell_not_in_sizing_is_refused(tmp_path):
    result = draw("nave_sw_x", ROOT / "design" / "sky130" / "sizing.json", tmp_path)
    assert result.returncode == 2 and "nave_sw_x" in result.stderr
