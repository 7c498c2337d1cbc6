# ======================================================================
#  report.py  sizing report in Markdown
# ======================================================================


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
             f"meets the dynamic range of the noise model at the worst sized corner "
             f"({units['binding_corner']}). The differential output noise power is 2 k T w / C_u, "
             f"with the weight w = {_f(units['noise_weight'], 4)} from these counts and the phase factor "
             f"F = {spec['capacitors']['noise_factor']:g} (doc/method.rst, section 3). The unit, summing "
             f"and adder capacitance and the predicted dynamic range at each corner are below.", ""]
    rows = []
    for name, figures in units["corners"].items():
        rows.append([name, record["corners"][name]["capacitor"], _f(figures["unit_ff"], 1),
                     _f(figures["summing_ff"] / 1e3, 3), _f(figures["adder_ff"] / 1e3, 3),
                     _f(figures["noise_uv"], 1), _f(figures["dr_db"], 2)])
    lines += _table(["corner", "capacitor", "unit (fF)", "summing (pF)", "adder (pF)",
                     "noise (uV rms)", "dr_db"], rows)
    lines += ["", f"Each side holds, in each path, j + 1 copies of tap j of that path. The units per "
              f"copy and the copies of each tap are below for one side; the other side is the same.", ""]
    rows = []
    for p, path in enumerate(units["banks"]):
        for entry in path:
            rows.append([p, f"h[{entry['tap']}]", entry["units"], "+" if entry["sign"] > 0 else "-",
                         entry["copies"], entry["units"] * entry["copies"]])
    lines += _table(["path", "tap", "units a copy", "sign", "copies", "units"], rows)
    array = units["array"]
    lines += ["", f"Each side also holds one summing capacitor of {units['summing_units']} units a path and "
              f"one adder capacitor of {units['adder_units']} units a path. Over both sides that is "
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


def _cascade(record, spec):
    study = record["cascade"]
    lines = ["## 5. Cascade study", "",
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


# ---------------------------------------------------------------------- report
def sizing_report(record, spec, kit, banner, command):
    block = spec["block"]
    lines = [f"<!-- {banner} -->", "", f"# {block['name']} sizing, {kit['name']}", "",
             "## 1. Design", "",
             f"{block['name']} is a fully differential {block['taps']}-tap linear-phase FIR decimator by "
             f"{block['decimation']}, with {block['input_rate_hz'] / 1e6:g} MS/s in and "
             f"{block['input_rate_hz'] / block['decimation'] / 1e6:g} MS/s out. Every figure in this "
             f"report was computed by `{command}` from {spec['path']}, the kit description and the kit "
             f"tables. No simulator was run. The corners used are below.", ""]
    rows = [[name, corner["process"], _f(corner["supply_v"], 2), corner["temp_c"], corner["capacitor"],
             "yes" if corner["signoff"] else "no", "yes" if corner["sized"] else "no"]
            for name, corner in record["corners"].items()]
    lines += _table(["corner", "process", "supply (V)", "temp (C)", "capacitor", "sign-off", "sized"], rows)
    lines += [""]
    lines += _coefficients(record, spec)
    lines += _capacitors(record, spec, kit)
    lines += _switches(record)
    lines += _cascade(record, spec)
    return "\n".join(lines).rstrip() + "\n"
