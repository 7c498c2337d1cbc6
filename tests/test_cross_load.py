# ======================================================================
#  test_cross_load.py  two-stage load ratio against its mismatch
# ======================================================================

import copy
import json
import math
import re

import pytest

from nave_sizer import ota
from nave_sizer.devices import Device, shared_device
from nave_sizer.exceptions import InputError
from nave_sizer.kits import corner_names, load_kit
from nave_sizer.sizing import LEVELS_OF, kit_design
from nave_sizer.spec import load_spec

from conftest import ROOT
from proof_decks import amplifier_head, read_value, run_deck

KITS          = ("sky130", "ihp-sg13g2")
SKEW_CORNERS  = ("ss_hot", "ff_cold")
PHASE_MOST    = 30.0


def record(kit_name):
    return json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())


def design():
    return load_spec(ROOT / "specs" / "decimator.toml")["ota"]


def two_stage_cells():
    return [(kit_name, cell["role"]) for kit_name in KITS
            for cell in record(kit_name)["amplifier_cells"].values() if cell["topology"] == "two_stage"]


# ---------------------------------------------------------------------- conductance and safe ratio
def test_conductance_just_past_the_safe_ratio_both_ways():
    # a skew of 0.2 on each half and no output conductance leaves 0.8 - 1.2 r
    gm_id, sigma_v, sigmas = 20.0, 2.5e-3, 4.0
    assert ota.current_step(gm_id, sigma_v, sigmas) == pytest.approx(0.2)
    assert ota.safe_ratio(gm_id, 0.0, sigma_v, sigmas) == pytest.approx(2 / 3)
    assert ota.load_conductance(0.66, gm_id, 0.0, sigma_v, sigmas) == pytest.approx(0.008)
    assert ota.load_conductance(0.67, gm_id, 0.0, sigma_v, sigmas) == pytest.approx(-0.004)
    assert ota.load_conductance(0.67, gm_id, 0.01, sigma_v, sigmas) > 0


def test_equal_halves_take_the_pelgrom_sigma():
    kit = load_kit("ihp-sg13g2")
    assert ota.threshold_sigma(kit, 0.285, 0.285) == pytest.approx(3.9e-3 / math.sqrt(0.285))
    assert ota.threshold_sigma(kit, 0.285, 0.19) > ota.threshold_sigma(kit, 0.285, 0.285)


def test_one_cross_finger_above_the_split_turns_the_conductance_negative():
    kit = load_kit("ihp-sg13g2")
    settings = design()
    length, width = 0.5, 2.0
    density = shared_device(kit, "n", kit["typical"]).at_gm_id(14.0, length, 0.36)["id"]
    split = ota.load_split(kit, settings, width, length, width * density)
    diode, cross, finger = split["diode_fingers"], split["cross_fingers"], split["finger_um"]
    assert split["safe"] and cross + 1 < diode
    assert split["ratio"] <= split["safe_ratio"] < (cross + 1) / diode

    count = diode + cross
    figures = [ota.diode_point(kit, corner, width * density / (count * finger), length)
               for corner in corner_names(kit, only="sized")]

    def least(cross_fingers):
        sigma = ota.threshold_sigma(kit, diode * finger * length, cross_fingers * finger * length)
        return min(ota.load_conductance(cross_fingers / diode, point["gm_id"], point["gds"] / point["gm"], sigma,
                                        settings["cross_sigmas"]) for point in figures)

    assert least(cross) >= 0
    assert least(cross + 1) < 0


# ---------------------------------------------------------------------- worst corner
@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_corner_is_the_highest_gm_id_in_either_order(order):
    found = {"ss_hot": {"gm_id": 11.0, "gds_gm": 0.03}, "ff_cold": {"gm_id": 17.0, "gds_gm": 0.03}}
    figures = {name: found[name] for name in order}
    corner, ratio = ota.worst_corner(figures, 3e-3, 4.0)
    assert corner == "ff_cold"
    assert ratio == pytest.approx(ota.safe_ratio(17.0, 0.03, 3e-3, 4.0))
    assert ratio < ota.safe_ratio(11.0, 0.03, 3e-3, 4.0)


@pytest.mark.parametrize("order", [("ff_cold", "ff_cold_high_c"), ("ff_cold_high_c", "ff_cold")])
def test_corners_of_one_table_give_the_same_worst_corner_in_either_order(order):
    figures = {name: {"gm_id": 17.0, "gds_gm": 0.03} for name in order}
    assert ota.worst_corner(figures, 3e-3, 4.0)[0] == "ff_cold"
    with pytest.raises(InputError, match="no corner"):
        ota.worst_corner({}, 3e-3, 4.0)


# ---------------------------------------------------------------------- kit mismatch data
@pytest.mark.parametrize("value", [None, "3.9", float("nan"), -3.9, True])
def test_missing_or_garbled_avt_is_refused(value):
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    if value is None:
        del kit["device"]["n"]["avt_mv_um"]
    else:
        kit["device"]["n"]["avt_mv_um"] = value
    with pytest.raises(InputError, match="device.n.avt_mv_um"):
        ota.threshold_sigma(kit, 1.0, 1.0)
    with pytest.raises(InputError, match="device.n.avt_mv_um"):
        ota.load_split(kit, design(), 2.345678, 2.0, 2.6e-6)


