"""A built cell against the rule table it was drawn from: every rule the drawing reads by name, and
the kit decks' own checks of the layers it draws (Activ, GatPoly, Cont, Metal1, pSD, NWell), with
KLayout's Region checks written as the kit's decks write them (space, width, sep, enclosed).

ivrclk.layout.build runs it before a GDS is written, so a table the layout cannot follow (a floorplan
that no longer fits the fixed 3.78 um row, say) stops the build with the cell, the rule, its value
and where, instead of leaving a GDS that breaks the table it claims to read.

The kit's DRC (ivrclk/drc.py, run_drc.py) stays the sign-off: this is the builder's own check, on
the cell alone; the sides are checked at half of each spacing rule, the half a neighbour leaves too.
"""
from dataclasses import dataclass

import klayout.db as db

from .layers import layer
from .layout import RAIL_HALF, ROW_H, TIE_HALF, nm
from .rules import R, table_path

SHOWN = 3          # places named per rule in a message


class RuleTableError(RuntimeError):
    """The layout breaks the rule table it was drawn from; the message names the cell, each rule
    broken with its value, and where."""

    def __init__(self, cell: str, broken: list):
        self.cell, self.broken = cell, broken
        lines = "\n".join(f"  {v}" for v in broken)
        super().__init__(f"{cell}: the layout cannot follow the rule table {table_path()}:\n{lines}")

    @property
    def rules(self) -> set:
        """Names of the rules broken (or, for a floorplan that no longer fits, grown past it)."""
        return {name for v in self.broken for name in v.rules}


def _values(rules) -> str:
    return ", ".join(f"{name} = {R[name]:g} um" for name in rules)


@dataclass(frozen=True)
class Unfit:
    """A floorplan element the table left no room for (CellDraw.fit: y >= lowest, y <= highest), or a
    floorplan condition it broke (CellDraw.require: no bounds)."""
    what: str
    rules: tuple
    lowest: int = None
    highest: int = None

    def __str__(self):
        if self.lowest is None:
            return f"{self.what}: not so under this table; it depends on {_values(self.rules)}"
        return (f"{self.what}: the lowest needs y >= {self.lowest / 1000:.3f} um, the room above leaves "
                f"it y <= {self.highest / 1000:.3f} um, {(self.lowest - self.highest) / 1000:.3f} um short in "
                f"the fixed {ROW_H / 1000:g} um row; its bounds come from {_values(self.rules)}")


@dataclass(frozen=True)
class Violation:
    rule: str
    value: float            # um (um2 for areas)
    what: str
    places: tuple           # db.Box per place, nm

    @property
    def rules(self) -> tuple:
        return (self.rule,)

    def __str__(self):
        at = ", ".join(f"({b.center().x / 1000:.3f}, {b.center().y / 1000:.3f})" for b in self.places[:SHOWN])
        more = f" and {len(self.places) - SHOWN} more" if len(self.places) > SHOWN else ""
        unit = "um2" if self.rule.endswith("_d") and self.rule.startswith("M1") else "um"
        n = len(self.places)
        return f"{self.rule} = {self.value:g} {unit} ({self.what}): {n} place{'s' * (n != 1)}, at {at}{more} um"


def _boxes(found) -> tuple:
    """Places of a check's result (EdgePairs, Region or Edges), left to right."""
    if isinstance(found, (list, tuple)):
        boxes = list(found)
    else:
        boxes = [x.bbox() for x in found.each()]
    return tuple(sorted(boxes, key=lambda b: (b.left, b.bottom)))


