# ======================================================================
#  proof_decks.py  ngspice decks for the proof tests
# ======================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess

from conftest import ROOT
from nave_sizer.exceptions import ToolError

NGSPICE_S    = 60
SWEEP_POINTS = 60


def _kit_tables():
    spec = importlib.util.spec_from_file_location("kit_tables", ROOT / "tools" / "kit_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


deck_head = _kit_tables().deck_head


# ---------------------------------------------------------------------- comparison
def within(predicted, simulated, tolerance):
    """True when predicted is inside tolerance of simulated, relative to simulated."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} value {value!r} is not a finite number")
    if simulated == 0:
        raise ValueError("simulated value is zero")
    return abs(predicted / simulated - 1) <= tolerance


# ---------------------------------------------------------------------- runs
def run_deck(kit, lines, folder):
    """Runs one batch deck in its own folder on one thread and returns what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "proof.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit is not None:
        environment.update(PDK=kit["pdk"], PDK_ROOT=str(kit["pdk_path"].parent))
        if kit["models"]["spiceinit"]:
            shutil.copy(kit["pdk_path"] / kit["models"]["spiceinit"], folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "proof.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment, timeout=NGSPICE_S)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    for line in output.splitlines():
        if line.lower().startswith("error") or "could not find a valid modelname" in line:
            raise ToolError(f"ngspice: {line.strip()} in {folder}")
    if result.returncode != 0:
        raise ToolError(f"ngspice: exit {result.returncode} in {folder}")
    return result.stdout


def read_value(printed, name):
    """The one value that a print command gave for name, as a finite float."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", printed, re.MULTILINE)
    if len(found) != 1:
        raise ToolError(f"ngspice: {name} printed {len(found)} times, once expected")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise ToolError(f"ngspice: unparsed value {found[0].strip()!r} for {name}") from None
    if not math.isfinite(value):
        raise ToolError(f"ngspice: {name} = {value}")
    return value


def control(*commands):
    return [".control", "set num_threads=1", *commands, "quit", ".endc", ".end"]


# ---------------------------------------------------------------------- input pair
def pair_gm(kit, corner, device, current_a, drain_v, gate_v, folder):
    """gm, drain current and source voltage of one PMOS with its current forced into the source."""
    described = kit["device"][device["role"]]
    instance = described["instance"].format(name="xm", w_um=f"{device['w_um']:g}",
                                            l_um=f"{device['l_um']:g}")
    instance = instance.replace(" d g s b ", " d g s s ", 1)
    vectors = {quantity: described["vector"].format(name="xm", quantity=described["quantities"][quantity])
               for quantity in ("gm", "id")}
    lines = deck_head(kit, corner, "proof of the input pair gm")
    lines += [f"vd d 0 {drain_v:.9g}", f"vg g 0 {gate_v:.9g}", f"is 0 s {current_a:.9g}", instance]
    lines += control("op", "print " + " ".join([*vectors.values(), "v(s)"]))
    printed = run_deck(kit, lines, folder)
    found = {quantity: read_value(printed, vector) for quantity, vector in vectors.items()}
    found["source_v"] = read_value(printed, "v(s)")
    return found


def pair_currents(kit, corner, device, current_a, drain_v, gate_v, inputs, folder):
    """Drain current of one side of a PMOS pair, bulks on the common source and fed 2 current_a,
    at each per-side input in inputs (the side's gate goes up by it, the other's down)."""
    described = kit["device"][device["role"]]
    halves = []
    for side in ("1", "2"):
        instance = described["instance"].format(name=f"xm{side}", w_um=f"{device['w_um']:g}",
                                                l_um=f"{device['l_um']:g}")
        halves.append(instance.replace(" d g s b ", f" d{side} g{side} s s ", 1))
    lines = deck_head(kit, corner, "proof of the input pair law")
    lines += [f"vd1 d1 0 {drain_v:.9g}", f"vd2 d2 0 {drain_v:.9g}", f"vcm cm 0 {gate_v:.9g}", "vp g1 cm 0",
              "e2 g2 cm g1 cm -1", f"is 0 s {2 * current_a:.9g}", *halves]
    top = max(inputs)
    measures = [f"meas dc side{index} find i(vd1) at={value:.9g}" for index, value in enumerate(inputs)]
    lines += control(f"dc vp 0 {1.01 * top:.9g} {top / 400:.9g}", *measures,
                     "print " + " ".join(f"side{index}" for index in range(len(inputs))))
    printed = run_deck(kit, lines, folder)
    return [abs(read_value(printed, f"side{index}")) for index in range(len(inputs))]


# ---------------------------------------------------------------------- switch cells
def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ToolError(f"netlist: no .subckt {cell}")
    return match.group(1).split()


def worst_ron(kit, corner, cell, netlist, low_v, high_v, folder):
    """Largest VDS / I of a closed switch cell as its b terminal is swept from low_v to high_v."""
    supply = corner["supply_v"]
    small = kit["tables"]["switch_vds_v"]
    nets = {"a": "a", "b": "b", "clk": "clk", "clkb": "clkb", "vdd": "vdd", "vss": "0"}
    ports = subckt_ports(netlist.read_text(), cell)
    step = max((high_v - low_v) / SWEEP_POINTS, 1e-4)

    lines = deck_head(kit, corner, f"proof of the on-resistance of {cell}")
    lines += [f".include {netlist}", f"vdd vdd 0 {supply:.9g}", f"vclk clk 0 {supply:.9g}", "vclkb clkb 0 0",
              f"vlevel b 0 {low_v:.9g}", f"vds a b {small:.9g}",
              "xsw " + " ".join(nets[port] for port in ports) + f" {cell}"]
    lines += control(f"dc vlevel {low_v:.9g} {high_v + 1e-7:.9g} {step:.9g}",
                     f"let ron = {small:.9g} / abs(i(vds))", "let ron_worst = vecmax(ron)",
                     "print ron_worst")
    printed = run_deck(kit, lines, folder)
    return read_value(printed, "ron_worst")


# ---------------------------------------------------------------------- saturation edge
EDGE_STEP_V = 0.001


def drain_sweep(kit, corner, role, l_um, vgs, vsb, folder):
    """VDS, drain current and gds of one table-width device from one step up to half the supply,
    VGS and VSB held; magnitudes, the current and gds per um."""
    sign = 1.0 if role == "n" else -1.0
    half = corner["supply_v"] / 2
    described = kit["device"][role]
    width = kit["tables"]["width_um"]
    instance = described["instance"].format(name="xm", w_um=f"{width:g}", l_um=f"{l_um:g}")
    vectors = [described["vector"].format(name="xm", quantity=described["quantities"][quantity])
               for quantity in ("id", "gds")]
    lines = deck_head(kit, corner, "proof of the saturation edge")
    lines += [f"vg g 0 {sign * vgs:.9g}", "vd d 0 0", f"vb b 0 {-sign * vsb + 0.0:.9g}",
              instance.replace(" d g s b ", " d g 0 b ", 1)]
    lines += control("save v(d) " + " ".join(vectors),
                     f"dc vd {sign * EDGE_STEP_V:.9g} {sign * (half + EDGE_STEP_V / 2):.9g} "
                     f"{sign * EDGE_STEP_V:.9g}",
                     "set wr_singlescale", "set wr_vecnames",
                     "wrdata sweep.txt v(d) " + " ".join(vectors))
    run_deck(kit, lines, folder)
    rows = (folder / "sweep.txt").read_text().splitlines()[1:]
    data = [[abs(float(value)) for value in row.split()[1:]] for row in rows]
    if not data or any(len(row) != 3 or not all(math.isfinite(value) for value in row) for row in data):
        raise ToolError(f"ngspice: unreadable sweep in {folder}")
    vds, current, gds = (list(column) for column in zip(*data))
    return {"vds": vds, "id": [value / width for value in current], "gds": [value / width for value in gds]}


def sweep_edge(sweep):
    """VDS below the sweep's last point where gds first reaches twice its value there."""
    vds, gds = sweep["vds"], sweep["gds"]
    target = 2 * gds[-1]
    for upper in range(len(vds) - 1, 0, -1):
        if gds[upper - 1] >= target > gds[upper]:
            fraction = (gds[upper - 1] - target) / (gds[upper - 1] - gds[upper])
            return vds[upper - 1] + fraction * (vds[upper] - vds[upper - 1])
    raise ToolError("ngspice: gds does not reach twice its end value in the sweep")


DEVICE_STEP_V = 0.0005
EDGE_LINE   = re.compile(r"^least edge margin so far in (\w+) at (\S+) V: VGS (\S+) V, VSB (\S+) V, "
                         r"VDS (\S+) V, edge (\S+) V$", re.MULTILINE)


def amplifier_head(kit, corner, title):
    """deck_head with the SG13G2 capacitor and resistor sections that the amplifier cells use,
    at nominal capacitance."""
    lines = deck_head(kit, corner, title)
    if kit["name"] == "ihp-sg13g2":
        models = kit["pdk_path"] / "libs.tech" / "ngspice" / "models"
        lines[2:2] = [f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerRES.lib res_typ"]
    return lines


def op_bench(kit, role, folder):
    """What the generated operating-point bench of one role prints at the typical corner."""
    corner = kit["corner"][kit["typical"]]
    deck = (ROOT / "design" / kit["name"] / "bench" / f"ota_op_{role}.spice").read_text()
    lines = amplifier_head(kit, corner, f"ota_op_{role} at {kit['typical']}")
    lines += [f".param vdd={corner['supply_v']:.9g}"] + deck.splitlines()[1:]
    return run_deck(kit, lines, folder)


def least_edge(printed):
    """Instance, peak, VGS, VSB, VDS and edge of the device that sets the least edge margin."""
    found = EDGE_LINE.findall(printed)
    if not found:
        raise ToolError("ngspice: no least edge margin printed")
    instance, *values = found[-1]
    return (instance, *(float(value) for value in values))


def device_line(netlist_text, instance):
    """The netlist line of one instance, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^X{re.escape(instance)}\s.*$", joined, re.MULTILINE)
    if match is None:
        raise ToolError(f"netlist: no instance X{instance}")
    return match.group(0)


def crossing_from_top(drain_v, gds, limit):
    """The largest VDS where gds comes down through limit, linearly interpolated."""
    for index in range(len(gds) - 1, 0, -1):
        if gds[index - 1] >= limit > gds[index]:
            share = (gds[index - 1] - limit) / (gds[index - 1] - gds[index])
            return drain_v[index - 1] + share * (drain_v[index] - drain_v[index - 1])
    raise ToolError("direct sweep: gds never falls through twice its value at half the supply")


def direct_edge(kit, corner, netlist_text, instance, vgs, vsb, folder):
    """Edge of one amplifier device alone, as netlisted with all its fingers, at the given VGS and
    VSB: its drain is swept with dc from 0 past half the supply and the edge is read from the
    model's own gds."""
    line = device_line(netlist_text, instance)
    name, _, _, _, _, model, *parameters = line.split()
    roles = {device["model"]: role for role, device in kit["device"].items()}
    described = kit["device"][roles[model]]
    sign = 1.0 if roles[model] == "n" else -1.0
    vector = described["vector"].format(name=name.lower(), quantity=described["quantities"]["gds"])
    half = corner["supply_v"] / 2

    lines = deck_head(kit, corner, f"direct saturation edge of {instance}")
    lines += [f"vg g 0 {vgs:.9g}", f"vb b 0 {-vsb:.9g}", "vd d 0 0",
              " ".join([name, "d g 0 b", model, *parameters])]
    lines += control("set wr_singlescale", "set wr_vecnames", f"save v(d) {vector}",
                     f"dc vd 0 {sign * (half + 10 * DEVICE_STEP_V):.9g} {sign * DEVICE_STEP_V:.9g}",
                     f"wrdata sweep.txt v(d) {vector}")
    run_deck(kit, lines, folder)

    rows = (folder / "sweep.txt").read_text().split("\n")[1:]
    points = [[float(value) for value in row.split()] for row in rows if row.strip()]
    drain_v = [abs(point[0]) for point in points]
    gds = [point[-1] for point in points]
    above = next(index for index, value in enumerate(drain_v) if value >= half)
    share = (half - drain_v[above - 1]) / (drain_v[above] - drain_v[above - 1])
    reference = gds[above - 1] + share * (gds[above] - gds[above - 1])
    return crossing_from_top(drain_v, gds, 2 * reference)
