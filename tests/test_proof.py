# ======================================================================
#  test_proof.py  engine gm and on-resistance against ngspice
# ======================================================================

import json
import math

import numpy as np
import pytest

from conftest import ROOT
from nave_sizer import benches
from nave_sizer.exceptions import ToolError
from nave_sizer.report import read_results
from nave_sizer.kits import load_kit
from proof_decks import (crossing_from_top, direct_edge, least_edge, op_bench, pair_currents, pair_gm,
                         read_value, run_deck, worst_ron, within)

KITS        = ("sky130", "ihp-sg13g2")
AMPLIFIERS  = ("accumulator", "adder")
SWITCHES    = ("top", "sample", "bottom", "reset", "adder_out")
TOLERANCE   = 0.20
EDGE_V      = 0.010
BOLTZMANN   = 1.380649e-23
CHARGE      = 1.602176634e-19
KELVIN      = 273.15


def sizing(kit_name):
    return json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())


def verdicts(predicted, simulated):
    """Comparison of the prediction, its double and its half."""
    return (within(predicted, simulated, TOLERANCE), within(2 * predicted, simulated, TOLERANCE),
            within(0.5 * predicted, simulated, TOLERANCE))


def level_range(kit, record, level, supply):
    """Ends of a signal level at one supply, with the swings that the sizing gives each level."""
    swings = {"input": 1.0, "summing": 0.0, "path": record["movements"]["accumulator"]["peak"],
              "output": record["movements"]["adder"]["peak"]}
    middle = kit["level"][level]["common_mode"] * supply
    swing = swings[level] * kit["full_scale_vppd"] / 4
    return max(0.0, middle - swing), min(supply, middle + swing)


# ---------------------------------------------------------------------- comparison
@pytest.mark.parametrize("predicted, simulated, expected", [
    (1.19, 1.0, True),
    (1.21, 1.0, False),
    (0.81, 1.0, True),
    (0.79, 1.0, False),
    (1.0, 1.19, True),
    (1.0, 1.26, False),
])
def test_within_edges(predicted, simulated, expected):
    assert within(predicted, simulated, TOLERANCE) is expected


@pytest.mark.parametrize("simulated", [None, math.nan, math.inf, -math.inf, "1.0"])
def test_within_refuses_missing_simulation(simulated):
    with pytest.raises(ValueError):
        within(1.0, simulated, TOLERANCE)


@pytest.mark.parametrize("printed", ["", "gm = garbage\n", "gm = nan\n", "gm = 1.0\ngm = 1.0\n",
                                     "@gm = 1.0\n"])
def test_unreadable_print_raises(printed):
    with pytest.raises(ToolError):
        read_value(printed, "gm")


def test_silent_deck_raises(tmp_path):
    printed = run_deck(None, ["* silent", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "quit",
                              ".endc", ".end"], tmp_path)
    with pytest.raises(ToolError):
        read_value(printed, "v(a)")


# ---------------------------------------------------------------------- input pair gm
@pytest.mark.parametrize("role", AMPLIFIERS)
@pytest.mark.parametrize("kit_name", KITS)
def test_pair_gm_against_ngspice(kit_name, role, tmp_path):
    kit = load_kit(kit_name)
    corner = kit["corner"]["ss_hot"]
    assert (corner["process"], corner["temp_c"]) == ("ss", 125)
    amplifier = sizing(kit_name)["amplifiers"][role]
    pair = amplifier["devices"]["pair"]
    assert pair["role"] == "p"
    predicted = amplifier["corners"]["ss_hot"]
    nodes = predicted["nodes"]
    drain_v = nodes["fold_v"] if "fold_v" in nodes else nodes["inner_v"]
    gate_v = kit["level"]["summing"]["common_mode"] * corner["supply_v"]

    found = pair_gm(kit, corner, pair, amplifier["currents_a"]["pair"], drain_v, gate_v, tmp_path)
    print(f"{kit_name} {role} gm: predicted {predicted['gm_s']:.5g} S, simulated {found['gm']:.5g} S, "
          f"ratio {predicted['gm_s'] / found['gm']:.4f}; source {nodes['source_v']:.4f} V predicted, "
          f"{found['source_v']:.4f} V simulated")
    assert verdicts(predicted["gm_s"], found["gm"]) == (True, False, False)


