# ======================================================================
#  tracking.py  copy sampling networks under a continuous input
# ======================================================================

from itertools import product
from math import prod

import numpy as np

from .capacitors import BOLTZMANN, KELVIN, plate_capacitance, unit_capacitance_ff, worst
from .devices import shared_device
from .exceptions import InputError
from .phases import PATHS
from .switches import cached_node_capacitance

# Roles on a copy's two plates: the input switch and the dump switch on the input plate, the
# clamp and the charge switch (both of one role) on the summing plate.
INPUT = "sample"
DUMP  = "top"
CLAMP = "bottom"

# Clamp choices within GAIN_DB of the best attenuation count as equal, and the search tries at
# most CHOICES of them.
GAIN_DB = 0.01
CHOICES = 10000

# Subthreshold slope factor of the switch devices, for their mismatch near threshold.
SLOPE   = 1.3
CHARGE  = 1.602176634e-19


# ---------------------------------------------------------------------- copies
def copy_units(counts):
    """Units of a copy of each tap, in tap order."""
    return [abs(int(count)) for count in counts]


def copies_of(tap):
    """Copies of tap k: tap j of a path holds its sample for j output periods."""
    return tap // PATHS + 1


def check_roles(switches):
    for role in (INPUT, DUMP, CLAMP):
        if role not in switches:
            raise InputError(f"switch.role: no {role} role, which the copies' sampling network needs")
    for name, switch in switches.items():
        if (switch["load"] == "unit") != (name == INPUT):
            raise InputError(f"switch.role {name}: load: the {INPUT} switch, and no other, is drawn a unit at a "
                             f"time, with the load \"unit\"")


# ---------------------------------------------------------------------- network elements
def node_figures(kit, switches, corner):
    """Capacitance that one drawn switch of each role adds to a copy's plate at a corner, in F."""
    supply = kit["corner"][corner]["supply_v"]
    input_v = kit["level"]["input"]["common_mode"] * supply
    summing_v = kit["level"]["summing"]["common_mode"] * supply
    return {"input": cached_node_capacitance(kit, switches[INPUT], corner, input_v),
            "dump": cached_node_capacitance(kit, switches[DUMP], corner, input_v),
            "clamp": cached_node_capacitance(kit, switches[CLAMP], corner, summing_v)}


def elements(kit, switches, side_um, counts, clamps, corner, wiring=True):
    """Each tap's sampling network at a corner: input and clamp resistance in Ohm, copy,
    input-plate and summing-plate capacitance in F.

    The input plate holds the copy's bottom plate to substrate, the junctions of its input
    switches and of its dump switch, and a routed node's wiring; the summing plate holds the
    clamps and the charge switch. wiring False leaves the routing out, as a schematic has it.
    """
    unit_f = unit_capacitance_ff(kit["capacitor"], side_um, kit["corner"][corner]["capacitor"]) * 1e-15
    node = node_figures(kit, switches, corner)
    routed = kit["parasitics"]["wiring_ff"] * 1e-15 if wiring else 0.0
    found = []
    for units, clamp in zip(copy_units(counts), clamps):
        found.append({
            "input_ohm":   switches[INPUT]["ron_ohm"][corner] / units,
            "clamp_ohm":   switches[CLAMP]["ron_ohm"][corner] / clamp,
            "copy_f":      units * unit_f,
            "input_plate_f": (plate_capacitance(kit, side_um, units) + units * node["input"] + node["dump"]
                              + routed),
            "summing_plate_f": (clamp + 1) * node["clamp"] + routed,
        })
    return found


def time_constant(element):
    """First-order lag of the charge on the copy behind the input, in s."""
    return (element["input_ohm"] * (element["copy_f"] + element["input_plate_f"])
            + element["clamp_ohm"] * element["copy_f"])


def transfer(element, frequencies_hz):
    """Charge on the copy over the charge that the input would put there at once, for an input
    sine, from the two nodes of the network with the summing reference as ground."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    into = 1 / element["input_ohm"]
    away = 1 / element["clamp_ohm"]
    input_plate = into + s * (element["input_plate_f"] + element["copy_f"])
    summing_plate = away + s * (element["summing_plate_f"] + element["copy_f"])
    across = -s * element["copy_f"]
    determinant = input_plate * summing_plate - across ** 2
    return (away + s * element["summing_plate_f"]) * into / determinant


# ---------------------------------------------------------------------- response
def response(taps, transfers, frequencies_hz, rate_hz):
    """H(f) = sum_k h_k exp(-j 2 pi f k / rate) G_k(f) for one set of taps or one a row, with
    one set of transfers (taps by frequencies) or one a row."""
    taps = np.asarray(taps, dtype=float)
    frequencies = np.asarray(frequencies_hz, dtype=float)
    k = np.arange(taps.shape[-1])
    delays = np.exp(-2j * np.pi * np.outer(k, frequencies) / rate_hz)
    return np.einsum("...k,...kf->...f", taps, delays * np.asarray(transfers))


def lagged(transfers, frequencies_hz, lags_s):
    """Transfers of copies whose lag is moved by lags_s (a row of taps, or runs by taps), to first
    order: dG/dtau = -s G^2 for a lag that is one pole."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    transfers = np.asarray(transfers)
    return transfers - s * transfers ** 2 * np.asarray(lags_s, dtype=float)[..., None]


