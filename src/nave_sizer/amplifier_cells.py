# ======================================================================
#  amplifier_cells.py  amplifier cell records from the sized amplifiers
# ======================================================================

import math

from .capacitors import side_for, unit_capacitance_ff
from .devices import shared_device
from .exceptions import InfeasibleError, InputError
from .ota import load_split

TEMPLATES = {"folded_cascode": "nave_ota", "two_stage": "nave_ota2"}
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss")
SERIES_MOST  = 12
DIODE_PASSES = 4


def cmfb_capacitance(design, feedback_f):
    """Each sense or hold capacitor of the common-mode feedback. The least value keeps the
    switches' charge injection under a few millivolts of output common mode."""
    return max(design["cmfb_ratio"] * feedback_f, design["cmfb_least_ff"] * 1e-15)


def cell_name(topology, role):
    return f"{TEMPLATES[topology]}_{role}"


# ---------------------------------------------------------------------- drawn sizes
def drawn(kit, role, w_um, l_um):
    """Fingers of at most the kit's finger width, each on the width grid."""
    fingers = kit["fingers"]
    grid = fingers["width_grid_um"]
    count = max(1, math.ceil(w_um / fingers["max_um"] - 1e-9))
    finger = max(kit["device"][role]["w_min_um"], round(w_um / count / grid) * grid)
    return {"role": role, "w_um": round(finger * count, 6), "l_um": l_um, "fingers": count}


def reference(kit, device, current_a, reference_a):
    """One finger at the density of a sized device, carrying current_a, at least the layout's
    least finger wide."""
    width = max(device["w_um"] * current_a / reference_a, kit["fingers"]["min_um"])
    return drawn(kit, device["role"], width, device["l_um"])


def drain_factor(kit, corner, finger, reference_a, reference_vds, vds):
    """Current of a mirror finger at vds over the reference finger's at reference_vds, from the
    kit table; reference_vds None is a diode."""
    device = shared_device(kit, finger["role"], corner)
    density = reference_a / finger["w_um"]
    held = reference_vds if reference_vds is not None else 0.3 * kit["corner"][corner]["supply_v"]
    for _ in range(DIODE_PASSES if reference_vds is None else 1):
        vgs = device.at_current(density, finger["l_um"], held)["vgs"]
        held = vgs if reference_vds is None else held
    return device.value("id", finger["l_um"], vgs, vds) / device.value("id", finger["l_um"], vgs, held)


def mirrored(device, finger, current_a, reference_a, factor=1.0):
    """A mirror device of whole fingers of the reference's finger width, in the ratio of its
    current to one reference finger's share of reference_a; factor is the mirror finger's
    current over the reference finger's."""
    count = max(1, round(current_a * finger["fingers"] / (reference_a * factor)))
    return {"role": device["role"], "w_um": round(count * finger["w_um"] / finger["fingers"], 6),
            "l_um": device["l_um"], "fingers": count}


def triode(kit, role, corner, current_a, vgs_v, vds_v, lengths, least_um):
    """Triode device that carries current_a at vgs_v and vds_v: the first length on the table
    grid whose width reaches least_um, or else a series string of the longest length, which a
    triode channel adds up as one longer channel."""
    device = shared_device(kit, role, corner)
    for l_um in lengths:
        width = current_a / device.value("id", l_um, vgs_v, vds_v)
        if width >= least_um:
            return dict(drawn(kit, role, width, l_um), series=1)
    series = math.ceil(least_um / width)
    if series > SERIES_MOST:
        raise InfeasibleError(f"bias device {role}: {current_a * 1e6:.2f} uA at VGS {vgs_v:.3f} V and "
                              f"VDS {vds_v:.3f} V needs more than {SERIES_MOST} devices in series")
    return dict(drawn(kit, role, width * series, lengths[-1]), series=series)


