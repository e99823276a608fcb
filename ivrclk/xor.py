"""Originality: KLayout XOR of Activ, GatPoly and Metal1 between one of our cells and every cell of
the kit's sg13g2_stdcell, each aligned on its prBoundary origin, in the four placements a row allows
(R0, MX, MY, R180).  Our cell must equal none of them.

    python -m ivrclk.xor ivrclk_sccerg_1
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .drc import boundary, kit_layout, read_cell_gds
from .layers import layer

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


@dataclass(frozen=True)
class XorResult:
    kit_cell: str
    orientation: str
    same_size: bool
    xor_area_um2: dict   # layer -> area of the XOR

    @property
    def equal(self) -> bool:
        return all(a == 0 for a in self.xor_area_um2.values())


def _placements(box: db.Box):
    """The four row orientations, each moved back onto the origin of its prBoundary."""
    return {
        "R0": db.Trans(db.Trans.R0, -box.left, -box.bottom),
        "MX": db.Trans(db.Trans.M0, -box.left, box.top),
        "MY": db.Trans(db.Trans.M90, box.right, -box.bottom),
        "R180": db.Trans(db.Trans.R180, box.right, box.top),
    }


def layer_regions(cell: db.Cell, trans: db.Trans = db.Trans()) -> dict:
    ly = cell.layout()
    out = {}
    for name in XOR_LAYERS:
        li = ly.find_layer(*layer(name))
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.merged().transformed(trans)
    return out


def compare(ours: dict, ours_box: db.Box, kit_cell: db.Cell, dbu: float) -> list:
    """XOR of our (origin-aligned) layers against one kit cell in each orientation."""
    kb = boundary(kit_cell)
    same = (kb.width(), kb.height()) == (ours_box.width(), ours_box.height())
    results = []
    for orient, t in _placements(kb).items():
        theirs = layer_regions(kit_cell, t)
        area = {n: (ours[n] ^ theirs[n]).area() * dbu * dbu for n in XOR_LAYERS}
        results.append(XorResult(kit_cell.name, orient, same, area))
    return results


def originality(gds, top: str = None) -> list:
    """XorResult for every kit cell and orientation; .equal marks a copy."""
    ly, cell = read_cell_gds(gds, top)
    kit = kit_layout()
    if abs(ly.dbu - kit.dbu) > 1e-12:
        raise RuntimeError(f"{gds}: dbu {ly.dbu} differs from the kit's {kit.dbu}")
    box = boundary(cell)
    ours = layer_regions(cell, db.Trans(-box.left, -box.bottom))
    if all(r.is_empty() for r in ours.values()):
        raise RuntimeError(f"{gds}: cell {cell.name} has none of {XOR_LAYERS}: nothing to compare")
    results = []
    for kc in sorted(kit.top_cells(), key=lambda c: c.name):
        results += compare(ours, db.Box(0, 0, box.width(), box.height()), kc, ly.dbu)
    return results


def copies(gds, top: str = None) -> list:
    """Names (cell:orientation) of the kit cells our cell equals on all XOR layers."""
    return [f"{r.kit_cell}:{r.orientation}" for r in originality(gds, top) if r.equal]


def main(argv=None) -> int:
    from .cells import cell
    argv = list(sys.argv[1:] if argv is None else argv)
    bad = 0
    for name in argv:
        c = cell(name)
        res = originality(c.gds, name)
        same = sorted({r.kit_cell for r in res if r.same_size})
        eq = [f"{r.kit_cell}:{r.orientation}" for r in res if r.equal]
        closest = min(res, key=lambda r: sum(r.xor_area_um2.values()))
        print(f"{name}: {len(res)} comparisons, {len(same)} kit cells of the same size {same}; "
              f"equal to {eq or 'none'}; closest {closest.kit_cell}:{closest.orientation} "
              f"XOR {sum(closest.xor_area_um2.values()):.3f} um2")
        bad += bool(eq)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
