# ======================================================================
#  test_ota_results.py  kept amplifier bench figures
# ======================================================================

import importlib.util
import json

import pytest

from nave_sizer.amplifier_cells import PLACED
from nave_sizer import report
from nave_sizer.report import read_results

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def tool():
    spec = importlib.util.spec_from_file_location("ota_results", ROOT / "tools" / "ota_results.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ENTRIES = ('[[spec]]\nname    = "adder_pm_deg"\n\n[[spec]]\nname    = "adder_start_cm_error_mv"\n\n'
           '[[spec]]\nname    = "adder_proof_err_pct"\ncorners = ["ss_hot"]\n')
GOOD = ["row,where,value,unit,netlist"]
GOOD += [f"adder_pm_deg,{corner},70.5,,schematic" for corner in ("tt", "ss_hot", "ff_cold")]
GOOD += [f"adder_start_cm_error_mv,{corner} start={start},3.1,,schematic"
         for corner in ("tt", "ss_hot", "ff_cold") for start in (0, 1, 2)]
GOOD += ["adder_proof_err_pct,ss_hot,9.7,,schematic"]


def test_every_row_at_every_corner_is_kept():
    module = tool()
    found = module.collect("\n".join(GOOD), module.expected_rows(ENTRIES))
    assert found["adder_pm_deg"] == {"tt": 70.5, "ss_hot": 70.5, "ff_cold": 70.5}
    assert len(found["adder_start_cm_error_mv"]) == 9
    assert found["adder_proof_err_pct"] == {"ss_hot": 9.7}


@pytest.mark.parametrize("dropped", [1, 5, 13])
def test_a_missing_corner_or_start_fails(dropped):
    module = tool()
    lines = GOOD[:dropped] + GOOD[dropped + 1:]
    with pytest.raises(ValueError, match="no value at"):
        module.collect("\n".join(lines), module.expected_rows(ENTRIES))


@pytest.mark.parametrize("value", ["", "nan", "fast"])
def test_a_garbled_value_fails(value):
    module = tool()
    lines = list(GOOD)
    lines[2] = f"adder_pm_deg,ss_hot,{value},,schematic"
    with pytest.raises(ValueError):
        module.collect("\n".join(lines), module.expected_rows(ENTRIES))


def test_entries_without_rows_fail():
    with pytest.raises(ValueError):
        tool().expected_rows("[[bench]]\n")
    with pytest.raises(ValueError):
        tool().expected_rows('[[spec]]\nfigure  = "ota_op_adder.gm_us"\n')


@pytest.mark.parametrize("kit", KITS)
def test_kept_figures_are_from_the_current_decks(kit):
    """make sim must be run again after any change of a cell netlist, a deck or the entries."""
    digest, found = read_results((ROOT / "results" / kit / "ota_benches.csv").read_text())
    assert digest == tool().simulated_digest(kit)
    rows = tool().expected_rows((ROOT / "design" / kit / "ota_signoff.toml").read_text())
    assert sorted(row for row in found if "_node_" not in row or row.endswith("_error_mv")) == sorted(rows)
    record = json.loads((ROOT / "design" / kit / "sizing.json").read_text())
    for cell in record["amplifier_cells"].values():
        placed = sorted(f"{cell['role']}_node_{net}" for net in PLACED[cell["topology"]])
        assert sorted(row for row in found if row.startswith(f"{cell['role']}_node_") and
                      not row.endswith("_error_mv")) == placed


def test_digest_follows_a_changed_deck(tmp_path):
    module = tool()
    folder = tmp_path / "design" / "sky130"
    for part in ("netlist", "bench"):
        (folder / part).mkdir(parents=True)
    (folder / "netlist" / "cell.spice").write_text(".subckt cell a\n.ends\n")
    (folder / "bench" / "ota_op_adder.spice").write_text("* bench\nV1 a 0 1\n")
    (folder / "ota_signoff.toml").write_text("")
    before = module.simulated_digest("sky130", tmp_path)
    (folder / "bench" / "ota_op_adder.spice").write_text("* bench\nV1 a 0 2\n")
    assert module.simulated_digest("sky130", tmp_path) != before


