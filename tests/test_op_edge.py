# ======================================================================
#  test_op_edge.py  saturation-edge headroom of the operating-point bench
# ======================================================================

import copy
import json
import re

import pytest

from nave_sizer import benches, schematic
from nave_sizer.amplifier_cells import PLACED, PORTS
from nave_sizer.exceptions import ToolError
from nave_sizer.kits import load_kit

from conftest import ROOT
from proof_decks import EDGE_LINE, deck_head, read_value, run_deck

KITS  = ("sky130", "ihp-sg13g2")
ROLES = ("accumulator", "adder")


def cell_of(kit_name, role):
    record = json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())
    (name,) = [name for name, cell in record["amplifier_cells"].items() if cell["role"] == role]
    return name


# ---------------------------------------------------------------------- netlist reading
def test_devices_carry_nets_length_and_finger_width():
    sky130 = ("XMsink foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=8.4 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'\n"
              "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' nrd='0.29 / W' mult=1 m=1\n")
    (found,) = schematic.saturated_devices(load_kit("sky130"), sky130)
    assert found["nets"] == {"d": "foldp", "g": "cmfb", "s": "vss", "b": "vss"}
    assert (found["role"], found["l_um"], found["finger_um"]) == ("n", 1.0, 0.84)

    sg13g2 = "XMtail tail vbp vdd vdd sg13_lv_pmos w=9.9u l=1u ng=10 m=1\n"
    (found,) = schematic.saturated_devices(load_kit("ihp-sg13g2"), sg13g2)
    assert (found["role"], found["l_um"], found["finger_um"]) == ("p", 1.0, 0.99)


@pytest.mark.parametrize("text", ["XMtail tail vbp vdd vdd sg13_lv_pmos l=1u ng=10 m=1\n",
                                  "XMtail tail vbp vdd vdd sg13_lv_pmos w=1u w=2u l=1u\n",
                                  "XMtail tail vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=0\n",
                                  "XMtail tail vbp vdd vdd sg13_lv_pmos w=1e-6 l=1u ng=1\n",
                                  "XMtail tail vbp vdd vdd sg13_lv_pmos w=1n l=1u ng=1\n"])
def test_unreadable_sizes_are_refused(text):
    with pytest.raises(ToolError):
        schematic.saturated_devices(load_kit("ihp-sg13g2"), text)


@pytest.mark.parametrize("kit_name", KITS)
def test_port_nets_are_those_of_the_bench(kit_name):
    deck = (ROOT / "design" / kit_name / "bench" / "ota_op_accumulator.spice").read_text()
    (nets,) = re.findall(r"^xdut ((?:\S+ ){12})\S+$", deck, re.MULTILINE)
    assert nets.split() == [benches.OP_NETS.get(port, port) for port in PORTS]


# ---------------------------------------------------------------------- generated control
@pytest.mark.parametrize("role", ROLES)
@pytest.mark.parametrize("kit_name", KITS)
def test_every_saturated_device_is_swept_and_measured_at_both_peaks(kit_name, role):
    kit = load_kit(kit_name)
    name = cell_of(kit_name, role)
    netlist = (ROOT / "design" / kit_name / "netlist" / f"{name}.spice").read_text()
    deck = (ROOT / "design" / kit_name / "bench" / f"ota_op_{role}.spice").read_text()
    devices = schematic.saturated_devices(kit, netlist)
    count = len(devices)
    assert count >= 10

    sweeps = re.findall(r"^tran .*$", deck, re.MULTILINE)
    assert len(sweeps) == 2
    peaks = re.findall(r"^alter vsetp dc", deck, re.MULTILINE)
    assert len(peaks) == 2
    for index, device in enumerate(devices, start=1):
        replica = re.findall(rf"^xedge{index} (\S+) edgegate{index} 0 edgebody{index} (.*)$", deck, re.MULTILINE)
        assert len(replica) == 1, device["instance"]
        drain, sizes = replica[0]
        assert drain == ("edgen" if device["role"] == "n" else "edgep")
        assert f"{device['finger_um']:g}" in sizes and f"{device['l_um']:g}" in sizes
        assert len(re.findall(rf"^meas tran edge{index} find v\(edgen\) when gds{index}=", deck,
                              re.MULTILINE)) == 2
        echoed = re.findall(rf'echo "least edge margin so far in {device["instance"]} at (\S+) V', deck)
        assert len(echoed) == 2 and float(echoed[0]) == -float(echoed[1]) != 0
        for kind in ("saturation", "edge"):
            printed = re.findall(rf'^echo "{kind} {device["instance"]} (\S+) ', deck, re.MULTILINE)
            assert len(printed) == 2 and float(printed[0]) == -float(printed[1]) != 0
    assert f"if $found = {2 * count}" in deck
    topology = json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())["amplifier_cells"][name]["topology"]
    printed = re.findall(r'^echo "node (\S+) \$&node"$', deck, re.MULTILINE)
    assert printed == list(PLACED[topology])