# ---------------------------------------------------------------------- bias voltages
def cascode_targets(kit, amplifier, corner, output_cm_v):
    """Gate voltages that put the folded cascode's sink and source at their saturation edge plus
    the bias margin."""
    supply = kit["corner"][corner]["supply_v"]
    figures = amplifier["corners"][corner]["nodes"]
    devices, currents = amplifier["devices"], amplifier["currents_a"]
    fold, upper = figures["fold_v"], figures["upper_v"]
    ncascode = shared_device(kit, "n", corner).at_current(
        currents["ncascode"] / devices["ncascode"]["w_um"], devices["ncascode"]["l_um"],
        output_cm_v - fold, fold)
    pcascode = shared_device(kit, "p", corner).at_current(
        currents["pcascode"] / devices["pcascode"]["w_um"], devices["pcascode"]["l_um"],
        upper - output_cm_v, supply - upper)
    return {"ncascode_gate_v": fold + ncascode["vgs"], "pcascode_gate_v": upper - pcascode["vgs"],
            "fold_v": fold, "upper_v": upper}


# ---------------------------------------------------------------------- passive parts
def capacitor(kit, target_f):
    side = side_for(kit["capacitor"], target_f * 1e15)
    return {"side_um": side, "ff": round(unit_capacitance_ff(kit["capacitor"], side), 3)}


def resistor(kit, target_ohm):
    described = kit["resistor"]
    length = max(described["l_min_um"], round(target_ohm / described["ohm_per_um"], 2))
    return {"w_um": described["width_um"], "l_um": length,
            "ohm": round(length * described["ohm_per_um"], 1)}


# ---------------------------------------------------------------------- common-mode replica
REPLICA_MOST  = 3
REPLICA_ERROR = 0.03


def replica_fingers(sources, drivers):
    """Driver fingers on each first-stage node and source fingers of the two-stage common-mode
    replica: the fewest driver fingers whose source ratio is within REPLICA_ERROR of the output
    leg's, else the closest."""
    if sources < 1 or drivers < 1:
        raise InputError(f"replica: {sources} source and {drivers} driver fingers")
    wanted = sources / drivers
    best = None
    for share in range(1, REPLICA_MOST + 1):
        ratio = max(1, round(2 * share * wanted))
        error = abs(ratio / (2 * share * wanted) - 1)
        if best is None or error < best[0]:
            best = (error, share, ratio)
        if error <= REPLICA_ERROR:
            break
    return best[1], best[2]


