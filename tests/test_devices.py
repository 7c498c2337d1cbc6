# ======================================================================
#  test_devices.py  kit tables and device lookups against ngspice
# ======================================================================

import copy
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from nave_sizer import devices
from nave_sizer.devices import Device
from nave_sizer.exceptions import InputError
from nave_sizer.kits import load_kit, table_corners, table_folder, table_source_hash
from proof_decks import drain_sweep, sweep_edge

KITS          = ("sky130", "ihp-sg13g2")
TOLERANCE     = 0.03
WIDTH_UM      = 2.0
SWITCH_STEP_V = 0.005
NGSPICE_S     = 60
TOOL_S        = 120
EDGE_LIMIT_V  = 0.010

# The ss 125 C decks are spelled out here rather than taken from the kit descriptions,
# so that a wrong section or temperature in a description cannot pass unnoticed.
SS_HOT_MODELS = {
    "sky130":     ("sky130A/libs.tech/combined/sky130.lib.spice", "ss", None),
    "ihp-sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_ss",
                   "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
}
TRANSISTORS = {
    ("sky130", "n"):     ("sky130_fd_pr__nfet_01v8 W=2 L={l_um:g} nf=1",
                          "@m.xm1.msky130_fd_pr__nfet_01v8[{quantity}]", "id"),
    ("ihp-sg13g2", "p"): ("sg13_lv_pmos w=2u l={l_um:g}u ng=1",
                          "@n.xm1.nsg13_lv_pmos[{quantity}]", "ids"),
}


# ---------------------------------------------------------------------- helpers
def ngspice_op(folder, kit_name, circuit, vectors):
    """Values of the vectors after one batch .op at ss and 125 C."""
    library, section, spiceinit = SS_HOT_MODELS[kit_name]
    pdk_root = Path(os.environ["PDK_ROOT"])
    deck = ["* nave-sizer device check", f".lib {pdk_root / library} {section}", ".temp 125",
            ".option numdgt=9", *circuit, ".control", "set num_threads=1",
            "save " + " ".join(vectors), "op", "print " + " ".join(vectors), "quit", ".endc", ".end"]
    folder.mkdir(parents=True)
    (folder / "check.sp").write_text("\n".join(deck) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if spiceinit:
        shutil.copy(pdk_root / spiceinit, folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment, timeout=NGSPICE_S)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)

    printed = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    missing = [vector for vector in vectors if vector not in printed]
    if result.returncode != 0 or missing:
        pytest.fail(f"ngspice exit {result.returncode}, not printed: {', '.join(missing) or 'none'} "
                    f"(see {folder / 'ngspice.out'})")
    return {vector: float(printed[vector]) for vector in vectors}


def simulated_saturation(folder, kit_name, role, l_um, vgs, vds, vsb):
    """id and gm per um from ngspice, with the source grounded as in the table sweep."""
    model, vector, current = TRANSISTORS[(kit_name, role)]
    sign = 1.0 if role == "n" else -1.0
    circuit = [f"vg g 0 {sign * vgs:.9g}", f"vd d 0 {sign * vds:.9g}", f"vb b 0 {-sign * vsb:.9g}",
               "xm1 d g 0 b " + model.format(l_um=l_um)]
    names = {"id": vector.format(quantity=current), "gm": vector.format(quantity="gm")}
    values = ngspice_op(folder, kit_name, circuit, list(names.values()))
    return {quantity: abs(values[name]) / WIDTH_UM for quantity, name in names.items()}


def errors_against(device, l_um, point, measured):
    return {quantity: device.value(quantity, l_um, *point) / value - 1
            for quantity, value in measured.items()}


def agrees(errors):
    return all(abs(error) <= TOLERANCE for error in errors.values())


def refused(result, *words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, lines
    for word in words:
        assert word in lines[0], lines[0]


def kit_tables(*arguments, tmp_path):
    """Runs the table generator with its scratch folders under tmp_path."""
    scratch = tmp_path / "scratch"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1", TMPDIR=str(scratch))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "kit_tables.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment, timeout=TOOL_S)


