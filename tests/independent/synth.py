"""A minimal Liberty written from OUR OWN measurements, only to test the comparison itself: it must pass
every check, and each damaged copy of it must fail the check meant to catch that damage.  It is no view of
the cell (the committed Liberty is the characterizer's) and is written under build/ only."""
UNITS = {"time": 1e-9, "cap": 1e-12, "leakage": 1e-9, "energy": 1e-12}  # energy = pF x V^2 = pJ


def _f(x, unit):
    return f"{x / unit:.6g}"


def _values_2d(rows, unit):
    return ", \\\n          ".join('"' + ", ".join(_f(v, unit) for v in r) + '"' for r in rows)


def liberty_text(cell: str, meas: dict) -> str:
    T, C, E, L = UNITS["time"], UNITS["cap"], UNITS["energy"], UNITS["leakage"]
    edge = meas["sine_edge_10_90"]
    loads = [r["load"] for r in meas["delay"]["rows"]]
    vdd = meas["vdd"]
    e = meas["energy"]
    cyc = {n: {int(k): v for k, v in e["cycles"][n]["cycle"].items()} for n in ("A", "B")}
    pulses = e["pulses"]["excess_vdd"]

    def delay_table(kind, key):
        return (f"        {kind} (delay_t) {{\n          index_1 (\"{_f(edge, T)}\");\n"
                f"          index_2 (\"{', '.join(_f(x, C) for x in loads)}\");\n"
                f"          values ({_values_2d([[r[key] for r in meas['delay']['rows']]], T)});\n        }}\n")

    def constraint(pin, ttype, kind):
        arcs = meas["constraints"]["arcs"]
        body = ""
        for d in ("rise", "fall"):
            v = arcs[f"{pin}_{d}_{kind}"]["value"]
            body += (f"        {d}_constraint (constraint_t) {{\n          index_1 (\"{_f(edge, T)}\");\n"
                     f"          index_2 (\"{_f(edge, T)}\");\n          values (\"{_f(v, T)}\");\n        }}\n")
        return (f"      timing () {{\n        related_pin : \"CLK\";\n        timing_type : {ttype};\n{body}"
                f"      }}\n")

    def power_1d(when, rise, fall, related=None):
        rel = f"        related_pin : \"{related}\";\n" if related else ""
        w = f"        when : \"{when}\";\n" if when else ""
        return (f"      internal_power () {{\n{rel}{w}"
                f"        rise_power (power_1d) {{\n          index_1 (\"{_f(edge, T)}\");\n"
                f"          values (\"{_f(rise, E)}\");\n        }}\n"
                f"        fall_power (power_1d) {{\n          index_1 (\"{_f(edge, T)}\");\n"
                f"          values (\"{_f(fall, E)}\");\n        }}\n      }}\n")

    # clock energy per half cycle when enabled (steady idle cycles, split by half) and gated
    idle_k = e["roles"]["idle_q0"] + e["roles"]["idle_q1"]
    clk_rise = sum(cyc["A"][k]["rising_half"] for k in idle_k) / len(idle_k)
    clk_fall = sum(cyc["A"][k]["falling_half"] for k in idle_k) / len(idle_k)
    gated = e["gated"]["vdd_per_cycle"]
    # data pulses, half per edge; enable pulses less the clock's change while gated
    d_each = sum(pulses[f"d_pulse_q{q}"] for q in (0, 1)) / 4
    en_each = {q: (pulses[f"en_pulse_q{q}"] - (gated / 2 - clk_fall)) / 2 for q in (0, 1)}
    # output edges (supply convention): capture excess less the data edge and C_L V^2 / 2
    q_rise, q_fall = [], []
    for n in ("A", "B"):
        ev = e["events"][n]
        half = 0.5 * ev["load"] * vdd ** 2
        q_rise.append(ev["rise_excess"] - d_each - half)
        q_fall.append(ev["fall_excess"] - d_each - half)

    caps = e["pin_cap"]

    def cap_lines(pin):
        ms = caps[pin]
        mean = sum(m["C"] for m in ms) / len(ms)
        r = [m["C"] for m in ms if m["dir"] == "rise"]
        f = [m["C"] for m in ms if m["dir"] == "fall"]
        return (f"      capacitance : {_f(mean, C)};\n      rise_capacitance : {_f(sum(r) / len(r), C)};\n"
                f"      fall_capacitance : {_f(sum(f) / len(f), C)};\n")

    leak = meas["leakage"]["states"]
    leak_groups = ""
    for s in leak:
        when = "&".join(("" if s[p] else "!") + (p if p != "Q" else "IQ") for p in ("CLK", "EN", "D", "Q"))
        leak_groups += f"    leakage_power () {{\n      value : {_f(s['power'], L)};\n      when : \"{when}\";\n    }}\n"
    cell_leak = sum(s["power"] for s in leak) / len(leak)

    q_power = (f"      internal_power () {{\n        related_pin : \"CLK\";\n"
               f"        rise_power (power_2d) {{\n          index_1 (\"{_f(edge, T)}\");\n"
               f"          index_2 (\"{', '.join(_f(x, C) for x in loads)}\");\n"
               f"          values ({_values_2d([q_rise], E)});\n        }}\n"
               f"        fall_power (power_2d) {{\n          index_1 (\"{_f(edge, T)}\");\n"
               f"          index_2 (\"{', '.join(_f(x, C) for x in loads)}\");\n"
               f"          values ({_values_2d([q_fall], E)});\n        }}\n      }}\n")

    return f"""/* synthetic Liberty from the independent bench's own measurements: a test input, not a view */
library (independent_synthetic) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  nom_voltage : {vdd};
  lu_table_template (delay_t) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  lu_table_template (constraint_t) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }}
  power_lut_template (power_1d) {{
    variable_1 : input_net_transition;
  }}
  power_lut_template (power_2d) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  cell ({cell}) {{
    area : 1;
    cell_leakage_power : {_f(cell_leak, L)};
{leak_groups}    ff (IQ, IQN) {{
      next_state : "(D&!EN)|(IQ&EN)";
      clocked_on : "CLK";
    }}
    pin (CLK) {{
      direction : input;
      clock : true;
{cap_lines("CLK")}{power_1d("!EN", clk_rise, clk_fall)}{power_1d("EN", gated / 2, gated / 2)}    }}
    pin (EN) {{
      direction : input;
{cap_lines("EN")}{power_1d("!IQ", en_each[0], en_each[0])}{power_1d("IQ", en_each[1], en_each[1])}{constraint("EN", "setup_rising", "setup")}{constraint("EN", "hold_rising", "hold")}    }}
    pin (D) {{
      direction : input;
{cap_lines("D")}{power_1d("!EN", d_each, d_each)}{power_1d("EN", 0.0, 0.0)}{constraint("D", "setup_rising", "setup")}{constraint("D", "hold_rising", "hold")}    }}
    pin (Q) {{
      direction : output;
      function : "IQ";
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
{delay_table("cell_rise", "cell_rise")}{delay_table("cell_fall", "cell_fall")}{delay_table("rise_transition", "rise_transition")}{delay_table("fall_transition", "fall_transition")}      }}
{q_power}    }}
  }}
}}
"""



