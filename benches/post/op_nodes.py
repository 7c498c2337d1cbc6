#!/usr/bin/env python3
# ======================================================================
#  op_nodes.py  operating point against the engine's solved bias
# ======================================================================

import argparse
import json
import math
import os
import sys
from pathlib import Path

PEAKS = {"+": 1, "-": -1}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------- bench output
def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable number {text!r} in line {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"value {value} in line {line!r}")
    return value


def _peak(text, line):
    value = _number(text, line)
    if value == 0:
        raise BenchError(f"a peak of zero in line {line!r}")
    return "+" if value > 0 else "-"


def read_log(text):
    """Placed nets at the common mode in volts, and each device's VDS less VDsat and less its
    saturation edge at each peak in mV, from the bench's node, saturation and edge lines."""
    found = {"node": {}, "saturation": {}, "edge": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in found:
            continue
        kind = words[0]
        if kind == "node":
            if len(words) != 3:
                raise BenchError(f"garbled node line {line!r}")
            found["node"][words[1]] = _number(words[2], line)
        else:
            if len(words) != 4:
                raise BenchError(f"garbled {kind} line {line!r}")
            found[kind][(words[1], _peak(words[2], line))] = _number(words[3], line)
    return found


# ---------------------------------------------------------------------- comparison
def worst(errors):
    """Key of the largest error in magnitude and that error; of equal ones the key that sorts
    first, so the order does not count."""
    if not errors:
        raise BenchError("no figure to compare")
    key = min(errors, key=lambda name: (-abs(errors[name]), str(name)))
    return key, errors[key]


def compare(engine, bench):
    """Bench less engine for every placed net (V) and every device's margins (mV). Every figure
    that the engine gives must be in the bench's output."""
    nodes = {}
    for net, value in engine["nodes_v"].items():
        if net not in bench["node"]:
            raise BenchError(f"the bench printed no voltage of net {net}")
        nodes[net] = bench["node"][net] - value
    margins = {"saturation": {}, "edge": {}}
    for peak, devices in engine["devices"].items():
        for instance, figures in devices.items():
            limits = {"saturation": figures["vdsat_v"], "edge": figures["edge_v"]}
            for kind, limit in limits.items():
                if (instance, peak) not in bench[kind]:
                    raise BenchError(f"the bench printed no {kind} margin of {instance} at the {peak} peak")
                margins[kind][(instance, peak)] = bench[kind][(instance, peak)] - (figures["vds_v"] - limit) * 1e3
    return nodes, margins


def engine_point(sizing, cell, corner):
    try:
        return sizing["amplifier_cells"][cell]["operating"][corner]
    except KeyError:
        raise BenchError(f"sizing record: no solved operating point of {cell} at {corner}") from None


# ---------------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="operating-point bench against the engine's solved bias")
    parser.add_argument("--sizing", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--log", type=Path)
    parser.add_argument("--corner")
    arguments = parser.parse_args(argv)
    log = arguments.log or (Path(os.environ["SIGNOFF_DIR"]) / "run.log" if "SIGNOFF_DIR" in os.environ else None)
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    try:
        if log is None or corner is None:
            raise BenchError("no run log or no corner (SIGNOFF_DIR and SIGNOFF_CORNER unset)")
        try:
            sizing = json.loads(arguments.sizing.read_text())
            text = log.read_text()
        except (OSError, ValueError) as error:
            raise BenchError(str(error)) from None
        nodes, margins = compare(engine_point(sizing, arguments.cell, corner), read_log(text))
    except BenchError as error:
        print(f"op_nodes: {error}", file=sys.stderr)
        return 1

    net, error = worst(nodes)
    print(f"largest node error at {net}: {error * 1e3:+.1f} mV against the engine")
    print(f"node_error_mv = {abs(error) * 1e3:.4g}")
    for kind in ("saturation", "edge"):
        (instance, peak), error = worst(margins[kind])
        print(f"largest {kind} margin error in {instance} at the {peak} peak: {error:+.1f} mV against the engine")
        print(f"{kind}_error_mv = {abs(error):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
