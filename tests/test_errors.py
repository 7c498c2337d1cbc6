# ======================================================================
#  test_errors.py  coefficient errors, mismatch and fixed-pattern tones
# ======================================================================

import math

import numpy as np
import pytest

from nave_sizer import errors, fir, phases
from nave_sizer.exceptions import InputError

RATE     = 2.0e6
OUTPUT   = 1.0e6
PASS_HZ  = 50.0e3
GRID_HZ  = 1.0e3
TONE_HZ  = 20.0e3
COUNTS   = [-1, -2, 3, 12, 12, 3, -2, -1]
SUMMING  = 24
NOMINAL  = np.array(COUNTS) / SUMMING
SPEC     = {"block":  {"decimation": 2, "input_rate_hz": RATE, "taps": 8},
            "phases": {"nonoverlap_ns": 5.0, "far_delay_ns": 2.0}}


@pytest.fixture(scope="module")
def schedule():
    return phases.plan(SPEC)


def stopbands():
    return fir.alias_bands(RATE, 2, PASS_HZ)


def figures(rotation_h):
    return errors.rotation_figures(rotation_h, RATE, PASS_HZ, stopbands(), GRID_HZ, TONE_HZ)


def scale_copy(sides, path, tap, copy, factor):
    for copy_f, _ in sides:
        copy_f[path][tap][copy] = copy_f[path][tap][copy] * factor


# ---------------------------------------------------------------------- gain deviation
def test_path_gain_scales_its_own_taps():
    found = errors.realised_taps(COUNTS, SUMMING, (0.99, 1.0), 1.0)
    expected = NOMINAL * np.array([0.99, 1.0] * 4)
    assert np.allclose(found, expected, rtol=1e-15, atol=0)
    swapped = errors.realised_taps(COUNTS, SUMMING, (1.0, 0.99), 1.0)
    assert not np.allclose(swapped, expected, rtol=1e-4, atol=0)


def test_path_gain_leaves_a_residue_at_half_the_input_rate():
    """h[0] + h[2] + h[4] + h[6] = 0.5, so 1 % on path 0 leaves 0.005 at 1 MHz against 0.995 at DC."""
    found = errors.response(errors.realised_taps(COUNTS, SUMMING, (0.99, 1.0), 1.0), RATE, PASS_HZ,
                            [(1.0e6, 1.0e6)], GRID_HZ)
    assert found["atten_min_db"] == pytest.approx(20 * math.log10(0.995 / 0.005), abs=1e-9)


def test_adder_gain_moves_the_passband_only():
    nominal = errors.response(NOMINAL, RATE, PASS_HZ, stopbands(), GRID_HZ)
    found = errors.response(errors.realised_taps(COUNTS, SUMMING, (1.0, 1.0), 0.99), RATE, PASS_HZ,
                            stopbands(), GRID_HZ)
    shift = 20 * math.log10(0.99)
    assert found["passband_max_db"] == pytest.approx(nominal["passband_max_db"] + shift, abs=1e-12)
    assert found["passband_min_db"] == pytest.approx(nominal["passband_min_db"] + shift, abs=1e-12)
    assert found["atten_min_db"] == pytest.approx(nominal["atten_min_db"], abs=1e-9)


def test_response_gives_the_figures_as_floats():
    found = errors.response(NOMINAL, RATE, PASS_HZ, stopbands(), GRID_HZ)
    expected = fir.figures(NOMINAL, RATE, PASS_HZ, stopbands(), GRID_HZ)
    assert all(type(value) is float for value in found.values())
    assert found == {key: float(value) for key, value in expected.items()}


# ---------------------------------------------------------------------- unit mismatch
def test_unit_sigma_by_hand():
    assert errors.unit_sigma(1.0, 10.0) == pytest.approx(1e-3, rel=1e-15)
    assert errors.unit_sigma(0.45, 4.5) == pytest.approx(1e-3, rel=1e-15)
    assert errors.unit_sigma(2.0, 5.0) == pytest.approx(4e-3, rel=1e-15)


