# ======================================================================
#  test_tracking.py  copy sampling networks and the clamp choice
# ======================================================================

import json

import numpy as np
import pytest

from nave_sizer import errors, fir, phases, tracking
from nave_sizer.devices import shared_device
from nave_sizer.exceptions import InputError
from nave_sizer.kits import load_kit
from nave_sizer.predictions import transfers
from nave_sizer.spec import load_spec

from conftest import ROOT

COUNTS = [-1, -2, 3, 12, 12, 3, -2, -1]
TAPS   = np.array(COUNTS) / 24
RATE   = 2e6
STOP   = fir.band_grid(950e3, 1050e3, 1e3)
KITS   = ("sky130", "ihp-sg13g2")

# One-size switches at ss_hot, as sized before each copy's input switch was scaled (sizing.json
# of both kits at commit cfd21cd): input switch and clamp on-resistance and the unit capacitor.
ONE_SIZE = {
    "sky130":     {"input_ohm": 14.49e3, "clamp_ohm": 1.79e3, "unit_f": 148.3e-15,
                   "hand_db": {953.125e3: -40.8, 1046.875e3: -40.0}},
    "ihp-sg13g2": {"input_ohm": 7.33e3, "clamp_ohm": 1.46e3, "unit_f": 366.6e-15,
                   "hand_db": {953.125e3: -38.4, 1046.875e3: -37.6}},
}


def record(kit):
    return json.loads((ROOT / "design" / kit / "sizing.json").read_text())


def bare(input_ohm, clamp_ohm, copy_f, input_plate_f=0.0, summing_plate_f=0.0):
    return {"input_ohm": input_ohm, "clamp_ohm": clamp_ohm, "copy_f": copy_f,
            "input_plate_f": input_plate_f, "summing_plate_f": summing_plate_f}


def gain_db(taps, parts, frequency):
    found = tracking.response(taps, [tracking.transfer(part, [frequency]) for part in parts], [frequency], RATE)
    return float(20 * np.log10(abs(found[0]) / abs(np.sum(taps))))


# ---------------------------------------------------------------------- network
def test_bare_network_is_one_pole_of_both_resistances():
    part = bare(10e3, 2e3, 1e-12)
    frequencies = np.array([1e3, 100e3, 1e6, 10e6])
    expected = 1 / (1 + 2j * np.pi * frequencies * 12e3 * 1e-12)
    assert np.allclose(tracking.transfer(part, frequencies), expected, rtol=1e-12)
    assert tracking.time_constant(part) == pytest.approx(12e-9)


def test_plate_capacitances_enter_as_the_first_order_lag_says():
    part = bare(20e3, 1e3, 0.5e-12, input_plate_f=40e-15, summing_plate_f=30e-15)
    assert tracking.time_constant(part) == pytest.approx(20e3 * 0.54e-12 + 1e3 * 0.5e-12)
    low = 1e3
    phase = -np.angle(tracking.transfer(part, [low])[0]) / (2 * np.pi * low)
    assert phase == pytest.approx(tracking.time_constant(part), rel=1e-3)
    assert abs(tracking.transfer(part, [0.0])[0]) == pytest.approx(1.0)


# ---------------------------------------------------------------------- hand check
@pytest.mark.parametrize("kit", KITS)
def test_one_size_switches_give_the_hand_figures(kit):
    """Every copy on the one input switch and clamp of the 12-unit copy: tau runs 12 to 1."""
    figures = ONE_SIZE[kit]
    parts = [bare(figures["input_ohm"], figures["clamp_ohm"], abs(n) * figures["unit_f"]) for n in COUNTS]
    for frequency, hand in figures["hand_db"].items():
        assert gain_db(TAPS, parts, frequency) == pytest.approx(hand, abs=1.0)

    tau = (figures["input_ohm"] + figures["clamp_ohm"]) * figures["unit_f"]
    same = [bare(figures["input_ohm"], figures["clamp_ohm"], figures["unit_f"])] * len(COUNTS)
    lag = 10 * np.log10(1 + (2 * np.pi * STOP * tau) ** 2)
    taps = -20 * np.log10(np.abs(fir.frequency_response(TAPS, STOP, RATE)) / np.sum(TAPS))
    assert tracking.attenuation(TAPS, [tracking.transfer(part, STOP) for part in same], STOP, RATE)[0] == \
        pytest.approx(np.min(taps + lag), abs=1e-6)


@pytest.mark.parametrize("kit", KITS)
def test_doubled_spread_is_caught(kit):
    figures = ONE_SIZE[kit]
    parts = [bare(2 * figures["input_ohm"], 2 * figures["clamp_ohm"], abs(n) * figures["unit_f"]) for n in COUNTS]
    for frequency, hand in figures["hand_db"].items():
        assert gain_db(TAPS, parts, frequency) > hand + 4.0


