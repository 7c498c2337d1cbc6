# ======================================================================
#  report.py  sizing report in Markdown
# ======================================================================

import csv

from . import benches


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _f(value, digits=3):
    return f"{value:.{digits}f}"


def _g(value, digits=4):
    return f"{value:.{digits}g}"


# ---------------------------------------------------------------------- sections
def _coefficients(record, spec):
    found = record["coefficients"]
    response = spec["response"]
    summing = found["summing_units"]
    lines = ["## 2. Coefficients", "",
             f"The ideal taps are the minimax design over the passband (0 to "
             f"{response['passband_hz'] / 1e3:g} kHz) and the band that folds onto it "
             f"({found['stopbands_hz'][0][0] / 1e3:g} to {found['stopbands_hz'][0][1] / 1e3:g} kHz), "
             f"with the stopband weighted so that both limits count equally. The quantised taps are "
             f"integer counts of the unit over a summing capacitor of {summing} units, chosen with "
             f"the quantisation inside the search. The mid tap of {abs(found['counts'][len(found['counts']) // 2])} "
             f"units divides the summing capacitor, so that ratio is exact. A negative tap takes its "
             f"input from the other side of the differential pair.", ""]
    rows = [[k, _f(ideal, 5), n, f"{n}/{summing}", _f(q, 5)]
            for k, (ideal, n, q) in enumerate(zip(found["ideal"], found["counts"], found["quantised"]))]
    lines += ["The taps are listed below.", ""]
    lines += _table(["tap k", "ideal h[k]", "units", "ratio", "quantised h[k]"], rows)
    lines += ["", f"The quantised DC gain is {_f(found['dc_gain'], 5)}. The predicted rows, on the grids "
              f"of the specification ({response['grid_hz'] / 1e3:g} kHz steps), are below. The limits "
              f"are those of the specification and the wanted margins are the sizing's own.", ""]
    ideal = found["ideal_figures"]
    quantised = found["figures"]
    rows = [
        ["passband_max_db", _f(ideal["passband_max_db"], 4), _f(quantised["passband_max_db"], 4),
         f"<= {response['passband_db']:g}", _f(response["passband_db"] - quantised["passband_max_db"], 3)],
        ["passband_min_db", _f(ideal["passband_min_db"], 4), _f(quantised["passband_min_db"], 4),
         f">= {-response['passband_db']:g}", _f(quantised["passband_min_db"] + response["passband_db"], 3)],
        ["atten_min_db", _f(ideal["atten_min_db"], 1), _f(quantised["atten_min_db"], 1),
         f">= {response['attenuation_db']:g}", _f(quantised["atten_min_db"] - response["attenuation_db"], 1)],
    ]
    lines += _table(["figure", "ideal", "quantised", "limit", "margin (quantised)"], rows)
    lines += ["", f"The wanted margins are {response['passband_margin_db']:g} dB on the passband and "
              f"{response['attenuation_margin_db']:g} dB on the attenuation.", ""]

    lines += ["The polyphase split gives each path its taps below. Both paths hold the same set of "
              "coefficients, so the accumulators load equally when they dump.", ""]
    rows = [[p, ", ".join(f"h[{p + len(record['coefficients']['paths']) * j}]" for j in range(len(path))),
             ", ".join(str(n) for n in path)]
            for p, path in enumerate(found["paths"])]
    lines += _table(["path", "taps", "units"], rows)
    spread = found["spread"]
    lines += ["", f"The capacitance spread (largest over least capacitor, the summing capacitor included) "
              f"is {_f(spread['quantised'], 1)} quantised and {_f(spread['ideal'], 1)} ideal. Over the "
              f"coefficients alone it is {_f(spread['quantised_coefficients'], 1)} and "
              f"{_f(spread['ideal_coefficients'], 1)}.", ""]
    return lines


def _capacitors(record, spec, kit):
    units = record["capacitors"]
    capacitor = kit["capacitor"]
    lines = ["## 3. Capacitors", "",
             f"The unit is a square {capacitor['model']} of {units['side_um']:g} um side, the least that "
             f"meets the dynamic range of the noise model, which counts the capacitors' kT/C only, at the "
             f"worst sized corner "
             f"({units['binding_corner']}). The differential output noise power is 2 k T w / C_u, "
             f"with the weight w = {_f(units['noise_weight'], 4)} from these counts and the phase factor "
             f"F = {spec['capacitors']['noise_factor']:g} (doc/method.rst, section 3). The unit and "
             f"summing capacitance and the predicted dynamic range at each corner are below.", ""]
    rows = []
    for name, figures in units["corners"].items():
        rows.append([name, record["corners"][name]["capacitor"], _f(figures["unit_ff"], 1),
                     _f(figures["summing_ff"] / 1e3, 3), _f(figures["noise_uv"], 1), _f(figures["dr_db"], 2)])
    lines += _table(["corner", "capacitor", "unit (fF)", "summing (pF)", "noise (uV rms)", "dr_db"], rows)
    lines += ["", f"Each side holds, in each path, j + 1 copies of tap j of that path. The units per "
              f"copy and the copies of each tap are below for one side; the other side is the same.", ""]
    rows = []
    for p, path in enumerate(units["banks"]):
        for entry in path:
            rows.append([p, f"h[{entry['tap']}]", entry["units"], "+" if entry["sign"] > 0 else "-",
                         entry["copies"], entry["units"] * entry["copies"]])
    lines += _table(["path", "tap", "units a copy", "sign", "copies", "units"], rows)
    array = units["array"]
    lines += ["", f"Each side also holds two summing capacitors a path, of {units['summing_units']} and "
              f"{units['adder_units']} units, which take turns at the adder. Over both sides that is "
              f"{units['units']} units. Placed as {array['rows']} rows of {array['columns']} with one ring "
              f"of dummies ({array['dummies']} dummy units, filler included) at a pitch of "
              f"{array['pitch_um']:g} um, the array covers {_f(array['area_um2'], 0)} um2 before its "
              f"guard ring and routing.", ""]
    return lines


