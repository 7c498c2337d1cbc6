#!/usr/bin/env python3
# ======================================================================
#  response.py  FIR response of nave_dec8 from its response run
# ======================================================================

import argparse
import logging
import math
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

PERIODS       = (2, 2, 2, 2, 6, 6, 4, 4)
GUARDS        = (-2, -1, 8, 9)
GUARD_PERIOD  = 1
OFFSET_PERIOD = 2
TAPS          = len(PERIODS)
TRACES        = ("x", "y", "y_cm", "p0", "p0_cm", "p1", "p1_cm")
PATH_LAGS     = {0: (0, 2, 4, 6), 1: (1, 3, 5, 7)}
CONDITION     = 1e-9
FILE          = "response.raw"
BIN_TOLERANCE = 1e-6
TONE_FLOOR    = 1e-3
MIRROR_SHARE  = 0.1
QUARTERS      = 4


class ResponseError(Exception):
    pass


# ---------------------------------------------------------------------- identification
def tap_periods(periods=PERIODS, guards=GUARDS, guard_period=GUARD_PERIOD):
    """{k: L_k} for the taps of the design followed by the guard taps."""
    periods = [int(period) for period in periods]
    guards = [int(k) for k in guards]
    if len(periods) != TAPS or min(periods) < 1:
        raise ResponseError(f"periods: expected {TAPS} positive periods, found {periods}")
    if guard_period < 1:
        raise ResponseError(f"guard period: {guard_period} is not positive")
    inside = [k for k in guards if 0 <= k < TAPS]
    if inside or len(set(guards)) != len(guards):
        raise ResponseError(f"guards: {guards} must be distinct and outside 0 to {TAPS - 1}")
    found = dict(enumerate(periods))
    found.update({k: guard_period for k in sorted(guards)})
    return found


def inputs_needed(first, outputs, lags):
    """First and last input index read by outputs first .. first + outputs - 1."""
    return 2 * first - max(lags), 2 * (first + outputs - 1) - min(lags)


def delayed(x, x_first, m, lag):
    """x[2m - lag] for every output m, with x[i] holding input x_first + i."""
    index = 2 * m - lag - x_first
    if index.min() < 0 or index.max() >= len(x):
        low, high = 2 * m.min() - lag, 2 * m.max() - lag
        raise ResponseError(f"inputs x[{low}] to x[{high}] are needed but x holds "
                            f"x[{x_first}] to x[{x_first + len(x) - 1}]")
    return x[index]


def solve(matrix, y, what):
    rows, unknowns = matrix.shape
    if rows <= unknowns:
        raise ResponseError(f"{what}: {rows} outputs are too few for {unknowns} unknowns, "
                            f"at least {unknowns + 1} are needed")
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(y)):
        raise ResponseError(f"{what}: the samples are not all finite")
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] <= CONDITION * singular[0]:
        raise ResponseError(f"{what}: the least-squares matrix is rank-deficient, "
                            f"so the input does not excite every unknown")
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return solution, y - matrix @ solution


