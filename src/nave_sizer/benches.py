# ======================================================================
#  benches.py  amplifier testbench values and clock waveforms
# ======================================================================

import math

from .amplifier_cells import PORTS
from .capacitors import side_for
from .exceptions import ToolError

BENCHES      = ("ota_loop", "ota_step", "ota_op", "ota_start")
LOOPS        = {"accumulator": ("top", "bottom", "feedback"), "adder": ("reset", "summing", "adder_out")}
LEVELS       = {"accumulator": ("input", "path"), "adder": ("output", "output")}
WARM_PERIODS = 12
LONG_SLOTS   = 10
RAMP_NS      = 1000.0
EDGE_NS      = 1.0
SLEW_SKIP_NS = 30.0

# ngspice evaluates the devices on two OpenMP threads unless told otherwise; signoff runs
# corners and seeds side by side, so each run keeps to one.
ONE_THREAD   = "set num_threads=1"


# ---------------------------------------------------------------------- clocks
def clock(points_ns, inverse=False, edge_ns=EDGE_NS):
    """PWL text of a clock that is at vdd over each (start, end) interval and at 0 between,
    or the reverse."""
    high, low = ("0", "\\{vdd\\}") if inverse else ("\\{vdd\\}", "0")
    steps = [f"0 {low}"]
    for start, end in points_ns:
        steps += [f"{start - edge_ns:g}n {low}", f"{start:g}n {high}", f"{end:g}n {high}",
                  f"{end + edge_ns:g}n {low}"]
    return "PWL(" + " ".join(steps) + ")"


def phases(record, periods, long_slots=0):
    """High intervals of the sample phase A and the dump phase B, in ns; the last dump
    is stretched to long_slots slots."""
    period = record["phases"]["output_period_ns"]
    half = record["phases"]["input_period_ns"]
    gap = record["phases"]["nonoverlap_ns"]
    slot = record["phases"]["slot_ns"]
    first = [(k * period + gap, k * period + gap + slot) for k in range(periods + 1)]
    second = [(k * period + half + gap, k * period + half + gap + slot) for k in range(periods + 1)]
    if long_slots:
        start = second[-1][0]
        second[-1] = (start, start + long_slots * slot)
    return first, second


# ---------------------------------------------------------------------- one role
def bench_values(kit, record, name, cell):
    """Everything a testbench of one amplifier cell needs, at the typical corner.

    The settling network's phase starts where the dump clock is half way up its edge, so the
    proof instant is counted from there."""
    role = cell["role"]
    typical = kit["typical"]
    amplifier = record["amplifiers"][role]
    figures = amplifier["corners"][typical]
    unit_ff = record["capacitors"]["corners"][typical]["unit_ff"]
    summing = record["coefficients"]["summing_units"]
    if role == "accumulator":
        copies = [abs(count) for count in record["coefficients"]["counts"][0::2]]
    else:
        copies = [record["capacitors"]["adder_units"]]
    drive_v = amplifier["step_v"] * summing / sum(copies)

    drive, inner, feedback = (record["switches"][switch] for switch in LOOPS[role])
    cmfb_f = 2 * cell["capacitors"]["cmfb"]["ff"] * 1e-15
    first, second = phases(record, WARM_PERIODS, LONG_SLOTS)
    stop = second[-1][1] + record["phases"]["nonoverlap_ns"] + 10
    start_first, start_second = phases(record, WARM_PERIODS)
    start_stop = start_second[-1][1] + 10
    output_level = kit["level"][LEVELS[role][1]]["common_mode"]
    return {
        "cell":          name,
        "role":          role,
        "kit":           kit["name"],
        "input_cm":      kit["level"]["summing"]["common_mode"],
        "reference_cm":  kit["level"][LEVELS[role][0]]["common_mode"],
        "output_cm":     output_level,
        "bias_a":        cell["bias_a"],
        "feedback_side": side_for(kit["capacitor"], summing * unit_ff),
        "copies":        [side_for(kit["capacitor"], units * unit_ff) for units in copies],
        "drive_v":       drive_v,
        "step_v":        amplifier["step_v"],
        "swing_v":       amplifier["swing_v"],
        "input_f":       float(f"{figures['parasitic_input_f']:.4g}"),
        "output_f":      float(f"{max(figures['parasitic_output_f'] - cmfb_f, 0.0):.4g}"),
        "drive":         {"cell": drive["cell"], "kind": drive["kind"]},
        "inner":         {"cell": inner["cell"], "kind": inner["kind"]},
        "feedback":      {"cell": feedback["cell"], "kind": feedback["kind"]},
        "sample":        {"on": clock(first), "off": clock(first, inverse=True)},
        "dump":          {"on": clock(second), "off": clock(second, inverse=True)},
        "step_at_ns":    first[-1][0] - 3 * EDGE_NS,
        "dump_start_ns": second[-1][0],
        "slot_end_ns":   second[-1][0] + record["phases"]["slot_ns"],
        "proof_ns":      second[-1][0] - EDGE_NS / 2 + amplifier["proof"]["time_s"] * 1e9,
        "long_end_ns":   second[-1][1],
        "warm_from_ns":  first[-2][0] - record["phases"]["nonoverlap_ns"],
        "warm_to_ns":    first[-1][0] - record["phases"]["nonoverlap_ns"],
        "stop_ns":       stop,
        "start": {
            "sample":  {"on": clock(start_first), "off": clock(start_first, inverse=True)},
            "dump":    {"on": clock(start_second), "off": clock(start_second, inverse=True)},
            "ramp_ns": RAMP_NS,
            "check_ns": start_second[-1][1],
            "stop_ns": start_stop,
            "periods": WARM_PERIODS,
        },
    }


