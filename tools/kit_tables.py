#!/usr/bin/env python3
# ======================================================================
#  kit_tables.py  ngspice device tables at every kit corner
# ======================================================================

import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from nave_sizer.exceptions import InputError, ToolError  # noqa: E402
from nave_sizer.kits import load_kit, table_corners, table_folder, table_source_hash  # noqa: E402

ROLES          = ("n", "p")
SAT_QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd", "cjd")
TIME_LIMIT_S   = 600


def fail(message, code=1):
    print(f"kit_tables.py: {message}", file=sys.stderr)
    sys.exit(code)


# ---------------------------------------------------------------------- grids
def grids(kit, corner):
    tables = kit["tables"]
    supply = corner["supply_v"]
    return {
        "l_um":      np.array(tables["lengths_um"], dtype=float),
        "vgs":       supply * np.arange(tables["vgs_steps"] + 1) / tables["vgs_steps"],
        "vds":       supply * np.array(tables["vds_fractions"], dtype=float),
        "vsb":       supply * np.array(tables["vsb_fractions"], dtype=float),
        "switch_vs": supply * np.arange(tables["switch_steps"] + 1) / tables["switch_steps"],
    }


# ---------------------------------------------------------------------- decks
def deck_head(kit, corner, title):
    library = kit["pdk_path"] / kit["models"]["library"]
    section = kit["models"]["section"].format(process=corner["process"])
    return [f"* {title}", f".lib {library} {section}", f".temp {corner['temp_c']}",
            ".option numdgt=9"]


def instances(kit, role, lengths, drain, gate, source, bulk):
    device = kit["device"][role]
    lines = []
    for index, length in enumerate(lengths):
        line = device["instance"].format(name=f"xl{index}", w_um=kit["tables"]["width_um"],
                                         l_um=f"{length:g}")
        line = line.replace(" d g s b ", f" {drain} {gate} {source} {bulk} ", 1)
        lines.append(line)
    return lines


def vectors(kit, role, count, quantities):
    device = kit["device"][role]
    return [device["vector"].format(name=f"xl{index}", quantity=device["quantities"][q])
            for index in range(count) for q in quantities]