def datasheet_text(cell: str, meas: dict, area_um2: float, override: dict = None) -> str:
    """A datasheet in the committed layout (views/doc/<cell>.md), written from OUR figures: a test input
    for datasheet.check.  override: {row label: {corner: value}} replaces single figures of the figures table;
    {"energy": {(corner, mode label, 'supply'|'power'|'source'): J per cycle}} and {"swing": {corner: J}} those
    of the energy table and of the clock pin sentence."""
    override = override or {}
    corners = [c for c in ("tt", "ss") if c in meas]
    load = meas[corners[0]]["delay"]["rows"][0]["load"]
    lf = f"{load * 1e15:g} fF"
    rows = {"area (um^2)": {c: area_um2 for c in corners}}
    for d, key in (("rising", "cell_rise"), ("falling", "cell_fall")):
        rows[f"clk->Q, Q {d} (ps), {lf}"] = {c: meas[c]["delay"]["rows"][0][key] * 1e12 for c in corners}
    for pin in ("D", "EN"):
        for kind in ("setup", "hold"):
            for d, word in (("rise", "rising"), ("fall", "falling")):
                rows[f"{kind} {pin} {word} (ps)"] = {
                    c: meas[c]["constraints"]["arcs"][f"{pin}_{d}_{kind}"]["value"] * 1e12 for c in corners}
    rows["leakage, mean of states (nW)"] = {
        c: sum(s["power"] for s in meas[c]["leakage"]["states"]) / 16 * 1e9 for c in corners}
    for label, vals in override.items():
        if label not in ("energy", "swing"):     # those two are applied to the energy table below
            rows[label] = dict(rows.get(label, {}), **vals)
    text = [f"# {cell}\n\nsynthetic datasheet (test input)\n\n## Figures\n\n",
            "| figure | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners) + "\n"]
    for label, vals in rows.items():
        text.append(f"| {label} | " + " | ".join(f"{vals[c]:.6g}" for c in corners) + " |\n")
    # energy: one column group per corner, '<corner> (<vdd> V): <quantity>', as the committed page
    modes = ("active: D toggles every cycle, EN low", "gated: EN high, D toggles every cycle",
             "active, D held at 0", "active, D held at 1")

    def energies(m):
        e = m["energy"]
        held = e["held"]
        return dict(zip(modes, ((e["active"]["vdd_per_cycle"], e["active"]["clk_per_cycle"]),
                                (e["gated"]["vdd_per_cycle"], e["gated"]["clk_per_cycle"]),
                                (held["q0"]["vdd_per_cycle"], held["q0"]["clk_per_cycle"]),
                                (held["q1"]["vdd_per_cycle"], held["q1"]["clk_per_cycle"]))))
    # override["energy"]: {(corner, mode, 'supply'|'power'|'source'): value in J (power: J/cycle as well)}
    energy_over = override.get("energy", {})
    swing_over = override.get("swing", {})
    tt = meas["tt"]
    e = tt["energy"]
    held = e["held"]
    groups = {c: f"{c} ({meas[c]['vdd']:g} V)" for c in corners}
    text.append(f"\nEnergy per cycle at {', '.join(groups.values())}, Q load {e['active']['load'] * 1e15:g} fF:\n\n")
    text.append("| mode | " + " | ".join(f"{groups[c]}: {q}" for c in corners for q in
                                        ("supply energy (fJ/cycle)", "supply power (uW)", "sine source net (fJ/cycle)"))
                + " |\n|---|" + "---|" * (3 * len(corners)) + "\n")
    per_corner = {c: energies(meas[c]) for c in corners}
    for label in modes:
        cells_ = []
        for c in corners:
            sup, src = per_corner[c][label]
            f = 1 / meas[c]["period"]
            sup_e = energy_over.get((c, label, "supply"), sup)
            pwr_e = energy_over.get((c, label, "power"), sup_e)
            src_e = energy_over.get((c, label, "source"), src)
            cells_ += [f"{sup_e * 1e15:.4f}", f"{pwr_e * f * 1e6:.6f}", f"{src_e * 1e15:.4f}"]
        text.append(f"| {label} | " + " | ".join(cells_) + " |\n")
    swings = []
    for c in corners:
        clk_rise = [x["C"] for x in meas[c]["energy"]["pin_cap"]["CLK"] if x["dir"] == "rise"]
        swing = swing_over.get(c, sum(clk_rise) / len(clk_rise) * meas[c]["vdd"] ** 2)
        swings.append(f"{swing * 1e15:.3f} fJ at {c}")
    text.append(f"\nThe sine returns most of the clock pin's charge: the pin swings {', '.join(swings)} "
                "(charge in the rising half x VDD) per cycle.\n\n")
    modes = per_corner["tt"]
    text.append("## Beside the kit's cells\n\n| figure | ours | sg13g2_dfrbp_1 |\n|---|---|---|\n")
    r0 = tt["delay"]["rows"][0]
    text.append(f"| clk->Q rise / fall (ps) | {r0['cell_rise'] * 1e12:.2f} / {r0['cell_fall'] * 1e12:.2f} | - |\n")
    text.append(f"| supply energy, data toggling every cycle (fJ/cycle) | {modes['active: D toggles every cycle, EN low'][0] * 1e15:.4f} | - |\n")
    text.append(f"| supply energy, data held (fJ/cycle) | {(held['q0']['vdd_per_cycle'] + held['q1']['vdd_per_cycle']) / 2 * 1e15:.4f} | - |\n")
    text.append(f"| supply energy, gated (fJ/cycle) | {e['gated']['vdd_per_cycle'] * 1e15:.4f} | no enable |\n")
    return "".join(text)
