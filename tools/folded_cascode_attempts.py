#!/usr/bin/env python3
# ======================================================================
#  folded_cascode_attempts.py  folded-cascode accumulator attempts per kit
# ======================================================================

import argparse
import concurrent.futures
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from nave_sizer import sizing                      # noqa: E402
from nave_sizer.kits import corner_names, load_kit  # noqa: E402
from nave_sizer.spec import load_spec              # noqa: E402

# ---------------------------------------------------------------------- attempts
# Each attempt changes the kit description or the sizing source in memory and sizes the kit
# with the accumulators held to the folded cascode.
ATTEMPTS = {
    "sky130": [
        ("engine's levels", {}),
        ("sinks and sources 0.5 um long", {"lengths": {"sink": 0.5, "source": 0.5}}),
        ("cascode branches at half the pair current", {"fold_ratio": 0.5}),
    ],
    "ihp-sg13g2": [
        ("engine's levels", {}),
        ("classes other than the pair up to gm/ID 22", {"others": [8.0, 22.0]}),
        ("cascodes 1 um long", {"lengths": {"ncascode": 1.0, "pcascode": 1.0}}),
    ],
}


def attempt(kit_name, change):
    spec = load_spec(ROOT / "specs" / "decimator.toml")
    spec = copy.deepcopy(spec)
    for role in spec["ota"]["role"]:
        if role["name"] == "accumulator":
            role["topologies"] = ["folded_cascode"]
    for name, length in change.get("lengths", {}).items():
        spec["ota"]["folded_cascode"][name]["l_um"] = length
    if "fold_ratio" in change:
        spec["ota"]["fold_ratio"] = change["fold_ratio"]
    kit = load_kit(kit_name)
    if "others" in change:
        kit["inversion"]["others"] = change["others"]
    # The headroom stop is recorded rather than taken, so that an attempt whose devices fall
    # short of VDsat still gives its predicted rows.
    shortfalls = []

    def recorded(kit_now, design, amplifiers_found):
        try:
            held(kit_now, design, amplifiers_found)
        except sizing.InfeasibleError as error:
            shortfalls.append(str(error).split("; ", 1)[-1])

    original, held = sizing.load_kit, sizing.check_headroom
    sizing.load_kit = lambda name: copy.deepcopy(kit)
    sizing.check_headroom = recorded
    try:
        _, record = sizing.size(spec, kit_name)
    except Exception as error:
        return {"failed": f"{type(error).__name__}: {error}"}
    finally:
        sizing.load_kit, sizing.check_headroom = original, held
    signoff = corner_names(kit, only="signoff")
    rows = {row["name"]: row for row in record["rows"]["rows"]}
    amplifier = record["amplifiers"]["accumulator"]
    margin, entry = sizing.ota.edge_holds(amplifier, corner_names(kit, only="sized"))
    return {
        "supply": " / ".join(f"{record['supply']['corners'][corner]['total_a'] * 1e6:.1f}" for corner in signoff),
        "accumulator": f"{amplifier['supply_a'] * 1e6:.1f}",
        "passband_lo": f"{rows['passband_lo']['value']:.3f}",
        "sfdr": f"{rows['sfdr']['value']:.1f}",
        "area": f"{rows['area']['value']:.0f}" if "area" in rows else "",
        "edge": f"{margin * 1e3:.0f} ({entry['device']}, {entry['corner']})",
        "missed": "; ".join(sorted(sizing.missed_rows(record["rows"]))) or "none",
        "vdsat": shortfalls[0] if shortfalls else "held",
    }


# ---------------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="folded-cascode accumulator attempts")
    parser.add_argument("--kit", choices=sorted(ATTEMPTS) + ["all"], default="all")
    parser.add_argument("--workers", type=int, default=None, help="parallel sizings (default: the cores)")
    arguments = parser.parse_args(argv)
    kits = sorted(ATTEMPTS) if arguments.kit == "all" else [arguments.kit]
    jobs = [(kit, label, change) for kit in kits for label, change in ATTEMPTS[kit]]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        found = list(pool.map(attempt, [job[0] for job in jobs], [job[2] for job in jobs]))
    print("kit,attempt,block supply tt / ss_hot / ff_cold (uA),accumulator (uA),passband_lo (dB),sfdr (dB),"
          "area (um2),least VDS - edge - headroom (mV),binding rows missed,VDS - VDsat >= headroom")
    failed = False
    for (kit, label, _), result in zip(jobs, found):
        if "failed" in result:
            print(f"{kit},{label},{result['failed']}")
            failed = True
            continue
        print(f"{kit},{label},{result['supply']},{result['accumulator']},{result['passband_lo']},{result['sfdr']},"
              f"{result['area']},{result['edge']},{result['missed']},{result['vdsat']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
