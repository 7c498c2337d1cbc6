# ======================================================================
#  test_response_post.py  taps and figures of the response bench post
# ======================================================================

import importlib.util
import json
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
