# ======================================================================
#  supply.py  avdd current of the drawn amplifiers at every corner
# ======================================================================

from . import bias
from .devices import shared_device
from .exceptions import InputError
from .kits import corner_names

PASSES = 4
PARTS  = ("input_a", "bias_a", "tail_a", "output_a", "reference_a")


# ---------------------------------------------------------------------- one device
def threshold_offset(kit, corner, device):
    """Threshold magnitude of a drawn device over that of the table device, from the kit's
    corner shift law; zero where the kit gives none."""
    law = kit["device"][device["role"]].get("threshold_shift")
    if not law:
        return 0.0
    shift = law["volts"].get(kit["corner"][corner]["process"], 0.0)

    def scale(width):
        length = device["l_um"]
        value = 1.0
        for key, size in (("length", length), ("width", width), ("area", width * length)):
            weight, reference = law[key]
            value *= weight * reference / size + 1 - weight
        return value

    return shift * (scale(device["w_um"]) - scale(kit["tables"]["width_um"]))


def gate_voltage(kit, corner, device, current_a, vds_v=None):
    """Gate voltage of a drawn device carrying current_a at vds_v; vds_v None is a diode."""
    table = shared_device(kit, device["role"], corner)
    density = current_a / device["w_um"]
    held = 0.3 * kit["corner"][corner]["supply_v"] if vds_v is None else vds_v
    for _ in range(PASSES if vds_v is None else 1):
        vgs = table.at_current(density, device["l_um"], held)["vgs"] + threshold_offset(kit, corner, device)
        held = vgs if vds_v is None else held
    return vgs


def carried(kit, corner, device, vgs_v, vds_v):
    """Drain current of a drawn device at its gate and drain voltages."""
    table = shared_device(kit, device["role"], corner)
    vgs = vgs_v - threshold_offset(kit, corner, device)
    low, high = table.vds_range()
    return device["w_um"] * table.value("id", device["l_um"], vgs, min(max(vds_v, low), high))


# ---------------------------------------------------------------------- block bias mirror
def bias_inputs(kit, corner, bias, cells):
    """Current of each output of the block's bias mirror, whose drain sits on the diode at the
    bias input of its amplifier."""
    supply = kit["corner"][corner]["supply_v"]
    diodes = {}
    for cell in cells.values():
        if cell["role"] == "accumulator":
            diodes |= {f"bias_accumulator{path}": cell for path in range(2)}
        else:
            diodes[f"bias_{cell['role']}"] = cell
    if sorted(diodes) != sorted(bias["outputs"]):
        raise InputError("bias mirror: its outputs and the amplifier instances differ")
    gate = gate_voltage(kit, corner, bias["reference"], bias["reference_a"])
    found = {}
    for target, output in bias["outputs"].items():
        current = bias["currents_a"][target]
        for _ in range(PASSES):
            input_v = gate_voltage(kit, corner, diodes[target]["devices"]["bias_n"], current)
            current = carried(kit, corner, output, gate, supply - input_v)
        found[target] = current
    return found


# ---------------------------------------------------------------------- one amplifier
def amplifier_supply(kit, corner, cell, amplifier, input_a, output_cm_v):
    """Every avdd branch of one drawn amplifier at a corner, fed input_a at its bias input."""
    supply = kit["corner"][corner]["supply_v"]
    devices = cell["devices"]
    nodes = amplifier["corners"][corner]["nodes"]
    folded = cell["topology"] == "folded_cascode"
    if folded:
        summing_v = kit["level"]["summing"]["common_mode"] * supply
        nets = bias.solve_cell(kit, dict(cell, bias_a=input_a), corner, summing_v, output_cm_v)["middle"]
        nodes = {"source_v": nets["tail"], "upper_v": nets["upp"], "fold_v": nets["foldp"]}

    # input diode and the branch that biases the PMOS sources
    input_v = gate_voltage(kit, corner, devices["bias_n"], input_a)
    reference_vds = supply - nets["referencep"] if folded else None
    branch = input_a
    for _ in range(PASSES):
        source_gate = gate_voltage(kit, corner, devices["bias_p"], branch, reference_vds)
        branch = carried(kit, corner, devices["bias_n"], input_v, supply - source_gate)
    parts = {"input_a": input_a, "bias_a": branch,
             "tail_a": carried(kit, corner, devices["tail"], source_gate, supply - nodes["source_v"])}

    if folded:
        parts["output_a"] = 2 * carried(kit, corner, devices["source"], source_gate, supply - nodes["upper_v"])

        # cascode gate branches, each standing on its replica
        parts["bias_a"] += carried(kit, corner, devices["bias_p"], source_gate, supply - nets["vcn"])
        parts["bias_a"] += carried(kit, corner, devices["bias_n"], input_v, nets["vcp"])

        # common-mode reference: a source finger into a diode of a sink finger
        reference = branch
        for _ in range(PASSES):
            level = gate_voltage(kit, corner, devices["sink_reference"], reference, nodes["fold_v"])
            reference = carried(kit, corner, devices["bias_p"], source_gate, supply - level)
        parts["reference_a"] = reference
    else:
        # the drivers and the reference leg copy the load halves, which share the pair current
        half = devices["load_diode"]
        share = half["fingers"] / (half["fingers"] + devices["load_cross"]["fingers"])
        inner = gate_voltage(kit, corner, half, share * parts["tail_a"] / 2)
        parts["output_a"] = 2 * carried(kit, corner, devices["driver"], inner, output_cm_v)
        reference = parts["tail_a"] / 2
        for _ in range(PASSES):
            level = supply - gate_voltage(kit, corner, devices["replica_source"], reference)
            reference = 2 * carried(kit, corner, devices["replica_driver"], inner, level)
        parts["reference_a"] = reference

    parts["total_a"] = sum(parts[name] for name in PARTS)
    return parts


# ---------------------------------------------------------------------- the block
def block_supply(kit, reference_a, amplifiers, cells, bias, level_of):
    """Mean avdd current of the block at every corner: the reference current, and every
    amplifier instance with its bias input. level_of names each role's output level."""
    by_role = {cell["role"]: cell for cell in cells.values()}
    corners = {}
    for corner in corner_names(kit):
        supply = kit["corner"][corner]["supply_v"]
        inputs = bias_inputs(kit, corner, bias, cells)
        found = {}
        for role, amplifier in amplifiers.items():
            fed = [current for target, current in inputs.items() if target.startswith(f"bias_{role}")]
            output_cm_v = kit["level"][level_of[role]]["common_mode"] * supply
            found[role] = amplifier_supply(kit, corner, by_role[role], amplifier, sum(fed) / len(fed), output_cm_v)
        parts = {"ibias": reference_a}
        parts |= {role: amplifier["count"] * found[role]["total_a"] for role, amplifier in amplifiers.items()}
        corners[corner] = {"total_a": sum(parts.values()), "parts_a": parts, "amplifiers": found}

    typical = kit["typical"]
    signoff = corner_names(kit, only="signoff")
    largest = max(signoff, key=lambda name: corners[name]["total_a"])
    return {"total_a": corners[typical]["total_a"], "parts_a": dict(corners[typical]["parts_a"]),
            "typical": typical, "largest": {"corner": largest, "total_a": corners[largest]["total_a"]},
            "corners": corners}
