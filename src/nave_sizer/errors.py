# ======================================================================
#  errors.py  coefficient errors, mismatch and fixed-pattern tones
# ======================================================================

import math

import numpy as np

from . import fir, phases, tracking
from .exceptions import InputError

SIDES      = 2
FIRST_RUNS = 8


# ---------------------------------------------------------------------- gain deviation
def realised_taps(counts, summing_units, path_gains, adder_gain):
    """Taps h'[k] = n[k] / N_I * g[k % 2] * g_A with static path and adder gain factors.

    An amplifier of open-loop gain A and feedback factor beta transfers a charge with the
    factor 1 / (1 + 1 / (A beta)). An accumulator that settles linearly to a fraction
    epsilon short of its final value transfers it with 1 - epsilon, because it starts from
    reset every output period and takes all of its dumps in one phase. Both are static
    factors, so they scale the taps of their path (path p holds the taps k with k % 2 = p)
    or, for the adder, every tap.
    """
    counts = _counts(counts)
    summing_units = _whole(summing_units, "summing_units")
    gains = np.asarray(path_gains, dtype=float)
    if gains.shape != (phases.PATHS,) or not np.all(np.isfinite(gains)):
        raise InputError(f"path_gains: expected {phases.PATHS} finite gains, found {path_gains!r}")
    adder_gain = _finite(adder_gain, "adder_gain")
    path = np.arange(len(counts)) % phases.PATHS
    return counts / summing_units * gains[path] * adder_gain


def response(h, rate_hz, passband_hz, stopbands, grid_hz, gain_db=0.0):
    """Passband extremes and least attenuation of one coefficient set, in dB."""
    found = fir.figures(np.asarray(h, dtype=float), rate_hz, passband_hz, stopbands, grid_hz, gain_db)
    return {key: float(value) for key, value in found.items()}


# ---------------------------------------------------------------------- unit mismatch
def unit_sigma(matching_pct_um, side_um):
    """Relative standard deviation of one square unit, sigma = A_C / side / 100.

    This is the Pelgrom area law sigma = A_C / sqrt(area) for a square unit, with the
    matching coefficient A_C in % um taken for a single capacitor.
    """
    matching = _finite(matching_pct_um, "matching_pct_um")
    if matching < 0:
        raise InputError(f"matching_pct_um: {matching} is negative")
    return matching / _positive(side_um, "side_um") / 100


def draw_capacitors(schedule, counts, summing_units, sigma_unit, runs, rng):
    """Copy and summing capacitances of both sides, one value a run, in units.

    Every unit is 1 + sigma N(0, 1), drawn independently. A copy of |n| units and a summing
    capacitor of N_I units are each the sum of their own units. The draws are taken side by
    side in the order path, tap, copy and then path, summing capacitor.
    """
    counts = _counts(counts, schedule)
    summing_units = _whole(summing_units, "summing_units")
    sigma_unit = _sigma(sigma_unit, "sigma_unit")
    runs = _whole(runs, "runs")
    taps = schedule["path_taps"]

    sizes = [abs(int(counts[p + phases.PATHS * j])) for p in range(phases.PATHS)
             for j in range(taps) for _ in range(j + 1)]
    sizes += [summing_units] * (phases.PATHS * len(phases.CAPS))
    units = 1 + sigma_unit * rng.standard_normal((runs, SIDES, sum(sizes)))
    starts = np.concatenate(([0], np.cumsum(sizes)[:-1]))
    grouped = np.add.reduceat(units, starts, axis=-1)

    sides = []
    for side in range(SIDES):
        values = iter(grouped[:, side, :].T)
        copy_f = [[[next(values) for _ in range(j + 1)] for j in range(taps)] for _ in range(phases.PATHS)]
        summing_f = [{cap: next(values) for cap in phases.CAPS} for _ in range(phases.PATHS)]
        sides.append((copy_f, summing_f))
    return sides


def nominal_sides(schedule, counts, summing_units):
    """Both sides at their nominal capacitances, as arrays of one run."""
    copy_f, _, summing_f = phases.nominal_capacitors(schedule, _counts(counts, schedule), summing_units)
    copy_f = [[[np.array([value]) for value in tap] for tap in path] for path in copy_f]
    summing_f = [{cap: np.array([value]) for cap, value in path.items()} for path in summing_f]
    return [(copy_f, summing_f), _copy_side(copy_f, summing_f)]


def _copy_side(copy_f, summing_f):
    return ([[[value.copy() for value in tap] for tap in path] for path in copy_f],
            [{cap: value.copy() for cap, value in path.items()} for path in summing_f])


