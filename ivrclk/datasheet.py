"""One-page datasheet of a flop, views/doc/<cell>.md, written only from the committed views:
the Liberty files (area, clk->Q, setup, hold), views/doc/<cell>.figures.json (energy per cycle)
and views/doc/kit_reference.json (the kit cells measured with the same kind of benches).
A delay cell's page (render_delay): its Liberty at tt and ss, and views/doc/delay_reference.json (it and
the kit's sg13g2_dlygate4sd{1,2,3}_1 by one bench, ivrclk.compare_kit --delay-gates).

  python -m ivrclk.datasheet [--update] [cell ...]

The published figures of shared/refs/000_b8f235d88e0532a0.txt are quoted as references only.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from . import BUILD, VIEWS
from . import liberty
from .char import CONSTRAINT_LOAD_PF, relpath
from .spec import spec

DOC = VIEWS / "doc"
REF_FILE = "shared/refs/000_b8f235d88e0532a0.txt"
# Gated SCCER row of the reference's Tables 1-3 (lines 405, 494, 578 of the file)
PUBLISHED = {
    "active_total_uw": 56.2, "active_data_uw": 45.1, "active_clock_uw": 11.1,
    "sleep_total_uw": 8.7, "setup_ps": 40, "hold_ps": 60, "clk_q_ps": 237, "d_q_ps": 282,
    "ungated_total_uw": 56.6,      # the original (ungated) SCCER, Tables 1-2
    "sleep_saving_pct": 99.9,      # Table 2's stated saving of the gated flop in sleep
    "idle_saving_factor": 1000,    # abstract and text: "reduces their power by 1000X in the idle mode"
}
RATIO_HEADING = "## Gated versus active energy: our ratios beside the published ones"


class DatasheetError(RuntimeError):
    pass


def _ps(x_ns):
    return f"{x_ns * 1e3:.1f}"


def _fj(x_j):
    return f"{x_j * 1e15:.2f}"


def _uw(x_j, f):
    p = x_j * f * 1e6
    return f"{p:.2f}" if abs(p) >= 0.01 else f"{p:.2g}"


def _load_index(loads, load_pf):
    for i, x in enumerate(loads):
        if abs(x - load_pf) < 1e-12:
            return i
    raise DatasheetError(f"load {load_pf} pF is not on the Liberty's load axis {loads}")


KIT_FLOP = "sg13g2_dfrbp_1"
DATA_EDGE_40 = 40e-12      # the data edge of the setup + hold figure


def _constraint_at(lib: dict, pin: str, check: str, edge: str, data_edge_s: float, lib_path) -> float:
    """A setup/hold table's entry (ns) at one point of its data-edge axis (an exact axis point)."""
    axis = _constraint_axis(lib_path)
    k = next((i for i, x in enumerate(axis) if abs(x * 1e-9 - data_edge_s) < 1e-15), None)
    if k is None:
        raise DatasheetError(f"{lib_path}: no {data_edge_s * 1e12:g} ps point on the data-edge axis {axis}")
    return lib["pins"][pin]["timing"][("CLK", f"{check}_rising")][f"{edge}_constraint"][k]


def like_for_like(cell, lib_paths: dict, figures_path: Path, kit_path: Path) -> dict:
    """{corner: {figure: (ours, kit's flop or None, ours/kit or None)}}: our cell and the kit's flop
    under the same sine, both extracted, at each corner the kit reference measured it at."""
    figs = json.loads(Path(figures_path).read_text())
    kit = json.loads(Path(kit_path).read_text())
    fl = kit["cells"][KIT_FLOP]
    sine = fl.get("sine")
    if not sine:
        raise DatasheetError(f"{kit_path}: no {KIT_FLOP} under the sine (python -m ivrclk.liberty --update)")
    out = {}
    for c in [c for c in spec()["corners"] if c in sine and c in figs["corners"] and c in lib_paths]:
        lib = liberty.read(lib_paths[c])["cells"][cell.name]
        q = lib["pins"]["Q"]["timing"][("CLK", "rising_edge")]
        i5 = _load_index(_table_loads(lib_paths[c]), CONSTRAINT_LOAD_PF)
        pats, k = figs["corners"][c]["patterns"], sine[c]
        held = (pats["active_d0_held"]["supply"] + pats["active_d1_held"]["supply"]) / 2
        setup_hold = sum(_constraint_at(lib, "D", chk, "rise", DATA_EDGE_40, lib_paths[c]) for chk in ("setup", "hold"))
        rows = {
            "area_um2": (lib["area"], fl["area_um2"]),
            "clk_q_rise_ps": (q["cell_rise"][i5] * 1e3, k["clk_q_rise"] * 1e12),
            "clk_q_fall_ps": (q["cell_fall"][i5] * 1e3, k["clk_q_fall"] * 1e12),
            "energy_toggle_fj": (pats["active"]["supply"] * 1e15, k["energy_active"] * 1e15),
            "energy_held_fj": (held * 1e15, (k["energy_d0_held"] + k["energy_d1_held"]) / 2 * 1e15),
            "clock_pin_charge_fj": (pats["active"]["clock_pin_charge_swing"] * 1e15, k["clock_pin_charge_swing"] * 1e15),
            "sine_source_net_fj": (pats["active"]["clock_source"] * 1e15, k["clock_source_active"] * 1e15),
            "setup_plus_hold_rise_40ps_ps": (setup_hold * 1e3, None),
        }
        out[c] = {name: (a, b, a / b if b else None) for name, (a, b) in rows.items()}
    return out


