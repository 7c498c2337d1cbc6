# ======================================================================
#  bias.py  bias networks solved from the kit tables
# ======================================================================

import math

import numpy as np
from scipy import optimize

from .devices import FLOOR, shared_device
from .exceptions import InfeasibleError, InputError

# Voltages here are magnitudes from a device's own rail, as the kit tables take them: an NMOS
# node is counted up from vss and a PMOS node down from vdd.
SEARCH      = 100
RESOLUTION  = 1e-7
UNREACHED   = 10.0
CONVERGED   = 1e-6
BRACKET     = 0.02
PASSES      = 6
NODE_STEP   = 0.005
EDGE_EVERY  = 4
CHOICES     = 400
SERIES_MOST = 24

# The replica keeps this much over the VDsat headroom where it can, because the bench is held
# to the engine's nodes only within it.
GUARD_V     = 0.025

_MAPS    = {}
_CHOICES = {}
_CELLS   = {}
_CURVES  = {}


# ---------------------------------------------------------------------- one device
def _clipped_vsb(device, vsb):
    """A VSB past the table's last step is looked up at that step, as ota._point does."""
    grid = device.data["vsb"]
    return np.clip(np.asarray(vsb, dtype=float), float(grid[0]), float(grid[-1]))


def gate_voltages(device, l_um, density, vds, vsb=0.0):
    """VGS at which a device carries density (A/um) at each VDS and VSB.

    The drain current is read over the table's VGS steps in its logarithm and the target is
    interpolated on the rising part, as Device.at_current finds it for one point."""
    vds, vsb = np.broadcast_arrays(np.atleast_1d(np.asarray(vds, dtype=float)),
                                   np.atleast_1d(np.asarray(vsb, dtype=float)))
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vsb))) or not math.isfinite(density) or density <= 0:
        raise InputError(f"bias: gate voltage of {density!r} A/um at VDS {vds}, VSB {vsb}: not a positive, "
                         f"finite current or not finite voltages")
    low, high = device.vds_range()
    looked = np.clip(vds, low, high)
    grid = np.asarray(device.data["vgs"], dtype=float)[1:]
    current = device.lookup(l_um, grid[:, None], looked[None, :], _clipped_vsb(device, vsb)[None, :], ("id",))["id"]
    current = np.log(np.maximum(current, FLOOR))
    target = math.log(density)

    # leakage can make the first steps flat, so only the rising part above them is used
    steps = np.arange(grid.size)[:, None]
    flat = np.diff(current, axis=0) <= 0
    first = np.where(flat.any(axis=0), grid.size - 1 - np.argmax(flat[::-1], axis=0), 0)
    rising = np.where(steps >= first[None, :], current, -np.inf)
    columns = np.arange(vds.size)
    outside = (grid.size - first < 2) | (current[first, columns] > target) | (current[-1] < target)
    if np.any(outside):
        index = int(np.flatnonzero(outside)[0])
        raise InputError(f"bias: device {device.role} at {device.corner}: {density:.3g} A/um is outside the "
                         f"table at L = {l_um:g} um, VDS = {looked[index]:.3f} V, VSB = {vsb[index]:.3f} V")
    below = np.clip((rising <= target).sum(axis=0) - 1, first, grid.size - 2)
    low, high = current[below, columns], current[below + 1, columns]
    fraction = np.where(high > low, (target - low) / np.where(high > low, high - low, 1.0), 0.0)
    return grid[below] + np.clip(fraction, 0.0, 1.0) * (grid[below + 1] - grid[below])


def gate_voltage(device, l_um, density, vds, vsb=0.0):
    """gate_voltages at one point."""
    if not math.isfinite(density) or density <= 0:
        raise InputError(f"bias: gate voltage of {density!r} A/um: not a positive, finite current")
    return float(device.at_current(density, l_um, vds, float(_clipped_vsb(device, vsb)))["vgs"])


