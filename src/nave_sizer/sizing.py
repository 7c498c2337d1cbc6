# ======================================================================
#  sizing.py  the method from specification to sizes, one kit
# ======================================================================

import numpy as np

from . import capacitors, fir, ota, phases, predictions, settling, supply
from .amplifier_cells import amplifier_cells, bias_currents, bias_mirror, cmfb_capacitance
from .exceptions import InputError
from .kits import corner_names, load_kit
from .settling_network import Network
from .switches import node_capacitance, size_switches

SIGNIFICANT = 6
LEVELS_OF   = {"accumulator": "path", "adder": "output"}


def tidy(value):
    """JSON-ready copy with floats to six significant digits, so records compare as text."""
    if isinstance(value, dict):
        return {key: tidy(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [tidy(item) for item in value]
    if isinstance(value, np.ndarray):
        return [tidy(item) for item in value.tolist()]
    if isinstance(value, np.bool_):
        return bool(value)
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{SIGNIFICANT}g}")
    return value


def scalar_figures(found):
    return {key: float(value) for key, value in found.items()}


# ---------------------------------------------------------------------- coefficients
def coefficients(spec):
    block = spec["block"]
    response = spec["response"]
    wanted = spec["capacitors"]
    rate = block["input_rate_hz"]
    decimation = block["decimation"]
    limits = {"passband_db": response["passband_db"], "attenuation_db": response["attenuation_db"]}
    margins_wanted = {"passband_db": response["passband_margin_db"],
                      "attenuation_db": response["attenuation_margin_db"]}
    stopbands = fir.alias_bands(rate, decimation, response["passband_hz"])
    bands = (rate, response["passband_hz"], stopbands, response["grid_hz"])

    ideal = fir.minimax(block["taps"], *bands, fir.stop_weight(limits))
    ideal_found = fir.figures(ideal, *bands, block["gain_db"])

    def units(counts, summing):
        return capacitors.bank_units(counts, summing, decimation, wanted["adder_ratio"])

    chosen = fir.quantise(ideal, *bands, limits, margins_wanted, units, wanted["unit_budget"],
                          wanted["search_units"], block["gain_db"])
    counts = np.array(chosen["counts"])
    summing = chosen["summing_units"]
    quantised = counts / summing
    found = fir.figures(quantised, *bands, block["gain_db"])
    passband_margin, attenuation_margin = fir.margins(found, limits)
    paths = fir.polyphase(list(counts), decimation)
    fir.check_paths(paths)
    return {
        "passband_hz":         response["passband_hz"],
        "grid_hz":             response["grid_hz"],
        "stopbands_hz":        stopbands,
        "ideal":               ideal,
        "ideal_figures":       scalar_figures(ideal_found),
        "counts":              counts,
        "summing_units":       summing,
        "quantised":           quantised,
        "figures":             scalar_figures(found),
        "margins_db":          {"passband": float(passband_margin),
                                "attenuation": float(attenuation_margin)},
        "dc_gain":             float(quantised.sum()),
        "paths":               paths,
        "spread":              {"ideal": fir.spread(ideal),
                                "ideal_coefficients": fir.spread(ideal, summing=0.0),
                                "quantised": fir.spread(counts, summing=summing),
                                "quantised_coefficients": fir.spread(counts, summing=0.0)},
    }


# ---------------------------------------------------------------------- amplifiers
def plate_capacitance(kit, side_um, units):
    """Bottom plate to substrate of a capacitor of the given count of units, in F."""
    parasitics = kit["parasitics"]
    one = parasitics["bottom_area_ff_um2"] * side_um ** 2 + parasitics["bottom_perimeter_ff_um"] * 4 * side_um
    return units * one * 1e-15


def amplifiers(kit, spec, schedule, moves, units, switches, fixed=None):
    """Every amplifier role sized from its phase, feedback network and step; fixed maps a role
    to the topology and input current of an earlier pass."""
    design = kit_design(kit, spec["ota"])
    block = spec["block"]
    response = spec["response"]
    corners = corner_names(kit)
    if design["proof_corner"] not in corners:
        raise InputError(f"ota.proof_corner: no corner {design['proof_corner']!r} in the kit")
    sized = corner_names(kit, only="sized")
    counts = units["counts"]
    summing = units["summing_units"]
    peak = kit["full_scale_vppd"] / 4
    wiring = kit["parasitics"]["wiring_ff"] * 1e-15
    on_nodes = phases.node_switches(schedule["path_taps"])
    cases = phases.adder_cases(counts, summing, block["input_rate_hz"], response["passband_hz"],
                               response["grid_hz"])
    found = {}
    for role in design["role"]:
        name = role["name"]
        if role["phase"] not in schedule["phases"]:
            raise InputError(f"ota.role {name}: no phase {role['phase']!r} in the phase plan")
        slot = schedule["phases"][role["phase"]]["slot_ns"] * 1e-9
        time_s = {corner: settling.check_slot(slot, f"ota.role {name}") for corner in corners}
        levels = {}
        for corner in corners:
            supply = kit["corner"][corner]["supply_v"]
            levels[corner] = {"input_cm_v": kit["level"]["summing"]["common_mode"] * supply,
                              "output_cm_v": kit["level"][LEVELS_OF[name]]["common_mode"] * supply,
                              "swing_v": moves[name]["peak"] * peak}
        step = {corner: moves[name]["step"] * peak for corner in corners}

        extra = {}
        for corner in corners:
            unit_f = units["corners"][corner]["unit_ff"] * 1e-15
            node = {"input": wiring, "output": wiring}
            for where, placed in on_nodes[name].items():
                level = levels[corner]["input_cm_v"] if where == "input" else levels[corner]["output_cm_v"]
                for switch, count in placed.items():
                    node[where] += count * cached_node_capacitance(kit, switches[switch], corner, level)
            node["output"] += plate_capacitance(kit, units["side_um"], summing)
            node["output"] += 2 * cmfb_capacitance(design, summing * unit_f)
            if name == "adder":
                node["output"] += design["output_load_ff"] * 1e-15
            extra[corner] = (unit_f, node)

        def loads(corner, input_f, output_f, name=name):
            unit_f, node = extra[corner]
            found_network = phases.network(name, unit_f, counts, summing, input_f + node["input"],
                                           output_f + node["output"], cases)
            if name == "accumulator":
                found_network["start_v"] = found_network["kick"] * step[corner]
            else:
                found_network["start_v"] = found_network["travel"] * peak
            nominal = units["corners"][kit["typical"]]["unit_ff"] * 1e-15
            found_network["capacitor_scale"] = unit_f / nominal
            found_network["parasitic_input_f"] = node["input"]
            found_network["parasitic_output_f"] = node["output"]
            found_network["input_node_f"] = input_f + node["input"]
            found_network["output_node_f"] = output_f + node["output"]
            if name == "accumulator":
                found_network["copies_f"] = [abs(count) * unit_f for count in counts[0::phases.PATHS]]
            else:
                found_network["copies_f"] = [summing * unit_f]
            found_network["series_ohm"] = sum(switches[loop]["ron_ohm"][corner] for loop in role["loop"])
            found_network["feedback_ohm"] = switches[role["feedback"]]["ron_ohm"][corner]
            return found_network

        chosen = ota.size_role(kit, design, dict(role, step_v=step), loads, levels, time_s, sized, corners,
                               (fixed or {}).get(name))
        chosen.update(count=role["count"], phase=role["phase"], loop=role["loop"], slot_s=slot,
                      step_v=step[kit["typical"]], swing_v=moves[name]["peak"] * peak,
                      time_s=time_s[kit["typical"]], feedback=role["feedback"])
        for corner in corners:
            network = loads(corner, chosen["corners"][corner]["input_f"], chosen["corners"][corner]["output_f"])
            chosen["corners"][corner]["parasitic_input_f"] = network["parasitic_input_f"]
            chosen["corners"][corner]["parasitic_output_f"] = network["parasitic_output_f"]
            chosen["corners"][corner]["start_v"] = network["start_v"]
        chosen["proof"] = settling_proof(design, chosen, slot, name)
        found[name] = chosen
    return found


def settling_proof(design, amplifier, slot_s, name):
    """Instant after the phase start at which the settling network leaves proof_error of the
    step at the proof corner, for the step bench to measure."""
    corner = design["proof_corner"]
    model = Network(**amplifier["corners"][corner]["network"])
    instant = model.time_to(design["proof_error"], slot_s)
    if not 0 < instant < slot_s:
        raise InputError(f"ota.role {name}: the error never crosses {design['proof_error']:g} within the slot")
    return {"corner": corner, "time_s": instant, "error": model.error_after(instant)}


def kit_design(kit, design):
    """The amplifier design with the kit's own device choices laid over its classes."""
    merged = dict(design)
    for topology, classes in kit.get("ota", {}).items():
        if topology not in ota.CLASSES:
            raise InputError(f"kit {kit['name']}: ota.{topology}: not a topology")
        merged[topology] = dict(design[topology])
        for name, entry in classes.items():
            if name not in ota.CLASSES[topology]:
                raise InputError(f"kit {kit['name']}: ota.{topology}.{name}: not a device class")
            merged[topology][name] = {**design[topology][name], **entry}
    return merged


_NODE_CACHE = {}


def cached_node_capacitance(kit, sized, corner, level):
    """node_capacitance, kept for the sizing's repeated passes over the same switches."""
    key = (kit["name"], sized["cell"], repr(sized["sizes"]), corner, round(level, 6))
    if key not in _NODE_CACHE:
        _NODE_CACHE[key] = node_capacitance(kit, sized, corner, level)
    return _NODE_CACHE[key]


def supply_estimate(kit, spec, amplifiers_found, ota_cells, bias):
    """Mean avdd current of the drawn block at every corner, the reference current included."""
    return supply.block_supply(kit, spec["ota"]["ibias_ua"] * 1e-6, amplifiers_found, ota_cells, bias, LEVELS_OF)


# ---------------------------------------------------------------------- one kit
def size(spec, kit_name):
    kit = load_kit(kit_name)
    predictions.read_rows(predictions.limits_file(spec, kit))
    block = spec["block"]
    response = spec["response"]
    decimation = block["decimation"]
    found = coefficients(spec)
    counts = found["counts"]
    summing = found["summing_units"]

    schedule = phases.plan(spec)
    phases.check_schedule(schedule)
    moves = phases.movements(counts, summing, block["input_rate_hz"], response["passband_hz"],
                             response["grid_hz"])
    swings = {"input": 1.0, "summing": 0.0, "path": moves["accumulator"]["peak"],
              "output": moves["adder"]["peak"]}
    for level in kit["level"]:
        if level not in swings:
            raise InputError(f"kit {kit_name}: level.{level}: the phase plan gives it no swing")

    units = capacitors.size_units(kit, corner_names(kit), corner_names(kit, only="sized"), counts,
                                  summing, decimation, spec["capacitors"])
    if units["adder_units"] != summing:
        raise InputError(f"capacitors.adder_ratio: the summing capacitors of a path take turns at the "
                         f"adder, so the ratio must give {summing} units, not {units['adder_units']}")
    units["banks"] = capacitors.banks(counts, summing, decimation)
    units["counts"] = counts
    loads = {"copy": int(np.abs(counts).max()), "summing": summing, "adder": units["adder_units"]}
    switches, cells = size_switches(kit, spec, units["side_um"], loads, schedule, swings)
    placed = phases.switch_counts(schedule["path_taps"])
    for name, switch in switches.items():
        if name not in placed:
            raise InputError(f"switch.role {name}: the phase plan places no switch of this role")
        switch["instances"] = placed[name]
    amplifiers_found = amplifiers(kit, spec, schedule, moves, units, switches)
    typical_supply = kit["corner"][kit["typical"]]["supply_v"]
    output_levels = {role: {"output_cm_v": kit["level"][level]["common_mode"] * typical_supply}
                     for role, level in LEVELS_OF.items()}
    feedback_f = summing * units["corners"][kit["typical"]]["unit_ff"] * 1e-15
    reference_a = spec["ota"]["ibias_ua"] * 1e-6

    # The block's mirror gives each amplifier a whole number of its reference fingers, at or
    # above what the amplifier asks, so each amplifier is drawn again at the current that its
    # bias then sets. Its own mirrors then keep whole-finger ratios.
    biases = bias_currents(kit, spec["ota"], reference_a, amplifiers_found)
    fixed = {role: {"topology": found["topology"], "refused": found["refused"],
                    "least_a": found["least_a"] * biases[role]
                    / (spec["ota"]["bias_fraction"] * found["currents_a"]["tail"])}
             for role, found in amplifiers_found.items()}
    amplifiers_found = amplifiers(kit, spec, schedule, moves, units, switches, fixed)
    ota_cells = amplifier_cells(kit, spec["ota"], amplifiers_found, feedback_f, output_levels, biases)
    bias = bias_mirror(kit, reference_a, ota_cells)
    drawn_supply = supply_estimate(kit, spec, amplifiers_found, ota_cells, bias)
    del units["counts"]

    limits = {"passband_db": response["passband_db"], "attenuation_db": response["attenuation_db"]}
    study = fir.cascade(spec["cascade"]["stage_taps"], spec["cascade"]["single_taps"],
                        block["input_rate_hz"], response["passband_hz"], response["grid_hz"], limits)
    record = {
        "corners":      {name: dict(kit["corner"][name]) for name in corner_names(kit)},
        "coefficients": found,
        "phases":       {key: schedule[key] for key in ("input_period_ns", "output_period_ns",
                                                         "nonoverlap_ns", "far_delay_ns", "slot_ns",
                                                         "path_taps", "rotation_outputs", "phases")},
        "movements":    moves,
        "capacitors":   units,
        "switches":     switches,
        "amplifiers":   amplifiers_found,
        "supply":       drawn_supply,
        "cascade":      study,
        "cells":        cells,
        "amplifier_cells": ota_cells,
        "bias":         bias,
    }
    record["errors"] = predictions.errors(kit, spec, schedule, record)
    record["rows"] = predictions.rows(kit, spec, record)
    return kit, record
