# ======================================================================
#  kits.py  kit descriptions and their presence on this machine
# ======================================================================

import hashlib
import json
import os
import tomllib
from pathlib import Path

from .exceptions import InputError

KIT_FOLDER   = Path(__file__).parent / "kits"
TABLE_FOLDER = KIT_FOLDER / "tables"

KIT_KEYS = ("name", "pdk", "signoff_name", "supply_v", "full_scale_vppd", "typical", "corner", "models",
            "tables", "capacitor", "resistor", "inversion", "level", "parasitics", "device", "fingers", "symbol_pins",
            "xschem")
CORNER_KEYS = {"process", "supply_v", "temp_c", "capacitor", "sized", "signoff", "table"}
CAPACITOR_CORNERS = ("nominal", "high", "low")


def known_kits():
    return sorted(path.stem for path in KIT_FOLDER.glob("*.toml"))


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise InputError("PDK_ROOT: not set")
    return Path(root)


def load_kit(name):
    path = KIT_FOLDER / f"{name}.toml"
    if not path.is_file():
        raise InputError(f"kit {name}: no description in nave_sizer/kits, known kits are "
                         f"{', '.join(known_kits())}")
    with open(path, "rb") as handle:
        kit = tomllib.load(handle)

    for key in KIT_KEYS:
        if key not in kit:
            raise InputError(f"kit {name}: key {key} missing from its description")
    check_corners(kit)

    folder = pdk_root() / kit["pdk"]
    if not folder.is_dir():
        raise InputError(f"kit {name}: process {kit['pdk']} is not under PDK_ROOT on this machine")
    kit["pdk_path"] = folder
    return kit


# ---------------------------------------------------------------------- corners
def check_corners(kit):
    corners = kit["corner"]
    for name, corner in corners.items():
        where = f"kit {kit['name']}: corner.{name}"
        for key in corner:
            if key not in CORNER_KEYS:
                raise InputError(f"{where}.{key}: unknown key")
        for key in sorted(CORNER_KEYS - {"table"}):
            if key not in corner:
                raise InputError(f"{where}.{key}: missing key")
        if corner["capacitor"] not in CAPACITOR_CORNERS:
            raise InputError(f"{where}.capacitor: {corner['capacitor']!r} is not one of "
                             f"{', '.join(CAPACITOR_CORNERS)}")
        shared = corner.get("table")
        if shared is not None:
            if shared not in corners or "table" in corners[shared]:
                raise InputError(f"{where}.table: {shared!r} is not a corner with its own table")
            for key in ("process", "supply_v", "temp_c"):
                if corners[shared][key] != corner[key]:
                    raise InputError(f"{where}.{key}: differs from corner {shared} whose table it uses")
    if kit["typical"] not in corners or not corners[kit["typical"]]["signoff"]:
        raise InputError(f"kit {kit['name']}: typical: {kit['typical']!r} is not a sign-off corner")
    for flag in ("signoff", "sized"):
        if not any(corner[flag] for corner in corners.values()):
            raise InputError(f"kit {kit['name']}: no corner has {flag} set")


def corner_names(kit, only=None):
    """Corner names in the description's order, all of them or those with the flag only set."""
    return [name for name, corner in kit["corner"].items() if only is None or corner[only]]


def table_corners(kit):
    """Corners that carry a transistor table of their own."""
    return [name for name, corner in kit["corner"].items() if "table" not in corner]


def table_of(kit, corner_name):
    return kit["corner"][corner_name].get("table", corner_name)


def table_folder(kit_name):
    return TABLE_FOLDER / kit_name


def table_source_hash(kit, corner):
    """Digest of every kit entry that a table of this corner depends on."""
    devices = {role: {key: device[key] for key in ("instance", "vector", "quantities")}
               for role, device in kit["device"].items()}
    source = {
        "models":  kit["models"],
        "tables":  kit["tables"],
        "corner":  {key: corner[key] for key in ("process", "supply_v", "temp_c")},
        "devices": devices,
    }
    return hashlib.sha256(json.dumps(source, sort_keys=True).encode()).hexdigest()
