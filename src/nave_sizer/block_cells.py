# ======================================================================
#  block_cells.py  nave_capbank and nave_dec8 from the sizing record
# ======================================================================

from . import phase_pins
from .phases import CAPS, PATHS

SIDES = ("p", "n")
OTHER = {"p": "n", "n": "p"}

REFERENCES = ("vcm", "vsum")
SUPPLIES   = ("avdd", "avss")

CAPBANK = "nave_capbank"
BLOCK   = "nave_dec8"


# ---------------------------------------------------------------------- nets
def summing_plate(path, cap, side):
    return f"sumplate{path}{cap}{side}"


def output_plate(path, cap, side):
    return f"outplate{path}{cap}{side}"


def accumulator_input(path, side):
    return f"sum{path}{side}"


def accumulator_output(path, side):
    return f"path{path}{side}"


def adder_input(side):
    return f"addersum{side}"


def copy_name(path, tap, copy):
    return f"{path}_{tap}_{copy}"


# ---------------------------------------------------------------------- parts
def switch(record, role, name, a, b, control, cell=None):
    """One switch instance of a role's cell, or of a scaled cell of the role; a transmission gate
    takes the far pins."""
    found = record["switches"][role]
    if found["kind"] == "nmos":
        clocks = {"clk": phase_pins.pin(control, "plain")}
    else:
        clocks = {"clk": phase_pins.pin(control, "far"), "clkb": phase_pins.pin(control, "far_bar")}
    return {"name": name, "cell": cell or found["cell"], "kind": found["kind"], "role": role, "a": a, "b": b,
            "control": control, **clocks}


def capacitor(name, units, top, bottom):
    """A capacitor of repeated unit instances; the bottom plate faces the driven side."""
    return {"name": name, "units": units, "top": top, "bottom": bottom}


def used(plan, switches, amplifiers=()):
    """Phase pins that some switch or amplifier takes, in the order of the phase plan."""
    taken = {switch[key] for switch in switches for key in ("clk", "clkb") if key in switch}
    taken |= {net for amplifier in amplifiers for port, net in amplifier["nets"].items() if port.startswith("phi")}
    return [pin for pin in phase_pins.pins(plan) if pin in taken]


def unit_instances(capacitors):
    return [{"name": f"C{capacitor['name']}u{unit}", "top": capacitor["top"], "bottom": capacitor["bottom"]}
            for capacitor in capacitors for unit in range(capacitor["units"])]


# ---------------------------------------------------------------------- capacitor bank
def capbank(record, plan):
    """Every coefficient copy with its four switches, and every summing capacitor, both sides.

    A copy's input switch is the input cell of its tap, one unit switch a unit as fingers of
    one cell, and its clamp the tap's clamp cell."""
    counts = record["coefficients"]["counts"]
    summing = record["coefficients"]["summing_units"]
    taps = plan["path_taps"]
    capacitors, switches = [], []
    for side in SIDES:
        for path in range(PATHS):
            for tap in range(taps):
                # A positive tap's copy samples the other side's input, because the feedback
                # capacitor crosses too, from one side's amplifier input to the other's output.
                count = counts[path + PATHS * tap]
                source = f"in{OTHER[side] if count > 0 else side}"
                cells = record["tracking"]["taps"][path + PATHS * tap]
                for copy in range(tap + 1):
                    label = copy_name(path, tap, copy)
                    drive, plate = f"drive{label}{side}", f"plate{label}{side}"
                    capacitors.append(capacitor(f"copy{label}{side}", abs(count), plate, drive))
                    switches += [
                        switch(record, "sample", f"xsample{label}{side}", drive, source, f"s{label}",
                               cells["input_cell"]),
                        switch(record, "top", f"xtop{label}{side}", drive, "vcm", f"d{label}"),
                        switch(record, "bottom", f"xclamp{label}{side}", plate, "vsum", f"s{label}",
                               cells["clamp_cell"]),
                        switch(record, "bottom", f"xcharge{label}{side}", plate, accumulator_input(path, side),
                               f"d{label}"),
                    ]
            for cap in CAPS:
                capacitors.append(capacitor(f"summing{path}{cap}{side}", summing, summing_plate(path, cap, side),
                                            output_plate(path, cap, side)))

    nets = [accumulator_input(path, side) for path in range(PATHS) for side in SIDES]
    plates = [plate(path, cap, side) for plate in (summing_plate, output_plate) for path in range(PATHS)
              for cap in CAPS for side in SIDES]
    ports = ([("inp", "in"), ("inn", "in")] + [(name, "in") for name in REFERENCES]
             + [(name, "inout") for name in nets + plates]
             + [(name, "in") for name in used(plan, switches)]
             + [(name, "inout") for name in SUPPLIES])
    return {"ports": ports, "capacitors": capacitors, "units": unit_instances(capacitors), "switches": switches}


