# ======================================================================
#  switches.py  switch sizing and switch cell records
# ======================================================================

import math

import numpy as np

from .capacitors import unit_capacitance_ff, worst
from .devices import shared_device, table
from .exceptions import InfeasibleError, InputError

# ---------------------------------------------------------------------- ports and nets
PORTS = {
    "nmos":  (("a", "inout"), ("b", "inout"), ("clk", "in"), ("vss", "inout")),
    "pmos":  (("a", "inout"), ("b", "inout"), ("clkb", "in"), ("vdd", "inout")),
    "tgate": (("a", "inout"), ("b", "inout"), ("clk", "in"), ("clkb", "in"),
              ("vdd", "inout"), ("vss", "inout")),
}

NETS = {
    "n": {"upper": "a", "gate": "clk",  "lower": "b", "bulk": "vss"},
    "p": {"upper": "a", "gate": "clkb", "lower": "b", "bulk": "vdd"},
}

DEVICES      = {"nmos": ("n",), "pmos": ("p",), "tgate": ("n", "p")}


# ---------------------------------------------------------------------- cell records
def check_device(size, device, where):
    if size["l_um"] <= 0:
        raise InputError(f"{where}.l_um: length {size['l_um']} um is not positive")
    if size["l_um"] < device["l_min_um"] - 1e-9:
        raise InputError(f"{where}.l_um: length {size['l_um']} um is under the kit's minimum "
                         f"of {device['l_min_um']} um")
    if size["fingers"] < 1:
        raise InputError(f"{where}.fingers: {size['fingers']} fingers, at least 1 needed")
    finger = size["w_um"] / size["fingers"]
    if finger < device["w_min_um"] - 1e-9:
        raise InputError(f"{where}.w_um: finger width {finger:g} um is under the kit's minimum "
                         f"of {device['w_min_um']} um")


def switch_cells(entries, kit):
    """Cell records for sizing.json from sized switch entries."""
    cells = {}
    for index, entry in enumerate(entries):
        where = f"switch.{kit['name']}[{index}]"
        if entry["name"] in cells:
            raise InputError(f"{where}.name: cell {entry['name']} given twice")
        devices = []
        for role in ("n", "p"):
            if role not in entry:
                continue
            device = kit["device"][role]
            check_device(entry[role], device, f"{where}.{role}")
            devices.append({
                "role":    role,
                "model":   device["model"],
                "w_um":    entry[role]["w_um"],
                "l_um":    entry[role]["l_um"],
                "fingers": entry[role]["fingers"],
                "nets":    NETS[role],
            })
        cells[entry["name"]] = {
            "kind":    entry["kind"],
            "ports":   [name for name, _ in PORTS[entry["kind"]]],
            "devices": devices,
        }
    return cells


# ---------------------------------------------------------------------- signal levels
def level_points(kit, corner_name, names, where, swings):
    """Node voltages over the named levels at one corner, inside the supply.

    A swing is the peak of one side in full-scale peaks, from the phase plan.

    The ends of each level and every table point between them are taken, so the least of
    the interpolated conductance over a level is found exactly.
    """
    supply = kit["corner"][corner_name]["supply_v"]
    grid = np.asarray(table(kit, corner_name)["switch_vs"], dtype=float)
    points = []
    for name in names:
        if name not in kit["level"]:
            raise InputError(f"{where}.levels: no level {name} in kit {kit['name']}")
        middle = kit["level"][name]["common_mode"] * supply
        swing = swings[name] * kit["full_scale_vppd"] / 4
        low, high = max(0.0, middle - swing), min(supply, middle + swing)
        points += [low, high] + list(grid[(grid > low) & (grid < high)])
    return np.unique(points)


# ---------------------------------------------------------------------- device figures per um
def conductance(kit, kind, corner_name, ratio, levels):
    """On-conductance in S per um of the reference width (the NMOS one in a transmission gate)."""
    total = np.zeros_like(levels)
    for role in DEVICES[kind]:
        device = shared_device(kit, role, corner_name)
        scale = ratio if (kind == "tgate" and role == "p") else 1.0
        total += scale * device.switch(kit["device"][role]["l_min_um"], levels)["g_on"]
    return total


