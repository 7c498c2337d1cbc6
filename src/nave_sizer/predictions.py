# ======================================================================
#  predictions.py  predicted response, errors and specification rows
# ======================================================================

import math
from pathlib import Path

import numpy as np

from . import errors as study
from . import fir, tracking
from .settling_network import rebuilt
from .exceptions import InputError
from .kits import corner_names
from .spec import read_toml

SIDES = 2


# ---------------------------------------------------------------------- gain and settling into taps
def path_gain(figures):
    """Static gain of one amplifier: finite gain and the linear settling error left at the slot end."""
    return (1 - 1 / (figures["gain"] * figures["beta"])) * (1 - figures["error"])


def dropped(amplifier, corner, drop):
    """Accumulator figures at a corner with gm, and so gain and speed, lowered by drop."""
    figures = amplifier["corners"][corner]
    left = rebuilt(figures["network"], drop).error_after(figures["available_s"])
    gain = figures["gain"] * (1 - drop)
    return (1 - 1 / (gain * figures["beta"])) * (1 - left)


def transfers(kit, record, corner, frequencies_hz, wiring=True):
    """Each tap's tracking of a continuous input at a corner, one row a tap."""
    parts = tracking.elements(kit, record["switches"], record["capacitors"]["side_um"],
                              record["coefficients"]["counts"], record["tracking"]["clamps"], corner, wiring)
    return np.array([tracking.transfer(part, frequencies_hz) for part in parts])


def errors(kit, spec, schedule, record):
    block = spec["block"]
    response = spec["response"]
    found = record["coefficients"]
    counts = list(found["counts"])
    summing = found["summing_units"]
    bands = (block["input_rate_hz"], response["passband_hz"], found["stopbands_hz"], response["grid_hz"])
    accumulator = record["amplifiers"]["accumulator"]
    adder = record["amplifiers"]["adder"]

    # finite gain, settling and a continuous input at every corner
    rate = block["input_rate_hz"]
    stop = fir.stop_grid(found["stopbands_hz"], response["grid_hz"])
    corners = {}
    for name in corner_names(kit):
        path = path_gain(accumulator["corners"][name])
        total = path_gain(adder["corners"][name])
        taps = study.realised_taps(counts, summing, (path, path), total)
        corners[name] = dict(study.response(taps, *bands, block["gain_db"]), path_gain=path, adder_gain=total)
        continuous, where = tracking.attenuation(taps, transfers(kit, record, name, stop), stop, rate)
        schematic, _ = tracking.attenuation(taps, transfers(kit, record, name, stop, wiring=False), stop, rate)
        corners[name].update(atten_continuous_db=float(continuous), atten_continuous_hz=float(where),
                             atten_schematic_db=float(schematic))

    # gm drop in both accumulators and in one, at their binding corner
    drop = spec["errors"]["gm_drop"]
    binding = accumulator["binding_corner"]
    nominal = path_gain(accumulator["corners"][binding])
    lowered = dropped(accumulator, binding, drop)
    total = path_gain(adder["corners"][binding])
    cases = {}
    for case, gains in (("nominal", (nominal, nominal)), ("both", (lowered, lowered)),
                        ("one", (lowered, nominal))):
        taps = study.realised_taps(counts, summing, gains, total)
        cases[case] = dict(study.response(taps, *bands, block["gain_db"]), path_gains=list(gains))

    # capacitor mismatch
    sigma = study.unit_sigma(kit["capacitor"]["matching_pct_um"], record["capacitors"]["side_um"])
    settings = spec["errors"]
    monte = study.monte_carlo(schedule, counts, summing, sigma, settings["runs"], settings["seed"],
                              block["input_rate_hz"], response["passband_hz"], found["stopbands_hz"],
                              response["grid_hz"], settings["tone_hz"], gain_db=block["gain_db"],
                              attenuation_limit_db=response["attenuation_db"],
                              transfers=transfers(kit, record, kit["typical"], stop),
                              lag_sigmas_s=tracking.lag_sigmas(kit, record["switches"], record["capacitors"]["side_um"],
                                                               counts, record["tracking"]["clamps"], kit["typical"]))

    # fixed-pattern offsets
    offsets = offset_study(kit, spec, schedule, record, sigma)
    return {"corners": corners, "gm_drop": {"drop": drop, "corner": binding, "cases": cases},
            "unit_sigma": sigma, "monte_carlo": monte, "offsets": offsets}


def offset_study(kit, spec, schedule, record, sigma):
    """Amplifier offsets at three sigma of their pairs, all of one sign, copy injection spread and flip mismatch.

    One sign is the worst case for the DC at y, because both paths' offsets reach y with
    the same weight.
    """
    offsets = {}
    for name, amplifier in record["amplifiers"].items():
        pair = amplifier["devices"]["pair"]
        avt = kit["device"][pair["role"]]["avt_mv_um"] * 1e-3
        offsets[name] = 3 * math.sqrt(2) * avt / math.sqrt(pair["w_um"] * pair["l_um"])
    bottom = record["switches"]["bottom"]
    injected = max(bottom["injection_mv"].values()) * 1e-3 / bottom["events"]
    spread = spec["errors"]["injection_spread"] * injected
    summing = record["coefficients"]["summing_units"]
    flip = 3 * sigma * math.sqrt(2 / summing)
    counts = list(record["coefficients"]["counts"])
    path = offsets["accumulator"]
    found = study.offset_tones(schedule, counts, summing, (path, path), spread, flip, spec["errors"]["runs"],
                               spec["errors"]["seed"], full_scale_v=kit["full_scale_vppd"] / 2,
                               adder_offset_v=offsets["adder"])
    found.update(path_offset_v=path, adder_offset_v=offsets["adder"], copy_offset_sigma_v=spread,
                 flip_mismatch=flip)
    return found