def identify(x, y, first, x_first=0, periods=PERIODS, guards=GUARDS,
             offset_period=OFFSET_PERIOD, guard_period=GUARD_PERIOD):
    """Taps of y[m] = sum_k g_k[m mod L_k] x[2m - k] + o[m mod offset_period].

    y[i] is output first + i and x[i] is input x_first + i. An offset period of 0 leaves the
    offset out.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    lengths = tap_periods(periods, guards, guard_period)
    if offset_period < 0:
        raise ResponseError(f"offset period: {offset_period} is negative")
    m = first + np.arange(len(y))

    columns = []
    for k, period in lengths.items():
        held = delayed(x, x_first, m, k)
        columns += [held * (m % period == phase) for phase in range(period)]
    columns += [(m % offset_period == phase).astype(float) for phase in range(offset_period)]
    solution, residual = solve(np.column_stack(columns), y, "y")

    spread = np.sqrt(np.mean((y - y.mean()) ** 2))
    if spread == 0:
        raise ResponseError("y does not vary over the outputs used")
    phases, start = {}, 0
    for k, period in lengths.items():
        phases[k] = solution[start:start + period]
        start += period
    return {
        "taps":        {k: float(np.mean(values)) for k, values in phases.items()},
        "phases":      phases,
        "offsets":     solution[start:],
        "residual_db": 20 * math.log10(max(np.sqrt(np.mean(residual ** 2)), np.finfo(float).tiny) / spread),
    }


def path_gain(x, p, first, x_first=0, lags=(0, 2, 4, 6)):
    """DC gain of a time-invariant fit of p[m] on x[2m - lag] and a constant."""
    p = np.asarray(p, dtype=float)
    m = first + np.arange(len(p))
    columns = [delayed(np.asarray(x, dtype=float), x_first, m, lag) for lag in lags]
    solution, _ = solve(np.column_stack(columns + [np.ones(len(p))]), p, "path")
    return float(np.sum(solution[:len(lags)]))


# ---------------------------------------------------------------------- figures
def band_grid(low_hz, high_hz, step_hz):
    steps = (high_hz - low_hz) / step_hz
    if steps < 0 or abs(steps - round(steps)) > 1e-9:
        raise ResponseError(f"band {low_hz:g} to {high_hz:g} Hz is not a whole number of "
                            f"{step_hz:g} Hz grid steps")
    return low_hz + step_hz * np.arange(int(round(steps)) + 1)


def response(taps, frequencies_hz, rate_hz):
    """H(f) = sum_k h[k] exp(-j 2 pi f k / rate) over every tap k of the dict taps."""
    k = np.array(list(taps), dtype=float)
    h = np.array(list(taps.values()), dtype=float)
    return np.exp(-2j * np.pi * np.outer(np.asarray(frequencies_hz, dtype=float), k) / rate_hz) @ h


def dc_gain(taps, rate_hz):
    dc = abs(response(taps, [0.0], rate_hz)[0])
    if not dc > 0:
        raise ResponseError("the identified response has no DC gain")
    return dc


def figures(taps, rate_hz, grid_hz, passband_hz, stopband_hz):
    """Passband extremes (absolute), least attenuation against DC and DC gain, in dB."""
    dc = dc_gain(taps, rate_hz)
    low, high = stopband_hz
    passband = np.abs(response(taps, band_grid(0.0, passband_hz, grid_hz), rate_hz))
    stopband = np.abs(response(taps, band_grid(low, high, grid_hz), rate_hz))
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(passband)
        attenuation = -20 * np.log10(stopband / dc)
    return {
        "passband_max_db": float(gain.max()),
        "passband_min_db": float(gain.min()),
        "atten_min_db":    float(attenuation.min()),
        "dc_gain_db":      20 * math.log10(dc),
    }


def tap_name(k):
    if 0 <= k < TAPS:
        return f"tap_{k}"
    return f"guard_m{-k}" if k < 0 else f"guard_{k}"


# ---------------------------------------------------------------------- record
def read_record(path):
    """{trace: values} and the time axis of the first plot, names lower-cased."""
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    if not path.is_file():
        raise ResponseError(f"{path}: no such file")
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        # ngspice writes a vector that it takes for a voltage as v(name)
        names = {}
        for name in raw.get_trace_names():
            key = name.lower()
            names[key[2:-1] if key.startswith("v(") and key.endswith(")") else key] = name
        time = np.asarray(raw.get_axis(), dtype=float)
        traces = {}
        for trace in TRACES:
            if trace in names:
                traces[trace] = np.asarray(raw.get_wave(names[trace]), dtype=float)
    except Exception as error:
        raise ResponseError(f"{path}: not a readable raw file ({error})") from error

    missing = [trace for trace in TRACES if trace not in traces]
    if missing:
        raise ResponseError(f"{path}: trace {', '.join(missing)} missing")
    if len(time) < 2 or not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise ResponseError(f"{path}: the time axis is not a rising record")
    for trace, values in traces.items():
        if len(values) != len(time):
            raise ResponseError(f"{path}: trace {trace} is not as long as the time axis")
        if not np.all(np.isfinite(values)):
            raise ResponseError(f"{path}: trace {trace} holds values that are not finite")
    return time, traces


def output_instants(m, period, gap):
    """Where y[m] is read: one non-overlap before the end of its hold phase."""
    return (2 * m + 4) * period - gap


def sample(time, values, instants, label, first):
    """values at the instants by linear interpolation; label[first + i] names instant i."""
    tolerance = 1e-3 * np.median(np.diff(time))
    outside = (instants < time[0] - tolerance) | (instants > time[-1] + tolerance)
    if outside.any():
        i = int(np.argmax(outside))
        raise ResponseError(f"{label}[{first + i}] at {instants[i] * 1e9:.6g} ns is outside the record "
                            f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
    return np.interp(instants, time, values)


# ---------------------------------------------------------------------- stopband tones
def tone_label(frequencies_hz, first, count):
    return f"{'/'.join(f'{f:.10g}' for f in frequencies_hz)}@{first}:{count}"


def tone_name(frequency_hz):
    """Figure name of a tone, its frequency in whole kHz, since a figure's name is a plain word."""
    return f"atten_tone_{frequency_hz / 1e3:.0f}k_db"