# ---------------------------------------------------------------------- time-varying taps
def rotation_taps(schedule, counts, sides):
    """Taps h_r[k] of each output phase r of the rotation, differential, one set a run.

    y[m] = sum_k h_r[k] x[2m - k] with r = m mod R. Each side's taps come from the charge
    flow of the phase plan with an impulse at each of the 2 R input periods of one
    rotation. The impulse at input period n gives h_r[2m - n] at output m, and with
    m = r or r + R every pair (r, k) is read once. With the plan of phases.py this gives
    h_r[2j + p] = s C_{p,j,c} / C_0, with copy c = (r + 1 - p) mod (j + 1), the tap's sign s
    and path 0's capacitor a for even r and b for odd r. A negative tap takes its input from
    the other side, so the differential taps are the mean of the two sides' taps.
    """
    counts = _counts(counts, schedule)
    rotation = schedule["rotation_outputs"]
    periods = phases.PATHS * rotation
    taps = len(counts)
    _, sign, _ = phases.nominal_capacitors(schedule, counts, 1)

    # one impulse row per input period
    outputs = rotation + taps // phases.PATHS
    impulses = np.zeros((periods, phases.PATHS * outputs + 2))
    impulses[np.arange(periods), np.arange(periods)] = 1.0

    phase, tap = np.meshgrid(np.arange(rotation), np.arange(taps), indexing="ij")
    output = np.where(phases.PATHS * phase >= tap, phase, phase + rotation)
    start = phases.PATHS * output - tap

    # runs along the first axis and impulses along the second
    found = 0.0
    for copy_f, summing_f in sides:
        runs = max(np.size(value) for path in summing_f for value in path.values())
        shape = (runs, periods)
        copies = [[[_across(value, shape) for value in tap_copies] for tap_copies in path] for path in copy_f]
        summing = [{cap: _across(value, shape) for cap, value in path.items()} for path in summing_f]
        y = phases.ideal_output(schedule, copies, sign, summing, impulses)
        found = found + y[:, start, output]
    return found / len(sides)


def _across(value, shape):
    return np.broadcast_to(np.reshape(np.asarray(value, dtype=float), (-1, 1)), shape)


# ---------------------------------------------------------------------- fixed-pattern tones
def tone_frequencies(tone_hz, output_rate_hz, rotation):
    """Tone q lies at f + q f_out / R, folded into 0 to f_out / 2."""
    shifted = np.mod(tone_hz + np.arange(rotation) * output_rate_hz / rotation, output_rate_hz)
    return np.minimum(shifted, output_rate_hz - shifted)


def rotation_figures(rotation_h, rate_hz, passband_hz, stopbands, grid_hz, tone_hz, gain_db=0.0, transfers=None,
                     lags_s=None):
    """Response of the mean taps and fixed-pattern tones of a sine, one value a run.

    The mean taps over the rotation are what impulses on every input phase read from y.
    For x[n] = exp(j 2 pi f n / f_s), y[m] = exp(j 2 pi f 2m / f_s) G_r(f) with
    G_r(f) = sum_k h_r[k] exp(-j 2 pi f k / f_s). Writing G_r as its DFT over r,
    G_r = sum_q G_q exp(j 2 pi q r / R) with G_q = (1 / R) sum_r G_r exp(-j 2 pi q r / R),
    puts the signal at f with G_0 and a tone at f + q f_out / R with G_q. h_r is real, so
    the negative frequency of a real sine gives the mirrored tones with the same
    magnitudes, and a sine of amplitude 1 gives tones of amplitude |G_q| as long as no two
    fall together. That holds when f is no multiple of f_out / (2 R).

    transfers, each tap's tracking G_k(f) on the stopband grid, add the least attenuation of a
    continuous input, sum_k h_k exp(-j 2 pi f k / f_s) G_k(f) over the same mean taps. lags_s,
    one a run and tap, moves each tap's lag, the mean over its copies as the rotation reads it.
    """
    rotation_h = np.asarray(rotation_h, dtype=float)
    rotation = rotation_h.shape[-2]
    output_rate = rate_hz / phases.PATHS
    _check_tone(tone_hz, rate_hz, output_rate, rotation)

    taps = rotation_h.mean(axis=-2)
    found = fir.figures(taps, rate_hz, passband_hz, stopbands, grid_hz, gain_db)

    gains = fir.frequency_response(rotation_h, [tone_hz], rate_hz)[..., 0]
    terms = np.abs(np.fft.fft(gains, axis=-1)) / rotation
    frequencies = tone_frequencies(tone_hz, output_rate, rotation)
    largest = 1 + np.argmax(terms[..., 1:], axis=-1)
    continuous = {}
    if transfers is not None:
        stop = fir.stop_grid(stopbands, grid_hz)
        if lags_s is not None:
            transfers = tracking.lagged(transfers, stop, lags_s)
        continuous["atten_continuous_db"] = tracking.attenuation(taps, transfers, stop, rate_hz)[0]
    return {
        "rotation_taps":       rotation_h,
        "taps":                taps,
        "passband_max_db":     found["passband_max_db"],
        "passband_min_db":     found["passband_min_db"],
        "atten_min_db":        found["atten_min_db"],
        "signal":              terms[..., 0],
        "tones":               terms[..., 1:],
        "tone_frequencies_hz": frequencies[1:],
        "tone":                np.take_along_axis(terms, largest[..., None], axis=-1)[..., 0],
        "tone_hz":             frequencies[largest],
        **continuous,
    }


