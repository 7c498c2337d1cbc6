# ======================================================================
#  test_predictions.py  predicted rows, distortion, supply and area by hand
# ======================================================================

import json
import math
import tomllib

import pytest

from nave_sizer import predictions, report, supply
from nave_sizer.exceptions import InputError

from conftest import ROOT

KITS = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}


def record(kit_name):
    return json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())


# ---------------------------------------------------------------------- limits and picks
@pytest.mark.parametrize("kit_name, short", KITS.items())
def test_rows_are_the_locked_rows(kit_name, short):
    with open(ROOT / "signoff" / f"decimator_{short}.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)["spec"]
    rows = record(kit_name)["rows"]["rows"]
    assert [row["name"] for row in rows] == [row["name"] for row in locked]
    for row, limit in zip(rows, locked):
        assert row["limit"] == limit.get("min", limit.get("max"))
        assert row["sense"] == ("min" if "min" in limit else "max")


@pytest.mark.parametrize("sense, limit, value, met", [
    ("min", 40.0, 40.001, True),
    ("min", 40.0, 39.999, False),
    ("max", 0.25, 0.2499, True),
    ("max", 0.25, 0.2501, False),
])
def test_margin_just_past_each_limit(sense, limit, value, met):
    assert (predictions.margin(value, {sense: limit}) >= 0) is met


@pytest.mark.parametrize("values", [{"tt": 50.0, "ss_hot": 45.0}, {"ss_hot": 45.0, "tt": 50.0}])
def test_least_and_greatest_picks_in_both_orders(values):
    assert predictions.extreme(values, {"min": 40}) == ("ss_hot", 45.0)
    assert predictions.extreme(values, {"max": 60}) == ("tt", 50.0)


def test_missing_garbled_and_limitless_limits_are_refused(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        predictions.read_rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(InputError, match="not TOML"):
        predictions.read_rows(garbled)
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "supply"\nfigure = "supply.idd_ua"\n')
    with pytest.raises(InputError, match="without a name or a limit"):
        predictions.read_rows(bare)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(InputError, match="no \\[\\[spec\\]\\] row"):
        predictions.read_rows(empty)


def test_row_without_prediction_is_refused(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "noise_floor"\nmax = 1\n')
    monkeypatch.setattr(predictions, "limits_file", lambda spec, kit: limits)
    with pytest.raises(InputError, match="no prediction for row noise_floor"):
        predictions.rows({"corner": {}, "signoff_name": "nokit"}, {"rows": {"limits": "x"}},
                         {"errors": {}, "amplifiers": {}})


# ---------------------------------------------------------------------- figures by hand
def amplifier(gain, peaks, beta=0.5):
    """A settled amplifier that does not slew, so only its gain curve distorts."""
    network = {"copies_f": [1e-12], "series_ohm": 10.0, "feedback_f": 1e-12, "feedback_ohm": 10.0,
               "input_f": 1e-14, "output_f": 1e-13, "step_v": 0.1,
               "amplifier": {"topology": "folded_cascode", "gm_s": 1e-3, "slewing_a": 1.0, "gain": gain,
                             "pair_a": 1.0, "pair_law": [[0.0, 1.0, 2.0, 3.0], [0.0, 0.76, 0.96, 1.0]]}}
    return {"step_v": 0.1, "slewing_a": 1.0,
            "corners": {"tt": {"beta": beta, "gain": gain, "gain_peaks": peaks, "available_s": 1e-6, "start_v": 0.1,
                               "settling_load_f": 1e-12, "gm_s": 1e-3, "network": network}}}


def test_third_harmonic_by_hand():
    found = predictions.third_harmonic(amplifier(1000.0, [500.0, 1000.0]), "tt")
    # mean of 1/A at the peaks is 1.5e-3 against 1e-3 in the middle; over 12 beta
    hand = 0.5e-3 / (12 * 0.5)
    assert found == pytest.approx(hand, rel=1e-3)
    assert not found == pytest.approx(4 * hand, rel=0.1)


def test_sfdr_adds_the_amplifiers():
    one = amplifier(1000.0, [500.0, 1000.0])
    found = predictions.sfdr({"amplifiers": {"accumulator": one, "adder": one}}, "tt")
    assert found == pytest.approx(-20 * math.log10(2 * 0.5e-3 / 6), abs=0.01)


def test_path_gain_by_hand():
    assert predictions.path_gain({"gain": 500.0, "beta": 0.5, "error": 1e-3}) == \
        pytest.approx((1 - 1 / 250) * (1 - 1e-3))


@pytest.mark.parametrize("kit_name", KITS)
def test_supply_by_hand(kit_name):
    found = record(kit_name)
    amplifiers = found["amplifiers"]
    for corner, figures in found["supply"]["corners"].items():
        for role, parts in figures["amplifiers"].items():
            assert parts["total_a"] == pytest.approx(sum(parts[name] for name in supply.PARTS), rel=1e-5)
        hand = 5e-6 + sum(amplifier["count"] * figures["amplifiers"][role]["total_a"]
                          for role, amplifier in amplifiers.items())
        assert figures["total_a"] == pytest.approx(hand, rel=1e-5)
    assert found["supply"]["total_a"] == found["supply"]["corners"]["tt"]["total_a"]


@pytest.mark.parametrize("kit_name", KITS)
def test_supply_row_is_the_largest_sign_off_corner(kit_name):
    found = record(kit_name)
    corners = found["supply"]["corners"]
    row = next(row for row in found["rows"]["rows"] if row["name"] == "supply")
    largest = max(("tt", "ss_hot", "ff_cold"), key=lambda corner: corners[corner]["total_a"])
    assert row["where"] == largest == found["supply"]["largest"]["corner"]
    assert row["value"] == pytest.approx(corners[largest]["total_a"] * 1e6, rel=1e-5)


def test_area_by_hand():
    found = {
        "capacitors": {"array": {"area_um2": 1000.0}},
        "amplifiers": {"adder": {"count": 1, "devices": {"pair": {"w_um": 2.0, "l_um": 0.5}}}},
        "switches": {"sample": {"instances": 4, "sizes": {"n": {"w_um": 1.0, "l_um": 0.15}}}},
    }
    spec = {"area": {"capbank_overhead": 0.3, "device_overhead": 10.0}}
    # 1300 for the array, 10 x 2 sides x 1 um2 for the pair, 10 x 2 x 4 x 0.15 um2 for the switches
    assert predictions.area(found, spec) == pytest.approx(1300.0 + 20.0 + 12.0)


@pytest.mark.parametrize("kit_name", KITS)
def test_settling_row_is_the_accumulator_error(kit_name):
    found = record(kit_name)
    row = next(row for row in found["rows"]["rows"] if row["name"] == "settling")
    worst = max(found["amplifiers"]["accumulator"]["corners"][name]["error"] for name in ("tt", "ss_hot", "ff_cold"))
    assert row["value"] == pytest.approx(100 * worst, rel=1e-4)


# ---------------------------------------------------------------------- against the response bench
# Least attenuation over the 8 mismatch seeds of the response bench on the schematic, from
# make sim on the amplifiers with their bias solved as drawn (doc/benches.rst, section 3.4).
# Least over the 8 seeds of make sim at tt: the row's figure, and the taps' alone.
BENCH_ATTENUATION_MC_DB = {"sky130": 70.88, "ihp-sg13g2": 67.85}
BENCH_TAPS_MC_DB        = {"sky130": 78.45, "ihp-sg13g2": 68.22}


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_mismatch_quantile_is_no_higher_than_the_bench(kit_name):
    rows = {row["name"]: row for row in record(kit_name)["rows"]["rows"]}
    predicted = rows["attenuation_mc"]["value"]
    assert predicted <= BENCH_ATTENUATION_MC_DB[kit_name]


@pytest.mark.parametrize("kit_name", [
    "sky130",
    pytest.param("ihp-sg13g2", marks=pytest.mark.xfail(strict=True, reason=(
        "the engine's taps draw capacitors only, and the SG13G2 bench's taps lose 2.5 dB more to the "
        "accumulators' finite gain under device mismatch; case:attenuation-mc-amplifier-gain"))),
])
def test_mismatch_quantile_of_the_taps_is_no_higher_than_the_bench(kit_name):
    monte = record(kit_name)["errors"]["monte_carlo"]
    assert monte["taps"]["quantile_01_db"] <= BENCH_TAPS_MC_DB[kit_name]


# ---------------------------------------------------------------------- verdicts in the report
@pytest.mark.parametrize("kit_name", KITS)
def test_report_keeps_the_noise_row_open(kit_name):
    lines = report._rows(record(kit_name), {"name": kit_name})
    verdicts = {line.split("|")[1].strip(): line.split("|")[-2].strip() for line in lines
                if line.startswith("| ") and not line.startswith("| row ")}
    assert verdicts["dr (stretch)"] == "open"
    assert verdicts["passband_hi"] == "met"
    assert any(line.startswith("These verdicts hold at the sized corners only") for line in lines)
    failing = any("at ss_cold the passband, attenuation, SFDR and settling rows fail" in line for line in lines)
    assert failing == (kit_name == "sky130")
