"""Damaged copies of a cell's GDS, each written under build/ and each meant to be caught by the gate
that owns it:

- spacing_cut: one Metal1 edge moved toward its neighbour so the gap is a given value
  (the rule itself -> DRC passes; 5 nm under -> DRC fails);
- remove_only_contact: the only Cont of a node deleted (a gate left floating) -> LVS fails;
- swap_labels: two pin labels exchanged (EN <-> CLK) -> LVS fails.

The source GDS is only read; every copy is flattened so the edit lands in the top cell.
"""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .drc import read_cell_gds, write_layout
from .layers import layer
from .rules import rule


class DamageError(RuntimeError):
    """No place in the layout where this damage can be made; names the GDS."""


@dataclass
class SpacingCut:
    gds: Path
    layer: str
    rule_name: str
    gap_um: float
    stub: db.Box          # the Metal1 added to one shape (dbu)
    neighbour_edge: db.Edge  # the facing edge of the other shape (dbu)


def _flat_copy(gds, top):
    ly, c = read_cell_gds(gds, top)
    c.flatten(-1, True)
    return ly, c


def _layer_index(ly, name, purpose="drawing"):
    return ly.layer(*layer(name, purpose))


def _on_grid(v: int, grid: int) -> bool:
    return v % grid == 0


def _stub_candidates(region: db.Region, rule_dbu: int, room: int, max_run: int, min_run: int):
    """Facing, axis-parallel edges of two different shapes with a gap of at least rule + room:
    yields (stub box growing the first shape up to the second, facing edge, gap) with the stub's
    run along the edge cut to max_run.  Only gaps the stub can close to below the rule."""
    pairs = region.space_check(rule_dbu + room + 400, False, db.Metrics.Projection,
                               None, min_run, None, True)
    seen = set()
    for ep in sorted(pairs.each(), key=lambda p: (p.first.p1.y, p.first.p1.x, p.second.p1.y, p.second.p1.x)):
        a, b = ep.first, ep.second
        if a.dx() == 0 and b.dx() == 0:          # vertical edges, horizontal gap
            gap = abs(b.p1.x - a.p1.x)
            lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
            hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        elif a.dy() == 0 and b.dy() == 0:        # horizontal edges, vertical gap
            gap = abs(b.p1.y - a.p1.y)
            lo = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
            hi = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        else:
            continue
        if gap < rule_dbu + room or hi - lo < min_run:
            continue
        hi = min(hi, lo + max_run)
        key = (a.p1.x, a.p1.y, b.p1.x, b.p1.y)
        if key in seen:
            continue
        seen.add(key)
        yield a, b, gap, lo, hi


def _stub(a: db.Edge, b: db.Edge, lo: int, hi: int, gap_dbu: int) -> db.Box:
    """Rectangle from edge a toward edge b that leaves gap_dbu to b, over [lo, hi] along the edges."""
    if a.dx() == 0:
        xa, xb = a.p1.x, b.p1.x
        end = xb - gap_dbu if xb > xa else xb + gap_dbu
        return db.Box(min(xa, end), lo, max(xa, end), hi)
    ya, yb = a.p1.y, b.p1.y
    end = yb - gap_dbu if yb > ya else yb + gap_dbu
    return db.Box(lo, min(ya, end), hi, max(ya, end))


