# ======================================================================
#  test_settling_network.py  phase network against hand and nodal models
# ======================================================================

import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from nave_sizer import phases
from nave_sizer.exceptions import InputError
from nave_sizer.settling_network import Network, law_curve, least_current, rebuilt

from conftest import ROOT

FLOATING_F = 1e-16


DRIVES = np.linspace(0.0, 6.0, 49)
TANH   = [list(DRIVES), list(np.tanh(DRIVES) / np.tanh(DRIVES[-1]))]


def transconductor(gm_s=100e-6, current_a=9e-6, gain=700.0):
    return {"topology": "folded_cascode", "gm_s": gm_s, "slewing_a": current_a, "gain": gain,
            "pair_a": current_a, "pair_law": TANH}


def one_stage(**changes):
    values = {"copies_f": [0.2e-12, 0.6e-12, 2.4e-12, 0.4e-12], "series_ohm": 8000.0, "feedback_f": 4e-12,
              "feedback_ohm": 3500.0, "input_f": 60e-15, "output_f": 450e-15, "amplifier": transconductor(),
              "step_v": 0.23}
    values.update(changes)
    return values


# ---------------------------------------------------------------------- hand limits
def test_linear_limit_is_the_kick_and_one_time_constant():
    """With negligible switch resistance and a current that never slews, the output jumps by
    the kick and then settles with C_L,eff / (beta gm)."""
    values = one_stage(series_ohm=1e-3, feedback_ohm=1e-3, amplifier=transconductor(current_a=1.0, gain=1e9))
    model = Network(**values)
    copies = sum(values["copies_f"])
    around = copies + values["input_f"]
    feedback = values["feedback_f"]
    beta = feedback / (feedback + around)
    load = values["output_f"] + feedback * around / (feedback + around)
    tau = load / (beta * values["amplifier"]["gm_s"])
    kick = phases.accumulator_kick(feedback, around, values["output_f"])
    for time_s in (0.5 * tau, 2 * tau, 4 * tau):
        expected = kick * math.exp(-time_s / tau)
        assert model.error_after(time_s) == pytest.approx(expected, rel=0.01), time_s
        assert not model.error_after(time_s) == pytest.approx(kick * math.exp(-time_s / (2 * tau)), rel=0.2)


def test_final_value_keeps_the_charge_and_the_gain_error():
    values = one_stage()
    model = Network(**values)
    copies = sum(values["copies_f"])
    beta = values["feedback_f"] / (values["feedback_f"] + copies + values["input_f"])
    ideal = values["step_v"]
    assert model.final() == pytest.approx(ideal / (1 + 1 / (700.0 * beta)), rel=1e-9)
    assert model.final() < ideal
    assert model.beta() == pytest.approx(beta, rel=1e-12)


def test_switch_resistance_slows_the_phase():
    fast = Network(**one_stage(series_ohm=10.0)).error_after(150e-9)
    slow = Network(**one_stage()).error_after(150e-9)
    assert slow > 1.2 * fast


def test_a_stronger_pair_law_settles_sooner():
    square = [list(DRIVES), list(np.where(DRIVES < 2 ** 0.5, DRIVES / 2 * np.sqrt(np.clip(4 - DRIVES ** 2, 0, None)),
                                          1.0))]
    strong = Network(**one_stage(amplifier=dict(transconductor(), pair_law=square))).error_after(150e-9)
    assert strong < Network(**one_stage()).error_after(150e-9)


def test_slewing_limit_slows_the_phase():
    wide = Network(**one_stage(amplifier=transconductor(current_a=1.0))).error_after(150e-9)
    limited = Network(**one_stage()).error_after(150e-9)
    assert limited > 1.5 * wide


def test_lower_gm_reads_a_larger_error():
    values = one_stage()
    assert rebuilt(values, 0.2).error_after(150e-9) > Network(**values).error_after(150e-9)
    assert rebuilt(values, step_v=0.01).step == 0.01
    assert values["amplifier"]["gm_s"] == 100e-6


def test_time_to_finds_the_last_crossing_and_the_ends():
    model = Network(**one_stage())
    end = 400e-9
    instant = model.time_to(0.1, end)
    assert model.error_after(instant) == pytest.approx(0.1, rel=0.02)
    assert model.time_to(1e-12, end) == end
    assert model.time_to(10.0, end) == 0.0