def test_results_without_their_digest_are_refused():
    with pytest.raises(ValueError):
        read_results("row,where,value\nadder_pm_deg,tt,70\n")


def test_design_refuses_a_garbled_results_file(tmp_path, monkeypatch):
    from nave_sizer import design
    from nave_sizer.exceptions import InputError
    from nave_sizer.spec import load_spec

    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "ota_benches.csv").write_text("row,where,value\nadder_pm_deg,tt,70\n")
    monkeypatch.setattr(design, "RESULTS", tmp_path)
    monkeypatch.chdir(ROOT)
    with pytest.raises(InputError, match="run make sim"):
        design.sizing(load_spec("specs/decimator.toml"), "sky130")


# ---------------------------------------------------------------------- node lines
def write_logs(root, text_of):
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = root / "build" / "signoff" / "config" / "spec" / "ota_op_adder" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text_of(corner))


def test_node_lines_of_every_corner_are_kept(tmp_path):
    levels = {"tt": 0.9, "ss_hot": 0.81, "ff_cold": 0.99}
    write_logs(tmp_path, lambda corner: f"Circuit\nnode outp {levels[corner]}\nnode tail 1.1\nleast so far\n")
    found = tool().node_rows("config", ["adder"], tmp_path)
    assert found == {"adder_node_outp": levels, "adder_node_tail": {corner: 1.1 for corner in levels}}


@pytest.mark.parametrize("text", ["node outp\n", "node outp 0.9 V\n", "node outp fast\n", "node outp nan\n",
                                  "least so far\n"])
def test_a_garbled_or_missing_node_line_fails(tmp_path, text):
    write_logs(tmp_path, lambda corner: "node tail 1.1\n" + text if corner == "ss_hot" and "least" not in text
               else text if corner == "ss_hot" else "node tail 1.1\n")
    with pytest.raises(ValueError):
        tool().node_rows("config", ["adder"], tmp_path)


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        tool().node_rows("config", ["adder"], tmp_path)


# ---------------------------------------------------------------------- engine beside bench
def solved(first, second):
    """A cell record of two devices whose VDS - VDsat are first and second mV at every peak."""
    devices = {name: {"vds_v": 0.3, "vdsat_v": 0.3 - margin / 1e3, "edge_v": 0.3 - margin / 2e3}
               for name, margin in (("Mone", first), ("Mtwo", second))}
    operating = {corner: {"nodes_v": {"tail": 1.0, "foldp": 0.3}, "devices": {"+": devices, "-": devices}}
                 for corner in ("tt", "ss_hot")}
    return {"role": "adder", "operating": operating}


@pytest.mark.parametrize("errors", [(5.0, -9.0), (-9.0, 5.0)])
def test_node_rows_give_the_largest_error_either_way(errors):
    found = {"adder_node_tail": {"tt": 1.0 + errors[0] / 1e3, "ss_hot": 1.0 + errors[1] / 1e3},
             "adder_node_foldp": {"tt": 0.3, "ss_hot": 0.3}}
    rows = report.node_rows(solved(100, 200), ["tt", "ss_hot"], ("digest", found))
    assert rows[0][0] == "tail" and rows[0][-1] == "-9.0"
    assert rows[1][-1] == "0.0"


def test_node_rows_leave_a_missing_bench_value_blank():
    rows = report.node_rows(solved(100, 200), ["tt", "ss_hot"], ("digest", {}))
    assert rows[0][2] == "" and rows[0][-1] == ""


@pytest.mark.parametrize("first, second", [(120.0, 80.0), (80.0, 120.0)])
def test_margin_rows_give_the_least_device_either_way(first, second):
    found = {"adder_headroom_min_mv": {"tt": 77.0}, "adder_headroom_edge_min_mv": {"tt": 33.0}}
    row = report.margin_rows(solved(first, second), ["tt"], ("digest", found))[0]
    least = "Mone" if first < second else "Mtwo"
    assert row[1].startswith("80.0 (" + least)
    assert row[3].startswith("40.0 (" + least)
    assert (row[2], row[4]) == ("77.0", "33.0")