def _check_tone(tone_hz, rate_hz, output_rate, rotation):
    tone_hz = _finite(tone_hz, "tone_hz")
    if not 0 < tone_hz < rate_hz / 2:
        raise InputError(f"tone_hz: {tone_hz:g} Hz is outside 0 to {rate_hz / 2:g} Hz")
    spacing = output_rate / (2 * rotation)
    if abs(tone_hz / spacing - round(tone_hz / spacing)) < 1e-9:
        raise InputError(f"tone_hz: {tone_hz:g} Hz is a multiple of {spacing:g} Hz, where "
                         f"fixed-pattern tones fall on the signal or on each other")


def decibels(amplitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude)


# ---------------------------------------------------------------------- Monte Carlo
_ROTATIONS = {}


def monte_carlo(schedule, counts, summing_units, sigma_unit, runs, seed, rate_hz, passband_hz, stopbands,
                grid_hz, tone_hz, gain_db=0.0, attenuation_limit_db=40.0, transfers=None, lag_sigmas_s=None):
    """Response and fixed-pattern tones of random unit capacitors on both sides.

    Each run draws every unit of both sides (draw_capacitors), finds the time-varying
    taps of the rotation (rotation_taps) and their figures (rotation_figures). The tones
    are in dBFS of an input sine of amplitude 1. With transfers, the attenuation of a run is
    the lesser of its taps' and of a continuous input's, and with lag_sigmas_s (one copy's lag
    sigma for each tap) every copy's lag is drawn too, after the capacitors, and each tap takes
    the mean over its copies.
    """
    runs = _whole(runs, "runs")
    seed = _whole(seed, "seed", least=0)
    _check_tone(tone_hz, rate_hz, rate_hz / phases.PATHS, schedule["rotation_outputs"])
    rng = np.random.default_rng(seed)
    sides = draw_capacitors(schedule, counts, summing_units, sigma_unit, runs, rng)
    lags = None
    if lag_sigmas_s is not None:
        copies = np.array([tracking.copies_of(tap) for tap in range(len(counts))])
        lags = np.asarray(lag_sigmas_s, dtype=float) / np.sqrt(copies) * rng.standard_normal((runs, len(counts)))
    # The taps of a draw are the same for every amplifier that the sizing tries, so they are
    # kept by the draw's inputs and only their figures are found again.
    key = (repr(sorted(schedule["signals"].items())), schedule["rotation_outputs"], schedule["path_taps"],
           tuple(int(count) for count in counts), summing_units, float(sigma_unit), runs, seed)
    if key not in _ROTATIONS:
        _ROTATIONS[key] = rotation_taps(schedule, counts, sides)
        _ROTATIONS[key].setflags(write=False)
    found = rotation_figures(_ROTATIONS[key], rate_hz, passband_hz, stopbands,
                             grid_hz, tone_hz, gain_db, transfers, lags)
    return dict(runs=runs, seed=seed, sigma_unit=float(sigma_unit),
                **summarise(found, attenuation_limit_db))