LIKE_ROWS = {"area_um2": "area (um^2)", "clk_q_rise_ps": "clk->Q, Q rising (ps), 5 fF",
             "clk_q_fall_ps": "clk->Q, Q falling (ps), 5 fF",
             "energy_toggle_fj": "supply energy, D toggling every cycle (fJ/cycle)",
             "energy_held_fj": "supply energy, D held (fJ/cycle)",
             "clock_pin_charge_fj": "clock pin charge x VDD, mean over toggling cycles (fJ/cycle)",
             "sine_source_net_fj": "sine source net energy, D toggling (fJ/cycle)",
             "setup_plus_hold_rise_40ps_ps": "setup + hold, D rising, 40 ps data edge (ps)"}


def gated_active_ratios(figs: dict, corners) -> dict:
    """{corner: gated / active supply energy per cycle}, both patterns of that corner's own run (D toggling
    every cycle; EN high against EN low)."""
    out = {}
    for c in corners:
        pats = figs["corners"][c]["patterns"]
        if pats["active"]["supply"] <= 0:
            raise DatasheetError(f"active supply energy at {c} is {pats['active']['supply']} J: no ratio")
        out[c] = pats["gated"]["supply"] / pats["active"]["supply"]
    return out


def _ratio(x: float) -> str:
    return f"{x:.3g}" if x >= 0.01 else f"{x:.3e}"


def render_ratios(figs: dict, corners, load_pf: float, f_hz: float) -> str:
    """The gated/active ratios of our runs per sign-off corner beside the seed paper's, which are
    references (its process, clock and activity), never pass marks."""
    P = PUBLISHED
    r = gated_active_ratios(figs, corners)
    printed = P["sleep_total_uw"] / P["active_total_uw"]
    out = [f"{RATIO_HEADING}\n\n",
           f"Ours: the energy-per-cycle runs above ({f_hz / 1e6:g} MHz sine, Q load {load_pf * 1e3:g} fF, D toggling "
           "every cycle in both), gated (EN high) over active (EN low), and its inverse, the saving factor. The "
           f"published figures are the seed paper's (`{REF_FILE}`, gated SCCER, 50% data activity, its own "
           "process and clock): references for scale, never pass marks.  Its Table 2 prints the sleep power in "
           f"uW beside a {P['sleep_saving_pct']:g}% saving; {P['sleep_total_uw']:g} / {P['ungated_total_uw']:g} "
           f"would mean a saving of {100 * (1 - P['sleep_total_uw'] / P['ungated_total_uw']):.0f}%, so the unit or the "
           f"percentage is misprinted; the text's \"more than {P['idle_saving_factor']} times\" agrees with the "
           "percentage.  Both readings are given.\n\n",
           "| ratio | " + " | ".join(corners) + " | published (reference, not a pass mark) |\n",
           "|---|" + "---|" * len(corners) + "---|\n",
           "| gated / active, supply energy per cycle | " + " | ".join(_ratio(r[c]) for c in corners) +
           f" | sleep / active, gated SCCER, Tables 2 / 1 as printed: {P['sleep_total_uw']:g} / "
           f"{P['active_total_uw']:g} = {printed:.3f}; Table 2's {P['sleep_saving_pct']:g}% saving: "
           f"{1 - P['sleep_saving_pct'] / 100:.3g} |\n",
           "| active / gated, idle saving factor | " + " | ".join(f"{1 / r[c]:.3g}" for c in corners) +
           f" | more than {P['idle_saving_factor']} (abstract and text, against the ungated flop); "
           f"Tables 2 / 1 as printed: {1 / printed:.2f} |\n\n"]
    return "".join(out)


