"""Originality: KLayout XOR of Activ, GatPoly and Metal1 between one of our cells and every cell of
the kit's sg13g2_stdcell, each aligned on its prBoundary origin, in the four placements a row allows
(R0, MX, MY, R180).

Copy criterion: our cell is a copy of a kit cell when, in one placement, the XOR area on EACH of
Activ, GatPoly and Metal1 is under COPY_LIMIT of "its area" on that layer, where its area is the
merged area of the cell under test (ours, not the kit cell's) on that layer, all its shapes counted,
inside the prBoundary or not.  A layer we do not draw counts as matching only if the kit cell has
none of it either.  So slivers and grid-step edits do not hide a copy, while different cells stay
apart (the nearest kit pair, sdfrbpq_2 against sdfrbpq_1, is 7.7% on GatPoly).  Known limit: in a
flop-sized cell one device is under 5% of each layer, so one moved device alone still counts as a
copy (see tests/test_originality.py).

    python -m ivrclk.xor ivrclk_sccerg_1
"""
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from .drc import boundary, kit_layout, read_cell_gds
from .layers import layer

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
COPY_LIMIT = 0.05   # XOR / own area, on every XOR layer, below which a cell is a copy


@dataclass(frozen=True)
class XorResult:
    kit_cell: str
    orientation: str
    same_size: bool
    xor_area_um2: dict   # layer -> area of the XOR
    own_area_um2: dict   # layer -> merged area of the cell under test

    @property
    def fraction(self) -> dict:
        """Layer -> XOR area / own area (inf where we have none of a layer the kit cell has)."""
        return {n: x / self.own_area_um2[n] if self.own_area_um2[n] else (math.inf if x else 0.0)
                for n, x in self.xor_area_um2.items()}

    @property
    def is_copy(self) -> bool:
        return all(f < COPY_LIMIT for f in self.fraction.values())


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
    own = {n: ours[n].area() * dbu * dbu for n in XOR_LAYERS}
    results = []
    for orient, t in _placements(kb).items():
        theirs = layer_regions(kit_cell, t)
        area = {n: (ours[n] ^ theirs[n]).area() * dbu * dbu for n in XOR_LAYERS}
        results.append(XorResult(kit_cell.name, orient, same, area, own))
    return results


def originality(gds, top: str = None) -> list:
    """XorResult for every kit cell and orientation; .is_copy marks a copy."""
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


def closest(results: list) -> XorResult:
    """The placement nearest to a copy: smallest worst-layer XOR fraction."""
    return min(results, key=lambda r: max(r.fraction.values()))


def copies(gds, top: str = None) -> list:
    """Names (cell:orientation) of the kit cells our cell is a copy of (see COPY_LIMIT)."""
    return [f"{r.kit_cell}:{r.orientation}" for r in originality(gds, top) if r.is_copy]


def main(argv=None) -> int:
    from .cells import cell
    argv = list(sys.argv[1:] if argv is None else argv)
    bad = 0
    for name in argv:
        c = cell(name)
        res = originality(c.gds, name)
        same = sorted({r.kit_cell for r in res if r.same_size})
        found = [f"{r.kit_cell}:{r.orientation}" for r in res if r.is_copy]
        near = closest(res)
        per_layer = ", ".join(f"{n} {f:.1%}" for n, f in near.fraction.items())
        print(f"{name}: {len(res)} comparisons, {len(same)} kit cells of the same size {same}; "
              f"copy of {found or 'none'} (XOR under {COPY_LIMIT:.0%} of own area on every layer); "
              f"closest {near.kit_cell}:{near.orientation} XOR {per_layer}")
        bad += bool(found)
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
