"""Liberty views of our cells from the figures of our benches (flops: ivrclk.char; every other cell:
ivrclk.comb), and a reader for tests.

  python -m ivrclk.liberty                 characterize every cell at tt/ss/ff into build/lib/
  python -m ivrclk.liberty --update        the same, then rewrite the committed views/lib/*.lib,
                                           views/doc/<cell>.figures.json, the kit reference and
                                           the datasheets (the golden policy: only this rewrites them)

Units follow the kit's Liberty: 1ns, 1pF, 1V, 1uA, leakage 1pW, internal energy in pJ.
Every file is written to a temp file and moved, so a failed build overwrites no committed view.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import BUILD, ROOT, VIEWS
from . import char, comb, spice
from .spec import corner as spec_corner
from .spec import spec, sine_frequency, operating_range, fastest_period

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12
BUILD_LIB = BUILD / "lib"
BUILD_DOC = BUILD / "doc"


def library_name(corner: str, cell_name: str, early: bool = False) -> str:
    """One library per cell file: two files of one corner read together (the block's STA) must not
    share a library name (OpenSTA warns and keeps one)."""
    return f"{cell_name}_{spec_corner(corner)['liberty_name']}" + ("_early" if early else "")


def build_liberty(cell_name: str, corner: str, early: bool = False) -> Path:
    return BUILD_LIB / f"{cell_name}__{corner}{'_early' if early else ''}.lib"


def figures_json(cell_name: str, root: Path = None) -> Path:
    return (root or VIEWS / "doc") / f"{cell_name}.figures.json"


def write_atomic(path: Path, text: str):
    """Temp file in the target folder, then rename: a failed build leaves the old file alone."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


# ---------------------------------------------------------------------------------------------
# Area: LEF SIZE, else the GDS prBoundary
# ---------------------------------------------------------------------------------------------
class AreaError(RuntimeError):
    pass


def cell_area(cell) -> tuple:
    """(area in um^2, where it came from).  The LEF's SIZE when the LEF exists, else the prBoundary
    of the built GDS."""
    if cell.lef.exists():
        text = cell.lef.read_text()
        m = re.search(rf"MACRO\s+{re.escape(cell.name)}\b(.*?)END\s+{re.escape(cell.name)}", text, re.S)
        size = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
        if not size:
            raise AreaError(f"{cell.lef}: no SIZE in MACRO {cell.name}")
        w, h = float(size.group(1)), float(size.group(2))
        return round(w * h, 6), f"{char.relpath(cell.lef)} SIZE {w:g} BY {h:g}"
    if cell.gds.exists():
        import klayout.db as db
        from .layers import layer
        ly = db.Layout()
        ly.read(str(cell.gds))
        top = ly.cell(cell.name)
        if top is None:
            raise AreaError(f"{cell.gds}: no cell {cell.name}")
        li = ly.find_layer(*layer("prBoundary", "boundary"))
        box = db.Region(top.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
        if box.empty():
            raise AreaError(f"{cell.gds}: no prBoundary shape in {cell.name}")
        w, h = box.width() * ly.dbu, box.height() * ly.dbu
        return round(w * h, 6), f"{char.relpath(cell.gds)} prBoundary {w:g} x {h:g}"
    raise AreaError(f"{cell.name}: no LEF ({char.relpath(cell.lef)}) and no GDS ({char.relpath(cell.gds)}): "
                    "the area is unknown; build the layout first")


# ---------------------------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------------------------
def _n(x: float) -> str:
    return f"{x:.6g}"


def _row(xs, scale=1.0) -> str:
    return ", ".join(_n(x * scale) for x in xs)


def _when(en: int, d: int, q: int, clk: int = None) -> str:
    parts = []
    if clk is not None:
        parts.append("CLK" if clk else "!CLK")
    parts += ["EN" if en else "!EN", "D" if d else "!D", "Q" if q else "!Q"]
    return "&".join(parts)


def _wrap(text: str, width: int = 100) -> list:
    """A paragraph of the header as lines of at most width characters."""
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def early_view_lines(cell, fig: dict) -> list:
    """What the early (min) view is and how it differs from the late one (its header's first lines)."""
    conv = fig["conventions"]
    arrivals = " and ".join(f"{a} ({x:g} T before each edge)" for a, x in conv["toggle_arrivals"].items())
    return _wrap(
        f"EARLY (min) VIEW: read it with `read_liberty -min` beside {cell.name}__{fig['corner']}.lib (`-max`).  "
        "It is the late view below but for the CLK->Q tables (cell_rise, cell_fall, rise_transition, "
        "fall_transition), which hold the fastest running history, so that a hold (min) analysis is never "
        "optimistic: EN low, Q toggling at every edge (a Q held longer gives a slower clk->Q), D ramps of "
        f"{conv['toggle_data_edge'] * 1e12:g} ps (10-90%) arriving at the {arrivals}; from a DC point with Q "
        f"held, edges 1-{conv['toggle_edges']} each toggle Q.  Each entry is the smallest clk->Q (and Q edge) "
        "over both arrivals and every edge after the first (edge 1 follows the held history), and the late "
        "view's own entry (the held history): the smallest of every history benched.  Every other statement "
        "below holds for both views.") + [""]


def timing_range_lines(freq: float) -> list:
    """What the tables describe (the stated sine only) against what the cell is signed off for (function
    and gating over spec.yaml operating_range), and how far off the tables are at the range's slowest sine."""
    r = operating_range()
    excess = ", ".join(f"{x * 100:.0f}% at {c}" for c, x in spec()["timing_views"]["slowest_sine_clkq_excess"].items())
    return _wrap(
        f"Timing: these tables describe the stated sine only ({freq / 1e6:g} MHz, one clock-transition point).  "
        f"Function and gating are signed off for sines of {r['frequency_hz'][0] / 1e6:g}-{r['frequency_hz'][1] / 1e6:g} "
        f"MHz with a peak-to-peak of {r['swing_of_vdd'][0]:g}-{r['swing_of_vdd'][1]:g} x VDD about VDD/2 at "
        f"{', '.join(r['corners'])} (spec.yaml operating_range); CLK min_period is the range's fastest.  At the "
        f"range's slowest sine ({r['frequency_hz'][0] / 1e6:g} MHz) these tables are optimistic: clk->Q exceeds "
        f"them by up to {excess}, the largest over Q held since the DC point, Q toggled once and Q held 32 edges "
        "with the clock running, 5 fF, D at the trough (shared/cases/c-05 and c-06, tests/cases/timing; longer "
        "holds not measured; spec.yaml timing_views), and setup and hold differ too (not characterized there): "
        "do not time a slower sine with them.")


def header_comment(cell, fig: dict, area_src: str, early: bool = False) -> str:
    conv = fig["conventions"]
    nl = fig["netlist"]
    c = spec_corner(fig["corner"])
    T = 1 / conv["frequency"]
    lines = (early_view_lines(cell, fig) if early else []) + [
        f"{cell.name} at {fig['corner']} ({library_name(fig['corner'], cell.name, early)}): written by ivrclk.liberty from our",
        "own ngspice benches (ivrclk/char.py); do not edit, run `python -m ivrclk.liberty --update`.",
        f"Netlist: {nl['path']} ({nl['kind']}, sha256 {nl['sha']}).  Area: {area_src}.",
        f"Corner: {c['model']}, VDD {c['vdd']} V, {c['temp_c']} C.",
        f"Clock: resonant sine SIN(vdd/2 vdd/2 {conv['frequency']:.6g} 0 0 -90); edge = its rising 50% crossing.",
        *timing_range_lines(conv["frequency"]),
        f"Transition index: the sine's 10-90% edge, {conv['t1090'] * NS:.6g} ns (asin(0.8)/(pi f)); slew thresholds",
        "10/90, delay thresholds 50.  D and EN bench ramps are linear; their 10-90% time is the sine's edge,",
        "except in the setup/hold tables, whose constrained_pin_transition axis is that ramp's 10-90% time:",
        f"{', '.join(f'{e * NS:.6g}' for e in conv['data_edges'])} ns (real data edges, then the sine's own).",
        "History (every bench): a DC operating point with Q held by the bench (its storage nets set, not",
        "left to the solver), D = Q and EN low unless stated, the clock stopped at its trough; edge 0",
        "changes nothing; edge 1 is measured.  The slowest history of this flop: with the clock running,",
        "a Q held 1, 9 or 100 cycles gives a slower clk->Q each time and approaches it from below, so the",
        "late view's clk->Q tables bound every running history from above (setup, max analysis).  A Q that",
        "toggled at the edge before is faster (extracted, ss, Q falling: 709 ps against 823 ps held): the",
        f"early view {cell.name}__{fig['corner']}_early.lib bounds it from below for hold (min) analysis.",
        f"Reference arrival of D: {conv['reference_lead'] * NS:.6g} ns (T/4, the sine's trough) before the edge.  Not",
        "half a period before: that is the falling crossing, where clk->Q sits between its two plateaus",
        "(data arriving while CLK is high gives a faster clk->Q).  clk->Q tables: D at its reference",
        "arrival, the history above.",
        "Setup/hold pass, where the edge must capture: Q crosses VDD/2 once between T/4 before and 3T/4",
        f"after the edge, ends within {conv['level_tolerance']:.0%} of VDD of the new level, and clk->Q <= "
        f"{1 + conv['pushout']:.2f} x the reference",
        "clk->Q = the same direction's clk->Q with D at its reference arrival and the history above at the",
        f"constraint load (the cell_rise/cell_fall figure at {conv['constraint_load_pf'] * 1e3:g} fF), for D and EN arcs alike.  Where Q",
        f"must stay: Q never leaves its rail by more than {conv['level_tolerance']:.0%} of VDD in that window (a glitch fails).",
        f"Q load {conv['constraint_load_pf'] * 1e3:g} fF.  Each figure is the worst of the cases below:",
        "D setup: (a) Q holds the old level, D changes x before the edge: the edge must capture; (b) Q",
        "holds the new level, D leaves it in a pulse and returns x before the edge: no capture of the pulse.",
        "D hold: (a) the value to capture arrives before the edge, D changes back x after it: the capture",
        "must stay correct and on time; (b) D = Q held, D changes x after the edge: Q must stay.  A pulse's",
        f"first change comes at the reference arrival, or earlier so that its ramp ends "
        f"{conv['pulse_gap'] - 1:.0%} of a ramp before",
        "the ramp back starts (a pulse that never reaches the rail is no data value), never before the",
        "clock peak after edge 0.",
        f"EN rising, for both data values: setup (EN must block the capture) with D arriving early, "
        f"{conv['early_lead'] * NS:.6g} ns",
        "(3T/4, the clock peak after edge 0: the fastest capture, the hardest to block); hold (EN must not",
        "disturb the capture) with D at its reference arrival (the slowest capture).",
        "EN falling, for both data values: gated from the DC point (EN high, D != Q all along: while gated",
        "D moves no internal node); EN falls x before the edge (setup: the edge must capture) or x after",
        "it (hold: the edge must not).",
        f"Search: bisection over [{conv['setup_bracket'][0] * NS:g}, {conv['setup_bracket'][1] * NS:g}] ns "
        f"(setup; EN falling [{conv['setup_bracket'][0] * NS:g}, {conv['enable_fall_lead'] * NS:g}] ns) and "
        f"[{conv['hold_bracket'][0] * NS:g}, {conv['hold_bracket'][1] * NS:g}] ns (hold;",
        f"EN falling [{-conv['enable_fall_lead'] * NS:g}, {conv['hold_bracket'][1] * NS:g}] ns): "
        f"{conv['probes']} interior probes, required monotonic (fail...fail pass...pass),",
        f"then {conv['bisection_steps']} halvings (~0.5 ps); the value is the passing end, and every point "
        f"{', '.join(f'{x * 1e12:g}' for x in conv['safe_side_offsets'])} ps above it",
        "must pass too (else it moves above the failing point: the contiguous safe side).  That search is",
        "run for every case at the sine's edge.  Each faster data edge, from the slowest down, starts from",
        "the points above it (the last value, or the line through the last two): the case that decided the",
        f"point above is searched in [seed -+ {conv['seed_half_width'] * 1e12:g} ps], an end that",
        f"does not hold moving outward by doubling steps, halved to {conv['seed_resolution'] * 1e12:g} ps; points "
        f"{', '.join(f'{x * 1e12:g}' for x in conv['seed_safe_offsets'])} ps above must",
        "pass too; the other case is run once at that value and searched likewise only if it fails there.",
        "Power convention (one for all tables): energies are VDD supply energy, integral of VDD*i(VDD)",
        "over whole clock cycles; the sine source's own energy is in no table.  CLK internal_power",
        "(when EN/D/Q, every state): supply energy of one whole cycle without data change, half as",
        "rise_power and half as fall_power; in a capture state (EN low, D != Q) the mean of the two",
        "no-change states with EN low; gated states do not depend on D.  D and EN internal_power",
        "(when EN/Q, D/Q, every state): a pulse that changes nothing, to the other level at the clock peak",
        "after an edge and back at the trough before the next (50% crossings), costs its excess supply",
        "energy over two no-change cycles (integrated trough to trough over the two cycles around it);",
        "the clock's falling half lies inside the pulse, so STA books it under the pulse's state: the",
        "pin's rise_power and fall_power are each half of that excess less the change of the CLK",
        "fall_power entry.  Q internal_power (related CLK): supply energy of the cycle in which Q",
        "switches during steady toggling (edges 0, 1 and 2 each switch Q, edge 2 is measured), minus the",
        "mean no-change cycle energy (EN low), minus the D transition of that cycle (D internal_power",
        "when !EN and Q at its old level), minus C_L*VDD^2/2.  So CLK pin + D pin + Q arc energy + the",
        "tool's switching energy C_L*VDD^2/2 = that cycle's supply energy.  (The clk->Q tables come from",
        "the history above instead, the slower one.)",
        "Leakage: VDD*I(VDD) at a DC operating point per state (the storage nets forced through switches",
        "that a DC sweep then opens, so the latch keeps its state);",
        "cell_leakage_power is the mean of the 16 states.",
        "Pin capacitance: charge into the pin during its own ramp only / VDD (CLK: during the sine's",
        "rising and falling halves, EN low).",
        f".tran maximum step {conv['table_step'] * 1e12:g} ps (clk->Q tables, Q toggle energy), "
        f"{conv['power_step'] * 1e12:g} ps and reltol {conv['power_reltol']:g} (no-change cycles, pulses, patterns: a gated",
        f"cycle's few aJ are the difference of two +-3 fJ halves), {conv['constraint_step'] * 1e12:g} ps (setup/hold and their",
        f"reference clk->Q), {conv['tran_step'] * 1e12:g} ps (other benches).",
    ]
    return "/*\n" + "\n".join(" * " + l for l in lines) + "\n */\n"


def library_head(corner: str, cell_name: str, early: bool = False) -> str:
    """The library group's opening: units, thresholds (10/90 slew, 50 delay), operating conditions
    and supply of one corner; the same for every cell."""
    c = spec_corner(corner)
    vdd = c["vdd"]
    lib = library_name(corner, cell_name, early)
    oc = c["liberty_name"]
    out = []
    w = out.append
    w(f"library ({lib}) {{\n")
    w('  delay_model : table_lookup;\n')
    w('  capacitive_load_unit (1,pf);\n')
    w('  current_unit : "1uA";\n')
    w('  leakage_power_unit : "1pW";\n')
    w('  pulling_resistance_unit : "1kohm";\n')
    w('  time_unit : "1ns";\n')
    w('  voltage_unit : "1V";\n')
    for kind in ("input", "output"):
        for edge_ in ("rise", "fall"):
            w(f"  {kind}_threshold_pct_{edge_} : 50;\n")
    for edge_ in ("rise", "fall"):
        w(f"  slew_lower_threshold_pct_{edge_} : 10;\n")
        w(f"  slew_upper_threshold_pct_{edge_} : 90;\n")
    w("  slew_derate_from_library : 1;\n")
    w("  nom_process : 1;\n")
    w(f"  nom_temperature : {_n(c['temp_c'])};\n")
    w(f"  nom_voltage : {_n(vdd)};\n")
    w(f"  operating_conditions ({oc}) {{\n    process : 1;\n    temperature : {_n(c['temp_c'])};\n"
      f"    voltage : {_n(vdd)};\n  }}\n")
    w(f"  default_operating_conditions : {oc};\n")
    w(f"  voltage_map (VDD, {_n(vdd)});\n")
    w("  voltage_map (VSS, 0);\n")
    return "".join(out)


def render(cell, fig: dict, area: float, area_src: str, early: bool = False) -> str:
    """Liberty text of one cell at one corner from its figures (SI units): a flop's from
    ivrclk.char (early: its early view), any other cell's from ivrclk.comb."""
    if fig.get("kind") == "comb":
        if early:
            raise LibertyError(f"{cell.name}: a combinational cell has no early view")
        return render_comb(cell, fig, area, area_src)
    return render_flop(cell, fig, area, area_src, early)


def has_early_view(cell) -> bool:
    """A flop's clk->Q depends on its history, so it has an early (min) view beside the late one."""
    return bench_of(cell) is char


def render_flop(cell, fig: dict, area: float, area_src: str, early: bool = False) -> str:
    """Liberty text of one flop at one corner from its char figures (SI units); early: the early (min)
    view, whose CLK->Q tables are the fastest running history's."""
    corner = fig["corner"]
    c = spec_corner(corner)
    vdd = c["vdd"]
    idx = _n(fig["clock_t1090"] * NS)
    tb = fig["tables"]
    if early and fig.get("early_tables", {}).get("loads_pf") != tb["loads_pf"]:
        raise LibertyError(f"{cell.name} at {corner}: no early clk->Q tables on the load axis {tb['loads_pf']}")
    clkq = fig["early_tables"] if early else tb
    loads = _row(tb["loads_pf"])
    out = [header_comment(cell, fig, area_src, early), library_head(corner, cell.name, early)]
    w = out.append
    w(f"  lu_table_template (ivrclk_delay_sine_x_load) {{\n    variable_1 : input_net_transition;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{idx}\");\n    index_2 (\"{loads}\");\n  }}\n")
    data_idx = _row(fig["data_edges"], NS)
    w(f"  lu_table_template (ivrclk_constraint_sine) {{\n    variable_1 : related_pin_transition;\n"
      f"    variable_2 : constrained_pin_transition;\n    index_1 (\"{idx}\");\n    index_2 (\"{data_idx}\");\n  }}\n")
    w(f"  power_lut_template (ivrclk_power_sine_x_load) {{\n    variable_1 : input_transition_time;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{idx}\");\n    index_2 (\"{loads}\");\n  }}\n")
    w(f"  power_lut_template (ivrclk_power_sine) {{\n    variable_1 : input_transition_time;\n"
      f"    index_1 (\"{idx}\");\n  }}\n")
    w(f"  cell ({cell.name}) {{\n")
    w(f"    area : {_n(area)};\n")
    leak = fig["leakage"]
    w(f"    cell_leakage_power : {_n(sum(leak.values()) / len(leak) * PW)};\n")
    for key in sorted(leak):
        clk, en, d, q = (int(key[i]) for i in (1, 3, 5, 7))
        w(f"    leakage_power () {{\n      value : {_n(leak[key] * PW)};\n      when : \"{_when(en, d, q, clk)}\";\n"
          f"      related_pg_pin : VDD;\n    }}\n")
    w("    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n")
    w("    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n")
    w(f"    ff (IQ,IQN) {{\n      next_state : \"{cell.manifest['next_state']}\";\n      clocked_on : \"CLK\";\n    }}\n")
    caps = fig["caps"]

    def cap_attrs(pin):
        r, f = caps[pin]["rise"] * PF, caps[pin]["fall"] * PF
        return (f"      capacitance : {_n((r + f) / 2)};\n      rise_capacitance : {_n(r)};\n"
                f"      fall_capacitance : {_n(f)};\n")

    blocks = {}
    # CLK
    # the signed-off range's fastest sine (spec.yaml operating_range): its period and its halves
    fastest = fastest_period() * 1e9
    blk = ["    pin (CLK) {\n      direction : input;\n      clock : true;\n      related_power_pin : VDD;\n"
           "      related_ground_pin : VSS;\n", cap_attrs("CLK"),
           f"      min_period : {_n(fastest)};\n      min_pulse_width_high : {_n(fastest / 2)};\n"
           f"      min_pulse_width_low : {_n(fastest / 2)};\n"]
    for when, e in sorted(fig["clk_power"].items()):
        blk.append(f"      internal_power () {{\n        when : \"{when}\";\n"
                       f"        rise_power (ivrclk_power_sine) {{\n          values (\"{_n(e['rise'] * PJ)}\");\n        }}\n"
                       f"        fall_power (ivrclk_power_sine) {{\n          values (\"{_n(e['fall'] * PJ)}\");\n        }}\n"
                       f"      }}\n")
    blk.append("    }\n")
    blocks["CLK"] = blk
    # D and EN
    for pin in ("D", "EN"):
        blk = [f"    pin ({pin}) {{\n      direction : input;\n"]
        if pin == "D":
            blk.append("      nextstate_type : data;\n")
        blk.append("      related_power_pin : VDD;\n      related_ground_pin : VSS;\n")
        blk.append(cap_attrs(pin))
        for when, e in sorted(fig["pin_power"].get(pin, {}).items()):
            blk.append(f"      internal_power () {{\n        when : \"{when}\";\n"
                       f"        rise_power (ivrclk_power_sine) {{\n          values (\"{_n(e['rise'] * PJ)}\");\n        }}\n"
                       f"        fall_power (ivrclk_power_sine) {{\n          values (\"{_n(e['fall'] * PJ)}\");\n        }}\n"
                       f"      }}\n")
        for check in ("setup", "hold"):
            r = _row(char.constraint_row(fig, pin, check, "rise"), NS)
            f = _row(char.constraint_row(fig, pin, check, "fall"), NS)
            blk.append(f"      timing () {{\n        related_pin : \"CLK\";\n        timing_type : {check}_rising;\n"
                       f"        rise_constraint (ivrclk_constraint_sine) {{\n          values (\"{r}\");\n        }}\n"
                       f"        fall_constraint (ivrclk_constraint_sine) {{\n          values (\"{f}\");\n        }}\n"
                       f"      }}\n")
        blk.append("    }\n")
        blocks[pin] = blk
    # Q
    blk = [f"    pin (Q) {{\n      direction : output;\n      function : \"IQ\";\n      related_power_pin : VDD;\n"
           f"      related_ground_pin : VSS;\n      max_capacitance : {_n(max(tb['loads_pf']))};\n",
           "      timing () {\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n"
           "        timing_sense : non_unate;\n"]
    for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        blk.append(f"        {t} (ivrclk_delay_sine_x_load) {{\n          values (\"{_row(clkq[t], NS)}\");\n        }}\n")
    blk.append("      }\n")
    blk.append("      internal_power () {\n        related_pin : \"CLK\";\n")
    for t in ("rise_power", "fall_power"):
        blk.append(f"        {t} (ivrclk_power_sine_x_load) {{\n          values (\"{_row(tb[t], PJ)}\");\n        }}\n")
    blk.append("      }\n    }\n")
    blocks["Q"] = blk
    if sorted(blocks) != sorted(cell.signal_pins):
        raise LibertyError(f"{cell.dir / 'manifest.yaml'}: signal pins {cell.signal_pins} are not "
                           "the flop's CLK, EN, D, Q")
    for pin in cell.signal_pins:      # the manifest's order, as every other view
        out.extend(blocks[pin])
    w("  }\n}\n")
    return "".join(out)


def comb_header(cell, fig: dict, area_src: str) -> str:
    """The bench conventions of a combinational cell's Liberty (ivrclk/comb.py)."""
    conv = fig["conventions"]
    nl = fig["netlist"]
    c = spec_corner(fig["corner"])
    slews = ", ".join(f"{x * NS:.6g}" for x in fig["slews"])
    loads = ", ".join(f"{x:g}" for x in fig["loads_pf"])
    lines = [
        f"{cell.name} at {fig['corner']} ({library_name(fig['corner'], cell.name)}): written by ivrclk.liberty from our",
        "own ngspice benches (ivrclk/comb.py); do not edit, run `python -m ivrclk.liberty --update`.",
        f"Netlist: {nl['path']} ({nl['kind']}, sha256 {nl['sha']}).  Area: {area_src}.",
        f"Corner: {c['model']}, VDD {c['vdd']} V, {c['temp_c']} C.  Function: {fig['output']} = {fig['function']}.",
        "Arcs: each input -> the output in every state of the other inputs in which the output follows",
        "it (that state is the arc's `when`; no `when` when there are no other inputs).",
        "Input transition axis (index_1), the 10-90% time of a linear ramp (ns):",
        f"  {slews}.",
        "The kit's sg13g2_dlygate4sd*_1 tables index 0.0186-2.5074 ns at its 20/80 thresholds, 0.0248-3.3432 ns",
        "as the 10-90% time of a linear ramp: ours start below both and end at the last; the points after",
        "the first are the kit's as 10-90% times (the same ramps).  Slew thresholds 10/90, delay thresholds 50.",
        "Load axis (index_2, pF; the kit's 1 fF to 0.3 pF with 5 and 10 fF added):",
        f"  {loads}.",
        "max_transition (inputs) and max_capacitance / min_capacitance (output) are the ends of these axes:",
        "the range the benches measured.",
        "Bench: one transient per table point gives both edges: from a DC operating point the input ramps",
        "to its other level, the output settles, the input ramps back, the output settles; the other inputs",
        f"are held at the arc's state.  Settled (tolerance {conv['settle_tolerance']:.1%} of VDD): the output at its "
        "rail before the ramp back",
        "and at the end, and there every internal net of the cell (the hand CDL's nets, probed inside the",
        "instance) whose DC level in that input state is at a rail: within the tolerance of that level, or",
        "(charge on a node no device drives) moving by no more than it over the last half of the wait; a net",
        "whose DC level lies between the rails (a leakage balance) is not waited for.  The output alone is",
        "not enough: it reaches its rail while long-channel stages behind it still move.  Else the wait",
        f"after each ramp doubles, from {conv['wait_start'] * NS:g} ns.  The output crosses VDD/2 exactly twice.",
        f".tran maximum step: the output's measured 10-90% edge / {conv['step_per_output_edge']:g}, the input ramp's / "
        f"{conv['step_per_input_edge']:g}, at most",
        f"{conv['step_max'] * 1e12:g} ps, at least {conv['step_min'] * 1e12:g} ps; a run whose output edge was faster "
        "than its step allowed",
        "is run again at the step it needs (hold_1 at ss against a 0.25 ps step: delays within 0.022%,",
        "transitions within 0.053%, supply energies within 0.035%).",
        "Power convention (the flop's, ivrclk_sccerg_1): energies are VDD supply energy, the integral of",
        "VDD*i(VDD), over the half of the transient that holds the output edge (from the input ramp's start",
        "to the next ramp's start, or to the end), less the DC static current of the state that half ends",
        "in times its length (leakage is the leakage tables' own).  The output's internal_power (related to",
        "the input, same `when`) rise_power / fall_power = that supply energy of the output rising / falling",
        "less C_L*VDD^2/2 (the tool's switching energy).  A rising output draws the load's whole C_L*VDD^2",
        "from VDD and a falling one none, so fall_power goes negative once C_L*VDD^2/2 exceeds the internal",
        "energy of the fall; a rise plus a fall plus the tool's 2 x C_L*VDD^2/2 = the supply energy of the",
        "cycle.  An input's internal_power (when: the other inputs) is the supply energy of its rise / fall",
        f"in a state in which no output moves, over the slew axis at {conv['pin_power_load_pf'] * 1e3:g} fF, each "
        f"ramp followed by {conv['wait_start'] * NS:g} ns.",
        "Pin capacitance: the pin's charge during its own ramp / VDD at the fastest slew and the smallest",
        "load (the output has hardly moved by then: the least Miller charge), the mean over the pin's arcs.",
        "Leakage: VDD*I(VDD) at the DC operating point of each input state (not the tail of a transient),",
        "the output checked at the function's level; cell_leakage_power is the mean over the states.",
    ]
    return "/*\n" + "\n".join(" * " + l for l in lines) + "\n */\n"


def _table(name: str, template: str, rows, scale: float, indent: str) -> str:
    """A values table, one quoted row per index_1 point."""
    body = f", \\\n{indent}  ".join(f'"{_row(r, scale)}"' for r in rows)
    return f"{indent}{name} ({template}) {{\n{indent}  values ( \\\n{indent}  {body} \\\n{indent}  );\n{indent}}}\n"


def render_comb(cell, fig: dict, area: float, area_src: str) -> str:
    """Liberty text of one combinational cell at one corner from its ivrclk.comb figures (SI units)."""
    slews, loads = _row(fig["slews"], NS), _row(fig["loads_pf"])
    out = [comb_header(cell, fig, area_src), library_head(fig["corner"], cell.name)]
    w = out.append
    w(f"  lu_table_template (ivrclk_delay_slew_x_load) {{\n    variable_1 : input_net_transition;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{slews}\");\n    index_2 (\"{loads}\");\n  }}\n")
    w(f"  power_lut_template (ivrclk_power_slew_x_load) {{\n    variable_1 : input_transition_time;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{slews}\");\n    index_2 (\"{loads}\");\n  }}\n")
    if fig["pin_power"]:
        w(f"  power_lut_template (ivrclk_power_slew) {{\n    variable_1 : input_transition_time;\n"
          f"    index_1 (\"{slews}\");\n  }}\n")
    w(f"  cell ({cell.name}) {{\n")
    w(f"    area : {_n(area)};\n")
    leak = fig["leakage"]
    w(f"    cell_leakage_power : {_n(sum(leak.values()) / len(leak) * PW)};\n")
    for when, value in leak.items():        # the bench's order: binary, first input most significant
        w(f"    leakage_power () {{\n      value : {_n(value * PW)};\n      when : \"{when}\";\n"
          f"      related_pg_pin : VDD;\n    }}\n")
    w("    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n")
    w("    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n")
    blocks = {}
    for pin in fig["input_pins"]:
        cap = fig["caps"][pin]
        r, f = cap["rise"] * PF, cap["fall"] * PF
        blk = [f"    pin ({pin}) {{\n      direction : input;\n      related_power_pin : VDD;\n"
               f"      related_ground_pin : VSS;\n      capacitance : {_n((r + f) / 2)};\n"
               f"      rise_capacitance : {_n(r)};\n      fall_capacitance : {_n(f)};\n"
               f"      max_transition : {_n(max(fig['slews']) * NS)};\n"]
        for pp in (p for p in fig["pin_power"] if p["pin"] == pin):
            blk.append("      internal_power () {\n" + (f"        when : \"{pp['when']}\";\n" if pp["when"] else ""))
            for t in ("rise_power", "fall_power"):
                blk.append(f"        {t} (ivrclk_power_slew) {{\n          values (\"{_row(pp[t], PJ)}\");\n        }}\n")
            blk.append("      }\n")
        blk.append("    }\n")
        blocks[pin] = blk
    o = fig["output"]
    blk = [f"    pin ({o}) {{\n      direction : output;\n      function : \"{fig['function']}\";\n"
           f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
           f"      max_capacitance : {_n(max(fig['loads_pf']))};\n      min_capacitance : {_n(min(fig['loads_pf']))};\n"]
    for arc in fig["arcs"]:
        # sdf_cond in the SDF's (Verilog's) syntax, as the kit writes it
        sdf = " && ".join(f"{p} == 1'b{v}" for p, v in arc["state"].items())
        cond = (f"        when : \"{arc['when']}\";\n        sdf_cond : \"{sdf}\";\n" if arc["when"] else "")
        blk.append(f"      timing () {{\n        related_pin : \"{arc['pin']}\";\n        timing_sense : {arc['sense']};\n"
                   f"        timing_type : combinational;\n" + cond)
        for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            blk.append(_table(t, "ivrclk_delay_slew_x_load", arc["tables"][t], NS, "        "))
        blk.append("      }\n")
    for arc in fig["arcs"]:
        blk.append(f"      internal_power () {{\n        related_pin : \"{arc['pin']}\";\n"
                   + (f"        when : \"{arc['when']}\";\n" if arc["when"] else ""))
        for t in ("rise_power", "fall_power"):
            blk.append(_table(t, "ivrclk_power_slew_x_load", arc["tables"][t], PJ, "        "))
        blk.append("      }\n")
    blk.append("    }\n")
    blocks[o] = blk
    if sorted(blocks) != sorted(cell.signal_pins):
        raise LibertyError(f"{cell.dir / 'manifest.yaml'}: signal pins {cell.signal_pins} are not the "
                           f"characterized {sorted(blocks)} ({fig['netlist']['path']})")
    for pin in cell.signal_pins:      # the manifest's order, as every other view
        out.extend(blocks[pin])
    w("  }\n}\n")
    return "".join(out)


# ---------------------------------------------------------------------------------------------
# Reader: a small Liberty parser that keeps the text span of every number
# ---------------------------------------------------------------------------------------------
class LibertyError(RuntimeError):
    pass


_TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class Group:
    def __init__(self, type_, args):
        self.type = type_
        self.args = args          # list of (text, start, end)
        self.attrs = {}           # name -> (text, start, end)
        self.complex = []         # (name, [(text, start, end)])
        self.groups = []

    def name(self):
        return self.args[0][0].strip('"') if self.args else ""

    def find(self, type_, name=None):
        return [g for g in self.groups if g.type == type_ and (name is None or g.name() == name)]

    def attr(self, name, default=None):
        v = self.attrs.get(name)
        return v[0].strip('"') if v else default

    def values(self):
        """Numbers of the values(...) complex attribute with their spans in the text."""
        for name, args in self.complex:
            if name == "values":
                out = []
                for text, start, _ in args:
                    inner = text.strip('"')
                    off = start + (1 if text.startswith('"') else 0)
                    for m in _NUMBER.finditer(inner):
                        out.append((float(m.group()), off + m.start(), off + m.end()))
                return out
        return []


def parse(text: str, path="<text>") -> Group:
    toks = [(m.group(), m.start(), m.end()) for m in _TOKEN.finditer(text)
            if not m.group().startswith(("/*", "//", "\\"))]
    pos = 0

    def err(msg):
        at = toks[pos][1] if pos < len(toks) else len(text)
        line = text.count("\n", 0, at) + 1
        raise LibertyError(f"{path}:{line}: {msg}")

    def body(group):
        nonlocal pos
        while pos < len(toks) and toks[pos][0] != "}":
            name = toks[pos][0]
            pos += 1
            if pos >= len(toks):
                err(f"unexpected end after {name!r}")
            t = toks[pos][0]
            if t == ":":
                pos += 1
                val = toks[pos]
                pos += 1
                if pos < len(toks) and toks[pos][0] == ";":
                    pos += 1
                group.attrs[name] = val
            elif t == "(":
                pos += 1
                args = []
                while pos < len(toks) and toks[pos][0] != ")":
                    if toks[pos][0] != ",":
                        args.append(toks[pos])
                    pos += 1
                if pos >= len(toks):
                    err(f"unclosed ( after {name!r}")
                pos += 1
                if pos < len(toks) and toks[pos][0] == "{":
                    pos += 1
                    g = Group(name, args)
                    body(g)
                    if pos >= len(toks) or toks[pos][0] != "}":
                        err(f"unclosed group {name}")
                    pos += 1
                    group.groups.append(g)
                else:
                    if pos < len(toks) and toks[pos][0] == ";":
                        pos += 1
                    group.complex.append((name, args))
            else:
                err(f"expected ':' or '(' after {name!r}, got {t!r}")

    root = Group("<root>", [])
    body(root)
    if pos != len(toks):
        err("unbalanced '}'")
    libs = root.find("library")
    if len(libs) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libs)}")
    return libs[0]


