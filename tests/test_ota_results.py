# ======================================================================
#  test_ota_results.py  kept amplifier bench figures
# ======================================================================

import importlib.util
import json

import pytest

from nave_sizer.report import read_results

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def tool():
    spec = importlib.util.spec_from_file_location("ota_results", ROOT / "tools" / "ota_results.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ENTRIES = 'name    = "adder_pm_deg"\nname    = "adder_start_cm_error_mv"\n'
GOOD = ["row,where,value,unit,netlist"]
GOOD += [f"adder_pm_deg,{corner},70.5,,schematic" for corner in ("tt", "ss_hot", "ff_cold")]
GOOD += [f"adder_start_cm_error_mv,{corner} start={start},3.1,,schematic"
         for corner in ("tt", "ss_hot", "ff_cold") for start in (0, 1, 2)]


def test_every_row_at_every_corner_is_kept():
    module = tool()
    found = module.collect("\n".join(GOOD), module.expected_rows(ENTRIES))
    assert found["adder_pm_deg"] == {"tt": 70.5, "ss_hot": 70.5, "ff_cold": 70.5}
    assert len(found["adder_start_cm_error_mv"]) == 9


@pytest.mark.parametrize("dropped", [1, 5])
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


@pytest.mark.parametrize("kit", KITS)
def test_kept_figures_are_from_the_current_sizing(kit):
    """make sim must be run again after any change of the sizing inputs."""
    inputs_hash, found = read_results((ROOT / "results" / kit / "ota_benches.csv").read_text())
    record = json.loads((ROOT / "design" / kit / "sizing.json").read_text())
    assert inputs_hash == record["inputs_hash"]
    rows = tool().expected_rows((ROOT / "design" / kit / "ota_signoff.toml").read_text())
    assert sorted(found) == sorted(rows)


def test_results_without_their_sizing_inputs_are_refused():
    with pytest.raises(ValueError):
        read_results("row,where,value\nadder_pm_deg,tt,70\n")
