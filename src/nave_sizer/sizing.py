# ======================================================================
#  sizing.py  the method from specification to sizes, one kit
# ======================================================================

import concurrent.futures
import functools
import math

import numpy as np

from . import capacitors, fir, inversion, ota, phases, predictions, settling, supply, tracking
from .amplifier_cells import amplifier_cells, bias_currents, bias_mirror, cmfb_capacitance, operating
from .capacitors import plate_capacitance
from .exceptions import InfeasibleError, InputError
from .kits import corner_names, load_kit
from .settling_network import Network
from .switches import cached_node_capacitance, size_switches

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
def role_levels(kit, name, moves, corners):
    """Input and output common modes and the swing of one output of a role at each corner, in V."""
    peak = kit["full_scale_vppd"] / 4
    levels = {}
    for corner in corners:
        supply = kit["corner"][corner]["supply_v"]
        levels[corner] = {"input_cm_v": kit["level"]["summing"]["common_mode"] * supply,
                          "output_cm_v": kit["level"][LEVELS_OF[name]]["common_mode"] * supply,
                          "swing_v": moves[name]["peak"] * peak}
    return levels


def phase_loads(phase, corner, input_f, output_f):
    """Feedback factor, load and network of an amplifier's phase at a corner, for the amplifier's
    own input and output capacitance; phase holds all that the amplifier does not change."""
    name = phase["name"]
    unit_f, node = phase["extra"][corner]
    found_network = phases.network(name, unit_f, phase["counts"], phase["summing"], input_f + node["input"],
                                   output_f + node["output"], phase["cases"])
    if name == "accumulator":
        found_network["start_v"] = found_network["kick"] * phase["step"][corner]
    else:
        found_network["start_v"] = found_network["travel"] * phase["peak"]
    found_network["capacitor_scale"] = unit_f / phase["nominal_f"]
    found_network["parasitic_input_f"] = node["input"]
    found_network["parasitic_output_f"] = node["output"]
    found_network["input_node_f"] = input_f + node["input"]
    found_network["output_node_f"] = output_f + node["output"]
    if name == "accumulator":
        found_network["copies_f"] = [abs(count) * unit_f for count in phase["counts"][0::phases.PATHS]]
    else:
        found_network["copies_f"] = [phase["summing"] * unit_f]
    found_network["series_ohm"] = phase["series_ohm"][corner]
    found_network["feedback_ohm"] = phase["feedback_ohm"][corner]
    return found_network


def spread(function, jobs, cores):
    """function of every job, in order, over up to cores processes."""
    workers = min(len(jobs), cores)
    if workers < 2:
        return [function(job) for job in jobs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))


