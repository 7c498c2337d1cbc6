# ======================================================================
#  spec.py  sizing source reader and key checks
# ======================================================================

import math
import tomllib
from pathlib import Path

from .exceptions import InputError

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
    "role":            (list, None),
}

PHASE_KEYS = {
    "nonoverlap_ns": (float, "zero"),
    "far_delay_ns":  (float, "zero"),
}

ROLE_KEYS = {
    "name":         (str, None),
    "kind":         (str, None),
    "levels":       (list, None),
    "load":         (str, None),
    "phase":        (str, None),
    "ron_share":    (float, "positive"),
    "residue":      (float, "zero"),
    "collects":     (str, None),
    "events":       (int, "positive"),
}

OTA_KEYS = {
    "error":          (float, "positive"),
    "gm_margin":      (float, "positive"),
    "headroom_v":     (float, "zero"),
    "fold_ratio":     (float, "positive"),
    "cmfb_ratio":     (float, "zero"),
    "cmfb_least_ff":  (float, "zero"),
    "miller_ratio":   (float, "positive"),
    "pole_ratio":     (float, "positive"),
    "bias_fraction":  (float, "zero"),
    "bias_branches":  (int, "zero"),
    "output_load_ff": (float, "zero"),
    "ibias_ua":       (float, "zero"),
    "iterations":     (int, "positive"),
    "proof_corner":   (str, None),
    "proof_error":    (float, "positive"),
    "gain_error":     (float, "positive"),
    "cross_sigmas":   (float, "positive"),
    "role":           (list, None),
    "folded_cascode": (dict, None),
    "two_stage":      (dict, None),
}

OTA_ROLE_KEYS = {
    "name":       (str, None),
    "count":      (int, "positive"),
    "phase":      (str, None),
    "loop":       (list, None),
    "feedback":   (str, None),
    "topologies": (list, None),
}

OTA_DEVICE_KEYS = {
    "l_um":  (float, "positive"),
}

ERROR_KEYS = {
    "runs":             (int, "positive"),
    "seed":             (int, "zero"),
    "tone_hz":          (float, "positive"),
    "gm_drop":          (float, "zero"),
    "injection_spread": (float, "zero"),
}

AREA_KEYS = {
    "capbank_overhead": (float, "zero"),
    "device_overhead":  (float, "positive"),
}

ROW_KEYS = {
    "limits": (str, None),
}

SECTIONS = {
    "block":      BLOCK_KEYS,
    "response":   RESPONSE_KEYS,
    "capacitors": CAPACITOR_KEYS,
    "cascade":    CASCADE_KEYS,
    "phases":     PHASE_KEYS,
    "switch":     SWITCH_KEYS,
    "ota":        OTA_KEYS,
    "errors":     ERROR_KEYS,
    "area":       AREA_KEYS,
    "rows":       ROW_KEYS,
}

OTA_CLASSES = {
    "folded_cascode": ("pair", "tail", "sink", "ncascode", "pcascode", "source"),
    "two_stage":      ("pair", "tail", "load", "driver", "source"),
}
OTA_ROLES = ("accumulator", "adder")

SWITCH_KINDS = ("nmos", "pmos", "tgate")
SWITCH_LOADS = ("unit", "copy", "summing", "adder")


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


def _ota(ota):
    for key in ("error", "proof_error", "gain_error"):
        if ota[key] >= 1:
            raise InputError(f"ota.{key}: {ota[key]} is not a fraction below 1")
    for topology, classes in OTA_CLASSES.items():
        devices = ota[topology]
        for key in devices:
            if key not in classes:
                raise InputError(f"ota.{topology}.{key}: unknown key")
        for name in classes:
            if name not in devices:
                raise InputError(f"ota.{topology}.{name}: missing key")
            devices[name] = _table(devices[name], OTA_DEVICE_KEYS, f"ota.{topology}.{name}")
    roles = []
    for index, entry in enumerate(ota["role"]):
        where = f"ota.role[{index}]"
        role = _table(entry, OTA_ROLE_KEYS, where)
        if role["name"] not in OTA_ROLES:
            raise InputError(f"{where}.name: unknown amplifier role {role['name']!r}, expected one of "
                             f"{', '.join(OTA_ROLES)}")
        if role["name"] in (known["name"] for known in roles):
            raise InputError(f"{where}.name: role {role['name']} given twice")
        if not role["topologies"] or any(name not in OTA_CLASSES for name in role["topologies"]):
            raise InputError(f"{where}.topologies: expected a list of {', '.join(OTA_CLASSES)}")
        if not all(isinstance(name, str) for name in role["loop"]):
            raise InputError(f"{where}.loop: expected a list of switch role names")
        roles.append(role)
    if sorted(role["name"] for role in roles) != sorted(OTA_ROLES):
        raise InputError(f"ota.role: every one of {', '.join(OTA_ROLES)} is needed once")
    ota["role"] = roles


# ---------------------------------------------------------------------- reader
def read_toml(path, key=None):
    """A TOML file, refused with one line naming the key that gave its path, if any."""
    named = f"{key}: {path}" if key else f"{path}"
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(f"{named}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{named}: not TOML ({error})") from None


def load_spec(path):
    path = Path(path)
    data = read_toml(path)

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
    _ota(spec["ota"])
    switch_roles = [role["name"] for role in spec["switch"]["role"]]
    for index, role in enumerate(spec["ota"]["role"]):
        for name in role["loop"]:
            if name not in switch_roles:
                raise InputError(f"ota.role[{index}].loop: no switch role {name!r}")
        if role["feedback"] not in switch_roles:
            raise InputError(f"ota.role[{index}].feedback: no switch role {role['feedback']!r}")
    if spec["errors"]["gm_drop"] >= 1:
        raise InputError(f"errors.gm_drop: {spec['errors']['gm_drop']} is not a fraction below 1")
    spec["path"] = path
    return spec
