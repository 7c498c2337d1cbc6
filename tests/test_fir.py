# ======================================================================
#  test_fir.py  coefficients, responses, polyphase split and spread
# ======================================================================

import numpy as np
import pytest
from scipy.signal import freqz

from nave_sizer import capacitors, fir
from nave_sizer.exceptions import InfeasibleError
from nave_sizer.sizing import coefficients
from nave_sizer.spec import load_spec

from conftest import ROOT

RATE    = 2.0e6
PASS_HZ = 50.0e3
GRID_HZ = 1.0e3
LIMITS  = {"passband_db": 0.25, "attenuation_db": 40.0}
WANTED  = {"passband_db": 0.10, "attenuation_db": 20.0}
CHOSEN  = np.array([-1, -2, 3, 12, 12, 3, -2, -1]) / 24


def stopbands():
    return fir.alias_bands(RATE, 2, PASS_HZ)


def units(counts, summing):
    return capacitors.bank_units(counts, summing, 2, 1.0)


# ---------------------------------------------------------------------- responses
def test_response_matches_freqz():
    frequencies = np.concatenate([fir.band_grid(0, PASS_HZ, GRID_HZ), fir.band_grid(950e3, 1050e3, GRID_HZ)])
    _, expected = freqz(CHOSEN, worN=frequencies, fs=RATE)
    assert np.allclose(fir.frequency_response(CHOSEN, frequencies, RATE), expected, rtol=0, atol=1e-12)


def test_figures_match_freqz():
    _, passband = freqz(CHOSEN, worN=np.arange(0, 50001, 1000.0), fs=RATE)
    _, stopband = freqz(CHOSEN, worN=np.arange(950e3, 1050001, 1000.0), fs=RATE)
    gain = 20 * np.log10(np.abs(passband))
    attenuation = -20 * np.log10(np.abs(stopband) / abs(CHOSEN.sum()))
    found = fir.figures(CHOSEN, RATE, PASS_HZ, stopbands(), GRID_HZ)
    assert found["passband_max_db"] == pytest.approx(gain.max(), abs=1e-9)
    assert found["passband_min_db"] == pytest.approx(gain.min(), abs=1e-9)
    assert found["atten_min_db"] == pytest.approx(attenuation.min(), abs=1e-9)


def test_band_edges_are_on_the_grid():
    grid = fir.band_grid(950e3, 1050e3, GRID_HZ)
    assert len(grid) == 101 and grid[0] == 950e3 and grid[-1] == 1050e3
    assert stopbands() == [(950e3, 1050e3)]


def test_band_edge_just_inside_and_outside_the_grid():
    """A dip at 50 kHz counts, one at 51 kHz does not."""
    tone = 2 * np.pi / RATE
    for edge, counted in ((50e3, True), (51e3, False)):
        # the zero pair of this 3-tap filter sits at the edge frequency
        h = np.array([1, -2 * np.cos(tone * edge), 1])
        found = fir.figures(h, RATE, PASS_HZ, stopbands(), GRID_HZ)
        assert (found["passband_min_db"] < -100) == counted


def test_worst_passband_side_in_both_orders():
    high = {"passband_max_db": 0.20, "passband_min_db": -0.05}
    low = {"passband_max_db": 0.05, "passband_min_db": -0.20}
    for found in (high, low):
        passband, _ = fir.margins(dict(found, atten_min_db=50.0), LIMITS)
        assert passband == pytest.approx(0.05)


def test_least_attenuation_over_two_bands_in_both_orders():
    bands = fir.alias_bands(RATE, 4, PASS_HZ)
    each = [fir.figures(CHOSEN, RATE, PASS_HZ, [band], GRID_HZ)["atten_min_db"] for band in bands]
    assert abs(each[0] - each[1]) > 10
    for order in (bands, bands[::-1]):
        assert fir.figures(CHOSEN, RATE, PASS_HZ, order, GRID_HZ)["atten_min_db"] == pytest.approx(min(each))


def test_margins_just_past_each_limit():
    at = {"passband_max_db": 0.25, "passband_min_db": -0.25, "atten_min_db": 40.0}
    past = {"passband_max_db": 0.2501, "passband_min_db": -0.2501, "atten_min_db": 39.999}
    assert [float(m) for m in fir.margins(at, LIMITS)] == pytest.approx([0.0, 0.0])
    assert all(float(m) < 0 for m in fir.margins(past, LIMITS))


# ---------------------------------------------------------------------- ideal and quantised designs
def test_minimax_is_symmetric_with_unit_gain_and_meets_the_rows():
    h = fir.minimax(8, RATE, PASS_HZ, stopbands(), GRID_HZ, fir.stop_weight(LIMITS))
    assert np.allclose(h, h[::-1]) and h.sum() == pytest.approx(1.0)
    passband, attenuation = fir.margins(fir.figures(h, RATE, PASS_HZ, stopbands(), GRID_HZ), LIMITS)
    assert passband > 0.2 and attenuation > 40


