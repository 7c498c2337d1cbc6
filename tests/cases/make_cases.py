#!/usr/bin/env python3
# ======================================================================
#  make_cases.py  refused sizing sources from specs/decimator.toml
# ======================================================================

import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "specs" / "decimator.toml"
CASES  = Path(__file__).resolve().parent

# file, what it holds, text of the source, its replacement
EDITS = [
    ("spec_missing_key.toml",       "the block's tap count left out",
     "taps          = 8\n", ""),
    ("spec_unknown_key.toml",       "a misspelt block key",
     "decimation    = 2\n", "decimations   = 2\n"),
    ("spec_odd_taps.toml",          "an odd tap count",
     "taps          = 8\n", "taps          = 7\n"),
    ("spec_decimation.toml",        "a decimation that does not divide the taps",
     "decimation    = 2\n", "decimation    = 3\n"),
    ("spec_zero_rate.toml",         "an input rate of zero",
     "input_rate_hz = 2.0e6\n", "input_rate_hz = 0.0\n"),
    ("spec_negative_rate.toml",     "a negative input rate",
     "input_rate_hz = 2.0e6\n", "input_rate_hz = -2.0e6\n"),
    ("spec_missing_grid.toml",      "the response grid left out",
     "grid_hz               = 1.0e3\n", ""),
    ("spec_unknown_kind.toml",      "a switch kind that does not exist",
     'name         = "bottom"\nkind         = "nmos"\n', 'name         = "bottom"\nkind         = "cmos"\n'),
    ("spec_unknown_level.toml",     "a switch level that the kits do not describe",
     'name         = "sample"\nkind         = "tgate"\nlevels       = ["input"]\n',
     'name         = "sample"\nkind         = "tgate"\nlevels       = ["inputs"]\n'),
    ("spec_infinite_rate.toml",     "an input rate that is not finite",
     "input_rate_hz = 2.0e6\n", "input_rate_hz = inf\n"),
    ("spec_nan_gain.toml",          "a gain that is not a number",
     "gain_db       = 0.0\n", "gain_db       = nan\n"),
    ("spec_off_grid_passband.toml", "a passband edge between grid points",
     "passband_hz           = 50.0e3\n", "passband_hz           = 50.4e3\n"),
    ("spec_no_stages.toml",         "a cascade study without stages",
     "stage_taps  = [8, 6]\n", "stage_taps  = []\n"),
    ("spec_odd_stage.toml",         "a cascade stage of odd length",
     "stage_taps  = [8, 6]\n", "stage_taps  = [8, 7]\n"),
    ("spec_whole_error.toml",       "a settling error that is not a fraction",
     "error           = 1.0e-3\n", "error           = 1.0\n"),
    ("spec_unknown_collector.toml", "a switch role whose charge goes to no known capacitor",
     'residue      = 0.1\ncollects     = "summing"\nevents       = 8\n',
     'residue      = 0.1\ncollects     = "output"\nevents       = 8\n'),
    ("spec_small_budget.toml",      "a unit budget that no coefficient set fits",
     "unit_budget  = 400\n", "unit_budget  = 100\n"),
    ("spec_tight_injection.toml",   "an injection share that no switch meets",
     "injection_share = 0.5\n", "injection_share = 0.01\n"),
    ("spec_no_slot.toml",           "a non-overlap that leaves no slot",
     "nonoverlap_ns = 5.0\n", "nonoverlap_ns = 250.0\n"),
    ("spec_unknown_topology.toml",  "an amplifier topology that does not exist",
     'topologies = ["folded_cascode", "two_stage"]\n\n[[ota.role]]\nname       = "adder"',
     'topologies = ["telescopic"]\n\n[[ota.role]]\nname       = "adder"'),
    ("spec_missing_device.toml",    "a two-stage amplifier without its output device",
     "driver = {l_um = 0.5}\n", ""),
    ("spec_unknown_loop.toml",      "an amplifier loop through a switch role that does not exist",
     'loop       = ["top", "bottom"]\n', 'loop       = ["top", "bottoms"]\n'),
    ("spec_unknown_feedback.toml",  "an amplifier feedback switch role that does not exist",
     'feedback   = "feedback"\n', 'feedback   = "feedbacks"\n'),
    ("spec_whole_proof_error.toml", "a proof error that is not a fraction",
     "proof_error    = 0.1\n", "proof_error    = 1.0\n"),
    ("spec_whole_gain_error.toml",  "a gain error budget that is not a fraction",
     "gain_error     = 0.012\n", "gain_error     = 1.5\n"),
    ("spec_missing_gain_error.toml", "the gain error budget left out",
     "gain_error     = 0.012\n", ""),
    ("spec_unknown_proof_corner.toml", "a proof corner that the kits do not describe",
     'proof_corner   = "ss_hot"\n', 'proof_corner   = "ss_warm"\n'),
    ("spec_half_adder.toml",        "an adder capacitor half the summing capacitor",
     "adder_ratio  = 1.0\n", "adder_ratio  = 0.5\n"),
    ("spec_no_limits.toml",         "specification limits from a file that does not exist",
     'limits = "signoff/decimator_{kit}.limits.toml"\n', 'limits = "signoff/nofile_{kit}.limits.toml"\n'),
    ("spec_no_headroom.toml",       "a headroom that no amplifier keeps",
     "headroom_v     = 0.05\n", "headroom_v     = 0.5\n"),
    ("spec_missing_sigmas.toml",    "the cross-coupled load's sigma count left out",
     "cross_sigmas   = 4.0\n", ""),
    ("spec_garbled_sigmas.toml",    "a cross-coupled load's sigma count that is not a number",
     "cross_sigmas   = 4.0\n", 'cross_sigmas   = "four"\n'),
]


def main():
    text = SOURCE.read_text()
    for name, about, old, new in EDITS:
        if text.count(old) != 1:
            print(f"make_cases.py: {name}: the text to replace is not in the source once", file=sys.stderr)
            return 1
        body = text.replace(old, new)
        head = (f"# generated by tests/cases/make_cases.py from specs/decimator.toml; do not edit\n"
                f"# {name}: the sizing source with {about}\n")
        (CASES / name).write_text(head + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
