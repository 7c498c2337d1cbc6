# ======================================================================
#  devices.py  transistor lookups from the kit tables
# ======================================================================

import functools
import math
import zipfile

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .exceptions import InputError
from .kits import table_folder, table_of, table_source_hash

SATURATION = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd", "cjd")
SWITCH     = ("g_on", "cgg_on", "vth_on", "cgg_off")

# Saturation-table currents and conductances fall steeply with VSB and VGS near threshold,
# so they are interpolated in their logarithm; a linear step over the coarse VSB grid reads
# 4 % high. The switch table is fine enough (200 steps of the supply) for a linear one.
LOGARITHMIC = ("id", "gm", "gds")
FLOOR       = 1e-30


# ---------------------------------------------------------------------- table files
@functools.lru_cache(maxsize=None)
def _read(path, expected_hash, command, roles):
    if not path.is_file():
        raise InputError(f"kit table {path}: missing; run {command}")
    try:
        with np.load(path) as data:
            if not isinstance(data, np.lib.npyio.NpzFile):
                raise ValueError("not an npz archive")
            stored = {key: data[key] for key in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise InputError(f"kit table {path}: unreadable ({error})") from None
    if str(stored.get("source_hash", "")) != expected_hash:
        raise InputError(f"kit table {path}: made from another kit description; run {command}")
    wanted = ["l_um", "vgs", "vds", "vsb", "switch_vs"]
    wanted += [f"{role}_{quantity}" for role in roles for quantity in SATURATION]
    wanted += [f"{role}_switch_{quantity}" for role in roles for quantity in SWITCH]
    for key in wanted:
        if key not in stored:
            raise InputError(f"kit table {path}: no array {key}; run {command}")
    return stored


def table(kit, corner_name):
    """The stored arrays of the transistor table that a corner uses."""
    if corner_name not in kit["corner"]:
        raise InputError(f"corner {corner_name}: not a corner of kit {kit['name']}")
    owner = table_of(kit, corner_name)
    corner = dict(kit["corner"][owner], name=owner)
    path = table_folder(kit["name"]) / f"{owner}.npz"
    command = f"tools/kit_tables.py --kit {kit['name']} --corner {owner}"
    return _read(path, table_source_hash(kit, corner), command, tuple(kit["device"]))


# ---------------------------------------------------------------------- one device at one corner
_MADE = {}


def shared_device(kit, role, corner_name):
    """A Device shared between callers, since building its interpolators is the slow part."""
    key = (kit["name"], role, corner_name)
    if key not in _MADE:
        _MADE[key] = Device(kit, role, corner_name)
    return _MADE[key]


class Device:
    """One signal device at one corner; widths in um, currents and conductances per um."""

    def __init__(self, kit, role, corner_name):
        if role not in kit["device"]:
            raise InputError(f"device {role}: not a signal device of kit {kit['name']}")
        self.kit = kit
        self.role = role
        self.corner = corner_name
        self.data = table(kit, corner_name)
        self.lengths = [float(value) for value in self.data["l_um"]]

    def _length_index(self, l_um):
        for index, length in enumerate(self.lengths):
            if abs(length - l_um) < 1e-6:
                return index
        raise InputError(f"device {self.role}: length {l_um:g} um is not on the table grid "
                         f"({', '.join(f'{v:g}' for v in self.lengths)})")

    @functools.cached_property
    def _saturation(self):
        """One interpolator a length over every quantity at once, the logarithmic ones as logarithms."""
        axes = (self.data["vsb"], self.data["vds"], self.data["vgs"])
        stacked = []
        for quantity in SATURATION:
            values = np.asarray(self.data[f"{self.role}_{quantity}"], dtype=float)
            if quantity in LOGARITHMIC:
                values = np.log(np.maximum(values, FLOOR))
            stacked.append(values)
        stacked = np.stack(stacked, axis=-1)
        return [RegularGridInterpolator(axes, stacked[i]) for i in range(len(self.lengths))]

    def _lookup(self, l_um, vgs, vds, vsb):
        index = self._length_index(l_um)
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        points = np.column_stack([np.full_like(vgs, vsb), np.full_like(vgs, vds), vgs])
        for axis, name in zip(range(3), ("vsb", "vds", "vgs")):
            grid = self.data[name]
            if np.any(points[:, axis] < grid[0] - 1e-9) or np.any(points[:, axis] > grid[-1] + 1e-9):
                raise InputError(f"device {self.role} at {self.corner}: {name} outside the table "
                                 f"({grid[0]:g} to {grid[-1]:g} V)")
        found = self._saturation[index](points)
        return {quantity: (np.exp(found[:, column]) if quantity in LOGARITHMIC else found[:, column])
                for column, quantity in enumerate(SATURATION)}

    def value(self, quantity, l_um, vgs, vds, vsb=0.0):
        """Saturation-table quantity; vgs may be an array. Voltages are magnitudes."""
        if quantity not in SATURATION:
            raise InputError(f"device table: no quantity {quantity}")
        result = self._lookup(l_um, vgs, vds, vsb)[quantity]
        return result if result.size > 1 else float(result[0])

    def operating_point(self, l_um, vgs, vds, vsb=0.0):
        point = {quantity: float(values[0]) for quantity, values in self._lookup(l_um, vgs, vds, vsb).items()}
        point.update(vgs=vgs, vds=vds, vsb=vsb, gm_id=point["gm"] / point["id"],
                     gm_gds=point["gm"] / point["gds"])
        return point

    def at_gm_id(self, gm_id, l_um, vds, vsb=0.0):
        """Operating point where gm/ID falls to the target, above the weak-inversion plateau."""
        vgs = np.asarray(self.data["vgs"], dtype=float)[1:]
        ratio = self.value("gm", l_um, vgs, vds, vsb) / self.value("id", l_um, vgs, vds, vsb)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if gm_id > falling[0] or gm_id < falling[-1]:
            raise InputError(f"device {self.role} at {self.corner}: gm/ID {gm_id:g} /V outside "
                             f"{falling[-1]:.3g} to {falling[0]:.3g} /V at L = {l_um:g} um")
        position = np.searchsorted(-falling, -gm_id)
        low, high = max(position - 1, 0), position
        span = falling[low] - falling[high]
        fraction = 0.0 if span == 0 else (falling[low] - gm_id) / span
        chosen = vgs[peak + low] + fraction * (vgs[peak + high] - vgs[peak + low])
        return self.operating_point(l_um, float(chosen), vds, vsb)

    def vds_range(self):
        grid = self.data["vds"]
        return float(grid[0]), float(grid[-1])

    def saturation_edge(self, l_um, vgs, vsb=0.0):
        """VDS at which gds is twice its value at half the supply, at the same VGS and VSB.

        gds is read on the table's VDS steps and interpolated in its logarithm between the
        two steps that straddle the crossing nearest below half the supply.
        """
        supply = float(self.kit["corner"][self.corner]["supply_v"])
        device = f"device {self.role} ({self.kit['device'][self.role]['model']}) at {self.corner}"
        try:
            l_um, vgs, vsb = float(l_um), float(vgs), float(vsb)
        except (TypeError, ValueError):
            raise InputError(f"{device}: saturation edge at L = {l_um!r} um, VGS = {vgs!r} V, VSB = {vsb!r} V: "
                             f"not a number") from None
        where = f"{device}: saturation edge at L = {l_um:g} um, VGS = {vgs:.4g} V, VSB = {vsb:.4g} V"
        if not all(math.isfinite(value) for value in (l_um, vgs, vsb)):
            raise InputError(f"{where}: not a finite input")
        try:
            index = self._length_index(l_um)
        except InputError:
            raise InputError(f"{where}: length not on the table grid "
                             f"({', '.join(f'{v:g}' for v in self.lengths)} um)") from None
        for name, value in (("vgs", vgs), ("vsb", vsb)):
            grid = self.data[name]
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                raise InputError(f"{where}: {name} outside the table ({grid[0]:g} to {grid[-1]:g} V)")

        grid = np.asarray(self.data["vds"], dtype=float)
        steps = np.append(grid[grid < supply / 2 - 1e-9], supply / 2)
        points = np.column_stack([np.full_like(steps, vsb), steps, np.full_like(steps, vgs)])
        column = SATURATION.index("gds")
        log_gds = self._saturation[index](points)[:, column]
        target = log_gds[-1] + math.log(2.0)
        for upper in range(len(steps) - 1, 0, -1):
            lower = upper - 1
            if log_gds[lower] >= target > log_gds[upper]:
                fraction = (log_gds[lower] - target) / (log_gds[lower] - log_gds[upper])
                return float(steps[lower] + fraction * (steps[upper] - steps[lower]))
        raise InputError(f"{where}: gds does not reach twice its value at {supply / 2:.3f} V "
                         f"between {steps[0]:.3f} V and {steps[-1]:.3f} V")

    def at_current(self, density, l_um, vds, vsb=0.0):
        """Operating point at a drain current per um, found on the VGS grid in log current.

        A VDS below the table's first step is looked up at that step; the caller keeps the
        true VDS, which is then far short of any headroom.
        """
        low, high = self.vds_range()
        looked = min(max(vds, low), high)
        vgs = np.asarray(self.data["vgs"], dtype=float)[1:]
        current = np.log(np.maximum(self.value("id", l_um, vgs, looked, vsb), FLOOR))
        # leakage can make the first steps flat, so only the rising part above them is used
        flat = np.nonzero(np.diff(current) <= 0)[0]
        first = int(flat[-1]) + 1 if flat.size else 0
        vgs, current = vgs[first:], current[first:]
        target = math.log(density) if density > 0 else -math.inf
        if current.size < 2 or not (current[0] <= target <= current[-1]):
            raise InputError(f"device {self.role} at {self.corner}: {density:.3g} A/um is outside the "
                             f"table at L = {l_um:g} um, VDS = {looked:.3f} V, VSB = {vsb:.3f} V")
        chosen = float(np.interp(target, current, vgs))
        point = self.operating_point(l_um, chosen, looked, vsb)
        point["vds"] = vds
        return point

    # ------------------------------------------------------------------ switch table
    def switch(self, l_um, source_v):
        """On-conductance and gate capacitances per um at a source voltage, gate at its on rail."""
        index = self._length_index(l_um)
        grid = self.data["switch_vs"]
        source_v = np.asarray(source_v, dtype=float)
        if np.any(source_v < grid[0] - 1e-9) or np.any(source_v > grid[-1] + 1e-9):
            raise InputError(f"device {self.role} at {self.corner}: switch level outside "
                             f"0 to {grid[-1]:g} V")
        return {quantity: np.interp(source_v, grid, self.data[f"{self.role}_switch_{quantity}"][index])
                for quantity in SWITCH}
