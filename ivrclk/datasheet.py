"""One-page datasheet of a flop, views/doc/<cell>.md, written only from the committed views:
the Liberty files (area, clk->Q, setup, hold), views/doc/<cell>.figures.json (energy per cycle)
and views/doc/kit_reference.json (the kit cells measured with the same kind of benches).

  python -m ivrclk.datasheet [--update] [cell ...]

The published figures of shared/refs/000_b8f235d88e0532a0.txt are quoted as references only.
"""
from __future__ import annotations

import argparse
import json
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
}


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
    from .cells import cell as get_cell, flops
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--update", action="store_true")
    a = ap.parse_args(argv)
    cells = [get_cell(n) for n in a.cells] if a.cells else flops()
    try:
        for c in cells:
            print(f"wrote {relpath(write(c, a.update))}")
    except (DatasheetError, liberty.LibertyError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