def test_zero_sigma_gives_the_nominal_figures(schedule):
    sides = errors.draw_capacitors(schedule, COUNTS, SUMMING, 0.0, 3, np.random.default_rng(5))
    found = figures(errors.rotation_taps(schedule, COUNTS, sides))
    nominal = fir.figures(NOMINAL, RATE, PASS_HZ, stopbands(), GRID_HZ)
    assert np.allclose(found["rotation_taps"], NOMINAL, rtol=1e-15, atol=0)
    assert np.allclose(found["taps"], NOMINAL, rtol=1e-15, atol=0)
    for key, value in nominal.items():
        assert np.allclose(found[key], value, rtol=0, atol=1e-12), key
    assert np.all(errors.decibels(found["tone"]) < -200)

    summary = errors.monte_carlo(schedule, COUNTS, SUMMING, 0.0, 4, 1, RATE, PASS_HZ, stopbands(), GRID_HZ,
                                 TONE_HZ)
    assert summary["attenuation"]["least_db"] == pytest.approx(float(nominal["atten_min_db"]), abs=1e-9)
    assert summary["tone"]["largest_dbfs"] < -200


def test_rotation_taps_follow_the_charge_flow(schedule):
    """Both sides' outputs for a random input, from the charge flow, against the taps of the rotation."""
    rng = np.random.default_rng(11)
    sides = errors.draw_capacitors(schedule, COUNTS, SUMMING, 0.02, 3, rng)
    rotation_h = errors.rotation_taps(schedule, COUNTS, sides)
    x = rng.standard_normal(80)
    _, sign, _ = phases.nominal_capacitors(schedule, COUNTS, SUMMING)
    y = np.mean([phases.ideal_output(schedule, copy_f, sign, summing_f, x) for copy_f, summing_f in sides],
                axis=0)
    for m in range(4, y.shape[-1]):
        expected = rotation_h[:, m % 12, :] @ x[2 * m - np.arange(8)]
        assert np.allclose(y[:, m], expected, rtol=1e-12, atol=1e-12), m
    assert np.ptp(rotation_h[:, :, 2], axis=1).min() > 0


def test_rotation_taps_by_copy_and_flip_capacitor(schedule):
    """Copy (r + 1 - p) mod (j + 1) and path 0's a for even r, b for odd r, serve output phase r."""
    sides = errors.draw_capacitors(schedule, COUNTS, SUMMING, 0.05, 3, np.random.default_rng(2))
    _, sign, _ = phases.nominal_capacitors(schedule, COUNTS, SUMMING)
    expected = np.zeros((3, 12, 8))
    for copy_f, summing_f in sides:
        for r in range(12):
            flip = summing_f[0]["a" if r % 2 == 0 else "b"]
            for p in range(2):
                for j in range(4):
                    expected[:, r, p + 2 * j] += sign[p][j] * copy_f[p][j][(r + 1 - p) % (j + 1)] / flip / 2
    assert np.allclose(errors.rotation_taps(schedule, COUNTS, sides), expected, rtol=1e-13, atol=0)


# ---------------------------------------------------------------------- copies by hand
def test_one_copy_of_the_two_copy_tap(schedule):
    """Copy 1 of tap 1 of path 0 (h[2]) samples x[2m] for odd m and serves the even outputs.

    1 % on it raises h[2] by 1 % in even r only, so the mean tap rises by 0.5 % and
    G_6 = 0.005 h[2] exp(-j 4 pi f / f_s) puts a tone at f + f_out / 2, folded to f_out / 2 - f.
    """
    sides = errors.nominal_sides(schedule, COUNTS, SUMMING)
    scale_copy(sides, 0, 1, 1, 1.01)
    found = figures(errors.rotation_taps(schedule, COUNTS, sides))
    raised = found["rotation_taps"][0, :, 2] / NOMINAL[2] - 1
    assert np.allclose(raised[0::2], 0.01, atol=1e-14) and np.allclose(raised[1::2], 0.0, atol=1e-14)
    assert found["taps"][0, 2] == pytest.approx(NOMINAL[2] * 1.005, rel=1e-13)

    level = 0.5 * 0.01 * abs(NOMINAL[2])
    assert found["tone"][0] == pytest.approx(level, rel=0.01)
    for wrong in (2 * level, level / 2):
        assert found["tone"][0] != pytest.approx(wrong, rel=0.01)
    assert found["tone_hz"][0] == pytest.approx(OUTPUT / 2 - TONE_HZ)


def test_one_side_carries_half_the_error(schedule):
    """The differential taps are the mean of both sides, so 1 % on one side's copy gives half the tone."""
    sides = errors.nominal_sides(schedule, COUNTS, SUMMING)
    scale_copy(sides[:1], 0, 1, 1, 1.01)
    found = figures(errors.rotation_taps(schedule, COUNTS, sides))
    assert found["taps"][0, 2] == pytest.approx(NOMINAL[2] * 1.0025, rel=1e-13)
    assert found["tone"][0] == pytest.approx(0.25 * 0.01 * abs(NOMINAL[2]), rel=0.01)