def amplifiers(kit, spec, schedule, moves, units, switches, plan=None, timed=False, cores=1):
    """Every amplifier role sized from its phase, feedback network and step, each topology of
    its list by name; plan maps a role to one topology with its inversion levels and, where
    given, its input current, and that role is then the one amplifier. timed, for the amplifiers
    that are drawn, adds the time that each corner needs and the settling proof. The topologies
    of every role are sized side by side over up to cores processes."""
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
    on_nodes = phases.node_switches(schedule["path_taps"], tracking.dump_clamps(switches[tracking.CLAMP]["clamps"]))
    cases = phases.adder_cases(counts, summing, block["input_rate_hz"], response["passband_hz"],
                               response["grid_hz"])
    roles = {}
    jobs = []
    for role in design["role"]:
        name = role["name"]
        if role["phase"] not in schedule["phases"]:
            raise InputError(f"ota.role {name}: no phase {role['phase']!r} in the phase plan")
        slot = schedule["phases"][role["phase"]]["slot_ns"] * 1e-9
        time_s = {corner: settling.check_slot(slot, f"ota.role {name}") for corner in corners}
        levels = role_levels(kit, name, moves, corners)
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
        phase = {"name": name, "extra": extra, "counts": counts, "summing": summing, "cases": cases,
                 "step": step, "peak": peak, "nominal_f": units["corners"][kit["typical"]]["unit_ff"] * 1e-15,
                 "series_ohm": {corner: sum(switches[loop]["ron_ohm"][corner] for loop in role["loop"])
                                for corner in corners},
                 "feedback_ohm": {corner: switches[role["feedback"]]["ron_ohm"][corner] for corner in corners}}
        loads = functools.partial(phase_loads, phase)
        fixed = (plan or {}).get(name)
        listed = inversion.role_jobs(kit, design, dict(role, step_v=step), loads, levels, time_s, sized, corners,
                                     fixed, timed)
        roles[name] = (role, slot, time_s, step, loads, fixed, len(listed))
        jobs += listed

    done = iter(spread(inversion.size_job, jobs, cores))
    found = {}
    for name, (role, slot, time_s, step, loads, fixed, count) in roles.items():
        sized_role = [next(done) for _ in range(count)]
        chosen = sized_role[0] if fixed is not None else {amplifier["topology"]: amplifier
                                                          for amplifier in sized_role}
        for amplifier in sized_role:
            if "infeasible" in amplifier:
                continue
            amplifier.update(count=role["count"], phase=role["phase"], loop=role["loop"], slot_s=slot,
                             step_v=step[kit["typical"]], swing_v=moves[name]["peak"] * peak,
                             time_s=time_s[kit["typical"]], feedback=role["feedback"],
                             output_cm=kit["level"][LEVELS_OF[name]]["common_mode"])
            for corner in corners:
                network = loads(corner, amplifier["corners"][corner]["input_f"],
                                amplifier["corners"][corner]["output_f"])
                amplifier["corners"][corner]["parasitic_input_f"] = network["parasitic_input_f"]
                amplifier["corners"][corner]["parasitic_output_f"] = network["parasitic_output_f"]
                amplifier["corners"][corner]["start_v"] = network["start_v"]
            if timed:
                amplifier["proof"] = settling_proof(design, amplifier, slot, name)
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


def supply_estimate(kit, spec, amplifiers_found, ota_cells, bias):
    """Mean avdd current of the drawn block at every corner, the reference current included."""
    return supply.block_supply(kit, spec["ota"]["ibias_ua"] * 1e-6, amplifiers_found, ota_cells, bias, LEVELS_OF)


# ---------------------------------------------------------------------- topology and levels
HEADROOM_ROW = "headroom over VDsat"
BINDING_ROWS = ("passband_hi", "passband_lo", "attenuation", "attenuation_mc", "sfdr", "settling", "supply", "area")


def adder_topology(kit, candidates):
    """The folded cascode where it holds its edge headroom at every sized corner, else the next
    topology of the list that can be sized."""
    sized = corner_names(kit, only="sized")
    feasible = [topology for topology, amplifier in candidates.items() if "infeasible" not in amplifier]
    if not feasible:
        raise InfeasibleError("ota: adder: no topology can be sized: "
                              + "; ".join(amplifier["infeasible"] for amplifier in candidates.values()))
    for topology in feasible:
        if ota.edge_holds(candidates[topology], sized)[0] >= 0:
            return topology, None
    margin, entry = ota.edge_holds(candidates[feasible[0]], sized)
    reason = (f"{entry['device']} has VDS {entry['vds_v']:.3f} V against a saturation edge of "
              f"{entry['edge_v']:.3f} V at {entry['corner']}")
    holding = [topology for topology in feasible[1:]
               if ota.edge_holds(candidates[topology], sized)[0] > margin]
    return (holding[0] if holding else feasible[0]), reason


def check_headroom(kit, design, amplifiers_found):
    """Stop where a chosen amplifier leaves a device short of VDsat plus the headroom at any corner."""
    for role, amplifier in amplifiers_found.items():
        entries = [dict(entry, corner=name) for name in corner_names(kit) for entry in amplifier["headroom"][name]]
        entry = ota.headroom_short(entries)
        if not ota.check_headroom(entry["vds_v"], entry["vdsat_v"], design["headroom_v"]):
            raise InfeasibleError(f"ota: {role}: no topology keeps VDS >= VDsat + {design['headroom_v'] * 1e3:.0f} mV; "
                                  f"{amplifier['topology']} {entry['device']} at {entry['corner']} has "
                                  f"{entry['vds_v']:.3f} V against VDsat {entry['vdsat_v']:.3f} V "
                                  f"(saturation edge {entry['edge_v']:.3f} V)")


