# ======================================================================
#  test_inversion.py  inversion levels, common mode and topology choice
# ======================================================================

import copy

import pytest

from nave_sizer import inversion, sizing
from nave_sizer.amplifier_cells import mirrored
from nave_sizer.exceptions import InfeasibleError, InputError
from nave_sizer.kits import load_kit


def kit_with(**entry):
    kit = copy.deepcopy(load_kit("sky130"))
    kit["inversion"] = entry
    return kit


# ---------------------------------------------------------------------- grid
def test_grid_runs_from_the_least_to_the_greatest_of_each_range():
    kit = kit_with(step=2.0, setting=[8.0, 22.0], others=[8.0, 16.0])
    assert inversion.grid(kit, "pair") == [8, 10, 12, 14, 16, 18, 20, 22]
    assert inversion.grid(kit, "driver")[-1] == 16
    assert inversion.grid(dict(kit, inversion=dict(kit["inversion"], driver=[12.0, 14.0])), "driver") == [12, 14]
    assert inversion.grid(kit, "sink") == [8, 10, 12, 14, 16]
    assert inversion.grid(kit) == [8, 10, 12, 14, 16, 18, 20, 22]


@pytest.mark.parametrize("entry", [
    {"step": 2.0, "setting": [8.0, 22.0]},
    {"step": "two", "setting": [8.0, 22.0], "others": [8.0, 16.0]},
    {"step": 2.0, "setting": [8.0], "others": [8.0, 16.0]},
    {"step": 2.0, "setting": [8.0, float("nan")], "others": [8.0, 16.0]},
    {"step": 2.0, "setting": [22.0, 8.0], "others": [8.0, 16.0]},
    {"step": 0.0, "setting": [8.0, 22.0], "others": [8.0, 16.0]},
    {"step": 2.0, "setting": [8.0, 22.0], "others": [8.0, 16.0], "pair": [12.0]},
    {"step": 2.0, "setting": [8.0, 22.0], "others": [8.0, 16.0], "pair": ["twelve", 14.0]},
])
def test_garbled_grid_is_refused(entry):
    with pytest.raises(InputError, match="inversion"):
        inversion.grid(kit_with(**entry), "pair")


# ---------------------------------------------------------------------- common mode
def entry(device, edge_margin, output=None, margin=1.0):
    return {"device": device, "edge_margin_v": edge_margin, "margin_v": margin, "output_v": output}


def test_shift_balances_the_output_devices():
    # the driver is 40 mV short at the low peak, the source 20 mV over at the high one
    entries = {"tt": [entry("driver", -0.040, 0.4), entry("source", 0.020, 1.2), entry("pair", 0.5)]}
    shift, margin = inversion.best_shift([("two_stage", entries, {"tt": 1.0})])
    assert shift == pytest.approx(0.030, abs=0.0025)
    assert margin == pytest.approx(-0.010, abs=0.003)


def test_shift_keeps_a_short_device_that_does_not_move():
    entries = {"tt": [entry("driver", -0.040, 0.4), entry("source", 0.020, 1.2), entry("tail", -0.050)]}
    _, margin = inversion.best_shift([("two_stage", entries, {"tt": 1.0})])
    assert margin == pytest.approx(-0.050)


@pytest.mark.parametrize("order", [0, 1])
def test_shift_serves_the_shorter_study_in_either_order(order):
    short = ("two_stage", {"tt": [entry("driver", -0.060, 0.4), entry("source", 0.100, 1.2)]}, {"tt": 1.0})
    loose = ("two_stage", {"tt": [entry("driver", 0.100, 0.4), entry("source", 0.100, 1.2)]}, {"tt": 1.0})
    studies = [short, loose] if order == 0 else [loose, short]
    shift, margin = inversion.best_shift(studies)
    assert shift == pytest.approx(0.080, abs=0.0025)
    assert margin == pytest.approx(0.020, abs=0.003)


def test_shift_counts_vdsat_as_well_as_the_edge():
    entries = {"tt": [entry("driver", 0.100, 0.4, margin=-0.020), entry("source", 0.100, 1.2)]}
    shift, margin = inversion.best_shift([("two_stage", entries, {"tt": 1.0})])
    assert shift > 0
    assert margin == pytest.approx(0.040, abs=0.003)


