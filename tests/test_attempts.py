# ======================================================================
#  test_attempts.py  folded-cascode attempts tool inputs
# ======================================================================

import copy
import importlib.util
from pathlib import Path

import pytest

from nave_sizer import inversion
from nave_sizer.kits import load_kit
from nave_sizer.spec import OTA_CLASSES

ROOT = Path(__file__).resolve().parents[1]


def tool():
    spec = importlib.util.spec_from_file_location("folded_cascode_attempts",
                                                  ROOT / "tools" / "folded_cascode_attempts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_every_attempt_names_what_the_engine_reads(kit_name):
    attempts = tool().ATTEMPTS[kit_name]
    assert len(attempts) == 3
    assert attempts[0][1] == {}
    for label, change in attempts[1:]:
        assert set(change) <= {"lengths", "others", "fold_ratio"}, label
        for name in change.get("lengths", {}):
            assert name in OTA_CLASSES["folded_cascode"], label
        if "others" in change:
            kit = copy.deepcopy(load_kit(kit_name))
            kit["inversion"]["others"] = change["others"]
            assert inversion.grid(kit, "ncascode")[-1] == change["others"][1], label


def test_an_unknown_kit_is_refused():
    with pytest.raises(SystemExit):
        tool().main(["--kit", "nokit"])