def render(cell, lib_paths: dict, figures_path: Path, kit_path: Path) -> str:
    corners = list(lib_paths)
    libs = {}
    for c, p in lib_paths.items():
        if not Path(p).exists():
            raise DatasheetError(f"{p}: no Liberty for {cell.name} at {c} (python -m ivrclk.liberty --update)")
        libs[c] = liberty.read(p)["cells"][cell.name]
    for p in (figures_path, kit_path):
        if not Path(p).exists():
            raise DatasheetError(f"{p}: missing (python -m ivrclk.liberty --update)")
    figs = json.loads(Path(figures_path).read_text())
    kit = json.loads(Path(kit_path).read_text())
    f_hz = figs["frequency_hz"]
    tt = figs["corners"]["tt"]
    pats = tt["patterns"]
    # energy per cycle: one column group per sign-off corner, each from that corner's own patterns
    energy_corners = list(spec()["signoff_corners"])
    for c in energy_corners:
        if "patterns" not in figs["corners"].get(c, {}):
            raise DatasheetError(f"{figures_path}: no energy-per-cycle patterns at sign-off corner {c} "
                                 "(python -m ivrclk.liberty --update)")
    load_pf = tt["patterns_load_pf"]
    if any(figs["corners"][c]["patterns_load_pf"] != load_pf for c in energy_corners):
        raise DatasheetError(f"{figures_path}: energy patterns at different Q loads "
                             f"{ {c: figs['corners'][c]['patterns_load_pf'] for c in energy_corners} }")
    out = []
    w = out.append
    sig = [c for c in ("tt", "ss") if c in libs]
    w(f"# {cell.name}\n\n")
    w(f"{cell.manifest.get('function', '')}.  Gated single-ended conditional-capture energy-recovery flop "
      f"(SCCER family) for IHP SG13G2 that takes the resonant sine clock directly: CLK is a 0..VDD sine at "
      f"{f_hz / 1e6:g} MHz.  Pins: {', '.join(cell.pins)}.  Generated by `python -m ivrclk.datasheet` from the "
      f"committed Liberty and measurement files; do not edit.\n\n")
    w(f"Netlist characterized: `{figs['netlist']['path']}` ({figs['netlist']['kind']}).  "
      "Bench conventions (reference arrival, setup/hold criterion, power convention) are stated in the "
      "header of each Liberty file.  Setup and hold below are for D and EN ramps as slow as the sine's own "
      "edge; the Liberty's tables give them from a 20 ps data edge up.\n\n")
    # --- our figures ------------------------------------------------------------------------
    w("## Figures\n\n")
    w("| figure | " + " | ".join(sig) + " |\n|---|" + "---|" * len(sig) + "\n")
    w("| area (um^2) | " + " | ".join(f"{libs[c]['area']:g}" for c in sig) + " |\n")
    q = {c: libs[c]["pins"]["Q"]["timing"][("CLK", "rising_edge")] for c in sig}
    loads_of = {c: _table_loads(lib_paths[c]) for c in sig}
    for label, table in (("clk->Q, Q rising (ps)", "cell_rise"), ("clk->Q, Q falling (ps)", "cell_fall")):
        w(f"| {label}, {CONSTRAINT_LOAD_PF * 1e3:g} fF | " +
          " | ".join(_ps(q[c][table][_load_index(loads_of[c], CONSTRAINT_LOAD_PF)]) for c in sig) + " |\n")
    for pin in ("D", "EN"):
        if pin not in libs[sig[0]]["pins"]:
            continue
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                # the table's last point: data ramps with the sine's own edge (its other points: the Liberty)
                vals = [libs[c]["pins"][pin]["timing"][("CLK", f"{check}_rising")][f"{edge}_constraint"][-1] for c in sig]
                w(f"| {check} {pin} {'rising' if edge == 'rise' else 'falling'} (ps) | " +
                  " | ".join(_ps(v) for v in vals) + " |\n")
    w("| leakage, mean of states (nW) | " +
      " | ".join(f"{libs[c]['cell_leakage_power'] * 1e-3:.3f}" for c in sig) + " |\n")
    w("\n")
    def group(c):
        return f"{c} ({figs['corners'][c]['vdd']:g} V)"
    w(f"Energy per cycle at the sign-off corners ({', '.join(group(c) for c in energy_corners)}), "
      f"Q load {load_pf * 1e3:g} fF, integrated over whole cycles "
      f"(VDD supply; the sine source's net energy separately; power = energy x {f_hz / 1e6:g} MHz):\n\n")
    columns = ("supply energy (fJ/cycle)", "supply power (uW)", "sine source net (fJ/cycle)")
    w("| mode | " + " | ".join(f"{group(c)}: {col}" for c in energy_corners for col in columns) + " |\n"
      "|---|" + "---|" * (len(columns) * len(energy_corners)) + "\n")
    for key, label in (("active", "active: D toggles every cycle, EN low"),
                       ("gated", "gated: EN high, D toggles every cycle"),
                       ("active_d0_held", "active, D held at 0"),
                       ("active_d1_held", "active, D held at 1")):
        cells_ = []
        for c in energy_corners:
            p = figs["corners"][c]["patterns"][key]
            cells_ += [_fj(p["supply"]), _uw(p["supply"], f_hz), _fj(p["clock_source"])]
        w(f"| {label} | " + " | ".join(cells_) + " |\n")
    swings = ", ".join(f"{_fj(figs['corners'][c]['patterns']['active']['clock_pin_charge_swing'])} fJ at {c}"
                       for c in energy_corners)
    w(f"\nThe sine returns most of the clock pin's charge: the pin swings {swings} "
      f"(charge in the rising half x VDD) per cycle, of which the source loses only the net figure above.\n\n")
    w(render_ratios(figs, energy_corners, load_pf, f_hz))
    # --- the kit's flop under the same sine ----------------------------------------------------
    like = like_for_like(cell, lib_paths, figures_path, kit_path)
    w(f"## Beside the kit's flop under the same sine ({', '.join(like)}, both extracted)\n\n")
    w(f"sg13g2_dfrbp_1 (RESET_B high) measured by `ivrclk.compare_kit` with our own benches on its klayout-pex "
      f"extraction, clocked by the same {f_hz / 1e6:g} MHz rail-to-rail sine as ours, D and Q as ours "
      f"(Q load {CONSTRAINT_LOAD_PF * 1e3:g} fF, D at its reference arrival, the same energy windows).  "
      "ours / kit < 1 is better.\n\n")
    w("| like for like | " + " | ".join(f"{c}: {who}" for c in like for who in (cell.name, KIT_FLOP, "ours / kit"))
      + " |\n|---|" + "---|" * (3 * len(like)) + "\n")
    for key, label in LIKE_ROWS.items():
        row = []
        for c in like:
            a, b, r = like[c][key]
            row += [f"{a:.2f}" if key.endswith("_fj") else f"{a:g}" if key == "area_um2" else f"{a:.1f}",
                    "-" if b is None else f"{b:.2f}" if key.endswith("_fj") else f"{b:g}" if key == "area_um2" else f"{b:.1f}",
                    "-" if r is None else f"{r:.3f}"]
        w(f"| {label} | " + " | ".join(row) + " |\n")
    w("\n")
    # --- kit comparison, square clock ---------------------------------------------------------
    fl, dl = kit["cells"]["sg13g2_dfrbp_1"], kit["cells"]["sg13g2_dlygate4sd3_1"]
    edge_ps = kit["clock_edge_20_80_s"] * 1e12
    w("## Beside the kit's cells under a square clock (tt, 1.2 V, same benches)\n\n")
    w(f"Kit cells measured by `ivrclk.compare_kit` on their klayout-pex extraction (kit schematic in brackets); "
      f"the kit flop with a square clock at {f_hz / 1e6:g} MHz, 20-80% edge {edge_ps:.1f} ps, RESET_B high "
      "(the clock a CMOS flop is built for; the table above is the like-for-like one); "
      f"loads {kit['load_pf'] * 1e3:g} fF.  'kit Liberty' is the kit's own typical table at that edge and load, "
      "a check of our benches.\n\n")
    ours_q = libs["tt"]["pins"]["Q"]["timing"][("CLK", "rising_edge")]
    i5 = _load_index(loads_of["tt"], CONSTRAINT_LOAD_PF)
    fe, fs, fk = fl["extracted"], fl["schematic"], fl["kit_liberty"]
    de, ds, dk = dl["extracted"], dl["schematic"], dl["kit_liberty"]
    w(f"| figure | {cell.name} | sg13g2_dfrbp_1 | sg13g2_dlygate4sd3_1 |\n|---|---|---|---|\n")
    w(f"| area (um^2) | {libs['tt']['area']:g} | {fl['area_um2']:g} | {dl['area_um2']:g} |\n")
    w(f"| clk->Q rise / fall (ps) | {_ps(ours_q['cell_rise'][i5])} / {_ps(ours_q['cell_fall'][i5])} | "
      f"{fe['clk_q_rise'] * 1e12:.1f} / {fe['clk_q_fall'] * 1e12:.1f} "
      f"({fs['clk_q_rise'] * 1e12:.1f} / {fs['clk_q_fall'] * 1e12:.1f}); kit Liberty "
      f"{fk['clk_q_rise'] * 1e12:.1f} / {fk['clk_q_fall'] * 1e12:.1f} | - |\n")
    w(f"| A->X delay rise / fall (ps) | - | - | {de['delay_rise'] * 1e12:.1f} / {de['delay_fall'] * 1e12:.1f} "
      f"({ds['delay_rise'] * 1e12:.1f} / {ds['delay_fall'] * 1e12:.1f}); kit Liberty "
      f"{dk['delay_rise'] * 1e12:.1f} / {dk['delay_fall'] * 1e12:.1f} |\n")
    w(f"| supply energy, data toggling every cycle (fJ/cycle) | {_fj(pats['active']['supply'])} | "
      f"{_fj(fe['energy_active'])} ({_fj(fs['energy_active'])}) | {_fj(de['energy_toggle'])} ({_fj(ds['energy_toggle'])}) |\n")
    w(f"| supply energy, data held (fJ/cycle) | {_fj((pats['active_d0_held']['supply'] + pats['active_d1_held']['supply']) / 2)} | "
      f"{_fj((fe['energy_d0_held'] + fe['energy_d1_held']) / 2)} "
      f"({_fj((fs['energy_d0_held'] + fs['energy_d1_held']) / 2)}) | - |\n")
    w(f"| supply energy, gated (fJ/cycle) | {_fj(pats['gated']['supply'])} | no enable | - |\n")
    w(f"| clock pin charge x VDD (fJ/cycle) | {_fj(pats['active']['clock_pin_charge_swing'])} (sine: "
      f"{_fj(pats['active']['clock_source'])} net) | {_fj(fe['clock_pin_charge_swing'])} "
      "(a CMOS clock driver spends it) | - |\n\n")
    # --- published -------------------------------------------------------------------------
    P = PUBLISHED
    w("## Published reference (not a pass mark)\n\n")
    w(f"`{REF_FILE}`, Tables 1-3, row SCCER with clock gating: active power {P['active_total_uw']} uW "
      f"(data {P['active_data_uw']}, clock {P['active_clock_uw']}), sleep {P['sleep_total_uw']} uW, "
      f"setup {P['setup_ps']} ps, hold {P['hold_ps']} ps, clk-Q {P['clk_q_ps']} ps, D-Q {P['d_q_ps']} ps, "
      "at 50% data activity.  These are that paper's figures in its own process and at its own clock "
      "frequency (its clock generator is quoted at 160 MHz; the copy we hold names no process), with its "
      "own setup/hold criterion: references for scale, never pass marks for this cell.\n")
    return "".join(out)