# ---------------------------------------------------------------------- one amplifier
def amplifier_cell(kit, design, role, amplifier, feedback_f, levels, bias_a):
    """Every device, capacitor and resistor of one amplifier cell, fed bias_a at its bias input."""
    typical = kit["typical"]
    topology = amplifier["topology"]
    devices, currents = amplifier["devices"], amplifier["currents_a"]
    lengths = [length for length in shared_device(kit, "n", typical).lengths]
    least = 2 * max(kit["device"]["n"]["w_min_um"], kit["device"]["p"]["w_min_um"])

    parts = {name: drawn(kit, device["role"], device["w_um"], device["l_um"])
             for name, device in devices.items()}
    # The input diode and its mirrors are long, because their drains sit at different
    # voltages and a short device would carry 20 % more at the higher one.
    parts["bias_n"] = drawn(kit, "n", kit["fingers"]["min_um"], lengths[-1])
    # Mirrors are drawn in fingers of their reference's width, since the kit's models are binned
    # by finger width and a mirror of unequal fingers missed its ratio by up to 15 %. The tail's
    # drain sits far from its reference's, so its finger count takes the table's current change
    # with VDS into account.
    supply = kit["corner"][typical]["supply_v"]
    nodes = amplifier["corners"][typical]["nodes"]
    parts["bias_p"] = reference(kit, devices["source"], bias_a, currents["source"])
    reference_vds = supply - nodes["upper_v"] if topology == "folded_cascode" else None
    tail_factor = drain_factor(kit, typical, parts["bias_p"], bias_a, reference_vds, supply - nodes["source_v"])
    parts["tail"] = mirrored(devices["tail"], parts["bias_p"], currents["tail"], bias_a, tail_factor)
    parts["source"] = mirrored(devices["source"], parts["bias_p"], currents["source"], bias_a)
    targets = {}
    if topology == "folded_cascode":
        parts["sink_reference"] = reference(kit, devices["sink"], bias_a, currents["sink"])
        parts["sink"] = mirrored(devices["sink"], parts["sink_reference"], currents["sink"], bias_a)
        # Each cascode gate comes from a replica of its cascode standing on a triode device
        # whose gate is that same cascode gate, so the replica's source sits near the fold
        # (or upper) node and follows it over the corners.
        targets = cascode_targets(kit, amplifier, typical, levels["output_cm_v"])
        parts["cascode_n"] = reference(kit, devices["ncascode"], bias_a, currents["ncascode"])
        parts["cascode_p"] = reference(kit, devices["pcascode"], bias_a, currents["pcascode"])
        parts["ncascode"] = mirrored(devices["ncascode"], parts["cascode_n"], currents["ncascode"], bias_a)
        parts["pcascode"] = mirrored(devices["pcascode"], parts["cascode_p"], currents["pcascode"], bias_a)
        # The triode devices are aimed half the margin's allowance above the typical target,
        # because the fast cold corner takes about 30 mV off the source devices' VDS.
        trim = (design["bias_margin_v"] - design["headroom_v"]) / 2
        parts["triode_n"] = triode(kit, "n", typical, bias_a, targets["ncascode_gate_v"] + trim,
                                   targets["fold_v"] + trim, lengths, least)
        parts["triode_p"] = triode(kit, "p", typical, bias_a, supply - targets["pcascode_gate_v"] + trim,
                                   supply - targets["upper_v"] + trim, lengths, least)
    else:
        # The load is split into a diode half and a narrower cross-coupled half, in whole fingers
        # of one width, so that the first stage keeps a positive differential conductance under
        # the halves' mismatch (ota.load_split). The driver takes as many of these fingers as its
        # current asks at its own VDS. A finger is at least the layout's least finger, because
        # sky130's models fail their parameter check for several fingers of 0.42 to 0.5 um at
        # L 0.5 um.
        split = load_split(kit, design, devices["load"]["w_um"], devices["load"]["l_um"], currents["load"])
        if not split["safe"]:
            raise InfeasibleError(f"{cell_name(topology, role)}: no cross-to-diode ratio of the load at L "
                                  f"{split['l_um']:g} um keeps the first stage's conductance positive at "
                                  f"{split['sigmas']:g} sigma ({split['cross_fingers']}/{split['diode_fingers']} "
                                  f"fingers needs {split['safe_ratio']:.3f} at {split['corner']}); a longer load "
                                  f"lowers its mismatch")
        half = {"role": "n", "w_um": split["finger_um"], "l_um": devices["load"]["l_um"], "fingers": 1}
        per_finger = currents["load"] / (split["diode_fingers"] + split["cross_fingers"])
        parts.pop("load")
        for name, count in (("load_diode", split["diode_fingers"]), ("load_cross", split["cross_fingers"])):
            parts[name] = dict(half, w_um=round(count * half["w_um"], 6), fingers=count)
        factor = drain_factor(kit, typical, half, per_finger, None, levels["output_cm_v"])
        count = max(1, round(currents["driver"] / (per_finger * factor)))
        parts["driver"] = dict(half, w_um=round(count * half["w_um"], 6), fingers=count)

        # The common-mode reference is a scaled copy of one output leg: driver fingers on each
        # first-stage node under a diode of source fingers in the leg's ratio, so the feedback
        # holds the output where the sources carry what the drivers sink. A ratio off by a few
        # per cent moves the output common mode by tens of millivolts, so the replica takes
        # more driver fingers where one misses it.
        sources = parts["source"]["fingers"]
        share, ratio = replica_fingers(sources, count)
        parts["replica_driver"] = dict(half, w_um=round(share * half["w_um"], 6), fingers=share)
        parts["replica_source"] = dict(parts["source"], w_um=round(ratio * parts["source"]["w_um"] / sources, 6),
                                       fingers=ratio)

    switch = {kind: {"role": kind, "w_um": max(kit["fingers"]["min_um"], kit["device"][kind]["w_min_um"]),
                     "l_um": kit["device"][kind]["l_min_um"], "fingers": 1} for kind in ("n", "p")}
    cmfb = capacitor(kit, cmfb_capacitance(design, feedback_f))
    cell = {
        "role":       role,
        "topology":   topology,
        "template":   f"{TEMPLATES[topology]}.sch.j2",
        "ports":      list(PORTS),
        "bias_a":     bias_a,
        "devices":    parts,
        "switch":     switch,
        "capacitors": {"cmfb": cmfb},
        "resistors":  {},
        "bias_targets_v": targets,
        "budgets":    {"error": design["error"], "headroom_v": design["headroom_v"]},
    }
    if topology == "two_stage":
        nulling = max(figures["nulling_ohm"] for figures in amplifier["corners"].values()
                      if "nulling_ohm" in figures)
        cell["capacitors"]["miller"] = capacitor(kit, amplifier["miller_f"])
        cell["resistors"]["nulling"] = resistor(kit, nulling)
        cell["cross_load"] = split
    return cell


