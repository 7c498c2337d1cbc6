# ======================================================================
#  test_bias.py  bias networks against a square-law device
# ======================================================================

import math

import numpy as np
import pytest
from scipy import optimize

from nave_sizer import bias
from nave_sizer.devices import shared_device
from nave_sizer.exceptions import InfeasibleError, InputError
from nave_sizer.kits import load_kit

# ---------------------------------------------------------------------- square-law device
SUPPLY_V  = 1.8
KP_UM     = 200e-6
LAMBDA_UM = 0.05
VT0_V     = 0.45
GAMMA     = 0.4
PHI2_V    = 0.8

STEP_V      = 0.005
TOLERANCE_V = 1e-3
ROOT_V      = 1e-5


def threshold(vsb):
    return VT0_V + GAMMA * (np.sqrt(PHI2_V + vsb) - math.sqrt(PHI2_V))


def current(l_um, vgs, vds, vsb):
    """ID/W in A/um, triode below VDS = VGS - VT and saturation above it."""
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
    overdrive = np.maximum(vgs - threshold(vsb), 0.0)
    channel = np.minimum(vds, overdrive)
    return KP_UM / l_um * (overdrive * channel - channel ** 2 / 2) * (1 + LAMBDA_UM / l_um * vds)


class SquareLaw:
    """Stand-in for Device that answers from the analytic law at any point."""

    def __init__(self):
        self.kit = {"corner": {"tt": {"supply_v": SUPPLY_V}}}
        self.corner = "tt"
        self.role = "n"
        self.data = {"vgs": np.linspace(0.0, SUPPLY_V, 361),
                     "vds": np.linspace(STEP_V, SUPPLY_V, 360),
                     "vsb": np.linspace(0.0, 1.2, 25)}

    def vds_range(self):
        return float(self.data["vds"][0]), float(self.data["vds"][-1])

    def lookup(self, l_um, vgs, vds, vsb=0.0, quantities=("id",)):
        return {"id": current(l_um, vgs, vds, vsb)}

    def row(self, l_um, quantity, vgs, vsb=0.0):
        return current(l_um, vgs, self.data["vds"], vsb)

    def at_current(self, density, l_um, vds, vsb=0.0):
        low, high = self.vds_range()
        vds = min(max(vds, low), high)
        top = float(self.data["vgs"][-1])
        if not 0 < density <= float(current(l_um, top, vds, vsb)):
            raise InputError(f"square law: {density:.3g} A/um is outside the table")
        found = optimize.brentq(lambda vgs: float(current(l_um, vgs, vds, vsb)) - density,
                                float(threshold(vsb)), top, xtol=1e-12)
        return {"vgs": found}


@pytest.fixture
def device():
    return SquareLaw()


# ---------------------------------------------------------------------- hand solutions
def hand_drop(l_um, density, gate_v, series):
    """Series devices on one gate, each source on the drain of the one below, solved in turn."""
    source = 0.0
    for _ in range(series):
        overdrive = gate_v - source - float(threshold(source))
        step = optimize.brentq(lambda vds: float(current(l_um, gate_v - source, vds, source)) - density,
                               0.0, overdrive, xtol=1e-12)
        assert step < overdrive
        source += step
    return source


def hand_replica(cascode_l, cascode_density, string_l, string_density, series):
    def balance(gate_v):
        # A string that cannot carry its current in triode leaves the replica no current.
        try:
            source = hand_drop(string_l, string_density, gate_v, series)
        except ValueError:
            return -cascode_density
        return float(current(cascode_l, gate_v - source, gate_v - source, source)) - cascode_density

    gate = optimize.brentq(balance, VT0_V, SUPPLY_V, xtol=1e-12)
    return gate, hand_drop(string_l, string_density, gate, series)


# ---------------------------------------------------------------------- replica and cascode
@pytest.mark.parametrize("series", [1, 2])
def test_replica_matches_the_hand_solution(device, series):
    expected_gate, expected_source = hand_replica(0.5, 10e-6, 1.0, 8e-6, series)

    found = bias.replica(device, 0.5, 10e-6, 1.0, 8e-6, series)

    assert found["gate_v"] == pytest.approx(expected_gate, abs=TOLERANCE_V)
    assert found["source_v"] == pytest.approx(expected_source, abs=TOLERANCE_V)
    assert 0.0 < found["source_v"] < found["gate_v"] < SUPPLY_V


def test_replica_that_cannot_stand_is_infeasible(device):
    with pytest.raises(InfeasibleError, match="cannot stand"):
        bias.replica(device, 0.5, 10e-6, 1.0, 1e-3, 1)


def test_mirror_factor_follows_channel_length_modulation(device):
    modulation = LAMBDA_UM / 0.5

    found = bias.mirror_factor(device, 0.5, 0.8, 0.5, 1.2)

    assert found == pytest.approx((1 + modulation * 1.2) / (1 + modulation * 0.5), rel=1e-12)


def test_cascode_source_matches_the_hand_solution(device):
    gate_v, drain_v, density = 1.0, 1.5, 10e-6
    expected = optimize.brentq(
        lambda node: float(current(0.5, gate_v - node, drain_v - node, node)) - density,
        0.0, gate_v - VT0_V, xtol=1e-12)

    found = bias.cascode_source(device, 0.5, density, gate_v, drain_v)

    assert found == pytest.approx(expected, abs=ROOT_V)