# ---------------------------------------------------------------------- saturation lookups
@pytest.mark.parametrize("kit_name, role, l_um, vgs, vds, vsb", [
    pytest.param("sky130",     "n", 0.5, 0.75, 0.6, 0.0,  id="sky130-n-vsb-on-grid"),
    pytest.param("sky130",     "n", 0.5, 0.73, 0.6, 0.1,  id="sky130-n-vsb-off-grid"),
    pytest.param("ihp-sg13g2", "p", 0.5, 0.50, 0.4, 0.07, id="ihp-p-vsb-off-grid"),
    pytest.param("ihp-sg13g2", "p", 0.5, 0.42, 0.4, 0.07, id="ihp-p-vsb-off-grid-low"),
])
def test_off_grid_lookup_matches_ngspice(kit_name, role, l_um, vgs, vds, vsb, tmp_path):
    kit = load_kit(kit_name)
    point = (vgs, vds, vsb)
    measured = simulated_saturation(tmp_path / "ngspice", kit_name, role, l_um, *point)

    errors = errors_against(Device(kit, role, "ss_hot"), l_um, point, measured)
    assert agrees(errors), errors

    # wrong temperature
    for corner in ("tt", "ss_cold"):
        errors = errors_against(Device(kit, role, corner), l_um, point, measured)
        assert not agrees(errors), (corner, errors)


# ---------------------------------------------------------------------- switch table
def test_switch_conductance_matches_ngspice(tmp_path):
    kit = load_kit("sky130")
    supply = kit["corner"]["ss_hot"]["supply_v"]
    source_v = 0.6
    model, vector, current = TRANSISTORS[("sky130", "n")]
    circuit = [f"vg g 0 {supply:.9g}", f"vs s 0 {source_v:.9g}", f"vds d s {SWITCH_STEP_V:.9g}",
               "vb b 0 0", "xm1 d g s b " + model.format(l_um=0.15)]
    name = vector.format(quantity=current)
    measured = abs(ngspice_op(tmp_path / "ngspice", "sky130", circuit, [name])[name])
    measured /= SWITCH_STEP_V * WIDTH_UM

    looked_up = float(Device(kit, "n", "ss_hot").switch(0.15, source_v)["g_on"])
    assert abs(looked_up / measured - 1) <= TOLERANCE, (looked_up, measured)


# ---------------------------------------------------------------------- table files
@pytest.mark.parametrize("edit", ["width", "temperature"])
@pytest.mark.parametrize("corner", ["ss_hot", "ss_hot_low_c"])
def test_stale_table_is_refused(edit, corner):
    kit = copy.deepcopy(load_kit("sky130"))
    before = table_source_hash(kit, kit["corner"]["ss_hot"])
    if edit == "width":
        kit["tables"]["width_um"] = 1.0
    else:
        kit["corner"]["ss_hot"]["temp_c"] = 27
    assert table_source_hash(kit, kit["corner"]["ss_hot"]) != before

    with pytest.raises(InputError, match="another kit description") as refusal:
        Device(kit, "n", corner)
    assert "tools/kit_tables.py --kit sky130 --corner ss_hot" in str(refusal.value)


def test_missing_table_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "table_folder", lambda kit_name: tmp_path)
    with pytest.raises(InputError, match="missing") as refusal:
        Device(load_kit("sky130"), "n", "ss_hot")
    assert "tools/kit_tables.py" in str(refusal.value)