def _table_loads(lib_path) -> list:
    lib = liberty.parse(Path(lib_path).read_text(), lib_path)
    for t in lib.find("lu_table_template"):
        if t.name() == "ivrclk_delay_sine_x_load":
            for name, args in t.complex:
                if name == "index_2":
                    return [float(x) for x in args[0][0].strip('"').split(",")]
    raise DatasheetError(f"{lib_path}: no ivrclk_delay_sine_x_load template")


def _constraint_axis(lib_path) -> list:
    lib = liberty.parse(Path(lib_path).read_text(), lib_path)
    for t in lib.find("lu_table_template"):
        if t.name() == "ivrclk_constraint_sine":
            for name, args in t.complex:
                if name == "index_2":
                    return [float(x) for x in args[0][0].strip('"').split(",")]
    raise DatasheetError(f"{lib_path}: no ivrclk_constraint_sine template")


def committed_sources(cell) -> tuple:
    corners = [c for c in spec()["corners"]]
    return ({c: cell.liberty(c) for c in corners}, liberty.figures_json(cell.name), DOC / "kit_reference.json")


# ---------------------------------------------------------------------------------------------
# Delay cells (manifest kind delay): one page beside the kit's three delay gates
# ---------------------------------------------------------------------------------------------
KIT_DELAY_GATES = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
DELAY_AREA_REFERENCE = "sg13g2_dlygate4sd3_1"    # the delay-per-area target is against this one (brief.yaml)
DELAY_FILE = "delay_reference.json"