def _switches(record):
    switches = record["switches"]
    lines = ["## 4. Switches", "",
             "Each switch role is sized at the least width whose on-resistance settles its load within "
             "its share of the slot at the worst sized corner, and at least one finger of the layout "
             "minimum. The injected charge with clock feedthrough is then held to its budget at the "
             "worst sized corner. The roles and their sizes are below, with widths and lengths in um.",
             ""]
    rows = []
    for name, role in switches.items():
        n = role["sizes"].get("n")
        p = role["sizes"].get("p")
        rows.append([name, role["cell"], role["kind"], ", ".join(role["levels"]), role["load_units"],
                     f"{n['w_um']:g}/{n['l_um']:g} x{n['fingers']}" if n else "",
                     f"{p['w_um']:g}/{p['l_um']:g} x{p['fingers']}" if p else ""])
    lines += _table(["role", "cell", "kind", "levels", "load (units)", "NMOS W/L", "PMOS W/L"], rows)
    lines += ["", "The settling and injection figures of the drawn switches at their worst sized corners "
              "are below.", ""]
    rows = []
    for name, role in switches.items():
        corner = role["injection_corner"]
        rows.append([name, _f(role["slot_ns"], 0), role["tau_corner"], _f(role["tau_ns"], 2),
                     _f(role["tau_budget_ns"], 2), role["collects_units"], role["events"],
                     corner or "none", _f(role["injection_mv"][corner], 3) if corner else _f(0.0, 3),
                     _f(role["injection_budget_mv"], 3)])
    lines += _table(["role", "slot (ns)", "settling corner", "R_on C (ns)", "budget (ns)",
                     "collector (units)", "openings", "injection corner", "injection (mV)",
                     "budget (mV)"], rows)
    lines += ["", "A role with no injection corner is on the far plate, whose charge does not reach the "
              "summing capacitor.", ""]
    misses = [(name, miss) for name, role in switches.items() for miss in role["misses"]]
    if misses:
        lines += ["The drawn switches miss their budgets at the corners below, which are not sized "
                  "corners. Each stands in signoff/pending.", ""]
        rows = []
        for name, miss in misses:
            value = miss.get("value_ns", miss.get("value_mv"))
            budget = miss.get("budget_ns", miss.get("budget_mv"))
            unit = "ns" if "value_ns" in miss else "mV"
            figure = "R_on C" if miss["figure"] == "tau" else miss["figure"]
            rows.append([name, miss["corner"], figure, f"{_f(value, 1)} {unit}",
                         f"{_f(budget, 2)} {unit}", _f(value / budget, 1)])
        lines += _table(["role", "corner", "figure", "value", "budget", "times over"], rows)
        lines += [""]
    else:
        lines += ["The drawn switches meet their budgets at every corner.", ""]
    return lines


def _tracking(record):
    tracked = record["tracking"]
    switches = record["switches"]
    signoff = [name for name, corner in record["corners"].items() if corner["signoff"]]
    sized = [name for name, corner in record["corners"].items() if corner["sized"]]
    sample, clamp = switches["sample"], switches["bottom"]
    lines = ["### 4.1 Tracking of a continuous input", "",
             "A copy tracks a continuous input through its input switch and its clamp, in series with its "
             "capacitor. Each copy's input switch is drawn as one unit switch for each unit of the copy, as "
             "fingers of one cell, so that its R C is the same in every copy. It opens after the clamp, so its "
             "charge goes to the input. The clamps are repeated in the larger copies as far as their injection "
             "budget allows, and the engine takes the count of clamps for each size of copy that gives the most "
             "attenuation of a continuous input at every sized corner. The cells of each tap are below.", ""]
    rows = [[f"h[{tap['tap']}]", tap["units"], tap["copies"], tap["input_cell"], tap["clamps"], tap["clamp_cell"]]
            for tap in tracked["taps"]]
    lines += _table(["tap", "units", "copies", "input cell", "clamps", "clamp cell"], rows)
    lines += ["", "The time constant of each tap's copies, R_in (C + C_input plate) + R_clamp C with the routing "
              "estimate, is below in ns at every sized corner, with the sign-off corners' figures without the "
              "routing, as a schematic has them, and the spread over the taps.", ""]
    rows = [[name, *[_f(value, 2) for value in tracked["tau_ns"][name]], _f(tracked["spread_ns"][name], 3)]
            for name in sized]
    rows += [[f"{name}, no routing", *[_f(value, 2) for value in tracked["schematic_tau_ns"][name]],
              _f(max(tracked["schematic_tau_ns"][name]) - min(tracked["schematic_tau_ns"][name]), 3)]
             for name in signoff]
    lines += _table(["corner", *[f"h[{tap['tap']}]" for tap in tracked["taps"]], "spread"], rows)
    spreads = ", ".join(f"{_f(tracked['spread_ns'][name], 3)} ns at {name}" for name in signoff)
    corner = clamp["injection_corner"]
    lines += ["", f"The unit input switch has {_f(sample['ron_ohm'][sample['ron_corner']] / 1e3, 2)} kOhm at "
              f"{sample['ron_corner']}. The spread of the time constants over the taps is {spreads}, and "
              f"{_f(tracked['widest_spread_ns'], 3)} ns at {tracked['spread_corner']}, the widest of the sized "
              f"corners. With the clamps above a dump opens {clamp['events']} clamp and charge switch widths, "
              f"against {clamp['events_per_copy']} with one clamp a copy, and leaves "
              f"{_f(clamp['injection_mv'][corner], 3) if corner else _f(0.0, 3)} mV at {corner or 'no corner'} "
              f"against the budget of {_f(clamp['injection_budget_mv'], 3)} mV. The least attenuation of a "
              f"continuous input over the sized corners is {_f(tracked['least_attenuation_db'], 2)} dB with the "
              f"nominal taps (section 8 gives it with each corner's gains).", ""]
    return lines


def _ns(seconds):
    return _f(seconds * 1e9, 0)


SEED_TITLE = "High-Frequency Low-Power Multirate SC Realizations for NTSC/PAL Digital Video Filtering"


