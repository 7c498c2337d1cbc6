# ======================================================================
#  test_switches.py  switch sizing against hand calculations
# ======================================================================

import copy
import json
import math

import numpy as np
import pytest

from nave_sizer import capacitors, phases, switches
from nave_sizer.exceptions import InfeasibleError, InputError
from nave_sizer.kits import load_kit, table_folder
from nave_sizer.spec import load_spec

from conftest import ROOT

LOADS = {"unit": 1, "copy": 12, "summing": 24, "adder": 24}


def side(kit_name):
    return json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())["capacitors"]["side_um"]


def spec():
    return load_spec(ROOT / "specs" / "decimator.toml")


def role(source, name):
    return next(entry for entry in source["switch"]["role"] if entry["name"] == name)


def raw(kit_name, corner, key):
    """One array of a committed table, read without the product's lookup code."""
    with np.load(table_folder(kit_name) / f"{corner}.npz") as data:
        return np.array(data["switch_vs"]), np.array(data[key])


def agrees(found, expected, tolerance=0.005):
    return abs(found - expected) <= tolerance * abs(expected)


def swings(kit_name):
    moves = json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())["movements"]
    return {"input": 1.0, "summing": 0.0, "path": moves["accumulator"]["peak"], "output": moves["adder"]["peak"]}


def size(kit, source, name):
    entry = role(source, name)
    return switches.size_role(kit, source, entry, LOADS, side(kit["name"]), "role", phases.plan(source),
                              swings(kit["name"]))


# ---------------------------------------------------------------------- on-resistance
@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_on_resistance_by_hand(kit_name):
    """The NMOS at the summing level, from the raw table at ss_hot."""
    kit = load_kit(kit_name)
    sized = size(kit, spec(), "bottom")
    level = kit["level"]["summing"]["common_mode"] * kit["corner"]["ss_hot"]["supply_v"]
    assert level == pytest.approx({"sky130": 0.162, "ihp-sg13g2": 0.216}[kit_name])
    grid, conductance = raw(kit_name, "ss_hot", "n_switch_g_on")
    hand = 1 / (sized["sizes"]["n"]["w_um"] * np.interp(level, grid, conductance[0]))
    found = sized["ron_ohm"]["ss_hot"]
    assert agrees(found, hand)
    assert not agrees(found, 2 * hand) and not agrees(found, hand / 2)


def test_transmission_gate_resistance_by_hand():
    """Both devices of the sampling gate, least conductance over the input swing at ss_hot."""
    kit = load_kit("sky130")
    sized = size(kit, spec(), "sample")
    supply = kit["corner"]["ss_hot"]["supply_v"]
    middle = 0.5 * supply
    levels = np.linspace(middle - 0.4, middle + 0.4, 2001)
    grid, n = raw("sky130", "ss_hot", "n_switch_g_on")
    _, p = raw("sky130", "ss_hot", "p_switch_g_on")
    total = sized["sizes"]["n"]["w_um"] * np.interp(levels, grid, n[0]) \
        + sized["sizes"]["p"]["w_um"] * np.interp(levels, grid, p[0])
    hand = 1 / total.min()
    assert agrees(sized["ron_ohm"]["ss_hot"], hand)
    assert not agrees(sized["ron_ohm"]["ss_hot"], 2 * hand)


def test_width_that_on_resistance_needs_by_hand():
    """With the layout minimum taken away the drawn width is the settling need itself."""
    kit = copy.deepcopy(load_kit("sky130"))
    kit["fingers"]["min_um"] = kit["fingers"]["switch_min_um"] = 0.42
    source = spec()
    sized = size(kit, source, "summing")
    entry = role(source, "summing")
    slot = 1 / 2e6 - 2 * 5e-9
    load = capacitors.unit_capacitance_ff(kit["capacitor"], side("sky130"), "high") * 24 * 1e-15
    level = 0.1 * kit["corner"]["ss_hot"]["supply_v"]
    grid, conductance = raw("sky130", "ss_hot", "n_switch_g_on")
    hand = math.log(1000) * load / (entry["ron_share"] * slot * np.interp(level, grid, conductance[0]))
    assert sized["ron_corner"] == "ss_hot"
    assert sized["sizes"]["n"]["w_um"] == pytest.approx(math.ceil(hand / 0.01) * 0.01)
    assert sized["tau_ns"] <= sized["tau_budget_ns"]


# ---------------------------------------------------------------------- injection
def test_injection_by_hand():
    """The NMOS at the summing level at ff_cold: half the channel charge and the overlap."""
    kit = load_kit("sky130")
    sized = size(kit, spec(), "bottom")
    supply = kit["corner"]["ff_cold"]["supply_v"]
    level = 0.1 * supply
    grid, on = raw("sky130", "ff_cold", "n_switch_cgg_on")
    _, off = raw("sky130", "ff_cold", "n_switch_cgg_off")
    _, vth = raw("sky130", "ff_cold", "n_switch_vth_on")
    on, off, vth = (np.interp(level, grid, array[0]) for array in (on, off, vth))
    charge = sized["sizes"]["n"]["w_um"] * ((on - off) * (supply - level - vth) / 2 + off / 2 * supply)
    # eight openings a sample end in the summing capacitor of 24 units
    summing = capacitors.unit_capacitance_ff(kit["capacitor"], side("sky130"), "low") * 24 * 1e-15
    hand = 8 * charge * role(spec(), "bottom")["residue"] / summing * 1e3
    assert agrees(sized["injection_mv"]["ff_cold"], hand, 0.01)
    assert not agrees(sized["injection_mv"]["ff_cold"], 2 * hand, 0.01)