def _numbers(text) -> list:
    return [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text)]


def _axis(group, template_groups, which, lib_path) -> list:
    for name, args in group.complex:
        if name == which:
            return _numbers(" ".join(a[0] for a in args))
    tmpl = template_groups.get(group.name())
    if tmpl is not None:
        for name, args in tmpl.complex:
            if name == which:
                return _numbers(" ".join(a[0] for a in args))
    raise DatasheetError(f"{lib_path}: table {group.type} ({group.name()}) has no {which}")


def comb_table_at(lib_path, cell_name: str, output: str, related: str, table: str, slew_s: float, load_pf: float) -> float:
    """One entry (Liberty units) of a combinational arc's slew x load table at an exact point of its axes."""
    text = Path(lib_path).read_text()
    lib = liberty.parse(text, lib_path)
    templates = {t.name(): t for kind in ("lu_table_template", "power_lut_template") for t in lib.find(kind)}
    cg = lib.find("cell", cell_name)
    pins = cg[0].find("pin", output) if cg else []
    if not pins:
        raise DatasheetError(f"{lib_path}: no cell {cell_name} with pin {output}")
    groups = [g for g in pins[0].find("timing" if table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                                      else "internal_power") if g.attr("related_pin") == related and not g.attr("when")]
    tables = [t for g in groups for t in g.find(table)]
    if not tables:
        raise DatasheetError(f"{lib_path}: {cell_name} pin {output} has no {table} related to {related}")
    t = tables[0]
    tmpl = templates.get(t.name())
    variables = [tmpl.attr(f"variable_{i}") for i in (1, 2)] if tmpl else ["input_net_transition", "total_output_net_capacitance"]
    i1, i2 = _axis(t, templates, "index_1", lib_path), _axis(t, templates, "index_2", lib_path)
    slew_ns = slew_s * 1e9
    want = {"input_net_transition": slew_ns, "input_transition_time": slew_ns, "total_output_net_capacitance": load_pf}
    try:
        a = next(k for k, x in enumerate(i1) if abs(x - want[variables[0]]) <= 1e-6 * abs(want[variables[0]]))
        b = next(k for k, x in enumerate(i2) if abs(x - want[variables[1]]) <= 1e-6 * abs(want[variables[1]]))
    except (StopIteration, KeyError):
        raise DatasheetError(f"{lib_path}: {table} of {cell_name} has no point at {slew_ns:g} ns, {load_pf:g} pF "
                             f"(axes {i1} and {i2})") from None
    rows = _rows_of(t)
    return rows[a][b]


