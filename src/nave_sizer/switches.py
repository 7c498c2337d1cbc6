# ======================================================================
#  switches.py  switch cell records and size checks
# ======================================================================

from .errors import InputError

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
    """Cell records for sizing.json from checked switch entries."""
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
