# ======================================================================
#  test_ota.py  amplifier sizing, headroom and gain by hand
# ======================================================================

import copy
import json

import pytest

from nave_sizer import inversion, ota
from nave_sizer.devices import Device
from nave_sizer.exceptions import InfeasibleError, InputError
from nave_sizer.kits import corner_names, load_kit
from nave_sizer.settling_network import Network, rebuilt
from nave_sizer.spec import load_spec

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def record(kit_name):
    return json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())


def design():
    return load_spec(ROOT / "specs" / "decimator.toml")["ota"]


# ---------------------------------------------------------------------- headroom
def test_headroom_just_past_its_limit_both_ways():
    assert ota.check_headroom(0.2501, 0.2, 0.05)
    assert not ota.check_headroom(0.2499, 0.2, 0.05)
    assert ota.check_headroom(0.1, 0.0499, 0.05)
    assert not ota.check_headroom(0.1, 0.0501, 0.05)
    with pytest.raises(InputError, match="not finite"):
        ota.check_headroom(float("nan"), 0.2, 0.05)


def test_least_headroom_in_both_orders():
    low = {"device": "tail", "margin_v": 0.01}
    high = {"device": "pair", "margin_v": 0.2}
    assert ota.headroom_short([low, high])["device"] == "tail"
    assert ota.headroom_short([high, low])["device"] == "tail"
    with pytest.raises(InputError, match="no headroom entry"):
        ota.headroom_short([])


def entries(*devices):
    """Headroom entries of (name, VDS, edge, VDsat) at the specification's headroom."""
    found = []
    for name, vds, edge, vdsat in devices:
        ota._headroom(found, name, {"vds": vds, "edge": edge, "vdsat": vdsat}, design())
    return found


def test_margins_are_taken_just_past_the_limit():
    headroom = design()["headroom_v"]
    assert headroom == pytest.approx(0.05)
    short, kept = entries(("sink", 0.2499, 0.05, 0.2), ("sink", 0.2501, 0.05, 0.2))
    assert short["margin_v"] < 0 < kept["margin_v"]
    assert not ota.check_headroom(short["vds_v"], short["vdsat_v"], headroom)
    assert ota.check_headroom(kept["vds_v"], kept["vdsat_v"], headroom)
    short, kept = entries(("sink", 0.2499, 0.2, 0.05), ("sink", 0.2501, 0.2, 0.05))
    assert short["edge_margin_v"] < 0 < kept["edge_margin_v"]
    assert not ota.check_headroom(short["vds_v"], short["edge_v"], headroom)


def test_unequal_margins_are_picked_in_both_orders():
    """Equal VDS; the held margin picks by VDsat alone and the reported one by the edge alone."""
    wide = ("pair", 0.30, 0.10, 0.15)
    narrow = ("tail", 0.30, 0.20, 0.12)
    for order in ((wide, narrow), (narrow, wide)):
        assert ota.headroom_short(entries(*order))["device"] == "pair"
        assert ota.edge_short(entries(*order))["device"] == "tail"
    with pytest.raises(InputError, match="no headroom entry"):
        ota.edge_short([])


