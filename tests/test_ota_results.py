# ======================================================================
#  test_ota_results.py  kept amplifier bench figures
# ======================================================================

import importlib.util

import pytest

from nave_sizer.report import read_results

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def tool():
    spec = importlib.util.spec_from_file_location("ota_results", ROOT / "tools" / "ota_results.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ENTRIES = ('[[spec]]\nname    = "adder_pm_deg"\n\n[[spec]]\nname    = "adder_start_cm_error_mv"\n\n'
           '[[spec]]\nname    = "adder_proof_err_pct"\ncorners = ["ss_hot"]\n')
GOOD = ["row,where,value,unit,netlist"]
GOOD += [f"adder_pm_deg,{corner},70.5,,schematic" for corner in ("tt", "ss_hot", "ff_cold")]
GOOD += [f"adder_start_cm_error_mv,{corner} start={start},3.1,,schematic"
         for corner in ("tt", "ss_hot", "ff_cold") for start in (0, 1, 2)]
GOOD += ["adder_proof_err_pct,ss_hot,9.7,,schematic"]


def test_every_row_at_every_corner_is_kept():
    module = tool()
    found = module.collect("\n".join(GOOD), module.expected_rows(ENTRIES))
    assert found["adder_pm_deg"] == {"tt": 70.5, "ss_hot": 70.5, "ff_cold": 70.5}
    assert len(found["adder_start_cm_error_mv"]) == 9
    assert found["adder_proof_err_pct"] == {"ss_hot": 9.7}


@pytest.mark.parametrize("dropped", [1, 5, 13])
def test_a_missing_corner_or_start_fails(dropped):
    module = tool()
    lines = GOOD[:dropped] + GOOD[dropped + 1:]
    with pytest.raises(ValueError, match="no value at"):
        module.collect("\n".join(lines), module.expected_rows(ENTRIES))


@pytest.mark.parametrize("value", ["", "nan", "fast"])
def test_a_garbled_value_fails(value):
    module = tool()
    lines = list(GOOD)
    lines[2] = f"adder_pm_deg,ss_hot,{value},,schematic"
    with pytest.raises(ValueError):
        module.collect("\n".join(lines), module.expected_rows(ENTRIES))


def test_entries_without_rows_fail():
    with pytest.raises(ValueError):
        tool().expected_rows("[[bench]]\n")
    with pytest.raises(ValueError):
        tool().expected_rows('[[spec]]\nfigure  = "ota_op_adder.gm_us"\n')


@pytest.mark.parametrize("kit", KITS)
def test_kept_figures_are_from_the_current_decks(kit):
    """make sim must be run again after any change of a cell netlist, a deck or the entries."""
    digest, found = read_results((ROOT / "results" / kit / "ota_benches.csv").read_text())
    assert digest == tool().simulated_digest(kit)
    rows = tool().expected_rows((ROOT / "design" / kit / "ota_signoff.toml").read_text())
    assert sorted(found) == sorted(rows)


def test_digest_follows_a_changed_deck(tmp_path):
    module = tool()
    folder = tmp_path / "design" / "sky130"
    for part in ("netlist", "bench"):
        (folder / part).mkdir(parents=True)
    (folder / "netlist" / "cell.spice").write_text(".subckt cell a\n.ends\n")
    (folder / "bench" / "ota_op_adder.spice").write_text("* bench\nV1 a 0 1\n")
    (folder / "ota_signoff.toml").write_text("")
    before = module.simulated_digest("sky130", tmp_path)
    (folder / "bench" / "ota_op_adder.spice").write_text("* bench\nV1 a 0 2\n")
    assert module.simulated_digest("sky130", tmp_path) != before


def test_results_without_their_digest_are_refused():
    with pytest.raises(ValueError):
        read_results("row,where,value\nadder_pm_deg,tt,70\n")


def test_design_refuses_a_garbled_results_file(tmp_path, monkeypatch):
    from nave_sizer import design
    from nave_sizer.exceptions import InputError
    from nave_sizer.spec import load_spec

    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "ota_benches.csv").write_text("row,where,value\nadder_pm_deg,tt,70\n")
    monkeypatch.setattr(design, "RESULTS", tmp_path)
    monkeypatch.chdir(ROOT)
    with pytest.raises(InputError, match="run make sim"):
        design.sizing(load_spec("specs/decimator.toml"), "sky130")
