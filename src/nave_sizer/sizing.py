# ======================================================================
#  sizing.py  the method from specification to sizes, one kit
# ======================================================================

import numpy as np

from . import capacitors, fir
from .kits import corner_names, load_kit
from .switches import size_switches

SIGNIFICANT = 6


def tidy(value):
    """JSON-ready copy with floats to six significant digits, so records compare as text."""
    if isinstance(value, dict):
        return {key: tidy(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [tidy(item) for item in value]
    if isinstance(value, np.ndarray):
        return [tidy(item) for item in value.tolist()]
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{SIGNIFICANT}g}")
    return value


def scalar_figures(found):
    return {key: float(value) for key, value in found.items()}


# ---------------------------------------------------------------------- coefficients
def coefficients(spec):
    block = spec["block"]
    response = spec["response"]
    wanted = spec["capacitors"]
    rate = block["input_rate_hz"]
    decimation = block["decimation"]
    limits = {"passband_db": response["passband_db"], "attenuation_db": response["attenuation_db"]}
    margins_wanted = {"passband_db": response["passband_margin_db"],
                      "attenuation_db": response["attenuation_margin_db"]}
    stopbands = fir.alias_bands(rate, decimation, response["passband_hz"])
    bands = (rate, response["passband_hz"], stopbands, response["grid_hz"])

    ideal = fir.minimax(block["taps"], *bands, fir.stop_weight(limits))
    ideal_found = fir.figures(ideal, *bands, block["gain_db"])

    def units(counts, summing):
        return capacitors.bank_units(counts, summing, decimation, wanted["adder_ratio"])

    chosen = fir.quantise(ideal, *bands, limits, margins_wanted, units, wanted["unit_budget"],
                          wanted["search_units"], block["gain_db"])
    counts = np.array(chosen["counts"])
    summing = chosen["summing_units"]
    quantised = counts / summing
    found = fir.figures(quantised, *bands, block["gain_db"])
    passband_margin, attenuation_margin = fir.margins(found, limits)
    paths = fir.polyphase(list(counts), decimation)
    fir.check_paths(paths)
    return {
        "stopbands_hz":        stopbands,
        "ideal":               ideal,
        "ideal_figures":       scalar_figures(ideal_found),
        "counts":              counts,
        "summing_units":       summing,
        "quantised":           quantised,
        "figures":             scalar_figures(found),
        "margins_db":          {"passband": float(passband_margin),
                                "attenuation": float(attenuation_margin)},
        "dc_gain":             float(quantised.sum()),
        "paths":               paths,
        "spread":              {"ideal": fir.spread(ideal),
                                "ideal_coefficients": fir.spread(ideal, summing=0.0),
                                "quantised": fir.spread(counts, summing=summing),
                                "quantised_coefficients": fir.spread(counts, summing=0.0)},
    }


# ---------------------------------------------------------------------- one kit
def size(spec, kit_name):
    kit = load_kit(kit_name)
    block = spec["block"]
    decimation = block["decimation"]
    found = coefficients(spec)
    counts = found["counts"]
    summing = found["summing_units"]

    units = capacitors.size_units(kit, corner_names(kit), corner_names(kit, only="sized"), counts,
                                  summing, decimation, spec["capacitors"])
    units["banks"] = capacitors.banks(counts, summing, decimation)
    loads = {"copy": int(np.abs(counts).max()), "summing": summing, "adder": units["adder_units"]}
    switches, cells = size_switches(kit, spec, units["side_um"], loads)

    response = spec["response"]
    limits = {"passband_db": response["passband_db"], "attenuation_db": response["attenuation_db"]}
    study = fir.cascade(spec["cascade"]["stage_taps"], spec["cascade"]["single_taps"],
                        block["input_rate_hz"], response["passband_hz"], response["grid_hz"], limits)
    return kit, {
        "corners":      {name: dict(kit["corner"][name]) for name in corner_names(kit)},
        "coefficients": found,
        "capacitors":   units,
        "switches":     switches,
        "cascade":      study,
        "cells":        cells,
    }
