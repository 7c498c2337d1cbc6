#!/usr/bin/env python3
# ======================================================================
#  response_impulse.py  nave_dec8 taps from impulses on y
# ======================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches" / "post")]

import response                                        # noqa: E402
from nave_sizer import block_benches                   # noqa: E402
from nave_sizer.kits import load_kit                   # noqa: E402

SPACING  = 5
ROTATION = 12
PHASES   = (0, 1)
SIGNS    = (1, -1)
TAIL     = 4


class ImpulseError(Exception):
    pass


# ---------------------------------------------------------------------- stimulus
def impulses(warm=block_benches.WARM_PERIODS, count=ROTATION, spacing=SPACING):
    """(input index, phase, sign, first output of its block) of every impulse.

    Each input phase gets count impulses of each sign, spacing outputs apart, so that with a
    spacing prime to the rotation every copy is reached once per sign. A negative impulse
    comes a whole number of rotations after the positive one at the same place, and their
    difference cancels the output offset."""
    found = []
    block = count * spacing
    for phase in PHASES:
        for sign in SIGNS:
            start = warm + block * (2 * phase + (sign < 0))
            for i in range(count):
                output = start + i * spacing
                found.append((2 * output + phase, phase, sign, output))
    return found


def impulse_input(peak, warm=block_benches.WARM_PERIODS, count=ROTATION, spacing=SPACING):
    listed = impulses(warm, count, spacing)
    x = np.zeros(2 * (warm + len(PHASES) * len(SIGNS) * count * spacing + TAIL))
    for index, _, sign, _ in listed:
        x[index] = sign * peak
    return x


# ---------------------------------------------------------------------- deck
def replace_source(deck, name, value):
    """The deck with the source named name given a new value; continuation lines go with it."""
    lines, found, skipping = [], 0, False
    for line in deck.splitlines():
        if skipping and line.startswith("+"):
            continue
        skipping = False
        words = line.split()
        if words and words[0].lower() == name.lower():
            lines.append(" ".join(words[:3] + [value]))
            found += 1
            skipping = True
            continue
        lines.append(line)
    if found != 1:
        raise ImpulseError(f"deck: {found} sources named {name}, one expected")
    return "\n".join(lines) + "\n"


def impulse_deck(deck, x, input_ns):
    deck = replace_source(deck, "Vinputp", block_benches.staircase(x, input_ns, 1))
    deck = replace_source(deck, "Vinputn", block_benches.staircase(x, input_ns, -1))
    # the stopband tones would start inside the longer impulse record
    for name in re.findall(r"^(Vtone\w+)", deck, flags=re.M | re.I):
        deck = replace_source(deck, name, "0")
    deck, count = re.subn(r"^tran 5n \S+", f"tran 5n {len(x) * input_ns:g}n", deck, flags=re.M)
    if count != 1:
        raise ImpulseError(f"deck: {count} tran lines, one expected")
    if block_benches.ONE_THREAD not in deck:
        deck = re.sub(r"^tran ", f"{block_benches.ONE_THREAD}\ntran ", deck, flags=re.M)
    return deck


# ---------------------------------------------------------------------- measurement
def impulse_taps(x, y, first, peak, warm=block_benches.WARM_PERIODS, count=ROTATION, spacing=SPACING):
    """{tap: [estimate of each rotation place]} from y[i] = output first + i.

    The tap 2j + p of an impulse on input 2m + p appears at output m + p + j."""
    listed = impulses(warm, count, spacing)
    if not np.allclose(x[[index for index, *_ in listed]], [sign * peak for _, _, sign, _ in listed]):
        raise ImpulseError("x does not hold the impulses where they were placed")
    by_place = {(phase, sign, i % count): output
                for i, (_, phase, sign, output) in enumerate(listed)}
    found = {}
    for phase in PHASES:
        for i in range(count):
            plus, minus = by_place[(phase, 1, i)], by_place[(phase, -1, i)]
            for j in range(len(response.PERIODS) // 2):
                a, b = plus + phase + j - first, minus + phase + j - first
                if min(a, b) < 0 or max(a, b) >= len(y):
                    raise ImpulseError(f"output {first + max(a, b)} of tap {2 * j + phase} is outside the record")
                found.setdefault(2 * j + phase, []).append((y[a] - y[b]) / (2 * peak))
    return dict(sorted(found.items()))


def measure(raw, record, peak):
    """Figures, taps and each tap's spread over the rotation from the impulse run's record."""
    period = record["phases"]["input_period_ns"] * 1e-9
    gap = record["phases"]["nonoverlap_ns"] * 1e-9
    bands = record["coefficients"]
    (low, high), = bands["stopbands_hz"]
    time, traces = response.read_record(raw)
    x_count = int(round(time[-1] / period))
    outputs = x_count // 2 - 2
    x = response.sample(time, traces["x"], (np.arange(x_count) + 0.5) * period, "x", 0)
    y = response.sample(time, traces["y"], response.output_instants(np.arange(outputs), period, gap), "y", 0)
    estimates = impulse_taps(x, y, 0, peak)
    taps = {k: float(np.mean(values)) for k, values in estimates.items()}
    results = response.figures(taps, record["rates"]["input_hz"], bands["grid_hz"], bands["passband_hz"],
                               (low, high))
    results.update({response.tap_name(k): value for k, value in taps.items()})
    results.update({f"{response.tap_name(k)}_spread": float(np.ptp(values)) for k, values in estimates.items()})
    return results


# ---------------------------------------------------------------------- command line
def arguments(argv):
    parser = argparse.ArgumentParser(prog="response_impulse.py",
                                     description="nave_dec8 taps from impulses, one input phase at a time.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--run", required=True, type=Path,
                        help="a response run folder of signoff, holding run.sp and cells.spice")
    parser.add_argument("--folder", required=True, type=Path, help="run folder of the impulse run")
    parser.add_argument("--share", type=float, default=block_benches.RESPONSE_SHARE,
                        help="impulse height as a share of full scale")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    record = json.loads((ROOT / "design" / options.kit / "sizing.json").read_text())
    kit = load_kit(options.kit)
    peak = options.share * kit["full_scale_vppd"] / 2

    try:
        deck = (options.run / "run.sp").read_text()
        options.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(options.run / "cells.spice", options.folder / "cells.spice")
        x = impulse_input(peak)
        (options.folder / "run.sp").write_text(impulse_deck(deck, x, record["phases"]["input_period_ns"]))
        if kit["models"]["spiceinit"]:
            shutil.copy(kit["pdk_path"] / kit["models"]["spiceinit"], options.folder / ".spiceinit")
        environment = dict(os.environ, PDK=kit["pdk"], PDK_ROOT=str(kit["pdk_path"].parent))
        with open(options.folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=options.folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        if done.returncode != 0:
            raise ImpulseError(f"ngspice exited with {done.returncode}; see {options.folder / 'run.log'}")
        results = measure(options.folder / response.FILE, record, peak)
    except (ImpulseError, response.ResponseError, OSError) as error:
        print(f"response_impulse: {error}", file=sys.stderr)
        return 1
    response.report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
