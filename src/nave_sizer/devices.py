# ======================================================================
#  devices.py  transistor lookups from the kit tables
# ======================================================================

import bisect
import functools
import itertools
import math
import zipfile

import numpy as np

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
    grid = tuple(len(stored[key]) for key in ("l_um", "vsb", "vds", "vgs"))
    shapes = {f"{role}_{quantity}": grid for role in roles for quantity in SATURATION}
    shapes.update({f"{role}_switch_{quantity}": (grid[0], len(stored["switch_vs"]))
                   for role in roles for quantity in SWITCH})
    for key, shape in shapes.items():
        if stored[key].shape != shape or not np.all(np.isfinite(stored[key])):
            raise InputError(f"kit table {path}: array {key} is not {' x '.join(map(str, shape))} finite "
                             f"numbers; run {command}")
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
    """A Device shared between callers, so that its tables are prepared once and the points that
    it has found are kept."""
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
        self._currents = {}
        self._edges = {}

    def _length_index(self, l_um):
        for index, length in enumerate(self.lengths):
            if abs(length - l_um) < 1e-6:
                return index
        raise InputError(f"device {self.role}: length {l_um:g} um is not on the table grid "
                         f"({', '.join(f'{v:g}' for v in self.lengths)})")

    @functools.cached_property
    def _saturation(self):
        """Each quantity of each length flattened over (VSB, VDS, VGS), so that a grid point is one
        index, the logarithmic ones as logarithms."""
        found = []
        for index in range(len(self.lengths)):
            entry = {}
            for quantity in SATURATION:
                values = np.asarray(self.data[f"{self.role}_{quantity}"][index], dtype=float)
                if quantity in LOGARITHMIC:
                    values = np.log(np.maximum(values, FLOOR))
                entry[quantity] = np.ascontiguousarray(values.ravel())
            found.append(entry)
        return found

    @functools.cached_property
    def _axes(self):
        return tuple(np.asarray(self.data[name], dtype=float) for name in ("vsb", "vds", "vgs"))

    @functools.cached_property
    def _lists(self):
        """The tables and axes as Python lists, for one point at a time."""
        tables = [{quantity: values.tolist() for quantity, values in entry.items()} for entry in self._saturation]
        return tables, tuple(axis.tolist() for axis in self._axes)

    @functools.cached_property
    def _strides(self):
        return (self._axes[1].size * self._axes[2].size, self._axes[2].size)

    # The lookups below all take the terms and products of the trilinear interpolation in
    # the order of scipy's RegularGridInterpolator, so that they give the same bits as it does.
    def _cell(self, axis, value):
        grid = self._axes[axis]
        cell = min(max(int(np.searchsorted(grid, value, side="right")) - 1, 0), grid.size - 2)
        low, high = float(grid[cell]), float(grid[cell + 1])
        step = (value - low) / (high - low)
        return cell, 1 - step, step

    def _interpolate(self, index, vsb, vds, vgs, quantities):
        """Quantities at arrays of points, every coordinate an array."""
        cells, weights = [], []
        for grid, values in zip(self._axes, (vsb, vds, vgs)):
            cell = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, grid.size - 2)
            step = (values - grid[cell]) / (grid[cell + 1] - grid[cell])
            cells.append((cell, cell + 1))
            weights.append((1 - step, step))
        return self._sum(index, cells, weights, quantities)

    def _sum(self, index, cells, weights, quantities):
        drain, gate = self._strides
        terms = []
        for corner in itertools.product((0, 1), repeat=3):
            terms.append((cells[0][corner[0]] * drain + cells[1][corner[1]] * gate + cells[2][corner[2]],
                          weights[0][corner[0]] * weights[1][corner[1]] * weights[2][corner[2]]))
        return self._accumulate(index, terms, quantities)

    def _accumulate(self, index, terms, quantities):
        """Each quantity as the sum of its table at the terms' rows times their weights, in order."""
        found = {}
        for quantity in quantities:
            values = self._saturation[index][quantity]
            total = values[terms[0][0]] * terms[0][1]
            for row, product in terms[1:]:
                total = total + values[row] * product
            found[quantity] = total
        return found

    def _gate_sweep(self, index, vsb, vds, vgs, quantities):
        """Quantities at one VSB and VDS and an array of VGS."""
        vsb_cell, vsb_rest, vsb_step = self._cell(0, vsb)
        vds_cell, vds_rest, vds_step = self._cell(1, vds)
        grid = self._axes[2]
        cell = np.clip(np.searchsorted(grid, vgs, side="right") - 1, 0, grid.size - 2)
        step = (vgs - grid[cell]) / (grid[cell + 1] - grid[cell])
        rest = 1 - step
        drain, gate = self._strides
        terms = []
        for vsb_high, vds_high in itertools.product((0, 1), repeat=2):
            weight = (vsb_step if vsb_high else vsb_rest) * (vds_step if vds_high else vds_rest)
            # a term of zero weight adds a zero, which leaves the sum as it is
            if weight == 0.0:
                continue
            row = (vsb_cell + vsb_high) * drain + (vds_cell + vds_high) * gate + cell
            terms += [(row, weight * rest), (row + 1, weight * step)]
        return self._accumulate(index, terms, quantities)

    def column(self, l_um, quantity, vds, vsb=0.0):
        """A quantity at every VGS step of the table, at one VDS and VSB.

        On a VGS step the upper neighbour's weight is zero, so of the eight terms of the
        interpolation only the four at that step remain, each a slice of the table."""
        index = self._length_index(l_um)
        try:
            vds, vsb = float(vds), float(vsb)
        except (TypeError, ValueError):
            raise InputError(f"device {self.role} at {self.corner}: gate sweep at VDS {vds!r}, VSB {vsb!r}: "
                             f"not a number") from None
        self._check((quantity,), {"vsb": vsb, "vds": vds})
        vsb_cell, vsb_rest, vsb_step = self._cell(0, vsb)
        vds_cell, vds_rest, vds_step = self._cell(1, vds)
        drain, gate = self._strides
        values = self._saturation[index][quantity]
        total = None
        for row, product in ((vsb_cell * drain + vds_cell * gate, vsb_rest * vds_rest),
                             (vsb_cell * drain + (vds_cell + 1) * gate, vsb_rest * vds_step),
                             ((vsb_cell + 1) * drain + vds_cell * gate, vsb_step * vds_rest),
                             ((vsb_cell + 1) * drain + (vds_cell + 1) * gate, vsb_step * vds_step)):
            if product == 0.0:
                continue
            term = values[row:row + gate] * product
            total = term if total is None else total + term
        return np.exp(total) if quantity in LOGARITHMIC else total

    def row(self, l_um, quantity, vgs, vsb=0.0):
        """A quantity at every VDS step of the table, at one VGS and VSB, from the four VDS rows of
        the table around that VGS and VSB."""
        index = self._length_index(l_um)
        try:
            vgs, vsb = float(vgs), float(vsb)
        except (TypeError, ValueError):
            raise InputError(f"device {self.role} at {self.corner}: drain sweep at VGS {vgs!r}, VSB {vsb!r}: "
                             f"not a number") from None
        self._check((quantity,), {"vsb": vsb, "vgs": vgs})
        vsb_cell, vsb_rest, vsb_step = self._cell(0, vsb)
        vgs_cell, vgs_rest, vgs_step = self._cell(2, vgs)
        drain, gate = self._strides
        values = self._saturation[index][quantity]
        total = None
        for vsb_high, vgs_high in itertools.product((0, 1), repeat=2):
            product = (vsb_step if vsb_high else vsb_rest) * (vgs_step if vgs_high else vgs_rest)
            if product == 0.0:
                continue
            start = (vsb_cell + vsb_high) * drain + vgs_cell + vgs_high
            term = values[start:start + drain:gate] * product
            total = term if total is None else total + term
        return np.exp(total) if quantity in LOGARITHMIC else total

    def _check(self, quantities, points):
        if not quantities:
            raise InputError("device table: no quantity asked for")
        for quantity in quantities:
            if quantity not in SATURATION:
                raise InputError(f"device table: no quantity {quantity}")
        for name, values in points.items():
            grid = self.data[name]
            if isinstance(values, float):
                low = high = values
            else:
                values = np.asarray(values, dtype=float)
                low, high = float(values.min()), float(values.max())
            if not (math.isfinite(low) and math.isfinite(high)):
                raise InputError(f"device {self.role} at {self.corner}: {name} is not a finite number")
            if low < grid[0] - 1e-9 or high > grid[-1] + 1e-9:
                raise InputError(f"device {self.role} at {self.corner}: {name} outside the table "
                                 f"({grid[0]:g} to {grid[-1]:g} V)")

    def lookup(self, l_um, vgs, vds, vsb=0.0, quantities=SATURATION):
        """Saturation-table quantities at arrays of points; vgs, vds and vsb broadcast against each
        other, and every quantity comes back as an array of their common shape."""
        index = self._length_index(l_um)
        try:
            vgs, vds, vsb = (np.asarray(value, dtype=float) for value in (vgs, vds, vsb))
            shape = np.broadcast_shapes(vgs.shape, vds.shape, vsb.shape)
        except (TypeError, ValueError) as error:
            raise InputError(f"device {self.role} at {self.corner}: lookup points are not numbers "
                             f"of one shape ({error})") from None
        if math.prod(shape) == 0:
            raise InputError(f"device {self.role} at {self.corner}: no point to look up")
        self._check(quantities, {name: float(value) if value.ndim == 0 else value
                                 for name, value in (("vsb", vsb), ("vds", vds), ("vgs", vgs))})
        if vsb.ndim == 0 and vds.ndim == 0:
            found = self._gate_sweep(index, float(vsb), float(vds), np.broadcast_to(vgs, shape).ravel(), quantities)
        else:
            points = [np.broadcast_to(value, shape).ravel() for value in (vsb, vds, vgs)]
            found = self._interpolate(index, *points, quantities)
        return {quantity: (np.exp(found[quantity]) if quantity in LOGARITHMIC else found[quantity]).reshape(shape)
                for quantity in quantities}

    def value(self, quantity, l_um, vgs, vds, vsb=0.0):
        """Saturation-table quantity; vgs, vds and vsb may be arrays. Voltages are magnitudes."""
        result = self.lookup(l_um, np.atleast_1d(vgs), vds, vsb, (quantity,))[quantity]
        return result if result.size > 1 else float(result.ravel()[0])

    def _one_point(self, index, vsb, vds, vgs):
        """Every quantity at one point, in Python floats."""
        tables, axes = self._lists
        cells, weights = [], []
        for grid, value in zip(axes, (vsb, vds, vgs)):
            cell = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
            step = (value - grid[cell]) / (grid[cell + 1] - grid[cell])
            cells.append((cell, cell + 1))
            weights.append((1 - step, step))
        drain, gate = self._strides
        rows, products = [], []
        for corner in itertools.product((0, 1), repeat=3):
            product = weights[0][corner[0]] * weights[1][corner[1]] * weights[2][corner[2]]
            if product != 0.0:
                rows.append(cells[0][corner[0]] * drain + cells[1][corner[1]] * gate + cells[2][corner[2]])
                products.append(product)
        found = {}
        for quantity in SATURATION:
            values = tables[index][quantity]
            total = values[rows[0]] * products[0]
            for row, product in zip(rows[1:], products[1:]):
                total = total + values[row] * product
            found[quantity] = total
        raised = np.exp(np.array([found[quantity] for quantity in LOGARITHMIC]))
        found.update(zip(LOGARITHMIC, raised.tolist()))
        return found

    def operating_point(self, l_um, vgs, vds, vsb=0.0):
        index = self._length_index(l_um)
        try:
            vgs, vds, vsb = float(vgs), float(vds), float(vsb)
        except (TypeError, ValueError):
            raise InputError(f"device {self.role} at {self.corner}: operating point at VGS {vgs!r}, VDS {vds!r}, "
                             f"VSB {vsb!r}: not a number") from None
        self._check(SATURATION, {"vsb": vsb, "vds": vds, "vgs": vgs})
        point = self._one_point(index, vsb, vds, vgs)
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
        key = (l_um, vgs, vsb)
        if key not in self._edges:
            self._edges[key] = self._saturation_edge(l_um, vgs, vsb)
        return self._edges[key]

    def _saturation_edge(self, l_um, vgs, vsb):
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
        log_gds = self._interpolate(index, np.full_like(steps, vsb), steps, np.full_like(steps, vgs), ("gds",))["gds"]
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
        key = (density, l_um, vds, vsb)
        if key not in self._currents:
            self._currents[key] = self._at_current(density, l_um, vds, vsb)
        return dict(self._currents[key])

    def _at_current(self, density, l_um, vds, vsb):
        low, high = self.vds_range()
        looked = min(max(vds, low), high)
        vgs = np.asarray(self.data["vgs"], dtype=float)[1:]
        current = np.log(np.maximum(self.column(l_um, "id", looked, vsb)[1:], FLOOR))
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
