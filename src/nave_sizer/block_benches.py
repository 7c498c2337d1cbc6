# ======================================================================
#  block_benches.py  nave_dec8 testbench values and sign-off entries
# ======================================================================

import math

import numpy as np

from . import phase_pins
from .benches import ONE_THREAD, common_mode_aid
from .block_cells import BLOCK, PATHS, SIDES, accumulator_output
from .exceptions import InputError

BENCHES        = ("response",)
WARM_PERIODS   = 12
AID_OHM        = "1G"
SHUNT_OHM      = "1e12"
POST           = "benches/post/response.py"

# The taps are read by least squares from this many outputs of a random input that takes
# five levels up to half of full scale. The largest time step of 50 ns moved no sampled
# output by more than 5 uV against a 1 ns step (doc/benches.rst).
RESPONSE_OUTPUTS = 48
RESPONSE_LEVELS  = (-1.0, -0.5, 0.0, 0.5, 1.0)
RESPONSE_SHARE   = 0.5
RESPONSE_SEED    = 1
MAX_STEP_NS      = 50.0
GUARDS           = (-2, -1, 8, 9)

# Stopband tones follow the staircase. A tone at f and one at 2 MHz - f give one sequence at the
# input rate and land on one output bin, so each band edge has a record of its own, and the lower
# edge's record also holds a tone inside the band, one output bin from 1 MHz. A record of 60
# outputs holds whole cycles of the band edges' 50 kHz alias and of the 12-period rotation, so
# that no rotation tone of a mismatched copy leaks into a tone's bin. Each tone is a sine of
# half full scale, on from an input period's start for whole cycles, and its record's first
# output reads no input from before the tone.
TONE_OUTPUTS = 60
TONE_SHARE   = 0.5


# ---------------------------------------------------------------------- stimulus
def response_input(kit, outputs=RESPONSE_OUTPUTS, seed=RESPONSE_SEED):
    """Differential input x[n] in volts: zero over the warm-up, then random levels, and held
    long enough for the guard taps of the last output."""
    periods = 2 * (WARM_PERIODS + outputs) + max(0, -min(GUARDS))
    peak = RESPONSE_SHARE * kit["full_scale_vppd"] / 2
    x = np.zeros(periods)
    x[2 * WARM_PERIODS:] = np.random.default_rng(seed).choice(RESPONSE_LEVELS, periods - 2 * WARM_PERIODS) * peak
    return x


def staircase(x, input_ns, sign, edge_ns=phase_pins.EDGE_NS):
    """PWL of one input side about the common mode, stepping at each input period's start; sign is +1
    for inp and -1 for inn."""
    def level(value):
        return f"{{cm_level{sign * value / 2:+.6g}}}"

    steps = [f"0 {level(x[0])}"]
    for n in range(1, len(x)):
        if x[n] != x[n - 1]:
            steps += [f"{n * input_ns:g}n {level(x[n - 1])}", f"{n * input_ns + edge_ns:g}n {level(x[n])}"]
    return "PWL(" + " ".join(steps) + ")"


# ---------------------------------------------------------------------- bench-only aids
def probed(net):
    """A net inside the block, as the deck reaches it."""
    return net if net in ("outp", "outn") else f"xdut.{net}"


def aids(amplifiers):
    """Each common-mode feedback node held at its settled law through 1 GOhm, so that the
    operating point starts every amplifier at its common mode, and every node shunted by
    1 TOhm, since with every switch open at time zero the capacitor plates float."""
    lines = [f".option rshunt={SHUNT_OHM}"]
    for amplifier in amplifiers:
        name, nets = amplifier["name"], amplifier["nets"]
        lines += common_mode_aid(name, f"xdut.{name}.cmref", f"xdut.{name}.cmfb",
                                 (probed(nets["outp"]), probed(nets["outn"])), AID_OHM)
    return "\n".join(lines)


# ---------------------------------------------------------------------- response
def tap_periods(record):
    """Outputs after which each tap's coefficient repeats: its copies against the two
    flipped capacitors of path 0."""
    found = [0] * record["rates"]["taps"]
    for path, bank in enumerate(record["capacitors"]["banks"]):
        for tap in bank:
            found[tap["tap"]] = math.lcm(tap["copies"], 2)
    return found


# ---------------------------------------------------------------------- stopband tones
def tone_records(record, plan, start_period, outputs=TONE_OUTPUTS):
    """The tone records from an input period on: each record's tones with their on and off
    instants, its first output and its count of outputs."""
    rate = record["rates"]["input_hz"]
    output_rate = rate / record["rates"]["decimation"]
    period = plan["input_period_ns"] * 1e-9
    (low, high), = record["coefficients"]["stopbands_hz"]
    inside = output_rate - output_rate / outputs
    if not low < inside < high:
        raise InputError(f"response: the tone {inside:g} Hz one bin from {output_rate:g} Hz of a record of "
                         f"{outputs} outputs is not inside the band {low:g} to {high:g} Hz")
    found = []
    start = start_period
    for frequencies in ((low, inside), (high,)):
        first = math.ceil((start + max(GUARDS)) / 2)
        needed = 2 * (first + outputs - 1) + 1 - min(GUARDS) - start
        tones = []
        for frequency in frequencies:
            cycles = math.ceil(frequency * needed * period - 1e-9)
            tones.append({"hz": frequency, "on_s": start * period, "off_s": start * period + cycles / frequency})
        found.append({"tones": tones, "first": first, "outputs": outputs})
        start = math.ceil(max(tone["off_s"] for tone in tones) / period - 1e-9)
    return found


