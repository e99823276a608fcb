"""A Liberty file written from our own combinational figures (comb_bench), in the form the brief states for
the delay cells (10/90 slew and 50% delay thresholds; cell_rise, cell_fall, rise_transition, fall_transition
and internal_power over input slew x load; pin capacitance; leakage per `when` state; max_capacitance,
max_transition).  Only to exercise the checker (comb_compare) and its damage cases before, and beside,
the committed Liberty: it is no view and never a gate of the cell."""
from pathlib import Path

from ivrclk import spec

from . import comb_compare
from .comb_bench import functions, inputs, outputs, states


def _when(state: dict, pins) -> str:
    return "&".join(p if state[p] else f"!{p}" for p in pins)


def _row(values) -> str:
    return ", ".join(f"{v:.9g}" for v in values)


def write(meas, cell, area_um2: float, dst) -> Path:
    c = spec.corner(meas["corner"])
    vdd, slews, loads = meas["vdd"], meas["slews"], meas["loads"]
    ns, pf, pw = 1e-9, 1e-12, 1e-12
    energy_unit = 1e-12 * 1.0 ** 2          # capacitive_load_unit (1 pf) x voltage_unit (1 V)^2 = 1 pJ
    idx = (f'index_1 ("{_row(s / ns for s in slews)}");', f'index_2 ("{_row(l / pf for l in loads)}");')
    L = [f"library (mirror_{meas['cell']}_{meas['corner']}) {{",
         "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  leakage_power_unit : "1pW";',
         '  time_unit : "1ns";', '  voltage_unit : "1V";',
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 10;", "  slew_upper_threshold_pct_rise : 90;",
         "  slew_lower_threshold_pct_fall : 10;", "  slew_upper_threshold_pct_fall : 90;",
         "  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {c['temp_c']};",
         f"  nom_voltage : {vdd};", f"  voltage_map (VDD, {vdd});", "  voltage_map (VSS, 0);",
         "  lu_table_template (slew_x_load) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", "    " + idx[0], "    " + idx[1], "  }",
         "  lu_table_template (slew) {", "    variable_1 : input_transition_time;", "    " + idx[0], "  }",
         f"  cell ({meas['cell']}) {{", f"    area : {area_um2:.9g};"]
    leak = [(s["state"], s["power"]) for s in meas["leakage"]]
    L.append(f"    cell_leakage_power : {sum(p for _s, p in leak) / len(leak) / pw:.9g};")
    pins = inputs(cell) + outputs(cell)
    for s, p in leak:
        L += ["    leakage_power () {", f'      when : "{_when(s, pins)}";', f"      value : {p / pw:.9g};", "    }"]
    for p in inputs(cell):
        caps = comb_compare.pin_caps(meas, p)
        L += [f"    pin ({p}) {{", '      direction : "input";', f"      max_transition : {max(slews) / ns:.9g};"]
        L += [f"      {k} : {caps[k] / pf:.9g};" for k in ("capacitance", "rise_capacitance", "fall_capacitance")]
        for q in comb_compare.quiet_for(meas, p, None):
            when = _when(q["state"], sorted(q["state"]))
            L += ["      internal_power () {", f'        when : "{when}";']
            for kind, d in (("rise_power", "in_rise"), ("fall_power", "in_fall")):
                vals = _row(q["points"][si][d]["e_vdd_net"] / energy_unit for si in range(len(slews)))
                L += [f"        {kind} (slew) {{", "          " + idx[0], f'          values ("{vals}");', "        }"]
            L.append("      }")
        L.append("    }")
    for o, f in functions(cell).items():
        L += [f"    pin ({o}) {{", '      direction : "output";', f'      function : "{_liberty(f)}";',
              f"      max_capacitance : {max(loads) / pf:.9g};"]
        arcs = [a for a in meas["arcs"] if a["output"] == o]
        for a in arcs:
            when = _when(a["state"], sorted(a["state"]))
            sense = comb_compare.measured_sense(meas, a["related"], o, when or None)
            L += ["      timing () {", f'        related_pin : "{a["related"]}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"] + ([f'        when : "{when}";'] if when else [])
            for kind in comb_compare.TIMING_TABLES:
                L += _table(kind, [comb_compare._table_figure(meas, [a], kind, si, li, vdd) / ns
                                   for si in range(len(slews)) for li in range(len(loads))], idx, len(loads))
            L.append("      }")
        for a in arcs:
            when = _when(a["state"], sorted(a["state"]))
            L += ["      internal_power () {", f'        related_pin : "{a["related"]}";'] + \
                 ([f'        when : "{when}";'] if when else [])
            for kind in comb_compare.POWER_TABLES:
                L += _table(kind, [comb_compare._table_figure(meas, [a], kind, si, li, vdd) / energy_unit
                                   for si in range(len(slews)) for li in range(len(loads))], idx, len(loads))
            L.append("      }")
        L.append("    }")
    L += ["  }", "}"]
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(L) + "\n")
    return dst


def _liberty(verilog: str) -> str:
    """Verilog ~ & | ^ to Liberty ! & | ^ (the rest is the same)."""
    return verilog.replace("~", "!")


def _table(kind, flat, idx, n_loads) -> list:
    rows = [flat[k:k + n_loads] for k in range(0, len(flat), n_loads)]
    body = ", \\\n".join(f'          "{_row(r)}"' for r in rows)
    return [f"        {kind} (slew_x_load) {{", "          " + idx[0], "          " + idx[1],
            f"          values ( \\\n{body});", "        }"]
