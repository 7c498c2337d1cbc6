# ======================================================================
#  schematic.py  xschem schematics and netlists from the sizing
# ======================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from .exceptions import ToolError
from .switches import PORTS

TEMPLATES = Path(__file__).resolve().parents[2] / "templates" / "xschem"
NETLIST_OPTIONS = "set top_is_subckt 1; set lvs_netlist 1"
DEVICE_PITCH = 200


def _number(value):
    return f"{value:g}"


# ---------------------------------------------------------------------- schematic
def switch_schematic(name, cell, kit, banner):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     keep_trailing_newline=True)
    template = environment.get_template("nave_sw.sch.j2")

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


# ---------------------------------------------------------------------- netlist
def netlist(schematic, folder, name, kit, final_schematic, banner):
    """Netlists one schematic with xschem into folder/name.spice and returns the text."""
    if shutil.which("xschem") is None:
        raise ToolError("xschem: not on PATH")
    Path(os.path.expanduser("~/.xschem")).mkdir(exist_ok=True)

    rcfile = kit["pdk_path"] / kit["xschem"]["rcfile"]
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", NETLIST_OPTIONS, "-o", str(folder), "-N", f"{name}.spice", str(schematic)]
    environment = dict(os.environ, PDK=kit["pdk"])
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    path = Path(folder) / f"{name}.spice"
    if result.returncode != 0 or not path.is_file():
        message = (result.stderr or result.stdout).strip().splitlines()
        raise ToolError(f"xschem: no netlist for {name} ({message[-1] if message else 'no output'})")

    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\b", text, re.MULTILINE | re.IGNORECASE):
        raise ToolError(f"xschem: netlist of {name} defines no .subckt {name}")

    # xschem writes the schematic's absolute path, which would differ on every checkout
    text = re.sub(r"^\*\* sch_path: .*$", f"** sch_path: {final_schematic}", text, count=1,
                  flags=re.MULTILINE)
    text = f"* {banner}\n{text}"
    path.write_text(text)
    return text