# ---------------------------------------------------------------------- the sized cells
@pytest.mark.parametrize("kit_name, role", two_stage_cells())
def test_drawn_halves_hold_the_recorded_split(kit_name, role):
    cell = record(kit_name)["amplifier_cells"][f"nave_ota2_{role}"]
    split, parts = cell["cross_load"], cell["devices"]
    assert split["safe"] and split["sigmas"] == design()["cross_sigmas"]
    assert split["ratio"] == pytest.approx(split["cross_fingers"] / split["diode_fingers"], rel=1e-5)
    assert split["ratio"] <= split["safe_ratio"] < 1
    assert split["step"] == pytest.approx(split["sigmas"] * split["gm_id"] * split["sigma_vt_v"], rel=1e-4)
    for name, count in (("load_diode", split["diode_fingers"]), ("load_cross", split["cross_fingers"])):
        assert parts[name]["fingers"] == count
        assert parts[name]["w_um"] == pytest.approx(count * split["finger_um"], abs=1e-6)


@pytest.mark.parametrize("kit_name, role", two_stage_cells())
def test_first_stage_gain_counts_the_conductance_that_the_ratio_leaves(kit_name, role):
    kit = load_kit(kit_name)
    found = record(kit_name)
    amplifier = found["amplifiers"][role]
    ratio = found["amplifier_cells"][f"nave_ota2_{role}"]["cross_load"]["ratio"]
    widths = {name: device["w_um"] for name, device in amplifier["devices"].items()}
    lengths = {name: device["l_um"] for name, device in amplifier["devices"].items()}
    supply = kit["corner"]["ss_hot"]["supply_v"]
    levels = {"input_cm_v": kit["level"]["summing"]["common_mode"] * supply,
              "output_cm_v": kit["level"][LEVELS_OF[role]]["common_mode"] * supply, "swing_v": amplifier["swing_v"]}
    evaluated = ota.evaluate(kit, "two_stage", kit_design(kit, design()), "ss_hot", widths,
                             amplifier["currents_a"], levels)

    nodes = evaluated["nodes"]
    pair = Device(kit, "p", "ss_hot").operating_point(lengths["pair"], evaluated["vgs_v"]["pair"],
                                                      nodes["source_v"] - nodes["inner_v"])
    load = Device(kit, "n", "ss_hot").operating_point(lengths["load"], evaluated["vgs_v"]["load"],
                                                      nodes["inner_v"])
    left = load["gm"] * (1 - ratio) / (1 + ratio) + load["gds"]
    hand = pair["gm"] * widths["pair"] / (pair["gds"] * widths["pair"] + left * widths["load"])
    assert evaluated["first_gain"] == pytest.approx(hand, rel=0.02)
    equal = pair["gm"] * widths["pair"] / (pair["gds"] * widths["pair"] + load["gds"] * widths["load"])
    assert not evaluated["first_gain"] == pytest.approx(equal, rel=0.5)
    assert amplifier["corners"]["ss_hot"]["network"]["amplifier"]["first_gain"] == \
        pytest.approx(evaluated["first_gain"], rel=0.02)


# ---------------------------------------------------------------------- loop bench under the skew
def skewed(deck, step):
    """The deck with both cross halves wider and both diode halves narrower by step of their width."""
    def scale(match):
        factor = 1 + step if match.group(2) == "cross" else 1 - step
        return f"{match.group(1)}{float(match.group(3)) * factor:.6g}"

    deck, changed = re.subn(r"^(XMload(cross|diode)[pn] .*?\b[Ww]=)([0-9.]+)", scale, deck, flags=re.MULTILINE)
    assert changed == 4
    return deck


def loop_phase(kit, role, corner_name, step, folder):
    corner = kit["corner"][corner_name]
    deck = (ROOT / "design" / kit["name"] / "bench" / f"ota_loop_{role}.spice").read_text()
    if step:
        deck = skewed(deck, step)
    # The nominal capacitor sections are loaded at every corner; they do not reach 300 Hz.
    lines = amplifier_head(kit, corner, f"ota_loop_{role} at {corner_name}, load skew {step:.4f}")
    lines += [f".param vdd={corner['supply_v']:.9g}"] + deck.splitlines()[1:]
    return read_value(run_deck(kit, lines, folder), "loop_phase_deg")


def test_skew_moves_only_the_load_halves():
    deck = ("XMloaddiodep firstp firstp vss vss sg13_lv_nmos w=1.2u l=2u ng=4 m=1\n"
            "XMloadcrossp firstp firstn vss vss sg13_lv_nmos w=0.9u l=2u ng=3 m=1\n"
            "XMloadcrossn firstn firstp vss vss sg13_lv_nmos w=0.9u l=2u ng=3 m=1\n"
            "XMloaddioden firstn firstn vss vss sg13_lv_nmos w=1.2u l=2u ng=4 m=1\n"
            "XMdriverp outp firstp vss vss sg13_lv_nmos w=12u l=2u ng=40 m=1\n")
    lines = skewed(deck, 0.25).splitlines()
    assert "w=0.9u" in lines[0] and "w=1.125u" in lines[1] and "w=1.125u" in lines[2]
    assert "w=12u" in lines[4]


@pytest.mark.parametrize("corner", SKEW_CORNERS)
@pytest.mark.parametrize("kit_name, role", two_stage_cells())
def test_loop_phase_holds_under_the_four_sigma_skew(kit_name, role, corner, tmp_path):
    kit = load_kit(kit_name)
    step = record(kit_name)["amplifier_cells"][f"nave_ota2_{role}"]["cross_load"]["step"]
    assert step > 0
    plain = loop_phase(kit, role, corner, 0.0, tmp_path / "plain")
    moved = loop_phase(kit, role, corner, step, tmp_path / "skewed")
    print(f"{kit_name} {role} at {corner}: loop phase at 300 Hz {plain:.2f} deg, {moved:.2f} deg with each "
          f"half moved by {step * 100:.1f} %")
    assert abs((moved - plain + 180) % 360 - 180) <= PHASE_MOST, (plain, moved)
