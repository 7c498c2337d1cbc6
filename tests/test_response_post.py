# ======================================================================
#  test_response_post.py  taps and figures of the response bench post
# ======================================================================

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from nave_sizer import fir

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "response.py"
_spec = importlib.util.spec_from_file_location("response_post", SCRIPT)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

NOMINAL  = np.array([-1, -2, 3, 12, 12, 3, -2, -1]) / 24
RATE     = 2e6
GRID     = 1e3
PASSBAND = 50e3
STOPBAND = (950e3, 1050e3)
PERIOD   = 500e-9
GAP      = 5e-9
STEP     = 5e-9
FIRST    = 6
OUTPUTS  = 60
FIGURES  = ["passband_max_db", "passband_min_db", "atten_min_db", "dc_gain_db", "cm_error_mv",
            "fit_residual_db", *[f"tap_{k}" for k in range(8)],
            "guard_m2", "guard_m1", "guard_8", "guard_9", "path0_gain", "path1_gain"]
TONES    = "950000@70:20,1050000@92:20,975000/1037500@114:80"
TONE     = 0.2
GAINS    = {950e3: -45.0, 1050e3: -50.0, 975e3: -60.0, 1037.5e3: -65.0}
FIGURES_TONES = [*FIGURES, "atten_taps_min_db", "atten_tone_950k_db", "atten_tone_1050k_db",
                 "atten_tone_975k_db", "atten_tone_1038k_db", "atten_tone_min_db", "atten_tone_hz"]


def drive(count, seed=1):
    return 0.4 * np.random.default_rng(seed).choice([-1, -0.5, 0, 0.5, 1], size=count)


def rotating():
    """Nominal taps with unequal copies of taps 4 and 6 and unequal summing capacitors."""
    phases = {k: np.full(period, NOMINAL[k]) for k, period in enumerate(post.PERIODS)}
    phases[0] = NOMINAL[0] * np.array([1.02, 0.98])
    phases[4] = NOMINAL[4] * (1 + np.array([0.03, -0.01, 0.02, -0.04, 0.01, -0.01]))
    phases[6] = NOMINAL[6] * (1 + np.array([0.02, -0.03, 0.04, -0.03]))
    return phases


def output(x, phases, first=FIRST, outputs=OUTPUTS, offsets=(0.0, 0.0)):
    y = np.zeros(outputs)
    for i in range(outputs):
        m = first + i
        y[i] = offsets[m % 2] + sum(values[m % len(values)] * x[2 * m - k] for k, values in phases.items())
    return y


def db(taps, frequency):
    k = np.array(list(taps))
    h = np.array(list(taps.values()))
    return 20 * np.log10(abs(np.sum(h * np.exp(-2j * np.pi * frequency * k / RATE))))


def found(taps, stopband=STOPBAND):
    return post.figures(taps, RATE, GRID, PASSBAND, stopband)


# ---------------------------------------------------------------------- identification
def test_rotating_taps_come_back():
    phases = rotating()
    x = drive(2 * (FIRST + OUTPUTS) + 4)
    fit = post.identify(x, output(x, phases, offsets=(1e-3, -2e-3)), FIRST)
    means = {k: float(np.mean(values)) for k, values in phases.items()}
    for k in range(8):
        assert fit["taps"][k] == pytest.approx(means[k], abs=1e-12)
        assert np.allclose(fit["phases"][k], phases[k], atol=1e-12)
    assert max(abs(fit["taps"][k]) for k in post.GUARDS) < 1e-12
    assert np.allclose(fit["offsets"], [1e-3, -2e-3], atol=1e-12)

    passband = [db(means, f) for f in np.arange(0, 50001, 1000)]
    attenuation = [db(means, 0) - db(means, f) for f in np.arange(950e3, 1050001, 1000)]
    figures = found(fit["taps"])
    assert figures["passband_max_db"] == pytest.approx(max(passband), abs=1e-9)
    assert figures["passband_min_db"] == pytest.approx(min(passband), abs=1e-9)
    assert figures["atten_min_db"] == pytest.approx(min(attenuation), abs=1e-6)