def amplifier_cells(kit, design, amplifiers, feedback_f, levels, biases):
    """Cell records of every amplifier role, named by topology and role; biases gives each
    role's bias input current."""
    return {cell_name(found["topology"], role): amplifier_cell(kit, design, role, found, feedback_f,
                                                                levels[role], biases[role])
            for role, found in amplifiers.items()}


# ---------------------------------------------------------------------- block bias
MIRROR_MOST  = 256
MIRROR_ERROR = 0.01
BIAS_SPREAD  = 0.10


def bias_currents(kit, design, reference_a, amplifiers):
    """Bias input current of each role, as the block's mirror can give it from ibias.

    Each role wants bias_fraction of its tail current. The fewest reference fingers that give
    every role that current or up to BIAS_SPREAD more in whole fingers are taken."""
    wanted = {role: design["bias_fraction"] * found["currents_a"]["tail"] for role, found in amplifiers.items()}
    for reference in range(1, MIRROR_MOST + 1):
        unit = reference_a / reference
        counts = {role: max(1, math.ceil(current / unit * (1 - 1e-9))) for role, current in wanted.items()}
        if all(counts[role] * unit / current - 1 <= BIAS_SPREAD for role, current in wanted.items()):
            return {role: counts[role] * unit for role in wanted}
    raise InfeasibleError(f"bias mirror: no reference of up to {MIRROR_MOST} fingers gives every amplifier "
                          f"its bias current from {reference_a * 1e6:g} uA within {BIAS_SPREAD:.0%}")


def bias_mirror(kit, reference_a, cells):
    """PMOS mirror from the block's ibias pin to the bias input of every amplifier instance.

    Every device is whole fingers of one width at the longest table length, because the
    drains sit half a supply apart. The reference takes the fewest fingers that give every
    amplifier its bias current within MIRROR_ERROR."""
    typical = kit["typical"]
    length = shared_device(kit, "p", typical).lengths[-1]
    width = max(kit["fingers"]["min_um"], kit["device"]["p"]["w_min_um"])
    wanted = {}
    for name, cell in cells.items():
        if cell["role"] == "accumulator":
            wanted |= {f"bias_accumulator{path}": cell["bias_a"] for path in range(2)}
        else:
            wanted[f"bias_{cell['role']}"] = cell["bias_a"]
    for reference in range(1, MIRROR_MOST + 1):
        unit = reference_a / reference
        counts = {target: max(1, round(current / unit)) for target, current in wanted.items()}
        if all(abs(counts[target] * unit / current - 1) <= MIRROR_ERROR for target, current in wanted.items()):
            break
    else:
        raise InfeasibleError(f"bias mirror: no reference of up to {MIRROR_MOST} fingers gives every amplifier "
                              f"its bias current from {reference_a * 1e6:g} uA within {MIRROR_ERROR:.0%}")

    def device(fingers):
        return {"role": "p", "w_um": round(fingers * width, 6), "l_um": length, "fingers": fingers}

    return {"reference_a": reference_a, "reference": device(reference),
            "outputs": {target: device(count) for target, count in counts.items()},
            "currents_a": {target: count * unit for target, count in counts.items()}}
