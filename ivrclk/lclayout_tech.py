"""The lclayout tech module for SG13G2, written from the kit's rule table and layer map.

lclayout (LibreCell) imports a Python module that starts `from lclayout.layout.layers import *`
and defines the rules by attribute (shared/notes/lclayout.md lists them).  We generate that module
into build/lclayout/sg13g2_tech.py: every number is a rule read by name (ivrclk.rules), a row
template constant of ivrclk/layout.py, or an expression over those, and each line carries that
source as a comment, so tests/test_lclayout.py can evaluate it back.  Layers come from
ivrclk.layers.  Router costs (weights, penalties) are marked `# tuning`: they are no rules.

Units in the module: nanometres (db_unit = 1e-9).
"""
import re
import sys
from pathlib import Path

from . import BUILD
from . import layout as row
from .files import write_text
from .layers import layer
from .rules import R

TECH_PATH = BUILD / "lclayout" / "sg13g2_tech.py"

# Names an expression may use: every rule by name (R.X), the row template, nm(), and GATE_L: the
# longest channel of the cell being laid out (nm; the minimum gate, Gat_a, unless a cell has longer).
def row_names() -> dict:
    """The row template, and the Activ limits it gives under the current rule table (read now)."""
    d = row.Derived()
    return {"ROW_H": row.ROW_H, "SITE_W": row.SITE_W, "RAIL_HALF": row.RAIL_HALF,
            "N_ACT_MIN": d.N_ACT_MIN, "P_ACT_MAX": d.P_ACT_MAX}


GATE_L_LINE = re.compile(r"^# GATE_L = (\d+)\b")


def nm(um: float) -> int:
    return int(round(um * 1000))


def evaluate(expr: str, rules=R, gate_l: int = None) -> int:
    """Value of a source expression such as 'nm(R.M1_b)' or 'ROW_H - P_ACT_MAX' (nanometres);
    gate_l: the cell's longest channel in nm (default the minimum gate, Gat_a)."""
    names = {"R": rules, "nm": nm, "GATE_L": nm(rules.Gat_a) if gate_l is None else gate_l, **row_names()}
    return eval(expr, {"__builtins__": {"max": max, "min": min}}, names)


# Scalars: name -> source expression.  Why each is what it is, in the comment beside it.
SCALARS = {
    "unit_cell_height": "ROW_H",
    # gate pitch: a contact between two of the cell's longest gates, and two Metal1 tracks per pitch
    # (gate and contact columns); lclayout keeps contact pads off the next column's wire itself (it
    # derives a via-to-metal spacing from M1_b and the enclosure), so the half pitch is the Metal1
    # pitch.  Rounded up to whole Metal1 pitches: lclayout asserts every gate centre is on the x grid.
    "unit_cell_width": "-(-max(GATE_L + 2 * nm(R.Cnt_f) + nm(R.Cnt_a), 2 * (nm(R.M1_a) + nm(R.M1_b)))"
                       " // (nm(R.M1_a) + nm(R.M1_b))) * (nm(R.M1_a) + nm(R.M1_b))",
    "routing_grid_pitch_x": "nm(R.M1_a) + nm(R.M1_b)",
    "routing_grid_pitch_y": "nm(R.M1_a) + nm(R.M1_b)",
    "grid_offset_x": "nm(R.M1_a) + nm(R.M1_b)",
    "grid_offset_y": "RAIL_HALF + nm(R.M1_b) + nm(R.M1_a) // 2",
    # Activ keeps the row template's distance from the outline (clear of the kit-style tie rows)
    "transistor_offset_y": "max(N_ACT_MIN, ROW_H - P_ACT_MAX)",
    "gate_extension": "nm(R.Gat_c)",
    "power_rail_width": "2 * RAIL_HALF",
    "minimum_pin_width": "nm(R.M1_a)",
    "minimum_gate_width_nfet": "nm(R.Act_a)",
    "minimum_gate_width_pfet": "nm(R.Act_a)",
}

