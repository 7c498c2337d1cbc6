# ======================================================================
#  spec.py  sizing source reader and key checks
# ======================================================================

import tomllib
from pathlib import Path

from .errors import InputError

# ---------------------------------------------------------------------- schema
BLOCK_KEYS = {
    "name":          str,
    "taps":          int,
    "decimation":    int,
    "input_rate_hz": float,
    "gain_db":       float,
}

SWITCH_KEYS = {
    "name": str,
    "kind": str,
}

DEVICE_KEYS = {
    "w_um":    float,
    "l_um":    float,
    "fingers": int,
}

SWITCH_ROLES = {
    "nmos":  ("n",),
    "pmos":  ("p",),
    "tgate": ("n", "p"),
}


def _typed(value, kind, key):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise InputError(f"{key}: expected {kind.__name__}, found {value!r}")
    return value


def _table(data, schema, where):
    if not isinstance(data, dict):
        raise InputError(f"{where}: expected a table")
    for key in data:
        if key not in schema:
            raise InputError(f"{where}.{key}: unknown key")
    checked = {}
    for key, kind in schema.items():
        if key not in data:
            raise InputError(f"{where}.{key}: missing key")
        checked[key] = _typed(data[key], kind, f"{where}.{key}")
    return checked


# ---------------------------------------------------------------------- reader
def load_spec(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None

    for key in data:
        if key not in ("block", "switch"):
            raise InputError(f"{key}: unknown key")
    for key in ("block", "switch"):
        if key not in data:
            raise InputError(f"{key}: missing key")

    block = _table(data["block"], BLOCK_KEYS, "block")
    switch = data["switch"]
    if not isinstance(switch, dict):
        raise InputError("switch: expected a table")
    if "provisional" not in switch:
        raise InputError("switch.provisional: missing key")
    if not isinstance(switch["provisional"], bool):
        raise InputError(f"switch.provisional: expected bool, found {switch['provisional']!r}")

    kits = {key: value for key, value in switch.items() if key != "provisional"}
    return {"block": block, "switch": {"provisional": switch["provisional"], "kits": kits}, "path": path}


def switch_entries(spec, kit_name):
    """The checked switch entries of one kit, in the order of the source."""
    entries = spec["switch"]["kits"].get(kit_name)
    if entries is None:
        raise InputError(f"switch.{kit_name}: missing key")
    if not isinstance(entries, list) or not entries:
        raise InputError(f"switch.{kit_name}: expected an array of switch tables")

    checked = []
    for index, entry in enumerate(entries):
        where = f"switch.{kit_name}[{index}]"
        if not isinstance(entry, dict):
            raise InputError(f"{where}: expected a table")
        kind = entry.get("kind")
        if kind is not None and kind not in SWITCH_ROLES:
            raise InputError(f"{where}.kind: unknown switch kind {kind!r}, "
                             f"expected one of {', '.join(SWITCH_ROLES)}")
        roles = SWITCH_ROLES.get(kind, ())
        schema = dict(SWITCH_KEYS, **{role: dict for role in roles})
        table = _table(entry, schema, where)
        for role in roles:
            table[role] = _table(entry[role], DEVICE_KEYS, f"{where}.{role}")
        checked.append(table)
    return checked
