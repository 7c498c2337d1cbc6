# ======================================================================
#  phases.py  phase plan of nave_dec8 and its charge flow
# ======================================================================

import math

import numpy as np

from .exceptions import InfeasibleError, InputError

PATHS = 2
CAPS  = ("a", "b")

# Each phase lasts one input period and repeats every output period, path 0 dumping in
# the second half and path 1 in the first. The summing capacitors of a path take turns,
# so each one's cycle is four input periods long.
PHASES = {
    "sample": "copies of a path take the input",
    "dump":   "due copies of a path give their charge to the accumulator",
    "park":   "accumulator input clamped and output shorted; its next summing capacitor is reset",
    "adder":  "path 0 capacitor flipped round the adder, path 1 capacitor dumped into it",
    "hold":   "adder holds y for the next stage",
}

# state of each summing capacitor over its cycle, starting where it begins to accumulate
CYCLE = {
    0: ("accumulate", "flip", "flip", "park"),
    1: ("accumulate", "idle", "transfer", "park"),
}


# ---------------------------------------------------------------------- plan
def plan(spec):
    block = spec["block"]
    if block["decimation"] != PATHS:
        raise InputError(f"block.decimation: the phase plan of nave_dec8 is for decimation by {PATHS}, "
                         f"not {block['decimation']}")
    input_period = 1 / block["input_rate_hz"]
    nonoverlap = spec["phases"]["nonoverlap_ns"] * 1e-9
    slot = input_period - 2 * nonoverlap
    if slot <= 0:
        raise InfeasibleError(f"phases: the input period of {input_period * 1e9:g} ns is used up by "
                              f"{spec['phases']['nonoverlap_ns']:g} ns of non-overlap at both ends")
    far_delay = spec["phases"]["far_delay_ns"]
    if far_delay >= spec["phases"]["nonoverlap_ns"]:
        raise InfeasibleError(f"phases.far_delay_ns: {far_delay:g} ns is not less than the "
                              f"{spec['phases']['nonoverlap_ns']:g} ns non-overlap, so a far plate would "
                              f"still be connected when the next phase starts")
    taps = block["taps"] // PATHS
    rotation = math.lcm(*range(1, taps + 1), len(CAPS))
    return {
        "input_period_ns":  input_period * 1e9,
        "output_period_ns": PATHS * input_period * 1e9,
        "nonoverlap_ns":    spec["phases"]["nonoverlap_ns"],
        "far_delay_ns":     far_delay,
        "slot_ns":          slot * 1e9,
        "path_taps":        taps,
        "rotation_outputs": rotation,
        "phases":           {name: {"slot_ns": slot * 1e9, "about": about} for name, about in PHASES.items()},
        "signals":          signals(taps, rotation),
    }


def dump_half(path):
    """Half of the output period in which a path dumps: path 0 in the second, path 1 in the first."""
    return 1 - path


def signals(taps, rotation):
    """Input periods of the rotation in which each switch control is asserted.

    Input period n carries input sample x[n] and is half n % 2 of output period n // 2.
    Copy c of tap j samples in the output periods m = c (mod j + 1) and dumps j output
    periods later on path 0, and j + 1 later on path 1, whose dump comes first.
    """
    periods = 2 * rotation
    found = {}
    for p in range(PATHS):
        sample_half = 1 - dump_half(p)
        delay = 0 if p == 0 else 1
        for j in range(taps):
            for c in range(j + 1):
                outputs = [m for m in range(rotation) if m % (j + 1) == c]
                found[f"s{p}_{j}_{c}"] = sorted(2 * m + sample_half for m in outputs)
                found[f"d{p}_{j}_{c}"] = sorted((2 * (m + j + delay) + dump_half(p)) % periods
                                                for m in outputs)
    for p in range(PATHS):
        for k, cap in enumerate(CAPS):
            states = {"accumulate": [], "flip": [], "idle": [], "transfer": [], "park": []}
            for m in range(k, rotation, len(CAPS)):
                start = 2 * m + dump_half(p)
                for step, state in enumerate(CYCLE[p]):
                    states[state].append((start + step) % periods)
            found[f"i{p}{cap}"] = sorted(states["accumulate"] + states["park"])
            found[f"f{p}{cap}"] = sorted(states["accumulate"])
            found[f"r{p}{cap}"] = sorted(states["park"])
            if p == 0:
                found[f"x0{cap}"] = sorted(states["flip"])
            else:
                found[f"t1{cap}"] = sorted(states["transfer"])
        found[f"r{p}"] = sorted(n for n in range(periods) if n % 2 != dump_half(p))
    return found


