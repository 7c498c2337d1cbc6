# ======================================================================
#  fir.py  linear-phase FIR coefficients, polyphase split, spread
# ======================================================================

import itertools

import numpy as np
from scipy.optimize import linprog

from .exceptions import InfeasibleError, InputError


# ---------------------------------------------------------------------- responses
def frequency_response(h, frequencies_hz, rate_hz):
    """H(f) = sum_k h[k] exp(-j 2 pi f k / rate) for one or many coefficient rows."""
    h = np.asarray(h, dtype=float)
    k = np.arange(h.shape[-1])
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequencies_hz, dtype=float), k) / rate_hz)
    return h @ phase.T


def band_grid(low_hz, high_hz, step_hz):
    steps = (high_hz - low_hz) / step_hz
    if abs(steps - round(steps)) > 1e-9:
        raise InputError(f"band {low_hz:g} to {high_hz:g} Hz is not a whole number of "
                         f"{step_hz:g} Hz grid steps")
    return low_hz + step_hz * np.arange(int(round(steps)) + 1)


def stop_grid(stopbands, grid_hz):
    """Every grid point of every stopband, one array."""
    return np.concatenate([band_grid(low, high, grid_hz) for low, high in stopbands])


def alias_bands(rate_hz, decimation, passband_hz):
    """Bands that fold onto the passband after decimation, up to half the input rate."""
    output = rate_hz / decimation
    return [(k * output - passband_hz, k * output + passband_hz)
            for k in range(1, decimation // 2 + 1)]


def figures(h, rate_hz, passband_hz, stopbands, grid_hz, gain_db=0.0):
    """Passband extremes against the nominal gain and least attenuation against DC, in dB.

    h may hold one coefficient set or one set a row.
    """
    h = np.asarray(h, dtype=float)
    passband = np.abs(frequency_response(h, band_grid(0.0, passband_hz, grid_hz), rate_hz))
    stop = stop_grid(stopbands, grid_hz)
    stopband = np.abs(frequency_response(h, stop, rate_hz))
    dc = np.abs(h.sum(axis=-1))
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(passband) - gain_db
        attenuation = -20 * np.log10(stopband / dc[..., None])
    return {"passband_max_db": gain.max(axis=-1), "passband_min_db": gain.min(axis=-1),
            "atten_min_db": attenuation.min(axis=-1)}


def margins(found, limits):
    """Passband and attenuation margins in dB; negative where a row is not met."""
    passband = np.minimum(limits["passband_db"] - found["passband_max_db"],
                          found["passband_min_db"] + limits["passband_db"])
    return passband, found["atten_min_db"] - limits["attenuation_db"]


# ---------------------------------------------------------------------- ideal design
def check_taps(taps, decimation, taps_key, decimation_key):
    if taps < 2 or taps % 2:
        raise InputError(f"{taps_key}: {taps} taps, an even count of at least 2 is needed")
    if decimation < 2 or taps % decimation:
        raise InputError(f"{decimation_key}: a decimation of {decimation} does not divide {taps} taps")


def stop_weight(limits):
    """Stopband weight that makes the two limits equal in amplitude error."""
    return 10 ** (-limits["attenuation_db"] / 20) / (10 ** (limits["passband_db"] / 20) - 1)


def minimax(taps, rate_hz, passband_hz, stopbands, grid_hz, weight):
    """Symmetric even-length taps of DC gain 1 with the least weighted peak error (linear program)."""
    half = taps // 2
    offsets = (taps - 1) / 2 - np.arange(half)

    def amplitude(frequencies):
        return 2 * np.cos(2 * np.pi * np.outer(frequencies, offsets) / rate_hz)

    passband = amplitude(band_grid(0.0, passband_hz, grid_hz))
    stop = amplitude(stop_grid(stopbands, grid_hz))
    rows, bounds = [], []
    for row in passband:
        rows += [np.append(row, -1.0), np.append(-row, -1.0)]
        bounds += [1.0, -1.0]
    for row in stop:
        rows += [np.append(row, -weight), np.append(-row, -weight)]
        bounds += [0.0, 0.0]
    cost = np.zeros(half + 1)
    cost[-1] = 1.0
    result = linprog(cost, A_ub=np.array(rows), b_ub=np.array(bounds),
                     bounds=[(None, None)] * (half + 1), method="highs")
    if result.status != 0:
        raise InfeasibleError(f"fir: minimax design of {taps} taps did not solve ({result.message})")
    half_taps = result.x[:half]
    full = np.concatenate([half_taps, half_taps[::-1]])
    return full / full.sum()


# ---------------------------------------------------------------------- polyphase
def polyphase(h, decimation):
    """Path p holds h[p], h[p + D], h[p + 2D] and so on."""
    return [list(h[p::decimation]) for p in range(decimation)]


def check_paths(paths):
    reference = sorted(paths[0])
    for index, path in enumerate(paths[1:], start=1):
        if sorted(path) != reference:
            raise InfeasibleError(f"fir: path {index} holds other coefficients than path 0, so the "
                                  f"accumulators would not load equally")


def spread(values, summing=1.0):
    """Largest over least capacitor, the summing capacitor included."""
    magnitudes = np.abs(np.asarray(values, dtype=float))
    return float(max(summing, magnitudes.max()) / magnitudes.min())


# ---------------------------------------------------------------------- quantised design
def quantise(ideal, rate_hz, passband_hz, stopbands, grid_hz, limits, wanted, units, budget,
             reach, gain_db=0.0):
    """Integer unit counts near the ideal taps, with the quantisation inside the search.

    The ideal taps of DC gain 1 are scaled to the nominal gain first. Each candidate has a summing capacitor of N units and taps of n_k units, so h_k = n_k / N.
    The mid tap divides N, every tap keeps at least one unit, and units(counts, N) gives the
    candidate's total unit count. The best candidate has the largest smaller margin, each
    margin taken over its limit, and then the fewest units.
    """
    ideal = np.asarray(ideal, dtype=float) * 10 ** (gain_db / 20)
    taps = len(ideal)
    half = taps // 2
    best = None
    closest = None
    largest = 1
    while units(np.ones((1, taps), dtype=int), largest + 1)[0] <= budget:
        largest += 1

    for summing in range(2, largest + 1):
        centre = np.round(ideal[:half] * summing).astype(int)
        choices = [[c + d for d in range(-reach, reach + 1) if c + d != 0] for c in centre]
        counts = np.array(list(itertools.product(*choices)), dtype=int)
        counts = counts[summing % np.abs(counts[:, half - 1]) == 0]
        if len(counts) == 0:
            continue
        full = np.concatenate([counts, counts[:, ::-1]], axis=1)
        totals = units(full, summing)
        fits = totals <= budget
        if not fits.any():
            continue
        full, totals = full[fits], totals[fits]
        found = figures(full / summing, rate_hz, passband_hz, stopbands, grid_hz, gain_db)
        passband, attenuation = margins(found, limits)
        score = np.minimum(passband / limits["passband_db"], attenuation / limits["attenuation_db"])
        for index in range(len(full)):
            key = (float(score[index]), -int(totals[index]), -summing)
            candidate = (key, summing, full[index], int(totals[index]))
            if closest is None or key > closest[0]:
                closest = candidate
            if passband[index] >= wanted["passband_db"] and attenuation[index] >= wanted["attenuation_db"]:
                if best is None or key > best[0]:
                    best = candidate

    if best is None:
        detail = "no candidate fits the budget"
        if closest is not None:
            _, n, counts, _ = closest
            found = figures(counts / n, rate_hz, passband_hz, stopbands, grid_hz, gain_db)
            passband, attenuation = margins(found, limits)
            detail = (f"the closest has passband margin {float(passband):.3f} dB and attenuation "
                      f"margin {float(attenuation):.1f} dB")
        raise InfeasibleError(f"fir: no set of at most {budget} units meets the passband with "
                              f"{wanted['passband_db']} dB and the attenuation with "
                              f"{wanted['attenuation_db']} dB of margin; {detail}")
    _, summing, counts, total = best
    return {"summing_units": int(summing), "counts": [int(c) for c in counts], "units": int(total)}


# ---------------------------------------------------------------------- cascade
def cascade(stage_taps, single_taps, rate_hz, passband_hz, grid_hz, limits):
    """Decimators by 2 in cascade against one stage of the same total decimation."""
    weight = stop_weight(limits)
    stages = []
    rate = rate_hz
    for number, taps in enumerate(stage_taps, start=1):
        check_taps(taps, 2, f"cascade.stage_taps[{number - 1}]", "cascade.stage_taps")
        bands = alias_bands(rate, 2, passband_hz)
        h = minimax(taps, rate, passband_hz, bands, grid_hz, weight)
        found = figures(h, rate, passband_hz, bands, grid_hz)
        stages.append({"stage": number, "taps": taps, "rate_hz": rate, "ideal": h,
                       "spread": spread(h), "coefficient_spread": spread(h, summing=0.0),
                       "figures": {key: float(value) for key, value in found.items()}})
        rate /= 2

    decimation = 2 ** len(stage_taps)
    check_taps(single_taps, decimation, "cascade.single_taps", "cascade.single_taps")
    bands = alias_bands(rate_hz, decimation, passband_hz)
    overall = _cascade_figures(stages, rate_hz, passband_hz, bands, grid_hz)
    single = minimax(single_taps, rate_hz, passband_hz, bands, grid_hz, weight)
    single_found = figures(single, rate_hz, passband_hz, bands, grid_hz)
    return {
        "decimation": decimation,
        "stages":     stages,
        "overall":    overall,
        "single":     {"taps": single_taps, "ideal": single, "spread": spread(single),
                       "coefficient_spread": spread(single, summing=0.0),
                       "figures": {key: float(value) for key, value in single_found.items()}},
    }


def _cascade_figures(stages, rate_hz, passband_hz, bands, grid_hz):
    passband = band_grid(0.0, passband_hz, grid_hz)
    stop = stop_grid(bands, grid_hz)
    response_pass = np.ones(len(passband), dtype=complex)
    response_stop = np.ones(len(stop), dtype=complex)
    for stage in stages:
        response_pass *= frequency_response(stage["ideal"], passband, stage["rate_hz"])
        response_stop *= frequency_response(stage["ideal"], stop, stage["rate_hz"])
    gain = 20 * np.log10(np.abs(response_pass))
    attenuation = -20 * np.log10(np.abs(response_stop) / np.abs(response_pass[0]))
    return {"passband_max_db": float(gain.max()), "passband_min_db": float(gain.min()),
            "atten_min_db": float(attenuation.min())}
