# ======================================================================
#  test_block_cells.py  capacitor bank, block netlists and bias mirror
# ======================================================================

import json
import re
from collections import Counter

import pytest

from nave_sizer import block_benches, block_cells
from nave_sizer.amplifier_cells import bias_mirror
from nave_sizer.exceptions import InfeasibleError
from nave_sizer.kits import load_kit

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def record(kit):
    return json.loads((ROOT / "design" / kit / "sizing.json").read_text())


def netlist(kit, cell):
    return (ROOT / "design" / kit / "netlist" / f"{cell}.spice").read_text()


def subcircuit(text, name):
    return re.search(rf"(?ims)^\.subckt {name}\b(.*?)^\.ends", text)[1]


# ---------------------------------------------------------------------- capacitor bank
@pytest.mark.parametrize("kit", KITS)
def test_bank_holds_every_unit_of_the_sizing(kit):
    found = record(kit)
    _, cells = block_cells.block_cells(found)
    bank = cells[block_cells.CAPBANK]
    assert len(bank["units"]) == found["capacitors"]["units"] == 372
    body = subcircuit(netlist(kit, block_cells.CAPBANK), block_cells.CAPBANK)
    model = load_kit(kit)["capacitor"]["model"]
    assert len(re.findall(rf"(?m)^XC\S+ \S+ \S+ {model} ", body)) == 372


@pytest.mark.parametrize("kit", KITS)
def test_each_copy_has_its_units_and_four_switches(kit):
    found = record(kit)
    _, cells = block_cells.block_cells(found)
    bank = cells[block_cells.CAPBANK]
    counts = found["coefficients"]["counts"]
    for capacitor in bank["capacitors"]:
        name = capacitor["name"]
        if name.startswith("copy"):
            path, tap = int(name[4]), int(name[6])
            assert capacitor["units"] == abs(counts[path + 2 * tap])
        else:
            assert capacitor["units"] == found["coefficients"]["summing_units"]
    roles = Counter(switch["role"] for switch in bank["switches"])
    assert roles == {"sample": 40, "top": 40, "bottom": 80}


@pytest.mark.parametrize("kit", KITS)
def test_every_switch_role_has_the_planned_count(kit):
    """A scaled cell counts as the role's cells that it is drawn of."""
    found = record(kit)
    _, cells = block_cells.block_cells(found)
    switches = cells[block_cells.CAPBANK]["switches"] + cells[block_cells.BLOCK]["switches"]

    def width(cell):
        return found["cells"][cell]["devices"][0]["w_um"]

    roles = Counter()
    for switch in switches:
        roles[switch["role"]] += round(width(switch["cell"]) / width(found["switches"][switch["role"]]["cell"]))
    assert roles == {role: 2 * switch["instances"] for role, switch in found["switches"].items()}


@pytest.mark.parametrize("kit", KITS)
def test_each_copy_takes_its_taps_input_and_clamp_cells(kit):
    found = record(kit)
    _, cells = block_cells.block_cells(found)
    placed = {switch["name"]: switch["cell"] for switch in cells[block_cells.CAPBANK]["switches"]}
    for path in range(2):
        for tap in range(4):
            wanted = found["tracking"]["taps"][path + 2 * tap]
            for copy in range(tap + 1):
                for side in "pn":
                    label = f"{path}_{tap}_{copy}{side}"
                    assert placed[f"xsample{label}"] == wanted["input_cell"]
                    assert placed[f"xclamp{label}"] == wanted["clamp_cell"]
                    assert placed[f"xcharge{label}"] == found["switches"]["bottom"]["cell"]


def test_positive_taps_sample_the_other_side():
    _, cells = block_cells.block_cells(record("sky130"))
    samples = {switch["name"]: switch["b"] for switch in cells[block_cells.CAPBANK]["switches"]
               if switch["role"] == "sample"}
    assert samples["xsample0_1_0p"] == "inn"
    assert samples["xsample0_0_0p"] == "inp"
    assert samples["xsample0_0_0n"] == "inn"