@pytest.mark.parametrize("change", [{"copies_f": []}, {"copies_f": [1e-12, -1e-12]}, {"series_ohm": 0.0},
                                    {"feedback_f": float("nan")}, {"step_v": "0.2"},
                                    {"amplifier": transconductor(current_a=0.0)},
                                    {"amplifier": dict(transconductor(), pair_law=[[0.0, 1.0, 2.0], [0.0, 0.8]])},
                                    {"amplifier": dict(transconductor(), pair_law=[[0.0, 1.0, 0.5], [0.0, 0.8, 1.0]])},
                                    {"amplifier": dict(transconductor(), pair_law=[[0.0, 1.0, 2.0], [0.0, 0.5, 0.6]])},
                                    {"amplifier": dict(transconductor(), pair_law="tanh")}])
def test_garbled_networks_are_refused(change):
    with pytest.raises(InputError):
        Network(**one_stage(**change))


def test_two_stage_without_its_output_stage_is_refused():
    amplifier = dict(transconductor(), topology="two_stage", first_gain=13.0)
    with pytest.raises(KeyError):
        Network(**one_stage(amplifier=amplifier))


# ---------------------------------------------------------------------- current search
class Stub:
    def __init__(self, error):
        self.error = error

    def error_after(self, _):
        return self.error


def settling_with(threshold):
    return lambda current_a: [Stub(0.5 * threshold / current_a), Stub(threshold / current_a)]


@pytest.mark.parametrize("start_a", [1e-7, 1e-6, 1e-4])
def test_least_current_is_found_from_either_side(start_a):
    found = least_current(settling_with(2e-6), 1e-7, 1.0, start_a)
    assert found == pytest.approx(2e-6, rel=2e-3)
    assert found >= 2e-6


def test_least_current_needs_a_positive_start_and_a_reachable_error():
    with pytest.raises(InputError):
        least_current(settling_with(2e-6), 1e-7, 1.0, 0.0)
    with pytest.raises(InputError):
        least_current(lambda current_a: [Stub(1.0)], 1e-7, 0.5, 1e-6)


# ---------------------------------------------------------------------- rates and their solve
def array_rates(model, state):
    """The network's rates written with numpy arrays, as the equations read."""
    count = len(model.copies)
    at = model.index
    held, across, node, out = state[:count], state[at["feedback"]], state[at["input"]], state[at["output"]]
    arriving = -(node + held) / model.series
    through = (node - across - out) / model.feedback_ohm
    rates = np.empty(model.size)
    rates[:count] = arriving / model.copies
    rates[at["feedback"]] = through / model.feedback
    rates[at["input"]] = (arriving.sum() - through) / model.input
    pulled = np.copysign(min(model.pair * model._share(model.gm * abs(node) / model.pair), model.current), node)
    if model.two_stage:
        inner, miller = state[at["inner"]], state[at["miller"]]
        compensating = (inner - miller - out) / model.nulling
        rates[at["inner"]] = (pulled - model.first_conductance * inner - compensating) / model.inner
        rates[at["miller"]] = compensating / model.miller
        driven = min(-model.driver_gm * inner, model.driver_current)
        rates[at["output"]] = (through + compensating + driven - model.output_conductance * out) / model.output
    else:
        rates[at["output"]] = (through - pulled - model.output_conductance * out) / model.output
    return rates


def two_stage_phase():
    found = json.loads((ROOT / "design" / "ihp-sg13g2" / "sizing.json").read_text())
    phase = found["amplifiers"]["accumulator"]["corners"]["ss_hot"]["network"]
    assert phase["amplifier"]["topology"] == "two_stage"
    return phase


@pytest.mark.parametrize("copies", [1, 4, 9, "two_stage"])
def test_rates_give_the_array_form_to_the_bit(copies):
    if copies == "two_stage":
        model = Network(**two_stage_phase())
    else:
        model = Network(**one_stage(copies_f=[0.2e-12 * (1 + 0.37 * j) for j in range(copies)]))
    rng = np.random.default_rng(7)
    for scale in (1e-6, 1e-3, 0.3, 3.0):
        state = rng.normal(size=model.size) * scale
        assert np.array_equal(model._rates(0.0, state), array_rates(model, state)), scale