def test_two_copies_of_both_paths(schedule):
    """Path 1's copy 1 of tap 1 (h[3]) serves the odd outputs, so G_6 = 0.005 (h[2] z^-2 - h[3] z^-3)."""
    sides = errors.nominal_sides(schedule, COUNTS, SUMMING)
    scale_copy(sides, 0, 1, 1, 1.01)
    scale_copy(sides, 1, 1, 1, 1.01)
    found = figures(errors.rotation_taps(schedule, COUNTS, sides))
    assert np.allclose(found["rotation_taps"][0, 1::2, 3] / NOMINAL[3], 1.01, atol=1e-14)

    z = np.exp(-2j * np.pi * TONE_HZ / RATE)
    level = abs(0.005 * (NOMINAL[2] * z ** 2 - NOMINAL[3] * z ** 3))
    same_phase = abs(0.005 * (NOMINAL[2] * z ** 2 + NOMINAL[3] * z ** 3))
    assert found["tone"][0] == pytest.approx(level, rel=0.01)
    assert found["tone"][0] != pytest.approx(same_phase, rel=0.01)
    assert found["tone_hz"][0] == pytest.approx(OUTPUT / 2 - TONE_HZ)


def test_one_copy_of_the_four_copy_tap(schedule):
    """Copy 0 of tap 3 of path 1 (h[7]) serves r = 0, 4, 8, so G_q = 0.0025 h[7] for q = 3, 6, 9."""
    sides = errors.nominal_sides(schedule, COUNTS, SUMMING)
    scale_copy(sides, 1, 3, 0, 1.01)
    found = figures(errors.rotation_taps(schedule, COUNTS, sides))
    tones = found["tones"][0]
    expected = np.zeros(11)
    expected[[2, 5, 8]] = 0.0025 * abs(NOMINAL[7])
    assert np.allclose(tones, expected, rtol=1e-9, atol=1e-15)
    assert found["tone_frequencies_hz"][[2, 5, 8]] == pytest.approx([270e3, 480e3, 230e3])


# ---------------------------------------------------------------------- Monte Carlo
def test_fixed_seed_repeats(schedule):
    arguments = (schedule, COUNTS, SUMMING, 0.002, 50)
    tail = (RATE, PASS_HZ, stopbands(), GRID_HZ, TONE_HZ)
    first = errors.monte_carlo(*arguments, 7, *tail)
    assert errors.monte_carlo(*arguments, 7, *tail) == first
    other = errors.monte_carlo(*arguments, 8, *tail)
    assert other["first_runs"]["atten_min_db"] != first["first_runs"]["atten_min_db"]
    assert other["tone"]["largest_dbfs"] != first["tone"]["largest_dbfs"]
    assert len(first["first_runs"]["tone_dbfs"]) == 8


def test_least_attenuation_and_largest_tone_in_both_orders():
    runs = {"atten_min_db": [52.0, 47.0], "passband_max_db": [0.12, 0.15], "passband_min_db": [-0.02, 0.01],
            "tone": [1e-3, 1e-4], "tone_hz": [480e3, 230e3]}
    for order in (slice(None), slice(None, None, -1)):
        summary = errors.summarise({key: np.array(value)[order] for key, value in runs.items()}, 50.0)
        assert summary["attenuation"]["least_db"] == 47.0
        assert summary["attenuation"]["under_limit"] == 1
        assert summary["passband"] == {"max_db": 0.15, "min_db": -0.02}
        assert summary["tone"]["largest_dbfs"] == pytest.approx(-60.0)
        assert summary["tone"]["largest_hz"] == 480e3


@pytest.mark.parametrize("change", [
    {"runs": 0},
    {"sigma_unit": -1e-3},
    {"sigma_unit": math.nan},
    {"sigma_unit": math.inf},
    {"tone_hz": 0.0},
    {"tone_hz": -TONE_HZ},
    {"tone_hz": RATE / 2},
    {"tone_hz": 1.2e6},
    {"tone_hz": 125e3},
    {"counts": COUNTS[:-1]},
])
def test_refusals(schedule, change):
    arguments = dict(schedule=schedule, counts=COUNTS, summing_units=SUMMING, sigma_unit=1e-3, runs=4, seed=1,
                     rate_hz=RATE, passband_hz=PASS_HZ, stopbands=stopbands(), grid_hz=GRID_HZ,
                     tone_hz=TONE_HZ)
    with pytest.raises(InputError):
        errors.monte_carlo(**dict(arguments, **change))


# ---------------------------------------------------------------------- offsets
def no_copy_offsets(value=0.0):
    return [[[np.full(1, value) for _ in range(j + 1)] for j in range(4)] for _ in range(2)]