def test_nominal_figures_by_hand():
    figures = found(dict(enumerate(NOMINAL)))
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["passband_max_db"] == pytest.approx(0.129, abs=5e-4)
    assert figures["passband_min_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["atten_min_db"] == pytest.approx(77.0, abs=0.01)


def test_shifted_adder_shows_in_the_guards():
    """Odd taps moved to k - 2, as from an adder that pairs P0[m] with P1[m + 1]."""
    shifted = {k - 2 * (k % 2): np.array([NOMINAL[k]]) for k in range(8)}
    x = drive(2 * (FIRST + OUTPUTS) + 4, seed=2)
    fit = post.identify(x, output(x, shifted), FIRST)
    assert fit["taps"][-1] == pytest.approx(NOMINAL[1], abs=1e-12)
    assert fit["taps"][7] == pytest.approx(0.0, abs=1e-12)
    assert found(fit["taps"])["atten_min_db"] < 20


def test_too_few_outputs_and_a_flat_input_are_refused():
    x = drive(2 * (FIRST + OUTPUTS) + 4)
    y = output(x, rotating())
    with pytest.raises(post.ResponseError, match="too few for 34 unknowns"):
        post.identify(x, y[:34], FIRST)
    assert post.identify(x, y[:35], FIRST)["taps"][3] == pytest.approx(NOMINAL[3], abs=1e-9)
    with pytest.raises(post.ResponseError, match="rank-deficient"):
        post.identify(np.full_like(x, 0.2), y, FIRST)


def test_inputs_before_the_data_are_not_taken_as_zero():
    x = drive(2 * (FIRST + OUTPUTS) + 4)
    with pytest.raises(post.ResponseError, match=r"x\[-1\]"):
        post.identify(x, output(x, rotating()), 4)


# ---------------------------------------------------------------------- picks and band edges
@pytest.mark.parametrize("taps, top, bottom", [({0: 0.6, 1: 0.4}, 0.0, PASSBAND),
                                               ({0: 0.6, 1: -0.4}, PASSBAND, 0.0)])
def test_passband_extremes_at_either_end(taps, top, bottom):
    figures = found(taps)
    assert figures["passband_max_db"] == pytest.approx(db(taps, top), abs=1e-12)
    assert figures["passband_min_db"] == pytest.approx(db(taps, bottom), abs=1e-12)
    assert figures["passband_max_db"] > figures["passband_min_db"] + 0.02


@pytest.mark.parametrize("stopband, worst", [((950e3, 1000e3), 950e3), ((1000e3, 1050e3), 1050e3)])
def test_least_attenuation_at_either_end(stopband, worst):
    taps = dict(enumerate(NOMINAL))
    assert found(taps, stopband)["atten_min_db"] == pytest.approx(-db(taps, worst), abs=1e-9)


def test_band_edges_count_and_points_past_them_do_not():
    taps = dict(enumerate(NOMINAL))
    figures = found(taps)
    assert db(taps, 51e3) > db(taps, 50e3) + 1e-3
    assert figures["passband_max_db"] == pytest.approx(db(taps, 50e3), abs=1e-12)
    assert -db(taps, 949e3) < -db(taps, 950e3) - 0.1
    assert figures["atten_min_db"] == pytest.approx(-db(taps, 950e3), abs=1e-9)

    grid = post.band_grid(0.0, PASSBAND, GRID)
    assert len(grid) == 51 and grid[0] == 0.0 and grid[-1] == PASSBAND
    with pytest.raises(post.ResponseError, match="whole number"):
        post.band_grid(0.0, 50.5e3, GRID)


# ---------------------------------------------------------------------- raw files
def record(outputs=OUTPUTS, first=FIRST):
    """Traces on the 5 ns grid, ending at the last y sample time."""
    last = first + outputs - 1
    time = np.arange(round(((2 * last + 4) * PERIOD - GAP) / STEP) + 1) * STEP
    x = drive(2 * last + 8)
    phases = rotating()
    every = np.arange(last + 3)
    y = np.concatenate([np.zeros(4), output(x, phases, 4, len(every) - 4)])
    p0 = np.array([sum(NOMINAL[k] * x[2 * m - k] for k in (0, 2, 4, 6) if 2 * m >= k) for m in every])
    p1 = np.array([sum(NOMINAL[k] * x[2 * m - k] for k in (1, 3, 5, 7) if 2 * m >= k) for m in every])

    period = np.floor(time / PERIOD + 1e-9).astype(int)

    def held(values, start):
        return values[np.clip((period - start) // 2, 0, len(values) - 1)]

    return time, {"x": x[period], "y": held(y, 3), "y_cm": 1e-3 * np.sin(time * 1e5),
                  "p0": held(p0, 1), "p0_cm": np.full(len(time), -2e-3), "p1": held(p1, 0),
                  "p1_cm": np.full(len(time), 5e-4)}


def write_binary(path, time, traces):
    raw = RawWrite(fastacces=False)
    raw.add_trace(Trace("time", time))
    for name, values in traces.items():
        raw.add_trace(Trace(name, values.astype(np.float32)))
    raw.save(path)
    return path


def write_ascii(path, time, traces):
    """ngspice ascii raw, trace names in capitals."""
    names = ["time", *[name.upper() for name in traces]]
    lines = ["Title: response", "Date: none", "Command: ngspice-45",
             "Plotname: Transient Analysis (linearized)", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'notype'}" for i, name in enumerate(names)]
    lines += ["Values:"]
    for point, values in enumerate(zip(time, *traces.values())):
        lines += [f" {point}\t{values[0]:.15e}", *[f"\t{value:.15e}" for value in values[1:]], ""]
    path.write_text("\n".join(lines))
    return path


def options(data, outputs=OUTPUTS):
    return ["--data", str(data), "--input-period-ns", "500", "--gap-ns", "5", "--warm", str(FIRST),
            "--outputs", str(outputs), "--rate-hz", "2e6", "--grid-hz", "1e3", "--passband-hz", "50e3",
            "--stopband-hz", "950e3,1050e3"]


def broken(kind, tmp_path):
    path = tmp_path / "response.raw"
    time, traces = record()
    if kind == "random":
        path.write_bytes(np.random.default_rng(4).bytes(20000))
    elif kind == "text":
        path.write_text("* nave_dec8 response\n.tran 5n 60u\n.end\n")
    elif kind == "no y":
        write_binary(path, time, {name: values for name, values in traces.items() if name != "y"})
    elif kind == "short":
        write_binary(path, time[:-1], {name: values[:-1] for name, values in traces.items()})
    elif kind == "nan":
        traces["y"][100] = np.nan
        write_ascii(path, time, traces)
    return path


@pytest.mark.parametrize("kind, message", [("missing", "no such file"), ("random", "not a readable"),
                                           ("text", "not a readable"), ("no y", "trace y missing"),
                                           ("short", "y[65] at"), ("nan", "not finite")])
def test_bad_records_exit_1(kind, message, tmp_path, capsys):
    assert post.main(options(broken(kind, tmp_path))) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("response:") and message in err


def test_just_long_enough_record_is_read(tmp_path, capsys):
    time, traces = record()
    assert post.main(options(write_binary(tmp_path / "response.raw", time, traces))) == 0
    assert "tap_7 = " in capsys.readouterr().out


@pytest.mark.parametrize("writer", [write_binary, write_ascii])
def test_command_line_prints_every_figure(writer, tmp_path):
    writer(tmp_path / "response.raw", *record())
    run = subprocess.run([sys.executable, str(SCRIPT), *options(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == FIGURES
    values = {name: float(value) for name, value in printed.items()}
    for k, phases in rotating().items():
        assert values[f"tap_{k}"] == pytest.approx(np.mean(phases), abs=1e-6)
    assert values["atten_min_db"] > 60
    assert values["cm_error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert values["path0_gain"] == pytest.approx(0.5, abs=1e-6)
    assert values["path1_gain"] == pytest.approx(0.5, abs=1e-6)


# ---------------------------------------------------------------------- against the engine
@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_figures_match_the_engine_on_the_sized_taps(kit):
    """The bench and the engine compute H(f) apart, so one of them cannot hide the other's error."""
    record = json.loads((SCRIPT.parents[2] / "design" / kit / "sizing.json").read_text())
    bands = record["coefficients"]
    counts = np.array(bands["counts"], dtype=float)
    taps = counts / counts.sum()
    rate = record["rates"]["input_hz"]
    (low, high), = bands["stopbands_hz"]
    engine = fir.figures(taps, rate, bands["passband_hz"], bands["stopbands_hz"], bands["grid_hz"])
    bench = post.figures(dict(enumerate(taps)), rate, bands["grid_hz"], bands["passband_hz"], (low, high))
    for name in ("passband_max_db", "passband_min_db", "atten_min_db"):
        assert bench[name] == pytest.approx(float(engine[name]), abs=1e-9), name


# ---------------------------------------------------------------------- stopband tones
def tone_run(gains_db, text=TONES, carried=None, trim=0):
    """Staircase run of record() followed by the tone records of text, y read at the given
    gains against a DC gain of 1. carried swaps a declared tone of x for another, and trim
    cuts that many outputs off the end."""
    records = post.tone_records(text)
    head, traces = record()
    last = max(first + count - 1 for _, first, count in records) - trim
    time = np.arange(round(((2 * last + 4) * PERIOD - GAP) / STEP) + 1) * STEP
    tail = time[len(head):]
    carried = carried or {}

    # x and y over each record
    x = np.zeros(len(tail))
    y = np.zeros(last + 3)
    m = np.arange(len(y))
    for frequencies, first, count in records:
        inside = (tail >= 2 * first * PERIOD) & (tail < 2 * (first + count) * PERIOD)
        span = (m >= first) & (m < first + count)
        for i, f in enumerate(frequencies):
            alias = abs(f - RATE / 2 * round(f / (RATE / 2)))
            phase = 0.3 + i
            gain = 10 ** (gains_db[f] / 20)
            x[inside] += TONE * np.sin(2 * np.pi * carried.get(f, f) * tail[inside] + phase)
            y[span] += gain * TONE * np.sin(2 * np.pi * alias * m[span] / (RATE / 2) + phase)

    period = np.floor(tail / PERIOD + 1e-9).astype(int)
    held = y[np.clip((period - 3) // 2, 0, len(y) - 1)]
    tails = {"x": x, "y": held, "y_cm": 1e-3 * np.sin(tail * 1e5), "p0": np.zeros(len(tail)),
             "p0_cm": np.full(len(tail), -2e-3), "p1": np.zeros(len(tail)), "p1_cm": np.full(len(tail), 5e-4)}
    return time, {name: np.concatenate([values, tails[name]]) for name, values in traces.items()}


def tone_options(data, text=TONES):
    return [*options(data), "--tones", text]


def run_tones(tmp_path, gains_db, text=TONES, **changes):
    path = write_binary(tmp_path / "response.raw", *tone_run(gains_db, text, **changes))
    return subprocess.run([sys.executable, str(SCRIPT), *tone_options(path, text)],
                          capture_output=True, text=True)


def printed(run):
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


def refused(run, message):
    assert run.returncode == 1 and run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith("response:") and message in run.stderr


def test_tone_records_are_parsed():
    assert post.tone_records(TONES) == [((950e3,), 70, 20), ((1050e3,), 92, 20), ((975e3, 1037.5e3), 114, 80)]
    assert post.tone_records(" 9.5e5@0:3") == [((950e3,), 0, 3)]
    with pytest.raises(post.ResponseError, match="both give atten_tone_950k_db"):
        post.tone_records("950000@70:20,950000@92:20")


@pytest.mark.parametrize("text", ["950000@65", "abc@1:2", "950000@65:0", "950000@-1:20", "@65:20",
                                  "950000@65:20,", "950000/@65:20", "nan@65:20", "-950000@65:20", ""])
def test_garbled_tones_exit_without_figures(text, tmp_path, capsys):
    time, traces = tone_run(GAINS)
    path = write_binary(tmp_path / "response.raw", time, traces)
    assert post.main([*options(path), f"--tones={text}"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("response: tones:") and len(err.splitlines()) == 1

    # argparse takes a separate word that starts with a dash for an option
    if text.startswith("-"):
        assert post.main([*options(path), "--tones", text]) == 2
        assert capsys.readouterr().out == ""


def test_bins_of_the_band_edges_and_a_shared_record():
    assert post.tone_bins((950e3,), 20, RATE) == [1]
    assert post.tone_bins((1050e3,), 20, RATE) == [1]
    assert post.tone_bins((975e3, 1037.5e3), 80, RATE) == [2, 3]


@pytest.mark.parametrize("frequencies, count, message", [
    ((960e3,), 20, "tone 960 kHz of record  is off its bin, at bin 0.8 of 20"),
    ((1e6,), 20, "tone 1000 kHz of record  lands on DC"),
    ((2e6,), 20, "lands on DC"),
    ((500e3,), 20, "lands on the output Nyquist bin"),
    ((1.5e6,), 20, "lands on the output Nyquist bin"),
    ((950e3, 1050e3), 20, "tones 950 kHz and 1050 kHz of record  land on the same output bin 1"),
    ((975e3, 975e3), 40, "tones 975 kHz and 975 kHz")])
def test_tones_off_their_bins_are_refused(frequencies, count, message):
    with pytest.raises(post.ResponseError, match=message.replace(".", r"\.")):
        post.tone_bins(frequencies, count, RATE)


def test_known_tone_levels_come_back():
    gains = {950e3: -45.0, 1050e3: -52.0, 975e3: -60.0, 1037.5e3: -48.0}
    time, traces = tone_run(gains)
    readings = []
    for record in post.tone_records(TONES):
        readings += post.read_tones(time, traces, record, PERIOD, GAP, RATE, 1.0)
    assert [f for f, _ in readings] == [950e3, 1050e3, 975e3, 1037.5e3]
    for f, attenuation in readings:
        assert attenuation == pytest.approx(-gains[f], abs=0.1), f

    # against a DC gain of 2
    f, attenuation = post.read_tones(time, traces, ((950e3,), 70, 20), PERIOD, GAP, RATE, 2.0)[0]
    assert attenuation == pytest.approx(45 + 20 * np.log10(2), abs=0.1)


@pytest.mark.parametrize("weaker, stronger", [(950e3, 1050e3), (1050e3, 950e3)])
def test_least_tone_is_reported(weaker, stronger, tmp_path):
    values = printed(run_tones(tmp_path, {weaker: -45.0, stronger: -60.0, 975e3: -65.0, 1037.5e3: -70.0}))
    assert list(values) == FIGURES_TONES
    assert values["atten_tone_min_db"] == pytest.approx(45.0, abs=0.1)
    assert values["atten_tone_hz"] == weaker
    assert values[f"atten_tone_{weaker / 1e3:.0f}k_db"] == pytest.approx(45.0, abs=0.1)
    assert values[f"atten_tone_{stronger / 1e3:.0f}k_db"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("gain, tones_weaker", [(-45.0, True), (-90.0, False)])
def test_lesser_of_taps_and_tones_is_the_attenuation(gain, tones_weaker, tmp_path):
    gains = {950e3: gain, 1050e3: gain - 5, 975e3: gain - 10, 1037.5e3: gain - 15}
    values = printed(run_tones(tmp_path, gains))
    assert values["atten_taps_min_db"] == pytest.approx(77.0, abs=0.1)
    assert values["atten_tone_min_db"] == pytest.approx(-gain, abs=0.1)
    assert (values["atten_tone_min_db"] < values["atten_taps_min_db"]) == tones_weaker
    assert values["atten_min_db"] == min(values["atten_taps_min_db"], values["atten_tone_min_db"])


def test_without_tones_the_figures_are_unchanged(tmp_path):
    path = write_binary(tmp_path / "response.raw", *tone_run(GAINS))
    run = subprocess.run([sys.executable, str(SCRIPT), *options(path)], capture_output=True, text=True)
    values = printed(run)
    assert list(values) == FIGURES
    assert values["atten_min_db"] == pytest.approx(77.0, abs=0.1)


@pytest.mark.parametrize("text, carried, message", [
    ("950000/1050000@70:20", None, "tones 950 kHz and 1050 kHz of record 950000/1050000@70:20 land on"),
    ("950000@70:20", {950e3: 1050e3}, "record 950000@70:20 holds the mirror tone 1050 kHz in x, not 950 kHz"),
    ("1050000@70:20", {1050e3: 950e3}, "holds the mirror tone 950 kHz in x, not 1050 kHz"),
    ("950000@70:20", {950e3: 900e3}, "record 950000@70:20 holds no 950 kHz tone in x"),
    ("960000@70:20", None, "tone 960 kHz of record 960000@70:20 is off its bin"),
    ("1000000@70:20", None, "tone 1000 kHz of record 1000000@70:20 lands on DC")])
def test_wrong_tone_records_exit_1(text, carried, message, tmp_path):
    gains = {950e3: -45.0, 1050e3: -45.0, 960e3: -45.0, 1e6: -45.0}
    refused(run_tones(tmp_path, gains, text, carried=carried), message)


@pytest.mark.parametrize("share, passes", [(0.05, True), (0.2, False)])
def test_a_partial_mirror_is_refused_above_a_tenth(share, passes):
    time, traces = tone_run(GAINS)
    traces["x"] = traces["x"] + share * TONE * np.sin(2 * np.pi * 1050e3 * time)
    record = ((950e3,), 70, 20)
    if passes:
        assert post.read_tones(time, traces, record, PERIOD, GAP, RATE, 1.0)[0][0] == 950e3
    else:
        with pytest.raises(post.ResponseError, match="holds the mirror tone 1050 kHz"):
            post.read_tones(time, traces, record, PERIOD, GAP, RATE, 1.0)


@pytest.mark.parametrize("kind, message", [("random", "not a readable"), ("no y", "trace y missing")])
def test_bad_records_exit_1_with_tones(kind, message, tmp_path, capsys):
    assert post.main(tone_options(broken(kind, tmp_path))) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("response:") and message in err


def test_just_long_enough_tone_record_is_read(tmp_path):
    assert printed(run_tones(tmp_path, GAINS))["atten_tone_1038k_db"] == pytest.approx(65.0, abs=0.1)
    refused(run_tones(tmp_path, GAINS, trim=1), "y[193] at")


def test_tone_names_are_plain_words():
    """signoff reads a figure only under a plain name, so a tone between kHz takes its nearest kHz."""
    assert post.tone_name(983333.3333) == "atten_tone_983k_db"
    for frequency in (950e3, 983333.3333, 1037.5e3, 1050e3):
        assert re.fullmatch(r"[a-z0-9_]+", post.tone_name(frequency))