def test_quantised_set_meets_margins_budget_and_mid_ratio():
    ideal = fir.minimax(8, RATE, PASS_HZ, stopbands(), GRID_HZ, fir.stop_weight(LIMITS))
    chosen = fir.quantise(ideal, RATE, PASS_HZ, stopbands(), GRID_HZ, LIMITS, WANTED, units, 400, 2)
    counts = np.array(chosen["counts"])
    summing = chosen["summing_units"]
    assert list(counts) == list(counts[::-1]) and all(counts != 0)
    assert summing % abs(counts[3]) == 0
    assert chosen["units"] == units(counts, summing)[0] <= 400
    passband, attenuation = fir.margins(fir.figures(counts / summing, RATE, PASS_HZ, stopbands(), GRID_HZ), LIMITS)
    assert passband >= WANTED["passband_db"] and attenuation >= WANTED["attenuation_db"]


def test_quantised_set_of_the_committed_source():
    found = coefficients(load_spec(ROOT / "specs" / "decimator.toml"))
    assert list(found["counts"]) == [-1, -2, 3, 12, 12, 3, -2, -1]
    assert found["summing_units"] == 24 and found["dc_gain"] == pytest.approx(1.0)


def test_budget_just_under_the_chosen_set_fails():
    ideal = fir.minimax(8, RATE, PASS_HZ, stopbands(), GRID_HZ, fir.stop_weight(LIMITS))
    taken = fir.quantise(ideal, RATE, PASS_HZ, stopbands(), GRID_HZ, LIMITS, WANTED, units, 372, 2)
    assert taken["units"] == 372
    with pytest.raises(InfeasibleError, match="fir: no set of at most 371 units"):
        fir.quantise(ideal, RATE, PASS_HZ, stopbands(), GRID_HZ, LIMITS, WANTED, units, 371, 2)


def test_unreachable_margin_is_infeasible():
    ideal = fir.minimax(8, RATE, PASS_HZ, stopbands(), GRID_HZ, fir.stop_weight(LIMITS))
    with pytest.raises(InfeasibleError, match="closest has passband margin"):
        fir.quantise(ideal, RATE, PASS_HZ, stopbands(), GRID_HZ, LIMITS,
                     {"passband_db": 0.25, "attenuation_db": 20.0}, units, 400, 2)


# ---------------------------------------------------------------------- polyphase and spread
def test_polyphase_paths_hold_the_same_set():
    paths = fir.polyphase([-1, -2, 3, 12, 12, 3, -2, -1], 2)
    assert paths == [[-1, 3, 12, -2], [-2, 12, 3, -1]]
    fir.check_paths(paths)


def test_unequal_paths_are_refused():
    with pytest.raises(InfeasibleError, match="path 1"):
        fir.check_paths(fir.polyphase([-1, -2, 3, 12, 11, 3, -2, -1], 2))


@pytest.mark.parametrize("values, summing, expected", [
    ([-1, -2, 3, 12], 24, 24.0),
    ([-1, -2, 3, 12], 0.0, 12.0),
    ([12, 3, -2, -1], 24, 24.0),
    ([0.5, -0.02, 0.1], 1.0, 50.0),
    ([0.5, -0.02, 0.1], 0.0, 25.0),
])
def test_spread_by_hand(values, summing, expected):
    assert fir.spread(values, summing) == pytest.approx(expected)


# ---------------------------------------------------------------------- cascade
def test_cascade_against_the_equivalent_single_rate_filter():
    study = fir.cascade([8, 6], 16, RATE, PASS_HZ, GRID_HZ, LIMITS)
    first, second = (stage["ideal"] for stage in study["stages"])
    # a second stage at half the rate acts on the input as its taps with zeros between them
    spread_second = np.zeros(2 * len(second) - 1)
    spread_second[::2] = second
    equivalent = np.convolve(first, spread_second)
    found = fir.figures(equivalent, RATE, PASS_HZ, fir.alias_bands(RATE, 4, PASS_HZ), GRID_HZ)
    assert study["overall"]["atten_min_db"] == pytest.approx(float(found["atten_min_db"]), abs=1e-6)
    assert study["overall"]["passband_min_db"] == pytest.approx(float(found["passband_min_db"]), abs=1e-9)


def test_cascade_spreads_less_than_one_stage():
    study = fir.cascade([8, 6], 16, RATE, PASS_HZ, GRID_HZ, LIMITS)
    assert max(stage["spread"] for stage in study["stages"]) < study["single"]["spread"] / 2
    assert study["decimation"] == 4 and [s["rate_hz"] for s in study["stages"]] == [2e6, 1e6]


def test_nominal_gain_other_than_zero_db():
    spec = load_spec(ROOT / "specs" / "decimator.toml")
    spec["block"]["gain_db"] = 6.0
    found = coefficients(spec)
    assert found["summing_units"] == 12 and 20 * np.log10(found["dc_gain"]) == pytest.approx(6.02, abs=0.01)

    # 1 dB has no close integer ratio within 400 units, and one within 600
    spec["block"]["gain_db"] = 1.0
    with pytest.raises(InfeasibleError, match="at most 400 units"):
        coefficients(spec)
    spec["capacitors"]["unit_budget"] = 600
    found = coefficients(spec)
    assert 20 * np.log10(found["dc_gain"]) == pytest.approx(1.0, abs=0.25)
    assert found["margins_db"]["passband"] >= spec["response"]["passband_margin_db"]
    assert found["margins_db"]["attenuation"] >= spec["response"]["attenuation_margin_db"]
