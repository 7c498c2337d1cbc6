# ======================================================================
#  schematic.py  xschem schematics and netlists from the sizing
# ======================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from . import benches, block_benches, phase_pins
from .amplifier_cells import PLACED, PORTS as AMPLIFIER_PORTS
from .exceptions import ToolError
from .switches import PORTS

TEMPLATES = Path(__file__).resolve().parents[2] / "templates" / "xschem"
DEVICE_PITCH = 200


def _number(value):
    return f"{value:g}"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, trim_blocks=True,
                              keep_trailing_newline=True)


# ---------------------------------------------------------------------- switch schematic
def switch_schematic(name, cell, kit, banner):
    template = _environment().get_template("nave_sw.sch.j2")

    pins = kit["symbol_pins"]
    devices = []
    for index, device in enumerate(cell["devices"], start=1):
        described = kit["device"][device["role"]]
        x = (index - 1) * DEVICE_PITCH
        properties = described["properties"].format(
            w_um=_number(device["w_um"]), l_um=_number(device["l_um"]), fingers=device["fingers"])
        placed = []
        for point in ("upper", "gate", "lower", "bulk"):
            px, py = pins[point]
            placed.append({"x": x + px, "y": py, "flip": 0 if point == "gate" else 1,
                           "net": device["nets"][point]})
        devices.append({"index": index, "x": x, "symbol": described["symbol"],
                        "properties": properties, "pins": placed})

    ports = [{"name": port, "direction": direction} for port, direction in PORTS[cell["kind"]]]
    return template.render(banner=banner, ports=ports, devices=devices)


# ---------------------------------------------------------------------- amplifier schematic
AMPLIFIER_DIRECTIONS = {"outp": "opin", "outn": "opin", "vdd": "iopin", "vss": "iopin"}
PIN_KINDS            = {"ipin": "in", "opin": "out", "iopin": "inout"}
PIN_PITCH            = 20


def _transistor(kit, device):
    described = kit["device"][device["role"]]
    properties = described["properties"].format(w_um=_number(device["w_um"]), l_um=_number(device["l_um"]),
                                                fingers=device["fingers"])
    return {"symbol": described["symbol"], "role": device["role"], "properties": properties,
            "series": device.get("series", 1)}


def amplifier_schematic(name, cell, kit, banner):
    template = _environment().get_template(cell["template"])
    parts = {part: _transistor(kit, device) for part, device in cell["devices"].items()}
    parts["switch_n"] = _transistor(kit, cell["switch"]["n"])
    parts["switch_p"] = _transistor(kit, cell["switch"]["p"])
    for part, capacitor in cell["capacitors"].items():
        parts[part] = _capacitor(kit, capacitor["side_um"])
    for part, resistor in cell["resistors"].items():
        described = kit["resistor"]
        parts[part] = {"symbol": described["symbol"], "body_pin": described.get("body_pin"),
                       "properties": described["properties"].format(w_um=_number(resistor["w_um"]),
                                                                    l_um=_number(resistor["l_um"]))}
    return template.render(banner=banner, ports=amplifier_ports(), parts=parts)


def amplifier_ports():
    return [{"name": port, "kind": AMPLIFIER_DIRECTIONS.get(port, "ipin")} for port in AMPLIFIER_PORTS]


def amplifier_symbol_ports():
    """(port, direction) of the amplifier cells, as the symbol takes them."""
    return [(port["name"], PIN_KINDS[port["kind"]]) for port in amplifier_ports()]


def _capacitor(kit, side_um):
    return {"symbol": kit["capacitor"]["symbol"],
            "properties": kit["capacitor"]["properties"].format(side_um=_number(side_um))}


# ---------------------------------------------------------------------- block schematics
def _switch_nets(switch):
    nets = {"a": switch["a"], "b": switch["b"], "clk": switch["clk"], "vss": "avss"}
    if switch["kind"] != "nmos":
        nets |= {"clkb": switch["clkb"], "vdd": "avdd"}
    if switch["kind"] == "pmos":
        del nets["clk"], nets["vss"]
    return nets


def _switch_pins(record):
    return {name: _pins(PORTS[cell["kind"]]) for name, cell in record["cells"].items()}


def _cell_ports(ports):
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    return [{"name": name, "kind": kinds[direction]} for name, direction in ports]


def capbank_schematic(cell, kit, record, banner):
    template = _environment().get_template("nave_capbank.sch.j2")
    switches = [dict(switch, nets=_switch_nets(switch)) for switch in cell["switches"]]
    return template.render(banner=banner, ports=_cell_ports(cell["ports"]), units=cell["units"],
                           capacitor=_capacitor(kit, record["capacitors"]["side_um"]), switches=switches,
                           pins=_switch_pins(record))