@pytest.mark.parametrize("corners", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_headroom_stop_holds_vdsat_and_names_the_shortest_corner(corners):
    """Short only over its edge, the sizing goes on; short over VDsat, it stops at the shortest corner."""
    from nave_sizer import sizing
    kit = load_kit("sky130")
    kit = dict(kit, corner={name: kit["corner"][name] for name in corners})
    short_by_edge = {"topology": "two_stage",
                     "headroom": {"tt": entries(("pair", 0.30, 0.29, 0.20)), "ss_hot": entries(("pair", 0.30, 0.29, 0.20))}}
    sizing.check_headroom(kit, design(), {"adder": short_by_edge})
    short_by_vdsat = {"topology": "folded_cascode",
                      "headroom": {"tt": entries(("sink", 0.30, 0.10, 0.26)), "ss_hot": entries(("sink", 0.30, 0.10, 0.28))}}
    with pytest.raises(InfeasibleError, match="folded_cascode sink at ss_hot has 0.300 V against VDsat 0.280 V"):
        sizing.check_headroom(kit, design(), {"adder": short_by_edge, "accumulator": short_by_vdsat})


@pytest.mark.parametrize("kit_name", KITS)
def test_every_device_keeps_its_headroom_at_every_corner(kit_name):
    found = record(kit_name)
    headroom = design()["headroom_v"]
    for amplifier in found["amplifiers"].values():
        for corner, figures in amplifier["corners"].items():
            assert figures["headroom_min_v"] >= headroom - 1e-6, (corner, figures["headroom_device"])
    assert set(found["amplifiers"]["accumulator"]["corners"]) == set(found["corners"])


EDGE_SHORT = pytest.mark.xfail(strict=True, reason="the engine's inversion levels, common mode and solved bias leave "
                                                  "the sky130 accumulator's PMOS source 154.1 mV under its saturation "
                                                  "edge at ff_cold and the SG13G2 adder's source 2.8 mV over it at "
                                                  "ss_hot, against 50 mV (signoff/pending "
                                                  "case:saturation-edge-headroom)")


@pytest.mark.parametrize("kit_name", [pytest.param(name, marks=EDGE_SHORT) for name in KITS])
def test_every_device_keeps_its_headroom_over_the_edge_at_every_signoff_corner(kit_name):
    found = record(kit_name)
    headroom = design()["headroom_v"]
    signoff = [name for name, corner in found["corners"].items() if corner["signoff"]]
    for amplifier in found["amplifiers"].values():
        for corner in signoff:
            figures = amplifier["corners"][corner]
            assert figures["headroom_edge_v"] >= headroom - 1e-6, (corner, figures["edge_device"])


@pytest.mark.parametrize("kit_name", KITS)
def test_adder_is_a_folded_cascode_only_where_it_holds_its_edge(kit_name):
    study = record(kit_name)["topologies"]["adder"]
    cascode = study["topologies"]["folded_cascode"]
    assert (study["chosen"] == "folded_cascode") == (cascode.get("least_edge_v", -1.0) >= 0)
    assert record(kit_name)["amplifiers"]["adder"]["topology"] == study["chosen"]


# ---------------------------------------------------------------------- currents
def test_currents_and_supply_by_hand():
    settings = design()
    flowing = ota.currents("folded_cascode", settings, 10e-6)
    assert flowing["tail"] == pytest.approx(20e-6) and flowing["sink"] == pytest.approx(20e-6)
    bias = settings["bias_branches"] * settings["bias_fraction"] * 20e-6
    assert ota.supply_current(settings, flowing) == pytest.approx(40e-6 + bias)
    two = ota.currents("two_stage", settings, 10e-6, 30e-6)
    branch = settings["bias_fraction"] * 20e-6
    assert ota.supply_current(settings, two, "two_stage") == pytest.approx(20e-6 + 60e-6 + branch + 10e-6)


@pytest.mark.parametrize("fold, expected", [(0.5, 5e-6), (2.0, 10e-6)])
def test_slewing_current_is_the_smaller_branch(fold, expected):
    settings = dict(design(), fold_ratio=fold)
    flowing = ota.currents("folded_cascode", settings, 10e-6)
    assert ota.slewing_current("folded_cascode", flowing) == pytest.approx(expected)


# ---------------------------------------------------------------------- settling at the binding corner
@pytest.mark.parametrize("kit_name", KITS)
def test_binding_corner_settles_with_the_gm_margin(kit_name):
    settings = design()
    kit = load_kit(kit_name)
    for name, amplifier in record(kit_name)["amplifiers"].items():
        assert amplifier["currents_a"]["pair"] == pytest.approx(settings["gm_margin"] * amplifier["least_a"],
                                                                rel=1e-5), name
        sized = {corner: amplifier["corners"][corner] for corner in corner_names(kit, only="sized")}
        binding = sized[amplifier["binding_corner"]]
        assert binding["error"] == max(figures["error"] for figures in sized.values())
        assert binding["error"] < settings["error"]
        model = Network(**binding["network"])
        assert model.error_after(binding["available_s"]) == pytest.approx(binding["error"], rel=2e-3)
        # A two-stage amplifier rings, so neither its error at one instant nor its settled
        # instant moves one way with gm; the least current is held to the limit instead.
        lowered = rebuilt(binding["network"], 1 - 1 / settings["gm_margin"])
        assert lowered.error_after(binding["available_s"]) <= 1.05 * settings["error"]
        assert binding["gain_error"] == pytest.approx(1 / (binding["gain"] * binding["beta"]), rel=1e-4)


def test_folded_cascode_gain_by_hand():
    """gm1 (gm_nc r_nc (r_sink || r_1) || gm_pc r_pc r_source) from the table at the found points."""
    kit = load_kit("sky130")
    settings = design()
    widths = {"pair": 20.0, "tail": 30.0, "sink": 12.0, "ncascode": 6.0, "pcascode": 16.0, "source": 16.0}
    flowing = ota.currents("folded_cascode", settings, 8e-6)
    supply = kit["corner"]["tt"]["supply_v"]
    levels = {"input_cm_v": 0.1 * supply, "output_cm_v": 0.5 * supply, "swing_v": 0.2}
    per_um = {name: flowing[name] / widths[name] for name in widths}
    replica = ota.replicas(kit, "folded_cascode", settings, {"tt": levels}, ["tt"], per_um)
    evaluated = ota.evaluate(kit, "folded_cascode", settings, "tt", widths, flowing, levels, replica=replica)
    nodes = evaluated["nodes"]
    lengths = {name: settings["folded_cascode"][name]["l_um"] for name in widths}

    def point(role, name, vds, vsb=0.0):
        device = Device(kit, role, "tt")
        return device.operating_point(lengths[name], evaluated["vgs_v"][name], vds, vsb)

    pair = point("p", "pair", nodes["source_v"] - nodes["fold_v"])
    sink = point("n", "sink", nodes["fold_v"])
    ncascode = point("n", "ncascode", 0.9 - nodes["fold_v"], nodes["fold_v"])
    pcascode = point("p", "pcascode", nodes["upper_v"] - 0.9, supply - nodes["upper_v"])
    source = point("p", "source", supply - nodes["upper_v"])
    down = ncascode["gm"] / ncascode["gds"] / (sink["gds"] * widths["sink"] + pair["gds"] * widths["pair"])
    up = pcascode["gm"] / pcascode["gds"] / (source["gds"] * widths["source"])
    hand = pair["gm"] * widths["pair"] * down * up / (down + up)
    assert evaluated["gain"] == pytest.approx(hand, rel=0.02)
    assert not evaluated["gain"] == pytest.approx(2 * hand, rel=0.02)
    assert evaluated["gm_s"] == pytest.approx(pair["gm"] * widths["pair"], rel=0.01)


# ---------------------------------------------------------------------- corners and limits
def test_sizing_follows_the_corners_not_their_order():
    from nave_sizer import sizing
    spec = load_spec(ROOT / "specs" / "decimator.toml")
    kit = load_kit("sky130")
    reverse = copy.deepcopy(kit)
    reverse["corner"] = dict(reversed(list(kit["corner"].items())))
    original = sizing.load_kit
    try:
        sizing.load_kit = lambda name: copy.deepcopy(reverse)
        _, backward = sizing.size(spec, "sky130")
    finally:
        sizing.load_kit = original
    forward = record("sky130")["amplifiers"]
    for name, amplifier in backward["amplifiers"].items():
        assert amplifier["binding_corner"] == forward[name]["binding_corner"]
        assert amplifier["supply_a"] == pytest.approx(forward[name]["supply_a"], rel=1e-5)


def test_slot_too_short_for_any_current_is_infeasible():
    kit = load_kit("sky130")
    settings = design()
    corners = corner_names(kit)
    supply = {name: kit["corner"][name]["supply_v"] for name in corners}
    levels = {name: {"input_cm_v": 0.1 * supply[name], "output_cm_v": 0.5 * supply[name], "swing_v": 0.2}
              for name in corners}
    role = {"name": "accumulator", "step_v": {name: 0.23 for name in corners}}

    def loads(corner, input_f, output_f):
        feedback = 4e-12
        around = 3e-12 + input_f
        return {"beta": feedback / (feedback + around), "capacitor_scale": 1.0, "start_v": 0.5,
                "load_f": 0.5e-12 + output_f + feedback * around / (feedback + around),
                "feedback_f": feedback, "copies_f": [1e-12, 2e-12], "series_ohm": 4000.0,
                "feedback_ohm": 2000.0, "input_node_f": input_f, "output_node_f": 0.5e-12 + output_f}

    short = {name: 3e-9 for name in corners}
    with pytest.raises(InfeasibleError, match="slot of 3.0 ns is too short for any current"):
        inversion.size_topology(kit, "folded_cascode", settings, role, loads, levels, short,
                                corner_names(kit, only="sized"), corners)
    enough = {name: 343e-9 for name in corners}
    found = inversion.size_topology(kit, "folded_cascode", settings, role, loads, levels, enough,
                                    corner_names(kit, only="sized"), corners)
    assert found["corners"][found["binding_corner"]]["margin_s"] > 0


# ---------------------------------------------------------------------- two-stage relations
def two_stage_amplifiers():
    return [(kit_name, name, amplifier) for kit_name in KITS
            for name, amplifier in record(kit_name)["amplifiers"].items() if amplifier["topology"] == "two_stage"]


@pytest.mark.parametrize("kit_name, name, amplifier", two_stage_amplifiers())
def test_miller_capacitor_is_its_share_of_the_typical_load(kit_name, name, amplifier):
    typical = amplifier["corners"]["tt"]
    assert amplifier["miller_f"] == pytest.approx(design()["miller_ratio"] * typical["load_f"], rel=1e-4)
    assert typical["settling_load_f"] == pytest.approx(amplifier["miller_f"], rel=1e-4)


@pytest.mark.parametrize("kit_name, name, amplifier", two_stage_amplifiers())
def test_output_stage_current_by_hand(kit_name, name, amplifier):
    """Output pole above the loop's unity-gain frequency by the pole ratio, and no slewing before the first stage."""
    settings = design()
    input_a = amplifier["currents_a"]["pair"]
    output_a = amplifier["currents_a"]["driver"]
    needs = []
    for corner in corner_names(load_kit(kit_name), only="sized"):
        figures = amplifier["corners"][corner]
        miller, load, inner = figures["settling_load_f"], figures["load_f"], figures["inner_f"]
        pole = settings["pole_ratio"] * figures["beta"] * figures["gm_s"] / miller
        wanted = pole * (load * miller + inner * (load + miller)) / miller
        driver_gm_id = figures["driver_gm_s"] / output_a
        needs.append(max(wanted / driver_gm_id, input_a * (load + miller) / miller))
    assert output_a == pytest.approx(max(needs), rel=2e-3)
    assert not output_a == pytest.approx(max(needs) / 2, rel=0.1)