def summarise(found, attenuation_limit_db=40.0):
    """Least and quantiles of the attenuation, passband extremes and largest tones over runs."""
    taps = np.asarray(found["atten_min_db"], dtype=float)
    attenuation = taps
    if "atten_continuous_db" in found:
        attenuation = np.minimum(taps, np.asarray(found["atten_continuous_db"], dtype=float))
    tone = np.asarray(found["tone"], dtype=float)
    largest = int(np.argmax(tone))
    least, quantile_01, quantile_1, median = np.quantile(attenuation, [0.0, 0.001, 0.01, 0.5])
    tone_99, tone_median = np.quantile(tone, [0.99, 0.5])
    return {
        "attenuation": {
            "least_db":       float(least),
            "quantile_01_db": float(quantile_01),
            "quantile_1_db":  float(quantile_1),
            "median_db":      float(median),
            "limit_db":       float(attenuation_limit_db),
            "under_limit":    int(np.count_nonzero(attenuation < attenuation_limit_db)),
        },
        "taps": {
            "least_db":       float(np.min(taps)),
            "quantile_01_db": float(np.quantile(taps, 0.001)),
        },
        "passband": {
            "max_db": float(np.max(found["passband_max_db"])),
            "min_db": float(np.min(found["passband_min_db"])),
        },
        "tone": {
            "largest_dbfs":     float(decibels(tone[largest])),
            "largest_hz":       float(np.asarray(found["tone_hz"])[largest]),
            "quantile_99_dbfs": float(decibels(tone_99)),
            "median_dbfs":      float(decibels(tone_median)),
        },
        "first_runs": {
            "atten_min_db": [float(value) for value in attenuation[:FIRST_RUNS]],
            "tone_dbfs":    [float(value) for value in decibels(tone[:FIRST_RUNS])],
        },
    }


# ---------------------------------------------------------------------- offsets
def offset_output(schedule, counts, summing_units, path_offset_v, copy_offset_v, flip_mismatch,
                  adder_offset_v=0.0):
    """Output y over one rotation with no input, from amplifier and copy offsets, in V.

    A copy of |n| units that dumps into path p, whose amplifier input sits at its offset
    V_os,p, draws the charge V_os,p |n| C_u, the same for either sign of tap. The path
    output is then P_p = V_os,p (1 + sum |e_p| / N_I), but the summing capacitor holds only
    the drawn charge, because the offset itself lies across the amplifier input and not
    across the capacitor. Flipping path 0's capacitor round the adder and dumping path 1's
    into it therefore gives y_r = (V_os,0 sum |e_0| + V_os,1 sum |e_1| + sum_c q_c) / C_r,
    with q_c = N_I v_c for the copies c that dump for output r and v_c their offsets
    referred to y. Path 0's capacitors are a = N_I (1 + delta / 2) in even and
    b = N_I (1 - delta / 2) in odd output periods. These charges follow the same flow
    as the signal, so they are found with the charge flow of the phase plan at a constant
    input of 1 and every copy's charge in place of its capacitance.

    The adder's own offset V_os,A sits on its input, and path 1's capacitor arrives with its
    summing plate at V_os,1 rather than V_os,A, so it adds V_os,A (1 + N_I / C_r) to y_r.
    """
    counts = _counts(counts, schedule)
    summing_units = _whole(summing_units, "summing_units")
    offsets = np.broadcast_to(np.asarray(path_offset_v, dtype=float), (phases.PATHS,))
    if not np.all(np.isfinite(offsets)):
        raise InputError(f"path_offset_v: {path_offset_v!r} is not finite")
    delta = _finite(flip_mismatch, "flip_mismatch")
    if abs(delta) >= 2:
        raise InputError(f"flip_mismatch: {delta} leaves a flip capacitor without capacitance")
    rotation = schedule["rotation_outputs"]
    taps = schedule["path_taps"]

    charges = [[[abs(counts[p + phases.PATHS * j]) * offsets[p]
                 + summing_units * np.asarray(copy_offset_v[p][j][c], dtype=float)
                 for c in range(j + 1)] for j in range(taps)] for p in range(phases.PATHS)]
    runs = np.broadcast_shapes(*(np.shape(value) for path in charges for tap in path for value in tap))
    charges = [[[np.broadcast_to(value, runs) for value in tap] for tap in path] for path in charges]
    sign = [[1.0] * taps for _ in range(phases.PATHS)]
    flip = {"a": summing_units * (1 + delta / 2), "b": summing_units * (1 - delta / 2)}
    summing = [{cap: np.full(runs, flip[cap] if p == 0 else summing_units) for cap in phases.CAPS}
               for p in range(phases.PATHS)]

    # the second rotation, after every copy has dumped once
    y = phases.ideal_output(schedule, charges, sign, summing, np.ones(2 * phases.PATHS * rotation + 2))
    adder = _finite(adder_offset_v, "adder_offset_v")
    divisors = np.array([flip["a"] if r % 2 == 0 else flip["b"] for r in range(rotation)])
    return y[..., rotation:2 * rotation] + adder * (1 + summing_units / divisors)