def find_spacing_cut(gds, top: str = None, layer_name: str = "Metal1", rule_name: str = "M1_b",
                     width_rule: str = "M1_a", wide_rule: str = "M1_e_w", wide_run_rule: str = "M1_e_cr"):
    """Pick where to move a Metal1 edge: a gap that can be closed to the rule without touching any
    other rule.  Returns (stub at the rule, facing edge) in dbu.  Checked locally with KLayout
    regions: at the rule the layer keeps its space/width violations unchanged (none on a clean
    cell), 5 nm under it gains some, and no wide-metal spacing (M1.e) comes into play."""
    ly, c = read_cell_gds(gds, top)
    li = ly.find_layer(*layer(layer_name))
    if li is None:
        raise DamageError(f"{gds}: no {layer_name} shapes")
    dbu = ly.dbu
    to = lambda um: int(round(um / dbu))
    grid = to(rule("grid"))
    rule_dbu, width_dbu = to(rule(rule_name)), to(rule(width_rule))
    under = rule_dbu - to(0.005)
    region = db.Region(c.begin_shapes_rec(li)).merged()
    base_space = region.space_check(rule_dbu).count()
    base_width = region.width_check(width_dbu).count()
    half_wide = to(rule(wide_rule)) // 2
    base_wide = region.sized(-half_wide).sized(half_wide)
    # the stub's run stays well under the wide-metal parallel-run length
    max_run = min(to(rule(wide_run_rule)) // 2, 2 * width_dbu + 2 * grid)
    for a, b, gap, lo, hi in _stub_candidates(region, rule_dbu, 2 * grid, max_run, width_dbu):
        at_rule = _stub(a, b, lo, hi, rule_dbu)
        if not all(_on_grid(v, grid) for v in (at_rule.left, at_rule.right, at_rule.bottom, at_rule.top)):
            continue
        grown = (region + db.Region(at_rule)).merged()
        if grown.space_check(rule_dbu).count() != base_space:
            continue
        if grown.width_check(width_dbu).count() != base_width:
            continue
        if (grown.sized(-half_wide).sized(half_wide) ^ base_wide).count():
            continue
        cut = (region + db.Region(_stub(a, b, lo, hi, under))).merged()
        if cut.space_check(rule_dbu).count() <= base_space:
            continue
        return at_rule, b
    raise DamageError(f"{gds}: no {layer_name} gap that can be cut to {rule_name} without other damage")


def spacing_cut(gds, out_gds, gap_um: float, top: str = None, layer_name: str = "Metal1",
                rule_name: str = "M1_b") -> SpacingCut:
    """Copy of the cell with one Metal1 edge moved so that a gap is exactly gap_um."""
    at_rule, facing = find_spacing_cut(gds, top, layer_name, rule_name)
    ly, c = _flat_copy(gds, top)
    rule_dbu = int(round(rule(rule_name) / ly.dbu))
    gap_dbu = int(round(gap_um / ly.dbu))
    stub = _stub_from_at_rule(at_rule, facing, rule_dbu, gap_dbu)
    c.shapes(_layer_index(ly, layer_name)).insert(stub)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    write_layout(ly, out_gds)
    return SpacingCut(out_gds, layer_name, rule_name, gap_um, stub, facing)


def _stub_from_at_rule(at_rule: db.Box, facing: db.Edge, rule_dbu: int, gap_dbu: int) -> db.Box:
    """Lengthen (or shorten) the at-rule stub toward the facing edge by rule - gap."""
    d = rule_dbu - gap_dbu
    b = db.Box(at_rule)
    if facing.dx() == 0:
        if facing.p1.x >= at_rule.right:
            return db.Box(b.left, b.bottom, b.right + d, b.top)
        return db.Box(b.left - d, b.bottom, b.right, b.top)
    if facing.p1.y >= at_rule.top:
        return db.Box(b.left, b.bottom, b.right, b.top + d)
    return db.Box(b.left, b.bottom - d, b.right, b.top)


def measured_gap(gds, stub: db.Box, layer_name: str = "Metal1", top: str = None) -> float:
    """The smallest distance from the stub's shape to any other shape of the layer, in um,
    measured again from the written GDS (so the 'at the rule' case is shown to be a real gap)."""
    ly, c = read_cell_gds(gds, top)
    region = db.Region(c.begin_shapes_rec(ly.find_layer(*layer(layer_name)))).merged()
    mine = region.interacting(db.Region(stub))
    others = region - mine
    pairs = mine.separation_check(others, int(round(1.0 / ly.dbu)))
    near = [p for p in pairs.each() if p.bbox().enlarged(1, 1).overlaps(stub.enlarged(1, 1))]
    if not near:
        raise DamageError(f"{gds}: nothing near the moved {layer_name} edge")
    return min(p.distance() for p in near) * ly.dbu


def only_contact(gds, top: str = None) -> db.Box:
    """A Cont that is the only one on its gate poly (removing it leaves a gate floating), else the
    only one on a source/drain island.  Internal nodes first (a pin node would merely lose its
    pin), lowest-left first, so the choice is deterministic."""
    ly, c = read_cell_gds(gds, top)

    def get(name, purpose="drawing"):
        li = ly.find_layer(*layer(name, purpose))
        return db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()

    cont, poly, activ = get("Cont"), get("GatPoly").merged(), get("Activ").merged()
    metal = get("Metal1").merged()
    li_text = ly.find_layer(*layer("Metal1", "text"))
    label_points = db.Region()
    if li_text is not None:
        for it in c.begin_shapes_rec(li_text):
            if it.shape().is_text():
                p = it.trans() * it.shape().text.trans.disp
                label_points.insert(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    pin_metal = metal.interacting(label_points)
    candidates = []
    for rank, pieces in enumerate((poly.interacting(activ), (activ - poly).merged())):
        for piece in pieces.each():
            on_it = cont.interacting(db.Region(piece))
            if on_it.count() == 1:
                box = next(iter(on_it.each())).bbox()
                on_pin = not pin_metal.interacting(db.Region(box)).is_empty()
                candidates.append((on_pin, rank, box.bottom, box.left, box))
    if not candidates:
        raise DamageError(f"{gds}: every node has more than one contact")
    return min(candidates, key=lambda t: t[:4])[4]


def flat_copy(gds, out_gds, top: str = None) -> Path:
    """The undamaged control: the cell flattened and written exactly as every damaged copy is."""
    ly, _ = _flat_copy(gds, top)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    write_layout(ly, out_gds)
    return out_gds


def contact_nets(gds, box: db.Box, lvsdb, top: str = None) -> set:
    """Schematic names of the nets the contact `box` joins, read from an LVS database of the
    undamaged cell: the gate nets of the devices whose gate lies on the contact's poly, or the
    source/drain nets of the devices beside its diffusion island."""
    ly, c = read_cell_gds(gds, top)

    def get(name):
        li = ly.find_layer(*layer(name))
        return db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    poly, activ = get("GatPoly"), get("Activ")
    touched = db.Region(box)
    gate_piece = poly.interacting(touched)
    piece, terminals = (gate_piece, ("G",)) if not gate_piece.is_empty() else \
        ((activ - poly).merged().interacting(touched), ("S", "D"))
    # a device sits at its gate's centre: on the poly piece, or within half a gate of the island
    reach = piece if terminals == ("G",) else piece.sized(int(round(0.5 / ly.dbu)))
    from .lvs import read_db
    lvs = read_db(lvsdb)
    xref = lvs.xref()
    circuit = lvs.netlist().circuit_by_name(top or c.name)
    names = set()
    for d in circuit.each_device():
        p = d.trans.disp
        at = db.Point(int(round(p.x / ly.dbu)), int(round(p.y / ly.dbu)))
        if reach.interacting(db.Region(db.Box(at, at).enlarged(1, 1))).is_empty():
            continue
        for t in terminals:
            net = d.net_for_terminal(d.device_class().terminal_id(t))
            other = xref.other_net_for(net) if net else None
            if other:
                names.add(other.expanded_name())
    if not names:
        raise DamageError(f"{gds}: no device of {lvsdb} sits on the contact {box}")
    return names


def remove_only_contact(gds, out_gds, top: str = None) -> db.Box:
    """Copy of the cell with the only contact of one node deleted."""
    box = only_contact(gds, top)
    ly, c = _flat_copy(gds, top)
    shapes = c.shapes(ly.find_layer(*layer("Cont")))
    doomed = [s for s in shapes.each() if s.bbox() == box]
    if len(doomed) != 1:
        raise DamageError(f"{gds}: contact {box} found {len(doomed)} times in the flat copy")
    shapes.erase(doomed[0])
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    write_layout(ly, out_gds)
    return box


def swap_labels(gds, out_gds, first: str, second: str, top: str = None) -> int:
    """Copy of the cell with every text `first` renamed `second` and vice versa; returns how many."""
    ly, c = _flat_copy(gds, top)
    swapped = 0
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in (first, second):
                s.text_string = second if s.text_string == first else first
                swapped += 1
    names = {first, second}
    if swapped < 2:
        raise DamageError(f"{gds}: labels {sorted(names)} not both found")
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    write_layout(ly, out_gds)
    return swapped
