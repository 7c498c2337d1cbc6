# ======================================================================
#  ota.py  folded cascode and two-stage amplifier model
# ======================================================================

import math

import numpy as np

from . import bias, settling
from .capacitors import worst
from .devices import shared_device
from .exceptions import InfeasibleError, InputError
from .kits import corner_names

# Device classes of each topology, with the kit device that each one is.
CLASSES = {
    "folded_cascode": {"pair": "p", "tail": "p", "sink": "n", "ncascode": "n", "pcascode": "p",
                       "source": "p"},
    "two_stage":      {"pair": "p", "tail": "p", "load": "n", "driver": "n", "source": "p"},
}

REFINEMENTS      = 3
CHOICE_TOLERANCE = 1e-2
DRAWN_PASSES     = 6
GROWTH           = 1.5
GROWING_PASSES   = 4


# ---------------------------------------------------------------------- currents
def currents(topology, design, input_a, output_a=0.0):
    """Drain current of each device class of one side, and of the tail."""
    if topology == "folded_cascode":
        branch = design["fold_ratio"] * input_a
        return {"pair": input_a, "tail": 2 * input_a, "sink": input_a + branch, "ncascode": branch,
                "pcascode": branch, "source": branch}
    return {"pair": input_a, "tail": 2 * input_a, "load": input_a, "driver": output_a, "source": output_a}


def supply_current(design, flowing, topology="folded_cascode"):
    """Current drawn from the supply by one amplifier: its tail, both upper sources, the bias
    branches and, in a two-stage amplifier, the common-mode reference leg, whose driver
    finger on each first-stage node carries about half the load's current."""
    branch = design["bias_fraction"] * flowing["tail"]
    if topology == "folded_cascode":
        return flowing["tail"] + 2 * flowing["source"] + design["bias_branches"] * branch
    return flowing["tail"] + 2 * flowing["source"] + branch + flowing["load"]


def slewing_current(topology, flowing):
    """Largest current into one output (folded cascode) or into one Miller capacitor."""
    if topology == "folded_cascode":
        return min(flowing["pair"], flowing["source"])
    return flowing["pair"]


# ---------------------------------------------------------------------- densities
def densities(kit, topology, design, typical):
    """Current per um of each class at its gm/ID target at the typical corner, mid-supply."""
    supply = kit["corner"][typical]["supply_v"]
    found = {}
    for name, role in CLASSES[topology].items():
        device = design[topology][name]
        point = shared_device(kit, role, typical).at_gm_id(device["gm_id"], device["l_um"], 0.3 * supply)
        found[name] = point["id"]
    return found


# ---------------------------------------------------------------------- one corner
def _point(kit, role, corner, density, l_um, vds, vsb=0.0):
    """Operating point and saturation edge of a class at a corner.

    A VSB past the table's last step is looked up at that step, like a VDS below its first;
    the true VDS is kept, and a device there is far from any headroom in the search."""
    device = shared_device(kit, role, corner)
    grid = device.data["vsb"]
    looked = min(max(vsb, float(grid[0])), float(grid[-1]))
    point = device.at_current(density, l_um, vds, looked)
    point["edge"] = device.saturation_edge(l_um, point["vgs"], looked)
    return point


def replicas(kit, topology, design, levels, corners, per_um=None):
    """String width per ampere of the NMOS and PMOS cascode replicas of a folded cascode, chosen
    on the nodes that they give at every corner (bias.choose_replica); None for a two-stage
    amplifier, whose nodes follow from its devices alone. per_um gives each class's current
    density where it is not that of its gm/ID at the typical corner."""
    if topology != "folded_cascode":
        return None
    per_um = per_um or densities(kit, topology, design, kit["typical"])
    sizes = design[topology]

    def part(name):
        return {"l_um": sizes[name]["l_um"], "density": per_um[name]}

    lower, upper = {}, {}
    for corner in corners:
        supply = kit["corner"][corner]["supply_v"]
        middle, swing = levels[corner]["output_cm_v"], levels[corner]["swing_v"]
        lower[corner] = (middle, middle - swing, middle + swing)
        upper[corner] = (supply - middle, supply - middle - swing, supply - middle + swing)
    # The strings take the longest table length, so that they need the fewest devices in series.
    return {role: bias.choose_replica(kit, role, part(source), part(cascode),
                                      shared_device(kit, role, kit["typical"]).lengths[-1], rooms, corners,
                                      design["headroom_v"])
            for role, source, cascode, rooms in (("n", "sink", "ncascode", lower), ("p", "source", "pcascode", upper))}