@pytest.mark.parametrize("role", AMPLIFIERS)
@pytest.mark.parametrize("kit_name", KITS)
def test_pair_law_against_ngspice(kit_name, role, tmp_path):
    """Each side's current change at a drive gm v / I of 0.5, 1 and 1.5, by a dc sweep of the
    drawn pair with its tail current forced, against the law in the settling network."""
    kit = load_kit(kit_name)
    corner = kit["corner"]["ss_hot"]
    amplifier = sizing(kit_name)["amplifiers"][role]
    figures = amplifier["corners"]["ss_hot"]
    law = figures["network"]["amplifier"]["pair_law"]
    standing = amplifier["currents_a"]["pair"]
    nodes = figures["nodes"]
    drain_v = nodes["fold_v"] if "fold_v" in nodes else nodes["inner_v"]
    gate_v = kit["level"]["summing"]["common_mode"] * corner["supply_v"]
    drives = (0.5, 1.0, 1.5)
    inputs = [0.0] + [drive * standing / figures["gm_s"] for drive in drives]
    found = pair_currents(kit, corner, amplifier["devices"]["pair"], standing, drain_v, gate_v, inputs, tmp_path)
    for drive, current in zip(drives, found[1:]):
        simulated = (found[0] - current) / found[0]
        predicted = float(np.interp(drive, *law))
        print(f"{kit_name} {role} at gm v / I = {drive}: law {predicted:.4f}, ngspice {simulated:.4f}, "
              f"tanh {math.tanh(drive):.4f}")
        assert within(predicted, simulated, 0.05)
        assert not within(float(np.interp(2 * drive, *law)) if drive < 1 else predicted / 2, simulated, 0.05)


def test_pair_gm_under_the_weak_inversion_bound():
    """gm <= ID / (n UT) with n = 1, for the sky130 accumulator pair at 125 C."""
    # The bound sits 2.5 times above this prediction, so a doubled gm would still pass it.
    amplifier = sizing("sky130")["amplifiers"]["accumulator"]
    thermal_v = BOLTZMANN * (125 + KELVIN) / CHARGE
    bound = amplifier["currents_a"]["pair"] / thermal_v
    assert amplifier["corners"]["ss_hot"]["gm_s"] <= bound


# ---------------------------------------------------------------------- switch on-resistance
@pytest.mark.parametrize("role", SWITCHES)
@pytest.mark.parametrize("kit_name", KITS)
def test_switch_ron_against_ngspice(kit_name, role, tmp_path):
    kit = load_kit(kit_name)
    record = sizing(kit_name)
    switch = record["switches"][role]
    corner = kit["corner"][switch["ron_corner"]]
    (level,) = switch["levels"]
    low_v, high_v = level_range(kit, record, level, corner["supply_v"])

    netlist = ROOT / "design" / kit_name / "netlist" / f"{switch['cell']}.spice"
    simulated = worst_ron(kit, corner, switch["cell"], netlist, low_v, high_v, tmp_path / "run")
    predicted = switch["ron_ohm"][switch["ron_corner"]]
    print(f"{kit_name} {role} ron at {switch['ron_corner']}, {level} {low_v:.3f} to {high_v:.3f} V: "
          f"predicted {predicted:.5g} ohm, simulated {simulated:.5g} ohm, ratio {predicted / simulated:.4f}")
    assert verdicts(predicted, simulated) == (True, False, False)


def test_sg13g2_cell_netlist_loads_unchanged(tmp_path):
    kit = load_kit("ihp-sg13g2")
    corner = kit["corner"]["ss_hot"]
    switch = sizing("ihp-sg13g2")["switches"]["top"]
    netlist = ROOT / "design" / "ihp-sg13g2" / "netlist" / f"{switch['cell']}.spice"
    low_v, high_v = corner["supply_v"] / 2, corner["supply_v"] / 2
    worst_ron(kit, corner, switch["cell"], netlist, low_v, high_v, tmp_path)


