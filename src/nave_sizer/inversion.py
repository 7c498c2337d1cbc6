# ======================================================================
#  inversion.py  inversion levels and each topology sized at them
# ======================================================================

import math

import numpy as np

from . import ota, settling
from .capacitors import worst
from .exceptions import InfeasibleError, InputError
from .settling_network import Network, least_current

# The pair sets the amplifier's current for its gm. Every other class is a source, sink,
# cascode, load or driver whose gm/ID sets its own headroom and size; the two-stage driver is
# one of them, because the load that it mirrors sets the cross-coupled ratio, and so the
# first-stage gain, through the mismatch that its gm/ID scales.
SETTING = {"folded_cascode": ("pair",), "two_stage": ("pair",)}

# The two-stage load mirrors into the driver, so it keeps the driver's gm/ID.
FOLLOWS = {"folded_cascode": {}, "two_stage": {"load": "driver"}}

# Output devices whose VDS grows with the output (NMOS side) or falls with it (PMOS side).
RISING  = {"folded_cascode": ("ncascode",), "two_stage": ("driver",)}
FALLING = {"folded_cascode": ("pcascode",), "two_stage": ("source",)}

SHIFT_MOST = 0.2
SHIFT_STEP = 0.0025
RAISES     = 40
NEAR_V     = 0.01
SWEEPS     = 2