def block_schematic(cell, kit, record, bank_ports, banner):
    template = _environment().get_template("nave_dec8.sch.j2")
    pins = _switch_pins(record) | {cell["capbank"]["cell"]: _pins(bank_ports)}
    pins |= {amplifier["cell"]: _pins(amplifier_symbol_ports()) for amplifier in cell["amplifiers"]}
    switches = [dict(switch, nets=_switch_nets(switch)) for switch in cell["switches"]]
    mirrors = [dict(mirror, part=_transistor(kit, mirror["device"])) for mirror in cell["mirrors"]]
    return template.render(banner=banner, ports=_cell_ports(cell["ports"]), capbank=cell["capbank"],
                           amplifiers=cell["amplifiers"], mirrors=mirrors, switches=switches, pins=pins,
                           switch_top=1600)


# ---------------------------------------------------------------------- symbol
def symbol_pins(ports):
    """Pin places of the box symbol: inputs on the left, the rest on the right, in port order."""
    sides = {"left": 0, "right": 0}
    pins = []
    for name, direction in ports:
        side = "left" if direction == "in" else "right"
        sides[side] += 1
        pins.append({"name": name, "direction": direction, "side": side, "row": sides[side]})
    rows = max(sides.values())
    top = -PIN_PITCH * (rows + 1) // 2
    for pin in pins:
        pin["y"] = top + PIN_PITCH * pin["row"]
        pin["x"] = -120 if pin["side"] == "left" else 120
    return pins, top, top + PIN_PITCH * (rows + 1)


def symbol(ports, banner):
    pins, top, bottom = symbol_pins(ports)
    template = _environment().get_template("cell.sym.j2")
    return template.render(banner=banner, pins=pins, top=top, bottom=bottom)


# ---------------------------------------------------------------------- testbenches
INSTANCE  = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.MULTILINE)
SIZE      = re.compile(r"(?:^|\s)(w|l|nf|ng)=([0-9.eE+-]+)([a-z]?)(?=\s|$)", re.IGNORECASE)
UNSIZED   = ("Mrefbot", "Mreftop", "Msetbot", "Msettop", "Mtriode")
REFERENCE = "xdut.cmref"


def _pins(ports):
    return {pin["name"]: (pin["x"], pin["y"]) for pin in symbol_pins(ports)[0]}