def _rows(table: Group):
    """A table's values: a flat list of floats for one row (the flop's tables), else one list per
    index_1 point (a combinational cell's slew x load tables)."""
    rows = []
    for name, args in table.complex:
        if name == "values":
            rows = [[float(m.group()) for m in _NUMBER.finditer(text.strip('"'))] for text, _, _ in args]
    return rows[0] if len(rows) == 1 else rows


def read(path) -> dict:
    """{'library', 'cells': {cell: {'area', 'leakage', 'pins': {pin: {'capacitance', 'timing': {...},
    'internal_power': {...}}}}}}: the tables as lists of floats (a list per row when a table has more
    than one), keyed by what they are (a conditional arc's key ends in its `when`)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read ({e.strerror})") from e
    return read_text(text, path)


def read_text(text: str, path="<text>") -> dict:
    """read() of a Liberty text."""
    lib = parse(text, path)
    out = {"library": lib.name(), "attrs": {k: v[0] for k, v in lib.attrs.items()}, "cells": {}}
    for cg in lib.find("cell"):
        cell = {"area": float(cg.attr("area")), "cell_leakage_power": float(cg.attr("cell_leakage_power", "nan")),
                "leakage": {g.attr("when"): float(g.attr("value")) for g in cg.find("leakage_power")},
                "pins": {}}
        for ff in cg.find("ff"):
            cell["ff"] = {"next_state": ff.attr("next_state"), "clocked_on": ff.attr("clocked_on")}
        for pg in cg.find("pin"):
            pin = {k: v[0].strip('"') for k, v in pg.attrs.items()}
            pin["timing"], pin["internal_power"] = {}, {}
            for tg in pg.find("timing"):
                key = (tg.attr("related_pin"), tg.attr("timing_type")) + ((tg.attr("when"),) if tg.attr("when") else ())
                pin["timing"][key] = {t.type: _rows(t) for t in tg.groups}
            for pw in pg.find("internal_power"):
                key = pw.attr("related_pin") or pw.attr("when")
                if pw.attr("related_pin") and pw.attr("when"):
                    key = (pw.attr("related_pin"), pw.attr("when"))
                pin["internal_power"][key] = {t.type: _rows(t) for t in pw.groups}
            cell["pins"][pg.name()] = pin
        out["cells"][cg.name()] = cell
    return out


# ---------------------------------------------------------------------------------------------
# Figures and the golden comparison
# ---------------------------------------------------------------------------------------------
KIND_OF = {"cell_rise": "time", "cell_fall": "time", "rise_transition": "time", "fall_transition": "time",
           "rise_constraint": "time", "fall_constraint": "time",
           "capacitance": "cap", "rise_capacitance": "cap", "fall_capacitance": "cap", "max_capacitance": "cap",
           "rise_power": "energy", "fall_power": "energy",
           "value": "leakage", "cell_leakage_power": "leakage", "area": "area"}
# 1% of the figure, or this floor when it is larger (Liberty units: ns, pF, pJ, pW, um^2).  Each floor
# is below half of the smallest entry that matters (5 ps, 0.5 aJ, 0.05 fF, 1 pW), so x2 and x0.5 of any
# entry above those show (under a 10 aJ energy floor x2, x5 and x0 of the ~2 aJ gated CLK entries passed).
REL_TOL = 0.01
ABS_FLOOR = {"time": 0.5e-3, "cap": 1e-5, "energy": 1e-7, "leakage": 0.1, "area": 1e-6}
EXACT = {"index"}     # axes, voltages, temperatures, thresholds, every other number: equal to print precision
TEXT = "text"         # every other attribute (timing_type, timing_sense, function, units ...): the same text


def _where(g: Group) -> str:
    # a combinational cell's arcs of one pin differ only by their `when`: it names them too
    cond = f",{g.attr('when')}" if g.attr("when") else ""
    if g.type in ("timing",):
        return f"timing({g.attr('related_pin')},{g.attr('timing_type')}{cond})"
    if g.type == "internal_power":
        if g.attr("related_pin"):
            return f"internal_power({g.attr('related_pin')}{cond})"
        return f"internal_power({g.attr('when')})"
    if g.type == "leakage_power":
        return f"leakage_power({g.attr('when')})"
    return f"{g.type}({','.join(a.strip(chr(34)) for a, _, _ in g.args)})" if g.args else g.type


def figures(text: str, path="<text>") -> dict:
    """{path/name[i]: (value, kind, start, end)} for every number of a Liberty text, and
    {path/name: (text, 'text', start, end)} for every other attribute."""
    lib = parse(text, path)
    out = {}

    def walk(g, prefix):
        here = f"{prefix}/{_where(g)}"
        for name, (val, s, e) in g.attrs.items():
            if _NUMBER.fullmatch(val):
                out[f"{here}/{name}"] = (float(val), KIND_OF.get(name, "index"), s, e)
            else:
                out[f"{here}/{name}"] = (val.strip('"'), TEXT, s, e)
        if g.type in KIND_OF:
            for i, (v, s, e) in enumerate(g.values()):
                out[f"{here}[{i}]"] = (v, KIND_OF[g.type], s, e)
        for name, args in g.complex:      # table axes and the supply voltage must match exactly
            if name in ("index_1", "index_2", "voltage_map"):
                nums = [(float(m.group()), s0 + m.start(), s0 + m.end()) for t, s0, _ in args
                        for m in _NUMBER.finditer(t) if not t[:1].isalpha()]
                for i, (v, s, e) in enumerate(nums):
                    out[f"{here}/{name}({args[0][0]})[{i}]" if name == "voltage_map" else f"{here}/{name}[{i}]"] = \
                        (v, "index", s, e)
            elif name != "values" and args:
                out[f"{here}/{name}()"] = (",".join(t for t, _, _ in args), TEXT, args[0][1], args[-1][2])
        for sub in g.groups:
            walk(sub, here)
    walk(lib, "")
    return out


def within(golden, new, kind: str) -> bool:
    if kind == TEXT:
        return golden == new
    if kind in EXACT:
        return abs(new - golden) <= 1e-9 * abs(golden) + 1e-15
    return abs(new - golden) <= max(REL_TOL * abs(golden), ABS_FLOOR[kind])


def compare(golden_text: str, new_text: str, golden_path="golden", new_path="new") -> list:
    """Differences beyond the gate (1% or the kind's floor, whichever is larger; any other attribute
    the same text), one line each; an entry missing on either side is a difference too."""
    g, n = figures(golden_text, golden_path), figures(new_text, new_path)
    out = []
    for k in sorted(set(g) | set(n)):
        if k not in n:
            out.append(f"{k}: in {golden_path} only")
        elif k not in g:
            out.append(f"{k}: in {new_path} only")
        elif g[k][1] != n[k][1] or not within(g[k][0], n[k][0], g[k][1]):
            out.append(f"{k}: {g[k][0]!r} in {golden_path}, {n[k][0]!r} in {new_path}")
    return out


def perturb(text: str, key: str, factor: float = None, offset: float = None, value: str = None) -> str:
    """The same Liberty with one figure scaled or shifted, or one attribute's text replaced (for the
    gate's own tests)."""
    figs = figures(text)
    if key not in figs:
        raise KeyError(key)
    v, _, s, e = figs[key]
    if value is not None:
        return text[:s] + value + text[e:]
    new = v * factor if factor is not None else v + offset
    return text[:s] + f"{new:.9g}" + text[e:]