# ---------------------------------------------------------------------- measurement aids
def common_mode_aid(label, reference, cmfb, outputs, ohm):
    """A common-mode feedback node held at its settled law through ohm."""
    positive, negative = outputs
    return [f"Baid{label} aid{label} 0 V=v({reference})+(v({positive})+v({negative}))/2-v(vcm)",
            f"Raid{label} aid{label} {cmfb} {ohm}"]


def aid(reference, ohm):
    """Bench-only elements: the common-mode feedback held at its settled law through ohm for
    the operating point, and the output common mode and difference for the measurements."""
    return "\n".join([
        *common_mode_aid("", reference, "xdut.cmfb", ("outp", "outn"), ohm),
        "Bcommon common 0 V=(v(outp)+v(outn))/2",
        "Bdifference difference 0 V=v(outp)-v(outn)",
    ])


# The small-signal and operating-point benches hold the common-mode node firmly, because
# at 125 C the open switches leak enough to move it through anything near a gigaohm. The
# step bench holds it weakly, so that the switched feedback alone sets it once warmed up.
AID_OHM = {"ota_loop": "1meg", "ota_op": "1meg", "ota_step": "1G"}


# ---------------------------------------------------------------------- control blocks
def loop_control():
    return "\n".join([
        ".control",
        ONE_THREAD,
        "ac dec 40 10 1G",
        "let loop = -(v(sump)-v(sumn))/(v(inp)-v(inn))",
        "let loop_db = db(loop)",
        "let loop_deg = 180/pi*cph(loop)",
        "meas ac gain_at_low find loop_db at=300",
        "meas ac phase_at_low find loop_deg at=300",
        "meas ac crossing when loop_db=0",
        "meas ac crossing_deg find loop_deg when loop_db=0",
        "let ugf_mhz = crossing/1e6",
        "let pm_deg = 180+crossing_deg",
        'echo "loop_gain_db = $&gain_at_low"',
        'echo "loop_phase_deg = $&phase_at_low"',
        'echo "ugf_mhz = $&ugf_mhz"',
        'echo "pm_deg = $&pm_deg"',
        ".endc",
    ])