@pytest.mark.parametrize("phase", ["one_stage", "two_stage"])
def test_one_dense_transient_gives_the_error_at_the_slot_end_to_the_bit(phase):
    values = one_stage() if phase == "one_stage" else two_stage_phase()
    end_s = 150e-9 if phase == "one_stage" else 300e-9
    needed, left = Network(**values).settling(1e-3, end_s)
    assert left == Network(**values).error_after(end_s)
    assert needed == Network(**values).time_to(1e-3, end_s)


# ---------------------------------------------------------------------- second model
def accumulator(kit_name, corner):
    found = json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())
    amplifier = found["amplifiers"]["accumulator"]
    return found, amplifier, amplifier["corners"][corner]["network"]


def nodal(phase, end_s):
    """Output error of one dump by a capacitance-matrix nodal model with a small floating
    capacitance on every plate; half the series resistance sits on each plate of a copy."""
    copies = phase["copies_f"]
    count = len(copies)
    names = [f"a{j}" for j in range(count)] + [f"b{j}" for j in range(count)] + ["x", "f", "o"]
    index = {name: number for number, name in enumerate(names)}
    size = len(names)
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))

    def stamp(matrix, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                matrix[index[row], index[column]] += sign * value

    half = phase["series_ohm"] / 2
    for j, capacitor in enumerate(copies):
        stamp(capacitance, f"a{j}", f"b{j}", capacitor)
        stamp(capacitance, f"a{j}", None, FLOATING_F)
        stamp(capacitance, f"b{j}", None, FLOATING_F)
        stamp(conductance, f"a{j}", None, 1 / half)
        stamp(conductance, f"b{j}", "x", 1 / half)
    stamp(capacitance, "x", None, phase["input_f"])
    stamp(capacitance, "x", "f", phase["feedback_f"])
    stamp(capacitance, "f", None, FLOATING_F)
    stamp(conductance, "f", "o", 1 / phase["feedback_ohm"])
    stamp(capacitance, "o", None, phase["output_f"])
    amplifier = phase["amplifier"]
    stamp(conductance, "o", None, amplifier["gm_s"] / amplifier["gain"])
    inverse = np.linalg.inv(capacitance)

    drive = phase["step_v"] * phase["feedback_f"] / sum(copies)
    start = np.zeros(size)
    for j in range(count):
        start[index[f"a{j}"]] = drive
    pair = amplifier["pair_a"]
    law = law_curve(*amplifier["pair_law"])
    top = amplifier["pair_law"][0][-1]

    def derivative(_, voltages):
        driven = np.zeros(size)
        drive = amplifier["gm_s"] * voltages[index["x"]] / pair
        share = law(min(abs(drive), top))
        driven[index["o"]] = np.sign(drive) * min(pair * share, amplifier["slewing_a"])
        return -inverse @ (conductance @ voltages + driven)

    solved = solve_ivp(derivative, (0.0, end_s), start, method="Radau", rtol=1e-9, atol=1e-12,
                       dense_output=True)
    assert solved.success
    final = solved.sol(end_s)[index["o"]]
    return lambda time_s: abs(solved.sol(time_s)[index["o"]] - final) / phase["step_v"]


@pytest.mark.parametrize("kit_name", ["sky130"])
def test_network_agrees_with_the_nodal_model_in_the_proof_band(kit_name):
    found, amplifier, _ = accumulator(kit_name, "ss_hot")
    phase = found["topologies"]["accumulator"]["topologies"]["folded_cascode"]["proof_network"]
    assert phase["amplifier"]["topology"] == "folded_cascode"
    error = nodal(phase, 2e-6)
    model = Network(**phase)
    compared = 0
    for time_s in np.arange(50e-9, 300e-9, 10e-9):
        expected = error(time_s)
        if not 0.05 <= expected <= 0.15:
            continue
        predicted = model.error_after(time_s)
        assert predicted == pytest.approx(expected, rel=0.02), time_s
        assert not 2 * predicted == pytest.approx(expected, rel=0.2)
        assert not predicted / 2 == pytest.approx(expected, rel=0.2)
        compared += 1
    assert compared >= 2
    chosen = Network(**amplifier["corners"][amplifier["proof"]["corner"]]["network"])
    assert chosen.error_after(amplifier["proof"]["time_s"]) == pytest.approx(amplifier["proof"]["error"], rel=1e-4)