def tone_records(text):
    """[(frequencies_hz, first, count)] from records F[/F...]@FIRST:COUNT joined by commas."""
    records, names = [], {}
    for word in text.split(","):
        word = word.strip()
        tones, at, span = word.partition("@")
        start, colon, length = span.partition(":")
        try:
            frequencies = tuple(float(part) for part in tones.split("/"))
            first, count = int(start), int(length)
        except ValueError:
            frequencies = ()
        if not (at and colon and frequencies):
            raise ResponseError(f"tones: record '{word}' is not F[/F...]@FIRST:COUNT")
        if not all(math.isfinite(f) and f > 0 for f in frequencies) or first < 0 or count < 1:
            raise ResponseError(f"tones: record '{word}' needs positive frequencies, a first output "
                                f"of at least 0 and a count of at least 1")

        # one figure per tone
        for f in frequencies:
            name = tone_name(f)
            if name in names:
                raise ResponseError(f"tones: {names[name]:.10g} Hz and {f:.10g} Hz both give {name}")
            names[name] = f
        records.append((frequencies, first, count))
    return records


def tone_bins(frequencies_hz, count, rate_hz, label=""):
    """Output bin of each tone over count outputs at rate_hz / 2."""
    output_rate = rate_hz / 2
    bins = []
    for f in frequencies_hz:
        alias = abs(f - output_rate * round(f / output_rate))
        k = alias * count / output_rate
        where = f"tone {f / 1e3:g} kHz of record {label}"
        if abs(k - round(k)) > BIN_TOLERANCE:
            raise ResponseError(f"{where} is off its bin, at bin {k:.6g} of {count} outputs")
        k = int(round(k))
        if k == 0:
            raise ResponseError(f"{where} lands on DC at the output")
        if 2 * k >= count:
            raise ResponseError(f"{where} lands on the output Nyquist bin")
        if k in bins:
            other = frequencies_hz[bins.index(k)]
            raise ResponseError(f"tones {other / 1e3:g} kHz and {f / 1e3:g} kHz of record {label} "
                                f"land on the same output bin {k}")
        bins.append(k)
    return bins


def amplitude(values, cycles):
    """Peak amplitude of the component that makes the given number of cycles over values."""
    n = np.arange(len(values))
    return 2 * abs(np.sum(values * np.exp(-2j * np.pi * cycles * n / len(values)))) / len(values)


