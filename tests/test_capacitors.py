# ======================================================================
#  test_capacitors.py  unit capacitor, kT/C, banks and worst-corner picks
# ======================================================================

import copy
import math

import numpy as np
import pytest

from nave_sizer import capacitors
from nave_sizer.kits import corner_names, load_kit

COUNTS    = np.array([-1, -2, 3, 12, 12, 3, -2, -1])
SUMMING   = 24
BOLTZMANN = 1.380649e-23
WANTED    = {"adder_ratio": 1.0, "dr_db": 70.0, "dr_margin_db": 0.0, "noise_factor": 2.0}


def agrees(found, expected, tolerance):
    return abs(found - expected) <= tolerance * abs(expected)


def sized(kit):
    return capacitors.size_units(kit, corner_names(kit), corner_names(kit, only="sized"), COUNTS,
                                 SUMMING, 2, WANTED)


# ---------------------------------------------------------------------- unit capacitor
def test_sky130_unit_by_hand():
    kit = load_kit("sky130")
    # 2.00 fF/um2 over (7.45 + 0.15)^2 um2 at the nominal corner, 2.23 over (7.45 + 0.245)^2 at the high one
    assert capacitors.unit_capacitance_ff(kit["capacitor"], 7.45) == pytest.approx(115.52)
    assert capacitors.unit_capacitance_ff(kit["capacitor"], 7.45, "high") == pytest.approx(2.23 * 7.695 ** 2)


def test_sg13g2_unit_by_hand():
    kit = load_kit("ihp-sg13g2")
    expected = 1.35 * 10.0 ** 2 + 0.04 * 40.0
    assert capacitors.unit_capacitance_ff(kit["capacitor"], 10.0, "low") == pytest.approx(expected)


def test_side_just_past_a_grid_step():
    capacitor = load_kit("sky130")["capacitor"]
    exact = capacitors.unit_capacitance_ff(capacitor, 5.00)
    assert capacitors.side_for(capacitor, exact) == pytest.approx(5.00)
    assert capacitors.side_for(capacitor, exact * 1.0001) == pytest.approx(5.01)
    assert capacitors.side_for(capacitor, 1.0) == capacitor["side_min_um"]


# ---------------------------------------------------------------------- banks and unit count
def test_unit_count_by_hand():
    # path 0 holds taps 0, 2, 4, 6 with 1 to 4 copies, path 1 taps 1, 3, 5, 7
    path0 = 1 * 1 + 3 * 2 + 12 * 3 + 2 * 4
    path1 = 2 * 1 + 12 * 2 + 3 * 3 + 1 * 4
    per_side = path0 + path1 + 2 * SUMMING + 2 * SUMMING
    assert capacitors.bank_units(COUNTS, SUMMING, 2, 1.0)[0] == 2 * per_side == 372


def test_banks_list_copies_and_signs():
    paths = capacitors.banks(COUNTS, SUMMING, 2)
    assert [(e["tap"], e["units"], e["sign"], e["copies"]) for e in paths[0]] == \
        [(0, 1, -1, 1), (2, 3, 1, 2), (4, 12, 1, 3), (6, 2, -1, 4)]
    assert [e["copies"] for e in paths[1]] == [1, 2, 3, 4]


# ---------------------------------------------------------------------- kT/C
def test_noise_weight_by_hand():
    assert capacitors.noise_weight(COUNTS, SUMMING, 24, 2, 2.0) == pytest.approx(2 * (36 / 576 + 2 / 24) + 2 / 24)
    assert capacitors.noise_weight(COUNTS, SUMMING, 24, 2, 1.0) == pytest.approx(0.0625 + 0.0833333 + 0.0833333)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_dynamic_range_by_hand(kit_name):
    kit = load_kit(kit_name)
    found = sized(kit)
    for name in ("tt", "ff_hot"):
        unit = found["corners"][name]["unit_ff"] * 1e-15
        weight = 2.0 * (36 / 576 + 2 / 24) + 2 / 24
        noise = 2 * BOLTZMANN * (kit["corner"][name]["temp_c"] + 273.15) * weight / unit
        signal = (kit["full_scale_vppd"] / 2) ** 2 / 2
        hand = 10 * math.log10(signal / noise)
        assert agrees(found["corners"][name]["dr_db"], hand, 1e-4)
        # a factor 2 in the noise power moves the range by 3 dB and must fail
        assert not agrees(found["corners"][name]["dr_db"], hand - 3.01, 1e-4)
        assert not agrees(found["corners"][name]["dr_db"], hand + 3.01, 1e-4)


def test_unit_just_meets_the_range_at_its_binding_corner():
    kit = load_kit("sky130")
    found = sized(kit)
    binding = found["binding_corner"]
    assert found["corners"][binding]["dr_db"] >= 70.0
    smaller = capacitors.unit_capacitance_ff(kit["capacitor"], found["side_um"] - 0.01,
                                             kit["corner"][binding]["capacitor"]) * 1e-15
    noise = capacitors.output_noise_v2(found["noise_weight"], smaller, kit["corner"][binding]["temp_c"])
    assert capacitors.dynamic_range_db(kit["full_scale_vppd"], noise) < 70.0


# ---------------------------------------------------------------------- worst-corner picks
@pytest.mark.parametrize("values, pick, expected", [
    ({"a": 1.0, "b": 2.0}, max, "b"),
    ({"a": 2.0, "b": 1.0}, max, "a"),
    ({"a": 1.0, "b": 2.0}, min, "a"),
    ({"a": 2.0, "b": 1.0}, min, "b"),
    ({"a": 1.0, "b": 1.0}, max, "a"),
])
def test_worst_in_both_orders(values, pick, expected):
    assert capacitors.worst(values, pick)[0] == expected


def test_binding_corner_follows_the_corner_not_its_place():
    kit = load_kit("sky130")
    forward = sized(kit)
    reverse = copy.deepcopy(kit)
    reverse["corner"] = dict(reversed(list(kit["corner"].items())))
    backward = sized(reverse)
    assert forward["side_um"] == backward["side_um"]
    assert forward["least_dr"]["dr_db"] == backward["least_dr"]["dr_db"]
    # the two hot corners with low capacitance tie, so the first in each order is named
    assert {forward["binding_corner"], backward["binding_corner"]} == {"ff_hot", "ss_hot_low_c"}
    assert {forward["least_dr"]["corner"], backward["least_dr"]["corner"]} == {"ff_hot", "ss_hot_low_c"}


def test_array_area_by_hand():
    found = sized(load_kit("sky130"))
    array = found["array"]
    assert (array["rows"], array["columns"]) == (19, 20)
    assert array["dummies"] == 21 * 22 - 372
    assert array["area_um2"] == pytest.approx((21 * 22) * (found["side_um"] + 0.84) ** 2)