def test_attenuation_picks_the_least_in_both_orders():
    parts = [bare(1e3, 1e3, abs(n) * 1e-13) for n in COUNTS]
    grid = [950e3, 1000e3, 1050e3]
    values = [tracking.attenuation(TAPS, [tracking.transfer(part, [f]) for part in parts], [f], RATE)[0]
              for f in grid]
    for order in (grid, grid[::-1]):
        least, where = tracking.attenuation(TAPS, [tracking.transfer(part, order) for part in parts], order, RATE)
        assert least == pytest.approx(min(values))
        assert where == grid[int(np.argmin(values))]


# ---------------------------------------------------------------------- clamps
def openings_of(clamps):
    return tracking.clamp_openings(8, clamps)


def test_openings_by_hand():
    assert tracking.dump_clamps([1, 2, 1, 5, 5, 1, 2, 1]) == 9
    assert openings_of([1] * 8) == 8
    assert openings_of([1, 2, 1, 5, 5, 1, 2, 1]) == 13
    assert openings_of([1, 1, 1, 12, 1, 1, 1, 1]) == 19


def test_instances_by_hand():
    found = tracking.instances(COUNTS, [1, 2, 1, 5, 5, 1, 2, 1])
    assert found["sample"] == 1 + 2 + 3 * 2 + 12 * 2 + 12 * 3 + 3 * 3 + 2 * 4 + 1 * 4
    assert found["bottom"] == 20 + 1 + 2 + 2 + 10 + 15 + 3 + 8 + 4


def budget(per_opening, allowed):
    return lambda clamps: {"corner": openings_of(clamps) * per_opening}, allowed


def favour(size):
    """An attenuation that grows with the clamps of the copies of one size, and falls with others."""
    units = tracking.copy_units(COUNTS)
    return lambda clamps: sum(c if n == size else -c for c, n in zip(clamps, units))


@pytest.mark.parametrize("size", [3, 12])
def test_the_best_choice_is_taken_in_both_orders(size):
    injection, allowed = budget(1e-5, 1.0)
    clamps = tracking.choose_clamps(COUNTS, favour(size), injection, allowed)
    units = tracking.copy_units(COUNTS)
    assert clamps == [n if n == size else 1 for n in units]


def test_equal_copies_take_equal_clamps_and_one_a_unit_at_most():
    injection, allowed = budget(1e-5, 1.0)
    clamps = tracking.choose_clamps(COUNTS, lambda chosen: float(sum(chosen)), injection, allowed)
    assert clamps == tracking.copy_units(COUNTS)
    assert clamps == clamps[::-1]


@pytest.mark.parametrize("openings, expected", [(9.0, 2), (9.0 * (1 - 1e-6), 1), (8.0, 1)])
def test_budget_just_met_and_just_short(openings, expected):
    """The favoured copies are the 3-unit ones, one in each path; one more clamp each adds one opening."""
    per_opening = 1e-5
    allowed = openings * per_opening
    injection = lambda clamps: {"corner": openings_of(clamps) * per_opening}
    clamps = tracking.choose_clamps(COUNTS, favour(3), injection, allowed)
    assert clamps[2] == clamps[5] == expected
    assert max(injection(clamps).values()) <= allowed * (1 + 1e-9)


def test_fewest_clamps_among_equal_choices():
    injection, allowed = budget(1e-5, 1.0)
    assert tracking.choose_clamps(COUNTS, lambda clamps: 70.0, injection, allowed) == [1] * 8


def test_refused_choices():
    injection, allowed = budget(1e-3, 1e-3)
    with pytest.raises(InputError, match="over its budget with one clamp a copy"):
        tracking.choose_clamps(COUNTS, lambda clamps: 0.0, injection, allowed)
    with pytest.raises(InputError, match="clamp choices"):
        tracking.choose_clamps([100, 101, 102, 103], lambda clamps: 0.0, *budget(1e-9, 1.0))


def test_roles_of_the_sampling_network_are_checked():
    switches = {name: {"load": "copy"} for name in ("sample", "top", "bottom")}
    with pytest.raises(InputError, match="drawn a unit at a time"):
        tracking.check_roles(switches)
    switches["sample"]["load"] = "unit"
    tracking.check_roles(switches)
    switches["top"]["load"] = "unit"
    with pytest.raises(InputError, match="switch.role top"):
        tracking.check_roles(switches)
    with pytest.raises(InputError, match="no bottom role"):
        tracking.check_roles({"sample": {"load": "unit"}, "top": {"load": "copy"}})


# ---------------------------------------------------------------------- the sized design
@pytest.mark.parametrize("kit", KITS)
def test_every_copy_is_drawn_to_its_units(kit):
    found = record(kit)
    cells = found["cells"]
    unit = {device["role"]: device for device in cells[found["switches"]["sample"]["cell"]]["devices"]}
    clamp = {device["role"]: device for device in cells[found["switches"]["bottom"]["cell"]]["devices"]}
    for tap in found["tracking"]["taps"]:
        for cell, count, base in ((tap["input_cell"], tap["units"], unit), (tap["clamp_cell"], tap["clamps"], clamp)):
            for device in cells[cell]["devices"]:
                assert device["w_um"] == pytest.approx(count * base[device["role"]]["w_um"])
                assert device["fingers"] == count * base[device["role"]]["fingers"]
                assert device["l_um"] == base[device["role"]]["l_um"]
        assert 1 <= tap["clamps"] <= tap["units"]
    clamps = found["tracking"]["clamps"]
    assert clamps == clamps[::-1]
    assert found["switches"]["bottom"]["events"] == openings_of(clamps)
    assert max(found["switches"]["bottom"]["injection_mv"][name] for name, corner in found["corners"].items()
               if corner["sized"]) <= found["switches"]["bottom"]["injection_budget_mv"]