def diode_voltage(device, l_um, density, vsb=0.0):
    """VGS of a diode-connected device, whose VDS is its VGS."""
    vgs = 0.5 * float(device.kit["corner"][device.corner]["supply_v"])
    for _ in range(PASSES):
        vgs = gate_voltage(device, l_um, density, vgs, vsb)
    return vgs


def drain_voltage(device, l_um, density, vgs, vsb=0.0):
    """VDS at which a device at VGS and VSB carries density: the drop of a device in triode.

    Below the table's first VDS step the current is taken as linear in VDS, as it is in deep
    triode. A current that the device cannot carry within the table gives infinity."""
    grid = np.asarray(device.data["vds"], dtype=float)
    vgs_grid = device.data["vgs"]
    if not vgs_grid[0] <= vgs <= vgs_grid[-1]:
        return math.inf
    current = device.row(l_um, "id", vgs, float(_clipped_vsb(device, vsb)))
    if density > current[-1]:
        return math.inf
    if density <= current[0]:
        return float(grid[0] * density / current[0])
    rising = np.maximum.accumulate(current)
    return float(np.interp(density, rising, grid))


def string_drop(device, l_um, density, gate_v, series):
    """Drop across series devices of one width whose gates are all at gate_v, counted up from
    their rail: each device's source is the drain of the one below it."""
    source = 0.0
    for _ in range(series):
        step = drain_voltage(device, l_um, density, gate_v - source, source)
        if not math.isfinite(step):
            return math.inf
        source += step
    return source


def mirror_factor(device, l_um, vgs, reference_vds, vds):
    """Current of a mirror device at vds over its reference's at reference_vds, per um."""
    low, high = device.vds_range()
    drains = np.clip(np.array([vds, reference_vds], dtype=float), low, high)
    current = device.lookup(l_um, vgs, drains, 0.0, ("id",))["id"]
    return float(current[0] / current[1])


def _root(function, low, high):
    """Root of a function that rises from below zero at low to above it at high, to RESOLUTION.
    A value of minus infinity, where a network cannot stand, counts as far below zero."""
    def finite(value):
        found = function(value)
        return found if math.isfinite(found) else -UNREACHED

    return optimize.brentq(finite, low, high, xtol=RESOLUTION, maxiter=SEARCH)


# ---------------------------------------------------------------------- replica and cascode
def replica(device, cascode_l, cascode_density, string_l, string_density, series, guess=None):
    """Gate of a diode-connected cascode replica that stands on a string of series devices whose
    gates are on that same gate, and the replica's source, both from the rail. A guess of the gate
    narrows the search where it brackets the answer.

    A higher gate lowers the string's drop and raises the replica's own VGS, so gate - drop - VGS
    rises with the gate, and its root is bracketed between the rails."""
    supply = float(device.kit["corner"][device.corner]["supply_v"])

    def balance(gate_v):
        source = string_drop(device, string_l, string_density, gate_v, series)
        if not math.isfinite(source) or source >= gate_v:
            return -math.inf, source
        try:
            return gate_v - source - gate_voltage(device, cascode_l, cascode_density, gate_v - source, source), source
        except InputError:
            return -math.inf, source

    low, high = 0.0, supply
    if guess is not None and balance(guess - BRACKET)[0] < 0 < balance(guess + BRACKET)[0]:
        low, high = guess - BRACKET, guess + BRACKET
    elif balance(supply)[0] < 0:
        raise InfeasibleError(f"bias: device {device.role} at {device.corner}: the cascode replica on "
                              f"{series} devices of L {string_l:g} um cannot stand within the supply")
    gate = _root(lambda gate_v: balance(gate_v)[0], low, high)
    return {"gate_v": gate, "source_v": balance(gate)[1]}


def cascode_source(device, l_um, density, gate_v, drain_v):
    """Source of a cascode whose gate and drain are given, from the rail: the node V where
    V + VGS(density, drain_v - V, VSB = V) reaches the gate."""
    def balance(node):
        # A source so high that the cascode cannot carry its current within the table is too high.
        try:
            return node + gate_voltage(device, l_um, density, max(drain_v - node, 0.0), node) - gate_v
        except InputError:
            return UNREACHED

    return _root(balance, 0.0, gate_v)