def solve_cells(kit, cells, moves):
    """The drawn cells' nets and device margins at every sign-off corner (bias.solve_cell)."""
    signoff = corner_names(kit, only="signoff")
    for cell in cells.values():
        cell["operating"] = operating(kit, cell, role_levels(kit, cell["role"], moves, signoff), signoff)


def missed_rows(rows):
    """Binding rows that a prediction misses, by name."""
    return {row["name"]: row for row in rows["rows"] if row["name"] in BINDING_ROWS and not row["met"]}


def accumulator_topology(studies, short=()):
    """The first topology of the list (the folded cascode) unless it misses a binding row that
    a later one meets; studies maps each feasible topology to its predicted rows, in list order.
    A topology in short leaves a device under VDsat plus the headroom, which the sizing would
    stop on, so it counts as missing that too."""
    if not studies:
        raise InfeasibleError("ota: accumulator: no topology can be sized")

    def missed(topology):
        found = set(missed_rows(studies[topology]))
        return found | {HEADROOM_ROW} if topology in short else found

    names = list(studies)
    first = names[0]
    for topology in names[1:]:
        gained = sorted(name for name in missed(first) if name not in missed(topology))
        if gained:
            return topology, gained
    return first, []


def vdsat_short(kit, design, amplifier):
    """True where an amplifier leaves a device under VDsat plus the headroom at some corner."""
    try:
        check_headroom(kit, design, {"amplifier": amplifier})
    except InfeasibleError:
        return True
    return False


SHIFT_SPAN   = 0.05
SHIFT_COARSE = 0.0125


def shift_score(kit, design, gm_ids, chosen, moves, shift):
    """Least VDsat margin and least margin over both VDsat and the edge of the chosen amplifiers
    over the sized corners, with the common modes moved by shift and each amplifier's bias
    solved there; None where a device leaves the kit tables."""
    placed = placed_kit(kit, shift)
    sized = corner_names(placed, only="sized")
    vdsat, held = math.inf, math.inf
    for role, topology in chosen.items():
        try:
            by_corner = inversion.headroom(placed, topology, inversion.with_levels(design, topology, gm_ids[role]),
                                           role_levels(placed, role, moves, sized), sized)
        except InputError:
            return None
        for entries in by_corner.values():
            for entry in entries:
                vdsat = min(vdsat, entry["margin_v"])
                held = min(held, inversion.held(entry))
    return vdsat, held


def solved_shift(kit, design, gm_ids, chosen, moves, start):
    """The common-mode shift found again on the amplifiers' solved bias: best_shift moves only the
    output devices' VDS, while a folded cascode's replicas move its fold and upper nodes with the
    output level too. The grid of SHIFT_COARSE within SHIFT_SPAN of start is searched, then
    inversion.SHIFT_STEP around the best, by the score of inversion.best_shift."""
    design = kit_design(kit, design)
    scores = {}

    def score(shift):
        shift = round(shift, 6)
        if shift not in scores:
            found = shift_score(kit, design, gm_ids, chosen, moves, shift)
            scores[shift] = None if found is None else (min(found[0], 0.0), found[1], -abs(shift))
        return scores[shift]

    def best(shifts):
        ranked = [(score(shift), shift) for shift in shifts if abs(shift) <= inversion.SHIFT_MOST + 1e-9]
        ranked = [entry for entry in ranked if entry[0] is not None]
        if not ranked:
            raise InfeasibleError("ota: no common mode keeps the chosen amplifiers inside the kit tables")
        return max(ranked)[1]

    steps = round(SHIFT_SPAN / SHIFT_COARSE)
    coarse = best([start + index * SHIFT_COARSE for index in range(-steps, steps + 1)])
    steps = round(SHIFT_COARSE / inversion.SHIFT_STEP)
    chosen_shift = round(best([coarse + index * inversion.SHIFT_STEP for index in range(-steps, steps + 1)]), 6)
    return chosen_shift, score(chosen_shift)[1]


def placed_kit(kit, shift):
    """The kit with the path and output common modes moved by shift, a fraction of the supply."""
    placed = dict(kit)
    placed["level"] = {name: dict(level) for name, level in kit["level"].items()}
    for name in ("path", "output"):
        placed["level"][name]["common_mode"] = round(kit["level"][name]["common_mode"] + shift, 4)
    return placed


