#!/usr/bin/env python3
# ======================================================================
#  edge_attempts.py  saturation-edge attempts for each kit's amplifiers
# ======================================================================

import argparse
import concurrent.futures
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from nave_sizer import sizing                               # noqa: E402
from nave_sizer.exceptions import InfeasibleError, InputError  # noqa: E402
from nave_sizer.kits import corner_names, load_kit           # noqa: E402
from nave_sizer.spec import load_spec                        # noqa: E402

SIGNOFF = ("tt", "ss_hot", "ff_cold")
STACK_CORNER = "ss_hot"
LONG_UM = 2.0
SHIFT = 0.025

# ---------------------------------------------------------------------- attempts
# Current sources and output devices of each topology. The two-stage load mirrors into the
# driver, so it is lengthened with it.
LONG = {
    "folded_cascode": ("tail", "sink", "source", "ncascode", "pcascode"),
    "two_stage":      ("tail", "load", "driver", "source"),
}

# Devices whose VDS shares what the output peak leaves: each entry is (device, peak), where
# the peak is None for a node that does not move with the output.
STACKS = {
    "folded_cascode": [("PMOS source and cascode", (("source", None), ("pcascode", "high"))),
                       ("NMOS cascode and sink", (("ncascode", "low"), ("sink", None)))],
    "two_stage":      [("driver and source", (("driver", "low"), ("source", "high")))],
}

LENGTHS = {"ota": {topology: {name: {"l_um": LONG_UM} for name in names} for topology, names in LONG.items()}}

# Attempt 1 raises the top of every range but the pair's by two grid steps.
ATTEMPTS = {
    "sky130": [
        ("baseline", "engine's own figures", {}),
        ("1",        "gm/ID tops two steps up (others 20, source 16)",
                     {"inversion": {"others": [8.0, 20.0], "source": [8.0, 16.0]}}),
        ("2",        "sources and output devices 2 um long", LENGTHS),
        ("3+",       "path and output common mode +0.025", {"common_mode": SHIFT}),
        ("3-",       "path and output common mode -0.025", {"common_mode": -SHIFT}),
    ],
    "ihp-sg13g2": [
        ("baseline", "engine's own figures", {}),
        ("1",        "gm/ID tops two steps up (others 20, driver 18)",
                     {"inversion": {"others": [8.0, 20.0], "driver": [12.0, 18.0]}}),
        ("2",        "sources and output devices 2 um long", LENGTHS),
        ("3+",       "path and output common mode +0.025", {"common_mode": SHIFT}),
        ("3-",       "path and output common mode -0.025", {"common_mode": -SHIFT}),
    ],
}


def apply(kit, change):
    """A copy of the kit description with one attempt's change laid over it."""
    kit = copy.deepcopy(kit)
    for name, span in change.get("inversion", {}).items():
        kit["inversion"][name] = list(span)
    for topology, classes in change.get("ota", {}).items():
        kit.setdefault("ota", {}).setdefault(topology, {})
        for name, entry in classes.items():
            kit["ota"][topology][name] = {**kit["ota"][topology].get(name, {}), **entry}
    if "common_mode" in change:
        for level in ("path", "output"):
            kit["level"][level]["common_mode"] = round(kit["level"][level]["common_mode"]
                                                       + change["common_mode"], 4)
    return kit


# ---------------------------------------------------------------------- figures
def least(amplifier, value, device):
    corner = min(SIGNOFF, key=lambda name: amplifier["corners"][name][value])
    figures = amplifier["corners"][corner]
    return {"mv": figures[value] * 1e3, "device": figures[device], "corner": corner}


def stacks(amplifier, supply_v, headroom_v):
    """Room that the output peaks leave each stack at the stack corner, against the edges plus
    the headroom of its devices."""
    entries = amplifier["headroom"][STACK_CORNER]
    outputs = [entry["output_v"] for entry in entries if entry["output_v"] is not None]
    peaks = {"high": max(outputs), "low": min(outputs)}
    found = []
    for label, members in STACKS[amplifier["topology"]]:
        room = need = 0.0
        for device, peak in members:
            entry = next(entry for entry in entries if entry["device"] == device
                         and (peak is None or entry["output_v"] == peaks[peak]))
            room += entry["vds_v"]
            need += entry["edge_v"] + headroom_v
        found.append({"stack": label, "room_v": room, "need_v": need})
    return {"peaks_v": peaks, "supply_v": supply_v, "stacks": found}