def step_control(v):
    at = {key: f"{v[key]:g}n" for key in ("dump_start_ns", "slot_end_ns", "long_end_ns", "warm_from_ns",
                                          "warm_to_ns")}
    before = f"{v['dump_start_ns'] - 3 * EDGE_NS:g}n"
    return "\n".join([
        ".control",
        ONE_THREAD,
        f"tran 0.5n {v['stop_ns']:g}n",
        f"meas tran start_diff find v(difference) at={before}",
        f"meas tran slot_diff find v(difference) at={at['slot_end_ns']}",
        f"meas tran proof_diff find v(difference) at={v['proof_ns']:.3f}n",
        f"meas tran long_diff find v(difference) at={at['long_end_ns']}",
        "let err_pct = 100*abs(slot_diff-long_diff)/abs(long_diff-start_diff)",
        "let proof_err_pct = 100*abs(proof_diff-long_diff)/abs(long_diff-start_diff)",
        "let rate = abs(deriv(v(difference)))",
        f"meas tran fastest max rate from={v['dump_start_ns'] + SLEW_SKIP_NS:g}n to={at['slot_end_ns']}",
        "let slew_v_us = fastest/1e6",
        f"meas tran common_warm find v(common) at={at['warm_to_ns']}",
        f"meas tran common_slot find v(common) at={at['slot_end_ns']}",
        f"meas tran level find v(vcm) at={at['slot_end_ns']}",
        "let cm_error_mv = 1000*abs(common_slot-level)",
        "if abs(common_warm-level) > abs(common_slot-level)",
        "  let cm_error_mv = 1000*abs(common_warm-level)",
        "end",
        f"meas tran supply avg i(vdda) from={at['warm_from_ns']} to={at['warm_to_ns']}",
        f"let idd_ua = 1e6*(abs(supply)+{v['bias_a']:g})",
        'echo "err_pct = $&err_pct"',
        'echo "proof_err_pct = $&proof_err_pct"',
        'echo "slew_v_us = $&slew_v_us"',
        'echo "cm_error_mv = $&cm_error_mv"',
        'echo "idd_ua = $&idd_ua"',
        ".endc",
    ])


# ---------------------------------------------------------------------- saturation edge
# Bench nets on the amplifier ports in the operating-point bench (templates/xschem/ota_op.sch.j2)
OP_NETS      = {"vdd": "vdda", "vss": "0", "phi1": "off", "phi1b": "on", "phi2": "on", "phi2b": "off"}
EDGE_RAMP_NS = 1000.0
EDGE_STEP_NS = 2.0
# meas prints its result as "name = value", which signoff would take for a figure
QUIET        = "> /dev/null"


def op_voltage(net):
    """Expression of a cell net's voltage in the operating-point bench."""
    if net in PORTS:
        net = OP_NETS.get(net, net)
        return "0" if net == "0" else f"v({net})"
    return f"v(xdut.{net})"


def edge_replicas(kit, devices):
    """Netlist lines of one replica finger of every device, and the gds vector of each.

    Behavioural sources copy each device's VGS, VSB and VDS, so the replicas follow whatever
    operating point the bench has solved. The drains of all replicas ramp together from 0 to
    the supply over EDGE_RAMP_NS, the PMOS ones negative."""
    lines = [f"Vedge edgen 0 PWL(0 0 {EDGE_RAMP_NS:g}n {{vdd}})", "Eedge edgep 0 edgen 0 -1"]
    vectors = []
    for index, device in enumerate(devices, start=1):
        described = kit["device"][device["role"]]
        name = f"xedge{index}"
        voltage = {terminal: op_voltage(net) for terminal, net in device["nets"].items()}
        drain = "edgen" if device["role"] == "n" else "edgep"
        instance = described["instance"].format(name=name, w_um=f"{device['finger_um']:g}",
                                                l_um=f"{device['l_um']:g}")
        if " d g s b " not in instance:
            raise ToolError(f"kit {kit['name']}: device instance has no ' d g s b ' nets")
        lines += [f"Bedgegate{index} edgegate{index} 0 V={voltage['g']}-{voltage['s']}",
                  f"Bedgebody{index} edgebody{index} 0 V={voltage['b']}-{voltage['s']}",
                  f"Bedgedrain{index} edgedrain{index} 0 V={voltage['d']}-{voltage['s']}",
                  instance.replace(" d g s b ", f" {drain} edgegate{index} 0 edgebody{index} ", 1)]
        vectors.append(described["vector"].format(name=name, quantity=described["quantities"]["gds"]))
    return lines, vectors


