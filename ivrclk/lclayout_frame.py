"""The kit-style frame around a cell that lclayout placed and routed (the post-pass of the lclayout
route): lclayout draws the devices and their wiring; this pass keeps only those (Activ, GatPoly,
Cont, Metal1) and draws what our other cell has at its edges, from ivrclk/layout.py's row template:
width in whole sites, rails, tie rows with contacts, NWell and pSD boxes, prBoundary, and Metal1
pins (pin purpose + text) for the signal pins.  lclayout's own NWell, pins, boundary and its texts
(net names on drawing layers) are dropped.

lclayout's min-area fixer fails (UNSAT) on our rules, leaving a lone poly-contact pad under M1_d:
such a pad is lengthened here, symmetrically, in the first direction that keeps M1_b to all other
Metal1, else the build stops naming the cell and the pad.
"""
import klayout.db as db

from .layers import layer
from .layout import SITE_W, CellDraw, nm
from .rules import R

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")   # lclayout's drawing kept as it is


class FrameError(RuntimeError):
    """lclayout's output cannot be framed; the message names the GDS or cell and the cause."""


def _region(ly, cell, name, purpose="drawing"):
    li = ly.find_layer(*layer(name, purpose))
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def _labels(ly, cell):
    """{net: point} of lclayout's pin texts on the Metal1 label layer (8/25)."""
    li = ly.find_layer(*layer("Metal1", "text"))
    out = {}
    if li is not None:
        for s in cell.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text_string, db.Point(s.text_pos.x, s.text_pos.y))
    return out


def _up_to_grid(v: int, grid: int) -> int:
    return -(-v // grid) * grid


def _meet_min_area(metal1: db.Region, cell_name: str) -> db.Region:
    """Lengthen every Metal1 polygon under M1_d (lclayout leaves its poly-contact pads so)."""
    min_area = int(round(R.M1_d * 1e6))          # M1_d is in um^2; nm^2 = um^2 * 1e6
    space = nm(R.M1_b)
    grid = nm(R.grid)                            # the manufacturing grid
    polys = list(metal1.merged().each())
    out = db.Region()
    for i, p in enumerate(polys):
        if p.area() >= min_area:
            out.insert(p)
            continue
        others = out + db.Region(polys[i + 1:])      # the ones before it as grown, the rest as drawn
        b = p.bbox()
        for vertical in (True, False):
            across = b.width() if vertical else b.height()
            grow = _up_to_grid(max(0, -(-min_area // across) - (b.height() if vertical else b.width())), grid)
            lo, hi = grow // 2 // grid * grid, grow - grow // 2 // grid * grid
            bigger = (db.Box(b.left, b.bottom - lo, b.right, b.top + hi) if vertical
                      else db.Box(b.left - lo, b.bottom, b.right + hi, b.top))
            grown = db.Region(p) + db.Region(bigger)
            if grown.merged().area() >= min_area and (grown.sized(space - 1) & others).is_empty():
                out.insert(grown.merged())
                break
        else:
            raise FrameError(f"{cell_name}: Metal1 at {b} is under M1_d ({p.area()} nm2 < {min_area}) "
                             f"and cannot grow without breaking M1_b")
    return out.merged()


def frame(lclayout_gds, cell) -> CellDraw:
    """lclayout's GDS of registry cell `cell` in the kit's frame, ready to write."""
    ly = db.Layout()
    ly.read(str(lclayout_gds))
    top = ly.cell(cell.name)
    if top is None:
        raise FrameError(f"{lclayout_gds}: no cell {cell.name}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise FrameError(f"{lclayout_gds}: database unit {ly.dbu} um, not 0.001")
    cd = CellDraw(cell.name)
    kept = {name: _region(ly, top, name).merged() for name in DEVICE_LAYERS}
    kept["Metal1"] = _meet_min_area(kept["Metal1"], cell.name)
    for name, region in kept.items():
        cd.cell.shapes(cd.li(name)).insert(region)
    # width: lclayout's outline, or past the last device Activ by half of Act_b, in whole sites
    outline = _region(ly, top, "prBoundary", "boundary").bbox()
    if outline.empty():
        raise FrameError(f"{lclayout_gds}: no outline on prBoundary")
    devices_right = kept["Activ"].bbox().right + cd.d.ACT_HALF
    cd.width = -(-max(outline.right, devices_right) // SITE_W) * SITE_W
    cd.frame()
    labels = _labels(ly, top)
    metal1 = db.Region(cd.cell.shapes(cd.li("Metal1"))).merged()
    for pin in cell.signal_pins:
        if pin not in labels:
            raise FrameError(f"{lclayout_gds}: lclayout put no Metal1 label for pin {pin} of {cell.name}")
        at = labels[pin]
        shape = metal1.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
        if shape.count() != 1:
            raise FrameError(f"{lclayout_gds}: pin {pin} label at {at} is on {shape.count()} Metal1 shapes, not one")
        cd.cell.shapes(cd.li("Metal1", "pin")).insert(shape)
        cd.cell.shapes(cd.li("Metal1", "text")).insert(db.Text(pin, db.Trans(at.x, at.y)))
        cd.pins[pin] = shape.bbox()
    cd.finish()
    return cd