def attenuation(taps, transfers, frequencies_hz, rate_hz):
    """Least of -20 log10(|H(f)| / |H(0)|) over the frequencies, and the frequency that sets it."""
    taps = np.asarray(taps, dtype=float)
    dc = np.abs(taps.sum(axis=-1))
    gains = np.abs(response(taps, transfers, frequencies_hz, rate_hz))
    with np.errstate(divide="ignore"):
        figures = -20 * np.log10(gains / np.expand_dims(dc, -1))
    least = np.argmin(figures, axis=-1)
    return np.take_along_axis(figures, np.expand_dims(least, -1), -1)[..., 0], np.asarray(frequencies_hz)[least]


# ---------------------------------------------------------------------- switch mismatch
def conductance_sigma(kit, switch, corner, level_v):
    """Relative sigma of one drawn switch's on-conductance from its devices' threshold mismatch,
    sigma_VT = A_VT / sqrt(W L), each device in triode moving by sigma_VT over its overdrive. The
    overdrive is taken as n U_T more than its strong-inversion value, so that a device near or
    under threshold (a transmission gate's PMOS at mid-supply) moves by sigma_VT / (n U_T)."""
    supply = kit["corner"][corner]["supply_v"]
    thermal = BOLTZMANN * (kit["corner"][corner]["temp_c"] + KELVIN) / CHARGE
    total, variance = 0.0, 0.0
    for role, size in switch["sizes"].items():
        device = shared_device(kit, role, corner)
        figures = device.switch(size["l_um"], [level_v])
        overdrive = max(0.0, (supply - level_v if role == "n" else level_v) - figures["vth_on"][0])
        overdrive += SLOPE * thermal
        conductance = figures["g_on"][0] * size["w_um"]
        sigma_v = kit["device"][role]["avt_mv_um"] * 1e-3 / np.sqrt(size["w_um"] * size["l_um"])
        total += conductance
        variance += (conductance * sigma_v / overdrive) ** 2
    return float(np.sqrt(variance) / total)


def lag_sigmas(kit, switches, side_um, counts, clamps, corner):
    """Sigma of one copy's lag from its input switches' and clamps' mismatch, for each tap, in s.
    A copy of n unit input switches and m clamps averages n and m independent devices."""
    supply = kit["corner"][corner]["supply_v"]
    input_sigma = conductance_sigma(kit, switches[INPUT], corner, kit["level"]["input"]["common_mode"] * supply)
    clamp_sigma = conductance_sigma(kit, switches[CLAMP], corner, kit["level"]["summing"]["common_mode"] * supply)
    found = []
    for part, units, clamp in zip(elements(kit, switches, side_um, counts, clamps, corner), copy_units(counts), clamps):
        through = part["input_ohm"] * (part["copy_f"] + part["input_plate_f"]) * input_sigma / np.sqrt(units)
        across = part["clamp_ohm"] * part["copy_f"] * clamp_sigma / np.sqrt(clamp)
        found.append(float(np.hypot(through, across)))
    return found


# ---------------------------------------------------------------------- clamps
def dump_clamps(clamps):
    """Clamps on the copies of one dump, in the path that has most."""
    return max(sum(clamps[path::PATHS]) for path in range(PATHS))


def clamp_openings(events, clamps):
    """Openings that reach a summing capacitor in one dump: events counts one clamp a copy, and
    each further clamp of a tap opens once more in its path's dump."""
    return events + dump_clamps(clamps) - len(clamps) // PATHS


def choose_clamps(counts, attenuation_of, injection_of, allowed_v):
    """Clamps of each tap for the most attenuation of a continuous input over the sized corners,
    with the injection at every sized corner within its budget and at most one clamp a unit.
    Taps of equal units take equal clamps, so that the symmetric taps keep equal lags. Every
    choice is tried, and of those within GAIN_DB of the best the one with fewest clamps is kept.
    attenuation_of(clamps) gives the least attenuation in dB, injection_of(clamps) {corner: volts}."""
    units = copy_units(counts)
    sizes = sorted(set(units))
    if prod(sizes) > CHOICES:
        raise InputError(f"switch: {prod(sizes)} clamp choices for copies of {sizes} units, over the {CHOICES} "
                         f"that the search tries")
    tried = []
    for chosen in product(*(range(1, size + 1) for size in sizes)):
        clamps = [chosen[sizes.index(size)] for size in units]
        if max(injection_of(clamps).values()) > allowed_v * (1 + 1e-9):
            continue
        tried.append((attenuation_of(clamps), sum(clamps), clamps))
    if not tried:
        raise InputError("switch: the clamps' injection is over its budget with one clamp a copy")
    best = max(entry[0] for entry in tried)
    return min((entry for entry in tried if entry[0] >= best - GAIN_DB), key=lambda entry: entry[1])[2]