def edge_margins(devices, vectors, peak):
    """Control lines that find each replica's edge and keep the least VDS - edge. Only margins
    that were found are counted, so a failed measure leaves the figure unprinted."""
    half = f"{EDGE_RAMP_NS / 2:g}n"

    # The drains are ramped in a transient, not swept with dc: a dc sweep of this bench falls
    # back to gmin stepping at every point and took 30 s a run, against 2 iterations a step here.
    lines = [f"tran {EDGE_STEP_NS:g}n {EDGE_RAMP_NS / 2 + 5 * EDGE_STEP_NS:g}n 0 {EDGE_STEP_NS:g}n",
             "let edge_least = $edge_least",
             "let found = $found"]
    for index, (device, vector) in enumerate(zip(devices, vectors), start=1):
        lines += [
            f"let gds{index} = {vector}",
            f"meas tran reference{index} find gds{index} at={half} {QUIET}",
            f"let limit{index} = 2*reference{index}",
            f"meas tran edge{index} find v(edgen) when gds{index}=$&limit{index} cross=LAST {QUIET}",
            f"let margin{index} = 1e3*(abs(v(edgedrain{index})[0])-edge{index})",
            f'echo "edge {device["instance"]} {peak:.6g} $&margin{index}"',
            f"let found = found + length(margin{index})",
            f"if margin{index} < edge_least",
            f"  let edge_least = margin{index}",
            f"  let vgs = v(edgegate{index})[0]",
            f"  let vsb = 0-v(edgebody{index})[0]",
            f"  let vds = v(edgedrain{index})[0]",
            f'  echo "least edge margin so far in {device["instance"]} at {peak:.6g} V: '
            f'VGS $&vgs V, VSB $&vsb V, VDS $&vds V, edge $&edge{index} V"',
            "end",
        ]
    return lines + ["set edge_least = $&edge_least", "set found = $&found"]


def op_control(v, pair_vector, devices, kit, placed):
    """devices: every device held in saturation, as schematic.saturated_devices gives them;
    placed: the nets whose voltages the engine places, printed at the output common mode.
    Each op makes a new plot, so the figures pass between them as variables."""
    replicas, vectors = edge_replicas(kit, devices)
    lines = [
        *replicas,
        ".control",
        ONE_THREAD,
        "option noinit",
        "save all " + " ".join(vectors),
        "op",
        f"let gm = 1e6*{pair_vector}",
        f"let supply = 1e6*(abs(i(vdda))+{v['bias_a']:g})",
        "let sum_level = v(vsum)",
        "let cm_level = v(vcm)",
        "set gm_us = $&gm",
        "set idd_ua = $&supply",
        "set sum_level = $&sum_level",
        "set cm_level = $&cm_level",
        "set least = 1000",
        "set edge_least = 1000",
        "set found = 0",
    ]
    for net in placed:
        lines += [f"let node = {op_voltage(net)}", f'echo "node {net} $&node"']
    for peak in (v["swing_v"], -v["swing_v"]):
        lines += [
            f"let set_p = 2 * $sum_level - $cm_level + ({peak:.6g})",
            f"let set_n = 2 * $sum_level - $cm_level - ({peak:.6g})",
            "alter vsetp dc = $&set_p",
            "alter vsetn dc = $&set_n",
            "op",
            "let least = $least",
        ]
        for device in devices:
            lines += [f"let margin = 1e3*(abs({device['vds']})-abs({device['vdsat']}))",
                      f'echo "saturation {device["instance"]} {peak:.6g} $&margin"',
                      "if margin < least",
                      "  let least = margin",
                      f'  echo "least so far in {device["instance"]} at {peak:.6g} V"',
                      "end"]
        lines += ["set least = $&least"]
        lines += edge_margins(devices, vectors, peak)
    lines += [
        'echo "gm_us = $gm_us"',
        'echo "headroom_min_mv = $least"',
        f"if $found = {2 * len(devices)}",
        '  echo "headroom_edge_min_mv = $edge_least"',
        "else",
        f'  echo "headroom_edge_min_mv not given: $found of {2 * len(devices)} edges found"',
        "end",
        'echo "idd_ua = $idd_ua"',
        ".endc",
    ]
    return "\n".join(lines)


