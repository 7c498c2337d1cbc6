# ======================================================================
#  amplifier_cells.py  amplifier cell records from the sized amplifiers
# ======================================================================

import math

from . import bias
from .capacitors import side_for, unit_capacitance_ff
from .devices import shared_device
from .exceptions import InfeasibleError, InputError
from .ota import load_split

TEMPLATES = {"folded_cascode": "nave_ota", "two_stage": "nave_ota2"}
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss")
DIODE_PASSES = 4

# Every device that the cells keep saturated, as the templates draw it: instance, part, drain,
# gate, source and bulk. The switches and the replicas' triode strings are left out.
CONNECTIONS = {
    "folded_cascode": [
        ("Mtail",             "tail",           "tail",       "vbp",   "vdd",        "vdd"),
        ("Minp",              "pair",           "foldn",      "inp",   "tail",       "tail"),
        ("Minn",              "pair",           "foldp",      "inn",   "tail",       "tail"),
        ("Msourcep",          "source",         "upp",        "vbp",   "vdd",        "vdd"),
        ("Msourcen",          "source",         "upn",        "vbp",   "vdd",        "vdd"),
        ("Mpcascodep",        "pcascode",       "outp",       "vcp",   "upp",        "vdd"),
        ("Mpcascoden",        "pcascode",       "outn",       "vcp",   "upn",        "vdd"),
        ("Mncascodep",        "ncascode",       "outp",       "vcn",   "foldp",      "vss"),
        ("Mncascoden",        "ncascode",       "outn",       "vcn",   "foldn",      "vss"),
        ("Msinkp",            "sink",           "foldp",      "cmfb",  "vss",        "vss"),
        ("Msinkn",            "sink",           "foldn",      "cmfb",  "vss",        "vss"),
        ("Mbiasn",            "bias_n",         "ibias",      "ibias", "vss",        "vss"),
        ("Mmirrorpn",         "bias_n",         "vbp",        "ibias", "vss",        "vss"),
        ("Mbiasp",            "bias_p",         "referencep", "vbp",   "vdd",        "vdd"),
        ("Mbiascascodep",     "cascode_p",      "vbp",        "vcp",   "referencep", "vdd"),
        ("Mmirrorcn",         "bias_p",         "vcn",        "vbp",   "vdd",        "vdd"),
        ("Mcascoden",         "cascode_n",      "vcn",        "vcn",   "replican",   "vss"),
        ("Mcascodep",         "cascode_p",      "vcp",        "vcp",   "replicap",   "vdd"),
        ("Mmirrorcp",         "bias_n",         "vcp",        "ibias", "vss",        "vss"),
        ("Mreferencep",       "bias_p",         "cmref",      "vbp",   "vdd",        "vdd"),
        ("Mreferencecascode", "cascode_n",      "cmref",      "vcn",   "referencen", "vss"),
        ("Mreferencen",       "sink_reference", "referencen", "cmref", "vss",        "vss"),
    ],
    "two_stage": [
        ("Mtail",             "tail",           "tail",       "vbp",     "vdd",  "vdd"),
        ("Minp",              "pair",           "firstp",     "inp",     "tail", "tail"),
        ("Minn",              "pair",           "firstn",     "inn",     "tail", "tail"),
        ("Mloaddiodep",       "load_diode",     "firstp",     "firstp",  "vss",  "vss"),
        ("Mloadcrossp",       "load_cross",     "firstp",     "firstn",  "vss",  "vss"),
        ("Mloadcrossn",       "load_cross",     "firstn",     "firstp",  "vss",  "vss"),
        ("Mloaddioden",       "load_diode",     "firstn",     "firstn",  "vss",  "vss"),
        ("Msourcep",          "source",         "outp",       "cmfb",    "vdd",  "vdd"),
        ("Msourcen",          "source",         "outn",       "cmfb",    "vdd",  "vdd"),
        ("Mdriverp",          "driver",         "outp",       "firstp",  "vss",  "vss"),
        ("Mdrivern",          "driver",         "outn",       "firstn",  "vss",  "vss"),
        ("Mbiasn",            "bias_n",         "ibias",      "ibias",   "vss",  "vss"),
        ("Mmirrorpn",         "bias_n",         "vbp",        "ibias",   "vss",  "vss"),
        ("Mbiasp",            "bias_p",         "vbp",        "vbp",     "vdd",  "vdd"),
        ("Mreplicasource",    "replica_source", "cmref",      "cmref",   "vdd",  "vdd"),
        ("Mreplicadriverp",   "replica_driver", "cmref",      "firstp",  "vss",  "vss"),
        ("Mreplicadrivern",   "replica_driver", "cmref",      "firstn",  "vss",  "vss"),
    ],
}