# ---------------------------------------------------------------------------------------------
# OpenSTA reads it
# ---------------------------------------------------------------------------------------------
def sta_read(paths, run_dir: Path = None) -> str:
    """Read Liberty files with OpenSTA (sta -no_init -exit); returns its output.  Raises
    LibertyError naming the file when OpenSTA reports an error or a warning."""
    run_dir = Path(run_dir or BUILD / "run" / "liberty" / "sta")
    run_dir.mkdir(parents=True, exist_ok=True)
    # a script of its own: test workers and builds read other files in the same folder at the same time
    fd, name = tempfile.mkstemp(dir=run_dir, prefix="read.", suffix=".tcl")
    tcl = Path(name)
    with os.fdopen(fd, "w") as f:
        f.write("".join(f"read_liberty {Path(p).resolve()}\n" for p in paths) +
                "foreach lib [get_libs *] { puts \"library [get_name $lib]\" }\n")
    try:
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=run_dir,
                           capture_output=True, text=True)
    finally:
        tcl.unlink()
    out = r.stdout + r.stderr
    bad = [l for l in out.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]
    if r.returncode != 0 or bad:
        raise LibertyError(f"{', '.join(map(str, paths))}: OpenSTA (exit {r.returncode}): " + "\n".join(bad or out.splitlines()[-5:]))
    return out


