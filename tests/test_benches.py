# ======================================================================
#  test_benches.py  amplifier testbench values and measurements
# ======================================================================

import json
import math
import re

import pytest

from nave_sizer import benches, phases, schematic
from nave_sizer.capacitors import unit_capacitance_ff
from nave_sizer.exceptions import ToolError
from nave_sizer.kits import load_kit

from conftest import ROOT
from proof_decks import read_value, run_deck, within

KIT = "ihp-sg13g2"


def record(kit_name=KIT):
    return json.loads((ROOT / "design" / kit_name / "sizing.json").read_text())


# ---------------------------------------------------------------------- clocks
def test_clock_is_high_over_each_interval():
    text = benches.clock([(5, 495), (1005, 1495)])
    assert text == ("PWL(0 0 4n 0 5n \\{vdd\\} 495n \\{vdd\\} 496n 0 1004n 0 1005n \\{vdd\\} 1495n \\{vdd\\} "
                    "1496n 0)")
    assert benches.clock([(5, 495)], inverse=True) == "PWL(0 \\{vdd\\} 4n \\{vdd\\} 5n 0 495n 0 496n \\{vdd\\})"


def test_last_dump_is_stretched_to_the_long_slot():
    found = record()
    first, second = benches.phases(found, 2, long_slots=10)
    slot = found["phases"]["slot_ns"]
    assert [end - start for start, end in first] == [slot] * 3
    assert [end - start for start, end in second] == [slot, slot, 10 * slot]
    assert all(b[0] > a[1] for a, b in zip(first, second))


# ---------------------------------------------------------------------- goals
def shuffled(found, role, order):
    amplifier = found["amplifiers"][role]
    amplifier["corners"] = {name: amplifier["corners"][name] for name in order}
    return found


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt"),
                                   ("ss_hot", "ff_cold", "tt")])
def test_predictions_pick_the_least_and_greatest_whatever_the_order(order):
    kit = load_kit(KIT)
    found = shuffled(record(), "accumulator", order + tuple(c for c in record()["amplifiers"]["accumulator"]
                                                             ["corners"] if c not in order))
    corners = found["amplifiers"]["accumulator"]["corners"]
    signed = [corners[name] for name in ("tt", "ss_hot", "ff_cold")]
    assert len({figures["gm_s"] for figures in signed}) == 3
    got = benches.predicted(kit, found, "accumulator")
    assert got["gm_us"] == pytest.approx(min(figures["gm_s"] for figures in signed) * 1e6)
    assert got["err_pct"] == pytest.approx(max(figures["error"] for figures in signed) * 100)
    least = min(figures["gain"] * figures["beta"] for figures in signed)
    assert got["loop_gain_db"] == pytest.approx(20 * math.log10(least))


def test_unsigned_corners_do_not_set_a_goal():
    kit = load_kit(KIT)
    found = record()
    corners = found["amplifiers"]["adder"]["corners"]
    corners["sf"] = dict(corners["tt"], gm_s=1e-9, error=0.5, gain=1.0)
    got = benches.predicted(kit, found, "adder")
    assert got["gm_us"] > 1
    assert got["err_pct"] < 50


def test_goal_bounds_follow_the_engine_and_the_budgets():
    kit = load_kit(KIT)
    found = record()
    cell = found["amplifier_cells"]["nave_ota2_accumulator"]
    rows = {(bench, figure): (kind, bound) for bench, figure, kind, bound, _ in
            benches.goals(kit, found, "accumulator", cell["budgets"])}
    engine = benches.predicted(kit, found, "accumulator")
    assert rows[("ota_op", "gm_us")] == ("min", pytest.approx(0.8 * engine["gm_us"], abs=0.01))
    assert rows[("ota_loop", "loop_gain_db")] == ("min", pytest.approx(engine["loop_gain_db"] - 1.938, abs=0.01))
    assert rows[("ota_loop", "pm_deg")] == ("min", 60.0)
    assert rows[("ota_step", "err_pct")] == ("max", pytest.approx(100 * cell["budgets"]["error"]))
    assert rows[("ota_op", "headroom_min_mv")] == ("min", pytest.approx(1e3 * cell["budgets"]["headroom_v"]))
    assert rows[("ota_op", "headroom_edge_min_mv")] == ("min", pytest.approx(1e3 * cell["budgets"]["headroom_v"]))
    assert rows[("ota_start", "cm_error_mv")] == ("max", 10.0)


@pytest.mark.parametrize("kit_name", ("sky130", "ihp-sg13g2"))
def test_signoff_entries_name_existing_decks(kit_name):
    text = (ROOT / "design" / kit_name / "ota_signoff.toml").read_text()
    decks = re.findall(r'^deck = "(.*)"$', text, re.MULTILINE)
    assert len(decks) == len(benches.BENCHES) * 2
    for deck in decks:
        assert (ROOT / deck).is_file(), deck
    rows = re.findall(r'^name    = "(.*)"$', text, re.MULTILINE)
    goals = re.findall(r'^figure = "spec\.(.*)\.schematic"$', text, re.MULTILINE)
    assert rows == goals


# ---------------------------------------------------------------------- device list
def test_saturated_devices_leave_out_switches_and_triode_devices():
    kit = load_kit("sky130")
    text = ("XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 m=1\n"
            "XMsettopp holdtopp phi2b cmfb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1\n"
            "XMtrioden1 replican vcn x vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 m=1\n"
            "XMreftopp holdtopp phi1 cmref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1\n"
            "XMreferencep cmref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 m=1\n")
    found = schematic.saturated_devices(kit, text)
    assert [device["instance"] for device in found] == ["Mtail", "Mreferencep"]
    assert found[0]["vdsat"] == "@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]"