def tone_sources(kit, records, side):
    """Sine sources in series for one input side, each tone by a pair that starts it and,
    after its whole cycles, cancels it; sign is +1 for inp and -1 for inn."""
    sign = 1 if side == "p" else -1
    amplitude = sign * TONE_SHARE * kit["full_scale_vppd"] / 4
    found = []
    for index, tone in enumerate(tone for entry in records for tone in entry["tones"]):
        for edge, height, at in (("on", amplitude, tone["on_s"]), ("off", -amplitude, tone["off_s"])):
            found.append((f"Vtone{index}{edge}{side}", f"SIN(0 {height:.6g} {tone['hz']:.10g} {at * 1e6:.12g}u 0 0)"))
    return found


def input_chain(kit, x, input_ns, records, side):
    """Staircase and tone sources of one input side in series, from the input pin to ground."""
    staircase_text = staircase(list(x) + [0.0], input_ns, 1 if side == "p" else -1)
    sources = [(f"Vinput{side}", staircase_text)] + tone_sources(kit, records, side)
    nets = [f"in{side}"] + [f"in{side}_tone{index}" for index in range(1, len(sources))] + ["0"]
    return [{"name": name, "plus": nets[index], "minus": nets[index + 1], "value": value}
            for index, (name, value) in enumerate(sources)]


def tones_argument(records):
    """The records as the post script takes them: F[/F]@FIRST:COUNT, comma-separated."""
    return ",".join("/".join(f"{tone['hz']:.10g}" for tone in entry["tones"]) + f"@{entry['first']}:{entry['outputs']}"
                    for entry in records)


# ---------------------------------------------------------------------- response deck
def response_values(kit, record, plan, outputs=RESPONSE_OUTPUTS):
    x = response_input(kit, outputs)
    input_ns = plan["input_period_ns"]
    records = tone_records(record, plan, len(x))
    last = records[-1]["first"] + records[-1]["outputs"] - 1
    return {
        "x":        x,
        "tones":    records,
        "sources":  input_chain(kit, x, input_ns, records, "p") + input_chain(kit, x, input_ns, records, "n"),
        "stop_ns":  (2 * last + 4) * input_ns,
        "outputs":  outputs,
        "input":    kit["level"]["input"]["common_mode"],
        "summing":  kit["level"]["summing"]["common_mode"],
        "common":   kit["level"]["output"]["common_mode"],
        "bias_a":   record["bias"]["reference_a"],
    }


def response_control(values):
    return "\n".join([
        ".control",
        ONE_THREAD,
        f"tran 5n {values['stop_ns']:g}n 0 {MAX_STEP_NS:g}n",
        "rusage time",
        "let x = v(inp)-v(inn)",
        "let y = v(outp)-v(outn)",
        "let y_cm = (v(outp)+v(outn))/2-v(vcm)",
        *path_vectors(),
        "write response.raw x y y_cm p0 p0_cm p1 p1_cm",
        ".endc",
    ])


def path_vectors():
    """Difference and common mode of each accumulator output, for diagnosis."""
    lines = []
    for path in range(PATHS):
        positive, negative = (probed(accumulator_output(path, side)) for side in SIDES)
        lines += [f"let p{path} = v({positive})-v({negative})",
                  f"let p{path}_cm = (v({positive})+v({negative}))/2-v(vcm)"]
    return lines


def response_post(record, plan, records, outputs=RESPONSE_OUTPUTS):
    bands = record["coefficients"]
    (low, high), = bands["stopbands_hz"]
    words = [
        "python3", POST, "--data", "$SIGNOFF_DIR/response.raw",
        "--input-period-ns", f"{plan['input_period_ns']:g}", "--gap-ns", f"{plan['nonoverlap_ns']:g}",
        "--warm", str(WARM_PERIODS), "--outputs", str(outputs),
        "--rate-hz", f"{record['rates']['input_hz']:g}", "--grid-hz", f"{bands['grid_hz']:g}",
        "--passband-hz", f"{bands['passband_hz']:g}", "--stopband-hz", f"{low:g},{high:g}",
        "--periods", ",".join(str(period) for period in tap_periods(record)),
        f"--guards={','.join(str(k) for k in GUARDS)}", "--tones", tones_argument(records),
    ]
    return " ".join(words)


# ---------------------------------------------------------------------- sign-off entries
def signoff_text(kit, record, posts, banner):
    """TOML of the block benches and the goal on each bench's common-mode error."""
    lines = [f"# {banner}", ""]
    for bench in BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "design/{kit["name"]}/bench/{bench}.spice"',
                  f'post = "{posts[bench]}"', "",
                  "[[spec]]", f'name    = "{bench}_cm_error_mv"', f'figure  = "{bench}.cm_error_mv"',
                  f'cell    = "{BLOCK}"', "stretch = true",
                  'about   = "largest output common-mode error of the three amplifiers at their sample times"',
                  "max     = 10.0", "",
                  "[[goal]]", f'figure = "spec.{bench}_cm_error_mv.schematic"', "max    = 10.0", ""]
    return "\n".join(lines)
