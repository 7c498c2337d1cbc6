# ======================================================================
#  test_op_nodes.py  operating-point bench post against the engine
# ======================================================================

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "op_nodes.py"
_spec = importlib.util.spec_from_file_location("op_nodes", SCRIPT)
op_nodes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(op_nodes)

LOG = """\
Circuit: nave-sizer operating point
node tail 1.2031
node vbp 0.8985

saturation Mtail 0.202995 296.0
least so far in Mtail at 0.202995 V
saturation Mtail -0.202995 201.5
edge Mtail 0.202995 347.5
edge Mtail -0.202995 249.0
Note: no compatibility mode selected!
"""

ENGINE = {
    "nodes_v": {"tail": 1.2, "vbp": 0.9},
    "devices": {"+": {"Mtail": {"vds_v": 0.5, "vdsat_v": 0.2, "edge_v": 0.15}},
                "-": {"Mtail": {"vds_v": 0.4, "vdsat_v": 0.2, "edge_v": 0.15}}},
}


# ---------------------------------------------------------------------- bench output
def test_log_lines_are_read():
    found = op_nodes.read_log(LOG)

    assert found["node"] == {"tail": 1.2031, "vbp": 0.8985}
    assert found["saturation"] == {("Mtail", "+"): 296.0, ("Mtail", "-"): 201.5}
    assert found["edge"] == {("Mtail", "+"): 347.5, ("Mtail", "-"): 249.0}


@pytest.mark.parametrize("line", [
    pytest.param("node tail",                    id="node-short"),
    pytest.param("node tail 1.2 V",              id="node-long"),
    pytest.param("node tail high",               id="node-word"),
    pytest.param("node tail nan",                id="node-nan"),
    pytest.param("node tail inf",                id="node-inf"),
    pytest.param("saturation Mtail 0.202995",    id="saturation-short"),
    pytest.param("edge Mtail 0.202995 x",        id="edge-word"),
    pytest.param("saturation Mtail 0 296.0",     id="zero-peak"),
])
def test_garbled_line_is_refused(line):
    with pytest.raises(op_nodes.BenchError):
        op_nodes.read_log(LOG + line + "\n")


# ---------------------------------------------------------------------- comparison
@pytest.mark.parametrize("errors, expected", [
    pytest.param({"tail": 0.010, "vbp": -0.003}, ("tail", 0.010),  id="larger-first"),
    pytest.param({"vbp": -0.003, "tail": 0.010}, ("tail", 0.010),  id="larger-last"),
    pytest.param({"tail": 0.002, "vbp": -0.009}, ("vbp", -0.009),  id="negative-larger"),
])
def test_worst_takes_the_largest_magnitude(errors, expected):
    assert op_nodes.worst(errors) == expected


def test_worst_of_nothing_is_refused():
    with pytest.raises(op_nodes.BenchError, match="no figure"):
        op_nodes.worst({})


def test_net_missing_from_the_bench_fails():
    engine = dict(ENGINE, nodes_v=dict(ENGINE["nodes_v"], vcn=0.7))
    with pytest.raises(op_nodes.BenchError, match="no voltage of net vcn"):
        op_nodes.compare(engine, op_nodes.read_log(LOG))


def test_margin_missing_at_one_peak_fails():
    text = LOG.replace("saturation Mtail -0.202995 201.5\n", "")
    with pytest.raises(op_nodes.BenchError, match="no saturation margin of Mtail at the - peak"):
        op_nodes.compare(ENGINE, op_nodes.read_log(text))


@pytest.mark.parametrize("offset, above", [(0.1, True), (-0.1, False)])
def test_errors_either_side_of_25_mv(offset, above):
    text = (f"node tail {1.2 + (25 + offset) * 1e-3}\n"
            f"node vbp 0.9\n"
            f"saturation Mtail 0.202995 {300 + 25 + offset}\n"
            f"saturation Mtail -0.202995 200\n"
            f"edge Mtail 0.202995 350\n"
            f"edge Mtail -0.202995 {250 + 25 + offset}\n")

    nodes, margins = op_nodes.compare(ENGINE, op_nodes.read_log(text))

    for error in (nodes["tail"] * 1e3, margins["saturation"][("Mtail", "+")], margins["edge"][("Mtail", "-")]):
        assert (error > 25) == above
        assert error == pytest.approx(25 + offset, abs=1e-6)


# ---------------------------------------------------------------------- command line
def sizing_file(folder):
    path = folder / "sizing.json"
    path.write_text(json.dumps({"amplifier_cells": {"cell": {"operating": {"tt": ENGINE}}}}))
    return path


def test_main_prints_the_largest_errors(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)

    code = op_nodes.main(["--sizing", str(sizing_file(tmp_path)), "--cell", "cell",
                          "--log", str(log), "--corner", "tt"])

    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "node_error_mv = 3.1" in lines
    assert "saturation_error_mv = 4" in lines
    assert "edge_error_mv = 2.5" in lines


def test_main_takes_the_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    assert op_nodes.main(["--sizing", str(sizing_file(tmp_path)), "--cell", "cell"]) == 0
    assert "node_error_mv = 3.1" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("log_name, corner, words", [
    pytest.param("absent.log", "tt", "absent.log",                              id="missing-log"),
    pytest.param("run.log",    "ff", "no solved operating point of cell at ff", id="unknown-corner"),
])
def test_main_refuses_a_missing_log_or_corner(tmp_path, capsys, log_name, corner, words):
    (tmp_path / "run.log").write_text(LOG)

    code = op_nodes.main(["--sizing", str(sizing_file(tmp_path)), "--cell", "cell",
                          "--log", str(tmp_path / log_name), "--corner", corner])

    captured = capsys.readouterr()
    assert code == 1
    assert words in captured.err
    assert "error_mv" not in captured.out