def test_string_drop_of_two_matches_the_hand_chain(device):
    expected = hand_drop(1.0, 8e-6, 1.0, 2)
    lower = hand_drop(1.0, 8e-6, 1.0, 1)

    found = bias.string_drop(device, 1.0, 8e-6, 1.0, 2)

    assert found == pytest.approx(expected, abs=TOLERANCE_V)
    # the upper device has less VGS and a higher threshold, so it drops more
    assert found - lower > lower


# ---------------------------------------------------------------------- one device
def test_drain_voltage_past_the_top_step_is_infinite(device):
    top = float(current(1.0, 0.8, SUPPLY_V, 0.0))
    assert bias.drain_voltage(device, 1.0, 1.001 * top, 0.8) == math.inf
    assert bias.drain_voltage(device, 1.0, 1e-6, SUPPLY_V + 0.1) == math.inf


def test_drain_voltage_below_the_first_step_is_linear(device):
    first = float(current(1.0, 0.8, STEP_V, 0.0))

    found = bias.drain_voltage(device, 1.0, 0.4 * first, 0.8)

    assert found == pytest.approx(0.4 * STEP_V, rel=1e-12)


def test_gate_voltages_match_the_law(device):
    vds = np.array([0.3, 0.6, 1.2])
    vsb = np.array([0.0, 0.2, 0.5])

    found = bias.gate_voltages(device, 0.5, 10e-6, vds, vsb)

    for index in range(vds.size):
        expected = device.at_current(10e-6, 0.5, vds[index], vsb[index])["vgs"]
        assert found[index] == pytest.approx(expected, abs=TOLERANCE_V)


@pytest.mark.parametrize("density, vds", [
    pytest.param(1.0,     0.6,    id="above-the-table"),
    pytest.param(10e-6,   np.nan, id="nan-vds"),
    pytest.param(0.0,     0.6,    id="zero-density"),
    pytest.param(-10e-6,  0.6,    id="negative-density"),
])
def test_gate_voltages_refuse_bad_points(device, density, vds):
    with pytest.raises(InputError):
        bias.gate_voltages(device, 0.5, density, vds)


@pytest.mark.parametrize("density", [0.0, -10e-6])
def test_gate_voltage_refuses_a_non_positive_density(device, density):
    with pytest.raises(InputError, match="not a positive"):
        bias.gate_voltage(device, 0.5, density, 0.6)


# ---------------------------------------------------------------------- replica map and strings
MAPPED = (np.array([0.1, 0.2, 0.3]), np.array([3e5, 2e5, 1e5]))


@pytest.mark.parametrize("width_per_a, expected", [
    (2e5,   0.2),
    (1.5e5, 0.25),
    (5e5,   0.1),
    (1e4,   0.3),
])
def test_node_at_reads_the_map(width_per_a, expected):
    assert bias.node_at(MAPPED, width_per_a) == pytest.approx(expected, abs=1e-12)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


LEAST_UM  = 0.84
CURRENT_A = 10e-6


def drawn(kit, width_um):
    return bias.string(kit, "n", {"l_um": 1.0, "width_per_a": width_um / CURRENT_A}, CURRENT_A, LEAST_UM)


def test_string_of_the_least_width_is_one_device(kit):
    found = drawn(kit, LEAST_UM)

    assert found["series"] == 1
    assert found["w_um"] == pytest.approx(LEAST_UM)
    assert found["l_um"] == 1.0


def test_string_just_under_the_least_width_is_two_devices(kit):
    found = drawn(kit, LEAST_UM * (1 - 1e-6))

    assert found["series"] == 2
    assert found["w_um"] == pytest.approx(2 * LEAST_UM)


def test_string_of_the_most_devices_is_drawn(kit):
    assert drawn(kit, LEAST_UM / bias.SERIES_MOST * 1.0001)["series"] == bias.SERIES_MOST


def test_string_past_the_most_devices_is_infeasible(kit):
    with pytest.raises(InfeasibleError, match="in series"):
        drawn(kit, LEAST_UM / (bias.SERIES_MOST + 0.5))


# ---------------------------------------------------------------------- drain sweep of the kit table
@pytest.mark.parametrize("l_um, vgs, vsb", [
    (0.5, 0.9,    0.0),
    (1.0, 0.7123, 0.2),
    (0.5, 1.8,    0.59994),
])
def test_row_matches_lookup_to_the_bit(kit, l_um, vgs, vsb):
    device = shared_device(kit, "n", "tt")
    drains = np.asarray(device.data["vds"], dtype=float)

    swept = device.row(l_um, "id", vgs, vsb)
    looked = device.lookup(l_um, vgs, drains, vsb, ("id",))["id"]

    assert swept.shape == drains.shape
    assert np.array_equal(swept, looked)


@pytest.mark.parametrize("vgs", [-0.1, 1.9])
def test_row_refuses_a_gate_outside_the_table(kit, vgs):
    with pytest.raises(InputError, match="vgs outside the table"):
        shared_device(kit, "n", "tt").row(0.5, "id", vgs, 0.0)


# ---------------------------------------------------------------------- gate voltages on the kit tables
@pytest.mark.parametrize("role", ["n", "p"])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_gate_voltages_are_those_of_one_point_lookups(role, corner):
    device = shared_device(load_kit("sky130"), role, corner)
    drains = np.linspace(0.3, 0.9, 7)
    sources = np.linspace(0.0, 0.5, 7)
    found = bias.gate_voltages(device, 0.5, 1e-7, drains, sources)
    single = [device.at_current(1e-7, 0.5, drain, source)["vgs"] for drain, source in zip(drains, sources)]
    assert found == pytest.approx(single, abs=1e-12)
