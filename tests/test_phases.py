# ======================================================================
#  test_phases.py  phase plan against the FIR it must realise
# ======================================================================

import copy

import numpy as np
import pytest

from nave_sizer import fir, phases
from nave_sizer.exceptions import InfeasibleError, InputError

COUNTS  = [-1, -2, 3, 12, 12, 3, -2, -1]
SUMMING = 24
SPEC    = {"block":  {"decimation": 2, "input_rate_hz": 2e6, "taps": 8},
           "phases": {"nonoverlap_ns": 5.0, "far_delay_ns": 2.0}}


def schedule():
    return phases.plan(copy.deepcopy(SPEC))


def direct(x):
    """y[m] = sum_k h[k] x[2m - k], the decimated convolution."""
    h = np.array(COUNTS) / SUMMING
    full = np.convolve(x, h)[:len(x)]
    return full[0::2]


def charge_flow(plan, x):
    copy_f, sign, summing_f = phases.nominal_capacitors(plan, COUNTS, SUMMING)
    return phases.ideal_output(plan, copy_f, sign, summing_f, x)


# ---------------------------------------------------------------------- plan
def test_plan_by_hand():
    plan = schedule()
    assert plan["input_period_ns"] == pytest.approx(500.0)
    assert plan["slot_ns"] == pytest.approx(490.0)
    assert plan["rotation_outputs"] == 12
    assert phases.check_schedule(plan)


def test_other_decimation_is_refused():
    spec = copy.deepcopy(SPEC)
    spec["block"]["decimation"] = 4
    with pytest.raises(InputError, match="block.decimation"):
        phases.plan(spec)


def test_non_overlap_just_inside_and_past_the_period():
    spec = copy.deepcopy(SPEC)
    spec["phases"]["nonoverlap_ns"] = 249.9
    assert phases.plan(spec)["slot_ns"] == pytest.approx(0.2)
    spec["phases"]["nonoverlap_ns"] = 250.0
    with pytest.raises(InfeasibleError, match="used up"):
        phases.plan(spec)


def test_far_delay_just_inside_and_at_the_non_overlap():
    spec = copy.deepcopy(SPEC)
    spec["phases"]["far_delay_ns"] = 4.9
    assert phases.plan(spec)["far_delay_ns"] == pytest.approx(4.9)
    spec["phases"]["far_delay_ns"] = 5.0
    with pytest.raises(InfeasibleError, match="far_delay_ns"):
        phases.plan(spec)


# ---------------------------------------------------------------------- charge flow
def test_charge_flow_is_the_decimated_filter():
    x = np.random.default_rng(3).normal(size=4 * 24)
    y = charge_flow(schedule(), x)
    expected = direct(x)
    assert len(y) == len(expected) - 1
    assert np.allclose(y, expected[:len(y)], atol=1e-12)


def test_impulse_on_each_phase_reaches_every_tap():
    plan = schedule()
    for start in range(24):
        x = np.zeros(24 * 3)
        x[start] = 1.0
        y = charge_flow(plan, x)
        assert np.allclose(y, direct(x)[:len(y)], atol=1e-12)


def test_adder_taking_the_next_path_1_result_is_seen():
    """Path 1's capacitors swapped at the adder pair P0[m] with P1 of another period."""
    plan = schedule()
    signals = plan["signals"]
    signals["t1a"], signals["t1b"] = signals["t1b"], signals["t1a"]
    x = np.random.default_rng(5).normal(size=4 * 24)
    y = charge_flow(plan, x)
    assert not np.allclose(y[12:], direct(x)[12:len(y)], atol=1e-3)


def test_copy_sampling_twice_is_refused():
    plan = schedule()
    plan["signals"]["s0_1_0"] = plan["signals"]["s0_1_0"] + [plan["signals"]["s0_1_1"][0]]
    with pytest.raises(InfeasibleError, match="copy 0 of tap 1 of path 0"):
        phases.check_schedule(plan)


def test_accumulator_without_feedback_capacitor_is_refused():
    plan = schedule()
    plan["signals"]["i1a"] = plan["signals"]["i1a"][1:]
    with pytest.raises(InfeasibleError, match="accumulator 1 has 0 feedback capacitors"):
        phases.check_schedule(plan)