# ---------------------------------------------------------------------- saturation edge
def test_crossing_is_read_from_the_top():
    drain_v = [0.0, 0.1, 0.2, 0.3, 0.4]
    gds = [9.0, 1.0, 3.0, 1.5, 1.0]
    assert crossing_from_top(drain_v, gds, 2.0) == pytest.approx(0.2 + 0.1 * (1.0 / 1.5))
    with pytest.raises(ToolError):
        crossing_from_top(drain_v, [1.0] * 5, 2.0)


@pytest.mark.parametrize("kit_name", KITS)
def test_bench_edge_against_a_direct_sweep(kit_name, tmp_path):
    """The edge of the device that sets the accumulator's least edge margin at tt, against a dc
    sweep of that device alone, with all its fingers, at the VGS and VSB that the bench echoed."""
    kit = load_kit(kit_name)
    corner = kit["corner"][kit["typical"]]
    record = sizing(kit_name)
    (name,) = [name for name, cell in record["amplifier_cells"].items() if cell["role"] == "accumulator"]
    printed = op_bench(kit, "accumulator", tmp_path / "bench")
    instance, peak, vgs, vsb, vds, edge = least_edge(printed)

    netlist = (ROOT / "design" / kit_name / "netlist" / f"{name}.spice").read_text()
    direct = direct_edge(kit, corner, netlist, instance, vgs, vsb, tmp_path / "direct")
    print(f"{kit_name} {instance} at {peak:g} V (VGS {vgs:g} V, VSB {vsb:g} V, VDS {vds:g} V): bench edge "
          f"{edge * 1e3:.3f} mV, direct sweep {direct * 1e3:.3f} mV, difference {(edge - direct) * 1e3:.3f} mV")
    assert abs(edge - direct) <= EDGE_V
    assert read_value(printed, "headroom_edge_min_mv") == pytest.approx(1e3 * (abs(vds) - edge), abs=0.01)


# ---------------------------------------------------------------------- settling at a shortened slot
PROOF_MISSES = {}


def proof_cases():
    cases = []
    for kit_name in KITS:
        for role in AMPLIFIERS:
            reason = PROOF_MISSES.get((kit_name, role))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            cases.append(pytest.param(kit_name, role, marks=marks, id=f"{kit_name}-{role}"))
    return cases


@pytest.mark.parametrize("kit_name, role", proof_cases())
def test_settling_at_the_shortened_slot_against_the_step_bench(kit_name, role):
    """The engine's error at the instant where its network leaves 10 % of the step, against the
    step bench's error at that instant at the proof corner, as make sim kept it."""
    amplifier = sizing(kit_name)["amplifiers"][role]
    proof = amplifier["proof"]
    _, found = read_results((ROOT / "results" / kit_name / "ota_benches.csv").read_text())
    simulated = found[f"{role}_proof_err_pct"][proof["corner"]] / 100
    print(f"{kit_name} {role} at {proof['corner']}, {proof['time_s'] * 1e9:.1f} ns: engine "
          f"{proof['error'] * 100:.2f} %, bench {simulated * 100:.2f} %, ratio {proof['error'] / simulated:.3f}")
    assert 0.05 <= simulated <= 0.15
    assert verdicts(proof["error"], simulated) == (True, False, False)


def test_proof_window_holds_the_engine_within_twenty_per_cent():
    low, high = benches.proof_window(0.10)
    assert (low, high) == (pytest.approx(8.3333, abs=1e-4), pytest.approx(12.5, abs=1e-4))
    for simulated_pct, expected in ((8.34, True), (8.32, False), (12.49, True), (12.51, False)):
        assert within(0.10, simulated_pct / 100, TOLERANCE) is expected
        assert (low <= simulated_pct <= high) is expected
    low, high = benches.proof_window(0.20)
    assert not low <= 10.0 <= high
    low, high = benches.proof_window(0.05)
    assert not low <= 10.0 <= high