def _rows_of(t) -> list:
    for name, args in t.complex:
        if name == "values":
            return [_numbers(a[0]) for a in args]
    raise DatasheetError(f"table {t.type} has no values")


def delay_committed_sources(cell) -> tuple:
    """({corner: our Liberty} at the sign-off corners, views/doc/delay_reference.json)."""
    return ({c: cell.liberty(c) for c in spec()["signoff_corners"]}, DOC / DELAY_FILE)


def _delay_inputs(cell, lib_paths: dict, ref_path: Path):
    for c, p in lib_paths.items():
        if not Path(p).exists():
            raise DatasheetError(f"{p}: no Liberty for {cell.name} at {c} (python -m ivrclk.liberty --update)")
    if not Path(ref_path).exists():
        raise DatasheetError(f"{ref_path}: missing (python -m ivrclk.compare_kit --delay-gates --update)")
    ref = json.loads(Path(ref_path).read_text())
    missing = [n for n in (cell.name,) + KIT_DELAY_GATES if n not in ref.get("cells", {})]
    if missing:
        raise DatasheetError(f"{ref_path}: no figures of {', '.join(missing)} "
                             "(python -m ivrclk.compare_kit --delay-gates --update)")
    lost = [c for c in lib_paths if any(c not in ref["cells"][n] for n in (cell.name,) + KIT_DELAY_GATES)]
    if lost:
        raise DatasheetError(f"{ref_path}: no figures at corner {', '.join(lost)}")
    libs = {c: liberty.read(p)["cells"][cell.name] for c, p in lib_paths.items()}
    return libs, ref