# ---------------------------------------------------------------------- replica choice
def replica_map(kit, corner, role, cascode, string_l, room_v):
    """Width per ampere of one string device of length string_l that puts the cascode's source
    at each node of a grid, with the cascode's drain room_v from the rail; cascode holds the
    cascode's length and current density. Nodes and widths come back in rising node order,
    the widths falling."""
    key = (kit["name"], corner, role, cascode["l_um"], float(f"{cascode['density']:.6g}"), string_l,
           round(room_v, 6))
    if key in _MAPS:
        return _MAPS[key]
    device = shared_device(kit, role, corner)
    low = float(device.data["vds"][0])
    nodes = np.arange(low, room_v - low, NODE_STEP)
    if nodes.size < 2:
        raise InputError(f"bias: {room_v:.3f} V leaves no room for a cascode and its source at {corner}")
    gate = nodes + gate_voltages(device, cascode["l_um"], cascode["density"], room_v - nodes, nodes)
    source = nodes.copy()
    for _ in range(PASSES):
        source = gate - gate_voltages(device, cascode["l_um"], cascode["density"], gate - source, source)
    valid = (source > low) & (gate < float(device.data["vgs"][-1]))
    current = device.lookup(string_l, np.where(valid, gate, low), np.where(valid, source, low), 0.0, ("id",))["id"]
    widths = np.where(valid, 1.0 / np.maximum(current, FLOOR), np.nan)
    keep = np.isfinite(widths)
    nodes, widths = nodes[keep], np.minimum.accumulate(widths[keep])
    _MAPS[key] = (nodes, widths)
    return _MAPS[key]


def node_at(mapped, width_per_a):
    """Node that a string width per ampere gives, from a replica map."""
    nodes, widths = mapped
    return float(np.interp(width_per_a, widths[::-1], nodes[::-1]))


def _margins(kit, corner, role, source, cascode, nodes, rooms, headroom_v):
    """VDsat and edge margins over the headroom of a current source at each node and of its
    cascode at each room (the peaks), as arrays over the nodes."""
    key = (kit["name"], corner, role, repr(source), repr(cascode), nodes.tobytes(), rooms, headroom_v)
    if key not in _CURVES:
        _CURVES[key] = _margin_curves(kit, corner, role, source, cascode, nodes, rooms, headroom_v)
    return _CURVES[key]


def _margin_curves(kit, corner, role, source, cascode, nodes, rooms, headroom_v):
    device = shared_device(kit, role, corner)
    margins, edges = [], []
    gate = gate_voltages(device, source["l_um"], source["density"], nodes, 0.0)
    vdsat = device.lookup(source["l_um"], gate, nodes, 0.0, ("vdsat",))["vdsat"]
    sampled = list(range(0, nodes.size, EDGE_EVERY)) + [nodes.size - 1]
    edge = np.interp(nodes, nodes[sampled],
                     [device.saturation_edge(source["l_um"], float(gate[i]), 0.0) for i in sampled])
    margins.append(nodes - vdsat - headroom_v)
    edges.append(nodes - edge - headroom_v)
    for room in rooms:
        drains = np.maximum(room - nodes, float(device.data["vds"][0]))
        gate = gate_voltages(device, cascode["l_um"], cascode["density"], drains, nodes)
        vdsat = device.lookup(cascode["l_um"], gate, drains, _clipped_vsb(device, nodes), ("vdsat",))["vdsat"]
        edge = np.interp(nodes, nodes[sampled],
                         [device.saturation_edge(cascode["l_um"], float(gate[i]), float(_clipped_vsb(device, nodes[i])))
                          for i in sampled])
        margins.append(room - nodes - vdsat - headroom_v)
        edges.append(room - nodes - edge - headroom_v)
    return np.min(margins, axis=0), np.min(edges, axis=0)