def test_transmission_gate_charges_cancel_in_part():
    kit = load_kit("sky130")
    levels = np.array([0.9])
    n = abs(switches.injection(kit, "nmos", "tt", 1.0, levels)[0])
    p = abs(switches.injection(kit, "pmos", "tt", 1.0, levels)[0])
    gate = abs(switches.injection(kit, "tgate", "tt", 1.0, levels)[0])
    assert gate < max(n, p) and gate == pytest.approx(abs(n - p))


def test_injection_budget_just_past_the_found_error():
    kit = load_kit("sky130")
    source = spec()
    found = size(kit, source, "bottom")
    error_mv = found["injection_mv"][found["injection_corner"]]
    full_mv = source["switch"]["error"] * kit["full_scale_vppd"] / 2 * 1e3
    source["switch"]["injection_share"] = error_mv / full_mv * 1.001
    size(kit, source, "bottom")
    source["switch"]["injection_share"] = error_mv / full_mv * 0.999
    with pytest.raises(InfeasibleError, match="injection leaves"):
        size(kit, source, "bottom")


# ---------------------------------------------------------------------- worst corners
def test_sizes_follow_the_corners_not_their_order():
    kit = load_kit("ihp-sg13g2")
    reverse = copy.deepcopy(kit)
    reverse["corner"] = dict(reversed(list(kit["corner"].items())))
    for name in ("sample", "bottom", "reset"):
        forward, backward = size(kit, spec(), name), size(reverse, spec(), name)
        assert forward["sizes"] == backward["sizes"]
        assert forward["ron_corner"] == backward["ron_corner"]
        # the sampling gate leaves no charge at any corner, so only the others name one
        if role(spec(), name)["residue"] > 0:
            assert forward["injection_corner"] == backward["injection_corner"]


def test_unsized_corner_is_checked_and_listed():
    kit = load_kit("sky130")
    sized = size(kit, spec(), "reset")
    assert sized["ron_corner"] != "ss_cold"
    missed = {(miss["corner"], miss["figure"]) for miss in sized["misses"]}
    assert ("ss_cold", "tau") in missed
    assert all(kit["corner"][corner]["sized"] is False for corner, _ in missed)


def test_slot_used_up_by_the_non_overlap_is_infeasible():
    source = spec()
    source["phases"]["nonoverlap_ns"] = 250.0
    with pytest.raises(InfeasibleError, match="used up by 250 ns of non-overlap"):
        size(load_kit("sky130"), source, "reset")


def test_unknown_phase_is_refused():
    source = spec()
    role(source, "reset")["phase"] = "nophase"
    with pytest.raises(InputError, match="no phase 'nophase'"):
        size(load_kit("sky130"), source, "reset")


# ---------------------------------------------------------------------- fingers and levels
@pytest.mark.parametrize("wanted, fingers, width", [
    (0.5, 1, 0.84),
    (4.0, 1, 4.0),
    (4.01, 2, 4.02),
    (9.0, 3, 9.0),
])
def test_fingers_by_hand(wanted, fingers, width):
    drawn = switches.drawn(load_kit("sky130"), "n", wanted)
    assert drawn["fingers"] == fingers and drawn["w_um"] == pytest.approx(width)


def test_levels_stay_inside_the_supply():
    kit = load_kit("sky130")
    levels = switches.level_points(kit, "ss_hot", ["input", "summing"], "role", swings("sky130"))
    assert levels.min() >= 0 and levels.max() <= 1.62
    assert 0.1 * 1.62 in [pytest.approx(level) for level in levels]
    assert 0.81 - 0.4 in [pytest.approx(level) for level in levels]
    # the input range is stepped at the table's grid; the summing point stands apart below it
    assert np.all(np.diff(levels[levels > 0.2]) <= 1.62 / 200 + 1e-9)
    with pytest.raises(InputError, match="no level"):
        switches.level_points(kit, "ss_hot", ["nolevel"], "role", swings("sky130"))


@pytest.mark.parametrize("wanted, fingers, finger", [(0.1, 1, 1.0), (1.3, 1, 1.3), (5.0, 2, 2.5)])
def test_switch_fingers_keep_the_tables_minimum(wanted, fingers, finger):
    """SG13G2 draws a switch finger at 1 um at least, above its 0.30 um layout minimum."""
    kit = load_kit("ihp-sg13g2")
    assert kit["fingers"]["switch_min_um"] > kit["fingers"]["min_um"]
    found = switches.drawn(kit, "n", wanted)
    assert found["fingers"] == fingers
    assert found["w_um"] == pytest.approx(fingers * finger)


def test_layout_minimum_is_the_generator_one():
    text = (ROOT / "layout" / "sky130" / "nave_sw.tcl").read_text()
    minimum = float(next(line.split()[2] for line in text.splitlines()
                         if line.startswith("set finger_minimum")))
    assert load_kit("sky130")["fingers"]["min_um"] == minimum