def delay_like_for_like(cell, lib_paths: dict, ref_path: Path) -> dict:
    """{corner: {figure: (ours, kit reference or None, ours / kit or None)}}: our delay cell and the kit's
    delay gates by one bench (ivrclk.compare_kit.delay_gate_figures), both extracted.  The delay a hold
    fix can count on is the smaller of rise and fall; per um^2 against sg13g2_dlygate4sd3_1 (the longest
    of the three), leakage per ps of that delay against the best (lowest) of the three kit gates."""
    libs, ref = _delay_inputs(cell, lib_paths, ref_path)
    out = {}
    for c in lib_paths:
        ours = ref["cells"][cell.name][c]
        area = libs[c]["area"]
        kit = {n: ref["cells"][n] for n in KIT_DELAY_GATES}

        def delay(f):
            return min(f["delay_rise"], f["delay_fall"]) * 1e12

        per_area = {n: delay(k[c]) / k["area_um2"] for n, k in kit.items()}
        leak_per = {n: k[c]["leakage"] * 1e12 / delay(k[c]) for n, k in kit.items()}
        best = min(leak_per, key=leak_per.get)
        rows = {"area_um2": (area, kit[DELAY_AREA_REFERENCE]["area_um2"]),
                "delay_min_ps": (delay(ours), delay(kit[DELAY_AREA_REFERENCE][c])),
                "delay_per_area": (delay(ours) / area, per_area[DELAY_AREA_REFERENCE]),
                "leakage_per_delay": (ours["leakage"] * 1e12 / delay(ours), leak_per[best]),
                "energy_transition_fj": (ours["energy_transition"] * 1e15, kit[DELAY_AREA_REFERENCE][c]["energy_transition"] * 1e15)}
        out[c] = {k: (a, b, a / b if b else None) for k, (a, b) in rows.items()}
        out[c]["_best_leakage_gate"] = best
    return out