def start_control(v):
    return "\n".join([
        ".param start=0",
        ".ic v(outp)={start==1 ? vdd : 0} v(outn)={start==1 ? vdd : 0}",
        "Bcommon common 0 V=(v(outp)+v(outn))/2",
        ".control",
        ONE_THREAD,
        f"tran 1n {v['start']['stop_ns']:g}n uic",
        f"meas tran common_end find v(common) at={v['start']['check_ns']:g}n",
        f"meas tran level find v(vcm) at={v['start']['check_ns']:g}n",
        "let cm_error_mv = 1000*abs(common_end-level)",
        'echo "cm_error_mv = $&cm_error_mv"',
        ".endc",
    ])


def stimulus(v):
    """Input sources of the step: the copies sample the step in the last sample phase."""
    at = v["step_at_ns"]
    texts = {}
    for side, sign in (("p", "+"), ("n", "-")):
        level = f"\\{{vdd*{v['reference_cm']}\\}}"
        moved = f"\\{{vdd*{v['reference_cm']}{sign}{v['drive_v']:.6g}\\}}"
        texts[side] = f"PWL(0 {level} {at:g}n {level} {at + EDGE_NS:g}n {moved})"
    return texts


# ---------------------------------------------------------------------- sign-off entries
TOLERANCE = 0.2


# The operating-point bench is held to the engine's solved nets and margins within this
NODE_ERROR_MV = 25.0
OP_POST       = "benches/post/op_nodes.py"


def row_name(role, bench, figure):
    """Name of the stretch [[spec]] row that carries one bench figure of one role."""
    return f"{role}_start_{figure}" if bench == "ota_start" else f"{role}_{figure}"


def signoff_corners(kit):
    return [name for name, corner in kit["corner"].items() if corner["signoff"]]


def predicted(kit, record, role):
    """Engine figures of one role that the benches are held against, least or greatest over
    the sign-off corners as each goal needs."""
    amplifier = record["amplifiers"][role]
    corners = [amplifier["corners"][name] for name in signoff_corners(kit)]
    loop = min(figures["gain"] * figures["beta"] for figures in corners)
    return {
        "loop_gain_db": 20 * math.log10(loop),
        "gm_us":        min(figures["gm_s"] for figures in corners) * 1e6,
        "idd_ua":       max(record["supply"]["corners"][name]["amplifiers"][role]["total_a"]
                            for name in signoff_corners(kit)) * 1e6,
        "err_pct":      max(figures["error"] for figures in corners) * 100,
        "ugf_mhz":      min(figures["beta"] * figures["gm_s"] / (2 * math.pi * figures["settling_load_f"])
                            for figures in corners) / 1e6,
    }


def proof_window(error):
    """Bench errors in percent that the engine's error lies within 20 % of."""
    return (round(100 * error / (1 + TOLERANCE), 4), round(100 * error / (1 - TOLERANCE), 4))