@pytest.mark.parametrize("kit", KITS)
def test_continuous_input_row_takes_the_lesser(kit):
    found = record(kit)
    rows = {row["name"]: row for row in found["rows"]["rows"]}
    for name, value in rows["attenuation"]["values"].items():
        corner = found["errors"]["corners"][name]
        assert value == pytest.approx(min(corner["atten_min_db"], corner["atten_continuous_db"]), abs=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_monte_carlo_with_tracking_reads_no_more_than_the_taps(kit):
    found = record(kit)
    kit_data = load_kit(kit)
    kit_data["level"] = {name: {"common_mode": value} for name, value in found["levels"].items()}
    spec = load_spec(ROOT / "specs" / "decimator.toml")
    schedule = phases.plan(spec)
    counts = found["coefficients"]["counts"]
    summing = found["coefficients"]["summing_units"]
    sigma = found["errors"]["monte_carlo"]["sigma_unit"]
    arguments = (schedule, counts, summing, sigma, 200, 3, RATE, 50e3, [(950e3, 1050e3)], 1e3, 20e3)
    plain = errors.monte_carlo(*arguments)
    tracked = errors.monte_carlo(*arguments, transfers=transfers(kit_data, found, "tt", STOP))
    assert tracked["attenuation"]["least_db"] <= plain["attenuation"]["least_db"] + 1e-9
    assert tracked["attenuation"]["median_db"] <= plain["attenuation"]["median_db"] + 1e-9


# ---------------------------------------------------------------------- switch mismatch
def test_lagged_transfer_is_the_moved_pole_to_first_order():
    frequencies = np.array([950e3, 1050e3])
    tau, moved = 10e-9, 0.3e-9
    pole = lambda value: 1 / (1 + 2j * np.pi * frequencies * value)
    found = tracking.lagged(pole(tau)[None, :], frequencies, [moved])[0]
    assert np.allclose(found, pole(tau + moved), atol=2 * (2 * np.pi * 1050e3 * moved) ** 2)
    assert not np.allclose(found, pole(tau - moved), atol=1e-4)


@pytest.mark.parametrize("kit", KITS)
def test_conductance_sigma_by_hand(kit):
    """An NMOS switch at the summing level, in strong inversion: A_VT / sqrt(W L) over the overdrive
    and n U_T; four times the width halves it."""
    found = record(kit)
    kit_data = load_kit(kit)
    switch = found["switches"]["bottom"]
    corner = kit_data["corner"]["tt"]
    level = found["levels"]["summing"] * corner["supply_v"]
    size = switch["sizes"]["n"]
    threshold = shared_device(kit_data, "n", "tt").switch(size["l_um"], [level])["vth_on"][0]
    overdrive = corner["supply_v"] - level - threshold
    assert overdrive > 0.3
    thermal = 1.380649e-23 * (corner["temp_c"] + 273.15) / 1.602176634e-19
    hand = kit_data["device"]["n"]["avt_mv_um"] * 1e-3 / np.sqrt(size["w_um"] * size["l_um"]) / (overdrive + 1.3 * thermal)
    assert tracking.conductance_sigma(kit_data, switch, "tt", level) == pytest.approx(hand, rel=1e-9)
    wider = dict(switch, sizes={"n": dict(size, w_um=4 * size["w_um"])})
    assert tracking.conductance_sigma(kit_data, wider, "tt", level) == pytest.approx(hand / 2, rel=1e-9)


def test_copy_lags_draw_lowers_the_monte_carlo():
    spec = load_spec(ROOT / "specs" / "decimator.toml")
    schedule = phases.plan(spec)
    parts = [bare(20e3 / abs(n), 1e3, abs(n) * 150e-15) for n in COUNTS]
    through = np.array([tracking.transfer(part, STOP) for part in parts])
    arguments = (schedule, COUNTS, 24, 1e-3, 300, 2, RATE, 50e3, [(950e3, 1050e3)], 1e3, 20e3)
    still = errors.monte_carlo(*arguments, transfers=through)
    zero = errors.monte_carlo(*arguments, transfers=through, lag_sigmas_s=[0.0] * 8)
    small = errors.monte_carlo(*arguments, transfers=through, lag_sigmas_s=[0.1e-9] * 8)
    large = errors.monte_carlo(*arguments, transfers=through, lag_sigmas_s=[1e-9] * 8)
    assert zero["attenuation"] == still["attenuation"]
    assert large["attenuation"]["median_db"] < small["attenuation"]["median_db"] < zero["attenuation"]["median_db"]