def choose_replica(kit, role, source, cascode, string_l, rooms, corners, headroom_v):
    """String width per ampere for the cascode replica of one kind, chosen on the nodes that it
    gives at every corner: the greatest least VDsat margin up to GUARD_V, then the greatest least
    margin over both VDsat and the saturation edge. rooms maps each corner to the room at the
    output common mode and at both signal peaks."""
    key = (kit["name"], role, repr(source), repr(cascode), string_l, repr(sorted(rooms.items())),
           tuple(corners), headroom_v)
    if key in _CHOICES:
        return _CHOICES[key]
    maps, curves = {}, {}
    for corner in corners:
        middle, low, high = rooms[corner]
        maps[corner] = replica_map(kit, corner, role, cascode, string_l, middle)
        curves[corner] = _margins(kit, corner, role, source, cascode, maps[corner][0], (low, high), headroom_v)
    least = min(float(np.min(found[1])) for found in maps.values())
    most = max(float(np.max(found[1])) for found in maps.values())
    candidates = np.geomspace(least, most, CHOICES)
    vdsat = np.full(CHOICES, math.inf)
    held = np.full(CHOICES, math.inf)
    for corner in corners:
        nodes, widths = maps[corner]
        placed = np.interp(candidates, widths[::-1], nodes[::-1])
        margin = np.interp(placed, nodes, curves[corner][0])
        edge = np.interp(placed, nodes, curves[corner][1])
        vdsat = np.minimum(vdsat, margin)
        held = np.minimum(held, np.minimum(margin, edge))

    # the greatest (VDsat margin up to the guard, then held margin), the first of equals
    guarded = np.minimum(vdsat - GUARD_V, 0.0)
    top = guarded == guarded.max()
    chosen = float(candidates[np.flatnonzero(top)[np.argmax(held[top])]])
    _CHOICES[key] = {"l_um": string_l, "width_per_a": chosen}
    return _CHOICES[key]


# ---------------------------------------------------------------------- drawn strings
def string(kit, role, replica, current_a, least_um):
    """Series devices of the replica's string length that carry current_a as the chosen width per
    ampere does: one device where that width reaches least_um, else as many of at least that
    width as a triode channel of the same squares needs."""
    grid = kit["fingers"]["width_grid_um"]
    width = replica["width_per_a"] * current_a
    series = 1 if width >= least_um else math.ceil(least_um / width)
    if series > SERIES_MOST:
        raise InfeasibleError(f"bias: the {role} cascode replica needs {series} devices of L "
                              f"{replica['l_um']:g} um in series for {current_a * 1e6:.2f} uA, more than "
                              f"{SERIES_MOST}")
    finger = max(least_um, round(width * series / grid) * grid)
    return {"role": role, "w_um": round(finger, 6), "l_um": replica["l_um"], "fingers": 1, "series": series}


# ---------------------------------------------------------------------- drawn cells
def _current(device, l_um, vgs, vds, vsb=0.0):
    """Drain current per um, each voltage held inside the table."""
    vgs_grid, vds_grid, vsb_grid = (device.data[name] for name in ("vgs", "vds", "vsb"))
    vgs = min(max(vgs, float(vgs_grid[0])), float(vgs_grid[-1]))
    vds = min(max(vds, float(vds_grid[0])), float(vds_grid[-1]))
    vsb = min(max(vsb, float(vsb_grid[0])), float(vsb_grid[-1]))
    return device.value("id", l_um, vgs, vds, vsb)


def _setting(kit, corner, parts, bias_a):
    """Supply, both table devices, each part's width and length, and the input diode's voltage."""
    n, p = shared_device(kit, "n", corner), shared_device(kit, "p", corner)

    def width(name):
        return parts[name]["w_um"]

    def length(name):
        return parts[name]["l_um"]

    ibias = diode_voltage(n, length("bias_n"), bias_a / width("bias_n"))
    return float(kit["corner"][corner]["supply_v"]), n, p, width, length, ibias