# Pairs: (attribute, lclayout layer key as source text, source expression)
_CONTS = ("l_ndiff_contact", "l_pdiff_contact")
_DIFFS = ("l_ndiffusion", "l_pdiffusion")
PAIRS = [
    ("min_spacing", "(l_ndiffusion, l_ndiffusion)", "nm(R.Act_b)"),
    ("min_spacing", "(l_pdiffusion, l_pdiffusion)", "nm(R.Act_b)"),
    ("min_spacing", "(l_ndiffusion, l_pdiffusion)", "nm(R.Act_b)"),
    ("min_spacing", "(l_poly, l_poly)", "nm(R.Gat_b)"),
    ("min_spacing", "(l_poly, l_ndiffusion)", "nm(R.Gat_d)"),
    ("min_spacing", "(l_poly, l_pdiffusion)", "nm(R.Gat_d)"),
    ("min_spacing", "(l_poly, l_ndiff_contact)", "nm(R.Cnt_f)"),
    ("min_spacing", "(l_poly, l_pdiff_contact)", "nm(R.Cnt_f)"),
    ("min_spacing", "(l_poly_contact, l_ndiffusion)", "nm(R.Cnt_e)"),
    ("min_spacing", "(l_poly_contact, l_pdiffusion)", "nm(R.Cnt_e)"),
    ("min_spacing", "(l_ndiff_contact, l_ndiff_contact)", "nm(R.Cnt_b)"),
    ("min_spacing", "(l_pdiff_contact, l_pdiff_contact)", "nm(R.Cnt_b)"),
    ("min_spacing", "(l_ndiff_contact, l_pdiff_contact)", "nm(R.Cnt_b)"),
    ("min_spacing", "(l_poly_contact, l_poly_contact)", "nm(R.Cnt_b)"),
    ("min_spacing", "(l_poly_contact, l_ndiff_contact)", "nm(R.Cnt_b)"),
    ("min_spacing", "(l_poly_contact, l_pdiff_contact)", "nm(R.Cnt_b)"),
    ("min_spacing", "(l_metal1, l_metal1)", "nm(R.M1_b)"),
    ("min_spacing", "(l_nwell, l_nwell)", "nm(R.NW_b)"),
    ("min_spacing", "(l_nwell, l_pwell)", "0"),   # no rule: lclayout's pwell is internal, never written
    ("minimum_enclosure", "(l_ndiffusion, l_ndiff_contact)", "nm(R.Cnt_c)"),
    ("minimum_enclosure", "(l_pdiffusion, l_pdiff_contact)", "nm(R.Cnt_c)"),
    ("minimum_enclosure", "(l_poly, l_poly_contact)", "nm(R.Cnt_d)"),
    ("minimum_enclosure", "(l_metal1, l_ndiff_contact)", "nm(R.M1_c1)"),
    ("minimum_enclosure", "(l_metal1, l_pdiff_contact)", "nm(R.M1_c1)"),
    ("minimum_enclosure", "(l_metal1, l_poly_contact)", "nm(R.M1_c1)"),
    ("minimum_enclosure", "(l_metal1, l_via1)", "nm(R.V1_c1)"),
    ("minimum_enclosure", "(l_nwell, l_pdiffusion)", "nm(R.NW_c)"),
    ("via_size", "l_ndiff_contact", "nm(R.Cnt_a)"),
    ("via_size", "l_pdiff_contact", "nm(R.Cnt_a)"),
    ("via_size", "l_poly_contact", "nm(R.Cnt_a)"),
    # lclayout puts Via1 stubs on every Metal1 node whatever the routing layers: it needs their size
    ("via_size", "l_via1", "nm(R.V1_a)"),
    ("wire_width", "l_poly", "nm(R.Gat_a)"),
    ("wire_width", "l_metal1", "nm(R.M1_a)"),
    ("wire_width_horizontal", "l_poly", "nm(R.Gat_a)"),
    ("wire_width_horizontal", "l_metal1", "nm(R.M1_a)"),
    ("minimum_width", "l_ndiffusion", "nm(R.Act_a)"),
    ("minimum_width", "l_pdiffusion", "nm(R.Act_a)"),
    ("minimum_width", "l_poly", "nm(R.Gat_a)"),
    ("minimum_width", "l_metal1", "nm(R.M1_a)"),
    ("minimum_notch", "l_poly", "nm(R.Gat_b)"),
    ("minimum_notch", "l_metal1", "nm(R.M1_b)"),
    ("min_area", "l_metal1", "nm(R.M1_d) * 1000"),           # M1_d is in um^2; nm^2 = um^2 * 1e6
]

# Router costs: lclayout's own tuning, no design rule.
TUNING = """\
transistor_channel_width_sizing = 1  # tuning: keep the CDL's widths
orientation_change_penalty = 100  # tuning
weights_horizontal = {l_poly: 2, l_metal1: 1}  # tuning
weights_vertical = {l_poly: 2, l_metal1: 1}  # tuning
via_weights = {(l_metal1, l_ndiffusion): 500, (l_metal1, l_pdiffusion): 500, (l_metal1, l_poly): 500}  # tuning
multi_via = {(l_metal1, l_poly): 1}  # tuning: single contacts
"""

