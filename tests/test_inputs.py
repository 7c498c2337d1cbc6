# ======================================================================
#  test_inputs.py  refused inputs give one line and write nothing
# ======================================================================

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES
from nave_sizer.exceptions import InputError
from nave_sizer.kits import load_kit
from nave_sizer.switches import switch_cells


def refused(result, code, *words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == code, result.stderr
    assert len(lines) == 1, lines
    for word in words:
        assert word in lines[0], lines[0]


def nothing_written(folder):
    return not folder.exists() or not any(folder.rglob("*"))


def refused_source(command, case, words, tmp_path, home, run_sizer):
    result = run_sizer(command, "--kit", "all", "--spec", str(CASES / case),
                       "--out", str(tmp_path / "design"), env=home)
    refused(result, 2, *words)
    assert nothing_written(tmp_path / "design")


# ---------------------------------------------------------------------- sizing source
@pytest.mark.parametrize("case, words", [
    ("spec_missing_key.toml",    ("block.taps", "missing")),
    ("spec_unknown_key.toml",    ("block.decimations", "unknown")),
    ("spec_odd_taps.toml",       ("block.taps", "7", "odd")),
    ("spec_decimation.toml",     ("block.decimation", "3", "does not divide")),
    ("spec_zero_rate.toml",      ("block.input_rate_hz", "not positive")),
    ("spec_negative_rate.toml",  ("block.input_rate_hz", "-2000000.0", "not positive")),
    ("spec_missing_grid.toml",   ("response.grid_hz", "missing")),
    ("spec_unknown_kind.toml",   ("switch.role[2].kind", "cmos")),
    ("spec_unknown_level.toml",  ("switch.role[0].levels", "inputs")),
    ("spec_infinite_rate.toml",  ("block.input_rate_hz", "not a finite number")),
    ("spec_nan_gain.toml",       ("block.gain_db", "not a finite number")),
    ("spec_off_grid_passband.toml", ("response.passband_hz", "50400", "not a multiple")),
    ("spec_no_stages.toml",      ("cascade.stage_taps", "no stage")),
    ("spec_odd_stage.toml",      ("cascade.stage_taps[1]", "7 taps")),
    ("spec_whole_error.toml",    ("switch.error", "not a fraction")),
    ("spec_unknown_collector.toml", ("switch.role[2].collects", "output")),
    ("spec_unknown_topology.toml", ("ota.role[0].topologies", "folded_cascode, two_stage")),
    ("spec_missing_device.toml", ("ota.two_stage.driver", "missing")),
    ("spec_unknown_loop.toml",   ("ota.role[0].loop", "bottoms")),
    ("spec_unknown_feedback.toml", ("ota.role[0].feedback", "feedbacks")),
    ("spec_whole_proof_error.toml", ("ota.proof_error", "not a fraction")),
    ("spec_whole_gain_error.toml", ("ota.gain_error", "not a fraction")),
    ("spec_missing_gain_error.toml", ("ota.gain_error", "missing")),
    ("spec_unknown_proof_corner.toml", ("ota.proof_corner", "ss_warm")),
    ("spec_half_adder.toml",     ("capacitors.adder_ratio", "take turns")),
    ("spec_no_limits.toml",      ("rows.limits", "signoff/nofile_", "no such file")),
    ("spec_missing_sigmas.toml", ("ota.cross_sigmas", "missing")),
    ("spec_garbled_sigmas.toml", ("ota.cross_sigmas", "expected float", "four")),
])
def test_bad_source_is_refused(case, words, tmp_path, home, run_sizer):
    refused_source("size", case, words, tmp_path, home, run_sizer)


@pytest.mark.parametrize("case, words", [
    ("spec_odd_taps.toml",       ("block.taps", "odd")),
    ("spec_unknown_level.toml",  ("switch.role[0].levels", "inputs")),
])
def test_design_refuses_the_same_sources(case, words, tmp_path, home, run_sizer):
    refused_source("design", case, words, tmp_path, home, run_sizer)


@pytest.mark.parametrize("case, words", [
    ("spec_small_budget.toml",    ("fir:", "100 units", "closest")),
    ("spec_tight_injection.toml", ("switch.role[2]", "injection", "ff_cold")),
    ("spec_no_slot.toml",         ("phases:", "used up", "non-overlap")),
    ("spec_no_headroom.toml",     ("ota: accumulator", "no topology", "500 mV")),
])
def test_infeasible_source_stops_the_sizing(case, words, tmp_path, home, run_sizer):
    result = run_sizer("size", "--kit", "sky130", "--spec", str(CASES / case),
                       "--out", str(tmp_path / "design"), env=home)
    refused(result, 3, *words)
    assert nothing_written(tmp_path / "design")


def test_missing_source_is_refused(tmp_path, home, run_sizer):
    result = run_sizer("size", "--kit", "sky130", "--spec", str(tmp_path / "none.toml"),
                       "--out", str(tmp_path / "design"), env=home)
    refused(result, 2, "none.toml", "no such file")


def test_garbled_source_is_refused(tmp_path, home, run_sizer):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[block\nname = nave_dec8\n")
    result = run_sizer("size", "--kit", "sky130", "--spec", str(garbled),
                       "--out", str(tmp_path / "design"), env=home)
    refused(result, 2, "garbled.toml", "not TOML")


def test_cases_are_current(tmp_path):
    """The refused sources are the real source with one edit each."""
    before = {path.name: path.read_text() for path in CASES.glob("spec_*.toml")}
    result = subprocess.run([sys.executable, str(CASES / "make_cases.py")], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    after = {path.name: path.read_text() for path in CASES.glob("spec_*.toml")}
    assert after == before


# ---------------------------------------------------------------------- kits
@pytest.mark.parametrize("command", ["size", "design"])
def test_unknown_kit_is_refused(command, tmp_path, home, run_sizer):
    result = run_sizer(command, "--kit", "nokit", "--out", str(tmp_path / "design"), env=home)
    refused(result, 2, "nokit")
    assert not (tmp_path / "design").exists()


def test_kit_without_process_is_refused(tmp_path, home, run_sizer):
    empty = tmp_path / "pdk"
    empty.mkdir()
    result = run_sizer("size", "--kit", "sky130", "--out", str(tmp_path / "design"),
                       env=dict(home, PDK_ROOT=str(empty)))
    refused(result, 2, "sky130A", "PDK_ROOT")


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


def test_failed_kit_leaves_every_kit_old(tmp_path, home, run_sizer):
    """A netlister that fails on sky130 alone leaves the SG13G2 design unwritten too."""
    out = tmp_path / "design"
    folder = tmp_path / "bin"
    folder.mkdir()
    real = shutil.which("xschem")
    failing = folder / "xschem"
    failing.write_text(f'#!/bin/sh\ncase "$*" in *sky130A*) exit 1 ;; esac\nexec {real} "$@"\n')
    failing.chmod(0o755)
    result = run_sizer("design", "--kit", "all", "--out", str(out),
                       env=dict(home, PATH=f"{folder}:{os.environ['PATH']}"))
    assert result.returncode == 1 and "xschem" in result.stderr
    assert nothing_written(out)


def test_cells_without_sizing_record_is_refused(tmp_path, home, run_sizer):
    result = run_sizer("cells", "--kit", "sky130", "--design", str(tmp_path), env=home)
    refused(result, 2, "sizing.json", "no such file")


def test_cells_of_garbled_sizing_record_is_refused(tmp_path, home, run_sizer):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "sizing.json").write_text('{"kit": "sky130", ')
    result = run_sizer("cells", "--kit", "sky130", "--design", str(tmp_path), env=home)
    refused(result, 2, "sizing.json", "not JSON")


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


def test_negative_length_is_refused():
    with pytest.raises(InputError, match="not positive"):
        switch_cells(entry(2.0, -0.15), load_kit("sky130"))


def test_zero_fingers_are_refused():
    with pytest.raises(InputError, match="fingers"):
        switch_cells(entry(2.0, 0.15, fingers=0), load_kit("sky130"))