# ---------------------------------------------------------------------- charge flow
def ideal_output(schedule, copy_f, sign, summing_f, x):
    """Adder output y by the charge that each switch moves, with ideal amplifiers.

    copy_f[p][j][c] and summing_f[p][cap] are capacitances, arrays over a leading axis of
    trials; sign[p][j] is the sign of tap j of path p. x holds input samples, one for each
    input period, started at the beginning of the rotation. The result holds y[m] for
    every output period whose adder phase falls within x, with m counted from zero.
    """
    signals = schedule["signals"]
    periods = 2 * schedule["rotation_outputs"]
    taps = schedule["path_taps"]
    x = np.asarray(x, dtype=float)
    shape = np.shape(summing_f[0]["a"])
    held = {(p, j, c): np.zeros(shape) for p in range(PATHS) for j in range(taps) for c in range(j + 1)}
    charge = {(p, cap): np.zeros(shape) for p in range(PATHS) for cap in CAPS}
    active = {name: set(times) for name, times in signals.items()}
    outputs = {}
    for n in range(x.shape[-1]):
        phase = n % periods
        sample = x[..., n]
        for p in range(PATHS):
            for j in range(taps):
                for c in range(j + 1):
                    if phase in active[f"s{p}_{j}_{c}"]:
                        held[p, j, c] = sign[p][j] * copy_f[p][j][c] * sample
                    if phase in active[f"d{p}_{j}_{c}"]:
                        cap = next(cap for cap in CAPS if phase in active[f"i{p}{cap}"]
                                   and phase not in active[f"r{p}{cap}"])
                        charge[p, cap] = charge[p, cap] + held[p, j, c]
                        held[p, j, c] = np.zeros(shape)
        flip = [cap for cap in CAPS if phase in active[f"x0{cap}"]]
        transfer = [cap for cap in CAPS if phase in active[f"t1{cap}"]]
        if transfer:
            kept, moved = flip[0], transfer[0]
            charge[0, kept] = charge[0, kept] + charge[1, moved]
            charge[1, moved] = np.zeros(shape)
            outputs[n // 2 - 1] = charge[0, kept] / summing_f[0][kept]
        for p in range(PATHS):
            for cap in CAPS:
                if phase in active[f"r{p}{cap}"]:
                    charge[p, cap] = np.zeros(shape)
    ready = sorted(m for m in outputs if m >= 0)
    return np.stack([outputs[m] for m in ready], axis=-1) if ready else np.zeros(shape + (0,))


def nominal_capacitors(schedule, counts, summing_units):
    """Copy and summing capacitances in units, with the tap signs, from the integer counts."""
    taps = schedule["path_taps"]
    copy_f = [[[float(abs(counts[p + PATHS * j]))] * (j + 1) for j in range(taps)] for p in range(PATHS)]
    sign = [[1.0 if counts[p + PATHS * j] > 0 else -1.0 for j in range(taps)] for p in range(PATHS)]
    summing_f = [{cap: float(summing_units) for cap in CAPS} for _ in range(PATHS)]
    return copy_f, sign, summing_f


def check_schedule(schedule):
    """Every copy samples and dumps once a cycle of its tap, and every amplifier keeps one feedback capacitor."""
    signals = schedule["signals"]
    periods = 2 * schedule["rotation_outputs"]
    taps = schedule["path_taps"]
    for p in range(PATHS):
        for j in range(taps):
            for c in range(j + 1):
                sampled, dumped = signals[f"s{p}_{j}_{c}"], signals[f"d{p}_{j}_{c}"]
                expected = schedule["rotation_outputs"] // (j + 1)
                if len(sampled) != expected or len(dumped) != expected:
                    raise InfeasibleError(f"phases: copy {c} of tap {j} of path {p} does not sample and "
                                          f"dump once a cycle")
                if set(sampled) & set(dumped):
                    raise InfeasibleError(f"phases: copy {c} of tap {j} of path {p} samples and dumps "
                                          f"in the same input period")
        for n in range(periods):
            across = [cap for cap in CAPS if n in signals[f"i{p}{cap}"]]
            if len(across) != 1:
                raise InfeasibleError(f"phases: accumulator {p} has {len(across)} feedback capacitors "
                                      f"in input period {n}")
            dumping = [j for j in range(taps) for c in range(j + 1) if n in signals[f"d{p}_{j}_{c}"]]
            if n % 2 == dump_half(p) and sorted(dumping) != list(range(taps)):
                raise InfeasibleError(f"phases: path {p} dumps taps {dumping} in input period {n}")
            if n % 2 != dump_half(p) and dumping:
                raise InfeasibleError(f"phases: path {p} dumps while parked in input period {n}")
    for n in range(periods):
        flipped = [cap for cap in CAPS if n in signals[f"x0{cap}"]]
        if len(flipped) != 1:
            raise InfeasibleError(f"phases: the adder has {len(flipped)} feedback capacitors in input "
                                  f"period {n}")
    return True


# ---------------------------------------------------------------------- signal movements
def movements(counts, summing_units, rate_hz, passband_hz, grid_hz):
    """Largest value and largest change a slot of each amplifier's output, in full-scale peaks.

    Both are taken over full-scale passband sines, and the change also over a step from zero
    to full scale at either input phase.
    """
    taps = np.asarray(counts, dtype=float) / summing_units
    paths = [taps[p::PATHS] for p in range(PATHS)]
    frequencies = np.arange(0.0, passband_hz + grid_hz / 2, grid_hz)
    output_period = PATHS / rate_hz

    def path_gain(path):
        delays = np.arange(len(path)) * output_period
        return np.abs(np.exp(-2j * np.pi * np.outer(frequencies, delays)) @ path)

    delays = np.arange(len(taps)) / rate_hz
    block_gain = np.abs(np.exp(-2j * np.pi * np.outer(frequencies, delays)) @ taps)

    accumulator_step = max(float(np.abs(np.cumsum(path)).max()) for path in paths)
    step_responses = [np.cumsum(taps)[start::PATHS] for start in range(PATHS)]
    adder_step = max(float(np.abs(np.diff(np.concatenate(([0.0], response)))).max())
                     for response in step_responses)
    sine_change = float((block_gain * 2 * np.abs(np.sin(np.pi * frequencies * output_period))).max())
    return {
        "accumulator": {"peak": max(float(path_gain(path).max()) for path in paths),
                        "step": max(accumulator_step, max(float(path_gain(path).max()) for path in paths))},
        "adder":       {"peak": float(block_gain.max()),
                        "step": max(adder_step, sine_change)},
        "step_extremes": {"accumulator": accumulator_step,
                          "adder": max(float(np.abs(response).max()) for response in step_responses)},
    }


# ---------------------------------------------------------------------- amplifier loads
# Switches on each amplifier node, by switch role, for one side. The accumulator input holds the
# charge switch of every copy and, through the closed charge switches, the clamps of the copies
# that dump.
def node_switches(path_taps, dump_clamps):
    copies = sum(j + 1 for j in range(path_taps))
    return {
        "accumulator": {"input": {"bottom": copies + dump_clamps, "summing": 3},
                        "output": {"feedback": 2, "reset": 1}},
        "adder":       {"input": {"summing": 2 * len(CAPS)}, "output": {"adder_out": len(CAPS)}},
    }


def switch_counts(path_taps):
    """Instances of each switch role on one side of the block.

    Each copy has its sampling and dumping switches and two on its summing plate. Each
    summing capacitor has one feedback switch and two on its summing plate, one to its
    accumulator and one to the adder, and a reference switch that holds its output plate
    while it is parked; a path 0 capacitor also has its adder output switch, and a path 1
    capacitor a second reference switch for its transfer. Each accumulator has an input
    clamp and an output short, the short being one switch between the two sides, which is
    counted as half on each.
    """
    copies = PATHS * sum(j + 1 for j in range(path_taps))
    summing_caps = PATHS * len(CAPS)
    return {"sample": copies, "top": copies, "bottom": 2 * copies, "feedback": summing_caps,
            "summing": 2 * summing_caps + PATHS, "reset": summing_caps + len(CAPS) + PATHS // 2,
            "adder_out": len(CAPS)}


def network(role, unit_f, counts, summing_units, input_f, output_f, cases=None):
    """Feedback factor, effective load and kick at the phase start of one amplifier side.

    input_f and output_f hold everything else on the amplifier's input and output nodes
    (its own devices, switches, plates and wiring). An accumulator dumps the four due
    copies of its path into its summing capacitor; the adder takes path 1's summing
    capacitor into the flipped one of path 0. When the phase starts, the charge arrives
    through the capacitors before the amplifier can answer, and the output node, which
    holds only output_f to ground, follows its input through the feedback capacitor.
    """
    feedback = summing_units * unit_f
    if role == "accumulator":
        driving = float(np.abs(np.asarray(counts)[0::PATHS]).sum()) * unit_f
    elif role == "adder":
        driving = summing_units * unit_f
    else:
        raise InputError(f"phases: no amplifier role {role!r}")
    around = driving + input_f
    found = {"beta": feedback / (feedback + around), "feedback_f": feedback, "driving_f": driving,
             "load_f": output_f + feedback * around / (feedback + around)}
    if role == "accumulator":
        found["kick"] = accumulator_kick(feedback, around, output_f)
    elif cases is not None:
        found["travel"] = adder_travel(cases, feedback, driving, input_f, output_f)
    return found


def accumulator_kick(feedback_f, around_f, output_f):
    """Output travel over the step: the copies' charge first pulls the output the wrong way.

    The input node, with the copies and the amplifier input (around_f) and the feedback
    capacitor in series with the output node, takes the copies' charge -C_F P at once;
    the output follows by C_F / (C_F + C_out). The output then travels
    (C_F + around) / (around + C_F || C_out) times the step.
    """
    series = feedback_f * output_f / (feedback_f + output_f)
    return (around_f + feedback_f) / (around_f + series)


def adder_travel(cases, flip_f, transfer_f, input_f, output_f):
    """Largest distance from the output just after the capacitors connect to its final y.

    The output, held at y[m - 1] on output_f, meets the flipped capacitor holding P0 and the
    input node meets path 1's capacitor holding P1; the charge on both nodes is kept.
    """
    y_prev, p0, p1, y_new = (np.asarray(cases[key], dtype=float) for key in ("y_prev", "p0", "p1", "y_new"))
    inner = input_f + transfer_f + flip_f
    kept = 1 - flip_f / inner
    output = (output_f * y_prev + flip_f * p0 * kept - flip_f * transfer_f * p1 / inner) \
        / (output_f + flip_f * kept)
    return float(np.abs(y_new - output).max())


def adder_cases(counts, summing_units, rate_hz, passband_hz, grid_hz, samples=24):
    """Path results and adder outputs, in full-scale peaks, for steps and passband sines."""
    taps = np.asarray(counts, dtype=float) / summing_units

    # steps start from rest, so every output counts; sines count once the taps are full
    inputs = []
    for start in range(PATHS):
        step = np.zeros(2 * samples)
        step[start + 2:] = 1.0
        inputs.append((step, 1))
    n = np.arange(2 * samples + 2 * len(taps))
    for frequency in np.arange(grid_hz, passband_hz + grid_hz / 2, grid_hz):
        for phase in np.arange(4) * np.pi / 4:
            inputs.append((np.cos(2 * np.pi * frequency * n / rate_hz + phase), len(taps)))

    cases = {"y_prev": [], "p0": [], "p1": [], "y_new": []}
    for x, first in inputs:
        full = [np.convolve(x, np.where(np.arange(len(taps)) % PATHS == p, taps, 0.0))[:len(x)]
                for p in range(PATHS)]
        p0, p1 = full[0][0::PATHS], full[1][0::PATHS]
        y = p0 + p1
        for m in range(first, len(y)):
            cases["y_prev"].append(y[m - 1])
            cases["p0"].append(p0[m])
            cases["p1"].append(p1[m])
            cases["y_new"].append(y[m])
    return {key: np.array(values) for key, values in cases.items()}


# ---------------------------------------------------------------------- timing diagram
DIAGRAM_ROWS = (
    ("path 0 samples",      lambda name: name.startswith("s0_")),
    ("path 0 dumps",        lambda name: name.startswith("d0_")),
    ("path 1 samples",      lambda name: name.startswith("s1_")),
    ("path 1 dumps",        lambda name: name.startswith("d1_")),
    ("s0_1_0",              lambda name: name == "s0_1_0"),
    ("s0_1_1",              lambda name: name == "s0_1_1"),
    ("d0_1_0",              lambda name: name == "d0_1_0"),
    ("d0_1_1",              lambda name: name == "d0_1_1"),
    ("i0a",                 lambda name: name == "i0a"),
    ("i0b",                 lambda name: name == "i0b"),
    ("f0a",                 lambda name: name == "f0a"),
    ("r0a",                 lambda name: name == "r0a"),
    ("r0",                  lambda name: name == "r0"),
    ("x0a",                 lambda name: name == "x0a"),
    ("x0b",                 lambda name: name == "x0b"),
    ("i1a",                 lambda name: name == "i1a"),
    ("i1b",                 lambda name: name == "i1b"),
    ("r1",                  lambda name: name == "r1"),
    ("t1a",                 lambda name: name == "t1a"),
    ("t1b",                 lambda name: name == "t1b"),
)


def diagram(schedule, outputs=4):
    """Text timing diagram of the first output periods; # marks an asserted input period."""
    signals = schedule["signals"]
    periods = 2 * outputs
    width = max(len(label) for label, _ in DIAGRAM_ROWS)
    head = " " * width + " " + "".join(f"x[{n}]".center(7) for n in range(periods))
    lines = [head.rstrip()]
    for label, chosen in DIAGRAM_ROWS:
        active = set()
        for name, times in signals.items():
            if chosen(name):
                active.update(times)
        cells = "".join(" ##### " if n in active else " ..... " for n in range(periods))
        lines.append(f"{label.ljust(width)} {cells}".rstrip())
    return lines