def goals(kit, record, role, design):
    """(bench, figure, bound kind, bound, words) of every goal of one role."""
    found = predicted(kit, record, role)
    amplifier = record["amplifiers"][role]
    return [
        ("ota_loop",  "loop_gain_db",         "min",
         round(found["loop_gain_db"] + 20 * math.log10(1 - TOLERANCE), 2),
         "loop gain at 300 Hz, at least the engine's least over the corners less 20 %"),
        ("ota_loop",  "ugf_mhz",              None, None, "loop unity-gain frequency"),
        ("ota_loop",  "pm_deg",               "min", 60.0, "phase margin"),
        ("ota_step",  "err_pct",              "max", round(design["error"] * 100, 6),
         "settling error at the end of the slot against a ten-times-longer slot"),
        ("ota_step",  "proof_err_pct",        "window", proof_window(amplifier["proof"]["error"]),
         f"settling error {amplifier['proof']['time_s'] * 1e9:.1f} ns into the slot, where the engine's "
         f"settling network leaves {amplifier['proof']['error'] * 100:.1f} %, within 20 % of that"),
        ("ota_step",  "slew_v_us",            None, None,
         "steepest differential slope in the slot, from 30 ns after its start"),
        ("ota_step",  "cm_error_mv",          "max", 10.0,
         "output common-mode error after warm-up and at the slot end"),
        ("ota_step",  "idd_ua",               "max", round(found["idd_ua"] * (1 + TOLERANCE), 2),
         "mean supply current with the bias current, at most the engine's largest estimate over the "
         "corners plus 20 %"),
        ("ota_op",    "gm_us",                "min", round(found["gm_us"] * (1 - TOLERANCE), 2),
         "input pair gm, at least the engine's least over the corners less 20 %"),
        ("ota_op",    "headroom_min_mv",      "min", round(design["headroom_v"] * 1e3, 3),
         "least VDS - VDsat over every saturated device at both output peaks"),
        ("ota_op",    "headroom_edge_min_mv", "min", round(design["headroom_v"] * 1e3, 3),
         "least VDS less the saturation edge (gds twice its value at half the supply) over every saturated "
         "device at both output peaks"),
        ("ota_op",    "node_error_mv",        "max", NODE_ERROR_MV,
         "largest error of a placed net's voltage at the output common mode against the engine's solved bias"),
        ("ota_op",    "saturation_error_mv",  "max", NODE_ERROR_MV,
         "largest error of a device's VDS - VDsat at either output peak against the engine's solved bias"),
        ("ota_op",    "edge_error_mv",        "max", NODE_ERROR_MV,
         "largest error of a device's VDS less its saturation edge at either output peak against the engine's "
         "solved bias"),
        ("ota_start", "cm_error_mv",          "max", 10.0,
         f"output common-mode error {WARM_PERIODS} output periods after start-up"),
    ]


def bound_lines(kind, bound):
    """(key, value) of a row's bounds: one bound, or min and max of a window."""
    if kind == "window":
        return [("min", bound[0]), ("max", bound[1])]
    return [(kind, bound)] if kind else []


def signoff_text(kit, record, banner):
    """TOML of the amplifier benches, their rows and the goals on them."""
    lines = [f"# {banner}", ""]
    for name, cell in record["amplifier_cells"].items():
        role = cell["role"]
        lines += [f"# {'-' * 70} {name}"]
        for bench in BENCHES:
            lines += ["[[bench]]", f'name = "{bench}_{role}"',
                      f'deck = "design/{kit["name"]}/bench/{bench}_{role}.spice"']
            if bench == "ota_op":
                lines += [f'post = "python3 {OP_POST} --sizing design/{kit["name"]}/sizing.json --cell {name}"']
            lines += [""]
        for bench, figure, kind, bound, words in goals(kit, record, role, cell["budgets"]):
            row = row_name(role, bench, figure)
            lines += ["[[spec]]", f'name    = "{row}"', f'figure  = "{bench}_{role}.{figure}"',
                      f'cell    = "{name}"', "stretch = true", f'about   = "{words}"']
            bounds = bound_lines(kind, bound)
            lines += [f"{key:<7} = {value!r}" for key, value in bounds]
            if bench == "ota_start":
                lines += ["at      = {start = [0, 1, 2]}"]
            if figure == "proof_err_pct":
                proof = record["amplifiers"][role]["proof"]
                lines += [f'corners = ["{proof["corner"]}"]',
                          f'reason  = "the engine\'s proof instant is found at {proof["corner"]} alone"']
            lines += ["", "[[goal]]", f'figure = "spec.{row}.schematic"']
            lines += [f"{key:<6} = {value!r}" for key, value in bounds]
            lines += [""]
    return "\n".join(lines)
