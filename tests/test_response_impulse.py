# ======================================================================
#  test_response_impulse.py  impulse cross-check of the response taps
# ======================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("response_impulse", ROOT / "tools" / "response_impulse.py")
impulse = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(impulse)

PEAK    = 0.3
PERIODS = (2, 2, 2, 2, 6, 6, 4, 4)


# ---------------------------------------------------------------------- synthetic block
def copies(seed=3):
    """Coefficient of every copy of every tap, each tap about its nominal value."""
    nominal = (-0.0416, -0.0832, 0.1248, 0.4994, 0.4994, 0.1248, -0.0832, -0.0416)
    rng = np.random.default_rng(seed)
    return {k: value + 1e-3 * rng.standard_normal(PERIODS[k]) for k, value in enumerate(nominal)}


def output(x, gains, offsets=(2e-3, -1e-3)):
    """y[m] = sum_k g_k[m mod L_k] x[2m - k] + o[m mod 2]."""
    outputs = len(x) // 2 - 2
    y = np.zeros(outputs)
    for m in range(outputs):
        y[m] = offsets[m % 2] + sum(gains[k][m % PERIODS[k]] * x[2 * m - k]
                                    for k in gains if 0 <= 2 * m - k < len(x))
    return y


# ---------------------------------------------------------------------- stimulus
def test_every_copy_is_reached_once_per_phase_and_sign():
    listed = impulse.impulses()
    for phase in impulse.PHASES:
        for sign in impulse.SIGNS:
            places = [output % impulse.ROTATION for _, p, s, output in listed if (p, s) == (phase, sign)]
            assert sorted(places) == list(range(impulse.ROTATION))


def test_impulses_are_apart_by_more_than_the_response():
    outputs = sorted(output + phase for _, phase, _, output in impulse.impulses())
    assert min(np.diff(outputs)) >= len(PERIODS) // 2
    x = impulse.impulse_input(PEAK)
    assert np.count_nonzero(x) == len(impulse.impulses())
    assert not x[: 2 * impulse.block_benches.WARM_PERIODS].any()


# ---------------------------------------------------------------------- measurement
def test_synthetic_copies_give_their_mean():
    gains = copies()
    x = impulse.impulse_input(PEAK)
    found = impulse.impulse_taps(x, output(x, gains), 0, PEAK)
    for k, values in gains.items():
        assert np.mean(found[k]) == pytest.approx(np.mean(values), abs=1e-12)
        assert sorted(found[k]) == pytest.approx(sorted(np.tile(values, impulse.ROTATION // PERIODS[k])))


def test_swapped_phases_show_in_the_taps():
    gains = copies()
    swapped = {k: gains[k ^ 1] for k in gains}
    x = impulse.impulse_input(PEAK)
    found = impulse.impulse_taps(x, output(x, swapped), 0, PEAK)
    assert np.mean(found[0]) == pytest.approx(np.mean(gains[1]), abs=1e-12)
    assert np.mean(found[1]) == pytest.approx(np.mean(gains[0]), abs=1e-12)


def test_an_input_without_its_impulses_fails():
    x = impulse.impulse_input(PEAK)
    y = output(x, copies())
    x[np.flatnonzero(x)[5]] = 0
    with pytest.raises(impulse.ImpulseError, match="impulses"):
        impulse.impulse_taps(x, y, 0, PEAK)


def test_a_short_record_fails():
    x = impulse.impulse_input(PEAK)
    y = output(x, copies())
    with pytest.raises(impulse.ImpulseError, match="outside the record"):
        impulse.impulse_taps(x, y[:-8], 0, PEAK)


# ---------------------------------------------------------------------- deck
DECK = """* deck
Vinputp inp 0 PWL(0 {cm_level+0}
+ 500n {cm_level+0.1})
Vinputn inn 0 PWL(0 {cm_level-0})
.control
tran 5n 61000n 0 50n
.endc
"""


def test_deck_takes_the_impulses():
    x = impulse.impulse_input(PEAK)
    deck = impulse.impulse_deck(DECK, x, 500.0)
    assert "+ 500n" not in deck
    assert f"tran 5n {len(x) * 500:g}n 0 50n" in deck
    assert deck.count("set num_threads=1\ntran") == 1
    assert deck.count("PWL(") == 2 and "{cm_level+0.15}" in deck and "{cm_level-0.15}" in deck


def test_deck_silences_the_stopband_tones():
    x = impulse.impulse_input(PEAK)
    tones = ("Vtone0onp inp_tone1 inp_tone2 SIN(0 0.2 950000 61u 0 0)\n"
             "Vtone0offp inp_tone2 0 SIN(0 -0.2 950000 127.315789474u 0 0)\n")
    deck = impulse.impulse_deck(DECK.replace(".control", tones + ".control"), x, 500.0)
    assert "SIN(" not in deck
    assert "Vtone0onp inp_tone1 inp_tone2 0" in deck and "Vtone0offp inp_tone2 0 0" in deck


def test_a_deck_without_its_source_or_its_tran_fails():
    x = impulse.impulse_input(PEAK)
    with pytest.raises(impulse.ImpulseError, match="Vinputn"):
        impulse.impulse_deck(DECK.replace("Vinputn", "Vother"), x, 500.0)
    with pytest.raises(impulse.ImpulseError, match="tran"):
        impulse.impulse_deck(DECK.replace("tran 5n", "op"), x, 500.0)