def _folded_cascode(kit, corner, parts, bias_a, input_v, outputs):
    supply, n, p, width, length, ibias = _setting(kit, corner, parts, bias_a)
    nodes = {"vbp": supply / 2, "referencep": supply * 0.8, "vcp": supply * 0.3, "vcn": supply * 0.6,
             "cmref": supply * 0.35, "tail": supply * 0.6}
    for side in ("p", "n"):
        nodes[f"up{side}"] = supply * 0.75
        nodes[f"fold{side}"] = supply * 0.2
    out = {"p": outputs[0], "n": outputs[1]}
    gates = {}
    for _ in range(PASSES):
        before = dict(nodes)
        mirrored = bias_a * mirror_factor(n, length("bias_n"), ibias, ibias, nodes["vbp"])
        source_gate = gate_voltage(p, length("bias_p"), mirrored / width("bias_p"), supply - nodes["referencep"])
        reference_vds = supply - nodes["referencep"]

        def sourced(name, drain_v):
            return (mirrored * width(name) / width("bias_p")
                    * mirror_factor(p, length("bias_p"), source_gate, reference_vds, supply - drain_v))

        nodes["vbp"] = supply - source_gate
        sunk = bias_a * mirror_factor(n, length("bias_n"), ibias, ibias, nodes["vcp"])
        found = replica(p, length("cascode_p"), sunk / width("cascode_p"), parts["triode_p"]["l_um"],
                        sunk / parts["triode_p"]["w_um"], parts["triode_p"]["series"], gates.get("p"))
        gates["p"] = found["gate_v"]
        nodes["vcp"], nodes["replicap"] = supply - found["gate_v"], supply - found["source_v"]
        nodes["referencep"] = supply - cascode_source(p, length("cascode_p"), mirrored / width("cascode_p"),
                                                      supply - nodes["vcp"], supply - nodes["vbp"])
        fed = sourced("bias_p", nodes["vcn"])
        found = replica(n, length("cascode_n"), fed / width("cascode_n"), parts["triode_n"]["l_um"],
                        fed / parts["triode_n"]["w_um"], parts["triode_n"]["series"], gates.get("n"))
        gates["n"] = found["gate_v"]
        nodes["vcn"], nodes["replican"] = found["gate_v"], found["source_v"]
        branches = {}
        for side in ("p", "n"):
            branch = sourced("source", nodes[f"up{side}"])
            branches[side] = branch
            nodes[f"up{side}"] = supply - cascode_source(p, length("pcascode"), branch / width("pcascode"),
                                                         supply - nodes["vcp"], supply - out[side])
            nodes[f"fold{side}"] = cascode_source(n, length("ncascode"), branch / width("ncascode"),
                                                  nodes["vcn"], out[side])
        fold = (nodes["foldp"] + nodes["foldn"]) / 2
        tail_a = sourced("tail", nodes["tail"])
        nodes["tail"] = input_v + gate_voltage(p, length("pair"), tail_a / 2 / width("pair"),
                                               nodes["tail"] - fold)
        sink_a = tail_a / 2 + (branches["p"] + branches["n"]) / 2
        nodes["cmfb"] = gate_voltage(n, length("sink"), sink_a / width("sink"), fold)
        reference_a = sourced("bias_p", nodes["cmref"])
        nodes["referencen"] = cascode_source(n, length("cascode_n"), reference_a / width("cascode_n"),
                                             nodes["vcn"], nodes["cmref"])
        nodes["cmref"] = gate_voltage(n, length("sink_reference"), reference_a / width("sink_reference"),
                                      nodes["referencen"])
        if max(abs(nodes[net] - before.get(net, math.inf)) for net in nodes) < CONVERGED:
            break
    nodes["ibias"] = ibias
    return nodes


