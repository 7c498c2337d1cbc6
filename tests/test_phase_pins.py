# ======================================================================
#  test_phase_pins.py  bench phase sources against the phase plan
# ======================================================================

import json
import subprocess
from itertools import combinations

import numpy as np
import pytest

from nave_sizer import block_cells, phase_pins
from nave_sizer.exceptions import InfeasibleError

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def record(kit):
    return json.loads((ROOT / "design" / kit / "sizing.json").read_text())


def cells(kit):
    return block_cells.block_cells(record(kit))


def rotation_ns(plan):
    return 2 * plan["rotation_outputs"] * plan["input_period_ns"]


def conducting(text, stop_ns):
    return phase_pins.active_intervals(text, stop_ns)


def switch_intervals(sources, switch, stop_ns):
    """Stretches in which any gate of a switch is off its idle level."""
    found = conducting(sources[switch["clk"]], stop_ns)
    if switch["kind"] != "nmos":
        found += conducting(sources[switch["clkb"]], stop_ns)
    return found


def overlap(first, second):
    return any(a < d and c < b for a, b in first for c, d in second)


# ---------------------------------------------------------------------- decoding
@pytest.mark.parametrize("kit", KITS)
def test_sources_assert_what_the_plan_asserts(kit):
    plan, _ = cells(kit)
    sources = phase_pins.sources(plan)
    stop = 2 * rotation_ns(plan)
    periods = 2 * plan["rotation_outputs"]
    for control, times in plan["signals"].items():
        for version in phase_pins.VERSIONS:
            text = sources[phase_pins.pin(control, version)]
            found = phase_pins.high_periods(text, plan, stop)
            assert found == sorted(n + k * periods for k in range(2) for n in times), (control, version)


@pytest.mark.parametrize("kit", KITS)
def test_every_copy_samples_and_dumps_once_a_cycle_of_its_tap(kit):
    plan, _ = cells(kit)
    sources = phase_pins.sources(plan)
    stop = rotation_ns(plan)
    output_ns = 2 * plan["input_period_ns"]
    for path in range(2):
        for tap in range(plan["path_taps"]):
            cycle_ns = (tap + 1) * output_ns
            for copy in range(tap + 1):
                name = f"{path}_{tap}_{copy}"
                for kind in "sd":
                    for version in phase_pins.VERSIONS:
                        pulses = conducting(sources[phase_pins.pin(kind + name, version)], stop)
                        starts = [start for start, _ in pulses]
                        assert len(pulses) == plan["rotation_outputs"] // (tap + 1)
                        assert np.allclose(np.diff(starts), cycle_ns)
                samples = conducting(sources[phase_pins.pin("s" + name, "plain")], stop)
                dumps = conducting(sources[phase_pins.pin("d" + name, "plain")], stop)
                for (start, _), next_start in zip(samples, [s for s, _ in samples[1:]] + [stop]):
                    assert sum(start < dump < next_start for dump, _ in dumps) <= 1


@pytest.mark.parametrize("kit", KITS)
def test_no_two_switches_on_a_plate_conduct_at_once(kit):
    plan, found = cells(kit)
    sources = phase_pins.sources(plan)
    stop = 2 * rotation_ns(plan)
    switches = found[block_cells.CAPBANK]["switches"] + found[block_cells.BLOCK]["switches"]
    plates = {capacitor[side] for capacitor in found[block_cells.CAPBANK]["capacitors"] for side in ("top", "bottom")}
    on_plate = {}
    for switch in switches:
        for near, far in ((switch["a"], switch["b"]), (switch["b"], switch["a"])):
            if near in plates:
                on_plate.setdefault(near, []).append((far, switch_intervals(sources, switch, stop)))
    assert len(on_plate) == len(plates)
    for plate, reached in on_plate.items():
        for (net, first), (other, second) in combinations(reached, 2):
            assert net == other or not overlap(first, second), (plate, net, other)


@pytest.mark.parametrize("kit", KITS)
def test_a_parked_accumulator_takes_no_dump(kit):
    plan, found = cells(kit)
    sources = phase_pins.sources(plan)
    stop = rotation_ns(plan)
    switches = found[block_cells.CAPBANK]["switches"] + found[block_cells.BLOCK]["switches"]
    for path in range(2):
        clamp = next(s for s in switches if s["name"] == f"xpark{path}p")
        dumps = [s for s in switches if s["role"] == "bottom" and s["b"] == f"sum{path}p"]
        assert dumps
        for dump in dumps:
            assert not overlap(switch_intervals(sources, clamp, stop), switch_intervals(sources, dump, stop))


def test_the_overlap_test_sees_a_shifted_pulse():
    plan, _ = cells("sky130")
    delayed = dict(plan, far_delay_ns=plan["nonoverlap_ns"] * 2.5)
    late = conducting(phase_pins.source_text(delayed, "s0_0_0", "far"), rotation_ns(plan))
    dump = conducting(phase_pins.source_text(plan, "d0_0_0", "far"), rotation_ns(plan))
    assert overlap(late, dump)
    on_time = conducting(phase_pins.source_text(plan, "s0_0_0", "far"), rotation_ns(plan))
    assert not overlap(on_time, dump)


# ---------------------------------------------------------------------- refused patterns
def test_a_control_with_two_runs_a_repeat_is_refused():
    with pytest.raises(InfeasibleError, match="separate runs"):
        phase_pins.run_of([0, 2], 4)


def test_a_control_that_never_changes_is_refused():
    with pytest.raises(InfeasibleError, match="no edges"):
        phase_pins.run_of([], 4)
    with pytest.raises(InfeasibleError, match="no edges"):
        phase_pins.run_of([0, 1, 2, 3], 4)


def test_a_garbled_source_is_refused():
    with pytest.raises(ValueError, match="PULSE"):
        phase_pins.active_intervals("PWL(0 0 1n 1)", 100.0)


# ---------------------------------------------------------------------- ngspice reads the same
def test_ngspice_waveforms_match_the_decoding(tmp_path):
    plan, _ = cells("sky130")
    sources = phase_pins.sources(plan)
    stop = rotation_ns(plan) + 1000
    chosen = ["s0_3_2", "s0_3_2_farb", "i1a_far", "t1b", "r0_farb", "d1_2_1_far"]
    lines = ["* phase pins", ".param vdd=1"]
    lines += [f"V{name} {name} 0 {sources[name]}" for name in chosen]
    lines += [f"R{name} {name} 0 1meg" for name in chosen]
    times = np.arange(2.5, stop, 5.0)
    lines += [".control", "set num_threads=1", f"tran 0.5n {stop:g}n 0 0.5n", f"linearize {' '.join(f'v({name})' for name in chosen)}",
              f"wrdata {tmp_path / 'pins.txt'} {' '.join(f'v({name})' for name in chosen)}", ".endc", ".end"]
    deck = tmp_path / "pins.cir"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    table = np.loadtxt(tmp_path / "pins.txt")
    for index, name in enumerate(chosen):
        simulated = np.interp(times, table[:, 2 * index] * 1e9, table[:, 2 * index + 1])
        idle = 1.0 if name.endswith("_farb") else 0.0
        decoded = np.zeros(len(times), dtype=bool)
        for start, end in conducting(sources[name], stop):
            decoded |= (times > start) & (times < end)
        assert np.array_equal(np.abs(simulated - idle) > 0.01, decoded), name