# ---------------------------------------------------------------------- netlists
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", [block_cells.CAPBANK, block_cells.BLOCK])
def test_netlist_defines_its_cell_with_the_planned_ports(kit, cell):
    _, cells = block_cells.block_cells(record(kit))
    text = netlist(kit, cell)
    header = re.search(rf"(?ims)^\.subckt {cell} (.*?)\n(?!\+)", text)[1].replace("\n+", " ").split()
    assert header == [name for name, _ in cells[cell]["ports"]]


@pytest.mark.parametrize("kit", KITS)
def test_no_own_subcircuit_instance_carries_a_multiplier(kit):
    text = netlist(kit, block_cells.BLOCK)
    own = set(re.findall(r"(?im)^\.subckt (nave_\w+)", text))
    for line in re.findall(r"(?m)^x.*$", text):
        if line.split()[-1] in own:
            assert not re.search(r"\bm\s*=", line), line


@pytest.mark.parametrize("kit", KITS)
def test_block_ports_hold_every_used_phase_pin_and_no_other(kit):
    plan, cells = block_cells.block_cells(record(kit))
    ports = {name for name, _ in cells[block_cells.BLOCK]["ports"]}
    switches = cells[block_cells.CAPBANK]["switches"] + cells[block_cells.BLOCK]["switches"]
    wanted = {switch[key] for switch in switches for key in ("clk", "clkb") if key in switch}
    wanted |= {net for amplifier in cells[block_cells.BLOCK]["amplifiers"]
               for port, net in amplifier["nets"].items() if port.startswith("phi")}
    phase_ports = ports - {"inp", "inn", "vcm", "vsum", "ibias", "outp", "outn", "avdd", "avss"}
    assert phase_ports == wanted
    assert "i0a_far" not in ports and "f0a_far" in ports


# ---------------------------------------------------------------------- bias mirror
def bias_cells(accumulator_a, adder_a):
    return {"nave_accumulator": {"role": "accumulator", "bias_a": accumulator_a},
            "nave_adder": {"role": "adder", "bias_a": adder_a}}


def test_mirror_gives_the_bias_currents_by_hand():
    found = bias_mirror(load_kit("sky130"), 5e-6, bias_cells(2.2e-6, 0.6e-6))
    assert found["reference"]["fingers"] == 25
    assert {name: device["fingers"] for name, device in found["outputs"].items()} == {
        "bias_accumulator0": 11, "bias_accumulator1": 11, "bias_adder": 3}
    assert found["currents_a"]["bias_adder"] == pytest.approx(0.6e-6)


@pytest.mark.parametrize("order", [(2.2e-6, 0.6e-6), (0.6e-6, 2.2e-6)])
def test_mirror_takes_the_fewest_fingers_in_either_order(order):
    found = bias_mirror(load_kit("sky130"), 5e-6, bias_cells(*order))
    assert found["reference"]["fingers"] == 25
    for name, current in (("bias_accumulator0", order[0]), ("bias_adder", order[1])):
        assert found["currents_a"][name] == pytest.approx(current, rel=0.01)


def test_mirror_error_just_inside_and_past_its_limit():
    kit = load_kit("sky130")
    inside = bias_mirror(kit, 1e-6, bias_cells(1.0100e-6, 1e-6))
    assert inside["reference"]["fingers"] == 1
    past = bias_mirror(kit, 1e-6, bias_cells(1.0103e-6, 1e-6))
    assert past["reference"]["fingers"] > 1


def test_mirror_without_a_fit_is_refused():
    with pytest.raises(InfeasibleError, match="bias mirror"):
        bias_mirror(load_kit("sky130"), 1e-6, bias_cells(1e-6, 1e-6 / 283.7))