# ---------------------------------------------------------------------- grid
def _positive(kit, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(f"kit {kit['name']}: inversion.{key}: {value!r} is not a positive number")
    return float(value)


def _range(kit, key, span):
    if not (isinstance(span, list) and len(span) == 2):
        raise InputError(f"kit {kit['name']}: inversion.{key}: a range of two values is wanted, not {span!r}")
    low, high = (_positive(kit, key, value) for value in span)
    if high < low:
        raise InputError(f"kit {kit['name']}: inversion.{key}: {low:g} to {high:g} is empty")
    return low, high


def grid(kit, name=None):
    """gm/ID values that the kit description allows a class, from its least to its greatest: the
    class's own range where the kit gives one, else the range of its kind; without a class, the
    union of both kinds' ranges."""
    entry = kit.get("inversion")
    if not isinstance(entry, dict) or not {"step", "setting", "others"} <= set(entry):
        raise InputError(f"kit {kit['name']}: inversion.step, inversion.setting and inversion.others: missing")
    step = _positive(kit, "step", entry["step"])
    spans = {key: _range(kit, key, entry[key]) for key in ("setting", "others")}
    if name is None:
        low = min(span[0] for span in spans.values())
        high = max(span[1] for span in spans.values())
    elif name in entry:
        low, high = _range(kit, name, entry[name])
    else:
        setting = any(name in classes for classes in SETTING.values())
        low, high = spans["setting" if setting else "others"]
    count = int(math.floor((high - low) / step + 1e-9)) + 1
    return [round(low + index * step, 6) for index in range(count)]


def with_levels(design, topology, gm_ids):
    """The amplifier design with each class of one topology at its chosen gm/ID."""
    merged = dict(design)
    merged[topology] = {name: dict(entry) for name, entry in design[topology].items()}
    for name in merged[topology]:
        leader = FOLLOWS[topology].get(name, name)
        if leader not in gm_ids:
            raise InputError(f"ota.{topology}.{name}: no gm/ID chosen")
        merged[topology][name]["gm_id"] = gm_ids[leader]
    return merged


# ---------------------------------------------------------------------- headroom at a level
def headroom(kit, topology, design, levels, corners):
    """Headroom entries of every device at each corner; they depend on current densities alone."""
    per_um = ota.densities(kit, topology, design, kit["typical"])
    flowing = ota.currents(topology, design, 1e-6, 1e-6)
    widths = {name: flowing[name] / per_um[name] for name in flowing}
    replica = ota.replicas(kit, topology, design, levels, corners)
    return {corner: ota.evaluate(kit, topology, design, corner, widths, flowing, levels[corner],
                                 headroom_only=True, replica=replica)["headroom"]
            for corner in corners}


def _side(topology, entry):
    if entry["output_v"] is None:
        return 0
    if entry["device"] in RISING[topology]:
        return 1
    if entry["device"] in FALLING[topology]:
        return -1
    return 0


def shifted(topology, entries, supply_v, shift):
    """Edge margins with the output common mode moved by shift, a fraction of the supply.

    A device below the output gains VDS as the output rises and one above loses it; the
    edge itself moves little with VDS, so the margin moves with the output one to one."""
    moved = []
    for entry in entries:
        step = _side(topology, entry) * shift * supply_v
        moved.append(dict(entry, edge_margin_v=entry["edge_margin_v"] + step, margin_v=entry["margin_v"] + step))
    return moved


def held(entry):
    """Margin of a device over both of its limits: the edge, which the choice aims to hold, and
    VDsat, which the sizing holds."""
    return min(entry["edge_margin_v"], entry["margin_v"])


def best_shift(studies):
    """Common-mode shift, on a grid of SHIFT_STEP, that keeps every device of every (topology,
    entries, supplies) study over VDsat plus the headroom where any shift can, and within that
    gives the greatest least margin over both limits; with that margin."""
    if not studies:
        raise InputError("inversion: no amplifier to place the output common mode for")
    count = int(round(SHIFT_MOST / SHIFT_STEP))
    shifts = np.arange(-count, count + 1) * SHIFT_STEP
    sides, supplies, edges, margins = [], [], [], []
    for topology, by_corner, corner_supplies in studies:
        for corner, entries in by_corner.items():
            for entry in entries:
                sides.append(float(_side(topology, entry)))
                supplies.append(corner_supplies[corner])
                edges.append(entry["edge_margin_v"])
                margins.append(entry["margin_v"])
    if not sides:
        raise InputError("inversion: no headroom entry to place the output common mode for")

    # One row a device, one column a shift, with the step taken as shifted() takes it
    steps = np.asarray(sides)[:, None] * shifts[None, :] * np.asarray(supplies)[:, None]
    vdsat = np.min(np.asarray(margins)[:, None] + steps, axis=0)
    held_margin = np.min(np.minimum(np.asarray(edges)[:, None] + steps, np.asarray(margins)[:, None] + steps), axis=0)
    found = None
    for shift, least_vdsat, margin in zip(shifts.tolist(), vdsat.tolist(), held_margin.tolist()):
        score = (min(least_vdsat, 0.0), margin, -abs(shift))
        if found is None or score > found[2]:
            found = (shift, margin, score)
    return found[0], found[1]


# ---------------------------------------------------------------------- choice
def start(kit, topology):
    """The current-setting classes at the middle of their grid, the others at its top, where
    their saturation edge is lowest."""
    return {name: grid(kit, name)[len(grid(kit, name)) // 2 if name in SETTING[topology] else -1]
            for name in ota.CLASSES[topology] if name not in FOLLOWS[topology]}


def margins(kit, topology, design, levels, corners, gm_ids):
    """Least edge margin of each class and overall with the output common mode at its best, or
    None where a device falls outside the kit tables."""
    try:
        by_corner = headroom(kit, topology, with_levels(design, topology, gm_ids), levels, corners)
    except InputError:
        return None
    supplies = {corner: kit["corner"][corner]["supply_v"] for corner in corners}
    shift, overall = best_shift([(topology, by_corner, supplies)])
    per_class = {}
    for corner, entries in by_corner.items():
        for entry in shifted(topology, entries, supplies[corner], shift):
            name = FOLLOWS[topology].get(entry["device"], entry["device"])
            per_class[name] = min(per_class.get(name, math.inf), held(entry))
    return {"classes": per_class, "least": overall, "shift": shift, "by_corner": by_corner}


def settles(design, topology, trial, supply_of):
    """True where the amplifier still settles at these levels."""
    try:
        supply_of(with_levels(design, topology, trial))
    except (InputError, InfeasibleError):
        return False
    return True


def raise_free(kit, topology, design, levels, corners, gm_ids, supply_of):
    """Raise the gm/ID of the shortest free class one grid step at a time until every device
    holds its edge headroom, or no step helps. A step after which the amplifier no longer
    settles is not taken, since a wide device's own capacitance can outgrow its current."""
    values = {name: grid(kit, name) for name in gm_ids}
    free = [name for name in gm_ids if name not in SETTING[topology]]
    chosen = dict(gm_ids)
    found = margins(kit, topology, design, levels, corners, chosen)
    if found is None:
        raise InputError(f"ota.{topology}: the starting inversion levels are outside the kit tables")
    for _ in range(RAISES):
        if found["least"] >= 0:
            break
        order = sorted(free, key=lambda name: found["classes"].get(name, math.inf))
        raisable = [name for name in order if values[name].index(chosen[name]) + 1 < len(values[name])]

        # The shortest class is tried alone first, since it is most often its own cause.
        best = None
        for trials in (raisable[:1], raisable[1:]):
            for name in trials:
                trial = dict(chosen, **{name: values[name][values[name].index(chosen[name]) + 1]})
                result = margins(kit, topology, design, levels, corners, trial)
                if result is None or (best is not None and result["least"] <= best[1]["least"]):
                    continue
                if result["least"] > found["least"] + 1e-6 and settles(design, topology, trial, supply_of):
                    best = (trial, result)
            if best is not None and best[1]["least"] > found["least"] + 1e-6:
                break
        if best is None or best[1]["least"] <= found["least"] + 1e-6:
            break
        chosen, found = best
    return chosen, found


def lower_free(kit, topology, design, levels, corners, gm_ids, found):
    """Lower each free class towards strong inversion, where mirrors match best and devices are
    smallest, as far as the least edge margin stays at or above zero (or where it is short
    already, as far as it does not fall)."""
    chosen = dict(gm_ids)
    for name in [name for name in gm_ids if name not in SETTING[topology]]:
        values = grid(kit, name)
        while values.index(chosen[name]) > 0:
            trial = dict(chosen, **{name: values[values.index(chosen[name]) - 1]})
            result = margins(kit, topology, design, levels, corners, trial)
            if result is None or result["least"] < min(0.0, found["least"]) - 1e-6:
                break
            chosen, found = trial, result
    return chosen, found


def sweep_setting(kit, topology, design, levels, corners, gm_ids, supply_of):
    """Each current-setting class in turn over its grid, at the least supply among the levels
    that keep the gain error within its budget and hold the edge headroom.

    Where no level does both, the gain error is kept first and the headroom comes within NEAR_V
    of the best that those levels give; where no level keeps the gain error, the level of the
    least gain error is taken. The supply falls and then rises again along the grid, as the
    devices' own capacitance catches up with their gm, so each direction from the present
    level stops once the supply of an admissible level rises."""
    budget = design["gain_error"]
    chosen = dict(gm_ids)
    studied = {}
    for name in SETTING[topology]:
        values = grid(kit, name)
        middle = values.index(chosen[name]) if chosen[name] in values else len(values) // 2
        options = {}
        reasons = []

        def study(value):
            trial = dict(chosen, **{name: value})
            found = margins(kit, topology, design, levels, corners, trial)
            if found is None:
                return None
            try:
                current, gain_error = supply_of(with_levels(design, topology, trial))
            except (InputError, InfeasibleError) as error:
                reasons.append(str(error))
                return None
            options[value] = (found["least"], current, gain_error)
            return options[value]

        def admissible(option):
            return option is not None and option[0] >= 0 and option[2] <= budget

        here = study(values[middle])
        for direction in (-1, 1):
            last = here
            index = middle + direction
            while 0 <= index < len(values):
                found = study(values[index])
                if admissible(found) and admissible(last) and found[1] > last[1]:
                    break
                last = found if found is not None else last
                index += direction
        if not options:
            raise InfeasibleError(reasons[0] if reasons else
                                  f"ota.{topology}.{name}: no gm/ID of the kit's grid is inside the tables")
        keeping = {value: option for value, option in options.items() if option[2] <= budget}
        if keeping:
            best = max(option[0] for option in keeping.values())
            floor = 0.0 if best >= 0 else best - NEAR_V
            near = {value: option for value, option in keeping.items() if option[0] >= floor}
            chosen[name] = min(near, key=lambda value: near[value][1])
        else:
            chosen[name] = min(options, key=lambda value: options[value][2])
        studied[name] = [{"gm_id": value, "least_edge_v": options[value][0], "supply_a": options[value][1],
                          "gain_error": options[value][2]} for value in sorted(options)]
    return chosen, studied


def choose(kit, topology, design, levels, corners, supply_of):
    """gm/ID of every class: the free classes by headroom, the current-setting ones by supply."""
    cache = {}

    def cached(trial_design):
        key = repr(sorted((name, entry["gm_id"]) for name, entry in trial_design[topology].items()))
        if key not in cache:
            try:
                cache[key] = supply_of(trial_design)
            except (InputError, InfeasibleError) as error:
                cache[key] = error
        if isinstance(cache[key], Exception):
            raise cache[key]
        return cache[key]

    chosen, found = raise_free(kit, topology, design, levels, corners, start(kit, topology), cached)
    chosen, found = lower_free(kit, topology, design, levels, corners, chosen, found)
    for _ in range(SWEEPS):
        chosen, studied = sweep_setting(kit, topology, design, levels, corners, chosen, cached)
    chosen, found = raise_free(kit, topology, design, levels, corners, chosen, cached)
    chosen, found = lower_free(kit, topology, design, levels, corners, chosen, found)
    return {"gm_id": chosen, "sweeps": studied, "least_edge_v": found["least"], "shift": found["shift"]}


# ---------------------------------------------------------------------- one role, one topology
def size_topology(kit, topology, design, role, loads, levels, time_s, sized, corners, least_a=None, gm_ids=None,
                  timed=True):
    """Currents and widths that settle the role at every sized corner, then every corner's figures.

    loads(corner, input_f, output_f) gives the feedback factor and the effective load at a
    corner; time_s maps each corner to the time left for the amplifier in its slot. A given
    least_a takes the place of the least settling current that the search would find, and
    given gm_ids the place of the inversion level that the engine would choose. timed finds
    the time that each corner needs, which only the drawn amplifier reports.
    """
    choice = None
    if gm_ids is None:
        # The choice ranks levels by supply and holds their gain error, for which the closed
        # form to a per cent will do.
        def supply_of(trial):
            state = ota.closed_form(kit, topology, trial, role, loads, levels, time_s, sized, corners,
                                    ota.CHOICE_TOLERANCE)
            gain_error = max(1 / (state["found"][name]["gain"] * state["network"][name]["beta"]) for name in sized)
            return ota.supply_current(trial, state["flowing"], topology), gain_error

        choice = choose(kit, topology, design, levels, sized, supply_of)
        gm_ids = choice["gm_id"]
    design = with_levels(design, topology, gm_ids)
    state = ota.closed_form(kit, topology, design, role, loads, levels, time_s, sized, corners)
    per_um, flowing, widths, found = state["per_um"], state["flowing"], state["widths"], state["found"]
    network, miller, binding, input_a = state["network"], state["miller"], state["binding"], state["input_a"]
    replica = state["replica"]

    # The closed form above leaves out the switches in series with the capacitors, which both
    # slow the linear settling and soften the kick, so the current is found again on the
    # phase network and the margin is laid on that.
    def build(current_a, names):
        nonlocal flowing, widths, found
        output_a = ota.second_stage(topology, design, network, found, miller, current_a, sized)
        flowing = ota.currents(topology, design, current_a, output_a)
        widths = {name: flowing[name] / per_um[name] for name in flowing}
        found.update({name: ota.evaluate(kit, topology, design, name, widths, flowing, levels[name], replica=replica)
                      for name in names})
        return [Network(**ota.phase_network(topology, loads(name, found[name]["input_f"], found[name]["output_f"]),
                                        found[name], flowing, miller,
                                        ota.nulling_resistance(found, names) if topology == "two_stage" else None,
                                        role["step_v"][name]))
                for name in names]

    if least_a is None:
        least = least_current(lambda current_a: build(current_a, [binding]), time_s[binding], design["error"],
                              input_a / design["gm_margin"])
        worst_error = max(network_model.error_after(time_s[name])
                          for name, network_model in zip(sized, build(least, list(sized))))
        if worst_error > design["error"]:
            least = least_current(lambda current_a: build(current_a, list(sized)), time_s[binding],
                                  design["error"], least)
    else:
        least = least_a
    for _ in range(ota.DRAWN_PASSES):
        build(design["gm_margin"] * least, list(corners))
        network = {name: loads(name, found[name]["input_f"], found[name]["output_f"]) for name in corners}
    nulling = ota.nulling_resistance(found, corners) if topology == "two_stage" else None

    slewing = ota.slewing_current(topology, flowing)
    figures = {}
    settled = {}
    for name in corners:
        load = network[name]["load_f"] if miller is None else miller * network[name]["capacitor_scale"]
        beta = network[name]["beta"]
        gm = found[name]["gm_s"]
        start = network[name]["start_v"]
        timing = settling.settle(role["step_v"][name], design["error"], load, beta, gm, slewing, start)
        phase = ota.phase_network(topology, network[name], found[name], flowing, miller, nulling,
                                  role["step_v"][name])
        model = Network(**phase)
        if timed:
            needed, left = model.settling(design["error"], time_s[name])
        else:
            needed, left = None, model.error_after(time_s[name])
        settled[name] = left
        edge_least = found[name]["least_edge"]
        figures[name] = {
            "beta":              beta,
            "start_v":           start,
            "load_f":            network[name]["load_f"],
            "settling_load_f":   load,
            "gm_s":              gm,
            "gm_id":             found[name]["gm_id"],
            "gain":              found[name]["gain"],
            "gain_peaks":        found[name]["gain_peaks"],
            "gain_error":        1 / (found[name]["gain"] * beta),
            "tau_s":             timing["tau_s"],
            "slew_rate_v_s":     timing["slew_rate_v_s"],
            "needed_s":          needed,
            "available_s":       time_s[name],
            "margin_s":          None if needed is None else time_s[name] - needed,
            "error":             left,
            "network":           phase,
            "headroom_min_v":    found[name]["least"]["margin_v"] + design["headroom_v"],
            "headroom_device":   found[name]["least"]["device"],
            "headroom_edge_v":   edge_least["vds_v"] - edge_least["edge_v"],
            "edge_device":       edge_least["device"],
            "nodes":             found[name]["nodes"],
            "input_f":           found[name]["input_f"],
            "output_f":          found[name]["output_f"],
        }
        if topology == "two_stage":
            figures[name]["inner_f"] = found[name]["inner_f"]
            figures[name]["driver_gm_s"] = found[name]["driver_gm_s"]
            figures[name]["nulling_ohm"] = 1 / found[name]["driver_gm_s"]
    binding, _ = worst({name: settled[name] for name in sized})
    return {
        "topology":        topology,
        "gm_ids":          dict(gm_ids),
        "inversion":       choice,
        "least_a":         least,
        "binding_corner":  binding,
        "currents_a":      flowing,
        "slewing_a":       slewing,
        "supply_a":        ota.supply_current(design, flowing, topology),
        "miller_f":        miller,
        "devices":         {name: {"role": ota.CLASSES[topology][name], "w_um": widths[name],
                                   "l_um": design[topology][name]["l_um"],
                                   "gm_id_typical": design[topology][name]["gm_id"]}
                            for name in ota.CLASSES[topology]},
        "corners":         figures,
        "headroom":        {name: found[name]["headroom"] for name in corners},
        "replicas":        replica,
    }


# ---------------------------------------------------------------------- one role
def role_jobs(kit, design, role, loads, levels, time_s, sized, corners, fixed=None, timed=True):
    """One job for each topology of the role's list, each to be sized at its own inversion levels;
    fixed, from an earlier pass, names the one topology, its inversion levels and, where given,
    the input current to draw it at. A job holds the arguments of size_topology and whether the
    role is fixed to the topology."""
    if fixed is not None:
        return [((kit, fixed["topology"], design, role, loads, levels, time_s, sized, corners,
                  fixed.get("least_a"), fixed["gm_ids"], timed), True)]
    jobs = []
    for topology in role["topologies"]:
        if topology not in ota.CLASSES:
            raise InputError(f"ota.role {role['name']}: unknown topology {topology!r}")
        jobs.append(((kit, topology, design, role, loads, levels, time_s, sized, corners, None, None, timed),
                     False))
    return jobs


def size_job(job):
    """size_topology of one job. A topology of the role's list that cannot be sized gives its
    reason, so that the other is still sized; a role fixed to its topology stops."""
    arguments, fixed = job
    try:
        return size_topology(*arguments)
    except InfeasibleError as error:
        if fixed:
            raise
        return {"topology": arguments[1], "infeasible": str(error)}