# lclayout layer -> the kit's (layer, purpose).  Net names go to Metal1 text (8/25), never on a
# drawing layer; lclayout's pwell, implant and border helpers are not written.
OUTPUT_MAP = {
    "l_ndiffusion": ("Activ", "drawing"), "l_pdiffusion": ("Activ", "drawing"),
    "l_poly": ("GatPoly", "drawing"),
    "l_ndiff_contact": ("Cont", "drawing"), "l_pdiff_contact": ("Cont", "drawing"),
    "l_poly_contact": ("Cont", "drawing"),
    "l_metal1": ("Metal1", "drawing"), "l_metal1_label": ("Metal1", "text"),
    "l_metal1_pin": ("Metal1", "pin"),
    "l_nwell": ("NWell", "drawing"),
    "l_abutment_box": ("prBoundary", "boundary"),
}


def grid_ys(gate_l: int = None) -> list:
    """Horizontal routing lines: one on each rail, Metal1 tracks between, none on a gate's outer end
    (notes: a line there disconnects the routing graph)."""
    h, pitch, first = (evaluate(SCALARS[k], gate_l=gate_l) for k in ("unit_cell_height", "routing_grid_pitch_y", "grid_offset_y"))
    gate_outer_ends = {evaluate(SCALARS["transistor_offset_y"]) - evaluate(SCALARS["gate_extension"]),
                       h - evaluate(SCALARS["transistor_offset_y"]) + evaluate(SCALARS["gate_extension"])}
    ys = [0] + list(range(first, h - first + 1, pitch)) + [h]
    return [y for y in ys if y not in gate_outer_ends]


def text(gate_l: int = None) -> str:
    """The module for a cell whose longest channel is gate_l nm (default: the minimum gate)."""
    gate_l = nm(R.Gat_a) if gate_l is None else int(gate_l)
    out = ['"""lclayout tech module for IHP SG13G2, generated by ivrclk/lclayout_tech.py: do not edit.',
           'Every number is followed by its source: a rule of the kit\'s table (R.<name>, um -> nm),',
           'a row template constant of ivrclk/layout.py, a layer of the kit\'s .lyp, or `tuning`."""',
           f"# GATE_L = {gate_l} nm: the longest channel of the cell this module was written for",
           "from lclayout.layout.layers import *",
           "from lclayout.writer.gds_writer import GdsWriter",
           "",
           "db_unit = 1e-9  # nm",
           ""]
    for name, expr in SCALARS.items():
        out.append(f"{name} = {evaluate(expr, gate_l=gate_l)}  # {expr}")
    ys = grid_ys(gate_l)
    out.append(f"grid_ys = {ys!r}  # 0, grid_offset_y + k * routing_grid_pitch_y, unit_cell_height; off gate ends")
    out.append("")
    groups = {}
    for attr, key, expr in PAIRS:
        groups.setdefault(attr, []).append((key, expr))
    for attr, items in groups.items():
        out.append(f"{attr} = {{")
        for key, expr in items:
            out.append(f"    {key}: {evaluate(expr, gate_l=gate_l)},  # {expr}")
        out.append("}")
    out.append("")
    out.append("routing_layers = {l_ndiffusion: '', l_pdiffusion: '', l_poly: 'hv', l_metal1: 'hv'}")
    out.append("pin_layer = l_metal1")
    out.append("power_layer = [l_metal1]")
    out.append("connectable_layers = {l_nwell}")
    out.append(TUNING)
    out.append("output_map = {")
    for key, (name, purpose) in OUTPUT_MAP.items():
        out.append(f"    {key}: {layer(name, purpose)!r},  # layer({name!r}, {purpose!r})")
    out.append("}")
    out.append("# GDS only: lclayout's LEF writer makes every pin INOUT and misses post-processing")
    out.append("output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]")
    return "\n".join(out) + "\n"


def gate_length_of(text_: str) -> int:
    """GATE_L a written module was generated for (its header line)."""
    for line in text_.splitlines():
        m = GATE_L_LINE.match(line)
        if m:
            return int(m.group(1))
    raise ValueError("tech module has no '# GATE_L = <nm>' header line")


def write(path=TECH_PATH, gate_l: int = None) -> Path:
    return write_text(path, text(gate_l))


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    print(write(Path(argv[0]) if argv else TECH_PATH))
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