# Nets whose voltages the engine places, as the operating-point bench prints them
PLACED = {
    "folded_cascode": ("tail", "foldp", "foldn", "upp", "upn", "outp", "outn", "vbp", "vcn", "vcp", "cmfb",
                       "cmref", "ibias", "replican", "replicap", "referencen", "referencep"),
    "two_stage":      ("tail", "firstp", "firstn", "outp", "outn", "vbp", "cmfb", "cmref", "ibias"),
}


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

    parts = {name: drawn(kit, device["role"], device["w_um"], device["l_um"])
             for name, device in devices.items()}
    # The input diode and its mirrors are long, because their drains sit at different
    # voltages and a short device would carry 20 % more at the higher one. In the folded
    # cascode they are as wide as the kit table's own device, because one of them sinks the
    # PMOS cascode's replica from vcp, a few hundred millivolts up, and a least finger there
    # kept 56 mV less over VDsat at ss_hot.
    width = kit["fingers"]["min_um"]
    if topology == "folded_cascode":
        width = max(kit["tables"]["width_um"], width)
    parts["bias_n"] = drawn(kit, "n", width, lengths[-1])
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
    if topology == "folded_cascode":
        parts["sink_reference"] = reference(kit, devices["sink"], bias_a, currents["sink"])
        parts["sink"] = mirrored(devices["sink"], parts["sink_reference"], currents["sink"], bias_a)
        # Each cascode gate comes from a replica of its cascode, at its current density, standing
        # on a string of triode devices of the kind and length of the source below that cascode,
        # their gates on the cascode gate. The string's width per ampere is the one that the
        # sizing chose on the nodes it gives at every sized corner (bias.choose_replica).
        parts["cascode_n"] = reference(kit, devices["ncascode"], bias_a, currents["ncascode"])
        parts["cascode_p"] = reference(kit, devices["pcascode"], bias_a, currents["pcascode"])
        parts["ncascode"] = mirrored(devices["ncascode"], parts["cascode_n"], currents["ncascode"], bias_a)
        parts["pcascode"] = mirrored(devices["pcascode"], parts["cascode_p"], currents["pcascode"], bias_a)
        # String devices are drawn at least as wide as the table's own device: the kits' models
        # are binned by width, and a 1.1 um string read 7 % more current than the table gives.
        table_um = kit["tables"]["width_um"]
        parts["triode_n"] = bias.string(kit, "n", amplifier["replicas"]["n"], bias_a, table_um)
        parts["triode_p"] = bias.string(kit, "p", amplifier["replicas"]["p"], bias_a, table_um)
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


# ---------------------------------------------------------------------- drawn operating point
def saturated(cell):
    """Every device of a cell that must stay saturated, with its nets, kind and length."""
    found = []
    for instance, part, drain, gate, source, bulk in CONNECTIONS[cell["topology"]]:
        device = cell["devices"][part]
        found.append({"instance": instance, "part": part, "role": device["role"], "l_um": device["l_um"],
                      "nets": {"d": drain, "g": gate, "s": source, "b": bulk}})
    return found


def operating(kit, cell, levels, corners):
    """Each placed net of a drawn cell at the output common mode, and each saturated device's
    VDS, VDsat and saturation edge at both signal peaks, solved from the kit tables at every
    corner of corners. levels maps each corner to the input and output common modes and the
    swing of one output, in volts."""
    devices = saturated(cell)
    found = {}
    for corner in corners:
        level = levels[corner]
        nets = bias.solve_cell(kit, cell, corner, level["input_cm_v"], level["output_cm_v"], level["swing_v"])
        found[corner] = {
            "nodes_v": {net: round(nets["middle"][net], 6) for net in PLACED[cell["topology"]]},
            "devices": {peak: {device["instance"]: {key: round(value, 6) for key, value in
                                                    bias.device_figures(kit, corner, device, nets[peak]).items()}
                               for device in devices}
                        for peak in ("+", "-")},
        }
    return found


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