@pytest.mark.parametrize("text", ["", "XMtail tail vbp vdd vdd nokit_pfet L=1 W=3\n",
                                  "XMsetbotp a phi2 b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"])
def test_saturated_devices_refuse_a_netlist_without_amplifier_devices(text):
    with pytest.raises(ToolError):
        schematic.saturated_devices(load_kit("sky130"), text)


# ---------------------------------------------------------------------- measurements against hand figures
BEHAVIOURAL = """.subckt {cell} inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss
Bplus 0 outp I={limit:g}*tanh({gm:g}*(v(inp)-v(inn))/(2*{limit:g}))
Bminus 0 outn I=-{limit:g}*tanh({gm:g}*(v(inp)-v(inn))/(2*{limit:g}))
Rplus outp vcm {resistance:g}
Rminus outn vcm {resistance:g}
Rbias ibias vss 1meg
Vreference cmref 0 0.7
Rhold cmfb 0 1G
.ends
"""


def behavioural_run(bench, gm, limit, resistance, folder):
    """A generated deck of the SG13G2 accumulator at tt with a transconductor in place of the cell."""
    kit = load_kit(KIT)
    corner = kit["corner"]["tt"]
    deck = (ROOT / "design" / KIT / "bench" / f"{bench}_accumulator.spice").read_text()
    cell = "nave_ota2_accumulator"
    deck = re.sub(rf"^\.subckt {cell} .*?^\.ends\n", lambda _: BEHAVIOURAL.format(
        cell=cell, gm=gm, limit=limit, resistance=resistance), deck, flags=re.MULTILINE | re.DOTALL)
    assert "Bplus" in deck
    models = kit["pdk_path"] / "libs.tech" / "ngspice" / "models"
    lines = [f"* {bench} with a transconductor", f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerRES.lib res_typ",
             f".temp {corner['temp_c']}", f".param vdd={corner['supply_v']}"]
    lines += deck.splitlines()[1:]
    return run_deck(kit, lines, folder)


def network():
    """Feedback factor and the load on one output, from the bench's own capacitors."""
    kit = load_kit(KIT)
    found = record()
    values = benches.bench_values(kit, found, "nave_ota2_accumulator",
                                  found["amplifier_cells"]["nave_ota2_accumulator"])
    capacitance = lambda side: unit_capacitance_ff(kit["capacitor"], side) * 1e-15
    feedback = capacitance(values["feedback_side"])
    around = values["input_f"] + sum(capacitance(side) for side in values["copies"])
    beta = feedback / (feedback + around)
    load = values["output_f"] + feedback * (1 - beta)
    return values, feedback, around, beta, load


def test_loop_bench_reads_the_hand_loop_gain_crossing_and_margin(tmp_path):
    gm, resistance = 100e-6, 100e3
    _, _, _, beta, load = network()
    printed = behavioural_run("ota_loop", gm, 1.0, resistance, tmp_path)
    low = beta * gm * resistance
    crossing = math.sqrt(low ** 2 - 1) / (resistance * load) / (2 * math.pi)
    margin = 180 - math.degrees(math.atan(2 * math.pi * crossing * resistance * load))
    gain = read_value(printed, "loop_gain_db")
    assert within(20 * math.log10(low), gain, 0.05)
    assert not within(20 * math.log10(2 * low), gain, 0.05)
    assert within(crossing / 1e6, read_value(printed, "ugf_mhz"), 0.15)
    assert not within(2 * crossing / 1e6, read_value(printed, "ugf_mhz"), 0.15)
    assert read_value(printed, "pm_deg") == pytest.approx(margin, abs=10)


def test_step_bench_reads_the_hand_settling_error_and_slew_rate(tmp_path):
    values, feedback, around, beta, load = network()
    kick = phases.accumulator_kick(feedback, around, values["output_f"])

    # linear transconductor: the error left after the slot from a start at the kick
    gm, resistance = 20e-6, 1e9
    tau = load / (beta * gm)
    printed = behavioural_run("ota_step", gm, 1.0, resistance, tmp_path / "linear")
    predicted = 100 * kick * math.exp(-values["slot_end_ns"] * 1e-9 / tau
                                      + values["dump_start_ns"] * 1e-9 / tau)
    simulated = read_value(printed, "err_pct")
    assert within(predicted, simulated, 0.35)
    assert not within(2 * predicted, simulated, 0.35)

    # slewing transconductor: each output moves at I / C
    limit = 2e-6
    printed = behavioural_run("ota_step", 400e-6, limit, resistance, tmp_path / "slewing")
    predicted = 2 * limit / load / 1e6
    simulated = read_value(printed, "slew_v_us")
    assert within(predicted, simulated, 0.25)
    assert not within(predicted / 2, simulated, 0.25)


# ---------------------------------------------------------------------- cross-coupled load
def test_two_stage_first_stage_keeps_its_sign_with_a_wider_cross_half(tmp_path):
    kit = load_kit("sky130")
    corner = kit["corner"]["tt"]
    deck = (ROOT / "design" / "sky130" / "bench" / "ota_loop_adder.spice").read_text()

    def widened(match):
        return f"{match.group(1)}W={float(match.group(2)) * 1.06:.4g}"

    deck, changed = re.subn(r"^(XMloadcross[pn] .*?)W=([0-9.]+)", widened, deck, flags=re.MULTILINE)
    assert changed == 2
    models = kit["pdk_path"] / kit["models"]["library"]
    lines = ["* two-stage adder loop with wider cross-coupled load halves",
             f".lib {models} {corner['process']}", f".temp {corner['temp_c']}",
             f".param vdd={corner['supply_v']}"] + deck.splitlines()[1:]
    printed = run_deck(kit, lines, tmp_path)
    assert abs(read_value(printed, "loop_phase_deg")) < 90