def _replica_node(kit, role, corner, replica, cascode_density, cascode_l, room_v):
    """Source of the cascode over its rail where the drawn replica puts it, the cascode's drain
    room_v from that rail."""
    mapped = bias.replica_map(kit, corner, role, {"l_um": cascode_l, "density": cascode_density},
                              replica["l_um"], room_v)
    return bias.node_at(mapped, replica["width_per_a"])


def _input_pair(kit, corner, density, length, input_v, drain_v):
    """PMOS pair with its bulk on its sources, and its tail, for a pair drain voltage."""
    supply = kit["corner"][corner]["supply_v"]
    inner = 0.3 * supply
    for _ in range(REFINEMENTS):
        pair = _point(kit, "p", corner, density("pair"), length("pair"), inner)
        inner = input_v + pair["vgs"] - drain_v
    pair = _point(kit, "p", corner, density("pair"), length("pair"), inner)
    common = input_v + pair["vgs"]
    tail = _point(kit, "p", corner, density("tail"), length("tail"), supply - common)
    return pair, tail, common


# ---------------------------------------------------------------------- input pair law
LAW_POINTS  = 48
LAW_SEARCH  = 40
_LAWS       = {}


def pair_law(kit, corner, l_um, vgs_v, vds_v):
    """Large-signal law of the PMOS input pair from its own table, bulk on source.

    For a per-side input v, the common source moves until the two devices share the tail, and
    the law gives each side's current change over the standing current against gm v over the
    standing current, from zero to full steering. The tanh of a bipolar pair reads the middle
    of this curve low in moderate inversion."""
    # The law is taken at VGS to 0.1 mV and VDS to 1 mV, so that the sizing's passes, whose
    # operating points differ by less, share one law.
    vgs_v, vds_v = round(vgs_v, 4), round(vds_v, 3)
    key = (kit["name"], corner, round(l_um, 6), vgs_v, vds_v)
    if key in _LAWS:
        return _LAWS[key]
    device = shared_device(kit, "p", corner)
    low, high = device.vds_range()
    vds = min(max(vds_v, low), high)
    grid = np.asarray(device.data["vgs"], dtype=float)

    def current(vgs):
        return np.atleast_1d(device.value("id", l_um, np.clip(vgs, grid[0], grid[-1]), vds))

    standing = float(current(np.array([vgs_v]))[0])
    inputs = np.linspace(0.0, (vgs_v - grid[0]) / 2, LAW_POINTS)
    lower, upper = -inputs, np.zeros_like(inputs)
    for _ in range(LAW_SEARCH):
        shift = (lower + upper) / 2
        both = current(np.concatenate([vgs_v + inputs + shift, vgs_v - inputs + shift]))
        over = both[:LAW_POINTS] + both[LAW_POINTS:] > 2 * standing
        upper = np.where(over, shift, upper)
        lower = np.where(over, lower, shift)
    shift = (lower + upper) / 2
    share = np.minimum((current(vgs_v + inputs + shift) - standing) / standing, 1.0)
    share[0] = 0.0
    if np.any(np.diff(share) < -1e-6) or share[-1] < 0.9:
        raise InputError(f"ota: the input pair's table at {corner} gives no steering law at VGS {vgs_v:.3f} V")

    # The drive is scaled so that the law starts at a slope of one, because the table's
    # current and gm columns are interpolated apart and differ by a few per cent.
    start = share[1] / inputs[1]
    law = [[round(float(value), 6) for value in start * inputs],
           [round(float(value), 6) for value in np.maximum.accumulate(share)]]
    _LAWS[key] = law
    return law


def _headroom(entries, name, point, design, output_v=None):
    """Margin over VDsat, which the sizing holds, and over the saturation edge, which the choice
    of inversion levels and common mode aims at and the sizing reports.

    On both kits the edge lies 0.1 to 0.35 V above VDsat for every PMOS and for the SKY130 NMOS,
    and no amplifier of either kit keeps the headroom over it at every corner.
    """
    entries.append({"device": name, "output_v": output_v, "vds_v": point["vds"], "edge_v": point["edge"],
                    "vdsat_v": point["vdsat"], "margin_v": point["vds"] - point["vdsat"] - design["headroom_v"],
                    "edge_margin_v": point["vds"] - point["edge"] - design["headroom_v"]})


