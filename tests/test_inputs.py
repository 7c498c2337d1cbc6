# ======================================================================
#  test_inputs.py  refused inputs give exit 2 and one line
# ======================================================================

import os

import pytest

from nave_sizer.errors import InputError
from nave_sizer.kits import load_kit
from nave_sizer.switches import switch_cells


def refused(result, *words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, lines
    for word in words:
        assert word in lines[0], lines[0]


# ---------------------------------------------------------------------- sizing source
@pytest.mark.parametrize("case, words", [
    ("spec_missing_key.toml",     ("block.taps", "missing")),
    ("spec_unknown_key.toml",     ("block.decimations", "unknown")),
    ("spec_narrow_finger.toml",   ("switch.sky130[0].n.w_um", "0.4 um", "0.42 um")),
    ("spec_negative_length.toml", ("switch.sky130[1].p.l_um", "-0.15")),
    ("spec_unknown_kind.toml",    ("switch.sky130[2].kind", "cmos")),
])
def test_bad_source_is_refused(case, words, cases, tmp_path, home, run_sizer):
    result = run_sizer("design", "--kit", "sky130", "--spec", str(cases / case),
                       "--out", str(tmp_path / "design"), env=home)
    refused(result, *words)
    assert not (tmp_path / "design").exists() or not any((tmp_path / "design").iterdir())


def test_missing_source_is_refused(tmp_path, home, run_sizer):
    result = run_sizer("design", "--kit", "sky130", "--spec", str(tmp_path / "none.toml"),
                       "--out", str(tmp_path / "design"), env=home)
    refused(result, "none.toml", "no such file")


def test_garbled_source_is_refused(tmp_path, home, run_sizer):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[block\nname = nave_dec8\n")
    result = run_sizer("design", "--kit", "sky130", "--spec", str(garbled),
                       "--out", str(tmp_path / "design"), env=home)
    refused(result, "garbled.toml", "not TOML")


# ---------------------------------------------------------------------- kits
def test_unknown_kit_is_refused(tmp_path, home, run_sizer):
    result = run_sizer("design", "--kit", "nokit", "--out", str(tmp_path / "design"), env=home)
    refused(result, "nokit")
    assert not (tmp_path / "design").exists()


def test_kit_without_process_is_refused(tmp_path, home, run_sizer):
    empty = tmp_path / "pdk"
    empty.mkdir()
    result = run_sizer("design", "--kit", "sky130", "--out", str(tmp_path / "design"),
                       env=dict(home, PDK_ROOT=str(empty)))
    refused(result, "sky130A", "PDK_ROOT")


def test_missing_netlister_leaves_the_old_design(tmp_path, home, run_sizer):
    out = tmp_path / "design"
    assert run_sizer("design", "--kit", "sky130", "--out", str(out), env=home).returncode == 0
    before = {p: p.read_bytes() for p in out.rglob("*") if p.is_file()}
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_sizer("design", "--kit", "sky130", "--out", str(out),
                       env=dict(home, PATH=str(empty)))
    assert result.returncode == 1 and "xschem" in result.stderr
    assert {p: p.read_bytes() for p in out.rglob("*") if p.is_file()} == before


# ---------------------------------------------------------------------- size limits
def entry(w_um, l_um, fingers=2):
    return [{"name": "nave_sw_n", "kind": "nmos",
             "n": {"w_um": w_um, "l_um": l_um, "fingers": fingers}}]


def test_finger_at_the_kit_minimum_is_taken():
    kit = load_kit("sky130")
    cells = switch_cells(entry(0.84, 0.15), kit)
    assert cells["nave_sw_n"]["devices"][0]["w_um"] == 0.84


def test_finger_just_under_the_kit_minimum_is_refused():
    kit = load_kit("sky130")
    with pytest.raises(InputError, match="0.419"):
        switch_cells(entry(0.838, 0.15), kit)


def test_length_just_under_the_kit_minimum_is_refused():
    kit = load_kit("ihp-sg13g2")
    switch_cells(entry(2.0, 0.13), kit)
    with pytest.raises(InputError, match="0.129"):
        switch_cells(entry(2.0, 0.129), kit)


def test_zero_fingers_are_refused():
    with pytest.raises(InputError, match="fingers"):
        switch_cells(entry(2.0, 0.15, fingers=0), load_kit("sky130"))