def test_no_study_is_refused():
    with pytest.raises(InputError):
        inversion.best_shift([])


# ---------------------------------------------------------------------- class levels
def fake_margins(limits):
    """Each class's margin grows by 10 mV a grid step above its own limit."""
    def margins(kit, topology, design, levels, corners, gm_ids):
        classes = {name: (gm_ids[name] - limits.get(name, 8.0)) * 0.005 for name in gm_ids}
        return {"classes": classes, "least": min(classes.values()), "shift": 0.0, "by_corner": {}}
    return margins


def test_free_classes_take_the_lowest_level_that_holds(monkeypatch):
    kit = kit_with(step=2.0, setting=[8.0, 22.0], others=[8.0, 16.0])
    monkeypatch.setattr(inversion, "margins", fake_margins({"tail": 12.0, "source": 14.0, "pair": 8.0,
                                                            "driver": 8.0}))
    start = inversion.start(kit, "two_stage")
    assert start == {"pair": 16.0, "tail": 16.0, "driver": 16.0, "source": 16.0}
    chosen, found = inversion.raise_free(kit, "two_stage", {}, {}, [], start, lambda design: 1.0)
    chosen, found = inversion.lower_free(kit, "two_stage", {}, {}, [], chosen, found)
    assert chosen["tail"] == 12.0 and chosen["source"] == 14.0
    assert found["least"] >= 0


def test_a_free_class_short_at_the_top_of_its_range_stays_there(monkeypatch):
    kit = kit_with(step=2.0, setting=[8.0, 22.0], others=[8.0, 16.0])
    monkeypatch.setattr(inversion, "margins", fake_margins({"tail": 20.0}))
    start = inversion.start(kit, "two_stage")
    chosen, found = inversion.raise_free(kit, "two_stage", {}, {}, [], start, lambda design: 1.0)
    chosen, found = inversion.lower_free(kit, "two_stage", {}, {}, [], chosen, found)
    assert chosen["tail"] == 16.0
    assert found["least"] == pytest.approx(-0.020)
    assert chosen["source"] == 8.0


def sweep(monkeypatch, supplies, limits, gains=None):
    kit = kit_with(step=2.0, setting=[8.0, 14.0], others=[8.0, 16.0])
    monkeypatch.setattr(inversion, "margins", fake_margins(limits))
    monkeypatch.setattr(inversion, "with_levels", lambda design, topology, trial: trial)
    gains = gains or {value: 0.005 for value in supplies}
    chosen, _ = inversion.sweep_setting(kit, "folded_cascode", {"gain_error": 0.01}, {}, [],
                                        {"pair": 10.0, "tail": 16.0, "sink": 16.0, "ncascode": 16.0,
                                         "pcascode": 16.0, "source": 16.0},
                                        lambda trial: (supplies[trial["pair"]], gains[trial["pair"]]))
    return chosen["pair"]


@pytest.mark.parametrize("supplies, expected", [
    ({8.0: 30e-6, 10.0: 20e-6, 12.0: 25e-6, 14.0: 40e-6}, 10.0),
    ({8.0: 40e-6, 10.0: 25e-6, 12.0: 20e-6, 14.0: 30e-6}, 12.0),
])
def test_pair_takes_the_least_supply_that_holds(monkeypatch, supplies, expected):
    assert sweep(monkeypatch, supplies, {"pair": 8.0}) == expected


def test_pair_short_everywhere_takes_the_least_supply_near_the_best_margin(monkeypatch):
    # 14 is the best margin (-10 mV), 12 within 10 mV of it and cheaper, 10 too short
    supplies = {8.0: 10e-6, 10.0: 12e-6, 12.0: 20e-6, 14.0: 30e-6}
    assert sweep(monkeypatch, supplies, {"pair": 16.0}) == 12.0