def evaluate(kit, topology, design, corner, widths, flowing, levels, headroom_only=False, replica=None):
    """Node voltages, headroom, gm, gain and own capacitances at one corner.

    levels holds the input common mode, the output common mode and the peak swing of one
    output, in volts at this corner. replica is the cascode replicas of a folded cascode, as
    replicas() gives them. headroom_only stops once the headroom is known.
    """
    supply = kit["corner"][corner]["supply_v"]
    sizes = design[topology]

    def density(name):
        return flowing[name] / widths[name]

    def length(name):
        return sizes[name]["l_um"]

    low_out = levels["output_cm_v"] - levels["swing_v"]
    high_out = levels["output_cm_v"] + levels["swing_v"]
    extremes = (low_out, high_out)
    headroom = []
    points = {}

    if topology == "folded_cascode":
        if replica is None:
            raise InputError("ota: a folded cascode needs its cascode replicas to place its nodes")
        middle = levels["output_cm_v"]
        fold = _replica_node(kit, "n", corner, replica["n"], density("ncascode"), length("ncascode"), middle)
        source_vds = _replica_node(kit, "p", corner, replica["p"], density("pcascode"), length("pcascode"),
                                   supply - middle)
        sink = _point(kit, "n", corner, density("sink"), length("sink"), fold)
        source = _point(kit, "p", corner, density("source"), length("source"), source_vds)
        upper = supply - source_vds
        pair, tail, common = _input_pair(kit, corner, density, length, levels["input_cm_v"], fold)
        points.update(pair=pair, tail=tail, sink=sink, source=source)
        for name, point in (("tail", tail), ("pair", pair), ("sink", sink), ("source", source)):
            _headroom(headroom, name, point, design)
        outer = []
        for output in extremes:
            ncascode = _point(kit, "n", corner, density("ncascode"), length("ncascode"), output - fold, fold)
            pcascode = _point(kit, "p", corner, density("pcascode"), length("pcascode"), upper - output,
                              supply - upper)
            _headroom(headroom, "ncascode", ncascode, design, output)
            _headroom(headroom, "pcascode", pcascode, design, output)
            outer.append({"ncascode": ncascode, "pcascode": pcascode})
        middle = levels["output_cm_v"]
        points["ncascode"] = _point(kit, "n", corner, density("ncascode"), length("ncascode"),
                                    middle - fold, fold)
        points["pcascode"] = _point(kit, "p", corner, density("pcascode"), length("pcascode"),
                                    upper - middle, supply - upper)
        nodes = {"source_v": common, "fold_v": fold, "upper_v": upper}
    else:
        middle = levels["output_cm_v"]
        driver = _point(kit, "n", corner, density("driver"), length("driver"), middle)
        inner_node = driver["vgs"]
        load = _point(kit, "n", corner, density("load"), length("load"), inner_node)
        pair, tail, common = _input_pair(kit, corner, density, length, levels["input_cm_v"], inner_node)
        source = _point(kit, "p", corner, density("source"), length("source"), supply - middle)
        points.update(pair=pair, tail=tail, load=load, driver=driver, source=source)
        # The load halves are not listed: each has its drain on a gate at its own level, so its VDS
        # is a VGS and it cannot leave saturation, while PSP's VDsat floor would read it short.
        for name, point in (("tail", tail), ("pair", pair)):
            _headroom(headroom, name, point, design)
        outer = []
        for output in extremes:
            driver_at = _point(kit, "n", corner, density("driver"), length("driver"), output)
            source_at = _point(kit, "p", corner, density("source"), length("source"), supply - output)
            _headroom(headroom, "driver", driver_at, design, output)
            _headroom(headroom, "source", source_at, design, output)
            outer.append({"driver": driver_at, "source": source_at})
        nodes = {"source_v": common, "inner_v": inner_node}
    if headroom_only:
        return {"headroom": headroom, "nodes": nodes}

    def total(name, quantity, at=None):
        return (at or points)[name][quantity] * widths[name]

    def gain_at(at=None):
        gm = total("pair", "gm")
        if topology == "folded_cascode":
            down = total("ncascode", "gm", at) / total("ncascode", "gds", at) \
                / (total("sink", "gds") + total("pair", "gds"))
            up = total("pcascode", "gm", at) / total("pcascode", "gds", at) / total("source", "gds")
            return gm * down * up / (down + up)
        return first_gain * total("driver", "gm", at) / (total("driver", "gds", at) + total("source", "gds", at))

    gm = total("pair", "gm")
    first_gain = None
    if topology == "two_stage":
        first_gain = gm / (total("pair", "gds") + load_conductance_s(kit, design, points["load"], widths["load"],
                                                                      length("load"), flowing["load"]))
    gain = gain_at()
    if topology == "folded_cascode":
        output_f = sum(total(name, "cjd") + total(name, "cgd") for name in ("ncascode", "pcascode"))
        inner_f = 0.0
    else:
        output_f = sum(total(name, "cjd") for name in ("driver", "source"))
        inner_f = total("driver", "cgg") + total("load", "cjd") + total("pair", "cjd")
    least = headroom_short(headroom)
    least_edge = edge_short(headroom)
    return {
        "pair_law":     pair_law(kit, corner, length("pair"), points["pair"]["vgs"], points["pair"]["vds"]),
        "gm_s":         gm,
        "gm_id":        points["pair"]["gm_id"],
        "driver_gm_s":  total("driver", "gm") if topology == "two_stage" else None,
        "driver_gm_id": points["driver"]["gm_id"] if topology == "two_stage" else None,
        "gain":         gain,
        "first_gain":   first_gain,
        "gain_peaks":   [gain_at(at) for at in outer],
        "input_f":      total("pair", "cgg"),
        "output_f":     output_f,
        "inner_f":      inner_f,
        "nodes":        nodes,
        "headroom":     headroom,
        "least":        least,
        "least_edge":   least_edge,
        "vgs_v":        {name: point["vgs"] for name, point in points.items()},
        "vdsat_v":      {name: point["vdsat"] for name, point in points.items()},
        "edge_v":       {name: point["edge"] for name, point in points.items()},
    }