def attempt(kit_name, change, topologies=None):
    """One sizing with the change; topologies pins each role to the engine's own choice."""
    spec = copy.deepcopy(load_spec(ROOT / "specs" / "decimator.toml"))
    spec["rows"]["limits"] = str(ROOT / spec["rows"]["limits"])
    if topologies:
        for role in spec["ota"]["role"]:
            role["topologies"] = [topologies[role["name"]]]
    kit = apply(load_kit(kit_name), change)

    # The final VDsat check is recorded instead of raised, so that an attempt that would stop
    # still gives its figures. The topology choice calls it on one amplifier and must still
    # see it raise.
    stops = []

    def recorded(kit_now, design, amplifiers_found):
        if set(amplifiers_found) == {"amplifier"}:
            return held(kit_now, design, amplifiers_found)
        try:
            held(kit_now, design, amplifiers_found)
        except InfeasibleError as error:
            stops.append(str(error))

    original, held = sizing.load_kit, sizing.check_headroom
    sizing.load_kit = lambda name: copy.deepcopy(kit)
    sizing.check_headroom = recorded
    try:
        kit_now, record = sizing.size(spec, kit_name)
    except (InfeasibleError, InputError) as error:
        return {"stop": f"exit {error.exit_code}: {error}"}
    finally:
        sizing.load_kit, sizing.check_headroom = original, held

    missed = sizing.missed_rows(record["rows"])
    shift = record["topologies"]["common_mode"]["shift"]
    roles = {}
    for role, amplifier in record["amplifiers"].items():
        roles[role] = {
            "topology": amplifier["topology"],
            "gm_ids":   amplifier["gm_ids"],
            "edge":     least(amplifier, "headroom_edge_v", "edge_device"),
            "vdsat":    least(amplifier, "headroom_min_v", "headroom_device"),
            "stack":    stacks(amplifier, kit_now["corner"][STACK_CORNER]["supply_v"], spec["ota"]["headroom_v"]),
        }
    return {
        "roles":     roles,
        "levels":    {level: record["levels"][level] for level in ("path", "output")},
        "shift":     shift,
        "missed":    {name: row["value"] for name, row in missed.items()},
        "supply_ua": record["supply"]["corners"]["tt"]["total_a"] * 1e6,
        "stop":      f"exit 3: {stops[0]}" if stops else "",
    }


# ---------------------------------------------------------------------- table
def table(rows):
    widths = [max(len(str(row[index])) for row in rows) for index in range(len(rows[0]))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)


def margin(found):
    return f"{found['mv']:.1f} ({found['device']}, {found['corner']})"


def report(kit_name, results):
    print(f"kit {kit_name}")
    print()
    rows = [("attempt", "role", "topology", "least VDS - edge (mV)", "least VDS - VDsat (mV)",
             "binding rows missed", "supply tt (uA)", "path / output level (engine shift)")]
    stops = []
    for (number, label, _), result in results:
        if "roles" not in result:
            rows.append((number, "", "", "", "", "", "", ""))
            stops.append(f"{number} {label}: {result['stop']}")
            continue
        if result["stop"]:
            stops.append(f"{number} {label}: {result['stop']}")
        missed = "; ".join(f"{name} {value:.3f}" for name, value in sorted(result["missed"].items())) or "none"
        level = (f"{result['levels']['path']:.4f} / {result['levels']['output']:.4f} "
                 f"({result['shift']:+.4f})")
        for role, found in result["roles"].items():
            rows.append((number, role, found["topology"], margin(found["edge"]), margin(found["vdsat"]),
                         missed, f"{result['supply_ua']:.1f}", level))
    print(table(rows))
    print()

    print(table([("attempt", "label")] + [(number, label) for (number, label, _), _ in results]))
    print()

    rows = [("attempt", "role", "gm/ID of each class")]
    for (number, _, _), result in results:
        for role, found in result.get("roles", {}).items():
            rows.append((number, role, " ".join(f"{name} {value:g}" for name, value in found["gm_ids"].items())))
    print(table(rows))
    print()

    baseline = results[0][1]
    if "roles" in baseline:
        rows = [("role", "stack", f"room at {STACK_CORNER} (V)", "edges + headroom (V)", "output peaks (V)",
                 "supply (V)")]
        for role, found in baseline["roles"].items():
            stack = found["stack"]
            for entry in stack["stacks"]:
                rows.append((role, entry["stack"], f"{entry['room_v']:.3f}", f"{entry['need_v']:.3f}",
                             f"{stack['peaks_v']['low']:.3f} / {stack['peaks_v']['high']:.3f}",
                             f"{stack['supply_v']:.2f}"))
        print(table(rows))
        print()
    for line in stops:
        print(f"stop  {line}")
    if stops:
        print()


# ---------------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="saturation-edge attempts")
    parser.add_argument("--kit", choices=sorted(ATTEMPTS) + ["all"], default="all")
    parser.add_argument("--workers", type=int, default=None, help="parallel sizings (default: the cores)")
    arguments = parser.parse_args(argv)
    kits = sorted(ATTEMPTS) if arguments.kit == "all" else [arguments.kit]

    # The baseline goes first, because every attempt keeps the topologies that it chose.
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        baselines = dict(zip(kits, pool.map(attempt, kits, [ATTEMPTS[kit][0][2] for kit in kits])))
        failed = [kit for kit in kits if "roles" not in baselines[kit]]
        for kit in failed:
            print(f"kit {kit}: the baseline sizing stopped: {baselines[kit]['stop']}")
        jobs = [(kit, entry) for kit in kits if kit not in failed for entry in ATTEMPTS[kit][1:]]
        chosen = {kit: {role: found["topology"] for role, found in baselines[kit]["roles"].items()}
                  for kit in kits if kit not in failed}
        found = list(pool.map(attempt, [kit for kit, _ in jobs], [entry[2] for _, entry in jobs],
                              [chosen[kit] for kit, _ in jobs]))

    for kit in kits:
        if kit in failed:
            continue
        results = [(ATTEMPTS[kit][0], baselines[kit])]
        results += [(entry, result) for (job_kit, entry), result in zip(jobs, found) if job_kit == kit]
        report(kit, results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