def _phases(record):
    plan = record["phases"]
    moves = record["movements"]
    lines = ["## 5. Phase plan", "",
             f"Every phase lasts one input period of {_f(plan['input_period_ns'], 0)} ns, of which "
             f"{_f(plan['slot_ns'], 0)} ns remain for settling after {plan['nonoverlap_ns']:g} ns of "
             f"non-overlap at each end. Path 0 samples in the first half of each output period and dumps in "
             f"the second; path 1 does the reverse. Each path has two summing capacitors that take turns, and "
             f"the switch pattern repeats every {plan['rotation_outputs']} output periods "
             f"(doc/structure.rst). The phases are below.", ""]
    rows = [[name, _f(phase["slot_ns"], 0), phase["about"]] for name, phase in plan["phases"].items()]
    lines += _table(["phase", "slot (ns)", "what happens"], rows)
    lines += ["", "The signal peak of each amplifier output, for full-scale sines in the passband, sets its "
              "headroom. The largest change within a slot, over those sines and over a step from zero to "
              "full scale at either input phase, sets its settling. Both are below in full-scale peaks of one "
              "side.", ""]
    rows = [[name, _f(moves[name]["peak"], 4), _f(moves[name]["step"], 4), _f(moves["step_extremes"][name], 4)]
            for name in ("accumulator", "adder")]
    lines += _table(["amplifier", "signal peak", "largest step", "largest value after a step"], rows)
    lines += ["", "The values after a step exceed the signal peak while the step passes through the taps. "
              "The headroom check holds the signal peak, so a full-scale step may drive a device to the edge "
              "of saturation for those output periods only.", ""]
    return lines