@pytest.mark.parametrize("garble", ["junk", "truncated", "empty"])
def test_garbled_table_is_refused(garble, tmp_path, monkeypatch):
    committed = (table_folder("sky130") / "ss_hot.npz").read_bytes()
    contents = {"junk":      b"\x93\x00 not a kit table \xff" * 8,
                "truncated": committed[:len(committed) // 2],
                "empty":     b""}
    (tmp_path / "ss_hot.npz").write_bytes(contents[garble])
    monkeypatch.setattr(devices, "table_folder", lambda kit_name: tmp_path)
    with pytest.raises(InputError, match="unreadable"):
        Device(load_kit("sky130"), "n", "ss_hot")


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_tables_name_their_generator(kit_name):
    kit = load_kit(kit_name)
    folder = table_folder(kit_name)
    assert {path.stem for path in folder.glob("*.npz")} == set(table_corners(kit))

    for corner in table_corners(kit):
        with np.load(folder / f"{corner}.npz") as data:
            header = str(data["header"])
            source_hash = str(data["source_hash"])
        assert header.startswith(f"generated by tools/kit_tables.py --kit {kit_name} "
                                 f"--corner {corner} "), header
        assert source_hash == table_source_hash(kit, kit["corner"][corner]), corner


def test_committed_table_is_current(tmp_path):
    result = kit_tables("--kit", "ihp-sg13g2", "--corner", "ss_hot", "--out", str(tmp_path / "out"),
                        tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr

    with np.load(tmp_path / "out" / "ss_hot.npz") as fresh, \
         np.load(table_folder("ihp-sg13g2") / "ss_hot.npz") as committed:
        assert sorted(fresh.files) == sorted(committed.files)
        for key in committed.files:
            if key.startswith(("n_", "p_")):
                assert np.allclose(fresh[key], committed[key], rtol=1e-6, atol=0), key
            else:
                assert np.array_equal(fresh[key], committed[key]), key


@pytest.mark.parametrize("arguments, words", [
    (("--kit", "ihp-sg13g2", "--corner", "ss_warm"),   ("ss_warm",)),
    (("--kit", "sky130", "--corner", "ss_hot_low_c"),  ("ss_hot_low_c", "not a table corner")),
    (("--kit", "nokit"),                               ("nokit",)),
])
def test_generator_refuses_unknown_names(arguments, words, tmp_path):
    result = kit_tables(*arguments, "--out", str(tmp_path / "out"), tmp_path=tmp_path)
    refused(result, *words)
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------------- grid limits
def test_length_off_the_grid_is_refused():
    device = Device(load_kit("sky130"), "n", "tt")
    with pytest.raises(InputError, match="length 0.3 um is not on the table grid"):
        device.value("id", 0.3, 0.9, 0.9)


def test_source_bias_beyond_the_grid_is_refused():
    device = Device(load_kit("sky130"), "n", "tt")
    assert device.data["vsb"][-1] < 0.7
    with pytest.raises(InputError, match="vsb outside the table"):
        device.value("id", 0.5, 0.9, 0.9, vsb=0.7)


# ---------------------------------------------------------------------- batched lookups
# Fixed points of each kit: VGS, VDS and VSB as fractions of each axis, off the grid and on it.
FRACTIONS = [(0.13, 0.41, 0.0), (0.5, 0.5, 0.5), (0.77, 0.08, 0.93), (0.0, 1.0, 1.0), (1.0, 0.0, 0.0),
             (0.31, 0.66, 0.25), (0.9, 0.95, 0.0), (0.45, 0.2, 0.71)]
LOOKUP_CASES = [(kit_name, role, corner) for kit_name in KITS for role in ("n", "p")
                for corner in ("tt", "ss_hot", "ff_cold")]


def fixed_points(device):
    axes = [np.asarray(device.data[name], dtype=float) for name in ("vgs", "vds", "vsb")]
    return np.array([[axis[0] + fraction * (axis[-1] - axis[0]) for axis, fraction in zip(axes, point)]
                     for point in FRACTIONS])


def reference(device, l_um, points):
    """The same trilinear interpolation by scipy, taken apart from the device's own code."""
    from scipy.interpolate import RegularGridInterpolator

    index = device.lengths.index(l_um)
    axes = tuple(np.asarray(device.data[name], dtype=float) for name in ("vsb", "vds", "vgs"))
    found = {}
    for quantity in devices.SATURATION:
        values = np.asarray(device.data[f"{device.role}_{quantity}"][index], dtype=float)
        if quantity in devices.LOGARITHMIC:
            values = np.log(np.maximum(values, devices.FLOOR))
        column = RegularGridInterpolator(axes, values)(points[:, ::-1])
        found[quantity] = np.exp(column) if quantity in devices.LOGARITHMIC else column
    return found


@pytest.mark.parametrize("kit_name, role, corner", LOOKUP_CASES)
def test_batched_lookup_matches_one_point_at_a_time(kit_name, role, corner):
    device = Device(load_kit(kit_name), role, corner)
    points = fixed_points(device)
    for l_um in (device.lengths[0], device.lengths[len(device.lengths) // 2], device.lengths[-1]):
        batched = device.lookup(l_um, points[:, 0], points[:, 1], points[:, 2])
        scipy_found = reference(device, l_um, points)
        for row, (vgs, vds, vsb) in enumerate(points):
            single = device.operating_point(l_um, vgs, vds, vsb)
            for quantity in devices.SATURATION:
                assert batched[quantity][row] == pytest.approx(single[quantity], rel=1e-9, abs=0), quantity
                assert batched[quantity][row] == pytest.approx(scipy_found[quantity][row], rel=1e-9, abs=0)


@pytest.mark.parametrize("kit_name, role, corner", LOOKUP_CASES)
def test_gate_sweep_and_column_match_the_batch(kit_name, role, corner):
    device = Device(load_kit(kit_name), role, corner)
    gates = np.asarray(device.data["vgs"], dtype=float)
    l_um = device.lengths[1]
    for _, vds, vsb in fixed_points(device):
        swept = device.lookup(l_um, gates, vds, vsb)
        spread = device.lookup(l_um, gates, np.full_like(gates, vds), np.full_like(gates, vsb))
        for quantity in devices.SATURATION:
            assert swept[quantity] == pytest.approx(spread[quantity], rel=1e-9, abs=0)
            assert device.column(l_um, quantity, vds, vsb) == pytest.approx(spread[quantity], rel=1e-9, abs=0)


def test_batched_lookup_reads_each_axis_in_its_own_sense():
    """gm rises with VGS and gds falls with VDS in saturation; a swapped axis breaks one of them."""
    device = Device(load_kit("sky130"), "n", "tt")
    found = device.lookup(0.5, [0.6, 0.9], [0.9, 0.9], [0.0, 0.0])
    assert found["gm"][1] > 1.5 * found["gm"][0]
    found = device.lookup(0.5, [0.8, 0.8], [0.6, 1.5], [0.0, 0.0])
    assert found["gds"][1] < found["gds"][0]


@pytest.mark.parametrize("vgs, vds, vsb, words", [
    ([],           0.9, 0.0,           "no point to look up"),
    ([0.5, 0.6],   [0.9, 0.9, 0.9], 0.0, "not numbers of one shape"),
    ([0.5, 1.9],   0.9, 0.0,           "vgs outside the table"),
    ([0.5],        [-0.2], 0.0,        "vds outside the table"),
    ([0.5, 0.6],   0.9, [0.0, 0.9],    "vsb outside the table"),
    ([0.5, np.nan], 0.9, 0.0,          "vgs is not a finite number"),
    (["high"],     0.9, 0.0,           "not numbers of one shape"),
])
def test_batched_lookup_refuses_bad_points(vgs, vds, vsb, words):
    device = Device(load_kit("sky130"), "n", "tt")
    with pytest.raises(InputError, match=words):
        device.lookup(0.5, vgs, vds, vsb)


@pytest.mark.parametrize("name", ["vgs", "vds", "vsb"])
def test_batched_lookup_takes_the_table_edge_and_refuses_just_past_it(name):
    device = Device(load_kit("sky130"), "n", "tt")
    point = {"vgs": 0.6, "vds": 0.9, "vsb": 0.0}
    top = float(device.data[name][-1])
    edge = device.lookup(0.5, **dict(point, **{name: [top]}))
    assert np.all(np.isfinite(edge["id"]))
    with pytest.raises(InputError, match=f"{name} outside the table"):
        device.lookup(0.5, **dict(point, **{name: [top + 1e-6]}))


def test_remembered_points_come_back_unchanged():
    """Callers write into the points that they get, so each call gets its own copy."""
    device = Device(load_kit("sky130"), "n", "tt")
    first = device.at_current(1e-6, 0.5, 0.9)
    first["vds"] = -1.0
    first["id"] = 0.0
    second = device.at_current(1e-6, 0.5, 0.9)
    assert second["vds"] == 0.9 and second["id"] == pytest.approx(1e-6, rel=1e-3)


def test_lookup_of_no_quantity_is_refused():
    with pytest.raises(InputError, match="no quantity"):
        Device(load_kit("sky130"), "n", "tt").lookup(0.5, [0.5], 0.9, 0.0, ())


@pytest.mark.parametrize("damage", ["short", "nan"])
def test_table_with_a_damaged_array_is_refused(damage, tmp_path, monkeypatch):
    with np.load(table_folder("sky130") / "ss_hot.npz") as data:
        stored = {key: data[key] for key in data.files}
    if damage == "short":
        stored["n_gm"] = stored["n_gm"][:, :, :-1, :]
    else:
        stored["p_switch_g_on"] = np.where(np.arange(stored["p_switch_g_on"].size).reshape(
            stored["p_switch_g_on"].shape) == 7, np.nan, stored["p_switch_g_on"])
    np.savez_compressed(tmp_path / "ss_hot.npz", **stored)
    monkeypatch.setattr(devices, "table_folder", lambda kit_name: tmp_path)
    key = "n_gm" if damage == "short" else "p_switch_g_on"
    with pytest.raises(InputError, match=f"array {key} is not"):
        Device(load_kit("sky130"), "n", "ss_hot")


# ---------------------------------------------------------------------- gm/ID
def test_gm_id_target_is_met():
    point = Device(load_kit("sky130"), "n", "tt").at_gm_id(12.0, 0.5, 0.9)
    assert point["gm_id"] == pytest.approx(12.0, rel=0.01)


def test_gm_id_above_the_weak_inversion_peak_is_refused():
    with pytest.raises(InputError, match="gm/ID 40 /V outside"):
        Device(load_kit("sky130"), "n", "tt").at_gm_id(40.0, 0.5, 0.9)


@pytest.mark.parametrize("first, second", [(10.0, 15.0), (15.0, 10.0)])
def test_larger_gm_id_gives_lower_gate_voltage(first, second):
    device = Device(load_kit("sky130"), "n", "tt")
    vgs_first = device.at_gm_id(first, 0.5, 0.9)["vgs"]
    vgs_second = device.at_gm_id(second, 0.5, 0.9)["vgs"]
    assert (vgs_second - vgs_first) * (second - first) < 0


def test_table_without_an_array_is_refused(tmp_path, monkeypatch):
    with np.load(table_folder("sky130") / "ss_hot.npz") as data:
        stored = {key: data[key] for key in data.files if key != "p_switch_g_on"}
    np.savez_compressed(tmp_path / "ss_hot.npz", **stored)
    monkeypatch.setattr(devices, "table_folder", lambda kit_name: tmp_path)
    with pytest.raises(InputError, match="no array p_switch_g_on"):
        Device(load_kit("sky130"), "n", "ss_hot")


# ---------------------------------------------------------------------- saturation edge
@pytest.mark.parametrize("kit_name, l_um, current_a", [
    pytest.param("ihp-sg13g2", 0.5, 1.56e-6, id="sg13g2-n"),
    pytest.param("sky130",     0.5, 3.0e-6,  id="sky130-n"),
])
def test_saturation_edge_matches_a_drain_sweep(kit_name, l_um, current_a, tmp_path):
    """The NMOS at ss_hot, with VGS set for the current at half the supply and held."""
    kit = load_kit(kit_name)
    corner = dict(kit["corner"]["ss_hot"], name="ss_hot")
    device = Device(kit, "n", "ss_hot")
    half = corner["supply_v"] / 2
    vgs = device.at_current(current_a / WIDTH_UM, l_um, half)["vgs"]
    sweep = drain_sweep(kit, corner, "n", l_um, vgs, 0.0, tmp_path / "ngspice")
    assert sweep["vds"][-1] == pytest.approx(half, abs=1e-6)
    assert sweep["id"][-1] * WIDTH_UM == pytest.approx(current_a, rel=TOLERANCE)

    simulated = sweep_edge(sweep)
    edge = device.saturation_edge(l_um, vgs)
    assert abs(edge - simulated) <= EDGE_LIMIT_V, (edge, simulated)
    for wrong in (2 * edge, edge / 2):
        assert abs(wrong - simulated) > EDGE_LIMIT_V, (wrong, simulated)


def test_saturation_edge_is_found_on_the_table():
    kit = load_kit("ihp-sg13g2")
    device = Device(kit, "n", "ss_hot")
    half = kit["corner"]["ss_hot"]["supply_v"] / 2
    vgs = device.at_current(0.78e-6, 0.5, half)["vgs"]
    edge = device.saturation_edge(0.5, vgs)
    ratio = device.value("gds", 0.5, vgs, edge) / device.value("gds", 0.5, vgs, half)
    assert ratio == pytest.approx(2.0, rel=1e-3)
    assert device.data["vds"][0] < edge < half


@pytest.mark.parametrize("l_um, vgs, vsb, words", [
    (0.3,  0.3,  0.0,  ("L = 0.3 um", "length not on the table grid")),
    (0.5,  1.5,  0.0,  ("VGS = 1.5 V", "vgs outside the table")),
    (0.5, -0.1,  0.0,  ("VGS = -0.1 V", "vgs outside the table")),
    (0.5,  0.3,  0.7,  ("VSB = 0.7 V", "vsb outside the table")),
    (0.5,  0.3, -0.1,  ("VSB = -0.1 V", "vsb outside the table")),
    (0.5,  float("nan"), 0.0, ("VGS = nan V", "not a finite input")),
    (0.5,  None, 0.0,  ("VGS = None V", "not a number")),
])
def test_saturation_edge_refuses_inputs_off_the_table(l_um, vgs, vsb, words):
    device = Device(load_kit("ihp-sg13g2"), "n", "ss_hot")
    with pytest.raises(InputError) as refusal:
        device.saturation_edge(l_um, vgs, vsb)
    message = str(refusal.value)
    for word in ("device n (sg13_lv_nmos) at ss_hot", *words):
        assert word in message, message


def test_saturation_edge_without_a_crossing_is_refused():
    device = Device(load_kit("ihp-sg13g2"), "n", "ss_hot")
    flat = dict(device.data)
    flat["n_gds"] = np.full_like(device.data["n_gds"], 1e-6)
    device.data = flat
    with pytest.raises(InputError, match="gds does not reach twice its value at 0.540 V"):
        device.saturation_edge(0.5, 0.3)