def injection(kit, kind, corner_name, ratio, levels):
    """Charge left on the node at turn-off, in C per um of the reference width, signed.

    Half the channel charge goes each way, and the overlap couples the whole clock swing.
    The NMOS leaves electrons and the PMOS holes, so a transmission gate cancels in part.
    """
    supply = kit["corner"][corner_name]["supply_v"]
    total = np.zeros_like(levels)
    for role in DEVICES[kind]:
        device = shared_device(kit, role, corner_name)
        figures = device.switch(kit["device"][role]["l_min_um"], levels)
        drive = (supply - levels) if role == "n" else levels
        channel = (figures["cgg_on"] - figures["cgg_off"]) * np.clip(drive - figures["vth_on"], 0.0, None)
        charge = channel / 2 + figures["cgg_off"] / 2 * supply
        scale = ratio if (kind == "tgate" and role == "p") else 1.0
        total += scale * (charge if role == "p" else -charge)
    return total


def gate_ratio(kit, kind, levels_tt):
    """PMOS over NMOS width of a transmission gate, equal conductance in the middle of its range."""
    if kind != "tgate":
        return 1.0
    middle = np.array([(levels_tt.min() + levels_tt.max()) / 2])
    typical = kit["typical"]
    n = shared_device(kit, "n", typical).switch(kit["device"]["n"]["l_min_um"], middle)["g_on"][0]
    p = shared_device(kit, "p", typical).switch(kit["device"]["p"]["l_min_um"], middle)["g_on"][0]
    return float(min(4.0, max(1.0, round(2 * n / p) / 2)))


def drawn(kit, role, width_um):
    """Fingers and drawn width for a wanted width, at least one finger of the switches' minimum."""
    fingers = kit["fingers"]
    grid = fingers["width_grid_um"]
    count = max(1, math.ceil(width_um / fingers["max_um"] - 1e-9))
    finger = max(fingers["min_um"], fingers["switch_min_um"], kit["device"][role]["w_min_um"],
                 math.ceil(width_um / count / grid - 1e-9) * grid)
    return {"w_um": round(finger * count, 6), "l_um": kit["device"][role]["l_min_um"],
            "fingers": count}