# ---------------------------------------------------------------------- placement
def place(kit, switches, side_um, counts, corners, sized, rate_hz, stopband_hz):
    """Clamps of every tap within the clamp role's injection budget, the clamp role's openings
    and injection with them, and each copy's time constant at every corner."""
    check_roles(switches)
    clamp = switches[CLAMP]
    per_opening = {name: clamp["injection_mv"][name] * 1e-3 / clamp["events"] for name in corners}
    allowed = clamp["injection_budget_mv"] * 1e-3
    taps = np.asarray(counts, dtype=float) / abs(float(np.sum(counts)))

    def least(clamps):
        return min(float(attenuation(taps, [transfer(part, stopband_hz) for part in
                                            elements(kit, switches, side_um, counts, clamps, name)],
                                     stopband_hz, rate_hz)[0]) for name in sized)

    def injection(clamps):
        openings = clamp_openings(clamp["events"], clamps)
        return {name: openings * per_opening[name] for name in sized}

    def taus(clamps, wiring=True):
        return {name: [time_constant(part) for part in elements(kit, switches, side_um, counts, clamps, name, wiring)]
                for name in corners}

    clamps = choose_clamps(counts, least, injection, allowed)
    openings = clamp_openings(clamp["events"], clamps)
    clamp["clamps"] = clamps
    clamp["events_per_copy"] = clamp["events"]
    clamp["events"] = openings
    clamp["injection_mv"] = {name: openings * per_opening[name] * 1e3 for name in corners}
    clamp["injection_corner"], worst_v = worst({name: clamp["injection_mv"][name] for name in sized})
    if worst_v == 0:
        clamp["injection_corner"] = None
    clamp["misses"] = [miss for miss in clamp["misses"] if miss["figure"] != "injection"]
    for name in corners:
        if clamp["injection_mv"][name] > clamp["injection_budget_mv"] * (1 + 1e-9):
            clamp["misses"].append({"corner": name, "figure": "injection", "value_mv": clamp["injection_mv"][name],
                                    "budget_mv": clamp["injection_budget_mv"]})

    found = taus(clamps)
    spread = {name: max(values) - min(values) for name, values in found.items()}
    spread_corner, widest = worst({name: spread[name] for name in sized})
    units = copy_units(counts)
    return {
        "taps":             [{"tap": k, "units": units[k], "copies": copies_of(k), "clamps": clamps[k]}
                             for k in range(len(units))],
        "clamps":           clamps,
        "tau_ns":           {name: [value * 1e9 for value in values] for name, values in found.items()},
        "schematic_tau_ns": {name: [value * 1e9 for value in values] for name, values in taus(clamps, False).items()},
        "spread_ns":        {name: value * 1e9 for name, value in spread.items()},
        "spread_corner":    spread_corner,
        "widest_spread_ns": widest * 1e9,
        "openings":         openings,
        "least_attenuation_db": least(clamps),
    }


def instances(counts, clamps):
    """Unit input switches and clamp fingers with charge switches on one side, as drawn."""
    units = copy_units(counts)
    copies = [copies_of(k) for k in range(len(units))]
    return {INPUT: sum(n * c for n, c in zip(units, copies)),
            CLAMP: sum(copies) + sum(m * c for m, c in zip(clamps, copies))}


# ---------------------------------------------------------------------- cells
def scaled_cell(cell, count):
    """A switch cell drawn count times over, as fingers of one device a kind."""
    return {**cell, "devices": [dict(device, w_um=round(device["w_um"] * count, 6),
                                     fingers=device["fingers"] * count) for device in cell["devices"]]}


def cell_name(cell, count):
    return cell if count == 1 else f"{cell}_{count}"


def copy_cells(switches, cells, tracked):
    """Input switch and clamp cell of each tap, with the scaled cells that they need."""
    wanted = set()
    for tap in tracked["taps"]:
        for role, count, key in ((INPUT, tap["units"], "input_cell"), (CLAMP, tap["clamps"], "clamp_cell")):
            tap[key] = cell_name(switches[role]["cell"], count)
            if tap[key] not in cells:
                wanted.add((switches[role]["cell"], count))
    return {cell_name(base, count): scaled_cell(cells[base], count) for base, count in sorted(wanted)}