# ---------------------------------------------------------------------- tiny bench
TINY = """.subckt tiny inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss
{devices}
Vgateone gateone vss 0.6
Vgatetwo gatetwo vss 0.9
Routp outp vss 1meg
Routn outn vss 1meg
Rbias ibias vss 1meg
.ends
"""
DEVICES = {"Mone": "XMone inp gateone vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1",
           "Mtwo": "XMtwo inn gatetwo vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2"}


def tiny_run(order, folder, kit=None, edit=lambda text: text):
    """The generated control on a cell of two NMOS, each drain on one input, which the peaks move
    to 0.64 V and 0.44 V and back."""
    kit = kit or load_kit("sky130")
    corner = kit["corner"]["tt"]
    text = "\n".join(DEVICES[name] for name in order)
    devices = schematic.saturated_devices(kit, text)
    control = benches.op_control({"swing_v": 0.1, "bias_a": 1e-6}, devices[0]["vds"], devices, kit, ("outp",))
    lines = deck_head(kit, corner, "tiny operating-point bench") + [f".param vdd={corner['supply_v']:g}"]
    lines += [TINY.format(devices=text), "Vdda vdda 0 {vdd}", "Vcm vcm 0 {vdd*0.5}", "Vsum vsum 0 {vdd*0.4}",
              "Vsetp inp 0 0", "Vsetn inn 0 0", "Von on 0 {vdd}", "Voff off 0 0",
              "xdut inp inn outp outn vcm ibias off on on off vdda 0 tiny", edit(control), ".end"]
    return run_deck(kit, lines, folder)


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    """Least edge margin and its echo for each device on its own."""
    found = {}
    for name in DEVICES:
        printed = tiny_run([name], tmp_path_factory.mktemp(name))
        found[name] = (read_value(printed, "headroom_edge_min_mv"), EDGE_LINE.findall(printed)[-1])
    return found


@pytest.mark.parametrize("order", [("Mone", "Mtwo"), ("Mtwo", "Mone")])
def test_least_margin_is_picked_whatever_the_order(order, alone, tmp_path):
    margins = {name: figure for name, (figure, _) in alone.items()}
    assert abs(margins["Mone"] - margins["Mtwo"]) > 20
    least = min(margins, key=margins.get)

    printed = tiny_run(order, tmp_path)
    assert read_value(printed, "headroom_edge_min_mv") == pytest.approx(margins[least], abs=1e-3)
    assert EDGE_LINE.findall(printed)[-1] == alone[least][1]


def test_a_missing_device_vector_leaves_the_figure_unprinted(tmp_path):
    kit = copy.deepcopy(load_kit("sky130"))
    kit["device"]["n"]["quantities"]["gds"] = "nokit"
    with pytest.raises(ToolError):
        tiny_run(["Mone", "Mtwo"], tmp_path, kit=kit)
    printed = (tmp_path / "ngspice.out").read_text()
    assert "headroom_edge_min_mv =" not in printed
    assert "headroom_edge_min_mv not given: 0 of 4 edges found" in printed


def test_a_failed_measure_leaves_the_figure_unprinted(tmp_path):
    def held(text):
        # With the drains held still, gds never comes down through twice its own value.
        assert "Vedge edgen 0 PWL(" in text
        return re.sub(r"^Vedge edgen 0 PWL\(.*\)$", "Vedge edgen 0 0.5", text, flags=re.MULTILINE)

    with pytest.raises(ToolError):
        tiny_run(["Mone", "Mtwo"], tmp_path, edit=held)
    printed = (tmp_path / "ngspice.out").read_text()
    assert "headroom_edge_min_mv =" not in printed
    assert "headroom_edge_min_mv not given" in printed
    assert read_value(printed, "headroom_min_mv") < 1000
