# ======================================================================
#  test_sizing.py  sizing source, kit data and the sizing record
# ======================================================================

import copy
import json
import os
import re
import tomllib

import pytest

from nave_sizer import sizing
from nave_sizer.kits import load_kit
from nave_sizer.sizing import size
from nave_sizer.spec import load_spec

from conftest import ROOT

KITS    = {"sky130": "decimator_sky130", "ihp-sg13g2": "decimator_sg13g2"}
MODELS  = os.path.join(os.environ.get("PDK_ROOT", ""), "{pdk}", "{path}")


def spec():
    return load_spec(ROOT / "specs" / "decimator.toml")


def record(kit):
    return json.loads((ROOT / "design" / kit / "sizing.json").read_text())


# ---------------------------------------------------------------------- limits and kit data
@pytest.mark.parametrize("kit, config", KITS.items())
def test_response_limits_are_the_specification(kit, config):
    with open(ROOT / "signoff" / f"{config}.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    response = spec()["response"]
    assert rows["passband_hi"]["max"] == response["passband_db"]
    assert rows["passband_lo"]["min"] == -response["passband_db"]
    assert rows["attenuation"]["min"] == response["attenuation_db"]
    assert rows["attenuation_mc"]["min"] == response["attenuation_db"]
    assert rows["dr"]["min"] == spec()["capacitors"]["dr_db"]


@pytest.mark.parametrize("kit, config", KITS.items())
def test_kit_corners_are_the_sign_off_corners(kit, config):
    with open(ROOT / "signoff" / f"{config}.limits.toml", "rb") as handle:
        locked = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    corners = load_kit(kit)["corner"]
    assert sorted(name for name, corner in corners.items() if corner["signoff"]) == sorted(locked)
    for name, corner in locked.items():
        assert corners[name]["process"] == corner["process"]
        assert corners[name]["supply_v"] == pytest.approx(corner["vdd"])
        assert corners[name]["temp_c"] == corner["temp"]


NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def parameter(path, name):
    """Nominal value plus the corner offset of a sky130 .param line."""
    for line in open(path):
        found = re.match(rf"\.param\s+{name}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", line.strip())
        if found:
            return float(found.group(1)) + float(found.group(2))
    raise AssertionError(f"{name} not in {path}")


def test_sky130_capacitor_corners_are_the_models():
    kit = load_kit("sky130")
    folder = MODELS.format(pdk="sky130A", path="libs.tech/combined/continuous")
    for corner, file in (("nominal", "nom"), ("high", "high"), ("low", "low")):
        path = os.path.join(folder, f"parameters_cap_{file}.spice")
        assert kit["capacitor"]["area_ff_um2"][corner] == pytest.approx(parameter(path, "sw_cap_mim_ca") * 1e15)
        assert kit["capacitor"]["edge_um"][corner] == pytest.approx(parameter(path, "sw_cap_mim_dw") * 1e6)


def test_sg13g2_capacitor_corners_are_the_models():
    kit = load_kit("ihp-sg13g2")
    folder = MODELS.format(pdk="ihp-sg13g2", path="libs.tech/ngspice/models")
    text = open(os.path.join(folder, "cornerCAP.lib")).read()
    for corner, section in (("nominal", "cap_typ"), ("high", "cap_wcs"), ("low", "cap_bcs")):
        body = re.search(rf"\.LIB {section}\n(.*?)\.ENDL", text, re.S).group(1)
        value = re.search(r"cap_carea\s*=\s*([0-9.]+\*)?([0-9.eE+-]+)", body)
        area = float(value.group(2)) * (float(value.group(1)[:-1]) if value.group(1) else 1.0)
        assert kit["capacitor"]["area_ff_um2"][corner] == pytest.approx(area * 1e15)
    model = open(os.path.join(folder, "capacitors_mod.lib")).read()
    perimeter = float(re.search(r"model cmim_core C \(.*CJSW=([0-9.eE+-]+)", model).group(1))
    assert all(value == pytest.approx(perimeter * 1e15) for value in kit["capacitor"]["perimeter_ff_um"].values())


# ---------------------------------------------------------------------- the record
@pytest.mark.parametrize("kit", KITS)
def test_record_holds_a_symmetric_set_within_budget(kit):
    found = record(kit)
    counts = found["coefficients"]["counts"]
    assert counts == counts[::-1] and len(counts) == 8
    assert sorted(found["coefficients"]["paths"][0]) == sorted(found["coefficients"]["paths"][1])
    assert found["capacitors"]["units"] <= spec()["capacitors"]["unit_budget"]
    assert found["coefficients"]["margins_db"]["passband"] >= spec()["response"]["passband_margin_db"]
    assert found["coefficients"]["margins_db"]["attenuation"] >= spec()["response"]["attenuation_margin_db"]


@pytest.mark.parametrize("kit", KITS)
def test_every_switch_cell_comes_from_a_role(kit):
    found = record(kit)
    scaled = {tap[key] for tap in found["tracking"]["taps"] for key in ("input_cell", "clamp_cell")}
    assert sorted(found["cells"]) == sorted({role["cell"] for role in found["switches"].values()} | scaled)
    for role in found["switches"].values():
        cell = found["cells"][role["cell"]]
        assert {device["role"]: device["w_um"] for device in cell["devices"]} == \
            {name: size["w_um"] for name, size in role["sizes"].items()}


def test_sizing_does_not_depend_on_corner_order(monkeypatch):
    forward = size(spec(), "sky130")[1]
    kit = load_kit("sky130")
    reverse = copy.deepcopy(kit)
    reverse["corner"] = dict(reversed(list(kit["corner"].items())))
    monkeypatch.setattr(sizing, "load_kit", lambda name: reverse)
    backward = size(spec(), "sky130")[1]
    assert backward["cells"] == forward["cells"]
    assert backward["capacitors"]["side_um"] == forward["capacitors"]["side_um"]


@pytest.mark.parametrize("kit", ["ihp-sg13g2"])
def test_sizing_over_processes_gives_the_committed_record(kit):
    """The topologies sized in four processes, each with empty caches, give the committed record.
    test_committed_design_is_current holds the same record against make design, which sizes each
    kit in one process on a machine of two cores."""
    found = sizing.tidy(size(spec(), kit, cores=4)[1])
    committed = record(kit)
    for key, value in found.items():
        assert json.loads(json.dumps(value)) == committed[key], key


def test_sizing_runs_no_simulator(tmp_path, home, run_sizer):
    """Sizing both kits with no ngspice or xschem on the path."""
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_sizer("size", "--kit", "all", "--out", str(tmp_path / "design"),
                       env=dict(home, PATH=str(empty)))
    assert result.returncode == 0, result.stderr
    for kit in KITS:
        assert (tmp_path / "design" / kit / "sizing.md").read_text() == \
            (ROOT / "design" / kit / "sizing.md").read_text()


def test_every_switch_miss_stands_in_pending():
    short = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
    listed = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
              if line.startswith("corner:")}
    missed = {f"corner:{short[kit]}:{miss['corner']}:{role['cell']}"
              for kit in KITS for role in record(kit)["switches"].values() for miss in role["misses"]}
    assert listed == missed


