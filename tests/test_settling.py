# ======================================================================
#  test_settling.py  slew and linear settling against hand figures
# ======================================================================

import math

import pytest

from nave_sizer import settling
from nave_sizer.exceptions import InfeasibleError, InputError

LOAD  = 2e-12
BETA  = 0.5
GM    = 1e-4
SLEW  = 5e-6
ERROR = 1e-3


def test_time_constant_by_hand():
    assert settling.time_constant(LOAD, BETA, GM) == pytest.approx(40e-9)
    # the inverted feedback factor gives a time constant four times shorter here
    assert settling.time_constant(LOAD, 1 / BETA, GM) != pytest.approx(40e-9)


def test_slewing_and_linear_times_by_hand():
    found = settling.settle(0.3, ERROR, LOAD, BETA, GM, SLEW)
    # linear range 5 uA / (0.5 x 100 uS) = 0.1 V; slew rate 5 uA / 2 pF = 2.5 V/us; tau 40 ns
    assert found["linear_range_v"] == pytest.approx(0.1)
    assert found["slew_rate_v_s"] == pytest.approx(2.5e6)
    assert found["slewing_s"] == pytest.approx(80e-9)
    hand = 40e-9 * math.log(math.sinh(3.0) / math.sinh(ERROR * 3.0))
    assert found["total_s"] == pytest.approx(hand)
    assert found["linear_s"] == pytest.approx(hand - 80e-9)
    assert not found["slewing_s"] == pytest.approx(160e-9)


def test_large_start_is_slewing_linear_and_knee():
    """Far beyond the linear range the time is the slewing time, the linear time and (1 - ln 2) tau."""
    found = settling.settle(0.3, ERROR, LOAD, BETA, GM, SLEW, start_v=3.0)
    slewing = (3.0 - 0.1) / 2.5e6
    linear = 40e-9 * math.log(0.1 / (ERROR * 0.3))
    assert found["total_s"] == pytest.approx(slewing + linear + (1 - math.log(2)) * 40e-9, rel=1e-6)


def test_small_step_settles_linearly():
    found = settling.settle(0.005, ERROR, LOAD, BETA, GM, SLEW)
    assert found["slewing_s"] == 0.0
    assert found["total_s"] == pytest.approx(40e-9 * math.log(1000), rel=1e-3)


@pytest.mark.parametrize("step", [0.05, 0.3])
def test_least_gm_settles_exactly_in_the_time(step):
    time_s = 300e-9
    gm_id = 15.0
    gm = settling.gm_needed(time_s, step, ERROR, LOAD, BETA, gm_id)
    assert settling.settle(step, ERROR, LOAD, BETA, gm, gm / gm_id)["total_s"] == pytest.approx(time_s)
    assert settling.settle(step, ERROR, LOAD, BETA, gm / 2, gm / 2 / gm_id)["total_s"] \
        == pytest.approx(2 * time_s)


def test_error_after_the_settling_time_is_the_error():
    found = settling.settle(0.3, ERROR, LOAD, BETA, GM, SLEW)
    assert settling.error_after(found["total_s"], 0.3, LOAD, BETA, GM, SLEW) == pytest.approx(ERROR)
    # early on the output moves at nearly the slew rate, 2.5 V/us x 20 ns = 0.05 V of 0.3 V
    assert settling.error_after(20e-9, 0.3, LOAD, BETA, GM, SLEW) == pytest.approx(1 - 0.05 / 0.3, rel=0.01)


@pytest.mark.parametrize("arguments", [
    (0.3, ERROR, LOAD, BETA, 0.0, SLEW),
    (0.3, ERROR, LOAD, 1.5, GM, SLEW),
    (0.3, 1.0, LOAD, BETA, GM, SLEW),
    (0.3, ERROR, float("nan"), BETA, GM, SLEW),
    (-0.3, ERROR, LOAD, BETA, GM, SLEW),
])
def test_bad_figures_are_refused(arguments):
    with pytest.raises(InputError, match="settling"):
        settling.settle(*arguments)


def test_no_time_left_is_infeasible():
    assert settling.check_slot(1e-12, "role") == 1e-12
    with pytest.raises(InfeasibleError, match="role: no time is left"):
        settling.check_slot(0.0, "role")


def test_kicked_start_slews_further_but_keeps_the_error_on_the_step():
    found = settling.settle(0.3, ERROR, LOAD, BETA, GM, SLEW, start_v=0.6)
    # 0.5 V of slewing at 2.5 V/us, and the error still taken against the 0.3 V step
    assert found["slewing_s"] == pytest.approx(200e-9)
    assert found["total_s"] == pytest.approx(40e-9 * math.log(math.sinh(6.0) / math.sinh(ERROR * 3.0)))
    gm = settling.gm_needed(300e-9, 0.3, ERROR, LOAD, BETA, 15.0, start_v=0.6)
    assert settling.settle(0.3, ERROR, LOAD, BETA, gm, gm / 15.0, 0.6)["total_s"] == pytest.approx(300e-9)
    assert settling.error_after(100e-9, 0.3, LOAD, BETA, GM, SLEW, 0.6) == pytest.approx((0.6 - 0.25) / 0.3,
                                                                                        rel=0.01)