def _regions(ly: db.Layout, cell: db.Cell) -> dict:
    def get(name, purpose="drawing"):
        li = ly.find_layer(*layer(name, purpose))
        return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    r = {n: get(n) for n in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")}
    r["boundary"] = get("prBoundary", "boundary").bbox()
    gate = r["GatPoly"] & r["Activ"]
    r["gate"] = gate
    r["pgate"], r["ngate"] = gate & r["pSD"], gate - r["pSD"]
    r["pactiv"], r["nactiv"] = r["Activ"] & r["pSD"], r["Activ"] - r["pSD"]
    return r


def _cont_square(r, v):
    return [p.bbox() for p in r["Cont"].each()
            if not (p.is_box() and p.bbox().width() == v and p.bbox().height() == v)]


def _end_caps(r, v):
    """Gat_c: GatPoly beyond each end of a gate (where it leaves Activ) by v."""
    ends = r["gate"].edges() - r["GatPoly"].edges()
    return ends.extended_out(v) - r["GatPoly"]


def _m1_end_caps(r, v):
    """M1_c1: Metal1 covers each Cont with end caps of v on two opposite sides (the pads' way)."""
    bad = []
    for p in r["Cont"].each():
        b = p.bbox()
        if all(not (db.Region(e) - r["Metal1"]).is_empty()
               for e in (b.enlarged(0, v), b.enlarged(v, 0))):
            bad.append(b)
    return bad


def _m1_cover(r, v):
    """M1_c: Cont inside Metal1, by v where the table asks more than 0."""
    out = [p.bbox() for p in (r["Cont"] - r["Metal1"]).each()]
    if v > 0:
        out += [ep.bbox() for ep in r["Cont"].enclosed_check(r["Metal1"], v).each()]
    return out


def _m1_area(r, v):
    """M1_d, an area in um2: v is its value x 1000 (to 0.001 um2), so v * 1000 nm2."""
    return [p.bbox() for p in r["Metal1"].each() if p.area() < v * 1000]


def _m1_wide(r, v):
    """M1_e as the kit's deck writes it: space v to Metal1 wider than M1_e_w over a run past M1_e_cr."""
    half = nm(R.M1_e_w) // 2
    wide = r["Metal1"].sized(-half).sized(half)
    return r["Metal1"].separation_check(wide, v, False, db.Region.Euclidian, None, nm(R.M1_e_cr) + 1, None)


def _sides(layer_name, full_width_half):
    """Shapes of a layer within half of a spacing rule of the cell's left or right side, besides the
    row template's full-width rows (rails, tie rows) that abut the neighbour's own."""
    def check(r, v):
        box = r["boundary"]
        half, big = -(-v // 2), 10 ** 7
        rows = db.Region([db.Box(box.left, -big, box.right, box.bottom + full_width_half),
                          db.Box(box.left, box.top - full_width_half, box.right, big)])
        core = r[layer_name] - rows
        near = db.Region([db.Box(-big, -big, box.left + half, big), db.Box(box.right - half, -big, big, big)])
        return core & near
    return check


def _checks():
    """(rule, what, check(regions, value in nm)) for the layers we draw."""
    return [
        ("Act_a", "Activ width", lambda r, v: r["Activ"].width_check(v)),
        ("Act_b", "Activ space or notch", lambda r, v: r["Activ"].space_check(v)),
        ("Act_b", "Activ to the cell's side, half of Act_b", _sides("Activ", TIE_HALF)),
        ("Gat_a", "GatPoly width", lambda r, v: r["GatPoly"].width_check(v)),
        ("Gat_b", "GatPoly space or notch", lambda r, v: r["GatPoly"].space_check(v)),
        ("Gat_b", "GatPoly to the cell's side, half of Gat_b", _sides("GatPoly", 0)),
        ("Gat_c", "GatPoly end cap over Activ", _end_caps),
        ("Gat_d", "GatPoly space to Activ", lambda r, v: r["GatPoly"].separation_check(r["Activ"], v)),
        ("Cnt_a", "Cont width and height", _cont_square),
        ("Cnt_b", "Cont space", lambda r, v: r["Cont"].space_check(v)),
        ("Cnt_c", "Activ enclosure of Cont",
         lambda r, v: r["Cont"].interacting(r["Activ"]).enclosed_check(r["Activ"], v)),
        ("Cnt_d", "GatPoly enclosure of Cont",
         lambda r, v: r["Cont"].interacting(r["GatPoly"]).enclosed_check(r["GatPoly"], v)),
        ("Cnt_e", "Cont on GatPoly space to Activ",
         lambda r, v: (r["Cont"] & r["GatPoly"]).separation_check(r["Activ"], v)),
        ("Cnt_f", "Cont on Activ space to GatPoly",
         lambda r, v: (r["Cont"] & r["Activ"]).separation_check(r["GatPoly"], v)),
        ("M1_a", "Metal1 width", lambda r, v: r["Metal1"].width_check(v)),
        ("M1_b", "Metal1 space or notch", lambda r, v: r["Metal1"].space_check(v)),
        ("M1_b", "Metal1 to the cell's side, half of M1_b", _sides("Metal1", RAIL_HALF)),
        ("M1_c", "Metal1 enclosure of Cont", _m1_cover),
        ("M1_c1", "Metal1 end caps over Cont", _m1_end_caps),
        ("M1_d", "Metal1 area", _m1_area),
        ("M1_e", "Metal1 space to a wide line", _m1_wide),
        ("Cnt_g1", "pSD space to Cont on N+Activ",
         lambda r, v: (r["Cont"] & r["nactiv"]).separation_check(r["pSD"], v)),
        ("Cnt_g2", "pSD overlap of Cont on P+Activ",
         lambda r, v: (r["Cont"] & r["pactiv"]).enclosed_check(r["pSD"], v)),
        ("pSD_c1", "pSD enclosure of P+Activ outside NWell",
         lambda r, v: (r["pactiv"] - r["NWell"]).enclosed_check(r["pSD"], v)),
        ("NW_c", "NWell enclosure of P+Activ",
         lambda r, v: r["pactiv"].interacting(r["NWell"]).enclosed_check(r["NWell"], v)),
        ("NW_d", "NWell space to N+Activ outside it",
         lambda r, v: r["NWell"].separation_check(r["nactiv"] - r["NWell"], v)),
        ("NW_e", "NWell enclosure of an N+Activ tie inside it",
         lambda r, v: (r["nactiv"] & r["NWell"]).enclosed_check(r["NWell"], v)),
        ("pSD_i", "pSD enclosure of a PFET gate", lambda r, v: r["pgate"].enclosed_check(r["pSD"], v)),
        ("pSD_j", "pSD space to an NFET gate", lambda r, v: r["pSD"].separation_check(r["ngate"], v)),
    ]


def violations(ly: db.Layout, cell: db.Cell) -> list:
    """[Violation] of the cell against the current rule table; [] when it meets every rule checked."""
    r = _regions(ly, cell)
    out = []
    for rule, what, check in _checks():
        value = R[rule]
        found = check(r, nm(value))
        places = _boxes(found)
        if places:
            out.append(Violation(rule, value, what, places))
    return out


def require(ly: db.Layout, cell: db.Cell) -> None:
    broken = violations(ly, cell)
    if broken:
        raise RuleTableError(cell.name, broken)


def rules_checked() -> list:
    """The rule names this check reads, in order."""
    return list(dict.fromkeys(rule for rule, _, _ in _checks()))
