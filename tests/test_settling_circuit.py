# ======================================================================
#  test_settling_circuit.py  accumulator dump against a nodal model
# ======================================================================

import json

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from nave_sizer import settling

from conftest import ROOT

SWITCH_OHM = 30.0
FLOATING_F = 1e-16


def accumulator(kit_name, corner):
    found = json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())
    amplifier = found["amplifiers"]["accumulator"]
    figures = amplifier["corners"][corner]
    unit = found["capacitors"]["corners"][corner]["unit_ff"] * 1e-15
    return found, amplifier, figures, unit


def dump(found, amplifier, figures, unit, end_s):
    """Output error of the path 0 dump of the third period after a full-scale step, by nodal analysis.

    Each copy is a capacitor whose input plate drops from its sample to the reference
    through a switch while its other plate meets the amplifier input through another.
    The amplifier drives its output with I tanh(gm v / I) from its input v.
    """
    peak = amplifier["step_v"] / max(abs(np.cumsum(np.array(found["coefficients"]["counts"][0::2])
                                                    / found["coefficients"]["summing_units"])))
    counts = found["coefficients"]["counts"][0::2]
    summing = found["coefficients"]["summing_units"]
    held = [peak if j < 3 else 0.0 for j in range(len(counts))]
    names = [f"a{j}" for j in range(len(counts))] + [f"b{j}" for j in range(len(counts))] + ["x", "f", "o"]
    index = {name: number for number, name in enumerate(names)}
    size = len(names)
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))

    def stamp(matrix, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                matrix[index[row], index[column]] += sign * value

    for j, count in enumerate(counts):
        stamp(capacitance, f"a{j}", f"b{j}", abs(count) * unit)
        stamp(capacitance, f"a{j}", None, FLOATING_F)
        stamp(capacitance, f"b{j}", None, FLOATING_F)
        stamp(conductance, f"a{j}", None, 1 / SWITCH_OHM)
        stamp(conductance, f"b{j}", "x", 1 / SWITCH_OHM)
    stamp(capacitance, "x", None, figures["input_f"] + figures["parasitic_input_f"])
    stamp(capacitance, "x", "f", summing * unit)
    stamp(capacitance, "f", None, FLOATING_F)
    stamp(conductance, "f", "o", 1 / SWITCH_OHM)
    stamp(capacitance, "o", None, figures["output_f"] + figures["parasitic_output_f"])
    inverse = np.linalg.inv(capacitance)

    start = np.zeros(size)
    for j, count in enumerate(counts):
        start[index[f"a{j}"]] = np.sign(count) * held[j]
    final = sum(abs(count) * np.sign(count) * held[j] for j, count in enumerate(counts)) / summing
    slewing = amplifier["slewing_a"]

    def derivative(_, voltages):
        driven = np.zeros(size)
        driven[index["o"]] = slewing * np.tanh(figures["gm_s"] * voltages[index["x"]] / slewing)
        return -inverse @ (conductance @ voltages + driven)

    solved = solve_ivp(derivative, (0.0, end_s), start, method="Radau", rtol=1e-9, atol=1e-12,
                       dense_output=True)
    assert solved.success
    return lambda time_s: abs(solved.sol(time_s)[index["o"]] - final) / abs(final), final


def test_engine_settling_agrees_with_the_nodal_model_in_the_proof_band():
    found, amplifier, figures, unit = accumulator("sky130", "ss_hot")
    error, final = dump(found, amplifier, figures, unit, 400e-9)
    assert final == pytest.approx(amplifier["step_v"], rel=1e-6)
    compared = 0
    for time_s in np.arange(100e-9, 300e-9, 10e-9):
        simulated = error(time_s)
        if not 0.05 <= simulated <= 0.15:
            continue
        predicted = settling.error_after(time_s, amplifier["step_v"], figures["settling_load_f"], figures["beta"],
                                         figures["gm_s"], amplifier["slewing_a"], figures["start_v"])
        assert predicted == pytest.approx(simulated, rel=0.10), time_s
        assert not 2 * predicted == pytest.approx(simulated, rel=0.20)
        assert not predicted / 2 == pytest.approx(simulated, rel=0.20)
        compared += 1
    assert compared >= 2


def test_settling_without_the_kick_reads_low():
    """The same model against the start at the step alone: the engine would promise too little error."""
    found, amplifier, figures, unit = accumulator("sky130", "ss_hot")
    error, _ = dump(found, amplifier, figures, unit, 400e-9)
    time_s = 160e-9
    unkicked = settling.error_after(time_s, amplifier["step_v"], figures["settling_load_f"], figures["beta"],
                                    figures["gm_s"], amplifier["slewing_a"])
    assert unkicked < 0.8 * error(time_s)
