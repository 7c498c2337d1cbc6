# ======================================================================
#  capacitors.py  unit capacitor, rotating banks, array count and area
# ======================================================================

import math

import numpy as np

from .exceptions import InfeasibleError

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


# ---------------------------------------------------------------------- unit capacitor
def unit_capacitance_ff(capacitor, side_um, corner="nominal"):
    """Capacitance of one square unit of the given side at a capacitor corner."""
    area = capacitor["area_ff_um2"][corner]
    edge = capacitor["edge_um"][corner]
    perimeter = capacitor["perimeter_ff_um"][corner]
    return area * (side_um + edge) ** 2 + perimeter * 4 * side_um


def side_for(capacitor, target_ff, corner="nominal"):
    """Least side on the layout grid, at least the drawable minimum, that holds target_ff."""
    area = capacitor["area_ff_um2"][corner]
    edge = capacitor["edge_um"][corner]
    perimeter = capacitor["perimeter_ff_um"][corner]
    # area s^2 + (2 area edge + 4 perimeter) s + area edge^2 - target = 0
    b = 2 * area * edge + 4 * perimeter
    c = area * edge ** 2 - target_ff
    exact = (-b + math.sqrt(b * b - 4 * area * c)) / (2 * area) if target_ff > 0 else 0.0
    grid = capacitor["grid_um"]
    side = max(capacitor["side_min_um"], math.ceil(exact / grid - 1e-9) * grid)
    return round(side, 6)


def plate_capacitance(kit, side_um, units):
    """Bottom plate to substrate of a capacitor of the given count of units, in F."""
    parasitics = kit["parasitics"]
    one = parasitics["bottom_area_ff_um2"] * side_um ** 2 + parasitics["bottom_perimeter_ff_um"] * 4 * side_um
    return units * one * 1e-15


# ---------------------------------------------------------------------- rotating banks
def copies(path_taps):
    """Tap j of a path holds its sample for j output periods, so it has j + 1 copies."""
    return [j + 1 for j in range(path_taps)]


def adder_units(summing_units, ratio):
    return max(1, int(round(ratio * summing_units)))


def bank_units(counts, summing_units, decimation, adder_ratio):
    """Total units over both sides for one coefficient set a row of counts."""
    counts = np.atleast_2d(np.asarray(counts))
    per_side = np.zeros(len(counts), dtype=int)
    for p in range(decimation):
        path = np.abs(counts[:, p::decimation])
        per_side += path @ np.array(copies(path.shape[1]))
    per_side += decimation * summing_units + decimation * adder_units(summing_units, adder_ratio)
    return 2 * per_side


def banks(counts, summing_units, decimation):
    """Units per tap and copy of each path, with the sign that the input wiring gives."""
    paths = []
    for p in range(decimation):
        path = counts[p::decimation]
        paths.append([{"tap": p + decimation * j, "units": abs(int(n)), "sign": 1 if n > 0 else -1,
                       "copies": j + 1}
                      for j, n in enumerate(path)])
    return paths


# ---------------------------------------------------------------------- noise
def noise_weight(counts, summing_units, adder, decimation, factor):
    """Output noise power of one side in units of kT / C_unit.

    Each coefficient copy that dumps brings kT C_k of charge noise into C_I and each adder
    capacitor brings kT / C_A, in each of its two phases, which the phase factor counts.
    The reset of each C_I leaves kT / C_I on it once.
    """
    copies = float(np.abs(np.asarray(counts)).sum()) / summing_units ** 2
    return factor * (copies + decimation / adder) + decimation / summing_units


def output_noise_v2(weight, unit_f, temp_c):
    """Differential output noise power, both sides, in V^2."""
    return 2 * BOLTZMANN * (temp_c + KELVIN) * weight / unit_f


def signal_power_v2(full_scale_vppd):
    return (full_scale_vppd / 2) ** 2 / 2


def dynamic_range_db(full_scale_vppd, noise_v2):
    return 10 * math.log10(signal_power_v2(full_scale_vppd) / noise_v2)


# ---------------------------------------------------------------------- sizing
def worst(values, pick=max):
    """Name and value of the worst entry of a {name: value} table; the first name wins a tie."""
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def size_units(kit, corners, sized, counts, summing_units, decimation, wanted):
    """Unit side from kT/C at the worst sized corner, then the figures at every corner."""
    capacitor = kit["capacitor"]
    adder = adder_units(summing_units, wanted["adder_ratio"])
    weight = noise_weight(counts, summing_units, adder, decimation, wanted["noise_factor"])
    allowed = signal_power_v2(kit["full_scale_vppd"]) / 10 ** ((wanted["dr_db"] + wanted["dr_margin_db"]) / 10)

    # unit capacitance needed at each corner, then the side that gives it there
    needed = {}
    sides = {}
    for name in sized:
        corner = kit["corner"][name]
        unit_f = 2 * BOLTZMANN * (corner["temp_c"] + KELVIN) * weight / allowed
        needed[name] = unit_f * 1e15
        sides[name] = side_for(capacitor, needed[name], corner["capacitor"])
    binding, side = worst(sides)

    figures = {}
    for name in corners:
        corner = kit["corner"][name]
        unit_ff = unit_capacitance_ff(capacitor, side, corner["capacitor"])
        noise = output_noise_v2(weight, unit_ff * 1e-15, corner["temp_c"])
        figures[name] = {"unit_ff": unit_ff, "summing_ff": unit_ff * summing_units,
                         "adder_ff": unit_ff * adder, "noise_uv": math.sqrt(noise) * 1e6,
                         "dr_db": dynamic_range_db(kit["full_scale_vppd"], noise)}
    least_name, least_dr = worst({name: figures[name]["dr_db"] for name in sized}, pick=min)
    if least_dr < wanted["dr_db"] + wanted["dr_margin_db"] - 1e-9:
        raise InfeasibleError(f"capacitors: dynamic range {least_dr:.2f} dB at {least_name} is under "
                              f"{wanted['dr_db'] + wanted['dr_margin_db']} dB with a {side} um unit")

    units = int(bank_units(counts, summing_units, decimation, wanted["adder_ratio"])[0])
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    pitch = side + capacitor["spacing_um"]
    return {
        "side_um":          side,
        "binding_corner":   binding,
        "needed_unit_ff":   needed,
        "noise_weight":     weight,
        "summing_units":    summing_units,
        "adder_units":      adder,
        "units":            units,
        "array":            {"rows": rows, "columns": columns,
                             "dummies": (rows + 2) * (columns + 2) - units,
                             "pitch_um": pitch,
                             "area_um2": (rows + 2) * pitch * (columns + 2) * pitch},
        "corners":          figures,
        "least_dr":         {"corner": least_name, "dr_db": least_dr},
    }
