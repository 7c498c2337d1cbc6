# ======================================================================
#  test_amplifier_cells.py  amplifier cell records and netlists
# ======================================================================

import json
import re

import pytest

from nave_sizer import amplifier_cells, schematic
from nave_sizer.kits import load_kit

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def record(kit_name):
    return json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())


# ---------------------------------------------------------------------- mirrors
def test_reference_finger_is_at_least_the_layout_minimum():
    kit = load_kit("sky130")
    least = kit["fingers"]["min_um"]
    device = {"role": "n", "w_um": 10.0, "l_um": 1.0}
    below = amplifier_cells.reference(kit, device, 0.99 * least / 10, 1.0)
    above = amplifier_cells.reference(kit, device, 1.05 * least / 10, 1.0)
    assert below["w_um"] == pytest.approx(least)
    assert above["w_um"] == pytest.approx(1.05 * least, abs=0.01)
    assert below["fingers"] == above["fingers"] == 1


def test_mirror_takes_the_current_ratio_in_whole_fingers():
    finger = {"role": "p", "w_um": 3.11, "l_um": 1.0, "fingers": 1}
    device = {"role": "p", "w_um": 31.0, "l_um": 1.0}
    tail = amplifier_cells.mirrored(device, finger, 20.48e-6, 2.048e-6)
    assert tail["fingers"] == 10
    assert tail["w_um"] == pytest.approx(31.1)


@pytest.mark.parametrize("kit_name", KITS)
def test_every_mirror_in_a_cell_shares_its_reference_finger(kit_name):
    for cell in record(kit_name)["amplifier_cells"].values():
        parts = cell["devices"]
        width = parts["bias_p"]["w_um"] / parts["bias_p"]["fingers"]
        for name in ("tail", "source"):
            assert parts[name]["w_um"] / parts[name]["fingers"] == pytest.approx(width, abs=1e-6), name
        if cell["topology"] == "two_stage":
            finger = parts["load_diode"]["w_um"] / parts["load_diode"]["fingers"]
            for name in ("load_cross", "driver", "replica_driver"):
                assert parts[name]["w_um"] / parts[name]["fingers"] == pytest.approx(finger, abs=1e-6), name


# ---------------------------------------------------------------------- bias devices
@pytest.mark.parametrize("ratio, least, expected", [(0.02, 175.0, 175e-15), (0.1, 175.0, 0.1e-12),
                                                    (0.02, 10.0, 20e-15)])
def test_cmfb_capacitor_takes_the_larger_of_ratio_and_least(ratio, least, expected):
    design = {"cmfb_ratio": ratio, "cmfb_least_ff": least}
    assert amplifier_cells.cmfb_capacitance(design, 1e-12) == pytest.approx(expected)


# ---------------------------------------------------------------------- netlists
@pytest.mark.parametrize("kit_name", KITS)
def test_amplifier_netlists_hold_only_kit_devices(kit_name):
    kit = load_kit(kit_name)
    models = {device["model"] for device in kit["device"].values()}
    models |= {kit["capacitor"]["model"], kit["resistor"]["model"]}
    found = record(kit_name)["amplifier_cells"]
    assert found
    for name in found:
        text = (ROOT / "design" / kit_name / "netlist" / f"{name}.spice").read_text()
        body = [line for line in text.splitlines() if line and line[0] not in "*.+"]
        assert body, name
        for line in body:
            assert line[0] in "Xx", line
            assert not re.search(r"\bm\s*=\s*(?!1\b)", line), line
            assert any(re.search(rf"\s{re.escape(model)}(\s|$)", line) for model in models), line


@pytest.mark.parametrize("kit_name", KITS)
def test_amplifier_netlists_follow_the_port_order(kit_name):
    for name in record(kit_name)["amplifier_cells"]:
        text = (ROOT / "design" / kit_name / "netlist" / f"{name}.spice").read_text()
        line = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1)
        assert line.split() == list(amplifier_cells.PORTS)


@pytest.mark.parametrize("kit_name", KITS)
def test_amplifier_cells_follow_their_topology(kit_name):
    found = record(kit_name)
    for role, amplifier in found["amplifiers"].items():
        name = amplifier_cells.cell_name(amplifier["topology"], role)
        assert found["amplifier_cells"][name]["topology"] == amplifier["topology"]
        text = (ROOT / "design" / kit_name / "netlist" / f"{name}.spice").read_text()
        assert ("XMtriode" in text) == (amplifier["topology"] == "folded_cascode")
        assert ("XRnull" in text) == (amplifier["topology"] == "two_stage")


# ---------------------------------------------------------------------- datasheet
@pytest.mark.parametrize("template", ["nave_ota.sch.j2", "nave_ota2.sch.j2"])
def test_datasheet_connections_follow_the_templates(template):
    text = (ROOT / "templates" / "xschem" / template).read_text()
    drawn = re.findall(r"draw\.(?:mos|string)\('(\w+)', parts\.(\w+), -?\d+, -?\d+, '(\w+)', '(\w+)', '(\w+)', "
                       r"'(\w+)'\)", text)
    assert drawn
    sheet = (ROOT / "doc" / "ota.rst").read_text()
    for row in drawn:
        listed = "\n".join([f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]])
        assert listed in sheet, row[0]


# ---------------------------------------------------------------------- solved operating point
@pytest.mark.parametrize("kit_name", KITS)
def test_solved_devices_are_those_of_the_netlists(kit_name):
    """The engine's connections of every saturated device are the drawn cell's, device for device."""
    kit = load_kit(kit_name)
    for name, cell in record(kit_name)["amplifier_cells"].items():
        netlist = (ROOT / "design" / kit_name / "netlist" / f"{name}.spice").read_text()
        drawn = {device["instance"]: (device["nets"], device["l_um"])
                 for device in schematic.saturated_devices(kit, netlist)}
        solved = {device["instance"]: (device["nets"], device["l_um"])
                  for device in amplifier_cells.saturated(cell)}
        assert solved == drawn, name
        for corner, found in cell["operating"].items():
            assert sorted(found["nodes_v"]) == sorted(amplifier_cells.PLACED[cell["topology"]])
            for peak in ("+", "-"):
                assert sorted(found["devices"][peak]) == sorted(drawn), (name, corner, peak)


@pytest.mark.parametrize("kit_name", KITS)
def test_solved_outputs_sit_at_the_common_mode_and_its_peaks(kit_name):
    sized = record(kit_name)
    for cell in sized["amplifier_cells"].values():
        for corner, found in cell["operating"].items():
            supply = sized["corners"][corner]["supply_v"]
            level = sized["levels"]["path" if cell["role"] == "accumulator" else "output"] * supply
            assert found["nodes_v"]["outp"] == pytest.approx(level, abs=1e-6)
            assert found["nodes_v"]["outn"] == pytest.approx(level, abs=1e-6)