def read_tones(time, traces, record, period, gap, rate_hz, dc):
    """[(frequency_hz, attenuation_db)] of one tone record against the DC gain dc."""
    frequencies, first, count = record
    label = tone_label(*record)
    bins = tone_bins(frequencies, count, rate_hz, label)

    # samples
    m = first + np.arange(count)
    y = sample(time, traces["y"], output_instants(m, period, gap), "y", first)
    quarters = QUARTERS * 2 * first + np.arange(QUARTERS * 2 * count)
    dense = sample(time, traces["x"], quarters * period / QUARTERS, "x_quarter", quarters[0])
    x = dense[QUARTERS // 2::QUARTERS]

    # gains
    found = []
    for f, k in zip(frequencies, bins):
        # The x bin is whole whenever the output bin is, since the two differ by a multiple of count.
        cycles = round(f * 2 * count / rate_hz)
        level = amplitude(x, cycles)
        if not level > TONE_FLOOR:
            raise ResponseError(f"record {label} holds no {f / 1e3:g} kHz tone in x "
                                f"({1e3 * level:.3g} mV, at least {1e3 * TONE_FLOOR:g} mV is needed)")
        if not amplitude(dense, 2 * count - cycles) < MIRROR_SHARE * amplitude(dense, cycles):
            raise ResponseError(f"record {label} holds the mirror tone {(rate_hz - f) / 1e3:g} kHz "
                                f"in x, not {f / 1e3:g} kHz")
        with np.errstate(divide="ignore"):
            found.append((f, float(20 * np.log10(dc * level / amplitude(y, k)))))
    return found


def tone_figures(readings):
    """Attenuation of every tone, the least of them and the tone that sets it."""
    results = {tone_name(f): attenuation for f, attenuation in readings}
    f, least = min(readings, key=lambda reading: reading[1])
    results["atten_tone_min_db"] = least
    results["atten_tone_hz"] = f
    return results


# ---------------------------------------------------------------------- command line
def integers(text):
    return [int(part) for part in text.split(",") if part.strip()]


def band(text):
    parts = [float(part) for part in text.split(",")]
    if len(parts) != 2 or not parts[0] < parts[1]:
        raise ValueError(text)
    return tuple(parts)


def arguments(argv):
    # Join a guard list given as a separate word, because argparse takes "-2,-1,8,9" for an option.
    argv = list(sys.argv[1:] if argv is None else argv)
    for i, word in enumerate(argv[:-1]):
        if word == "--guards" and argv[i + 1][:1] == "-" and argv[i + 1][1:2].isdigit():
            argv[i:i + 2] = [f"--guards={argv[i + 1]}"]
            break

    parser = argparse.ArgumentParser(prog="response.py",
                                     description="FIR response of nave_dec8 from its response run.")
    parser.add_argument("--data", required=True, type=Path,
                        help=f"raw file, or the run folder holding {FILE}")
    parser.add_argument("--input-period-ns", required=True, type=float)
    parser.add_argument("--gap-ns", required=True, type=float, help="non-overlap")
    parser.add_argument("--warm", required=True, type=int, help="first output used")
    parser.add_argument("--outputs", required=True, type=int, help="number of outputs used")
    parser.add_argument("--rate-hz", required=True, type=float, help="input rate")
    parser.add_argument("--grid-hz", required=True, type=float)
    parser.add_argument("--passband-hz", required=True, type=float)
    parser.add_argument("--stopband-hz", required=True, type=band, metavar="LOW,HIGH")
    parser.add_argument("--periods", type=integers, default=list(PERIODS), metavar="L0,...,L7",
                        help="rotation period of each tap, in outputs")
    parser.add_argument("--guards", type=integers, default=list(GUARDS), metavar="K,...",
                        help="taps outside 0 to 7 (empty for none)")
    parser.add_argument("--guard-period", type=int, default=GUARD_PERIOD)
    parser.add_argument("--offset-period", type=int, default=OFFSET_PERIOD,
                        help="period of the output offset, in outputs (0 for none)")
    parser.add_argument("--tones", metavar="F[/F...]@FIRST:COUNT,...",
                        help="stopband tone records: frequencies in Hz, first output and output count")
    return parser.parse_args(argv)


def measure(options):
    period = options.input_period_ns * 1e-9
    gap = options.gap_ns * 1e-9
    first, outputs = options.warm, options.outputs
    if not (period > 0 and 0 <= gap < period and first >= 0 and outputs > 0):
        raise ResponseError("the input period must be positive and longer than the gap, "
                            "warm must not be negative and outputs must be at least 1")
    if not (options.rate_hz > 0 and options.grid_hz > 0 and options.passband_hz > 0):
        raise ResponseError("the rate, grid and passband must be positive")
    lengths = tap_periods(options.periods, options.guards, options.guard_period)
    tones = tone_records(options.tones) if options.tones is not None else []

    path = options.data / FILE if options.data.is_dir() else options.data
    time, traces = read_record(path)

    # sample times
    m = first + np.arange(outputs)
    x_first, x_last = inputs_needed(first, outputs, list(lengths))
    x = sample(time, traces["x"], (np.arange(x_first, x_last + 1) + 0.5) * period, "x", x_first)
    y_at = output_instants(m, period, gap)
    p0_at = (2 * m + 2) * period - gap
    p1_at = (2 * m + 1) * period - gap
    y = sample(time, traces["y"], y_at, "y", first)
    p0 = sample(time, traces["p0"], p0_at, "p0", first)
    p1 = sample(time, traces["p1"], p1_at, "p1", first)
    common = [sample(time, traces["y_cm"], y_at, "y_cm", first),
              sample(time, traces["p0_cm"], p0_at, "p0_cm", first),
              sample(time, traces["p1_cm"], p1_at, "p1_cm", first)]

    # fits
    found = identify(x, y, first, x_first, options.periods, options.guards,
                     options.offset_period, options.guard_period)
    results = figures(found["taps"], options.rate_hz, options.grid_hz, options.passband_hz,
                      options.stopband_hz)
    results["cm_error_mv"] = 1000 * max(float(np.max(np.abs(values))) for values in common)
    results["fit_residual_db"] = found["residual_db"]
    results.update({tap_name(k): value for k, value in found["taps"].items()})
    for p, lags in PATH_LAGS.items():
        results[f"path{p}_gain"] = path_gain(x, p0 if p == 0 else p1, first, x_first, lags)

    # stopband tones
    if tones:
        dc = dc_gain(found["taps"], options.rate_hz)
        readings = []
        for record in tones:
            readings += read_tones(time, traces, record, period, gap, options.rate_hz, dc)
        results["atten_taps_min_db"] = results["atten_min_db"]
        results.update(tone_figures(readings))
        results["atten_min_db"] = min(results["atten_taps_min_db"], results["atten_tone_min_db"])
    return results


def report(results):
    for name, value in results.items():
        print(f"{name} = {value:.7g}")


def main(argv=None):
    try:
        options = arguments(argv)
    except SystemExit as stop:
        return stop.code
    try:
        results = measure(options)
    except ResponseError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