@pytest.mark.parametrize("kit, config", KITS.items())
def test_sign_off_lists_every_cell_of_the_design(kit, config):
    with open(ROOT / "signoff" / f"{config}.toml", "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    found = record(kit)
    assert sorted(listed) == sorted([*found["cells"], *found["amplifier_cells"], "nave_capbank", "nave_dec8"])


# ---------------------------------------------------------------------- common mode on the solved bias
def scored(monkeypatch, peak, height=lambda shift: 0.0):
    """solved_shift with a score whose held margin peaks at peak."""
    monkeypatch.setattr(sizing, "kit_design", lambda kit, design: design)
    monkeypatch.setattr(sizing, "shift_score",
                        lambda kit, design, gm_ids, chosen, moves, shift: (height(shift), -abs(shift - peak)))
    return sizing.solved_shift({}, {}, {}, {}, {}, 0.0)


@pytest.mark.parametrize("peak", [-0.0325, 0.0, 0.0175, 0.05])
def test_solved_shift_finds_the_greatest_held_margin(monkeypatch, peak):
    shift, margin = scored(monkeypatch, peak)
    assert shift == pytest.approx(peak, abs=1e-9)
    assert margin == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(-0.02, 0.03), (0.03, -0.02)])
def test_solved_shift_puts_vdsat_before_the_held_margin(monkeypatch, low, high):
    # the held margin peaks at high, but only shifts near low keep VDsat plus the headroom
    shift, _ = scored(monkeypatch, high, lambda shift: 0.0 if abs(shift - low) < 0.006 else -0.01)
    assert abs(shift - low) < 0.006
    assert shift == pytest.approx(low + 0.005 * (1 if high > low else -1), abs=1e-9)


def test_solved_shift_with_no_shift_inside_the_tables_stops(monkeypatch):
    monkeypatch.setattr(sizing, "kit_design", lambda kit, design: design)
    monkeypatch.setattr(sizing, "shift_score", lambda *arguments: None)
    with pytest.raises(sizing.InfeasibleError, match="common mode"):
        sizing.solved_shift({}, {}, {}, {}, {}, 0.0)