# ---------------------------------------------------------------------------------------------
# Build and golden update
# ---------------------------------------------------------------------------------------------
def bench_of(cell):
    """The bench module that characterizes a cell: ivrclk.char for a flop, ivrclk.comb for any other."""
    return char if cell.manifest["kind"] == "flop" else comb


def input_hash(net: char.Netlist, bench=char) -> str:
    """What a characterization depends on: the netlist, the benches, spec.yaml (not the writer).
    The combinational bench is built on ivrclk.char, so its hash holds both."""
    h = hashlib.sha256(net.text.encode())
    files = (Path(char.__file__), Path(spice.__file__), ROOT / "spec.yaml")
    if bench is not char:
        files = (Path(bench.__file__),) + files
    for p in files:
        h.update(p.read_bytes())
    return h.hexdigest()[:16]


class RecordedFailure(char.CharError):
    """A characterization that failed before with the same inputs, raised again from its record."""


def read_record(path: Path, key: str):
    """The record at path (figures, or a failure) if it was made from these inputs, else None."""
    try:
        rec = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return None
    return rec if rec.get("inputs") == key else None


def characterize_cell(cell, corners=None, source="auto", workers=None, reuse=True, netlist=None) -> dict:
    """Figures of every corner, from its record build/char/<cell>/<corner>.json when that has the same
    input hash.  A failure is recorded as a success is, and raised again from its record at once
    (RecordedFailure): a broken cell costs its runs once, not once per test or xdist worker.  One
    process characterizes a cell at a time; the others wait, then read its records."""
    corners = corners or list(spec()["corners"])
    bench = bench_of(cell)
    net = netlist or char.netlist_for(cell, source)
    key = input_hash(net, bench)
    with spice.exclusive(BUILD / "char" / cell.name / ".lock"):
        records = {c: read_record(char.char_json_path(cell.name, c), key) if reuse else None for c in corners}
        failed_before = [c for c, r in records.items() if r and "failure" in r]
        if failed_before:
            raise RecordedFailure("\n".join(
                f"{cell.name} at {c}: {records[c]['failure']}\n(recorded in "
                f"{char.relpath(char.char_json_path(cell.name, c))} for these inputs, so not run again: a change "
                f"to the netlist, {'' if bench is char else 'ivrclk/comb.py, '}ivrclk/char.py, ivrclk/spice.py or "
                "spec.yaml runs it again, as does --fresh)"
                for c in failed_before))
        figs = {c: r for c, r in records.items() if r}
        todo = [c for c in corners if c not in figs]

        def record(c, rec):
            rec["inputs"] = key
            write_atomic(char.char_json_path(cell.name, c), json.dumps(rec, indent=1, sort_keys=True))

        def done(c, f):      # each corner as it ends: a failing corner loses no other
            record(c, f)
            figs[c] = f

        def failed(c, reason, runs):
            record(c, {"failure": reason, "runs": runs,
                       "netlist": {"path": char.relpath(net.path), "kind": net.kind, "sha": net.sha}})
        if todo:
            bench.run_corners(cell, todo, source, workers, netlist=net, done=done, failed=failed)
    return figs


