# ======================================================================
#  kits.py  kit descriptions and their presence on this machine
# ======================================================================

import os
import tomllib
from pathlib import Path

from .errors import InputError

KIT_FOLDER = Path(__file__).parent / "kits"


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

    for key in ("name", "pdk", "supply_v", "full_scale_vppd", "device", "symbol_pins", "xschem"):
        if key not in kit:
            raise InputError(f"kit {name}: key {key} missing from its description")

    folder = pdk_root() / kit["pdk"]
    if not folder.is_dir():
        raise InputError(f"kit {name}: process {kit['pdk']} is not under PDK_ROOT on this machine")
    kit["pdk_path"] = folder
    return kit