def offset_tones(schedule, counts, summing_units, path_offset_v, copy_offset_sigma_v, flip_mismatch, runs,
                 seed, full_scale_v, adder_offset_v=0.0):
    """DC and largest fixed-pattern tone at y with no input, over random copy offsets.

    From offset_output, the path offsets alone give the DC
    (V_os,0 sum |e_0| + V_os,1 sum |e_1|) / N_I, because the adder takes the charge of both
    paths every output period. Each copy adds its own offset, drawn once a run with the
    given sigma and repeated every time it dumps, so the j + 1 copies of tap j give tones at
    multiples of f_out / (j + 1). With the flip mismatch delta, y alternates between the
    charge over a and over b, and the path offsets give a tone at f_out / 2 of amplitude
    Q delta / (2 N_I (1 - delta^2 / 4)), with Q the charge of both paths' offsets. The
    tones of a real sequence over R output periods are 2 |Y_q| for q = 1 to R / 2 - 1 and
    |Y_q| at q = R / 2, with Y_q = (1 / R) sum_r y_r exp(-j 2 pi q r / R).
    """
    runs = _whole(runs, "runs")
    seed = _whole(seed, "seed", least=0)
    sigma = _sigma(copy_offset_sigma_v, "copy_offset_sigma_v")
    full_scale_v = _positive(full_scale_v, "full_scale_v")
    counts = _counts(counts, schedule)
    taps = schedule["path_taps"]
    rotation = schedule["rotation_outputs"]

    rng = np.random.default_rng(seed)
    draws = iter(sigma * rng.standard_normal((phases.PATHS * sum(range(1, taps + 1)), runs)))
    copy_offset_v = [[[next(draws) for _ in range(j + 1)] for j in range(taps)] for _ in range(phases.PATHS)]
    y = offset_output(schedule, counts, summing_units, path_offset_v, copy_offset_v, flip_mismatch,
                      adder_offset_v)

    terms = np.fft.fft(y, axis=-1) / rotation
    half = rotation // 2
    amplitudes = 2 * np.abs(terms[:, 1:half + 1])
    amplitudes[:, -1] /= 2
    output_rate = 1e9 / schedule["output_period_ns"]
    frequencies = np.arange(1, half + 1) * output_rate / rotation
    tones = amplitudes.max(axis=-1)
    worst = int(np.argmax(tones))
    dc = terms[:, 0].real
    offsets = np.broadcast_to(np.asarray(path_offset_v, dtype=float), (phases.PATHS,))
    path_sums = [float(np.abs(counts[p::phases.PATHS]).sum()) for p in range(phases.PATHS)]
    return {
        "runs":              runs,
        "seed":              seed,
        "path_v":            [float(offsets[p] * (1 + path_sums[p] / summing_units)) for p in range(phases.PATHS)],
        "dc_v":              float(dc.mean()),
        "dc_v_largest":      float(dc[np.argmax(np.abs(dc))]),
        "tone_v":            float(tones[worst]),
        "tone_dbfs":         float(decibels(tones[worst] / full_scale_v)),
        "tone_hz":           float(frequencies[np.argmax(amplitudes[worst])]),
        "tone_v_median":     float(np.median(tones)),
        "first_runs_tone_v": [float(value) for value in tones[:FIRST_RUNS]],
    }


# ---------------------------------------------------------------------- checks
def _finite(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise InputError(f"{key}: expected a number, found {value!r}")
    if not math.isfinite(value):
        raise InputError(f"{key}: {value} is not a finite number")
    return float(value)


def _positive(value, key):
    value = _finite(value, key)
    if value <= 0:
        raise InputError(f"{key}: {value} is not positive")
    return value


def _sigma(value, key):
    value = _finite(value, key)
    if value < 0:
        raise InputError(f"{key}: {value} is negative")
    return value


def _whole(value, key, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise InputError(f"{key}: expected a whole number, found {value!r}")
    if value < least:
        raise InputError(f"{key}: {value} is less than {least}")
    return int(value)


def _counts(counts, schedule=None):
    counts = np.asarray(counts)
    if counts.ndim != 1 or not np.issubdtype(counts.dtype, np.integer):
        raise InputError(f"counts: expected whole unit counts, found {counts.tolist()!r}")
    if schedule is not None and len(counts) != phases.PATHS * schedule["path_taps"]:
        raise InputError(f"counts: {len(counts)} taps given, the phase plan has "
                         f"{phases.PATHS * schedule['path_taps']}")
    if np.any(counts == 0):
        raise InputError("counts: a tap of zero units has no capacitor")
    return counts