# ---------------------------------------------------------------------- block
def amplifier_instances(record):
    """The two accumulators and the adder, with each common-mode feedback applied (phi2) in
    the phase in which the amplifier's output is read: an accumulator's in its dump, the
    adder's in the hold phase. The adder's output common mode moved 5 mV between its two
    phases at ff_cold on sky130, so it is held where the next stage samples y."""
    cells = {cell["role"]: name for name, cell in record["amplifier_cells"].items()}
    parked = {path: phase_pins.pin(f"r{path}", "far") for path in range(PATHS)}
    parked_bar = {path: phase_pins.pin(f"r{path}", "far_bar") for path in range(PATHS)}
    found = []
    for path in range(PATHS):
        active = 1 - path
        found.append({"name": f"xaccumulator{path}", "cell": cells["accumulator"], "nets": {
            "inp": accumulator_input(path, "p"), "inn": accumulator_input(path, "n"),
            "outp": accumulator_output(path, "p"), "outn": accumulator_output(path, "n"),
            "vcm": "vcm", "ibias": f"bias_accumulator{path}",
            "phi1": parked[path], "phi1b": parked_bar[path], "phi2": parked[active], "phi2b": parked_bar[active],
            "vdd": "avdd", "vss": "avss"}})
    found.append({"name": "xadder", "cell": cells["adder"], "nets": {
        "inp": adder_input("p"), "inn": adder_input("n"), "outp": "outp", "outn": "outn",
        "vcm": "vcm", "ibias": "bias_adder",
        "phi1": parked[0], "phi1b": parked_bar[0], "phi2": parked[1], "phi2b": parked_bar[1],
        "vdd": "avdd", "vss": "avss"}})
    return found


def block(record, plan, bank):
    """Capacitor bank, amplifiers, the switches of the summing capacitors and the bias mirror.

    A parked capacitor is cleared between the clamped amplifier input and the output
    reference, with its feedback switch open. Were it cleared across the amplifier, a
    two-stage amplifier would hold its charge against the output short, since its output
    stage outdrives the short, and part of each result would pass to the next one."""
    switches = []
    for side in SIDES:
        other = OTHER[side]
        for path in range(PATHS):
            for cap in CAPS:
                across = f"i{path}{cap}"
                switches += [
                    switch(record, "summing", f"xsumming{path}{cap}{side}", summing_plate(path, cap, side),
                           accumulator_input(path, side), across),
                    switch(record, "feedback", f"xfeedback{path}{cap}{side}", output_plate(path, cap, side),
                           accumulator_output(path, other), f"f{path}{cap}"),
                    switch(record, "reset", f"xclear{path}{cap}{side}", output_plate(path, cap, side), "vcm",
                           f"r{path}{cap}"),
                ]
            switches.append(switch(record, "summing", f"xpark{path}{side}", accumulator_input(path, side),
                                   "vsum", f"r{path}"))
        for cap in CAPS:
            switches += [
                switch(record, "summing", f"xflip{cap}{side}", summing_plate(0, cap, side), adder_input(side),
                       f"x0{cap}"),
                switch(record, "adder_out", f"xadderout{cap}{side}", output_plate(0, cap, side), f"out{other}",
                       f"x0{cap}"),
                switch(record, "summing", f"xtransfer{cap}{side}", summing_plate(1, cap, side), adder_input(side),
                       f"t1{cap}"),
                switch(record, "reset", f"xrelease{cap}{side}", output_plate(1, cap, side), "vcm", f"t1{cap}"),
            ]
    for path in range(PATHS):
        switches.append(switch(record, "reset", f"xshort{path}", accumulator_output(path, "p"),
                               accumulator_output(path, "n"), f"r{path}"))

    amplifiers = amplifier_instances(record)
    ports = ([("inp", "in"), ("inn", "in")] + [(name, "in") for name in REFERENCES] + [("ibias", "in")]
             + [("outp", "out"), ("outn", "out")]
             + [(name, "in") for name in used(plan, switches + bank["switches"], amplifiers)]
             + [(name, "inout") for name in SUPPLIES])
    bias = record["bias"]
    mirrors = [{"name": "Mbiasreference", "device": bias["reference"], "drain": "ibias"}]
    mirrors += [{"name": f"Mbias{target.removeprefix('bias_')}", "device": device, "drain": target}
                for target, device in bias["outputs"].items()]
    return {"ports": ports, "capbank": {"name": "xcapbank", "cell": CAPBANK,
                                        "nets": {name: name for name, _ in bank["ports"]}},
            "amplifiers": amplifiers, "switches": switches, "mirrors": mirrors}


# ---------------------------------------------------------------------- both cells
def block_cells(record):
    plan = phase_pins.schedule(record)
    bank = capbank(record, plan)
    return plan, {CAPBANK: bank, BLOCK: block(record, plan, bank)}