# ---------------------------------------------------------------------- one role
def size_role(kit, spec, role, loads, side_um, where, schedule, swings):
    switch = spec["switch"]
    kind = role["kind"]
    if role["phase"] not in schedule["phases"]:
        raise InputError(f"{where}.phase: no phase {role['phase']!r} in the phase plan")
    slot = schedule["phases"][role["phase"]]["slot_ns"] * 1e-9
    settle = math.log(1 / switch["error"])
    allowed_v = switch["injection_share"] * switch["error"] * kit["full_scale_vppd"] / 2

    corners = list(kit["corner"])
    sized = [name for name in corners if kit["corner"][name]["sized"]]
    ratio = gate_ratio(kit, kind, level_points(kit, kit["typical"], role["levels"], where, swings))

    # width that on-resistance needs at each corner
    levels = {name: level_points(kit, name, role["levels"], where, swings) for name in corners}
    needed = {}
    load = {}
    collector = {}
    least = {}
    for name in corners:
        unit = unit_capacitance_ff(kit["capacitor"], side_um, kit["corner"][name]["capacitor"]) * 1e-15
        load[name] = unit * loads[role["load"]]
        collector[name] = unit * loads[role["collects"]]
        least[name] = float(conductance(kit, kind, name, ratio, levels[name]).min())
        if least[name] <= 0:
            raise InfeasibleError(f"{where}: the {kind} switch does not conduct over its levels at {name}")
        needed[name] = settle * load[name] / (role["ron_share"] * slot * least[name])
    ron_corner, width = worst({name: needed[name] for name in sized})

    sizes = {"n": drawn(kit, "n", width)} if kind in ("nmos", "tgate") else {}
    if kind == "pmos":
        sizes["p"] = drawn(kit, "p", width)
    if kind == "tgate":
        sizes["p"] = drawn(kit, "p", width * ratio)
    reference = sizes["n"]["w_um"] if "n" in sizes else sizes["p"]["w_um"]
    drawn_ratio = sizes["p"]["w_um"] / sizes["n"]["w_um"] if kind == "tgate" else 1.0

    # on-resistance and injection of the drawn switch at each corner
    ron = {}
    error = {}
    for name in corners:
        ron[name] = 1 / (reference * float(conductance(kit, kind, name, drawn_ratio, levels[name]).min()))
        charge = np.abs(injection(kit, kind, name, drawn_ratio, levels[name])).max() * reference
        error[name] = role["events"] * charge * role["residue"] / collector[name]
    error_corner, error_v = worst({name: error[name] for name in sized})
    if error_v == 0:
        error_corner = None
    if error_v > allowed_v:
        raise InfeasibleError(f"{where}: injection leaves {error_v * 1e3:.3f} mV at {error_corner}, over "
                              f"{allowed_v * 1e3:.3f} mV, with {reference:g} um drawn where "
                              f"on-resistance needs {width:.3g} um at {ron_corner}")
    tau_corner, tau = worst({name: ron[name] * load[name] for name in sized})
    budget = role["ron_share"] * slot / settle
    misses = []
    for name in corners:
        if ron[name] * load[name] > budget * (1 + 1e-9):
            misses.append({"corner": name, "figure": "tau", "value_ns": ron[name] * load[name] * 1e9,
                           "budget_ns": budget * 1e9})
        if error[name] > allowed_v * (1 + 1e-9):
            misses.append({"corner": name, "figure": "injection", "value_mv": error[name] * 1e3,
                           "budget_mv": allowed_v * 1e3})
    return {
        "kind":                kind,
        "cell":                f"nave_sw_{role['name']}",
        "load":                role["load"],
        "levels":              role["levels"],
        "load_units":          loads[role["load"]],
        "collects_units":      loads[role["collects"]],
        "events":              role["events"],
        "phase":               role["phase"],
        "ron_share":           role["ron_share"],
        "slot_ns":             slot * 1e9,
        "gate_ratio":          drawn_ratio,
        "sizes":               sizes,
        "ron_corner":          ron_corner,
        "ron_ohm":             {name: ron[name] for name in corners},
        "tau_ns":              tau * 1e9,
        "tau_corner":          tau_corner,
        "tau_budget_ns":       budget * 1e9,
        "injection_mv":        {name: error[name] * 1e3 for name in corners},
        "injection_corner":    error_corner,
        "injection_budget_mv": allowed_v * 1e3,
        "misses":              misses,
    }


# ---------------------------------------------------------------------- node capacitance
def node_capacitance(kit, sized, corner_name, level_v):
    """Junction and gate overlap that one drawn switch adds to a node at a level, in F."""
    supply = kit["corner"][corner_name]["supply_v"]
    total = 0.0
    for role, size in sized["sizes"].items():
        device = shared_device(kit, role, corner_name)
        low, high = device.vds_range()
        across = level_v if role == "n" else supply - level_v
        looked = min(max(across, low), high)
        junction = device.value("cjd", size["l_um"], 0.0, looked)
        overlap = device.switch(size["l_um"], [min(max(level_v, 0.0), supply)])["cgg_off"][0] / 2
        total += size["w_um"] * (junction + overlap)
    return total


_NODE_CACHE = {}


def cached_node_capacitance(kit, sized, corner, level):
    """node_capacitance, kept for the sizing's repeated passes over the same switches."""
    key = (kit["name"], sized["cell"], repr(sized["sizes"]), corner, round(level, 6))
    if key not in _NODE_CACHE:
        _NODE_CACHE[key] = node_capacitance(kit, sized, corner, level)
    return _NODE_CACHE[key]


# ---------------------------------------------------------------------- all roles
def size_switches(kit, spec, side_um, loads, schedule, swings):
    """Every switch role, with its load in units: one unit, the largest copy, summing or adder."""
    roles = {}
    entries = []
    for index, role in enumerate(spec["switch"]["role"]):
        where = f"switch.role[{index}]"
        sized = size_role(kit, spec, role, loads, side_um, where, schedule, swings)
        roles[role["name"]] = sized
        entries.append({"name": sized["cell"], "kind": sized["kind"], **sized["sizes"]})
    return roles, switch_cells(entries, kit)