# ---------------------------------------------------------------------- one kit
def size(spec, kit_name, cores=1):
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
    loads = {"unit": 1, "copy": int(np.abs(counts).max()), "summing": summing, "adder": units["adder_units"]}
    placed = phases.switch_counts(schedule["path_taps"])
    stopband = fir.stop_grid(found["stopbands_hz"], response["grid_hz"])
    feedback_f = summing * units["corners"][kit["typical"]]["unit_ff"] * 1e-15
    reference_a = spec["ota"]["ibias_ua"] * 1e-6
    limits = {"passband_db": response["passband_db"], "attenuation_db": response["attenuation_db"]}
    study = fir.cascade(spec["cascade"]["stage_taps"], spec["cascade"]["single_taps"],
                        block["input_rate_hz"], response["passband_hz"], response["grid_hz"], limits)

    # Each copy's input switch is drawn a unit at a time and its clamps as far as their
    # injection allows, so that every copy tracks a continuous input alike.
    def switched(kit_now):
        switches, cells = size_switches(kit_now, spec, units["side_um"], loads, schedule, swings)
        tracked = tracking.place(kit_now, switches, units["side_um"], counts, corner_names(kit_now),
                                 corner_names(kit_now, only="sized"), block["input_rate_hz"], stopband)
        cells.update(tracking.copy_cells(switches, cells, tracked))
        drawn = tracking.instances(counts, tracked["clamps"])
        for name, switch in switches.items():
            if name not in placed:
                raise InputError(f"switch.role {name}: the phase plan places no switch of this role")
            switch["instances"] = drawn.get(name, placed[name])
        return switches, cells, tracked

    def assemble(kit_now, switches, cells, tracked, amplifiers_found, biases):
        typical_supply = kit_now["corner"][kit_now["typical"]]["supply_v"]
        output_levels = {role: {"output_cm_v": kit_now["level"][level]["common_mode"] * typical_supply}
                         for role, level in LEVELS_OF.items()}
        ota_cells = amplifier_cells(kit_now, spec["ota"], amplifiers_found, feedback_f, output_levels, biases)
        bias = bias_mirror(kit_now, reference_a, ota_cells)
        record = {
            "corners":      {name: dict(kit_now["corner"][name]) for name in corner_names(kit_now)},
            "coefficients": found,
            "phases":       {key: schedule[key] for key in ("input_period_ns", "output_period_ns",
                                                             "nonoverlap_ns", "far_delay_ns", "slot_ns",
                                                             "path_taps", "rotation_outputs", "phases")},
            "movements":    moves,
            "levels":       {name: level["common_mode"] for name, level in kit_now["level"].items()},
            "capacitors":   {key: value for key, value in units.items() if key != "counts"},
            "switches":     switches,
            "tracking":     tracked,
            "amplifiers":   amplifiers_found,
            "supply":       supply_estimate(kit_now, spec, amplifiers_found, ota_cells, bias),
            "cascade":      study,
            "cells":        cells,
            "amplifier_cells": ota_cells,
            "bias":         bias,
        }
        record["errors"] = predictions.errors(kit_now, spec, schedule, record)
        record["rows"] = predictions.rows(kit_now, spec, record)
        return record

    def combined(chosen):
        amplifiers_found = {role: candidates[role][topology] for role, topology in chosen.items()}
        return assemble(kit, switches, cells, tracked, amplifiers_found,
                        bias_currents(kit, spec["ota"], reference_a, amplifiers_found))

    # Every topology of each role is sized at the kit's common modes, the adder's is chosen by
    # its headroom and the accumulators' by the rows that each predicts beside that adder.
    switches, cells, tracked = switched(kit)
    candidates = amplifiers(kit, spec, schedule, moves, units, switches, cores=cores)
    adder, adder_reason = adder_topology(kit, candidates["adder"])
    studies = {"accumulator": {}, "adder": {}}
    for topology, amplifier in candidates["accumulator"].items():
        if "infeasible" not in amplifier:
            studies["accumulator"][topology] = combined({"accumulator": topology, "adder": adder})
    short = {topology for topology in studies["accumulator"]
             if vdsat_short(kit, spec["ota"], candidates["accumulator"][topology])}
    accumulator, gained = accumulator_topology({topology: record["rows"]
                                                for topology, record in studies["accumulator"].items()}, short)
    for topology, amplifier in candidates["adder"].items():
        if "infeasible" not in amplifier:
            studies["adder"][topology] = (studies["accumulator"][accumulator] if topology == adder
                                          else combined({"accumulator": accumulator, "adder": topology}))
    chosen = {"accumulator": accumulator, "adder": adder}
    comparison = topology_study(kit, candidates, studies, chosen, {"accumulator": gained, "adder": adder_reason},
                                spec["ota"]["proof_corner"])

    # The path and output common modes move together to where the chosen amplifiers keep VDsat
    # plus the headroom and come closest to the headroom over their saturation edges, and the
    # switches and amplifiers are sized again.
    sized = corner_names(kit, only="sized")
    supplies = {corner: kit["corner"][corner]["supply_v"] for corner in sized}
    shift, least_edge = inversion.best_shift([
        (topology, {corner: candidates[role][topology]["headroom"][corner] for corner in sized}, supplies)
        for role, topology in chosen.items()])
    shift, least_edge = solved_shift(kit, spec["ota"], {role: candidates[role][topology]["gm_ids"]
                                                        for role, topology in chosen.items()},
                                     chosen, moves, shift)
    comparison["common_mode"] = {"kit": {name: kit["level"][name]["common_mode"] for name in ("path", "output")},
                                 "shift": shift, "least_edge_v": least_edge}
    kit = placed_kit(kit, shift)
    switches, cells, tracked = switched(kit)
    plan = {role: {"topology": topology, "gm_ids": candidates[role][topology]["gm_ids"]}
            for role, topology in chosen.items()}
    amplifiers_found = amplifiers(kit, spec, schedule, moves, units, switches, plan, cores=cores)

    # The block's mirror gives each amplifier a whole number of its reference fingers, at or
    # above what the amplifier asks, so each amplifier is drawn again at the current that its
    # bias then sets. Its own mirrors then keep whole-finger ratios.
    biases = bias_currents(kit, spec["ota"], reference_a, amplifiers_found)
    plan = {role: dict(plan[role], least_a=found_role["least_a"] * biases[role]
                       / (spec["ota"]["bias_fraction"] * found_role["currents_a"]["tail"]))
            for role, found_role in amplifiers_found.items()}
    amplifiers_found = amplifiers(kit, spec, schedule, moves, units, switches, plan, timed=True, cores=cores)
    check_headroom(kit, spec["ota"], amplifiers_found)
    record = assemble(kit, switches, cells, tracked, amplifiers_found, biases)
    solve_cells(kit, record["amplifier_cells"], moves)
    record["topologies"] = comparison
    return kit, record