def test_equal_path_offsets_give_dc_only(schedule):
    """Sum |n| = 36 over both paths, so y = 1 mV * 36 / 24 and P_p = 1 mV * (1 + 18 / 24)."""
    found = errors.offset_tones(schedule, COUNTS, SUMMING, 1e-3, 0.0, 0.0, 1, 0, 0.8)
    assert found["dc_v"] == pytest.approx(1.5e-3, rel=1e-12)
    assert found["path_v"] == pytest.approx([1.75e-3, 1.75e-3], rel=1e-12)
    assert found["tone_v"] < 1e-18


def test_each_path_offset_takes_its_own_counts(schedule):
    """Path 0 holds 4 units and path 1 holds 8, so each offset is told apart."""
    counts = [1, 2, 1, 2, 1, 2, 1, 2]
    for offsets, dc in (((1e-3, 0.0), 4e-3 / 24), ((0.0, 1e-3), 8e-3 / 24)):
        y = errors.offset_output(schedule, counts, SUMMING, offsets, no_copy_offsets(), 0.0)
        assert np.allclose(y, dc, rtol=1e-12, atol=0), offsets


def test_flip_mismatch_gives_a_tone_at_half_the_output_rate(schedule):
    """a, b = 24 (1 +- 0.005) hold 36 mV units: (36 / 2) |1 / a - 1 / b| = 0.75 mV * 0.01 / (1 - 0.005^2)."""
    found = errors.offset_tones(schedule, COUNTS, SUMMING, 1e-3, 0.0, 0.01, 1, 0, 0.8)
    level = 0.75e-3 * 0.01 / (1 - 0.005 ** 2)
    assert found["tone_hz"] == pytest.approx(OUTPUT / 2)
    assert found["tone_v"] == pytest.approx(level, rel=1e-9)
    for wrong in (2 * level, level / 2):
        assert found["tone_v"] != pytest.approx(wrong, rel=0.01)
    assert found["tone_dbfs"] == pytest.approx(20 * math.log10(level / 0.8), abs=1e-9)
    assert found["dc_v"] == pytest.approx(1.5e-3 / (1 - 0.005 ** 2), rel=1e-12)


def test_copy_offset_repeats_with_its_tap(schedule):
    """Copy 0 of tap 3 serves r = 0, 4, 8 on path 1 and r = 3, 7, 11 on path 0."""
    for path, first in ((1, 0), (0, 3)):
        offsets = no_copy_offsets()
        offsets[path][3][0] = np.full(1, 1e-3)
        y = errors.offset_output(schedule, COUNTS, SUMMING, 0.0, offsets, 0.0)
        expected = np.zeros(12)
        expected[first::4] = 1e-3
        assert np.allclose(y[0], expected, rtol=1e-12, atol=1e-18), path


def test_copy_offsets_give_tones_of_their_taps(schedule):
    """Random offsets of one run give tones only at multiples of f_out / 12, and repeat with the seed."""
    first = errors.offset_tones(schedule, COUNTS, SUMMING, 0.0, 1e-4, 0.0, 20, 4, 0.8)
    assert errors.offset_tones(schedule, COUNTS, SUMMING, 0.0, 1e-4, 0.0, 20, 4, 0.8) == first
    assert first["tone_hz"] / (OUTPUT / 12) == pytest.approx(round(first["tone_hz"] / (OUTPUT / 12)))
    assert 0 < first["tone_v_median"] <= first["tone_v"]


def test_adder_offset_by_hand():
    """The adder's offset reaches y twice over, and a flip mismatch turns it into a tone at f_out / 2."""
    schedule = phases.plan(SPEC)
    found = errors.offset_tones(schedule, COUNTS, SUMMING, 0.0, 0.0, 0.0, 1, 0, 0.8, adder_offset_v=1e-3)
    assert found["dc_v"] == pytest.approx(2e-3)
    assert found["tone_v"] < 1e-12
    delta = 0.01
    found = errors.offset_tones(schedule, COUNTS, SUMMING, 0.0, 0.0, delta, 1, 0, 0.8, adder_offset_v=1e-3)
    # 1 + 1 / (1 +- delta / 2) alternates by delta / (1 - delta^2 / 4) peak to peak
    hand = 1e-3 * delta / 2 / (1 - delta ** 2 / 4)
    assert found["tone_hz"] == pytest.approx(500e3)
    assert found["tone_v"] == pytest.approx(hand, rel=1e-6)
    assert not found["tone_v"] == pytest.approx(2 * hand, rel=0.01)
