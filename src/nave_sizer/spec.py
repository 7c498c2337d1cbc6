# ======================================================================
#  spec.py  sizing source reader and key checks
# ======================================================================

import math
import tomllib
from pathlib import Path

from .errors import InputError

# ---------------------------------------------------------------------- schema
# Each key gives its type and, for numbers, the least value taken ("positive" excludes zero).
BLOCK_KEYS = {
    "name":          (str, None),
    "taps":          (int, "positive"),
    "decimation":    (int, "positive"),
    "input_rate_hz": (float, "positive"),
    "gain_db":       (float, None),
}

RESPONSE_KEYS = {
    "passband_hz":           (float, "positive"),
    "grid_hz":               (float, "positive"),
    "passband_db":           (float, "positive"),
    "attenuation_db":        (float, "positive"),
    "passband_margin_db":    (float, "zero"),
    "attenuation_margin_db": (float, "zero"),
}

CAPACITOR_KEYS = {
    "unit_budget":  (int, "positive"),
    "search_units": (int, "positive"),
    "adder_ratio":  (float, "positive"),
    "dr_db":        (float, "positive"),
    "dr_margin_db": (float, "zero"),
    "noise_factor": (float, "positive"),
}

CASCADE_KEYS = {
    "stage_taps":  (list, "positive"),
    "single_taps": (int, "positive"),
}

SWITCH_KEYS = {
    "error":           (float, "positive"),
    "injection_share": (float, "positive"),
    "nonoverlap_ns":   (float, "zero"),
    "role":            (list, None),
}

ROLE_KEYS = {
    "name":         (str, None),
    "kind":         (str, None),
    "levels":       (list, None),
    "load":         (str, None),
    "slot_periods": (float, "positive"),
    "ron_share":    (float, "positive"),
    "residue":      (float, "zero"),
    "collects":     (str, None),
    "events":       (int, "positive"),
}

SECTIONS = {
    "block":      BLOCK_KEYS,
    "response":   RESPONSE_KEYS,
    "capacitors": CAPACITOR_KEYS,
    "cascade":    CASCADE_KEYS,
    "switch":     SWITCH_KEYS,
}

SWITCH_KINDS = ("nmos", "pmos", "tgate")
SWITCH_LOADS = ("copy", "summing", "adder")


# ---------------------------------------------------------------------- checks
def _typed(value, kind, least, key):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise InputError(f"{key}: expected {kind.__name__}, found {value!r}")
    numbers = value if isinstance(value, list) and least else [value] if kind in (int, float) else []
    for number in numbers:
        if isinstance(number, bool) or not isinstance(number, (int, float)):
            raise InputError(f"{key}: expected numbers, found {number!r}")
        if not math.isfinite(number):
            raise InputError(f"{key}: {number} is not a finite number")
        if least == "positive" and not number > 0:
            raise InputError(f"{key}: {number} is not positive")
        if least == "zero" and not number >= 0:
            raise InputError(f"{key}: {number} is negative")
    return value


def _table(data, schema, where):
    if not isinstance(data, dict):
        raise InputError(f"{where}: expected a table")
    for key in data:
        if key not in schema:
            raise InputError(f"{where}.{key}: unknown key")
    checked = {}
    for key, (kind, least) in schema.items():
        if key not in data:
            raise InputError(f"{where}.{key}: missing key")
        checked[key] = _typed(data[key], kind, least, f"{where}.{key}")
    return checked


def _roles(entries):
    roles = []
    names = set()
    for index, entry in enumerate(entries):
        where = f"switch.role[{index}]"
        role = _table(entry, ROLE_KEYS, where)
        if role["kind"] not in SWITCH_KINDS:
            raise InputError(f"{where}.kind: unknown switch kind {role['kind']!r}, expected one of "
                             f"{', '.join(SWITCH_KINDS)}")
        for key in ("load", "collects"):
            if role[key] not in SWITCH_LOADS:
                raise InputError(f"{where}.{key}: unknown capacitor {role[key]!r}, expected one of "
                                 f"{', '.join(SWITCH_LOADS)}")
        if not role["levels"] or not all(isinstance(level, str) for level in role["levels"]):
            raise InputError(f"{where}.levels: expected a list of level names")
        if role["ron_share"] > 1:
            raise InputError(f"{where}.ron_share: {role['ron_share']} is more than the whole slot")
        if role["residue"] > 1:
            raise InputError(f"{where}.residue: {role['residue']} is more than the injected charge")
        if role["name"] in names:
            raise InputError(f"{where}.name: role {role['name']} given twice")
        names.add(role["name"])
        roles.append(role)
    if not roles:
        raise InputError("switch.role: no switch role given")
    return roles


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
        if key not in SECTIONS:
            raise InputError(f"{key}: unknown key")
    for key in SECTIONS:
        if key not in data:
            raise InputError(f"{key}: missing key")
    spec = {key: _table(data[key], schema, key) for key, schema in SECTIONS.items()}

    block = spec["block"]
    if block["taps"] % 2:
        raise InputError(f"block.taps: {block['taps']} taps is odd, the structure needs an even count")
    if block["decimation"] < 2 or block["taps"] % block["decimation"]:
        raise InputError(f"block.decimation: {block['decimation']} does not divide "
                         f"{block['taps']} taps")
    response = spec["response"]
    steps = response["passband_hz"] / response["grid_hz"]
    if abs(steps - round(steps)) > 1e-9:
        raise InputError(f"response.passband_hz: {response['passband_hz']:g} Hz is not a multiple of "
                         f"the {response['grid_hz']:g} Hz grid")
    output = block["input_rate_hz"] / block["decimation"] / response["grid_hz"]
    if abs(output - round(output)) > 1e-9:
        raise InputError(f"block.input_rate_hz: the output rate is not a multiple of the "
                         f"{response['grid_hz']:g} Hz grid")
    if not spec["cascade"]["stage_taps"]:
        raise InputError("cascade.stage_taps: no stage given")
    for index, taps in enumerate(spec["cascade"]["stage_taps"]):
        if not isinstance(taps, int):
            raise InputError(f"cascade.stage_taps[{index}]: expected int, found {taps!r}")
    if spec["switch"]["error"] >= 1:
        raise InputError(f"switch.error: {spec['switch']['error']} is not a fraction below 1")
    if spec["switch"]["injection_share"] > 1:
        raise InputError(f"switch.injection_share: {spec['switch']['injection_share']} is more "
                         f"than the whole error")
    spec["switch"]["role"] = _roles(spec["switch"]["role"])
    spec["path"] = path
    return spec