# ---------------------------------------------------------------------- distortion
def third_harmonic(amplifier, corner):
    """Third harmonic of one amplifier's static error, as a fraction of a full-swing sine.

    With the incremental gain 1/A(v) = a0 + a2 v^2 of a differential output v, the input
    error is (a0 v + a2 v^3 / 3) and the output error that over beta, so a sine of peak V
    gives a third harmonic of a2 V^2 / (12 beta). a2 V^2 is the change of 1/A from the middle
    to the peak, the mean of the two single-ended peaks. Slewing adds an error that depends
    on the step; its change from a small step to the largest is added whole.
    """
    figures = amplifier["corners"][corner]
    beta = figures["beta"]
    middle = 1 / figures["gain"]
    peaks = sum(1 / gain for gain in figures["gain_peaks"]) / len(figures["gain_peaks"])
    static = abs(peaks - middle) / (12 * beta)
    phase = figures["network"]
    small = phase["step_v"] * 1e-3
    slewing = abs(rebuilt(phase).error_after(figures["available_s"])
                  - rebuilt(phase, step_v=small).error_after(figures["available_s"]))
    return static + slewing


# ---------------------------------------------------------------------- specification rows
def limits_file(spec, kit):
    """The locked limits of the kit, named relative to the working folder like the sizing source."""
    return Path(spec["rows"]["limits"].format(kit=kit["signoff_name"]))


def read_rows(path):
    entries = read_toml(path, "rows.limits").get("spec")
    if not isinstance(entries, list) or not entries:
        raise InputError(f"rows.limits: {path} holds no [[spec]] row")
    rows = []
    for entry in entries:
        if "name" not in entry or ("min" not in entry and "max" not in entry):
            raise InputError(f"rows.limits: {path}: a row without a name or a limit")
        rows.append(entry)
    return rows


def margin(value, row):
    """Distance to the limit, positive where the row is met."""
    return value - row["min"] if "min" in row else row["max"] - value


def extreme(values, row):
    """Corner and value that come closest to the row's limit."""
    pick = min if "min" in row else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def rows(kit, spec, record):
    path = limits_file(spec, kit)
    signoff = corner_names(kit, only="signoff")
    found = record["errors"]
    accumulator = record["amplifiers"].get("accumulator")
    monte = found.get("monte_carlo")
    predicted = {
        "passband_hi": lambda: {name: found["corners"][name]["passband_max_db"] for name in signoff},
        "passband_lo": lambda: {name: found["corners"][name]["passband_min_db"] for name in signoff},
        "attenuation": lambda: {name: min(found["corners"][name]["atten_min_db"],
                                          found["corners"][name]["atten_continuous_db"]) for name in signoff},
        "attenuation_mc": lambda: {"first 8 runs": min(monte["first_runs"]["atten_min_db"]),
                                   f"{monte['runs']} runs, 0.1 % quantile":
                                       monte["attenuation"]["quantile_01_db"]},
        "sfdr": lambda: {name: sfdr(record, name) for name in signoff},
        "settling": lambda: {name: 100 * accumulator["corners"][name]["error"] for name in signoff},
        "supply": lambda: {name: record["supply"]["corners"][name]["total_a"] * 1e6 for name in signoff},
        "area": lambda: {"estimate": area(record, spec)},
        "dr": lambda: {name: record["capacitors"]["corners"][name]["dr_db"] for name in signoff},
        "mismatch_spur": lambda: {"first 8 runs": max(monte["first_runs"]["tone_dbfs"]),
                                  f"{monte['runs']} runs, 99 % quantile": monte["tone"]["quantile_99_dbfs"]},
    }
    table = []
    for row in read_rows(path):
        if row["name"] not in predicted:
            raise InputError(f"rows.limits: {path}: no prediction for row {row['name']}")
        values = predicted[row["name"]]()
        where, value = extreme(values, row)
        table.append({"name": row["name"], "figure": row.get("figure", ""), "unit": row.get("unit", ""),
                      "limit": row.get("min", row.get("max")), "sense": "min" if "min" in row else "max",
                      "stretch": bool(row.get("stretch", False)), "where": where, "value": value,
                      "values": values, "margin": margin(value, row), "met": margin(value, row) >= 0})
    return {"source": spec["rows"]["limits"].format(kit=kit["signoff_name"]), "rows": table}


def sfdr(record, corner):
    """Spurious-free range of the amplifiers' third harmonics, added in the worst phase, in dB.

    Each path carries half of y with the same relative harmonic, so the accumulator role counts once.
    """
    worst = sum(third_harmonic(amplifier, corner) for amplifier in record["amplifiers"].values())
    return 200.0 if worst == 0 else -20 * math.log10(worst)


def area(record, spec):
    """Capacitor array with its ring and routing, amplifier devices and switches, in um2."""
    estimate = spec["area"]
    total = record["capacitors"]["array"]["area_um2"] * (1 + estimate["capbank_overhead"])
    for amplifier in record["amplifiers"].values():
        drawn = sum(device["w_um"] * device["l_um"] for device in amplifier["devices"].values())
        total += estimate["device_overhead"] * SIDES * amplifier["count"] * drawn
    for switch in record["switches"].values():
        drawn = sum(size["w_um"] * size["l_um"] for size in switch["sizes"].values())
        total += estimate["device_overhead"] * SIDES * switch["instances"] * drawn
    return total