def second_stage(topology, design, network, found, miller, input_a, sized):
    """Output-stage current of a two-stage amplifier that keeps its pole the pole ratio above
    the loop's unity-gain frequency and slews the load as fast as the Miller capacitor."""
    if topology != "two_stage":
        return 0.0
    second = {}
    for name in sized:
        compensation = miller * network[name]["capacitor_scale"]
        load = network[name]["load_f"]
        inner = found[name]["inner_f"]
        gm = found[name]["gm_id"] * input_a
        pole = design["pole_ratio"] * network[name]["beta"] * gm / compensation
        wanted = pole * (load * compensation + inner * (load + compensation)) / compensation
        slewing = input_a * (load + compensation) / compensation
        second[name] = max(wanted / found[name]["driver_gm_id"], slewing)
    _, output_a = worst(second)
    return output_a


def nulling_resistance(found, names):
    """The cell's nulling resistor, 1/gm of the output device at the corner where that is largest."""
    return max(1 / found[name]["driver_gm_s"] for name in names)


def phase_network(topology, network, found, flowing, miller, nulling, step_v):
    """Arguments of the phase's settling network at one corner, as plain numbers."""
    amplifier = {"topology": topology, "gm_s": found["gm_s"], "slewing_a": slewing_current(topology, flowing),
                 "gain": found["gain"], "pair_a": flowing["pair"], "pair_law": found["pair_law"]}
    if topology == "two_stage":
        amplifier.update(first_gain=found["first_gain"], driver_gm_s=found["driver_gm_s"],
                         driver_a=flowing["driver"], miller_f=miller * network["capacitor_scale"],
                         nulling_ohm=nulling, inner_f=found["inner_f"])
    return {"copies_f": list(network["copies_f"]), "series_ohm": network["series_ohm"],
            "feedback_f": network["feedback_f"], "feedback_ohm": network["feedback_ohm"],
            "input_f": network["input_node_f"], "output_f": network["output_node_f"],
            "amplifier": amplifier, "step_v": step_v}