@pytest.mark.parametrize("gains, expected", [
    ({8.0: 0.0101, 10.0: 0.0099, 12.0: 0.02, 14.0: 0.03}, 10.0),
    ({8.0: 0.03, 10.0: 0.02, 12.0: 0.015, 14.0: 0.0101}, 14.0),
])
def test_pair_keeps_its_gain_error_before_supply(monkeypatch, gains, expected):
    # the least supply is at 12, which keeps the headroom but not the gain error in the first
    # case; in the second no level keeps it and the least error is taken
    supplies = {8.0: 30e-6, 10.0: 25e-6, 12.0: 20e-6, 14.0: 40e-6}
    assert sweep(monkeypatch, supplies, {"pair": 8.0}, gains) == expected


def test_pair_that_never_settles_is_infeasible(monkeypatch):
    kit = kit_with(step=2.0, setting=[8.0, 14.0], others=[8.0, 16.0])
    monkeypatch.setattr(inversion, "margins", fake_margins({}))

    def never(trial):
        raise InputError("ota: a slot of 3.0 ns is too short for any current")

    with pytest.raises(InfeasibleError, match="too short"):
        inversion.sweep_setting(kit, "two_stage", {"two_stage": {}, "gain_error": 0.01}, {}, [],
                                {"pair": 10.0, "tail": 16.0, "driver": 10.0, "source": 16.0}, never)


# ---------------------------------------------------------------------- topology
def rows(*missed):
    names = ("passband_hi", "passband_lo", "sfdr", "supply", "area", "dr")
    return {"rows": [{"name": name, "met": name not in missed} for name in names]}


def test_folded_cascode_stays_unless_it_misses_a_row_the_two_stage_meets():
    assert sizing.accumulator_topology({"folded_cascode": rows(), "two_stage": rows()}) == ("folded_cascode", [])
    assert sizing.accumulator_topology({"folded_cascode": rows("sfdr"), "two_stage": rows("sfdr")}) \
        == ("folded_cascode", [])
    assert sizing.accumulator_topology({"folded_cascode": rows("sfdr", "supply"), "two_stage": rows("sfdr")}) \
        == ("two_stage", ["supply"])


def test_folded_cascode_short_of_vdsat_gives_way_unless_both_are():
    both = {"folded_cascode": rows(), "two_stage": rows()}
    assert sizing.accumulator_topology(both, {"folded_cascode"}) == ("two_stage", [sizing.HEADROOM_ROW])
    assert sizing.accumulator_topology(both, {"folded_cascode", "two_stage"}) == ("folded_cascode", [])
    assert sizing.accumulator_topology(both, {"two_stage"}) == ("folded_cascode", [])


def test_a_missed_stretch_row_keeps_the_folded_cascode():
    assert sizing.accumulator_topology({"folded_cascode": rows("dr"), "two_stage": rows()}) == ("folded_cascode", [])


def headroom(margin):
    return {"headroom": {"tt": [{"device": "sink", "edge_margin_v": margin, "margin_v": 0.1, "vds_v": 0.3,
                                 "edge_v": 0.3 - margin - 0.05, "vdsat_v": 0.1, "output_v": None}]}}


@pytest.mark.parametrize("margins, expected", [((0.001, -0.2), "folded_cascode"),
                                               ((-0.001, 0.2), "two_stage"),
                                               ((-0.1, -0.2), "folded_cascode")])
def test_adder_is_a_folded_cascode_where_it_holds_its_edge(margins, expected):
    kit = load_kit("sky130")
    kit = dict(kit, corner={"tt": dict(kit["corner"]["tt"], sized=True)})
    candidates = {"folded_cascode": headroom(margins[0]), "two_stage": headroom(margins[1])}
    assert sizing.adder_topology(kit, candidates)[0] == expected


# ---------------------------------------------------------------------- mirrors
def test_mirror_counts_one_reference_finger_share():
    finger = {"role": "p", "w_um": 9.45, "l_um": 1.0, "fingers": 3}
    device = {"role": "p", "w_um": 50.0, "l_um": 1.0}
    drawn = mirrored(device, finger, 10e-6, 1.5e-6)
    assert drawn["fingers"] == 20
    assert drawn["w_um"] == pytest.approx(63.0)