def render_delay(cell, lib_paths: dict, ref_path: Path) -> str:
    libs, ref = _delay_inputs(cell, lib_paths, ref_path)
    like = delay_like_for_like(cell, lib_paths, ref_path)
    corners = list(lib_paths)
    slew, load_pf = ref["input_edge_10_90_s"], ref["load_pf"]
    out = []
    w = out.append
    w(f"# {cell.name}\n\n")
    w(f"{cell.manifest.get('function', '')}.  Combinational delay cell for IHP SG13G2 (A -> X, non-inverting), "
      f"pins {', '.join(cell.pins)}.  Generated by `python -m ivrclk.datasheet` from the committed Liberty "
      f"and `views/doc/{DELAY_FILE}`; do not edit.\n\n")
    # --- our figures, from the Liberty --------------------------------------------------------
    m = re.search(r"Netlist: (\S+) \((\w+)", Path(lib_paths[corners[0]]).read_text())
    netlist = f"`{m.group(1)}` ({m.group(2)})" if m else "not named in its header"
    w(f"## Figures (our Liberty; A ramp {slew * 1e12:.1f} ps 10-90%, X load {load_pf * 1e3:g} fF)\n\n")
    w(f"Netlist characterized: {netlist}.  Bench conventions are stated in the header of each Liberty file.\n\n")
    w("| figure | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners) + "\n")
    w("| area (um^2) | " + " | ".join(f"{libs[c]['area']:g}" for c in corners) + " |\n")
    at = {c: {t: comb_table_at(lib_paths[c], cell.name, "X", "A", t, slew, load_pf)
              for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")} for c in corners}
    w("| delay A->X, X rising (ps) | " + " | ".join(_ps(at[c]["cell_rise"]) for c in corners) + " |\n")
    w("| delay A->X, X falling (ps) | " + " | ".join(_ps(at[c]["cell_fall"]) for c in corners) + " |\n")
    w("| X transition rise / fall (ps) | " + " | ".join(f"{_ps(at[c]['rise_transition'])} / {_ps(at[c]['fall_transition'])}"
                                                      for c in corners) + " |\n")
    w("| A capacitance (fF) | " + " | ".join(f"{float(libs[c]['pins']['A']['capacitance']) * 1e3:.3f}" for c in corners) + " |\n")
    w("| leakage, mean of states (pW) | " + " | ".join(f"{libs[c]['cell_leakage_power']:.1f}" for c in corners) + " |\n\n")
    # --- beside the kit's delay gates ----------------------------------------------------------
    names = [cell.name] + list(KIT_DELAY_GATES)
    cells_ref = ref["cells"]
    w(f"## Beside the kit's delay gates ({', '.join(corners)}, all extracted, one bench)\n\n")
    w(f"Every column measured by `ivrclk.compare_kit --delay-gates` with the same bench on the klayout-pex "
      f"extraction: A a linear ramp of {slew * 1e12:.1f} ps (10-90%) once a cycle at "
      f"{ref['frequency_hz'] / 1e6:g} MHz, X loaded with {load_pf * 1e3:g} fF; delay A 50% -> X 50%; energy per "
      "transition = supply energy over whole cycles / the transitions in them (the load's C V^2/2 included); "
      "leakage = mean of A low and A high at the DC point.  'delay' below is the smaller of rise and fall (what a "
      "hold fix can count on); our area is our Liberty's, the kit's its LEF's.\n\n")
    w("| figure | " + " | ".join(names) + " |\n|---|" + "---|" * len(names) + "\n")
    area = {n: (libs[corners[0]]["area"] if n == cell.name else cells_ref[n]["area_um2"]) for n in names}
    w("| area (um^2) | " + " | ".join(f"{area[n]:g}" for n in names) + " |\n")
    for c in corners:
        w(f"| delay rise / fall, {c} (ps) | " + " | ".join(
            f"{cells_ref[n][c]['delay_rise'] * 1e12:.1f} / {cells_ref[n][c]['delay_fall'] * 1e12:.1f}" for n in names) + " |\n")
    for c in corners:
        dmin = {n: min(cells_ref[n][c]["delay_rise"], cells_ref[n][c]["delay_fall"]) * 1e12 for n in names}
        w(f"| delay per um^2, {c} (ps/um^2) | " + " | ".join(f"{dmin[n] / area[n]:.2f}" for n in names) + " |\n")
        w(f"| leakage, {c} (pW) | " + " | ".join(f"{cells_ref[n][c]['leakage'] * 1e12:.1f}" for n in names) + " |\n")
        w(f"| leakage per ps of delay, {c} (pW/ps) | " + " | ".join(
            f"{cells_ref[n][c]['leakage'] * 1e12 / dmin[n]:.3f}" for n in names) + " |\n")
        w(f"| energy per transition, {c} (fJ) | " + " | ".join(
            f"{cells_ref[n][c]['energy_transition'] * 1e15:.2f}" for n in names) + " |\n")
    w("\n")
    for c in corners:
        lk = like[c]
        w(f"At {c}: delay per um^2 {lk['delay_per_area'][2]:.2f}x {DELAY_AREA_REFERENCE}'s; leakage per ps of delay "
          f"{lk['leakage_per_delay'][2]:.2f}x the lowest of the kit's three ({lk['_best_leakage_gate']}).  ")
    w("The targets on these ratios are in `brief.yaml`; a missed one is a row of `UNMET.md`.\n\n")
    # --- kit figures as published -------------------------------------------------------------
    w("## The kit's own Liberty (a reference, not a pass mark)\n\n")
    w(f"Typical corner, the kit's table at this input edge (its 20-80% index {slew * 0.6 / 0.8 * 1e12:.1f} ps) and "
      f"{load_pf * 1e3:g} fF, schematic-based: " + "; ".join(
          f"{n} {cells_ref[n]['kit_liberty']['delay_rise'] * 1e12:.1f} / {cells_ref[n]['kit_liberty']['delay_fall'] * 1e12:.1f} ps"
          for n in KIT_DELAY_GATES) + " (rise / fall).  Our bench reads the same cells' extraction above.\n")
    return "".join(out)


def write_delay(cell, update=False) -> Path:
    text = render_delay(cell, *delay_committed_sources(cell))
    out = BUILD / "doc" / f"{cell.name}.md"
    liberty.write_atomic(out, text)
    if update:
        liberty.write_atomic(cell.datasheet, text)
        return cell.datasheet
    return out


def write(cell, update=False) -> Path:
    """Render from the committed views into build/doc/<cell>.md (and views/doc/ with update)."""
    libs, figs, kit = committed_sources(cell)
    text = render(cell, libs, figs, kit)
    out = BUILD / "doc" / f"{cell.name}.md"
    liberty.write_atomic(out, text)
    if update:
        liberty.write_atomic(cell.datasheet, text)
        return cell.datasheet
    return out


def main(argv=None) -> int:
    from .cells import cell as get_cell, flops, registry
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--update", action="store_true")
    a = ap.parse_args(argv)
    cells = [get_cell(n) for n in a.cells] if a.cells else \
        flops() + [c for c in registry().values() if c.manifest["kind"] == "delay"]
    try:
        for c in cells:
            written = write_delay(c, a.update) if c.manifest["kind"] == "delay" else write(c, a.update)
            print(f"wrote {relpath(written)}")
    except (DatasheetError, liberty.LibertyError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