def read_earlier(text):
    """(revision, {role: supply current}) of an earlier sizing's currents, or raises ValueError."""
    lines = text.splitlines()
    if not lines or "--revision" not in lines[0]:
        raise ValueError("first line does not name the revision")
    revision = lines[0].split("--revision", 1)[1].split()[0]
    found = {}
    for line in csv.DictReader(lines[1:]):
        try:
            found[line["role"]] = float(line["supply_a"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"unreadable row {line}") from None
    if not found:
        raise ValueError("no amplifier current")
    return revision, found


def _amplifiers(record, spec, earlier=None):
    amplifiers = record["amplifiers"]
    lines = ["## 6. Amplifiers", "",
             f"Each amplifier is sized from its slot, feedback factor, effective load and largest step, in "
             f"the form of Table I of \"{SEED_TITLE}\", section 2.2. The figures below are per side at the "
             f"binding corner of each amplifier. The settling time is the whole slot, because the switches "
             f"in series with the capacitors are part of the settling network (doc/method.rst, section 7), "
             f"and I is the amplifier's supply current with its bias branches. The travel is the distance "
             f"that the output covers once the capacitors have kicked it through switches of no "
             f"resistance.", ""]
    names = list(amplifiers)
    binding = {name: amplifiers[name]["binding_corner"] for name in names}

    def at(name, key):
        return amplifiers[name]["corners"][binding[name]][key]

    rows = [
        ["topology"] + [amplifiers[name]["topology"].replace("_", " ") for name in names],
        ["binding corner"] + [binding[name] for name in names],
        ["settling time (ns)"] + [_ns(at(name, "available_s")) for name in names],
        ["max. V_o step (V)"] + [_f(amplifiers[name]["step_v"], 3) for name in names],
        ["travel from the phase start (V)"] + [_f(at(name, "start_v"), 3) for name in names],
        ["SR (V/us)"] + [_f(at(name, "slew_rate_v_s") / 1e6, 2) for name in names],
        ["FB factor"] + [_f(at(name, "beta"), 3) for name in names],
        ["equivalent C_L (pF)"] + [_f(at(name, "load_f") * 1e12, 2) for name in names],
        ["g_m (uS)"] + [_f(at(name, "gm_s") * 1e6, 1) for name in names],
        ["I (uA)"] + [_f(amplifiers[name]["supply_a"] * 1e6, 1) for name in names],
        ["no. of use"] + [f"x{amplifiers[name]['count']}" for name in names],
    ]
    lines += _table(["figure"] + names, rows)
    if earlier:
        revision, found = earlier
        lines += ["", f"The supply current of each amplifier at the sizing of revision {revision}, which took "
                  f"the settling time as the slot less the switch shares and settled in closed form, is "
                  f"below beside the present one (results/{record['kit']}/earlier_currents.csv).", ""]
        lines += _table(["amplifier", f"I at {revision} (uA)", "I now (uA)"],
                        [[name, _f(found[name] * 1e6, 1) if name in found else "",
                          _f(amplifiers[name]["supply_a"] * 1e6, 1)] for name in names])
    lines += ["", "In a two-stage amplifier the Miller capacitor takes the place of the load in the settling "
              "time constant, and the output stage is sized so that its pole stays above the loop's "
              "unity-gain frequency by the pole ratio. The settling and gain figures at every corner are "
              "below. The time constant is C_L,eff / (beta g_m) without the switches. The settled time is "
              "the last instant at which the settling network's error exceeds the error limit, and the "
              "margin is the slot less that time. The error is the network's at the slot end. The "
              "headroom is the least VDS - VDsat over every device at both signal peaks, which the engine "
              f"holds at {spec['ota']['headroom_v'] * 1e3:g} mV or more. The least VDS less the saturation "
              "edge (doc/method.rst, section 8) is given beside it. The engine chooses the inversion levels "
              "and the common modes to keep that headroom too, and reports where it cannot.",
              ""]
    rows = []
    for name in names:
        for corner, figures in amplifiers[name]["corners"].items():
            rows.append([name, corner, _f(figures["gm_s"] * 1e6, 1), _f(figures["tau_s"] * 1e9, 1),
                         _ns(figures["needed_s"]), _ns(figures["available_s"]),
                         _ns(figures["margin_s"]), f"{figures['error'] * 100:.2e}", _f(figures["gain"], 0),
                         _f(figures["headroom_min_v"] * 1e3, 0) + f" ({figures['headroom_device']})",
                         _f(figures["headroom_edge_v"] * 1e3, 0) + f" ({figures['edge_device']})"])
    lines += _table(["amplifier", "corner", "g_m (uS)", "tau (ns)", "settled (ns)",
                     "available (ns)", "margin (ns)", "error (%)", "DC gain", "VDS - VDsat (mV)",
                     "VDS - edge (mV)"], rows)
    lines += ["", "The devices of one side are below, with the current density of each class taken at its "
              "gm/ID at the typical corner. The input pair's bulk is tied to its source.", ""]
    rows = []
    for name in names:
        amplifier = amplifiers[name]
        for device, size in amplifier["devices"].items():
            rows.append([name, device, size["role"], _f(size["w_um"], 2), _g(size["l_um"], 3),
                         _f(amplifier["currents_a"][device] * 1e6, 2), _g(size["gm_id_typical"], 3)])
    lines += _table(["amplifier", "device", "kind", "W (um)", "L (um)", "I (uA)", "gm/ID at typical"], rows)
    for name in names:
        amplifier = amplifiers[name]
        if amplifier["miller_f"] is not None:
            corner = binding[name]
            lines += ["", f"The {name} has a Miller capacitor of {_f(amplifier['miller_f'] * 1e12, 3)} pF at "
                      f"the nominal capacitor corner and a nulling resistance of "
                      f"{_f(amplifier['corners'][corner]['nulling_ohm'] / 1e3, 2)} kOhm (1/g_m of the output "
                      f"device at {corner})."]
    lines += [""]
    lines += _inversion(record)
    lines += _topologies(record)
    return lines


def _inversion(record):
    """Chosen gm/ID, VDS and saturation edge of every device at its amplifier's binding corner."""
    amplifiers = record["amplifiers"]
    lines = ["### 6.1 Inversion levels", "",
             "The engine chooses the gm/ID of each device class at the typical corner from the kit's "
             "inversion grid (doc/method.rst, section 8.1). Every class other than the input pair starts at "
             "the top of its range, is raised while its headroom over the saturation edge is short and lowered "
             "towards strong inversion while that headroom allows, and the pair then takes the level of least "
             "supply that keeps its gain error within budget and the headroom. The levels, and the VDS and "
             "saturation edge of each device at its amplifier's binding corner (the least over both signal "
             "peaks), are below.", ""]
    rows = []
    for name, amplifier in amplifiers.items():
        corner = amplifier["binding_corner"]
        for device, size in amplifier["devices"].items():
            entries = [entry for entry in amplifier["headroom"][corner] if entry["device"] == device]
            if entries:
                entry = min(entries, key=lambda item: item["edge_margin_v"])
                figures = [_f(entry["vds_v"] * 1e3, 0), _f(entry["edge_v"] * 1e3, 0),
                           _f((entry["vds_v"] - entry["edge_v"]) * 1e3, 0)]
            else:
                figures = ["", "", ""]
            rows.append([name, device, corner, _g(size["gm_id_typical"], 3)] + figures)
    lines += _table(["amplifier", "device", "corner", "gm/ID at typical", "VDS (mV)", "edge (mV)",
                     "VDS - edge (mV)"], rows)
    lines += ["", "The two-stage load halves have their drains on gates at their own level, so their VDS is a "
              "VGS and they are not listed.", ""]
    placed = record["topologies"]["common_mode"]
    kit_levels = placed["kit"]
    lines += [f"The path and output common modes are moved together from the kit's "
              f"{_g(kit_levels['path'], 4)} of the supply to {_g(record['levels']['path'], 4)}. There the "
              f"chosen amplifiers keep VDsat plus the headroom and come closest to keeping the headroom over "
              f"their saturation edges at every sized corner. The least margin over the headroom, before the "
              f"sizing is repeated at the new levels, is {_f(placed['least_edge_v'] * 1e3, 1)} mV.", ""]
    return lines


TOPOLOGY_NAMES = {"folded_cascode": "folded cascode", "two_stage": "two-stage amplifier"}


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _topologies(record):
    """Both topologies of each role side by side, with the one chosen and why."""
    study = record["topologies"]
    lines = ["### 6.2 Topology", "",
             "Both topologies are sized for every role at every corner, each at its own inversion levels and "
             "at the kit's common modes. The adder is a folded cascode where that keeps its headroom over "
             "the saturation edge at every sized corner, and each accumulator is a folded cascode unless "
             "the folded cascode misses a binding row that the two-stage amplifier meets beside the chosen "
             "adder. The supply of one instance and of the block at each sign-off corner, the predicted "
             "rows and the least headroom over the edge of each are below.", ""]
    rows = []
    for role, found in study.items():
        if role == "common_mode":
            continue
        for topology, figures in found["topologies"].items():
            label = topology.replace("_", " ") + (" (chosen)" if topology == found["chosen"] else "")
            if "infeasible" in figures:
                rows.append([role, label, "", "", "", "", "", "", "not sized: " + figures["infeasible"]])
                continue
            corners = list(figures["supply_a"])
            entry = figures["edge_entry"]
            rows.append([role, label,
                         ", ".join(f"{name} {_g(figures['gm_ids'][name], 3)}" for name in figures["gm_ids"]),
                         " / ".join(_f(figures["supply_a"][corner] * 1e6, 1) for corner in corners),
                         " / ".join(_f(figures["block_supply_a"][corner] * 1e6, 1) for corner in corners),
                         _f(min(figures["sfdr_db"].values()), 1),
                         f"{_f(max(figures['passband_max_db'].values()), 3)} / "
                         f"{_f(min(figures['passband_min_db'].values()), 3)}",
                         f"{_f(figures['least_edge_v'] * 1e3, 0)} ({entry['device']}, {entry['corner']})",
                         ", ".join(figures["missed"]) or "none"])
    first = next(iter(found for role, found in study.items() if role != "common_mode"))
    corners = " / ".join(next(iter(figures["supply_a"] for figures in first["topologies"].values()
                                   if "supply_a" in figures)))
    lines += _table(["role", "topology", "gm/ID of the classes", f"instance supply {corners} (uA)",
                     f"block supply {corners} (uA)", "least SFDR (dB)", "passband max / min (dB)",
                     "least VDS - edge - headroom (mV)", "binding rows missed"], rows)
    lines += [""]
    for role, found in study.items():
        if role == "common_mode":
            continue
        chosen = TOPOLOGY_NAMES[found["chosen"]]
        if role == "adder":
            reason = (f"the folded cascode keeps its headroom" if found["chosen"] == "folded_cascode"
                      else f"the folded cascode's {found['reason']}")
        else:
            reason = ("the folded cascode misses " + _listed(found["reason"]) + ", which the two-stage "
                      "amplifier meets") if found["reason"] else "the folded cascode misses no binding row " \
                                                                 "that the two-stage amplifier meets"
        lines += [f"The {role} is a {chosen}, because {reason}."]
    lines += [""]
    return lines


SUPPLY_PARTS = {"input_a": "bias input", "bias_a": "bias branches", "tail_a": "tail",
                "output_a": "output stage", "reference_a": "common-mode reference"}


def _supply(record, kit):
    supply = record["supply"]
    corners = supply["corners"]
    amplifiers = record["amplifiers"]
    names = list(amplifiers)
    lines = ["## 7. Supply estimate", "",
             "The mean avdd current is estimated from the drawn cells. The block's mirror feeds each "
             "amplifier's bias input from the ibias pin, and every branch carries its reference's current "
             "in the ratio of their fingers, read from the kit tables at its own drain voltage at that "
             "corner. The estimate at every corner is below, with the reference current included.", ""]
    head = ["corner", "ibias (uA)"] + [f"{name} x{amplifiers[name]['count']} (uA)" for name in names] + ["total (uA)"]
    rows = [[corner, _f(found["parts_a"]["ibias"] * 1e6, 1)]
            + [_f(found["parts_a"][name] * 1e6, 1) for name in names] + [_f(found["total_a"] * 1e6, 1)]
            for corner, found in corners.items()]
    lines += _table(head, rows)

    signoff = benches.signoff_corners(kit)
    totals = {corner: corners[corner]["total_a"] for corner in signoff}
    least, most = min(totals, key=totals.get), max(totals, key=totals.get)

    def spread(part):
        values = [sum(amplifiers[name]["count"] * corners[corner]["amplifiers"][name][part] for name in names)
                  for corner in (least, most)]
        return values[1] - values[0]

    moving = max(SUPPLY_PARTS, key=lambda part: abs(spread(part)))
    lines += ["", f"Over the sign-off corners the total runs from {_f(totals[least] * 1e6, 1)} uA at {least} to "
              f"{_f(totals[most] * 1e6, 1)} uA at {most}, and the {SUPPLY_PARTS[moving]} moves most, by "
              f"{_f(spread(moving) * 1e6, 1)} uA. A mirror moves with the corner where its drain and its "
              f"reference sit at different voltages, because both follow the supply and the thresholds."
              + (" The kit scales each corner's threshold shift by the whole width of a device, so a mirror "
                 "of many fingers also moves against a reference of one finger."
                 if any("threshold_shift" in device for device in kit["device"].values()) else ""), ""]
    lines += ["The branches of one instance of each amplifier at the sign-off corners are below.", ""]
    rows = [[name, corner] + [_f(corners[corner]["amplifiers"][name][part] * 1e6, 2) for part in SUPPLY_PARTS]
            + [_f(corners[corner]["amplifiers"][name]["total_a"] * 1e6, 2)]
            for name in names for corner in signoff]
    lines += _table(["amplifier", "corner"] + [f"{words} (uA)" for words in SUPPLY_PARTS.values()] + ["total (uA)"],
                    rows)
    lines += [""]
    return lines


def _errors(record, spec, kit):
    found = record["errors"]
    lines = ["## 8. Errors", "",
             "An accumulator starts from reset in every output period, so its finite gain and the linear "
             "settling error left at the end of its slot scale its path's taps by a static factor. The adder "
             "scales every tap. The predicted response with these factors is below for each corner. The "
             "attenuation is given for the taps, as a held input reads them, and for a continuous input, "
             "sum_k h_k exp(-j 2 pi f k T) G_k(f) with each tap's tracking G_k(f) from the two nodes of its "
             "sampling network (section 4.1), with and without the routing estimate.", ""]
    rows = [[name, f"{figures['path_gain']:.6f}", f"{figures['adder_gain']:.6f}",
             _f(figures["passband_max_db"], 4), _f(figures["passband_min_db"], 4), _f(figures["atten_min_db"], 2),
             f"{_f(figures['atten_continuous_db'], 2)} at {_f(figures['atten_continuous_hz'] / 1e3, 0)} kHz",
             _f(figures["atten_schematic_db"], 2)]
            for name, figures in found["corners"].items()]
    lines += _table(["corner", "path gain", "adder gain", "passband_max_db", "passband_min_db",
                     "atten_min_db, taps", "continuous input", "continuous, no routing"], rows)
    drop = found["gm_drop"]
    lines += ["", f"As in \"{SEED_TITLE}\", section 3.2, the accumulators' g_m is lowered by "
              f"{drop['drop'] * 100:g} % (gain and speed together) in both paths and in one, at "
              f"{drop['corner']}. The response is below.", ""]
    rows = [[case, ", ".join(f"{gain:.6f}" for gain in figures["path_gains"]),
             _f(figures["passband_max_db"], 4), _f(figures["passband_min_db"], 4), _f(figures["atten_min_db"], 1)]
            for case, figures in drop["cases"].items()]
    lines += _table(["case", "path gains", "passband_max_db", "passband_min_db", "atten_min_db"], rows)
    monte = found["monte_carlo"]
    attenuation = monte["attenuation"]
    tone = monte["tone"]
    lines += ["", f"The capacitor mismatch study draws every unit of both sides with a relative sigma of "
              f"{monte['sigma_unit'] * 100:.4f} % ({kit['capacitor']['matching_pct_um']:g} % um over the unit "
              f"side), {monte['runs']} runs with seed {monte['seed']}. The taps are the means over the "
              f"rotation, as a bench that reads h from y measures them, and a run's attenuation is the lesser "
              f"of its taps' and of a continuous input's at {kit['typical']}, with each copy's lag drawn from its "
              f"input switches' and clamps' threshold mismatch (doc/method.rst, section 9). The tones are the fixed pattern of "
              f"the rotation for a full-scale {spec['errors']['tone_hz'] / 1e3:g} kHz sine. The figures are "
              f"below.", ""]
    rows = [["least atten_min_db", _f(attenuation["least_db"], 1)],
            ["atten_min_db, 0.1 % quantile", _f(attenuation["quantile_01_db"], 1)],
            ["atten_min_db, 1 % quantile", _f(attenuation["quantile_1_db"], 1)],
            ["atten_min_db, median", _f(attenuation["median_db"], 1)],
            [f"runs under {attenuation['limit_db']:g} dB", attenuation["under_limit"]],
            ["taps alone, least atten_min_db", _f(monte["taps"]["least_db"], 1)],
            ["taps alone, 0.1 % quantile", _f(monte["taps"]["quantile_01_db"], 1)],
            ["largest passband_max_db", _f(monte["passband"]["max_db"], 4)],
            ["least passband_min_db", _f(monte["passband"]["min_db"], 4)],
            ["largest tone (dBFS)", f"{_f(tone['largest_dbfs'], 1)} at {_f(tone['largest_hz'] / 1e3, 1)} kHz"],
            ["tone, 99 % quantile (dBFS)", _f(tone["quantile_99_dbfs"], 1)],
            ["tone, median (dBFS)", _f(tone["median_dbfs"], 1)],
            ["first 8 runs, least atten_min_db", _f(min(monte["first_runs"]["atten_min_db"]), 1)],
            ["first 8 runs, largest tone (dBFS)", _f(max(monte["first_runs"]["tone_dbfs"]), 1)]]
    lines += _table(["figure", "value"], rows)
    offsets = found["offsets"]
    lines += ["", f"The offsets at y are taken with every amplifier's input offset at three sigma of its pair, "
              f"all of one sign ({_f(offsets['path_offset_v'] * 1e3, 2)} mV for each accumulator and "
              f"{_f(offsets['adder_offset_v'] * 1e3, 2)} mV for the adder), a copy-to-copy spread of the "
              f"injected charge of {_f(offsets['copy_offset_sigma_v'] * 1e6, 2)} uV sigma at y, and the flip "
              f"capacitors a and b of path 0 apart by {offsets['flip_mismatch'] * 100:.3f} % (three sigma). The "
              f"adder sums both paths every output period, so the offsets give DC and no tone of their own. "
              f"The DC at y is {_f(abs(offsets['dc_v']) * 1e3, 2)} mV and the largest tone "
              f"{_f(offsets['tone_dbfs'], 1)} dBFS at {_f(offsets['tone_hz'] / 1e3, 1)} kHz over "
              f"{offsets['runs']} runs.", ""]
    return lines


# Bench findings at corners the engine does not size, from runs outside CI.
UNSIZED_FAILURES = {"sky130": "at ss_cold the passband, attenuation, SFDR and settling rows fail"}

# The engine's dynamic range counts the capacitors' kT/C only, so its verdict stays open.
OPEN_ROWS = {"dr": "open"}
NOISE_FINDINGS = {"sky130": "An estimate with the amplifiers' noise falls short of the row."}


def _rows(record, kit):
    table = record["rows"]
    lines = ["## 9. Predicted rows", "",
             f"Every row of {table['source']} is predicted below against its limit. A row measured at every "
             f"corner gives the corner that comes closest to its limit. Rows marked stretch gate nothing.", ""]
    rows = []
    for row in table["rows"]:
        limit = ("<= " if row["sense"] == "max" else ">= ") + f"{row['limit']:g} {row['unit']}".strip()
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        rows.append([name, row["figure"], limit, f"{row['value']:.4g}", row["where"], f"{row['margin']:.4g}",
                     OPEN_ROWS.get(row["name"], "met" if row["met"] else "not met")])
    lines += _table(["row", "figure", "limit", "predicted", "where", "margin", "verdict"], rows)
    lines += ["", "The sfdr prediction counts the third harmonic of the amplifiers' incremental gain over the "
              "swing and of slewing only. The accumulators' harmonic, the same in both paths, and the adder's are "
              "added; switch and capacitor nonlinearity are not counted. The attenuation at a corner is the lesser of the "
              "taps' and of a continuous input's (section 8). The area is an estimate from the array, with its ring "
              "and routing, and the drawn device area.", "",
              "These verdicts hold at the sized corners only, and "
              + UNSIZED_FAILURES.get(kit["name"], "the block's benches have not run at ss_cold") + ".", "",
              " ".join(["The dr verdict stays open, because the engine's figure counts the capacitors' kT/C only.",
                        NOISE_FINDINGS.get(kit["name"], "")]).strip(), ""]
    return lines


def _cascade(record, spec):
    study = record["cascade"]
    lines = ["## 10. Cascade study", "",
             f"A decimation by {study['decimation']} can be made of decimators by 2 in cascade or of one "
             f"stage. Each design below is the ideal minimax one for its own folding bands, and the "
             f"spread is taken with the summing capacitor included.", ""]
    rows = []
    for stage in study["stages"]:
        found = stage["figures"]
        rows.append([f"stage {stage['stage']}", stage["taps"], _g(stage["rate_hz"] / 1e6, 3),
                     _f(stage["spread"], 1), _f(found["passband_min_db"], 3), _f(found["atten_min_db"], 1)])
    overall = study["overall"]
    rows.append(["cascade", sum(stage["taps"] for stage in study["stages"]), "", "",
                 _f(overall["passband_min_db"], 3), _f(overall["atten_min_db"], 1)])
    single = study["single"]
    rows.append(["single stage", single["taps"], _g(spec["block"]["input_rate_hz"] / 1e6, 3),
                 _f(single["spread"], 1), _f(single["figures"]["passband_min_db"], 3),
                 _f(single["figures"]["atten_min_db"], 1)])
    lines += _table(["design", "taps", "input rate (MHz)", "spread", "passband_min_db", "atten_min_db"], rows)
    largest = max(stage["spread"] for stage in study["stages"])
    lines += ["", f"The largest stage spread of the cascade is {_f(largest, 1)}, against "
              f"{_f(single['spread'], 1)} for the single stage.", ""]
    return lines


# ---------------------------------------------------------------------- amplifier cells
RESULTS_SOURCE = "results/{kit}/ota_benches.csv"


def read_results(text):
    """(digest of what was simulated, {row: {where: value}}) of a results file, or raises
    ValueError."""
    lines = text.splitlines()
    if not lines or "decks and netlists" not in lines[0]:
        raise ValueError("results: first line does not name the digest of the decks and netlists")
    digest = lines[0].split("decks and netlists", 1)[1].split(";")[0].strip()
    found = {}
    for line in csv.DictReader(lines[1:]):
        found.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    return digest, found


def _engine_figures(kit, record, role):
    amplifier = record["amplifiers"][role]
    predicted = benches.predicted(kit, record, role)
    corners = [amplifier["corners"][name] for name in benches.signoff_corners(kit)]
    predicted["slew_v_us"] = 2 * min(figures["slew_rate_v_s"] for figures in corners) / 1e6
    predicted["headroom_min_mv"] = min(figures["headroom_min_v"] for figures in corners) * 1e3
    predicted["proof_err_pct"] = amplifier["proof"]["error"] * 100
    return predicted


def _amplifier_cells(record, kit, results):
    source = RESULTS_SOURCE.format(kit=record["kit"])
    lines = ["## 11. Amplifier cells", "",
             "Each amplifier is drawn as an xschem cell from templates/xschem (doc/ota.rst). Its mirrors are "
             "drawn in whole fingers of their reference's finger, its bias current comes in at the ibias pin, "
             "and a switched-capacitor common-mode feedback clocked by phi1 and phi2 sets its output common "
             "mode. The cells and their passive parts are below.", ""]
    rows = []
    for name, cell in record["amplifier_cells"].items():
        miller = cell["capacitors"].get("miller")
        nulling = cell["resistors"].get("nulling")
        rows.append([name, cell["role"], cell["topology"].replace("_", " "), _f(cell["bias_a"] * 1e6, 3),
                     _f(cell["capacitors"]["cmfb"]["ff"], 1), _f(miller["ff"], 1) if miller else "",
                     _f(nulling["ohm"] / 1e3, 2) if nulling else ""])
    lines += _table(["cell", "role", "topology", "ibias (uA)", "CMFB C (fF)", "Miller C (fF)", "R_z (kOhm)"],
                    rows)
    lines += [""]
    for name, cell in record["amplifier_cells"].items():
        if "cross_load" in cell:
            split = cell["cross_load"]
            lines += [f"The load of {name} has {_count(split['cross_fingers'], 'cross-coupled finger')} to "
                      f"{_count(split['diode_fingers'], 'diode finger')} of {_f(split['finger_um'], 2)} um (ratio "
                      f"{_f(split['ratio'], 3)}). The first stage loses its conductance at a ratio of "
                      f"{_f(split['safe_ratio'], 3)}, where each half's current moves by {_g(split['sigmas'], 3)} "
                      f"sigma of their mismatch ({_f(split['step'] * 100, 1)} % at {split['corner']}).", ""]
    if results is None:
        return lines + [f"No bench figures are kept yet in {source}; `make sim` writes them.", ""]
    digest, _ = results
    lines += [f"The simulated figures below were written to {source} by `make sim`, which runs `signoff run "
              f"signoff/decimator_{kit['signoff_name']}.toml --only spec,goals` on the schematic netlists at the "
              f"three sign-off corners, from decks and netlists of digest {digest[:12]}. Beside them stands the "
              f"engine's figure, the least (or, for the error, the greatest) over the same corners, and the "
              f"goal that signoff holds the worst corner to. A settling error below the printed resolution, "
              f"1e-7 of the movement, reads 0.", ""]
    corners = benches.signoff_corners(kit)
    for name, cell in record["amplifier_cells"].items():
        lines += [f"The {cell['role']} ({name}) is below.", ""]
        lines += _table(["bench figure", "engine", *corners, "goal"], bench_rows(kit, record, cell, results))
        lines += [""]
        lines += [f"The nets of {name} that the engine places are below at the output common mode, the engine's "
                  f"value solved from the kit tables for the drawn bias network (bias.solve_cell) beside the "
                  f"operating-point bench's, in volts. The error is the bench's less the engine's, the largest in "
                  f"magnitude over the corners.", ""]
        lines += _table(["net"] + [f"{corner} {source}" for corner in corners for source in ("engine", "bench")]
                        + ["largest error (mV)"], node_rows(cell, corners, results))
        lines += [""]
        lines += [f"The least VDS - VDsat and VDS - edge of {name} over every saturated device at both output "
                  f"peaks are below, the engine's from the same solved bias with the device that sets it, beside "
                  f"the bench's, in mV.", ""]
        lines += _table(["corner", "VDS - VDsat engine", "VDS - VDsat bench", "VDS - edge engine",
                         "VDS - edge bench"], margin_rows(cell, corners, results))
        lines += [""]
    return lines


def node_rows(cell, corners, results):
    """Each placed net's engine and bench voltage at every corner and the largest error."""
    found = results[1] if results else {}
    rows = []
    for net, _ in cell["operating"][corners[0]]["nodes_v"].items():
        bench = found.get(f"{cell['role']}_node_{net}", {})
        cells, errors = [], []
        for corner in corners:
            engine = cell["operating"][corner]["nodes_v"][net]
            cells += [_f(engine, 3), _f(bench[corner], 3) if corner in bench else ""]
            if corner in bench:
                errors.append((bench[corner] - engine) * 1e3)
        largest = max(errors, key=abs) if errors else None
        rows.append([net] + cells + [_f(largest, 1) if largest is not None else ""])
    return rows


def margin_rows(cell, corners, results):
    """Least VDS - VDsat and VDS - edge of the solved cell and of the bench at each corner."""
    found = results[1] if results else {}
    rows = []
    for corner in corners:
        entries = [(figures["vds_v"] - figures["vdsat_v"], figures["vds_v"] - figures["edge_v"], instance, peak)
                   for peak, devices in cell["operating"][corner]["devices"].items()
                   for instance, figures in devices.items()]
        vdsat = min(entries, key=lambda entry: (entry[0], entry[2], entry[3]))
        edge = min(entries, key=lambda entry: (entry[1], entry[2], entry[3]))
        bench = [found.get(f"{cell['role']}_{figure}", {}).get(corner) for figure in ("headroom_min_mv",
                                                                                    "headroom_edge_min_mv")]
        rows.append([corner, f"{_f(vdsat[0] * 1e3, 1)} ({vdsat[2]}, {vdsat[3]})",
                     _f(bench[0], 1) if bench[0] is not None else "",
                     f"{_f(edge[1] * 1e3, 1)} ({edge[2]}, {edge[3]})", _f(bench[1], 1) if bench[1] is not None else ""])
    return rows


# ---------------------------------------------------------------------- report
def sizing_report(record, spec, kit, banner, command, results=None, earlier=None):
    block = spec["block"]
    lines = [f"<!-- {banner} -->", "", f"# {block['name']} sizing, {kit['name']}", "",
             "## 1. Design", "",
             f"{block['name']} is a fully differential {block['taps']}-tap linear-phase FIR decimator by "
             f"{block['decimation']}, with {block['input_rate_hz'] / 1e6:g} MS/s in and "
             f"{block['input_rate_hz'] / block['decimation'] / 1e6:g} MS/s out. Every figure in this "
             f"report up to section 10 was computed by `{command}` from {spec['path']}, the kit description "
             f"and the kit tables, with no simulator run. Section 11 sets the amplifier cells' bench "
             f"figures beside the engine's. The corners used are below.", ""]
    rows = [[name, corner["process"], _f(corner["supply_v"], 2), corner["temp_c"], corner["capacitor"],
             "yes" if corner["signoff"] else "no", "yes" if corner["sized"] else "no"]
            for name, corner in record["corners"].items()]
    lines += _table(["corner", "process", "supply (V)", "temp (C)", "capacitor", "sign-off", "sized"], rows)
    lines += [""]
    lines += _coefficients(record, spec)
    lines += _capacitors(record, spec, kit)
    lines += _switches(record)
    lines += _tracking(record)
    lines += _phases(record)
    lines += _amplifiers(record, spec, earlier)
    lines += _supply(record, kit)
    lines += _errors(record, spec, kit)
    lines += _rows(record, kit)
    lines += _cascade(record, spec)
    lines += _amplifier_cells(record, kit, results)
    return "\n".join(lines).rstrip() + "\n"


# ---------------------------------------------------------------------- datasheet tables
def _list_table(head, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [head] + rows:
        lines += [f"{indent}* - {row[0]}"] + [f"{indent}  - {cell if cell != '' else ' '}" for cell in row[1:]]
    return lines + [""]


def bench_rows(kit, record, cell, results):
    """Rows of bench figure, engine figure, value at each sign-off corner and goal."""
    role = cell["role"]
    engine = _engine_figures(kit, record, role)
    found = results[1] if results else {}
    rows = []
    for bench, figure, kind, bound, _ in benches.goals(kit, record, role, cell["budgets"]):
        row = benches.row_name(role, bench, figure)
        values = found.get(row, {})
        cells = []
        for corner in benches.signoff_corners(kit):
            at = [value for where, value in values.items() if where == corner or where.startswith(corner + " ")]
            cells.append(_g(max(at), 4) if at else "")
        if kind == "window":
            goal = f"{_g(bound[0], 4)} to {_g(bound[1], 4)}"
        else:
            goal = f"{'>=' if kind == 'min' else '<='} {_g(bound, 4)}" if kind else ""
        rows.append([f"{bench} {figure}", _g(engine[figure], 4) if figure in engine else ""] + cells + [goal])
    return rows


def ota_tables(record, kit, results, banner):
    """reStructuredText tables of the amplifier cells for doc/ota.rst."""
    lines = [f".. {banner}", ""]
    for name, cell in record["amplifier_cells"].items():
        lines += [f"The devices of {name} ({cell['role']}, {kit['name']}) are below. Widths are the total "
                  f"of all fingers, and a series string repeats the device that many times.", ""]
        rows = [[device, size["role"], _f(size["w_um"], 2), _g(size["l_um"], 3), size["fingers"],
                 size.get("series", 1)] for device, size in cell["devices"].items()]
        rows.append(["switch n", "n", _f(cell["switch"]["n"]["w_um"], 2), _g(cell["switch"]["n"]["l_um"], 3), 1, 1])
        rows.append(["switch p", "p", _f(cell["switch"]["p"]["w_um"], 2), _g(cell["switch"]["p"]["l_um"], 3), 1, 1])
        lines += _list_table(["device", "kind", "W (um)", "L (um)", "fingers", "series"], rows)
        parts = [[f"capacitor {part}", f"{_f(capacitor['side_um'], 2)} um square", f"{_f(capacitor['ff'], 1)} fF"]
                 for part, capacitor in cell["capacitors"].items()]
        parts += [[f"resistor {part}", f"{_f(resistor['w_um'], 2)} x {_f(resistor['l_um'], 2)} um",
                   f"{_f(resistor['ohm'] / 1e3, 2)} kOhm"] for part, resistor in cell["resistors"].items()]
        parts.append(["ibias input", "", f"{_f(cell['bias_a'] * 1e6, 3)} uA"])
        lines += [f"The passive parts and the bias current of {name} are below.", ""]
        lines += _list_table(["part", "size", "value"], parts)
        lines += [f"The bench figures of {name} are below, beside the engine's figure over the same corners."
                  + ("" if results else " No bench figures are kept yet."), ""]
        lines += _list_table(["bench figure", "engine", *benches.signoff_corners(kit), "goal"],
                             bench_rows(kit, record, cell, results))
    return "\n".join(lines).rstrip() + "\n"
