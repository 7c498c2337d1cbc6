# ======================================================================
#  test_edge_attempts.py  saturation-edge attempts tool inputs
# ======================================================================

import copy
import importlib.util
from pathlib import Path

import pytest

from nave_sizer import inversion, sizing
from nave_sizer.kits import load_kit
from nave_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "ihp-sg13g2"]


def tool():
    spec = importlib.util.spec_from_file_location("edge_attempts", ROOT / "tools" / "edge_attempts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def without(kit, *paths):
    """The kit description with the named entries taken out."""
    kit = copy.deepcopy(kit)
    for path in paths:
        *parents, last = path
        entry = kit
        for key in parents:
            entry = entry[key]
        entry.pop(last, None)
    return kit


@pytest.mark.parametrize("kit_name", KITS)
def test_three_attempts_follow_the_baseline(kit_name):
    attempts = tool().ATTEMPTS[kit_name]
    assert attempts[0][0] == "baseline" and attempts[0][2] == {}
    assert {number.rstrip("+-") for number, _, _ in attempts[1:]} == {"1", "2", "3"}
    shifts = sorted(change["common_mode"] for number, _, change in attempts if number.startswith("3"))
    assert shifts == [-0.025, 0.025]


@pytest.mark.parametrize("kit_name", KITS)
def test_an_attempt_changes_only_what_it_names(kit_name):
    module = tool()
    kit = load_kit(kit_name)
    design = load_spec(ROOT / "specs" / "decimator.toml")["ota"]
    for number, label, change in module.ATTEMPTS[kit_name]:
        changed = module.apply(kit, change)
        if number == "baseline":
            assert changed == kit
        elif number == "1":
            assert without(changed, ("inversion",)) == without(kit, ("inversion",)), label
            step = kit["inversion"]["step"]
            for name, (low, high) in change["inversion"].items():
                assert low == kit["inversion"][name][0], label
                assert high - kit["inversion"][name][1] in (step, 2 * step), label
            assert inversion.grid(changed, "pair") == inversion.grid(kit, "pair"), label
        elif number == "2":
            assert without(changed, ("ota",)) == without(kit, ("ota",)), label
            before = sizing.kit_design(kit, design)
            after = sizing.kit_design(changed, design)
            for topology, names in module.LONG.items():
                for name, entry in after[topology].items():
                    expected = module.LONG_UM if name in names else before[topology][name]["l_um"]
                    assert entry["l_um"] == expected, label
        else:
            paths = [("level", level, "common_mode") for level in ("path", "output")]
            assert without(changed, *paths) == without(kit, *paths), label
            for level in ("path", "output"):
                moved = changed["level"][level]["common_mode"] - kit["level"][level]["common_mode"]
                assert moved == pytest.approx(change["common_mode"]), label


def test_an_unknown_kit_is_refused():
    with pytest.raises(SystemExit):
        tool().main(["--kit", "nokit"])