# ---------------------------------------------------------------------- one role, one topology
def closed_form(kit, topology, design, role, loads, levels, time_s, sized, corners, tolerance=1e-4):
    """Input and output-stage currents from the closed-form settling relations, scaled with the
    widths until they repeat within tolerance, with the state that the settling network starts from."""
    typical = kit["typical"]
    per_um = densities(kit, topology, design, typical)
    replica = replicas(kit, topology, design, levels, sized)
    flowing = currents(topology, design, 1e-6, 1e-6)
    widths = {name: flowing[name] / per_um[name] for name in flowing}
    found = {name: evaluate(kit, topology, design, name, widths, flowing, levels[name], replica=replica)
             for name in corners}
    miller = None
    previous = None
    growing = 0
    shortest = min(time_s[name] for name in sized) * 1e9
    too_short = (f"ota: {role['name']} {topology}: a slot of {shortest:.1f} ns is too short for any current, "
                 f"because the amplifier's own capacitance grows as fast as its gm")
    for _ in range(design["iterations"]):
        network = {name: loads(name, found[name]["input_f"], found[name]["output_f"]) for name in corners}
        if topology == "two_stage":
            typical_load = network[typical]["load_f"]
            miller = design["miller_ratio"] * typical_load / network[typical]["capacitor_scale"]

        needed = {}
        for name in sized:
            load = network[name]["load_f"] if miller is None else miller * network[name]["capacitor_scale"]
            need = settling.gm_needed(time_s[name], role["step_v"][name], design["error"], load,
                                      network[name]["beta"], found[name]["gm_id"], network[name]["start_v"])
            needed[name] = design["gm_margin"] * need / found[name]["gm_id"]
        binding, input_a = worst(needed)

        output_a = second_stage(topology, design, network, found, miller, input_a, sized)

        if not (math.isfinite(input_a) and math.isfinite(output_a)):
            raise InfeasibleError(too_short)
        growing = growing + 1 if previous is not None and input_a > GROWTH * previous else 0
        if growing >= GROWING_PASSES:
            raise InfeasibleError(too_short)

        flowing = currents(topology, design, input_a, output_a)
        widths = {name: flowing[name] / per_um[name] for name in flowing}
        found = {name: evaluate(kit, topology, design, name, widths, flowing, levels[name], replica=replica)
                 for name in corners}
        if previous is not None and abs(input_a - previous) <= tolerance * input_a:
            break
        previous = input_a
    else:
        raise InfeasibleError(f"ota: {role['name']} {topology}: the sizing did not settle in "
                              f"{design['iterations']} passes")
    return {"per_um": per_um, "flowing": flowing, "widths": widths, "found": found, "network": network,
            "miller": miller, "binding": binding, "input_a": input_a, "replica": replica}


def edge_holds(amplifier, corners):
    """Least VDS less the saturation edge less the headroom over the corners, with its entry."""
    entries = [dict(entry, corner=name) for name in corners for entry in amplifier["headroom"][name]]
    short = edge_short(entries)
    return short["edge_margin_v"], short


def headroom_short(entries):
    """Device with the least margin over a list of headroom entries."""
    if not entries:
        raise InputError("ota: no headroom entry to check")
    return min(entries, key=lambda entry: entry["margin_v"])


def edge_short(entries):
    """Device with the least VDS less its saturation edge."""
    if not entries:
        raise InputError("ota: no headroom entry to check")
    return min(entries, key=lambda entry: entry["edge_margin_v"])


def check_headroom(vds_v, limit_v, headroom_v):
    """True where a device keeps VDS >= limit_v (VDsat or its saturation edge) + the headroom."""
    for value in (vds_v, limit_v, headroom_v):
        if not math.isfinite(value):
            raise InputError(f"ota: headroom figure {value!r} is not finite")
    return vds_v - limit_v >= headroom_v


# ---------------------------------------------------------------------- cross-coupled load
SPLIT_LEAST  = 3
DIODE_PASSES = 4
_DIODES      = {}
_SPLITS      = {}


def threshold_sigma(kit, diode_um2, cross_um2):
    """Sigma of the threshold difference between the diode and cross halves of one side, in V.
    Halves of equal area W L give A_VT / sqrt(W L)."""
    where = f"kit {kit['name']}: device.n.avt_mv_um"
    if "avt_mv_um" not in kit["device"]["n"]:
        raise InputError(f"{where}: missing key")
    avt = kit["device"]["n"]["avt_mv_um"]
    if isinstance(avt, bool) or not isinstance(avt, (int, float)) or not math.isfinite(avt) or avt <= 0:
        raise InputError(f"{where}: {avt!r} is not a positive number")
    return avt * 1e-3 * math.sqrt((1 / diode_um2 + 1 / cross_um2) / 2)


def current_step(gm_id, sigma_v, sigmas):
    """Share of its current that each half gains or loses under the skew."""
    return sigmas * gm_id * sigma_v


def load_conductance(ratio, gm_id, gds_gm, sigma_v, sigmas):
    """Differential conductance of one side's load over the diode half's gm, with the cross half
    carrying the current step more and the diode half the step less."""
    step = current_step(gm_id, sigma_v, sigmas)
    return (1 - step) - ratio * (1 + step) + (1 + ratio) * gds_gm


def safe_ratio(gm_id, gds_gm, sigma_v, sigmas):
    """Cross-to-diode ratio at which load_conductance reaches zero."""
    step = current_step(gm_id, sigma_v, sigmas)
    return (1 - step + gds_gm) / (1 + step - gds_gm)