def _sizes(instance, parameters, unit):
    """Length and finger width in um of one netlisted device. Sizes carry the unit suffix of the
    kit's properties (none on sky130, u on SG13G2), and any other suffix is refused."""
    found = {}
    for key, value, suffix in SIZE.findall(parameters):
        key = key.lower()
        key = "fingers" if key in ("nf", "ng") else key
        if key in found:
            raise ToolError(f"amplifier netlist: instance X{instance} gives {key} twice")
        if key != "fingers" and suffix.lower() != unit:
            raise ToolError(f"amplifier netlist: instance X{instance} gives {key} as {value}{suffix}")
        found[key] = float(value)
    if "w" not in found or "l" not in found:
        raise ToolError(f"amplifier netlist: instance X{instance} has no W or L")
    fingers = found.get("fingers", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise ToolError(f"amplifier netlist: instance X{instance} has {fingers:g} fingers")
    return found["l"], found["w"] / fingers


def saturated_devices(kit, netlist_text):
    """Each amplifier device that must stay saturated: its instance, kind, nets, length and finger
    width, and its VDS and VDsat vectors in the bench."""
    models = {device["model"]: role for role, device in kit["device"].items()}
    joined = re.sub(r"\n\+", " ", netlist_text)
    found = []
    for instance, drain, gate, source, bulk, model, parameters in INSTANCE.findall(joined):
        if model not in models:
            raise ToolError(f"amplifier netlist: instance X{instance} has no signal device model ({model})")
        if instance.startswith(UNSIZED):
            continue
        role = models[model]
        device = kit["device"][role]
        name = f"xdut.x{instance.lower()}"
        unit = "u" if "{w_um}u" in device["properties"] else ""
        length, finger = _sizes(instance, parameters, unit)
        found.append({
            "instance":  instance,
            "role":      role,
            "nets":      {"d": drain, "g": gate, "s": source, "b": bulk},
            "l_um":      length,
            "finger_um": round(finger, 6),
            "vds":       device["vector"].format(name=name, quantity="vds"),
            "vdsat":     device["vector"].format(name=name, quantity=device["quantities"]["vdsat"]),
        })
    if not found:
        raise ToolError("amplifier netlist: no device found")
    return found


def bench_schematics(kit, record, name, cell, netlist_text, command):
    """xschem text of each testbench of one amplifier cell."""
    values = benches.bench_values(kit, record, name, cell)
    pins = {name: _pins(amplifier_symbol_ports())}
    for switch in ("drive", "inner", "feedback"):
        switched = record["cells"][values[switch]["cell"]]
        pins[values[switch]["cell"]] = _pins(PORTS[switched["kind"]])
    parts = {"feedback": _capacitor(kit, values["feedback_side"])}
    for index, side in enumerate(values["copies"]):
        parts[f"copy{index}"] = _capacitor(kit, side)

    pair = kit["device"]["p"]["vector"].format(name="xdut.xminp", quantity=kit["device"]["p"]["quantities"]["gm"])
    controls = {
        "ota_loop":  benches.loop_control(),
        "ota_step":  benches.step_control(values),
        "ota_op":    benches.op_control(values, pair, saturated_devices(kit, netlist_text), kit,
                                        PLACED[cell["topology"]]),
        "ota_start": benches.start_control(values),
    }
    ramp = f"PWL(0 \\{{start==0 ? 0 : vdd\\}} {values['start']['ramp_ns']:g}n \\{{vdd\\}})"
    environment = _environment()
    found = {}
    for bench in benches.BENCHES:
        template = environment.get_template(f"{bench}.sch.j2")
        found[bench] = template.render(
            banner=f"generated by {command} from templates/xschem/{bench}.sch.j2; do not edit",
            v=values, pins=pins, parts=parts, control=controls[bench],
            aid=benches.aid(REFERENCE, benches.AID_OHM.get(bench, "1G")), stimulus=benches.stimulus(values),
            ramp=ramp)
    return found


def response_schematic(kit, record, plan, blocks, values, command):
    ports = blocks[block_benches.BLOCK]["ports"]
    nets = {name: "0" if name == "avss" else name for name, _ in ports}
    template = _environment().get_template("response.sch.j2")
    return template.render(
        banner=f"generated by {command} from templates/xschem/response.sch.j2; do not edit",
        v=values, pins=_pins(ports), nets=nets,
        phases={pin: text for pin, text in phase_pins.sources(plan).items() if pin in nets},
        aid=block_benches.aids(blocks[block_benches.BLOCK]["amplifiers"]),
        control=block_benches.response_control(values))


# ---------------------------------------------------------------------- netlist
def netlist(schematic, folder, name, kit, final_schematic, banner, subcircuit=True, library=None):
    """Netlists one schematic with xschem into folder/name.spice and returns the text; a
    testbench (subcircuit False) is netlisted as a top-level deck, with library added to
    the symbol search path."""
    if shutil.which("xschem") is None:
        raise ToolError("xschem: not on PATH")
    Path(os.path.expanduser("~/.xschem")).mkdir(exist_ok=True)

    rcfile = kit["pdk_path"] / kit["xschem"]["rcfile"]
    lvs = int(kit["xschem"]["lvs_netlist"] and subcircuit)
    # xschem runs that start within a second of each other can exit 1 with no netlist, unless
    # each keeps its undo record in memory.
    options = f"set top_is_subckt {int(subcircuit)}; set lvs_netlist {lvs}; set undo_type memory"
    if library is not None:
        options += f"; append XSCHEM_LIBRARY_PATH :{library}"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", options,
               "-o", str(folder), "-N", f"{name}.spice", str(schematic)]
    environment = dict(os.environ, PDK=kit["pdk"])
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    path = Path(folder) / f"{name}.spice"
    if result.returncode != 0 or not path.is_file():
        message = (result.stderr or result.stdout).strip().splitlines()
        raise ToolError(f"xschem: no netlist for {name} ({message[-1] if message else 'no output'})")

    text = path.read_text()
    if subcircuit and not re.search(rf"^\.subckt\s+{re.escape(name)}\b", text, re.MULTILINE | re.IGNORECASE):
        raise ToolError(f"xschem: netlist of {name} defines no .subckt {name}")

    # xschem writes the schematic's absolute path, which would differ on every checkout
    text = re.sub(r"^\*\* sch_path: .*$", f"** sch_path: {final_schematic}", text, count=1,
                  flags=re.MULTILINE)
    text = text.replace(str(Path(schematic).resolve().parent), str(Path(final_schematic).parent))
    text = f"* {banner}\n{text}"
    path.write_text(text)
    return text