def saturation_deck(kit, corner, role, grid):
    """Sweeps |VGS| at each |VDS| and |VSB|; a PMOS is swept with negative gate and drain."""
    sign = 1.0 if role == "n" else -1.0
    supply = corner["supply_v"]
    lines = deck_head(kit, corner, f"kit table saturation {kit['name']} {corner['name']} {role}")
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    lines += instances(kit, role, grid["l_um"], "d", "g", "0", "b")
    saved = vectors(kit, role, len(grid["l_um"]), SAT_QUANTITIES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(g) v(d) " + " ".join(saved)]

    # The VDS steps are a list, which a nested dc sweep cannot take, so each one is a sweep of its own.
    vgs_step = sign * supply / kit["tables"]["vgs_steps"]
    for b, vsb in enumerate(grid["vsb"]):
        lines.append(f"alter vb dc={-sign * vsb:.9g}")
        for d, vds in enumerate(grid["vds"]):
            lines.append(f"alter vd dc={sign * vds:.9g}")
            lines.append(f"dc vg 0 {sign * supply * (1 + 1e-7):.9g} {vgs_step:.9g}")
            lines.append(f"wrdata saturation_{b}_{d}.txt v(g) v(d) " + " ".join(saved))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_deck(kit, corner, role, grid):
    """Sweeps the source over the supply with a small drain step, gate on and then off."""
    supply = corner["supply_v"]
    small = kit["tables"]["switch_vds_v"]
    on, off, bulk = (supply, 0.0, 0.0) if role == "n" else (0.0, supply, supply)
    drain = small if role == "n" else -small
    lines = deck_head(kit, corner, f"kit table switch {kit['name']} {corner['name']} {role}")
    lines += [f"vg g 0 {on:.9g}", "vs s 0 0", f"vds d s {drain:.9g}", f"vb b 0 {bulk:.9g}"]
    lines += instances(kit, role, grid["l_um"], "d", "g", "s", "b")
    count = len(grid["l_um"])
    saved_on = vectors(kit, role, count, ("id", "cgg", "vth"))
    saved_off = vectors(kit, role, count, ("cgg",))
    step = supply / kit["tables"]["switch_steps"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(s) " + " ".join(saved_on),
              f"dc vs 0 {supply * (1 + 1e-7):.9g} {step:.9g}",
              "wrdata switch_on.txt v(s) " + " ".join(saved_on),
              f"alter vg dc={off:.9g}",
              f"dc vs 0 {supply * (1 + 1e-7):.9g} {step:.9g}",
              "wrdata switch_off.txt v(s) " + " ".join(saved_off),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------- runs
def run_deck(kit, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit["pdk"],
                       PDK_ROOT=str(kit["pdk_path"].parent))
    if kit["models"]["spiceinit"]:
        shutil.copy(kit["pdk_path"] / kit["models"]["spiceinit"], folder / ".spiceinit")
    try:
        result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True,
                                text=True, env=environment, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ToolError(f"ngspice: no result within {TIME_LIMIT_S} s in {folder}") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "could not find a valid modelname" in line:
            raise ToolError(f"ngspice: {line.strip()} in {folder}")
    if result.returncode != 0:
        raise ToolError(f"ngspice: exit {result.returncode} in {folder}")


def read_columns(path, names):
    """Columns of a wrdata file after its sweep column, checked against the names asked for."""
    if not path.is_file():
        raise ToolError(f"ngspice: {path.name} not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != names:
        raise ToolError(f"ngspice: {path.name} does not hold the columns asked for")
    names = ["sweep"] + names
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise ToolError(f"ngspice: unparsed line in {path.name}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ToolError(f"ngspice: garbled data in {path.name}")
    return {name: data[:, index] for index, name in enumerate(names)}


def expect_grid(values, expected, what, path):
    if values.shape != expected.shape or not np.allclose(values, expected, atol=1e-6):
        raise ToolError(f"ngspice: {path.name} swept {what} off the table grid")


def saturation_table(kit, corner, role, grid, folder):
    run_deck(kit, saturation_deck(kit, corner, role, grid), folder)
    sign = 1.0 if role == "n" else -1.0
    count = len(grid["l_um"])
    saved = vectors(kit, role, count, SAT_QUANTITIES)
    shape = (count, len(grid["vsb"]), len(grid["vds"]), len(grid["vgs"]))
    table = {q: np.zeros(shape) for q in SAT_QUANTITIES}
    width = kit["tables"]["width_um"]
    for b in range(len(grid["vsb"])):
        for d, vds in enumerate(grid["vds"]):
            path = folder / f"saturation_{b}_{d}.txt"
            columns = read_columns(path, ["v(g)", "v(d)"] + saved)
            expect_grid(sign * columns["v(g)"], grid["vgs"], "VGS", path)
            expect_grid(sign * columns["v(d)"], np.full(len(grid["vgs"]), vds), "VDS", path)
            for index in range(count):
                for quantity, name in zip(SAT_QUANTITIES, saved[index * len(SAT_QUANTITIES):]):
                    value = np.abs(columns[name])
                    per_width = quantity not in ("vth", "vdsat")
                    table[quantity][index, b, d] = value / width if per_width else value
    return table


def switch_table(kit, corner, role, grid, folder):
    run_deck(kit, switch_deck(kit, corner, role, grid), folder)
    count = len(grid["l_um"])
    width = kit["tables"]["width_um"]
    small = kit["tables"]["switch_vds_v"]
    saved_on = vectors(kit, role, count, ("id", "cgg", "vth"))
    saved_off = vectors(kit, role, count, ("cgg",))
    on = read_columns(folder / "switch_on.txt", ["v(s)"] + saved_on)
    off = read_columns(folder / "switch_off.txt", ["v(s)"] + saved_off)
    expect_grid(on["v(s)"], grid["switch_vs"], "the source", folder / "switch_on.txt")
    expect_grid(off["v(s)"], grid["switch_vs"], "the source", folder / "switch_off.txt")
    table = {"g_on": [], "cgg_on": [], "vth_on": [], "cgg_off": []}
    for index in range(count):
        table["g_on"].append(np.abs(on[saved_on[3 * index]]) / small / width)
        table["cgg_on"].append(np.abs(on[saved_on[3 * index + 1]]) / width)
        table["vth_on"].append(np.abs(on[saved_on[3 * index + 2]]))
        table["cgg_off"].append(np.abs(off[saved_off[index]]) / width)
    return {key: np.array(value) for key, value in table.items()}


# ---------------------------------------------------------------------- one corner
def corner_tables(kit, corner, work):
    grid = grids(kit, corner)
    arrays = {"l_um": grid["l_um"], "vgs": grid["vgs"], "vds": grid["vds"], "vsb": grid["vsb"],
              "switch_vs": grid["switch_vs"]}
    for role in ROLES:
        saturation = saturation_table(kit, corner, role, grid, work / f"{role}_saturation")
        switch = switch_table(kit, corner, role, grid, work / f"{role}_switch")
        for quantity, values in saturation.items():
            arrays[f"{role}_{quantity}"] = values
        for quantity, values in switch.items():
            arrays[f"{role}_switch_{quantity}"] = values
    return arrays


def rounded(values):
    """float32 kept to 11 mantissa bits (at most 2.4e-4 relative error), so the tables compress."""
    bits = np.asarray(values, dtype=np.float32).view(np.uint32)
    bits = (bits + np.uint32(0x800)) & np.uint32(0xFFFFF000)
    return bits.view(np.float32)


def write_table(kit, corner, arrays, folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    final = folder / f"{corner['name']}.npz"
    temporary = folder / f".{corner['name']}.{os.getpid()}.npz"
    header = (f"generated by {command} with ngspice from {kit['models']['library']}; "
              f"per um of width at W = {kit['tables']['width_um']} um, 11 mantissa bits; do not edit")
    stored = {"header": np.array(header), "source_hash": np.array(table_source_hash(kit, corner)),
              "corner": np.array(corner["name"]), "temp_c": np.array(float(corner["temp_c"])),
              "supply_v": np.array(float(corner["supply_v"]))}
    # grids stay exact, so that lengths and voltages match the kit description
    for key, values in arrays.items():
        stored[key] = rounded(values) if key.startswith(tuple(f"{role}_" for role in ROLES)) else np.asarray(values, dtype=float)
    with open(temporary, "wb") as handle:
        np.savez_compressed(handle, **stored)
    temporary.rename(final)
    return final


def build(kit_name, corner_name, output, command, keep):
    kit = load_kit(kit_name)
    corner = dict(kit["corner"][corner_name], name=corner_name)
    work = Path(tempfile.mkdtemp(prefix=f"kit_tables_{kit_name}_{corner_name}_"))
    try:
        arrays = corner_tables(kit, corner, work)
        return write_table(kit, corner, arrays, output, command)
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)


# ---------------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_tables.py")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", action="append", help="one table corner; all when not given")
    parser.add_argument("--out", help="folder of the tables; the package's own when not given")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--keep", action="store_true", help="keep the run folders")
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    try:
        kit = load_kit(arguments.kit)
        names = arguments.corner or table_corners(kit)
        for name in names:
            if name not in table_corners(kit):
                raise InputError(f"corner {name}: not a table corner of kit {arguments.kit}")
    except InputError as error:
        fail(str(error), 2)
    output = Path(arguments.out) if arguments.out else table_folder(arguments.kit)

    jobs = max(1, min(arguments.jobs, len(names)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for name in names:
            command = f"tools/kit_tables.py --kit {arguments.kit} --corner {name}"
            futures[pool.submit(build, arguments.kit, name, output, command, arguments.keep)] = name
        failed = False
        for future in concurrent.futures.as_completed(futures):
            try:
                print(f"kit_tables.py: {future.result()}")
            except (ToolError, InputError) as error:
                print(f"kit_tables.py: corner {futures[future]}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