def worst_corner(figures, sigma_v, sigmas):
    """Corner of the smallest safe ratio, and that ratio. figures maps each corner to the load's
    gm_id and gds_gm there; of equal ratios the name that sorts first, so the order does not count."""
    if not figures:
        raise InputError("ota: no corner to take the load's mismatch at")
    ratios = {name: safe_ratio(found["gm_id"], found["gds_gm"], sigma_v, sigmas)
              for name, found in figures.items()}
    name = min(ratios, key=lambda key: (ratios[key], key))
    return name, ratios[name]


def diode_point(kit, corner, density, l_um):
    """Operating point of a diode-connected NMOS at a current per um."""
    # The density is taken to four digits, so that the sizing's passes, whose load densities
    # differ by less, share one lookup.
    density = float(f"{density:.4g}")
    key = (kit["name"], corner, round(l_um, 6), density)
    if key not in _DIODES:
        device = shared_device(kit, "n", corner)
        vds = 0.3 * kit["corner"][corner]["supply_v"]
        for _ in range(DIODE_PASSES):
            vds = device.at_current(density, l_um, vds)["vgs"]
        _DIODES[key] = device.at_current(density, l_um, vds)
    return _DIODES[key]


def load_split(kit, design, width_um, l_um, current_a):
    """Diode and cross-coupled fingers of one side's two-stage load, all of one finger width.

    Every count from three fingers to as many as the sized width holds at the least finger is
    tried, and the highest cross-to-diode ratio whose load conductance stays positive under the
    skew at every sized corner is taken; of equal ratios the fewer fingers. Where no ratio is
    safe, the one of the highest least conductance is given with safe False, so that the
    sizing's early passes at small widths go on; the drawn cell refuses it."""
    sigmas = design["cross_sigmas"]
    key = (kit["name"], repr(kit["device"]["n"].get("avt_mv_um")), repr(kit["fingers"]), width_um, l_um,
           current_a, sigmas)
    if key in _SPLITS:
        return dict(_SPLITS[key])
    fingers = kit["fingers"]
    least = max(fingers["min_um"], kit["device"]["n"]["w_min_um"])
    grid = fingers["width_grid_um"]
    most = max(SPLIT_LEAST, math.floor(width_um / least + 1e-9))
    corners = corner_names(kit, only="sized")
    best = None
    for count in range(SPLIT_LEAST, most + 1):
        finger = round(max(least, round(width_um / count / grid) * grid), 6)
        if finger > fingers["max_um"]:
            continue
        figures = {}
        for corner in corners:
            point = diode_point(kit, corner, current_a / (count * finger), l_um)
            figures[corner] = {"gm_id": point["gm_id"], "gds_gm": point["gds"] / point["gm"]}
        for cross in range(1, (count - 1) // 2 + 1):
            diode = count - cross
            ratio = cross / diode
            sigma = threshold_sigma(kit, diode * finger * l_um, cross * finger * l_um)
            least_conductance = min(load_conductance(ratio, found["gm_id"], found["gds_gm"], sigma, sigmas)
                                    for found in figures.values())
            candidate = {"safe": least_conductance >= 0, "ratio": ratio, "conductance": least_conductance}
            if best is not None and _split_rank(best) >= _split_rank(candidate):
                continue
            corner, limit = worst_corner(figures, sigma, sigmas)
            gm_id = figures[corner]["gm_id"]
            best = {"diode_fingers": diode, "cross_fingers": cross, "finger_um": finger, "l_um": l_um,
                    "ratio": ratio, "safe": candidate["safe"], "safe_ratio": limit, "corner": corner,
                    "sigmas": sigmas, "sigma_vt_v": sigma, "gm_id": gm_id, "sigma_current": gm_id * sigma,
                    "step": current_step(gm_id, sigma, sigmas), "conductance": least_conductance}
    _SPLITS[key] = best
    return dict(best)


def _split_rank(split):
    return (True, split["ratio"]) if split["safe"] else (False, split["conductance"])


def load_conductance_s(kit, design, point, width_um, l_um, current_a):
    """Differential conductance of one side's load in S at the sized width: the gm that the cross
    ratio leaves and the output conductance of both halves."""
    ratio = load_split(kit, design, width_um, l_um, current_a)["ratio"]
    return width_um * (point["gm"] * (1 - ratio) / (1 + ratio) + point["gds"])