def measured_figures(cell, figs: dict) -> dict:
    """The figures the datasheet adds to the Liberty (committed as views/doc/<cell>.figures.json)."""
    out = {"cell": cell.name, "netlist": figs["tt"]["netlist"], "frequency_hz": sine_frequency(),
           "corners": {}}
    for c, f in figs.items():
        t = f["tables"]
        # no CPU time here: a committed view holds only what two builds reproduce byte for byte
        out["corners"][c] = {"vdd": f["vdd"], "runs": f["runs"],
                             "clock_source_energy_j": f["clock_source_energy"],
                             # the raw energies behind the Liberty's power tables (convention test)
                             "nochange_active_j": f["nochange_active"], "loads_pf": t["loads_pf"],
                             "rise_cycle_energy_j": t["rise_cycle_energy"],
                             "fall_cycle_energy_j": t["fall_cycle_energy"],
                             "pin_pulse_excess_j": {pin: {k: e["pulse_excess"] for k, e in states.items()}
                                                    for pin, states in f["pin_power"].items()},
                             # the change of the CLK fall entry STA books during each pulse
                             "pin_pulse_clock_shift_j": {pin: {k: e["clock_shift"] for k, e in states.items()}
                                                         for pin, states in f["pin_power"].items()}}
        if "patterns" in f:
            out["corners"][c]["patterns"] = f["patterns"]
            out["corners"][c]["patterns_load_pf"] = f["patterns_load_pf"]
    return out