# ---------------------------------------------------------------------- movements
def test_movements_by_hand():
    moves = phases.movements(COUNTS, SUMMING, 2e6, 50e3, 1e3)
    # path 0 after a step: -1, 2, 14, 12 of 24; the pair h[3] + h[4] enters y at once
    assert moves["accumulator"]["step"] == pytest.approx(14 / 24)
    assert moves["adder"]["step"] == pytest.approx(24 / 24)
    assert moves["step_extremes"]["adder"] == pytest.approx(27 / 24)
    found = fir.figures(np.array(COUNTS) / SUMMING, 2e6, 50e3, [(950e3, 1050e3)], 1e3)
    assert moves["adder"]["peak"] == pytest.approx(10 ** (found["passband_max_db"] / 20))
    assert 0.5 <= moves["accumulator"]["peak"] < 0.52


def test_switch_counts_by_hand():
    placed = phases.switch_counts(4)
    assert placed["sample"] == 20 and placed["top"] == 20 and placed["bottom"] == 40
    assert placed["feedback"] == 4 and placed["summing"] == 10
    nodes = phases.node_switches(4, 17)
    assert nodes["accumulator"]["input"]["bottom"] == 10 + 17
    # every summing switch sits on one amplifier input: three on each accumulator, four on the adder
    assert 2 * nodes["accumulator"]["input"]["summing"] + nodes["adder"]["input"]["summing"] == placed["summing"]


# ---------------------------------------------------------------------- feedback networks
def test_accumulator_network_by_hand():
    unit = 100e-15
    found = phases.network("accumulator", unit, COUNTS, SUMMING, 0.2e-12, 0.5e-12)
    around = 18 * unit + 0.2e-12
    assert found["beta"] == pytest.approx(2.4e-12 / (2.4e-12 + around))
    assert found["load_f"] == pytest.approx(0.5e-12 + 2.4e-12 * around / (2.4e-12 + around))
    assert not found["beta"] == pytest.approx((2.4e-12 + around) / 2.4e-12)


def test_adder_network_by_hand():
    unit = 100e-15
    found = phases.network("adder", unit, COUNTS, SUMMING, 0.0, 0.0)
    assert found["beta"] == pytest.approx(0.5)
    assert found["load_f"] == pytest.approx(1.2e-12)
    with pytest.raises(InputError, match="norole"):
        phases.network("norole", unit, COUNTS, SUMMING, 0.0, 0.0)


def test_structure_document_holds_the_current_diagram():
    from conftest import ROOT
    text = (ROOT / "doc" / "structure.rst").read_text().splitlines()
    drawn = ["   " + line if line else "" for line in phases.diagram(schedule())]
    start = text.index(drawn[0])
    assert text[start:start + len(drawn)] == drawn


# ---------------------------------------------------------------------- kick at the phase start
def redistributed(feedback, around, output, injected):
    """Input and output node voltages just after a charge lands on the input node, by nodal equations."""
    matrix = np.array([[around + feedback, -feedback], [-feedback, feedback + output]])
    return np.linalg.solve(matrix, np.array([injected, 0.0]))


def test_accumulator_kick_against_the_nodal_equations():
    feedback, around, output = 4e-12, 3.1e-12, 0.265e-12
    step = 0.2
    _, kicked = redistributed(feedback, around, output, -feedback * step)
    hand = (step - kicked) / step
    assert phases.accumulator_kick(feedback, around, output) == pytest.approx(hand)
    assert hand == pytest.approx(2.12, abs=0.01)
    # with a large output capacitance the output holds still and travels the step alone
    assert phases.accumulator_kick(feedback, around, 1e-6) == pytest.approx(1.0, abs=1e-5)


def test_adder_travel_of_a_held_dc_level_by_hand():
    """At DC, P0 = P1 = Y / 2: the output falls to c Y / (c + C / 2) and climbs back to Y."""
    unit, output, level = 1e-12, 0.1e-12, 0.8
    cases = {"y_prev": [level], "p0": [level / 2], "p1": [level / 2], "y_new": [level]}
    travel = phases.adder_travel(cases, unit, unit, 0.0, output)
    assert travel == pytest.approx(level - output * level / (output + unit / 2))
    assert phases.adder_travel(cases, unit, unit, 0.0, 1e-6) == pytest.approx(0.0, abs=1e-6)