def topology_study(kit, candidates, studies, chosen, reasons, proof_corner):
    """Both topologies of each role side by side: supply at every corner, predicted rows,
    inversion levels, the least headroom over the saturation edge and the network at the proof
    corner."""
    sized = corner_names(kit, only="sized")
    signoff = corner_names(kit, only="signoff")
    found = {}
    for role, by_topology in candidates.items():
        found[role] = {"chosen": chosen[role], "reason": reasons[role], "topologies": {}}
        for topology, amplifier in by_topology.items():
            if "infeasible" in amplifier:
                found[role]["topologies"][topology] = {"infeasible": amplifier["infeasible"]}
                continue
            record = studies[role][topology]
            margin, entry = ota.edge_holds(amplifier, sized)
            rows = {row["name"]: row for row in record["rows"]["rows"]}
            found[role]["topologies"][topology] = {
                "gm_ids":        amplifier["gm_ids"],
                "supply_a":      {corner: record["supply"]["corners"][corner]["amplifiers"][role]["total_a"]
                                  for corner in signoff},
                "block_supply_a": {corner: record["supply"]["corners"][corner]["total_a"] for corner in signoff},
                "sfdr_db":       rows["sfdr"]["values"],
                "passband_max_db": rows["passband_hi"]["values"],
                "passband_min_db": rows["passband_lo"]["values"],
                "missed":        sorted(missed_rows(record["rows"])),
                "least_edge_v":  margin,
                "edge_entry":    {key: entry[key] for key in ("device", "corner", "vds_v", "edge_v", "output_v")},
                "proof_network": amplifier["corners"][proof_corner]["network"],
            }
    return found