def build(cells=None, corners=None, source="auto", workers=None, update=False, reuse=True) -> list:
    """Characterize, write build/lib/ and build/doc/, check them with OpenSTA; with update, measure
    the kit reference too and only then copy everything over the committed views and re-render the
    datasheets (nothing committed is touched unless every step before succeeded)."""
    from .cells import registry
    written = []
    cells = cells or list(registry().values())
    corners = corners or list(spec()["corners"])
    if update and sorted(corners) != sorted(spec()["corners"]):
        raise LibertyError(f"--update rewrites every corner of spec.yaml {list(spec()['corners'])}, "
                           f"not only {corners}: a partial update would leave views from another netlist")
    staged = []      # (build file, committed file)
    for cell in cells:
        area, area_src = cell_area(cell)
        figs = characterize_cell(cell, corners, source, workers, reuse)
        views = [False, True] if has_early_view(cell) else [False]
        for c in corners:
            for early in views:
                out = build_liberty(cell.name, c, early)
                write_atomic(out, render(cell, figs[c], area, area_src, early))
                written.append(out)
                staged.append((out, cell.liberty(c, early)))
        sta_read([build_liberty(cell.name, c, early) for c in corners for early in views])
        if bench_of(cell) is char:      # the flop datasheet's measurements (combinational cells have none yet)
            meas = figures_json(cell.name, BUILD_DOC)
            write_atomic(meas, json.dumps(measured_figures(cell, figs), indent=1, sort_keys=True))
            staged.append((meas, figures_json(cell.name)))
        for c in corners:
            print(f"{cell.name} {c}: {figs[c]['runs']} runs, {figs[c]['cpu_s']:.0f} s CPU "
                  f"({figs[c]['netlist']['kind']} netlist)")
        kinds = {figs[c]["netlist"]["kind"] for c in corners}
        if update and kinds != {"extracted"} and (cell.gds.exists() or cell.pex_netlist.exists()):
            raise LibertyError(f"{cell.name}: has a layout, so the committed Liberty must come from the "
                               f"extracted netlist, not {sorted(kinds)}; nothing committed was rewritten")
    flop_cells = [c for c in cells if bench_of(c) is char]
    if update and flop_cells:       # the kit reference and the datasheets are the flops' (ivrclk.datasheet)
        from . import compare_kit, datasheet
        kit = compare_kit.build(update=False, workers=workers)[0]
        staged.append((kit, compare_kit.kit_json()))
        for cell in flop_cells:     # the datasheet from the staged files: the same text the committed ones give
            md = BUILD_DOC / f"{cell.name}.md"
            write_atomic(md, datasheet.render(cell, {c: build_liberty(cell.name, c) for c in corners},
                                              figures_json(cell.name, BUILD_DOC), kit))
            staged.append((md, cell.datasheet))
    if update:
        for src, dst in staged:
            write_atomic(dst, Path(src).read_text())
            written.append(dst)
    return written