# ---------------------------------------------------------------------- response bench
@pytest.mark.parametrize("kit", KITS)
def test_response_input_is_zero_over_the_warm_up_and_within_half_scale(kit):
    x = block_benches.response_input(load_kit(kit))
    warm = 2 * block_benches.WARM_PERIODS
    peak = load_kit(kit)["full_scale_vppd"] / 4
    assert not x[:warm].any()
    assert abs(x).max() == pytest.approx(peak)
    assert len(set(x[warm:])) == 5


def test_staircase_holds_each_input_over_its_period():
    text = block_benches.staircase([0.0, 0.4, 0.4, -0.2], 500.0, 1)
    assert text == ("PWL(0 {cm_level+0} 500n {cm_level+0} 501n {cm_level+0.2} 1500n {cm_level+0.2} "
                    "1501n {cm_level-0.1})")
    assert "cm_level+0.1" in block_benches.staircase([0.0, -0.2], 500.0, -1)


@pytest.mark.parametrize("kit", KITS)
def test_tone_records_by_hand(kit):
    """Warm-up and staircase end at input 122; each record reads no input from before its tones,
    and each tone runs whole cycles over every input its record reads."""
    found = record(kit)
    plan = {"input_period_ns": 500.0}
    records = block_benches.tone_records(found, plan, 122)
    assert [[tone["hz"] for tone in entry["tones"]] for entry in records] == \
        [[950e3, pytest.approx(1e6 - 1e6 / 60)], [1050e3]]
    assert [(entry["first"], entry["outputs"]) for entry in records] == [(66, 60), (132, 60)]
    starts = [122, 255]
    for entry, start in zip(records, starts):
        first, last = entry["first"], entry["first"] + entry["outputs"] - 1
        assert 2 * first - max(block_benches.GUARDS) >= start
        for tone in entry["tones"]:
            assert tone["on_s"] == pytest.approx(start * 500e-9)
            cycles = (tone["off_s"] - tone["on_s"]) * tone["hz"]
            assert cycles == pytest.approx(round(cycles), abs=1e-6)
            assert tone["off_s"] >= (2 * last + 1 - min(block_benches.GUARDS)) * 500e-9
        aliases = [round(abs(tone["hz"] - 1e6) * entry["outputs"] / 1e6, 6) for tone in entry["tones"]]
        assert len(set(aliases)) == len(aliases) and all(a == int(a) and 0 < a < 30 for a in aliases)
        assert entry["outputs"] % 12 == 0 and entry["outputs"] % 20 == 0
    assert records[1]["tones"][0]["on_s"] >= max(tone["off_s"] for tone in records[0]["tones"])


def test_tone_sources_cancel_after_whole_cycles():
    kit = load_kit("sky130")
    records = [{"tones": [{"hz": 950e3, "on_s": 61e-6, "off_s": 61e-6 + 63 / 950e3}], "first": 66, "outputs": 60}]
    sources = block_benches.tone_sources(kit, records, "n")
    assert sources == [("Vtone0onn", "SIN(0 -0.2 950000 61u 0 0)"),
                       ("Vtone0offn", "SIN(0 0.2 950000 127.315789474u 0 0)")]
    assert block_benches.tones_argument(records) == "950000@66:60"


@pytest.mark.parametrize("kit", KITS)
def test_response_deck_chains_each_input_to_ground(kit):
    deck = (ROOT / "design" / kit / "bench" / "response.spice").read_text()
    for side in "pn":
        lines = [line.split()[:3] for line in deck.splitlines()
                 if re.match(rf"V(input|tone\d+(on|off)){side}\b", line)]
        nodes = [f"in{side}"] + [minus for _, _, minus in lines]
        assert [plus for _, plus, _ in lines] == nodes[:-1]
        assert nodes[-1] == "0" and len(lines) == 7


def test_tap_periods_follow_the_copies():
    assert block_benches.tap_periods(record("sky130")) == [2, 2, 2, 2, 6, 6, 4, 4]