def _two_stage(kit, corner, parts, bias_a, input_v, outputs):
    supply, n, p, width, length, ibias = _setting(kit, corner, parts, bias_a)
    nodes = {"vbp": supply / 2, "tail": supply * 0.6}
    for _ in range(PASSES):
        mirrored = bias_a * mirror_factor(n, length("bias_n"), ibias, ibias, nodes["vbp"])
        source_gate = diode_voltage(p, length("bias_p"), mirrored / width("bias_p"))
        nodes["vbp"] = supply - source_gate
        tail_a = (mirrored * width("tail") / width("bias_p")
                  * mirror_factor(p, length("bias_p"), source_gate, source_gate, supply - nodes["tail"]))
        first = diode_voltage(n, length("load_diode"), tail_a / 2 / (width("load_diode") + width("load_cross")))
        nodes["tail"] = input_v + gate_voltage(p, length("pair"), tail_a / 2 / width("pair"), nodes["tail"] - first)
    middle = (outputs[0] + outputs[1]) / 2
    driven = width("driver") * _current(n, length("driver"), first, middle)
    nodes["cmfb"] = supply - gate_voltage(p, length("source"), driven / width("source"), supply - middle)

    def balance(cmref):
        sunk = 2 * width("replica_driver") * _current(n, length("replica_driver"), first, cmref)
        fed = width("replica_source") * _current(p, length("replica_source"), supply - cmref, supply - cmref)
        return sunk - fed

    nodes["cmref"] = _root(balance, 0.0, supply)
    nodes.update(ibias=ibias, firstp=first, firstn=first, zerop=first, zeron=first)
    return nodes


SOLVERS = {"folded_cascode": _folded_cascode, "two_stage": _two_stage}


def solve_cell(kit, cell, corner, input_v, output_v, swing_v=None):
    """Every net of a drawn amplifier cell at a corner, at the output common mode ("middle") and,
    given swing_v, at both signal peaks ("+" with outp high, "-" with outp low), from the kit
    tables."""
    key = (kit["name"], corner, cell["topology"], repr(sorted(cell["devices"].items())), cell["bias_a"], input_v,
           output_v, swing_v)
    if key not in _CELLS:
        _CELLS[key] = _solve_cell(kit, cell, corner, input_v, output_v, swing_v)
    return {name: dict(nodes) for name, nodes in _CELLS[key].items()}


def _solve_cell(kit, cell, corner, input_v, output_v, swing_v):
    supply = float(kit["corner"][corner]["supply_v"])
    found = {}
    outputs_at = [("middle", (output_v, output_v))]
    if swing_v is not None:
        outputs_at += [("+", (output_v + swing_v, output_v - swing_v)), ("-", (output_v - swing_v, output_v + swing_v))]
    for name, outputs in outputs_at:
        nodes = SOLVERS[cell["topology"]](kit, corner, cell["devices"], cell["bias_a"], input_v, outputs)
        nodes.update(outp=outputs[0], outn=outputs[1], inp=input_v, inn=input_v, vdd=supply, vss=0.0)
        found[name] = nodes
    return found


def device_figures(kit, corner, device, nodes):
    """VGS, VDS and VSB of a device from its nets, and its VDsat and saturation edge, in volts as
    magnitudes."""
    table = shared_device(kit, device["role"], corner)
    voltage = {terminal: nodes[net] for terminal, net in device["nets"].items()}
    sense = 1.0 if device["role"] == "n" else -1.0
    vgs = sense * (voltage["g"] - voltage["s"])
    vds = sense * (voltage["d"] - voltage["s"])
    vsb = sense * (voltage["s"] - voltage["b"])
    low, high = table.vds_range()
    looked = min(max(vds, low), high)
    vdsat = table.value("vdsat", device["l_um"], vgs, looked, float(_clipped_vsb(table, vsb)))
    edge = table.saturation_edge(device["l_um"], vgs, float(_clipped_vsb(table, vsb)))
    return {"vgs_v": vgs, "vds_v": vds, "vsb_v": vsb, "vdsat_v": vdsat, "edge_v": edge}