def main(argv=None) -> int:
    from .cells import cell as get_cell
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.liberty", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append", help="default: every cell of the registry")
    ap.add_argument("--corner", action="append", help="default: every corner of spec.yaml")
    ap.add_argument("--source", default="auto", choices=("auto", "extracted", "schematic"))
    ap.add_argument("--jobs", "--workers", type=int, default=None,
                    help="ngspice processes at once (make's JOBS); default: the CPUs this process may use")
    ap.add_argument("--update", action="store_true", help="rewrite the committed views (golden policy)")
    ap.add_argument("--fresh", action="store_true",
                    help="characterize even when build/char holds a record (figures or a failure) of these inputs")
    a = ap.parse_args(argv)
    if a.update and a.source == "schematic":
        print("liberty: --update takes the extracted netlist when the cell has one; "
              "--source schematic is for development only", file=sys.stderr)
    spice.set_job_limit(a.jobs)
    cells = [get_cell(n) for n in a.cell] if a.cell else None
    try:
        written = build(cells, a.corner, a.source, a.jobs, a.update, reuse=not a.fresh)
    except (char.CharError, char.cdl.NetlistError, char.spice.SpiceError, AreaError, LibertyError,
            RuntimeError) as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 1
    for p in written:
        print(f"wrote {char.relpath(p)}")
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
